"""Tests of the access and start-up measurements on synthetic traces."""

from pathlib import Path

import numpy as np
import pytest

from santrip import access, startup, waves
from santrip.function import FunctionError

NS = 1e-9
VDD = 1.2
TIME = np.arange(0, 120, 0.01) * NS


def ramp(edges, start=0.0, edge=0.1 * NS):
    """A trace from level pairs [(time, level), ...] with linear edges."""
    points_t, points_v = [0.0], [start]
    for when, level in edges:
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [points_v[-1], level]
    return np.interp(TIME, points_t, points_v)


def clock(rises):
    edges = []
    for rise in rises:
        edges += [(rise * NS, VDD), ((rise + 10) * NS, 0.0)]
    return ramp(edges)


def read(cycle, rise, word, mode=0):
    return {"cycle": cycle, "rise_ns": rise, "fall_ns": rise + 10, "next_rise_ns": rise + 20,
            "word_value": word, "mode": mode, "address": 0}


# Access

def test_access_times_follow_dout_edges():
    clk = clock([10, 30, 50, 70])
    dout = ramp([(33.0 * NS, VDD), (52.5 * NS, 0.0), (75.0 * NS, VDD)])
    reads = [read(0, 10, 0), read(1, 30, 1), read(2, 50, 0, 1), read(3, 70, 1, 1)]
    found = access.access_times(TIME, clk, dout, reads, VDD)
    assert [mode for mode, _ in found] == [0, 1, 1]
    assert [seconds / NS for _, seconds in found] == pytest.approx([3.0, 2.5, 5.0], abs=0.02)


@pytest.mark.parametrize("lag", [0.1, 0.25])
def test_access_starts_at_the_digital_edge_not_the_clock_copy(lag):
    clk = clock([10 + lag, 30 + lag, 50 + lag])
    dout = ramp([(33.0 * NS, VDD), (54.0 * NS, 0.0)])
    reads = [read(0, 10, 0), read(1, 30, 1), read(2, 50, 0)]
    found = access.access_times(TIME, clk, dout, reads, VDD)
    assert [seconds / NS for _, seconds in found] == pytest.approx([3.0, 4.0], abs=0.02)


def test_access_clock_copy_too_late_fails():
    clk = clock([10.4, 30.4])
    dout = ramp([(33.0 * NS, VDD)])
    with pytest.raises(FunctionError, match="no CLK rise near 30"):
        access.access_times(TIME, clk, dout, [read(0, 10, 0), read(1, 30, 1)], VDD)


def test_access_wrong_direction_fails():
    clk = clock([10, 30])
    dout = ramp([(12.0 * NS, VDD), (33.0 * NS, 0.0)])
    with pytest.raises(FunctionError, match="never reached 1"):
        access.access_times(TIME, clk, dout, [read(0, 10, 0), read(1, 30, 1)], VDD)


def test_edge_margins_from_release_and_precharge():
    # az falls 0.6 ns and pre_n rises 0.4 ns after each edge, RWL at 0.9 ns
    reads = [read(0, 10, 0), read(1, 30, 1)]
    az = ramp([(10.6 * NS, 0.0), (20 * NS, VDD), (30.6 * NS, 0.0), (40 * NS, VDD)], start=VDD)
    pre_n = ramp([(10.4 * NS, VDD), (20 * NS, 0.0), (30.4 * NS, VDD), (40 * NS, 0.0)])
    rwl0 = ramp([(10.9 * NS, VDD), (18 * NS, 0.0)])
    rwl1 = ramp([(30.9 * NS, VDD), (38 * NS, 0.0)])
    found = access.edge_margins(TIME, az, pre_n, [rwl0, rwl1], reads, VDD)
    assert [release / NS for release, _ in found] == pytest.approx([0.3, 0.3], abs=0.02)
    assert [precharge / NS for _, precharge in found] == pytest.approx([0.5, 0.5], abs=0.02)


def test_edge_margins_negative_when_rwl_leads():
    reads = [read(0, 10, 0)]
    az = ramp([(10.6 * NS, 0.0)], start=VDD)
    pre_n = ramp([(10.4 * NS, VDD)])
    rwl0 = ramp([(10.5 * NS, VDD)])
    [(release, precharge)] = access.edge_margins(TIME, az, pre_n, [rwl0, ramp([])], reads, VDD)
    assert release / NS == pytest.approx(-0.1, abs=0.02)
    assert precharge / NS == pytest.approx(0.1, abs=0.02)


def test_edge_margins_without_wordline_fail():
    reads = [read(0, 10, 0)]
    with pytest.raises(FunctionError, match="no read wordline"):
        access.edge_margins(TIME, ramp([], start=VDD), ramp([]), [ramp([]), ramp([])], reads, VDD)


def test_access_missing_clock_edge_fails():
    clk = clock([10])
    dout = ramp([(33.0 * NS, VDD)])
    with pytest.raises(FunctionError, match="no CLK rise"):
        access.access_times(TIME, clk, dout, [read(0, 10, 0), read(1, 30, 1)], VDD)


# Start-up

