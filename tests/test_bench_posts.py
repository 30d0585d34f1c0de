"""Bench post scripts on synthetic ngspice records: known answers, worst picks, dead circuits, bad input."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import constants

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

TT = {"vdd": 3.3, "temp": 27.0}
COLD = {"vdd": 3.0, "temp": -40.0}
SLOPE = 118e-9
VBE_VOLTS = 0.65

E8, TAP, VBE, OTA, MIR = (f"v(xdut.{net})" for net in ("xcore.e8", "tap", "vbe", "otaout", "mir"))
LIVE = [E8, TAP, VBE, OTA, "v(wh)", MIR, "v(wl)", "kick", "iptat"]
LIVE_SWEPT = [E8, TAP, VBE, OTA, MIR, "v(wh)", "v(wl)", "kick", "iptat"]
NPN = ["vce_q8", "v(xdut.vb)", "v(xdut.nb)", "v(xdut.xstartup.cs)", "v(xdut.xcore.rtop)"]
HEADROOM = [f"hr{index}" for index in range(1, 9)]

TEMPCO = ["temp-sweep", "idiff", *LIVE, *NPN, *HEADROOM]
WAKEUP_DC = ["outp", "idiff", *LIVE]
WAKEUP_TRAN = ["time", "idiff", "v(en)", *LIVE, *NPN]
WAKEUP_CODE = ["time", *LIVE, *NPN]
LOOP_OP = ["vdd"] + [name.replace("xdut.", "") for name in LIVE]
LOOP_AC = ["frequency", "v(gx)", "i(vprobe)"]
POWER = ["time", "idd_driven", "idd_open", "v(en)", *LIVE_SWEPT]
SUPPLY_VDD = ["v-sweep", "idiff", *LIVE_SWEPT]
SWEPT = ["temp-sweep", "idiff", *LIVE_SWEPT]
STARTUP_CASES = ("fast", "slow", "late")
STARTUP = ["time"] + [name.format(case) for case in STARTUP_CASES
                      for name in ("v(xdut_{}.xcore.e8)", "kick_{}", "iptat_{}")]
LOOP_CODES = (0, 8, 15)
LOOP_TEMPS = (-40, 55, 150)


# record writing and post running

def v_ptat(temp_c):
    """(k*T/q) ln 8, the voltage across R_PTAT of a live core."""
    return constants.k * (np.asarray(temp_c, dtype=float) + constants.zero_Celsius) / constants.e * math.log(8)


def live(temp_c, points, prefix="xdut."):
    """Liveness vectors that pass at every point."""
    temp = np.broadcast_to(np.asarray(temp_c, dtype=float), (points,))
    values = {E8: v_ptat(temp), TAP: VBE_VOLTS + 0.5e-3, VBE: VBE_VOLTS, OTA: 0.7, "v(wh)": 1.8, MIR: 0.6,
              "v(wl)": 0.5, "kick": 1e-12, "iptat": 2e-6}
    return {name.replace("xdut.", prefix): np.full(points, value) for name, value in values.items()}


def ordered(values, order):
    return np.asarray(values) if order > 0 else np.asarray(values)[::-1]


def write(path, columns, values):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames); a complex vector fills two columns."""
    names, parts = [], []
    for name in columns:
        data = np.atleast_1d(values[name])
        split = (data.real, data.imag) if np.iscomplexobj(data) else (data,)
        names += [name] * len(split)
        parts += split
    table = np.column_stack(np.broadcast_arrays(*parts))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e ", delimiter="")


def save(folder, record):
    for name, (columns, values) in record.items():
        write(folder / name, columns, values)


