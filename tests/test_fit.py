import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "model") not in sys.path:
    sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import ledger  # noqa: E402
from fit import FitError  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 2.0 / 1024


# figure logs

def test_unit_log_reads_known_charges():
    figures = fit.read_figures(CASES / "unit_post.log", fit.UNIT_FIGURES)
    assert figures == {"q1_fc": 16.16, "q2_fc": 15.84, "q3_fc": 16.32, "q4_fc": 15.68, "cy_pf": 8.0}


@pytest.mark.parametrize("name", ["unit_post_truncated.log", "unit_post_garbled.log", "no_such.log", "empty.txt"])
def test_bad_unit_logs_fail(name):
    with pytest.raises(FitError):
        fit.read_figures(CASES / name, fit.UNIT_FIGURES)


def test_figure_printed_twice_or_nan_fails(tmp_path):
    twice = tmp_path / "twice.log"
    twice.write_text((CASES / "unit_post.log").read_text() + "q2_fc = 15.9\n")
    with pytest.raises(FitError):
        fit.read_figures(twice, fit.UNIT_FIGURES)
    nan = tmp_path / "nan.log"
    nan.write_text((CASES / "unit_post.log").read_text().replace("q1_fc = 16.16", "q1_fc = nan"))
    with pytest.raises(FitError):
        fit.read_figures(nan, fit.UNIT_FIGURES)


# units and settling

def test_units_known_errors():
    units = fit.fit_units(fit.read_figures(CASES / "unit_post.log", fit.UNIT_FIGURES))
    assert units["qr"] == pytest.approx(16e-15, rel=1e-12, abs=0)
    assert units["cy"] == pytest.approx(8e-12, rel=1e-12, abs=0)
    assert units["errors"] == pytest.approx([0.01, -0.01, 0.02, -0.02], abs=1e-12)


def test_units_reject_negative_charge_and_wrong_cy():
    figures = {"q1_fc": 16.0, "q2_fc": -16.0, "q3_fc": 16.0, "q4_fc": 16.0, "cy_pf": 8.0}
    with pytest.raises(FitError):
        fit.fit_units(figures)
    figures = {"q1_fc": 16.0, "q2_fc": 16.0, "q3_fc": 16.0, "q4_fc": 16.0, "cy_pf": 8000.0}
    with pytest.raises(FitError):
        fit.fit_units(figures)


def test_settling_known_time_constant():
    settling = fit.fit_settling(fit.read_figures(CASES / "loops_run.log", fit.LOOP_FIGURES))
    assert settling["tau"] == pytest.approx(10e-9, rel=1e-6, abs=0)
    assert settling["tau_loop"] == pytest.approx(10e-9, rel=1e-6, abs=0)
    assert settling["settle"] == pytest.approx(1 - math.exp(-8.9), rel=1e-9)


@pytest.mark.parametrize("ppm", [0.0, -5.0, 1e6, 2e6])
def test_settling_without_a_time_constant_fails(ppm):
    with pytest.raises(FitError):
        fit.fit_settling({"fc_transfer_mhz": 20.0, "settle_error_ppm": ppm})


# ledger

def ledger_figures(v0, cy, qr, errors, eps_total, constant, idle):
    """vint at the end of every phase of the null word and of the ledger's word, from the model's equations."""
    figures = {}
    for frame, digits in (("null", [0] * 5), ("word", ledger.DIGITS)):
        total = 0.0
        ends = {"z1": v0, "z2": v0}
        for position, (digit, step) in enumerate(zip(digits, (4, 3, 2, 1, 0))):
            if position:
                ends[f"c_{step}"] = v0
                total = 4 * (1 - eps_total) * total + constant
                ends[f"t4_{step}"] = v0 + total
            first, second = (2, 4) if step % 2 else (1, 3)
            charge = 0.0
            if digit:
                charge += 1 + errors[first - 1]
            if abs(digit) == 2:
                charge += 1 + errors[second - 1]
            ends[f"u1_{step}"] = ends[f"u2_{step}"] = v0 + total
            total += math.copysign(charge, digit) * qr / cy + idle
            ends[f"td_{step}"] = v0 + total
        ends["h1"] = ends["h2"] = v0 + total
        figures.update({f"vint_{frame}_{phase}_v": ends[phase] for phase in ledger.PHASES})
    return figures


@pytest.mark.parametrize("sign", [1, -1])
def test_ledger_known_fit(sign):
    cy, qr = 8e-12, 16e-15
    errors = [0.01, -0.01, 0.02, -0.02]
    figures = ledger_figures(1.4, cy, qr, errors, sign * 2e-3, sign * 0.4e-3, -sign * 0.05e-3)
    settle = 1 - 1e-4
    frame = fit.fit_ledger(figures, cy, settle)
    assert frame["eps_total"] == pytest.approx(sign * 2e-3, rel=1e-6, abs=0)
    assert frame["eps"] == pytest.approx(1 - (1 - sign * 2e-3) / settle, rel=1e-6, abs=0)
    assert frame["qc"] == pytest.approx(sign * 0.4e-3 * cy, rel=1e-6, abs=0)
    assert frame["qu"] == pytest.approx(-sign * 0.05e-3 * cy, rel=1e-6, abs=0)
    assert frame["v0"] == pytest.approx(1.4)
    assert frame["ledger_unit"] == pytest.approx(qr, rel=1e-6, abs=0)
    assert frame["ledger_errors"] == pytest.approx(errors, abs=1e-6)


def test_ledger_without_circulations_fails():
    figures = ledger_figures(1.4, 8e-12, 16e-15, [0.0] * 4, 1e-3, 0.0, 0.0)
    figures = {name: (1.4 if name.startswith("vint_word") else value) for name, value in figures.items()}
    with pytest.raises((FitError, MeasureError)):
        fit.fit_ledger(figures, 8e-12, 1.0)


