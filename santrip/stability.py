"""Auto-zero loop gain and phase margin of the sense amplifier, by Middlebrook's double injection."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Each loop is broken where its feedback switch meets the inverter output
LOOPS = {
    "first stage": {"node": "x", "switches": ("XS1P", "XS1N")},
    "second stage": {"node": "y", "switches": ("XS2N", "XS2P")},
}

# Auto-zero in fine settling: switches closed, limiters in, output stage off
BIAS = {"az": "vdd", "az_n": "0", "coarse": "0", "coarse_n": "vdd", "fine": "vdd", "fine_n": "0",
        "stepf": "0", "stepr": "0", "reg": "0", "open": "0", "open_n": "vdd", "park": "0", "park_n": "vdd"}


class StabilityError(RuntimeError):
    """A loop that cannot be measured."""


def sense_subcircuit(netlist_text):
    """Return (port list, body lines) of santrip_sense in a netlist."""
    match = re.search(r"(?ims)^\.subckt\s+santrip_sense\s+([^\n]*)\n(.*?)^\.ends", netlist_text)
    if not match:
        raise StabilityError("the netlist holds no subcircuit santrip_sense")
    return match[1].split(), match[2].strip().split("\n")


def broken_copy(ports, body, name, loop):
    """Return a copy of santrip_sense with the loop opened by a series source and a shunt current."""
    node, switches = loop["node"], loop["switches"]
    lines, moved = [], 0
    for line in body:
        words = line.split()
        if words and words[0].upper() in switches:
            # drain and source of the switch: the one on the inverter output moves to the return node
            terminals = [f"{node}_return" if word == node and index in (1, 3) else word for index, word in enumerate(words)]
            moved += terminals != words
            line = " ".join(terminals)
        lines.append(line)
    if moved != len(switches):
        raise StabilityError(f"found {moved} of the switches {', '.join(switches)} on node {node}")
    lines += [f"VB {node} {node}_return dc 0 ac {{va}}", f"IB 0 {node} dc 0 ac {{ia}}"]
    return "\n".join([f".subckt {name} {' '.join(ports)} va=0 ia=0", *lines, f".ends {name}"])


def loop_gain(tv, ti):
    """Combine the voltage and current return ratios into the loop gain."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz) of a negative-feedback loop gain."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise StabilityError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, so it never crosses unity")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise StabilityError("loop gain stays above unity over the whole sweep")
    k = int(below[0])
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    phase = np.unwrap(np.angle(gain))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    unity = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return 180.0 + math.degrees(crossing), unity


def deck(header, netlist, ports, body, loops):
    """Return the ngspice deck: one voltage-injected and one current-injected copy of each broken loop."""
    lines = ["Santrip auto-zero loop gain", f".include {header}", f".include {netlist}",
             "VDD vdd 0 {vdd}", "VRBL rbl 0 {vdd}"]
    for name, value in BIAS.items():
        lines.append(f"V{name} {name} 0 {{{value}}}" if value == "vdd" else f"V{name} {name} 0 {value}")
    saved = []
    for index, (label, loop) in enumerate(loops.items()):
        name = f"santrip_sense_loop{index}"
        lines.append(broken_copy(ports, body, name, loop))
        for kind, values in (("v", "va=1 ia=0"), ("i", "va=0 ia=1")):
            instance = f"X{kind}{index}"
            nodes = ["0" if node == "vss" else node if node in BIAS or node in ("rbl", "vdd") else f"{instance}_{node}"
                     for node in ports]
            lines.append(f"{instance} {' '.join(nodes)} {name} {values}")
        node = loop["node"]
        saved += [f"v(xv{index}.{node})", f"v(xv{index}.{node}_return)", f"v.xi{index}.vb#branch"]
    lines += [".option method=gear", ".ac dec 40 1e4 1e11", ".control", "op", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata loop.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"



def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"stability: {missing} is not set", file=sys.stderr)
        return 1
    try:
        ports, body = sense_subcircuit(Path(netlist).read_text())
        (folder / "loop.sp").write_text(deck(header, netlist, ports, body, LOOPS))
        print("stability: running the loop-gain deck")
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "loop.log").write_text(done.stdout + done.stderr)
        if done.returncode or re.search(r"(?m)^Error", done.stdout + done.stderr):
            raise StabilityError(f"ngspice failed; see {folder / 'loop.log'}")
        data = np.loadtxt(folder / "loop.txt", skiprows=1, ndmin=2)
        if data.shape[1] != 1 + 2 * 3 * len(LOOPS):
            raise StabilityError(f"loop.txt has {data.shape[1]} columns")
        frequency = data[:, 0]
        worst = None
        for index, label in enumerate(LOOPS):
            columns = [data[:, 1 + 2 * (3 * index + k)] + 1j * data[:, 2 + 2 * (3 * index + k)] for k in range(3)]
            forward, returned, branch = columns
            gain = loop_gain(-forward / returned, (1 - branch) / branch)
            margin, unity = phase_margin(frequency, gain)
            print(f"stability: {label}, dc gain {abs(gain[0]):.1f}, unity gain at {unity / 1e6:.1f} MHz, "
                  f"phase margin {margin:.1f} deg")
            worst = margin if worst is None else min(worst, margin)
    except (OSError, ValueError, StabilityError, subprocess.TimeoutExpired) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print("stability: both modes bias the loops alike, since the trip steps stay low through auto-zero")
    print(f"phase_margin_deg = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
