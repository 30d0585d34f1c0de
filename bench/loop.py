"""CTAT loop phase margin from bench/loop.sp: worst over temperature and trim code."""
import sys

import meas

CODES = (0, 8, 15)
TEMPERATURES = (-40, 55, 150)
WINDOW_AIM = 0.2


def main():
    run = meas.run_from_environment()
    margins, gains, low_edges, high_edges = [], [], [], []
    for code in CODES:
        for temp in TEMPERATURES:
            window = meas.live_in(meas.read_wrdata(run.folder / f"loop_op_{code}_{temp}.dat"), temp, prefix="")
            low_edges.append(window.margin_low)
            high_edges.append(window.margin_high)
            forward = meas.read_wrdata(run.folder / f"loop_v_{code}_{temp}.dat")
            injected = meas.read_wrdata(run.folder / f"loop_i_{code}_{temp}.dat")
            gain = meas.tian_loop_gain(forward["v(gx)"], forward["i(vprobe)"], injected["v(gx)"], injected["i(vprobe)"])
            result = meas.phase_margin(forward["frequency"], gain)
            margins.append(result["pm_deg"])
            gains.append(result["dc_gain_db"])
    meas.figures([
        ("pm_deg", min(margins)),
        ("loop_gain_min_db", min(gains)),
        ("ota_margin_low_v", min(low_edges)),
        ("ota_margin_high_v", min(high_edges)),
        ("ota_margin_aim_v", WINDOW_AIM),
    ])


if __name__ == "__main__":
    sys.exit(meas.run_post("loop", main))
