"""Records on the Verilog-A model from the fitted cards under build/records (make records)."""
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import meas  # noqa: E402
from meas import trim  # noqa: E402
from meas.model import NULL_C, SLOPE  # noqa: E402

RECORDS = ROOT / "build" / "records"
OSDI = ROOT / "build" / "model" / "tsense.osdi"
DOC = ROOT / "doc" / "records.rst"
PLOT = ROOT / "doc" / "tsense_records.png"
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 40
TEMP = np.arange(-40.0, 151.0, 1.0)
CODES = range(16)
DEFAULT_CODE = 8
WORKERS = 4

FATAL = re.compile(r"^\s*error|simulation\(s\) aborted|doanalyses|timestep too small|cannot open",
                   re.IGNORECASE | re.MULTILINE)

DECK = """tsense records: the Verilog-A model at every trim code, -40 to 150 C in 1 C steps
.include "{card}"
.param vdd={vdd}
VDD vdd 0 {{vdd}}
VENS ens 0 {{vdd}}
REN ens en 1k
VLOAD vl 0 1.2
RLP outp vl 10k
CLP outp vl 10p
RLN outn vl 10k
CLN outn vl 10p
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
Ndut vdd 0 en t3 t2 t1 t0 outp outn tsense_model
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
{sweeps}
.endc
.end
"""


# model runs

def header_vdd(folder):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise meas.MeasureError(f"records: no supply in {folder / 'header.spice'}")
    return float(match.group(1))


def sweeps(vdd):
    lines = []
    for code in CODES:
        for bit, source in zip((3, 2, 1, 0), ("vt3", "vt2", "vt1", "vt0")):
            lines.append(f"alter {source} dc={vdd * ((code >> bit) & 1):g}")
        lines += [f"dc temp {TEMP[0]:g} {TEMP[-1]:g} 1", "let idiff = (v(outp) - v(outn)) / 20e3",
                  f"wrdata code_{code}.dat idiff"]
    return "\n".join(lines)


def model_run(name, card, vdd):
    folder = RECORDS / "model_runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("code_*.dat"):
        old.unlink()
    (folder / ".spiceinit").write_text(f"osdi '{OSDI}'\n", encoding="ascii")
    (folder / "run.sp").write_text(DECK.format(card=Path(card).resolve(), vdd=f"{vdd:g}", sweeps=sweeps(vdd)), encoding="ascii")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    fatal = FATAL.search(text)
    if result.returncode or fatal:
        raise meas.MeasureError(f"records: ngspice failed on {folder / 'run.sp'} "
                                f"({fatal.group(0).strip() if fatal else result.returncode})")

    family = []
    for code in CODES:
        record = meas.read_wrdata(folder / f"code_{code}.dat")
        if record["temp-sweep"].shape != TEMP.shape or np.any(np.abs(record["temp-sweep"] - TEMP) > 1e-6):
            raise meas.MeasureError(f"records: {folder}/code_{code}.dat is not the 1 C sweep")
        family.append(record["idiff"])
    return np.array(family)


# figures of one part

def part_figures(family):
    nulls = trim.nulls(TEMP, family)
    chosen = trim.closest(nulls, NULL_C)
    tester = trim.one_point_code(TEMP, family, NULL_C)
    idiff = family[tester]
    nominal = trim.nominal_reading(idiff)
    own = trim.part_slope_reading(TEMP, idiff)
    slope, _ = meas.line_fit(TEMP, family[DEFAULT_CODE])
    return {
        "slope": slope * 1e9,
        "linearity": meas.linearity(TEMP, family[DEFAULT_CODE]),
        "nulls": nulls,
        "null_before": nulls[DEFAULT_CODE],
        "code": chosen,
        "null_after": nulls[chosen],
        "tester_code": tester,
        "nominal": trim.worst_error(TEMP, nominal),
        "own": trim.worst_error(TEMP, own),
        "error_curve": nominal - TEMP,
    }


