"""ledger: vint at the end of every phase of the null word and of a word with every digit value.

circulation_mv is the constant that a circulation adds beyond four times the sum, radix_error_pct the
part that grows with the sum, both fitted over the circulations of the two frames; digit_charge_pct is
the worst departure of a digit step (word against null) from digit x unit, over the unit.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from tools import measure  # noqa: E402

DIGITS = [1, 2, 0, -1, -2]          # Booth digits d4..d0 of code 890, the bench's word
PERIOD = 100e-9
FIRST_EDGE = 50e-9
BEFORE_EDGE = 1e-9
PHASES = ["z1", "z2"] + [f"{step}_4" for step in ("u1", "u2", "td")] + [
    f"{step}_{digit}" for digit in (3, 2, 1, 0) for step in ("c", "t4", "u1", "u2", "td")] + ["h1", "h2"]


def phase_ends(time, vint, start):
    """vint at the end of each phase of the frame that starts at the clock edge start."""
    instants = [start + (k + 1) * PERIOD - BEFORE_EDGE for k in range(len(PHASES))]
    return dict(zip(PHASES, measure.sample(time, vint, instants)))


def digit_steps(ends):
    """Change of vint over each digit's U1, U2 and Td, d4 first."""
    steps = [ends["td_4"] - ends["z2"]]
    steps += [ends[f"td_{digit}"] - ends[f"t4_{digit}"] for digit in (3, 2, 1, 0)]
    return steps


def circulations(ends):
    """Sums before and after each circulation, against the empty integrator (end of Z)."""
    empty = ends["z2"]
    before = [ends[f"td_{digit + 1}"] - empty for digit in (3, 2, 1, 0)]
    after = [ends[f"t4_{digit}"] - empty for digit in (3, 2, 1, 0)]
    return before, after


def main():
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "ledger.txt", ["v(xdac.vint)", "v(xdac.ir)"])
    time, vint, unity = wave["time"], wave["v(xdac.vint)"], wave["v(xdac.ir)"]
    # within a frame the integrator is at unity through both Z phases and in each C, and only there (and
    # outside frames only in the safe state): its complement is low where frame_starts looks for them
    control = max(unity) - unity
    starts = measure.frame_starts(time, control, 0.5 * max(control), PERIOD, FIRST_EDGE)
    expected = dac.frame_starts("ledger")
    if [kind for _, kind in expected] != ["null", "word"]:
        raise measure.MeasureError(f"the schedule has frames {expected}, not a null and a word")
    if len(starts) != len(expected) or any(abs(found - edge) > 1e-9 for found, (edge, _) in zip(starts, expected)):
        raise measure.MeasureError(f"frames start at {starts}, the schedule has {expected}")
    null, word = (phase_ends(time, vint, start) for start in starts)

    for name, ends in (("null", null), ("word", word)):
        for phase, level in ends.items():
            print(f"vint_{name}_{phase}_v = {level:.6f}")

    before, after = [], []
    for ends in (null, word):
        sums = circulations(ends)
        before += sums[0]
        after += sums[1]
    constant, eps = measure.circulation_fit(before, after)
    unit, residuals = measure.digit_residuals(digit_steps(word), digit_steps(null), DIGITS)
    for digit, residual in zip((4, 3, 2, 1, 0), residuals):
        print(f"digit_{digit}_residual_uv = {residual * 1e6:.3f}")
    print(f"unit_mv = {unit * 1e3:.5f}")
    print(f"radix_error_pct = {eps * 100:.4f}")
    print(f"circulation_mv = {abs(constant) * 1e3:.4f}")
    print(f"digit_charge_pct = {measure.worst(residuals)[1] / abs(unit) * 100:.4f}")


if __name__ == "__main__":
    dac.post("ledger", main)
