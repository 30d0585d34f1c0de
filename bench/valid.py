"""VALID figure of one bench/valid_*.sp run: the largest output error while VALID is high.

`valid.py ramp` judges the whole record, `valid.py dip` judges it from the start of the first dip,
so that the power-up before the dip is not taken as the dip's error."""
import sys

import meas

SETTLED_SPAN = 50e-6
SETTLED_TOLERANCE = 5e-9
CASES = ("ramp", "dip")


def final_value(record, temp_c):
    """The settled output at the end of the record, once the circuit there is shown live and VALID is high."""
    meas.live_in(record, temp_c, slice(-1, None))
    if not meas.valid_high(record["v(valid)"][-1:], record["v(vdd)"][-1:])[0]:
        raise meas.RuleViolation("valid: VALID is low at the end of the run")
    return meas.settled_value(record["time"], record["idiff"], SETTLED_SPAN, SETTLED_TOLERANCE)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        raise meas.MeasureError(f"valid: give the case, one of {', '.join(CASES)}, got {sys.argv[1:]}")
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "valid.dat")
    time, vdd = record["time"], record["v(vdd)"]
    start = meas.dip_start(time, vdd, run.vdd) if sys.argv[1] == "dip" else None
    final = final_value(record, run.temp_c)
    error, when = meas.error_while_high(time, record["idiff"], final, record["v(valid)"], vdd, start)
    results = [("error_na", error * 1e9), ("error_time_us", when * 1e6), ("final_ua", final * 1e6)]
    if start is not None:
        results.append(("dip_start_us", start * 1e6))
    meas.figures(results)


if __name__ == "__main__":
    sys.exit(meas.run_post("valid", main))
