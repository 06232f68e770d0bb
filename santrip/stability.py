"""Auto-zero loop gain and phase margin of the sense amplifier, by Middlebrook's double injection."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .netlist import Column, NetlistError
from .netlist import subcircuit as find_subcircuit

# Each loop is broken where its auto-zero switches meet the stage output
LOOPS = {
    "first stage": {"node": "x", "input": "a"},
    "second stage": {"node": "y", "input": "b"},
}
SWITCH_GATES = ("az", "az_n")

# MODE pin level of the phase block in each mode
MODES = {"fast": "vss", "robust": "vddsa"}

# Phase block pins in the low phase with the macro enabled
PINS = {"clk": "vss", "win": "vss", "sa_en": "vddsa", "rwl_en": "vss"}

# Lines the phase block must drive in auto-zero, as shares of the supply:
# switches closed, trip steps low, pair middles held, no regeneration,
# output stage off and nothing parked
BIAS = {"az": 1, "az_n": 0, "stepf": 0, "stepr": 0, "stepz": 1, "reg": 0,
        "open": 0, "open_n": 1, "park": 0, "park_n": 1}
REFERENCES = ("vbn", "vbp")
# Share of the supply within which a line counts as at its rail, and which
# a reference or a self-biased node must keep from either rail
RAIL_SHARE = 0.1

OTHER_COLUMNS = 15
SENSE_INSTANCE = "XSA"

# Rails of the tail devices and the deck nodes that feed them
SENSE_RAILS = {"vss": "vss", "vdd": "vddsa"}
COLUMN_RAILS = {"vss": "vss", "vddsa": "vddsa"}


class StabilityError(RuntimeError):
    """A loop that cannot be measured."""


def subcircuit(netlist_text, name):
    """Return (port list, body lines) of one subcircuit of a netlist."""
    try:
        return find_subcircuit(netlist_text, name)
    except NetlistError as error:
        raise StabilityError(str(error)) from None


def transistor(line):
    """Return the name, drain, gate, source and body of a MOS line in lower case, or None for another element."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() not in "xm" or not re.search(r"(?i)[np]mos", words[5]):
        return None
    return [word.lower() for word in words[:5]]


def switches(body, loop, prefix=""):
    """Return the indices of the body lines that are auto-zero switches of one loop.

    A switch is gated by az or az_n and joins the stage output to its input,
    in either order, because an extraction may swap drain and source.
    """
    ends = {prefix + loop["node"], prefix + loop["input"]}
    found = {gate: [] for gate in SWITCH_GATES}
    for index, line in enumerate(body):
        device = transistor(line)
        if device and device[2] in found and {device[1], device[3]} == ends:
            found[device[2]].append(index)
    if not all(found.values()):
        counts = ", ".join(f"{len(indices)} on {gate}" for gate, indices in found.items())
        raise StabilityError(f"found switches between {' and '.join(sorted(ends))} with gates {counts}, "
                             "a complementary pair expected")
    return sorted(found["az"] + found["az_n"])


def broken_copy(ports, body, name, loop, prefix=""):
    """Return a copy of a subcircuit with one loop opened by a series source and a shunt current.

    `prefix` leads every node of the sense amplifier, xsa_ in a flat column.
    """
    node = prefix + loop["node"]
    lines = list(body)
    for index in switches(body, loop, prefix):
        # Move the switch terminal on the stage output to the return node
        words = lines[index].split()
        words = [f"{node}_return" if position in (1, 3) and word.lower() == node else word
                 for position, word in enumerate(words)]
        lines[index] = " ".join(words)
    lines += [f"VB {node} {node}_return dc 0 ac {{va}}", f"IB 0 {node} dc 0 ac {{ia}}"]
    return "\n".join([f".subckt {name} {' '.join(ports)} va=0 ia=0", *lines, f".ends {name}"])


def column_copy(ports, body, name, sense):
    """Return a copy of santrip_column whose sense amplifier is the broken copy `sense`."""
    lines, found = [], 0
    for line in body:
        words = line.split()
        if words and words[0].upper() == SENSE_INSTANCE:
            if words[-1].lower() != "santrip_sense":
                raise StabilityError(f"{SENSE_INSTANCE} of the column is a {words[-1]}, not a santrip_sense")
            line = " ".join([*words[:-1], sense, "va={va}", "ia={ia}"])
            found += 1
        lines.append(line)
    if found != 1:
        raise StabilityError(f"the column holds {found} instances {SENSE_INSTANCE}, one expected")
    return "\n".join([f".subckt {name} {' '.join(ports)} va=0 ia=0", *lines, f".ends {name}"])


