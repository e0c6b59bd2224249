"""The sequencer's OpenROAD flow (flow/run.sh) and the figures of its final reports."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = "tm_sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ELECTRICAL = ("max slew", "max fanout", "max cap")
# both reports print slack to 10 ps
AGREEMENT_NS = 0.006


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def drc_count(text):
    """Violations in the detailed router's DRC report, which is empty when it is clean."""
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowReportError("DRC report has text but no 'violation type:' entry")
    return count


def antenna_count(text):
    """Nets that break the antenna rule, from the last check_antennas of detailed routing."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not found:
        raise FlowReportError("no antenna check (ANT-0002) in the routing log")
    return int(found[-1])


def finish_sections(text):
    """{title: body} of the ORFS final report, whose sections open with a line of '=' signs."""
    sections = {}
    for chunk in re.split(r"^=+\s*$", text, flags=re.M)[1:]:
        lines = chunk.strip("\n").splitlines()
        if len(lines) < 2 or not re.fullmatch(r"-+", lines[1].strip()):
            raise FlowReportError(f"final report section without a title: {lines[:1]}")
        sections[lines[0].strip()] = "\n".join(lines[2:])
    return sections


def path_slacks(body, where):
    """Slack of every path in a report_checks listing, with MET and VIOLATED held to the sign."""
    found = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", body, flags=re.M)
    if not found:
        raise FlowReportError(f"{where}: no path slack")
    slacks = []
    for value, verdict in found:
        slack = float(value)
        if (slack < 0) != (verdict == "VIOLATED"):
            raise FlowReportError(f"{where}: slack {value} marked {verdict}")
        slacks.append(slack)
    return slacks


def electrical_counts(sections):
    counts = {}
    for name in ELECTRICAL:
        title = f"finish {name.replace(' ', '_')}_violation_count"
        body = sections.get(title)
        if body is None:
            raise FlowReportError(f"final report has no section '{title}'")
        match = re.fullmatch(rf"{name} violation count (\d+)", body.strip())
        if not match:
            raise FlowReportError(f"{title}: unreadable '{body.strip()}'")
        counts[name] = int(match.group(1))
    return counts


def group_table(lines, where):
    """Worst slack of the 'Group Slack' table that report_checks -format slack_only prints."""
    for index, line in enumerate(lines):
        if line.split() == ["Group", "Slack"]:
            break
    else:
        raise FlowReportError(f"{where}: no group slack table")
    rows = lines[index + 1:]
    if not rows or not re.fullmatch(r"-+", rows[0].strip()):
        raise FlowReportError(f"{where}: group slack table without its rule")
    slacks = []
    for line in rows[1:]:
        if not line.strip():
            break
        words = line.split()
        if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
            raise FlowReportError(f"{where}: unreadable line '{line.strip()}'")
        slacks.append(float(words[1]))
    if not slacks:
        raise FlowReportError(f"{where}: empty group slack table")
    return min(slacks)


def corner_slacks(text):
    """{(corner, check): worst slack} from flow/corner_report.tcl's report."""
    found = {}
    for chunk in re.split(r"^== ", text, flags=re.M)[1:]:
        lines = chunk.splitlines()
        key = tuple(lines[0].split())
        if len(key) != 2 or key[0] not in CORNERS or key[1] not in CHECKS:
            raise FlowReportError(f"unknown corner section '== {lines[0]}'")
        if key in found:
            raise FlowReportError(f"corner section '== {lines[0]}' twice")
        found[key] = group_table(lines[1:], " ".join(key))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowReportError(f"corner report lacks {', '.join(missing)}")
    return found


def figures(work):
    """violations, setup_slack_ns and hold_slack_ns of one flow run in the folder work."""
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    violations = drc_count(read(reports / "5_route_drc.rpt"))
    violations += antenna_count(read(logs / "5_2_route.log"))
    sections = finish_sections(read(reports / "6_finish.rpt"))
    violations += sum(electrical_counts(sections).values())

    # worst of the two corners, held against the final report's own worst paths
    corners = corner_slacks(read(reports / "6_finish_corners.rpt"))
    result = {"violations": violations}
    for check, delay in CHECKS.items():
        worst = min(corners[(corner, check)] for corner in CORNERS)
        title = f"finish report_checks -path_delay {delay}"
        if title not in sections:
            raise FlowReportError(f"final report has no section '{title}'")
        overall = min(path_slacks(sections[title], title))
        if abs(overall - worst) > AGREEMENT_NS:
            raise FlowReportError(f"{check}: worst corner slack {worst} ns, final report {overall} ns")
        result[f"{check}_slack_ns"] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow", help="flow folder, outside the source tree")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports")
    args = parser.parse_args(argv)

    if not args.reports_only:
        env = dict(os.environ, FLOW_WORK=args.work)
        if subprocess.run(["flow/run.sh"], env=env).returncode != 0:
            print("flow: the flow failed", file=sys.stderr)
            return 1
    try:
        result = figures(args.work)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
