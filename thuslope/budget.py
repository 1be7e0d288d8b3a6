"""Mismatch budget of the ratio: each group of devices' share of the temperature error over the samples.

The sources bench writes factors.dat beside ratio.dat. I_CTAT/I_REF is the product of seven factors, and the
mismatch of each group of devices moves one of them:

    I_CTAT/I_REF = v_e * (v_r/v_e) * (1/v_x) * (R_B/R_A) * (I_copy/I_A) * (I_CTAT/I_copy) * (I_B/I_REF)

with R_A = v_r/I_A and R_B = v_x/I_B. A group's error in one sample is the error of the nominal run's ratio with
that factor alone moved as in the sample, through the fixed typical fit after its own 25 C offset, less the
nominal run's own error. To first order the groups' errors add up to the sample's.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from thuslope import fit

FACTORS_FILE = "factors.dat"
STATE_FILES = ["factors.dat", "factors_1.dat"]  # rotation states 0 and 1
COLUMNS = ["temp_c", "v_e", "v_r", "v_x", "i_a", "i_copy", "i_ctat", "i_b", "i_ref_copy", "i_ref"]

# name, devices, factor of the ratio that their mismatch moves
GROUPS = [
    ("pnp_feed", "pnp and its feed stack (V_EB)", lambda row: row["v_e"]),
    ("ctat_ota", "CTAT OTA offset (v_r/v_e)", lambda row: row["v_r"] / row["v_e"]),
    ("ref_ota", "reference OTA offset (1.2 V/v_x)", lambda row: 1 / row["v_x"]),
    ("strings", "the two strings (R_B/R_A)", lambda row: (row["v_x"] / row["i_b"]) / (row["v_r"] / row["i_a"])),
    ("ctat_mirror", "CTAT pass and copy stacks (I_copy/I_A)", lambda row: row["i_copy"] / row["i_a"]),
    ("ctat_flip", "CTAT NMOS flip (I_CTAT/I_copy)", lambda row: row["i_ctat"] / row["i_copy"]),
    ("ref_mirror", "reference master and copy (I_B/I_REF)", lambda row: row["i_b"] / row["i_ref"]),
]


class BudgetError(Exception):
    pass


def read_factors(path):
    """Rows of factors.dat as dictionaries, checked for count, sign and temperature order."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise BudgetError(f"{path}:{number}: expected {len(COLUMNS)} values")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BudgetError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values) or min(values[1:]) <= 0:
            raise BudgetError(f"{path}:{number}: a voltage or current is not a positive number")
        rows.append(dict(zip(COLUMNS, values)))
    if len(rows) < 3 or any(later["temp_c"] <= earlier["temp_c"] for earlier, later in zip(rows, rows[1:])):
        raise BudgetError(f"{path}: fewer than three points, or temperatures that do not rise")
    return rows


def ratio_of(row):
    return row["i_ctat"] / row["i_ref"]


def on_grid(nominal, temperatures):
    """The nominal rows at the sample's temperatures; the sample's grid must be part of the nominal one."""
    by_temperature = {row["temp_c"]: row for row in nominal}
    missing = [value for value in temperatures if value not in by_temperature]
    if missing:
        raise BudgetError(f"the nominal run has no point at {', '.join(f'{value:g}' for value in missing)} C")
    return [by_temperature[value] for value in temperatures]


def states_of(run):
    """A run as a list of its rotation states' rows; a bare list of rows is one state."""
    return [run] if run and isinstance(run[0], dict) else list(run)


def group_errors(nominal, sample, coefficients):
    """Each group's error curve in one sample, and the sample's own error curve, both less the nominal run's.

    With both rotation states, the ratio is the mean of the two, and a group moves it by the geometric mean of its
    factor's moves in the two states, each against the nominal run's same state."""
    nominal, sample = states_of(nominal), states_of(sample)
    if len(nominal) != len(sample):
        raise BudgetError("the nominal run and the sample hold different numbers of states")
    temperatures = [row["temp_c"] for row in sample[0]]
    if any([row["temp_c"] for row in state] != temperatures for state in sample):
        raise BudgetError("the states of a sample hold different temperatures")
    references = [on_grid(state, temperatures) for state in nominal]
    base_ratios = [sum(ratio_of(state[index]) for state in references) / len(references)
                   for index in range(len(temperatures))]
    base = fit.temperature_errors(temperatures, base_ratios, coefficients)
    curves = {}
    for name, _, factor in GROUPS:
        moved = []
        for index, ratio in enumerate(base_ratios):
            product = 1.0
            for own, reference in zip(sample, references):
                product *= factor(own[index]) / factor(reference[index])
            moved.append(ratio * product ** (1 / len(sample)))
        errors = fit.temperature_errors(temperatures, moved, coefficients)
        curves[name] = [error - zero for error, zero in zip(errors, base)]
    ratios = [sum(ratio_of(state[index]) for state in sample) / len(sample) for index in range(len(temperatures))]
    errors = fit.temperature_errors(temperatures, ratios, coefficients)
    total = [error - zero for error, zero in zip(errors, base)]
    return temperatures, curves, total


