"""Codes of a transistor-level run, read from the waveforms that a bench writes with wrdata."""

import math
import os
import statistics
import sys
from pathlib import Path

CODE_BITS = 12
INTEGRATOR_FARAD = 40e-12
TESTMODE_PRELOAD = 128
LONG_T1 = 1024


class MeasureError(Exception):
    pass


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header of names, then rows of numbers.

    'wrdata all' writes the scale a second time, so a name may repeat where its columns agree."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not a number")
        row = {}
        for name, value in zip(names, values):
            if row.setdefault(name, value) != value:
                raise MeasureError(f"{path}:{number}: two columns named {name} differ")
        for name, value in row.items():
            columns[name].append(value)
    return columns


def crossings(time, values, threshold, rising=True):
    """Times where values cross threshold in the given direction, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before >= threshold > after):
            share = (threshold - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """Linear interpolation of a waveform at one moment."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def signed(bits):
    """Two's complement value of bits given least significant first."""
    value = sum(bit << index for index, bit in enumerate(bits))
    return value - (1 << len(bits)) if bits[-1] else value


def clock_period(data, threshold):
    edges = crossings(data["time"], data["clk"], threshold)
    if len(edges) < 3:
        raise MeasureError("the clock has fewer than three rising edges")
    return statistics.median(later - earlier for earlier, later in zip(edges, edges[1:]))


def conversions(data, split=False):
    """Every done strobe with its code, its charge length in clocks and out at that moment. With split, the charge
    is the sum of the last two charges before the done, as a dem conversion charges once in each rotation state
    (a trip search before the first conversion charges too)."""
    for name in ["time", "vsupply", "clk", "done", "overrange", "sel_charge", "out"] + [f"code{bit}" for bit in range(CODE_BITS)]:
        if name not in data:
            raise MeasureError(f"the waveform file has no column {name}")
    time = data["time"]
    threshold = statistics.median(data["vsupply"]) / 2
    period = clock_period(data, threshold)
    rises = crossings(time, data["done"], threshold)
    falls = crossings(time, data["done"], threshold, rising=False)
    charge_starts = crossings(time, data["sel_charge"], threshold)
    charge_ends = crossings(time, data["sel_charge"], threshold, rising=False)
    found, previous = [], -math.inf
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is None:
            raise MeasureError(f"the done strobe at {rise:.4g} s never ends")
        middle = (rise + fall) / 2
        bits = [int(value_at(time, data[f"code{bit}"], middle) > threshold) for bit in range(CODE_BITS)]

        # A back-to-back charge starts on the clock edge of the previous done, so half a clock is allowed.
        earliest = previous - period / 2
        start = max((moment for moment in charge_starts if earliest < moment < rise), default=None)
        end = max((moment for moment in charge_ends if earliest < moment < rise), default=None)
        charged = start is not None and end is not None and end > start
        charge = round((end - start) / period) if charged else 0
        if split and charged:
            starts = [moment for moment in charge_starts if earliest < moment < rise][-2:]
            ends = [moment for moment in charge_ends if earliest < moment < rise][-2:]
            if len(starts) != 2 or len(ends) != 2 or any(stop <= begin for begin, stop in zip(starts, ends)):
                raise MeasureError(f"the done at {rise:.4g} s does not follow two charges")
            charge = sum(round((stop - begin) / period) for begin, stop in zip(starts, ends))
            start = starts[0]
        previous = rise
        found.append({"time": rise, "code": signed(bits), "charge_clocks": charge, "out": value_at(time, data["out"], rise),
                      "out_at_charge": value_at(time, data["out"], start) if charged else None,
                      "overrange": value_at(time, data["overrange"], middle) > threshold})
    return found, period


def mean_between(data, name, start, end):
    time, values = data["time"], data[name]
    chosen = [value for moment, value in zip(time, values) if start <= moment <= end]
    if not chosen:
        raise MeasureError(f"no samples of {name} between {start:.4g} and {end:.4g} s")
    return statistics.fmean(chosen)


def prediction_row(path, columns):
    """The six numbers of a prediction file's one row."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) != 1 or len(rows[0]) != 6:
        raise MeasureError(f"{path} should hold one row of {columns}")
    try:
        values = [float(word) for word in rows[0]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return values


def read_prediction(path):
    """Temperature, I_CTAT/I_REF and I_REF of the prediction bench's one row of ratio.dat."""
    temperature, _, ctat, reference, _, _ = prediction_row(path, "temperature, ratio, I_CTAT, I_REF, rt and I_TEST")
    if ctat <= 0 or reference <= 0:
        raise MeasureError(f"{path}: a prediction source gives no current")
    return temperature, ctat / reference, reference


