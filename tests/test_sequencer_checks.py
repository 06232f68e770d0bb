"""Sequencer bench, reset test and flow figures"""

import json
import shutil

import pytest

from santrip import sequencer_checks as checks

RTL_TEXT = checks.RTL.read_text()

# Output changes that the bench must catch
CHANGED_OUTPUTS = {
    "mode_q on the rising edge": [
        ("            mode_q <= mode;\n", ""),
        ("            addr_q  <= addr;\n", "            addr_q  <= addr;\n            mode_q  <= mode;\n"),
    ],
    "en_f on the rising edge": [
        ("            en_f   <= en;\n", ""),
        ("            addr_q  <= addr;\n", "            addr_q  <= addr;\n            en_f    <= en;\n"),
    ],
    "data bank loads on reads": [(".enable   (write_next)", ".enable   (en_f)")],
    "wdrv_en from the pin": [("wdrv_en <= write_next;", "wdrv_en <= en & we;")],
    "rwl_en ignores we_q": [("assign rwl_en = clk & en_f & ~we_q;", "assign rwl_en = clk & en_f;")],
    "wwl_en ignores clk": [("assign wwl_en = clk & en_f & we_q;", "assign wwl_en = en_f & we_q;")],
    "sa_en from the pin": [("assign sa_en  = en_f;", "assign sa_en  = en;")],
    "clk_c ungated": [("assign clk_c  = clk & en_f;", "assign clk_c  = clk;")],
    "addr_q held in standby": [("            addr_q  <= addr;\n", "            if (en_f) addr_q <= addr;\n")],
}

# Registers left without reset that the reset test must catch
WITHOUT_RESET = {
    "addr_q": [("            addr_q  <= '0;\n", "")],
    "mode_q": [("            mode_q <= 1'b0;\n", "")],
    "din_q": [("        if (!rst_n)\n            din_q <= '0;\n        else\n            din_q <= din;",
               "        if (rst_n)\n            din_q <= din;")],
}


@pytest.fixture
def report(capsys):
    def say(message):
        with capsys.disabled():
            print(f"\n[sequencer checks] {message}", end="", flush=True)
    return say


def require_icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found on PATH, so the sequencer checks cannot run")


def edited_rtl(folder, edits):
    text = RTL_TEXT
    for old, new in edits:
        if old not in text:
            pytest.fail(f"the RTL no longer contains {old!r}; update the edit")
        text = text.replace(old, new, 1)
    path = folder / "santrip_sequencer.sv"
    path.write_text(text)
    return path


# Simulations
def test_bench_passes(tmp_path, report):
    require_icarus()
    name, value = checks.simulate("bench", tmp_path)
    report(f"bench: {name} = {value}")
    assert name == "failures"
    assert value == 0


@pytest.mark.parametrize("change", CHANGED_OUTPUTS)
def test_bench_catches_changed_output(tmp_path, report, change):
    require_icarus()
    rtl = edited_rtl(tmp_path, CHANGED_OUTPUTS[change])
    _, value = checks.simulate("bench", tmp_path / "run", rtl)
    report(f"bench with {change}: failures = {value}")
    assert value > 0


def test_reset_passes(tmp_path, report):
    require_icarus()
    name, value = checks.simulate("reset", tmp_path)
    report(f"reset: {name} = {value}")
    assert name == "unknown_outputs"
    assert value == 0


@pytest.mark.parametrize("register", WITHOUT_RESET)
def test_reset_catches_register_without_reset(tmp_path, report, register):
    require_icarus()
    rtl = edited_rtl(tmp_path, WITHOUT_RESET[register])
    _, value = checks.simulate("reset", tmp_path / "run", rtl)
    report(f"reset with {register} not cleared: unknown_outputs = {value}")
    assert value > 0


def test_broken_rtl_fails(tmp_path):
    require_icarus()
    rtl = tmp_path / "broken.sv"
    rtl.write_text("module santrip_sequencer (input logic clk\n")
    with pytest.raises(checks.CheckError, match="iverilog exited"):
        checks.simulate("bench", tmp_path / "run", rtl)
    assert checks.main(["reset", "--folder", str(tmp_path / "cli"), "--rtl", str(rtl)]) == 1


# Figure of a simulation log
def test_last_figure_reads_last_line():
    assert checks.last_figure("cycles run: 10\nfailures = 3\n\n", "failures") == 3


@pytest.mark.parametrize("text", [
    "",
    "cycles run: 10\n",
    "failures = 0\nmismatch at 12.5 ns\n",
    "failures = x\n",
    "failures = -1\n",
    "unknown_outputs = 0\n",
])
def test_last_figure_refuses_missing_or_garbled(text):
    with pytest.raises(checks.CheckError):
        checks.last_figure(text, "failures")


# Slack report
def corner_lines(slow, fast):
    return (f"corner slow: setup slack {slow[0]} ns, hold slack {slow[1]} ns\n"
            f"corner fast: setup slack {fast[0]} ns, hold slack {fast[1]} ns\n")


def test_slack_is_worst_of_both_corners():
    assert checks.read_slack(corner_lines((3.5, 0.40), (4.1, 0.09))) == (3.5, 0.09)
    assert checks.read_slack(corner_lines((4.1, 0.09), (3.5, 0.40))) == (3.5, 0.09)
    assert checks.read_slack(corner_lines((-0.2, 0.3), (1.0, -0.05))) == (-0.2, -0.05)


@pytest.mark.parametrize("text", [
    "",
    "corner slow: setup slack 3.5 ns, hold slack 0.4 ns\n",
    corner_lines((3.5, 0.4), ("nan", 0.1)),
    corner_lines((3.5, 0.4), ("abc", 0.1)),
    corner_lines((1e30, 0.4), (4.1, 0.1)),
])
def test_slack_refuses_missing_or_garbled(text):
    with pytest.raises(checks.CheckError):
        checks.read_slack(text)


# Route violations
def test_route_violations_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 35,
                                "detailedroute__route__drc_errors": 2}))
    assert checks.read_route_violations(path) == 2


@pytest.mark.parametrize("content", [None, "", "{}", '{"detailedroute__route__drc_errors": "many"}',
                                     '{"detailedroute__route__drc_errors": true}'])
def test_route_violations_refuse_missing_or_garbled(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(checks.CheckError):
        checks.read_route_violations(path)


# Tool runs
def test_time_out_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="more than"):
        checks.run_tool(["sh", "-c", "sleep 30 & sleep 30"], tmp_path / "log", tmp_path, 0.02)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="not installed"):
        checks.run_tool(["santrip-no-such-tool"], tmp_path / "log", tmp_path, 1)
