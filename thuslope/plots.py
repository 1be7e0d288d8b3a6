"""Plots of the datasheet, drawn from the runs of one signoff spec folder."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
from matplotlib import image
from matplotlib import pyplot

from thuslope import codes, fit

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build/signoff/thuslope/spec"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff/thuslope.limits.toml"
PROJECT_ROWS = ROOT / "signoff/thuslope.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SAMPLES = 20
CHAN_K = [32, 96, 128]
DPI = 100


class PlotError(Exception):
    pass


# RUN FOLDERS
def run_folder(spec, bench, where):
    folder = Path(spec) / bench / where
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing (no {bench} run at {where})")
    return folder


def input_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def netlist_words(folder):
    """Which cells of a run were extractions, from the headers of the cells.spice that signoff wrote for it."""
    text = input_file(folder, "cells.spice").read_text()
    extracted = re.findall(r"(?m)^\* (\w+), extracted\b", text)
    if not extracted:
        return "schematic"
    return f"extracted {' and '.join(extracted)}, schematic elsewhere"


def run_words(folder):
    """A folder of `signoff run` sits beside the report.json of that run, one of `signoff sim` does not."""
    top = Path(folder).resolve().parents[2]
    return "signoff run" if (top / "report.json").is_file() else "signoff sim"


def caption(bench, folders):
    words = sorted({f"{run_words(folder)}, {bench} bench, {netlist_words(folder)}" for folder in folders})
    return "; ".join(words)


def sample_folders(spec, bench, corner, count):
    folders = [run_folder(spec, bench, f"{corner}_sample_{number}") for number in range(1, count + 1)]
    return [(f"{corner} sample {number}", folder) for number, folder in enumerate(folders, 1)]


# MEASURES
def temperature_errors(folder, coefficients):
    """Error against temperature of one ratio run, through the fixed fit and the 25 C offset of fit.py."""
    temperatures, ratios = fit.read_ratio(input_file(folder, fit.RATIO_FILE))
    return temperatures, fit.temperature_errors(temperatures, ratios, coefficients)


def dem_errors(folder, coefficients):
    """Error against temperature of the mean ratio of both rotation states, after its own 25 C offset."""
    temperatures, states = fit.read_dem(input_file(folder, fit.DEM_FILE))
    return temperatures, fit.temperature_errors(temperatures, [(zero + one) / 2 for zero, one in states], coefficients)


def worst_of(sets):
    """Name, |error| and temperature of the largest error over (name, temperatures, errors) sets."""
    if not sets:
        raise PlotError("no ratio runs to judge")
    worst = None
    for name, temperatures, errors in sets:
        for temperature, error in zip(temperatures, errors):
            if worst is None or abs(error) > worst[1]:
                worst = (name, abs(error), temperature)
    return worst


def read_sweep(path):
    """A model sweep: a CSV with a header holding k and count, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "k" not in rows[0] or "count" not in rows[0]:
        raise PlotError(f"{path} has no k and count columns")
    points = []
    for number, row in enumerate(rows, 2):
        try:
            k, count = float(row["k"]), float(row["count"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{number}: k or count is not a number") from None
        if not (math.isfinite(k) and math.isfinite(count)):
            raise PlotError(f"{path}:{number}: k or count is not finite")
        points.append((k, count))
    return sorted(points)


def corner_words(name, swept=False):
    """A corner's process, supply and temperature for a legend, without the temperature where a bench sweeps it."""
    for corner in tomllib.loads(LIMITS.read_text()).get("corner", []):
        if corner.get("name") == name:
            words = [corner["process"], f"{corner['vdd']:g} V"] + ([] if swept else [f"{corner['temp']:g} C"])
            return f"{name} ({', '.join(words)})"
    raise PlotError(f"{LIMITS} has no corner {name}")


def limit(name, path=LIMITS):
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise PlotError(f"{path} has no row {name} with a max")


# PLOTS
def save(figure, path, note):
    figure.text(0.5, 0.01, note, ha="center", va="bottom", fontsize=7, color="0.3", wrap=True)
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def ratio_plot(spec, out):
    folders = [(corner, run_folder(spec, "ratio", corner)) for corner in CORNERS]
    tables = [(corner, fit.read_ratio(input_file(folder, fit.RATIO_FILE))) for corner, folder in folders]
    note = caption("ratio", [folder for _, folder in folders])

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner, (temperatures, ratios) in tables:
        axes.plot(temperatures, ratios, marker=".", color=COLOURS[corner], label=corner_words(corner, swept=True))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("I_CTAT / I_REF")
    axes.set_title("Current ratio against temperature")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out / "ratio_vs_temperature.png", note)
    return [input_file(folder, fit.RATIO_FILE) for _, folder in folders], note, ""


def error_plot(spec, out, fit_path, samples):
    coefficients = fit.load_fit(fit_path)
    folders = [(corner, run_folder(spec, "ratio", corner)) for corner in CORNERS]
    folders += sample_folders(spec, "ratio", "tt", samples)
    sets = [(name, *temperature_errors(folder, coefficients)) for name, folder in folders]
    note = caption("ratio", [folder for _, folder in folders]) + f", fit {Path(fit_path).name}"
    bound = limit("temp_error")

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for index, (name, temperatures, errors) in enumerate(sets):
        if name in COLOURS:
            axes.plot(temperatures, errors, color=COLOURS[name], linewidth=1.8, label=corner_words(name, swept=True), zorder=3)
        else:
            axes.plot(temperatures, errors, color="0.65", linewidth=0.7, zorder=2,
                      label=f"tt, {samples} mismatch samples" if index == len(CORNERS) else None)
    for level in (-bound, bound):
        axes.axhline(level, color="0.2", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("temperature error (C)")
    axes.set_title("Error through the typical fit, offset removed at 25 C")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out / "temperature_error.png", note)

    name, error, where = worst_of(sets)
    files = [input_file(folder, fit.RATIO_FILE) for _, folder in folders]
    return files, note, f"largest |error| {error:.2f} C at {where:g} C ({name})"


def dem_error_plot(spec, out, fit_path, samples):
    coefficients = fit.load_fit(fit_path)
    folders = sample_folders(spec, "ratio", "tt", samples)
    low = [(name, *temperature_errors(folder, coefficients)) for name, folder in folders]
    high = [(name, *dem_errors(folder, coefficients)) for name, folder in folders]
    note = caption("ratio", [folder for _, folder in folders]) + f", fit {Path(fit_path).name}"
    panels = [("dem low", low, limit("temp_error_mismatch")), ("dem high", high, limit("temp_error_dem_mismatch", PROJECT_ROWS))]

    figure, axes_pair = pyplot.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axes, (title, sets, bound) in zip(axes_pair, panels):
        for _, temperatures, errors in sets:
            axes.plot(temperatures, errors, color="0.45", linewidth=0.8)
        for level in (-bound, bound):
            axes.axhline(level, color="0.2", linestyle="--", linewidth=0.8)
        name, error, where = worst_of(sets)
        axes.set_title(f"{title}: largest {error:.2f} C ({name})", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    axes_pair[0].set_ylabel("temperature error (C)")
    figure.suptitle(f"tt, {samples} mismatch samples, each setting after its own 25 C offset", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out / "temperature_error_dem.png", note)

    files = [input_file(folder, name) for _, folder in folders for name in (fit.RATIO_FILE, fit.DEM_FILE)]
    low_worst, high_worst = worst_of(low), worst_of(high)
    return files, note, f"largest |error| {low_worst[1]:.2f} C with dem low ({low_worst[0]}), {high_worst[1]:.2f} C with dem high ({high_worst[0]})"


def code_plot(spec, out, sweep=None):
    folders = [(corner, run_folder(spec, "chan", corner)) for corner in CORNERS]
    runs = []
    for corner, folder in folders:
        try:
            _, ratio, reference = codes.read_prediction(input_file(folder / "prediction", "ratio.dat"))
            figures = codes.chan_figures(codes.read_table(input_file(folder / "channel", "chan.txt")), ratio, reference)
        except codes.MeasureError as error:
            raise PlotError(f"{folder}: {error}") from None
        runs.append((corner, figures))
    note = caption("chan", [folder for _, folder in folders])
    points = read_sweep(sweep) if sweep else None

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5.5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, figures in runs:
        colour = COLOURS[corner]
        full = figures["count_k128"]
        top.plot([0, 128], [0, full], color=colour, linewidth=0.8)
        top.plot(CHAN_K, [figures[f"count_k{k}"] for k in CHAN_K], "o", color=colour, label=corner_words(corner))
        top.plot([128], [figures["prediction_k128"]], "x", color="black", markersize=7)
        deviation = [figures[f"count_k{k}"] - k / 128 * full for k in CHAN_K[:-1]] + [full - figures["prediction_k128"]]
        bottom.plot(CHAN_K, deviation, "o-", color=colour, label=corner)
    top.plot([], [], "x", color="black", label="prediction 128·I_CTAT/I_REF")
    if points:
        top.plot([k for k, _ in points], [count for _, count in points], color="tab:purple", linewidth=1.2,
                 label=f"model sweep ({Path(sweep).name})")
    top.set_ylabel("count (-code)")
    top.set_title("Count against k, T1 = 128, lines k/128·count(128)")
    top.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.axhline(0, color="0.2", linewidth=0.8)
    bottom.set_xlabel("k")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xticks([0, 32, 64, 96, 128])
    bottom.grid(alpha=0.3)
    bottom.set_title("k = 32, 96 against k/128·count(128), k = 128 against the prediction", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "code_vs_k.png", note)

    files = [input_file(folder / "channel", "chan.txt") for _, folder in folders] + ([Path(sweep)] if sweep else [])
    return files, note, ""


def loop_plot(spec, out):
    folders = [(corner, run_folder(spec, "int_loop", corner)) for corner in CORNERS]
    curves = []
    for corner, folder in folders:
        try:
            table = codes.read_table(input_file(folder, "loop_gain.txt"))
        except codes.MeasureError as error:
            raise PlotError(str(error)) from None
        if not all(name in table for name in ("frequency", "loopdb", "loopdeg")):
            raise PlotError(f"{folder / 'loop_gain.txt'} has no frequency, loopdb and loopdeg columns")
        curves.append((corner, table))
    note = caption("int_loop", [folder for _, folder in folders])

    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, table in curves:
        magnitude.semilogx(table["frequency"], table["loopdb"], color=COLOURS[corner], label=corner_words(corner))
        phase.semilogx(table["frequency"], table["loopdeg"], color=COLOURS[corner], label=corner)
    magnitude.axhline(0, color="0.2", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Integrator loop gain (Tian probe)")
    magnitude.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=8)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    phase.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "integrator_loop_gain.png", note)
    return [input_file(folder, "loop_gain.txt") for _, folder in folders], note, ""


def layout_plot(out, pictures):
    files = [input_file(pictures, f"{block}_layout.png") for block in ("integrator", "comparator")]
    note = "drawn layout of build/gds, rendered by python3 -m layout --png"

    figure, axes = pyplot.subplots(1, 2, figsize=(5, 3.6))
    for frame, path in zip(axes, files):
        # nearest keeps the downscaled drawing crisp and the file small
        frame.imshow(image.imread(path), interpolation="nearest")
        frame.set_title(path.stem.replace("_layout", ""))
        frame.axis("off")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out / "core_layout.png", note)
    return files, note, ""


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thuslope.plots")
    parser.add_argument("--spec", type=Path, default=SPEC, help="spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--fit", type=Path, default=fit.FIT_PATH)
    parser.add_argument("--model-sweep", type=Path, help="CSV of k and count, drawn over the chan counts")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(argv)

    if not options.spec.is_dir():
        print(f"error: {options.spec} is not a spec folder", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    plots = [
        ("ratio_vs_temperature.png", lambda: ratio_plot(options.spec, options.out)),
        ("temperature_error.png", lambda: error_plot(options.spec, options.out, options.fit, options.samples)),
        ("temperature_error_dem.png", lambda: dem_error_plot(options.spec, options.out, options.fit, options.samples)),
        ("code_vs_k.png", lambda: code_plot(options.spec, options.out, options.model_sweep)),
        ("integrator_loop_gain.png", lambda: loop_plot(options.spec, options.out)),
        ("core_layout.png", lambda: layout_plot(options.out, DOC)),
    ]

    print(f"spec folder {options.spec}")
    failed = 0
    for name, draw in plots:
        try:
            files, note, summary = draw()
        except (PlotError, fit.FitError) as error:
            print(f"error: {name} not drawn: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{options.out / name}: {note}" + (f"; {summary}" if summary else ""))
        for path in files:
            print(f"  read {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
