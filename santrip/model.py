"""Access-time and read-error model."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, waves
from .access import access_times
from .function import NS, FunctionError, load_expected

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODES = ("fast", "robust")

DISTURBANCE = 0.060
TRIP_CURRENT = 0.5e-6
SAMPLES = 10
FIRST_SEED = 1

# Both the trip and the ramp decks raise clk_s here first
FIRST_EDGE = 22 * NS
# Settling allowed after each clock edge before a trip counts, as in the trip bench
TRIP_GUARD = 2 * NS
# Bitline swing between which the ramp gives the capacitance, as shares of the trip voltage
SLOPE_POINTS = (0.2, 0.8)
# The ramp deck reads 1, 0 (fast), 1, 0 (robust), so DOUT always falls on a read of 0
RAMP_CYCLES = (1, 3)
# Reads of 1 of the ramp run that follow a read of 0, fast and robust
ONE_CYCLES = (2, 4)
# Instants of the current deck, whose sources step at 1 ns and 4 ns. Each
# level is read 2.8 ns after its step, because the parked amplifier input
# settles through the coupling units and still moved the bitline current
# by 12 nA 0.8 ns after a step at tt, -40 C.
LEAK_AT = 0.9 * NS
READ_AT = {"fast": 3.9 * NS, "robust": 6.9 * NS}
SHARE_FROM = 0.95 * NS
SHARE_EDGE = 1.0 * NS

ACCESS_MINUTES = 20
BLOCK_MINUTES = 5

# ngspice log lines that void a run
LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|is not a valid|^\s*undefined parameter|too (few|many) parameters|"
    r"could not be simulated|failed!",
    re.IGNORECASE | re.MULTILINE)
KIT_LIBRARY = re.compile(r"(?im)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?[ \t]*$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
SEED_OPTION = re.compile(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)(\d+)")


class ModelError(RuntimeError):
    """A block run or a measurement that gives no valid parameter."""


# Equations

def q_function(x):
    """Tail probability of the standard normal distribution."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def log10_q_tail(x):
    """log10 of Q(x) for large x, from the leading term of its asymptotic series."""
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)


def access_time(t_wl, c_rbl_cc, v_trip, i_read, i_leak, t_sa, t_out):
    """t_access = t_wl + (C_rbl + C_c) * V_trip / (I_read - I_leak) + t_sa + t_out"""
    if not i_read > i_leak:
        raise ModelError(f"cell read current {i_read:.3g} A does not exceed the leakage {i_leak:.3g} A")
    return t_wl + c_rbl_cc * v_trip / (i_read - i_leak) + t_sa + t_out


def access_time_one(t_open, t_out, t_clock, t_one):
    """t_access,1 = max(t_open + t_out, t_clock + t_one)

    A read of 1 leaves the bitline up, so DOUT rises behind whichever comes
    last: the output stage opening (t_open after CLK, then t_out), or the
    amplifier driving y and the output stage up after the trip step (t_one
    after the column clock, which lags CLK by t_clock).
    """
    return max(t_open + t_out, t_clock + t_one)


def error_rate(v_trip, v_dist, v_leak, v_share, sigma_trip, sigma_noise):
    """P_error = Q((V_trip - V_dist - V_leak - V_share) / sqrt(sigma_trip^2 + sigma_noise^2))"""
    sigma = math.sqrt(sigma_trip ** 2 + sigma_noise ** 2)
    if not sigma > 0:
        raise ModelError("trip spread and noise are both zero")
    return q_function((v_trip - v_dist - v_leak - v_share) / sigma)


def leakage_droop(i_leak, t_window, c_rbl_cc):
    """Bitline droop from leakage over the read window."""
    return i_leak * t_window / c_rbl_cc


