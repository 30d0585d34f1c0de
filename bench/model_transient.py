"""Bench transient: the Verilog-A model against the whole transistor circuit on one deck, EN rising
and then a supply dip to 2.0 V. A record outside CI (make model-transient).

The model's card is fitted at the corner as bench model fits it; its wake-up, supply floor and VALID
parameters keep their defaults. The wake-up fit of the transistor run is printed beside them."""
import importlib.util
import sys
from pathlib import Path

import numpy as np

import meas
from meas import transient
from meas.wake import fit_wake

BENCH = Path(__file__).resolve().parent
LOAD_TAU = 10e3 * 10e-12


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def runs(bench, folder, header, netlist, card):
    """The same deck on the transistor circuit and on the model with this corner's card."""
    transistors = bench.template(
        "model_transient.sp", header=header, cells=f'.include "{netlist}"\n{bench.top_level()}',
        sensor=(f'Xdut vdd 0 en t3 t2 t1 t0 outp outn valid tsense\n.include "{BENCH / "instruments.inc"}"\n'
                f'.include "{BENCH / "hints.inc"}"\n'
                # as in bench wakeup: a TOhm to ground from every node, and KLU for the extracted core
                ".options rshunt=1e12 klu"),
        bench=BENCH, saves=bench.SENSOR_SAVES, lets=bench.SENSOR_LETS, vectors=bench.SENSOR_VECTORS,
        data="circuit_transient.dat")
    bench.simulate(folder, "circuit_transient", transistors, ["circuit_transient.dat"])
    (folder / "model_card.spice").write_text(card, encoding="ascii")
    va = bench.template("model_transient.sp", header=header, cells='.include "model_card.spice"',
                        sensor=f"Ndut vdd 0 en t3 t2 t1 t0 outp outn valid {bench.MODEL}", bench=BENCH, saves="",
                        lets="", vectors="", data="model_transient.dat")
    bench.simulate(folder, "model_transient", va, ["model_transient.dat"])
    return (meas.read_wrdata(folder / "circuit_transient.dat"), meas.read_wrdata(folder / "model_transient.dat"))


def valid_figures(record, run):
    time, vdd, valid = record["time"], record["v(vdd)"], record["v(valid)"]
    edge = meas.crossings(time, record["v(en)"], run.vdd / 2, rising=True)
    if len(edge) != 1:
        raise meas.MeasureError(f"transient: expected one EN rising edge, found {len(edge)}")
    start = meas.dip_start(time, vdd, run.vdd)
    end = transient.dip_end(time, vdd, run.vdd, start)
    return {"edge": edge[0], "start": start, "end": end,
            "delay": transient.valid_delay(time, valid, vdd, edge[0]),
            "in_dip": transient.time_high(time, valid, vdd, start, end),
            "after_dip": transient.high_again(time, valid, vdd, end)}


def main():
    bench = model_bench()
    run, header, netlist = bench.environment()
    folder = run.folder

    core, resistor_temp, resistance, leakage, per_code = bench.core_runs(folder, header, netlist, run)
    gains, conductance = bench.bridge_runs(folder, header, netlist)
    parameters, _ = bench.fit_blocks(core, resistor_temp, resistance, leakage, per_code, gains, conductance)
    circuit, model = runs(bench, folder, header, netlist, bench.model_card(parameters))

    # the transistors are shown live at the end of the wake-up and at the end of the run
    circuit_valid = valid_figures(circuit, run)
    before_dip = int(np.flatnonzero(circuit["time"] < circuit_valid["start"])[-1])
    meas.live_in(circuit, run.temp_c, slice(before_dip, before_dip + 1))
    meas.live_in(circuit, run.temp_c, slice(-1, None))
    model_valid = valid_figures(model, run)

    records = [{"t": record["time"], "y": record["idiff"], "valid": record["v(valid)"], "vdd": record["v(vdd)"]}
               for record in (circuit, model)]
    start, end = circuit_valid["start"], circuit["time"][-1]
    wake, wake_at = transient.worst_difference(*records, circuit_valid["edge"], start)
    dip, dip_at = transient.worst_difference(*records, start, end)

    final = float(circuit["idiff"][before_dip])
    inside = circuit["time"] < start
    fit = fit_wake(circuit["time"][inside], circuit["idiff"][inside], circuit_valid["edge"], final, LOAD_TAU)

    meas.figures([
        ("circuit_delay_us", circuit_valid["delay"] * 1e6),
        ("model_delay_us", model_valid["delay"] * 1e6),
        ("dip_length_us", (circuit_valid["end"] - circuit_valid["start"]) * 1e6),
        ("circuit_dip_high_us", circuit_valid["in_dip"] * 1e6),
        ("model_dip_high_us", model_valid["in_dip"] * 1e6),
        ("circuit_after_dip_us", circuit_valid["after_dip"] * 1e6),
        ("model_after_dip_us", model_valid["after_dip"] * 1e6),
        ("wake_difference_na", wake * 1e9),
        ("wake_difference_at_us", wake_at * 1e6),
        ("dip_difference_na", dip * 1e9),
        ("dip_difference_at_us", dip_at * 1e6),
        ("fit_dead_us", fit.dead * 1e6),
        ("fit_core_us", fit.tau * 1e6),
        ("fit_kick_ua", fit.kick * 1e6),
        ("fit_worst_ua", fit.worst * 1e6),
    ])


if __name__ == "__main__":
    sys.exit(meas.run_post("transient", main))
