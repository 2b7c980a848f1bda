"""Load schedule of the DAC benches: the vector files they read, their frames and the windows their post scripts measure.

Run as a script to write benches/NAME.vec for every bench below.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

CLOCK = 100e-9
FIRST_EDGE = 50e-9           # rising clock edges fall at 50 ns + k x 100 ns
RESET = 2.0e-6               # reset released (benches/dac_supplies.sp)
# sequencer parameters (rtl/maecid_seq.sv)
WAIT_CLOCKS = 16
REST_CLOCKS = 4
NULL_CLOCKS = 512
REFRESH_CLOCKS = 512
PHASES = 27
H1 = 25

WAIT_LOAD = 3.05e-6          # a load seen during the bias wait is the first word, converted after the null
NEXT_LOAD = 9.85e-6          # later loads every 30 clocks, each held 2.8 us after its edge
SPACING = 3.0e-6
WINDOW = 200e-9

BENCHES = {
    "convert": [0, 256, 512, 768, 1023],
    "zero": [0],
    "dnl": [255, 256, 511, 512, 767, 768],
    "dnl_reversed": [256, 255, 512, 511, 768, 767],
    "dnl_worst": [127, 128, 383, 384],
    "dnl_worst_upper": [639, 640, 895, 896],
    "power": [1023],
    "ledger": [890],
}


@dataclass
class Frame:
    start: float     # clock edge at which the controls enter the frame's first Z
    kind: str        # "null" or "word"
    code: int        # the word converted; 512 (every digit 0) for a null
    flip: float      # clock edge at which its capacitor enters the feedback; None if a load restarted it


def edge(index):
    return FIRST_EDGE + index * CLOCK


def run_frames(loads, reset=RESET, stop=None):
    """Frames the sequencer runs for (edge, code) loads, clock by clock as rtl/maecid_seq.sv does.

    The controls follow the sequencer's state one clock later, so a frame started at edge t shows its
    first Z from t + 100 ns and its capacitor takes the feedback at t + 2.8 us.
    """
    loads = {round((time - FIRST_EDGE) / CLOCK): code for time, code in loads}
    index = math.ceil((reset - FIRST_EDGE) / CLOCK)
    last = max([index, *loads]) + 3 * PHASES if stop is None else round((stop - FIRST_EDGE) / CLOCK)
    state, count, phase = "wait", 0, 0
    pending, code_reg, word, null_frame = True, 0, 0, False
    null_valid, null_age, word_age = False, 0, 0
    frames = []
    while index <= last:
        load = index in loads
        done = state == "frame" and phase == PHASES - 1
        null_ready = null_valid or (done and null_frame)
        wanted = pending or load
        null_due = null_age >= NULL_CLOCKS - 1 and not (done and null_frame)
        refresh_due = word_age >= REFRESH_CLOCKS - 1 and not (done and not null_frame)
        boundary = (state == "rest" and count == REST_CLOCKS - 1) or state == "idle" or done
        restart = state == "frame" and phase < H1 and wanted and (not null_frame or null_valid)
        start = start_null = False
        if restart:
            start = True
        elif boundary:
            if not null_ready:
                start = start_null = True
            elif wanted:
                start = True
            elif null_due:
                start = start_null = True
            elif refresh_due:
                start = True

        if load:
            code_reg, pending = loads[index], True
        if state not in ("wait", "rest"):
            null_age += not null_due
            word_age += not refresh_due
        if state == "wait":
            count += 1
            if count == WAIT_CLOCKS:
                state, count = "rest", 0
        elif state == "rest":
            count += 1
        elif state == "frame":
            phase += 1
        if done:
            state = "idle"
            frames[-1].flip = edge(index) + CLOCK
            if null_frame:
                null_valid, null_age = True, 0
            else:
                word_age = 0
        if start:
            if restart:
                frames.pop()
            state, phase, null_frame = "frame", 0, start_null
            if not start_null:
                if load:
                    word, pending = loads[index], False
                elif pending:
                    word, pending = code_reg, False
            code = 512 if start_null else word
            frames.append(Frame(edge(index) + CLOCK, "null" if start_null else "word", code, None))
        index += 1
    return frames


def load_edges(codes):
    """Clock edges at which each code's load is seen."""
    return [WAIT_LOAD] + [NEXT_LOAD + SPACING * k for k in range(len(codes) - 1)]


def frames(bench):
    """Frames (null and word) of a DAC bench, in order; a frame that a load restarted is left out."""
    if bench == "settle":
        return run_frames(SETTLE)
    if bench == "powerup":
        return run_frames([], reset=POWERUP_RESET, stop=POWERUP_RESET + 8e-6)
    codes = BENCHES[bench]
    return run_frames(list(zip(load_edges(codes), codes)))


