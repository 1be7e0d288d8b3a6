"""Model bench: block benches at one corner, the real-number model with their parameters, and one transistor conversion."""

import json
import math
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thuslope import codes
from thuslope.decks import FIGURE, DeckError, run_deck, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 400e-9                  # s, 2.5 MHz
FAST_CLOCK = 50e-9              # s, 20 MHz
BENCH_CURRENT = 0.5e-6          # A, drawn from sum by the steering bench
C_SUM = 0.1e-12                 # F, estimate of sum's own capacitance
SWEEP_POINTS = 200
BOLTZMANN = 1.380649e-23
REFERENCE_VOLTS = 1.2
SWEEP_CONVERSIONS = 8

# Clock numbers of the steering bench's edges, as in benches/model_steer.sp
STEER_PAIRS = {
    "ref": ((20, 36), (42, 46)),
    "ctat": ((52, 72), (78, 83)),
    "test": ((89, 109), (115, 120)),
}
LEAK_WINDOW = (6, 18)
BENCH_PAIR = (126, 136)
STEER_CLOCKS = 142

# the comparator bench ramps up for this many clocks and down for as many, as in benches/model_comparator.sp
RAMP_CLOCKS = 60

# the same current pushed into sum lowers out
CURRENT_SIGN = {"ctat": 1, "test": 1, "ref": -1}

MODEL_SOURCES = ["model/thuslope_model.sv", "model/thuslope_channel_model.sv", "rtl/thuslope_seq.sv", "benches/model_tb.sv"]


class ModelError(DeckError):
    pass


# WAVEFORM SAMPLES
def sample(data, name, moment):
    return codes.value_at(data["time"], data[name], moment)


def falling_edge(clock_number, period=CLOCK):
    return (clock_number + 0.5) * period


# STEERING BENCH
def steering_parameters(data, period=CLOCK, currents=None):
    """Leakage, the integrator's capacitance, and for each source its pair's charge and the out offset while it is in sum."""
    if "out_above_vcm" not in data:
        raise ModelError("the steering waveform has no out_above_vcm column")
    out = lambda clock: sample(data, "out_above_vcm", falling_edge(clock, period))

    start, end = LEAK_WINDOW
    leak_rate = (out(end) - out(start)) / ((end - start) * period)

    def change(pair):
        on, off = pair
        before, after = on - 1, off + 4
        return out(after) - out(before) - leak_rate * (after - before) * period

    bench_on, bench_off = BENCH_PAIR
    bench_change = change(BENCH_PAIR)
    if bench_change <= 0:
        raise ModelError(f"the bench current moved out by {bench_change:.3g} V, not up")
    capacitance = BENCH_CURRENT * (bench_off - bench_on) * period / bench_change
    found = {"c_eff": capacitance, "i_leak": leak_rate * capacitance}

    for source, (long_pair, short_pair) in STEER_PAIRS.items():
        long_clocks = long_pair[1] - long_pair[0]
        short_clocks = short_pair[1] - short_pair[0]
        long_change, short_change = change(long_pair), change(short_pair)
        slope = (long_change - short_change) / ((long_clocks - short_clocks) * period)
        if slope * CURRENT_SIGN[source] <= 0:
            raise ModelError(f"out moves the wrong way while {source} is in sum")
        charge_volts = short_change - slope * short_clocks * period

        # out seen half a clock either side of each edge, less the ramp and half the pair's charge
        on, off = long_pair
        before_on, after_on = out(on - 1), out(on)
        before_off, after_off = out(off - 1), out(off)
        step_on = after_on - before_on - slope * period / 2 - charge_volts / 2
        step_off = before_off - after_off + slope * period / 2 + charge_volts / 2
        found[f"i_{source}_steered"] = abs(slope) * capacitance
        found[f"q_{source}"] = charge_volts * capacitance
        found[f"step_{source}"] = (step_on + step_off) / 2
        found[f"step_{source}_on"] = step_on
        found[f"step_{source}_off"] = step_off
    return found


