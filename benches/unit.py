"""unit and unit_skew: unit charges of C1..C4 from the steps of vint, and their spread.

Each capacitor's charge is also read from its plates at the end of U2 (received) and set against what
reached Cy (transferred), so that a spread can be told apart into the two.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.measure import (  # noqa: E402
    MeasureError, held_level, read_wrdata, rising_edges, sample, unit_spread_pct)

HELD = ["v(held1)", "v(held2)", "v(held3)", "v(held4)"]
NAMES = ["v(vint)", "v(vs_hi)", "v(vs_lo)", "v(t)", "v(cy_ramp)", "i(vcy)", "i(vidd)", *HELD]
# the deck's order of units: C1 +, C1 -, C2 +, C2 -, C3 +, C3 -, C4 +, C4 -
UNITS = 8
# copy of cy: its ramp runs from 100 ns to 900 ns
RAMP_WINDOW = (300e-9, 800e-9)
# vint is averaged over 20 ns ending 2 ns before t opens (the level a unit starts from) and over 20 ns
# ending 98 ns after t closes again (the level the dac reads at the end of its 100 ns transfer)
LEVEL_WINDOW = (22e-9, 2e-9)
READ_AFTER_CLOSE = (78e-9, 98e-9)
# the plates are read over 8 ns ending 13 ns before t closes, that is just before the end of U2, when the
# receiver's switches open
HELD_BEFORE_CLOSE = (21e-9, 13e-9)
# vint rests near vcm, 1.5 V, and moves a few mV a unit
VINT_RANGE = (1.0, 2.0)


def falling_edges(time, values, level):
    """Instants where values fall through level, linearly interpolated."""
    above = values >= level
    hits = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (values[hits] - level) / (values[hits] - values[hits + 1])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def measure(run):
    data = read_wrdata(run / "unit.txt", NAMES)
    time = data["time"]

    # cy at this corner, from the charge its copy took on the ramp
    start, stop = RAMP_WINDOW
    current = held_level(time, data["i(vcy)"], start, stop)
    ramp = sample(time, data["v(cy_ramp)"], stop) - sample(time, data["v(cy_ramp)"], start)
    if ramp <= 0:
        raise MeasureError(f"the cy copy's ramp did not rise ({ramp!r} V)")
    cy = -current * (stop - start) / ramp
    if not 4e-12 < cy < 16e-12:
        raise MeasureError(f"cy measures {cy * 1e12:.3f} pF, far from its drawn 8 pF")

    # every unit starts when t opens; the units follow each other with one period
    enable = data["v(t)"]
    edges = falling_edges(time, enable, np.max(enable) / 2)
    if len(edges) != UNITS:
        raise MeasureError(f"t opens {len(edges)} times, the deck has {UNITS} units")
    periods = np.diff(edges)
    period = float(np.mean(periods))
    if np.max(np.abs(periods - period)) > 1e-9:
        raise MeasureError(f"units are not evenly spaced: {periods}")
    before, after = LEVEL_WINDOW

    closes = rising_edges(time, enable, np.max(enable) / 2)
    starts = [held_level(time, data["v(vint)"], edge - before, edge - after) for edge in edges]
    low, high = VINT_RANGE
    for edge, level in zip(edges, starts):
        if not low < level < high:
            raise MeasureError(
                f"vint sits at {level:.4f} V before the unit at {edge * 1e9:.0f} ns, outside"
                f" {low}-{high} V: the integrator is not holding its summing node")
    steps, received = [], []
    for index, (edge, level) in enumerate(zip(edges, starts)):
        later = closes[closes > edge]
        if later.size == 0:
            raise MeasureError(f"t never closes after the unit that starts at {edge * 1e9:.0f} ns")
        begin, end = READ_AFTER_CLOSE
        steps.append(held_level(time, data["v(vint)"], later[0] + begin, later[0] + end) - level)
        plates = data[HELD[index // 2]]
        early, late = HELD_BEFORE_CLOSE
        rest = held_level(time, plates, edge - before, edge - after)
        received.append(held_level(time, plates, later[0] - early, later[0] - late) - rest)

    charges, receipts = [], []
    for capacitor in range(4):
        up, down = steps[2 * capacitor], steps[2 * capacitor + 1]
        if not (up > 0 and down < 0):
            raise MeasureError(
                f"C{capacitor + 1}: vint steps {up * 1e3:.4f} mV up and {down * 1e3:.4f} mV down,"
                " expected one of each sign")
        charges.append(cy * (up - down) / 2)
        # the capacitors are drawn as cy scaled, so cy at this corner stands for their value
        receipts.append(cy * (received[2 * capacitor] - received[2 * capacitor + 1]) / 2)
    transfers = [charge / receipt for charge, receipt in zip(charges, receipts)]

    first, last = edges[0], edges[-1] + period - after
    taps = data["v(vs_hi)"] - data["v(vs_lo)"]
    return {
        "spread_pct": unit_spread_pct(charges),
        **{f"q{index + 1}_fc": charge * 1e15 for index, charge in enumerate(charges)},
        "received_spread_pct": unit_spread_pct(receipts),
        **{f"received{index + 1}_fc": receipt * 1e15 for index, receipt in enumerate(receipts)},
        "transfer_spread_pct": unit_spread_pct(transfers),
        **{f"transfer{index + 1}_pct": (ratio - 1) * 100 for index, ratio in enumerate(transfers)},
        "vs_mv": held_level(time, taps, first, last) * 1e3,
        "cy_pf": cy * 1e12,
        "supply_ua": held_level(time, data["i(vidd)"], first, last) * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("unit: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(Path(folder))
    except MeasureError as error:
        print(f"unit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
