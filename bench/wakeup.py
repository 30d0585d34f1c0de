"""Wake-up figures from bench/wakeup.sp: settling after each EN edge, npn VCE at the default trim
code and at both ends."""
import sys

import numpy as np

import meas

TOLERANCE = 100e-9
NPN_NODES = ["vce_q8", "v(xdut.vb)", "v(xdut.nb)", "v(xdut.xstartup.cs)", "v(xdut.vbe)",
             "v(xdut.xcore.rtop)"]
END_CODES = ("0000", "1111")


def largest_vce(record):
    return max(float(np.max(record[name])) for name in NPN_NODES)


def main():
    run = meas.run_from_environment()
    dc = meas.read_wrdata(run.folder / "wakeup_dc.dat")
    tran = meas.read_wrdata(run.folder / "wakeup_tran.dat")
    time, idiff, enable = tran["time"], tran["idiff"], tran["v(en)"]
    half = run.vdd / 2

    meas.live_in(dc, run.temp_c)
    final = float(dc["idiff"][0])

    ups = meas.crossings(time, enable, half, rising=True)
    downs = meas.crossings(time, enable, half, rising=False)
    if len(ups) != 2 or len(downs) != 1:
        raise meas.MeasureError(f"wakeup: expected two EN rising edges and one falling edge, found {len(ups)} and {len(downs)}")
    windows = [(ups[0], downs[0]), (ups[1], time[-1])]

    settle = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        last = np.flatnonzero(inside)[-1]
        meas.live_in(tran, run.temp_c, slice(last, last + 1))
        settle.append(meas.settling_time(time[inside], idiff[inside], time[inside][0], final, TOLERANCE)
                      + time[inside][0] - start)

    vce = {"1000": largest_vce(tran)}
    for code in END_CODES:
        record = meas.read_wrdata(run.folder / f"wakeup_code_{code}.dat")
        meas.live_in(record, run.temp_c, slice(-1, None))
        vce[code] = largest_vce(record)

    meas.figures([
        ("settle_us", max(settle) * 1e6),
        ("settle_long_off_us", settle[0] * 1e6),
        ("settle_short_off_us", settle[1] * 1e6),
        *[(f"vce_code_{code}_v", value) for code, value in vce.items()],
        ("vce_max_v", meas.worst(list(vce.values()))),
    ])

if __name__ == "__main__":
    sys.exit(meas.run_post("wakeup", main))
