"""Function stimulus tests."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santrip import pattern, waves
from santrip.pattern import Operation

ROOT = Path(__file__).resolve().parent.parent
PINS = ["clk", "rst_n", "en", "we", "mode"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(16)]


def parse_stimulus(path, vdd=1.0):
    """Return {pin: (times in ns, levels in V)} from a stimulus include file."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    sources = {}
    for line in joined.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith(".param t_end="):
            assert re.fullmatch(r"\.param t_end=[0-9.]+n", line), line
            continue
        match = re.fullmatch(r"v_(\w+) (\w+)_s 0 pwl\((.*)\)", line)
        assert match, f"unexpected line {line[:60]!r}"
        name, node, body = match.groups()
        assert node == name
        fields = body.split()
        assert len(fields) % 2 == 0
        times = [0.0 if field == "0" else float(field.rstrip("n")) for field in fields[::2]]
        assert all(field == "0" or field.endswith("n") for field in fields[::2])
        assert set(fields[1::2]) <= {"0", "{vdd}"}
        levels = [vdd if field == "{vdd}" else 0.0 for field in fields[1::2]]
        assert times[0] == 0 and all(np.diff(times) > 0), name
        sources[name] = (np.array(times), np.array(levels))
    return sources


def level(sources, name, when):
    return float(np.interp(when, *sources[name]))


