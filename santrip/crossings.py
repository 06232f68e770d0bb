"""Crossing corners outside CI."""

import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/santrip.toml")
LIMITS = Path("signoff/santrip.limits.toml")
OUTPUT = Path("build/crossings")

# Corners that the ranges allow and no CI corner covers
CROSSINGS = [
    {"name": "ff_1v0_hot", "process": "ff", "vdd": 1.0, "temp": 125},
    {"name": "ss_1v32_hot", "process": "ss", "vdd": 1.32, "temp": 125},
    {"name": "fs_1v32_cold", "process": "fs", "vdd": 1.32, "temp": -40},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ss_bcs", "process": "ss", "vdd": 1.0, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]

# Shortest bench of each block
BENCHES = {
    "trip": "sense amplifier and column, trip points",
    "startup": "sense amplifier, auto-zero start-up",
    "stability": "sense amplifier, auto-zero loop stability",
    "trip_history": "phase block and column, trip after each read history",
    "rowdec": "row decoder, wordline and window timing",
    "access": "sequencer, control buffers and read path, access time",
}

# Row keys that hold only at a condition the crossing replaces
DROPPED = ("at", "corners", "reason")

# The row decoder has no row of its own, and signoff runs no bench without one
EXTRA_ROWS = [{"name": "rowdec_glitches", "figure": "rowdec.glitches", "max": 0,
               "about": "wordline glitches from short or zero-width enable pulses"}]


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    raise ValueError(f"cannot write {value!r} to TOML")


def _table(header, entries):
    lines = [header]
    lines += [f"{key} = {_toml(value)}" for key, value in entries.items()]
    return "\n".join(lines)


def crossing_rows(project, limits):
    """Return the rows on the chosen benches, less those that need mismatch samples."""
    return [row for row in limits.get("spec", []) + project.get("spec", []) + EXTRA_ROWS
            if row["figure"].split(".")[0] in BENCHES and "samples" not in row]


def configuration(project, limits):
    """Return the crossing configuration as TOML text.

    It takes the library, SPICE settings, benches and rows of the project,
    and replaces the corners.
    """
    benches = {bench["name"]: bench for bench in project.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise ValueError(f"{CONFIG} has no bench {', '.join(missing)}")
    rows = crossing_rows(project, limits)

    parts = ['# Santrip crossing corners, written by santrip.crossings; not a sign-off configuration',
             _table("", {"kind": limits["kind"], "kit": limits["kit"]}).strip(),
             _table("[models]", {"no_liberty": limits["models"]["no_liberty"]}),
             _table("[library]", project["library"]),
             _table("[spice]", project.get("spice", {}))]
    parts += [_table("[[corner]]", corner) for corner in CROSSINGS]
    parts += [_table("[[bench]]", benches[name]) for name in BENCHES]
    for row in rows:
        parts.append(_table("[[spec]]", {key: value for key, value in row.items() if key not in DROPPED}))
    return "\n\n".join(parts) + "\n"


def _read_values(path):
    """Return {row: {corner: (value, unit)}} from signoff's values.csv."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:4] != ["row", "where", "value", "unit"]:
        raise ValueError(f"{path}: not a signoff values file")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 4:
            raise ValueError(f"{path}, line {number}: {line!r}")
        values.setdefault(fields[0], {})[fields[1]] = (float(fields[2]), fields[3])
    return values


def _read_status(path):
    """Return {about: (limit, status)} from signoff's table.md."""
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = (cells[1], cells[7])
    return status


def table(rows, values, status):
    """Return the crossing results as a Markdown table, one line for each row."""
    names = [corner["name"] for corner in CROSSINGS]
    lines = ["| Bench | Row | Limit | " + " | ".join(names) + " | Status |",
             "|---" * (len(names) + 4) + "|"]
    for row in rows:
        found = values.get(row["name"], {})
        cells = [f"{found[name][0]:g}" if name in found else "none" for name in names]
        limit, verdict = status.get(row.get("about", ""), ("", "not run"))
        unit = row.get("unit", "")
        lines.append(f"| {row['figure'].split('.')[0]} | {row['name']} | {limit} {unit} | "
                     + " | ".join(cells) + f" | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m santrip.crossings")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    # Write the configuration
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    text = configuration(project, limits)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    config = OUTPUT / "crossings.toml"
    config.write_text(text)
    rows = crossing_rows(project, limits)
    print(f"crossings: wrote {config}, {len(CROSSINGS)} corners, {len(BENCHES)} benches, {len(rows)} rows")

    # Run every bench at every crossing
    print(f"crossings: signoff run {config} --only spec -j {args.jobs}", flush=True)
    run = subprocess.run(["signoff", "run", str(config), "--only", "spec", "-j", str(args.jobs)])

    # Tabulate what signoff measured
    results = Path("build/signoff/crossings/spec")
    try:
        values = _read_values(results / "values.csv")
        status = _read_status(results / "table.md")
    except (OSError, ValueError) as error:
        print(f"crossings: no results ({error})", file=sys.stderr)
        return 1
    markdown = table(rows, values, status)
    (OUTPUT / "table.md").write_text(markdown)
    print(f"crossings: wrote {OUTPUT / 'table.md'}")
    print(markdown, end="")
    return run.returncode


if __name__ == "__main__":
    sys.exit(main())
