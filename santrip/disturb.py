"""Disturbance rejection: output flips, the size of each coupled bitline step, and leakage droop."""

import argparse
import sys
from pathlib import Path

from . import waves
from .function import NS, FunctionError, load_expected, supply_from_environment

STEP_LENGTH = 2.0e-9


def _flipped(time, clock, dout, read, threshold):
    """Tell whether DOUT left 1 at the falling edge or just before the next rising edge."""
    if read["word_value"] & 1 != 1:
        raise FunctionError(f"read of cycle {read.get('cycle', '?')} does not expect a 1 on bit 0")
    edge = waves.crossing(time, clock, threshold, "rise", after=read["next_rise_ns"] * NS - 0.3 * NS)
    if edge is None:
        raise FunctionError(f"no CLK rise near {read['next_rise_ns']:g} ns")
    return any(waves.value_at(time, dout, when) < threshold for when in (read["fall_ns"] * NS, edge - 0.2 * NS))


def leakage_droop(time, rbl, window, read, threshold):
    """Return how far RBL falls below its precharge level before the read window closes."""
    rise = read["rise_ns"] * NS
    opened = waves.crossing(time, window, threshold, "rise", after=rise)
    closed = None if opened is None else waves.crossing(time, window, threshold, "fall", after=opened)
    if closed is None or closed > read["next_rise_ns"] * NS:
        raise FunctionError(f"read of cycle {read.get('cycle', '?')}: no read window found")
    precharged = waves.value_at(time, rbl, rise - 0.1 * NS)
    return max(0.0, precharged - waves.value_at(time, rbl, closed))


def disturb(time, clock, dout, rbl, window, reads, steps, vdd):
    """Return (flips, smallest step in V, largest leakage droop in V).

    The first reads take one step each, the rest none and give the droop.
    """
    if not 0 < len(steps) < len(reads):
        raise FunctionError(f"{len(steps)} step times for {len(reads)} reads: some, and fewer than the reads")
    threshold = vdd / 2
    flips = sum(_flipped(time, clock, dout, read, threshold) for read in reads)
    smallest = None
    for read, start in zip(reads, steps):
        if not read["rise_ns"] * NS < start < read["next_rise_ns"] * NS:
            raise FunctionError(f"step at {start / NS:g} ns lies outside the read of cycle {read.get('cycle', '?')}")
        step = waves.droop(time, rbl, start - 0.05 * NS, start + STEP_LENGTH)
        smallest = step if smallest is None else min(smallest, step)
    droop = max(leakage_droop(time, rbl, window, read, threshold) for read in reads[len(steps):])
    return flips, smallest, droop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.disturb")
    parser.add_argument("run_dir")
    parser.add_argument("expected")
    parser.add_argument("steps", nargs="+", type=float, help="step start times in ns, for the first reads")
    args = parser.parse_args(argv)
    try:
        vdd = supply_from_environment()
        reads = load_expected(args.expected)
        names = ["time", "clk", "dout", "xcol.rbl", "win_b"]
        traces = waves.read(Path(args.run_dir) / "disturb.txt", names)
        flips, step, droop = disturb(traces.time, traces["clk"], traces["dout"], traces["xcol.rbl"], traces["win_b"],
                                     reads, [value * NS for value in args.steps], vdd)
    except (FunctionError, waves.WaveError) as error:
        print(f"disturb: {error}", file=sys.stderr)
        return 1
    print(f"disturb: {len(reads)} reads of ones, {len(args.steps)} with a step, smallest step {step * 1e3:.1f} mV")
    print(f"flips = {flips}")
    print(f"step_mv = {step * 1e3:.2f}")
    print(f"leak_mv = {droop * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
