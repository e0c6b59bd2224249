"""Parallel fingers of an extracted netlist merged into one device each, for simulation speed.

Magic writes every finger of a transistor as its own device: the drawn charge amplifier has
about 1,400 of them where its schematic has 60, and each one costs a PSP evaluation at every
time step. Fingers with the same model, size, gate, bulk and pair of source and drain nets are
one device with m equal to their count. The kit scales a transistor's mismatch with
1/sqrt(m w l), so the merged device draws the sigma of the fingers' sum. Junction areas and
perimeters are the fingers' means per side, so that m times them is the drawn total. Every
other line, the wiring capacitors among them, is kept as it is.

    python3 -m pudex.merge EXTRACTED.spice MERGED.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SIDE = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, 95f -> 9.5e-14."""
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"unreadable number {text!r}")
    scale = SUFFIX[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def lines_of(text):
    """Logical lines, with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def merge(text):
    """The netlist text with parallel fingers merged, and (fingers, devices) counted."""
    groups = OrderedDict()
    body = []
    fingers = 0
    subckts = 0
    for line in lines_of(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckts += 1
        if subckts > 1:
            raise MergeError("more than one subcircuit: merge a flat extraction only")
        if len(words) < 6 or words[0][0] not in "xX" or not MOS.match(words[5]):
            body.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = OrderedDict()
        for word in words[6:]:
            if "=" not in word:
                raise MergeError(f"{words[0]}: parameter without a value: {word!r}")
            name, text_value = word.split("=", 1)
            params[name.lower()] = text_value
        for name in ("w", "l"):
            if name not in params:
                raise MergeError(f"{words[0]}: no {name}")
        count = value(params.pop("m", "1"))
        sides = {name: value(params.pop(name, "0")) for name in SIDE}
        key = (model, gate, bulk, frozenset((drain, source)), tuple(params.items()))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "params": params, "m": 0.0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(body)}
            body.append(None)
        group = groups[key]
        same = drain == group["drain"]
        group["ad"] += count * sides["ad" if same else "as"]
        group["as"] += count * sides["as" if same else "ad"]
        group["pd"] += count * sides["pd" if same else "ps"]
        group["ps"] += count * sides["ps" if same else "pd"]
        group["m"] += count
        fingers += count
    if subckts != 1:
        raise MergeError("no subcircuit in the extracted netlist")
    for number, group in enumerate(groups.values()):
        m = group["m"]
        sizes = " ".join(f"{name}={group[name] / m:.6g}" for name in SIDE)
        rest = " ".join(f"{name}={text_value}" for name, text_value in group["params"].items())
        body[group["at"]] = (f"XM{number} {group['drain']} {group['gate']} {group['source']} "
                             f"{group['bulk']} {group['model']} {sizes} {rest} m={m:g}")
    return "\n".join(body) + "\n", int(fingers), len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"missing extracted netlist {source}", file=sys.stderr)
        return 1
    try:
        text, fingers, devices = merge(source.read_text())
    except MergeError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"{source}: no transistor found", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(f"* merged from {source.name} by pudex.merge: {fingers} fingers, "
                             f"{devices} devices\n" + text)
    print(f"{argv[2]}: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
