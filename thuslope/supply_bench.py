"""Supply bench: the analog blocks with the sequencer in d_cosim, then the sequencer's cells alone over the same clocks."""

import fcntl
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from thuslope import codes, netlist
from thuslope.decks import ROOT, DeckError, run_deck, signoff_environment

LOGIC_DECK = "benches/supply_logic.sp"
SYNTH_VERILOG = ROOT / "build/synth/orfs/results/sky130hd/thuslope_seq/base/1_2_yosys.v"
# analog deck, clock frequency, the mark in its figures' names, and the bench whose cells give this one's charges
# when both run. The cells' charge per clock is the same at both clocks: with both windows sampled on the cells
# (2168cfe) it was 1.2756 pC at 2.5 MHz and 1.2797 pC at 20 MHz.
BENCHES = {
    "supply": ("benches/supply.sp", 2.5e6, "", None),
    "supply_20mhz": ("benches/supply_20mhz.sp", 20e6, "20mhz", "supply"),
}
# A clock of the cells costs about 15 s of one core, so CI simulates runs of SAMPLE_CLOCKS clocks at the start of
# each window and across each change of phase inside it and one of END_CLOCKS at its end, and takes every other
# clock from the mean of its own phase. The end run holds the discharge's last clock and the done, and is the last
# run of the bench, so it is short.
SAMPLE_CLOCKS = 10
END_CLOCKS = 3
SEGMENT_CLOCKS = 50
# A run of the cells holds 2.8 GB, mostly the kit's model cards copied for each transistor, and slows the other
# benches of a sign-off run beside it, so the runs of the cells share three places on the machine.
CELL_SLOTS = 3
SLOT_FOLDER = Path(os.environ.get("TMPDIR", "/tmp")) / "thuslope_cells"
SEGMENT_WORKERS = 3
POLL_SECONDS = 5
EDGE_SECONDS = 2e-9
INPUT_OHMS = 1e3

# Nodes of each flop's slave latch, which holds the state while the clock is low: (node equal to Q, its inverse).
SLAVE_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", "a_1182_261#"),
}
# sequencer inputs that each clock's record gives, in the cells' port names
INPUTS = ["rst_n", "start", "t1_long", "test_mode", "dem", "cmp"] + [f"k_{bit}" for bit in range(8)] + \
    [f"preload_{bit}" for bit in range(12)]


# CLOCK RECORD
def read_clocks(path, growing=False):
    """The records of chan_stim's clock log: {field: bit string} a rising edge, in edge order. A log still being
    written is read up to its last whole line."""
    path = Path(path)
    if not path.exists():
        raise codes.MeasureError(f"{path} is missing")
    text = path.read_text()
    if growing:
        text = text[:text.rfind("\n") + 1]
        if not text:
            return []
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < (1 if growing else 2) or lines[0][0] != "edge":
        raise codes.MeasureError(f"{path} has no header and records")
    fields = []
    for word in lines[0][1:]:
        name, _, width = word.partition(":")
        fields.append((name, int(width) if width else 1))
    records = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(fields) + 1 or words[0] != str(len(records)):
            raise codes.MeasureError(f"{path}:{number}: not the record of edge {len(records)}")
        record = {}
        for (name, width), value in zip(fields, words[1:]):
            if len(value) != width or set(value) - {"0", "1"}:
                raise codes.MeasureError(f"{path}:{number}: {name} = {value} is not {width} known bits")
            record[name] = value
        records.append(record)
    return records


def bit(record, name):
    """One bit of a record, by a register bit (count[12]), a cell port (k_3) or a one-bit field (done)."""
    if "[" in name and name.endswith("]"):
        register, index = name[:-1].split("[", 1)
    elif name in record:
        register, index = name, None
    else:
        register, _, index = name.rpartition("_")
        if not register:
            register, index = name, None
    if register not in record:
        raise codes.MeasureError(f"the clock record has no {register}")
    value = record[register]
    if index is None:
        if len(value) != 1:
            raise codes.MeasureError(f"{register} has {len(value)} bits, not one")
        return int(value)
    if not index.isdigit() or int(index) >= len(value):
        raise codes.MeasureError(f"{register} has no bit {index}")
    return int(value[len(value) - 1 - int(index)])


