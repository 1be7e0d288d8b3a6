"""Sizing tables of the kit's devices: gm/ID of the MOS devices, V_EB of the pnp, inverter delay, and R(T) of one string unit."""

import argparse
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

from thuslope import spice, string_card

PROCESSES = ["tt", "ss", "ff"]
TEMPERATURES = [-40, 27, 125]
VDD = 1.8

# name, kind, width um, lengths um
MOS = [
    ("nfet_01v8", "n", 2.0, [0.5, 1.0, 2.0, 4.0]),
    ("nfet_01v8_lvt", "n", 2.0, [0.5, 1.0, 2.0, 4.0]),
    ("pfet_01v8", "p", 4.0, [0.5, 1.0, 2.0, 4.0]),
    ("pfet_01v8_lvt", "p", 4.0, [0.5, 1.0, 2.0, 4.0]),
]
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_CURRENTS = [0.1e-6, 0.27e-6, 0.5e-6, 1e-6]

STRING_TNOM = string_card.TNOM
RT_TEMPERATURES = [-40, 25, 125]


def mos_lines(name, kind, width, length, tag):
    """A device with its drain and gate on sweep sources, source and bulk on the rails."""
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    junctions = f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}"
    if kind == "n":
        return [f"Vd{tag} d{tag} 0 {VDD / 2}", f"XM{tag} d{tag} gate 0 0 sky130_fd_pr__{name} w={width} l={length} {junctions}"]
    return [f"Vd{tag} d{tag} vdd {-VDD / 2}", f"XM{tag} d{tag} gatep vdd vdd sky130_fd_pr__{name} w={width} l={length} {junctions}"]


