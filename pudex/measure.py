"""Pulse, loop and noise figures from the waveforms that the benches write."""

import math
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(Exception):
    pass


def print_figures(figures):
    """Figures as the "name = number" lines that signoff reads; 0 for the exit status."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# ngspice wrdata tables

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: NaN or infinite values")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no vector named {name} (has {', '.join(table)})")
    return table[name]


# pulse shape

def baseline(time, signal, start, window=0.5e-6):
    """Median level over a window just before the pulse starts."""
    before = signal[(time < start) & (time >= start - window)]
    if before.size < 3:
        raise MeasureError("fewer than three samples before the pulse")
    return float(np.median(before))


def pulse_peak(time, signal, start):
    """Peak above the baseline, and its time, for a positive pulse after start.

    The peak is refined with a parabola through the three samples around it.
    """
    level = baseline(time, signal, start)
    after = time >= start
    excursion = signal - level
    index = int(np.argmax(np.where(after, excursion, -np.inf)))
    height = excursion[index]
    if height <= 0 or -np.min(excursion[after]) > 0.5 * height:
        raise MeasureError("no positive pulse after the start (wrong polarity or no signal)")

    peak_time, peak = time[index], height
    if 0 < index < len(time) - 1:
        t0, t1, t2 = time[index - 1:index + 2]
        y0, y1, y2 = excursion[index - 1:index + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
        b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                c = y1 - a * t1 * t1 - b * t1
                peak_time, peak = vertex, a * vertex * vertex + b * vertex + c
    return float(peak), float(peak_time), level


def peaking_time(time, signal, start, fraction=0.01):
    """Time from the last rising crossing of fraction x peak to the peak."""
    peak, peak_time, level = pulse_peak(time, signal, start)
    threshold = fraction * peak
    excursion = signal - level

    # last crossing from below before the peak
    above = excursion >= threshold
    crossings = np.nonzero(~above[:-1] & above[1:] & (time[1:] <= peak_time) & (time[1:] >= start))[0]
    if crossings.size == 0:
        raise MeasureError("pulse never crosses its threshold from below")
    k = crossings[-1]
    t_cross = time[k] + (threshold - excursion[k]) * (time[k + 1] - time[k]) / (excursion[k + 1] - excursion[k])
    return float(peak_time - t_cross)


def undershoot_pct(time, signal, start):
    """Deepest excursion below the baseline after the peak, in % of the peak."""
    peak, peak_time, level = pulse_peak(time, signal, start)
    tail = signal[time > peak_time] - level
    if tail.size < 3:
        raise MeasureError("no samples after the peak")
    return float(max(0.0, -np.min(tail)) / peak * 100)


# transfer figures

def inl_pct(charges, peaks):
    """Largest deviation from the least-squares line, in % of the line's value at the largest charge."""
    charges = np.asarray(charges, float)
    peaks = np.asarray(peaks, float)
    if charges.size < 3 or charges.size != peaks.size:
        raise MeasureError("linearity needs at least three charges, each with a peak")
    slope, offset = np.polyfit(charges, peaks, 1)
    if slope <= 0:
        raise MeasureError("output does not grow with charge")
    full_scale = slope * charges.max() + offset
    return float(np.max(np.abs(peaks - (slope * charges + offset))) / full_scale * 100)


def enc_electrons(frequency, density, volts_per_coulomb):
    """Output rms noise over the pulse gain, in electrons.

    density is the output noise in V/rtHz over frequency, integrated by trapezoids.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise spectrum needs ten or more rising frequencies")
    if volts_per_coulomb <= 0:
        raise MeasureError("pulse gain must be positive")
    variance = np.trapezoid(density ** 2, frequency)
    return float(math.sqrt(variance) / (volts_per_coulomb * ELECTRON))


def enc_split(frequency, density, volts_per_coulomb, split):
    """ENC in electrons, the share of the noise power below split in %, and ENC above split.

    The density at split is interpolated on log axes, so the two bands add to the whole.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    total = enc_electrons(frequency, density, volts_per_coulomb)
    if not frequency[0] < split < frequency[-1]:
        raise MeasureError(f"{split:g} Hz lies outside the noise spectrum")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError("noise spectrum needs positive frequencies and densities")
    at_split = math.exp(np.interp(math.log(split), np.log(frequency), np.log(density)))
    low = frequency < split
    low_variance = np.trapezoid(np.append(density[low], at_split) ** 2, np.append(frequency[low], split))
    high_variance = np.trapezoid(np.insert(density[~low], 0, at_split) ** 2, np.insert(frequency[~low], 0, split))
    share = low_variance / (low_variance + high_variance) * 100
    above = math.sqrt(high_variance) / (volts_per_coulomb * ELECTRON)
    return total, float(share), float(above)



