"""convert: held output against 0.5 V + code x LSB at codes 0 256 512 768 1023."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402


def main():
    codes = dac.BENCHES["convert"]
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "convert.txt", ["v(vout)"])
    levels = dac.held_levels(wave, codes)
    errors = measure.code_errors_lsb(levels)
    for code in codes:
        print(f"vout_{code}_v = {levels[code]:.6f}")
        print(f"error_{code}_lsb = {errors[code]:.4f}")
    print(f"error_max_lsb = {measure.worst(errors)[1]:.4f}")


if __name__ == "__main__":
    dac.post("convert", main)
