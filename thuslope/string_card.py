"""R(T) of the string body from the kit's device card, and the factor that the benches apply held against it.

ngspice drops tc1 and tc2 of the res_xhigh_po body, so every bench lengthens the string units by a factor
rt(T) = 1 + tc1*(T - 25) + tc2*(T - 25)^2 instead. The coefficients are read here from sky130_fd_pr's card
for res_xhigh_po_1p41, following its instances down to the body resistor rbody.
"""

import math
import os
import re
from pathlib import Path

CARD_FOLDER = "sky130A/libs.ref/sky130_fd_pr/spice"
UNIT = "sky130_fd_pr__res_xhigh_po_1p41"
BODY = "rbody"
TNOM = 25.0
RT_COLUMN = 4  # temp_c ratio ictat_a iref_a rt ...

PARAMETER = re.compile(r"\s*\w+\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CardError(Exception):
    pass


def card_folder(root=None):
    root = root or os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(root, CARD_FOLDER)
    if not folder.is_dir():
        raise CardError(f"{folder} is missing; set PDK_ROOT to the folder that holds sky130A")
    return folder


def logical_lines(text):
    """SPICE lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CardError("a continuation line opens the card")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_body(folder, name):
    """The element lines of one subcircuit, from the file that the kit names after it."""
    path = Path(folder, f"{name}.model.spice")
    if not path.exists():
        raise CardError(f"{path} is missing")
    inside, body = False, []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise CardError(f"{path} holds no whole subcircuit {name}")


def instance_parameter(line, key):
    """The value of key = number on an element line; an expression or a missing key fails."""
    found = re.findall(rf"(?<![\w.]){key}\s*=\s*(\S+)", line, re.I)
    if len(found) != 1:
        raise CardError(f"{key} appears {len(found)} times on '{line[:60]}...'")
    if not NUMBER.match(found[0]):
        raise CardError(f"{key} = {found[0]} is not a number")
    return float(found[0])


def read_card(folder=None, unit=UNIT, depth=4):
    """tc1 and tc2 of the body resistor that the unit instantiates, through at most depth subcircuit levels."""
    folder = folder or card_folder()
    name = unit
    for _ in range(depth):
        body = subckt_body(folder, name)
        bodies = [line for line in body if line.split()[0].lower() == BODY]
        if bodies:
            if len(bodies) > 1:
                raise CardError(f"{name} holds {len(bodies)} elements named {BODY}")
            return instance_parameter(bodies[0], "tc1"), instance_parameter(bodies[0], "tc2")
        calls = [line for line in body if line[0] in "xX"]
        if len(calls) != 1:
            raise CardError(f"{name} holds no {BODY} and {len(calls)} subcircuit instances")
        name = PARAMETER.sub("", calls[0]).split()[-1]
    raise CardError(f"no {BODY} within {depth} levels of {unit}")


def card_factor(temperature, coefficients):
    """R(T)/R(25 C) of the body from the card's tc1 and tc2."""
    tc1, tc2 = coefficients
    delta = temperature - TNOM
    return 1 + tc1 * delta + tc2 * delta * delta


def read_factors(path):
    """Temperatures and the factor rt that the sources bench applied at each, from its ratio.dat."""
    path = Path(path)
    if not path.exists():
        raise CardError(f"{path} is missing")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) <= RT_COLUMN:
            raise CardError(f"{path}:{number}: no factor column")
        try:
            temperature, factor = float(words[0]), float(words[RT_COLUMN])
        except ValueError:
            raise CardError(f"{path}:{number}: a value is not a number") from None
        if not (math.isfinite(temperature) and math.isfinite(factor)) or factor <= 0:
            raise CardError(f"{path}:{number}: factor {words[RT_COLUMN]} is not a positive number")
        points.append((temperature, factor))
    if not points:
        raise CardError(f"{path} holds no points")
    return points


def factor_error(points, coefficients):
    """Largest |rt/card - 1| in percent over the points, and the temperature where it falls."""
    errors = [(abs(factor / card_factor(temperature, coefficients) - 1) * 100, temperature)
              for temperature, factor in points]
    return max(errors, key=lambda error: error[0])
