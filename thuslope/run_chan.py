"""One conversion of the whole channel on transistors at one process, supply and temperature."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from thuslope import codes, spice
from thuslope.decks import DeckError, run_deck

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/thuslope.toml"


def build_image(folder, k, testmode):
    image = folder / "sequencer.vvp"
    overrides = [f"-Pchan_stim.K_FIRST={k}", "-Pchan_stim.CONVERSIONS=1"]
    if testmode:
        overrides += ["-Pchan_stim.TEST_MODE=1", f"-Pchan_stim.PRELOAD={codes.TESTMODE_PRELOAD}"]
    sources = [ROOT / "benches/chan_stim.sv", ROOT / "rtl/thuslope_seq.sv", ROOT / "rtl/thuslope_cosim.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "chan_stim", *overrides, *map(str, sources)], check=True)
    return image


def substitute(pattern, replacement, text):
    """One substitution that must match exactly once, so a changed bench cannot pass through unnoticed."""
    result, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise ValueError(f"the bench deck has {count} lines matching {pattern!r}, expected one")
    return result


def leaf_netlists(config, extract=True):
    """Each leaf's netlist as signoff simulates it: the extraction of a drawn leaf, else its schematic."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    netlists = {}
    for leaf in config["library"]["cells"]:
        if leaf not in drawn:
            netlists[leaf] = ROOT / "spice" / f"{leaf}.spice"
            continue
        if extract:
            subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), leaf], cwd=ROOT, check=True,
                           capture_output=True, text=True)
        netlists[leaf] = ROOT / "build/extracted" / f"{leaf}.spice"
    return netlists


def header(process, vdd, temperature):
    # the simulator options are the ones that signoff uses
    config = tomllib.loads(CONFIG.read_text())
    options = config.get("spice", {}).get("options", "")
    return [spice.kit_lib(process), *([f".option {options}"] if options else []), f".temp {temperature}", f".param vdd={vdd}"]


def deck(process, vdd, temperature, image, stop_us, testmode, netlists):
    bench = (ROOT / ("benches/testmode.sp" if testmode else "benches/chan.sp")).read_text()
    body = bench.split("\n", 1)[1]
    body = substitute(r"(?m)^\.include channel_rig\.spi$", f".include {ROOT / 'benches/channel_rig.spi'}", body)
    if not testmode:
        record = (ROOT / "benches/channel_record.spi").read_text().replace("\\", "\\\\")
        body = substitute(r"(?m)^\.include channel_record\.spi\n", record, body)
    body = substitute(r'sim_args=\["[^"]*"\]', f'sim_args=["{image}"]', body)
    body = substitute(r"(?m)^tran (\S+) \S+$", rf"tran \g<1> {stop_us}u", body)
    body = substitute(r"(?m)^wrdata \S+", "wrdata run.txt", body)
    body = substitute(r"(?m)^\.control$", ".control\nset num_threads=1", body)
    lines = [f"thuslope one conversion at {process} {vdd} V {temperature} C", *header(process, vdd, temperature),
             *(f".include {path}" for path in netlists.values())]
    return "\n".join(lines) + "\n" + body


def prediction(folder, process, vdd, temperature, netlists):
    """I_CTAT/I_REF of the sources alone at the same corner, through the prediction bench."""
    (folder / "header.spice").write_text("\n".join(header(process, vdd, temperature)) + "\n")
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in netlists.values()))
    run, _ = run_deck("benches/prediction.sp", folder, "prediction", folder / "header.spice", folder / "cells.spice")
    found, ratio, reference = codes.read_prediction(run / "ratio.dat")
    if abs(found - temperature) > 1e-6:
        raise codes.MeasureError(f"the prediction ran at {found:g} C, not at {temperature:g} C")
    return ratio, reference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thuslope.run_chan")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--k", type=int, default=128)
    parser.add_argument("--testmode", action="store_true")
    options = parser.parse_args(argv)
    if not 1 <= options.k <= 128:
        parser.error("k must lie from 1 to 128 for a conversion with a charge")

    name = f"{'testmode' if options.testmode else 'chan'}_{options.process}_{options.vdd:g}_{options.temp:g}_k{options.k}"
    folder = ROOT / "build/run_chan" / name
    folder.mkdir(parents=True, exist_ok=True)
    image = build_image(folder, options.k, options.testmode)
    netlists = leaf_netlists(tomllib.loads(CONFIG.read_text()))
    (folder / "run.sp").write_text(deck(options.process, options.vdd, options.temp, image, 130, options.testmode, netlists))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or spice.has_error(done.stdout + done.stderr):
        print(f"ngspice failed; see {folder / 'run.log'}", file=sys.stderr)
        return 1

    try:
        data = codes.read_table(folder / "run.txt")
        found, _ = codes.conversions(data)
        ratio = None if options.testmode else prediction(folder, options.process, options.vdd, options.temp, netlists)[0]
    except (codes.MeasureError, DeckError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    full = [conversion for conversion in found if conversion["charge_clocks"] == options.k]
    if not full:
        print(f"Error: no conversion with a charge of {options.k} clocks", file=sys.stderr)
        return 1
    code = full[0]["code"]
    preload = codes.TESTMODE_PRELOAD if options.testmode else 0
    extracted = [leaf for leaf, path in netlists.items() if "extracted" in path.parts]
    print(f"corner {options.process} {options.vdd:g} V {options.temp:g} C, k = {options.k}, T1 = 128, "
          f"extracted: {', '.join(extracted) or 'none'}, every other leaf schematic")
    if options.testmode:
        print(f"code = {code}   (expected 64, row 62 to 66)")
    else:
        predicted = options.k * ratio
        print(f"code = {code}   count = {preload - code}   k*I_CTAT/I_REF = {predicted:.3f}   error = {preload - code - predicted:+.3f} LSB")
    print(f"overrange = {int(full[0]['overrange'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
