"""Sequencer build and smoke tests"""

import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "rtl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNER = {"process": "tt", "vdd": 1.2, "temp": 27}
TIMEOUT = 900

PORTS = (["clk", "rst_n", "en", "we", "mode"]
         + [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(16)]
         + ["rwl_en", "wwl_en", "wdrv_en", "sa_en", "mode_q", "clk_c"]
         + [f"addr_q{i}" for i in range(4)] + [f"din_q{i}" for i in range(16)]
         + ["vdd", "vss"])

# Levels expected in the smoke deck, sampled mid-phase (ns)
# The clock rises at 10, 30, 50 ns and so on, and falls at 20, 40, 60 ns.
IDLE = {"rwl_en": 0, "wwl_en": 0, "wdrv_en": 0, "clk_c": 0}
CHECKS = [
    (15, "standby high phase", dict(IDLE, sa_en=0, mode_q=0, addr_q=0x5, din_q=0x0000)),
    (25, "prepare for write", dict(IDLE, sa_en=1, mode_q=1, addr_q=0x5, din_q=0x0000)),
    (35, "write, address moved", dict(wwl_en=1, rwl_en=0, wdrv_en=1, clk_c=1, sa_en=1,
                                      mode_q=1, addr_q=0x5, din_q=0xA5C3)),
    (45, "drivers hold to the next edge", dict(IDLE, wdrv_en=1, sa_en=1, addr_q=0x5,
                                                din_q=0xA5C3)),
    (55, "read, data bank gated", dict(rwl_en=1, wwl_en=0, wdrv_en=0, clk_c=1, sa_en=1,
                                       mode_q=1, addr_q=0xA, din_q=0xA5C3)),
    (65, "enable dropped", dict(IDLE, sa_en=0, mode_q=0, addr_q=0xA)),
    (75, "standby high phase", dict(IDLE, sa_en=0, addr_q=0x3, din_q=0xA5C3)),
    (82, "prepare for write", dict(IDLE, sa_en=1)),
    (88, "reset held", dict(IDLE, sa_en=0, mode_q=0, addr_q=0x0, din_q=0x0000)),
    (95, "reset released in high phase", dict(IDLE, sa_en=0, addr_q=0x0, din_q=0x0000)),
    (105, "prepare after reset", dict(IDLE, sa_en=1)),
    (115, "write after reset", dict(wwl_en=1, rwl_en=0, wdrv_en=1, clk_c=1, sa_en=1,
                                    addr_q=0xC, din_q=0x0FF0)),
]
BUSES = {"addr_q": 4, "din_q": 16}


class TraceError(Exception):
    pass


@pytest.fixture
def report(capsys):
    def say(message):
        with capsys.disabled():
            print(f"\n[sequencer] {message}", end="", flush=True)
    return say


def require_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found on PATH, "
                    "so the sequencer tests cannot run")


def build(report):
    require_tools("make", "iverilog", "yosys")
    report("building rtl and netlist")
    result = subprocess.run(["make", "-f", "rtl/rtl.mk", "rtl", "netlist"],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        pytest.fail(f"make rtl netlist failed:\n{result.stdout}\n{result.stderr}")
    for name in ("santrip_sequencer_cosim.vvp", "santrip_sequencer.v",
                 "santrip_sequencer.spice"):
        if not (BUILD / name).is_file():
            pytest.fail(f"make rtl netlist did not write build/rtl/{name}")


def header(process, vdd, temp):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option seed=1",
        ""])


def spiceinit():
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for model in models:
        if not (OSDI / model).is_file():
            pytest.fail(f"kit model {OSDI / model} is missing")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"]
                     + [f"osdi {OSDI / model}" for model in models] + [""])


def adapter(subckt):
    ports = " ".join(PORTS)
    return (f".subckt sequencer_under_test {ports}\n"
            f"X1 {ports} {subckt}\n.ends\n")


