"""Tests of the disturb measurement on synthetic traces."""

import numpy as np
import pytest

from santrip import disturb, waves
from santrip.function import FunctionError

NS = 1e-9
VDD = 1.2
TIME = np.arange(0, 100, 0.01) * NS
RISES = (10, 30, 50, 70)
RELEASE = 1.0
OPEN = 2.0
CLOSE = 4.0


def ramp(edges, start=0.0, edge=0.1 * NS):
    """A trace from level pairs [(time, level), ...] with linear edges."""
    points_t, points_v = [0.0], [start]
    for when, level in edges:
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [points_v[-1], level]
    return np.interp(TIME, points_t, points_v)


def read(cycle, rise, word=0xFFFF):
    return {"cycle": cycle, "rise_ns": rise, "fall_ns": rise + 10, "next_rise_ns": rise + 20,
            "word_value": word, "mode": 1, "address": 1}


def reads():
    return [read(5 + index, rise) for index, rise in enumerate(RISES)]


def bitline(steps=(), lift=0.15, slope=0.0):
    """Precharged bitline, lifted by the trip step after each release, then drooping at `slope` V/ns.

    `steps` holds (fall ns, size V, release ns) for each disturbance step.
    """
    rbl = np.full(TIME.shape, VDD)
    for rise in RISES:
        start = (rise + RELEASE + 0.5) * NS
        lifted = (TIME >= start) & (TIME < (rise + 10) * NS)
        rbl += lift * lifted - slope * np.clip(TIME - start, 0, None) / NS * lifted
    for fall, size, release in steps:
        rbl -= size * ((TIME >= fall * NS) & (TIME < release * NS))
    return rbl


def source(steps=()):
    edges = []
    for fall, _, release in steps:
        edges += [(fall * NS, -1.0), (release * NS, 0.0)]
    return ramp(edges)


def traces(steps=(), slope=0.0, dout=None, closes=None):
    closes = closes or [rise + CLOSE for rise in RISES]
    clk, az, window = [], [], []
    for rise, close in zip(RISES, closes):
        clk += [(rise * NS, VDD), ((rise + 10) * NS, 0.0)]
        az += [((rise + RELEASE) * NS, 0.0), ((rise + 10) * NS, VDD)]
        window += [((rise + OPEN) * NS, VDD), (close * NS, 0.0)]
    clk.append((90 * NS, VDD))
    return {"time": TIME, "clk": ramp(clk), "az": ramp(az, start=VDD), "win_b": ramp(window),
            "dout": np.full(TIME.shape, VDD) if dout is None else dout,
            "xcol.rbl": bitline(steps, slope=slope), "dist": source(steps)}


# A step in each of the last three reads: early, middle and late in the window
PLACED = ((31.3, 0.13, 33.3), (52.5, 0.13, 54.0), (73.7, 0.13, 74.0))


def test_counts_judged_steps_and_measures_their_size():
    print("disturb: three steps inside their windows")
    result = disturb.disturb(traces(PLACED), reads(), VDD)
    assert result.judged == 3
    assert result.flips == 0
    assert result.smallest_step == pytest.approx(0.13, abs=1e-3)


def test_a_step_outside_the_armed_window_is_not_judged():
    print("disturb: one step before release, one after the close")
    early = ((30.6, 0.13, 32.6), (52.5, 0.13, 54.0), (74.3, 0.13, 76.0))
    result = disturb.disturb(traces(early), reads(), VDD)
    assert result.judged == 1
    assert [check.judged for check in result.reads] == [False, False, True, False]


def test_smallest_step_in_either_order():
    print("disturb: unequal steps, smallest first and last")
    for sizes in ((0.12, 0.14, 0.13), (0.14, 0.13, 0.12)):
        steps = [(fall, size, release) for (fall, _, release), size in zip(PLACED, sizes)]
        assert disturb.disturb(traces(steps), reads(), VDD).smallest_step == pytest.approx(0.12, abs=1e-3)


def test_step_excludes_the_trip_step_moving_the_bitline():
    print("disturb: a step on the edge of the trip step")
    steps = ((31.5, 0.13, 33.5), (52.5, 0.13, 54.0), (73.7, 0.13, 74.0))
    result = disturb.disturb(traces(steps), reads(), VDD)
    assert result.smallest_step == pytest.approx(0.13, abs=1e-3)


def test_droop_is_taken_from_the_lifted_bitline():
    print("disturb: 2 mV/ns from 1.5 ns to a close at 4 ns")
    result = disturb.disturb(traces(PLACED, slope=0.002), reads(), VDD)
    assert result.droop == pytest.approx(0.005, abs=2e-4)


