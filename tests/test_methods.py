"""Integration comparison tests."""

import shutil
import sys
from pathlib import Path

import pytest

from santrip import methods, pattern
from santrip.methods import MethodsError, Run
from test_function import good_macro, write_run

ROOT = Path(__file__).resolve().parent.parent

LOG = """method: {method} (settings)
No. of Data Rows : 12345
Total analysis time (seconds) = 123.4

Total iterations = 5678

Transient iterations = 5000

Transient timepoints = 910
"""


# Log and deck figures

def test_log_figures():
    assert methods.log_figures(LOG.format(method="fast"), "fast") == (123.4, 5678, 910)


@pytest.mark.parametrize("text, message", [
    (LOG.format(method="tight"), "tight"),
    (LOG.replace("method: {method} (settings)\n", ""), "none"),
    (LOG.format(method="fast") + "Total iterations = 1\n", "2 lines"),
    (LOG.format(method="fast").replace("Transient timepoints = 910\n", ""), "0 lines"),
    (LOG.format(method="fast").replace("123.4", "lots"), "lots"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(MethodsError, match=message):
        methods.log_figures(text, "fast")


def test_supply_is_the_last_vdd():
    assert methods.supply(".param vdd=1.2\n.param x=1\n.param vdd=1.0\n") == 1.0
    with pytest.raises(MethodsError, match="no vdd"):
        methods.supply(".param x=1\n")


# Agreement and table

def test_disagreements_count_each_read_once_in_both_orders():
    tight = [(0xAAAA, 0xAAAA), (0x5555, 0x5555), (0xAAAA, 0xAAAA)]
    fast = [(0xAAAA, 0xAAAA), (0x5555, 0x5554), (0xAAAB, 0xAAAB)]
    assert methods.disagreements(tight, fast) == 2
    assert methods.disagreements(fast, tight) == 2
    assert methods.disagreements(tight, tight) == 0
    with pytest.raises(MethodsError, match="3 reads against 2"):
        methods.disagreements(tight, fast[:2])


def test_table_compares_fast_with_tight():
    words = [(1, 1), (2, 2)]
    runs = [Run("function_robust", "fs", "tight", 0, words, 600.0, 10, 20),
            Run("function_robust", "fs", "fast", 16, [(1, 1), (3, 2)], 120.0, 4, 8),
            Run("function_fast", "ss", "tight", failure="no run folder"),
            Run("function_fast", "ss", "fast", 0, words, 60.0, 1, 2)]
    lines = methods.table(runs).splitlines()
    assert lines[2] == "| function_robust | fs | tight | 0 | reference | 10.0 | 10 | 20 |"
    assert lines[3] == "| function_robust | fs | fast | 16 | 1 | 2.0 | 4 | 8 |"
    assert lines[4].startswith("| function_fast | ss | tight | failed: no run folder |")
    assert lines[5] == "| function_fast | ss | fast | 0 | no tight run | 1.0 | 1 | 2 |"


# Run folders

def run_folder(folder, method, vdd=1.2, macro=good_macro):
    write_run(folder, pattern.operations(0), macro, vdd=vdd)
    (folder / "run.log").write_text(LOG.format(method=method))
    (folder / "run.sp").write_text(f".param vdd={vdd}\n")


def test_read_run_samples_every_read(tmp_path):
    pattern.write_expected(tmp_path / "expected.json", pattern.operations(0))
    run_folder(tmp_path / "good", "tight")
    run = methods.read_run(tmp_path / "good", "function_fast", "tt", "tight", tmp_path / "expected.json")
    reads = [op for op in pattern.operations(0) if op.kind == "read"]
    assert (run.failure, run.errors, run.cpu_seconds) == ("", 0, 123.4)
    assert run.words == [(op.word, op.word) for op in reads]

    # A stuck bit shows in the errors and the words
    run_folder(tmp_path / "stuck", "tight", macro=lambda op: [(3.0, op.word | 1)])
    stuck = methods.read_run(tmp_path / "stuck", "function_fast", "tt", "tight", tmp_path / "expected.json")
    assert stuck.errors == sum(not op.word & 1 for op in reads) == 17
    assert methods.disagreements(run.words, stuck.words) == 17


def test_read_run_without_traces_fails(tmp_path):
    pattern.write_expected(tmp_path / "expected.json", pattern.operations(0))
    run_folder(tmp_path / "run", "fast")
    (tmp_path / "run" / "function.txt").unlink()
    run = methods.read_run(tmp_path / "run", "function_fast", "tt", "fast", tmp_path / "expected.json")
    assert "function.txt" in run.failure
    run_folder(tmp_path / "other", "tight")
    assert "not fast" in methods.read_run(tmp_path / "other", "function_fast", "tt", "fast",
                                          tmp_path / "expected.json").failure


# Whole sweep with a stand-in for signoff

FAKE_SIGNOFF = """\
import shutil, sys
from pathlib import Path
arguments = sys.argv[1:]
out = Path(arguments[arguments.index("--out") + 1])
corner = arguments[arguments.index("--corner") + 1]
method = "fast" if "xtrtol" in Path("build/method.inc").read_text() else "tight"
print(f"fake signoff at {corner} with {method}")
for bench in ("function_fast", "function_robust"):
    folder = out / "spec" / bench / corner
    shutil.copytree(Path("runs") / method, folder)
"""


def test_sweep_switches_the_method_and_restores_it(tmp_path, capsys):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    for method in methods.METHODS:
        shutil.copy(ROOT / "benches" / f"method_{method}.inc", root / "benches")
    (root / "build").mkdir()
    (root / methods.METHOD_FILE).write_text("* as it was\n")
    for mode, bench in ((0, "fast"), (1, "robust")):
        (root / "build" / "function" / bench).mkdir(parents=True)
        pattern.write_expected(root / "build" / "function" / bench / "expected.json", pattern.operations(mode))
    run_folder(root / "runs" / "tight", "tight")
    run_folder(root / "runs" / "fast", "fast", macro=lambda op: [(3.0, op.word ^ 0x8000)])
    fake = tmp_path / "signoff"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_SIGNOFF)
    fake.chmod(0o755)

    runs = methods.sweep("signoff/santrip.toml", tmp_path / "out", 2, root=root, signoff=str(fake), corners=("fs", "tt"))
    assert [(run.corner, run.method, run.bench) for run in runs][:4] == [
        ("fs", "tight", "function_fast"), ("fs", "tight", "function_robust"),
        ("fs", "fast", "function_fast"), ("fs", "fast", "function_robust")]
    assert (root / methods.METHOD_FILE).read_text() == "* as it was\n"
    assert all(not run.failure for run in runs), [run.failure for run in runs]

    # Every fast read has bit 15 wrong, which counts once for each read
    fast = runs[3]
    assert fast.errors == 34
    assert "fake signoff at fs with fast" in (tmp_path / "out" / "fast" / "fs.log").read_text()
    assert "| function_fast | fs | fast | 34 | 34 |" in methods.table(runs)
    assert "methods: function_robust at tt, fast: 34 errors" in capsys.readouterr().out


def test_sweep_without_method_file_fails(tmp_path):
    with pytest.raises(MethodsError, match="make all"):
        methods.sweep("signoff/santrip.toml", tmp_path / "out", 2, root=tmp_path, signoff="false")


def test_command_line_refuses_an_unknown_corner(capsys):
    with pytest.raises(SystemExit):
        methods.main(["signoff/santrip.toml", "out", "--corners", "fs,nokit"])
    assert "corners must come from" in capsys.readouterr().err