def read_dem_prediction(path):
    """Temperature and the ratios of both rotation states from the prediction bench's one row of ratio_dem.dat."""
    temperature, zero, one, _, _, _ = prediction_row(path, "temperature, both ratios, I_CTAT, I_REF and I_TEST of state 1")
    if zero <= 0 or one <= 0:
        raise MeasureError(f"{path}: a prediction ratio is not a positive number")
    return temperature, (zero, one)


def first_of_each_k(found, sequence, t1, kind="conversion"):
    """The first conversion of each k in sequence, with out where it started, checked for overrange."""
    by_k, previous_out = {}, None
    for conversion in found:
        k = conversion["charge_clocks"] * 128 // t1

        # A conversion after a trip search starts from where the search left out, which holds until the charge.
        start = previous_out if previous_out is not None else conversion["out_at_charge"]
        if k in sequence and k not in by_k:
            by_k[k] = dict(conversion, residue_start=start)
        previous_out = conversion["out"]
    missing = [k for k in sequence if k not in by_k]
    if missing:
        raise MeasureError(f"no {kind} with a charge of k = {missing} (charges seen: {[c['charge_clocks'] for c in found]})")
    flagged = [k for k in sequence if by_k[k]["overrange"]]
    if flagged:
        raise MeasureError(f"the {kind} at k = {flagged} ended with overrange")
    return by_k


def residues(figures, by_k, vcm, lsb_volts):
    """out against vcm at the start and the end of each conversion, in LSB."""
    for k, conversion in by_k.items():
        figures[f"residue_end_k{k}_lsb"] = (conversion["out"] - vcm) / lsb_volts
        if conversion["residue_start"] is not None:
            figures[f"residue_start_k{k}_lsb"] = (conversion["residue_start"] - vcm) / lsb_volts


def chan_figures(data, ratio, reference, sequence=(128, 32, 96), t1=128):
    """Errors of the k = 128 count against the source ratio and of the k = 32 and 96 counts against the k = 128 count."""
    found, period = conversions(data)
    vcm = mean_between(data, "vcm", 0, data["time"][-1]) if "vcm" in data else 0.6
    lsb_volts = reference * period / INTEGRATOR_FARAD
    figures = {"source_ratio": ratio, "clock_period_ns": period * 1e9, "lsb_at_out_mv": lsb_volts * 1e3}
    by_k = first_of_each_k(found, sequence, t1)
    counts = {k: -by_k[k]["code"] for k in sequence}
    prediction = 128 * (t1 / 128) * ratio
    figures["k128_error_lsb"] = counts[128] - prediction
    for k in sequence:
        figures[f"code_k{k}"] = by_k[k]["code"]
        figures[f"count_k{k}"] = counts[k]
        if k != 128:
            figures[f"k{k}_error_lsb"] = counts[k] - k / 128 * counts[128]
    residues(figures, {k: by_k[k] for k in sequence}, vcm, lsb_volts)
    figures["prediction_k128"] = prediction
    figures["prediction_fraction_k128"] = prediction - math.floor(prediction)
    return figures


def dem_figures(data, ratios, reference, sequence=(128, 77), t1=128):
    """Errors of dem conversions against k*(T1/128) times the mean ratio of the two rotation states, with residues."""
    found, period = conversions(data, split=True)
    vcm = mean_between(data, "vcm", 0, data["time"][-1]) if "vcm" in data else 0.6
    lsb_volts = reference * period / INTEGRATOR_FARAD
    figures = {"ratio_0": ratios[0], "ratio_1": ratios[1], "clock_period_ns": period * 1e9}
    by_k = first_of_each_k(found, sequence, t1, "dem conversion")
    for k in sequence:
        count = -by_k[k]["code"]
        prediction = k * (t1 / 128) * sum(ratios) / 2
        figures[f"count_k{k}"] = count
        figures[f"prediction_k{k}"] = prediction
        figures[f"k{k}_error_lsb"] = count - prediction
    residues(figures, {k: by_k[k] for k in sequence}, vcm, lsb_volts)
    return figures


def testmode_figures(data, t1=128):
    found, _ = conversions(data)
    full = [conversion for conversion in found if conversion["charge_clocks"] == t1]
    if not full:
        raise MeasureError(f"no test-mode conversion with a full charge of {t1} clocks")
    if full[0]["overrange"]:
        raise MeasureError("the test-mode conversion ended with overrange")
    return {"code": full[0]["code"], "count": TESTMODE_PRELOAD - full[0]["code"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["testmode"]:
        print("usage: python3 -m thuslope.codes testmode", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = testmode_figures(read_table(folder / "testmode.txt"))
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
