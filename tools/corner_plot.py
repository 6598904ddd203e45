"""Plot the ones fraction and lag-1 autocorrelation over the corners from signoff runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import read_values  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def panel(axis, values, row, band, title):
    measured = values.get(row, {})
    corners = [corner for corner in CORNERS if corner in measured]
    if not corners:
        raise SystemExit(f"error: the run has no values of {row}")
    axis.plot(range(len(corners)), [measured[c][0] for c in corners], "o", color="tab:blue",
              label="corner")
    axis.set_xticks(range(len(corners)), corners)
    axis.axhspan(*band, color="tab:green", alpha=0.12, label="limit")
    axis.set_title(title)
    axis.grid(alpha=0.3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, nargs="+", help="spec/values.csv of signoff runs")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/corners.png"))
    args = parser.parse_args(argv)
    values = {}
    for path in args.values:
        for row, measured in read_values(path).items():
            values.setdefault(row, {}).update(measured)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    panel(left, values, "ones_fraction", (0.38, 0.62), "Ones fraction, 200 bits")
    samples = [v for where, found in values.get("ones_fraction_mismatch", {}).items()
               if where.startswith("tt sample") for v in found]
    if samples:
        left.plot([0.15] * len(samples), samples, ".", color="tab:orange",
                  label=f"mismatch, {len(samples)} samples at tt")
    left.set_ylim(0, 1)
    left.legend(fontsize=7, loc="upper right")
    panel(right, values, "lag1_autocorrelation", (0, 0.2), "|Lag-1 autocorrelation|, model")
    right.set_ylim(0, 0.5)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