def worst(curve):
    """The value of largest magnitude, with its sign."""
    return max(curve, key=abs)


def budget(nominal, samples, coefficients):
    """Per group, over the samples: the rms of its error where each sample's whole error is worst (these add up
    to the whole error), the largest of those, its share of their summed variance, and the rms of its own worst."""
    per_sample = []
    for label, rows in samples:
        temperatures, curves, total = group_errors(nominal, rows, coefficients)
        at = max(range(len(total)), key=lambda index: abs(total[index]))
        per_sample.append({"label": label, "temp_c": temperatures[at], "total": total[at],
                           "groups": {name: curve[at] for name, curve in curves.items()},
                           "own_worst": {name: worst(curve) for name, curve in curves.items()}})
    if not per_sample:
        raise BudgetError("no samples")
    summed = sum(value ** 2 for entry in per_sample for value in entry["groups"].values())
    table = []
    for name, devices, _ in GROUPS:
        values = [entry["groups"][name] for entry in per_sample]
        largest = max(range(len(values)), key=lambda index: abs(values[index]))
        table.append({
            "group": name, "devices": devices,
            "rms_c": math.sqrt(sum(value ** 2 for value in values) / len(values)),
            "largest_c": values[largest], "largest_sample": per_sample[largest]["label"],
            "share": sum(value ** 2 for value in values) / summed if summed > 0 else 0.0,
            "own_worst_rms_c": math.sqrt(sum(entry["own_worst"][name] ** 2 for entry in per_sample) / len(values)),
        })
    return table, per_sample


def sample_folders(folder, corner):
    """The nominal run and the sample runs of one corner in a spec folder of the ratio bench."""
    folder = Path(folder)
    nominal = folder / corner
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    samples = sorted(((int(match.group(1)), path) for path in folder.iterdir()
                      if path.is_dir() and (match := pattern.match(path.name))), key=lambda item: item[0])
    if not nominal.is_dir():
        raise BudgetError(f"{nominal} is missing")
    if not samples:
        raise BudgetError(f"{folder} holds no samples of {corner}")
    return nominal, samples


def report(folder, corner, coefficients, run, dem=False):
    nominal_path, sample_paths = sample_folders(folder, corner)
    files = STATE_FILES if dem else [FACTORS_FILE]
    nominal = [read_factors(nominal_path / name) for name in files]
    samples = [(number, [read_factors(path / name) for name in files]) for number, path in sample_paths]
    table, per_sample = budget(nominal, samples, coefficients)
    setting = ", mean of the two rotation states (dem high)" if dem else ""
    lines = [f"### {corner}, {len(samples)} samples{setting}", "",
             f"{run}. Errors through the fixed typical fit after the 25 C offset, less the nominal run's, each "
             "group's taken where the sample's whole error is worst, so that a sample's groups add up to its whole "
             "error to first order.", "",
             "| group | devices | rms, C | largest, C (sample) | share of the summed variance | rms of its own worst, C |",
             "|---|---|---|---|---|---|"]
    for entry in sorted(table, key=lambda entry: -entry["rms_c"]):
        lines.append(f"| {entry['group']} | {entry['devices']} | {entry['rms_c']:.3f} | "
                     f"{entry['largest_c']:+.3f} ({entry['largest_sample']}) | {100 * entry['share']:.0f}% | "
                     f"{entry['own_worst_rms_c']:.3f} |")
    totals = [entry["total"] for entry in per_sample]
    largest = max(range(len(totals)), key=lambda index: abs(totals[index]))
    lines += ["", f"Whole ratio: rms of the worst {math.sqrt(sum(v * v for v in totals) / len(totals)):.3f} C, "
              f"largest {totals[largest]:+.3f} C (sample {per_sample[largest]['label']}).", "",
              "| sample | at, C | " + " | ".join(name for name, _, _ in GROUPS) + " | sum of groups | whole ratio |",
              "|---|---|" + "---|" * (len(GROUPS) + 2)]
    for entry in per_sample:
        values = [entry["groups"][name] for name, _, _ in GROUPS]
        lines.append(f"| {entry['label']} | {entry['temp_c']:g} | " + " | ".join(f"{value:+.3f}" for value in values)
                     + f" | {sum(values):+.3f} | {entry['total']:+.3f} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="spec folder of the ratio bench, such as build/signoff/thuslope.sim.ratio/spec/ratio")
    parser.add_argument("--corner", action="append", required=True, help="corner whose samples to read; may repeat")
    parser.add_argument("--run", help="the run's words in the table; by default the commit of the working tree")
    parser.add_argument("--dem", action="store_true", help="the mean of both rotation states, as dem high converts")
    options = parser.parse_args(arguments)
    run = options.run
    if not run:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True).stdout.strip()
        if not commit:
            raise BudgetError("no commit to name the run by; give --run")
        run = f"`make budget` at {commit}{' with uncommitted changes' if dirty else ''}, schematic sources"
    coefficients = fit.load_fit()
    print("\n".join(report(options.folder, corner, coefficients, run, options.dem) for corner in options.corner), end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BudgetError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
