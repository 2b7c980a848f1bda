"""powerup: vout while vdd is up and vddl is not yet, through reset, the bias wait and the first null, until the first word.

figure preset_error_mv: the largest |vout - 0.5 V| from 4 us (vdd settled) to 50 ns before the first word
(code 0) is held, sampled every 20 ns.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402


def main():
    flip = dac.frames("powerup")[-1].flip
    preset = (4e-6, flip - 50e-9)
    first_word = (flip + 100e-9, flip + 300e-9)
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "powerup.txt", ["v(vout)"])
    time, vout = wave["time"], wave["v(vout)"]
    instants = np.arange(*preset, 20e-9)
    error = np.abs(measure.sample(time, vout, instants) - 0.5)
    peak = measure.sample(time, vout, np.arange(0.0, time[-1], 20e-9)).max()
    print(f"vout_peak_v = {peak:.4f}")
    print(f"first_word_v = {measure.held_level(time, vout, *first_word):.6f}")
    print(f"preset_error_mv = {error.max() * 1e3:.3f}")


if __name__ == "__main__":
    dac.post("powerup", main)
