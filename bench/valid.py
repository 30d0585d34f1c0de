"""VALID figures of one bench/valid_*.sp run: the largest output error while VALID is high and,
with the argument "enable", VALID's delay after each EN rising edge."""
import sys

import numpy as np

import meas

SETTLED_SPAN = 50e-6
SETTLED_TOLERANCE = 5e-9


def final_value(record, temp_c):
    """The settled output at the end of the record, once the circuit there is shown live and VALID is high."""
    end = slice(-1, None)
    meas.check_live(record["v(xdut.xcore.e8)"][end], temp_c, record["v(xdut.tap)"][end], record["v(xdut.vbe)"][end],
                    record["kick"][end], record["iptat"][end], record["v(xdut.otaout)"][end],
                    (record["v(xdut.mir)"] - record["v(wl)"])[end], record["v(wh)"][end])
    if record["v(valid)"][-1] < record["v(vdd)"][-1] / 2:
        raise meas.RuleViolation("valid: VALID is low at the end of the run")
    return meas.settled_value(record["time"], record["idiff"], SETTLED_SPAN, SETTLED_TOLERANCE)


def delays(record, vdd):
    """VALID's delay after each EN rising edge; VALID must stay low while EN is low."""
    time, enable, valid = record["time"], record["v(en)"], record["v(valid)"]
    ups = meas.crossings(time, enable, vdd / 2, rising=True)
    downs = meas.crossings(time, enable, vdd / 2, rising=False)
    if len(ups) != 2 or len(downs) != 1:
        raise meas.MeasureError(f"valid: expected two EN rising edges and one falling edge, found {len(ups)} and {len(downs)}")
    result = []
    for start, stop in ((ups[0], downs[0]), (ups[1], time[-1])):
        inside = (time >= start) & (time <= stop)
        rises = meas.crossings(time[inside], valid[inside], vdd / 2, rising=True)
        if len(rises) == 0:
            raise meas.RuleViolation(f"valid: VALID does not rise after the EN edge at {start:.6g} s")
        result.append(float(rises[0] - start))

    # VALID follows EN low through the Schmitt buffer and two gates, a few nanoseconds
    off = (time < ups[0]) | ((time > downs[0] + 0.1e-6) & (time < ups[1]))
    if np.any(valid[off] > vdd / 2):
        raise meas.RuleViolation("valid: VALID is high while EN is low")
    return result


def main():
    enable = sys.argv[1:] == ["enable"]
    if sys.argv[1:] not in ([], ["enable"]):
        raise meas.MeasureError(f"valid: unknown arguments {' '.join(sys.argv[1:])}")
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "valid.dat")
    final = final_value(record, run.temp_c)
    error, when = meas.error_while_high(record["time"], record["idiff"], final, record["v(valid)"], record["v(vdd)"] / 2)
    results = [("error_na", error * 1e9), ("error_time_us", when * 1e6), ("final_ua", final * 1e6)]
    if enable:
        long_off, short_off = delays(record, run.vdd)
        results += [("delay_long_off_us", long_off * 1e6), ("delay_short_off_us", short_off * 1e6),
                    ("delay_us", meas.worst([long_off * 1e6, short_off * 1e6]))]
    meas.figures(results)


if __name__ == "__main__":
    sys.exit(meas.run_post("valid", main))