def tail_loads(body, tag, rails=SENSE_RAILS, count=OTHER_COLUMNS):
    """Repeat the tail devices of a body on the reference lines of one copy, drains at their rail.

    They stand for the tails of the other columns, which share the lines.
    A tail is a transistor gated by vbn or vbp, with its body and its source
    (either end of the channel) on a rail.
    """
    lines = []
    for line in body:
        device = transistor(line)
        if not device or device[2] not in REFERENCES:
            continue
        _, drain, gate, source, bulk = device
        words = line.split()
        if bulk not in rails or bulk not in (drain, source):
            raise StabilityError(f"tail {words[0]} has its channel on {drain} and {source} and its body on {bulk}")
        rail = rails[bulk]
        lines += [f"{words[0]}_{tag}_{k} {rail} {tag}_{gate} {rail} {rail} {' '.join(words[5:])}" for k in range(count)]
    gates = {line.split()[2] for line in lines}
    if gates != {f"{tag}_{reference}" for reference in REFERENCES}:
        raise StabilityError(f"the sense amplifier has tail gates on {sorted(gates) or 'neither reference'}, "
                             f"both {' and '.join(REFERENCES)} expected")
    return lines


def connect(ports, fixed, tag):
    """Nodes of an instance: fixed nodes by port name, every other port on a net of its own copy."""
    return [fixed.get(port, f"{tag}_{port}") for port in ports]


def sense_node(column, node):
    """A node of the sense amplifier below a column instance, as the netlist spells it (xsa.a, or xsa_a when flat)."""
    try:
        return column.node(f"{SENSE_INSTANCE.lower()}.{node}")
    except NetlistError as error:
        raise StabilityError(str(error)) from None


def deck(header, netlist, cells, loops=LOOPS, modes=MODES):
    """Return the ngspice deck, the tag of each copy and the saved vectors.

    Every broken loop is measured twice (voltage and current injection) in
    each mode, each copy in a column of its own, biased by a phase block of
    its own, so that no injection reaches another copy through shared lines.
    A flat column is broken in place. A hierarchical one gets a broken copy
    of its santrip_sense.
    """
    column_ports, column_body = subcircuit(cells, "santrip_column")
    phase_ports, _ = subcircuit(cells, "santrip_phase")
    write_ports, _ = subcircuit(cells, "santrip_write")
    column = Column(cells)
    if column.flat:
        tail_body, rails, prefix = column_body, COLUMN_RAILS, f"{SENSE_INSTANCE.lower()}_"
    else:
        sense_ports, tail_body = subcircuit(cells, "santrip_sense")
        rails, prefix = SENSE_RAILS, ""

    # Every column control must come from the phase block
    column_fixed = {port: "vss" for port in column_ports if re.fullmatch(r"[rw]wl\d+", port)}
    column_fixed.update(vdd="vdd", vddsa="vddsa", vss="vss")
    own = {"wbl", "wblb", "dout"}
    unmatched = [port for port in column_ports if port not in column_fixed and port not in own and port not in phase_ports]
    if unmatched:
        raise StabilityError(f"no phase block output drives the column port(s) {', '.join(unmatched)}")
    missing = [port for port in [*PINS, "mode", *BIAS, *REFERENCES] if port not in phase_ports]
    if missing:
        raise StabilityError(f"the phase block has no port(s) {', '.join(missing)}")
    try:
        latches = [(column.node(f"xb{cell}.q"), column.node(f"xb{cell}.qb")) for cell in range(16)]
    except NetlistError as error:
        raise StabilityError(str(error)) from None

    lines = ["Santrip auto-zero loop gain", f".include {header}", f".include {netlist}",
             "VDD vdd 0 {vdd}", "VSA vddsa 0 {vdd}", "VSS vss 0 0"]
    saved, tags, nodesets = [], [], []
    for index, loop in enumerate(loops.values()):
        sense = f"santrip_sense_loop{index}"
        name = f"santrip_column_loop{index}"
        node = sense_node(column, loop["node"])
        if column.flat:
            lines.append(broken_copy(column_ports, column_body, name, loop, prefix))
            branch = "vb"
        else:
            lines += [broken_copy(sense_ports, tail_body, sense, loop), column_copy(column_ports, column_body, name, sense)]
            branch = f"{SENSE_INSTANCE.lower()}.vb"
        for mode, level in modes.items():
            for kind, values in (("v", "va=1 ia=0"), ("i", "va=0 ia=1")):
                tag = f"{kind}{index}{mode}"
                tags.append(tag)
                phase_fixed = {**PINS, "mode": level, "vdd": "vddsa", "vss": "vss"}
                write_fixed = {"din": "vss", "wdrv_en": "vss", "vdd": "vdd", "vss": "vss"}
                lines += [f"* {kind} injection, {mode} mode",
                          f"XPH_{tag} {' '.join(connect(phase_ports, phase_fixed, tag))} santrip_phase",
                          *tail_loads(tail_body, tag, rails),
                          f"XWR_{tag} {' '.join(connect(write_ports, write_fixed, tag))} santrip_write",
                          f"XCOL_{tag} {' '.join(connect(column_ports, column_fixed, tag))} {name} {values}"]
                nodesets += [f"v(xcol_{tag}.{q})=0 v(xcol_{tag}.{qb})={{vdd}}" for q, qb in latches]
            saved += [f"v(xcol_v{index}{mode}.{node})", f"v(xcol_v{index}{mode}.{node}_return)",
                      f"v.xcol_i{index}{mode}.{branch}#branch"]

    # Print the bias of every copy before the sweep
    printed = [f"v({tag}_{line})" for tag in tags for line in [*BIAS, *REFERENCES]]
    printed += [f"v(xcol_{tag}.{sense_node(column, node)})" for tag in tags for node in ("a", "b")]
    # Use KLU, because the default solver takes ten times the iterations to this operating point
    lines += [".nodeset " + " ".join(nodesets), ".option klu", ".ac dec 40 1e4 1e11", ".control", "op"]
    lines += [f"print {' '.join(printed[start:start + 8])}" for start in range(0, len(printed), 8)]
    lines += ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata loop.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", tags, saved


