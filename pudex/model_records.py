"""Records too long for CI, from the model and the parameter records of model bench runs."""

import subprocess
import sys
from pathlib import Path

import numpy as np

from pudex import measure, model
from pudex.model import ModelError

LINEARITY_CHARGES = np.array([1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100]) * 1e-15
DETECTORS = np.arange(1, 11) * 1e-12
PSR_FREQUENCIES = np.logspace(4, 7, 31)
RATES = np.array([1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6])
PILE_UP_CHARGE = 40e-15


def commit():
    """Short hash of the checkout, marked when it holds changes that are not committed."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=model_root(), capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise ModelError("not a git checkout, so the records cannot name their commit")
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", "pudex", "benches", "spice", "xschem")
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def model_root():
    return Path(__file__).resolve().parent.parent


def record_of(run):
    """CORNER=FOLDER, FOLDER being the --out of signoff sim ... model --corner CORNER."""
    corner, equals, folder = run.partition("=")
    if not equals or not corner or not folder:
        raise ModelError(f"expected CORNER=FOLDER, not {run!r}")
    return corner, model.read_record(Path(folder) / "spec" / "model" / corner / "model.json")


# records

def linearity(channel):
    peaks = np.array([measure.pulse_peak(*model.slow_pulse(channel, charge), model.PULSE_START)[0]
                      for charge in LINEARITY_CHARGES])
    inside = (LINEARITY_CHARGES >= model.INL_RANGE[0] * 0.999) & (LINEARITY_CHARGES <= model.INL_RANGE[1] * 1.001)
    slope, offset = np.polyfit(LINEARITY_CHARGES[inside], peaks[inside], 1)
    full_scale = slope * model.INL_RANGE[1] + offset
    deviation = (peaks - (slope * LINEARITY_CHARGES + offset)) / full_scale * 100
    return [(charge * 1e15, peak * 1e3, peak / charge * 1e-12, error)
            for charge, peak, error in zip(LINEARITY_CHARGES, peaks, deviation)]


def enc_against_detector(record):
    rows = []
    for detector in DETECTORS:
        channel = model.Channel(record, detector=detector)
        rows.append((detector * 1e12, model.enc_electrons(channel, model.pulse_gain(channel))))
    return rows


def psr(channel):
    gain = model.pulse_gain(channel)
    charge = np.abs(channel.supply_output(PSR_FREQUENCIES)) * model.SUPPLY_SINE / gain
    return [(frequency, value * 1e15) for frequency, value in zip(PSR_FREQUENCIES, charge)]


def periodic_peak(channel, period):
    """Highest and lowest SLOW_OUT in the steady state of 40 fC pulses every period, from the rest
    level, and the lowest CSA_OUT.

    The inverse transform is periodic over its record, so a record one period long is exactly the
    response to an endless train.
    """
    samples = int(round(period / model.STEP))
    time = np.arange(samples) * model.STEP
    signal = model.detector_current(time, PILE_UP_CHARGE, start=model.STEP)
    csa, slow = model.slow_stages(channel, signal, PILE_UP_CHARGE, start=model.STEP, period=period)
    return float(np.max(slow)), float(np.min(slow)), float(np.min(csa))


def pile_up(channel):
    single = measure.pulse_peak(*model.slow_pulse(channel, PILE_UP_CHARGE), model.PULSE_START)[0]
    rows = []
    for rate in RATES:
        peak, floor, csa_low = periodic_peak(channel, 1 / rate)
        fitted = int(-csa_low <= channel.record["swing"]["csa"])
        rows.append((rate, peak * 1e3, (peak / single - 1) * 100, floor * 1e3, csa_low * 1e3, fitted))
    return rows


TABLES = {
    "model_linearity.csv": ("charge_fc,peak_mv,gain_mv_per_fc,deviation_pct_fs",
                            "peaks from 1 to 100 fC, deviation from the line fitted over 10 to 70 fC in % of its value at 70 fC",
                            lambda record: linearity(model.Channel(record))),
    "model_enc_detector.csv": ("detector_pf,enc_e", "ENC against detector capacitance",
                               enc_against_detector),
    "model_psr.csv": ("frequency_hz,psr_fc", "input-referred charge of a 10 mV supply sine",
                      lambda record: psr(model.Channel(record))),
    "model_pile_up.csv": ("rate_hz,peak_mv,peak_shift_pct,floor_mv,csa_out_low_mv,within_csa_fit",
                          "steady state of 40 fC pulses at a fixed rate, highest and lowest SLOW_OUT from its rest level, "
                          "peak shift against a lone pulse, and the lowest CSA_OUT; where CSA_OUT falls further than the "
                          "charge steps that the CSA's transfer was fitted to (within_csa_fit 0), the figures are "
                          "extrapolated and the real CSA may leave its range",
                          lambda record: pile_up(model.Channel(record))),
}


def main(out, runs):
    try:
        records = [record_of(run) for run in runs]
        source = commit()
        out = Path(out)
        out.mkdir(parents=True, exist_ok=True)
        corners = ", ".join(corner for corner, _ in records)
        for name, (columns, about, make) in TABLES.items():
            lines = [f"# PUDEX model, {about}",
                     f"# made by python3 -m pudex.model records (make model-records) from the parameter records of the model "
                     f"bench at {corners}, commit {source}",
                     "corner," + columns]
            for corner, record in records:
                for row in make(record):
                    lines.append(",".join([corner] + [f"{value:.6g}" for value in row]))
            (out / name).write_text("\n".join(lines) + "\n")
    except (ModelError, measure.MeasureError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0
