"""Model bench: block simulations, their parameters, the model and one transistor run at a corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from pudex import measure, model, post
from pudex.measure import MeasureError, column, print_figures, read_table
from pudex.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SHAPERS = (ROOT / "spice" / "slow_shaper.spice", ROOT / "spice" / "fast_shaper.spice")
RECORD = "model.json"

# next stage on SLOW_OUT, as in the testbed
SLOW_LOAD = 1e-12

# where each figure of a block is read
RESISTANCE_AT = 1.0
FEEDBACK_RESISTANCE_AT = 10.0
CAPACITANCE_AT = 100e3
SERIES_RESISTANCE_AT = 100e6
INPUT_CAPACITANCE_AT = 300e3
STEP_SETTLED = 100e-9

# detector pulses of the transfer deck, each from its own operating point
PULSE_CHARGES = (10e-15, 25e-15, 40e-15, 55e-15, 70e-15, 100e-15)
PULSE_AT = 200e-9

# large-signal terms of the shaper stages: window from the pulse start, powers of the charge fitted
DYNAMIC_LEAD = 20e-9
DYNAMIC_WINDOW = 1.0e-6
DYNAMIC_POWERS = 4
# 16 us of record for a stage's linear response, which has settled long before its end
RESIDUAL_SAMPLES = 2 ** 15

# band over which the noise at IN is fitted
NOISE_FIT = (100.0, 10e6)

NGSPICE_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                            r"Timestep too small|Unable to open|no such command|Undefined parameter", re.M)

# noise groups: the top-level instance that holds a device, and where the group is referred
NOISE_GROUPS = {
    "in": ("xcsa", "xcsa_filter", "xinject", "xbias", "xfamp", "xfnet", "rsupply", "rpark",
           *(f"rinj{bit}" for bit in range(8))),
    "pz": ("xpzc", "xdiff_net"),
    "diff": ("xdiff_amp", "xref"),
    "bt1": ("xbt1_amp", "xbt1_net"),
    "bt2": ("xbt2_amp", "xbt2_net", "xfilter"),
}


class BenchError(Exception):
    pass


# decks

def flatten(path):
    """A deck's lines with its project includes written out, since the deck runs in the run folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines += flatten(ROOT / words[1])
        else:
            lines.append(line)
    return lines


def drop_stray_nodesets(lines):
    """Nodesets borrowed from a loop bench name some instances that this deck does not have.

    ngspice stops on a nodeset inside a missing instance, so those lines are left out.
    """
    names, depth = set(), 0
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*") or words[0] == "+":
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and not words[0].startswith("."):
            names.update(word for word in words if "=" not in word)
    kept = []
    for line in lines:
        match = re.match(r"\.nodeset v\(([^)]*)\)", line, re.I)
        if match and match[1].split(".")[0].lower() not in names:
            continue
        kept.append(line)
    return kept


# the channel's nodesets renamed for decks that place the channel's blocks at their own top level
CHANNEL_NODESETS = ROOT / "benches" / "nodesets" / "channel.spice"
CHANNEL_NAMES = (("xtb.xdut.xslow.", ""), ("xtb.xdut.xfast.xamp.", "xfamp."), ("xtb.xdut.xfast.xnet.", "xfnet."),
                 ("xtb.xdut.xfast.virt", "vr"), ("xtb.xdut.", ""))


def channel_nodesets():
    """The inject units and the slow shaper's reference filter have no nodesets in the loop benches,
    and Newton then falls back to a power-up transient, so the channel's own are lent to them."""
    lines = []
    for line in CHANNEL_NODESETS.read_text().splitlines():
        match = re.match(r"\.nodeset v\(([^)]*)\)(.*)", line)
        if not match:
            continue
        node = match[1]
        for old, new in CHANNEL_NAMES:
            if node.startswith(old):
                node = new + node[len(old):]
                break
        else:
            if node.startswith("xtb."):
                continue
        lines.append(f".nodeset v({node}){match[2]}")
    return lines


