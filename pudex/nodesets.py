"""Nodesets at each sign-off corner, chosen in the deck by the supply.

Newton's method finds no operating point of the channel from scratch (the quasi-floating
booster gates and the POR latch), so ngspice falls back to a 300 us power-up transient, about
a minute for every analysis. Started from the operating point of the same corner, Newton
converges in a few iterations. A file written here holds one .nodeset for each node, whose
value is the tt, slow or fast corner's, picked by vdd (1.2, 1.08 and 1.32 V). The channel
benches share one file, written from the channel bench, for the nodes of the testbed instance
xtb and the bench nets that they all name alike; each loop bench has its own, for all its
nodes. A nodeset only starts the iteration: the operating point is still solved for, and where
it fails ngspice still falls back to the transient. Nodes inside the drawn CSA carry the names of its layout's labels, so a
run on the CSA's schematic (signoff sim --schematic) finds nodesets on nodes it lacks, and there
Newton fails and the transient stands in.

    python3 -m pudex.nodesets deck BENCH.sp OUT.sp           the bench with an operating point only
    python3 -m pudex.nodesets write RUNS OUT.spice [testbed]  nodesets from RUNS/{tt,slow,fast}/nodes.txt

The deck's operating point is written by ngspice's wrnodev to nodes.txt in its run folder.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
BENCH_NETS = ("supply", "vdd", "in", "slow_out", "fast_out", "vinjh", "vinjl", "park") + tuple(
    f"inj{bit}" for bit in range(8))
LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")


class NodesetError(Exception):
    pass


def read_nodes(path):
    """Node voltages from a wrnodev file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise NodesetError(f"missing operating point file {path}")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = LINE.match(line)
        if not found:
            raise NodesetError(f"{path}:{number}: unreadable line {line!r}")
        try:
            volts = float(found.group(2))
        except ValueError:
            raise NodesetError(f"{path}:{number}: unreadable voltage {found.group(2)!r}") from None
        if not math.isfinite(volts) or abs(volts) > 5:
            raise NodesetError(f"{path}:{number}: {found.group(1)} at {volts} V")
        nodes[found.group(1)] = volts
    if not nodes:
        raise NodesetError(f"{path}: no node voltage")
    return nodes


OP_CONTROL = """.control
set num_threads=1
* Newton from the nodesets; where it fails, source stepping and the 300 us power-up transient of
* every bench
optran 1 0 1 50n 300u 20u
op
wrnodev nodes.txt
let vdd_v = v(vdd)
print vdd_v
.endc
"""


def op_deck(text):
    """A bench deck with its control sections replaced by an operating point written to a file."""
    out = []
    inside = False
    sections = 0
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            if inside:
                raise NodesetError("a .control inside a .control")
            inside = True
            sections += 1
            continue
        if word == ".endc":
            if not inside:
                raise NodesetError(".endc without .control")
            inside = False
            continue
        if not inside:
            out.append(line)
    if inside or sections == 0:
        raise NodesetError("no closed .control section in the bench")
    while out and out[-1].strip().lower() in ("", ".end"):
        out.pop()
    # the first line stays the title
    out.insert(1, "* at its operating point only, written by pudex/nodesets.py")
    return "\n".join(out) + "\n\n" + OP_CONTROL + "\n.end\n"


def kept(name, testbed):
    """A kit subcircuit's inner node (x1.1, a MIM's) is left out: ngspice can't parse a nodeset on it."""
    if any(part[:1].isdigit() for part in name.split(".")):
        return False
    return not testbed or name in BENCH_NETS or name.startswith("xtb.")


def nodeset_lines(by_corner, testbed=False):
    """One .nodeset line for each kept node, its value chosen by vdd."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise NodesetError(f"no operating point for {', '.join(missing)}")
    names = [name for name in by_corner["tt"] if kept(name, testbed)]
    for corner in CORNERS[1:]:
        absent = [name for name in names if name not in by_corner[corner]]
        if absent:
            raise NodesetError(f"{corner} lacks {len(absent)} nodes, first {absent[0]}")
    for net in BENCH_NETS if testbed else ("vdd",):
        if net not in [name.lower() for name in names]:
            raise NodesetError(f"bench net {net} missing from the operating point")
    tt, slow, fast = (by_corner[corner] for corner in CORNERS)
    return [f".nodeset v({name})={{vdd<1.14 ? {slow[name]:.6g} : vdd>1.26 ? {fast[name]:.6g} "
            f": {tt[name]:.6g}}}" for name in names]


def main(argv):
    usage = "usage: python3 -m pudex.nodesets deck BENCH.sp OUT.sp | write RUNS OUT.spice [testbed]"
    try:
        if len(argv) == 4 and argv[1] == "deck":
            source = Path(argv[2])
            if not source.is_file():
                raise NodesetError(f"missing bench {source}")
            Path(argv[3]).write_text(op_deck(source.read_text()))
            return 0
        if len(argv) in (4, 5) and argv[1] == "write" and argv[4:] in ([], ["testbed"]):
            folder = Path(argv[2])
            testbed = argv[4:] == ["testbed"]
            by_corner = {corner: read_nodes(folder / corner / "nodes.txt") for corner in CORNERS}
            lines = nodeset_lines(by_corner, testbed)
            head = [f"* Generated by pudex/nodesets.py (make nodesets) from the operating point of "
                    f"{folder.name} at", "* tt, slow and fast; do not edit. Values in V, chosen by vdd."]
            Path(argv[3]).write_text("\n".join(head + lines) + "\n")
            print(f"{argv[3]}: {len(lines)} nodesets")
            return 0
    except NodesetError as error:
        print(error, file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