def post(bench, folder, vdd, temp, args=()):
    env = os.environ | {"PYTHONPATH": ".", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd),
                        "SIGNOFF_TEMP": str(temp)}
    done = subprocess.run([sys.executable, f"bench/{bench}.py", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    return done, {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def measure(bench, folder, record, corner, args=()):
    save(folder, record)
    done, figures = post(bench, folder, **corner, args=args)
    assert done.returncode == 0, done.stderr
    return figures


def assert_dead(bench, folder, record, corner, args=()):
    save(folder, record)
    done, figures = post(bench, folder, **corner, args=args)
    assert (done.returncode, figures) == (0, {}), done.stdout + done.stderr
    assert "not live" in done.stdout


def assert_error(bench, folder, corner, args=()):
    done, figures = post(bench, folder, **corner, args=args)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "cannot measure" in done.stderr


# tempco.py and null.py

def tempco_record(order=1, null=50.0, linearity=1.5, last=150.0):
    temp = np.arange(-40.0, last + 1.0, 5.0)
    ramp = ordered((temp + 40) / 190, order)
    # symmetric about the middle of the sweep, so it adds no slope of its own
    bow = (temp - 55) ** 2
    curvature = linearity * SLOPE / (bow.max() - bow.mean())
    values = {"temp-sweep": temp, "idiff": SLOPE * (temp - null) + curvature * (bow - (null - 55) ** 2),
              **live(temp, temp.size), OTA: 0.6 + 0.3 * ramp}
    values |= {name: level + 0.1 * ramp for name, level in zip(NPN, ordered(np.linspace(0.6, 1.1, 5), order))}
    values |= {name: level + 0.05 * ramp for name, level in zip(HEADROOM, ordered(np.linspace(0.15, 0.5, 8), order))}
    return {"tempco.dat": (TEMPCO, values)}


@pytest.mark.parametrize("order", [1, -1])
def test_tempco_known_answer(tmp_path, order):
    figures = measure("tempco", tmp_path, tempco_record(order), TT)
    assert figures == pytest.approx({"slope_na_per_c": 118, "null_c": 50, "linearity_c": 1.5, "vce_max_v": 1.2,
                                     "ota_margin_low_v": 0.5, "ota_margin_high_v": 0.9,
                                     "bridge_vds_margin_v": 0.15}, rel=1e-5, abs=1e-6)


def break_tap(values, index):
    values[TAP][index] = values[VBE][index] + 20e-3


def break_ptat(values, index):
    values[E8][index] = 0.5 * values[E8][index]


def break_kick(values, index):
    values["kick"][index] = 0.05 * values["iptat"][index]


def break_ota(values, index):
    values[OTA][index] = 0.05


@pytest.mark.parametrize("spoil, index", [(break_tap, -1), (break_ptat, 0), (break_kick, 20), (break_ota, -1)])
def test_tempco_dead(tmp_path, spoil, index):
    record = tempco_record()
    spoil(record["tempco.dat"][1], index)
    assert_dead("tempco", tmp_path, record, TT)


@pytest.mark.parametrize("bench", ["tempco", "null"])
def test_no_null(tmp_path, bench):
    assert_dead(bench, tmp_path, tempco_record(null=-60.0, linearity=0.0), TT)


def test_null_known_answer(tmp_path):
    assert measure("null", tmp_path, tempco_record(null=43.7, linearity=0.0), COLD) == pytest.approx({"null_c": 43.7})


def test_null_dead(tmp_path):
    record = tempco_record(null=43.7, linearity=0.0)
    break_tap(record["tempco.dat"][1], 10)
    assert_dead("null", tmp_path, record, TT)


# wakeup.py

TAU = 2e-6
FINAL = 3e-6
WAKEUP_EDGES = (1.005e-6, 61.005e-6, 62.005e-6)


def wakeup_record(order=1, vdd=3.0, temp=-40.0):
    """Settling from FINAL - amplitude with time constant TAU after each EN edge."""
    up, _, again = WAKEUP_EDGES
    amplitudes = ordered([6e-6, 1.5e-6], order)
    en_breaks = [(0, 0), (1e-6, 0), (1.01e-6, vdd), (61e-6, vdd), (61.01e-6, 0), (62e-6, 0), (62.01e-6, vdd),
                 (122e-6, vdd)]
    time = np.unique(np.round(np.concatenate([np.arange(6101) * 20e-9, [t for t, _ in en_breaks]]), 15))
    first = time < again
    since = np.where(first, time - up, time - again)
    amplitude = np.where(first, amplitudes[0], amplitudes[1])
    on = since >= 0
    ramp = ordered(time / time[-1], order)
    dc = {"outp": 1.2, "idiff": FINAL, **live(temp, 1)}
    tran = {"time": time, "idiff": FINAL - amplitude * np.exp(-np.maximum(since, 0) / TAU),
            "v(en)": np.interp(time, *zip(*en_breaks)), **live(temp, time.size)}
    # dead while EN is low: the post checks liveness only at the end of each window
    tran[E8] = np.where(on, tran[E8], 0.0)
    tran["iptat"] = np.where(on, tran["iptat"], 0.0)
    tran |= {name: level + 0.1 * ramp for name, level in zip(NPN, ordered(np.linspace(0.6, 1.1, 5), order))}
    record = {"wakeup_dc.dat": (WAKEUP_DC, dc), "wakeup_tran.dat": (WAKEUP_TRAN, tran)}
    # the code ends peak higher than the default code, at 1.3 and 1.25 V (swapped by order)
    for code, peak in zip(("0000", "1111"), ordered([1.3, 1.25], order)):
        ends = {"time": time, **live(temp, time.size)}
        ends |= {name: level + (peak - 1.1) * ramp for name, level in zip(NPN, ordered(np.linspace(0.6, 1.1, 5), order))}
        record[f"wakeup_code_{code}.dat"] = (WAKEUP_CODE, ends)
    return record


@pytest.mark.parametrize("order", [1, -1])
def test_wakeup_known_answer(tmp_path, order):
    settle = ordered([TAU * math.log(6e-6 / 100e-9) * 1e6, TAU * math.log(1.5e-6 / 100e-9) * 1e6], order)
    figures = measure("wakeup", tmp_path, wakeup_record(order), COLD)
    assert figures == pytest.approx({"settle_us": max(settle), "settle_long_off_us": settle[0],
                                     "settle_short_off_us": settle[1],
                                     "vce_code_1000_v": 1.2, "vce_code_0000_v": 1.3 if order > 0 else 1.25,
                                     "vce_code_1111_v": 1.25 if order > 0 else 1.3, "vce_max_v": 1.3},
                                    rel=1e-4, abs=1e-3)


def wakeup_tap(record):
    record["wakeup_dc.dat"][1][TAP][0] += 20e-3


def wakeup_ptat_end_of_first_window(record):
    tran = record["wakeup_tran.dat"][1]
    late = (tran["time"] > 55e-6) & (tran["time"] < WAKEUP_EDGES[1])
    tran[E8][late] *= 0.5


def wakeup_not_settled(record):
    tran = record["wakeup_tran.dat"][1]
    tran["idiff"] += 0.3e-6 * (tran["time"] > 100e-6)


def wakeup_code_end_dead(record):
    record["wakeup_code_1111.dat"][1][E8][-1] = 0.0


@pytest.mark.parametrize("spoil", [wakeup_tap, wakeup_ptat_end_of_first_window, wakeup_not_settled,
                                   wakeup_code_end_dead])
def test_wakeup_dead(tmp_path, spoil):
    record = wakeup_record()
    spoil(record)
    assert_dead("wakeup", tmp_path, record, COLD)


# loop.py

LOOP_FREQUENCY = 10 ** (np.arange(161) / 20)
UNITY_HZ = 1.3e5


def two_pole(pole1, pole2):
    gain = math.hypot(1, UNITY_HZ / pole1) * math.hypot(1, UNITY_HZ / pole2)
    return gain / ((1 + 1j * LOOP_FREQUENCY / pole1) * (1 + 1j * LOOP_FREQUENCY / pole2))


def tian_runs(loop_gain):
    """v(gx) and i(vprobe) of the two probe runs for a driver of transconductance
    g = T*(yx + yy) into x, loaded by yx at x and yy at y (see meas/loop.py)."""
    yx, yy = 2e-4, 3e-4 + 2j * np.pi * LOOP_FREQUENCY * 1e-12
    g = loop_gain * (yx + yy)
    total = yx + yy + g
    forward = {"frequency": LOOP_FREQUENCY, "v(gx)": -(yy + g) / total, "i(vprobe)": -yy * yx / total}
    injected = {"frequency": LOOP_FREQUENCY, "v(gx)": 1 / total, "i(vprobe)": -yy / total}
    return forward, injected


def loop_poles(order):
    """Worst margin at one end of the nine runs and worst gain at the other."""
    return list(zip(ordered(np.linspace(100, 200, 9), order), ordered(np.linspace(150e3, 250e3, 9), order)))


def loop_record(order=1, sign=(1,) * 9):
    record = {}
    runs = [(code, temp) for code in LOOP_CODES for temp in LOOP_TEMPS]
    outputs = ordered(np.linspace(0.4, 1.2, 9), order)
    for (code, temp), (pole1, pole2), polarity, output in zip(runs, loop_poles(order), sign, outputs):
        forward, injected = tian_runs(polarity * two_pole(pole1, pole2))
        operating = {"vdd": 3.3, **live(temp, 1, prefix="")} | {"v(otaout)": np.array([output])}
        record[f"loop_op_{code}_{temp}.dat"] = (LOOP_OP, operating)
        record[f"loop_v_{code}_{temp}.dat"] = (LOOP_AC, forward)
        record[f"loop_i_{code}_{temp}.dat"] = (LOOP_AC, injected)
    return record


@pytest.mark.parametrize("order", [1, -1])
def test_loop_known_answer(tmp_path, order):
    poles = loop_poles(order)
    margins = [180 - math.degrees(math.atan(UNITY_HZ / pole1) + math.atan(UNITY_HZ / pole2)) for pole1, pole2 in poles]
    gains = [20 * math.log10(abs(two_pole(pole1, pole2)[0])) for pole1, pole2 in poles]
    figures = measure("loop", tmp_path, loop_record(order), TT)
    assert figures.keys() == {"pm_deg", "loop_gain_min_db", "ota_margin_low_v", "ota_margin_high_v", "ota_margin_aim_v"}
    # window edges of live(): 0.6 - 0.5 below, 1.8 above
    assert figures["ota_margin_low_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["ota_margin_high_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.05)
    assert figures["loop_gain_min_db"] == pytest.approx(min(gains), abs=1e-3)


def test_loop_dead_operating_point(tmp_path):
    record = loop_record()
    record["loop_op_15_150.dat"][1]["v(tap)"][0] += 20e-3
    assert_dead("loop", tmp_path, record, TT)


def test_loop_closed_with_the_wrong_sign(tmp_path):
    assert_dead("loop", tmp_path, loop_record(sign=(1, 1, 1, 1, -1, 1, 1, 1, 1)), TT)


# power.py

def steps(time, levels):
    """Piecewise-constant current, each change a 20 ns ramp centred on its time, so that
    the trapezoidal average over a window holding whole ramps equals the ideal one."""
    edges, values = [0.0], [levels[0][1]]
    for (_, before), (at, after) in zip(levels, levels[1:]):
        edges += [at - 10e-9, at + 10e-9]
        values += [before, after]
    return np.interp(time, edges, values)


DRIVEN = [(0, 5e-6), (9.9e-6, 0.2e-6), (14e-6, 0.5e-6), (20.5e-6, 80e-6), (25e-6, 30e-6), (55e-6, 34e-6)]
OPEN_LOW = [(0, 3e-6), (9e-6, 0.1e-6), (53e-6, 0.05e-6)]
OPEN_HIGH = [(0, 3e-6), (9e-6, 0.6e-6), (53e-6, 0.9e-6)]


def power_record(open_levels=OPEN_LOW, vdd=3.3, temp=27.0, end=60e-6):
    time = np.round(np.arange(round(end / 20e-9) + 1) * 20e-9, 15)
    return {"power.dat": (POWER, {
        "time": time, "idd_driven": steps(time, DRIVEN), "idd_open": steps(time, open_levels),
        "v(en)": np.interp(time, [0, 20e-6, 20.01e-6, end], [0, 0, vdd, vdd]), **live(temp, time.size)})}


@pytest.mark.parametrize("open_levels, open_off", [(OPEN_LOW, 0.065), (OPEN_HIGH, 0.81)])
def test_power_known_answer(tmp_path, open_levels, open_off):
    driven_off = (0.2 * 4 + 0.5 * 5) / 9
    figures = measure("power", tmp_path, power_record(open_levels), TT)
    assert figures == pytest.approx({"idd_on_ua": 32.0, "idd_off_driven_ua": driven_off, "idd_off_open_ua": open_off,
                                     "idd_off_ua": max(driven_off, open_off)}, rel=1e-5)


@pytest.mark.parametrize("vector, value", [(TAP, VBE_VOLTS + 20e-3), (E8, 0.5 * v_ptat(27.0))])
def test_power_dead_at_the_end(tmp_path, vector, value):
    record = power_record()
    record["power.dat"][1][vector][-1] = value
    assert_dead("power", tmp_path, record, TT)


# supply.py

SUPPLY_CORNERS = [pytest.param(TT, id="tt"), pytest.param(COLD, id="ss_cold")]


def supply_record(temp_c=27.0, sign=1, centre=3.2, first=3.0):
    """Over VDD a parabola with its low at centre; over temperature SLOPE within 5 C of
    temp_c and 140 nA/C beyond."""
    supply = np.round(np.arange(first, 3.6 + 1e-9, 0.05), 9)
    temp = np.arange(-40.0, 151.0, 5.0)
    beyond = np.sign(temp - temp_c) * np.maximum(np.abs(temp - temp_c) - 5, 0)
    over_supply = {"v-sweep": supply, "idiff": sign * (SLOPE * (temp_c - 50) + 1e-6 * (supply - centre) ** 2),
                   **live(temp_c, supply.size)}
    over_temp = {"temp-sweep": temp, "idiff": sign * (SLOPE * (temp - 50) + 22e-9 * beyond), **live(temp, temp.size)}
    return {"supply_vdd.dat": (SUPPLY_VDD, over_supply), "supply_temp.dat": (SWEPT, over_temp)}


@pytest.mark.parametrize("corner", SUPPLY_CORNERS)
@pytest.mark.parametrize("sign, centre", [(1, 3.2), (-1, 3.4)])
def test_supply_known_answer(tmp_path, corner, sign, centre):
    figures = measure("supply", tmp_path, supply_record(corner["temp"], sign, centre), corner)
    assert figures == pytest.approx({"local_slope_na_per_c": sign * 118, "shift_c": 0.16e-6 / SLOPE}, rel=1e-5)


@pytest.mark.parametrize("name, spoil, index", [("supply_vdd.dat", break_tap, 6), ("supply_temp.dat", break_ptat, -1)])
def test_supply_dead(tmp_path, name, spoil, index):
    record = supply_record()
    spoil(record[name][1], index)
    assert_dead("supply", tmp_path, record, TT)


# startup.py

def startup_record(ends=(2e-6, 2e-6, 2e-6), temp=-40.0):
    """PTAT current overshooting to 1.5 times its end value before settling."""
    time = np.linspace(0, 1.05e-3, 1051)
    values = {"time": time}
    for case, end in zip(STARTUP_CASES, ends):
        values[f"v(xdut_{case}.xcore.e8)"] = np.interp(time, [0, 0.3e-3, 0.6e-3], [0, 0, v_ptat(temp)])
        values[f"kick_{case}"] = np.interp(time, [0, 0.3e-3, 0.5e-3], [0, 1e-6, 1e-12])
        values[f"iptat_{case}"] = np.interp(time, [0, 0.3e-3, 0.6e-3, 0.9e-3], [0, 0, 1.5 * end, end])
    return {"startup.dat": (STARTUP, values)}


@pytest.mark.parametrize("ends", [(1.6e-6, 2.0e-6, 2.4e-6), (2.4e-6, 2.0e-6, 1.6e-6)])
def test_startup_known_answer(tmp_path, ends):
    figures = measure("startup", tmp_path, startup_record(ends), COLD)
    expected = {f"ptat_{case}_ua": end * 1e6 for case, end in zip(STARTUP_CASES, ends)}
    assert figures == pytest.approx(expected | {"ptat_ua": 1.6}, rel=1e-5)


@pytest.mark.parametrize("vector, value", [
    ("v(xdut_fast.xcore.e8)", 0.5 * v_ptat(-40.0)),
    ("kick_fast", 0.1e-6),
    ("v(xdut_slow.xcore.e8)", 0.5 * v_ptat(-40.0)),
    ("kick_late", 0.1e-6),
])
def test_startup_dead(tmp_path, vector, value):
    record = startup_record()
    record["startup.dat"][1][vector][-1] = value
    assert_dead("startup", tmp_path, record, COLD)


# trim.py

def trim_steps(order):
    return ordered([1.2, 1.2, 0.9] + [1.2] * 9 + [1.6, 1.2, 1.2], order)


def trim_record(order=1, open_offset=0.0):
    temp = np.arange(20.0, 81.0, 5.0)
    nulls = 62.0 - np.concatenate([[0.0], np.cumsum(trim_steps(order))])
    record = {}
    for tag, null in [*zip(map(str, range(16)), nulls), ("open", nulls[8] + open_offset)]:
        record[f"trim_{tag}.dat"] = (SWEPT, {"temp-sweep": temp, "idiff": SLOPE * (temp - null),
                                             **live(temp, temp.size)})
    return record


@pytest.mark.parametrize("order, open_offset", [(1, 0.0), (-1, -0.04)])
def test_trim_known_answer(tmp_path, order, open_offset):
    figures = measure("trim", tmp_path, trim_record(order, open_offset), TT)
    assert figures == pytest.approx({"step_min_c": 0.9, "step_max_c": 1.6, "range_c": 18.1,
                                     "open_error_c": abs(open_offset)}, rel=1e-5, abs=1e-5)


def test_trim_dead_code(tmp_path):
    record = trim_record()
    break_tap(record["trim_5.dat"][1], 6)
    assert_dead("trim", tmp_path, record, TT)


def test_trim_dead_open_case(tmp_path):
    record = trim_record()
    break_ptat(record["trim_open.dat"][1], 0)
    assert_dead("trim", tmp_path, record, TT)


# missing and garbled input

BAD_INPUT = [
    ("tempco", tempco_record, TT, "tempco.dat", "hr8"),
    ("null", tempco_record, TT, "tempco.dat", "idiff"),
    ("wakeup", wakeup_record, COLD, "wakeup_tran.dat", "v(en)"),
    ("wakeup", wakeup_record, COLD, "wakeup_dc.dat", "kick"),
    ("wakeup", wakeup_record, COLD, "wakeup_code_0000.dat", "v(xdut.xcore.rtop)"),
    ("loop", loop_record, TT, "loop_i_8_55.dat", "v(gx)"),
    ("loop", loop_record, TT, "loop_op_15_150.dat", "iptat"),
    ("power", power_record, TT, "power.dat", "idd_open"),
    ("supply", supply_record, TT, "supply_temp.dat", "v(wl)"),
    ("startup", startup_record, COLD, "startup.dat", "kick_late"),
    ("trim", trim_record, TT, "trim_open.dat", "v(wl)"),
]


def spoil_file(path, how, column):
    if how == "missing":
        path.unlink()
        return
    lines = [line.split() for line in path.read_text(encoding="ascii").splitlines()]
    if how == "text":
        lines[-1][1] = "n/a"
    else:
        keep = [index for index, name in enumerate(lines[0]) if name != column]
        lines = [[fields[index] for index in keep] for fields in lines]
    path.write_text("".join(" ".join(fields) + "\n" for fields in lines), encoding="ascii")


@pytest.mark.parametrize("how", ["missing", "text", "column"])
@pytest.mark.parametrize("bench, make, corner, name, column", BAD_INPUT,
                         ids=[f"{bench}-{name}" for bench, _, _, name, _ in BAD_INPUT])
def test_bad_input(tmp_path, how, bench, make, corner, name, column):
    save(tmp_path, make())
    spoil_file(tmp_path / name, how, column)
    assert_error(bench, tmp_path, corner)


@pytest.mark.parametrize("bench, make, short", [
    ("tempco", tempco_record, {"last": 145.0}),
    ("null", tempco_record, {"last": 145.0}),
    ("supply", supply_record, {"first": 3.05}),
    ("power", power_record, {"end": 55e-6}),
])
def test_sweep_too_short(tmp_path, bench, make, short):
    save(tmp_path, make(**short))
    assert_error(bench, tmp_path, TT)


# vce.py

VCE_CASES = ("fast", "slow", "dip")
VCE_CODES = ("1000", "0000", "1111")
VCE_DEVICES = ["q8_{}", "v(xdut_{}.vb)", "v(xdut_{}.nb)", "v(xdut_{}.vbe)", "v(xdut_{}.xcore.rtop)",
               "v(xdut_{}.xstartup.cs)"]
VCE = ["time"] + [name.format(case) for case in VCE_CASES
                  for name in ("q8_{}", "v(xdut_{}.xcore.e8)", "v(xdut_{}.vb)", "v(xdut_{}.nb)",
                               "v(xdut_{}.vbe)", "v(xdut_{}.tap)", "v(xdut_{}.xcore.rtop)",
                               "v(xdut_{}.xstartup.cs)")]


def vce_record(order=1, temp=-40.0, end=1.05e-3):
    """Every collector settles at 0.6 V; one device of each case overshoots to its own peak, which the
    code ends raise by 0.08 and 0.04 V (swapped by order)."""
    time = np.arange(0, end + 1e-9, 0.5e-6)
    bump = np.exp(-(((time - 100e-6) / 5e-6) ** 2))
    peaks = ordered([1.1, 0.9, 1.3], order)
    record = {}
    for code, offset in zip(VCE_CODES, [0.0, *ordered([0.08, 0.04], order)]):
        values = {"time": time}
        for index, case in enumerate(VCE_CASES):
            for name in VCE_DEVICES:
                values[name.format(case)] = np.full(time.size, 0.6)
            values[VCE_DEVICES[(2, 4, 5)[index]].format(case)] = 0.6 + (peaks[index] + offset - 0.6) * bump
            values[f"v(xdut_{case}.xcore.e8)"] = np.full(time.size, float(v_ptat(temp)))
            values[f"v(xdut_{case}.tap)"] = np.full(time.size, VBE_VOLTS + 1e-3)
            values[f"v(xdut_{case}.vbe)"] = np.full(time.size, VBE_VOLTS)
        record[f"vce_{code}.dat"] = (VCE, values)
    return record


@pytest.mark.parametrize("order", [1, -1])
def test_vce_known_answer(tmp_path, order):
    figures = measure("vce", tmp_path, vce_record(order), COLD)
    peaks = ordered([1.1, 0.9, 1.3], order)
    assert figures["vce_max_v"] == pytest.approx(1.38, abs=1e-3)
    for code, offset in zip(VCE_CODES, [0.0, *ordered([0.08, 0.04], order)]):
        for case, peak in zip(VCE_CASES, peaks):
            assert figures[f"vce_{case}_{code}_v"] == pytest.approx(peak + offset, abs=1e-3)
    assert figures["vce_fast_q8_v"] == pytest.approx(0.6)
    assert figures["vce_dip_qs_v"] == pytest.approx(peaks[2], abs=1e-3)


@pytest.mark.parametrize("code", VCE_CODES)
def test_vce_dead_at_the_end(tmp_path, code):
    record = vce_record()
    record[f"vce_{code}.dat"][1]["v(xdut_dip.tap)"][-1] = VBE_VOLTS - 0.1
    assert_dead("vce", tmp_path, record, COLD)


# psrr.py

PSRR_FREQUENCY = np.logspace(3, 7, 81)


def psrr_record(gain_at_ripple=1.5e-6, peak=1.8e-6, order=1):
    """A flat 1.5 uA/V response with a bump of the given height near 200 kHz or 2 MHz."""
    centre = 10 ** 5.3 if order > 0 else 10 ** 6.3
    bump = (peak - 1.5e-6) * np.exp(-((np.log10(PSRR_FREQUENCY / centre) / 0.1) ** 2))
    time = np.linspace(0, 150e-6, 7501)
    vdd = 3.3 + 0.05 * np.sin(2 * np.pi * 1e5 * time)
    idiff = 2e-7 + 0.05 * gain_at_ripple * np.sin(2 * np.pi * 1e5 * time + 0.3)
    operating = {"v-sweep": np.array([3.3]), "idiff": np.array([2e-7]), **live(27.0, 1)}
    return {"psrr_op.dat": (["v-sweep", "idiff", *LIVE_SWEPT], operating),
            "psrr_ac.dat": (["frequency", "hdiff"], {"frequency": PSRR_FREQUENCY,
                                                     "hdiff": (1.5e-6 + bump) * np.exp(-1j * PSRR_FREQUENCY / 1e7)}),
            "psrr_tran.dat": (["time", "idiff", "v(vdd)", *LIVE_SWEPT],
                              {"time": time, "idiff": idiff, "v(vdd)": vdd, **live(27.0, time.size)})}


@pytest.mark.parametrize("order", [1, -1])
def test_psrr_known_answer(tmp_path, order):
    figures = measure("psrr", tmp_path, psrr_record(order=order), TT)
    assert figures["gain_max_ua_per_v"] == pytest.approx(1.8, rel=1e-3)
    assert figures["gain_max_hz"] == pytest.approx(10 ** 5.3 if order > 0 else 10 ** 6.3, rel=1e-5)
    assert figures["ac_at_ripple_ua_per_v"] == pytest.approx(1.5, rel=1e-3)
    assert figures["tran_at_ripple_ua_per_v"] == pytest.approx(1.5, rel=1e-3)
    assert figures["agreement_ua_per_v"] < 2e-3


def test_psrr_disagreement_shows(tmp_path):
    figures = measure("psrr", tmp_path, psrr_record(gain_at_ripple=3e-6), TT)
    assert figures["agreement_ua_per_v"] == pytest.approx(1.5, rel=1e-2)


def test_psrr_dead(tmp_path):
    record = psrr_record()
    break_tap(record["psrr_tran.dat"][1], -1)
    assert_dead("psrr", tmp_path, record, TT)


@pytest.mark.parametrize("how", ["missing", "text", "column"])
@pytest.mark.parametrize("bench, make, corner, name, column", [
    ("vce", vce_record, COLD, "vce_1000.dat", "v(xdut_slow.nb)"),
    ("vce", vce_record, COLD, "vce_1111.dat", "v(xdut_fast.tap)"),
    ("psrr", psrr_record, TT, "psrr_ac.dat", "hdiff"),
    ("psrr", psrr_record, TT, "psrr_tran.dat", "v(vdd)"),
])
def test_bad_input_new_benches(tmp_path, how, bench, make, corner, name, column):
    save(tmp_path, make())
    spoil_file(tmp_path / name, how, column)
    assert_error(bench, tmp_path, corner)


def test_vce_run_too_short(tmp_path):
    save(tmp_path, vce_record(end=0.5e-3))
    assert_error("vce", tmp_path, COLD)
