import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("pn1m_dbc", "pn100k_dbc", "cpu_s")


def read(log):
    text = log.read_text()
    values = {name: float(match[1]) for name in FIGURES if (match := re.search(rf"^{name} = (\S+)", text, re.M))}
    carrier = re.search(r"^carrier (\S+) MHz", text, re.M)
    values["carrier_mhz"] = float(carrier[1]) if carrier else None
    terms = re.findall(r"^term at 100k: (.+?) (-?[\d.]+) dBc/Hz", text, re.M)
    values["largest_100k"] = f"{terms[0][0]} {float(terms[0][1]):.1f}" if terms else ""
    # pair mismatch shows first in the flicker the pairs upconvert
    pairs = [float(value) for term, value in terms if re.fullmatch(r"xm[np][12] flicker", term)]
    values["pair_flicker_100k"] = 10 * math.log10(sum(10 ** (value / 10) for value in pairs)) if len(pairs) == 4 else None
    return values


def main(folder):
    runs = sorted(Path(folder).glob("spec/phase_noise/*/command.log"))
    if not runs:
        raise SystemExit(f"no phase_noise runs under {folder}")
    table = {log.parent.name: read(log) for log in runs}
    broken = [name for name, values in table.items() if any(figure not in values for figure in FIGURES[:2])]

    print("| run | carrier | pn at 1 MHz | pn at 100 kHz | largest term at 100 kHz | pair flicker at 100 kHz | CPU |")
    print("|---|---|---|---|---|---|---|")
    for name, values in table.items():
        if name in broken:
            print(f"| {name} | failed, see {folder}/spec/phase_noise/{name} | | | | | |")
            continue
        print(f"| {name} | {values['carrier_mhz']:.1f} MHz | {values['pn1m_dbc']:.2f} | {values['pn100k_dbc']:.2f} "
              f"| {values['largest_100k']} | {values['pair_flicker_100k']:.1f} | {values.get('cpu_s', float('nan')):.0f} s |")

    samples = {name: values for name, values in table.items() if "sample" in name and name not in broken}
    for figure in (*FIGURES[:2], "pair_flicker_100k"):
        numbers = [values[figure] for values in samples.values()]
        if len(numbers) < 2:
            continue
        worst = max(numbers)
        print(f"{figure}: worst {worst:.2f} ({next(name for name, v in samples.items() if v[figure] == worst)}), "
              f"mean {statistics.mean(numbers):.2f}, sigma {statistics.stdev(numbers):.2f}, "
              f"spread {worst - min(numbers):.2f} dB over {len(numbers)} samples")
    if broken:
        raise SystemExit(f"no figure from {', '.join(broken)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/mismatch")