def access_error_pct(model, transistor):
    """Return (percent, mode) of the larger relative error of the model against the transistors."""
    if set(model) != set(transistor) or not model:
        raise ModelError(f"model modes {sorted(model)} and transistor modes {sorted(transistor)} differ")
    errors = {}
    for mode, reference in transistor.items():
        if not reference > 0:
            raise ModelError(f"transistor access time of mode {mode} is {reference!r}")
        errors[mode] = 100 * abs(model[mode] - reference) / reference
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def sampled_noise(frequency, density, delay):
    """RMS of the noise difference between the auto-zero release and a decision `delay` later.

    The auto-zero cancels what moves slower than the delay, so the power
    spectrum is weighted by |1 - exp(-j 2 pi f delay)|^2 = 2 - 2 cos(2 pi f delay).
    The weight swings faster than a log sweep samples it, so each interval is
    integrated exactly with the power taken as linear in frequency across it.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("noise spectrum needs matching frequency and density arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and increasing")
    if not delay > 0:
        raise ModelError(f"decision delay {delay!r} is not positive")
    power = density ** 2
    omega = 2 * math.pi * delay
    low, high = frequency[:-1], frequency[1:]
    slope = np.diff(power) / np.diff(frequency)
    offset = power[:-1] - slope * low

    def cosine_part(f):
        return (offset + slope * f) * np.sin(omega * f) / omega + slope * np.cos(omega * f) / omega ** 2

    total = np.sum((power[:-1] + power[1:]) * (high - low) - 2 * (cosine_part(high) - cosine_part(low)))
    return math.sqrt(max(float(total), 0.0))


# Measurements

def _crossing(traces, name, level, direction, after, before, what):
    try:
        found = waves.crossing(traces.time, traces[name], level, direction, after=after)
    except waves.WaveError as error:
        raise ModelError(f"{what}: {error}") from None
    if found is None or found > before:
        raise ModelError(f"{what}: {name} never crosses {level:.4g} V ({direction}) "
                         f"between {after / NS:.3f} and {before / NS:.3f} ns")
    return found


def clock_edges(traces, vdd, count):
    """Return the first `count` (rise, fall) pairs of the clk trace, fall being the end of the trace if it stays high."""
    rises = waves.edges(traces.time, traces["clk"], vdd / 2, "rise")
    if len(rises) < count:
        raise ModelError(f"{traces.path}: {len(rises)} rising clock edges, {count} needed")
    pairs = []
    for rise in rises[:count]:
        fall = waves.crossing(traces.time, traces["clk"], vdd / 2, "fall", after=rise)
        pairs.append((float(rise), float(traces.time[-1]) if fall is None else fall))
    return pairs


@dataclass
class TripPoint:
    v_pre: float
    v_trip: float
    rise: float
    fire: float


def trip_points(traces, vdd, count):
    """Return a TripPoint for each of the first `count` cycles of a trip run.

    v_pre is the bitline at the rising clock edge, v_trip how far below it the
    bitline is when y falls through half the supply.
    """
    found = []
    for rise, fall in clock_edges(traces, vdd, count):
        v_pre = waves.value_at(traces.time, traces["xcol.rbl"], rise)
        fire = _crossing(traces, "xcol.xsa.y", vdd / 2, "fall", rise + TRIP_GUARD, fall,
                         f"{traces.path}, cycle at {rise / NS:.3f} ns")
        v_trip = v_pre - waves.value_at(traces.time, traces["xcol.rbl"], fire)
        if not 0 < v_trip < vdd:
            raise ModelError(f"{traces.path}: trip of {v_trip * 1e3:.1f} mV at {rise / NS:.3f} ns is not inside the supply")
        found.append(TripPoint(v_pre, v_trip, rise, fire))
    return found


def charge_per_volt(traces, point, current):
    """Return (capacitance, coupling) of the bitline from the slow ramp before a trip.

    The capacitance is the current over the slope, the coupling how far node a
    moves for each volt of bitline.
    """
    what = f"{traces.path}, cycle at {point.rise / NS:.3f} ns"
    times = [_crossing(traces, "xcol.rbl", point.v_pre - share * point.v_trip, "fall", point.rise, point.fire, what)
             for share in SLOPE_POINTS]
    swing = (SLOPE_POINTS[1] - SLOPE_POINTS[0]) * point.v_trip
    if not times[1] > times[0] or not current > 0:
        raise ModelError(f"{what}: the bitline does not fall steadily under {current:.3g} A")
    node_a = [waves.value_at(traces.time, traces["xcol.xsa.a"], when) for when in times]
    return current * (times[1] - times[0]) / swing, (node_a[0] - node_a[1]) / swing


@dataclass
class Ramp:
    v_pre: float
    t_sa: float
    t_out: float
    crossing: float


def ramp_response(traces, vdd, v_trip, cycle):
    """Time one read of 0 of the ramp run: bitline trip to driver input (t_sa), then to DOUT (t_out)."""
    rise, fall = clock_edges(traces, vdd, cycle + 1)[cycle]
    what = f"{traces.path}, cycle at {rise / NS:.3f} ns"
    v_pre = waves.value_at(traces.time, traces["xcol.rbl"], rise)
    crossing = _crossing(traces, "xcol.rbl", v_pre - v_trip, "fall", rise, fall, what)
    if waves.value_at(traces.time, traces["xcol.xsa.o"], crossing) > vdd / 2:
        raise ModelError(f"{what}: the DOUT driver input is already high when the bitline trips")
    driver = _crossing(traces, "xcol.xsa.o", vdd / 2, "rise", crossing, fall, what)
    dout = _crossing(traces, "dout", vdd / 2, "fall", driver, fall, what)
    return Ramp(v_pre, driver - crossing, dout - driver, crossing)


def one_response(traces, vdd, cycle):
    """Time one read of 1 of the ramp run that follows a read of 0: column clock to DOUT rising (t_one)."""
    rise, fall = clock_edges(traces, vdd, cycle + 1)[cycle]
    what = f"{traces.path}, cycle at {rise / NS:.3f} ns"
    if waves.value_at(traces.time, traces["dout"], rise) > vdd / 2:
        raise ModelError(f"{what}: DOUT is already high at the clock edge, so the read before was no 0")
    return _crossing(traces, "dout", vdd / 2, "rise", rise, fall, what) - rise


@dataclass
class Currents:
    read: dict
    leak: float
    share_charge: float
    trip_leak: dict


def cell_currents(traces, share_end):
    """Read current at each trip level, worst-data leakage, the charge one read of 1 shares,
    and the leakage of the trip run's column amid each slope window."""
    time = traces.time

    def drawn(name, when):
        return -waves.value_at(time, traces[name], when)

    read = {mode: drawn("i(vread)", when) for mode, when in READ_AT.items()}
    trip_leak = {mode: drawn("i(vtrip)", when) for mode, when in READ_AT.items()}
    leak = drawn("i(vleak)", LEAK_AT)
    for mode, value in read.items():
        if not value > 0:
            raise ModelError(f"{traces.path}: read current at the {mode} trip level is {value:.3g} A")
    if leak < 0:
        raise ModelError(f"{traces.path}: the bitline gains {-leak:.3g} A from the unaccessed cells")

    # Integrate the charge the read-stack node takes, against the reference column
    if not SHARE_FROM < share_end <= time[-1] * (1 + 1e-9):
        raise ModelError(f"{traces.path}: the share window ends at {share_end / NS:.3f} ns, outside the run")
    inside = (time > SHARE_FROM) & (time < share_end)
    span = np.concatenate(([SHARE_FROM], time[inside], [share_end]))
    difference = np.interp(span, time, traces["i(vref)"] - traces["i(vshare)"])
    share_charge = float(np.sum(0.5 * (difference[1:] + difference[:-1]) * np.diff(span)))
    return Currents(read, leak, share_charge, trip_leak)