def logged_figures(folder):
    text = (folder / "command.log").read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def corner_part(corner):
    folder = RECORDS / "corners" / "spec" / "model" / corner
    family = model_run(f"corner_{corner}", folder / "model_card.spice", header_vdd(folder))
    figures = part_figures(family)

    circuit = meas.read_wrdata(folder / "circuit.dat")
    temp, idiff = circuit["temp-sweep"], circuit["idiff"]
    slope, _ = meas.line_fit(temp, idiff)
    figures["circuit"] = {"slope": slope * 1e9, "null": meas.zero_crossing(temp, idiff),
                          "linearity": meas.linearity(temp, idiff)}
    figures["error_c"] = logged_figures(folder)["error_c"]
    return figures


def sample_part(sample):
    folder = RECORDS / "samples" / "spec" / "fit" / f"tt_sample_{sample}"
    card = folder / "model_card.spice"
    if not card.is_file():
        raise meas.MeasureError(f"records: no fitted card in {folder} (see its command.log)")
    return part_figures(model_run(f"sample_{sample}", card, header_vdd(folder)))


def null_check():
    """Bench null's untrimmed null of the first samples, whole circuit, against the model's."""
    nulls = {}
    for folder in sorted((RECORDS / "null_check" / "spec" / "null").glob("tt_sample_*")):
        log = folder / "post.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        figures = re.findall(r"^null_c = (\S+)$", text, re.MULTILINE)
        nulls[int(folder.name.rsplit("_", 1)[1])] = float(figures[-1]) if figures else None
    return nulls


def residual_ranges(samples):
    ranges = {}
    for sample in samples:
        folder = RECORDS / "samples" / "spec" / "fit" / f"tt_sample_{sample}"
        for name, value in logged_figures(folder).items():
            low, high = ranges.get(name, (value, value))
            ranges[name] = (min(low, value), max(high, value))
    return ranges


def attempt(body, key):
    try:
        return key, body(key), None
    except (meas.MeasureError, OSError, KeyError) as error:
        return key, None, str(error)


# document

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def worst_text(worst):
    return f"{worst.signed_c:+.2f} °C at {worst.at_c:.0f} °C"


def fill(text, name, body):
    pattern = re.compile(rf"^(\.\. records: {name}\n).*?^(\.\. records: end)$", re.DOTALL | re.MULTILINE)
    if not pattern.search(text):
        raise meas.MeasureError(f"records: {DOC} has no block '.. records: {name}'")
    return pattern.sub(lambda match: f"{match.group(1)}\n{body}\n\n{match.group(2)}", text, count=1)


def seconds(name):
    path = RECORDS / f"{name}.time"
    words = path.read_text().split() if path.is_file() else []
    try:
        return f"{float(words[-1]) / 60:.1f} min"
    except (IndexError, ValueError):
        return "no time recorded"


