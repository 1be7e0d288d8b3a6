import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from thuslope import string_card

FIT_PATH = Path(__file__).with_name("fit_tt.json")
RATIO_FILE = "ratio.dat"
DEM_FILE = "ratio_dem.dat"
TT_RUN = Path("build/signoff/thuslope.sim.ratio/spec/ratio/tt")
MAKE_COMMAND = "python3 -m thuslope.fit make"
OFFSET_TEMPERATURE = 25.0
COLDEST = -40.0
HOTTEST = 125.0


class FitError(Exception):
    pass


def read_ratio(path):
    """Temperatures and I_CTAT/I_REF from the ratio bench's file, checked for range and order."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    temperatures, ratios = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) < 2:
            raise FitError(f"{path}:{number}: expected a temperature and a ratio")
        try:
            temperature, ratio = float(words[0]), float(words[1])
        except ValueError:
            raise FitError(f"{path}:{number}: a value is not a number") from None
        if not (math.isfinite(temperature) and math.isfinite(ratio)) or ratio <= 0:
            raise FitError(f"{path}:{number}: ratio {words[1]} is not a positive number")
        temperatures.append(temperature)
        ratios.append(ratio)
    if len(temperatures) < 3:
        raise FitError(f"{path} holds fewer than three points")
    if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise FitError(f"{path}: temperatures do not rise step by step")
    if temperatures[0] > COLDEST or temperatures[-1] < HOTTEST:
        raise FitError(f"{path} covers {temperatures[0]:g} to {temperatures[-1]:g} C, not {COLDEST:g} to {HOTTEST:g} C")
    return temperatures, ratios


def read_dem(path):
    """Temperatures and the ratios of both rotation states from the sources bench's ratio_dem.dat."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    temperatures, states = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 6:
            raise FitError(f"{path}:{number}: expected six values")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values) or min(values[1:]) <= 0:
            raise FitError(f"{path}:{number}: a ratio or current is not a positive number")
        temperatures.append(values[0])
        states.append((values[1], values[2]))
    if len(temperatures) < 3 or any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise FitError(f"{path}: fewer than three points, or temperatures that do not rise")
    return temperatures, states


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit_quadratic(temperatures, ratios):
    """Least-squares coefficients of T = c0 + c1*r + c2*r^2."""
    powers = [[ratio ** order for order in range(3)] for ratio in ratios]
    normal = [[sum(row[i] * row[j] for row in powers) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * temperature for row, temperature in zip(powers, temperatures)) for i in range(3)]
    return solve(normal, right)


def to_temperature(coefficients, ratio):
    return coefficients[0] + coefficients[1] * ratio + coefficients[2] * ratio * ratio


def offset_at(temperatures, errors, at=OFFSET_TEMPERATURE):
    """Error at the offset temperature, interpolated between the two points around it."""
    for low, high, error_low, error_high in zip(temperatures, temperatures[1:], errors, errors[1:]):
        if low <= at <= high:
            return error_low + (error_high - error_low) * (at - low) / (high - low)
    raise FitError(f"no points around {at:g} C for the offset")


def temperature_errors(temperatures, ratios, coefficients):
    """Error of each point through the fit, after the one-point offset at 25 C."""
    errors = [to_temperature(coefficients, ratio) - temperature for temperature, ratio in zip(temperatures, ratios)]
    offset = offset_at(temperatures, errors)
    return [error - offset for error in errors]


def worst_error(temperatures, ratios, coefficients):
    """Largest |error| over the sweep and the temperature where it falls."""
    errors = temperature_errors(temperatures, ratios, coefficients)
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return abs(errors[index]), temperatures[index]


def dem_errors(temperatures, states, coefficients):
    """Worst error of the mean ratio of the two states after its own 25 C offset, where it falls, and the step
    between the dem-low and dem-high readings at 25 C before their offsets."""
    mean = [(zero + one) / 2 for zero, one in states]
    worst, where = worst_error(temperatures, mean, coefficients)
    low = [to_temperature(coefficients, zero) - temperature for temperature, (zero, _) in zip(temperatures, states)]
    high = [to_temperature(coefficients, ratio) - temperature for temperature, ratio in zip(temperatures, mean)]
    return worst, where, offset_at(temperatures, high) - offset_at(temperatures, low)


