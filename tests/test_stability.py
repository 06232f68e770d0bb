"""Tests of the auto-zero loop-gain measurement."""

import math
from pathlib import Path

import numpy as np
import pytest

from santrip import stability

CASES = Path(__file__).parent / "cases"
FLAT = (CASES / "column_flat.spice").read_text()
HIERARCHICAL = (CASES / "column_hierarchical.spice").read_text()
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
.subckt santrip_sense rbl az az_n x_in vbn vbp vdd vss
XM1 x a vdd vdd sg13_lv_pmos w=2u l=0.13u
XT1 t1 vbn vss vss sg13_lv_nmos w=0.5u l=0.5u
XS1P a az_n x vdd sg13_lv_pmos w=1u l=0.13u
XS1N a az x vss sg13_lv_nmos w=0.3u l=0.13u
XT2 t2 vbp vdd vdd sg13_lv_pmos w=1u l=0.5u
XS2N b az y vss sg13_lv_nmos w=0.5u l=0.13u
XS2P b az_n y vdd sg13_lv_pmos w=0.15u l=0.13u
.ends
"""

COLUMN = """.subckt santrip_column rwl0 wbl wblb az az_n vbn vbp dout vdd vddsa vss
XB0 vss rwl0 wbl wblb rbl vdd vss santrip_bitcell
XSA rbl az az_n dout vbn vbp vddsa vss santrip_sense
.ends santrip_column
"""

PHASE = """.subckt santrip_phase clk win sa_en mode rwl_en pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vdd vss
.ends santrip_phase
.subckt santrip_write din wdrv_en wbl wblb vdd vss
.ends santrip_write
"""


def test_broken_copy_moves_only_the_switch_terminals():
    ports, body = stability.subcircuit(SENSE, "santrip_sense")
    text = stability.broken_copy(ports, body, "loop", stability.LOOPS["first stage"])
    assert "XS1P a az_n x_return vdd" in text and "XS1N a az x_return vss" in text
    assert "XM1 x a vdd vdd" in text
    assert "VB x x_return dc 0 ac {va}" in text and "IB 0 x dc 0 ac {ia}" in text


def test_second_loop_breaks_on_y():
    ports, body = stability.subcircuit(SENSE, "santrip_sense")
    text = stability.broken_copy(ports, body, "loop", stability.LOOPS["second stage"])
    assert "XS2N b az y_return vss" in text and "XS2P b az_n y_return vdd" in text
    assert "XS1P a az_n x vdd" in text


def test_missing_switch_or_subcircuit_fails():
    ports, body = stability.subcircuit(SENSE, "santrip_sense")
    with pytest.raises(stability.StabilityError, match="switches"):
        stability.broken_copy(ports, [line for line in body if not line.startswith("XS2P")], "loop",
                              stability.LOOPS["second stage"])
    with pytest.raises(stability.StabilityError, match="no subcircuit santrip_sense"):
        stability.subcircuit("* empty\n", "santrip_sense")


def test_column_copy_takes_the_broken_sense_amplifier():
    ports, body = stability.subcircuit(COLUMN, "santrip_column")
    text = stability.column_copy(ports, body, "column_loop", "sense_loop")
    assert "XSA rbl az az_n dout vbn vbp vddsa vss sense_loop va={va} ia={ia}" in text
    assert text.startswith(".subckt column_loop rwl0 wbl wblb") and "XB0 vss rwl0" in text
    with pytest.raises(stability.StabilityError, match="0 instances XSA"):
        stability.column_copy(ports, body[:1], "column_loop", "sense_loop")


def test_tail_loads_repeat_both_tails_on_their_rails():
    _, body = stability.subcircuit(SENSE, "santrip_sense")
    lines = stability.tail_loads(body, "v0fast")
    assert len(lines) == 2 * stability.OTHER_COLUMNS
    assert "XT1_v0fast_0 vss v0fast_vbn vss vss sg13_lv_nmos w=0.5u l=0.5u" in lines
    assert "XT2_v0fast_14 vddsa v0fast_vbp vddsa vddsa sg13_lv_pmos w=1u l=0.5u" in lines
    assert not any(" m=" in line for line in lines)
    with pytest.raises(stability.StabilityError, match="both vbn and vbp"):
        stability.tail_loads([line for line in body if not line.startswith("XT2")], "v0fast")


def test_deck_biases_every_copy_from_its_own_phase_block():
    print("stability: hierarchical case")
    text, tags, saved = stability.deck("header.spice", "cells.spice", HIERARCHICAL + PHASE)
    assert len(tags) == 8 and len(saved) == 12
    assert "XPH_v0robust vss vss vddsa vddsa vss v0robust_pre_n v0robust_az" in text
    assert "XPH_i1fast vss vss vddsa vss vss i1fast_pre_n i1fast_az" in text
    assert "XCOL_i1fast vss i1fast_wbl i1fast_wblb i1fast_pre_n i1fast_az i1fast_az_n i1fast_vbn i1fast_vbp i1fast_dout " \
           "vdd vddsa vss santrip_column_loop1 va=0 ia=1" in text
    assert "XS1P a az_n x_return vdd" in text and "XS2N b az y_return vss" in text
    assert "v(xcol_v0fast.xb15.qb)={vdd}" in text
    assert saved[:3] == ["v(xcol_v0fast.xsa.x)", "v(xcol_v0fast.xsa.x_return)", "v.xcol_i0fast.xsa.vb#branch"]


def test_flat_column_is_broken_in_place():
    print("stability: flat case")
    text, tags, saved = stability.deck("header.spice", "cells.spice", FLAT + PHASE)
    assert len(tags) == 8 and "santrip_sense" not in text
    first, second = text.split(".subckt santrip_column_loop1")

    # Switches found by their terminals, drain and source either way round
    assert "X22 xsa_x_return az_n xsa_a vddsa" in first and "X23 xsa_a az xsa_x_return vss" in first
    assert "X29 xsa_y az xsa_b vss" in first and "X24 xsa_a xsa_x xsa_r5 vss" in first
    assert "X29 xsa_y_return az xsa_b vss" in second and "X30 xsa_b az_n xsa_y_return vddsa" in second
    assert "VB xsa_x xsa_x_return dc 0 ac {va}" in first and "IB 0 xsa_y dc 0 ac {ia}" in second
    assert "Cw1 xsa_a xsa_x 4.9e-16" in first

    # Tail loads from the flat column, wiring capacitors left out
    assert "X21_v0fast_0 vss v0fast_vbn vss vss sg13_lv_nmos ad=0.2244p" in text
    assert "X26_i1robust_14 vddsa i1robust_vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u" in text
    assert "Cw0_" not in text and text.count("X21_v0fast_") == stability.OTHER_COLUMNS

    assert "v(xcol_v0fast.xb15_q)=0 v(xcol_v0fast.xb15_qb)={vdd}" in text
    assert saved[:3] == ["v(xcol_v0fast.xsa_x)", "v(xcol_v0fast.xsa_x_return)", "v.xcol_i0fast.vb#branch"]
    assert saved[6:9] == ["v(xcol_v1fast.xsa_y)", "v(xcol_v1fast.xsa_y_return)", "v.xcol_i1fast.vb#branch"]
    assert "v(xcol_i1robust.xsa_a) v(xcol_i1robust.xsa_b)" in text


@pytest.mark.parametrize("change, message", [
    (("X30 xsa_b az_n xsa_y vddsa", "X30 xsa_b az_n xsa_t2 vddsa"), "xsa_b and xsa_y with gates 1 on az, 0 on az_n"),
    (("X23 xsa_a az xsa_x", "X23 xsa_a az_n xsa_x"), "xsa_a and xsa_x with gates 0 on az, 2 on az_n"),
    (("xsa_y", "xsa_q"), "no node xsa_y"),
    (("xb7_qb", "xb7_nq"), "no node xb7_qb"),
    (("X26 xsa_t2 vbp vddsa vddsa", "X26 xsa_t2 vbp vddsa vdd"), "tail X26 has its channel on xsa_t2 and vddsa"),
    (("X21 vss vbn", "X21 vss vbx"), "tail gates on .*v0fast_vbp.*both vbn and vbp"),
])
def test_flat_column_without_a_switch_or_node_fails(change, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.deck("header.spice", "cells.spice", FLAT.replace(*change) + PHASE)


def test_hierarchical_column_without_a_switch_fails():
    with pytest.raises(stability.StabilityError, match="between a and x with gates 1 on az, 0 on az_n"):
        stability.deck("header.spice", "cells.spice", HIERARCHICAL.replace("XS1P a az_n x vdd", "XS1P a az_n t1 vdd") + PHASE)
    with pytest.raises(stability.StabilityError, match="no subcircuit santrip_sense"):
        stability.deck("header.spice", "cells.spice", HIERARCHICAL.replace(".subckt santrip_sense", ".subckt santrip_amp") + PHASE)


def test_deck_refuses_a_column_port_no_phase_output_drives():
    column = COLUMN.replace("az_n vbn", "az_n coarse vbn")
    with pytest.raises(stability.StabilityError, match="column port.*coarse"):
        stability.deck("header.spice", "cells.spice", SENSE + column + PHASE)


def bias_log(tags, vdd=1.0, **changes):
    levels = {**{line: share * vdd for line, share in stability.BIAS.items()}, "vbn": 0.41, "vbp": 0.66}
    lines = [f"v({tag}_{line}) = {changes.get(line, level):.6e}" for tag in tags for line, level in levels.items()]
    lines += [f"v(xcol_{tag}.xsa.{node}) = {changes.get(node, 0.5):.6e}" for tag in tags for node in ("a", "b")]
    return "\n".join(lines) + "\n"


def test_auto_zero_bias_passes():
    stability.check_bias(bias_log(["v0fast", "i0fast"]), ["v0fast", "i0fast"], 1.0)


@pytest.mark.parametrize("changes, message", [
    ({"az": 0.0, "az_n": 1.0}, "az sits at 0.0000 V, not high"),
    ({"park": 1.0}, "park sits at 1.0000 V, not low"),
    ({"vbp": 1.0}, "vbp sits at 1.0000 V, within 10% of a rail"),
    ({"a": 0.02}, "xsa.a sits at 0.0200 V"),
    ({"vbn": float("nan")}, "nan"),
])
def test_wrong_bias_fails(changes, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.check_bias(bias_log(["v0fast"], **changes), ["v0fast"], 1.0)


def test_missing_or_garbled_bias_fails():
    with pytest.raises(stability.StabilityError, match="no operating point of i0fast_az"):
        stability.check_bias(bias_log(["v0fast"]), ["v0fast", "i0fast"], 1.0)
    garbled = bias_log(["v0fast"]).replace("v(v0fast_stepz) = 1.000000e+00", "v(v0fast_stepz) = high")
    with pytest.raises(stability.StabilityError, match="no operating point of v0fast_stepz"):
        stability.check_bias(garbled, ["v0fast"], 1.0)


def loop_columns(gm, c2):
    """Forward, return and branch columns of a loop with the given transconductance and far-side capacitance."""
    s = 2j * np.pi * FREQUENCY
    y1, y2 = 1 / 100e3 + s * 100e-15, 1 / 50e3 + s * c2
    returned = -y1 / (gm + y1 + y2)
    branch = y2 / (gm + y1 + y2)
    columns = []
    for value in (returned + 1, returned, branch):
        columns += [value.real, value.imag]
    return columns


def test_margins_follow_the_columns_of_each_loop():
    slow, fast = loop_columns(1e-3, 400e-15), loop_columns(2e-3, 100e-15)
    found = stability.margins(np.column_stack([FREQUENCY, *slow, *fast]), ["slow", "fast"])
    assert found["slow"][0] == pytest.approx(1e-3 / (1 / 100e3 + 1 / 50e3), rel=1e-3)
    assert found["fast"][0] == pytest.approx(2e-3 / (1 / 100e3 + 1 / 50e3), rel=1e-3)
    assert found["fast"][1] > 2 * found["slow"][1]
    swapped = stability.margins(np.column_stack([FREQUENCY, *fast, *slow]), ["fast", "slow"])
    for label in found:
        assert swapped[label] == pytest.approx(found[label])


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_least_margin_in_either_order(order):
    values = {"first": (20.0, 1e8, 62.0), "second": (15.0, 6e8, 48.5)}
    assert stability.least_margin({label: values[label] for label in order}) == ("second", 48.5)


def test_margins_refuse_a_wrong_column_count():
    with pytest.raises(stability.StabilityError, match="13 expected"):
        stability.margins(np.column_stack([FREQUENCY, *loop_columns(1e-3, 400e-15)]), ["one", "two"])


@pytest.mark.parametrize("change, message", [
    (("X22 xsa_x az_n", "X22 xsa_t1 az_n"), "xsa_a and xsa_x with gates 1 on az, 0 on az_n"),
    (("xsa_x", "xsa_out"), "no node xsa_x"),
])
def test_command_on_a_flat_column_without_a_switch_or_node_exits_non_zero(tmp_path, monkeypatch, capsys, change, message):
    print(f"stability: flat case with {change[0]} changed")
    (tmp_path / "cells.spice").write_text(FLAT.replace(*change) + PHASE)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": "1.0"}.items():
        monkeypatch.setenv(name, str(value))
    assert stability.main() == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "loop.sp").exists()
