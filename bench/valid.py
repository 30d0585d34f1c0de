"""VALID figure of one bench/valid_*.sp run: the largest output error while VALID is high."""
import sys

import meas

SETTLED_SPAN = 50e-6
SETTLED_TOLERANCE = 5e-9


def final_value(record, temp_c):
    """The settled output at the end of the record, once the circuit there is shown live and VALID is high."""
    meas.live_in(record, temp_c, slice(-1, None))
    if record["v(valid)"][-1] < record["v(vdd)"][-1] / 2:
        raise meas.RuleViolation("valid: VALID is low at the end of the run")
    return meas.settled_value(record["time"], record["idiff"], SETTLED_SPAN, SETTLED_TOLERANCE)


def main():
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "valid.dat")
    final = final_value(record, run.temp_c)
    error, when = meas.error_while_high(record["time"], record["idiff"], final, record["v(valid)"], record["v(vdd)"] / 2)
    results = [("error_na", error * 1e9), ("error_time_us", when * 1e6), ("final_ua", final * 1e6)]
    meas.figures(results)


if __name__ == "__main__":
    sys.exit(meas.run_post("valid", main))
