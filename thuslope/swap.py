"""Settling of the sources after a rotation swap, from the swap bench's record."""

import os
import sys
from pathlib import Path

from thuslope import codes

T1_LONG = 1024
LIMIT_LSB = 0.02
SETTLED_SHARE = 0.1  # last tenth of each state's segment, which must itself be settled
EDGE_GUARD = 1e-9


def segments(data):
    """The swap times from state 0 to 1 and back, and the end of the record. A swap starts where its edge leaves
    the old level, a hundredth of the swing away, less a nanosecond, because the sources answer within the edge."""
    time, state = data["time"], data["state"]
    low, high = min(state), max(state)
    up = [moment - EDGE_GUARD for moment in codes.crossings(time, state, low + 0.01 * (high - low), rising=True)]
    down = [moment - EDGE_GUARD for moment in codes.crossings(time, state, high - 0.01 * (high - low), rising=False)]
    if len(up) != 1 or len(down) != 1 or not up[0] < down[0] < time[-1]:
        raise codes.MeasureError(f"expected one swap to state 1 and one back, found {len(up)} and {len(down)}")
    return [(0.0, up[0]), (up[0], down[0]), (down[0], time[-1])]


def remaining_lsb(data, index, final):
    """Error of a code at T1 = 1024 if both currents stayed as far from their final values as at this point."""
    ictat, iref = final
    share = max(abs(data["ictat"][index] / ictat - 1), abs(data["iref"][index] / iref - 1))
    return share * T1_LONG * ictat / iref


def settle(data, start, end, after_swap=True):
    """Final currents of one state, the time from its swap until the error stays under the limit, and vcm. A state
    after a swap that is still moving in the last tenth of its segment is given the whole segment, a lower bound of
    its settling time; the state before the first swap must settle, since nothing is measured against it else."""
    time = data["time"]
    inside = [index for index, moment in enumerate(time) if start < moment < end]
    tail = [index for index in inside if time[index] >= end - SETTLED_SHARE * (end - start)]
    if len(tail) < 2:
        raise codes.MeasureError(f"too few points from {start * 1e6:.1f} to {end * 1e6:.1f} us")
    final = (sum(data["ictat"][index] for index in tail) / len(tail), sum(data["iref"][index] for index in tail) / len(tail))
    if min(final) <= 0:
        raise codes.MeasureError("a source carries no current")
    settled = max(remaining_lsb(data, index, final) for index in tail) < LIMIT_LSB
    if not settled and not after_swap:
        raise codes.MeasureError(f"the state after {start * 1e6:.1f} us is not settled by {end * 1e6:.1f} us")
    late = [time[index] for index in inside if remaining_lsb(data, index, final) >= LIMIT_LSB]
    settling = ((max(late) - start) if late else 0.0) if settled else end - start
    vcm_final = sum(data["vcm_v"][index] for index in tail) / len(tail)
    return {"ratio": final[0] / final[1], "iref": final[1], "settle": settling,
            "vcm": vcm_final, "vcm_step": max(abs(data["vcm_v"][index] - vcm_final) for index in inside)}


def figures(data):
    power_up, state_one, state_zero = segments(data)
    before = settle(data, *power_up, after_swap=False)
    one = settle(data, *state_one)
    zero = settle(data, *state_zero)
    return {
        "settle_up_us": one["settle"] * 1e6, "settle_down_us": zero["settle"] * 1e6,
        "settle_us": max(one["settle"], zero["settle"]) * 1e6,
        "ratio_0": zero["ratio"], "ratio_1": one["ratio"],
        "ratio_return_ppm": (zero["ratio"] / before["ratio"] - 1) * 1e6,
        "iref_step_percent": (one["iref"] / zero["iref"] - 1) * 100,
        "vcm_step_mv": max(one["vcm_step"], zero["vcm_step"]) * 1e3,
        "vcm_shift_mv": (one["vcm"] - zero["vcm"]) * 1e3,
    }


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(codes.read_table(folder / "swap.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except codes.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