def check_bias(log, tags, vdd, column=None):
    """Confirm from the operating point in the log that every copy sits in auto-zero.

    `column` spells the amplifier's nodes for a flat netlist; without it they
    are read as xsa.a and xsa.b.
    """
    found = {name.lower(): value for name, value in re.findall(r"(?m)^v\(([\w.]+)\)\s*=\s*(\S+)", log)}
    inner = {node: f"xsa.{node}" if column is None else sense_node(column, node) for node in ("a", "b")}
    for tag in tags:
        for line, share in [*BIAS.items(), *((reference, None) for reference in REFERENCES),
                            *((f"xsa.{node}", None) for node in ("a", "b"))]:
            name = f"xcol_{tag}.{inner[line[4:]]}" if line.startswith("xsa.") else f"{tag}_{line}"
            try:
                level = float(found[name.lower()])
            except (KeyError, ValueError):
                raise StabilityError(f"the log holds no operating point of {name}") from None
            if not math.isfinite(level):
                raise StabilityError(f"{name} is {level} at the operating point")
            if share is None:
                if not RAIL_SHARE * vdd < level < (1 - RAIL_SHARE) * vdd:
                    raise StabilityError(f"{name} sits at {level:.4f} V, within {RAIL_SHARE:.0%} of a rail, "
                                         "so it is not biased")
            elif abs(level - share * vdd) > RAIL_SHARE * vdd:
                raise StabilityError(f"{name} sits at {level:.4f} V, not {'high' if share else 'low'} as auto-zero needs")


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


def margins(data, labels):
    """Return {label: (dc gain, unity-gain frequency, phase margin)} from the columns of the loop-gain run.

    Each loop has three complex columns after the frequency: the forward and
    return voltages of its voltage-injected copy and the series-source current
    of its current-injected copy.
    """
    if data.ndim != 2 or data.shape[1] != 1 + 6 * len(labels):
        raise StabilityError(f"the loop-gain data has {data.shape[-1]} columns, {1 + 6 * len(labels)} expected")
    frequency = data[:, 0]
    found = {}
    for index, label in enumerate(labels):
        forward, returned, branch = (data[:, 1 + 2 * (3 * index + k)] + 1j * data[:, 2 + 2 * (3 * index + k)]
                                     for k in range(3))
        gain = loop_gain(-forward / returned, (1 - branch) / branch)
        margin, unity = phase_margin(frequency, gain)
        found[label] = (abs(gain[0]), unity, margin)
    return found


def least_margin(found):
    """Return (label, phase margin) of the loop with the least margin."""
    if not found:
        raise StabilityError("no loop was measured")
    label = min(found, key=lambda name: found[name][2])
    return label, found[label][2]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"stability: {missing} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"stability: SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 1
    try:
        cells = Path(netlist).read_text()
        column = Column(cells)
        text, tags, saved = deck(header, netlist, cells)
        (folder / "loop.sp").write_text(text)
        print(f"stability: {'flat' if column.flat else 'hierarchical'} santrip_column, "
              f"running the loop-gain deck, {len(tags)} broken copies", flush=True)
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        log = done.stdout + done.stderr
        (folder / "loop.log").write_text(log)
        if done.returncode or re.search(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted", log):
            raise StabilityError(f"ngspice failed; see {folder / 'loop.log'}")
        check_bias(done.stdout, tags, vdd, column)
        print("stability: every copy is in auto-zero, with both references inside the rails")
        data = np.loadtxt(folder / "loop.txt", skiprows=1, ndmin=2)
        labels = [f"{label}, {mode} mode" for label in LOOPS for mode in MODES]
        found = margins(data, labels)
        for label, (gain, unity, margin) in found.items():
            print(f"stability: {label}, dc gain {gain:.1f}, unity gain at {unity / 1e6:.1f} MHz, phase margin {margin:.1f} deg")
        worst, margin = least_margin(found)
        print(f"stability: least margin in the {worst}")
    except (OSError, ValueError, StabilityError, NetlistError, subprocess.TimeoutExpired) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
