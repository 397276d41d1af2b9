#!/usr/bin/env python3
"""Datasheet tables from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- tables written by scripts/datasheet.py: begin -->"
END = "<!-- tables written by scripts/datasheet.py: end -->"
CORNERS = (("tt", "tt"), ("ss_1v62_m20c", "ss"), ("ff_1v98_85c", "ff"))
CONFIGS = ("himmel_sar", "himmel_sar_core")

# Figures that no transistor netlist makes
SOURCES = {
    "model": "model",
    "levels.model_error_lsb": "model against schematic",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}


def read_table(path):
    """Rows of signoff's spec/table.md, by their About text."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} is not a spec table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: unreadable row {line!r}")
        row = dict(zip(header, cells))
        rows[row["Row"]] = row
    return rows


def read_values(path):
    """(row, corner, value, unit) of signoff's spec/values.csv, one for each corner and sample."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a values table")
        values = []
        for record in reader:
            corner = record["where"].split()[0] if record["where"] else ""
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
            values.append((record["row"], corner, value, record["unit"]))
    return values


def worst(values, spec):
    """The value that comes closest to failing: the largest under a max, the smallest over a min."""
    if not values:
        return None
    if "max" in spec:
        return max(values)
    if "min" in spec:
        return min(values)
    return max(values, key=abs)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    text = " and ".join(parts) if parts else "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def deck_text(path):
    """A deck with the project's own fragments that it includes."""
    text = path.read_text()
    for match in re.finditer(r"^\.include\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        fragment = ROOT / match.group(1)
        if fragment.is_file():
            text += "\n" + fragment.read_text()
    return text


def bench_cells(config):
    """The cells each bench simulates: its cell list, or the cells its deck instantiates."""
    names = set(config.get("library", {}).get("cells", [])) | {cell["name"] for cell in config.get("cell", [])}
    cells = {}
    for bench in config.get("bench", []):
        if "cell" in bench:
            listed = bench["cell"]
            cells[bench["name"]] = set([listed] if isinstance(listed, str) else listed)
        elif "deck" in bench:
            text = deck_text(ROOT / bench["deck"])
            used = {match.group(1) for match in re.finditer(r"^x\S*\s.*\s(\w+)\s*$", text, re.MULTILINE | re.IGNORECASE)}
            cells[bench["name"]] = used & names
        else:
            cells[bench["name"]] = set()
    return cells


def source(figure, config):
    """Model, schematic or extracted layout, for one figure."""
    bench = figure.split(".")[0]
    for key in (figure, bench):
        if key in SOURCES:
            return SOURCES[key]
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    used = bench_cells(config).get(bench, set())
    if used & drawn:
        rest = sorted(used - drawn)
        return "extracted " + ", ".join(sorted(used & drawn)) + (f" ({', '.join(rest)} schematic)" if rest else "")
    return "schematic"


def fmt(value):
    return "" if value is None else f"{value:.4g}"


def row_table(name, run_folder, pending):
    """One markdown table of every row of a configuration, with the worst figure at each corner."""
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    spec_folder = Path(run_folder) / name / "spec"
    table = read_table(spec_folder / "table.md")
    values = read_values(spec_folder / "values.csv")
    lines = ["| Row | Figure | Limit | tt | ss | ff | From | Status |", "|---|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        if spec["about"] not in table:
            raise ValueError(f"{name}: the run's table has no row {spec['name']}")
        status = table[spec["about"]]["Status"].replace(" on the schematic", "")
        key = f"{name}:spec:{spec['name']}"
        if key in pending:
            status += " (pending)"
        by_corner = []
        for corner, _ in CORNERS:
            found = [value for row, where, value, _ in values if row == spec["name"] and where == corner]
            by_corner.append(fmt(worst(found, spec)))
        lines.append(f"| {spec['about'][0].upper() + spec['about'][1:]} | `{spec['name']}` | {limit_text(spec)} | "
                     + " | ".join(by_corner) + f" | {source(spec['figure'], config)} | {status} |")
    return lines


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def tables(run_folder, run):
    pending = pending_rows(ROOT / "signoff" / "pending")
    lines = [BEGIN, "", f"Written by `scripts/datasheet.py` from sign-off's `spec/table.md` and `spec/values.csv` of the {run}.",
             "Each figure is the worst of its corner, over every mismatch sample where the row takes samples.",
             "The logic and flow rows have one figure, shown under tt; the flow's own figure is the worst of its slow",
             "and fast libraries.", ""]
    for name in CONFIGS:
        lines += [f"Configuration `{name}`:", ""] + row_table(name, run_folder, pending) + [""]
    return lines + [END]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="signoff's output folder of the run (build/signoff)")
    parser.add_argument("--run", required=True, help="the run's name, for example 'CI run of commit abc1234'")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    print(f"datasheet: reading {arguments.run_folder}")
    text = Path(arguments.datasheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"datasheet: {arguments.datasheet} needs exactly one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(arguments.datasheet).write_text(head + "\n".join(tables(arguments.run_folder, arguments.run)) + tail)
    print(f"datasheet: wrote the tables of {arguments.datasheet}")


if __name__ == "__main__":
    main()
