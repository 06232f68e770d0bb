"""Disturbance rejection check."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import waves
from .function import EDGE_TOLERANCE, HOLD_SAMPLE, NS, FunctionError, load_expected, supply_from_environment

EDGE_SPAN = 0.5 * NS
TRACES = ("time", "clk", "dout", "xcol.rbl", "win_b", "az", "dist")


@dataclass
class ReadCheck:
    read: dict
    release: float
    close: float
    flipped: bool
    step_fall: float = None
    step: float = None

    @property
    def stepped(self):
        return self.step_fall is not None

    @property
    def judged(self):
        return self.stepped and self.release < self.step_fall < self.close


@dataclass
class Result:
    reads: list = field(default_factory=list)
    droop: float = None

    @property
    def flips(self):
        return sum(check.flipped for check in self.reads)

    @property
    def judged(self):
        return sum(check.judged for check in self.reads)

    @property
    def smallest_step(self):
        return min(check.step for check in self.reads if check.stepped)


def _name(read):
    return f"read of cycle {read.get('cycle', '?')}"


def armed_window(time, az, window, read, threshold):
    """Return (release, close): auto-zero release after the rising edge, then the read window's close."""
    rise = read["rise_ns"] * NS
    release = waves.crossing(time, az, threshold, "fall", after=rise)
    opened = None if release is None else waves.crossing(time, window, threshold, "rise", after=release)
    close = None if opened is None else waves.crossing(time, window, threshold, "fall", after=opened)
    if close is None or close > read["next_rise_ns"] * NS:
        raise FunctionError(f"{_name(read)}: no auto-zero release and read window before the next rising edge")
    return release, close


def flipped(time, clock, dout, read, threshold):
    """Tell whether DOUT left 1 at the falling edge or just before the next rising edge.

    Both are the stimulus edge times, which the CLK trace must show within
    0.3 ns.
    """
    if read["word_value"] & 1 != 1:
        raise FunctionError(f"{_name(read)} does not expect a 1 on bit 0")
    fall, rise = read["fall_ns"] * NS, read["next_rise_ns"] * NS
    for expected, direction in ((fall, "fall"), (rise, "rise")):
        edge = waves.crossing(time, clock, threshold, direction, after=expected - EDGE_TOLERANCE)
        if edge is None or edge > expected + EDGE_TOLERANCE:
            raise FunctionError(f"no CLK {direction} near {expected / NS:g} ns")
    return any(waves.value_at(time, dout, when) < threshold for when in (fall, rise - HOLD_SAMPLE))


def step_falls(time, source, read):
    """Return the falling edges of the disturbance source inside one read cycle."""
    low = float(source.min())
    if not low < -0.01:
        raise FunctionError("the disturbance source never steps down")
    falls = waves.edges(time, source, low / 2, "fall")
    return [when for when in falls if read["rise_ns"] * NS <= when < read["next_rise_ns"] * NS]


def edge_span(time, source, fall):
    """Return the last sample before a falling edge of the source and the first sample after it.

    The samples are taken within 2% of the source's two levels, so that the
    span covers the whole edge however coarse the time steps around it.
    """
    low = float(source.min())
    before = time[(time < fall) & (source > 0.02 * low)]
    after = time[(time > fall) & (source < 0.98 * low)]
    if not len(before) or not len(after) or after[0] - before[-1] > EDGE_SPAN:
        raise FunctionError(f"step edge at {fall / NS:g} ns does not reach its level within {EDGE_SPAN / NS:g} ns")
    return float(before[-1]), float(after[0])


def bitline_step(time, rbl, span, offset):
    """Return the bitline's fall across a step edge, less its fall in a read without a step.

    `offset` is the time from the read without a step to this one. Taking
    that read's own movement out keeps the trip step and the switch edges
    out of the figure.
    """
    before, after = span
    moved = waves.value_at(time, rbl, before) - waves.value_at(time, rbl, after)
    quiet = waves.value_at(time, rbl, before - offset) - waves.value_at(time, rbl, after - offset)
    return moved - quiet


def leakage_droop(time, rbl, release, close):
    """Return how far the bitline falls from its highest level after auto-zero release to the window close.

    The highest level follows the trip step, which lifts the bitline above
    its precharge level, so the precharge level would hide the droop.
    """
    if not release < close:
        raise FunctionError(f"armed window {release / NS:g} to {close / NS:g} ns is empty")
    inside = (time > release) & (time < close)
    highest = max([waves.value_at(time, rbl, release), waves.value_at(time, rbl, close)] + list(rbl[inside]))
    return highest - waves.value_at(time, rbl, close)


def disturb(traces, reads, vdd):
    """Check every read of ones against the disturbance steps.

    Reads without a step give the leakage droop and the reference for the
    bitline step. A step is judged when its falling edge lies inside the
    armed window of its own read.
    """
    time = traces["time"]
    threshold = vdd / 2
    result = Result()
    for read in reads:
        release, close = armed_window(time, traces["az"], traces["win_b"], read, threshold)
        check = ReadCheck(read, release, close, flipped(time, traces["clk"], traces["dout"], read, threshold))
        falls = step_falls(time, traces["dist"], read)
        if len(falls) > 1:
            raise FunctionError(f"{_name(read)}: {len(falls)} steps, at most one is allowed")
        if falls:
            check.step_fall = falls[0]
        result.reads.append(check)

    # Take the reads without a step
    quiet = [check for check in result.reads if not check.stepped]
    if not quiet:
        raise FunctionError("every read takes a step, none is left for the droop")
    if len(quiet) == len(result.reads):
        raise FunctionError("no read takes a step")
    result.droop = max(leakage_droop(time, traces["xcol.rbl"], check.release, check.close) for check in quiet)

    # Measure each step against the first quiet read
    reference = quiet[0].read["rise_ns"] * NS
    for check in result.reads:
        if check.stepped:
            offset = check.read["rise_ns"] * NS - reference
            span = edge_span(time, traces["dist"], check.step_fall)
            check.step = bitline_step(time, traces["xcol.rbl"], span, offset)
    return result


def _report(check):
    rise = check.read["rise_ns"] * NS
    armed = f"armed {(check.release - rise) / NS:.3f} to {(check.close - rise) / NS:.3f} ns"
    if not check.stepped:
        step = "no step"
    else:
        share = (check.step_fall - check.release) / (check.close - check.release)
        step = f"step at {(check.step_fall - rise) / NS:.3f} ns (share {share:.2f}), {check.step * 1e3:.1f} mV"
        step += ", judged" if check.judged else ", outside the window"
    return f"disturb: {_name(check.read)}, {armed}, {step}, DOUT {'flipped' if check.flipped else 'held'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.disturb")
    parser.add_argument("run_dir")
    parser.add_argument("expected")
    args = parser.parse_args(argv)
    try:
        vdd = supply_from_environment()
        reads = load_expected(args.expected)
        traces = waves.read(Path(args.run_dir) / "disturb.txt", TRACES)
        result = disturb(traces, reads, vdd)
    except (FunctionError, waves.WaveError) as error:
        print(f"disturb: {error}", file=sys.stderr)
        return 1

    # Report each read, then the figures
    for check in result.reads:
        print(_report(check))
    print(f"flips = {result.flips}")
    print(f"judged = {result.judged}")
    print(f"step_mv = {result.smallest_step * 1e3:.2f}")
    print(f"leak_mv = {result.droop * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
