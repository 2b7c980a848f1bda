import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools.measure import (  # noqa: E402
    MeasureError,
    circulation_fit,
    code_errors_lsb,
    digit_residuals,
    frame_starts,
    wiring_capacitance,
    dnl_lsb,
    drift_lsb,
    endpoint_lsb,
    held_level,
    read_wrdata,
    rising_edges,
    sample,
    settle_error_lsb,
    unit_spread_pct,
    worst,
)

CASES = Path(__file__).resolve().parent / "cases"
LSB = 2.0 / 1024
DAC_NAMES = ["v(vout)", "v(xdac.vint)", "v(busy)"]
TIGHT = 1e-9


def write_wrdata(path, names, columns, newline_at_end=True):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = "".join((" " + name).ljust(16) for name in names) + "\n"
    rows = np.column_stack(columns)
    body = "".join("".join(f" {value:.8e} " for value in row) + "\n" for row in rows)
    text = header + body
    if not newline_at_end:
        text = text[:-1]
    Path(path).write_text(text)
    return path


def dac_step():
    return read_wrdata(CASES / "dac_step.txt", DAC_NAMES)


# read_wrdata

def test_read_known_values():
    data = dac_step()
    assert set(data) == {"time", *DAC_NAMES}
    assert data["time"].tolist() == [0.0, 0.5e-6, 1.0e-6, 1.1e-6, 1.5e-6, 2.0e-6]
    assert data["v(vout)"].tolist() == [0.5, 0.5, 0.5, 0.5 + LSB, 0.5 + LSB, 0.5 + LSB]
    assert data["v(xdac.vint)"][3] == 1.4
    assert data["v(busy)"].tolist() == [0.0, 0.0, 1.2, 1.2, 1.2, 0.0]


def test_read_names_are_case_blind_and_keyed_as_asked():
    data = read_wrdata(CASES / "dac_step.txt", ["V(VOUT)"])
    assert set(data) == {"time", "V(VOUT)"}
    assert data["V(VOUT)"][-1] == 0.5 + LSB


def test_read_single_name_as_string():
    data = read_wrdata(CASES / "dac_step.txt", "v(busy)")
    assert data["v(busy)"][2] == 1.2


def test_read_ngspice_output():
    data = read_wrdata(CASES / "pwl_step.txt", ["v(a)", "v(b)"])
    assert len(data["time"]) == 71
    assert data["time"][0] == 0.0 and data["time"][-1] == 1e-8
    assert sample(data["time"], data["v(a)"], 1.1e-9) == pytest.approx(0.625, abs=TIGHT)
    assert data["v(b)"][data["time"].tolist().index(5e-9)] == 0.744993605


@pytest.mark.parametrize("case", [
    "missing.txt",
    "empty.txt",
    "header_only.txt",
    "one_row.txt",
    "truncated_mid_line.txt",
    "truncated_short_row.txt",
    "garbled.txt",
    "nan.txt",
    "inf.txt",
    "time_repeated.txt",
    "time_backwards.txt",
    "no_singlescale.txt",
    "no_header.txt",
])
def test_read_rejects_bad_file(case):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case, ["v(vout)"])


def test_read_rejects_missing_name():
    with pytest.raises(MeasureError, match="lacks"):
        read_wrdata(CASES / "dac_step.txt", ["v(vout)", "v(vcm)"])


def test_read_rejects_directory():
    with pytest.raises(MeasureError):
        read_wrdata(CASES, ["v(vout)"])


def test_read_rejects_cut_inside_last_number(tmp_path):
    # every row keeps its column count; only the missing newline tells
    text = (CASES / "dac_step.txt").read_text()
    cut = text[:-8]
    assert len(cut.split("\n")[-1].split()) == 4
    path = tmp_path / "cut.txt"
    path.write_text(cut)
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(path, ["v(vout)"])


def test_read_rejects_cut_between_fields(tmp_path):
    text = (CASES / "dac_step.txt").read_text()
    last = text.split("\n")[-2]
    path = tmp_path / "cut.txt"
    path.write_text(text[:text.rindex(last)] + last[:32])
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(vout)"])


def test_read_rejects_extra_column_and_blank_line(tmp_path):
    lines = (CASES / "dac_step.txt").read_text().split("\n")
    extra = tmp_path / "extra.txt"
    extra.write_text("\n".join(lines[:3] + [lines[3] + " 1.0"] + lines[4:]))
    blank = tmp_path / "blank.txt"
    blank.write_text("\n".join(lines[:3] + [""] + lines[3:]))
    for path in (extra, blank):
        with pytest.raises(MeasureError, match="columns"):
            read_wrdata(path, ["v(vout)"])


