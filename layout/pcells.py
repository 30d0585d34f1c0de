"""Makes the kit's KLayout PCells that the layout scripts read, one GDS each, into build/layout/pcells/.

Run as `$PYTHON_EXE layout/pcells.py` from the project root.
"""
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

OUT = Path("build/layout/pcells")

# cell name, PCell, parameters (strings, as the kit's forms give them)
PCELLS = [
    # R_PTAT (111 um) as two series segments and a dummy strip on each side. Each segment is
    # 55.365 um because the extra pair of heads adds 70 Ohm: the two give the single strip's 28.59 kOhm.
    ("rppd_w1_l55p365", "rppd", {"w": "1u", "l": "55.365u", "b": "0"}),
    # R_CTAT: the top segment, the tap segments and the equal segments below tap 0
    ("rppd_w1_l5", "rppd", {"w": "1u", "l": "5u", "b": "0"}),
    ("rppd_w1_l7p7", "rppd", {"w": "1u", "l": "7.7u", "b": "0"}),
    ("rppd_w1_l95p55", "rppd", {"w": "1u", "l": "95.55u", "b": "0"}),
    # leakage match of R_CTAT's top node: npn13G2 with ten emitters
    ("npn13G2_nx10", "npn13G2", {"Nx": "10"}),
]


def make(name, pcell, params):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"{name}: SG13_dev has no PCell {pcell}")
    cell.flatten(True)
    cell.name = name
    layout.write(str(OUT / f"{name}.gds"))


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    for name, pcell, params in PCELLS:
        make(name, pcell, params)
        print(f"wrote {OUT / name}.gds")
