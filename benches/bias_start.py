import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import bias, circuit, settling  # noqa: E402
from gadrect.isf_runner import SimulationError, run_batch  # noqa: E402
from gadrect.measure import MeasurementError  # noqa: E402
from gadrect.raw import RawError, read_raw  # noqa: E402
from gadrect.runlog import RunLogError, check_reached  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GAINS = ROOT / "benches" / "bias_gains.toml"

# filtered node, its unfiltered source, the filter device and its model
FILTERS = {
    "tail_gate": ("xdut.tail_gate", "nbias", "xdut.xmft", "sky130_fd_pr__pfet_01v8"),
    "var_bias": ("xdut.var_bias", "vref", "xdut.xmfv", "sky130_fd_pr__pfet_01v8_lvt"),
}
CASE_CORNERS = ("ss_cold", "ff_cold")
SETTLING_CORNERS = ("tt", "ss_hot", "ff_cold")
DIP_LEVEL = 1.4
DIP_START = 1e-6
DIP_LENGTH = 1e-6
DIP_EDGE = 10e-9
AFTER_CROSSING = 2e-6
FINE_STEP = 1e-9
TIME_CONSTANTS = 5
LONG_POINTS = 20000
TOLERANCES = (1e6, 0.1e6)
LEVEL_STEP = 0.02
LEVEL_MARGIN = 0.1
LEVEL_RAMP = 200e-6
LEVEL_LAG = 2e-3
SAVED = ("vdd", "nbias", "vref", "xdut.tail_gate", "xdut.var_bias", "xdut.start", "xdut.early", "xdut.timer",
         "xdut.detect")


def circuit_lines(supply, current, tank):
    """The core alone with its bench pins. ``tank`` is None for a short across the tank
    pins, where the inductors put one at dc, or pairs of VDD and the tank's dc level at
    that VDD, along which sources hold both pins."""
    lines = [f"vsupply supply 0 {supply}", "rsupply supply vdd 0.2", f"ibias vdd ibias {current}",
             "ebit2 bit2 0 vdd 0 1", "rbit2 bit2 b2 1k", "rbit1 0 b1 1k", "rbit0 0 b0 1k",
             "vtune tune 0 0.8", "rtune tune vtune 1k",
             "xdut tp tn vdd 0 ibias vtune b2 b1 b0 nbias vref vco_core",
             ".nodeset v(xdut.gp)=1 v(xdut.gn)=1 v(vref)=1"]
    if tank is None:
        lines.append("rhold tp tn 1m")
    else:
        points = ", ".join(f"{supply:.6f}, {level:.6f}" for supply, level in tank)
        lines += [f"btp tp 0 v = pwl(v(vdd), {points})", f"btn tn 0 v = pwl(v(vdd), {points})"]
    return lines


