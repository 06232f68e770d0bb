"""Disturbance rejection: output flips and the size of each coupled bitline step."""

import argparse
import sys
from pathlib import Path

from . import waves
from .function import NS, FunctionError, load_expected, supply_from_environment

STEP_LENGTH = 2.0e-9


def disturb(time, clock, dout, rbl, reads, steps, vdd):
    """Return (flips, smallest step in V) for reads of ones with one step each."""
    if len(steps) != len(reads):
        raise FunctionError(f"{len(steps)} step times for {len(reads)} reads")
    threshold = vdd / 2
    flips, smallest = 0, None
    for read, start in zip(reads, steps):
        if not read["rise_ns"] * NS < start < read["next_rise_ns"] * NS:
            raise FunctionError(f"step at {start / NS:g} ns lies outside the read of cycle {read.get('cycle', '?')}")
        if read["word_value"] & 1 != 1:
            raise FunctionError(f"read of cycle {read.get('cycle', '?')} does not expect a 1 on bit 0")
        edge = waves.crossing(time, clock, threshold, "rise", after=read["next_rise_ns"] * NS - 0.3 * NS)
        if edge is None:
            raise FunctionError(f"no CLK rise near {read['next_rise_ns']:g} ns")
        for when in (read["fall_ns"] * NS, edge - 0.2 * NS):
            if waves.value_at(time, dout, when) < threshold:
                flips += 1
                break
        step = waves.droop(time, rbl, start - 0.05 * NS, start + STEP_LENGTH)
        smallest = step if smallest is None else min(smallest, step)
    return flips, smallest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.disturb")
    parser.add_argument("run_dir")
    parser.add_argument("expected")
    parser.add_argument("steps", nargs="+", type=float, help="step start times in ns, one per read")
    args = parser.parse_args(argv)
    try:
        vdd = supply_from_environment()
        reads = load_expected(args.expected)
        traces = waves.read(Path(args.run_dir) / "disturb.txt", ["time", "clk", "dout", "xcol.rbl"])
        flips, step = disturb(traces.time, traces["clk"], traces["dout"], traces["xcol.rbl"], reads,
                              [value * NS for value in args.steps], vdd)
    except (FunctionError, waves.WaveError) as error:
        print(f"disturb: {error}", file=sys.stderr)
        return 1
    print(f"disturb: {len(reads)} reads of ones, smallest step {step * 1e3:.1f} mV")
    print(f"flips = {flips}")
    print(f"step_mv = {step * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
