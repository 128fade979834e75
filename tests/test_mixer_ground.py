import re

import pytest

from lna import bench
from lna.bench import BENCHES, BenchError, Run, render


def rendered_includes(tmp_path, **options):
    run = Run("stability", "tt", tmp_path / "run", states=[(7, 3, 1)], **options)
    deck = render((BENCHES / "stability.cir").read_text(), run.values())
    return re.findall(r"^\.include (\S+)$", deck, re.M)


def test_core_ground_keeps_the_signoff_deck(tmp_path):
    includes = rendered_includes(tmp_path)
    assert str(BENCHES / "setup.spice") in includes
    assert str(BENCHES / "fourport.spice") in includes
    assert not any("mixer_own" in path for path in includes)


def test_own_ground_swaps_board_and_ports(tmp_path):
    includes = rendered_includes(tmp_path, mixer_ground="own")
    assert str(BENCHES / "setup_mixer_own.spice") in includes
    assert str(BENCHES / "fourport_mixer_own.spice") in includes
    assert str(BENCHES / "setup.spice") not in includes


def test_own_ground_files():
    board = (BENCHES / "board_mixer_own.spice").read_text()
    assert re.search(r"^XMIX outp outn vddm vssm mixer_load$", board, re.M)
    assert re.search(r"^XPKM 0 vssm 0 package l=\{lmix\} c=200f r=\{0.2e9\*lmix\}$", board, re.M)
    assert re.search(r"^\.param lmix=0.3n$", board, re.M)
    ports = (BENCHES / "fourport_mixer_own.spice").read_text()
    assert re.findall(r"^VP[34] p[34] (\S+)", ports, re.M) == ["vssm", "vssm"]
    setup = (BENCHES / "setup_mixer_own.spice").read_text()
    assert ".include board_mixer_own.spice" in setup and "board.spice" not in setup
    # the sign-off's own board keeps the mixer and the ports on the core's ground
    assert re.search(r"^XMIX outp outn vddm vssc mixer_load$", (BENCHES / "board.spice").read_text(), re.M)
    assert re.findall(r"^VP[34] p[34] (\S+)", (BENCHES / "fourport.spice").read_text(), re.M) == ["vssc", "vssc"]


def test_other_benches_and_grounds_refused(tmp_path):
    with pytest.raises(BenchError, match="keeps the mixer"):
        Run("gain", "tt", tmp_path / "gain", mixer_ground="own")
    with pytest.raises(BenchError, match="no mixer ground"):
        Run("stability", "tt", tmp_path / "stability", mixer_ground="board")
    assert bench.main(["kick", "--corner", "tt", "--mixer-ground", "own"]) == 1


def test_variant_files(tmp_path):
    from lna.mixer_ground import Variant, variant_files
    variant = Variant("test", ports="vssc", inductance="1n", mixer_damper=("50f", "100"))
    setup, ports = variant_files(variant, tmp_path)
    board = (tmp_path / "board.spice").read_text()
    assert ".param lmix=1n" in board and "0.3n" not in board
    assert "RXDM xdmid vssm 100" in board
    includes = re.findall(r"^\.include (\S+)$", setup.read_text(), re.M)
    assert str(tmp_path / "board.spice") in includes
    assert str((BENCHES / "../passives/choke.spice").resolve()) in includes
    assert all(path.startswith("/") for path in includes)
    assert re.findall(r"^VP[34] p[34] (\S+)", ports.read_text(), re.M) == ["vssc", "vssc"]
    assert "vssm" not in ports.read_text()
