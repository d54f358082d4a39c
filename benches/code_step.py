import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure  # noqa: E402
from gadrect.isf_runner import SimulationError, run_batch  # noqa: E402
from gadrect.raw import RawError, read_raw  # noqa: E402
from gadrect.runlog import RunLogError, check_reached  # noqa: E402

CHANGE_AT = 1.5e-6
AFTER = 1e-6
STOP = 4e-6
EDGE = 1e-9
STEPS_PER_CYCLE = 50
CYCLES = 64
FINAL_CYCLES = 200
NODE_WINDOW = 40e-9
TRACE_FROM = 0.4e-6
TRACE_STEP = 20e-9
TRACE_CYCLES = 32

# bit, its level before and after, the code before the change
CHANGES = {
    "b0_rise": ("b0", 0, 1, 4),
    "b0_fall": ("b0", 1, 0, 5),
    "b2_fall": ("b2", 1, 0, 4),
}
SAVED = ("xdut.tp", "xdut.tn", "xdut.xcore.tail_gate", "xdut.xcore.var_bias", "xdut.nbias", "xdut.vref",
         "xdut.xcore.start", "b0", "b2")


def new_code(code, bit, after):
    position = {"b2": 2, "b1": 1, "b0": 0}[bit]
    return (code & ~(1 << position)) | (after << position)


def deck(header, vdd, code, change=None, hold=False):
    """The whole circuit at ``code`` from its operating point, with the timer held at zero
    there so that the fast start runs as after a supply step. ``change`` steps one bit pin,
    and ``hold`` keeps START high, so that both filters stay bypassed."""
    netlist = circuit.stimuli(vdd, code, 0.8, noise=False)
    if change is not None:
        bit, before, after, _ = change
        source = (f"pwl(0 {before * vdd} {CHANGE_AT:.6g} {before * vdd} "
                  f"{CHANGE_AT + EDGE:.6g} {after * vdd})")
        netlist, found = re.subn(rf"(?m)^(vbit_{bit} bit_{bit} 0) dc \S+$", rf"\1 {source}", netlist)
        if found != 1:
            raise SystemExit(f"no dc source for pin {bit} in the stimuli")
    lines = ["* code step", header, netlist, circuit.KICK, ".ic v(xdut.xcore.timer)=0"]
    if hold:
        # the source overrides the timer's inverter, whose pull-down then draws from it and not from vdd
        lines.append(f"vhold_start xdut.xcore.start 0 {vdd}")
    step = circuit.PERIOD / STEPS_PER_CYCLE
    lines += [".control", "set num_threads=1", "save " + " ".join(f"v({node})" for node in SAVED),
              f"tran {step:.6g} {STOP:.6g} 0 {step:.6g}", "set filetype=binary", "write {output}",
              "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    _, seconds = run_batch(folder, {name: text.replace("{output}", f"{name}.raw")}, 1)
    waves = read_raw(folder / f"{name}.raw")
    check_reached(waves["time"], STOP, name)
    return waves, seconds


def tank(waves):
    return waves["time"], waves["xdut.tp"] - waves["xdut.tn"]


def node_mean(waves, node, moment):
    """Mean of a node over NODE_WINDOW centred on ``moment``, which averages out the carrier's ripple."""
    time = waves["time"]
    inside = (time >= moment - NODE_WINDOW / 2) & (time <= moment + NODE_WINDOW / 2)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"no samples of {node} around {moment:.4g} s")
    return float(np.trapezoid(waves[node][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    corner, vdd, folder = circuit.corner()
    header = circuit.signoff_header()
    record = {"corner": corner, "vdd": vdd, "change_at_us": CHANGE_AT * 1e6, "stop_us": STOP * 1e6,
              "final": {}, "changes": {}, "failures": []}
    cpu = 0.0
    errors = (SimulationError, RawError, RunLogError, measure.MeasurementError)

    final = {}
    codes = sorted({code for *_, code in CHANGES.values()} |
                   {new_code(code, bit, after) for bit, _, after, code in CHANGES.values()})
    for code in codes:
        name = f"final_{code}"
        try:
            waves, seconds = run(folder, name, deck(header, vdd, code, hold=True))
            cpu += seconds
            time, signal = tank(waves)
            frequency = measure.frequency(time, signal, "rise", FINAL_CYCLES)
            drift = frequency - measure.frequency_at(time, signal, "rise", CHANGE_AT, CYCLES)
        except errors as error:
            record["final"][code] = {"failed": str(error)}
            record["failures"].append(f"{name}: {error}")
            print(f"failed {name}: {error}")
            continue
        final[code] = (waves, frequency)
        record["final"][code] = {"final_mhz": frequency / 1e6, "drift_mhz": drift / 1e6}
        print(f"f_code{code}_mhz = {frequency / 1e6:.4f}")
        print(f"drift_code{code}_mhz = {drift / 1e6:.4f}")

    for label, change in CHANGES.items():
        bit, before, after, code = change
        target = new_code(code, bit, after)
        try:
            for needed in (code, target):
                if needed not in final:
                    raise measure.MeasurementError(f"no final frequency for code {needed}")
            waves, seconds = run(folder, label, deck(header, vdd, code, change))
            cpu += seconds
            time, signal = tank(waves)
            moment = CHANGE_AT + AFTER
            early = CHANGE_AT - 0.1e-6
            before_change = measure.frequency_at(time, signal, "rise", early, CYCLES) - final[code][1]
            moved = measure.frequency_at(time, signal, "rise", moment, CYCLES) - final[target][1]
            end = measure.frequency(time, signal, "rise", FINAL_CYCLES) - final[target][1]
            result = {"from_code": code, "to_code": target, "error_mhz": moved / 1e6, "end_error_mhz": end / 1e6,
                      "before_mhz": before_change / 1e6}
            moments = np.arange(CHANGE_AT - TRACE_FROM, STOP - TRACE_STEP, TRACE_STEP)
            result["trace"] = [[(moment - CHANGE_AT) * 1e6,
                                (measure.frequency_at(time, signal, "rise", moment, TRACE_CYCLES) - final[target][1]) / 1e6]
                               for moment in moments]
            # each node against the final run of the code that the pins hold at that moment
            checks = {"before": (early, code), "after": (moment, target), "end": (STOP - NODE_WINDOW, target)}
            for node in ("xdut.xcore.tail_gate", "xdut.xcore.var_bias"):
                for point, (when, held) in checks.items():
                    error = node_mean(waves, node, when) - node_mean(final[held][0], node, when)
                    result[f"{node.split('.')[-1]}_{point}_mv"] = error * 1e3
        except errors as error:
            record["changes"][label] = {"failed": str(error)}
            record["failures"].append(f"{label}: {error}")
            print(f"failed {label}: {error}")
            continue
        record["changes"][label] = result
        print(f"{label}_error_mhz = {moved / 1e6:.4f}")
        print(f"{label}_end_error_mhz = {end / 1e6:.4f}")
        print(f"{label}_before_mhz = {before_change / 1e6:.4f}")

    record["cpu_s"] = cpu
    (folder / "results.json").write_text(json.dumps(record, indent=1))
    print(f"cpu_s = {cpu:.1f}")
    if record["failures"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