def parse_vectors(path):
    """Return {pin: (change times in ns, levels 0 or 1)} from a d_source vector file, time zero first."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]
    assert rows and all(len(row) == 1 + len(PINS) for row in rows)
    times = [0.0 if row[0] == "0" else float(row[0]) * 1e9 for row in rows]
    assert times[0] == 0 and all(np.diff(times) > 0)
    assert all(state in ("0s", "1s") for row in rows for state in row[1:])
    sources = {}
    for index, name in enumerate(PINS):
        levels = np.array([int(row[1 + index][0]) for row in rows])
        changed = np.concatenate(([True], levels[1:] != levels[:-1]))
        sources[name] = (np.array(times)[changed], levels[changed])
    return sources


def vector_level(sources, name, when, vdd=1.0):
    times, levels = sources[name]
    return vdd * float(levels[np.searchsorted(times, when, side="right") - 1])


def decode(sample, op, timing, vdd):
    """Return the pin values that the sequencer registers for the cycle of `op`."""
    rise = timing.rise(op.cycle)
    fall_before = rise - timing.period / 2

    def bit(name, when):
        value = sample(name, when)
        assert value < 0.05 * vdd or value > 0.95 * vdd, f"{name} at {when} ns is {value} V"
        return int(value > vdd / 2)

    return {
        "en": bit("en", fall_before),
        "mode": bit("mode", fall_before),
        "we": bit("we", rise),
        "address": sum(bit(f"addr{index}", rise) << index for index in range(4)),
        "din": sum(bit(f"din{index}", rise) << index for index in range(16)),
        "rst_n": bit("rst_n", rise),
    }


def expected_pins(op):
    din = op.word ^ 0xFFFF if op.kind == "read" else op.word
    return {"en": op.enable, "mode": op.mode, "we": int(op.kind == "write"), "address": op.address,
            "din": din, "rst_n": int(not op.reset)}


# Operation list

def test_operation_list_steps():
    ops = pattern.operations(0)
    print(f"{len(ops)} cycles")
    assert [op.cycle for op in ops] == list(range(70))
    steps = [op.step for op in ops]
    assert steps[:19] == ["reset"] * 3 + ["checkerboard"] * 16
    assert steps[19:51] == ["checkerboard", "inverse"] * 16
    assert steps[51:] == ["inverse"] * 16 + ["standby"] + ["wake"] * 2
    assert [op.kind for op in ops[3:19]] == ["write"] * 16
    assert [op.address for op in ops[3:19]] == list(range(16))
    assert [(op.kind, op.address) for op in ops[19:51]] == [
        (kind, address) for address in range(16) for kind in ("read", "write")]
    assert [(op.kind, op.address) for op in ops[51:67]] == [("read", address) for address in range(16)]


def test_reset_releases_over_pending_write():
    ops = pattern.operations(1)
    assert [(op.kind, op.enable, op.reset) for op in ops[:4]] == [
        ("idle", 0, True), ("idle", 0, True), ("write", 1, True), ("write", 1, False)]


def test_checkerboard_words():
    ops = pattern.operations(0)
    for op in ops[3:67]:
        board = 0xAAAA if op.address % 2 == 0 else 0x5555
        assert op.word == (board if op.step == "checkerboard" else board ^ 0xFFFF)


def test_march_reads_each_word_before_its_inverse_lands():
    ops = pattern.operations(0)
    for address in range(16):
        read, write = ops[19 + 2 * address], ops[20 + 2 * address]
        assert (read.kind, read.address, read.word) == ("read", address, 0xAAAA if address % 2 == 0 else 0x5555)
        assert (write.kind, write.address, write.word) == ("write", address, read.word ^ 0xFFFF)


def test_wake_reads_after_standby():
    ops = pattern.operations(0)
    assert (ops[67].kind, ops[67].enable) == ("idle", 0)
    assert [(op.kind, op.address, op.word) for op in ops[68:]] == [("read", 0, 0x5555), ("read", 1, 0xAAAA)]


@pytest.mark.parametrize("mode", [0, 1])
def test_plain_variant_holds_mode(mode):
    assert {op.mode for op in pattern.operations(mode)} == {mode}


@pytest.mark.parametrize("mode", [0, 1])
def test_alternate_variant_alternates_reads(mode):
    ops = pattern.operations(mode, "alternate")
    for step, first in (("checkerboard", mode), ("inverse", 1 - mode), ("wake", mode)):
        reads = [op.mode for op in ops if op.kind == "read" and op.step == step]
        assert reads == [first ^ (index % 2) for index in range(len(reads))], step
    assert {op.mode for op in ops if op.kind != "read"} == {mode}

    # Each mode reads every address, and both checkerboard words once the wake reads count
    reads = [op for op in ops if op.kind == "read"]
    assert {(op.mode, op.address) for op in reads} == {(m, a) for m in (0, 1) for a in range(16)}
    board = {(op.mode, op.word) for op in reads}
    assert board == {(m, w) for m in (0, 1) for w in (0xAAAA, 0x5555)}


def test_energy_variant_gives_each_counted_read_its_auto_zero():
    ops = pattern.operations(0, "energy")
    timing = pattern.Timing()
    windows = pattern.energy_windows(timing)
    for mode in (0, 1):
        counted = [op for op in ops if op.step == "energy" and op.mode == mode]
        assert len(counted) == pattern.ENERGY_READS
        assert [op.cycle for op in counted] == list(range(counted[0].cycle, counted[0].cycle + pattern.ENERGY_READS))
        assert windows[mode] == (timing.rise(counted[0].cycle), timing.rise(counted[-1].cycle + 1))
        for op in counted:
            before, after = ops[op.cycle - 1], ops[op.cycle + 1]
            # The read before holds the other word, so every bit of DOUT moves
            assert (before.kind, before.word) == ("read", op.word ^ 0xFFFF)
            # The low phase after the read is the auto-zero of a read in the same mode
            assert (after.kind, after.enable, after.mode) == ("read", 1, mode)
        assert {op.word for op in counted} == set(pattern.CHECKERBOARD)


def test_energy_deck_integrates_over_the_pattern_windows():
    deck = (ROOT / "benches/energy.sp").read_text()
    windows = pattern.energy_windows()
    for mode, name in ((0, "fast"), (1, "robust")):
        spans = set(re.findall(rf"^meas tran q_\w+_{name} integ i\(\w+\) from=([0-9.]+)n to=([0-9.]+)n$", deck, re.M))
        assert spans == {tuple(f"{edge:g}" for edge in windows[mode])}, name
        assert len(re.findall(rf"^let {name}_\w+_pj = -1e12\*q_\w+_{name}\*supply/{pattern.ENERGY_READS}$", deck, re.M)) == 3


def test_bad_arguments_fail():
    with pytest.raises(ValueError, match="mode"):
        pattern.operations(2)
    with pytest.raises(ValueError, match="variant"):
        pattern.operations(0, "nokit")
    with pytest.raises(ValueError, match="falling edge"):
        pattern.Timing(period=1.0)


# Expected reads

def test_expected_read_times():
    reads = pattern.expected_reads(pattern.operations(0))
    assert len(reads) == 34
    first = reads[0]
    assert (first["cycle"], first["rise_ns"], first["fall_ns"], first["next_rise_ns"]) == (19, 390, 400, 410)
    assert (first["address"], first["mode"], first["word"]) == (0, 0, "0xAAAA")
    last = pattern.expected_reads(pattern.operations(0), period=40, first_rise=5)[-1]
    assert (last["cycle"], last["rise_ns"], last["fall_ns"], last["next_rise_ns"]) == (69, 2765, 2785, 2805)
    assert (last["address"], last["word"]) == (1, "0xAAAA")


def test_write_during_reset_never_lands():
    ops = [Operation(0, "write", 3, 0x1234, 0, 1, reset=True), Operation(1, "read", 3, 0x1234, 0, 1)]
    with pytest.raises(ValueError, match="before any write"):
        pattern.expected_reads(ops)


def test_inconsistent_read_fails():
    ops = [Operation(0, "write", 3, 0x1234, 0, 1), Operation(1, "read", 3, 0x4321, 0, 1)]
    with pytest.raises(ValueError, match="memory holds 0x1234"):
        pattern.expected_reads(ops)


def test_broken_operation_list_fails(tmp_path):
    with pytest.raises(ValueError, match="cycles must run"):
        pattern.write_stimulus(tmp_path / "s.inc", [Operation(1, "idle", 0, 0, 0, 0)])
    with pytest.raises(ValueError, match="enable"):
        pattern.write_stimulus(tmp_path / "s.inc", [Operation(0, "read", 0, 0, 0, 0)])
    with pytest.raises(ValueError, match="lead"):
        pattern.write_stimulus(tmp_path / "s.inc", [Operation(0, "idle", 0, 0, 0, 0),
                                                    Operation(1, "idle", 0, 0, 0, 0, reset=True)])


def test_expected_file(tmp_path):
    ops = pattern.operations(1, "alternate")
    pattern.write_expected(tmp_path / "expected.json", ops)
    document = json.loads((tmp_path / "expected.json").read_text())
    assert document["end_ns"] == 10 + 70 * 20 + 1
    assert len(document["reads"]) == 34
    assert document["reads"][1] == {"cycle": 21, "step": "checkerboard", "rise_ns": 430.0, "fall_ns": 440.0,
                                    "next_rise_ns": 450.0, "address": 1, "mode": 0, "word": "0x5555"}


# Stimulus file

def test_stimulus_sources_and_comment(tmp_path):
    path = tmp_path / "stimulus.inc"
    pattern.write_stimulus(path, pattern.operations(0), title="mode 0")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* ") and any(line.startswith("*") and "santrip.pattern" in line for line in lines)
    assert list(parse_stimulus(path)) == PINS == pattern.pin_names()


@pytest.mark.parametrize("mode, variant", [(0, "plain"), (1, "plain"), (0, "alternate")])
def test_stimulus_sets_up_every_cycle(tmp_path, mode, variant):
    ops = pattern.operations(mode, variant)
    path = tmp_path / "stimulus.inc"
    pattern.write_stimulus(path, ops)
    sources = parse_stimulus(path, vdd=1.2)
    timing = pattern.Timing()
    for op in ops:
        assert decode(lambda name, when: level(sources, name, when), op, timing, 1.2) == expected_pins(op), op


def test_stimulus_edges(tmp_path):
    path = tmp_path / "stimulus.inc"
    pattern.write_stimulus(path, pattern.operations(0))
    sources = parse_stimulus(path)
    times, levels = sources["clk"]

    # Check that CLK crosses 50% on the nominal edges and is high in the first half
    rises = waves.edges(times, levels, 0.5, "rise")
    falls = waves.edges(times, levels, 0.5, "fall")
    assert rises == pytest.approx(10 + 20 * np.arange(71))
    assert falls == pytest.approx(20 + 20 * np.arange(70))
    assert level(sources, "clk", 9.95) == 0 and level(sources, "clk", 10.05) == 1
    assert level(sources, "clk", 15) == 1 and level(sources, "clk", 25) == 0

    # Check that the address moves 0.5 ns after the rising edge, while CLK is high
    changes = waves.edges(*sources["addr0"], 0.5, "rise")
    assert changes[0] == pytest.approx(30.5 + 20 * 2)
    assert level(sources, "addr0", 70.45) == 0 and level(sources, "addr0", 70.55) == 1

    # Check the reset release 2 ns after the rising edge of the pending write
    assert waves.edges(*sources["rst_n"], 0.5, "rise") == pytest.approx([52.0])
    assert len(waves.edges(*sources["rst_n"], 0.5, "fall")) == 0


def test_stimulus_timing_keywords(tmp_path):
    path = tmp_path / "stimulus.inc"
    pattern.write_stimulus(path, pattern.operations(0), period=40, edge=0.2, first_rise=25, change=1.0, release=3.0)
    sources = parse_stimulus(path)
    rises = waves.edges(*sources["clk"], 0.5, "rise")
    assert rises[:2] == pytest.approx([25, 65])
    assert level(sources, "clk", 25.0) == pytest.approx(0.5)
    assert level(sources, "clk", 24.95) == pytest.approx(0.25)
    assert waves.edges(*sources["rst_n"], 0.5, "rise") == pytest.approx([25 + 80 + 3])
    assert waves.edges(*sources["en"], 0.5, "rise")[0] == pytest.approx(65 + 1.0)


# Digital vectors

def test_vector_include_names_its_file(tmp_path):
    path = tmp_path / "stimulus.inc"
    vectors = pattern.write_vectors(path, pattern.operations(0), title="mode 0")
    assert vectors == tmp_path.resolve() / "pins.vec" and vectors.exists()
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert lines == ["Apins [" + " ".join(f"d_{name}" for name in PINS) + "] pin_vectors",
                     f'.model pin_vectors d_source(input_file="{vectors}")',
                     ".param t_end=1411n"]


@pytest.mark.parametrize("mode, variant", [(0, "plain"), (1, "plain"), (0, "alternate"), (0, "access"), (1, "disturb")])
def test_vectors_set_up_every_cycle(tmp_path, mode, variant):
    ops = pattern.operations(mode, variant)
    pattern.write_vectors(tmp_path / "stimulus.inc", ops)
    sources = parse_vectors(tmp_path / "pins.vec")
    timing = pattern.Timing()
    for op in ops:
        assert decode(lambda name, when: vector_level(sources, name, when), op, timing, 1.0) == expected_pins(op), op


def test_vector_edges(tmp_path):
    pattern.write_vectors(tmp_path / "stimulus.inc", pattern.operations(0))
    sources = parse_vectors(tmp_path / "pins.vec")

    # Check that CLK rises on the nominal edges and is high in the first half
    times, levels = sources["clk"]
    assert times[levels == 1] == pytest.approx(10 + 20 * np.arange(71))
    assert times[1:][levels[1:] == 0] == pytest.approx(20 + 20 * np.arange(70))
    assert vector_level(sources, "clk", 9.99) == 0 and vector_level(sources, "clk", 10.0) == 1

    # Check that the address moves 0.5 ns after the rising edge, and the reset release
    times, levels = sources["addr0"]
    assert times[1] == pytest.approx(70.5) and levels[1] == 1
    assert list(zip(*sources["rst_n"])) == [(0.0, 0), (52.0, 1)]


def test_vectors_change_where_the_ramps_cross_half(tmp_path):
    ops = pattern.operations(1, "alternate")
    pattern.write_stimulus(tmp_path / "pwl.inc", ops)
    pattern.write_vectors(tmp_path / "stimulus.inc", ops)
    ramps, vectors = parse_stimulus(tmp_path / "pwl.inc"), parse_vectors(tmp_path / "pins.vec")
    for name in PINS:
        times, levels = vectors[name]
        assert levels[0] == level(ramps, name, 0.0)
        for direction, value in (("rise", 1), ("fall", 0)):
            changes = times[1:][levels[1:] == value]
            assert waves.edges(*ramps[name], 0.5, direction) == pytest.approx(changes), (name, direction)


def test_vector_file_name_with_a_space_fails(tmp_path):
    folder = tmp_path / "two words"
    folder.mkdir()
    with pytest.raises(ValueError, match="spaces"):
        pattern.write_vectors(folder / "stimulus.inc", pattern.operations(0))


# ngspice reads the stimulus

def run_readback(ngspice, folder, head, suffix):
    """Load every pin node NAME+suffix, run 2051 ns in `folder` and write pins.txt there."""
    deck = head + [f"r_{name} {name}{suffix} 0 100k" for name in PINS]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "tran 0.1n 2051n",
             "wrdata pins.txt " + " ".join(f"v({name}{suffix})" for name in PINS), ".endc", ".end"]
    (folder / "readback.cir").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "readback.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr


@pytest.mark.parametrize("vdd", [1.0, 1.32])
def test_ngspice_reads_stimulus(tmp_path, vdd):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the stimulus cannot be checked")
    ops = pattern.operations(0, "alternate")
    pattern.write_stimulus(tmp_path / "stimulus.inc", ops)

    # Load every pin and write its trace
    print(f"running ngspice at vdd = {vdd} V")
    run_readback(ngspice, tmp_path, ["stimulus readback", ".include stimulus.inc", f".param vdd={vdd}"], "_s")

    # Decode the traces cycle by cycle
    traces = waves.read(tmp_path / "pins.txt", [f"{name}_s" for name in PINS])
    assert traces["clk_s"].max() == pytest.approx(vdd)
    timing = pattern.Timing()

    def sample(name, when):
        return waves.value_at(traces.time, traces[f"{name}_s"], when * 1e-9)

    for op in ops:
        assert decode(sample, op, timing, vdd) == expected_pins(op), op


@pytest.mark.parametrize("vdd", [1.0, 1.32])
def test_ngspice_reads_vectors(tmp_path, vdd):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the vectors cannot be checked")
    ops = pattern.operations(0, "alternate")
    (tmp_path / "build").mkdir()
    pattern.write_vectors(tmp_path / "build" / "stimulus.inc", ops)

    # Convert every pin and write its trace from another folder
    run = tmp_path / "run"
    run.mkdir()
    nodes = " ".join(f"d_{name}" for name in PINS)
    print(f"running ngspice on the vectors at vdd = {vdd} V")
    run_readback(ngspice, run, ["vector readback", ".include ../build/stimulus.inc", f".param vdd={vdd}",
                                f"Aout [{nodes}] [{' '.join(f'{name}_v' for name in PINS)}] out",
                                f".model out dac_bridge out_low=0 out_high={vdd} input_load=1f t_rise=1p t_fall=1p"],
                 "_v")

    # Decode the traces cycle by cycle, and find the first clock edge
    traces = waves.read(run / "pins.txt", [f"{name}_v" for name in PINS])
    timing = pattern.Timing()

    def sample(name, when):
        return waves.value_at(traces.time, traces[f"{name}_v"], when * 1e-9)

    for op in ops:
        assert decode(sample, op, timing, vdd) == expected_pins(op), op
    first = waves.crossing(traces.time, traces["clk_v"], vdd / 2, "rise", after=0.0)
    # The digital event and the bridge's 1 ps ramp put the 50% point a few
    # picoseconds after the vector's time, which is far inside the 100 ps edge
    assert first == pytest.approx(10e-9, abs=10e-12)


# Command line

def test_command_line(tmp_path):
    out = tmp_path / "run"
    run = subprocess.run([sys.executable, "-m", "santrip.pattern", str(out), "--mode", "1", "--variant", "alternate"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "stimulus.inc" in run.stdout and "pins.vec" in run.stdout and "expected.json" in run.stdout
    assert f'input_file="{out.resolve()}/pins.vec"' in (out / "stimulus.inc").read_text()
    reads = json.loads((out / "expected.json").read_text())["reads"]
    assert [read["mode"] for read in reads[:4]] == [1, 0, 1, 0]

    analog = tmp_path / "energy"
    run = subprocess.run([sys.executable, "-m", "santrip.pattern", str(analog), "--variant", "energy", "--pwl"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "v_din15 din15_s 0 pwl(" in (analog / "stimulus.inc").read_text()
    assert not (analog / "pins.vec").exists()

    bad = subprocess.run([sys.executable, "-m", "santrip.pattern", str(out), "--mode", "2"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0