def prefer(first, lines):
    """Nodesets of first, then those of lines for nodes that first leaves out."""
    def node(line):
        return line.split("=")[0].split("(")[-1].rstrip(") ").lower()

    taken = {node(line) for line in first}
    kept = [line for line in lines if not (line.lower().startswith(".nodeset") and node(line) in taken)]
    end = next(index for index, line in enumerate(kept) if line.strip().lower() == ".control")
    return drop_stray_nodesets(kept[:end] + first + kept[end:])


def compose(body_lines, header, netlist):
    title, body = body_lines[0], body_lines[1:]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    lines = [title, header.read_text().rstrip(), f".include {netlist}", *body]
    if not any(line.strip().lower() == ".end" for line in lines):
        lines.append(".end")
    return "\n".join(drop_stray_nodesets(lines)) + "\n"


def operating_point_deck(lines):
    """The circuit of a deck with its analyses replaced by one operating point, written as .ic lines."""
    end = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if end is None:
        raise BenchError("deck has no .control section")
    return lines[:end] + [".control", "* Newton from the nodesets, then source stepping, then a 300 us power-up transient",
                          "optran 1 0 1 50n 300u 20u", "set num_threads=1", "op", "wrnodev operating.ic", ".endc", ".end"]


def own_nodesets(folder, lines):
    """A deck with the node voltages of the blocks' own operating point as nodesets, in place of
    borrowed ones for the same nodes.

    Every ac sweep, noise run and transient solves its operating point again, and where Newton
    fails that costs a power-up transient each time (a minute at the slow corner), so the exact
    solution is handed to all of them.
    """
    path = folder / "operating.ic"
    if not path.is_file():
        raise BenchError(f"missing operating point {path}")
    solved = [line.replace(".ic", ".nodeset", 1) for line in path.read_text().splitlines() if line.startswith(".ic ")]
    if not solved:
        raise BenchError(f"{path}: no node voltages")
    return prefer(solved, lines)


def simulate(name, deck, folder, outputs):
    """Run one deck in the run folder; any error or missing output fails."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = NGSPICE_ERRORS.search(text)
    if done.returncode != 0 or found:
        detail = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}: {detail}; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice wrote no {output} in {name}; see {log}")


# component values

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def network_elements(paths=SHAPERS):
    """Kit resistors and capacitors of each subcircuit: (subcircuit, name, kind, nodes, parameters)."""
    elements = []
    for path in paths:
        subcircuit = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                subcircuit = words[1]
            elif words[0].lower() == ".ends":
                subcircuit = None
            elif subcircuit and words[0][0].lower() == "x":
                kind = next((word for word in words[1:] if word in ("rppd", "cap_cmim", "cparasitic")), None)
                if kind:
                    parameters = dict(word.split("=", 1) for word in words if "=" in word)
                    elements.append((subcircuit, words[0], kind, words[1:3], parameters))
    return elements


def components_deck(elements):
    """Each kit resistor and capacitor alone, at 0.5 V on both ends, driven by 1 V ac at one end."""
    lines = ["* PUDEX model: resistors and capacitors of the shaper networks at the corner"]
    probes = []
    for index, (subcircuit, name, kind, _, parameters) in enumerate(elements):
        if kind == "cparasitic":
            continue
        size = " ".join(f"{key}={value}" for key, value in parameters.items())
        body = " 0" if kind == "rppd" else ""
        lines += [f"* {subcircuit} {name}",
                  f"vdrive{index} a{index} 0 dc 0.5 ac 1",
                  f"x{index} a{index} b{index}{body} {kind} {size}",
                  f"vsense{index} b{index} 0 dc 0.5"]
        probes.append(index)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac dec 1 1 100k"]
    lines += [f"let element{index} = i(vsense{index})" for index in probes]
    lines += ["wrdata components.txt " + " ".join(f"element{index}" for index in probes), ".endc", ".end"]
    return lines


def component_values(elements, folder):
    """Resistance at 1 Hz or capacitance at 100 kHz of every element, by (subcircuit, name)."""
    table, path = measure_table(folder / "components.txt")
    frequency = np.real(column(table, "frequency", path))
    values = {}
    for index, (subcircuit, name, kind, _, parameters) in enumerate(elements):
        if kind == "cparasitic":
            values[subcircuit, name] = spice_number(parameters.get("C", parameters.get("c", "")))
            continue
        current = column(table, f"element{index}", path)
        if kind == "rppd":
            values[subcircuit, name] = 1 / at_frequency(frequency, current, RESISTANCE_AT).real
        else:
            values[subcircuit, name] = at_frequency(frequency, current, CAPACITANCE_AT).imag / (2 * math.pi * CAPACITANCE_AT)
        if not values[subcircuit, name] > 0:
            raise BenchError(f"{subcircuit} {name}: measured value {values[subcircuit, name]:g} is not positive")
    return values


def between(elements, values, subcircuit, kind, nodes):
    """Capacitance, or parallel resistance, of a subcircuit's elements between two of its nodes."""
    chosen = [values[sub, name] for sub, name, element_kind, ends, _ in elements
              if sub == subcircuit and (element_kind == kind or (kind == "cap_cmim" and element_kind == "cparasitic"))
              and {end.upper() for end in ends} == {node.upper() for node in nodes}]
    if not chosen:
        raise BenchError(f"{subcircuit} has no {kind} between {' and '.join(nodes)}")
    if kind == "rppd":
        return 1 / sum(1 / value for value in chosen)
    return sum(chosen)


