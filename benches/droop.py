"""Hold droop: drift of the held output over 100 us after the flip, at a high and a low level."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.measure import MeasureError, drift_lsb, read_wrdata, sample, worst  # noqa: E402

LSB = 2.0 / 1024
LEVELS = {"hi": 2.45, "lo": 0.55}
SETTLE = 1e-6
HOLD = 100e-6
STEP = 1e-6
# a held value this far from its input is a broken hold, not an offset
GROSS = 0.1


def flip_time(time, enable):
    """Last rising crossing of the fw1 enable through half its swing: word capacitor 1 into the feedback."""
    half = (np.max(enable) + np.min(enable)) / 2
    above = enable > half
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise MeasureError("fw1 never closes")
    index = rises[-1]
    fraction = (half - enable[index]) / (enable[index + 1] - enable[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    names = ["v(vout_hi)", "v(vout_lo)", "v(fw1)", "i(vsupply_hi)", "i(vsupply_lo)"]
    data = read_wrdata(Path(folder) / "droop.txt", names)
    time = data["time"]
    start = flip_time(time, data["v(fw1)"]) + SETTLE
    instants = start + STEP * np.arange(round(HOLD / STEP) + 1)
    figures = {}
    drifts = {}
    for copy, level in LEVELS.items():
        vout = data[f"v(vout_{copy})"]
        held = sample(time, vout, start)
        if abs(held - level) > GROSS:
            raise MeasureError(f"{copy}: held {held:.4f} V for an input of {level} V")
        drifts[copy] = drift_lsb(time, vout, instants, LSB)
        figures[f"drift_{copy}_lsb"] = drifts[copy]
        figures[f"vout_{copy}_v"] = held
        supply = -data[f"i(vsupply_{copy})"]
        figures[f"idd_{copy}_ma"] = float(np.mean(sample(time, supply, instants))) * 1e3
    figures["drift_lsb"] = worst(drifts)[1]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"droop: {error}", file=sys.stderr)
        sys.exit(1)
