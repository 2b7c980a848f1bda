"""zero: code-0 output against 0.5 V, with no trim."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402


def main():
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "zero.txt", ["v(vout)"])
    level = dac.held_levels(wave, dac.BENCHES["zero"])[0]
    print(f"vout_0_v = {level:.6f}")
    print(f"offset_mv = {(level - 0.5) * 1e3:.3f}")


if __name__ == "__main__":
    dac.post("zero", main)