# COMPARATOR BENCH
def comparator_parameters(data, period=CLOCK, lead=2e-9):
    """Trip point from a slow ramp up and down, and the decision delay after the falling clock edge."""
    for name in ("vin", "clock", "decision"):
        if name not in data:
            raise ModelError(f"the comparator waveform has no {name} column")
    time = data["time"]
    supply = max(data["clock"])
    half = supply / 2
    decisions = []
    edge = 0
    while (edge + 1) * period <= time[-1]:
        moment = (edge + 0.5) * period
        decisions.append((sample(data, "vin", moment - lead), sample(data, "decision", (edge + 1) * period) > half, moment))
        edge += 1
    if len(decisions) < 2 * RAMP_CLOCKS:
        raise ModelError(f"the comparator run holds {len(decisions)} decisions, not both ramps")
    peak, trough = RAMP_CLOCKS - 1, 2 * RAMP_CLOCKS - 1

    def trip(first, last, rising):
        for index in range(first + 1, last + 1):
            before, now = decisions[index - 1], decisions[index]
            if now[1] == rising and before[1] != rising:
                return (before[0] + now[0]) / 2
        raise ModelError(f"the comparator never turned {'high' if rising else 'low'} on the {'rising' if rising else 'falling'} ramp")

    trip_up = trip(0, peak, True)
    trip_down = trip(peak, trough, False)

    # delay at the last rise and fall of the decision, from the clock's falling edge through half the supply
    clock_falls = codes.crossings(time, data["clock"], half, rising=False)
    rises = codes.crossings(time, data["decision"], half)
    falls = codes.crossings(time, data["decision"], half, rising=False)
    if not rises or not falls:
        raise ModelError("the comparator output never rose and fell")
    delays = []
    for change in (rises[-1], falls[-1]):
        fall = max((moment for moment in clock_falls if moment < change), default=None)
        if fall is None:
            raise ModelError("a decision came before the first clock edge")
        delays.append(change - fall)
    return {"v_os": (trip_up + trip_down) / 2, "trip_up": trip_up, "trip_down": trip_down, "t_cmp": max(delays)}


# SOURCES BENCH
def read_sources(path):
    """Rows of the ratio bench: temperature, ratio, I_CTAT, I_REF, string factor and I_TEST."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 6:
            raise ModelError(f"{path}:{number}: expected six values")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values) or min(values[1:4] + values[5:]) <= 0:
            raise ModelError(f"{path}:{number}: a current or ratio is not a positive number")
        rows.append(values)
    if len(rows) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ModelError(f"{path}: temperatures do not rise step by step")
    return rows


def at_temperature(rows, temperature):
    """Each column interpolated at one temperature inside the table."""
    for earlier, later in zip(rows, rows[1:]):
        if earlier[0] <= temperature <= later[0]:
            share = (temperature - earlier[0]) / (later[0] - earlier[0])
            return [a + share * (b - a) for a, b in zip(earlier, later)]
    raise ModelError(f"{temperature:g} C is outside the sources table")


# STRAIGHT-LINE FIGURES
def line_fit(xs, ys):
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a line through one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def inl(xs, ys):
    """Largest deviation from the least-squares line, signed, and the line's slope."""
    offset, slope = line_fit(xs, ys)
    worst = max((y - offset - slope * x for x, y in zip(xs, ys)), key=abs)
    return worst, slope


def temperature_step(temperatures, ratios, counts_per_ratio):
    """Largest temperature change of one count over the table's steps."""
    steps = []
    for (t0, r0), (t1, r1) in zip(zip(temperatures, ratios), zip(temperatures[1:], ratios[1:])):
        counts = abs(counts_per_ratio * (r1 - r0))
        if counts == 0:
            raise ModelError(f"the count does not move from {t0:g} to {t1:g} C")
        steps.append((t1 - t0) / counts)
    return max(steps)


def code_noise_lsb(noise_volts, lsb_volts):
    """Two decisions a code, the trip crossings at its start and end, each with the input noise."""
    return math.sqrt(2) * noise_volts / lsb_volts


def string_noise_lsb(temperature, ratio, i_ref, clock, t1):
    """Thermal noise of both strings in LSB, 4kT/R at each source's output over the charge at k = 128 and the discharge.
    The strings are matched, so R = 1.2 V / I_REF for both."""
    density = 4 * BOLTZMANN * (temperature + 273.15) * i_ref / REFERENCE_VOLTS
    variance = density * (t1 * clock + ratio * t1 * clock) / 2
    return math.sqrt(variance) / (i_ref * clock)


# TRANSISTOR CONVERSION
def transistor_conversion(data, period=CLOCK, charge_clocks=128):
    """Count of the first full conversion with out less vcm half a clock before its charge and half a clock after done."""
    found, _ = codes.conversions(data)
    full = [conversion for conversion in found if conversion["charge_clocks"] == charge_clocks]
    if not full:
        raise ModelError(f"no conversion with a charge of {charge_clocks} clocks (charges seen: {[c['charge_clocks'] for c in found]})")
    if full[0]["overrange"]:
        raise ModelError("the transistor conversion ended with overrange")
    done = full[0]["time"]
    threshold = statistics.median(data["vsupply"]) / 2
    starts = [moment for moment in codes.crossings(data["time"], data["sel_charge"], threshold) if moment < done]
    if not starts:
        raise ModelError("no charge before the conversion's done")
    above = lambda moment: sample(data, "out", moment) - sample(data, "vcm", moment)
    return {"count": -full[0]["code"], "residue_start_v": above(starts[-1] - period / 2),
            "residue_end_v": above(done + period / 2)}


