"""power: average power from vdd and vddl over one frame converting code 1023."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402

# the word loaded during the bias wait is converted from 8.45 us to 11.15 us
FRAME = (8.5e-6, 11.1e-6)


def main():
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "power.txt", ["i(vidd)", "i(viddl)"])
    analog = measure.held_level(wave["time"], wave["i(vidd)"], *FRAME) * float(os.environ["SIGNOFF_VDD"])
    logic = measure.held_level(wave["time"], wave["i(viddl)"], *FRAME) * float(os.environ["SIGNOFF_VDDL"])
    print(f"vdd_mw = {analog * 1e3:.4f}")
    print(f"vddl_mw = {logic * 1e3:.4f}")
    print(f"total_mw = {(analog + logic) * 1e3:.4f}")


if __name__ == "__main__":
    dac.post("power", main)
