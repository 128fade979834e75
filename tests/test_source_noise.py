import math
import re

import pytest

import spice_run
from lna import measure

SOURCE = spice_run.ROOT / "benches" / "source.spice"
R_TOTAL = 100.0


def source_resistors():
    """Value and instance parameters of RSP and RSN as the testbenches write them."""
    assert SOURCE.is_file(), f"{SOURCE} is missing"
    found = {}
    for line in SOURCE.read_text().splitlines():
        match = re.match(r"\s*(RS[PN])\s+\S+\s+\S+\s+(.+?)\s*$", line, re.IGNORECASE)
        if match:
            found[match.group(1).upper()] = match.group(2)
    assert set(found) == {"RSP", "RSN"}, f"source resistors not found in {SOURCE}"
    assert found["RSP"] == found["RSN"]
    return found["RSP"]


def density(kelvin):
    return math.sqrt(4 * measure.BOLTZMANN * kelvin * R_TOTAL)


@pytest.mark.parametrize("celsius", [85, -40])
def test_source_resistors_are_at_290_k(tmp_path, celsius):
    tail = source_resistors()
    value, *parameters = tail.split()
    assert float(value) == R_TOTAL / 2
    assert any(re.fullmatch(r"temp=\S+", word, re.IGNORECASE) for word in parameters), tail

    # both pairs are fed by current sources, which make no noise
    circuit = [
        f".temp {celsius}",
        "IS 0 src dc 0 ac 1",
        f"RSP src mid {tail}",
        f"RSN mid 0 {tail}",
        "IB 0 bare dc 0 ac 1",
        f"RBP bare bmid {value}",
        f"RBN bmid 0 {value}",
    ]
    commands = [
        "noise v(src) IS lin 1 1e9 1e9",
        "wrdata source.txt onoise_spectrum",
        "noise v(bare) IB lin 1 1e9 1e9",
        "wrdata bare.txt onoise_spectrum",
    ]
    log = spice_run.run(spice_run.deck("source noise", circuit, commands), tmp_path)
    assert f"TEMP = {celsius:.6f}" in log

    source = measure.read_wrdata(tmp_path / "source.txt", real=["onoise_spectrum"])["onoise_spectrum"]
    bare = measure.read_wrdata(tmp_path / "bare.txt", real=["onoise_spectrum"])["onoise_spectrum"]
    assert source[0] == pytest.approx(density(290.0), rel=1e-3)
    assert bare[0] == pytest.approx(density(273.15 + celsius), rel=1e-3)
