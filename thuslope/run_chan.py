"""One conversion of the whole channel on transistors at one process, supply and temperature."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from thuslope import codes, spice

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias_gen", "ctat_src", "ref_src", "steer", "integrator", "comparator"]


def build_image(folder, k, testmode):
    image = folder / "sequencer.vvp"
    overrides = [f"-Pchan_stim.K_FIRST={k}", "-Pchan_stim.CONVERSIONS=1"]
    if testmode:
        overrides += ["-Pchan_stim.TEST_MODE=1", f"-Pchan_stim.PRELOAD={codes.TESTMODE_PRELOAD}"]
    sources = [ROOT / "benches/chan_stim.sv", ROOT / "rtl/thuslope_seq.sv", ROOT / "rtl/thuslope_cosim.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "chan_stim", *overrides, *map(str, sources)], check=True)
    return image


def deck(process, vdd, temperature, image, stop_us, testmode):
    bench = (ROOT / ("benches/testmode.sp" if testmode else "benches/chan.sp")).read_text()
    body = bench.split("\n", 1)[1]
    body = body.replace(".include channel_rig.spi", f".include {ROOT / 'benches/channel_rig.spi'}")
    body = re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["{image}"]', body)
    body = re.sub(r"(?m)^tran 20n \S+", f"tran 20n {stop_us}u", body)
    body = re.sub(r"(?m)^wrdata \S+", "wrdata run.txt", body)
    body = body.replace(".control\n", ".control\nset num_threads=1\n")
    header = [f"thuslope one conversion at {process} {vdd} V {temperature} C", spice.kit_lib(process), ".option reltol=1e-4", f".temp {temperature}",
              f".param vdd={vdd}", *(f".include {ROOT / 'spice' / (leaf + '.spice')}" for leaf in LEAVES)]
    return "\n".join(header) + "\n" + body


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
    (folder / "run.sp").write_text(deck(options.process, options.vdd, options.temp, image, 130, options.testmode))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or spice.has_error(done.stdout + done.stderr):
        print(f"ngspice failed; see {folder / 'run.log'}", file=sys.stderr)
        return 1

    try:
        data = codes.read_table(folder / "run.txt")
        found, _ = codes.conversions(data)
        ratio, _ = codes.source_ratio(data)
    except codes.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    full = [conversion for conversion in found if conversion["charge_clocks"] == options.k]
    if not full:
        print(f"Error: no conversion with a charge of {options.k} clocks", file=sys.stderr)
        return 1
    code = full[0]["code"]
    preload = codes.TESTMODE_PRELOAD if options.testmode else 0
    print(f"corner {options.process} {options.vdd:g} V {options.temp:g} C, k = {options.k}, T1 = 128, schematic")
    if options.testmode:
        print(f"code = {code}   (expected 64, row 62 to 66)")
    else:
        prediction = options.k * ratio
        print(f"code = {code}   count = {preload - code}   k*I_CTAT/I_REF = {prediction:.3f}   error = {preload - code - prediction:+.3f} LSB")
    print(f"overrange = {int(full[0]['overrange'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