def networks(elements, values):
    def resistor(subcircuit, *nodes):
        return between(elements, values, subcircuit, "rppd", nodes)

    def capacitor(subcircuit, *nodes):
        return between(elements, values, subcircuit, "cap_cmim", nodes)

    found = {
        "diff": {"r_0": resistor("diff_network", "DIFF", "PZ"), "c_0": capacitor("diff_network", "DIFF", "PZ"),
                 "wire": capacitor("diff_network", "PZ", "VSS")},
        "filter": {"r_o": resistor("output_filter", "IN", "OUT"),
                   "c_o": capacitor("output_filter", "OUT", "VSS") + SLOW_LOAD},
        "fast": {"c_d": capacitor("fast_network", "MID", "CSA_OUT"), "r_1": resistor("fast_network", "MID", "VIRT"),
                 "c_f": capacitor("fast_network", "VIRT", "OUT"), "r_f": resistor("fast_network", "OUT", "VIRT"),
                 "wire": capacitor("fast_network", "VIRT", "VSS")},
    }
    for stage in ("bt1", "bt2"):
        subcircuit = f"{stage}_network"
        found[stage] = {"r_6": resistor(subcircuit, "IN", "VG"), "r_1": resistor(subcircuit, "OUT", "MID"),
                        "r_2": resistor(subcircuit, "MID", "VG"), "c_3": capacitor(subcircuit, "MID", "VSS"),
                        "c_2": capacitor(subcircuit, "OUT", "VG"), "wire": capacitor(subcircuit, "VG", "VSS")}
    return found


# block figures

def measure_table(path):
    try:
        return read_table(path), path
    except MeasureError as error:
        raise BenchError(str(error)) from None


