"""Read access time: digital CLK rising edge at the pin to DOUT crossing half the supply."""

import argparse
import sys
from pathlib import Path

from . import waves
from .function import NS, FunctionError, load_expected, supply_from_environment


def access_times(time, clock, dout, reads, vdd, bit=0):
    """Return (mode, seconds) for every read after the first, whose DOUT must move.

    Each time starts at the digital CLK edge of the stimulus (rise_ns). The
    analog CLK trace is a copy made through a buffer, so it only has to
    rise within 0.3 ns of that edge.
    """
    threshold = vdd / 2
    found = []
    for read in reads[1:]:
        start = read["rise_ns"] * NS
        rise = waves.crossing(time, clock, threshold, "rise", after=start - 0.3 * NS)
        if rise is None or abs(rise - start) > 0.3 * NS:
            raise FunctionError(f"read of cycle {read.get('cycle', '?')}: no CLK rise near {read['rise_ns']:g} ns")
        value = (read["word_value"] >> bit) & 1
        direction = "rise" if value else "fall"
        edge = waves.crossing(time, dout, threshold, direction, after=start)
        limit = read["next_rise_ns"] * NS
        if edge is None or edge > limit:
            raise FunctionError(
                f"read of cycle {read.get('cycle', '?')}: DOUT never reached {value} before the next rising edge")
        found.append((int(read["mode"]), edge - start))
    return found


def edge_margins(time, az, pre_n, wordlines, reads, vdd):
    """Return (release, precharge) margins at each read's rising edge, in seconds.

    The read wordline's rising edge must follow the auto-zero release (az
    falling) and the end of precharge (pre_n rising) of the same cycle.
    Each margin runs from that event to the first read wordline that rises.
    """
    threshold = vdd / 2
    found = []
    for read in reads:
        start = read["rise_ns"] * NS
        limit = read["next_rise_ns"] * NS
        rises = [waves.crossing(time, line, threshold, "rise", after=start) for line in wordlines]
        rises = [when for when in rises if when is not None and when < limit]
        if not rises:
            raise FunctionError(f"read of cycle {read.get('cycle', '?')}: no read wordline rose")
        wordline = min(rises)
        release = waves.crossing(time, az, threshold, "fall", after=start)
        precharge = waves.crossing(time, pre_n, threshold, "rise", after=start)
        if release is None or release > limit or precharge is None or precharge > limit:
            raise FunctionError(f"read of cycle {read.get('cycle', '?')}: auto-zero or precharge never ended")
        found.append((wordline - release, wordline - precharge))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.access")
    parser.add_argument("run_dir")
    parser.add_argument("expected")
    args = parser.parse_args(argv)
    try:
        vdd = supply_from_environment()
        reads = load_expected(args.expected)
        traces = waves.read(Path(args.run_dir) / "access.txt", ["time", "clk", "dout", "az", "pre_n", "rwl0", "rwl1"])
        times = access_times(traces.time, traces["clk"], traces["dout"], reads, vdd)
        margins = edge_margins(traces.time, traces["az"], traces["pre_n"], [traces["rwl0"], traces["rwl1"]], reads, vdd)
    except (FunctionError, waves.WaveError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    for name, mode in (("fast_ns", 0), ("robust_ns", 1)):
        values = [seconds for read_mode, seconds in times if read_mode == mode]
        if not values:
            print(f"access: no read in mode {mode}", file=sys.stderr)
            return 1
        print(f"access: mode {mode}, {len(values)} reads, " + ", ".join(f"{value / NS:.3f}" for value in values) + " ns")
        print(f"{name} = {max(values) / NS:.4f}")

    # Order at the rising edge: auto-zero release and precharge off before RWL
    print(f"rwl_after_release_ns = {min(release for release, _ in margins) / NS:.4f}")
    print(f"rwl_after_precharge_ns = {min(precharge for _, precharge in margins) / NS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
