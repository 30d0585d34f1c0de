"""Transfer figures from bench/tempco.sp: slope, null, linearity, npn VCE and headroom."""
import sys

import numpy as np

import meas

NPN_NODES = ["vce_q8", "v(xdut.vb)", "v(xdut.nb)", "v(xdut.xstartup.cs)", "v(xdut.vbe)",
             "v(xdut.xcore.rtop)"]
HEADROOM = [f"hr{index}" for index in range(1, 9)]


def main():
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "tempco.dat")
    temp, idiff = record["temp-sweep"], record["idiff"]
    if temp[0] > -40 or temp[-1] < 150:
        raise meas.MeasureError(f"tempco: the sweep covers {temp[0]:g} to {temp[-1]:g} C, not -40 to 150 C")

    margins = meas.live_in(record, temp)

    slope, _ = meas.line_fit(temp, idiff)
    meas.figures([
        ("slope_na_per_c", slope * 1e9),
        ("null_c", meas.zero_crossing(temp, idiff)),
        ("linearity_c", meas.linearity(temp, idiff)),
        ("vce_max_v", max(float(np.max(record[name])) for name in NPN_NODES)),
        ("ota_margin_low_v", margins.margin_low),
        ("ota_margin_high_v", margins.margin_high),
        ("bridge_vds_margin_v", min(float(np.min(record[name])) for name in HEADROOM)),
    ])

if __name__ == "__main__":
    sys.exit(meas.run_post("tempco", main))
