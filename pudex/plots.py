"""Slow-path pulses of one linearity run, drawn to a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pudex.measure import MeasureError  # noqa: E402
from pudex.post import detector_pulse  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the linearity bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the curves")
    args = parser.parse_args(argv)

    files = sorted(Path(args.folder).glob("linearity_*.txt"), key=lambda path: float(path.stem.split("_")[1].rstrip("f")))
    if not files:
        print(f"error: no linearity_*.txt in {args.folder}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    try:
        for path in files:
            _, _, time, start, slow, charge = detector_pulse(args.folder, path.name)
            axes.plot((time - start) * 1e6, slow * 1e3, label=f"{charge * 1e15:.0f} fC")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    axes.set_xlim(-0.2, 2.0)
    axes.set_xlabel("time after the detector pulse (us)")
    axes.set_ylabel("SLOW_OUT (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