def deck(process, temperature, folder):
    lines = [f"thuslope sizing tables {process} {temperature}", spice.kit_lib(process), f".temp {temperature}",
             f"Vdd vdd 0 {VDD}", "Vg gate 0 0", "Egp vdd gatep gate 0 1"]

    # MOS UNDER TEST
    tags = []
    for name, kind, width, lengths in MOS:
        for length in lengths:
            tag = f"{len(tags)}"
            tags.append((tag, name, kind, width, length))
            lines += mos_lines(name, kind, width, length, tag)

    # PNP DIODES
    for index, current in enumerate(PNP_CURRENTS):
        lines += [f"Ie{index} 0 e{index} {current}", f"XQ{index} 0 0 e{index} {PNP}"]

    # INVERTER DELAY, FANOUT OF FOUR
    lines += [f"Vin in 0 pulse(0 {VDD} 1n 50p 50p 5n 10n)"]
    for source, drain in [("in", "a1"), ("a1", "a2"), ("a2", "a3"), ("a2", "l1"), ("a2", "l2"), ("a2", "l3")]:
        lines += [f"XN{drain} {drain} {source} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"XP{drain} {drain} {source} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"]

    # STRING UNIT
    lines += ["Vr rtop 0 1", "XR rtop 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=7"]

    data = folder / f"{process}_{temperature}"
    currents = " ".join(f"i(Vd{tag})" for tag, *_ in tags)
    lines += [".control", "set num_threads=1", "op",
              f"echo pnp_veb {' '.join(f'$&v(e{index})' for index in range(len(PNP_CURRENTS)))} > {data}.pnp",
              "let rstring = -1/i(Vr)", f"echo string_r $&rstring > {data}.res",
              "dc Vg 0 1.8 0.01", f"wrdata {data}.mos {currents}",
              "tran 5p 12n", "meas tran tpd_rise trig v(a1) val=0.9 fall=1 targ v(a2) val=0.9 rise=1",
              "meas tran tpd_fall trig v(a1) val=0.9 rise=1 targ v(a2) val=0.9 fall=1",
              f"echo inverter $&tpd_rise $&tpd_fall > {data}.delay", ".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def run_one(process, temperature, folder):
    text, tags = deck(process, temperature, folder)
    path = folder / f"{process}_{temperature}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{process}_{temperature}.log").write_text(done.stdout + done.stderr)
    if done.returncode or spice.has_error(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed at {process} {temperature} C; see {path.with_suffix('.log')}")
    return tags


def gm_over_id(gate, current):
    """gm/ID by central difference, with the current taken as its magnitude."""
    rows = []
    for index in range(1, len(gate) - 1):
        magnitude = abs(current[index])
        if magnitude <= 0:
            continue
        slope = (abs(current[index + 1]) - abs(current[index - 1])) / (gate[index + 1] - gate[index - 1])
        rows.append((gate[index], magnitude, slope / magnitude))
    return rows


def read_columns(path, count):
    """ngspice wrdata gives (sweep, value) pairs side by side."""
    gate, columns = [], [[] for _ in range(count)]
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise ValueError(f"{path}: a row of {len(words)} numbers, expected {2 * count}")
        values = [float(word) for word in words]
        gate.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    if not gate:
        raise ValueError(f"{path}: no data")
    return gate, columns


def card_factor(temperature, coefficients=None):
    """R(T)/R(25 C) of the string body from tc1 and tc2 of sky130_fd_pr's card."""
    return string_card.card_factor(temperature, coefficients or string_card.read_card())


def rt_verdict(resistances):
    """Compare a unit's simulated R(T), {temperature: ohm}, with the card's tc1 and tc2.

    Returns (follows, worst relative error against the card) and raises on missing temperatures."""
    missing = [temperature for temperature in RT_TEMPERATURES if temperature not in resistances]
    if missing:
        raise ValueError(f"R(T) has no value at {missing} C")
    if any(not (value > 0) or math.isinf(value) for value in resistances.values()):
        raise ValueError("R(T) has a value that is not a positive resistance")
    nominal = resistances[STRING_TNOM]
    worst = max(abs(resistances[temperature] / nominal - card_factor(temperature)) / card_factor(temperature)
                for temperature in RT_TEMPERATURES)
    return worst < 0.01, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thuslope.tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    points = [(process, temperature) for process in PROCESSES for temperature in TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        results = dict(zip(points, pool.map(lambda point: run_one(*point, folder), points)))

    # GM/ID TABLE
    with open(folder / "gm_id.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["process", "temp_c", "device", "w_um", "l_um", "vgs_v", "id_a", "id_per_w_a_um", "gm_id_per_v"])
        for (process, temperature), tags in results.items():
            gate, columns = read_columns(folder / f"{process}_{temperature}.mos", len(tags))
            for (tag, name, kind, width, length), current in zip(tags, columns):
                for vgs, magnitude, ratio in gm_over_id(gate, current):
                    if magnitude > 1e-10:
                        table.writerow([process, temperature, name, width, length, f"{vgs:.3f}", f"{magnitude:.4e}",
                                        f"{magnitude / width:.4e}", f"{ratio:.3f}"])

    # PNP, DELAY, STRING
    resistances = {}
    with open(folder / "pnp_delay.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["process", "temp_c", "quantity", "value"])
        for process, temperature in points:
            base = folder / f"{process}_{temperature}"
            veb = base.with_suffix(".pnp").read_text().split()[1:]
            delay = base.with_suffix(".delay").read_text().split()[1:]
            if len(veb) != len(PNP_CURRENTS) or len(delay) != 2:
                raise ValueError(f"{base}: incomplete pnp or delay result")
            for current, value in zip(PNP_CURRENTS, veb):
                table.writerow([process, temperature, f"veb_at_{current * 1e6:g}uA_v", value])
            table.writerow([process, temperature, "inverter_fo4_rise_s", delay[0]])
            table.writerow([process, temperature, "inverter_fo4_fall_s", delay[1]])
            if process == "tt":
                resistances[temperature] = float(base.with_suffix(".res").read_text().split()[1])

    # R(T) of one unit at 25 C comes from a separate tt point
    resistances[25] = run_unit_at(25, folder)
    follows, worst = rt_verdict(resistances)
    with open(folder / "string_rt.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["temp_c", "r_ohm", "card_factor", "simulated_factor"])
        for temperature in sorted(resistances):
            table.writerow([temperature, f"{resistances[temperature]:.1f}", f"{card_factor(temperature):.4f}",
                            f"{resistances[temperature] / resistances[25]:.4f}"])
    print(f"tables written to {folder}")
    print(f"string_rt_follows_card = {int(follows)}")
    print(f"string_rt_worst_error = {worst:.4f}")
    if not follows:
        print("string R(T): ngspice returns a resistance that does not follow the card's tc1 and tc2 (see signoff/pending)")
    return 0


def run_unit_at(temperature, folder):
    path = folder / f"unit_{temperature}.sp"
    path.write_text("\n".join([f"string unit at {temperature} C", spice.kit_lib("tt"), f".temp {temperature}",
                               "Vr rtop 0 1", "XR rtop 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=7",
                               ".control", "set num_threads=1", "op", "let rstring = -1/i(Vr)", "echo string_r $&rstring", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    for line in done.stdout.split("\n"):
        if line.startswith("string_r "):
            return float(line.split()[1])
    raise RuntimeError(f"no resistance from {path}")


if __name__ == "__main__":
    sys.exit(main())