@pytest.mark.parametrize("token", ["5.000_0000e-01", "0x1p-1", "5.0e-01V", "--5.0e-01", "1e", "-nan"])
def test_read_rejects_tokens_float_might_take(tmp_path, token):
    lines = (CASES / "dac_step.txt").read_text().split("\n")
    lines[2] = lines[2].replace("5.00000000e-01", token, 1)
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(vout)"])


def test_read_generated_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    vout = 0.5 + 0.25 * np.sin(2 * np.pi * 3e6 * time)
    path = write_wrdata(tmp_path / "sine.txt", ["time", "v(vout)"], [time, vout])
    data = read_wrdata(path, ["v(vout)"])
    assert np.allclose(data["time"], time, rtol=1e-8, atol=0)
    assert np.allclose(data["v(vout)"], vout, rtol=0, atol=1e-8)


# sample

def test_sample_after_and_before_step():
    data = dac_step()
    time, vout = data["time"], data["v(vout)"]
    assert sample(time, vout, 0.9e-6) == pytest.approx(0.5, abs=TIGHT)
    assert sample(time, vout, 1.2e-6) == pytest.approx(0.5 + LSB, abs=TIGHT)
    assert sample(time, vout, 1.05e-6) == pytest.approx(0.5 + LSB / 2, abs=TIGHT)


def test_sample_ramp_known_values_and_sign():
    time = np.array([0.0, 1.0, 2.0])
    assert sample(time, 3 * time, 0.25) == pytest.approx(0.75, abs=TIGHT)
    assert sample(time, -3 * time, 0.25) == pytest.approx(-0.75, abs=TIGHT)
    result = sample(time, 3 * time, [0.0, 0.5, 2.0])
    assert isinstance(result, np.ndarray)
    assert result.tolist() == pytest.approx([0.0, 1.5, 6.0], abs=TIGHT)


def test_sample_returns_float_for_one_instant():
    data = dac_step()
    assert isinstance(sample(data["time"], data["v(vout)"], 1e-6), float)


def test_sample_beyond_cut_waveform_raises():
    data = read_wrdata(CASES / "cut_short.txt", ["v(vout)"])
    with pytest.raises(MeasureError, match="outside"):
        sample(data["time"], data["v(vout)"], 1.5e-6)
    with pytest.raises(MeasureError):
        sample(data["time"], data["v(vout)"], [0.5e-6, 1.5e-6])


