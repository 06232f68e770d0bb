"""Function runs with tight and with fast integration."""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import waves
from .function import FunctionError, check

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("fs", "ss", "tt", "ff", "sf")
METHODS = ("tight", "fast")
EXPECTED = {"function_fast": "build/function/fast/expected.json",
            "function_robust": "build/function/robust/expected.json"}
METHOD_FILE = "build/method.inc"

ANALYSIS_TIME = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$")
ITERATIONS = re.compile(r"(?m)^Total iterations = (\d+)\s*$")
TIME_POINTS = re.compile(r"(?m)^Transient timepoints = (\d+)\s*$")
METHOD_ECHO = re.compile(r"(?m)^method: (\w+)\b")
SUPPLY = re.compile(r"(?im)^\.param vdd=(\S+)\s*$")


class MethodsError(RuntimeError):
    """A run whose figures cannot be read."""


@dataclass
class Run:
    bench: str
    corner: str
    method: str
    errors: int = 0
    words: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    iterations: int = 0
    time_points: int = 0
    failure: str = ""


def log_figures(text, method):
    """Return (analysis CPU seconds, iterations, time points) from an ngspice log of a run with `method`."""
    echoed = METHOD_ECHO.findall(text)
    if echoed != [method]:
        raise MethodsError(f"the log names the methods {echoed or 'none'}, not {method} alone")
    figures = []
    for pattern, kind in ((ANALYSIS_TIME, float), (ITERATIONS, int), (TIME_POINTS, int)):
        found = pattern.findall(text)
        if len(found) != 1:
            raise MethodsError(f"the log has {len(found)} lines matching {pattern.pattern!r}, not one")
        try:
            figures.append(kind(found[0]))
        except ValueError:
            raise MethodsError(f"the log gives {found[0]!r} for {pattern.pattern!r}") from None
    return tuple(figures)


def supply(deck_text):
    """Return the last vdd parameter of a deck, which signoff sets for the corner."""
    found = SUPPLY.findall(deck_text)
    if not found:
        raise MethodsError("the deck sets no vdd parameter")
    try:
        return float(found[-1])
    except ValueError:
        raise MethodsError(f"the deck sets vdd={found[-1]}") from None


def read_run(folder, bench, corner, method, expected):
    """Check one run folder written by signoff and return its Run."""
    run = Run(bench, corner, method)
    try:
        folder = Path(folder)
        run.cpu_seconds, run.iterations, run.time_points = log_figures((folder / "run.log").read_text(), method)
        result = check(folder, expected, supply((folder / "run.sp").read_text()))
    except OSError as error:
        run.failure = f"{error.filename}: {error.strerror}"
    except (MethodsError, FunctionError, waves.WaveError) as error:
        run.failure = str(error)
    else:
        run.errors = result.errors
        run.words = [(read.at_fall, read.before_rise) for read in result.reads]
    return run


def disagreements(reference, other):
    """Return how many reads of `other` sampled a word unlike those of `reference`."""
    if len(reference) != len(other):
        raise MethodsError(f"{len(reference)} reads against {len(other)}")
    return sum(first != second for first, second in zip(reference, other))


def table(runs):
    """Return the comparison as a Markdown table, in the order of the runs."""
    lines = ["| Bench | Corner | Method | Errors | Reads unlike tight | Analysis CPU min | Iterations | Time points |",
             "|---|---|---|---|---|---|---|---|"]
    tight = {(run.bench, run.corner): run for run in runs if run.method == "tight"}
    for run in runs:
        if run.failure:
            lines.append(f"| {run.bench} | {run.corner} | {run.method} | failed: {run.failure} | | | | |")
            continue
        reference = tight.get((run.bench, run.corner))
        if run.method == "tight":
            unlike = "reference"
        elif reference is None or reference.failure:
            unlike = "no tight run"
        else:
            unlike = str(disagreements(reference.words, run.words))
        lines.append(f"| {run.bench} | {run.corner} | {run.method} | {run.errors} | {unlike} | "
                     f"{run.cpu_seconds / 60:.1f} | {run.iterations} | {run.time_points} |")
    return "\n".join(lines) + "\n"


def run_folder(out, bench, corner):
    """Return the one folder of `bench` at `corner` under a signoff --out folder."""
    found = [path for path in (Path(out) / "spec" / bench).glob(f"{corner}*") if path.is_dir()]
    if len(found) != 1:
        raise MethodsError(f"{len(found)} run folders of {bench} at {corner} under {out}")
    return found[0]


def sweep(config, out, jobs, root=ROOT, signoff="signoff", corners=CORNERS):
    """Run both function benches at every corner, tight then fast, and return the Runs."""
    method_file = root / METHOD_FILE
    if not method_file.exists():
        raise MethodsError(f"{method_file} is missing; run make all")
    original = method_file.read_text()
    runs = []
    try:
        for corner in corners:
            for method in METHODS:
                # Install the settings, then run both benches together
                shutil.copyfile(root / "benches" / f"method_{method}.inc", method_file)
                folder = Path(out) / method / corner
                folder.parent.mkdir(parents=True, exist_ok=True)
                print(f"methods: {corner}, {method} integration, logs in {folder}", flush=True)
                with open(f"{folder}.log", "w") as log:
                    subprocess.run([signoff, "sim", str(config), *EXPECTED, "--corner", corner, "-j", str(jobs),
                                    "--out", str(folder)], cwd=root, stdout=log, stderr=subprocess.STDOUT, check=False)

                # Read both runs, whatever signoff made of them
                for bench, expected in EXPECTED.items():
                    try:
                        run = read_run(run_folder(folder, bench, corner), bench, corner, method, root / expected)
                    except MethodsError as error:
                        run = Run(bench, corner, method, failure=str(error))
                    runs.append(run)
                    state = f"failed: {run.failure}" if run.failure else f"{run.errors} errors, {run.cpu_seconds / 60:.1f} min"
                    print(f"methods: {bench} at {corner}, {method}: {state}", flush=True)
    finally:
        method_file.write_text(original)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.methods",
                                     description="Run the function benches with tight and with fast integration.")
    parser.add_argument("config")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners in the order run, fs first by default")
    parser.add_argument("--signoff", default="signoff", help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    if not corners or any(corner not in CORNERS for corner in corners):
        parser.error(f"corners must come from {', '.join(CORNERS)}")

    try:
        runs = sweep(arguments.config, arguments.out.resolve(), arguments.jobs, signoff=arguments.signoff,
                     corners=corners)
    except MethodsError as error:
        print(f"methods: {error}", file=sys.stderr)
        return 1

    # Write and print the table
    text = table(runs)
    path = arguments.out / "methods.md"
    path.write_text(text)
    print(text, end="")
    print(f"methods: wrote {path}")
    failed = [run for run in runs if run.failure]
    if failed:
        print(f"methods: {len(failed)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
