"""A sensor without its start-up kick never wakes: a copy of the project with the kick taken out."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "no_kick.patch"
DECK = ROOT / "tests" / "cases" / "wakeup.sp"


def wake(tmp_path, patch=None):
    """Copy the sources, plant the patch, netlist and run one enable edge at tt."""
    for tool in ("xschem", "ngspice", "patch", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    copy = tmp_path / "project"
    for folder in ("xschem", "spice"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(ROOT / "Makefile", copy)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run(["make", "schematics", "netlists"], cwd=copy, check=True, capture_output=True)

    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
    deck = DECK.read_text().format(models=Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models"),
                                   build=copy / "build" / "xschem", spice=copy / "spice")
    (tmp_path / "wake.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=600)
    values = dict(re.findall(r"(?m)^(idiff_peak|idiff_end|vptat_end)\s*=\s*(\S+)", done.stdout))
    if len(values) != 3:
        pytest.fail(f"ngspice gave no measures (exit {done.returncode}):\n{done.stdout[-2000:]}")
    return {name: float(value) for name, value in values.items()}


def test_output_settles_on_a_live_sensor(tmp_path):
    values = wake(tmp_path)
    assert values["vptat_end"] > 0.04
    assert 2e-6 < values["idiff_end"] < 4e-6


def test_sensor_stays_dead_without_the_kick(tmp_path):
    values = wake(tmp_path, PATCH)
    assert values["vptat_end"] < 0.005, "the planted patch left the PTAT cell running"
    # the enable edge and the CTAT side's leakage move the dead output by about 0.3 uA at most,
    # against the 2.7 uA that a live sensor settles at
    assert values["idiff_peak"] < 1e-6
