"""The sequencer's testbench and reset test in Icarus, printed as failures and reset_unknowns."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = "rtl/tm_sequencer.sv"
BENCH = "tests/logic/tm_sequencer_tb.sv"
RESET = "tests/logic/tm_sequencer_reset_tb.sv"

# the bench's own short parameters, then the ones the RTL is built with
RUNS = {
    "short": {},
    "real": {"LEAD_CYCLES": 32, "TAIL_CYCLES": 50, "COOL_CYCLES": 8192},
}


class LogicError(Exception):
    pass


def summary(text, name):
    """The one 'name = N' line of a simulation's output."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise LogicError(f"{len(found)} '{name} = N' lines in the simulation output")
    return int(found[0])


def simulate(top, sources, folder, label, parameters=None):
    binary = Path(folder) / f"{label}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    compiled = subprocess.run(command + list(sources), capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"{label}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (Path(folder) / f"{label}.log").write_text(output)
    if ran.returncode != 0:
        raise LogicError(f"{label}: vvp exited with {ran.returncode}\n{output[-2000:]}")
    misses = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in misses[:10]:
        print(f"{label}: {line}")
    return output


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")

    failures = 0
    for label, parameters in RUNS.items():
        output = simulate("tm_sequencer_tb", [RTL, BENCH], folder, f"bench_{label}", parameters)
        count = summary(output, "failures")
        print(f"bench, {label} parameters: {count} failed checks")
        failures += count

    output = simulate("tm_sequencer_reset_tb", [RTL, RESET], folder, "reset")
    unknowns = summary(output, "reset_unknowns")
    return failures, unknowns


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "build/logic"
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        failures, unknowns = run(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
