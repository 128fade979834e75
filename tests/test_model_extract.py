import math

import pytest

import spice_run
from lna import model

CASES = spice_run.ROOT / "tests" / "cases"
KT = 1.380649e-23 * 300.15

# differential values of tests/cases/known_core.spice and the ideal 16 nH coil
KNOWN = {
    "ccs": 0.8e-12, "g11": 5e-3, "g3in": 0.1, "g21": -0.01, "k3": 1.0,
    "l": 16e-9, "c": 0.25e-12, "g": 0.5e-3, "g3n": 5e-4, "gsh": 4e-3,
    "noise_in": 2 * KT / 100, "noise_out": 2 * KT / 1e3,
}
SMALL = {"gcs": 1e-9, "grf": 1e-9, "crf": 1e-17, "c11": 1e-17, "g12": 1e-9, "c12": 1e-17, "c21": 1e-17,
         "csh": 1e-17}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, monkeypatch_module):
    folder = tmp_path_factory.mktemp("extract")
    monkeypatch_module.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch_module.setenv("SIGNOFF_HEADER", str(CASES / "plain_header.spice"))
    monkeypatch_module.setenv("SIGNOFF_NETLIST", str(CASES / "known_core.spice"))
    monkeypatch_module.setenv("SIGNOFF_VDD", "1.8")
    run = model.Run("model", coil=str(CASES / "ideal_coil.spice"))
    return model.extract(run, {"freq_code": 5, "bias_code": 3})


@pytest.fixture(scope="module")
def monkeypatch_module():
    with pytest.MonkeyPatch.context() as patch:
        yield patch


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_core_gives_back_its_parameters(extracted, name):
    assert extracted[name] == pytest.approx(KNOWN[name], rel=0.02)


@pytest.mark.parametrize("name", sorted(SMALL))
def test_absent_elements_stay_near_zero(extracted, name):
    assert abs(extracted[name]) < SMALL[name]


@pytest.mark.parametrize("swing_in, swing_out", [(0.3, 1.0), (0.5, 1.5)])
def test_low_gain_cubic_terms_at_any_swing(extracted, swing_in, swing_out):
    # the stand-in is exactly cubic, so the describing functions give its terms at every swing
    cubic = model.cubic_at(extracted, swing_in, swing_out)
    assert cubic["g3in"] == pytest.approx(0.1, rel=0.02)
    assert cubic["k3"] == pytest.approx(1.0, rel=0.02)
    assert cubic["g3sh"] == pytest.approx(2e-3, rel=0.02)


def test_swing_beyond_the_forced_sines_gives_none(extracted):
    assert model.cubic_at(extracted, 10.0, 0.2) is None


def test_uncorrelated_noise(extracted):
    assert abs(extracted["noise_correlation"]) < 0.01
    assert math.isclose(extracted["resonator_misfit"], 0, abs_tol=1e-3)