def read_summary(path):
    """Lines "name = value" of an ngspice print, such as the noise2 plot of a noise summary."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing summary file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition("=")
        try:
            if not equals or not name.strip():
                raise ValueError
            values[name.strip()] = float(value)
            if not math.isfinite(values[name.strip()]):
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line") from None
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def device_noise(summary, prefix="onoise_total"):
    """Integrated output noise of each device, in V rms, from a noise2 summary.

    ngspice lists each device's total under PREFIX_NAME and its parts under the same name with a
    suffix (NAME_flicker, NAME_idid, "NAME_body thermal noise"), so an entry that extends another
    entry's name is a part and is left out. The totals must add up in power to PREFIX itself.
    """
    if prefix not in summary:
        raise MeasureError(f"summary has no {prefix}")
    start = prefix + "_"
    names = {name[len(start):] for name in summary if name.startswith(start)}
    totals = {}
    for name in names:
        cuts = [index for index, char in enumerate(name) if char in "_ "]
        if not any(name[:cut] in names for cut in cuts):
            totals[name] = summary[start + name]
    if not totals:
        raise MeasureError(f"summary has no device under {prefix}")
    if any(value < 0 for value in totals.values()):
        raise MeasureError("negative device noise")
    added = math.sqrt(sum(value ** 2 for value in totals.values()))
    if not math.isclose(added, summary[prefix], rel_tol=0.01):
        raise MeasureError(f"device noise adds up to {added:.4g} V, not the total {summary[prefix]:.4g} V")
    return totals


# loops

def _unwrapped_phase(frequency, loop_gain):
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    reference = int(np.argmax(np.abs(loop_gain)))
    phase -= 360 * round(phase[reference] / 360)
    if abs(phase[reference]) > 90:
        raise MeasureError("loop gain is negative in band (positive feedback or a swapped sign)")
    return phase


def phase_margin(frequency, loop_gain):
    """180 deg plus the phase where |T| last falls through one."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(loop_gain)
    if magnitude.max() <= 1:
        raise MeasureError("loop gain never exceeds one")
    if magnitude[-1] >= 1:
        raise MeasureError("loop gain still above one at the top of the sweep")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    k = falling[-1]
    phase = _unwrapped_phase(frequency, loop_gain)
    weight = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    at_crossing = phase[k] + weight * (phase[k + 1] - phase[k])
    return float(180 + at_crossing), float(math.exp(math.log(frequency[k]) + weight * math.log(frequency[k + 1] / frequency[k])))


def gain_db_at(frequency, loop_gain, at):
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log(at), np.log(frequency), 20 * np.log10(np.abs(loop_gain))))


def low_corner(frequency, loop_gain):
    """Frequency below the gain maximum where |T| is 3 dB under it."""
    frequency = np.asarray(frequency, float)
    decibels = 20 * np.log10(np.abs(loop_gain))
    top = int(np.argmax(decibels))
    below = np.nonzero(decibels[:top + 1] < decibels[top] - 3)[0]
    if below.size == 0:
        raise MeasureError("no low-frequency corner inside the sweep")
    k = below[-1]
    level = decibels[top] - 3
    weight = (level - decibels[k]) / (decibels[k + 1] - decibels[k])
    return float(math.exp(math.log(frequency[k]) + weight * math.log(frequency[k + 1] / frequency[k])))


def in_band_gain_db(loop_gain):
    return float(20 * np.log10(np.max(np.abs(loop_gain))))


# start-up

def settle_time(time, signal, tolerance, start=0.0):
    """Time after start at which the signal last leaves a band of +-tolerance around its final value."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time[-1] <= start:
        raise MeasureError("record ends before the start")
    outside = np.nonzero(np.abs(signal - signal[-1]) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if time[k] > time[-1] - 0.05 * (time[-1] - start):
        raise MeasureError("signal has not settled by the end of the record")
    return float(max(0.0, time[k + 1] - start))
