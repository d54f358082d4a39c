import argparse
import json
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = {"step": "step", "ramp_10us": "10 us ramp", "ramp_100us": "100 us ramp", "dip": "dip to 1.4 V"}
CHANGES = {"b0_rise": "B0 0 to 1", "b0_fall": "B0 1 to 0", "b2_fall": "B2 1 to 0"}
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_1v62")
AIM_MHZ = 0.5
AIM_RELEASE_US = 2.0
AIM_LEAK_MV = 2.0
PLOT_MHZ = 2.0


def revision():
    """The checked-out commit, and whether tracked files outside doc/ differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc"], cwd=ROOT).returncode
    return f"commit {commit} with uncommitted changes" if changed else f"commit {commit}"


def results(folder, bench):
    found = {}
    for path in (Path(folder) / "spec" / bench).glob("*/results.json"):
        found[path.parent.name] = json.loads(path.read_text())
    if not found:
        raise SystemExit(f"no results under {folder}/spec/{bench}")
    return dict(sorted(found.items(), key=lambda item: CORNER_ORDER.index(item[0])
                       if item[0] in CORNER_ORDER else len(CORNER_ORDER)))


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def microvolts(millivolts):
    value = round(millivolts * 1e3, 1)
    return f"{value if value else 0.0:.1f} uV"


def error_cell(result, node, label):
    return f"{result[f'{node}_{label}_mv']:.2f} mV ({result[f'{node}_{label}_mhz']:.2f} MHz)"


def bias_start(folder, out, run_name):
    found = results(folder, "bias_start")
    rows, missed = [], []
    for corner, record in found.items():
        for case, title in CASES.items():
            if case not in record["cases"]:
                continue
            result = record["cases"][case]
            if "failed" in result:
                later = ([error_cell(result, "tail_gate", "2us"), error_cell(result, "var_bias", "2us"),
                          f"{result['implied_2us_mhz']:.2f}", f"{result['implied_end_mhz']:.2f}"]
                         if "implied_end_mhz" in result else [])
                crossing = f"{result['crossing_us']:.3f}" if "crossing_us" in result else ""
                rows.append([corner, title, crossing, f"failed: {result['failed']}", "", "", "", "", *later])
                missed.append(f"{title} at {corner} failed")
                continue
            verdict = []
            if abs(result["implied_release_mhz"]) >= AIM_MHZ:
                verdict.append("error at release")
            if result["release_after_crossing_us"] > AIM_RELEASE_US:
                verdict.append("late release")
            elif result["release_after_crossing_us"] < 0:
                verdict.append(f"release {-result['release_after_crossing_us']:.2f} us before the crossing")
            if abs(result["implied_2us_mhz"]) >= AIM_MHZ:
                verdict.append("error at 2 us")
            if verdict:
                missed.append(f"{title} at {corner} ({', '.join(verdict)})")
            rows.append([corner, title, f"{result['crossing_us']:.3f}", f"{result['release_us']:.3f}",
                         f"{result['release_after_crossing_us']:.3f}",
                         error_cell(result, "tail_gate", "release"), error_cell(result, "var_bias", "release"),
                         f"{result['implied_release_mhz']:.2f}",
                         error_cell(result, "tail_gate", "2us"), error_cell(result, "var_bias", "2us"),
                         f"{result['implied_2us_mhz']:.2f}", f"{result['implied_end_mhz']:.2f}"])
    for row in rows:
        row += [""] * (12 - len(row))

    filters = [[corner, f"{record['vdd_final']:.4f} V", f"{record['level']:.4f} V",
                f"{record['tail_gate_mohm']:.1f} Mohm", f"{record['tail_gate_pf']:.2f} pF",
                f"{record['tail_gate_tau_ms']:.3g} ms", f"{record['var_bias_mohm']:.1f} Mohm",
                f"{record['var_bias_pf']:.2f} pF", f"{record['var_bias_tau_ms']:.3g} ms"]
               for corner, record in found.items()]

    settling = []
    for corner, record in found.items():
        result = record.get("settling")
        if result is None:
            continue
        if "failed" in result:
            settling.append([corner, f"{result['stop_ms']:.3g} ms", "", f"failed: {result['failed']}", "", ""])
            missed.append(f"frequency settling at {corner} failed")
            continue
        settling.append([corner, f"{result['stop_ms']:.3g} ms", f"{result['step_us']:.3g} us",
                         f"{result['settle_1mhz_us']:.3g} us",
                         f"{result['settle_0p1mhz_us']:.3g} us", f"{result['end_mhz']:.4f} MHz"])

    leakage = []
    for corner, record in found.items():
        worst = max(abs(record["tail_gate_leak_mv"]), abs(record["var_bias_leak_mv"]))
        if worst >= AIM_LEAK_MV:
            missed.append(f"leakage drop at {corner}")
        leakage.append([corner, *(microvolts(record[key]) for key in
                                  ("tail_gate_leak_mv", "var_bias_leak_mv", "tail_gate_drop_mv", "var_bias_drop_mv"))])

    shifts = {(corner, name): abs(record[f"{name}_drop_mv"] - record[f"{name}_leak_mv"])
              for corner, record in found.items() for name in ("tail_gate", "var_bias")}
    (gmin_corner, gmin_node), gmin_shift = max(shifts.items(), key=lambda item: item[1])
    gmin_corner = f"{gmin_node.upper()} at {gmin_corner}"
    gains = {corner: record["gains"] for corner, record in found.items() if "gains" in record}
    cpu = ", ".join(f"{record['cpu_s']:.0f} s at {corner}" for corner, record in found.items())

    lines = ["Fast start of the filtered bias", "===============================", "",
             "The tail gates (TAIL_GATE) are fed from NBIAS through the long PMOS XMFT, and the varactor gates "
             "from VREF through XMFV onto VAR_BIAS, so both nodes sit behind poles far below 1 kHz. A fast start "
             "bypasses both filter resistors and the varactor-gate resistors while a timer is low. The timer is "
             "held at zero while the supply detector sees VDD under its threshold, and then ramps from a 1 uA "
             "current. "
             "EARLY falls first and opens the gate-resistor bypasses, and START falls later and releases the "
             "filters. The bias start bench checks that each filtered node is at its final value when START falls, "
             "and how long the frequency that the two nodes imply takes to settle after that.", "",
             "Testbench", "---------", "",
             "``make bias-start`` runs ``benches/bias_start.py`` through ``signoff sim`` on ``benches/bias.toml``, "
             "a configuration on the schematic with the varactor fingers of each side folded into one instance "
             "with m=48 (``build/fold/``, written by ``tools/fold_cells.py``). The core runs alone. The bench "
             "current of 500 uA is drawn from VDD, as in the top bench, and is full 1 ns after time zero in every "
             "case, so the ramps exercise the detector and the timer and not the start of the current reference. "
             "B2 is driven from VDD through 1 kohm, B1 and B0 are low through 1 kohm, and VTUNE is 0.8 V through "
             "1 kohm. TP and TN are held by sources at the tank's dc level for the VDD of each moment, so "
             "nothing oscillates and the tank level follows the supply on a ramp as it would at dc. The level "
             "comes from the core with its tank pins shorted, as the inductors short them at dc, on a supply "
             "ramp down from 0.1 V above the corner's VDD to zero in 200 us with START held high, so that the "
             "filters follow. It is tabulated every 20 mV and must match the operating point within 2 mV at "
             "the corner's VDD.", ""]
    lines += table(["case", "supply", "corners"], [
        ["step", "0 V to the corner's VDD in 1 ns", "ss_cold, ff_cold; runs on at tt, ss_hot and ff_cold"],
        ["10 us ramp", "0 V to VDD in 10 us", "ss_cold, ff_cold"],
        ["100 us ramp", "0 V to VDD in 100 us", "ss_cold, ff_cold"],
        ["dip to 1.4 V", "settled at VDD from the operating point, down to 1.4 V in 10 ns at 1 us, held for "
                         "1 us, back in 10 ns", "ss_cold, ff_cold"]])
    lines += [
        "VDD counts as up at its first crossing of 1.62 V at the core's pin, or of 99% of its final value "
        "where that is lower. The corners at 1.62 V take the lower level, because their source leaves about "
        "1.619 V at the pin behind the 0.2 ohm source resistance. The release is the last fall of START "
        "through VDD/2. In the dip case the crossing and the release are both sought after the dip begins. "
        "Each node's error is "
        "taken against its own value in the operating point at the corner's VDD, at the release and 2 us after "
        "the crossing, and at the end of the run (10 us, 20 us, 108 us and 10 us for the four cases), "
        "which on a ramp includes the rest of the supply's rise. The implied frequency error is the sum of "
        "each node's error times its K, with its sign. "
        "K comes from ``benches/bias_gains.toml``, the values that the phase_noise bench measures on the extracted core.", ""]
    lines += table(["corner", "K at TAIL_GATE", "K at VAR_BIAS"],
                   [[corner, f"{gain['tail_gate'] / 1e6:g} MHz/V", f"{gain['var_bias'] / 1e6:g} MHz/V"]
                    for corner, gain in gains.items()])
    lines += [
        "The aims are an implied error under 0.5 MHz at the release and a release within 2 us of the crossing. "
        "An implied error of 0.5 MHz or more 2 us after the crossing is listed with the missed aims too. "
        "At tt, ss_hot and ff_cold the step case also runs on for five of the larger filter time constant at "
        "that corner, with at most 20000 steps. Each time constant is R·C at the corner, R being the filter "
        "device's channel resistance in the operating point (1/gds) and C the capacitance that the filter "
        "charges, read from a 1 MHz AC current probe at the node. The frequency settling is then the time "
        "from the crossing after which the implied error stays within 1 MHz and within 0.1 MHz. It is the "
        "circuit's own settling and can differ from the time constant, because the filter devices are "
        "nonlinear and the errors of the two nodes can cancel.", "",
        "The leakage drop on each filtered node is NBIAS less TAIL_GATE and VREF less VAR_BIAS in the operating "
        "point, with ngspice's gmin lowered from 1e-12 to 1e-15 S so that only the kit's own leakage flows. The "
        "aim is under 2 mV at ss_hot and at the fast and hot crossing (ff, 1.62 V, 85 C, resistors and "
        f"capacitors low). The transients keep the default gmin, which by itself moves a filtered node by "
        f"up to {gmin_shift:.2f} mV ({gmin_corner}). Their final values come from an operating point with the "
        f"same gmin, so the errors are not moved by it.", "",
        "Results", "-------", "",
        f"Every figure in this section comes from the run of ``make bias-start`` at {run_name}, on the schematic "
        f"with folded varactor fingers. CPU time: {cpu}.", "",
        "Start cases (crossing and release in us from time zero, errors against the final value, K times the "
        "error in parentheses):", ""]
    lines += table(["corner", "case", "crossing", "release", "release after crossing", "TAIL_GATE at release",
                    "VAR_BIAS at release", "implied at release, MHz", "TAIL_GATE at 2 us", "VAR_BIAS at 2 us",
                    "implied at 2 us, MHz", "implied at the end, MHz"], rows)
    lines += ["Filter time constants at each corner, from the operating point:", ""]
    lines += table(["corner", "final VDD at the pin", "crossing level", "R of XMFT", "C at TAIL_GATE",
                    "tau at TAIL_GATE", "R of XMFV", "C at VAR_BIAS", "tau at VAR_BIAS"], filters)
    lines += ["Frequency settling of the step case (times from the crossing):", ""]
    lines += table(["corner", "run length", "largest step", "within 1 MHz", "within 0.1 MHz",
                    "implied error at the end"], settling)
    lines += ["Leakage drop on each filtered node in the operating point, with the drop at ngspice's default gmin "
              "for comparison:", ""]
    lines += table(["corner", "NBIAS less TAIL_GATE", "VREF less VAR_BIAS", "NBIAS less TAIL_GATE, gmin 1e-12",
                    "VREF less VAR_BIAS, gmin 1e-12"], leakage)
    if missed:
        lines += ["Cases that miss an aim, release before the crossing or fail a measurement in this run:", ""]
        lines += [f"- {item}" for item in missed] + [""]
    else:
        lines += ["Every case meets its aims in this run.", ""]
    Path(out).write_text("\n".join(lines))


def code_step_plot(found, path):
    """Frequency error against the new code's final frequency, a panel a corner."""
    figure, axes = plt.subplots(1, len(found), figsize=(6, 3.5), dpi=100, sharey=True, squeeze=False)
    for axis, (corner, record) in zip(axes[0], found.items()):
        for change, title in CHANGES.items():
            trace = [point for point in record["changes"].get(change, {}).get("trace", []) if point[0] > 0]
            if trace:
                axis.plot(*zip(*trace), label=title)
        axis.axhspan(-AIM_MHZ, AIM_MHZ, color="0.9")
        axis.axvline(1.0, color="0.5", linewidth=0.8)
        axis.set_ylim(-PLOT_MHZ, PLOT_MHZ)
        axis.set_title(corner)
        axis.set_xlabel("time after the change (us)")
    axes[0][0].set_ylabel("frequency error (MHz)")
    axes[0][-1].legend(fontsize="small")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def code_step(folder, out, run_name):
    found = results(folder, "code_step")
    rows, nodes, finals, missed = [], [], [], []
    for corner, record in found.items():
        for code, result in sorted(record["final"].items()):
            if "failed" in result:
                finals.append([corner, code, f"failed: {result['failed']}", ""])
                missed.append(f"final run of code {code} at {corner} failed")
                continue
            drift = round(result["drift_mhz"] * 1e3, 1)
            finals.append([corner, code, f"{result['final_mhz']:.3f} MHz", f"{drift if drift else 0.0:.1f} kHz"])
        for change, title in CHANGES.items():
            result = record["changes"].get(change)
            if result is None:
                continue
            if "failed" in result:
                rows.append([corner, title, f"failed: {result['failed']}", "", "", ""])
                missed.append(f"{title} at {corner} failed")
                continue
            if abs(result["error_mhz"]) >= AIM_MHZ:
                missed.append(f"{title} at {corner}, {result['error_mhz']:.3f} MHz 1 us after the change")
            elif abs(result["end_error_mhz"]) >= AIM_MHZ:
                missed.append(f"{title} at {corner}, within the aim 1 us after the change but "
                              f"{result['end_error_mhz']:.3f} MHz at the end of the run")
            rows.append([corner, title, f"{result['from_code']} to {result['to_code']}",
                         f"{result['before_mhz']:.3f}", f"{result['error_mhz']:.3f}", f"{result['end_error_mhz']:.3f}"])
            nodes.append([corner, title, *(f"{result[f'{node}_{label}_mv']:.2f} mV" for node in ("tail_gate", "var_bias")
                                           for label in ("before", "after", "end"))])
    cpu = ", ".join(f"{record['cpu_s']:.0f} s at {corner}" for corner, record in found.items())
    some = next(iter(found.values()))
    change_at, stop = some["change_at_us"], some["stop_us"]

    lines = ["Bank code steps", "===============", "",
             "A synthesizer's band search moves the bank code every few microseconds, so the frequency must reach "
             "the new code's value soon after a change. A bit that turns off lifts both of its drains to VREF "
             "through the bank capacitors, and any charge that reaches a filtered node (TAIL_GATE or VAR_BIAS) "
             "stays there for the filter's time constant, which is milliseconds. The bank inverters therefore "
             "sit on the unfiltered VREF. The code-step bench measures the frequency error that remains 1 us "
             "after a change, against an aim of 0.5 MHz.", "",
             "Testbench", "---------", "",
             "``make code-step`` runs ``benches/code_step.py`` through ``signoff sim`` on ``benches/bias.toml`` at tt "
             "and ss_hot, on the whole circuit (``cells/gadrect_vco.spice`` with ``benches/mixer_lo_load.spice``, "
             "as in the top bench) and the schematic core with the varactor fingers of each side folded into one "
             "instance with m=48. Supply, bench current and VTUNE (0.8 V through 1 kohm) are DC, so each run "
             "starts from its operating point. The timer is held at zero in that operating point by an initial "
             "condition, so the fast start runs as after a supply step and the filtered nodes take their values "
             "while the oscillator starts. A 1.5 pC differential kick starts the oscillation, and the tank noise "
             "sources are left out so that the runs are repeatable. The maximum step is a fiftieth of a "
             f"period (12.5 ps), and every run lasts {stop:g} us on one ngspice thread.", "",
             f"Each change is its own run. The bit pin's source steps at {change_at:g} us with a 1 ns edge behind "
             "the pin's 1 kohm. The changes are B0 from 0 to 1 (code 4 to 5), B0 from 1 to 0 (code 5 to 4) and "
             "B2 from 1 to 0 (code 4 to 0).", "",
             "The filters settle over milliseconds, which no transient of the oscillator can reach, so the final "
             "frequency of each code comes from a run in which a source holds START high. Both filters then stay "
             "bypassed, and TAIL_GATE and VAR_BIAS sit at the mean of NBIAS and VREF, which is where the filters "
             "settle, less the leakage drop that the bias start bench prints. The final "
             f"frequency is the mean over the last 200 cycles of that run, which end at {stop:g} us, and its drift "
             f"from {change_at:g} us to the end is listed to show that it has settled.", "",
             "The error 1 us after a change is the mean frequency over the 64 cycles centred on that moment, less "
             "the new code's final frequency. The error at the end uses the last 200 cycles of the run. The error "
             "100 ns before the change, against the old code's final frequency, is what the start-up left behind "
             "and is in the later errors too. Each node error is the mean of TAIL_GATE or VAR_BIAS over 40 ns, less "
             "the same mean in the final run of the code that the pins hold at that moment.", "",
             "Results", "-------", "",
             f"Every figure in this section comes from the run of ``make code-step`` at {run_name}, on the "
             f"schematic with folded varactor fingers. CPU time: {cpu}.", "",
             "Final frequency of each code, with START held high:", ""]
    lines += table(["corner", "code", "final frequency", f"drift from {change_at:g} us to the end"], finals)
    plot = Path(out).parent / "plots" / "code_step.png"
    code_step_plot(found, plot)
    lines += ["Frequency error of each change against the final frequencies:", ""]
    lines += table(["corner", "change", "codes", "100 ns before, MHz", "1 us after, MHz", "at the end, MHz"], rows)
    lines += ["Error of each filtered node against the final run of the code that the pins hold, 100 ns before "
              "the change, 1 us after it and at the end of the run:", ""]
    lines += table(["corner", "change", "TAIL_GATE before", "TAIL_GATE 1 us after", "TAIL_GATE at the end",
                    "VAR_BIAS before", "VAR_BIAS 1 us after", "VAR_BIAS at the end"], nodes)
    lines += ["The error after each change, a mean over 32 cycles every 20 ns, with the aim shaded and the "
              f"scale cut at {PLOT_MHZ:g} MHz:", "",
              f".. image:: plots/{plot.name}", ""]
    if missed:
        lines += ["Changes that miss the aim, or leave the band of the aim later in the run, and failed "
                  "measurements:", ""]
        lines += [f"- {item}" for item in missed] + [""]
    else:
        lines += ["Every change stays within 0.5 MHz from 1 us after it to the end of the run.", ""]
    Path(out).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("bias_start", "code_step", "revision"))
    parser.add_argument("folder", type=Path, nargs="?")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--run", help="the revision that the run simulated, taken before it started")
    args = parser.parse_args()
    out = args.out or ROOT / "doc" / f"{args.bench}.rst"
    run_name = args.run or revision()
    if args.bench == "revision":
        print(run_name)
        return
    if args.folder is None:
        parser.error("the run's folder is needed")
    if args.bench == "bias_start":
        bias_start(args.folder, out, run_name)
    else:
        code_step(args.folder, out, run_name)
    print(f"record written to {out}")


if __name__ == "__main__":
    main()
