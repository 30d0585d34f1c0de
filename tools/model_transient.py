"""Table of bench transient (make model-transient): the model against the transistors on the
wake-up and on a supply dip, one line a corner, from the figures in build/records/transient.log."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOG = ROOT / "build" / "records" / "transient.log"
CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^transient (\w+): (.*)$", re.MULTILINE)
COLUMNS = [
    ("VALID delay after EN, transistors / model (us)", "circuit_delay_us", "model_delay_us"),
    ("VALID high in the dip, transistors / model (us)", "circuit_dip_high_us", "model_dip_high_us"),
    ("dip length (us)", "dip_length_us", None),
    ("VALID low after the dip, transistors / model (us)", "circuit_after_dip_us", "model_after_dip_us"),
    ("largest I_diff difference on the wake-up (nA)", "wake_difference_na", None),
    ("largest I_diff difference from the dip on (nA)", "dip_difference_na", None),
    ("wake-up fit of the transistors: dead time, t_core (us)", "fit_dead_us", "fit_core_us"),
    ("wake-up fit of the transistors: i_kick, worst residual (uA)", "fit_kick_ua", "fit_worst_ua"),
]


def figures(text):
    found = {}
    for corner, body in LINE.findall(text):
        pairs = [item.split("=", 1) for item in body.split(", ")]
        try:
            found[corner] = {name.strip(): float(value) for name, value in pairs}
        except ValueError:
            raise SystemExit(f"model_transient: cannot read the figures of {corner}: {body!r}") from None
    return found


def main():
    if not LOG.is_file():
        print(f"model_transient: no {LOG.relative_to(ROOT)}; run `make model-transient`", file=sys.stderr)
        return 1
    found = figures(LOG.read_text(encoding="utf-8", errors="replace"))
    failed = [corner for corner in CORNERS if corner not in found]
    for corner in CORNERS:
        if corner in failed:
            print(f"{corner}: no figures (see {LOG.relative_to(ROOT)} and the run folder)")
            continue
        print(corner)
        values = found[corner]
        for title, first, second in COLUMNS:
            cells = [values.get(name) for name in (first, second) if name]
            text = " / ".join("missing" if value is None else f"{value:.4g}" for value in cells)
            print(f"  {title:<62} {text}")
            if None in cells:
                failed.append(corner)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