def test_a_rising_bitline_gives_no_droop():
    print("disturb: bitline rising through the window")
    result = disturb.disturb(traces(PLACED, slope=-0.002), reads(), VDD)
    assert result.droop == pytest.approx(0.0, abs=1e-6)


def test_worst_droop_of_two_quiet_reads_in_either_order():
    print("disturb: a longer window gives more droop, first and last")
    steps = PLACED[1:]
    for closes in ((14.0, 33.0, 54.0, 74.0), (13.0, 34.0, 54.0, 74.0)):
        result = disturb.disturb(traces(steps, slope=0.002, closes=closes), reads(), VDD)
        assert result.droop == pytest.approx(0.005, abs=2e-4)


def test_counts_each_flipped_read_once():
    print("disturb: DOUT drops in two reads")
    dout = ramp([(35.0 * NS, 0.0), (48.0 * NS, VDD), (75.0 * NS, 0.0)], start=VDD)
    assert disturb.disturb(traces(PLACED, dout=dout), reads(), VDD).flips == 2


def test_refuses_runs_that_cannot_be_judged():
    print("disturb: two steps in one read, no quiet read, no step, no window close, a late clock, a slow edge")
    with pytest.raises(FunctionError, match="at most one"):
        disturb.disturb(traces(((31.3, 0.13, 32.0), (33.0, 0.13, 33.5))), reads(), VDD)
    every = ((11.3, 0.13, 13.3),) + PLACED
    with pytest.raises(FunctionError, match="none is left"):
        disturb.disturb(traces(every), reads(), VDD)
    with pytest.raises(FunctionError, match="never steps"):
        disturb.disturb(traces(), reads(), VDD)
    with pytest.raises(FunctionError, match="no auto-zero release"):
        disturb.disturb(traces(PLACED, closes=[14.0, 34.0, 54.0, 95.0]), reads(), VDD)
    late = traces(PLACED)
    late["clk"] = np.roll(late["clk"], 50)
    with pytest.raises(FunctionError, match="no CLK fall near 20"):
        disturb.disturb(late, reads(), VDD)
    slow = traces(PLACED)
    slow["dist"] = np.interp(TIME, [0, 52 * NS, 53 * NS, 54 * NS, 54.1 * NS, 100 * NS], [0, 0, -1, -1, 0, 0])
    slow["dist"] = np.minimum(slow["dist"], source((PLACED[0], PLACED[2])))
    with pytest.raises(FunctionError, match="does not reach its level"):
        disturb.disturb(slow, reads(), VDD)


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_command_prints_the_figures(tmp_path, capsys, monkeypatch):
    print("disturb: command on a written trace file")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path / "disturb.txt", traces(PLACED, slope=0.002))
    (tmp_path / "expected.json").write_text(
        '{"reads": [' + ", ".join(
            f'{{"cycle": {5 + k}, "rise_ns": {rise}, "fall_ns": {rise + 10}, "next_rise_ns": {rise + 20}, '
            f'"address": 1, "mode": 1, "word": "0xFFFF"}}' for k, rise in enumerate(RISES)) + "]}")
    assert disturb.main([str(tmp_path), str(tmp_path / "expected.json")]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-4:] == ["flips = 0", "judged = 3", "step_mv = 130.00", "leak_mv = 5.00"]


def test_command_fails_on_a_missing_or_garbled_trace(tmp_path, capsys, monkeypatch):
    print("disturb: trace file without az, then with text in it")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    columns = traces(PLACED)
    (tmp_path / "expected.json").write_text(
        '{"reads": [{"cycle": 5, "rise_ns": 10, "fall_ns": 20, "next_rise_ns": 30, '
        '"address": 1, "mode": 1, "word": "0xFFFF"}]}')
    write(tmp_path / "disturb.txt", {name: trace for name, trace in columns.items() if name != "az"})
    assert disturb.main([str(tmp_path), str(tmp_path / "expected.json")]) == 1
    assert "missing trace(s) az" in capsys.readouterr().err
    text = (tmp_path / "disturb.txt").read_text().splitlines()
    text[40] = text[40].replace(text[40].split()[2], "nan?")
    (tmp_path / "disturb.txt").write_text("\n".join(text))
    assert disturb.main([str(tmp_path), str(tmp_path / "expected.json")]) == 1
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "disturb.txt", disturb.TRACES)