@dataclass
class AccessPath:
    transistor: dict
    read_zero: dict
    t_wl: dict
    t_open: dict
    t_clock: dict
    wordline_offset: float
    window: float
    wordline_high: float


def access_path(traces, reads, vdd):
    """Access times of the transistor-level path and the timing that the model takes from it."""
    try:
        times = access_times(traces.time, traces["clk"], traces["dout"], reads, vdd)
    except FunctionError as error:
        raise ModelError(f"{traces.path}: {error}") from None
    transistor, read_zero, t_wl, t_open, t_clock = {}, {}, {}, {}, {}
    offsets, windows, highs = [], [], []
    for read, (mode_index, seconds) in zip(reads[1:], times):
        mode = MODES[mode_index]
        what = f"{traces.path}, read of cycle {read.get('cycle', '?')}"
        # Time the wordline from the digital CLK edge, as the access time is,
        # and use the analog copy only to find the column clock after it
        start = read["rise_ns"] * NS
        clock = _crossing(traces, "clk", vdd / 2, "rise", start - 0.3 * NS, read["fall_ns"] * NS, what)
        end = read["next_rise_ns"] * NS
        column_clock = _crossing(traces, "clk_b", vdd / 2, "rise", clock, end, what)
        wordline = f"rwl{read['address']}"
        rise = _crossing(traces, wordline, vdd / 2, "rise", clock, end, what)
        fall = _crossing(traces, wordline, vdd / 2, "fall", rise, end, what)
        transistor[mode] = max(transistor.get(mode, 0.0), seconds)
        offsets.append(rise - column_clock)
        windows.append(fall - column_clock)
        highs.append(fall - rise)
        if not read["word_value"] & 1:
            read_zero[mode] = max(read_zero.get(mode, 0.0), seconds)
            t_wl[mode] = max(t_wl.get(mode, 0.0), rise - start)
        else:
            # A read of 1 leaves y high, so DOUT follows the output stage's opening
            opened = _crossing(traces, "open", vdd / 2, "rise", start, end, what)
            t_open[mode] = max(t_open.get(mode, 0.0), opened - start)
            t_clock[mode] = max(t_clock.get(mode, 0.0), column_clock - start)
    missing = [mode for mode in MODES if mode not in t_wl or mode not in t_open]
    if missing:
        raise ModelError(f"{traces.path}: no timed read of 0 and of 1 in mode {', '.join(missing)}")
    return AccessPath(transistor, read_zero, t_wl, t_open, t_clock, float(np.mean(offsets)), max(windows), max(highs))