def done_edges(records):
    """The edges at which done is set: done reads 0 before the edge and 1 before the next one."""
    return [edge for edge in range(len(records) - 1)
            if bit(records[edge], "done") == 0 and bit(records[edge + 1], "done") == 1]


# the sequencer's trip search states, SEARCH_WAIT to SEARCH_SETTLE in rtl/thuslope_seq.sv, by value, since the state
# register has grown by a bit
SEARCH_STATES = {1, 2, 3, 4}


def window(records, period, first_done, second_done):
    """The edges of the two done strobes of the analog deck, found again in the record. The window must hold one
    back-to-back conversion: a trip search in it (after a dead source, say) would make it another figure."""
    edges = done_edges(records)
    if len(edges) < 2:
        raise codes.MeasureError(f"the clock record holds {len(edges)} done strobes, not two")
    for edge, moment in zip(edges[:2], (first_done, second_done)):
        # done leaves the bridge about a nanosecond after its edge
        if not 0 < moment - edge * period < period / 4:
            raise codes.MeasureError(f"done at {moment:.6g} s is not the strobe of edge {edge}")
    for edge in range(edges[0] + 1, edges[1] + 1):
        if int(phase(records, edge), 2) in SEARCH_STATES:
            raise codes.MeasureError(f"the window holds a trip search at edge {edge}")
    return edges[0], edges[1]


def segments(first, last, length=SEGMENT_CLOCKS):
    """(start, end) edge pairs that split first..last into runs of at most length clocks."""
    if last <= first or length < 1:
        raise codes.MeasureError(f"no clocks from edge {first} to edge {last}")
    count = math.ceil((last - first) / length)
    bounds = [first + round(index * (last - first) / count) for index in range(count + 1)]
    return list(zip(bounds, bounds[1:]))


def phase(records, edge):
    """The sequencer's state after a rising edge, which names the phase whose charge that clock draws."""
    return records[edge + 1]["state"]


