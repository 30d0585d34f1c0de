"""Wake-up figures from bench/wakeup.sp: settling after each EN edge, VALID's delay and the output
error while it is high, npn VCE at the default trim code and at both ends."""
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
    time, idiff, enable, valid = tran["time"], tran["idiff"], tran["v(en)"], tran["v(valid)"]
    half = run.vdd / 2

    meas.live_in(dc, run.temp_c)
    final = float(dc["idiff"][0])

    ups = meas.crossings(time, enable, half, rising=True)
    downs = meas.crossings(time, enable, half, rising=False)
    if len(ups) != 2 or len(downs) != 1:
        raise meas.MeasureError(f"wakeup: expected two EN rising edges and one falling edge, found {len(ups)} and {len(downs)}")
    windows = [(ups[0], downs[0]), (ups[1], time[-1])]

    settle, delays = [], []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        last = np.flatnonzero(inside)[-1]
        meas.live_in(tran, run.temp_c, slice(last, last + 1))
        settle.append(meas.settling_time(time[inside], idiff[inside], time[inside][0], final, TOLERANCE)
                      + time[inside][0] - start)
        rises = meas.crossings(time[inside], valid[inside], meas.VALID_HIGH_V, rising=True)
        falls = meas.crossings(time[inside], valid[inside], meas.VALID_HIGH_V, rising=False)
        if not meas.valid_high(valid[last:last + 1], run.vdd)[0] or len(rises) != 1 or len(falls):
            raise meas.RuleViolation(f"wakeup: VALID does not rise once and stay high in the window from {start:.3g} s "
                                     f"({len(rises)} rises, {len(falls)} falls)")
        delays.append(rises[0] - start)

    off = (time < ups[0]) | ((time > downs[0] + 0.2e-6) & (time < ups[1]))
    error, _ = meas.error_while_high(time, idiff, final, valid, run.vdd)
    vce = {"1000": largest_vce(tran)}
    for code in END_CODES:
        record = meas.read_wrdata(run.folder / f"wakeup_code_{code}.dat")
        meas.live_in(record, run.temp_c, slice(-1, None))
        vce[code] = largest_vce(record)

    meas.figures([
        ("settle_us", max(settle) * 1e6),
        ("settle_long_off_us", settle[0] * 1e6),
        ("settle_short_off_us", settle[1] * 1e6),
        ("valid_delay_us", max(delays) * 1e6),
        ("valid_off_max_v", float(np.max(valid[off]))),
        ("valid_error_na", error * 1e9),
        *[(f"vce_code_{code}_v", value) for code, value in vce.items()],
        ("vce_max_v", meas.worst(list(vce.values()))),
    ])

if __name__ == "__main__":
    sys.exit(meas.run_post("wakeup", main))
