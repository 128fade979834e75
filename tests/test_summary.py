import pytest

from lna import bench


def row(**keys):
    return {"name": "row", "figure": "gain.gain_db", **keys}


@pytest.mark.parametrize("keys, value, limit, verdict", [
    ({"min": 13, "unit": "dB"}, 21.2, "min 13 dB", "met"),
    ({"min": 13, "unit": "dB"}, 6.6, "min 13 dB", "missed"),
    ({"max": -9, "unit": "dB"}, -18.9, "max -9 dB", "met"),
    ({"max": -9, "unit": "dB"}, 9.0, "max -9 dB", "missed"),
    ({"min": 2400, "max": 2480, "unit": "MHz"}, 2399.9, "2400 to 2480 MHz", "missed"),
    ({"min": 2400, "max": 2480, "unit": "MHz"}, 2480.1, "2400 to 2480 MHz", "missed"),
    ({"min": 2400, "max": 2480, "unit": "MHz"}, 2440.0, "2400 to 2480 MHz", "met"),
    ({"min": 1, "max": 14}, 7, "1 to 14", "met"),
    ({"max": 3.6, "stretch": True}, 3.61, "max 3.6", "missed (stretch)"),
])
def test_judge_known_answers(keys, value, limit, verdict):
    assert bench.judge(row(**keys), value, "tt") == (limit, verdict)


def test_judge_row_of_other_corners():
    limits = row(max=4.0, unit="mA", corners=["tt"])
    assert bench.judge(limits, 9.0, "ss_hot") == ("max 4 mA", "not judged at ss_hot, only at tt")
    assert bench.judge(limits, 9.0, "tt") == ("max 4 mA", "missed")


def test_summary_rows_come_from_the_limits():
    rows = {row["name"]: row for row in bench.spec_rows()}
    assert rows["gain_hg"]["figure"] == "gain.gain_db" and rows["gain_hg"]["min"] == 13
    assert rows["s11_hg"]["max"] == -9
    assert rows["freq_code_margin"]["figure"] == "gain.freq_code"
    figures = {f"{bench_name}.{name}" for bench_name, name in bench.SUMMARY_FIGURES}
    for name in ("gain_hg", "peak", "nf", "s11_hg", "s11_lg", "idd", "freq_code_margin"):
        assert rows[name]["figure"] in figures, name
