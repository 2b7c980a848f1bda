"""convert: held output against 0.5 V + code x LSB at codes 0 256 512 768 1023."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

# a word is held from the flip that ends its frame (2.9 us after its load) to the next flip; the level is
# read over the 200 ns that end 50 ns before the next flip
HELD = {0: 13.35e-6, 256: 16.35e-6, 512: 19.35e-6, 768: 22.35e-6, 1023: 22.95e-6}
WINDOW = 200e-9


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    wave = measure.read_wrdata(run / "convert.txt", ["v(vout)"])
    levels = {code: measure.held_level(wave["time"], wave["v(vout)"], end - WINDOW, end)
              for code, end in HELD.items()}
    errors = measure.code_errors_lsb(levels)
    for code in sorted(levels):
        print(f"vout_{code}_v = {levels[code]:.6f}")
        print(f"error_{code}_lsb = {errors[code]:.4f}")
    code, magnitude = measure.worst(errors)
    print(f"worst_code = {code}")
    print(f"error_max_lsb = {magnitude:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
