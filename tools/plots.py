#!/usr/bin/env python3
"""The datasheet's curves, drawn from the folder of a `signoff run signoff/tsense.toml` (core extracted)."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import meas  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")


def transfer(run, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, height_ratios=(2, 1))
    for corner in CORNERS:
        record = meas.read_wrdata(run / "spec" / "tempco" / corner / "tempco.dat")
        temp, idiff = record["temp-sweep"], record["idiff"]
        slope, intercept = meas.line_fit(temp, idiff)
        upper.plot(temp, idiff * 1e6, label=f"{corner}: {slope * 1e9:.0f} nA/C")
        lower.plot(temp, (idiff - (slope * temp + intercept)) / slope, label=corner)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("I_diff (uA)")
    upper.legend(fontsize=8)
    upper.set_title("Transfer, TRIM open (bench tempco, signoff run, core extracted)", fontsize=10)
    lower.set_ylabel("error from own line (C)")
    lower.set_xlabel("temperature (C)")
    figure.tight_layout()
    figure.savefig(out / "tsense_transfer.png", dpi=80)


def wakeup(run, out):
    record = meas.read_wrdata(run / "spec" / "wakeup" / "ss_cold" / "wakeup_tran.dat")
    time = record["time"] * 1e6
    window = time <= 40
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, height_ratios=(2, 1))
    upper.plot(time[window], record["idiff"][window] * 1e6)
    upper.set_ylabel("I_diff (uA)")
    upper.set_title("Wake-up at ss_cold, 3.0 V, -40 C (bench wakeup, signoff run, core extracted)", fontsize=10)
    lower.plot(time[window], record["v(en)"][window])
    lower.set_ylabel("EN (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out / "tsense_wakeup.png", dpi=80)


def loop(run, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        folder = run / "spec" / "loop" / corner
        for code, temp in ((0, -40), (15, -40), (8, 150)):
            forward = meas.read_wrdata(folder / f"loop_v_{code}_{temp}.dat")
            injected = meas.read_wrdata(folder / f"loop_i_{code}_{temp}.dat")
            gain = meas.tian_loop_gain(forward["v(gx)"], forward["i(vprobe)"], injected["v(gx)"], injected["i(vprobe)"])
            frequency = forward["frequency"]
            label = f"{corner}, code {code:04b}, {temp} C"
            upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label, linewidth=1)
            lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=6, ncol=2)
    upper.set_title("CTAT loop gain (bench loop, signoff run, core extracted)", fontsize=10)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out / "tsense_loop.png", dpi=80)


def trim(run, out):
    folder = run / "spec" / "trim" / "tt"
    nulls = []
    for code in range(16):
        record = meas.read_wrdata(folder / f"trim_{code}.dat")
        nulls.append(meas.zero_crossing(record["temp-sweep"], record["idiff"]))
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(range(16), nulls, marker="o")
    axis.axhline(50, color="grey", linewidth=0.5)
    axis.set_xticks(range(16), [f"{code:04b}" for code in range(16)], rotation=90, fontsize=7)
    axis.set_ylabel("null (C)")
    axis.set_xlabel("TRIM[3:0]")
    axis.set_title("Null against trim code at tt (bench trim, signoff run, core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "tsense_trim.png", dpi=80)


def supply_rejection(run, out):
    record = meas.read_wrdata(run / "spec" / "psrr" / "tt" / "psrr_ac.dat")
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.semilogx(record["frequency"], np.abs(record["hdiff"]) * 1e6)
    axis.axhline(2, color="grey", linewidth=0.5, linestyle="--")
    axis.set_ylabel("I_diff / VDD (uA/V)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_title("Supply to output at tt (bench psrr, signoff run, core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "tsense_psrr.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/tsense", help="folder of the signoff run")
    parser.add_argument("--out", default="doc", help="where the PNG files go")
    args = parser.parse_args()
    run, out = ROOT / args.run, ROOT / args.out
    transfer(run, out)
    wakeup(run, out)
    loop(run, out)
    trim(run, out)
    supply_rejection(run, out)


if __name__ == "__main__":
    main()
