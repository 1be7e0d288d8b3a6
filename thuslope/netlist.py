import argparse
import os
import re
import sys
from pathlib import Path

CELL_KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
CELL_LIBRARY = CELL_KIT / "spice/sky130_fd_sc_hd.spice"
CELL_LEF = CELL_KIT / "lef/sky130_fd_sc_hd.lef"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.={}]")

# Diffusion past the gate on each side, as in the project's own schematics.
DIFFUSION_UM = 0.29


class NetlistError(Exception):
    pass


# VERILOG
def tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found, position = [], 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text '{text[position:match.start()].strip()[:20]}'")
        found.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text '{text[position:].strip()[:20]}'")
    return found


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []            # (direction, bit name) in declared order
        self.instances = []        # (cell, name, {pin: net or None})
        self.aliases = []          # (net, net)


def bit_names(name, msb, lsb):
    if msb is None:
        return [name]
    step = -1 if msb >= lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def read_verilog(text):
    """A flat structural module of cell instances, as Yosys writes it."""
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise NetlistError("the netlist ends early")
        word = words[position]
        if expected is not None and word != expected:
            raise NetlistError(f"'{expected}' expected, '{word}' found")
        position += 1
        return word

    def name():
        word = take()
        if not re.match(r"\\|[A-Za-z_]", word):
            raise NetlistError(f"a name expected, '{word}' found")
        return word.lstrip("\\")

    def net():
        word = words[position]
        if word == ")":
            return None
        if re.match(r"\d+'", word):
            raise NetlistError(f"constant {take()} in a connection; the flow ties constants with tie cells")
        base = name()
        if position < len(words) and words[position] == "[":
            take("[")
            index = take()
            take("]")
            return f"{base}[{index}]"
        return base

    def declared_range():
        if words[position] != "[":
            return None, None
        take("[")
        msb = int(take())
        take(":")
        lsb = int(take())
        take("]")
        return msb, lsb

    take("module")
    module = Module(name())
    take("(")
    while take() != ")":
        pass
    take(";")

    wires = set()
    while True:
        word = take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            msb, lsb = declared_range()
            while True:
                bits = bit_names(name(), msb, lsb)
                wires.update(bits)
                if word != "wire":
                    module.ports.extend((word, bit) for bit in bits)
                if take() == ";":
                    break
        elif word == "assign":
            left = net()
            take("=")
            right = net()
            take(";")
            module.aliases.append((left, right))
        else:
            cell, instance = word, name()
            pins = {}
            take("(")
            while True:
                take(".")
                pin = name()
                take("(")
                pins[pin] = net()
                take(")")
                if take() == ")":
                    break
            take(";")
            module.instances.append((cell, instance, pins))

    for _, _, pins in module.instances:
        for connected in pins.values():
            if connected is not None and connected not in wires:
                raise NetlistError(f"net {connected} is not declared")
    return module


# KIT CELLS
def spice_lines(text):
    """Lines with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def read_cells(text):
    """{cell: (pins, body lines)} from a SPICE library of .subckt blocks."""
    cells, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            cells[current][1].append(line)
    return cells


def read_outputs(lef):
    """{cell: output pins} from the kit's LEF."""
    outputs, cell, pin = {}, None, None
    for line in lef.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            cell, pin = words[1], None
            outputs[cell] = set()
        elif len(words) >= 2 and words[0] == "PIN" and cell:
            pin = words[1]
        elif words[:2] == ["DIRECTION", "OUTPUT"] and cell and pin:
            outputs[cell].add(pin)
    return outputs


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[munpfk])?", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    scale = {None: 1, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale[match.group(2)]


def with_junctions(line):
    """A kit MOSFET line with drain and source areas and perimeters, which the cell netlists leave out."""
    words = line.split()
    model = next((word for word in words if MOSFET.match(word)), None)
    if model is None or any(word.split("=")[0].lower() in ("ad", "as") for word in words):
        return line
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    width = spice_number(parameters["w"])
    area = f"{width * DIFFUSION_UM:.4g}"
    perimeter = f"{2 * (width + DIFFUSION_UM):.4g}"
    return f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}"


# SPICE
def node(net):
    """SPICE node name of a Verilog net: brackets and other marks become underscores."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", "")).lower()


def net_roots(module):
    """The net that each net is assigned to; ports keep their names."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = {bit for _, bit in module.ports}
    for left, right in module.aliases:
        if left is None or right is None:
            raise NetlistError("an assign without a net")
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistError(f"ports {left} and {right} are assigned to each other")
        if left in ports:
            parent[right] = left
        else:
            parent[left] = right
    return root


