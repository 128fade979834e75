import pytest

from lna import parallel
from lna.parallel import ParallelError

FLAT = """* two fingers of one device, a third with drain and source swapped, and a resistor
.subckt core A B C VSS
X0 a b c VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 c b a VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 a b c VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33
+ as=0.33 ps=2.33 w=2 l=0.15
X3 a b c VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=1 l=0.15
X4 a VSS VSS sky130_fd_pr__res_high_po_0p35 l=5
X5 a VSS VSS sky130_fd_pr__res_high_po_0p35 l=5
.ends core
"""


def test_identical_fingers_merge_with_their_count():
    text, before, after = parallel.merge(FLAT)
    assert (before, after) == (4, 3)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines[0].endswith(" m=2") and lines[0].startswith("X0 a b c")
    # swapped terminals, another width and the resistors stay as they are
    assert lines[1].startswith("X1 c b a") and " m=" not in lines[1]
    assert lines[2].startswith("X3") and " m=" not in lines[2]
    assert sum(line.startswith("X4") or line.startswith("X5") for line in lines) == 2


def test_merge_in_either_order():
    body = FLAT.splitlines()
    swapped = "\n".join(body[:2] + [body[4] + " " + body[5][1:].strip(), body[3], body[2]] + body[6:]) + "\n"
    text, before, after = parallel.merge(swapped)
    assert (before, after) == (4, 3)
    assert [line for line in text.splitlines() if line.startswith("X2")][0].endswith(" m=2")


@pytest.mark.parametrize("text, message", [
    (FLAT.replace(".ends core\n", ""), "never closed"),
    (".ends core\n", "without"),
    (FLAT.replace("w=1 l=0.15", "w=1 l=0.15 m=2"), "multiplier"),
    ("* nothing\n.subckt core A\n.ends core\n", "no MOS"),
    ("+ w=1\n" + FLAT, "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ParallelError, match=message):
        parallel.merge(text)


def test_merged_fingers_draw_the_same_current(tmp_path):
    from lna.bench import kit_header
    import spice_run

    fingers = """.subckt pair D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
.ends pair
"""
    merged, before, after = parallel.merge(fingers)
    assert (before, after) == (3, 1)
    currents = []
    for name, netlist in (("fingers", fingers), ("merged", merged)):
        (tmp_path / f"{name}.spice").write_text(netlist)
        deck = spice_run.deck("* parallel fingers", [
            kit_header("tt")[0], f".include {tmp_path / name}.spice", "XP d g 0 0 pair",
            "VD d 0 1.0", "VG g 0 0.8"], ["op", "print i(vd)"])
        log = spice_run.run(deck, tmp_path, f"{name}.cir")
        currents.append(float(log.split("i(vd) =")[-1].split()[0]))
    # three 2 um fingers at 0.8 V take near 0.1 mA, the same to the simulator's accuracy
    assert -5e-4 < currents[0] < -2e-5
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)
