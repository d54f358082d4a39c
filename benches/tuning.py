import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, transient_deck  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tank_diagnostics  # noqa: E402

CYCLES = 100
ENDS = (0.3, 1.3)

# band ends, where the diagnostics are printed
BOTTOM, TOP = (7, ENDS[0]), (0, ENDS[1])


def main():
    _, vdd, folder = circuit.corner()
    header = circuit.signoff_header()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    stop = CYCLES * circuit.PERIOD
    decks = {}
    for code in range(8):
        for vtune in ENDS:
            oscillator = Oscillator(circuit.stimuli(vdd, code, vtune, noise=False), header, circuit.TANK, 0.0,
                                    circuit.PERIOD)
            vectors = tank_diagnostics.vectors(cells) if (code, vtune) in (BOTTOM, TOP) else oscillator.vectors()
            decks[f"code{code}_vtune{vtune}"] = transient_deck(f"code {code} vtune {vtune}", oscillator,
                                                               circuit.KICK, stop, circuit.STEP, vectors)
    waves, _ = run_batch(folder / "tuning", decks, jobs=2, stop=stop)

    ranges = {}
    for code in range(8):
        ends, swings = [], []
        for vtune in ENDS:
            wave = waves[f"code{code}_vtune{vtune}"]
            tank = wave["v(xdut.tp)"] - wave["v(xdut.tn)"]
            ends.append(measure.frequency(wave["time"], tank, "rise", 50))
            swings.append(measure.final_swing(wave["time"], tank, "rise") / 2)
        ranges[code] = ends
        print(f"code {code}: {ends[0] / 1e6:.1f} MHz at {ENDS[0]} V, {ends[1] / 1e6:.1f} MHz at {ENDS[1]} V, "
              f"final swing {swings[0]:.3f} and {swings[1]:.3f} V peak")
        if code == BOTTOM[0]:
            print(f"code{code}_swing_v = {swings[0]:.4f}")

    # diagnostics with no row
    for label, (code, vtune) in (("band bottom", BOTTOM), ("band top", TOP)):
        wave = waves[f"code{code}_vtune{vtune}"]
        tank_diagnostics.report(wave["time"], lambda name: wave_vector(wave, name),
                                f"{label}, code {code} vtune {vtune}", cells)

    margin, where = measure.coverage_margin(ranges)
    print(f"tightest at {where / 1e6:.1f} MHz")
    print(f"cover_margin_mhz = {margin / 1e6:.2f}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


def wave_vector(wave, name):
    for key in (f"v({name})", f"@m.{name}", name):
        if key in wave:
            return wave[key]
    raise KeyError(name)


if __name__ == "__main__":
    main()
