"""Datasheet plots from bench run folders and model records."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pudex import measure, post  # noqa: E402
from pudex.measure import MeasureError, column  # noqa: E402

SIZE = (6.4, 3.6)


def linearity_records(folder):
    files = sorted(Path(folder).glob("linearity_*.txt"))
    if len(files) < 3:
        raise MeasureError(f"{folder}: fewer than three linearity_*.txt records")
    records = []
    for path in files:
        table, _, time, start, slow, charge = post.detector_pulse(folder, path.name)
        records.append((charge, time - start, slow, column(table, "fast", path), start, time))
    return sorted(records, key=lambda record: record[0])


def pulses(args):
    figure, (slow_axes, fast_axes) = plt.subplots(1, 2, figsize=(8, 3.4))
    for charge, since, slow, fast, _, _ in linearity_records(args.folder):
        label = f"{charge * 1e15:.0f} fC"
        slow_axes.plot(since * 1e6, (slow - slow[since < 0][-1]) * 1e3, label=label)
        fast_axes.plot(since * 1e9, (fast - fast[since < 0][-1]) * 1e3, label=label)
    slow_axes.set(xlim=(-0.2, 2.0), xlabel="time after the detector pulse (us)", ylabel="SLOW_OUT (mV)")
    fast_axes.set(xlim=(-20, 200), xlabel="time after the detector pulse (ns)", ylabel="FAST_OUT (mV)")
    slow_axes.legend(fontsize=7, ncol=2)
    return figure


def linearity(args):
    records = linearity_records(args.folder)
    charges = np.array([record[0] for record in records])
    peaks = np.array([measure.pulse_peak(record[5], record[2], record[4])[0] for record in records])
    slope, offset = np.polyfit(charges, peaks, 1)
    full_scale = slope * charges.max() + offset
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(charges * 1e15, (peaks - slope * charges - offset) / full_scale * 100, "o-",
              label="transistors, 10 to 70 fC")
    if args.record:
        model = read_csv(args.record, ("charge_fc", "deviation_pct_fs"))["tt"]
        axes.plot(model["charge_fc"], model["deviation_pct_fs"], "--", label="model, 1 to 100 fC")
    axes.axhline(0, color="grey", lw=0.5)
    axes.set(xlabel="charge (fC)", ylabel="residual from the fitted line (% FS)")
    axes.legend(fontsize=7)
    return figure


def noise(args):
    table, path = post.load(args.folder, "noise.txt")
    frequency = column(table, "frequency", path)
    density = np.abs(column(table, "onoise_spectrum", path))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density * 1e9)
    axes.set(xlabel="frequency (Hz)", ylabel="noise at SLOW_OUT (nV/rtHz)", xlim=(1e3, 1e8))
    axes.grid(alpha=0.3, which="both")
    return figure


def testmode(args):
    figure, all_axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for axes, charge in zip(all_axes, ("10fc", "40fc")):
        _, _, time, start, slow, _ = post.detector_pulse(args.folder, f"detector_{charge}.txt")
        axes.plot((time - start) * 1e6, (slow - measure.baseline(time, slow, start)) * 1e3,
                  "k", lw=2.5, alpha=0.4, label="detector")
        for pattern in ("11000000", "10100000"):
            time, slow, edges = post.pattern_record(args.folder, pattern, charge)
            axes.plot((time - edges[0]) * 1e6, (slow - measure.baseline(time, slow, edges[0])) * 1e3,
                      label=pattern)
        axes.set(xlim=(-0.3, 2.0), xlabel="time after the first injection (us)", ylabel="SLOW_OUT (mV)",
                 title=charge.replace("fc", " fC"))
        axes.legend(fontsize=7)
    return figure


def read_csv(path, names):
    """Columns of a model record by corner."""
    if not path or not Path(path).is_file():
        raise MeasureError(f"missing model record {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(row for row in handle if not row.startswith("#")))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    corners = {}
    try:
        for row in rows:
            corners.setdefault(row["corner"], []).append([float(row[name]) for name in names])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable column ({error})") from None
    return {corner: dict(zip(names, np.array(values).T)) for corner, values in corners.items()}


def by_corner(args, names, xlabel, ylabel, logx=False):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in read_csv(args.record, names).items():
        plot = axes.semilogx if logx else axes.plot
        plot(data[names[0]], data[names[1]], label=corner)
    axes.set(xlabel=xlabel, ylabel=ylabel)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    return figure


def enc(args):
    return by_corner(args, ("detector_pf", "enc_e"), "detector capacitance (pF)", "ENC (e- rms)")


def psr(args):
    return by_corner(args, ("frequency_hz", "psr_fc"), "supply frequency (Hz)",
                     "input-referred charge of 10 mV (fC)", logx=True)


PLOTS = {"pulses": pulses, "linearity": linearity, "noise": noise, "testmode": testmode, "enc": enc, "psr": psr}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the curves")
    parser.add_argument("--folder", help="bench run folder")
    parser.add_argument("--record", help="model record (CSV), by corner")
    args = parser.parse_args(argv)
    try:
        figure = PLOTS[args.plot](args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
