"""The compiled Verilog-A model in ngspice against its own equations, with round parameters."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import constants

from meas import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "tsense.osdi"
CARD = {
    "r_ptat": 28e3, "r_ptat_tc1": 0, "r_ptat_tc2": 0, "i_leak_ptat": 0,
    "vg0": 1.2, "vbe0": 0.6, "eta": 3, "vos0": 0, "vos1": 0, "vos2": 0,
    "r_ctat": 288e3, "r_ctat_tc1": 0, "r_ctat_tc2": 0, "r_ctat_step": 0.007, "i_leak_ctat": 0,
    "gain_outp_ptat": 10, "gain_outp_ctat": 10, "gain_outn_ctat": 10, "gain_outn_ptat": 10,
    "g_outp": 0, "g_outn": 0,
}
TEMPS = (-40.0, 55.0, 150.0)

pytestmark = pytest.mark.skipif(not OSDI.is_file() or shutil.which("ngspice") is None,
                                reason="needs `make model` and ngspice")


def expected_idiff(temp_c, code):
    kelvin = temp_c + constants.zero_Celsius
    vt = constants.k * kelvin / constants.e
    i_p = vt * math.log(8) / CARD["r_ptat"]
    x = kelvin / 323.15
    vbe = CARD["vg0"] - (CARD["vg0"] - CARD["vbe0"]) * x - CARD["eta"] * vt * math.log(x)
    i_c = vbe / (CARD["r_ctat"] * (1 + CARD["r_ctat_step"] * (code - 8)))
    return 10 * (i_p - i_c)


def simulate(tmp_path, card, sources, analysis, saved):
    deck = f"""tsense model test
{sources}
N1 vdd 0 en t3 t2 t1 t0 outp outn tsense_card
.model tsense_card tsense {" ".join(f"{name}={value:g}" for name, value in card.items())}
VLOAD vl 0 1.2
RLP outp vl 10k
RLN outn vl 10k
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
{analysis}
let idiff = (v(outp) - v(outn)) / 20e3
wrdata out.dat {saved}
.endc
.end
"""
    (tmp_path / "test.sp").write_text(deck, encoding="ascii")
    subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, check=True, capture_output=True)
    return read_wrdata(tmp_path / "out.dat")


def run(tmp_path, en, trim_lines):
    return simulate(tmp_path, CARD, f"VDD vdd 0 3.3\nVEN en 0 {en}\n{trim_lines}", "dc temp -40 150 95", "idiff")


def test_open_trim_pins_read_1000_and_outputs_follow_the_equations(tmp_path):
    record = run(tmp_path, 3.3, "")
    assert list(record["temp-sweep"]) == list(TEMPS)
    for temp, idiff in zip(TEMPS, record["idiff"]):
        assert idiff == pytest.approx(expected_idiff(temp, 8), rel=1e-4, abs=1e-10)
    assert record["idiff"][0] < 0 < record["idiff"][-1]


def test_driven_code_moves_r_ctat(tmp_path):
    lines = "\n".join(f"VT{bit} t{bit} 0 3.3" for bit in range(4))
    record = run(tmp_path, 3.3, lines)
    for temp, idiff in zip(TEMPS, record["idiff"]):
        assert idiff == pytest.approx(expected_idiff(temp, 15), rel=1e-4, abs=1e-10)


def test_disabled_model_is_off(tmp_path):
    record = run(tmp_path, 0, "")
    assert np.all(np.abs(record["idiff"]) < 1e-12)


TIMING = {"t_dead": 1e-6, "t_core": 1e-6, "i_kick": 100e-6, "v_out_floor": 2.5, "g_out_floor": 10e-6, "v_out_knee": 0.01,
          "t_out_build": 1e-6, "t_out_recover": 2e-6, "v_core": 1.1}


def transient(tmp_path, supply, stop):
    sources = f"VDD vdd 0 PWL({supply})\nVEN en 0 PWL(0 0 1u 0 1.001u 3.3)"
    return simulate(tmp_path, CARD | TIMING, sources, f"tran 5n {stop}", "v(vdd) idiff")


def test_wake_up_kick(tmp_path):
    record = transient(tmp_path, "0 3.3", 30e-6)
    time, idiff = record["time"], record["idiff"]
    final = expected_idiff(27.0, 8)
    assert np.all(np.abs(idiff[time < 1.9e-6]) < 1e-9)
    # the kick peaks one t_core after the dead time, at i_kick/e above the core's share then
    peak = int(np.argmax(idiff))
    assert time[peak] == pytest.approx(3.0e-6, abs=0.1e-6)
    assert idiff[peak] == pytest.approx(100e-6 / np.e + final * (1 - 2 / np.e), rel=0.02)
    assert idiff[-1] == pytest.approx(final, rel=1e-3)


@pytest.mark.parametrize("low", [2.3, 2.0])
def test_output_departs_below_the_supply_floor(tmp_path, low):
    supply = f"0 3.3 20u 3.3 20.1u {low} 25u {low} 25.1u 3.3"
    record = transient(tmp_path, supply, 45e-6)
    time, idiff = record["time"], record["idiff"]
    final = expected_idiff(27.0, 8)
    # below v_out_floor the output departs by g_out_floor per volt, building with t_out_build
    at = np.argmin(np.abs(time - 25e-6))
    assert idiff[at] - final == pytest.approx(10e-6 * (2.5 - low) * (1 - np.exp(-4.9)), rel=0.02)
    # back above it the departure shrinks with t_out_recover, from where VDD passes v_out_floor
    back = 25e-6 + 0.1e-6 * (2.5 - low) / (3.3 - low)
    later = np.argmin(np.abs(time - (back + 2e-6)))
    assert idiff[later] - final == pytest.approx(10e-6 * (2.5 - low) * np.exp(-1), rel=0.05)
    assert idiff[-1] == pytest.approx(final, rel=1e-3)
