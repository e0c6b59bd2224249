"""Figures of one bench run, printed as "name = value" from the files its deck wrote."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pudex import measure
from pudex.measure import MeasureError, column, read_table

SUPPLY_SINE = 0.010
POR_RELEASED = 0.2
PSR_BAND = (100e3, 5e6)
CSA_GAIN_AT = 100e3
OVERLOAD_TOLERANCE = 1e-3
OVERLOAD_STAGES = ("csa", "diff", "bt1", "slow", "fast")
FEEDBACK_RESISTANCE_AT = 10.0
FEEDBACK_CAPACITANCE_AT = 100e3
NOISE_SPLIT = 1e3

# instance paths inside the channel by block group, for the noise by device
NOISE_GROUPS = {
    "csa": ("xcsa", "xcsa_filter"),
    "pzc_differentiator_network": ("xpzc", "xslow.xdiff_net"),
    "shaper_amplifiers": ("xslow.xdiff_amp", "xslow.xbt1_amp", "xslow.xbt2_amp"),
    "shaper_resistors_output_filter": ("xslow.xbt1_net", "xslow.xbt2_net", "xslow.xfilter"),
    "bias_references": ("xbias", "xslow.xref"),
    "injection": ("xinject",),
    "fast_path": ("xfast",),
}


def extracted(folder, cell="csa"):
    """Whether the run simulated the cell's extracted layout rather than its schematic.

    Magic writes wiring capacitance as plain C elements, while the schematic netlist holds only
    kit capacitors, which are subcircuit instances.
    """
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"missing cell netlist {path}")
    body, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            break
        elif inside:
            body.append(line)
    if not inside:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return any(line[:1] in "Cc" for line in body)


def load(folder, name):
    path = Path(folder) / name
    return read_table(path), path


def edge_times(time, signal, threshold):
    """Times at which the signal rises through the threshold."""
    above = signal > threshold
    return time[1:][~above[:-1] & above[1:]]


def pulse_start(time, current):
    """Start of a detector pulse: first sample above 1% of its peak current."""
    hits = np.nonzero(np.abs(current) > 0.01 * np.max(np.abs(current)))[0]
    if hits.size == 0 or np.max(np.abs(current)) == 0:
        raise MeasureError("no detector pulse in the record")
    return float(time[hits[0]])


def pulse_charge(time, current):
    return float(np.trapezoid(current, time))


def detector_pulse(folder, name, signal="slow"):
    table, path = load(folder, name)
    time = column(table, "time", path)
    current = column(table, "idet", path)
    start = pulse_start(time, current)
    if np.max(column(table, "por", path)[time >= start - 0.5e-6]) > POR_RELEASED:
        raise MeasureError(f"{path}: POR still asserted at the pulse, so the boosters are held in reset")
    return table, path, time, start, column(table, signal, path), pulse_charge(time, current)


# benches

def channel(folder):
    table, path, time, start, slow, _ = detector_pulse(folder, "pulse.txt")
    peak, _, _ = measure.pulse_peak(time, slow, start)
    fast_peak, _, _ = measure.pulse_peak(time, column(table, "fast", path), start)
    return {"slow_peak_mv": peak * 1e3, "fast_peak_mv": fast_peak * 1e3}


def pulse(folder):
    _, _, time, start, slow, _ = detector_pulse(folder, "pulse.txt")
    return {"tpeak_ns": measure.peaking_time(time, slow, start) * 1e9,
            "undershoot_pct": measure.undershoot_pct(time, slow, start)}


def fast(folder):
    _, _, time, start, signal, _ = detector_pulse(folder, "pulse.txt", "fast")
    peak, _, _ = measure.pulse_peak(time, signal, start)
    return {"tpeak_ns": measure.peaking_time(time, signal, start) * 1e9, "peak_mv": peak * 1e3}


def linearity(folder):
    files = sorted(Path(folder).glob("linearity_*.txt"))
    if len(files) < 3:
        raise MeasureError(f"{folder}: fewer than three linearity_*.txt records")
    charges, peaks = [], []
    for path in files:
        _, _, time, start, slow, charge = detector_pulse(folder, path.name)
        charges.append(charge)
        peaks.append(measure.pulse_peak(time, slow, start)[0])
    order = np.argsort(charges)
    charges, peaks = np.array(charges)[order], np.array(peaks)[order]
    # INL counts only on the extracted amplifier, so a schematic run prints it under another name
    name = "inl_pct" if extracted(folder) else "inl_schematic_pct"
    return {name: measure.inl_pct(charges, peaks),
            "gain_mv_per_fc": float(np.polyfit(charges * 1e15, peaks * 1e3, 1)[0])}


def gain_v_per_c(folder):
    _, _, time, start, slow, charge = detector_pulse(folder, "pulse.txt")
    if charge <= 0:
        raise MeasureError("detector pulse carries no positive charge")
    return measure.pulse_peak(time, slow, start)[0] / charge


def noise(folder):
    table, path = load(folder, "noise.txt")
    frequency = column(table, "frequency", path)
    density = np.abs(column(table, "onoise_spectrum", path))
    enc, low_pct, above = measure.enc_split(frequency, density, gain_v_per_c(folder), NOISE_SPLIT)
    # ENC counts only on the extracted amplifier, so a schematic run prints it under another name
    name = "enc_e" if extracted(folder) else "enc_schematic_e"
    return {name: enc, "enc_low_pct": low_pct, name.replace("enc", "enc_above_1k"): above}


def noise_group(path):
    """The block group of a device path such as xslow.xbt1_amp.xmn1, or "bench" outside the channel."""
    if not path.startswith("xtb.xdut."):
        return "bench"
    inside = path.removeprefix("xtb.xdut.")
    for group, prefixes in NOISE_GROUPS.items():
        if any(inside == prefix or inside.startswith(prefix + ".") for prefix in prefixes):
            return group
    raise MeasureError(f"device {path} belongs to no noise group")


def device_path(name):
    """The instance path of a device in a noise summary.

    ngspice puts the element letter in front (n.xtb.xdut.xcsa.xm5.nsg13_lv_nmos) and the kit's
    subcircuits add their inner element (nsg13_lv_nmos, nr1 of rppd, r1 of cap_cmim), so that
    example is xtb.xdut.xcsa.xm5.
    """
    path = re.sub(r"^[a-z]\.", "", name)
    return re.sub(r"(\.x[^.]+)\.(nsg13_lv_nmos|nsg13_lv_pmos|nr1|r1)$", r"\1", path)


def noise_devices(folder):
    """ENC of each group of blocks and of each device, largest first, each in quadrature."""
    summary = measure.read_summary(Path(folder) / "devices.txt")
    devices = measure.device_noise(summary)
    scale = 1 / (gain_v_per_c(folder) * measure.ELECTRON)
    groups = dict.fromkeys(list(NOISE_GROUPS) + ["bench"], 0.0)
    by_device = {}
    for name, value in devices.items():
        path = device_path(name)
        groups[noise_group(path)] += value ** 2
        by_device[path.removeprefix("xtb.xdut.")] = value
    figures = {"enc_total_e": summary["onoise_total"] * scale}
    for group, power in groups.items():
        figures[f"enc_group_{group}_e"] = math.sqrt(power) * scale
    for path, value in sorted(by_device.items(), key=lambda item: -item[1]):
        figures[f"enc_{path}_e"] = value * scale
    return figures


def supply(folder):
    table, path = load(folder, "supply.txt")
    frequency = np.real(column(table, "frequency", path))
    ratio = np.abs(column(table, "slow", path)) / np.abs(column(table, "vdd", path))
    band = (frequency >= PSR_BAND[0] * 0.999) & (frequency <= PSR_BAND[1] * 1.001)
    if band.sum() < 7:
        raise MeasureError(f"{path}: fewer than seven frequencies in the supply band")
    worst = int(np.argmax(np.where(band, ratio, -1)))
    charge = ratio[worst] * SUPPLY_SINE / gain_v_per_c(folder)
    return {"psr_fc": charge * 1e15, "psr_worst_hz": float(frequency[worst])}


PATTERNS = ("10000000", "11000000", "10100000")
PULSE_WINDOW = 2e-6


def window(time, signal, start):
    """The record up to PULSE_WINDOW after start, so that the end of a pattern stays out of the peak."""
    keep = time <= start + PULSE_WINDOW
    return time[keep], signal[keep]


def pattern_record(folder, pattern, charge):
    """Slow output of one playback and the rising edge of each pattern bit, checked against the pattern.

    Bit k of the pattern (MSB first) must rise exactly once if set and never if clear, each set bit
    after the one before it, and POR must stay released over the whole record.
    """
    table, path = load(folder, f"pattern_{pattern}_{charge}.txt")
    time = column(table, "time", path)
    if np.max(column(table, "por", path)) > POR_RELEASED:
        raise MeasureError(f"{path}: POR asserted during the pattern")
    threshold = 0.5 * np.max(column(table, "vdd", path))
    edges = {}
    for bit, value in enumerate(pattern):
        rising = edge_times(time, column(table, f"inj{bit}", path), threshold)
        if rising.size != int(value):
            raise MeasureError(f"{path}: inj{bit} rises {rising.size} times, pattern {pattern} asks {value}")
        if rising.size:
            edges[bit] = float(rising[0])
    order = [edges[bit] for bit in sorted(edges)]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise MeasureError(f"{path}: pattern bits do not rise in order")
    return time, column(table, "slow", path), edges


def testmode(folder):
    """Injection peaks against detector peaks of this corner's C_INJ times the step.

    For each charge (the suffix of detector_*.txt) the first injection is read from the single pulse
    10000000 against the baseline before it, and the second injections of 11000000 and 10100000 from
    each record less the record of the single pulse.
    """
    charges = sorted(path.stem[len("detector_"):] for path in Path(folder).glob("detector_*.txt"))
    if not charges:
        raise MeasureError(f"{folder}: no detector_*.txt records")
    figures, errors = {}, []
    for charge in charges:
        _, _, time, start, slow, _ = detector_pulse(folder, f"detector_{charge}.txt")
        reference = measure.pulse_peak(*window(time, slow, start), start)[0]

        records = {pattern: pattern_record(folder, pattern, charge) for pattern in PATTERNS}
        single_time, single_slow, single_edges = records["10000000"]
        peaks = {"single": measure.pulse_peak(*window(single_time, single_slow, single_edges[0]), single_edges[0])[0]}
        for pattern, bit in (("11000000", 1), ("10100000", 2)):
            time, slow, edges = records[pattern]
            if abs(edges[0] - single_edges[0]) > 5e-9:
                raise MeasureError(f"pattern {pattern} at {charge} starts apart from the single pulse")
            difference = slow - np.interp(time, single_time, single_slow)
            peaks[f"second_{pattern}"] = measure.pulse_peak(*window(time, difference, edges[bit]), edges[bit])[0]

        for label, peak in peaks.items():
            error = (peak / reference - 1) * 100
            figures[f"error_{label}_{charge}_pct"] = error
            errors.append(abs(error))
    figures["error_pct"] = max(errors)
    return figures


def pulse_starts(time, current):
    """Start of every detector pulse: each rise through 1% of the largest current."""
    if np.max(np.abs(current)) == 0:
        raise MeasureError("no detector pulse in the record")
    return edge_times(time, np.abs(current), 0.01 * np.max(np.abs(current)))


def recovery(time, signal, start, end, tolerance=OVERLOAD_TOLERANCE):
    """Time after start at which the signal is back within tolerance of its level before start.

    Returns None where it is still outside at end, together with the remaining offset.
    """
    level = measure.baseline(time, signal, start)
    window = (time >= start) & (time < end)
    if window.sum() < 3:
        raise MeasureError("too few samples between the overload and the next pulse")
    outside = np.nonzero(window & (np.abs(signal - level) > tolerance))[0]
    if outside.size == 0:
        return 0.0, 0.0
    last = outside[-1]
    if last >= np.nonzero(window)[0][-1]:
        return None, abs(float(signal[last] - level))
    return float(time[last + 1] - start), 0.0


def overload(folder):
    """Recovery of each stage from an overload, and 40 fC peaks after it against a clean one."""
    figures = {}
    _, clean_path, clean_time, clean_start, clean_slow, _ = detector_pulse(folder, "clean.txt")
    clean_table = read_table(clean_path)
    reference = {"slow": measure.pulse_peak(clean_time, clean_slow, clean_start)[0],
                 "fast": measure.pulse_peak(clean_time, column(clean_table, "fast", clean_path), clean_start)[0]}

    table, path = load(folder, "overload.txt")
    time = column(table, "time", path)
    starts = pulse_starts(time, column(table, "idet", path))
    if starts.size != 3:
        raise MeasureError(f"{path}: {starts.size} detector pulses, three expected (overload and two after it)")
    if np.max(column(table, "por", path)[time >= starts[0] - 0.5e-6]) > POR_RELEASED:
        raise MeasureError(f"{path}: POR asserted during the record")

    for stage in OVERLOAD_STAGES:
        # the window closes with the baseline window of the next pulse
        delay, offset = recovery(time, column(table, stage, path), starts[0], starts[1] - 0.5e-6)
        if delay is None:
            figures[f"unrecovered_{stage}_mv"] = offset * 1e3
        else:
            figures[f"recovery_{stage}_us"] = delay * 1e6

    for label, start in (("soon", starts[1]), ("late", starts[2])):
        near = (time >= start - 1e-6) & (time <= start + 4e-6)
        figures[f"{label}_after_us"] = (start - starts[0]) * 1e6
        for signal in ("slow", "fast"):
            peak = measure.pulse_peak(time[near], column(table, signal, path)[near], start)[0]
            figures[f"{signal}_{label}_error_pct"] = (peak / reference[signal] - 1) * 100
    return figures


def power(folder):
    table, path = load(folder, "power.txt")
    time = column(table, "time", path)
    watts = column(table, "vdd", path) * column(table, "idd", path)
    settled = time >= time[-1] / 2
    if settled.sum() < 3:
        raise MeasureError(f"{path}: too few samples in the second half")
    return {"power_mw": float(np.trapezoid(watts[settled], time[settled]) / np.ptp(time[settled])) * 1e3}


def released(time, por):
    """Time at which POR last falls through its release level."""
    falling = np.nonzero((por[:-1] > POR_RELEASED) & (por[1:] <= POR_RELEASED))[0]
    if falling.size == 0 or por[-1] > POR_RELEASED:
        raise MeasureError("POR never releases in the record")
    return float(time[falling[-1] + 1])


def startup(folder):
    """Settling of the bias currents and CSA nodes, and how far the top plates sit from VPARK."""
    table, path = load(folder, "startup.txt")
    time = column(table, "time", path)
    tops = [name for name in table if name.startswith("top")]
    if len(tops) != 8:
        raise MeasureError(f"{path}: {len(tops)} top-plate columns, eight expected")
    parking = set(tops) | {"por", "vpark"}
    currents = [name for name in table if name.startswith("ib_")]
    nodes = [name for name in table if name not in currents and name not in parking and name != "time"]
    if not currents or not nodes:
        raise MeasureError(f"{path}: needs ib_* currents and CSA node voltages")
    bias = max(measure.settle_time(time, table[name], 0.05 * abs(table[name][-1])) for name in currents)
    csa = max(measure.settle_time(time, table[name], 0.010) for name in nodes)

    after = time >= released(time, column(table, "por", path))
    vpark = column(table, "vpark", path)[after]
    park_error = max(np.max(np.abs(table[name][after] - vpark)) for name in tops)
    return {"bias_us": bias * 1e6, "csa_us": csa * 1e6, "park_error_mv": park_error * 1e3}


def feedback(folder):
    """R_F from the feedback conductance at 10 Hz and C_F from its susceptance at 100 kHz."""
    table, path = load(folder, "feedback.txt")
    frequency = np.real(column(table, "frequency", path))
    admittance = column(table, "admittance", path)
    if not np.iscomplexobj(admittance):
        raise MeasureError(f"{path}: admittance is not complex")
    if not (frequency[0] <= FEEDBACK_RESISTANCE_AT and FEEDBACK_CAPACITANCE_AT <= frequency[-1]):
        raise MeasureError(f"{path}: the sweep must span {FEEDBACK_RESISTANCE_AT:g} to {FEEDBACK_CAPACITANCE_AT:g} Hz")
    log_frequency = np.log(frequency)
    conductance = np.interp(math.log(FEEDBACK_RESISTANCE_AT), log_frequency, admittance.real)
    susceptance = np.interp(math.log(FEEDBACK_CAPACITANCE_AT), log_frequency, admittance.imag)
    if conductance <= 0 or susceptance <= 0:
        raise MeasureError(f"{path}: feedback admittance is not a positive conductance and capacitance")
    return {"rf_mohm": 1e-6 / conductance, "cf_ff": susceptance / (2 * math.pi * FEEDBACK_CAPACITANCE_AT) * 1e15}


def loop(folder, gain_at=None, corner=False):
    table, path = load(folder, "loop.txt")
    frequency = np.real(column(table, "frequency", path))
    loop_gain = column(table, "loop_gain", path)
    if not np.iscomplexobj(loop_gain):
        raise MeasureError(f"{path}: loop_gain is not complex")
    margin, unity = measure.phase_margin(frequency, loop_gain)
    figures = {"pm_deg": margin, "unity_hz": unity}
    if gain_at:
        figures["gain_db"] = measure.gain_db_at(frequency, loop_gain, gain_at)
    if corner:
        figures["gain_db"] = measure.in_band_gain_db(loop_gain)
        figures["corner_hz"] = measure.low_corner(frequency, loop_gain)
    return figures


BENCHES = {
    "channel": channel, "pulse": pulse, "fast": fast, "linearity": linearity, "noise": noise,
    "noise_devices": noise_devices, "overload": overload, "supply": supply, "testmode": testmode,
    "power": power, "startup": startup, "feedback": feedback,
    "loop": loop, "loop_csa": lambda folder: loop(folder, gain_at=CSA_GAIN_AT),
    "loop_boost": lambda folder: loop(folder, corner=True),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        figures = BENCHES[args.bench](args.folder)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
