"""Function check tests."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santrip import function, pattern

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
ACCESS = 3.0
RAMP = 0.1


def popcount(value):
    return bin(value).count("1")


def reverse_bits(word):
    return int(f"{word:016b}"[::-1], 2)


def ramps(changes, initial):
    points = [(0.0, initial)]
    for when, value in sorted(changes):
        if value != points[-1][1]:
            points += [(when, points[-1][1]), (when + RAMP, value)]
    return points


def write_run(run_dir, ops, memory_read, vdd=1.2, high=None, clock_shift=0.0, drop=(), end=None):
    """Write function.txt for `ops` as a macro whose reads return memory_read(op).

    memory_read gives a list of (ns after the rising edge, word) changes
    of DOUT. Bits are stored in dout0 (least significant) to dout15.
    """
    timing = pattern.Timing()
    high = vdd if high is None else high
    count = len(ops)
    end = pattern.end_time(ops, timing) if end is None else end

    # Toggle the clock
    clock = [(timing.rise(cycle) - RAMP / 2 + clock_shift, vdd) for cycle in range(count + 1)]
    clock += [(timing.fall(cycle) - RAMP / 2 + clock_shift, 0.0) for cycle in range(count)]
    traces = {"clk": ramps(clock, 0.0)}

    # Drive the outputs from the memory model
    changes = []
    for op in ops:
        if op.kind == "read":
            changes += [(timing.rise(op.cycle) + offset, word) for offset, word in memory_read(op)]
    for bit in range(16):
        bit_changes = [(when, high if word >> bit & 1 else 0.0) for when, word in changes]
        traces[f"dout{bit}"] = ramps(bit_changes, 0.0)

    # Sample all traces on the union of their corners
    times = sorted({round(when, 6) for points in traces.values() for when, _ in points} | {end})
    times = np.array([when for when in times if when <= end])
    columns = {"time": times * NS}
    for name, points in traces.items():
        columns[f"v({name})"] = np.interp(times, *zip(*points))
    lines = [" ".join(f"{name:<17}" for name in columns if name not in drop)]
    for row in range(len(times)):
        lines.append(" ".join(f"{columns[name][row]: .10e}" for name in columns if name not in drop))
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "function.txt").write_text("\n".join(lines) + "\n")


def good_macro(op):
    return [(ACCESS, op.word)]


def aliasing_macro(ops):
    """Macro whose row decoder ignores ADDR[3], so a and a + 8 share a row."""
    rows = {}
    for op in ops:
        if op.kind == "write" and not op.reset:
            rows[op.address & 7] = op.word
        elif op.kind == "read":
            rows.setdefault(("read", op.cycle), rows[op.address & 7])
    return lambda op: [(ACCESS, rows[("read", op.cycle)])]


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """Run the check as the command line does and return (exit code, stdout, stderr)."""
    ops = pattern.operations(0)
    pattern.write_expected(tmp_path / "expected.json", ops)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def check(memory_read=good_macro, **options):
        write_run(tmp_path / "run", ops, memory_read, **options)
        code = function.main([str(tmp_path / "run"), str(tmp_path / "expected.json")])
        out, err = capsys.readouterr()
        return code, out, err

    check.ops = ops
    check.path = tmp_path
    return check


def errors_line(out):
    lines = [line for line in out.splitlines() if line.startswith("errors = ")]
    assert len(lines) == 1 and out.splitlines()[-1] == lines[0], out
    return int(lines[0].split("=")[1])


# Correct and faulty macros

def test_correct_macro_has_no_errors(run):
    code, out, _ = run()
    assert code == 0
    assert "34 reads checked, 0 failing" in out
    assert errors_line(out) == 0


def test_address_aliasing_fails_only_march_reads(run):
    code, out, _ = run(aliasing_macro(run.ops))
    assert code == 0
    # Addresses 8 to 15 find the inverse that the march already wrote through 0 to 7
    assert errors_line(out) == 16 * 8
    result = function.check(run.path / "run", run.path / "expected.json", 1.2)
    failing = [(item.read["step"], item.read["address"]) for item in result.failing]
    assert failing == [("checkerboard", address) for address in range(8, 16)]
    assert "address 8 mode 0: expected AAAA, at fall 5555, before next rise 5555" in out


def test_swapped_bit_order_fails(run):
    code, out, _ = run(lambda op: [(ACCESS, reverse_bits(op.word))])
    words = [op.word for op in run.ops if op.kind == "read"]
    expected = sum(popcount(word ^ reverse_bits(word)) for word in words)
    assert expected >= 32 * 16
    assert code == 0
    assert errors_line(out) == expected


def test_error_in_one_sample_counts_each_bit_once(run):
    target = run.ops[55]
    assert target.kind == "read"

    def macro(op):
        if op.cycle != target.cycle:
            return good_macro(op)
        # Three bits late past the falling edge, one bit wrong throughout
        return [(ACCESS, op.word ^ 0b0111 ^ 0x8000), (12.0, op.word ^ 0x8000)]

    code, out, _ = run(macro)
    assert errors_line(out) == 4
    assert "1 failing" in out


@pytest.mark.parametrize("start, errors", [(19.65, 2), (19.85, 0)])
def test_late_glitch_is_sampled_200_ps_before_next_rise(run, start, errors):
    target = run.ops[60]

    def macro(op):
        if op.cycle != target.cycle:
            return good_macro(op)
        return [(ACCESS, op.word), (start, op.word ^ 0x0180)]

    assert errors_line(run(macro)[1]) == errors


def test_threshold_is_half_the_supply(run, monkeypatch):
    # Highs at 0.55 V read as 1 against 0.5 V, as 0 against 0.6 V
    ones = sum(popcount(op.word) for op in run.ops if op.kind == "read")
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert errors_line(run(vdd=1.0, high=0.55)[1]) == 0
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert errors_line(run(vdd=1.2, high=0.55)[1]) == ones


# Runs that cannot be checked

def test_missing_trace_fails(run):
    code, out, err = run(drop=("v(dout7)",))
    assert code != 0
    assert "dout7" in err
    assert "errors =" not in out


def test_missing_clock_fails(run):
    code, out, err = run(drop=("v(clk)",))
    assert code != 0 and "clk" in err and "errors =" not in out


def test_file_cut_mid_row_fails(run, capsys):
    run()
    path = run.path / "run" / "function.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    code = function.main([str(run.path / "run"), str(run.path / "expected.json")])
    out, err = capsys.readouterr()
    assert code != 0 and "values for 18 columns" in err and "errors =" not in out


def test_file_ending_before_last_read_fails(run):
    code, out, err = run(end=1400.0)
    assert code != 0
    assert "cycle 69" in err and "they end at 1400" in err
    assert "errors =" not in out


def test_missing_file_fails(run, tmp_path, capsys):
    code = function.main([str(tmp_path / "nowhere"), str(run.path / "expected.json")])
    out, err = capsys.readouterr()
    assert code != 0 and "cannot read" in err and "errors =" not in out


@pytest.mark.parametrize("shift, fails", [(0.2, False), (-0.2, False), (0.5, True), (-0.5, True)])
def test_clock_edges_must_match_expected_file(run, shift, fails):
    code, out, err = run(clock_shift=shift)
    assert (code != 0) == fails
    if fails:
        assert "CLK" in err and "errors =" not in out
    else:
        assert errors_line(out) == 0


@pytest.mark.parametrize("shift", [0.0, 0.2])
def test_samples_sit_at_the_stimulus_edges_not_the_clock_copy(run, shift):
    # Two bits are wrong from 0.28 to 0.1 ns before the next rising edge, so
    # only a sample taken from the stimulus edge, not from a late clock, sees them
    target = run.ops[60]

    def macro(op):
        if op.cycle != target.cycle:
            return good_macro(op)
        return [(ACCESS, op.word), (19.72, op.word ^ 0x0180), (19.9, op.word)]

    assert errors_line(run(macro, clock_shift=shift)[1]) == 2


@pytest.mark.parametrize("value", [None, "", "one", "nan", "-1.2"])
def test_bad_supply_fails(run, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    code, out, err = run()
    assert code != 0 and "SIGNOFF_VDD" in err and "errors =" not in out


@pytest.mark.parametrize("text", ["", "{}", '{"reads": []}', '{"reads": [{"word": "0xZZ"}]}',
                                  '{"reads": [{"word": "0x1FFFF", "rise_ns": 1, "fall_ns": 2, '
                                  '"next_rise_ns": 3, "address": 0}]}'])
def test_garbled_expected_file_fails(run, text):
    (run.path / "expected.json").write_text(text)
    code, out, err = run()
    assert code != 0 and "expected.json" in err
    assert "errors =" not in out


# Command line

def test_command_line(tmp_path):
    ops = pattern.operations(1, "alternate")
    pattern.write_expected(tmp_path / "expected.json", ops)
    write_run(tmp_path / "run", ops, aliasing_macro(ops), vdd=1.32)
    command = [sys.executable, "-m", "santrip.function", str(tmp_path / "run"), str(tmp_path / "expected.json")]
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.32"}
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "errors = 128"

    del environment["SIGNOFF_VDD"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "errors =" not in done.stdout
