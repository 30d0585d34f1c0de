"""Transfer of tsense_core alone from bench/core.sp: slope and null, once the core is shown live."""
import sys

import meas


def main():
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "core.dat")
    temp, idiff = record["temp-sweep"], record["idiff"]
    if temp[0] > -40 or temp[-1] < 150:
        raise meas.MeasureError(f"core: the sweep covers {temp[0]:g} to {temp[-1]:g} C, not -40 to 150 C")

    meas.ptat_live(record["vrptat"], temp)
    meas.tap_live(record["v(tap)"], record["v(vbe)"])
    meas.inside_window(record["v(gate)"], record["v(mir)"] - record["v(wl)"], record["v(wh)"])

    slope, _ = meas.line_fit(temp, idiff)
    meas.figures([
        ("slope_na_per_c", slope * 1e9),
        ("null_c", meas.zero_crossing(temp, idiff)),
    ])


if __name__ == "__main__":
    sys.exit(meas.run_post("core", main))
