"""settle: held output against its final value 3.2 us after each full-scale code change, both directions.

The final value of a code is the held level of another conversion of that code, so a residue that a
word leaves for the next one shows. The fall is loaded while a frame is in H, the longest wait.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402

LSB = 2.0 / 1024


def main():
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt", ["v(vout)"])
    time, vout = wave["time"], wave["v(vout)"]
    final = {code: measure.held_level(time, vout, *window) for code, window in dac.SETTLE_FINAL.items()}
    errors = {}
    for edge, code in dac.SETTLE_CHANGES:
        change = edge - 40e-9
        errors[edge] = measure.settle_error_lsb(time, vout, change, dac.SETTLE_DELAY, final[code], LSB)
        print(f"error_{edge * 1e6:.2f}us_lsb = {errors[edge]:.4f}")
    for code, level in final.items():
        print(f"final_{code}_v = {level:.6f}")
    print(f"error_lsb = {measure.worst(errors)[1]:.4f}")


if __name__ == "__main__":
    dac.post("settle", main)