def test_sample_before_start_raises():
    time = np.array([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        sample(time, time, 0.999)


def test_sample_allows_float_rounding_at_the_end_only():
    time = np.array([0.0, 1e-6, 2e-6])
    values = np.array([0.0, 1.0, 2.0])
    assert sample(time, values, 0.4e-6 + 1.6e-6) == pytest.approx(2.0, abs=TIGHT)
    with pytest.raises(MeasureError):
        sample(time, values, 2e-6 * (1 + 1e-6))


@pytest.mark.parametrize("time, values, at", [
    ([0.0, 1.0], [0.0, "x"], 0.5),
    ([0.0, 1.0], [0.0, math.nan], 0.5),
    ([0.0, 1.0], [0.0, 1.0], math.nan),
    ([0.0, 1.0], [0.0, 1.0], "0.5s"),
    ([0.0, 1.0], [0.0, 1.0], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5),
    ([0.0], [0.0], 0.0),
    ([], [], 0.0),
])
def test_sample_rejects_garbled_input(time, values, at):
    with pytest.raises(MeasureError):
        sample(time, values, at)


# held_level

def test_held_level_after_and_before_step():
    data = dac_step()
    time, vout = data["time"], data["v(vout)"]
    assert held_level(time, vout, 1.5e-6, 2.0e-6) == pytest.approx(0.5 + LSB, abs=TIGHT)
    assert held_level(time, vout, 0.0, 1.0e-6) == pytest.approx(0.5, abs=TIGHT)


def test_held_level_is_time_weighted():
    data = dac_step()
    time, vout = data["time"], data["v(vout)"]
    # 0.5 us low, 0.1 us ramp, 0.4 us high; a plain mean of the samples gives 0.5 LSB
    assert held_level(time, vout, 0.5e-6, 1.5e-6) == pytest.approx(0.5 + 0.45 * LSB, abs=TIGHT)


def test_held_level_window_between_samples():
    data = dac_step()
    level = held_level(data["time"], data["v(vout)"], 1.02e-6, 1.08e-6)
    assert level == pytest.approx(0.5 + 0.5 * LSB, abs=TIGHT)


def test_held_level_negative_signal():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([-1.0, -1.0, -3.0, -3.0])
    assert held_level(time, values, 2.0, 3.0) == pytest.approx(-3.0, abs=TIGHT)
    assert held_level(time, values, 0.0, 2.0) == pytest.approx(-1.5, abs=TIGHT)


def test_held_level_on_ngspice_output():
    data = read_wrdata(CASES / "pwl_step.txt", ["v(a)"])
    assert held_level(data["time"], data["v(a)"], 2e-9, 4.8e-9) == pytest.approx(0.75, abs=TIGHT)
    assert held_level(data["time"], data["v(a)"], 6e-9, 1e-8) == pytest.approx(0.25, abs=TIGHT)


@pytest.mark.parametrize("start, stop", [
    (1.5e-6, 1.5e-6),
    (1.5e-6, 1.2e-6),
    (-0.1e-6, 0.5e-6),
    (1.5e-6, 2.1e-6),
])
def test_held_level_rejects_bad_window(start, stop):
    data = dac_step()
    with pytest.raises(MeasureError):
        held_level(data["time"], data["v(vout)"], start, stop)


def test_held_level_on_cut_waveform_raises():
    data = read_wrdata(CASES / "cut_short.txt", ["v(vout)"])
    with pytest.raises(MeasureError):
        held_level(data["time"], data["v(vout)"], 1.5e-6, 2.0e-6)


@pytest.mark.parametrize("values, start", [
    ([0.0, math.nan, 1.0], 0.5),
    ([0.0, "high", 1.0], 0.5),
    ([0.0, 1.0, 1.0], "start"),
    ([0.0, 1.0, 1.0], None),
])
def test_held_level_rejects_garbled_input(values, start):
    with pytest.raises(MeasureError):
        held_level([0.0, 1.0, 2.0], values, start, 1.5)


# code_errors_lsb

def test_code_errors_known_and_signed():
    levels = {0: 0.5, 1: 0.5 + 1.5 * LSB, 1023: 0.5 + 1022.75 * LSB}
    errors = code_errors_lsb(levels)
    assert errors[0] == pytest.approx(0.0, abs=TIGHT)
    assert errors[1] == pytest.approx(0.5, abs=TIGHT)
    assert errors[1023] == pytest.approx(-0.25, abs=TIGHT)


def test_code_errors_use_vref_and_vzero():
    half = 1.0 / 1024
    assert code_errors_lsb({10: 0.5 + 10 * half}, vref=1.0)[10] == pytest.approx(0.0, abs=TIGHT)
    assert code_errors_lsb({10: 0.5 + 10 * half})[10] == pytest.approx(-5.0, abs=TIGHT)
    assert code_errors_lsb({0: 0.0})[0] == pytest.approx(-256.0, abs=TIGHT)
    assert code_errors_lsb({0: 0.0}, vzero=0.0)[0] == pytest.approx(0.0, abs=TIGHT)


def test_code_errors_accept_numpy_codes():
    errors = code_errors_lsb({np.int64(4): np.float64(0.5 + 4 * LSB)})
    assert errors == {4: pytest.approx(0.0, abs=TIGHT)}


@pytest.mark.parametrize("levels, vref", [
    ({}, 2.0),
    (None, 2.0),
    ([0.5, 0.502], 2.0),
    ({1024: 2.5}, 2.0),
    ({-1: 0.5}, 2.0),
    ({"3": 0.5}, 2.0),
    ({3.0: 0.5}, 2.0),
    ({True: 0.5}, 2.0),
    ({3: "0.5V"}, 2.0),
    ({3: math.nan}, 2.0),
    ({3: 0.5}, 0.0),
    ({3: 0.5}, -2.0),
])
def test_code_errors_reject_bad_input(levels, vref):
    with pytest.raises(MeasureError):
        code_errors_lsb(levels, vref=vref)


# endpoint_lsb

def test_endpoint_known_and_signed():
    assert endpoint_lsb({0: 0.5, 1023: 0.5 + 1023 * LSB * 1.01}) == pytest.approx(LSB * 1.01, rel=TIGHT)
    assert endpoint_lsb({1023: 0.5, 0: 0.5 + 1023 * LSB}) == pytest.approx(-LSB, rel=TIGHT)


@pytest.mark.parametrize("levels", [
    {0: 0.5},
    {1023: 2.5},
    {0: 0.5, 1022: 2.5},
    {},
    {0: 0.5, 1023: "2.5"},
    {0: math.inf, 1023: 2.5},
])
def test_endpoint_rejects_missing_or_garbled(levels):
    with pytest.raises(MeasureError):
        endpoint_lsb(levels)


# dnl_lsb

def test_dnl_known_signed_and_order_blind():
    levels = {4: 0.5 + 4 * LSB, 5: 0.5 + 5.5 * LSB, 6: 0.5 + 5.75 * LSB, 7: 0.5 + 6.75 * LSB}
    pairs = [(4, 5), (5, 6), (6, 7)]
    expected = {(4, 5): 0.5, (5, 6): -0.75, (6, 7): 0.0}
    forward = dnl_lsb(levels, pairs, LSB)
    backward = dnl_lsb(dict(reversed(list(levels.items()))), list(reversed(pairs)), LSB)
    for result in (forward, backward):
        assert set(result) == set(expected)
        for pair, value in expected.items():
            assert result[pair] == pytest.approx(value, abs=TIGHT)
    assert worst(forward) == worst(backward) == ((5, 6), pytest.approx(0.75, abs=TIGHT))


def test_dnl_scales_with_lsb():
    levels = {0: 0.5, 1: 0.5 + LSB}
    assert dnl_lsb(levels, [(0, 1)], LSB / 2)[(0, 1)] == pytest.approx(1.0, abs=TIGHT)


@pytest.mark.parametrize("pairs, lsb", [
    ([(5, 4)], LSB),
    ([(4, 6)], LSB),
    ([(4, 4)], LSB),
    ([(6, 7)], LSB),
    ([(3, 4)], LSB),
    ([], LSB),
    ([("4", "5")], LSB),
    ([(4,)], LSB),
    ([4], LSB),
    ([(4, 5)], 0.0),
    ([(4, 5)], "1 LSB"),
])
def test_dnl_rejects_bad_pairs(pairs, lsb):
    levels = {4: 0.5 + 4 * LSB, 5: 0.5 + 5 * LSB, 6: 0.5 + 6 * LSB}
    with pytest.raises(MeasureError):
        dnl_lsb(levels, pairs, lsb)


def test_dnl_rejects_garbled_level():
    with pytest.raises(MeasureError):
        dnl_lsb({4: 0.5, 5: "0.502"}, [(4, 5)], LSB)


# worst

def test_worst_dict_both_orders():
    values = {"a": 0.1, "b": -0.3, "c": 0.2}
    assert worst(values) == ("b", pytest.approx(0.3, abs=TIGHT))
    assert worst(dict(reversed(list(values.items())))) == ("b", pytest.approx(0.3, abs=TIGHT))


def test_worst_sequence_both_orders():
    values = [0.1, -0.3, 0.2, 0.25]
    assert worst(values) == (1, pytest.approx(0.3, abs=TIGHT))
    assert worst(values[::-1]) == (2, pytest.approx(0.3, abs=TIGHT))
    assert worst(np.array(values)) == (1, pytest.approx(0.3, abs=TIGHT))


def test_worst_positive_largest_beats_smaller_negative():
    assert worst([-0.2, 0.5]) == (1, pytest.approx(0.5, abs=TIGHT))
    assert worst([0.5, -0.2]) == (0, pytest.approx(0.5, abs=TIGHT))


def test_worst_tie_goes_to_smallest_key_in_both_orders():
    assert worst({7: 0.4, 3: -0.4, 5: 0.1})[0] == 3
    assert worst({5: 0.1, 3: -0.4, 7: 0.4})[0] == 3


def test_worst_returns_plain_float():
    key, magnitude = worst(np.array([1.0, -2.0]))
    assert type(magnitude) is float and magnitude == 2.0


@pytest.mark.parametrize("values", [{}, [], np.array([]), None, 3.0, {"a": "big"}, [0.1, math.nan], ["0.1"]])
def test_worst_rejects_empty_or_garbled(values):
    with pytest.raises(MeasureError):
        worst(values)


# unit_spread_pct

def test_unit_spread_known_both_orders_and_signs():
    charges = [1.0e-13, 1.1e-13, 0.9e-13, 1.0e-13]
    assert unit_spread_pct(charges) == pytest.approx(20.0, rel=TIGHT)
    assert unit_spread_pct(charges[::-1]) == pytest.approx(20.0, rel=TIGHT)
    assert unit_spread_pct([-c for c in charges]) == pytest.approx(20.0, rel=TIGHT)
    assert unit_spread_pct(np.array([2.0, 4.0])) == pytest.approx(200.0 / 3.0, rel=TIGHT)


@pytest.mark.parametrize("charges", [
    [1.0],
    [],
    None,
    [1.0, -1.0, 1.0],
    [0.0, 0.0],
    [1.0, math.nan],
    ["1.0", 1.0],
    {0: 1.0, 1: 1.1},
])
def test_unit_spread_rejects_bad_input(charges):
    with pytest.raises(MeasureError):
        unit_spread_pct(charges)


# settle_error_lsb

def exponential_settling(final, start, tau, t_change, stop, points=2001):
    time = np.linspace(0.0, stop, points)
    values = np.where(time < t_change, start, final + (start - final) * np.exp(-(time - t_change) / tau))
    return time, values


def test_settle_error_known_value():
    time, values = exponential_settling(1.0, 0.9, 10e-9, 100e-9, 400e-9)
    error = settle_error_lsb(time, values, 100e-9, 30e-9, 1.0, LSB)
    assert error == pytest.approx(0.1 * math.exp(-3) / LSB, rel=1e-9)


def test_settle_error_same_from_either_side():
    rising = exponential_settling(1.0, 0.9, 10e-9, 100e-9, 400e-9)
    falling = exponential_settling(1.0, 1.1, 10e-9, 100e-9, 400e-9)
    a = settle_error_lsb(*rising, 100e-9, 30e-9, 1.0, LSB)
    b = settle_error_lsb(*falling, 100e-9, 30e-9, 1.0, LSB)
    assert a == pytest.approx(b, rel=1e-9)
    assert a > 0


def test_settle_error_on_ngspice_output():
    data = read_wrdata(CASES / "pwl_step.txt", ["v(b)"])
    time, vb = data["time"], data["v(b)"]
    rising = settle_error_lsb(time, vb, 1.0e-9, 4.0e-9, 0.75, LSB)
    assert rising == pytest.approx((0.75 - 0.744993605) / LSB, rel=1e-9)
    # measured from the wrong edge it would read the falling transition
    falling = settle_error_lsb(time, vb, 5.0e-9, 4.0e-9, 0.75, LSB)
    assert falling > 200


def test_settle_error_beyond_cut_waveform_raises():
    data = read_wrdata(CASES / "cut_short.txt", ["v(vout)"])
    with pytest.raises(MeasureError):
        settle_error_lsb(data["time"], data["v(vout)"], 1.0e-6, 0.5e-6, 0.5 + LSB, LSB)


@pytest.mark.parametrize("t_change, delay, final, lsb", [
    (100e-9, -10e-9, 1.0, LSB),
    (100e-9, 30e-9, math.nan, LSB),
    (100e-9, 30e-9, "1.0", LSB),
    ("100n", 30e-9, 1.0, LSB),
    (100e-9, 30e-9, 1.0, 0.0),
    (100e-9, 30e-9, 1.0, -LSB),
    (380e-9, 30e-9, 1.0, LSB),
])
def test_settle_error_rejects_bad_input(t_change, delay, final, lsb):
    time, values = exponential_settling(1.0, 0.9, 10e-9, 100e-9, 400e-9)
    with pytest.raises(MeasureError):
        settle_error_lsb(time, values, t_change, delay, final, lsb)


def test_settle_error_rejects_garbled_waveform():
    with pytest.raises(MeasureError):
        settle_error_lsb([0.0, 1.0, 2.0], [0.0, "x", 1.0], 0.5, 0.5, 1.0, LSB)


# drift_lsb

def test_drift_known_value_and_sign():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    rising = 0.75 + LSB * np.array([0.0, 1.0, 2.0, 3.0])
    falling = 0.75 - LSB * np.array([0.0, 1.0, 2.0, 3.0])
    instants = [0.0, 1e-6, 2e-6, 3e-6]
    assert drift_lsb(time, rising, instants, LSB) == pytest.approx(3.0, abs=1e-6)
    assert drift_lsb(time, falling, instants, LSB) == pytest.approx(3.0, abs=1e-6)
    assert drift_lsb(time, rising, instants, LSB / 2) == pytest.approx(6.0, abs=1e-6)


def test_drift_from_first_instant_not_from_start():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    values = 0.75 + LSB * np.array([5.0, 0.0, 1.0, -0.5])
    assert drift_lsb(time, values, [1e-6, 2e-6, 3e-6], LSB) == pytest.approx(1.0, abs=1e-6)


def test_drift_worst_both_orders():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    early = 0.75 + LSB * np.array([0.0, 2.0, -1.0, 0.5])
    late = 0.75 + LSB * np.array([0.0, 0.5, -1.0, 2.0])
    instants = [0.0, 1e-6, 2e-6, 3e-6]
    assert drift_lsb(time, early, instants, LSB) == pytest.approx(2.0, abs=1e-6)
    assert drift_lsb(time, late, instants, LSB) == pytest.approx(2.0, abs=1e-6)


def test_drift_beyond_cut_waveform_raises():
    data = read_wrdata(CASES / "cut_short.txt", ["v(vout)"])
    with pytest.raises(MeasureError):
        drift_lsb(data["time"], data["v(vout)"], [0.5e-6, 1.0e-6, 1.5e-6], LSB)


@pytest.mark.parametrize("values, instants, lsb", [
    ([0.5, 0.5, 0.5], [0.5], LSB),
    ([0.5, 0.5, 0.5], [], LSB),
    ([0.5, 0.5, 0.5], [1.5, 0.5], LSB),
    ([0.5, 0.5, 0.5], [0.5, 0.5], LSB),
    ([0.5, 0.5, 0.5], [0.5, "1.5"], LSB),
    ([0.5, math.nan, 0.5], [0.5, 1.5], LSB),
    ([0.5, "x", 0.5], [0.5, 1.5], LSB),
    ([0.5, 0.5, 0.5], [0.5, 1.5], 0.0),
])
def test_drift_rejects_bad_input(values, instants, lsb):
    with pytest.raises(MeasureError):
        drift_lsb([0.0, 1.0, 2.0], values, instants, lsb)


# staircase through the whole chain

SLOT = 1e-6


def staircase_levels():
    """Ideal levels except 100 -> 101 made 0.25 LSB and 511 -> 512 made 1.5 LSB."""
    steps = np.ones(1023)
    steps[100] = 0.25
    steps[511] = 1.5
    return 0.5 + LSB * np.concatenate(([0.0], np.cumsum(steps)))


def staircase_waveform(codes, levels):
    """Each code held one slot; its first 0.1 us ramps from the previous level through a 20 LSB glitch."""
    time, values = [], []
    previous = levels[codes[0]]
    for slot, code in enumerate(codes):
        start = slot * SLOT
        level = levels[code]
        time += [start, start + 0.05e-6, start + 0.1e-6, start + 0.5e-6, start + 0.9e-6]
        values += [previous, previous + 20 * LSB, level, level, level]
        previous = level
    time.append(len(codes) * SLOT)
    values.append(previous)
    return np.array(time), np.array(values)


@pytest.fixture(params=["ascending", "descending"])
def staircase(request, tmp_path):
    levels = staircase_levels()
    codes = list(range(1024)) if request.param == "ascending" else list(range(1023, -1, -1))
    time, values = staircase_waveform(codes, levels)
    path = write_wrdata(tmp_path / "staircase.txt", ["time", "v(vout)", "v(busy)"],
                        [time, values, np.zeros_like(time)])
    data = read_wrdata(path, ["v(vout)"])
    measured = {}
    for slot, code in enumerate(codes):
        measured[code] = held_level(data["time"], data["v(vout)"], slot * SLOT + 0.4e-6, slot * SLOT + 0.95e-6)
    return measured


def test_staircase_levels(staircase):
    levels = staircase_levels()
    assert len(staircase) == 1024
    for code in (0, 100, 101, 511, 512, 1023):
        assert staircase[code] == pytest.approx(levels[code], abs=1e-8)


def test_staircase_code_errors(staircase):
    errors = code_errors_lsb(staircase)
    assert errors[100] == pytest.approx(0.0, abs=1e-5)
    assert errors[101] == pytest.approx(-0.75, abs=1e-5)
    assert errors[511] == pytest.approx(-0.75, abs=1e-5)
    assert errors[512] == pytest.approx(-0.25, abs=1e-5)
    assert errors[1023] == pytest.approx(-0.25, abs=1e-5)
    key, magnitude = worst(errors)
    assert 101 <= key <= 511 and magnitude == pytest.approx(0.75, abs=1e-5)


def test_staircase_dnl(staircase):
    dnl = dnl_lsb(staircase, [(code, code + 1) for code in range(1023)], LSB)
    assert dnl[(100, 101)] == pytest.approx(-0.75, abs=1e-5)
    assert dnl[(511, 512)] == pytest.approx(0.5, abs=1e-5)
    others = [value for pair, value in dnl.items() if pair not in {(100, 101), (511, 512)}]
    assert worst(others)[1] < 1e-5
    assert worst(dnl) == ((100, 101), pytest.approx(0.75, abs=1e-5))


def test_staircase_endpoint(staircase):
    measured = endpoint_lsb(staircase)
    assert measured == pytest.approx(LSB * 1022.75 / 1023, abs=1e-11)
    dnl = dnl_lsb(staircase, [(511, 512)], measured)
    assert dnl[(511, 512)] == pytest.approx(1.5 * 1023 / 1022.75 - 1, abs=1e-5)


def test_staircase_same_figures_in_both_orders(tmp_path):
    levels = staircase_levels()
    figures = []
    for codes in (list(range(1024)), list(range(1023, -1, -1))):
        time, values = staircase_waveform(codes, levels)
        path = write_wrdata(tmp_path / "staircase.txt", ["time", "v(vout)"], [time, values])
        data = read_wrdata(path, ["v(vout)"])
        measured = {code: held_level(data["time"], data["v(vout)"], slot * SLOT + 0.4e-6, slot * SLOT + 0.95e-6)
                    for slot, code in enumerate(codes)}
        dnl = dnl_lsb(measured, [(code, code + 1) for code in range(1023)], LSB)
        figures.append((worst(code_errors_lsb(measured)), worst(dnl), endpoint_lsb(measured)))
    assert figures[0] == figures[1]


def test_staircase_window_on_the_wrong_edge_is_seen():
    levels = staircase_levels()
    codes = list(range(1024))
    time, values = staircase_waveform(codes, levels)
    # a window over the transition of code 512 reads part of code 511 and the glitch
    early = held_level(time, values, 512 * SLOT, 512 * SLOT + 0.2e-6)
    assert early == pytest.approx(levels[512] + 4.4375 * LSB, abs=TIGHT)


# ledger: rising_edges, frame_starts, circulation_fit, digit_residuals

PERIOD = 100e-9


def feedback_control(frames, stop, delay=8e-9, high=3.3, lead=1.5):
    """The integrator's feedback control for frames starting at the given clock edges.

    Low before the first frame, in Z1 and the first half of Z2 (lead periods) and in each C; high
    elsewhere, rising delay after its edge.
    """
    low = []
    for start in frames:
        low.append((start, start + lead * PERIOD))
        low += [(start + (5 + 5 * k) * PERIOD, start + (6 + 5 * k) * PERIOD) for k in range(4)]
    time = np.arange(0.0, stop, 1e-9)
    values = np.full_like(time, high)
    values[time < frames[0] + delay] = 0.0
    for begin, end in low:
        values[(time >= begin + 2e-9) & (time < end + delay)] = 0.0
    return time, values


def test_rising_edges_interpolate_each_crossing():
    time = np.linspace(0.0, 1.0, 11)
    values = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0.0])
    assert rising_edges(time, values, 0.5).tolist() == pytest.approx([0.15, 0.55], abs=TIGHT)
    assert rising_edges(time, values, 0.25).tolist() == pytest.approx([0.125, 0.525], abs=TIGHT)
    assert rising_edges(time, -values, -0.5).tolist() == pytest.approx([0.35, 0.85], abs=TIGHT)


