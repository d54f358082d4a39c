import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, transient_deck  # noqa: E402

CYCLES = 200
ENDS = (0.3, 1.3)


def main():
    _, vdd, folder = circuit.corner()
    header = circuit.signoff_header()
    stop = CYCLES * circuit.PERIOD
    decks = {}
    for code in range(8):
        for vtune in ENDS:
            oscillator = Oscillator(circuit.stimuli(vdd, code, vtune), header, circuit.TANK, 0.0, circuit.PERIOD)
            decks[f"code{code}_vtune{vtune}"] = transient_deck(f"code {code} vtune {vtune}", oscillator, "", stop,
                                                               circuit.STEP, oscillator.vectors())
    waves, _ = run_batch(folder / "tuning", decks, jobs=2, stop=stop)

    ranges = {}
    for code in range(8):
        ends = []
        for vtune in ENDS:
            wave = waves[f"code{code}_vtune{vtune}"]
            tank = wave["v(xdut.tp)"] - wave["v(xdut.tn)"]
            ends.append(measure.frequency(wave["time"], tank, "rise", 50))
        ranges[code] = ends
        print(f"code {code}: {ends[0] / 1e6:.1f} MHz at {ENDS[0]} V, {ends[1] / 1e6:.1f} MHz at {ENDS[1]} V")
    margin, where = measure.coverage_margin(ranges)
    print(f"tightest at {where / 1e6:.1f} MHz")
    print(f"cover_margin_mhz = {margin / 1e6:.2f}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