def at_frequency(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz lies outside the sweep")
    return on_grid(frequency, values, at)


def on_grid(frequency, values, grid):
    return model.log_interp(grid, frequency, np.asarray(values, complex))


def fit_amplifier(frequency, loop_gain, beta):
    """A0 and gain-bandwidth (rad/s) of a one-pole amplifier from its loop gain and feedback factor.

    1/A = beta/T = 1/A0 + s/GBW. GBW is fitted by least squares over the band where the loop
    behaves as an integrator: from where its phase first falls past -60 deg to where |T| first
    falls under 3. Above that band the CSA's loop shows a second crossing that one pole cannot
    follow. A0 is the largest |T/beta| below the band.
    """
    magnitude, phase = np.abs(loop_gain), np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * round(phase[0] / 360)
    past_pole = np.nonzero(phase < -60)[0]
    if past_pole.size == 0:
        raise BenchError("loop phase never falls past -60 deg")
    start = past_pole[0]
    low = np.nonzero(magnitude[start:] < 3)[0]
    if low.size == 0:
        raise BenchError("loop gain never falls under 3")
    stop = start + low[0]
    if stop - start < 5:
        raise BenchError("fewer than five points in the loop's integrator band")
    band = slice(start, stop)
    inverse = beta[band] / loop_gain[band]
    omega = 2 * math.pi * frequency[band]
    slope = np.sum(omega * inverse.imag) / np.sum(omega ** 2)
    if slope <= 0:
        raise BenchError("amplifier gain does not fall with frequency")
    a0 = float(np.max(np.abs(loop_gain[:start + 1] / beta[:start + 1])))
    return {"a0": a0, "gbw": 1 / slope}


def csa_figures(folder):
    signal, path = measure_table(folder / "signal.txt")
    frequency = np.real(column(signal, "frequency", path))
    feedback = column(signal, "feedback", path)
    conductance = at_frequency(frequency, feedback, FEEDBACK_RESISTANCE_AT).real
    susceptance = at_frequency(frequency, feedback, CAPACITANCE_AT).imag
    if conductance <= 0 or susceptance <= 0:
        raise BenchError("feedback admittance is not a positive conductance and capacitance")
    r_f, c_f = 1 / conductance, susceptance / (2 * math.pi * CAPACITANCE_AT)

    # R_S is what is left of the impedance where C_PZC is a short, and comes off before the units are read
    impedance = 1 / column(signal, "pzc", path)
    r_s = at_frequency(frequency, impedance, SERIES_RESISTANCE_AT).real
    units = 1 / (impedance - r_s)
    conductance = at_frequency(frequency, units, FEEDBACK_RESISTANCE_AT).real
    susceptance = at_frequency(frequency, units, CAPACITANCE_AT).imag
    if r_s <= 0 or conductance <= 0 or susceptance <= 0:
        raise BenchError("pole-zero network is not a series resistance with a conductance and capacitance")
    pole_zero = {"r_pz": 1 / conductance, "c_pzc": susceptance / (2 * math.pi * CAPACITANCE_AT), "r_s": r_s}

    measured = loop(folder, "csa")
    loop_frequency, y_t = measured["frequency"], measured["input"]
    c_t = at_frequency(loop_frequency, y_t, INPUT_CAPACITANCE_AT).imag / (2 * math.pi * INPUT_CAPACITANCE_AT)
    if c_t <= 0:
        raise BenchError("input admittance of the CSA is not capacitive")
    y_f = 2j * math.pi * loop_frequency * c_f + 1 / r_f
    fitted = fit_amplifier(loop_frequency, measured["loop_gain"], y_f / (y_f + y_t))
    return {"c_f": c_f, "r_f": r_f, "c_t": c_t, "a0": fitted["a0"], "gbw": fitted["gbw"]}, pole_zero


def loop(folder, stage):
    """Loop gain by Tian's two injections, the admittance into the amplifier's input, and the
    transfer from a voltage in series with that input to SLOW_OUT."""
    voltage, path = measure_table(folder / f"loop_{stage}_voltage.txt")
    current, current_path = measure_table(folder / f"loop_{stage}_current.txt")
    frequency = np.real(column(voltage, "frequency", path))
    if not np.allclose(frequency, np.real(column(current, "frequency", current_path))):
        raise BenchError(f"the two sweeps of loop {stage} differ in frequency")
    amplifier_side = column(voltage, "amp", path)
    tv = -column(voltage, "net", path) / amplifier_side
    shunt = column(current, "break", current_path)
    ti = shunt / (1 - shunt)
    return {"frequency": frequency, "loop_gain": (tv * ti - 1) / (2 + tv + ti),
            "input": -column(voltage, "break", path) / amplifier_side, "through": column(voltage, "slow", path)}


def amplifier_input(folder, stage):
    """Loop gain and the capacitance into the amplifier's input."""
    measured = loop(folder, stage)
    frequency = measured["frequency"]
    capacitance = at_frequency(frequency, measured["input"], INPUT_CAPACITANCE_AT).imag / (2 * math.pi * INPUT_CAPACITANCE_AT)
    if capacitance <= 0:
        raise BenchError(f"{stage} amplifier input is not capacitive")
    return frequency, measured["loop_gain"], capacitance


def shaper_figures(folder, values, pole_zero):
    """Each shaper stage's components with its amplifier's gain and bandwidth."""
    stages = {}

    frequency, loop_gain, c_amp = amplifier_input(folder, "diff")
    diff = {"r_0": values["diff"]["r_0"], "c_0": values["diff"]["c_0"], "c_g": values["diff"]["wire"] + c_amp}
    s = 2j * math.pi * frequency
    y_in = model.pole_zero(s, pole_zero)
    y_feedback = s * diff["c_0"] + 1 / diff["r_0"]
    beta = y_feedback / (y_in + y_feedback + s * diff["c_g"])
    fitted = fit_amplifier(frequency, loop_gain, beta)
    stages["diff"] = diff | {"a0": fitted["a0"], "gbw": fitted["gbw"]}

    for stage in ("bt1", "bt2"):
        frequency, loop_gain, c_amp = amplifier_input(folder, stage)
        network = values[stage]
        block = {name: network[name] for name in ("r_6", "r_1", "r_2", "c_3", "c_2")}
        block["c_g"] = network["wire"] + c_amp
        y_in, y_feedback, y_self, y_ground = model.bridged_t(2j * math.pi * frequency, block)
        fitted = fit_amplifier(frequency, loop_gain, y_feedback / (y_in + y_self + y_ground))
        stages[stage] = block | {"a0": fitted["a0"], "gbw": fitted["gbw"]}

    frequency, loop_gain, c_amp = amplifier_input(folder, "fast")
    network = values["fast"]
    fast = {name: network[name] for name in ("c_d", "r_1", "c_f", "r_f")}
    fast["c_g"] = network["wire"] + c_amp
    s = 2j * math.pi * frequency
    y_in = s * fast["c_d"] / (1 + s * fast["r_1"] * fast["c_d"])
    y_feedback = s * fast["c_f"] + 1 / fast["r_f"]
    fitted = fit_amplifier(frequency, loop_gain, y_feedback / (y_in + y_feedback + s * fast["c_g"]))
    stages["fast"] = fast | {"a0": fitted["a0"], "gbw": fitted["gbw"]}
    return stages


# nonlinearity

def normalised_cubic(inputs, outputs):
    """c2, c3 of y = g(u) = u + c2 u^2 + c3 u^3, with u the linear output b1 x, from a fit of
    y = b1 x + b2 x^2 + b3 x^3."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size < 3:
        raise BenchError("a static transfer needs three points or more")
    columns = [inputs, inputs ** 2, inputs ** 3]
    (b1, b2, b3), *_ = np.linalg.lstsq(np.stack(columns, axis=1), outputs, rcond=None)
    if b1 == 0:
        raise BenchError("static transfer has no slope")
    return [float(b2 / b1 ** 2), float(b3 / b1 ** 3)]


def pulse_file(charge):
    """Name that the transfer deck's foreach loop gives the record of one charge."""
    return f"transfer_{charge * 1e15:g}f.txt"


def transfer_pulses(folder):
    """CSA_OUT, DIFF, BT1 and BT2 of each detector pulse of the transfer deck, from their levels before it."""
    pulses = []
    for charge in PULSE_CHARGES:
        table, path = measure_table(folder / pulse_file(charge))
        time = column(table, "time", path)
        if np.max(column(table, "por", path)[time >= PULSE_AT - 0.1e-6]) > post.POR_RELEASED:
            raise BenchError(f"{path}: POR still asserted at the pulse")
        if time[0] > PULSE_AT - DYNAMIC_LEAD or time[-1] < PULSE_AT + DYNAMIC_WINDOW:
            raise BenchError(f"{path}: record does not cover {DYNAMIC_LEAD * 1e9:g} ns before to "
                             f"{DYNAMIC_WINDOW * 1e6:g} us after the pulse")
        waves = {}
        for name in ("csa", "diff", "bt1", "bt2"):
            values = column(table, name, path)
            waves[name] = (time - PULSE_AT, values - np.interp(PULSE_AT - DYNAMIC_LEAD, time, values))
        pulses.append(waves)
    return np.array(PULSE_CHARGES), pulses


def csa_steps(pulses):
    """CSA_OUT steps against charge, 100 ns after each detector pulse."""
    return np.array([np.interp(STEP_SETTLED, *pulse["csa"]) for pulse in pulses])


def dynamic_terms(charges, waveforms, reference, powers=DYNAMIC_POWERS):
    """Waveforms a_2 .. a_powers of y(t) = sum of a_k(t) x^k with x = Q / reference, fitted at each
    sample by least squares over the charges. The linear term a_1 is fitted and left out, since the
    model gives its own linear response."""
    try:
        charges = np.asarray(charges, float)
        waveforms = np.asarray(waveforms, float)
    except ValueError:
        raise BenchError("charges and waveforms must be numbers, one waveform of equal length per charge") from None
    if charges.ndim != 1 or charges.size < powers + 1:
        raise BenchError(f"large-signal terms up to power {powers} need {powers + 1} charges or more")
    if waveforms.ndim != 2 or waveforms.shape[0] != charges.size:
        raise BenchError("one waveform per charge is needed, each of equal length")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(waveforms))):
        raise BenchError("charges and waveforms must be finite")
    if np.any(charges <= 0) or np.unique(charges).size != charges.size:
        raise BenchError("charges must be positive and distinct")
    ratio = charges / reference
    basis = np.stack([ratio ** power for power in range(1, powers + 1)], axis=1)
    terms, *_ = np.linalg.lstsq(basis, waveforms, rcond=None)
    return terms[1:]


