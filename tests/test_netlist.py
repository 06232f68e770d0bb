"""Tests of the column's netlist forms."""

import re
from pathlib import Path

import pytest

from santrip import netlist
from santrip.netlist import Column, NetlistError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
FLAT = (CASES / "column_flat.spice").read_text()
HIERARCHICAL = (CASES / "column_hierarchical.spice").read_text()


def schematic_cells():
    """The project's own column schematic with every cell it includes."""
    cells = ROOT / "cells"
    text = (cells / "santrip_column.spice").read_text()
    included = re.findall(r"(?m)^\.include\s+(\S+)", text)
    return text + "".join((cells / name).read_text() for name in included)


def test_form_is_read_from_the_netlist():
    print("netlist: flat and hierarchical cases")
    assert Column(FLAT).flat
    assert not Column(HIERARCHICAL).flat
    assert not Column(schematic_cells()).flat


def test_netlist_without_the_column_fails():
    with pytest.raises(NetlistError, match="no subcircuit santrip_column"):
        Column(HIERARCHICAL.replace("santrip_column", "santrip_col"))


def test_subcircuits_join_continuations_and_drop_comments():
    text = ".subckt cell a b\nX1 a\n+ b n1 sg13_lv_nmos w=1u $ note\n* comment\n.ends cell\n"
    ports, body = netlist.subcircuit(text, "CELL")
    assert ports == ["a", "b"]
    assert body == ["X1 a b n1 sg13_lv_nmos w=1u"]


def test_flat_column_spells_inner_nodes_with_underscores():
    column = Column(FLAT)
    assert column.node("xsa.a") == "xsa_a"
    assert column.node("xb15.qb") == "xb15_qb"
    assert column.node("rbl") == "rbl"
    assert column.probe("xcol.xsa.y", "xcol") == "xcol.xsa_y"
    assert column.probe("XCOL.xsa.y", "xcol") == "XCOL.xsa_y"
    assert column.probe("xph.az", "xcol") == "xph.az"
    assert column.probe("dout", "xcol") == "dout"


def test_hierarchical_column_keeps_its_paths():
    column = Column(HIERARCHICAL)
    for path in ("xsa.a", "xb15.qb", "xb0.rmid", "rbl"):
        assert column.node(path) == path


@pytest.mark.parametrize("text, path, message", [
    (FLAT, "xsa.z", "flat santrip_column has no node xsa_z"),
    (FLAT.replace("xsa_o", "xsa_out"), "xsa.o", "no node xsa_o"),
    (HIERARCHICAL, "xsa.z", "santrip_sense has no node z"),
    (HIERARCHICAL, "xamp.a", "santrip_column has no instance xamp"),
    (HIERARCHICAL.replace("XB15 ", "XB16 "), "xb15.q", "no instance xb15"),
])
def test_missing_node_or_instance_fails(text, path, message):
    with pytest.raises(NetlistError, match=message):
        Column(text).node(path)


DECK = """Probe deck
* xcol.xsa.a in a comment stays
xcol rwl0 wbl wblb pre_n az az_n vbn vbp dout vdd vddsa vss santrip_column
xph clk az santrip_phase
irmp xcol.rbl vss 1u
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd}
.save v(xcol.xsa.a) v(xph.xline.out)
"""


def test_flat_deck_names_every_inner_node_of_each_column_instance():
    text = Column(FLAT).deck(DECK)
    assert ".ic v(xcol.xb0_q)=0 v(xcol.xb0_qb)={vdd}" in text
    assert ".save v(xcol.xsa_a) v(xph.xline.out)" in text
    assert "irmp xcol.rbl vss 1u" in text
    assert "* xcol.xsa.a in a comment stays" in text


def test_hierarchical_deck_is_unchanged():
    assert Column(HIERARCHICAL).deck(DECK) == DECK


def test_flat_deck_with_an_unknown_node_fails():
    with pytest.raises(NetlistError, match="no node xsa_b"):
        Column(FLAT.replace("xsa_b", "xsa_bb")).deck(DECK.replace("xsa.a", "xsa.b"))


def test_every_model_deck_resolves_on_the_schematic_cells():
    column = Column(schematic_cells())
    for name in ("trip", "current", "ramp", "noise"):
        print(f"netlist: model_{name}.sp on the schematic column")
        text = (ROOT / "benches" / f"model_{name}.sp").read_text()
        assert column.deck(text) == text