def write_spice(module, cells, outputs, wire_farad=0.0, source="", clock_buffer=None, clock="clk"):
    """The module as a SPICE subcircuit of the kit's cells. With a clock buffer, one such cell drives every CLK pin
    from the clock port, as the clock tree of the routed block will."""
    used_cells = {cell for cell, _, _ in module.instances} | ({clock_buffer} if clock_buffer else set())
    missing = sorted(cell for cell in used_cells if cell not in cells)
    if missing:
        raise NetlistError(f"no kit netlist for {', '.join(missing)}")

    root = net_roots(module)
    ports = [bit for _, bit in module.ports]
    names = {}
    for net in ports + [net for _, _, pins in module.instances for net in pins.values() if net is not None]:
        spice = node(root(net))
        if names.setdefault(spice, root(net)) != root(net):
            raise NetlistError(f"nets {names[spice]} and {root(net)} both become {spice}")
        if spice in ("vdd", "vss"):
            raise NetlistError(f"net {net} clashes with a supply")

    lines = [f"* {module.name} on sky130_fd_sc_hd cells, written by thuslope.netlist{source}", ""]
    lines.append("* KIT CELLS WITH JUNCTION AREAS")
    for cell in sorted(used_cells):
        pins, body = cells[cell]
        lines.append(f".subckt {cell} {' '.join(pins)}")
        lines.extend(with_junctions(line) for line in body)
        lines.append(".ends")
    lines.append("")

    lines.append(f".subckt {module.name} {' '.join(node(bit) for bit in ports)} vdd vss")
    used = set()
    tree = None
    if clock_buffer:
        if clock not in ports:
            raise NetlistError(f"{module.name} has no port {clock}")
        tree = f"{node(clock)}_tree"
        if tree in names:
            raise NetlistError(f"net {tree} is taken")
        ends = {"A": node(clock), "X": tree, **POWER_PINS}
        if sorted(cells[clock_buffer][0]) != sorted(ends):
            raise NetlistError(f"{clock_buffer} is not a buffer with pins A and X")
        lines.append(f"X{tree} {' '.join(ends[pin] for pin in cells[clock_buffer][0])} {clock_buffer}")
        used.update((tree, node(clock)))
    for cell, instance, connections in module.instances:
        pins = cells[cell][0]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin == "CLK" and tree and connections.get(pin) is not None and root(connections[pin]) == root(clock):
                nodes.append(tree)
            elif connections.get(pin) is not None:
                nodes.append(node(root(connections[pin])))
                used.add(nodes[-1])
            elif pin in outputs.get(cell, ()):
                nodes.append(f"open_{node(instance)}_{pin.lower()}")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(f"X{node(instance)} {' '.join(nodes)} {cell}")

    if wire_farad > 0:
        lines.append("* WIRE LOADS")
        for index, net in enumerate(sorted(used)):
            lines.append(f"Cw{index} {net} vss {wire_farad:.3g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# LOAD-ONCE REGISTERS
def hold_paths(module, outputs, registers, clock="clk", depth=8):
    """{register: (bits, bits that hold)}: a bit holds when its flop is clocked by the clock port itself and its own
    Q reaches its D through at most depth gates, which is the feedback of an enable."""
    root = net_roots(module)
    drivers, flops = {}, []
    for cell, instance, connections in module.instances:
        pins = {pin: None if net is None else root(net) for pin, net in connections.items()}
        if "CLK" in pins and "Q" in pins and "D" in pins:
            flops.append((instance, pins))
            continue
        inputs = [net for pin, net in pins.items() if pin not in outputs.get(cell, ()) and pin not in POWER_PINS]
        for pin in outputs.get(cell, ()):
            if pins.get(pin) is not None:
                drivers[pins[pin]] = [net for net in inputs if net is not None]

    def reaches(start, goal):
        level, seen = {start}, {start}
        for _ in range(depth + 1):
            if goal in level:
                return True
            level = {net for each in level for net in drivers.get(each, ())} - seen
            seen |= level
        return False

    found = {register: [0, 0] for register in registers}
    for instance, pins in flops:
        register = re.sub(r"\[\d+\]$", "", instance.split("$")[0])
        if register not in found:
            continue
        found[register][0] += 1
        if pins["CLK"] == root(clock) and reaches(pins["D"], pins["Q"]):
            found[register][1] += 1
    return {register: tuple(counts) for register, counts in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thuslope.netlist")
    parser.add_argument("verilog", help="netlist of kit cells, such as the flow's 1_2_yosys.v")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--cells", default=str(CELL_LIBRARY), help="the kit's cell netlists")
    parser.add_argument("--lef", default=str(CELL_LEF), help="the kit's LEF, for the direction of open pins")
    parser.add_argument("--load-once", nargs="*", default=[], metavar="REGISTER",
                        help="registers that must keep their enable, each with a hold path from Q to D")
    parser.add_argument("--wire-ff", type=float, default=0.0, help="estimated wire capacitance on every net, fF")
    parser.add_argument("--clock-buffer", metavar="CELL", help="a kit buffer that drives every CLK pin from clk")
    options = parser.parse_args(argv)

    try:
        module = read_verilog(Path(options.verilog).read_text())
        cells = read_cells(Path(options.cells).read_text())
        outputs = read_outputs(Path(options.lef).read_text())
        text = write_spice(module, cells, outputs, options.wire_ff * 1e-15, f" from {Path(options.verilog).name}",
                           options.clock_buffer)
        held = hold_paths(module, outputs, options.load_once)
        for register, (bits, holding) in held.items():
            if bits == 0 or holding != bits:
                raise NetlistError(f"load-once register {register}: {holding} of {bits} flops hold through an enable")
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    Path(options.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(options.spice).write_text(text)
    print(f"{options.spice}: {len(module.instances)} cells")
    if held:
        summary = ", ".join(f"{register} {bits}" for register, (bits, _) in held.items())
        print(f"load-once flops clocked by clk with a hold path from Q to D: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