def window():
    """Delays from the pulse start at which the large-signal terms are given."""
    return np.arange(-DYNAMIC_LEAD, DYNAMIC_WINDOW + model.STEP / 2, model.STEP)


def residual(before, after, transfer):
    """after less the linear stage's response to before, both (delay, volts) from the pulse start,
    on the window's grid. Outside the window before is taken as zero."""
    delay = window()
    time = delay[0] + np.arange(RESIDUAL_SAMPLES) * model.STEP
    drive = np.interp(time, *before, left=0.0, right=0.0)
    drive[time > delay[-1]] = 0.0
    linear = model.respond(transfer, drive)[:delay.size]
    return np.interp(delay, *after) - linear


def stage_terms(charges, outputs):
    """Large-signal terms of a stage from its output beyond the linear response at each charge, in
    volts at the largest charge."""
    reference = float(np.max(charges))
    terms = dynamic_terms(charges, outputs, reference)
    return {"start": -DYNAMIC_LEAD, "step": model.STEP, "charge": reference, "terms": terms.tolist()}


def large_signal_terms(charges, pulses, stages):
    """Each shaper stage's terms beyond the model's linear stage driven by the node before it, as
    measured. DIFF's own drive is the detector, so its terms hold the CSA's as well."""
    delay = window()
    outputs = {"diff": [np.interp(delay, *pulse["diff"]) for pulse in pulses]}
    for before, stage in (("diff", "bt1"), ("bt1", "bt2")):
        transfer = lambda s, block=stages[stage]: model.bridged_t_stage(s, block)
        outputs[stage] = [residual(pulse[before], pulse[stage], transfer) for pulse in pulses]
    return {stage: stage_terms(charges, waves) for stage, waves in outputs.items()}


