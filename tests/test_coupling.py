"""Bitline coupling table."""

from pathlib import Path

import pytest

from santrip import coupling

CASE = Path(__file__).parent / "cases" / "coupling_column.spice"


def capacitors():
    return coupling.wiring_capacitors(CASE.read_text(), "santrip_column")


def test_reads_only_the_named_cell():
    values = capacitors()
    assert len(values) == 6
    assert all(value < 10e-15 for _, _, value in values)


def test_sums_both_orders_of_a_pair():
    shares = coupling.coupling(capacitors(), "rbl")
    assert shares["rwl0"] == pytest.approx(0.8e-15)
    assert shares["vss"] == pytest.approx(6e-15)
    assert "dout" not in shares


def test_flags_a_signal_net_over_five_percent():
    lines, over = coupling.report(coupling.coupling(capacitors(), "rbl"), "rbl")
    assert over == ["xsa_a", "rwl0"]
    assert "10.00 fF" in lines[0]


def test_static_nets_may_exceed_the_share():
    _, over = coupling.report({"vss": 9e-15, "vdd": 1e-15}, "rbl")
    assert over == []


def test_missing_cell_fails():
    with pytest.raises(coupling.CouplingError, match="no subcircuit"):
        coupling.wiring_capacitors(CASE.read_text(), "santrip_sense")


def test_garbled_value_fails():
    text = CASE.read_text().replace("Cw1 vdd rbl 2e-15", "Cw1 vdd rbl two")
    with pytest.raises(coupling.CouplingError, match="cannot read"):
        coupling.wiring_capacitors(text, "santrip_column")


def test_net_without_capacitance_fails():
    with pytest.raises(coupling.CouplingError, match="no wiring capacitance touches"):
        coupling.coupling(capacitors(), "wbl")


def test_command_prints_the_table(capsys):
    assert coupling.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "| vss | 6.000 | 60.0% |" in out
    assert "over 5% and not static: xsa_a, rwl0" in out
