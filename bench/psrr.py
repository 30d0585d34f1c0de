"""Supply rejection from bench/psrr.sp: VDD to I_diff in AC, and a 100 kHz ripple in transient."""
import sys

import meas

RIPPLE_V = 0.05
RIPPLE_HZ = 100e3
PERIODS = 5


def main():
    run = meas.run_from_environment()
    op = meas.read_wrdata(run.folder / "psrr_op.dat")
    ac = meas.read_wrdata(run.folder / "psrr_ac.dat")
    tran = meas.read_wrdata(run.folder / "psrr_tran.dat")
    meas.live_in(op, run.temp_c)
    meas.live_in(tran, run.temp_c, slice(-1, None))

    peak, peak_hz = meas.peak_magnitude(ac["frequency"], ac["hdiff"], 1e3, 10e6)
    at_ripple = meas.magnitude_at(ac["frequency"], ac["hdiff"], RIPPLE_HZ)
    supply = meas.tone_amplitude(tran["time"], tran["v(vdd)"], RIPPLE_HZ, PERIODS)
    if abs(supply / RIPPLE_V - 1) > 0.05:
        raise meas.MeasureError(f"psrr: the supply ripple is {supply * 1e3:.4g} mV, not {RIPPLE_V * 1e3:g} mV")
    ripple = meas.tone_amplitude(tran["time"], tran["idiff"], RIPPLE_HZ, PERIODS) / supply
    meas.figures([
        ("gain_max_ua_per_v", peak * 1e6),
        ("gain_max_hz", peak_hz),
        ("ac_at_ripple_ua_per_v", at_ripple * 1e6),
        ("tran_at_ripple_ua_per_v", ripple * 1e6),
        ("agreement_ua_per_v", abs(ripple - at_ripple) * 1e6),
    ])


if __name__ == "__main__":
    sys.exit(meas.run_post("psrr", main))
