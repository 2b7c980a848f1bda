"""power: average power from vdd and vddl over one frame converting code 1023."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402


def main():
    word = dac.frames("power")[-1]
    frame = (word.start + 50e-9, word.flip - 50e-9)
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "power.txt", ["i(vidd)", "i(viddl)"])
    analog = measure.held_level(wave["time"], wave["i(vidd)"], *frame) * float(os.environ["SIGNOFF_VDD"])
    logic = measure.held_level(wave["time"], wave["i(viddl)"], *frame) * float(os.environ["SIGNOFF_VDDL"])
    print(f"vdd_mw = {analog * 1e3:.4f}")
    print(f"vddl_mw = {logic * 1e3:.4f}")
    print(f"total_mw = {(analog + logic) * 1e3:.4f}")


if __name__ == "__main__":
    dac.post("power", main)
