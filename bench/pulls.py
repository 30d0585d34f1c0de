"""Pull currents from bench/pulls.sp: each pin against its weak pull, the largest over -40 to 150 C."""
import sys

import numpy as np

import meas

PINS = ("en", "trim3", "trim2", "trim1", "trim0")
SWEEP = (-40.0, 150.0)


def main():
    record = meas.read_wrdata(meas.run_from_environment().folder / "pulls.dat")
    temps = record["temp-sweep"]
    if temps.size < 2 or temps.min() > SWEEP[0] or temps.max() < SWEEP[1]:
        raise meas.MeasureError(f"pulls: the sweep does not span {SWEEP[0]:g} to {SWEEP[1]:g} C")
    currents = []
    for pin in PINS:
        current = record[f"pull_{pin}"]
        if np.any(current <= 0):
            raise meas.RuleViolation(f"pulls: the {pin} pin draws no current through its pull")
        currents.append((f"pull_{pin}_na", float(current.max()) * 1e9))
    meas.figures(currents + [("pull_max_na", meas.worst([value for _, value in currents]))])


if __name__ == "__main__":
    sys.exit(meas.run_post("pulls", main))