def operating_deck(header, vdd):
    """Operating point at the corner's supply: tank level, final values, filter R and C, leakage drops."""
    lines = ["* bias operating point", header, *circuit_lines(f"dc {vdd}", "dc 500u", None)]
    for name, (node, *_rest) in FILTERS.items():
        lines.append(f"iprobe_{name} 0 {node} dc 0 ac 0")
    lines += [".control", "set num_threads=1", "op",
              "let tank_v = v(tp)", "let tank_n_v = v(tn)", "let vdd_v = v(vdd)", "print tank_v tank_n_v vdd_v"]
    for name, (node, source, device, model) in FILTERS.items():
        lines += [f"let {name}_v = v({node})", f"let {name}_source_v = v({source})",
                  f"let {name}_drop_v = v({source}) - v({node})",
                  f"let {name}_ohm = 1/@m.{device}.m{model}[gds]",
                  f"print {name}_v {name}_source_v {name}_drop_v {name}_ohm"]
    # at 1 mhz the filter resistor is open and the gate resistors are short, so the
    # probe's reactance is the whole capacitance that the filter charges
    for name, (node, *_rest) in FILTERS.items():
        others = [other for other in FILTERS if other != name]
        lines += [f"alter @iprobe_{name}[acmag] = 1", *[f"alter @iprobe_{other}[acmag] = 0" for other in others],
                  "ac lin 1 1meg 1meg", f"let {name}_f = -1/(2*pi*1e6*imag(v({node})))", f"print {name}_f"]
    # the kit's junction leakage alone, without the simulator's own conductance across each junction
    lines += ["option gmin=1e-15", "op"]
    for name, (node, source, *_rest) in FILTERS.items():
        lines += [f"let {name}_leak_v = v({source}) - v({node})", f"print {name}_leak_v"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def level_deck(header, vdd):
    """The operating point's circuit on a slow supply ramp down from above the corner's VDD, for the tank's dc level.

    A dc sweep would do, but in the kit's compatibility mode it falls back on gmin stepping at
    most points, and there the varactor model leaves the range of cosh at ff_cold.
    """
    top = vdd + LEVEL_MARGIN
    lines = ["* tank level against vdd", header,
             *circuit_lines(f"pwl(0 {top:.4f} {LEVEL_RAMP:.6g} 0)", "dc 500u", None),
             # start held high, so that the filters follow their sources on the ramp
             "ehold_start xdut.start 0 vdd 0 1", ".control",
             "set num_threads=1", "save v(vdd) v(tp)", f"tran {LEVEL_RAMP / 2000:.6g} {LEVEL_RAMP:.6g}",
             "set filetype=binary", "write {output}", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def level_table(waves, final_supply, final_level):
    """Tank level on a grid of VDD from the slow ramp, checked against the operating point."""
    order = np.argsort(waves["vdd"])
    supply, level = waves["vdd"][order], waves["tp"][order]
    if not supply[0] <= final_supply <= supply[-1]:
        raise MeasurementError(f"the ramp spans {supply[0]:.3f} to {supply[-1]:.3f} V, not {final_supply:.3f} V")
    lag = float(np.interp(final_supply, supply, level)) - final_level
    if abs(lag) > LEVEL_LAG:
        raise MeasurementError(f"the ramp's tank level is {lag * 1e3:.2f} mV off the operating point")
    grid = np.arange(0.0, supply[-1], LEVEL_STEP)
    return list(zip(grid, np.interp(grid, supply, level))), lag


def transient_deck(header, title, supply, current, tank, stop, step):
    lines = [f"* {title}", header, *circuit_lines(supply, current, tank), ".control", "set num_threads=1",
             "save " + " ".join(f"v({node})" for node in SAVED),
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "set filetype=binary", "write {output}",
             "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def printed(log):
    values = {}
    for match in re.finditer(r"^(\w+) = ([-+\d.eE]+)\s*$", Path(log).read_text(), re.M):
        values[match[1]] = float(match[2])
    return values


def run(folder, name, deck, stop=None):
    """One ngspice deck; with ``stop``, its raw waves, which must reach it. Returns (waves or printed values, CPU s)."""
    deck = deck.replace("{output}", f"{name}.raw")
    _, seconds = run_batch(folder, {name: deck}, 1)
    if stop is None:
        return printed(folder / f"{name}.log"), seconds
    waves = read_raw(folder / f"{name}.raw")
    check_reached(waves["time"], stop, name)
    return waves, seconds


def cases(vdd):
    """Supply and bench current of each start case, the time after which its release is sought, and its stop."""
    up = f"pwl(0 0 1n {vdd})"
    current = "pwl(0 0 1n 500u)"
    down = DIP_START + DIP_EDGE
    back = down + DIP_LENGTH
    dip = (f"pwl(0 {vdd} {DIP_START:.6g} {vdd} {down:.6g} {DIP_LEVEL} {back:.6g} {DIP_LEVEL} "
           f"{back + DIP_EDGE:.6g} {vdd})")
    return {
        "step": (up, current, 0.0, 10e-6),
        "ramp_10us": (f"pwl(0 0 10u {vdd})", current, 0.0, 20e-6),
        "ramp_100us": (f"pwl(0 0 100u {vdd})", current, 0.0, 108e-6),
        "dip": (dip, "dc 500u", DIP_START, 10e-6),
    }


def start_case(waves, final, gains, level, after):
    """Crossing, release and node errors of one start case, with the errors at the end of the
    run for a ramp's remaining rise. A release that cannot be found leaves the other errors
    in the result, under "failed"."""
    time = waves["time"]
    crossing = bias.first_rise(time, waves["vdd"], level, after)
    result = {"crossing_us": crossing * 1e6}
    moments = {"2us": crossing + AFTER_CROSSING, "end": float(time[-1])}
    try:
        release = bias.release_time(time, waves["xdut.start"], waves["vdd"], after)
        moments["release"] = release
        result.update(release_us=release * 1e6, release_after_crossing_us=(release - crossing) * 1e6)
    except MeasurementError as error:
        peak = float(np.max(waves["xdut.start"][time >= after]))
        result["failed"] = f"no release ({error}); START peaks at {peak:.3f} V after {after * 1e6:g} us"
    for label, moment in moments.items():
        errors = {name: bias.error_at(time, waves[FILTERS[name][0]], final[name], moment) for name in FILTERS}
        for name, error in errors.items():
            result[f"{name}_{label}_mv"] = error * 1e3
            result[f"{name}_{label}_mhz"] = gains[name] * error / 1e6
        result[f"implied_{label}_mhz"] = float(bias.implied_error(errors, gains)) / 1e6
    return result


def frequency_settling(waves, final, gains, level):
    time = waves["time"]
    crossing = bias.first_rise(time, waves["vdd"], level)
    errors = {name: waves[FILTERS[name][0]] - final[name] for name in FILTERS}
    implied = bias.implied_error(errors, gains)
    result = {"crossing_us": crossing * 1e6, "end_mhz": float(implied[-1]) / 1e6}
    for tolerance in TOLERANCES:
        label = f"settle_{tolerance / 1e6:g}mhz_us".replace(".", "p")
        result[label] = settling.settling_time(time, implied, 0.0, tolerance, start=crossing) * 1e6
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gains", type=Path, default=GAINS, help="TOML table of Hz/V for each filtered node and corner")
    args = parser.parse_args()

    corner, vdd, folder = circuit.corner()
    header = circuit.signoff_header()
    record = {"corner": corner, "vdd": vdd, "cases": {}, "failures": []}
    cpu = 0.0

    point, seconds = run(folder, "operating_point", operating_deck(header, vdd))
    cpu += seconds
    wanted = ["tank_v", "vdd_v"] + [f"{name}_{part}" for name in FILTERS
                                     for part in ("v", "source_v", "drop_v", "ohm", "f", "leak_v")]
    missing = [name for name in wanted if name not in point]
    if missing:
        raise SystemExit(f"operating point printed no {missing}, see {folder}/operating_point.log")
    waves, seconds = run(folder, "tank_level", level_deck(header, vdd), LEVEL_RAMP)
    cpu += seconds
    try:
        tank, lag = level_table(waves, point["vdd_v"], point["tank_v"])
    except MeasurementError as error:
        raise SystemExit(f"tank level: {error}") from None
    record["tank_lag_mv"] = lag * 1e3
    level = bias.supply_level(point["vdd_v"])
    final = {name: point[f"{name}_v"] for name in FILTERS}
    record.update(tank_v=point["tank_v"], vdd_final=point["vdd_v"], level=level)
    print(f"tank_v = {point['tank_v']:.4f}")
    print(f"level_v = {level:.4f}")
    taus = {}
    for name in FILTERS:
        taus[name] = point[f"{name}_ohm"] * point[f"{name}_f"]
        record[f"{name}_mohm"] = point[f"{name}_ohm"] / 1e6
        record[f"{name}_pf"] = point[f"{name}_f"] * 1e12
        record[f"{name}_tau_ms"] = taus[name] * 1e3
        record[f"{name}_drop_mv"] = point[f"{name}_drop_v"] * 1e3
        record[f"{name}_leak_mv"] = point[f"{name}_leak_v"] * 1e3
        print(f"{name}_tau_ms = {taus[name] * 1e3:.4g}")
        print(f"{name}_leak_mv = {point[f'{name}_leak_v'] * 1e3:.4g}")

    gains = None
    if corner in CASE_CORNERS or corner in SETTLING_CORNERS:
        try:
            gains = bias.load_gains(args.gains, corner)
        except MeasurementError as error:
            raise SystemExit(str(error)) from None
        record["gains"] = gains

    if corner in CASE_CORNERS:
        for case, (supply, current, after, stop) in cases(vdd).items():
            deck = transient_deck(header, f"bias start, {case}", supply, current, tank, stop, FINE_STEP)
            try:
                waves, seconds = run(folder, case, deck, stop)
                cpu += seconds
                result = start_case(waves, final, gains, level, after)
            except (SimulationError, RawError, RunLogError, MeasurementError) as error:
                record["cases"][case] = {"failed": str(error)}
                record["failures"].append(f"{case}: {error}")
                print(f"failed {case}: {error}")
                continue
            record["cases"][case] = result
            if "failed" in result:
                record["failures"].append(f"{case}: {result['failed']}")
                print(f"failed {case}: {result['failed']}")
            for key, value in result.items():
                if key != "failed":
                    print(f"{case}_{key} = {value:.4g}")

    if corner in SETTLING_CORNERS:
        stop = float(f"{TIME_CONSTANTS * max(taus.values()):.3g}")
        step = stop / LONG_POINTS
        deck = transient_deck(header, "bias start, step, run on", f"pwl(0 0 1n {vdd})", "pwl(0 0 1n 500u)",
                              tank, stop, step)
        try:
            waves, seconds = run(folder, "step_long", deck, stop)
            cpu += seconds
            result = frequency_settling(waves, final, gains, level)
            result.update(stop_ms=stop * 1e3, step_us=step * 1e6)
            record["settling"] = result
            for key, value in result.items():
                print(f"{key} = {value:.4g}")
        except (SimulationError, RawError, RunLogError, MeasurementError) as error:
            record["settling"] = {"failed": str(error), "stop_ms": stop * 1e3}
            record["failures"].append(f"settling: {error}")
            print(f"failed settling: {error}")

    record["cpu_s"] = cpu
    (folder / "results.json").write_text(json.dumps(record, indent=1))
    print(f"cpu_s = {cpu:.1f}")
    if record["failures"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
