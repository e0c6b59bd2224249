"""Electrical table of doc/datasheet.md from the values of a signoff run and the model's figures."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from pudex.measure import MeasureError

BEGIN = "<!-- electrical table: written by pudex/datasheet.py, do not edit -->"
END = "<!-- end of electrical table -->"
CORNERS = ("tt", "slow", "fast")


def spec_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += spec_rows(include)
    return rows + data.get("spec", [])


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable row {row}") from None
            values.setdefault(row["row"], []).append((row["where"], value, row["netlist"]))
    return values


def read_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def number(value):
    if value is None or math.isnan(value):
        return ""
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def source(netlists):
    if "extracted" in netlists:
        return "extracted CSA"
    return "schematic" if netlists else ""


def table(config, values, run):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Limit | Unit | From |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        measured = values.get(row["name"], [])
        about = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        if not measured:
            lines.append(f"| {about} | not measured | | | | {limit(row)} | {row.get('unit', '')} | |")
            continue
        numbers = [value for _, value, _ in measured]
        typical = next((value for where, value, _ in measured if where == "tt"), None)
        if "samples" in row:
            conditions = f"{row['samples']} mismatch samples at tt"
            typical = None
        elif row.get("corners"):
            conditions = ", ".join(row["corners"])
        else:
            conditions = ", ".join(where for where, _, _ in measured)
        lines.append(f"| {about} | {conditions} | {number(min(numbers))} | {number(typical)} | "
                     f"{number(max(numbers))} | {limit(row)} | {row.get('unit', '')} | "
                     f"{source({netlist for _, _, netlist in measured})} |")
    lines.append("")
    lines.append(f"Figures from {run}.")
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasureError("the datasheet needs one pair of electrical-table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, with values.csv")
    parser.add_argument("--run", required=True, help="names the run, e.g. the CI run of commit abc1234")
    parser.add_argument("--config", default="signoff/pudex.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        block = table(args.config, read_values(Path(args.spec) / "values.csv"), args.run)
        path = Path(args.datasheet)
        path.write_text(replace_block(path.read_text(), block))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
