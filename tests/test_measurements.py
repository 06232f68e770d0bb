"""Tests of the access, disturb and start-up measurements on synthetic traces."""

import numpy as np
import pytest

from santrip import access, disturb, startup, waves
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


def test_access_wrong_direction_fails():
    clk = clock([10, 30])
    dout = ramp([(12.0 * NS, VDD), (33.0 * NS, 0.0)])
    with pytest.raises(FunctionError, match="never reached 1"):
        access.access_times(TIME, clk, dout, [read(0, 10, 0), read(1, 30, 1)], VDD)


def test_access_missing_clock_edge_fails():
    clk = clock([10])
    dout = ramp([(33.0 * NS, VDD)])
    with pytest.raises(FunctionError, match="no CLK rise"):
        access.access_times(TIME, clk, dout, [read(0, 10, 0), read(1, 30, 1)], VDD)


# Disturb

def bitline(steps, size, leak_at=None, leak=0.0):
    rbl = np.full(TIME.shape, VDD)
    for start in steps:
        rbl -= size * ((TIME >= start * NS) & (TIME < (start + 2) * NS))
    if leak_at is not None:
        rbl -= leak * np.clip((TIME - leak_at * NS) / (5 * NS), 0, 1) * (TIME < (leak_at + 8) * NS)
    return rbl


def window(opens):
    edges = []
    for start in opens:
        edges += [(start * NS, VDD), ((start + 5) * NS, 0.0)]
    return ramp(edges)


def test_disturb_counts_the_smallest_step_and_the_droop():
    clk = clock([10, 30, 50, 70, 90])
    dout = np.full(TIME.shape, VDD)
    reads = [read(k, 10 + 20 * k, 0xFFFF, 1) for k in range(4)]
    rbl = np.minimum(bitline([12, 34], 0.15), bitline([], 0, leak_at=71.5, leak=0.004))
    rbl = np.minimum(rbl, bitline([56], 0.13))
    flips, step, droop = disturb.disturb(TIME, clk, dout, rbl, window([11.5, 31.5, 51.5, 71.5]), reads,
                                         [12 * NS, 34 * NS, 56 * NS], VDD)
    assert flips == 0
    assert step == pytest.approx(0.13, abs=1e-3)
    assert droop == pytest.approx(0.004, abs=2e-4)


def test_disturb_counts_each_flipped_read_once():
    clk = clock([10, 30, 50, 70, 90])
    dout = ramp([(35.0 * NS, 0.0), (48.0 * NS, VDD), (79.0 * NS, 0.0)], start=VDD)
    reads = [read(k, 10 + 20 * k, 0xFFFF, 1) for k in range(4)]
    flips, _, _ = disturb.disturb(TIME, clk, dout, bitline([12, 34, 56], 0.15), window([11.5, 31.5, 51.5, 71.5]),
                                  reads, [12 * NS, 34 * NS, 56 * NS], VDD)
    assert flips == 2


def test_disturb_refuses_a_step_outside_its_read_and_a_missing_window():
    clk = clock([10, 30, 50])
    dout = np.full(TIME.shape, VDD)
    reads = [read(0, 10, 0xFFFF, 1), read(1, 30, 0xFFFF, 1)]
    with pytest.raises(FunctionError, match="outside"):
        disturb.disturb(TIME, clk, dout, bitline([], 0), window([11.5, 31.5]), reads, [45 * NS], VDD)
    with pytest.raises(FunctionError, match="no read window"):
        disturb.disturb(TIME, clk, dout, bitline([12], 0.15), window([11.5]), reads, [12 * NS], VDD)
    with pytest.raises(FunctionError, match="step times"):
        disturb.disturb(TIME, clk, dout, bitline([12], 0.15), window([11.5, 31.5]), reads, [12 * NS, 34 * NS], VDD)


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


def test_startup_command_prints_the_worst(tmp_path, capsys):
    trace = 0.6 + 0.4 * np.exp(-(TIME - 2 * NS) / (1 * NS)) * (TIME >= 2 * NS) + 0.4 * (TIME < 2 * NS)
    trace += -0.3 * np.exp(-(TIME - 60 * NS) / (0.5 * NS)) * (TIME >= 60 * NS)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([TIME, trace]), header="time v(a)", comments="")
    assert startup.main([str(tmp_path / "startup.txt"), "a", "60:110", "2:50"]) == 0
    out = capsys.readouterr().out
    assert out.strip().splitlines()[-1] == f"settle_ns = {np.log(200):.4f}"
