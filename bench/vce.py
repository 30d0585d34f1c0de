"""Largest npn13G2 VCE from bench/vce.sp: supply ramps and a supply dip with EN high, at three trim codes."""
import sys

import numpy as np

import meas

CODES = ("1000", "0000", "1111")
CASES = ("fast", "slow", "dip")
# collector less emitter of Q8, then collectors over an emitter at VSS: Q1, QB, QD, QL, QS
DEVICES = {"q8": "q8_{}", "q1": "v(xdut_{}.vb)", "qb": "v(xdut_{}.nb)", "qd": "v(xdut_{}.vbe)",
           "ql": "v(xdut_{}.xcore.rtop)", "qs": "v(xdut_{}.xstartup.cs)"}


def main():
    run = meas.run_from_environment()
    results, worst = [], []
    for code in CODES:
        record = meas.read_wrdata(run.folder / f"vce_{code}.dat")
        time = record["time"]
        if time[-1] < 1e-3:
            raise meas.MeasureError(f"vce: the run at code {code} ends at {time[-1]:g} s, before the end of the 1 ms ramp")
        for case in CASES:
            end = slice(-1, None)
            meas.ptat_live(record[f"v(xdut_{case}.xcore.e8)"][end], run.temp_c)
            meas.tap_live(record[f"v(xdut_{case}.tap)"][end], record[f"v(xdut_{case}.vbe)"][end])
            peaks = {device: float(np.max(record[name.format(case)])) for device, name in DEVICES.items()}
            worst.append(max(peaks.values()))
            results.append((f"vce_{case}_{code}_v", worst[-1]))
            if code == CODES[0]:
                results += [(f"vce_{case}_{device}_v", value) for device, value in peaks.items()]
    results.append(("vce_max_v", meas.worst(worst)))
    meas.figures(results)


if __name__ == "__main__":
    sys.exit(meas.run_post("vce", main))