# noise

def read_noise(path):
    """Columns of ngspice's noise1 plot as wrdata writes it.

    Some part names hold spaces ("_body thermal noise"), and a few parts and the frequency come
    twice, so a name begins at each word that starts with onoise_, inoise_ or frequency, and the
    first column of a name is kept.
    """
    if not path.is_file():
        raise BenchError(f"missing noise record {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    names = []
    for word in lines[0].split():
        if word.startswith(("onoise_", "inoise_", "frequency")):
            names.append(word)
        elif names:
            names[-1] += " " + word
        else:
            raise BenchError(f"{path}: header starts with {word!r}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: {len(names)} names but rows of another width, or values not finite")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, rows[:, index])
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise BenchError(f"{path}: no {name}")
    return table


def noise_groups(folder):
    """SLOW_OUT noise of each group of devices, V/rtHz, with the total to check them against."""
    table = read_noise(folder / "noise.txt")
    frequency = table["frequency"]
    total = table["onoise_spectrum"]
    devices = {name[len("onoise_"):]: values for name, values in table.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    names = set(devices)
    power = {group: np.zeros_like(frequency) for group in NOISE_GROUPS}
    for name, values in devices.items():
        cuts = [index for index, char in enumerate(name) if char in "_ "]
        if any(name[:cut] in names for cut in cuts):
            continue
        # a device inside a subcircuit is listed as n.XINST.XDEV.MODEL or r.XINST.XDEV.R1
        words = name.split(".")
        instance = words[1] if len(words) > 2 else words[0]
        group = next((group for group, instances in NOISE_GROUPS.items() if instance in instances), None)
        if group is None:
            raise BenchError(f"noise of {name} belongs to no block")
        power[group] += values ** 2
    added = np.sqrt(sum(power.values()))
    if np.max(np.abs(added / total - 1)) > 0.02:
        raise BenchError("device noise does not add up to the total at SLOW_OUT")
    return frequency, {group: np.sqrt(value) for group, value in power.items()}


def refer_noise(folder, csa):
    """Each group's density at its own input: current at IN and PZ, voltage at each amplifier's input."""
    frequency, groups = noise_groups(folder)
    signal, path = measure_table(folder / "signal.txt")
    through = {"in": on_grid(np.real(column(signal, "frequency", path)), column(signal, "slow", path), frequency)}
    current, path = measure_table(folder / "current.txt")
    through["pz"] = on_grid(np.real(column(current, "frequency", path)), column(current, "slow", path), frequency)
    for stage in ("diff", "bt1", "bt2"):
        measured = loop(folder, stage)
        through[stage] = on_grid(measured["frequency"], measured["through"], frequency)
    referred = {group: groups[group] / np.abs(through[group]) for group in groups}

    # White and flicker current, white and flicker voltage on C_T + C_F, fitted in relative terms,
    # each frequency weighted by its share of the output noise (the points are equally spaced in
    # log f, so that share goes as f times the output density squared).
    keep = (frequency >= NOISE_FIT[0]) & (frequency <= NOISE_FIT[1])
    f = frequency[keep]
    power = referred["in"][keep] ** 2
    weight = np.sqrt(f * groups["in"][keep] ** 2)
    weight /= np.max(weight)
    omega = (2 * math.pi * f * (csa["c_t"] + csa["c_f"])) ** 2
    basis = np.stack([np.ones_like(f), 1 / f, omega, omega / f], axis=1) / power[:, None] * weight[:, None]
    # each term is a density, so none may go negative; the scale keeps nnls well conditioned
    scale = np.max(np.abs(basis), axis=0)
    solution, _ = optimize.nnls(basis / scale, weight)
    s_i, k_i, s_v, k_f = (float(value) for value in solution / scale)
    if s_v <= 0 and k_f <= 0:
        raise BenchError("input noise fit finds no voltage noise of the CSA")
    tables = {"frequency": frequency.tolist()} | {name: referred[name].tolist() for name in model.NOISE_TABLES}
    return {"s_i": s_i, "k_i": k_i, "s_v": s_v, "k_f": k_f}, tables


# supply

def supply_injection(folder):
    """Each block's own output per volt on VDD: its node less what the stage before passes on."""
    supply, path = measure_table(folder / "supply.txt")
    frequency = np.real(column(supply, "frequency", path))
    vdd = column(supply, "vdd", path)
    signal, signal_path = measure_table(folder / "signal.txt")
    signal_frequency = np.real(column(signal, "frequency", signal_path))
    nodes = ("csa", "diff", "bt1", "bt2", "slow")
    response = {node: on_grid(signal_frequency, column(signal, node, signal_path), frequency) for node in nodes}
    # per volt at the VDD pin of the block, which sits behind the supply's 0.5 Ohm
    at_node = {node: column(supply, node, path) / vdd for node in nodes}
    own = {"csa": at_node["csa"]}
    for before, node in zip(nodes, nodes[1:]):
        own[node] = at_node[node] - response[node] / response[before] * at_node[before]
    record = {"frequency": frequency.tolist()}
    for node in nodes:
        record[f"{node}_real"] = np.real(own[node]).tolist()
        record[f"{node}_imag"] = np.imag(own[node]).tolist()
    return record


# transistors

def transistor_peak(folder):
    try:
        _, _, time, start, slow, _ = post.detector_pulse(folder, "pulse.txt")
        return measure.pulse_peak(time, slow, start)[0]
    except MeasureError as error:
        raise BenchError(f"transistor run: {error}") from None


# bench

def parameters(folder, elements):
    values = networks(elements, component_values(elements, folder))
    csa, pole_zero = csa_figures(folder)
    stages = shaper_figures(folder, values, pole_zero)
    charges, pulses = transfer_pulses(folder)
    steps = csa_steps(pulses)
    nonlinearity = {"csa": normalised_cubic(charges, steps)}
    swing = {"csa": float(np.max(np.abs(steps)))}
    noise, tables = refer_noise(folder, csa)
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "csa": csa, "pzc": pole_zero, **stages, "filter": values["filter"],
        "nonlinearity": nonlinearity, "swing": swing, "dynamic": large_signal_terms(charges, pulses, stages),
        "noise": noise, "noise_tables": tables,
        "supply": supply_injection(folder),
    }


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the model bench runs under signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return folder, header, netlist


