from pathlib import Path

import pytest

from helpers import load

plots = load("tools/datasheet_plots.py", "datasheet_plots")
GOOD = (Path(__file__).parent / "cases" / "phase_noise_tt.log").read_text()


def test_reads_terms_and_totals():
    results = plots.parse_log(GOOD)
    terms, total = results["1m"]
    assert total == -121.86
    assert len(terms) == 21
    assert terms["tank loss"] == -132.7
    assert terms["xmp1 white"] == -136.2
    terms, total = results["100k"]
    assert total == -99.75
    assert terms["tail current"] == -108.4
    assert terms["varactor gate p"] == -109.1
    assert terms["xms0 flicker"] == float("-inf")
    assert set(results["100k"][0]) == set(results["1m"][0])


def lines_without(predicate):
    return "\n".join(line for line in GOOD.splitlines() if not predicate(line))


@pytest.mark.parametrize("text", [
    "",
    lines_without(lambda line: line.startswith("pn100k_dbc")),
    lines_without(lambda line: line.startswith("term at 1m")),
    lines_without(lambda line: line.startswith("term at 100k: tail current")),
    lines_without(lambda line: line.startswith("term at 100k: xmn1 white")),
    lines_without(lambda line: line.startswith(("term at 1m: vref", "term at 100k: vref"))),
    GOOD[: GOOD.index("term at 100k:") + 40],
    GOOD.replace("term at 1m: tank loss -132.7 dBc/Hz", "term at 1m: tank loss -13#.7 dBc/Hz"),
    GOOD.replace("term at 100k: vref -104.0 dBc/Hz", "term at 100k: vref nan dBc/Hz"),
    GOOD.replace("pn1m_dbc = -121.86", "pn1m_dbc = "),
    GOOD.replace("pn1m_dbc = -121.86", "pn1m_dbc = -121.86\npn1m_dbc = -121.86"),
    GOOD.replace("pn100k_dbc = -99.75", "pn100k_dbc = -95.75"),
])
def test_cut_or_garbled_printout_raises(text):
    with pytest.raises(plots.LogError):
        plots.parse_log(text)
