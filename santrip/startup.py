"""Auto-zero start-up: settling of the sense-amplifier input after leaving a worst state."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import waves

TOLERANCE = 2e-3
# Share of the supply that a self-biased node must keep from either rail
RAIL_MARGIN = 0.1
# Span at the end of a window over which a settled node must stay inside the tolerance
FINAL_SPAN = 5e-9
# ngspice falls back to a transient operating point when it finds no DC one
NO_OPERATING_POINT = re.compile(r"(?im)^.*(transient op started|operating point could not be simulated).*$")


def settle(time, node, start, stop, tolerance=TOLERANCE):
    """Return the settling time (s) of node inside [start, stop] to its value at stop."""
    if not start < stop:
        raise waves.WaveError(f"settling window {start:g} to {stop:g} is empty")
    if time[-1] < stop:
        raise waves.WaveError(f"the trace ends at {time[-1]:g} s, before the window's end at {stop:g} s")
    final = waves.value_at(time, node, stop)
    keep = time < stop
    inside = np.append(time[keep], stop), np.append(node[keep], final)
    return waves.settle_time(*inside, start, tolerance, final=final)


def unsettled(time, node, stop, tolerance=TOLERANCE, span=FINAL_SPAN):
    """Return how far the node moves over the last `span` of its window, or 0 when that is within tolerance."""
    moved = abs(waves.value_at(time, node, stop) - waves.value_at(time, node, stop - span))
    return moved if moved > tolerance else 0.0


def check_biased(time, node, supply, stop, margin=RAIL_MARGIN):
    """Refuse a node that ends its window at a rail, which settles at once but was never self-biased."""
    level = waves.value_at(time, node, stop)
    rail = waves.value_at(time, supply, stop)
    if not rail > 0:
        raise waves.WaveError(f"the supply is {rail:.4g} V at {stop * 1e9:g} ns")
    if not margin * rail < level < (1 - margin) * rail:
        raise waves.WaveError(f"the node ends at {level:.4f} V of {rail:.4f} V at {stop * 1e9:g} ns, "
                              f"within {margin:.0%} of a rail, so auto-zero never biased it")
    return level


def check_operating_point(path):
    """Refuse a run whose DC operating point failed, because its latches may then start metastable."""
    try:
        log = Path(path).read_text(errors="replace")
    except OSError as error:
        raise waves.WaveError(f"{path}: cannot read ({error.strerror})") from None
    found = NO_OPERATING_POINT.search(log)
    if found:
        raise waves.WaveError(f"the deck found no operating point ({found[0].strip()})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.startup")
    parser.add_argument("trace", help="wrdata file with time, the sense-amplifier input and its supply")
    parser.add_argument("node", help="trace name, such as v(xcol.xsa.a)")
    parser.add_argument("windows", nargs="+", help="start:stop in ns, one for each worst state")
    parser.add_argument("--supply", required=True, help="trace name of the sense-amplifier supply, such as v(vddsa)")
    parser.add_argument("--log", required=True, help="ngspice log of the run")
    args = parser.parse_args(argv)

    try:
        check_operating_point(args.log)
        traces = waves.read(args.trace, [args.node, args.supply])
        time, node, supply = traces.time, traces[args.node], traces[args.supply]
        worst = 0.0
        for window in args.windows:
            start, stop = (float(part) * 1e-9 for part in window.split(":"))
            seconds = settle(time, node, start, stop)
            level = check_biased(time, node, supply, stop)
            moved = unsettled(time, node, stop)
            if moved:
                # Count a node still moving at the window's end as never settling inside it
                seconds = stop - start
                print(f"startup: window {window} ns still moves {moved * 1e3:.1f} mV in its last "
                      f"{FINAL_SPAN * 1e9:g} ns, so it counts as {seconds * 1e9:.3f} ns")
            else:
                print(f"startup: window {window} ns settles to 2 mV of {level:.4f} V in {seconds * 1e9:.3f} ns")
            worst = max(worst, seconds)
    except (waves.WaveError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