def write_doc(corners, samples, failures, model_seconds):
    good = {key: value for key, value in samples.items() if value}
    transfer = [[corner, f"{part['slope']:.2f}", f"{part['circuit']['slope']:.2f}", f"{part['null_before']:.2f}",
                 f"{part['circuit']['null']:.2f}", f"{part['linearity']:.2f}", f"{part['circuit']['linearity']:.2f}",
                 f"{part['error_c']:.3f}"] for corner, part in corners.items() if part]
    trims = [[corner, f"{part['nulls'][0]:.2f}", f"{part['null_before']:.2f}", f"{part['nulls'][-1]:.2f}",
              f"{part['code']:04b}", f"{part['null_after']:.2f}"] for corner, part in corners.items() if part]
    readings = [[corner, f"{part['tester_code']:04b}", worst_text(part["nominal"]), worst_text(part["own"])]
                for corner, part in corners.items() if part]
    per_sample = [[str(key), f"{part['null_before']:.2f}", f"{part['code']:04b}", f"{part['null_after']:.2f}",
                   f"{part['tester_code']:04b}", f"{part['nominal'].error_c:.2f}", f"{part['own'].error_c:.2f}"]
                  for key, part in good.items()]
    per_sample += [[str(key), "failed", "", "", "", "", ""] for key in samples if not samples[key]]

    summary = []
    if len(good) >= 2:
        for label, values in (
                ("null before trim (°C)", [part["null_before"] for part in good.values()]),
                ("null after trim (°C)", [part["null_after"] for part in good.values()]),
                ("error after one-point trim, nominal slope (°C)", [part["nominal"].error_c for part in good.values()]),
                ("error after one-point trim, own slope (°C)", [part["own"].error_c for part in good.values()])):
            spread = trim.spread(values)
            summary.append([label, f"{spread.mean:.2f}", f"{spread.sigma:.2f}", f"{spread.low:.2f}", f"{spread.high:.2f}"])
        codes = sorted({part["code"] for part in good.values()})
        summary.append(["codes chosen", ", ".join(f"{code:04b}" for code in codes), "", "", ""])

    checks = [[str(key), "no figure" if value is None else f"{value:.2f}",
               f"{samples[key]['null_before']:.2f}" if samples.get(key) else "failed"]
              for key, value in null_check().items()]
    corner_figures = {corner: logged_figures(RECORDS / "corners" / "spec" / "model" / corner) for corner in corners}
    residuals = [[name, *(f"{corner_figures[corner].get(name, float('nan')):.4g}" for corner in corners),
                  f"{low:.4g} to {high:.4g}"] for name, (low, high) in residual_ranges(good).items()]

    missing = [f"* {key}: {reason}" for key, reason in failures.items()]
    text = DOC.read_text(encoding="utf-8")
    text = fill(text, "transfer", table(
        ["corner", "slope, model (nA/°C)", "slope, transistors", "null, model (°C)", "null, transistors",
         "linearity, model (°C)", "linearity, transistors", "error_c (°C)"], transfer))
    text = fill(text, "trim_corners", table(["corner", "null at 0000 (°C)", "null at 1000", "null at 1111", "code", "null after trim"], trims))
    text = fill(text, "reading_corners", table(
        ["corner", "code at 50 °C", "worst error, 118 nA/°C", "worst error, own slope"], readings))
    text = fill(text, "samples_summary", table(["figure", "mean", "sigma", "lowest", "highest"], summary)
                if summary else "Fewer than two samples were fitted, so there is no spread.")
    text = fill(text, "samples", table(
        ["sample", "null at 1000 (°C)", "code", "null after (°C)", "code at 50 °C", "error, 118 nA/°C (°C)",
         "error, own slope (°C)"], per_sample))
    text = fill(text, "null_check", table(["sample", "null, transistors (°C)", "null, model (°C)"], checks)
                if checks else "Bench null's check of the draws was not run.")
    text = fill(text, "residuals", table(["figure", *corners, f"{len(good)} samples at tt"], residuals))
    text = fill(text, "failures", "\n".join(missing) if missing else "Every corner and every sample was fitted and run.")
    text = fill(text, "times", table(["step", "time"], [
        ["bench model at three corners, -j 3", seconds("corners")],
        [f"block fits of {SAMPLES} samples at tt, -j 4", seconds("samples")],
        ["bench null, 4 samples at tt, -j 4", seconds("null_check")],
        [f"model runs, {len(corners) + len(samples)} cards x 16 codes, {WORKERS} at once", f"{model_seconds:.0f} s"],
    ]))
    DOC.write_text(text, encoding="utf-8")


def plot(corners, samples):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    curves = np.array([part["error_curve"] for part in samples.values() if part])
    if curves.size:
        axes.fill_between(TEMP, curves.min(axis=0), curves.max(axis=0), color="0.8",
                          label=f"tt, {len(curves)} mismatch samples")
    for corner, part in corners.items():
        if part:
            axes.plot(TEMP, part["error_curve"], label=corner)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("reading error (°C)")
    axes.set_title("Reading error after one-point trim at 50 °C, Verilog-A model", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def main():
    start = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        corner_results = list(pool.map(lambda key: attempt(corner_part, key), CORNERS))
        sample_results = list(pool.map(lambda key: attempt(sample_part, key), range(1, SAMPLES + 1)))
    model_seconds = time.monotonic() - start

    corners = {key: value for key, value, _ in corner_results}
    samples = {key: value for key, value, _ in sample_results}
    failures = {f"corner {key}": error for key, _, error in corner_results if error}
    failures.update({f"sample {key}": error for key, _, error in sample_results if error})
    failures.update({f"bench null, sample {key}": "no null_c in its post.log"
                     for key, value in null_check().items() if value is None})

    write_doc(corners, samples, failures, model_seconds)
    plot(corners, samples)
    for key, error in failures.items():
        print(f"records: {key} failed: {error}", file=sys.stderr)
    print(f"records: {DOC.relative_to(ROOT)} and {PLOT.relative_to(ROOT)} written")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
