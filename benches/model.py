import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure, model_fit  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, transient_deck  # noqa: E402

CYCLES = 50
WINDOW = 20
PUSH_STEP = 0.05
PUSH_VTUNE = 0.55
LO = ("lop", "lon")
VECTORS = ["v(lop)", "v(lon)", "i(vsupply)", "v(ibias)"]


def deck(title, vdd, code, vtune, card=None, header=None):
    netlist = circuit.stimuli(vdd, code, vtune, noise=False, card=card)
    oscillator = Oscillator(netlist, header or circuit.signoff_header(), LO, 0.0, circuit.PERIOD)
    extra = circuit.KICK if card is None else ""
    return transient_deck(title, oscillator, extra, CYCLES * circuit.PERIOD, circuit.STEP, VECTORS)


def block_run(wave):
    time = wave["time"]
    lo = wave["v(lop)"] - wave["v(lon)"]
    return model_fit.BlockRun(
        frequency=measure.frequency(time, lo, "rise", WINDOW, live_cycles=WINDOW),
        amplitude=measure.final_swing(time, lo, "rise", live_cycles=WINDOW) / 2,
        supply=measure.cycle_average(time, -wave["i(vsupply)"], lo, "rise", WINDOW),
        ibias_volts=measure.cycle_average(time, wave["v(ibias)"], lo, "rise", WINDOW))


def main():
    corner, vdd, folder = circuit.corner()
    stop = CYCLES * circuit.PERIOD

    # block runs, and the transistor side of the check
    decks = {}
    for code in model_fit.CODES:
        for vtune in model_fit.FIT_VTUNE + (model_fit.CHECK_VTUNE,):
            decks[f"code{code}_vtune{vtune}"] = deck(f"code {code} vtune {vtune}", vdd, code, vtune)
    for label, supply in (("low", vdd - PUSH_STEP), ("high", vdd + PUSH_STEP)):
        decks[f"push_{label}"] = deck(f"mid code at {supply:.3f} V", supply, circuit.MID_CODE, PUSH_VTUNE)
    waves, _ = run_batch(folder / "block", decks, jobs=2, stop=stop)
    runs = {name: block_run(wave) for name, wave in waves.items()}

    # fit
    fit_runs = {(code, vtune): runs[f"code{code}_vtune{vtune}"]
                for code in model_fit.CODES for vtune in model_fit.FIT_VTUNE}
    parameters = model_fit.fit(fit_runs, vdd, runs["push_low"], runs["push_high"], PUSH_STEP, circuit.IBIAS)
    card = folder / "gadrect_vco_card.spice"
    card.write_text(parameters.card(circuit.MODEL_CARD, f"gadrect_vco model card, corner {corner}, "
                                    f"fitted by benches/model.py from block runs on this corner's netlist"))

    # the model at the check point
    decks = {f"code{code}": deck(f"model, code {code} vtune {model_fit.CHECK_VTUNE}", vdd, code,
                                 model_fit.CHECK_VTUNE, card) for code in model_fit.CODES}
    model_waves, _ = run_batch(folder / "model", decks, jobs=2, stop=stop)

    model, transistors = {}, {}
    for code in model_fit.CODES:
        model[code] = block_run(model_waves[f"code{code}"]).frequency
        transistors[code] = runs[f"code{code}_vtune{model_fit.CHECK_VTUNE}"].frequency
        middle, span, centre, width = parameters.curves[code]
        points = " ".join(f"{fit_runs[code, vtune].frequency / 1e6:.2f}" for vtune in model_fit.FIT_VTUNE)
        print(f"code {code} block runs: {points} MHz at VTUNE {' '.join(map(str, model_fit.FIT_VTUNE))} V")
        print(f"code {code}: {middle / 1e6:.2f} + {span / 1e6:.2f} tanh((VTUNE - {centre:.3f}) / {width:.3f}) MHz, "
              f"amplitude {parameters.amplitudes[code]:.3f} V, at {model_fit.CHECK_VTUNE} V "
              f"transistors {transistors[code] / 1e6:.2f} MHz, model {model[code] / 1e6:.2f} MHz")

    error, worst = model_fit.agreement(model, transistors)
    margin, where = model_fit.coverage(parameters)
    print(f"pushing {parameters.pushing / 1e6:.2f} MHz/V, idd {parameters.idd * 1e3:.3f} mA, "
          f"IBIAS pin {parameters.r_ibias:.0f} ohm")
    print(f"tightest fitted coverage at {where / 1e6:.1f} MHz")
    print(f"fit_residual_mhz = {parameters.residual / 1e6:.3f}")
    print(f"cover_margin_mhz = {margin / 1e6:.2f}")
    print(f"worst_code = {worst}")
    print(f"err_pct = {error:.3f}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
