"""Electrical table of doc/datasheet.md from the values of a signoff run and the model's figures."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from pudex import post
from pudex.measure import MeasureError

BEGIN = "<!-- electrical table: written by pudex/datasheet.py, do not edit -->"
END = "<!-- end of electrical table -->"
MODEL_BEGIN = "<!-- model table: written by pudex/datasheet.py, do not edit -->"
MODEL_END = "<!-- end of model table -->"
MODEL_FIGURES = (
    ("transistor_peak_mv", "Slow-path peak at 40 fC, transistors", "mV"),
    ("model_peak_mv", "Slow-path peak at 40 fC, model", "mV"),
    ("peak_error_pct", "Model against transistors", "%"),
    ("model_gain_mv_per_fc", "Slow-path gain", "mV/fC"),
    ("model_tpeak_ns", "Slow-path peaking time from 1% of peak", "ns"),
    ("model_undershoot_pct", "Undershoot after 40 fC", "% of peak"),
    ("model_enc_e", "ENC, 2 pF detector", "e- rms"),
    ("model_inl_pct", "Integral nonlinearity, 10 to 70 fC", "%FS"),
    ("model_psr_fc", "10 mV supply sine, 100 kHz to 5 MHz, referred to the input", "fC"),
    ("model_fast_tpeak_ns", "Fast-path peaking time", "ns"),
)
CORNERS = ("tt", "slow", "fast")

# stimulus that a bench holds fixed and its rows do not name
BENCH_CONDITIONS = {"startup": "10 us supply ramp from 0 V"}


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
            values.setdefault(row["row"], []).append((row["where"], value))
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


# benches that simulate no transistor netlist
NOT_SPICE = {"logic": "RTL in Icarus", "flow": "OpenROAD flow"}


def source(spec, figure):
    """What a row's figure was simulated on: the bench's cells as signoff gave them to its run."""
    bench = figure.split(".")[0]
    if bench in NOT_SPICE:
        return NOT_SPICE[bench]
    cells = sorted(Path(spec).glob(f"{bench}/*/cells.spice"))
    if not cells:
        raise MeasureError(f"no cells.spice in the runs of bench {bench}")
    extracted = {post.extracted(path.parent) for path in cells
                 if re.search(r"^\.subckt csa\s", path.read_text(), re.M)}
    netlist = "extracted CSA" if extracted == {True} else "schematic" if extracted <= {False} else "mixed"
    return f"model against the {netlist}" if bench == "model" else netlist


def table(config, values, run, spec):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Limit | Unit | From |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        measured = values.get(row["name"], [])
        about = row.get("about", row["name"])
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        if not measured:
            lines.append(f"| {about} | not measured | | | | {limit(row)} | {row.get('unit', '')} | |")
            continue
        numbers = [value for _, value in measured]
        # a row with `at` runs at "tt slow_load=0" and the like
        corners = [where.split()[0] for where, _ in measured]
        typical = next((value for corner, value in zip(corners, numbers) if corner == "tt"), None)
        if "samples" in row:
            conditions = f"{row['samples']} mismatch samples at tt"
            typical = None
        elif row.get("corners"):
            conditions = ", ".join(row["corners"])
        else:
            conditions = ", ".join(dict.fromkeys(corners))
        bench = row["figure"].split(".")[0]
        if bench in BENCH_CONDITIONS:
            conditions += f", {BENCH_CONDITIONS[bench]}"
        lines.append(f"| {about} | {conditions} | {number(min(numbers))} | {number(typical)} | "
                     f"{number(max(numbers))} | {limit(row)} | {row.get('unit', '')} | "
                     f"{source(spec, row['figure'])} |")
    lines.append("")
    lines.append(f"Figures from {run}.")
    return "\n".join(lines)


def model_table(spec, run):
    """The model bench's own figures at each corner, read from its command log."""
    figures = {}
    for corner in CORNERS:
        log = Path(spec) / "model" / corner / "command.log"
        if not log.is_file():
            raise MeasureError(f"missing {log}")
        figures[corner] = read_figures(log)
    lines = ["| Figure | tt | slow | fast | Unit |", "|---|---|---|---|---|"]
    for name, about, unit in MODEL_FIGURES:
        values = [figures[corner].get(name) for corner in CORNERS]
        if None in values:
            raise MeasureError(f"the model bench printed no {name} at every corner")
        lines.append(f"| {about} | " + " | ".join(number(value) for value in values) + f" | {unit} |")
    lines.append("")
    lines.append(f"Figures from the model bench in {run}; the transistor peak is its run of the whole channel.")
    return "\n".join(lines)


def replace_block(text, block, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"the datasheet needs one pair of markers {begin}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, with values.csv")
    parser.add_argument("--run", required=True, help="names the run, e.g. the CI run of commit abc1234")
    parser.add_argument("--config", default="signoff/pudex.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        block = table(args.config, read_values(Path(args.spec) / "values.csv"), args.run, args.spec)
        path = Path(args.datasheet)
        text = replace_block(path.read_text(), block)
        text = replace_block(text, model_table(args.spec, args.run), MODEL_BEGIN, MODEL_END)
        path.write_text(text)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
