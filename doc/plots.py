"""Datasheet plots from signoff sim runs (matplotlib, not needed by CI)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from santrip import waves  # noqa: E402


def access_plot(run_dir, output, start_ns, stop_ns, title):
    """Plot CLK, RBL, y and DOUT of an access run between two times."""
    traces = waves.read(Path(run_dir) / "access.txt", ["time", "clk", "dout", "xcol.rbl", "xcol.xsa.y"])
    time = traces.time * 1e9
    keep = (time >= start_ns) & (time <= stop_ns)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("clk", "CLK"), ("xcol.rbl", "RBL"), ("xcol.xsa.y", "y"), ("dout", "DOUT")):
        axis.plot(time[keep], traces[name][keep], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(title)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("run_dir", help="folder of an access run with access.txt")
    parser.add_argument("output")
    parser.add_argument("--window", default="128:155", help="start:stop in ns")
    parser.add_argument("--title", default="Read of 1 then 0, fast mode")
    args = parser.parse_args(argv)
    start, stop = (float(part) for part in args.window.split(":"))
    access_plot(args.run_dir, args.output, start, stop, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
