import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure, switch  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, transient_deck  # noqa: E402

CYCLES = 150


def main():
    _, vdd, folder = circuit.corner()
    header = circuit.signoff_header()
    stop = CYCLES * circuit.PERIOD
    oscillator = Oscillator(circuit.stimuli(vdd, circuit.MID_CODE, 0.8), header, circuit.TANK, 0.0, circuit.PERIOD)
    vectors = oscillator.vectors() + switch.vectors()

    # three runs: every probe at +15 mV, then the lop pair and the lon pair at -15 mV
    decks = {}
    for run in ("base", "lop", "lon"):
        decks[run] = transient_deck(f"mid code, {run} probes", oscillator, "", stop, circuit.STEP, vectors,
                                    "\n".join(switch.alters(run)))
    waves, _ = run_batch(folder / "lo_switch", decks, jobs=2, stop=stop)

    for wave in waves.values():
        measure.check_alive(wave["time"], wave["v(xdut.tp)"] - wave["v(xdut.tn)"], "rise")
    on, off, gate_shift = switch.mixer_switches(waves["base"], {"lop": waves["lop"], "lon": waves["lon"]})
    print(f"gate_shift_mv = {1e3 * gate_shift:.3f}")
    print(f"lo_on_ohm = {on:.2f}")
    print(f"lo_off_ohm = {off:.4g}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
