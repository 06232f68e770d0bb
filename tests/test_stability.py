"""Tests of the auto-zero loop-gain measurement."""

import math

import numpy as np
import pytest

from santrip import stability

FREQUENCY = np.logspace(3, 10, 400)


def two_sided_loop(gm=1e-3, r1=100e3, c1=100e-15, r2=50e3, c2=400e-15):
    """Return (Tv, Ti, T) of a transconductor loop with loads on both sides of the break."""
    s = 2j * np.pi * FREQUENCY
    y1, y2 = 1 / r1 + s * c1, 1 / r2 + s * c2

    # Voltage injection: v(x) - v(y) = 1
    vy = -y1 / (gm + y1 + y2)
    vx = vy + 1
    tv = -vx / vy

    # Current injection into x, the series source shorted
    v = 1 / (gm + y1 + y2)
    branch = v * y2
    ti = (1 - branch) / branch

    true = gm / (y1 + y2)
    return tv, ti, true


def test_double_injection_recovers_the_loop_gain():
    tv, ti, true = two_sided_loop()
    assert np.allclose(stability.loop_gain(tv, ti), true, rtol=1e-9)


def test_swapped_ratios_give_another_gain():
    tv, ti, true = two_sided_loop()
    wrong = stability.loop_gain(1 / tv, ti)
    assert not np.allclose(wrong, true, rtol=0.1)


def test_one_pole_margin():
    pole = 1e6
    gain = 100 / (1 + 1j * FREQUENCY / pole)
    margin, unity = stability.phase_margin(FREQUENCY, gain)
    expected_unity = pole * math.sqrt(100 ** 2 - 1)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_unity / pole)), abs=0.2)


def test_two_pole_margin_is_lower_and_ordered():
    first = 100 / (1 + 1j * FREQUENCY / 1e6)
    second = first / (1 + 1j * FREQUENCY / 50e6)
    third = first / (1 + 1j * FREQUENCY / 200e6)
    low, _ = stability.phase_margin(FREQUENCY, second)
    high, _ = stability.phase_margin(FREQUENCY, third)
    assert low == pytest.approx(39.6, abs=0.5) and high == pytest.approx(66.2, abs=0.5)
    # A factor of 2 in the second pole moves the margin by several degrees
    half, _ = stability.phase_margin(FREQUENCY, first / (1 + 1j * FREQUENCY / 100e6))
    assert low + 5 < half < high - 5


def test_gain_below_unity_fails():
    with pytest.raises(stability.StabilityError, match="never crosses unity"):
        stability.phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))


def test_gain_that_never_falls_fails():
    with pytest.raises(stability.StabilityError, match="above unity"):
        stability.phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 10.0 + 0j))


SENSE = """* netlist
.subckt santrip_sense rbl az az_n x_in vdd vss
XM1 x a vdd vdd sg13_lv_pmos w=2u l=0.13u
XS1P a az_n x vdd sg13_lv_pmos w=1u l=0.13u
XS1N a az x vss sg13_lv_nmos w=0.3u l=0.13u
XS2N b az y vss sg13_lv_nmos w=0.5u l=0.13u
XS2P b az_n y vdd sg13_lv_pmos w=0.15u l=0.13u
.ends
"""


def test_broken_copy_moves_only_the_switch_terminals():
    ports, body = stability.sense_subcircuit(SENSE)
    text = stability.broken_copy(ports, body, "loop", stability.LOOPS["first stage"])
    assert "XS1P a az_n x_return vdd" in text and "XS1N a az x_return vss" in text
    assert "XM1 x a vdd vdd" in text
    assert "VB x x_return dc 0 ac {va}" in text and "IB 0 x dc 0 ac {ia}" in text


def test_missing_switch_or_subcircuit_fails():
    ports, body = stability.sense_subcircuit(SENSE)
    with pytest.raises(stability.StabilityError, match="switches"):
        stability.broken_copy(ports, [line for line in body if not line.startswith("XS2P")], "loop",
                              stability.LOOPS["second stage"])
    with pytest.raises(stability.StabilityError, match="no subcircuit"):
        stability.sense_subcircuit("* empty\n")