def test_settle_takes_the_worst_window_in_either_order():
    first = 0.6 + 0.4 * np.exp(-(TIME - 2 * NS) / (1 * NS)) * (TIME >= 2 * NS) + 0.4 * (TIME < 2 * NS)
    quick = startup.settle(TIME, first, 2 * NS, 30 * NS)
    # 0.4 V decaying with 1 ns reaches 2 mV after ln(200) ns
    assert quick / NS == pytest.approx(np.log(200), abs=0.02)
    slower = startup.settle(TIME, 0.6 + 0.4 * np.exp(-TIME / (2 * NS)), 0.0, 30 * NS)
    assert slower / NS == pytest.approx(2 * np.log(200), abs=0.04)


def test_settle_refuses_a_short_trace_and_an_empty_window():
    with pytest.raises(waves.WaveError, match="ends"):
        startup.settle(TIME, np.zeros(TIME.shape), 0.0, 200 * NS)
    with pytest.raises(waves.WaveError, match="empty"):
        startup.settle(TIME, np.zeros(TIME.shape), 10 * NS, 5 * NS)


CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def startup_file(tmp_path, trace, header="time v(a) v(vddsa)", log=CLEAN_LOG):
    path = tmp_path / "startup.txt"
    np.savetxt(path, np.column_stack([TIME, trace, np.full(TIME.shape, VDD)]), header=header, comments="")
    (tmp_path / "run.log").write_text(log)
    return [str(path), "a"]


def options(tmp_path):
    return ["--supply", "vddsa", "--log", str(tmp_path / "run.log")]


@pytest.mark.parametrize("windows", [["60:110", "2:50"], ["2:50", "60:110"]])
def test_startup_command_prints_the_worst(tmp_path, capsys, windows):
    trace = 0.6 + 0.4 * np.exp(-(TIME - 2 * NS) / (1 * NS)) * (TIME >= 2 * NS) + 0.4 * (TIME < 2 * NS)
    trace += -0.3 * np.exp(-(TIME - 60 * NS) / (0.5 * NS)) * (TIME >= 60 * NS)
    assert startup.main([*startup_file(tmp_path, trace), *windows, *options(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.strip().splitlines()[-1] == f"settle_ns = {np.log(200):.4f}"


def test_startup_node_still_moving_counts_as_the_whole_window(tmp_path, capsys):
    # 0.3 V decaying with 10 ns moves 2.6 mV between 40 and 45 ns, so the window 2:45 never settles
    trace = 0.5 + 0.3 * np.exp(-(TIME - 2 * NS) / (10 * NS)) * (TIME >= 2 * NS) + 0.3 * (TIME < 2 * NS)
    assert startup.unsettled(TIME, trace, 45 * NS) == pytest.approx(0.3 * (np.exp(-3.8) - np.exp(-4.3)), rel=1e-3)
    assert startup.unsettled(TIME, trace, 100 * NS) == 0.0
    assert startup.main([*startup_file(tmp_path, trace), "2:45", *options(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "still moves 2.6 mV" in out
    assert out.strip().splitlines()[-1] == "settle_ns = 43.0000"


def test_startup_node_left_at_a_rail_fails(tmp_path, capsys):
    # A node that never leaves its parked level settles at once, yet was never biased
    parked = np.full(TIME.shape, 0.01)
    assert startup.main([*startup_file(tmp_path, parked), "2:50", *options(tmp_path)]) == 1
    assert "within 10% of a rail" in capsys.readouterr().err
    with pytest.raises(waves.WaveError, match="within 10% of a rail"):
        startup.check_biased(TIME, np.full(TIME.shape, 0.95 * VDD), np.full(TIME.shape, VDD), 50 * NS)
    assert startup.check_biased(TIME, np.full(TIME.shape, 0.5), np.full(TIME.shape, VDD), 50 * NS) == pytest.approx(0.5)


def test_startup_without_an_operating_point_fails(tmp_path, capsys):
    log = CLEAN_LOG + "Warning: source stepping failed\nNote: Transient op started\n"
    assert startup.main([*startup_file(tmp_path, np.full(TIME.shape, 0.6), log=log), "2:50", *options(tmp_path)]) == 1
    assert "no operating point (Note: Transient op started)" in capsys.readouterr().err
    (tmp_path / "run.log").unlink()
    assert startup.main([str(tmp_path / "startup.txt"), "a", "2:50", *options(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_startup_without_its_supply_trace_or_with_a_garbled_window_fails(tmp_path, capsys):
    trace = np.full(TIME.shape, 0.6)
    assert startup.main([*startup_file(tmp_path, trace, header="time v(a) v(vdd)"), "2:50", *options(tmp_path)]) == 1
    assert "vddsa" in capsys.readouterr().err
    arguments = startup_file(tmp_path, trace)
    assert startup.main([*arguments, "2-50", *options(tmp_path)]) == 1
    with pytest.raises(SystemExit):
        startup.main([*arguments, "2:50", "--supply", "vddsa"])


def reference_gates(text):
    """{gate line: [(model, sizes), ...]} of every device whose gate is vbn or vbp."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2] in ("vbn", "vbp"):
            found.setdefault(words[2], []).append((words[5], " ".join(words[6:])))
    return found


def test_startup_deck_repeats_the_tails_of_the_sense_amplifier():
    root = Path(__file__).resolve().parent.parent
    tails = reference_gates((root / "cells" / "santrip_sense.spice").read_text())
    loads = reference_gates((root / "benches" / "startup.sp").read_text())
    assert sorted(tails) == ["vbn", "vbp"] and all(len(devices) == 1 for devices in tails.values())
    for line, devices in tails.items():
        assert loads.get(line) == devices * 15, f"startup.sp must load {line} with 15 copies of {devices[0]}"