def digital_adapter(subckt):
    # The d_cosim wrapper takes its 25 pins as digital nodes, as the benches
    # feed them from d_source; the smoke deck's PWL pins pass an adc_bridge
    inputs = PORTS[:25]
    ports = " ".join(PORTS)
    inner = " ".join([f"d_{name}" for name in inputs] + PORTS[25:])
    return (f".subckt sequencer_under_test {ports}\n"
            f"Ain [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] smoke_pins\n"
            ".model smoke_pins adc_bridge in_low={vdd/2} in_high={vdd/2}\n"
            f"X1 {inner} {subckt}\n.ends\n")


def run_smoke(folder, dut_lines, report, label):
    require_tools("ngspice")
    if not CELLS.is_file() or not MODELS.is_dir():
        pytest.fail(f"kit files not found under {KIT}")
    shutil.copy(CASES / "sequencer_smoke.sp", folder / "sequencer_smoke.sp")
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.spice").write_text(header(**CORNER))
    (folder / "dut.spice").write_text(dut_lines)

    report(f"running the {label} smoke deck at {CORNER['process']}, "
           f"{CORNER['vdd']} V, {CORNER['temp']} C")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "sequencer_smoke.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran longer than {TIMEOUT} s on the {label} deck")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    report(f"{label} run took {cpu:.1f} s of CPU ({time.monotonic() - start:.1f} s wall)")

    # Catch ngspice errors and a model that Icarus could not load
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"^\s*(error|fatal)|unable to open|shim failed",
                           line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed on the {label} deck (exit {result.returncode}):\n"
                    + "\n".join(errors or (result.stdout + result.stderr).splitlines()[-20:]))
    return read_traces(folder / "smoke.txt")


