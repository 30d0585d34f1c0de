"""Start-up figures from bench/startup.sp: PTAT current at the end of each supply ramp."""
import sys

import meas

CASES = ("fast", "slow", "late")


def main():
    run = meas.run_from_environment()
    record = meas.read_wrdata(run.folder / "startup.dat")
    ends = []
    for case in CASES:
        end = slice(-1, None)
        meas.ptat_live(record[f"v(xdut_{case}.xcore.e8)"][end], run.temp_c)
        meas.startup_released(record[f"kick_{case}"][end], record[f"iptat_{case}"][end])
        ends.append((f"ptat_{case}_ua", float(record[f"iptat_{case}"][-1]) * 1e6))
    meas.figures(ends + [("ptat_ua", min(value for _, value in ends))])

if __name__ == "__main__":
    sys.exit(meas.run_post("startup", main))
