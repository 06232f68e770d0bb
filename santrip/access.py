"""Read access time: CLK rising edge at the pin to DOUT crossing half the supply."""

import argparse
import sys
from pathlib import Path

from . import waves
from .function import NS, FunctionError, load_expected, supply_from_environment


def access_times(time, clock, dout, reads, vdd, bit=0):
    """Return (mode, seconds) for every read after the first, whose DOUT must move."""
    threshold = vdd / 2
    found = []
    for read in reads[1:]:
        rise = waves.crossing(time, clock, threshold, "rise", after=read["rise_ns"] * NS - 0.3 * NS)
        if rise is None or abs(rise - read["rise_ns"] * NS) > 0.3 * NS:
            raise FunctionError(f"read of cycle {read.get('cycle', '?')}: no CLK rise near {read['rise_ns']:g} ns")
        value = (read["word_value"] >> bit) & 1
        direction = "rise" if value else "fall"
        edge = waves.crossing(time, dout, threshold, direction, after=rise)
        limit = read["next_rise_ns"] * NS
        if edge is None or edge > limit:
            raise FunctionError(
                f"read of cycle {read.get('cycle', '?')}: DOUT never reached {value} before the next rising edge")
        found.append((int(read["mode"]), edge - rise))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.access")
    parser.add_argument("run_dir")
    parser.add_argument("expected")
    args = parser.parse_args(argv)
    try:
        vdd = supply_from_environment()
        reads = load_expected(args.expected)
        traces = waves.read(Path(args.run_dir) / "access.txt", ["time", "clk", "dout"])
        times = access_times(traces.time, traces["clk"], traces["dout"], reads, vdd)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