def read_traces(path):
    if not path.is_file():
        raise TraceError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    wanted = ["time", "rwl_en", "wwl_en", "wdrv_en", "sa_en", "mode_q", "clk_c"]
    wanted += [f"{bus}{i}" for bus, width in BUSES.items() for i in range(width)]
    absent = [name for name in wanted if name not in names]
    if absent:
        raise TraceError(f"{path.name} lacks traces: {', '.join(absent)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise TraceError(f"{path.name} line {number} has {len(fields)} fields, "
                             f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TraceError(f"{path.name} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(b < a for a, b in zip(times, times[1:])):
        raise TraceError(f"{path.name} has no increasing time axis")
    return columns


def level(traces, name, at, vdd):
    times = traces["time"]
    if not times[0] <= at <= times[-1]:
        raise TraceError(f"{name} has no sample at {at * 1e9:g} ns")
    index = next(i for i, t in enumerate(times) if t >= at)
    value = traces[name][index]
    if value >= 0.8 * vdd:
        return 1
    if value <= 0.2 * vdd:
        return 0
    raise TraceError(f"{name} is {value:.3f} V at {at * 1e9:g} ns, "
                     "neither a high nor a low level")


def check_levels(traces, vdd):
    misses = []
    for at_ns, step, expected in CHECKS:
        for name, want in expected.items():
            if name in BUSES:
                width = BUSES[name]
                bits = [level(traces, f"{name}{i}", at_ns * 1e-9, vdd)
                        for i in range(width)]
                got = sum(bit << i for i, bit in enumerate(bits))
                got_text, want_text = (f"{value:0{width // 4}X}" for value in (got, want))
            else:
                got = level(traces, name, at_ns * 1e-9, vdd)
                got_text, want_text = got, want
            if got != want:
                misses.append(f"{at_ns} ns ({step}): {name} is {got_text}, "
                              f"expected {want_text}")
    return misses


# Build

def test_netlist_uses_kit_cells_in_spice_port_order(report):
    build(report)
    kit = {}
    for line in CELLS.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            kit[fields[1]] = fields[2:]

    text = (BUILD / "santrip_sequencer.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    subckt = [line.split() for line in joined.splitlines()
              if line.lower().startswith(".subckt")]
    assert len(subckt) == 1 and subckt[0][1] == "santrip_sequencer"
    assert subckt[0][2:] == PORTS

    instances = [line.split() for line in joined.splitlines() if line.startswith("X")]
    assert instances, "the netlist has no cell instances"
    cells = {}
    for fields in instances:
        cell = fields[-1]
        assert cell in kit, f"{fields[0]} uses {cell}, which is not a kit cell"
        assert len(fields) - 2 == len(kit[cell]), f"{fields[0]} has the wrong pin count"
        assert fields[-3:-1] == ["vdd", "vss"], f"{fields[0]} supplies are misplaced"
        cells[cell] = cells.get(cell, 0) + 1
    assert cells.get("sg13g2_lgcp_1") == 1, "the data bank clock gate is missing"
    assert cells.get("sg13g2_dfrbpq_1", 0) + cells.get("sg13g2_dfrbp_1", 0) == 24

    # Check that the clock gate drives exactly the 16 data flip-flops
    gate = next(fields for fields in instances if fields[-1] == "sg13g2_lgcp_1")
    pins = dict(zip(kit["sg13g2_lgcp_1"], gate[1:-1]))
    loads = [fields for fields in instances
             if pins["GCLK"] in fields[1:-1] and fields is not gate]
    assert len(loads) == 16
    assert pins["CLK"] == "clk"
    report(f"netlist has {len(instances)} cells: "
           + ", ".join(f"{count} {cell}" for cell, count in sorted(cells.items())))


# Smoke runs

def test_smoke_cosim(tmp_path, report):
    build(report)
    wrapper = (ROOT / "benches" / "santrip_sequencer_cosim.spice").read_text()
    if wrapper.count("$ROOT") != 1:
        pytest.fail("benches/santrip_sequencer_cosim.spice must name the model "
                    "through $ROOT exactly once")
    (tmp_path / "santrip_sequencer_cosim.spice").write_text(
        wrapper.replace("$ROOT", str(ROOT)))
    # The wrapper drives its outputs through kit buffers, as the macro does
    dut = (f".include {CELLS}\n.include santrip_sequencer_cosim.spice\n"
           + digital_adapter("santrip_sequencer_cosim"))

    traces = run_smoke(tmp_path, dut, report, "d_cosim")
    misses = check_levels(traces, CORNER["vdd"])
    report(f"d_cosim levels: {len(misses)} misses")
    assert not misses, "\n".join(misses)


def test_smoke_gate_level(tmp_path, report):
    build(report)
    dut = (f".include {CELLS}\n.include {BUILD / 'santrip_sequencer.spice'}\n"
           + adapter("santrip_sequencer"))

    traces = run_smoke(tmp_path, dut, report, "gate-level")
    misses = check_levels(traces, CORNER["vdd"])
    report(f"gate-level levels: {len(misses)} misses")
    assert not misses, "\n".join(misses)


# Checker

def test_missing_trace_fails(tmp_path):
    (tmp_path / "smoke.txt").write_text(" time rwl_en\n 0 0\n 1e-9 0\n")
    with pytest.raises(TraceError, match="lacks traces: wwl_en"):
        read_traces(tmp_path / "smoke.txt")


def test_absent_file_and_garbled_row_fail(tmp_path):
    with pytest.raises(TraceError, match="was not written"):
        read_traces(tmp_path / "smoke.txt")

    names = ["time", "rwl_en", "wwl_en", "wdrv_en", "sa_en", "mode_q", "clk_c"]
    names += [f"{bus}{i}" for bus, width in BUSES.items() for i in range(width)]
    good = " ".join(["0"] * len(names))
    (tmp_path / "smoke.txt").write_text(" ".join(names) + f"\n{good}\n0 nan?\n")
    with pytest.raises(TraceError, match="line 3 has 2 fields"):
        read_traces(tmp_path / "smoke.txt")


def test_mid_rail_level_fails():
    traces = {"time": [0.0, 1e-9], "rwl_en": [0.0, 0.6]}
    assert level(traces, "rwl_en", 0.0, 1.2) == 0
    with pytest.raises(TraceError, match="neither a high nor a low"):
        level(traces, "rwl_en", 1e-9, 1.2)
