"""Function bench check."""

import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from santrip import waves

BITS = 16
EDGE_TOLERANCE = 0.3e-9
HOLD_SAMPLE = 0.2e-9
SHOWN_FAILURES = 5
NS = 1e-9


class FunctionError(RuntimeError):
    """A function run that cannot be checked."""


@dataclass
class ReadResult:
    read: dict
    expected: int
    at_fall: int
    before_rise: int

    @property
    def errors(self):
        return bin((self.at_fall ^ self.expected) | (self.before_rise ^ self.expected)).count("1")


@dataclass
class Result:
    reads: list = field(default_factory=list)

    @property
    def errors(self):
        return sum(result.errors for result in self.reads)

    @property
    def failing(self):
        return [result for result in self.reads if result.errors]


def supply_from_environment():
    """Return SIGNOFF_VDD in volts, which must be set to a positive number."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise FunctionError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise FunctionError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise FunctionError(f"SIGNOFF_VDD={text!r} is not a positive supply")
    return vdd


def load_expected(path):
    """Return the reads of an expected file written by santrip.pattern."""
    try:
        document = json.loads(Path(path).read_text())
        reads = document["reads"]
        for read in reads:
            read["word_value"] = int(read["word"], 16)
            if not 0 <= read["word_value"] < 1 << BITS:
                raise ValueError(f"word {read['word']} out of range")
            for key in ("rise_ns", "fall_ns", "next_rise_ns"):
                read[key] = float(read[key])
            read["address"] = int(read["address"])
    except OSError as error:
        raise FunctionError(f"{path}: cannot read ({error.strerror})") from error
    except (ValueError, KeyError, TypeError) as error:
        raise FunctionError(f"{path}: not a valid expected file ({error!r})") from error
    if not reads:
        raise FunctionError(f"{path}: no reads to check")
    return reads


def _clock_edge(time, clock, threshold, expected_ns, direction, read):
    # Confirm the edge on the analog copy of CLK, and return the stimulus edge time
    expected = expected_ns * NS
    found = waves.crossing(time, clock, threshold, direction, after=expected - EDGE_TOLERANCE)
    if found is None or abs(found - expected) > EDGE_TOLERANCE:
        where = "none" if found is None else f"{found / NS:.3f} ns"
        raise FunctionError(
            f"read of cycle {read.get('cycle', '?')}: CLK {direction} expected at {expected_ns:g} ns, found {where}")
    return expected


def _sample(time, traces, when, threshold, read):
    if not time[0] <= when <= time[-1]:
        raise FunctionError(
            f"read of cycle {read.get('cycle', '?')}: sample at {when / NS:.3f} ns lies beyond the traces "
            f"({time[0] / NS:g} to {time[-1] / NS:g} ns)")
    word = 0
    for bit, trace in enumerate(traces):
        if waves.value_at(time, trace, when) > threshold:
            word |= 1 << bit
    return word


def check(run_dir, expected_path, vdd):
    """Compare every read of a function run with its expected word.

    DOUT is sampled at the falling edge of the read cycle and 0.2 ns before
    the next rising edge. Both are the digital edge times of the stimulus,
    which the CLK trace must show within 0.3 ns.
    """
    reads = load_expected(expected_path)
    names = ["time", "clk"] + [f"dout{bit}" for bit in range(BITS)]
    traces = waves.read(Path(run_dir) / "function.txt", names)
    time = traces.time
    clock = traces["clk"]
    dout = [traces[f"dout{bit}"] for bit in range(BITS)]
    threshold = vdd / 2

    result = Result()
    for read in reads:
        # Refuse a read that the traces do not cover
        needed = read["next_rise_ns"] * NS + EDGE_TOLERANCE
        if needed > time[-1]:
            raise FunctionError(
                f"read of cycle {read.get('cycle', '?')} needs traces up to {needed / NS:.3f} ns, "
                f"they end at {time[-1] / NS:.3f} ns")

        # Confirm the clock edges
        _clock_edge(time, clock, threshold, read["rise_ns"], "rise", read)
        fall = _clock_edge(time, clock, threshold, read["fall_ns"], "fall", read)
        next_rise = _clock_edge(time, clock, threshold, read["next_rise_ns"], "rise", read)

        # Sample both points
        at_fall = _sample(time, dout, fall, threshold, read)
        before_rise = _sample(time, dout, next_rise - HOLD_SAMPLE, threshold, read)
        result.reads.append(ReadResult(read, read["word_value"], at_fall, before_rise))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m santrip.function RUNDIR EXPECTED_JSON", file=sys.stderr)
        return 2

    # Check every read
    try:
        vdd = supply_from_environment()
        print(f"function: {argv[0]}/function.txt against {argv[1]}, threshold {vdd / 2:.3f} V")
        result = check(argv[0], argv[1], vdd)
    except (FunctionError, waves.WaveError) as error:
        print(f"function: run cannot be checked: {error}", file=sys.stderr)
        return 1

    # Report the first failures
    print(f"function: {len(result.reads)} reads checked, {len(result.failing)} failing")
    for failure in result.failing[:SHOWN_FAILURES]:
        read = failure.read
        print(f"function: cycle {read.get('cycle', '?')} ({read.get('step', '')}) address {read['address']:X} "
              f"mode {read.get('mode', '?')}: expected {failure.expected:04X}, "
              f"at fall {failure.at_fall:04X}, before next rise {failure.before_rise:04X}")
    if len(result.failing) > SHOWN_FAILURES:
        print(f"function: {len(result.failing) - SHOWN_FAILURES} more failing reads not shown")
    print(f"errors = {result.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
