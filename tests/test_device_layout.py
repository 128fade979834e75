"""The poly heads of rf_mos: npc around every head contact, and kept off the gates."""
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import devices  # noqa: E402
import lna_core  # noqa: E402

NPC_OVER_CONTACT = 0.1   # licon.15: npc past a licon on poly
NPC_TO_GATE = 0.09       # npc.4: npc from a gate
SLACK = 0.001            # below the 0.005 um grid


def layer(cell, name):
    key = devices.LAYER[name]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == key]


def head_contacts(cell):
    """Each licon on poly, with the diffusion's box."""
    poly = layer(cell, "poly")
    (x0, y0), (x1, y1) = layer(cell, "diff")[0].bounding_box()
    contacts = [contact for contact in layer(cell, "licon") if gdstk.boolean(contact, poly, "and")]
    return contacts, (x0, y0, x1, y1)


def npc_faults(cell):
    """Head contacts that npc does not cover with 0.1 um to spare, and npc nearer a gate than 0.09 um."""
    npc = layer(cell, "npc")
    short = []
    for contact in head_contacts(cell)[0]:
        (x0, y0), (x1, y1) = contact.bounding_box()
        reach = NPC_OVER_CONTACT - SLACK
        if gdstk.boolean(gdstk.rectangle((x0 - reach, y0 - reach), (x1 + reach, y1 + reach)), npc, "not"):
            short.append((x0, y0))
    gates = gdstk.boolean(layer(cell, "poly"), layer(cell, "diff"), "and")
    near = gdstk.boolean(gdstk.offset(gates, NPC_TO_GATE - SLACK, join="round"), npc, "and")
    return short, near


# the sizes that lna_core draws (the common-gate devices and cascodes, and the Q-enhancement pair),
# and a head of two contact rows, which the core does not draw
SIZES = {
    "common gate": dict(width=80, length=0.15, fingers=lna_core.CG_FINGERS, rows=lna_core.CG_ROWS,
                        ring=lna_core.CG_RING),
    "q enhancement": dict(width=lna_core.QE_WIDTH, length=lna_core.QE_LENGTH, fingers=lna_core.QE_FINGERS,
                          rows=lna_core.QE_ROWS, ring=lna_core.QE_RING, flank=lna_core.QE_FLANK),
    "two rows": dict(width=4, length=0.15, fingers=4, rows=2),
}


@pytest.mark.parametrize("name", SIZES)
def test_npc_covers_every_head_contact_and_keeps_off_the_gates(name):
    cell = gdstk.Cell("rf")
    size = dict(SIZES[name])
    devices.rf_mos(cell, 0, 0, size.pop("width"), size.pop("length"), size.pop("fingers"), **size)
    contacts, (_, low, _, high) = head_contacts(cell)
    below = [contact for contact in contacts if contact.bounding_box()[1][1] < low]
    above = [contact for contact in contacts if contact.bounding_box()[0][1] > high]
    assert below and len(below) == len(above) == len(contacts) / 2
    short, near = npc_faults(cell)
    assert not short, f"{len(short)} head contacts with less than {NPC_OVER_CONTACT} um of npc, first at {short[0]}"
    assert not near, f"npc within {NPC_TO_GATE} um of a gate"


def one_contact(npc_from_diffusion, npc_past_contact):
    """A gate with one head contact 0.19 um above the diffusion, under npc starting at the given distances."""
    cell = gdstk.Cell("one")
    devices.rect(cell, "diff", devices.Box(0, 0, 1, 1))
    devices.rect(cell, "poly", devices.Box(0.3, -0.2, 0.7, 1.6))
    contact = devices.rect(cell, "licon", devices.Box(0.415, 1.19, 0.585, 1.36))
    devices.rect(cell, "npc", devices.Box(0.2, 1 + npc_from_diffusion, 0.8, contact.y1 + npc_past_contact))
    return cell


def test_known_answers():
    assert npc_faults(one_contact(0.09, 0.1)) == ([], [])
    short, near = npc_faults(one_contact(0.145, 0.1))   # 0.045 um below the contact
    assert len(short) == 1 and not near
    short, near = npc_faults(one_contact(0.09, 0.05))   # half the enclosure above it
    assert len(short) == 1 and not near
    short, near = npc_faults(one_contact(0.04, 0.1))    # over the enclosure, but 0.04 um from the gate
    assert not short and near

