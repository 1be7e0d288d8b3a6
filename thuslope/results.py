"""Results tables of the README and the datasheet, written from the values of a sign-off run."""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

from thuslope.decks import ROOT

CONFIGS = ["thuslope", "integrator", "comparator"]
CORNERS = ["tt", "slow_cold", "fast_hot"]
START = "<!-- results table: written by python3 -m thuslope.results from a sign-off run; do not edit by hand -->"
END = "<!-- end of results table -->"
TARGETS = ["README.md", "doc/datasheet.md"]

# what each row's bench simulates
NETLIST = {
    "code_typical": "extracted core", "code_corners": "extracted core", "scale_k32": "extracted core",
    "scale_k96": "extracted core", "test_mode": "extracted core",
    "supply_current": "extracted core, sequencer on the kit's cells",
    "supply_current_20mhz": "extracted core, sequencer's cells of the 2.5 MHz window",
    "temp_error": "sources, schematic", "temp_error_mismatch": "sources, schematic",
    "temp_error_fast_low_supply": "sources, schematic", "temp_error_fast_low_supply_mismatch": "sources, schematic",
    "pm_integrator": "extracted integrator", "pm_ctat": "schematic", "pm_ref": "schematic",
    "startup_current": "schematic", "startup_time": "schematic",
    "startup_zero_current": "schematic", "startup_zero_time": "schematic",
    "model_agreement": "model, extracted core", "inl_1024": "model", "temp_step_1024": "model",
    "logic_bench": "sequencer and model in Icarus", "logic_checks": "sequencer and model in Icarus",
    "logic_reset": "sequencer and model in Icarus", "flow_violations": "routed sequencer, sky130hd",
    "flow_setup": "routed sequencer", "flow_hold": "routed sequencer",
    "comparator_decisions": "extracted comparator", "idle_ripple": "extracted core",
    "test_mode_replica_mismatch": "ref_src, schematic", "steering_charge": "extracted core",
    "comparator_area": "drawn comparator", "integrator_area": "drawn integrator",
    "code_dem_typical": "extracted core, dem high", "code_dem_odd_typical": "extracted core, dem high",
    "temp_error_dem": "sources, schematic, both states", "temp_error_dem_mismatch": "sources, schematic, both states",
    "temp_error_dem_fast_low_supply_mismatch": "sources, schematic, both states",
    "swap_settle": "sources, schematic", "swap_settle_mismatch": "sources, schematic",
    "string_factor": "sources bench against the kit card",
}


class ResultsError(Exception):
    pass


def read_specs(config):
    """{row: spec} of a configuration and the files it includes."""
    config = Path(config)
    if not config.exists():
        raise ResultsError(f"{config} is missing")
    data = tomllib.loads(config.read_text())
    specs = {}
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        specs.update(read_specs(ROOT / name))
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def read_values(path):
    """[(row, corner, where beyond the corner, value, unit)] of a spec/values.csv."""
    path = Path(path)
    if not path.exists():
        raise ResultsError(f"{path} is missing")
    found = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where, value and unit columns")
        for number, line in enumerate(reader, 2):
            words = (line["where"] or "").split(" ", 1)
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: {line['value']!r} is not a number") from None
            if words[0] in CORNERS:
                found.append((line["row"], words[0], words[1] if len(words) > 1 else "", value, line["unit"]))
            else:
                # a figure of no corner, such as a drawn block's area
                found.append((line["row"], "", line["where"] or "", value, line["unit"]))
    if not found:
        raise ResultsError(f"{path} holds no value")
    return found


def margin(value, spec):
    """How far a value lies inside its limits, in the row's unit; the least is the worst."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins) if margins else 0.0


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:,.0f}"


def cell(entries, spec):
    """One corner's cell: a lone value, or the worst of several with where it lies."""
    if len(entries) == 1:
        return number(entries[0][1])
    worst = min(entries, key=lambda entry: margin(entry[1], spec))
    return f"{number(worst[1])} ({worst[0]}, worst of {len(entries)})"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "max" in spec:
        return f"at most {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    return "printed"


def table(values, specs):
    rows = {}
    for row, corner, where, value, unit in values:
        if row not in specs:
            raise ResultsError(f"row {row} has no spec")
        rows.setdefault(row, {"unit": unit, "corners": {}})["corners"].setdefault(corner, []).append((where, value))
    lines = ["| row | limit | tt | slow_cold | fast_hot | unit | netlist |", "|---|---|---|---|---|---|---|"]
    unbound = []
    for row, found in rows.items():
        spec = specs[row]
        name = f"{row} (stretch)" if spec.get("stretch") else row
        if "" in found["corners"]:
            if len(found["corners"]) > 1 or len(found["corners"][""]) > 1:
                raise ResultsError(f"row {row} mixes a figure of no corner with others")
            where, value = found["corners"][""][0]
            unbound.append(f"- {name}: {number(value)} {found['unit']} ({where}), {limit_text(spec)}; "
                           f"{NETLIST.get(row, 'schematic')}")
            continue
        cells = [cell(found["corners"][corner], spec) if corner in found["corners"] else "" for corner in CORNERS]
        lines.append(f"| {name} | {limit_text(spec)} | {' | '.join(cells)} | {found['unit']} | "
                     f"{NETLIST.get(row, 'schematic')} |")
    return lines + ([""] + unbound if unbound else [])


def block(build, commit):
    lines = [START, "", f"Values of `signoff run` at commit {commit} (spec/values.csv of each configuration), one "
             "table a configuration.", ""]
    for config in CONFIGS:
        specs = read_specs(ROOT / "signoff" / f"{config}.toml")
        values = read_values(Path(build) / config / "spec" / "values.csv")
        lines += [f"signoff/{config}.toml:", ""] + table(values, specs) + [""]
    return lines + [END]


def replace_block(text, lines):
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise ResultsError("the file needs exactly one pair of results table markers")
    head, rest = text.split(START)
    return head + "\n".join(lines) + rest.split(END, 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thuslope.results")
    parser.add_argument("--build", default=str(ROOT / "build/signoff"), help="folder of the sign-off run's reports")
    parser.add_argument("--commit", help="the commit that the run signed off (default: HEAD of the run's clone)")
    options = parser.parse_args(argv)
    try:
        commit = options.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Path(options.build),
                                                  capture_output=True, text=True, check=True).stdout.strip()
        lines = block(options.build, commit)
        for target in TARGETS:
            path = ROOT / target
            path.write_text(replace_block(path.read_text(), lines))
    except (ResultsError, OSError, subprocess.CalledProcessError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"wrote the results tables of {', '.join(TARGETS)} from {options.build} at {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