def check_dem(run_folder, fit_path=None):
    """The dem figures of one run, whose state-0 ratios must be those of its ratio.dat."""
    temperatures, ratios = read_ratio(Path(run_folder) / RATIO_FILE)
    dem_temperatures, states = read_dem(Path(run_folder) / DEM_FILE)
    if dem_temperatures != temperatures:
        raise FitError(f"{DEM_FILE} and {RATIO_FILE} hold different temperatures")
    if any(abs(zero / ratio - 1) > 1e-5 for (zero, _), ratio in zip(states, ratios)):
        raise FitError(f"the state-0 ratios of {DEM_FILE} differ from {RATIO_FILE}")
    return dem_errors(temperatures, states, load_fit(fit_path))


def load_fit(path=None):
    path = Path(path or FIT_PATH)
    if not path.exists():
        raise FitError(f"{path} is missing; run {MAKE_COMMAND}")
    try:
        coefficients = json.loads(path.read_text())["coefficients"]
    except (ValueError, KeyError, TypeError):
        raise FitError(f"{path} holds no coefficients") from None
    if len(coefficients) != 3 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in coefficients):
        raise FitError(f"{path} does not hold three finite coefficients")
    return [float(value) for value in coefficients]


def check(run_folder, fit_path=None):
    temperatures, ratios = read_ratio(Path(run_folder) / RATIO_FILE)
    return worst_error(temperatures, ratios, load_fit(fit_path))


def make(fit_path=None):
    """Rerun the tt sweep and write the fit from it."""
    started = time.time()
    # the post of that run checks against the old fit and may fail; only the data file is used here
    subprocess.run(["signoff", "sim", "signoff/thuslope.toml", "ratio", "--corner", "tt", "--samples", "0"], check=False)
    data = TT_RUN / RATIO_FILE
    if not data.exists() or data.stat().st_mtime < started:
        raise FitError(f"the tt sweep wrote no new {data}")
    temperatures, ratios = read_ratio(data)
    coefficients = fit_quadratic(temperatures, ratios)
    residues = [to_temperature(coefficients, ratio) - temperature for temperature, ratio in zip(temperatures, ratios)]
    record = {
        "generated": f"generated by {MAKE_COMMAND} from the ratio bench at tt; do not edit",
        "form": "T_C = c0 + c1*r + c2*r^2, r = I_CTAT/I_REF",
        "coefficients": coefficients,
        "points": len(temperatures),
        "largest_residue_c": max(abs(value) for value in residues),
    }
    Path(fit_path or FIT_PATH).write_text(json.dumps(record, indent=2) + "\n")
    return record


def main(arguments):
    if arguments == ["check"]:
        run_folder = os.environ.get("SIGNOFF_DIR")
        if not run_folder:
            raise FitError("SIGNOFF_DIR is not set")
        error, where = check(run_folder)
        dem_error, dem_where, step = check_dem(run_folder)
        print(f"temp_error_c = {error:.4f}")
        print(f"largest error at {where:g} C")
        print(f"temp_error_dem_c = {dem_error:.4f}")
        print(f"largest dem error at {dem_where:g} C")
        print(f"dem_step_c = {step:.4f}")
        factor_error, factor_where = string_card.factor_error(string_card.read_factors(Path(run_folder) / RATIO_FILE),
                                                              string_card.read_card())
        print(f"string_factor_error_pct = {factor_error:.4f}")
        print(f"largest string factor error at {factor_where:g} C")
    elif arguments == ["make"]:
        record = make()
        print(f"wrote {FIT_PATH} from {record['points']} points, largest residue {record['largest_residue_c']:.3f} C")
    else:
        raise FitError("usage: python3 -m thuslope.fit check|make")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FitError, string_card.CardError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
