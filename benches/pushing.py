import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, transient_deck  # noqa: E402

CYCLES = 200
DELTA = 0.05


def main():
    _, vdd, folder = circuit.corner()
    header = circuit.signoff_header()
    stop = CYCLES * circuit.PERIOD
    decks = {}
    for label, supply in (("low", vdd - DELTA), ("high", vdd + DELTA)):
        oscillator = Oscillator(circuit.stimuli(supply, circuit.MID_CODE, 0.8), header, circuit.TANK, 0.0, circuit.PERIOD)
        decks[label] = transient_deck(f"mid code at {supply:.3f} V", oscillator, "", stop, circuit.STEP,
                                      oscillator.vectors())
    waves, _ = run_batch(folder / "pushing", decks, jobs=2, stop=stop)

    result = {}
    for label, wave in waves.items():
        tank = wave["v(xdut.tp)"] - wave["v(xdut.tn)"]
        result[label] = measure.frequency(wave["time"], tank, "rise", 50)
        print(f"f_{label}_mhz = {result[label] / 1e6:.3f}")
    print(f"mhz_per_v = {abs(result['high'] - result['low']) / (2 * DELTA) / 1e6:.2f}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
