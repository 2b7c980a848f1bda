"""Parameters of the real-number model from block runs at one corner, and the model over every code.

Run by the model bench (sweeps/model.toml) at the corner that signoff gives it in SIGNOFF_CORNER.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import ledger  # noqa: E402
from tools import measure  # noqa: E402

CODES = 1024
VREF = 2.0
LSB = VREF / CODES
AGREE_CODES = (0, 256, 512, 768, 1023)

# each transfer closes 11 ns into its 100 ns phase and is read at the phase's end
TRANSFER_TIME = 89e-9
# amp2_loops reads the transfer loop 90 ns after the start of a 1 V step at its output
STEP_READ = 90e-9
STEP_VOLTS = 1.0

BLOCKS = ("unit", "ledger")
LOOPS_DECK = ROOT / "benches" / "amp2_loops.sp"
CELL = "amp2"
UNIT_FIGURES = ["q1_fc", "q2_fc", "q3_fc", "q4_fc", "cy_pf"]
LOOP_FIGURES = ["fc_transfer_mhz", "settle_error_ppm"]
LEDGER_FIGURES = [f"vint_{frame}_{phase}_v" for frame in ("null", "word") for phase in ledger.PHASES]
CONVERT_FIGURES = [f"vout_{code}_v" for code in AGREE_CODES]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VOUT_LINE = re.compile(r"^vout (\d+) (\S+)$")


class FitError(Exception):
    pass


def finite(token, what):
    """A printed number that must be finite."""
    try:
        value = float(token)
    except ValueError:
        raise FitError(f"{what} reads {token!r}, not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{what} is {token}")
    return value


def read_figures(path, names):
    """The named figures from a log's "name = value" lines; each must be there once, finite."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        value = finite(token, f"{path}: {name}")
        if name in found:
            raise FitError(f"{path}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return found


def fit_units(figures):
    """Mean unit charge, each capacitor's error against it and Cy, from the unit bench."""
    charges = np.array([figures[f"q{index}_fc"] for index in range(1, 5)]) * 1e-15
    cy = figures["cy_pf"] * 1e-12
    if np.any(charges <= 0):
        raise FitError(f"unit charges must be positive: {charges.tolist()}")
    if not 4e-12 < cy < 16e-12:
        raise FitError(f"cy reads {cy * 1e12:.3f} pF, far from its drawn 8 pF")
    mean = float(np.mean(charges))
    return {"qr": mean, "errors": (charges / mean - 1).tolist(), "cy": cy}


def fit_settling(figures):
    """Transfer time constant from the step's error STEP_READ after its start, and the fraction a phase moves."""
    error = figures["settle_error_ppm"] * 1e-6 * STEP_VOLTS
    if not 0 < error < STEP_VOLTS:
        raise FitError(f"settling error of {figures['settle_error_ppm']} ppm gives no time constant")
    if figures["fc_transfer_mhz"] <= 0:
        raise FitError(f"the transfer loop has no crossover ({figures['fc_transfer_mhz']} MHz)")
    tau = STEP_READ / math.log(STEP_VOLTS / error)
    return {"tau": tau, "settle": 1 - math.exp(-TRANSFER_TIME / tau),
            "tau_loop": 1 / (2 * math.pi * figures["fc_transfer_mhz"] * 1e6)}


def ledger_frames(figures):
    return [{phase: figures[f"vint_{frame}_{phase}_v"] for phase in ledger.PHASES} for frame in ("null", "word")]


def fit_ledger(figures, cy, settle):
    """Radix error, constant charge a circulation, idle digit charge and empty level from the ledger.

    The ledger's radix error includes the incomplete transfer, which the model applies on its own, so the
    part left to eps is what the settled transfer still loses.
    """
    null, word = ledger_frames(figures)
    before, after = [], []
    for frame in (null, word):
        sums = ledger.circulations(frame)
        before += sums[0]
        after += sums[1]
    constant, eps_total = measure.circulation_fit(before, after)
    idle = ledger.digit_steps(null)
    unit, residuals = measure.digit_residuals(ledger.digit_steps(word), idle, ledger.DIGITS)
    return {
        "eps": 1 - (1 - eps_total) / settle,
        "eps_total": eps_total,
        "qc": constant * cy,
        "qu": float(np.mean(idle)) * cy,
        "v0": null["z2"],
        "ledger_unit": unit * cy,
        "ledger_errors": ledger_unit_errors(unit, residuals),
    }


def ledger_unit_errors(unit, residuals):
    """C1..C4 errors from the ledger word's digits d4..d0 = 1, 2, 0, -1, -2.

    Even digits take their units on C1 (and C3 for two), odd ones on C2 (and C4): d4 is C1 alone, d1 is
    C2 alone, d3 is C2 and C4, d0 is C1 and C3, each against the unit the fit spread over all four.
    """
    if list(ledger.DIGITS) != [1, 2, 0, -1, -2]:
        raise FitError(f"the ledger's word has digits {ledger.DIGITS}, not those this split reads")
    r4, r3, _, r1, r0 = (residual / unit for residual in residuals)
    e1 = r4
    e2 = -r1
    return [e1, e2, -r0 - e1, r3 - e2]


def model_defines(units, settling, frame):
    errors = units["errors"]
    values = {
        "CY": units["cy"], "QR": units["qr"], "E1": errors[0], "E2": errors[1], "E3": errors[2],
        "E4": errors[3], "EPS": frame["eps"], "QC": frame["qc"], "QU": frame["qu"], "TAU": settling["tau"],
        "TSETTLE": TRANSFER_TIME, "V0": frame["v0"], "VHOLD": 0.0,
    }
    return ",".join(f".{name}({value:.12g})" for name, value in values.items())


def run_model(defines, folder):
    """Every code through the sequencer and the model in Icarus; vout by code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_codes.vvp"
    sources = [ROOT / "rtl" / "maecid_seq.sv", ROOT / "model" / "maecid_model.sv", ROOT / "model" / "model_codes.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", f"-DFIT_PARAMETERS={defines}", "-o", str(binary),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FitError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "model_codes.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise FitError(f"vvp exited {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return read_codes(ran.stdout)


def read_codes(text):
    levels = {}
    count = None
    for line in text.splitlines():
        match = VOUT_LINE.match(line.strip())
        if match:
            code = int(match.group(1))
            value = finite(match.group(2), f"code {code}: vout")
            if code in levels:
                raise FitError(f"code {code} is printed twice")
            levels[code] = value
        elif line.startswith("codes = "):
            count = int(line.split("=")[1])
    if count != CODES or sorted(levels) != list(range(CODES)):
        raise FitError(f"the model printed {len(levels)} codes ({count} counted), not {CODES}")
    return levels


def inl_lsb(levels):
    """Endpoint and best-fit INL of every code, in LSB of their own line."""
    codes = np.arange(CODES)
    if sorted(levels) != list(codes):
        raise FitError(f"{len(levels)} codes given, {CODES} needed")
    volts = np.array([levels[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(volts)):
        raise FitError("a level is not finite")
    step = (volts[-1] - volts[0]) / (CODES - 1)
    if step <= 0:
        raise FitError(f"the transfer does not rise: {volts[0]:.6f} V at 0, {volts[-1]:.6f} V at {CODES - 1}")
    endpoint = (volts - volts[0]) / step - codes
    slope, offset = np.polyfit(codes, volts, 1)
    best = (volts - offset) / slope - codes
    return endpoint, best


def agreement_lsb(levels, transistors):
    return {code: (levels[code] - transistors[f"vout_{code}_v"]) / LSB for code in AGREE_CODES}


def simulate(benches, corner, folder, jobs):
    """Block runs of signoff/maecid.toml at one corner; a missed row is not a failure."""
    line = ["signoff", "sim", "signoff/maecid.toml", *benches, "--corner", corner, "--samples", "0",
            "--out", str(folder), "-j", str(jobs)]
    run = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    Path(f"{folder}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 and not re.search(r"^row \w+, missed\b", run.stdout, re.MULTILINE):
        raise FitError(f"signoff sim exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")


def block_log(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner / "post.log"


def loops_deck(header, netlist):
    """amp2_loops on the netlist that signoff gives the model bench: its own copy of the cell is dropped."""
    lines = LOOPS_DECK.read_text().splitlines()
    own = f".include spice/{CELL}.spice"
    if own not in lines:
        raise FitError(f"{LOOPS_DECK} no longer includes {own}")
    deck = [f"* model: {CELL} loops and transfer step on the netlist under test", f".include {header}",
            f".include {netlist}"]
    for line in lines[1:]:
        if line == own:
            continue
        if line.startswith(".include spice/"):
            line = f".include {ROOT / line.split()[1]}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def run_loops(folder):
    """The transfer loop of amp2_loops with the cell under test; its log."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loops.sp"
    deck.write_text(loops_deck(header, netlist))
    log = folder / "run.log"
    with open(log, "w") as output:
        ran = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise FitError(f"ngspice exited {ran.returncode} on {deck}; see {log}")
    return log


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    work = os.environ.get("SIGNOFF_DIR")
    if not corner or not work:
        print("fit: SIGNOFF_CORNER and SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    blocks = Path(work) / "blocks"
    convert = os.environ.get("MODEL_CONVERT", "")
    jobs = os.environ.get("MODEL_JOBS", "2")
    if jobs not in ("1", "2"):
        print(f"fit: MODEL_JOBS is {jobs!r}; one or two runs at a time", file=sys.stderr)
        return 1
    try:
        benches = list(BLOCKS) + (["convert"] if convert == "run" else [])
        simulate(benches, corner, blocks, jobs)
        units = fit_units(read_figures(block_log(blocks, "unit", corner), UNIT_FIGURES))
        settling = fit_settling(read_figures(run_loops(Path(work) / "loops"), LOOP_FIGURES))
        frame = fit_ledger(read_figures(block_log(blocks, "ledger", corner), LEDGER_FIGURES), units["cy"],
                           settling["settle"])
        levels = run_model(model_defines(units, settling, frame), Path(work) / "model")
        endpoint, best = inl_lsb(levels)
        transistors = None
        if convert:
            folder = blocks if convert == "run" else Path(convert)
            transistors = read_figures(block_log(folder, "convert", corner), CONVERT_FIGURES)
    except (FitError, measure.MeasureError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    print(f"cy_pf = {units['cy'] * 1e12:.5f}")
    print(f"qr_fc = {units['qr'] * 1e15:.5f}")
    for index, error in enumerate(units["errors"], 1):
        print(f"e{index}_pct = {error * 100:.4f}")
    for index, error in enumerate(frame["ledger_errors"], 1):
        print(f"ledger_e{index}_pct = {error * 100:.4f}")
    print(f"ledger_unit_fc = {frame['ledger_unit'] * 1e15:.5f}")
    print(f"tau_ns = {settling['tau'] * 1e9:.4f}")
    print(f"tau_loop_ns = {settling['tau_loop'] * 1e9:.4f}")
    print(f"radix_error_total_pct = {frame['eps_total'] * 100:.5f}")
    print(f"eps_pct = {frame['eps'] * 100:.5f}")
    print(f"qc_fc = {frame['qc'] * 1e15:.5f}")
    print(f"qu_fc = {frame['qu'] * 1e15:.5f}")
    print(f"v0_v = {frame['v0']:.6f}")
    worst_code = int(np.argmax(np.abs(endpoint)))
    print(f"inl_worst_code = {worst_code}")
    print(f"inl_best_fit_lsb = {float(np.max(np.abs(best))):.4f}")
    print(f"inl_max_lsb = {float(np.max(np.abs(endpoint))):.4f}")
    if transistors is not None:
        agreement = agreement_lsb(levels, transistors)
        for code in AGREE_CODES:
            print(f"model_{code}_v = {levels[code]:.6f}")
            print(f"agree_{code}_lsb = {agreement[code]:.4f}")
        print(f"agree_max_lsb = {max(abs(value) for value in agreement.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
