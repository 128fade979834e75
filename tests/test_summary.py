import pytest

from lna import bench


def row(**keys):
    return {"name": "row", "figure": "gain.gain_db", **keys}


@pytest.mark.parametrize("keys, limit", [
    ({"min": 13, "unit": "dB"}, "min 13 dB"),
    ({"max": -9, "unit": "dB"}, "max -9 dB"),
    ({"min": 2400, "max": 2480, "unit": "MHz"}, "2400 to 2480 MHz"),
    ({"min": 1, "max": 14}, "1 to 14"),
    ({"max": 3.6, "unit": "dB", "stretch": True}, "max 3.6 dB (stretch)"),
])
def test_limit_text_known_answers(keys, limit):
    assert bench.limit_text(row(**keys), "tt") == limit


def test_limit_text_of_a_row_at_other_corners():
    limits = row(max=4.0, unit="mA", corners=["tt"])
    assert bench.limit_text(limits, "ss_hot") == "max 4 mA (at tt only)"
    assert bench.limit_text(limits, "tt") == "max 4 mA"


def test_summary_rows_come_from_the_limits():
    rows = {row["name"]: row for row in bench.spec_rows()}
    assert rows["gain_hg"]["figure"] == "gain.gain_db" and rows["gain_hg"]["min"] == 13
    assert rows["s11_hg"]["max"] == -9
    assert rows["freq_code_margin"]["figure"] == "gain.freq_code"
    figures = {f"{bench_name}.{name}" for bench_name, name in bench.SUMMARY_FIGURES}
    for name in ("gain_hg", "peak", "nf", "s11_hg", "s11_lg", "idd", "freq_code_margin"):
        assert rows[name]["figure"] in figures, name
