"""Table of bench transient (make model-transient): the model against the transistors on the
wake-up and on a supply dip, one block a corner, from each corner's run under build/records/transient."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "records" / "transient" / "spec" / "transient"
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LINES = [
    ("dip to 2.0 V, from leaving to regaining the supply (us)", "dip_length_us"),
    ("largest I_diff difference, wake-up (nA)", "wake_difference_na"),
    ("  at (us)", "wake_difference_at_us"),
    ("same, dip (nA)", "dip_difference_na"),
    ("  at (us)", "dip_difference_at_us"),
    ("same, slow ramp (nA)", "ramp_difference_na"),
    ("  at (us)", "ramp_difference_at_us"),
    ("fit of the transistors: t_dead, t_core (us)", "fit_dead_us", "fit_core_us"),
    ("fit of the transistors: i_kick, worst residual (uA)", "fit_kick_ua", "fit_wake_worst_ua"),
    ("fit of the transistors: v_out_floor (V), knee (mV)", "fit_floor_v", "fit_floor_knee_mv"),
    ("fit of the transistors: g_out_floor (uA/V), worst residual (uA)", "fit_floor_slope_ua_per_v",
     "fit_floor_worst_ua"),
    ("fit of the transistors: t_out_build, t_out_recover (us)", "fit_floor_build_us", "fit_floor_recover_us"),
]


def main():
    failed = []
    for corner in CORNERS:
        log = RUNS / corner / "command.log"
        if not log.is_file():
            print(f"{corner}: no run ({log.relative_to(ROOT)} is missing); run `make model-transient`")
            failed.append(corner)
            continue
        text = log.read_text(encoding="utf-8", errors="replace")
        values = {name: float(value) for name, value in FIGURE.findall(text)}
        if not values:
            reason = text.strip().splitlines()[-1] if text.strip() else "an empty log"
            print(f"{corner}: no figures ({reason})")
            failed.append(corner)
            continue
        print(corner)
        for title, *names in LINES:
            cells = [values.get(name) for name in names]
            print(f"  {title:<68} " + " / ".join("missing" if value is None else f"{value:.4g}" for value in cells))
            if None in cells and corner not in failed:
                failed.append(corner)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
