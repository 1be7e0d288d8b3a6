"""Magic runs and generated devices, shared by the block layout scripts."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GRID_UM = 0.005  # Magic internal unit with magscale 1 2


def units(um):
    return int(round(um / GRID_UM))


# RUNNING MAGIC
def magic(script_path, cwd):
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    if not rc.exists():
        raise FileNotFoundError(f"{rc} is missing; set PDK_ROOT to the folder that holds sky130A")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script_path)],
                         cwd=cwd, capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    Path(script_path).with_suffix(".log").write_text(log)
    if run.returncode != 0 or "LAYOUT DONE" not in log:
        raise RuntimeError(f"magic failed on {script_path}, see its .log")
    return log


def run_magic(folder, name, lines):
    """Writes the lines as a script in folder and runs it there; the log must reach the end."""
    body = [line for line in lines if line != "quit -noprompt"]
    script = Path(folder) / name
    script.write_text("\n".join(body + ["puts \"LAYOUT DONE\"", "quit -noprompt"]) + "\n")
    return magic(script, folder)


# GENERATED DEVICES
def generate(folder, devices):
    """Draws each device once from the kit's generator into folder as NAME.mag.

    devices maps a cell name to (model, {parameter: value}); parameters left out keep the kit's defaults.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scratch = "generated_devices"
    # Magic loads a leftover cell of the same name and would draw beside it
    for name in [*devices, scratch]:
        (folder / f"{name}.mag").unlink(missing_ok=True)
    lines = ["drc off", f"load {scratch}"]
    for name, (model, params) in devices.items():
        lines.append(f"set p [sky130::{model}_defaults]")
        lines += [f"dict set p {key} {value:g}" if isinstance(value, float) else f"dict set p {key} {value}"
                  for key, value in params.items()]
        # the generator names its cell itself, so the new child is found and renamed
        lines += ["select clear", f"set before [cellname list children {scratch}]", "box values 0 0 0 0",
                  f"magic::gencell sky130::{model} {name}_0 {{*}}$p",
                  "set def \"\"",
                  f"foreach c [cellname list children {scratch}] {{if {{[lsearch $before $c] < 0}} {{set def $c}}}}",
                  f"cellname rename $def {name}"]
    lines += ["writeall force"]
    run_magic(folder, f"{scratch}.tcl", lines)
    paths = {name: folder / f"{name}.mag" for name in devices}
    missing = [name for name, path in paths.items() if not path.exists()]
    if missing:
        raise RuntimeError(f"magic drew no {', '.join(missing)}")
    return paths


def read_mag(path):
    """Rectangles by layer and the FIXED_BBOX of a generated device."""
    layers, bbox, layer = {}, None, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer not in (None, "checkpaint"):
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
        elif line.startswith("string FIXED_BBOX"):
            bbox = tuple(int(v) for v in line.split()[2:6])
    if bbox is None or not layers:
        raise ValueError(f"{path} holds no generated device")
    return layers, bbox


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


# PAINT
class Script:
    """Magic commands in internal units; cuts and labels go last, so that no later metal lands on a contact."""

    def __init__(self):
        self.lines, self.cuts, self.ports = [], [], []

    @staticmethod
    def box(x1, y1, x2, y2):
        return f"box values {min(x1, x2)} {min(y1, y2)} {max(x1, x2)} {max(y1, y2)}"

    def paint(self, layer, x1, y1, x2, y2):
        self.lines += [self.box(x1, y1, x2, y2), f"paint {layer}"]

    def cut(self, layer, x1, y1, x2, y2):
        self.cuts += [self.box(x1, y1, x2, y2), f"paint {layer}"]

    def via1(self, x, y):
        self.paint("metal1", x - 34, y - 26, x + 34, y + 26)
        self.paint("metal2", x - 34, y - 26, x + 34, y + 26)
        self.cut("via1", x - 26, y - 26, x + 26, y + 26)

    def via2(self, x, y):
        self.paint("metal2", x - 38, y - 28, x + 38, y + 28)
        self.paint("metal3", x - 34, y - 34, x + 34, y + 34)
        self.cut("via2", x - 28, y - 28, x + 28, y + 28)

    def via3(self, x, y):
        self.paint("metal3", x - 40, y - 32, x + 40, y + 32)
        self.paint("metal4", x - 34, y - 34, x + 34, y + 34)
        self.cut("via3", x - 32, y - 32, x + 32, y + 32)

    def label(self, name, layer, x, y, index):
        self.ports += [self.box(x - 20, y - 20, x + 20, y + 20), f"label {name} center {layer}", f"port make {index}"]

    def text(self):
        return "\n".join(self.lines + self.cuts + self.ports) + "\n"


# CHECK AND WRITE
def finish(cell, gds):
    """Magic's full DRC on the top cell, then the .mag and the GDS; prints DRC COUNT and DRC RULE lines."""
    return ["select top cell", "drc euclidean on", "drc style drc(full)", "drc check", "drc catchup",
            "set count [drc list count total]", "puts \"DRC COUNT $count\"",
            "foreach {rule boxes} [drc listall why] {puts \"DRC RULE [llength $boxes] $rule\"}",
            f"save {cell}", f"gds write {gds}"]


def drc_count(log):
    counts = [int(line.split()[2]) for line in log.splitlines() if line.startswith("DRC COUNT")]
    if not counts:
        raise RuntimeError("magic printed no DRC count")
    return counts[-1]


def picture(gds, png, width=700):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(str(png), width, int(width * box.height() / box.width()))
