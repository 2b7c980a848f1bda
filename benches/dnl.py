"""dnl and dnl_worst: DNL in ideal LSB (vref / 1024) at adjacent code pairs.

dnl covers the binary carries 255/256, 511/512, 767/768 (figure dnl_max_lsb), and dnl_reversed the same
pairs with the upper code converted first; dnl_worst and dnl_worst_upper the transitions where every
signed digit changes, 127/128 and 383/384, and 639/640 and 895/896 (figure dnl_worst_lsb), in two runs so
that neither sets the length of the sign-off run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402

FIGURE = {"dnl": "dnl_max_lsb", "dnl_reversed": "dnl_max_lsb", "dnl_worst": "dnl_worst_lsb",
          "dnl_worst_upper": "dnl_worst_lsb"}
LSB = 2.0 / 1024


def main(bench):
    codes = dac.BENCHES[bench]
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / f"{bench}.txt", ["v(vout)"])
    levels = dac.held_levels(wave, codes)
    pairs = [tuple(sorted(pair)) for pair in zip(codes[::2], codes[1::2])]
    steps = measure.dnl_lsb(levels, pairs, LSB)
    for (low, high), value in steps.items():
        print(f"dnl_{low}_{high}_lsb = {value:.4f}")
    print(f"{FIGURE[bench]} = {measure.worst(steps)[1]:.4f}")


if __name__ == "__main__":
    dac.post("dnl", lambda: main(sys.argv[1]))