def read_spectrum(path):
    """Return (frequency, density) from a wrdata file of a noise analysis."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise ModelError(f"{path}: header is not 'frequency onoise_spectrum'")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: needs two finite columns and two rows or more")
    if np.any(data[:, 1] < 0):
        raise ModelError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1]


def check_bias(log, vdd, column=None):
    """Confirm from the noise run's log that auto-zero holds the first stage at its trip point."""
    found = {name.lower(): value for name, value in re.findall(r"(?m)^v\(([\w.]+)\)\s*=\s*(\S+)", log)}
    probes = {node: probe(column, f"xcol.xsa.{node}").lower() for node in ("a", "x")}
    try:
        bias = {node: float(found[name]) for node, name in probes.items()}
    except (KeyError, ValueError):
        raise ModelError(f"noise run: no operating point of nodes a and x in the log ({found})") from None
    if not all(map(math.isfinite, bias.values())) or abs(bias["a"] - bias["x"]) > 0.02 * vdd:
        raise ModelError(f"noise run: the first stage is not held at its trip point ({bias})")


# Decks

def fill(template, values):
    """Replace every {{name}} of a deck template; an unknown or unused name is an error."""
    wanted = set(PLACEHOLDER.findall(template))
    if wanted != set(values):
        raise ModelError(f"template wants {sorted(wanted)}, given {sorted(values)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), template)


def header_variant(header, mismatch, seed=None):
    """The header with the kit's corner libraries switched to or from their mismatch sections.

    A seed replaces the header's own, because ngspice draws every sample
    from the first seed option it reads and ignores any later one.
    """
    if not KIT_LIBRARY.search(header):
        raise ModelError("the header loads no kit corner library, so mismatch cannot be switched")
    text = KIT_LIBRARY.sub(lambda match: match[1] + match[2] + ("_mismatch" if mismatch else ""), header)
    if seed is not None:
        text, count = SEED_OPTION.subn(lambda match: f"{match[1]}{seed}", text)
        if not count:
            text = f".option seed={seed}\n" + text
    return text


def parameters(**values):
    """One .param line, in seconds, volts and amperes."""
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def access_deck(root, netlist_text):
    """The access bench with its cells taken from the netlist, and the model's extra traces written."""
    bench = (root / "benches" / "access.sp").read_text()
    path = (root / "benches" / "critical_path.inc").read_text()
    cosim = (root / "benches" / "santrip_sequencer_cosim.spice").read_text()

    # Take the cells from the netlist
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    cells = [Path(include).stem for include in re.findall(r"(?m)^\.include\s+\.\./cells/(\S+)", path)]
    absent = [cell for cell in cells if cell.lower() not in defined]
    if absent or not cells:
        raise ModelError(f"the netlist lacks {', '.join(absent) or 'the critical path cells'}")
    path = re.sub(r"(?m)^\.include\s+\.\./cells/\S+\n", "", path)

    # Run the sequencer from a link, because ngspice lowers the case of sim_args
    cosim = re.sub(r'sim_args=\["\$ROOT/build/rtl/santrip_sequencer_cosim\.vvp"\]', 'sim_args=["./sequencer.vvp"]', cosim)
    if "./sequencer.vvp" not in cosim:
        raise ModelError("benches/santrip_sequencer_cosim.spice no longer names build/rtl/santrip_sequencer_cosim.vvp")
    path = path.replace(".include santrip_sequencer_cosim.spice\n", cosim)

    # Write the wordline and column clock beside the bench's own traces
    lines = bench.split("\n")
    title, body = lines[0], []
    for line in lines[1:]:
        if line.startswith(".include critical_path.inc"):
            body.append(path)
        elif line.startswith(".include $ROOT/"):
            body.append(".include " + str(root / line.split("$ROOT/", 1)[1]))
        else:
            body.append(line)
            if line.startswith(".save"):
                body.append(".save v(clk_b) v(rwl0) v(rwl1) v(open)")
            if line.startswith("wrdata access.txt"):
                body.append("wrdata {{output}} v(clk) v(dout) v(clk_b) v(rwl0) v(rwl1) v(xcol.rbl) v(open)")
    text = "\n".join(body)
    if "{{output}}" not in text or "critical_path" in text or "$ROOT" in text:
        raise ModelError("benches/access.sp no longer has the shape the model copies")
    return title + "\n{{header}}\n.include {{netlist}}\n.include {{stdcells}}\n{{params}}\n" + text


@dataclass
class Setup:
    folder: Path
    header: str
    netlist: Path
    stdcells: Path
    vdd: float
    label: str


def setup_from_environment(environ=os.environ):
    """Read what the sign-off tool passes to a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT",
                                 "SPICE_USERINIT_DIR") if not environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run the model through signoff")
    init = Path(environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    try:
        if not re.search(r"(?m)^\s*set\s+num_threads\s*=\s*1\s*$", init.read_text()):
            raise ModelError(f"{init} does not set num_threads=1")
    except OSError as error:
        raise ModelError(f"{init}: cannot read ({error.strerror})") from None
    try:
        header = Path(environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(environ["SIGNOFF_VDD"])
    except OSError as error:
        raise ModelError(f"{environ['SIGNOFF_HEADER']}: cannot read ({error.strerror})") from None
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD={environ['SIGNOFF_VDD']!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise ModelError(f"SIGNOFF_VDD={vdd} is not a supply")
    stdcells = Path(environ["PDK_ROOT"]) / STDCELLS
    for path in (Path(environ["SIGNOFF_NETLIST"]), stdcells, Path(environ["SIGNOFF_DIR"])):
        if not path.exists():
            raise ModelError(f"{path} does not exist")
    label = ", ".join(f"{environ[name]}{unit}" for name, unit in
                      (("SIGNOFF_CORNER", ""), ("SIGNOFF_VDD", " V"), ("SIGNOFF_TEMP", " C")) if environ.get(name))
    return Setup(Path(environ["SIGNOFF_DIR"]).resolve(), header, Path(environ["SIGNOFF_NETLIST"]).resolve(),
                 stdcells.resolve(), vdd, label)


def simulate(setup, name, template, params="", header=None, minutes=BLOCK_MINUTES):
    """Write one deck into the run folder, run ngspice on it and return the path of its wrdata file."""
    output = f"{name}.txt"
    available = {"header": setup.header if header is None else header, "netlist": setup.netlist,
                 "stdcells": setup.stdcells, "params": params, "output": output}
    wanted = set(PLACEHOLDER.findall(template))
    if params and "params" not in wanted:
        raise ModelError(f"the template of {name} has no {{{{params}}}} for {params!r}")
    deck = fill(template, {key: value for key, value in available.items() if key in wanted})
    (setup.folder / f"{name}.sp").write_text(deck)
    (setup.folder / output).unlink(missing_ok=True)
    log = setup.folder / f"{name}.log"
    started = _children_time()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=setup.folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}.sp ran longer than {minutes} minutes") from None
    log.write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if LOG_ERRORS.search(line)]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise ModelError(f"ngspice on {name}.sp: {reason} (see {log})")
    print(f"model: {name} ran in {_children_time() - started:.1f} s of CPU", flush=True)
    return setup.folder / output


def _children_time():
    usage = os.times()
    return usage.children_user + usage.children_system


def probe(column, name):
    """A node of the deck's column as the netlist spells it, or as written without a column."""
    return name if column is None else column.probe(name, "xcol")


def read_traces(path, names, column=None):
    """Read a wrdata file, turning any defect into a ModelError.

    A node of the column is read as the netlist spells it and returned
    under its hierarchical name, so xcol.xsa.a stands for xcol.xsa_a too.
    """
    spelled = {name: probe(column, name) for name in names}
    try:
        found = waves.read(path, spelled.values())
    except waves.WaveError as error:
        raise ModelError(str(error)) from None
    return waves.Waves({name: found[spelled[name]] for name in names}, path)


# Whole model

def run_model(setup):
    """Run every block deck and the access path, and return the figures."""
    netlist_text = setup.netlist.read_text()
    column = netlist.Column(netlist_text)
    print(f"model: {'flat' if column.flat else 'hierarchical'} santrip_column")
    templates = {name: column.deck((BENCHES / f"model_{name}.sp").read_text())
                 for name in ("trip", "current", "ramp", "noise")}
    templates["access"] = column.deck(access_deck(ROOT, netlist_text))
    vdd = setup.vdd
    nominal = header_variant(setup.header, mismatch=False)

    # Trip points without mismatch
    trip_traces = read_traces(
        simulate(setup, "trip", templates["trip"],
                 parameters(tr1=FIRST_EDGE, t_end=FIRST_EDGE + 78 * NS, i_trip=TRIP_CURRENT), nominal),
        ["time", "clk", "xcol.rbl", "xcol.xsa.a", "xcol.xsa.y"], column)
    trip = dict(zip(MODES, trip_points(trip_traces, vdd, 2)))
    v_trip = {mode: trip[mode].v_trip for mode in MODES}
    clock_delay = trip["fast"].rise - FIRST_EDGE
    print(f"model: V_pre {trip['fast'].v_pre:.4f} V, V_trip fast {v_trip['fast'] * 1e3:.1f} mV, "
          f"robust {v_trip['robust'] * 1e3:.1f} mV")

    # Transistor-level access path
    stimulus = ROOT / "build" / "access" / "stimulus.inc"
    expected = ROOT / "build" / "access" / "expected.json"
    sequencer = ROOT / "build" / "rtl" / "santrip_sequencer_cosim.vvp"
    for path in (stimulus, expected, sequencer):
        if not path.exists():
            raise ModelError(f"{path} is missing; run make all")
    link = setup.folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(sequencer)
    try:
        reads = load_expected(expected)
    except FunctionError as error:
        raise ModelError(str(error)) from None
    access_traces = read_traces(
        simulate(setup, "access", templates["access"], header=nominal, minutes=ACCESS_MINUTES),
        ["time", "clk", "dout", "clk_b", "rwl0", "rwl1", "xcol.rbl", "open"], column)
    path = access_path(access_traces, reads, vdd)
    for mode in MODES:
        print(f"model: transistor {mode} {path.transistor[mode] / NS:.3f} ns, read of 0 {path.read_zero[mode] / NS:.3f} ns, "
              f"t_wl {path.t_wl[mode] / NS:.3f} ns (CLK at the pin to RWL at 50%), "
              f"t_open {path.t_open[mode] / NS:.3f} ns (CLK at the pin to the output stage opening in reads of 1)")
    print(f"model: column clock to RWL {path.wordline_offset / NS:.3f} ns, read window {path.window / NS:.3f} ns")

    # Cell currents, leakage and charge sharing
    share_end = SHARE_EDGE + path.wordline_high
    slope_level = {mode: trip[mode].v_pre - v_trip[mode] * sum(SLOPE_POINTS) / 2 for mode in MODES}
    current_traces = read_traces(
        simulate(setup, "current", templates["current"],
                 parameters(rbl_fast=vdd - v_trip["fast"], rbl_robust=vdd - v_trip["robust"],
                            slope_fast=slope_level["fast"], slope_robust=slope_level["robust"],
                            t_end=max(READ_AT["robust"], share_end) + 0.1 * NS), nominal),
        ["time", "i(vread)", "i(vleak)", "i(vshare)", "i(vref)", "i(vtrip)"])
    currents = cell_currents(current_traces, share_end)
    print(f"model: I_read fast {currents.read['fast'] * 1e6:.2f} uA, robust {currents.read['robust'] * 1e6:.2f} uA, "
          f"I_leak {currents.leak * 1e9:.3g} nA (15 cells holding 0), shared charge {currents.share_charge * 1e15:.3f} fC")

    # Bitline capacitance from the slow ramp of the trip run
    capacitance, coupling = {}, {}
    for mode in MODES:
        capacitance[mode], coupling[mode] = charge_per_volt(trip_traces, trip[mode], TRIP_CURRENT + currents.trip_leak[mode])
        print(f"model: {mode} C_rbl + C_c {capacitance[mode] * 1e15:.2f} fF, node a follows the bitline by "
              f"{coupling[mode]:.3f} (ramp of {TRIP_CURRENT * 1e6:g} uA plus {currents.trip_leak[mode] * 1e9:.3g} nA of leakage)")

    # Sense amplifier on a bitline ramped at the cell rate
    ramp_current = {mode: currents.read[mode] - currents.leak for mode in MODES}
    ramp_traces = read_traces(
        simulate(setup, "ramp", templates["ramp"],
                 parameters(i_fast=ramp_current["fast"], i_robust=ramp_current["robust"],
                            tr1=FIRST_EDGE, t_start=clock_delay + path.wordline_offset), nominal),
        ["time", "clk", "xcol.rbl", "xcol.xsa.o", "dout"], column)
    ramp = {mode: ramp_response(ramp_traces, vdd, v_trip[mode], cycle) for cycle, mode in zip(RAMP_CYCLES, MODES)}
    t_one = {mode: one_response(ramp_traces, vdd, cycle) for cycle, mode in zip(ONE_CYCLES, MODES)}
    for mode in MODES:
        print(f"model: {mode} t_sa {ramp[mode].t_sa / NS:.3f} ns, t_out {ramp[mode].t_out / NS:.3f} ns, "
              f"t_one {t_one[mode] / NS:.3f} ns (column clock to DOUT rising in a read of 1)")

    # Model access time, the slower of a read of 0 and a read of 1
    model = {}
    for mode in MODES:
        zero = access_time(path.t_wl[mode], capacitance[mode], v_trip[mode], currents.read[mode],
                           currents.leak, ramp[mode].t_sa, ramp[mode].t_out)
        one = access_time_one(path.t_open[mode], ramp[mode].t_out, path.t_clock[mode], t_one[mode])
        model[mode] = max(zero, one)
        print(f"model: {mode} read of 0 {zero / NS:.3f} ns, read of 1 {one / NS:.3f} ns")
    error_pct, worst = access_error_pct(model, path.transistor)

    # Noise estimate from .noise in auto-zero
    noise_path = simulate(setup, "noise", templates["noise"], header=nominal)
    check_bias((setup.folder / "noise.log").read_text(), vdd, column)
    frequency, density = read_spectrum(noise_path)
    decision = path.wordline_offset + capacitance["fast"] * v_trip["fast"] / ramp_current["fast"]
    sigma_noise = sampled_noise(frequency, density, decision) / coupling["fast"]
    print(f"model: sigma_noise {sigma_noise * 1e3:.3f} mV, an estimate from .noise at node a in auto-zero, "
          f"weighted for a decision {decision / NS:.3f} ns after release")

    # Trip spread from fixed seeds
    samples = []
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        sample = read_traces(simulate(setup, f"trip_seed{seed}", templates["trip"],
                                      parameters(tr1=FIRST_EDGE, t_end=FIRST_EDGE + 20 * NS, i_trip=TRIP_CURRENT),
                                      header_variant(setup.header, mismatch=True, seed=seed)),
                             ["time", "clk", "xcol.rbl", "xcol.xsa.y"], column)
        samples.append(trip_points(sample, vdd, 1)[0].v_trip)
    sigma_trip = float(np.std(samples, ddof=1))
    if not sigma_trip > 0:
        raise ModelError("every mismatch sample gave the same trip, so the seeds did not take")
    print(f"model: sigma_trip {sigma_trip * 1e3:.3f} mV over seeds {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1} "
          f"(fast trips {', '.join(f'{value * 1e3:.1f}' for value in samples)} mV)")

    # Error rate under the disturbance
    v_leak = leakage_droop(currents.leak, path.window, capacitance["fast"])
    v_share = currents.share_charge / capacitance["fast"]
    rate = error_rate(v_trip["fast"], DISTURBANCE, v_leak, v_share, sigma_trip, sigma_noise)
    margin = v_trip["fast"] - DISTURBANCE - v_leak - v_share
    sigmas = margin / math.hypot(sigma_trip, sigma_noise)
    print(f"model: V_leak {v_leak * 1e3:.3f} mV, V_share {v_share * 1e3:.3f} mV, margin {margin * 1e3:.1f} mV, "
          f"{sigmas:.1f} sigma")
    if rate == 0:
        print(f"model: P_error about 1e{log10_q_tail(sigmas):.0f}, below the range of a double, so printed as 0")
    return {
        "model_fast_ns": model["fast"] / NS,
        "model_robust_ns": model["robust"] / NS,
        "transistor_fast_ns": path.transistor["fast"] / NS,
        "transistor_robust_ns": path.transistor["robust"] / NS,
        "access_error_pct": error_pct,
        "error_rate_fast_60mv": rate,
    }, worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m santrip.model (run by signoff as a command bench)", file=sys.stderr)
        return 2
    try:
        setup = setup_from_environment()
        print(f"model: {setup.label or 'corner not named'}, decks in {setup.folder}", flush=True)
        figures, worst = run_model(setup)
    except (ModelError, netlist.NetlistError, waves.WaveError, FunctionError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    print(f"model: larger access error in {worst} mode")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