# linearity and agreement

def staircase(step=LSB, start=0.5):
    return {code: start + code * step for code in range(1024)}


def test_inl_of_a_straight_line_is_zero_at_any_gain():
    endpoint, best = fit.inl_lsb(staircase(step=1.02 * LSB, start=0.49))
    assert np.max(np.abs(endpoint)) < 1e-9
    assert np.max(np.abs(best)) < 1e-9


def test_inl_known_bump_and_sign():
    levels = staircase()
    levels[300] += 0.7 * LSB
    levels[700] -= 0.4 * LSB
    endpoint, best = fit.inl_lsb(levels)
    assert endpoint[300] == pytest.approx(0.7, abs=1e-9)
    assert endpoint[700] == pytest.approx(-0.4, abs=1e-9)
    assert np.argmax(np.abs(endpoint)) == 300
    assert best[300] == pytest.approx(0.7, abs=2e-3)


def test_inl_endpoint_against_best_fit_on_a_bow():
    levels = {code: 0.5 + code * LSB + 2 * LSB * math.sin(math.pi * code / 1023) for code in range(1024)}
    endpoint, best = fit.inl_lsb(levels)
    assert np.max(endpoint) == pytest.approx(2.0, abs=1e-4)
    assert 0.9 < np.max(np.abs(best)) < 1.5


def test_inl_missing_code_or_falling_line_fails():
    levels = staircase()
    del levels[512]
    with pytest.raises(FitError):
        fit.inl_lsb(levels)
    with pytest.raises(FitError):
        fit.inl_lsb(staircase(step=-LSB, start=2.5))


def test_agreement_sign():
    levels = staircase()
    transistors = {f"vout_{code}_v": levels[code] for code in fit.AGREE_CODES}
    transistors["vout_768_v"] -= 0.3 * LSB
    agreement = fit.agreement_lsb(levels, transistors)
    assert agreement[768] == pytest.approx(0.3)
    assert agreement[0] == pytest.approx(0.0)


def test_model_output_that_is_cut_or_garbled_fails():
    text = "".join(f"vout {code} {0.5 + code * LSB:.9f}\n" for code in range(1024)) + "codes = 1024\n"
    assert fit.read_codes(text)[1023] == pytest.approx(0.5 + 1023 * LSB)
    with pytest.raises(FitError):
        fit.read_codes(text.replace("vout 1023", "vout 1022"))
    with pytest.raises(FitError):
        fit.read_codes(text.split("vout 900")[0])
    with pytest.raises(FitError):
        fit.read_codes(text.replace("vout 5 0.509765625", "vout 5 0.50x"))
    with pytest.raises(FitError):
        fit.read_codes(text.replace("vout 5 0.509765625", "vout 5 nan"))


# the model itself, in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@needs_icarus
def test_ideal_model_is_the_ideal_line(tmp_path):
    levels = fit.run_model(".QR(15.625e-15)", tmp_path)
    errors = [(levels[code] - (0.5 + code * LSB)) / LSB for code in range(1024)]
    assert max(map(abs, errors)) < 1e-6


@needs_icarus
def test_model_unit_error_moves_the_codes_of_its_digits(tmp_path):
    # code 0 is v = -512, d4 = -2 on C1 and C3; code 1023 is d4 = +2 minus one unit of d0, also on C1
    levels = fit.run_model(".E1(0.01)", tmp_path)
    assert (levels[0] - 0.5) / LSB == pytest.approx(-2.56, abs=1e-6)
    assert (levels[512] - 1.5) / LSB == pytest.approx(0.0, abs=1e-6)
    assert (levels[1023] - (0.5 + 1023 * LSB)) / LSB == pytest.approx(2.55, abs=1e-6)
    levels = fit.run_model(".E2(0.01)", tmp_path)
    assert (levels[0] - 0.5) / LSB == pytest.approx(0.0, abs=1e-6)


@needs_icarus
def test_model_radix_error_bends_the_line(tmp_path):
    # with eps each digit j weighs 4^j (1 - eps)^j, so v = 256 lands at (1 - eps)^4 x 256 units
    levels = fit.run_model(".EPS(1e-3)", tmp_path)
    assert (levels[768] - 1.5) / LSB == pytest.approx(256 * (1 - 1e-3) ** 4, abs=1e-6)


# the transfer loop's deck

def test_loops_deck_takes_the_cell_from_the_netlist(tmp_path, monkeypatch):
    deck = fit.loops_deck("/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include spice/amp2.spice" not in deck
    assert not any(line.endswith("spice/amp2.spice") for line in deck)
    assert f".include {ROOT / 'spice' / 'tg.spice'}" in deck
    assert any(line.startswith("echo \"settle_error_ppm") for line in deck)
    assert deck[-1] == ".end"
    changed = tmp_path / "amp2_loops.sp"
    changed.write_text(fit.LOOPS_DECK.read_text().replace(".include spice/amp2.spice", ".include spice/amp3.spice"))
    monkeypatch.setattr(fit, "LOOPS_DECK", changed)
    with pytest.raises(FitError):
        fit.loops_deck("/run/header.spice", "/run/cells.spice")


def test_loops_without_signoff_paths_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(FitError):
        fit.run_loops(tmp_path)


@needs_icarus
def test_model_refresh_averages_and_load_replaces(tmp_path):
    binary = tmp_path / "refresh.vvp"
    sources = [ROOT / "rtl" / "maecid_seq.sv", ROOT / "model" / "maecid_model.sv", ROOT / "tests" / "model_refresh.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "failures = 0" in ran.stdout.splitlines(), ran.stdout