def frame_starts(bench):
    """(edge, kind) at which each frame of a bench enters its first Z; 27 phases of 100 ns follow."""
    return [(frame.start, frame.kind) for frame in frames(bench)]


def flips(codes):
    """Instants at which each word takes the feedback."""
    words = [frame for frame in run_frames(list(zip(load_edges(codes), codes))) if frame.kind == "word"]
    if [frame.code for frame in words] != list(codes):
        raise measure.MeasureError(f"the sequencer converts {[frame.code for frame in words]}, not {codes}")
    return [frame.flip for frame in words]


def stop_time(codes):
    """End of the transient: the last word held for 400 ns."""
    return flips(codes)[-1] + 2 * WINDOW


def windows(codes):
    """(start, stop) over which each word is read: the 200 ns before the next flip, or the run's end."""
    ends = [flip - 50e-9 for flip in flips(codes)[1:]] + [stop_time(codes)]
    return [(end - WINDOW, end) for end in ends]


def post(name, main):
    """Run a post script's main; a measurement that cannot be made stops it with exit 1."""
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError, IndexError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def held_levels(wave, codes):
    """Held output of each code, in volts."""
    levels = {}
    for code, (start, stop) in zip(codes, windows(codes)):
        if code in levels:
            raise measure.MeasureError(f"code {code} appears twice in the schedule")
        levels[code] = measure.held_level(wave["time"], wave["v(vout)"], start, stop)
    return levels


def vector_lines(codes, name):
    """d_source lines: each code set 300 ns before its load, load high for the 100 ns around its edge."""
    lines = [f"* generated by benches/dac.py for the {name} bench; load and code c9..c0, times in seconds"]
    state = "0s " + " ".join(["0s"] * 10)
    lines.append(f"0 {state}")
    for code, load in zip(codes, load_edges(codes)):
        bits = " ".join("1s" if code >> bit & 1 else "0s" for bit in range(9, -1, -1))
        lines.append(f"{load - 300e-9:.4e} 0s {bits}")
        lines.append(f"{load - 40e-9:.4e} 1s {bits}")
        lines.append(f"{load + 60e-9:.4e} 0s {bits}")
    return lines


# settle: (edge, code) loads. The first word (0) and the repeat of 1023 give the final values, since a
# residue that a word leaves for the next one shows only against a repeated conversion. The rise starts
# from idle; the fall is loaded at the repeat's H1, where a load waits longest (benches/seq_cases.sv).
SETTLE = [
    (WAIT_LOAD, 0),
    (9.85e-6, 1023),                # up, from idle
    (12.85e-6, 1023),               # repeat: final of 1023 ...
    (15.45e-6, 0),                  # ... loaded in its H1: down after its H2
]
SETTLE_STOP = 18.9e-6
# (load edge, code) of each change the row judges; the pins change 40 ns before the edge
SETTLE_CHANGES = [(9.85e-6, 1023), (15.45e-6, 0)]
# held levels of the first word and of the repeat: the final values
SETTLE_FINAL = {0: (9.55e-6, 9.75e-6), 1023: (15.75e-6, 15.95e-6)}
SETTLE_DELAY = 3.2e-6

# powerup: reset released at 10 us, no load; vout is preset until the first word (code 0) is held
POWERUP_RESET = 10e-6


def settle_lines():
    """d_source lines of the settle bench."""
    lines = ["* generated by benches/dac.py for the settle bench; load and code c9..c0, times in seconds",
             "0 0s " + " ".join(["0s"] * 10)]
    for load, code in SETTLE:
        bits = " ".join("1s" if code >> bit & 1 else "0s" for bit in range(9, -1, -1))
        lines.append(f"{load - 90e-9:.4e} 0s {bits}")
        lines.append(f"{load - 40e-9:.4e} 1s {bits}")
        lines.append(f"{load + 60e-9:.4e} 0s {bits}")
    return lines


def main():
    here = Path(__file__).resolve().parent
    for name, codes in BENCHES.items():
        (here / f"{name}.vec").write_text("\n".join(vector_lines(codes, name)) + "\n")
        print(f"{name}.vec: stop the transient at {stop_time(codes) * 1e6:.2f} us")
    (here / "settle.vec").write_text("\n".join(settle_lines()) + "\n")
    print(f"settle.vec: stop the transient at {SETTLE_STOP * 1e6:.2f} us")
    for name in [*BENCHES, "settle", "powerup"]:
        starts = ", ".join(f"{kind} {start * 1e6:.2f}" for start, kind in frame_starts(name))
        print(f"{name} frames (us): {starts}")


if __name__ == "__main__":
    main()
