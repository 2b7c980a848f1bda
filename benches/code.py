"""code: held output of the code in build/code/code.txt against 0.5 V + code x LSB.

`python3 benches/code.py vector CODE` writes that code's load schedule (build/code/code.vec) and the code
itself; run without arguments, as the bench's post script, it reads the waveform and prints the figures.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402

FOLDER = Path("build/code")


def vector(text):
    code = int(text)
    if not 0 <= code < measure.CODES:
        raise measure.MeasureError(f"code {code} is outside 0..{measure.CODES - 1}")
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "code.vec").write_text("\n".join(dac.vector_lines([code], "code")) + "\n")
    (FOLDER / "code.txt").write_text(f"{code}\n")


def main():
    code = int((FOLDER / "code.txt").read_text())
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "code.txt", ["v(vout)"])
    level = dac.held_levels(wave, [code])[code]
    error = measure.code_errors_lsb({code: level})[code]
    print(f"code = {code}")
    print(f"vout_v = {level:.6f}")
    print(f"ideal_v = {0.5 + code * 2.0 / measure.CODES:.6f}")
    print(f"error_lsb = {error:.3f}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "vector":
        dac.post("code", lambda: vector(sys.argv[2]))
    else:
        dac.post("code", main)
