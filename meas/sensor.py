"""Sensor-level helpers shared by the bench post scripts: the run's corner,
threshold crossings, and the four liveness rules applied together."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ._checks import real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError, RuleViolation
from .live import inside_window, ptat_live, startup_released, tap_live


class Run(NamedTuple):
    folder: Path
    vdd: float
    temp_c: float


def run_from_environment(environ=None):
    """The run folder, supply and temperature that signoff hands a post script."""
    environ = os.environ if environ is None else environ
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(key)]
    if missing:
        raise MeasureError(f"run_from_environment: {', '.join(missing)} not set; run the bench through signoff")
    folder = Path(environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise MeasureError(f"run_from_environment: run folder {folder} does not exist")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise MeasureError(f"run_from_environment: {error}") from None
    return Run(folder, vdd, temp)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising=True) or downwards,
    linearly interpolated; t strictly increasing."""
    where = "crossings"
    t = real_vector(where, "t", t, 2)
    v = real_vector(where, "v", v, 2)
    same_length(where, t=t, v=v)
    strictly_increasing(where, "t", t)
    level = real_scalar(where, "level", level)
    above = v > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


class Liveness(NamedTuple):
    margin_low: float
    margin_high: float


def check_live(v_rptat, temp_c, v_tap, v_be, i_kick, i_ptat, v_ota, ota_low, ota_high):
    """The independent liveness rules at every point given: V(R_PTAT) within
    15 % of (kT/q) ln 8, the tap within 5 mV of VBE, the start-up kick under
    1 % of I_P, and the OTA output inside its window. Raises RuleViolation on
    the first rule broken; returns the OTA window margins."""
    ptat_live(v_rptat, temp_c)
    tap_live(v_tap, v_be)
    startup_released(i_kick, i_ptat)
    return Liveness(*inside_window(v_ota, ota_low, ota_high))


def ota_window(record, prefix="xdut."):
    """OTA output, low edge and high edge from a bench record: the low edge is
    the load mirror's gate less an NMOS threshold (v(wl)), the high edge the
    VBE plus a PMOS input threshold (v(wh))."""
    return record[f"v({prefix}otaout)"], record[f"v({prefix}mir)"] - record["v(wl)"], record["v(wh)"]


def live_in(record, temp_c, index=slice(None), prefix="xdut."):
    """check_live on the vectors of a bench record that follows the benches'
    names (sensor nets under prefix), at the points given by index."""
    ota, low, high = ota_window(record, prefix)
    return check_live(record[f"v({prefix}xcore.e8)"][index], temp_c, record[f"v({prefix}tap)"][index],
                      record[f"v({prefix}vbe)"][index], record["kick"][index], record["iptat"][index],
                      ota[index], low[index], high[index])


def run_post(bench, body):
    """Run a bench's post script body and return its exit code. A circuit that
    breaks a rule (dead, not settled, no null) prints no figure and the row
    fails as unmeasured; input that can't be read is an error (exit 1)."""
    try:
        body()
    except RuleViolation as error:
        print(f"{bench}: no figures, the circuit is not live: {error}")
        return 0
    except MeasureError as error:
        print(f"{bench}: cannot measure: {error}", file=sys.stderr)
        return 1
    return 0
