"""Auto-zero start-up: settling of the sense-amplifier input after leaving a worst state."""

import argparse
import sys

import numpy as np

from . import waves

TOLERANCE = 2e-3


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.startup")
    parser.add_argument("trace", help="wrdata file with time and the sense-amplifier input")
    parser.add_argument("node", help="trace name, such as v(xcol.xsa.a)")
    parser.add_argument("windows", nargs="+", help="start:stop in ns, one for each worst state")
    args = parser.parse_args(argv)

    try:
        traces = waves.read(args.trace, [args.node])
        time, node = traces.time, traces[args.node]
        worst = 0.0
        for window in args.windows:
            start, stop = (float(part) * 1e-9 for part in window.split(":"))
            seconds = settle(time, node, start, stop)
            print(f"startup: window {window} ns settles to 2 mV in {seconds * 1e9:.3f} ns")
            worst = max(worst, seconds)
    except (waves.WaveError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
