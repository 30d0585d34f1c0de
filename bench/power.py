"""Supply current from bench/power.sp, averaged over settled windows of the transient."""
import sys

import numpy as np

import meas

OFF_WINDOW = (10e-6, 19e-6)
ON_WINDOW = (50e-6, 60e-6)


def average(time, current, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise meas.MeasureError(f"power: fewer than two samples in {window[0]:g} to {window[1]:g} s")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "power.dat")
    time = record["time"]
    if time[-1] < ON_WINDOW[1]:
        raise meas.MeasureError(f"power: the run ends at {time[-1]:g} s, before the enabled window")
    meas.live_in(record, run.temp_c, slice(-1, None))

    driven_off = average(time, record["idd_driven"], OFF_WINDOW)
    open_off = average(time, record["idd_open"], ON_WINDOW)
    meas.figures([
        ("idd_on_ua", average(time, record["idd_driven"], ON_WINDOW) * 1e6),
        ("idd_off_driven_ua", driven_off * 1e6),
        ("idd_off_open_ua", open_off * 1e6),
        ("idd_off_ua", max(driven_off, open_off) * 1e6),
    ])


if __name__ == "__main__":
    sys.exit(meas.run_post("power", main))
