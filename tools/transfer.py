#!/usr/bin/env python3
"""The sensor's main job: the tt transfer curve on transistors, printed and plotted."""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import meas  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", default="build/transfer.png", help="where the plot goes")
    args = parser.parse_args()

    out = ROOT / "build" / "transfer"
    subprocess.run(["signoff", "sim", "signoff/tsense.toml", "tempco", "--corner", "tt", "--out", str(out)],
                   cwd=ROOT, check=True)
    record = meas.read_wrdata(out / "spec" / "tempco" / "tt" / "tempco.dat")
    temp, idiff = record["temp-sweep"], record["idiff"]
    slope, intercept = meas.line_fit(temp, idiff)

    print("tsense transfer at tt, 3.3 V, TRIM open (core extracted)")
    print(f"{'T (C)':>8} {'I_diff (uA)':>12} {'V(OUTP)-V(OUTN) (V)':>20} {'error (C)':>10}")
    for t, i in zip(temp, idiff):
        print(f"{t:8.1f} {i * 1e6:12.3f} {i * 20e3:20.4f} {(i - (slope * t + intercept)) / slope:10.3f}")
    print(f"slope {slope * 1e9:.2f} nA/C, null {meas.zero_crossing(temp, idiff):.2f} C, "
          f"linearity {meas.linearity(temp, idiff):.2f} C")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=(2, 1))
    upper.plot(temp, idiff * 1e6, "o-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("I_diff (uA)")
    upper.set_title("tsense transfer, tt, 3.3 V, core extracted (bench tempco)")
    lower.plot(temp, (idiff - (slope * temp + intercept)) / slope, "o-", markersize=3)
    lower.set_ylabel("error (C)")
    lower.set_xlabel("temperature (C)")
    figure.tight_layout()
    plot = ROOT / args.plot
    plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot, dpi=90)
    print(f"plot: {plot.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