# MODEL RUNS
def compile_model(folder, name, parameters, clock_ns, t1_long):
    image = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", str(image),
               f"-Pmodel_tb.CLOCK_NS={clock_ns}", f"-Pmodel_tb.T1_LONG={int(t1_long)}"]
    command += [f"-Pmodel_tb.{key}={value:.9e}" for key, value in parameters.items()]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model does not compile: {result.stderr.strip()}")
    return image


def run_model(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "model_done = 1" not in lines:
        raise ModelError(f"the model run failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    return lines


def model_conversion(lines):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("code", "overrange", "residue_start_v", "residue_end_v"):
        if name not in figures:
            raise ModelError(f"the model printed no {name}")
    if figures["overrange"]:
        raise ModelError("the model's conversion ended with overrange")
    return {"count": -figures["code"], "residue_start_v": figures["residue_start_v"], "residue_end_v": figures["residue_end_v"]}


def sweep_points(lines):
    points = []
    for line in lines:
        if line.startswith("point "):
            words = line.split()
            if len(words) != 3:
                raise ModelError(f"unparsed sweep line: {line}")
            points.append((float(words[1]), float(words[2])))
    if len(points) < 3:
        raise ModelError("the model's sweep gave fewer than three points")
    return points


# THE BENCH
def measure(folder, header, netlist, temperature):
    # The transistor conversion is the longest run, so it goes beside the block benches, one ngspice each.
    with ThreadPoolExecutor(max_workers=1) as beside:
        conversion = beside.submit(run_deck, "benches/model_chan.sp", folder, "conversion", header, netlist)
        blocks = measure_blocks(folder, header, netlist, temperature)
        run, _ = conversion.result()
    transistor = transistor_conversion(codes.read_table(run / "chan.txt"))
    return (*blocks, transistor)


def measure_blocks(folder, header, netlist, temperature):
    _, _ = run_deck("benches/ratio.sp", folder, "sources", header, netlist)
    rows = read_sources(Path(folder) / "sources" / "ratio.dat")
    _, ratio, i_ctat, i_ref, _, i_test = at_temperature(rows, temperature)
    # rotation state 1: ratio_dem.dat holds both ratios and state 1's currents in the same six columns
    _, _, ratio_1, _, i_ref_1, i_test_1 = at_temperature(read_sources(Path(folder) / "sources" / "ratio_dem.dat"),
                                                         temperature)

    _, loop = run_deck("benches/int_loop.sp", folder, "integrator", header, netlist)
    if "dc_gain_db" not in loop:
        raise ModelError("the integrator bench printed no dc_gain_db")
    gain = 10 ** (loop["dc_gain_db"] / 20)

    run, _ = run_deck("benches/model_steer.sp", folder, "steering", header, netlist)
    steering = steering_parameters(codes.read_table(run / "steer.txt"))

    run, _ = run_deck("benches/model_comparator.sp", folder, "comparator", header, netlist)
    comparator = comparator_parameters(codes.read_table(run / "comparator.txt"))

    _, noise = run_deck("benches/model_noise.sp", folder, "noise", header, netlist)
    for name in ("decision_noise_v", "comparator_noise_v", "integrator_noise_v", "string_noise_density", "string_r_ohm"):
        if name not in noise:
            raise ModelError(f"the noise bench printed no {name}")
    noise["string_noise_ratio"] = noise["string_noise_density"] / (4 * BOLTZMANN * (temperature + 273.15) * noise["string_r_ohm"])

    c_eff = steering["c_eff"]
    parameters = {
        "I_CTAT": i_ctat, "I_TEST": i_test, "I_REF": i_ref,
        "RATIO_1": ratio_1, "I_REF_1": i_ref_1, "I_TEST_1": i_test_1,
        "C_FB": (c_eff - C_SUM / gain) / (1 + 1 / gain), "C_SUM": C_SUM, "GAIN": gain,
        "I_LEAK": steering["i_leak"], "Q_CTAT": steering["q_ctat"], "Q_TEST": steering["q_test"], "Q_REF": steering["q_ref"],
        "STEP_CTAT": steering["step_ctat"], "STEP_TEST": steering["step_test"], "STEP_REF": steering["step_ref"],
        "V_OS": comparator["v_os"], "T_CMP": comparator["t_cmp"] * 1e9,
        "OUT_START": 0.05,
    }
    return rows, ratio, parameters, steering, comparator, noise


def model_code(parameters, folder, residue, t1_long=False, clock=CLOCK):
    """The model's count of one conversion from a given residue, with a model bench's parameters."""
    image = compile_model(folder, "model_one", parameters, clock * 1e9, t1_long)
    return model_conversion(run_model(image, f"+residue={residue:.9e}"))


def steering_figures(found, period=CLOCK):
    """The steering pairs' charge at k = 128 in LSB, as the sum of magnitudes of the charge and reference pairs."""
    lsb_charge = found["i_ref_steered"] * period
    return {
        "charge_lsb": (abs(found["q_ctat"]) + abs(found["q_ref"])) / lsb_charge,
        "q_ctat_fc": found["q_ctat"] * 1e15,
        "q_ref_fc": found["q_ref"] * 1e15,
        "q_test_fc": found["q_test"] * 1e15,
        "i_leak_pa": found["i_leak"] * 1e12,
        "c_eff_pf": found["c_eff"] * 1e12,
        "step_ref_mv": found["step_ref"] * 1e3,
    }


def steering_post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = steering_figures(steering_parameters(codes.read_table(folder / "steer.txt")))
    except (ModelError, codes.MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    if sys.argv[1:] == ["steering"]:
        return steering_post()
    if sys.argv[1:]:
        print("usage: python3 -m thuslope.model_bench [steering]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    found = signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    if found is None:
        return 2
    header, netlist, temperature = found
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rows, ratio, parameters, steering, comparator, noise, transistor = measure(folder, header, netlist, float(temperature))

        # AGREEMENT AT T1 = 128, 2.5 MHz
        model = model_code(parameters, folder, transistor["residue_start_v"])
        free = model_conversion(run_model(compile_model(folder, "model_free", parameters, CLOCK * 1e9, False)))

        # SWEEP AT T1 = 1024, 20 MHz
        temperatures = [row[0] for row in rows]
        ratios = [row[1] for row in rows]
        image = compile_model(folder, "model_1024", parameters, FAST_CLOCK * 1e9, True)
        points = sweep_points(run_model(image, f"+sweep_low={min(ratios):.9e}", f"+sweep_high={max(ratios):.9e}",
                                        f"+points={SWEEP_POINTS}", f"+conversions={SWEEP_CONVERSIONS}"))
        worst, counts_per_ratio = inl([point[0] for point in points], [point[1] for point in points])
        step = temperature_step(temperatures, ratios, counts_per_ratio)
    except (ModelError, codes.MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    lsb_128 = parameters["I_REF"] * CLOCK / steering["c_eff"]
    lsb_1024 = parameters["I_REF"] * FAST_CLOCK / steering["c_eff"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    string_128 = string_noise_lsb(temperature, ratio, parameters["I_REF"], CLOCK, 128)
    string_1024 = string_noise_lsb(temperature, ratio, parameters["I_REF"], FAST_CLOCK, 1024)
    printed = {
        "agree_lsb": model["count"] - transistor["count"],
        "transistor_count": transistor["count"],
        "model_count": model["count"],
        "prediction": 128 * ratio,
        "residue_start_mv": transistor["residue_start_v"] * 1e3,
        "transistor_residue_end_mv": transistor["residue_end_v"] * 1e3,
        "model_residue_end_mv": model["residue_end_v"] * 1e3,
        "agree_free_lsb": free["count"] - transistor["count"],
        "inl_lsb": worst,
        "counts_per_ratio": counts_per_ratio,
        "temp_step_c": step,
        "noise_lsb_t128": math.hypot(code_noise_lsb(noise["decision_noise_v"], lsb_128), string_128),
        "noise_lsb_t1024": math.hypot(code_noise_lsb(noise["decision_noise_v"], lsb_1024), string_1024),
        "string_noise_lsb_t128": string_128,
        "string_noise_lsb_t1024": string_1024,
        "decision_noise_uv": noise["decision_noise_v"] * 1e6,
        "comparator_noise_uv": noise["comparator_noise_v"] * 1e6,
        "integrator_noise_uv": noise["integrator_noise_v"] * 1e6,
        "string_noise_ratio": noise["string_noise_ratio"],
        "i_ctat_na": parameters["I_CTAT"] * 1e9,
        "i_ref_na": parameters["I_REF"] * 1e9,
        "i_test_na": parameters["I_TEST"] * 1e9,
        "i_ctat_steered_na": steering["i_ctat_steered"] * 1e9,
        "i_ref_steered_na": steering["i_ref_steered"] * 1e9,
        "gain_db": 20 * math.log10(parameters["GAIN"]),
        **steering_figures(steering),
        "step_ctat_mv": steering["step_ctat"] * 1e3,
        "step_test_mv": steering["step_test"] * 1e3,
        "v_os_mv": comparator["v_os"] * 1e3,
        "t_cmp_ns": comparator["t_cmp"] * 1e9,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
