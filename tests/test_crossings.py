"""Tests of the crossing configuration and its table."""

import tomllib

import pytest

from santrip import crossings

LIMITS = {
    "kind": "models",
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "judged by benches"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}],
    "spec": [
        {"name": "access_fast", "figure": "access.fast_ns", "max": 6, "unit": "ns",
         "at": {"vdd": 1.0, "temp": [-40, 125]}, "about": "fast access"},
        {"name": "trip_sigma_fast", "figure": "trip.fast_mv", "max": 12, "samples": 30,
         "statistic": "sigma", "about": "spread"},
        {"name": "read_energy", "figure": "energy.read_pj", "max": 4, "corners": ["tt"],
         "reason": "typical only", "about": "energy"},
    ],
}
PROJECT = {
    "library": {"cells": ["santrip_column"], "schematic": "cells/{cell}.spice"},
    "spice": {"options": "num_threads=1"},
    "bench": [{"name": name, "deck": f"benches/{name}.sp", "minutes": 5} for name in crossings.BENCHES]
    + [{"name": "energy", "deck": "benches/energy.sp", "minutes": 20}],
    "spec": [{"name": "trip_robust_floor", "figure": "trip.robust_mv", "min": 202, "unit": "mV",
              "at": {"vdd": 1.0}, "about": "robust floor"}],
}


def test_configuration_replaces_the_corners_and_keeps_the_short_rows():
    print("crossings: configuration from a small project")
    written = tomllib.loads(crossings.configuration(PROJECT, LIMITS))
    assert [corner["name"] for corner in written["corner"]] == [corner["name"] for corner in crossings.CROSSINGS]
    assert {corner["process"] for corner in written["corner"]} == {"ff", "ss", "fs"}
    names = [row["name"] for row in written["spec"]]
    assert names == ["access_fast", "trip_robust_floor", "rowdec_glitches"]
    assert all("at" not in row and "corners" not in row for row in written["spec"])
    assert [bench["name"] for bench in written["bench"]] == list(crossings.BENCHES)


def test_configuration_refuses_a_missing_bench():
    print("crossings: project without the access bench")
    project = dict(PROJECT, bench=[bench for bench in PROJECT["bench"] if bench["name"] != "access"])
    with pytest.raises(ValueError, match="no bench access"):
        crossings.configuration(project, LIMITS)


def test_table_puts_each_value_under_its_corner(tmp_path):
    print("crossings: table from a values file with one corner missing")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "trip_robust_floor,ss_bcs,240.5,mV,schematic\n"
                                         "trip_robust_floor,ff_1v0_hot,205.25,mV,schematic\n")
    (tmp_path / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                       "|---|---|---|---|---|---|---|---|\n"
                                       "| robust floor | at least 202 | 205.25 | mV | ff_1v0_hot | 205.25 | 240.5 | "
                                       "met on the schematic |\n")
    rows = [PROJECT["spec"][0]]
    text = crossings.table(rows, crossings._read_values(tmp_path / "values.csv"),
                           crossings._read_status(tmp_path / "table.md"))
    line = text.splitlines()[2]
    assert line.startswith("| trip | trip_robust_floor | at least 202 mV | 205.25 | none | none | none | 240.5 |")
    assert line.endswith("| met on the schematic |")


def test_a_garbled_values_file_fails(tmp_path):
    print("crossings: values file without its header")
    (tmp_path / "values.csv").write_text("trip_robust_floor,ss_bcs,240.5,mV,schematic\n")
    with pytest.raises(ValueError, match="not a signoff values file"):
        crossings._read_values(tmp_path / "values.csv")