def sample_plan(records, first, last, length=SAMPLE_CLOCKS, end_length=END_CLOCKS):
    """Segments at the start of the window, across each change of phase inside it and at its end, so that every
    phase of the window is drawn, merged where they meet. The end segment is end_length clocks long."""
    if not 2 <= end_length <= length:
        raise codes.MeasureError(f"an end segment of {end_length} clocks misses the discharge's last clock or done")
    if last - first <= 3 * length:
        return segments(first, last, length)
    changes = [edge for edge in range(first + length, last - end_length)
               if phase(records, edge) != phase(records, edge + 1)]
    wanted = [(first, first + length), (last - end_length, last)]
    for edge in changes:
        start = min(max(edge - length // 4, first), last - length)
        wanted.append((start, start + length))
    wanted.sort()
    merged = [wanted[0]]
    for start, end in wanted[1:]:
        if start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    return merged


def settled_plan(records, length=SAMPLE_CLOCKS, end_length=END_CLOCKS):
    """The segments of the sample plan that a record still being written already fixes. Each ends more than two
    lengths before the last edge whose phase is known, where no later change of phase or done can move it."""
    edges = done_edges(records)
    if len(edges) >= 2:
        return sample_plan(records, edges[0], edges[1], length, end_length)
    known = len(records) - 2
    if not edges or known - edges[0] <= 3 * length:
        return []
    return [part for part in sample_plan(records, edges[0], known, length, end_length)
            if part[1] + 2 * length < known]


def integral(moments_of, values, start, end):
    """Trapezoid integral of a waveform from start to end, with both ends interpolated."""
    inside = [moment for moment in moments_of if start < moment < end]
    moments = [start] + inside + [end]
    levels = [codes.value_at(moments_of, values, moment) for moment in moments]
    return sum((later - earlier) * (low + high) / 2
               for earlier, later, low, high in zip(moments, moments[1:], levels, levels[1:]))


def clock_charges(table, clocks, period):
    """Charge from vdd over each clock of a segment, and from the clock source over its rising half.

    Clock j runs from a quarter period before its rising edge to a quarter before the next. The clock input's
    charge is taken over the half period that holds the rising edge, since the falling one gives it back."""
    for name in ("time", "vdd#branch", "vclk#branch"):
        if name not in table:
            raise codes.MeasureError(f"the segment wrote no {name}")
    time = table["time"]
    found = []
    for index in range(clocks):
        start = index * period
        found.append((-integral(time, table["vdd#branch"], start, start + period),
                      -integral(time, table["vclk#branch"], start, start + period / 2)))
    return found


def phase_ends(records, first, last):
    """Clocks first + 1 to last that open or close a run of one phase inside the window."""
    edges = range(first + 1, last + 1)
    return {edge for edge in edges
            if edge == first + 1 or edge == last
            or phase(records, edge) != phase(records, edge - 1) or phase(records, edge) != phase(records, edge + 1)}


def window_charge(records, first, last, sampled):
    """Charge over the clocks first + 1 to last. The clock that opens or closes a run of a phase draws a charge of its
    own (a load, a count that wraps, a done), so each must be sampled. Every other clock that is not sampled takes
    the mean of the sampled clocks of its phase that neither open nor close a run. sampled maps an edge to its charge."""
    ends = phase_ends(records, first, last)
    by_phase = {}
    for edge, charge in sampled.items():
        if first < edge <= last and edge not in ends:
            by_phase.setdefault(phase(records, edge), []).append(charge)
    total = 0.0
    for edge in range(first + 1, last + 1):
        if edge in sampled:
            total += sampled[edge]
            continue
        drawn = by_phase.get(phase(records, edge))
        if edge in ends or not drawn:
            raise codes.MeasureError(f"edge {edge} of phase {phase(records, edge)} has no sampled charge")
        total += sum(drawn) / len(drawn)
    return total


def phase_runs(records, first, last):
    """[(phase, [edges])] of the clocks first + 1 to last, a run of one phase each."""
    runs = []
    for edge in range(first + 1, last + 1):
        name = phase(records, edge)
        if runs and runs[-1][0] == name:
            runs[-1][1].append(edge)
        else:
            runs.append((name, [edge]))
    return runs


def transfer(source, source_window, sampled, target, target_window):
    """Charges of the clocks of one window taken from the same places in another window of the same phases: each
    clock of a run of a phase takes the charge of the clock as far from the start of that run, or in its second
    half as far from its end, so that every clock that opens or closes a run takes its like. sampled maps the source's
    edges to charges; the result maps the target's edges to those charges."""
    runs_from = phase_runs(source, *source_window)
    runs_to = phase_runs(target, *target_window)
    if [name for name, _ in runs_from] != [name for name, _ in runs_to]:
        raise codes.MeasureError("the two windows do not run the same phases: "
                                 f"{[name for name, _ in runs_from]} and {[name for name, _ in runs_to]}")
    mapped = {}
    for (_, edges_from), (_, edges_to) in zip(runs_from, runs_to):
        for index, edge in enumerate(edges_to):
            place = index if 2 * index < len(edges_to) else len(edges_from) - (len(edges_to) - index)
            if 0 <= place < len(edges_from) and edges_from[place] in sampled:
                mapped[edge] = sampled[edges_from[place]]
    return mapped


# FLOPS
def flops(verilog):
    """(register bit, SPICE instance, cell) of every flop of the synthesized sequencer."""
    module = netlist.read_verilog(Path(verilog).read_text())
    found = []
    for cell, instance, pins in module.instances:
        if "CLK" not in pins:
            continue
        if cell not in SLAVE_NODES:
            raise codes.MeasureError(f"{instance}: the slave latch of {cell} is not known")
        found.append((instance.split("$")[0], f"x{netlist.node(instance)}", cell))
    if not found:
        raise codes.MeasureError(f"{verilog} holds no flop")
    return found


# SEGMENT DECK
def pwl(values, period, vdd):
    """A PWL text for one input: values[j] holds from the falling edge before the segment's rising edge j."""
    points = [(0.0, values[0] * vdd)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            moment = (index - 0.25) * period
            points += [(moment, values[index - 1] * vdd), (moment + EDGE_SECONDS, values[index] * vdd)]
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


def segment_lines(records, flop_list, start, end, period, vdd):
    """The stimulus of one segment: from a quarter period before edge start + 1 to one after edge end.

    Its rising edge j is edge start + 1 + j of the record, the inputs of each edge come from its record and change
    at the falling edge before it, and each slave latch starts in the state that the record gives before edge
    start + 1."""
    if end + 1 >= len(records):
        raise codes.MeasureError(f"the clock record ends before edge {end + 1}")
    clocks = end - start
    lines = [f".param fclk={1 / period:.9g} tstop={clocks * period:.9g}", "* INPUTS OF EACH CLOCK"]
    for name in INPUTS:
        values = [bit(records[edge], name) for edge in range(start + 1, end + 2)]
        lines.append(f"V{name} {name}_src 0 pwl({pwl(values, period, vdd)})")
        lines.append(f"R{name} {name}_src {name} {INPUT_OHMS:g}")
    lines.append("* STATE BEFORE THE FIRST EDGE")
    state = records[start + 1]
    for register, instance, cell in flop_list:
        high, low = SLAVE_NODES[cell]
        value = bit(state, register)
        lines.append(f".ic v(xseq.{instance}.{high})={value * vdd:g} v(xseq.{instance}.{low})={(1 - value) * vdd:g}")
    saves = " ".join(f"v(xseq.{instance}.{SLAVE_NODES[cell][0]})" for _, instance, cell in flop_list)
    lines.append(f".save i(vdd) i(vclk) {saves}")
    return lines


def check_states(table, records, flop_list, start, end, period, vdd):
    """Flop states that differ from the record, read a quarter period before each rising edge of the segment."""
    time = table["time"]
    wrong = []
    for index in range(1, end - start + 1):
        record = records[start + 1 + index]
        for register, instance, cell in flop_list:
            name = f"xseq.{instance}.{SLAVE_NODES[cell][0]}".lower()
            if name not in table:
                raise codes.MeasureError(f"the segment wrote no {name}")
            level = codes.value_at(time, table[name], min(index * period, time[-1]))
            if (level > vdd / 2) != bool(bit(record, register)):
                wrong.append((start + 1 + index, register))
    return wrong


@contextmanager
def cells_slot():
    """One of the machine's CELL_SLOTS places for a run of the cells, held until the run ends."""
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(CELL_SLOTS):
            handle = open(SLOT_FOLDER / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_SECONDS)


def run_segment(folder, header, netlist_path, records, flop_list, start, end, period, vdd):
    """Charges of each clock of one segment, {edge: (vdd, clock)}, and the flop states that differ from the record."""
    lines = segment_lines(records, flop_list, start, end, period, vdd)
    with cells_slot():
        run, figures = run_deck(LOGIC_DECK, folder, f"logic_{start}", header, netlist_path, lines)
    if abs(figures.get("segment_time", 0) - (end - start) * period) > period / 100:
        raise DeckError(f"segment {start} did not run to its end")
    table = codes.read_table(run / "states.txt")
    wrong = check_states(table, records, flop_list, start, end, period, vdd)
    charges = clock_charges(table, end - start, period)
    return {start + 1 + index: charge for index, charge in enumerate(charges)}, wrong


def logic_current(records, first, second, period, sampled):
    """Mean vdd current of the cells and mean current into their clock input over the clocks of the window, from
    the charges of its sampled clocks, {edge: (vdd, clock)}."""
    seconds = (second - first) * period
    cells = window_charge(records, first, second, {edge: charge[0] for edge, charge in sampled.items()})
    clock = window_charge(records, first, second, {edge: charge[1] for edge, charge in sampled.items()})
    return cells / seconds, clock / seconds


def channel_figures(figures, records, window, period, sampled):
    """The bench's figures from its channel deck's and the charges of the cells' clocks in its window."""
    logic, clock = logic_current(records, *window, period, sampled)
    # The clock buffer of the cells draws the clock pins' charge from vdd, so the bench clock only drives its input,
    # as it drives the comparator's in the channel deck.
    return {
        "idd_ua": figures["idd_ua"] + logic * 1e6,
        "idd_analog_ua": figures["idd_ua"],
        "idd_logic_ua": logic * 1e6,
        "clock_input_ua": clock * 1e6,
        "conversion_us": figures["conversion_us"],
        "window_clocks": window[1] - window[0],
    }


def measure(bench, folder, header, netlist_path, vdd, every_clock=False, cells_run=True, verilog=SYNTH_VERILOG):
    """The channel deck and the segments of the cells beside it: a segment starts as soon as the clock log fixes it.
    Returns the channel deck's figures, its clock record, the window and the charges of the cells' sampled clocks
    ({} where cells_run is false)."""
    deck, frequency = BENCHES[bench][:2]
    period = 1 / frequency
    flop_list = flops(verilog)
    log = Path(folder) / "channel" / "clocks.txt"
    log.unlink(missing_ok=True)
    launched = {}
    with ThreadPoolExecutor(max_workers=1) as channel, ThreadPoolExecutor(max_workers=SEGMENT_WORKERS) as cells:

        def launch(parts, records):
            for part in parts:
                if part not in launched:
                    launched[part] = cells.submit(run_segment, folder, header, netlist_path, records, flop_list,
                                                  *part, period, vdd)

        analog = channel.submit(run_deck, deck, folder, "channel", header, netlist_path)
        while cells_run and not every_clock and not analog.done():
            time.sleep(POLL_SECONDS)
            if log.exists():
                records = read_clocks(log, growing=True)
                launch(settled_plan(records), records)
        run, figures = analog.result()
        for name in ("idd_ua", "conversion_us", "t_first", "t_second"):
            if name not in figures:
                raise DeckError(f"{deck} printed no {name}")
        records = read_clocks(run / "clocks.txt")
        first, second = window(records, period, figures["t_first"], figures["t_second"])
        if not cells_run:
            return figures, records, (first, second), {}
        plan = segments(first, second) if every_clock else sample_plan(records, first, second)
        launch(plan, records)
        results = [launched[part].result() for part in plan]

    sampled = {edge: charge for result in results for edge, charge in result[0].items()}
    wrong = [item for result in results for item in result[1]]
    if wrong:
        shown = ", ".join(f"{register} before edge {edge}" for edge, register in wrong[:5])
        raise codes.MeasureError(f"{len(wrong)} flop states of the cells differ from the sequencer's: {shown}")
    return figures, records, (first, second), sampled


def marked(name, mark):
    """A figure's name with a bench's mark before its unit: idd_ua becomes idd_20mhz_ua."""
    if not mark:
        return name
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{mark}_{unit}" if unit in ("ua", "us") else f"{name}_{mark}"


def main(argv=None):
    """Every bench named, side by side, each in a folder of its own."""
    argv = sys.argv[1:] if argv is None else argv
    every_clock = "--every-clock" in argv
    names = [word for word in argv if word != "--every-clock"]
    if not names or any(name not in BENCHES for name in names) or len(set(names)) != len(names):
        print(f"usage: python3 -m thuslope.supply_bench {{{'|'.join(BENCHES)}}}... [--every-clock]", file=sys.stderr)
        return 2
    environment = signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if environment is None:
        return 2
    header, netlist_path, vdd = environment
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # a bench whose cells' charges come from another bench's runs no cells of its own, unless every clock is wanted
    borrows = {name: BENCHES[name][3] for name in names
               if not every_clock and BENCHES[name][3] in names}
    found = {}
    try:
        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            runs = {name: pool.submit(measure, name, folder / name, header, netlist_path, float(vdd), every_clock,
                                      name not in borrows)
                    for name in names}
            results = {name: run.result() for name, run in runs.items()}
        for name in names:
            figures, records, span, sampled = results[name]
            if name in borrows:
                source = results[borrows[name]]
                sampled = transfer(source[1], source[2], source[3], records, span)
            found[name] = channel_figures(figures, records, span, 1 / BENCHES[name][1], sampled)
            if name not in borrows:
                found[name]["logic_clocks"] = len(sampled)
    except (DeckError, codes.MeasureError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, figures in found.items():
        for figure, value in figures.items():
            print(f"{marked(figure, BENCHES[name][2])} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