def test_frame_starts_known_edges():
    frames = [1.25e-6, 4.55e-6]
    time, control = feedback_control(frames, 8e-6)
    assert frame_starts(time, control, 1.65, PERIOD, 50e-9) == pytest.approx(frames, abs=1e-12)


def test_frame_starts_reads_the_clock_edge_before_a_late_rise():
    frames = [1.25e-6]
    time, control = feedback_control(frames, 4e-6, delay=60e-9)
    assert frame_starts(time, control, 1.65, PERIOD, 50e-9) == pytest.approx(frames, abs=1e-12)


def test_frame_starts_whole_low_z():
    # the same frames with the integrator at unity through both Z phases
    frames = [1.25e-6, 4.55e-6]
    time, control = feedback_control(frames, 8e-6, lead=2.0)
    assert frame_starts(time, control, 1.65, PERIOD, 50e-9, lead=2.0) == pytest.approx(frames, abs=1e-12)
    assert frame_starts(time, control, 1.65, PERIOD, 50e-9) == []


def test_frame_starts_rejects_a_missing_circulation():
    time, control = feedback_control([1.25e-6], 4e-6)
    # hold the control low through the third T4, as a frame cut short would
    control[(time > 1.25e-6 + 15 * PERIOD) & (time < 1.25e-6 + 17.5 * PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="no T4"):
        frame_starts(time, control, 1.65, PERIOD, 50e-9)


def test_frame_starts_rejects_garbled_control():
    time, control = feedback_control([1.25e-6], 4e-6)
    control[100] = math.nan
    with pytest.raises(MeasureError):
        frame_starts(time, control, 1.65, PERIOD, 50e-9)


def test_circulation_fit_known_constant_and_radix_error():
    before = np.array([0.001, -0.003, 0.01, 0.2, -0.4])
    after = 4 * (1 - 2e-3) * before + 5e-4
    constant, eps = circulation_fit(before, after)
    assert constant == pytest.approx(5e-4, abs=1e-12)
    assert eps == pytest.approx(2e-3, abs=1e-12)


def test_circulation_fit_sign_and_scale():
    before = np.array([0.0, 0.1, -0.2])
    constant, eps = circulation_fit(before, 4 * (1 + 1e-3) * before - 3e-4)
    assert constant == pytest.approx(-3e-4, abs=1e-12)
    assert eps == pytest.approx(-1e-3, abs=1e-12)
    constant, eps = circulation_fit(before, 2 * 4 * (1 + 1e-3) * before - 3e-4)
    assert eps == pytest.approx(-1.002, abs=1e-9)


def test_circulation_fit_order_does_not_matter():
    before = np.array([0.02, -0.1, 0.3, 0.0])
    after = 4 * (1 - 5e-4) * before + 1e-4 + np.array([1e-6, -2e-6, 0.0, 3e-6])
    forward = circulation_fit(before, after)
    backward = circulation_fit(before[::-1], after[::-1])
    assert forward == pytest.approx(backward, abs=1e-15)


@pytest.mark.parametrize("before, after", [
    ([0.1], [0.4]),
    ([0.1, 0.1], [0.4, 0.4]),
    ([0.1, 0.2], [0.4]),
    ([0.1, math.nan], [0.4, 0.8]),
    (["0.1", "0.2"], [0.4, 0.8]),
])
def test_circulation_fit_rejects(before, after):
    with pytest.raises(MeasureError):
        circulation_fit(before, after)


def test_digit_residuals_known_unit_and_departures():
    null = np.array([1e-4, -2e-3, 5e-5, 0.0, 3e-4])
    digits = np.array([1, 2, 0, -1, -2])
    word = null + digits * 1.953e-3
    word[1] += 4e-6
    unit, residuals = digit_residuals(word, null, digits)
    assert unit == pytest.approx(1.953e-3 + 8e-6 / 10, abs=1e-12)
    assert residuals[1] == pytest.approx(4e-6 - 2 * 8e-7, abs=1e-12)
    assert residuals[2] == pytest.approx(0.0, abs=1e-15)


def test_digit_residuals_zero_digit_keeps_its_whole_difference():
    digits = [1, 0, -1]
    unit, residuals = digit_residuals([2e-3, 7e-6, -2e-3], [0.0, 0.0, 0.0], digits)
    assert unit == pytest.approx(2e-3, abs=1e-15)
    assert residuals[1] == pytest.approx(7e-6, abs=1e-15)


def test_digit_residuals_sign_of_the_unit_follows_the_steps():
    unit, _ = digit_residuals([-2e-3, -4e-3], [0.0, 0.0], [1, 2])
    assert unit == pytest.approx(-2e-3, abs=1e-15)


def test_digit_residual_worst_in_both_orders():
    digits = np.array([1, 2, -1, -2])
    null = np.zeros(4)
    word = digits * 2e-3 + np.array([3e-6, 0.0, -5e-6, 0.0])
    _, forward = digit_residuals(word, null, digits)
    _, backward = digit_residuals(word[::-1], null[::-1], digits[::-1])
    assert worst(forward)[1] == pytest.approx(worst(backward)[1], abs=1e-15)
    assert worst(forward)[1] == pytest.approx(5e-6 + 2e-6 / 10 * 0, abs=1e-6)


@pytest.mark.parametrize("word, null, digits", [
    ([1e-3, 2e-3], [0.0, 0.0], [0, 0]),
    ([1e-3, 2e-3], [0.0], [1, 2]),
    ([1e-3, math.inf], [0.0, 0.0], [1, 2]),
    ([1e-3, 2e-3], [0.0, 0.0], [1, 1.5]),
    ([1e-3, -1e-3], [0.0, 0.0], [1, 1]),
])
def test_digit_residuals_rejects(word, null, digits):
    with pytest.raises(MeasureError):
        digit_residuals(word, null, digits)


def test_frame_starts_passes_over_a_rest_state_before_the_first_frame():
    frames = [1.25e-6]
    time, control = feedback_control(frames, 4e-6)
    # four rest clocks with the control high, right before the first frame's Z
    control[(time >= 0.85e-6 + 8e-9) & (time < 1.25e-6 + 2e-9)] = 3.3
    assert frame_starts(time, control, 1.65, PERIOD, 50e-9) == pytest.approx(frames, abs=1e-12)


CASES = ROOT / "tests" / "cases"


def test_wiring_capacitance_sums_each_node_in_both_orders():
    forward = wiring_capacitance(CASES / "core_extracted.spice", ["a", "b"])
    backward = wiring_capacitance(CASES / "core_extracted.spice", ["b", "a"])
    for totals in (forward, backward):
        assert totals["a"] == pytest.approx(3.5e-15, rel=1e-9)
        assert totals["b"] == pytest.approx(2.0e-15, rel=1e-9)


@pytest.mark.parametrize("name", [
    "core_extracted_garbled.spice",
    "core_extracted_truncated.spice",
    "core_extracted_no_b.spice",
    "no_such_netlist.spice",
])
def test_wiring_capacitance_rejects(name):
    with pytest.raises(MeasureError):
        wiring_capacitance(CASES / name, ["a", "b"])
