"""Bench transient: the Verilog-A model against the whole transistor circuit on one deck, EN rising
and then a supply dip to 2.0 V. A record outside CI (make model-transient).

The model's card is fitted at the corner as bench model fits it; its wake-up and supply floor
parameters keep their defaults. The same parameters fitted to the transistor run are printed beside
them (fit_*), and they are where the defaults come from."""
import importlib.util
import sys
from pathlib import Path

import numpy as np

import meas
from meas import floor, transient
from meas.wake import fit_wake

BENCH = Path(__file__).resolve().parent
LOAD_TAU = 10e3 * 10e-12

# the floor's fit stops above the fold of the output near 1.7 V
FLOOR_LOWEST_V = 1.9


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def runs(bench, folder, header, netlist, card):
    """The same deck on the transistor circuit and on the model with this corner's card."""
    transistors = bench.template(
        "model_transient.sp", header=header, cells=f'.include "{netlist}"\n{bench.top_level()}',
        sensor=(f'Xdut vdd 0 en t3 t2 t1 t0 outp outn tsense\n.include "{BENCH / "instruments.inc"}"\n'
                f'.include "{BENCH / "hints.inc"}"\n'
                # as in bench wakeup: a TOhm to ground from every node, and KLU for the extracted core
                ".options rshunt=1e12 klu"),
        bench=BENCH, saves=bench.SENSOR_SAVES, lets=bench.SENSOR_LETS, vectors=bench.SENSOR_VECTORS,
        data="circuit_transient.dat")
    bench.simulate(folder, "circuit_transient", transistors, ["circuit_transient.dat"])
    (folder / "model_card.spice").write_text(card, encoding="ascii")
    va = bench.template("model_transient.sp", header=header, cells='.include "model_card.spice"',
                        sensor=f"Ndut vdd 0 en t3 t2 t1 t0 outp outn {bench.MODEL}", bench=BENCH, saves="",
                        lets="", vectors="", data="model_transient.dat")
    bench.simulate(folder, "model_transient", va, ["model_transient.dat"])
    return (meas.read_wrdata(folder / "circuit_transient.dat"), meas.read_wrdata(folder / "model_transient.dat"))


def windows(record, run):
    """EN's rising edge, the dip's start and end, the slow ramp's start and bottom."""
    time, vdd = record["time"], record["v(vdd)"]
    edge = meas.crossings(time, record["v(en)"], run.vdd / 2, rising=True)
    if len(edge) != 1:
        raise meas.MeasureError(f"transient: expected one EN rising edge, found {len(edge)}")
    start = transient.dip_start(time, vdd, run.vdd)
    end = transient.dip_end(time, vdd, run.vdd, start)
    later = time > end
    ramp = transient.dip_start(time[later], vdd[later], run.vdd)
    bottom = float(time[np.argmin(vdd)])
    return {"edge": float(edge[0]), "start": start, "end": end, "ramp": ramp, "bottom": bottom, "stop": float(time[-1])}


def fits(circuit, at):
    """The wake-up, the supply floor and its lags fitted to the transistor run, as the model takes them."""
    time, vdd, idiff = circuit["time"], circuit["v(vdd)"], circuit["idiff"]
    final = float(np.interp(at["start"], time, idiff))
    wake = time < at["start"]
    kick = fit_wake(time[wake], idiff[wake], at["edge"], final, LOAD_TAU)
    falling = (time >= at["ramp"]) & (time <= at["bottom"])
    static = floor.fit_floor(vdd[falling], idiff[falling], final, FLOOR_LOWEST_V)
    dip = (time >= at["start"] - 1e-6) & (time < at["ramp"])
    lags = floor.fit_floor_lags(time[dip], vdd[dip], idiff[dip], final, static, LOAD_TAU)
    return [
        ("fit_dead_us", kick.dead * 1e6),
        ("fit_core_us", kick.tau * 1e6),
        ("fit_kick_ua", kick.kick * 1e6),
        ("fit_wake_worst_ua", kick.worst * 1e6),
        ("fit_floor_v", static.v_floor),
        ("fit_floor_slope_ua_per_v", static.slope * 1e6),
        ("fit_floor_knee_mv", static.knee * 1e3),
        ("fit_floor_worst_ua", static.worst * 1e6),
        ("fit_floor_build_us", lags.build * 1e6),
        ("fit_floor_recover_us", lags.recover * 1e6),
        ("fit_floor_lag_worst_ua", lags.worst * 1e6),
    ]


def main():
    bench = model_bench()
    run, header, netlist = bench.environment()
    folder = run.folder

    core, resistor_temp, resistance, leakage, per_code = bench.core_runs(folder, header, netlist, run)
    gains, conductance = bench.bridge_runs(folder, header, netlist)
    parameters, _ = bench.fit_blocks(core, resistor_temp, resistance, leakage, per_code, gains, conductance)
    circuit, model = runs(bench, folder, header, netlist, bench.model_card(parameters))

    # the transistors are shown live at rest before the dip and at the end of the run
    at = windows(circuit, run)
    rest = int(np.flatnonzero(circuit["time"] < at["start"])[-1])
    meas.live_in(circuit, run.temp_c, slice(rest, rest + 1))
    meas.live_in(circuit, run.temp_c, slice(-1, None))

    records = [{"t": record["time"], "y": record["idiff"]} for record in (circuit, model)]
    differences = []
    for name, first, last in (("wake", "edge", "start"), ("dip", "start", "ramp"), ("ramp", "ramp", "stop")):
        worst, when = transient.worst_difference(*records, at[first], at[last])
        differences += [(f"{name}_difference_na", worst * 1e9), (f"{name}_difference_at_us", when * 1e6)]

    meas.figures([
        ("dip_length_us", (at["end"] - at["start"]) * 1e6),
        *differences,
        *fits(circuit, at),
    ])


if __name__ == "__main__":
    sys.exit(meas.run_post("transient", main))
