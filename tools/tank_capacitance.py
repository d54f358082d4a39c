import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect.netlist import NetlistError, joined_lines  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
TOLERANCE = 0.05


def value(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)(f?)", word.lower())
    if not match or (match[2] and match[2][0] not in SCALE):
        raise NetlistError(f"unreadable capacitance {word}")
    return float(match[1]) * (SCALE[match[2][0]] if match[2] else 1.0)


def wiring(text, cell="vco_core"):
    """{net: {other net: farad}} of the extraction's two-terminal capacitors in ``cell``."""
    found = defaultdict(lambda: defaultdict(float))
    inside = False
    for line in joined_lines(text, comments=False):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise NetlistError(f"capacitor without two nets and a value: {line}")
            a, b, farad = words[1], words[2], value(words[3])
            found[a][b] += farad
            found[b][a] += farad
    if not found:
        raise NetlistError(f"no wiring capacitors in {cell}")
    return found


def mirror(net, plus, minus, nets):
    """The net that takes the place of ``net`` on the other side: TP for TN, gp for gn, d0p for d0n."""
    if net == plus:
        return minus
    if net == minus:
        return plus
    swapped = net[:-1] + {"p": "n", "n": "p", "P": "N", "N": "P"}.get(net[-1], net[-1])
    return swapped if swapped in nets and not net.lower().startswith("net_") else net


def compare(found, plus, minus):
    """Rows of (net on the plus side, its plus farad, its mirror, the minus farad), largest first."""
    rows = []
    nets = set(found)
    for net in sorted(set(found[plus]) | {mirror(other, plus, minus, nets) for other in found[minus]}):
        if net in (plus, minus):
            continue
        other = mirror(net, plus, minus, nets)
        rows.append((net, found[plus].get(net, 0.0), other, found[minus].get(other, 0.0)))
    rows.sort(key=lambda row: -max(row[1], row[3]))
    return rows


def main():
    parser = argparse.ArgumentParser(description="extracted wiring capacitance of the tank pins side by side")
    parser.add_argument("extracted", type=Path, nargs="?", default=ROOT / "build" / "extracted" / "vco_core.spice")
    parser.add_argument("--plus", default="TP")
    parser.add_argument("--minus", default="TN")
    parser.add_argument("--shown", type=int, default=12)
    arguments = parser.parse_args()
    if not arguments.extracted.exists():
        return f"{arguments.extracted} is missing; run make extracted first"
    try:
        found = wiring(arguments.extracted.read_text())
    except NetlistError as error:
        return f"{arguments.extracted}: {error}"
    plus, minus = arguments.plus, arguments.minus
    for net in (plus, minus):
        if net not in found:
            return f"{arguments.extracted}: no wiring capacitance on {net}"

    rows = compare(found, plus, minus)
    between = found[plus].get(minus, 0.0)
    total_plus, total_minus = sum(found[plus].values()), sum(found[minus].values())
    print(f"{'to':24} {plus + ' (fF)':>10}   {'to':24} {minus + ' (fF)':>10}")
    print(f"{minus:24} {between * 1e15:10.2f}   {plus:24} {between * 1e15:10.2f}")
    for net, value_plus, other, value_minus in rows[:arguments.shown]:
        print(f"{net:24} {value_plus * 1e15:10.2f}   {other:24} {value_minus * 1e15:10.2f}")
    rest = rows[arguments.shown:]
    if rest:
        print(f"{f'{len(rest)} other nets':24} {sum(row[1] for row in rest) * 1e15:10.2f}   "
              f"{'':24} {sum(row[3] for row in rest) * 1e15:10.2f}")
    print(f"{'total':24} {total_plus * 1e15:10.2f}   {'':24} {total_minus * 1e15:10.2f}")

    # the largest pair that differs, so that a match of totals over unequal parts is seen
    worst = max(rows, key=lambda row: abs(row[1] - row[3]))
    print(f"largest difference: {worst[0]} against {worst[2]}, {(worst[1] - worst[3]) * 1e15:+.2f} fF")
    mismatch = abs(total_plus - total_minus) / max(total_plus, total_minus)
    agree = mismatch <= TOLERANCE
    print(f"{plus} and {minus} differ by {mismatch * 100:.2f}% of the larger, "
          f"{'within' if agree else 'outside'} {TOLERANCE * 100:.0f}%")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
