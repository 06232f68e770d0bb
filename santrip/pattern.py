"""Function bench stimulus."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
KINDS = ("write", "read", "idle")
VARIANTS = ("plain", "alternate", "energy", "access", "disturb")
CHECKERBOARD = (0xAAAA, 0x5555)
ENERGY_READS = 2
DIGITAL_PREFIX = "d_"
VECTOR_FILE = "pins.vec"


@dataclass(frozen=True)
class Operation:
    """One clock cycle of the function bench.

    `word` is the data written, or the data expected from a read. `reset`
    marks a cycle that starts with RST_N low, whose write never lands.
    """

    cycle: int
    kind: str
    address: int
    word: int
    mode: int
    enable: int
    reset: bool = False
    step: str = ""


@dataclass(frozen=True)
class Timing:
    """Clock and pin timing in ns."""

    period: float = 20.0
    edge: float = 0.1
    first_rise: float = 10.0
    change: float = 0.5
    release: float = 2.0

    def __post_init__(self):
        half = self.period / 2
        if not 0 < self.edge < self.change:
            raise ValueError("edge must be positive and shorter than the pin change delay")
        if self.change + self.edge >= half or self.release + self.edge >= half:
            raise ValueError("pin changes and the reset release must settle before the falling edge")
        if self.first_rise <= self.edge:
            raise ValueError("the first rising edge must come after the first clock edge time")

    def rise(self, cycle):
        return self.first_rise + cycle * self.period

    def fall(self, cycle):
        return self.rise(cycle) + self.period / 2


def operations(mode=0, variant="plain"):
    """Return the operation list of one function run, one Operation per cycle."""
    if mode not in (0, 1):
        raise ValueError(f"mode must be 0 or 1, not {mode!r}")
    if variant not in VARIANTS:
        raise ValueError(f"variant must be one of {', '.join(VARIANTS)}, not {variant!r}")
    steps = []

    # Hold reset, then release it over a pending write
    steps += [("idle", 0, 0, 0, True, "reset")] * 2
    steps.append(("write", 0, MASK, 1, True, "reset"))

    # Energy runs read the two checkerboard words in turn, fast mode first.
    # The bench counts ENERGY_READS reads of each mode, each with the low
    # phase after it, which is the auto-zero of the next read. A lead-in
    # read and one read after each mode's count make every counted read
    # follow a read of the other word and carry an auto-zero of its mode.
    if variant == "energy":
        steps += [("write", address, CHECKERBOARD[address], 1, False, "checkerboard") for address in (0, 1)]
        reads = [(0, "lead-in")] + [(0, "energy")] * ENERGY_READS + [(0, "after")]
        reads += [(1, "energy")] * ENERGY_READS + [(1, "after")]
        steps += [("read", (index + 1) % 2, CHECKERBOARD[(index + 1) % 2], 1, False, step)
                  for index, (_, step) in enumerate(reads)]
        modes = [mode] * (len(steps) - len(reads)) + [read_mode for read_mode, _ in reads]
        return [Operation(cycle, *step[:2], step[2], modes[cycle], *step[3:]) for cycle, step in enumerate(steps)]

    # Disturb runs read a word of ones four times in robust mode
    if variant == "disturb":
        steps += [("write", address, (0x0000, MASK)[address], 1, False, "disturb") for address in (0, 1)]
        steps += [("read", 1, MASK, 1, False, "disturb")] * 4
        return [Operation(cycle, *step[:2], step[2], 1, *step[3:]) for cycle, step in enumerate(steps)]

    # Access runs alternate the data, so that every read moves DOUT
    if variant == "access":
        steps += [("write", address, (0x0000, MASK)[address], 1, False, "access") for address in (0, 1)]
        reads = [(address % 2, read_mode) for read_mode in (0, 1) for address in range(4)]
        steps += [("read", address, (0x0000, MASK)[address], 1, False, "access") for address, _ in reads]
        modes = [mode] * (len(steps) - len(reads)) + [read_mode for _, read_mode in reads]
        return [Operation(cycle, *step[:2], step[2], modes[cycle], *step[3:]) for cycle, step in enumerate(steps)]

    # Write the checkerboard, then march up the addresses reading each word
    # and writing its inverse, then read the inverse. A row decoder that
    # aliases two addresses of equal parity fails the march reads, one that
    # aliases unequal parity fails the reads after the first writes.
    board = [CHECKERBOARD[address % 2] for address in range(WORDS)]
    inverse = [CHECKERBOARD[1 - address % 2] for address in range(WORDS)]
    steps += [("write", address, board[address], 1, False, "checkerboard") for address in range(WORDS)]
    for address in range(WORDS):
        steps.append(("read", address, board[address], 1, False, "checkerboard"))
        steps.append(("write", address, inverse[address], 1, False, "inverse"))
    steps += [("read", address, inverse[address], 1, False, "inverse") for address in range(WORDS)]

    # Wake from one standby cycle
    steps.append(("idle", 0, 0, 0, False, "standby"))
    steps += [("read", address, inverse[address], 1, False, "wake") for address in (0, 1)]

    # Alternate the mode read by read if asked. The inverse reads start on
    # the other mode, so that each mode reads every address.
    result = []
    reads = {}
    for cycle, (kind, address, word, enable, reset, step) in enumerate(steps):
        cycle_mode = mode
        if kind == "read" and variant == "alternate":
            position = reads.get(step, 0) + (step == "inverse")
            cycle_mode = mode ^ (position % 2)
            reads[step] = reads.get(step, 0) + 1
        result.append(Operation(cycle, kind, address, word, cycle_mode, enable, reset, step))
    return result


def energy_windows(timing=None):
    """Return {mode: (start ns, end ns)}, the window of the energy bench's counted reads in each mode.

    A window runs from the rising edge of the first counted read to the
    rising edge after the last one.
    """
    timing = timing or Timing()
    counted = [op for op in operations(0, "energy") if op.step == "energy"]
    windows = {}
    for read_mode in (0, 1):
        cycles = [op.cycle for op in counted if op.mode == read_mode]
        windows[read_mode] = (timing.rise(cycles[0]), timing.rise(cycles[-1] + 1))
    return windows


def _check_operations(ops):
    if not ops:
        raise ValueError("the operation list is empty")
    for index, op in enumerate(ops):
        if op.cycle != index:
            raise ValueError(f"operation {index} has cycle {op.cycle}, cycles must run 0, 1, 2, ...")
        if op.kind not in KINDS:
            raise ValueError(f"cycle {op.cycle}: unknown kind {op.kind!r}")
        if not 0 <= op.address < WORDS or not 0 <= op.word <= MASK:
            raise ValueError(f"cycle {op.cycle}: address or word out of range")
        if op.mode not in (0, 1) or op.enable not in (0, 1):
            raise ValueError(f"cycle {op.cycle}: mode and enable must be 0 or 1")
        if (op.kind == "idle") == bool(op.enable):
            raise ValueError(f"cycle {op.cycle}: enable must be 0 exactly on idle cycles")
        if op.reset and index and not ops[index - 1].reset:
            raise ValueError(f"cycle {op.cycle}: reset cycles must lead the list")


def pin_levels(op):
    """Return the pin values that set up `op`, keyed by source name without the v_ prefix.

    DIN carries the complement of the expected word during a read, so a
    read that wrongly writes is seen when the word is read again.
    """
    din = op.word ^ MASK if op.kind == "read" else op.word
    levels = {"en": op.enable, "we": int(op.kind == "write"), "mode": op.mode}
    levels.update({f"addr{bit}": op.address >> bit & 1 for bit in range(4)})
    levels.update({f"din{bit}": din >> bit & 1 for bit in range(BITS)})
    return levels


def pin_names():
    """Return the pin names in the order of the stimulus sources."""
    names = ["clk", "rst_n", "en", "we", "mode"]
    return names + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(BITS)]


def end_time(ops, timing):
    """Return the stimulus end, 1 ns after the rising edge that follows the last operation."""
    return timing.rise(len(ops)) + 1.0


def _ramps(changes, initial, edge):
    # Centre each ramp on its change time, so the edge time is the 50% point
    points = [(0.0, initial)]
    level = initial
    for when, new in changes:
        if new != level:
            points += [(when - edge / 2, level), (when + edge / 2, new)]
            level = new
    return points


def _pin_changes(ops, timing):
    """Return {pin: (initial level, [(ns, level), ...])}, each change at the 50% point of its edge."""
    pins = {}
    count = len(ops)

    # Toggle the clock
    clock = []
    for cycle in range(count + 1):
        clock.append((timing.rise(cycle), 1))
        if cycle < count:
            clock.append((timing.fall(cycle), 0))
    pins["clk"] = (0, clock)

    # Release reset after the rising edge of the last reset cycle
    resets = [op.cycle for op in ops if op.reset]
    pins["rst_n"] = (0, [(timing.rise(resets[-1]) + timing.release, 1)]) if resets else (1, [])

    # Set up every other pin after the rising edge before its cycle
    settings = [pin_levels(op) for op in ops]
    trailing = dict(settings[-1], en=0, we=0)
    for name in settings[0]:
        values = [levels[name] for levels in settings[1:]] + [trailing[name]]
        changes = [(timing.rise(cycle) + timing.change, value) for cycle, value in enumerate(values)]
        pins[name] = (settings[0][name], changes)
    return pins


def _waveforms(ops, timing):
    pins = _pin_changes(ops, timing)
    return {name: _ramps(changes, initial, timing.edge) for name, (initial, changes) in pins.items()}


def _vector_rows(ops, timing):
    # One row at time zero, then one at every instant at which a pin changes
    pins = _pin_changes(ops, timing)
    names = pin_names()
    events = {}
    for index, name in enumerate(names):
        for when, level in pins[name][1]:
            events.setdefault(when, {})[index] = level
    levels = [pins[name][0] for name in names]
    rows = [(0.0, list(levels))]
    for when in sorted(events):
        for index, level in events[when].items():
            levels[index] = level
        if levels != rows[-1][1]:
            rows.append((when, list(levels)))
    return rows


def _format_time(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else text + "n"


def write_stimulus(path, ops, *, period=20.0, edge=0.1, first_rise=10.0, change=0.5, release=2.0, title=""):
    """Write one PWL source per pin, v_NAME from node NAME_s to ground, levels 0 and {vdd}."""
    timing = Timing(period, edge, first_rise, change, release)
    _check_operations(ops)
    lines = [f"* Santrip function stimulus{', ' + title if title else ''}",
             "* generated by santrip.pattern, levels scale with the deck parameter vdd"]
    for name, points in _waveforms(ops, timing).items():
        fields = [f"{_format_time(when)} {'{vdd}' if level else '0'}" for when, level in points]
        lines.append(f"v_{name} {name}_s 0 pwl({' '.join(fields[:6])}")
        for start in range(6, len(fields), 6):
            lines.append("+ " + " ".join(fields[start:start + 6]))
        lines[-1] += ")"
    lines.append(f".param t_end={_format_time(end_time(ops, timing))}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_vectors(path, ops, *, period=20.0, edge=0.1, first_rise=10.0, change=0.5, release=2.0, title=""):
    """Write the pins as digital vectors: a d_source file beside `path`, and `path` to include in a deck.

    The include holds the d_source instance Apins, which drives the nodes
    d_NAME, and t_end. It names the vector file by its absolute path,
    because signoff and the model run ngspice in folders of their own.
    Each vector changes at the 50% point that the PWL ramps would cross.
    """
    timing = Timing(period, edge, first_rise, change, release)
    _check_operations(ops)
    path = Path(path)
    vectors = path.resolve().parent / VECTOR_FILE
    if '"' in str(vectors) or any(character.isspace() for character in str(vectors)):
        raise ValueError(f"{vectors}: a d_source file name can hold neither spaces nor quotes")

    # Write the vector rows
    names = pin_names()
    rows = [f"* Santrip pin vectors{', ' + title if title else ''}, generated by santrip.pattern",
            "* time " + " ".join(names)]
    for when, levels in _vector_rows(ops, timing):
        stamp = "0" if when == 0 else f"{when:.4f}e-9"
        rows.append(stamp + " " + " ".join(f"{level}s" for level in levels))
    vectors.write_text("\n".join(rows) + "\n")

    # Write the include that instantiates the source
    nodes = " ".join(DIGITAL_PREFIX + name for name in names)
    lines = [f"* Santrip digital pins{', ' + title if title else ''}",
             f"* generated by santrip.pattern, vectors in {VECTOR_FILE} beside this file",
             f"Apins [{nodes}] pin_vectors",
             f'.model pin_vectors d_source(input_file="{vectors}")',
             f".param t_end={_format_time(end_time(ops, timing))}"]
    path.write_text("\n".join(lines) + "\n")
    return vectors


def expected_reads(ops, *, period=20.0, edge=0.1, first_rise=10.0, change=0.5, release=2.0):
    """Return the expectation of every read, with edge times in ns."""
    timing = Timing(period, edge, first_rise, change, release)
    _check_operations(ops)
    memory = {}
    reads = []
    for op in ops:
        if op.kind == "write" and not op.reset:
            memory[op.address] = op.word
        elif op.kind == "read":
            if op.address not in memory:
                raise ValueError(f"cycle {op.cycle}: address {op.address} is read before any write")
            if memory[op.address] != op.word:
                raise ValueError(
                    f"cycle {op.cycle}: read expects {op.word:#06x}, memory holds {memory[op.address]:#06x}")
            reads.append({
                "cycle": op.cycle,
                "step": op.step,
                "rise_ns": timing.rise(op.cycle),
                "fall_ns": timing.fall(op.cycle),
                "next_rise_ns": timing.rise(op.cycle + 1),
                "address": op.address,
                "mode": op.mode,
                "word": f"0x{op.word:04X}",
            })
    return reads


def write_expected(path, ops, *, period=20.0, edge=0.1, first_rise=10.0, change=0.5, release=2.0, title=""):
    """Write the expected reads and the stimulus end time as JSON."""
    timing = Timing(period, edge, first_rise, change, release)
    reads = expected_reads(ops, period=period, edge=edge, first_rise=first_rise, change=change, release=release)
    header = {"title": title, "period_ns": period, "edge_ns": edge, "end_ns": end_time(ops, timing)}

    # Put each read on a line of its own
    lines = [json.dumps(header)[:-1] + ', "reads": [']
    lines += [" " + json.dumps(read) + "," for read in reads]
    lines[-1] = lines[-1].rstrip(",")
    lines.append("]}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.pattern",
                                     description="Write the function bench stimulus and expected reads.")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--mode", type=int, choices=(0, 1), default=0)
    parser.add_argument("--variant", choices=VARIANTS, default="plain")
    parser.add_argument("--pwl", action="store_true",
                        help="analog PWL pin sources, for the gate-level sequencer, in place of digital vectors")
    arguments = parser.parse_args(argv)

    # Build the operations
    ops = operations(arguments.mode, arguments.variant)
    title = f"mode {arguments.mode}, variant {arguments.variant}"
    print(f"pattern: {len(ops)} cycles, {sum(op.kind == 'read' for op in ops)} reads, {title}")

    # Write the stimulus and the expected reads
    arguments.outdir.mkdir(parents=True, exist_ok=True)
    stimulus = arguments.outdir / "stimulus.inc"
    expected = arguments.outdir / "expected.json"
    end = end_time(ops, Timing())
    if arguments.pwl:
        write_stimulus(stimulus, ops, title=title)
        print(f"pattern: wrote {stimulus} ({len(pin_names())} PWL sources, ends at {end:g} ns)")
    else:
        vectors = write_vectors(stimulus, ops, title=title)
        print(f"pattern: wrote {stimulus} and {vectors} ({len(pin_names())} digital pins, ends at {end:g} ns)")
    write_expected(expected, ops, title=title)
    print(f"pattern: wrote {expected}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
