"""Sequencer checks: self-checking bench, reset test and OpenROAD flow."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "santrip_sequencer.sv"
SIMULATIONS = {
    "bench": ("santrip_sequencer_tb", "failures"),
    "reset": ("santrip_sequencer_reset_tb", "unknown_outputs"),
}
FLOW_STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
FLOW_CONFIG = ROOT / "flow" / "config.mk"
FLOW_REPORT = ROOT / "flow" / "report_slack.tcl"
SIMULATION_MINUTES = 5
FLOW_MINUTES = 30

CORNER_LINE = re.compile(
    r"corner (\w+): setup slack (\S+) ns, hold slack (\S+) ns\s*$")
# check_setup prints nothing when every endpoint is clocked and constrained
SETUP_WARNING = re.compile(r"(?m)^Warning: There (?:is|are) \d+ ")
# Slack this large means that no path was timed at all
UNTIMED_NS = 1e6


class CheckError(Exception):
    pass


def say(message):
    print(message, flush=True)


def run_tool(argv, log, cwd, minutes):
    """Run a tool with its output in log, and return that output."""
    name = Path(argv[0]).name
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(argv, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except FileNotFoundError:
            raise CheckError(f"{name} is not installed") from None

        # Stop the whole process group on a time-out, since make leaves its tools running
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"{name} ran for more than {minutes} minutes; see {log}") from None

    text = Path(log).read_text(errors="replace")
    if code != 0:
        tail = "\n".join(text.strip().split("\n")[-15:])
        raise CheckError(f"{name} exited with {code}; see {log}\n{tail}")
    return text


def last_figure(text, name):
    """Return the integer that the last line of a simulation prints as 'name = N'."""
    lines = [line.strip() for line in text.split("\n") if line.strip()]
    if not lines:
        raise CheckError("the simulation printed nothing")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise CheckError(f"the simulation's last line is {lines[-1]!r}, not '{name} = N'")
    return int(match[1])


def simulate(kind, folder, rtl=RTL):
    """Compile and run one Icarus testbench, and return its figure."""
    top, figure = SIMULATIONS[kind]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} is not installed")

    # Compile with the testbench first so that its timescale covers the RTL
    say(f"{kind}: compiling {top} with {Path(rtl).name}")
    compiled = folder / f"{top}.vvp"
    bench = ROOT / "rtl" / f"{top}.sv"
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(compiled),
              str(bench), str(rtl)], folder / "compile.log", folder, SIMULATION_MINUTES)

    # Run and echo the simulation
    say(f"{kind}: running {compiled.name}")
    text = run_tool(["vvp", "-n", str(compiled)], folder / "simulation.log", folder,
                    SIMULATION_MINUTES)
    for line in text.strip().split("\n")[:-1]:
        say(f"  {line}")
    return figure, last_figure(text, figure)


def nproc():
    return len(os.sched_getaffinity(0))


def read_slack(text, corners=("slow", "fast")):
    """Return the worst setup and hold slack (ns) over the corners that the report prints."""
    found = {}
    for line in text.split("\n"):
        match = CORNER_LINE.search(line)
        if match:
            try:
                found[match[1]] = (float(match[2]), float(match[3]))
            except ValueError:
                raise CheckError(f"unreadable slack in {line.strip()!r}") from None
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise CheckError(f"the slack report has no line for corner {', '.join(missing)}")
    for corner, slacks in found.items():
        if any(abs(slack) >= UNTIMED_NS or slack != slack for slack in slacks):
            raise CheckError(f"corner {corner} times no path (slack {slacks})")
    setup = min(found[corner][0] for corner in corners)
    hold = min(found[corner][1] for corner in corners)
    return setup, hold


def read_route_violations(path):
    """Return the detailed router's final violation count from its metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"can't read the route metrics {path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool):
        raise CheckError(f"{path} holds no detailedroute__route__drc_errors count")
    return count


def run_flow(folder, cores):
    """Take the sequencer through the stock flow, and return its three figures."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise CheckError(f"no OpenROAD flow at {flow_home}")

    # Start from an empty work folder, so that no stage is taken from an older run
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG}",
            f"WORK_HOME={folder}", f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}"]
    say(f"flow: working in {folder} on {cores} cores")

    # Run the stages one at a time to show progress
    for stage in FLOW_STAGES:
        start = time.monotonic()
        run_tool(make + [stage], folder / f"make_{stage}.log", folder, FLOW_MINUTES)
        say(f"flow: {stage} done in {time.monotonic() - start:.0f} s")

    # Time the routed design at both corners
    report = run_tool(make + ["run", f"RUN_SCRIPT={FLOW_REPORT}"], folder / "slack.log",
                      folder, FLOW_MINUTES)
    for line in report.split("\n"):
        if CORNER_LINE.search(line) or SETUP_WARNING.match(line):
            say(f"flow: {line.strip()}")
    if SETUP_WARNING.search(report):
        raise CheckError(f"check_setup found unconstrained or unclocked logic; see {folder / 'slack.log'}")
    setup, hold = read_slack(report)

    logs = folder / "logs" / "ihp-sg13g2" / "santrip_sequencer" / "base"
    violations = read_route_violations(logs / "5_2_route.json")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.sequencer_checks")
    parser.add_argument("check", choices=["bench", "reset", "flow"])
    parser.add_argument("--folder", help="work folder (default build/sequencer/CHECK or build/flow)")
    parser.add_argument("--rtl", default=str(RTL), help="sequencer RTL to simulate")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if args.check == "flow":
            cores = int(os.environ.get("NUM_CORES") or nproc())
            figures = run_flow(args.folder or ROOT / "build" / "flow", cores)
            say(f"flow: finished in {time.monotonic() - start:.0f} s")
            say(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
            say(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
            say(f"route_violations = {figures['route_violations']}")
        else:
            folder = args.folder or ROOT / "build" / "sequencer" / args.check
            name, value = simulate(args.check, folder, args.rtl)
            say(f"{args.check}: finished in {time.monotonic() - start:.1f} s")
            say(f"{name} = {value}")
    except CheckError as error:
        print(f"{args.check}: {error}", file=sys.stderr, flush=True)
        return 1
    # A completed run exits 0 whatever its figure, so that the limit judges it
    return 0


if __name__ == "__main__":
    sys.exit(main())
