"""Off-state figures from bench/power_ramp.sp: I_diff, the supply current and the open pins on
1 us and 10 us supply ramps, then each instance shown live once EN is driven."""
import sys

import meas
from meas.ramp import largest_above_floor, largest_in, rail_error

RAMPS = {"fast": 1e-6, "slow": 10e-6}
WAKE = 50e-6
SETTLED = 5e-6
SUPPLY_FLOOR = 1.5
TRIM_REST = {"t3": "high", "t2": "low", "t1": "low", "t0": "low"}


def instance(record, ramp):
    """The vectors of one ramp's instance under the names that the liveness rules read."""
    prefix = f"x{ramp}."
    short = "f" if ramp == "fast" else "s"
    names = [f"v({prefix}{net})" for net in ("xcore.e8", "tap", "vbe", "otaout", "mir")]
    view = {name: record[name] for name in names}
    view |= {"v(wh)": record[f"v(wh{short})"], "v(wl)": record[f"v(wl{short})"],
             "kick": record[f"kick_{ramp}"], "iptat": record[f"iptat_{ramp}"]}
    return view


def judge(record, ramp, end, run):
    time = record["time"]
    supply = record[f"v(vdd_{ramp})"]
    settled = end + SETTLED
    if abs(supply[time >= end].min() - run.vdd) > 0.01 * run.vdd:
        raise meas.MeasureError(f"power_ramp: the {ramp} ramp's supply is not at {run.vdd:g} V after {end:g} s")

    meas.live_in(instance(record, ramp), run.temp_c, slice(-1, None), prefix=f"x{ramp}.")

    idiff, _ = largest_above_floor(time, record[f"idiff_{ramp}"], supply, SUPPLY_FLOOR, WAKE, magnitude=True)
    idd, _ = largest_in(time, record[f"idd_{ramp}"], settled, WAKE)
    en, _ = largest_in(time, record[f"v(en_{ramp})"], time[0], WAKE)
    trim = max(rail_error(time, record[f"v({pin}_{ramp})"], supply, rest, settled, time[-1])[0]
               for pin, rest in TRIM_REST.items())
    return {"idiff_max_na": idiff * 1e9, "idd_max_ua": idd * 1e6,
            "en_max_v": en, "trim_error_pct": trim * 100}


def main():
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "power_ramp.dat")
    if record["time"][-1] <= WAKE:
        raise meas.MeasureError(f"power_ramp: the run ends at {record['time'][-1]:g} s, before EN is driven")

    results = {ramp: judge(record, ramp, end, run) for ramp, end in RAMPS.items()}
    pairs = [(f"{name}_{ramp}", value) for ramp, figures in results.items() for name, value in figures.items()]
    pairs += [(name, meas.worst([figures[name] for figures in results.values()])) for name in results["fast"]]
    meas.figures(pairs)


if __name__ == "__main__":
    sys.exit(meas.run_post("power_ramp", main))
