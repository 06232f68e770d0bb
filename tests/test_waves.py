"""Waveform measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from santrip import waves
from santrip.waves import WaveError

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def pwl(points, step=0.01e-9):
    times = np.arange(points[0][0], points[-1][0] + step / 2, step)
    return times, np.interp(times, *zip(*points))


def write(path, text):
    path.write_text(text)
    return path


# Trace files

def test_reads_ngspice_file_by_both_names():
    traces = waves.read(CASES / "rc_step.txt", ["in", "v(out)"])
    assert list(traces) == ["time", "v(in)", "v(out)"]
    assert traces["out"] is traces["v(out)"]
    assert traces["V(OUT)"] is traces["out"]
    assert len(traces.time) == len(traces["in"]) > 100


def test_ngspice_rc_step_gives_known_time_constant():
    # R = 1 kOhm and C = 1 pF, step at 1 ns
    traces = waves.read(CASES / "rc_step.txt")
    half = waves.crossing(traces.time, traces["out"], 0.5, "rise")
    assert half == pytest.approx(1.0005 * NS + math.log(2) * NS, rel=1e-3)
    settle = waves.settle_time(traces.time, traces["out"], 1 * NS, 0.01, final=1.0)
    assert settle == pytest.approx(math.log(100) * NS, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        waves.read(tmp_path / "function.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (" time v(a)\n", "0 data rows"),
    (" time v(a)\n 0 1\n", "1 data rows"),
    (" v(a) v(b)\n 0 1\n 1 2\n", "no time column"),
    (" time v(a)\n 0 1\n 1e-9\n 2e-9 3\n", "line 3: 1 values for 2 columns"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "line 3: 3 values for 2 columns"),
    (" time v(a)\n 0 1\n 1e-9 1.2.3\n", "line 3: '1.2.3' is not a number"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "line 3: value is not finite"),
    (" time v(a)\n 0 1\n 1e-9 1\n 1e-9 1\n", "line 4: time does not increase"),
    (" time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n", "line 4: time does not increase"),
    (" time v(a) a\n 0 1 1\n 1e-9 1 1\n", "appears twice"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path / "garbled.txt", text)
    with pytest.raises(WaveError, match=message):
        waves.read(path)


def test_missing_requested_trace_fails(tmp_path):
    path = write(tmp_path / "function.txt", " time v(clk) v(dout0)\n 0 0 0\n 1e-9 1 1\n")
    waves.read(path, ["clk", "v(dout0)"])
    with pytest.raises(WaveError, match="missing trace.*dout1"):
        waves.read(path, ["clk", "dout1"])
    with pytest.raises(WaveError, match="no trace dout2"):
        waves.read(path)["dout2"]


# Crossings

def test_crossing_interpolates_each_direction():
    # Rise through 0.5 at 2 ns, fall through 0.5 at 7 ns, both slopes unequal
    t, v = pwl([(0, 0), (1 * NS, 0), (3 * NS, 1), (6 * NS, 1), (8 * NS, 0), (9 * NS, 0)])
    assert waves.crossing(t, v, 0.5, "rise") == pytest.approx(2 * NS, abs=1e-15)
    assert waves.crossing(t, v, 0.5, "fall") == pytest.approx(7 * NS, abs=1e-15)
    assert waves.crossing(t, v, 0.25, "rise") == pytest.approx(1.5 * NS, abs=1e-15)
    assert waves.crossing(t, v, 0.25, "fall") == pytest.approx(7.5 * NS, abs=1e-15)


def test_crossing_interpolates_between_coarse_samples():
    t = np.array([0.0, 1.0, 4.0])
    v = np.array([0.0, 0.2, 1.0])
    assert waves.crossing(t, v, 0.6, "rise") == pytest.approx(2.5)


def test_crossing_after_skips_earlier_edges():
    t, v = pwl([(0, 0), (1 * NS, 1), (2 * NS, 0), (5 * NS, 1), (6 * NS, 0), (9 * NS, 1)])
    assert waves.crossing(t, v, 0.5, "rise") == pytest.approx(0.5 * NS)
    assert waves.crossing(t, v, 0.5, "rise", after=1 * NS) == pytest.approx(3.5 * NS)
    assert waves.crossing(t, v, 0.5, "rise", after=3.5 * NS) == pytest.approx(3.5 * NS)
    assert waves.crossing(t, v, 0.5, "rise", after=4 * NS) == pytest.approx(7.5 * NS)
    assert waves.crossing(t, v, 0.5, "fall", after=4 * NS) == pytest.approx(5.5 * NS)


def test_crossing_returns_none_when_there_is_none():
    t, v = pwl([(0, 0), (1 * NS, 0), (2 * NS, 1), (3 * NS, 1)])
    assert waves.crossing(t, v, 0.5, "fall") is None
    assert waves.crossing(t, v, 1.5, "rise") is None
    assert waves.crossing(t, v, 0.5, "rise", after=2 * NS) is None


def test_crossing_rejects_unknown_direction():
    t, v = pwl([(0, 0), (1 * NS, 1)])
    with pytest.raises(WaveError, match="direction"):
        waves.crossing(t, v, 0.5, "up")


def test_edges_lists_every_crossing_in_order():
    t, v = pwl([(0, 0), (1 * NS, 1), (2 * NS, 0), (5 * NS, 1), (6 * NS, 0), (9 * NS, 1)])
    assert waves.edges(t, v, 0.5, "rise") == pytest.approx(np.array([0.5, 3.5, 7.5]) * NS)
    assert waves.edges(t, v, 0.5, "fall") == pytest.approx(np.array([1.5, 5.5]) * NS)
    assert len(waves.edges(t, v, 2.0, "rise")) == 0


def test_edges_count_a_sample_on_the_level_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 0.5, 1.0, 0.0])
    assert list(waves.edges(t, v, 0.5, "rise")) == [1.0]
    assert list(waves.edges(t, v, 0.5, "fall")) == [3.5]


def test_mismatched_arrays_fail():
    with pytest.raises(WaveError, match="equal length"):
        waves.edges([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(WaveError, match="does not increase"):
        waves.edges([0, 2, 1], [0, 1, 0], 0.5, "rise")


# Values

def test_value_at_interpolates():
    t, v = pwl([(0, 0.2), (2 * NS, 1.0), (4 * NS, 0.0)])
    assert waves.value_at(t, v, 0.5 * NS) == pytest.approx(0.4)
    assert waves.value_at(t, v, 3.5 * NS) == pytest.approx(0.25)
    assert waves.value_at([0.0, 4.0], [1.0, 3.0], 1.0) == pytest.approx(1.5)


def test_value_outside_trace_fails():
    t, v = pwl([(1 * NS, 0), (2 * NS, 1)])
    with pytest.raises(WaveError, match="outside the trace"):
        waves.value_at(t, v, 2.5 * NS)
    with pytest.raises(WaveError, match="outside the trace"):
        waves.value_at(t, v, 0.5 * NS)


# Droop

@pytest.mark.parametrize("first, second", [(0.7, 0.85), (0.85, 0.7)])
def test_droop_takes_deepest_dip_in_either_order(first, second):
    t, v = pwl([(0, 1.0), (1 * NS, 1.0), (2 * NS, first), (3 * NS, 1.0), (4 * NS, second), (5 * NS, 1.0)])
    assert waves.droop(t, v, 0.5 * NS, 5 * NS) == pytest.approx(0.3)
    assert waves.droop(t, v, 0.5 * NS, 3 * NS) == pytest.approx(1.0 - first)
    assert waves.droop(t, v, 3 * NS, 5 * NS) == pytest.approx(1.0 - second)


def test_droop_is_measured_from_start_value():
    # Starts at 0.9 on the slope, so the 0.6 floor is a 0.3 drop
    t, v = pwl([(0, 1.0), (1 * NS, 0.8), (2 * NS, 0.6), (3 * NS, 0.6)])
    assert waves.droop(t, v, 0.5 * NS, 3 * NS) == pytest.approx(0.3)


def test_droop_interpolates_window_ends():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([1.0, 1.0, 0.0])
    assert waves.droop(t, v, 0.0, 2.0) == pytest.approx(0.5)


def test_droop_of_rising_trace_is_zero():
    t, v = pwl([(0, 0.0), (2 * NS, 1.0)])
    assert waves.droop(t, v, 0.5 * NS, 1.5 * NS) == 0.0


def test_droop_rejects_bad_window():
    t, v = pwl([(0, 1.0), (2 * NS, 1.0)])
    with pytest.raises(WaveError, match="not before"):
        waves.droop(t, v, 1.5 * NS, 1.0 * NS)
    with pytest.raises(WaveError, match="outside the trace"):
        waves.droop(t, v, 1.0 * NS, 3.0 * NS)


# Settling

def test_settle_time_of_exponential():
    tau = 1 * NS
    t = np.linspace(0, 10 * NS, 20001)
    v = 1.2 * (1 - np.exp(-t / tau))
    expected = tau * math.log(1.2 / 0.012)
    assert waves.settle_time(t, v, 0.0, 0.012, final=1.2) == pytest.approx(expected, rel=1e-4)


def test_settle_time_is_measured_from_start():
    t, v = pwl([(0, 0.0), (2 * NS, 0.0), (4 * NS, 1.0), (6 * NS, 1.0)])
    # Enters 1 +/- 0.1 at 3.8 ns
    assert waves.settle_time(t, v, 1 * NS, 0.1) == pytest.approx(2.8 * NS)
    assert waves.settle_time(t, v, 2 * NS, 0.1) == pytest.approx(1.8 * NS)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_waits_for_last_excursion(sign):
    # Leaves the band again at 5 ns after entering it at 2 ns, back inside from 6.5 ns
    t, v = pwl([(0, 1 + sign * 0.5), (2 * NS, 1.0), (4 * NS, 1.0), (5 * NS, 1 - sign * 0.2),
                (7 * NS, 1.0), (9 * NS, 1.0)])
    assert waves.settle_time(t, v, 0.0, 0.05) == pytest.approx(6.5 * NS)


def test_settle_time_already_settled_is_zero():
    t, v = pwl([(0, 1.0), (2 * NS, 1.01), (3 * NS, 1.0)])
    assert waves.settle_time(t, v, 0.5 * NS, 0.05) == 0.0


def test_settle_time_defaults_to_last_value():
    t, v = pwl([(0, 0.0), (1 * NS, 0.6), (3 * NS, 0.6)])
    assert waves.settle_time(t, v, 0.0, 0.06) == pytest.approx(0.9 * NS)


def test_settle_time_never_settling_fails():
    t, v = pwl([(0, 0.0), (3 * NS, 0.9)])
    with pytest.raises(WaveError, match="does not settle"):
        waves.settle_time(t, v, 0.0, 0.01, final=1.0)
    with pytest.raises(WaveError, match="tolerance"):
        waves.settle_time(t, v, 0.0, 0.0)
