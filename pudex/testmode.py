"""Test-mode bench: sequencer patterns in Icarus against detector pulses of equal charge."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pudex import post
from pudex.measure import MeasureError, print_figures

ROOT = Path(__file__).resolve().parent.parent
CHARGES_FC = (10, 40)
CYCLE = 100e-9
FIRST_CYCLE = 1.25e-6 + 32 * CYCLE
EDGE_DELAY = 1.3e-9
EDGE_TOLERANCE = 2e-9

# Icarus prints this when ngspice rejects a time step after the sequencer has run ahead to it.
# The sequencer keeps its own time, and its inputs are still from 1.4 us on, so nothing is lost;
# check_edges holds every injection to its clock edge all the same.
ICARUS_AHEAD = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")
SOURCES = (ROOT / "benches" / "testmode_pins.sv", ROOT / "rtl" / "tm_sequencer.sv")


def deck(title, body, header, netlist=None, parameters=None):
    lines = [f"* {title}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    lines += [f".include {ROOT / 'benches' / body}", ".end", ""]
    return "\n".join(lines)


def ngspice(folder, text):
    """Run one deck in its own folder; the output of ngspice goes to run.log there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if not ICARUS_AHEAD.search(line)
              and re.search(r"\berror\b|fatal|timestep too small|aborted", line, re.I)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{folder / 'run.sp'}: ngspice failed (exit {result.returncode}): "
                           + "; ".join(failed[:3]))
    return text


def corner_c_inj(work, header):
    log = ngspice(work / "c_inj", deck("C_INJ at the corner", "testmode_cinj.sp", header))
    values = re.findall(r"^c_inj\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise MeasureError(f"{work / 'c_inj' / 'run.log'}: no single c_inj printed")
    c_inj = float(values[0])
    if not 50e-15 < c_inj < 200e-15:
        raise MeasureError(f"C_INJ of {c_inj:g} F is not near the drawn 100 fF")
    return c_inj


def compile_sequencer(work):
    vvp = work / "tm_sequencer.vvp"
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not on PATH")
    result = subprocess.run(["iverilog", "-g2012", "-s", "testmode_pins", "-o", str(vvp), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def run_case(work, name, parameters, vvp, header, netlist):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(vvp, folder / "tm_sequencer.vvp")
    ngspice(folder, deck(f"PUDEX test mode, {name}", "testmode.sp", header, netlist, parameters))
    record = folder / "record.txt"
    if not record.is_file():
        raise MeasureError(f"{folder}: ngspice wrote no record.txt")
    shutil.move(record, work / f"{name}.txt")


def check_edges(edges, pattern):
    """Each injection must rise at its own pattern cycle's clock edge, after the bridge delay."""
    for cycle, bit in enumerate(pattern):
        if bit != "1":
            continue
        expected = FIRST_CYCLE + cycle * CYCLE + EDGE_DELAY
        if cycle not in edges:
            raise MeasureError(f"pattern {pattern}: inj{cycle} never rises")
        if abs(edges[cycle] - expected) > EDGE_TOLERANCE:
            raise MeasureError(f"pattern {pattern}: inj{cycle} rises at {edges[cycle] * 1e9:.2f} ns, "
                               f"not at {expected * 1e9:.2f} ns")


def bits(pattern):
    return {f"b{7 - index}": int(bit) for index, bit in enumerate(pattern)}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not work.is_dir() or not header or not netlist:
        print("error: testmode needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        vvp = compile_sequencer(work)
        c_inj = corner_c_inj(work, header)
        print(f"c_inj_ff = {c_inj * 1e15:.6g}")

        # Icarus runs once per process, so each playback and each detector pulse is an ngspice
        # run of its own. The netlist and seed are the same in each, and so is the mismatch draw.
        for charge in CHARGES_FC:
            step = round(charge * 1e-15 / 100e-15, 6)
            for pattern in post.PATTERNS:
                parameters = {"qdet": 0, "step": step, "fire": 1, **bits(pattern)}
                run_case(work, f"pattern_{pattern}_{charge}fc", parameters, vvp, header, netlist)
            parameters = {"qdet": c_inj * step, "step": step, "fire": 0, **bits("00000000")}
            run_case(work, f"detector_{charge}fc", parameters, vvp, header, netlist)
        for charge in CHARGES_FC:
            for pattern in post.PATTERNS:
                check_edges(post.pattern_record(work, pattern, f"{charge}fc")[2], pattern)
        figures = post.testmode(work)
    except MeasureError as error:
        print(f"error: testmode: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
