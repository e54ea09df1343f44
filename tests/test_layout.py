# ------------------------------------------------------------------------------
# test_layout.py  poly contacts of the drawn leaves against two kit rules
# ------------------------------------------------------------------------------
# The kit's periphery rules ask npc to enclose every licon on poly by 0.1 um
# (licon.15) and poly to enclose it by 0.05 um (licon.8). The KLayout deck
# that sign-off runs checks npc only inside areaid:core and poly not at all,
# so this test draws every leaf with layout/core.py and measures both.
import os
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import core  # noqa: E402

NPC_ENCLOSURE  = 0.100   # licon.15
POLY_ENCLOSURE = 0.050   # licon.8


def region(layout, cell, name):
    number, datatype = core.LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def poly_contact_faults(layout, cell):
    """Markers of licon.15 and licon.8, and the number of poly contacts."""
    dbu = layout.dbu
    poly = region(layout, cell, "poly")
    contacts = region(layout, cell, "licon").interacting(poly)
    npc = region(layout, cell, "npc")
    faults = {
        "licon.15": npc.enclosing_check(contacts, round(NPC_ENCLOSURE / dbu)).count()
                    + (contacts - npc).count(),
        "licon.8": poly.enclosing_check(contacts, round(POLY_ENCLOSURE / dbu)).count()
                   + (contacts - poly).count(),
    }
    return faults, contacts.count()


def drawn(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = core.CELLS[name](layout)
    return layout, cell


@pytest.mark.parametrize("name", sorted(core.CELLS))
def test_poly_contacts_enclosed(name):
    layout, cell = drawn(name)
    faults, count = poly_contact_faults(layout, cell)
    assert count > 0, f"{name} has no licon on poly to measure"
    assert faults == {"licon.15": 0, "licon.8": 0}


def test_resistor_heads_are_measured():
    # the comparator's loads are res_high_po strips, two slot contacts each
    layout, cell = drawn("comparator")
    poly = region(layout, cell, "poly")
    slots = [box for box in region(layout, cell, "licon").interacting(poly).each()
             if box.bbox().height() == 2000]
    assert len(slots) >= 2


@pytest.mark.parametrize("npc_past, poly_past, broken", [
    (0.100, 0.050, set()),                    # both rules held exactly
    (0.095, 0.050, {"licon.15"}),             # npc 0.095 past the cut
    (0.100, 0.045, {"licon.8"}),              # poly 0.045 past the cut
    (-0.050, 0.050, {"licon.15"}),            # npc ends on the cut
    (0.095, 0.000, {"licon.15", "licon.8"}),  # the heads as drawn before
])
def test_measure_finds_a_short_enclosure(npc_past, poly_past, broken):
    # one 0.17 um cut on a strip of poly under npc, short above only
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    pen = core.Pen(cell)
    pen.box("poly", -0.1, -0.1, 0.27, 0.17 + poly_past)
    pen.box("npc", -0.2, -0.2, 0.37, 0.17 + npc_past)
    pen.box("licon", 0, 0, 0.17, 0.17)
    faults, count = poly_contact_faults(layout, cell)
    assert count == 1
    assert {rule for rule, markers in faults.items() if markers} == broken
