"""Channel bench: a conversion deck and the prediction deck at one corner, and the codes against the prediction."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thuslope import codes
from thuslope.decks import DeckError, run_deck, signoff_environment

PREDICTION = "benches/prediction.sp"
# deck, the table it writes, the k of its conversions in order, T1
BENCHES = {
    "chan": ("benches/chan.sp", "chan.txt", (128, 32, 96), 128),
    "chan_long": ("benches/chan_long.sp", "chan_long.txt", (128,), codes.LONG_T1),
    "chan_dem": ("benches/chan_dem.sp", "chan.txt", (128, 77), 128),
}
DEM_BENCHES = {"chan_dem"}


def prediction(folder, header, netlist, temperature):
    """I_CTAT/I_REF and I_REF of the sources alone at the corner, outputs at 0.6 V, and the ratios of both
    rotation states."""
    run, _ = run_deck(PREDICTION, folder, "prediction", header, netlist)
    found, ratio, reference = codes.read_prediction(run / "ratio.dat")
    if abs(found - temperature) > 1e-6:
        raise codes.MeasureError(f"the prediction ran at {found:g} C, not at the corner's {temperature:g} C")
    _, states = codes.read_dem_prediction(run / "ratio_dem.dat")
    return ratio, reference, states


def measure(bench, folder, header, netlist, temperature):
    deck, table, sequence, t1 = BENCHES[bench]
    with ThreadPoolExecutor(max_workers=1) as beside:
        predicted = beside.submit(prediction, folder, header, netlist, temperature)
        run, _ = run_deck(deck, folder, "channel", header, netlist)
        ratio, reference, states = predicted.result()
    if bench in DEM_BENCHES:
        return codes.dem_figures(codes.read_table(run / table), states, reference, sequence, t1)
    return codes.chan_figures(codes.read_table(run / table), ratio, reference, sequence, t1)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m thuslope.chan_bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    found = signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    if found is None:
        return 2
    header, netlist, temperature = found
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(argv[0], folder, header, netlist, float(temperature))
    except (DeckError, codes.MeasureError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