def run(folder, header, netlist):
    elements = network_elements()
    simulate("components", compose(components_deck(elements), header, netlist), folder, ["components.txt"])
    blocks = prefer(channel_nodesets(), compose(flatten(DECKS / "blocks.sp"), header, netlist).splitlines())
    simulate("operating", "\n".join(operating_point_deck(blocks)) + "\n", folder, ["operating.ic"])
    simulate("blocks", "\n".join(own_nodesets(folder, blocks)) + "\n", folder,
             ["noise.txt", "signal.txt", "current.txt", "supply.txt"]
             + [f"loop_{stage}_{part}.txt" for stage in ("csa", "diff", "bt1", "bt2", "fast") for part in ("voltage", "current")])
    transfer = compose(flatten(DECKS / "transfer.sp"), header, netlist).splitlines()
    simulate("transfer", "\n".join(own_nodesets(folder, transfer)) + "\n", folder,
             [pulse_file(charge) for charge in PULSE_CHARGES])
    simulate("pulse", compose(flatten(DECKS / "pulse.sp"), header, netlist), folder, ["pulse.txt"])

    record = parameters(folder, elements)
    model.write_record(record, folder / RECORD)
    figures = model.figures(model.read_record(folder / RECORD))
    transistor = transistor_peak(folder)
    figures = {"peak_error_pct": model.peak_error_pct(figures["model_peak_mv"] * 1e-3, transistor),
               "transistor_peak_mv": transistor * 1e3} | figures
    return figures


def main():
    try:
        figures = run(*environment())
    except (BenchError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
