#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: tuning curves and lock transient as PNG
# ------------------------------------------------------------------------------
"""plots.py tuning BENCH_FOLDER | plots.py lock BENCH_FOLDER

Reads the tables a bench left in its folder and writes doc/plots/*.png.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"


def table(path):
    if not path.exists():
        raise SystemExit(f"{path}: missing; run the bench first")
    return np.genfromtxt(path, delimiter=",", names=True)


def tuning(folder):
    data = table(folder / "tuning.csv")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for row in data:
        axes.plot([0, 1023], [row["low_hz"] / 1e9, row["high_hz"] / 1e9], color="tab:blue", linewidth=1)
    axes.axhspan(2.8, 4.8, color="tab:green", alpha=0.1, label="2.8 to 4.8 GHz")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning at {folder.name}, 16 bands: transistors", fontsize=10)
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    target = OUT / f"tuning_{folder.name}.png"
    figure.savefig(target)
    print(f"wrote {target}")


def lock(folder):
    edges = table(folder / "settling_edges.csv")
    codes = table(folder / "settling_code.csv")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(edges["reference_s"] * 1e9, edges["difference_s"] * 1e12, ".", markersize=2)
    upper.axhline(25, color="tab:red", linewidth=0.8)
    upper.axhline(-25, color="tab:red", linewidth=0.8)
    upper.set_ylabel("divider - reference (ps)")
    upper.set_title(f"Lock transient at {folder.name}: model (behavioural blocks, logic via d_cosim)", fontsize=10)
    upper.grid(alpha=0.3)
    keep = codes["time_s"] >= 0
    lower.plot(codes["time_s"][keep] * 1e9, codes["fine_code"][keep], linewidth=0.8)
    lower.set_xlabel("time from loop closing (ns)")
    lower.set_ylabel("fine code (LSB)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    target = OUT / f"lock_{folder.name}.png"
    figure.savefig(target)
    print(f"wrote {target}")


def main(argv):
    if len(argv) != 2 or argv[0] not in ("tuning", "lock"):
        print(__doc__, file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    {"tuning": tuning, "lock": lock}[argv[0]](Path(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
