"""Bench model: the Verilog-A model, fitted on block runs of the core, against the whole transistor circuit.

Both are read as 50 C plus I_diff over the datasheet's nominal 118 nA/C (meas.model.reading_c)."""
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

import meas
from meas import model as fit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
MODEL = "tsense_model"
CODES = range(16)
DEFAULT_CODE = 8
FORCED_VBE = (0.5, 0.6)
IREF = 2e-6
OUTPUT_STEP = 0.1
SWEEP = np.arange(-40.0, 151.0, 5.0)
COARSE_SWEEP = np.arange(-40.0, 151.0, 10.0)
FIT_ONLY = "--fit-only"

FATAL = re.compile(r"^\s*error|simulation\(s\) aborted|doanalyses|timestep too small|cannot open",
                   re.IGNORECASE | re.MULTILINE)

SENSOR_SAVES = ("v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) i(vip) "
                 "@n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]")
SENSOR_LETS = "let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]\nlet iptat = i(vip)"
SENSOR_VECTORS = "v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat"


def environment():
    run = meas.run_from_environment()
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise meas.MeasureError(f"model: {key} does not name a file ({path!r}); run the bench through signoff")
        paths.append(Path(path))
    return run, paths[0], paths[1]


def simulate(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text, encoding="ascii")
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(encoding="ascii", errors="replace")
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit code {result.returncode}"
        raise meas.MeasureError(f"model: ngspice failed on {deck.name} ({reason}); see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise meas.MeasureError(f"model: {deck.name} wrote no {', '.join(missing)}; see {log}")


def swept(folder, name, sweep, scale="temp-sweep"):
    record = meas.read_wrdata(folder / name)
    values = record[scale]
    if values.shape != sweep.shape or np.any(np.abs(values - sweep) > 1e-6):
        raise meas.MeasureError(f"model: {name} holds {values.size} points of {scale}, not the {sweep.size} expected")
    return record


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def code_runs(vdd):
    lines = []
    for code in CODES:
        for source, bit in zip(("vt3", "vt2", "vt1", "vt0"), bits(code)):
            lines.append(f"alter {source} dc={bit * vdd:g}")
        lines.append(f"dc vf {FORCED_VBE[0]:g} {FORCED_VBE[1]:g} {FORCED_VBE[1] - FORCED_VBE[0]:g}")
        lines.append(f"wrdata rctat_code_{code}.dat i(vic) v(tap) v(gate) v(mir) v(wh) v(wl)")
    return "\n".join(lines)


def template(name, **fields):
    return Template((BENCH / name).read_text(encoding="ascii")).substitute(**fields)


def window(record):
    return record["v(gate)"], record["v(mir)"] - record["v(wl)"], record["v(wh)"]


# block runs and fit

def instance(name):
    """An instance line of spice/tsense.spice with VSS on ground; the benches name the sensor's
    inner nets as the top does, so the cell is connected as in the sensor."""
    text = (ROOT / "spice" / "tsense.spice").read_text(encoding="ascii").replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            return " ".join("0" if field.upper() == "VSS" else field.lower() for field in fields)
    raise meas.MeasureError(f"model: spice/tsense.spice has no instance {name}")


def core_runs(folder, header, netlist, run):
    outputs = ["core.dat", "rctat_low.dat", "rctat_high.dat"] + [f"rctat_code_{code}.dat" for code in CODES]
    simulate(folder, "core", template("model_core.sp", header=header, netlist=netlist, vdd=f"{run.vdd:g}",
                                      startup=instance("Xstartup"), codes=code_runs(run.vdd)), outputs)

    core = swept(folder, "core.dat", SWEEP)
    temp = core["temp-sweep"]
    meas.check_live(core["vrptat"], temp, core["v(tap)"], core["v(vbe)"], core["kick"], core["i(vip)"], *window(core))

    low, high = (swept(folder, name, COARSE_SWEEP) for name in ("rctat_low.dat", "rctat_high.dat"))
    for record, forced in zip((low, high), FORCED_VBE):
        meas.tap_live(record["v(tap)"], forced)
        meas.inside_window(*window(record))
    resistance, leakage = fit.two_point(low["v(tap)"], low["i(vic)"], high["v(tap)"], high["i(vic)"])

    per_code = []
    for code in CODES:
        record = swept(folder, f"rctat_code_{code}.dat", np.array(FORCED_VBE), scale="v-sweep")
        meas.tap_live(record["v(tap)"], np.array(FORCED_VBE))
        meas.inside_window(*window(record))
        tap, current = record["v(tap)"], record["i(vic)"]
        code_resistance, _ = fit.two_point(tap[:1], current[:1], tap[1:], current[1:])
        per_code.append(float(code_resistance[0]))
    return core, low["temp-sweep"], resistance, leakage, np.array(per_code)


def bridge_runs(folder, header, netlist):
    outputs = ["bridge_net.dat", "bridge_net_high.dat", "bridge_source.dat"]
    simulate(folder, "bridge", template("model_bridge.sp", header=header, netlist=netlist, iref2=f"{2 * IREF:g}"),
             outputs)
    return bridge_parameters(*(swept(folder, name, COARSE_SWEEP) for name in outputs))


def bridge_parameters(net, net_high, source):
    """Gains of the four output paths and the two output conductances from the bridge runs: the
    sources alone, sources less sinks at 1.2 V, and the same at 1.2 V plus OUTPUT_STEP."""
    for record in (net, net_high, source):
        unit = record["i(vip)"]
        if np.any(np.abs(unit / IREF - 1) > 0.1):
            raise meas.RuleViolation(f"model: the bridge run's unit copy carries {unit.min():.4g} to {unit.max():.4g} A, "
                                     f"not the bench's {IREF:g} A; the masters do not share the bench current")

    source_p = source["i(vop)"] / source["i(vip)"]
    source_c = source["i(von)"] / source["i(vip)"]
    gains = {
        "gain_outp_ptat": fit.gain(source_p),
        "gain_outp_ctat": fit.gain(source_p - net["i(vop)"] / net["i(vip)"]),
        "gain_outn_ctat": fit.gain(source_c),
        "gain_outn_ptat": fit.gain(source_c - net["i(von)"] / net["i(vip)"]),
    }
    conductance = {
        "g_outp": float(np.mean(net["i(vop)"] - net_high["i(vop)"]) / OUTPUT_STEP),
        "g_outn": float(np.mean(net["i(von)"] - net_high["i(von)"]) / OUTPUT_STEP),
    }
    for name, value in conductance.items():
        if value < 0:
            raise meas.MeasureError(f"model: the bridge's output conductance {name} = {value:.4g} S is negative")
    return gains, conductance


def fit_blocks(core, resistor_temp, resistance, leakage, per_code, gains, conductance):
    temp = core["temp-sweep"]
    leak = fit.fit_leakage(resistor_temp, leakage)
    rctat = fit.fit_resistance(resistor_temp, resistance)
    ptat = fit.fit_ptat(temp, core["i(vip)"], leak.activation)
    ideal, ptat_leakage = fit.ptat_parts(temp, ptat, leak.activation)
    vbe = fit.fit_vbe(temp, core["v(vbe)"], 1 + ptat_leakage / ideal)
    offset = fit.fit_offset(temp, core["v(tap)"] - core["v(vbe)"])
    trim = fit.fit_trim_step(np.array(CODES, dtype=float), per_code, DEFAULT_CODE)

    parameters = {
        "r_ptat": ptat.resistance, "r_ptat_tc1": ptat.tc1, "r_ptat_tc2": ptat.tc2, "i_leak_ptat": ptat.leakage,
        "vg0": vbe.vg0, "vbe0": vbe.vbe0, "eta": vbe.eta,
        "vos0": offset.vos0, "vos1": offset.vos1, "vos2": offset.vos2,
        "r_ctat": rctat.resistance, "r_ctat_tc1": rctat.tc1, "r_ctat_tc2": rctat.tc2, "r_ctat_step": trim.step,
        "i_leak_ctat": leak.current, "vg_leak": leak.activation,
        **{name: value.gain for name, value in gains.items()}, **conductance,
    }

    # the free core's own CTAT current against the one the resistor runs predict
    predicted = (core["v(tap)"] / fit.resistance_at(temp, rctat)
                 + leak.current * fit.leakage_shape(temp, leak.activation))
    residuals = {
        "fit_ptat_ppm": ptat.residual * 1e6,
        "fit_vbe_uv": vbe.residual * 1e6,
        "fit_offset_uv": offset.residual * 1e6,
        "fit_rctat_ppm": rctat.residual * 1e6,
        "fit_leak_na": leak.residual * 1e9,
        "fit_trim_ppm": trim.residual * 1e6,
        "ctat_check_ppm": float(np.max(np.abs(predicted / core["i(vic)"] - 1))) * 1e6,
        "bridge_spread_ppm": max(value.spread / value.gain for value in gains.values()) * 1e6,
    }
    return parameters, residuals


def model_card(parameters):
    lines = [f".model {MODEL} tsense"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# the whole circuit and the model on one bench

def top_level():
    text = (ROOT / "spice" / "tsense.spice").read_text(encoding="ascii")
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def sensor_runs(folder, header, netlist, card):
    transistors = template("model_sensor.sp", header=header, cells=f'.include "{netlist}"\n{top_level()}',
                           sensor=(f'Xdut vdd 0 en t3 t2 t1 t0 outp outn tsense\n.include "{BENCH / "instruments.inc"}"\n'
                                   f'.include "{BENCH / "hints.inc"}"'),
                           bench=BENCH, saves=SENSOR_SAVES,
                           lets=SENSOR_LETS, vectors=SENSOR_VECTORS, data="circuit.dat")
    simulate(folder, "circuit", transistors, ["circuit.dat"])
    (folder / "model_card.spice").write_text(card, encoding="ascii")
    va = template("model_sensor.sp", header=header, cells='.include "model_card.spice"',
                  sensor=f"Ndut vdd 0 en t3 t2 t1 t0 outp outn {MODEL}", bench=BENCH, saves="", lets="", vectors="",
                  data="model.dat")
    simulate(folder, "model", va, ["model.dat"])

    circuit = swept(folder, "circuit.dat", SWEEP)
    model = swept(folder, "model.dat", SWEEP)
    meas.live_in(circuit, circuit["temp-sweep"])
    return circuit, model


def main():
    run, header, netlist = environment()
    folder = run.folder

    core, resistor_temp, resistance, leakage, per_code = core_runs(folder, header, netlist, run)
    gains, conductance = bridge_runs(folder, header, netlist)
    parameters, residuals = fit_blocks(core, resistor_temp, resistance, leakage, per_code, gains, conductance)
    card = model_card(parameters)
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")
    for code, value in zip(CODES, per_code):
        print(f"r_ctat code {code:2d}: {value:.6g} Ohm")

    # fit only: the records outside CI (records/tsense_records.toml) take the card and stop here
    if FIT_ONLY in sys.argv[1:]:
        (folder / "model_card.spice").write_text(card, encoding="ascii")
        meas.figures(residuals.items())
        return

    circuit, model = sensor_runs(folder, header, netlist, card)
    temp = circuit["temp-sweep"]
    error = fit.reading_error(temp, model["idiff"], temp, circuit["idiff"])
    model_slope, _ = meas.line_fit(temp, model["idiff"])
    circuit_slope, _ = meas.line_fit(temp, circuit["idiff"])
    meas.figures([
        ("error_c", error.error_c),
        ("error_at_c", error.at_c),
        ("error_signed_c", error.signed_c),
        ("model_slope_na_per_c", model_slope * 1e9),
        ("circuit_slope_na_per_c", circuit_slope * 1e9),
        *residuals.items(),
    ])


if __name__ == "__main__":
    sys.exit(meas.run_post("model", main))
