"""Measurements on ngspice wrdata waveforms of the DAC benches."""

import math
import re
from pathlib import Path

import numpy as np

CODES = 1024
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = {"nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity", "+infinity"}
# an instant computed as a sum of floats may overshoot the last time point by a few ulps
_END_SLACK = 1e-9


class MeasureError(Exception):
    """A waveform or a set of levels that cannot give a trustworthy figure."""


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict name -> numpy array holding "time" and every requested name.
    """
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is truncated (no newline at the end)")
    lines = text.split("\n")[:-1]
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: header does not start with time: {lines[0]!r}")
    lowered = [name.lower() for name in header]
    if lowered.count("time") > 1:
        raise MeasureError(f"{path}: time appears more than once; set wr_singlescale")
    columns = {}
    for name in ["time", *names]:
        hits = [index for index, entry in enumerate(lowered) if entry == name.lower()]
        if not hits:
            raise MeasureError(f"{path}: header lacks {name!r}; it has {header}")
        if len(hits) > 1:
            raise MeasureError(f"{path}: header holds {name!r} more than once")
        columns[name] = hits[0]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(tokens)} columns, the header {len(header)}")
        rows.append([_number(token, path, number) for token in tokens])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows, dtype=float)
    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        bad = int(np.argmax(step <= 0)) + 3
        raise MeasureError(f"{path}: time does not increase at line {bad}")
    return {name: data[:, index].copy() for name, index in columns.items()}


def _number(token, path, line):
    """One finite number of a wrdata row."""
    if token.lower() in _NOT_FINITE:
        raise MeasureError(f"{path}: line {line} holds {token!r}")
    if not _NUMBER.fullmatch(token):
        raise MeasureError(f"{path}: line {line} holds a non-numeric token {token!r}")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {line} holds {token!r}, out of range")
    return value


def _array(values, what):
    """A one-dimensional array of finite floats."""
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if raw.size and raw.dtype.kind not in "iuf":
        raise MeasureError(f"{what} is not numeric: {values!r}")
    array = raw.astype(float)
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or inf")
    return array


def _scalar(value, what):
    """One finite float."""
    if isinstance(value, (str, bytes, bool, np.bool_)):
        raise MeasureError(f"{what} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


def _positive(value, what):
    """One finite float above zero."""
    number = _scalar(value, what)
    if number <= 0:
        raise MeasureError(f"{what} must be positive, got {number!r}")
    return number


def _waveform(time, values):
    """Checked time and value arrays of one waveform."""
    time = _array(time, "time")
    values = _array(values, "values")
    if len(time) != len(values):
        raise MeasureError(f"time has {len(time)} points, values {len(values)}")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least 2 points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase strictly")
    return time, values


def _inside(time, instants):
    """Raise unless every instant lies within the waveform."""
    slack = _END_SLACK * (time[-1] - time[0])
    early = instants < time[0] - slack
    late = instants > time[-1] + slack
    if np.any(early) or np.any(late):
        bad = instants[early | late][0]
        raise MeasureError(f"instant {bad!r} lies outside the waveform [{time[0]!r}, {time[-1]!r}]")


def sample(time, values, at):
    """Value at one instant or an array of instants, linearly interpolated.

    Raises for any instant outside the waveform; it never clamps to an end.
    """
    time, values = _waveform(time, values)
    scalar = np.ndim(at) == 0
    instants = _array(np.atleast_1d(at), "instant")
    if instants.size == 0:
        raise MeasureError("no instant to sample at")
    _inside(time, instants)
    result = np.interp(instants, time, values)
    return float(result[0]) if scalar else result


def held_level(time, values, start, stop):
    """Time-weighted mean of the waveform over the window [start, stop]."""
    time, values = _waveform(time, values)
    start = _scalar(start, "window start")
    stop = _scalar(stop, "window stop")
    if stop <= start:
        raise MeasureError(f"window [{start!r}, {stop!r}] is empty or reversed")
    _inside(time, np.array([start, stop]))
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    levels = np.interp(points, time, values)
    area = np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2)
    return float(area / (stop - start))


def _is_code(code):
    """True for an integer code (bool excluded)."""
    return isinstance(code, (int, np.integer)) and not isinstance(code, bool)


def _levels(levels):
    """Checked dict code -> volts."""
    if not isinstance(levels, dict):
        raise MeasureError("levels must be a dict code -> volts")
    if not levels:
        raise MeasureError("no levels")
    checked = {}
    for code, volts in levels.items():
        if not _is_code(code):
            raise MeasureError(f"code {code!r} is not an integer")
        if not 0 <= code < CODES:
            raise MeasureError(f"code {code!r} is outside 0..{CODES - 1}")
        checked[int(code)] = _scalar(volts, f"level of code {code}")
    return checked


def code_errors_lsb(levels, vref=2.0, vzero=0.5):
    """Signed error of each level against vzero + code x vref/1024, in LSB."""
    levels = _levels(levels)
    lsb = _positive(vref, "vref") / CODES
    vzero = _scalar(vzero, "vzero")
    return {code: (volts - (vzero + code * lsb)) / lsb for code, volts in levels.items()}


def endpoint_lsb(levels):
    """Measured LSB in volts, (v[1023] - v[0]) / 1023."""
    levels = _levels(levels)
    for code in (0, CODES - 1):
        if code not in levels:
            raise MeasureError(f"code {code} is missing")
    return (levels[CODES - 1] - levels[0]) / (CODES - 1)


def dnl_lsb(levels, pairs, lsb):
    """Signed DNL of each (c, c+1) pair, (v[c+1] - v[c]) / lsb - 1."""
    levels = _levels(levels)
    lsb = _positive(lsb, "lsb")
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no code pairs")
    result = {}
    for pair in pairs:
        try:
            low, high = pair
        except (TypeError, ValueError):
            raise MeasureError(f"pair {pair!r} is not two codes") from None
        if not (_is_code(low) and _is_code(high)) or high != low + 1:
            raise MeasureError(f"pair {pair!r} is not (c, c+1)")
        for code in (low, high):
            if code not in levels:
                raise MeasureError(f"code {code!r} of pair {pair!r} is missing")
        result[(int(low), int(high))] = (levels[high] - levels[low]) / lsb - 1
    return result


def worst(values):
    """Entry of largest magnitude of a dict or a sequence, as (key or index, magnitude).

    Ties go to the smallest key, so the answer does not depend on the order.
    """
    if isinstance(values, dict):
        items = list(values.items())
    else:
        try:
            items = list(enumerate(values))
        except TypeError:
            raise MeasureError("values must be a dict or a sequence") from None
    if not items:
        raise MeasureError("nothing to pick the worst of")
    magnitudes = [abs(_scalar(value, f"entry {key!r}")) for key, value in items]
    largest = max(magnitudes)
    keys = [key for (key, _), magnitude in zip(items, magnitudes) if magnitude == largest]
    try:
        key = min(keys)
    except TypeError:
        key = keys[0]
    return key, largest


def unit_spread_pct(charges):
    """Spread of the unit charges, (max - min) / |mean| x 100."""
    if isinstance(charges, dict):
        raise MeasureError("charges must be a sequence, not a dict")
    charges = _array(charges, "charges")
    if charges.size < 2:
        raise MeasureError("at least two unit charges are needed")
    if np.any(charges > 0) and np.any(charges < 0):
        raise MeasureError("unit charges have mixed signs")
    mean = float(np.mean(charges))
    if mean == 0:
        raise MeasureError("unit charges have a zero mean")
    return float((np.max(charges) - np.min(charges)) / abs(mean) * 100)


def settle_error_lsb(time, values, t_change, delay, final, lsb):
    """Error |v(t_change + delay) - final| in LSB, sampled delay after the change."""
    t_change = _scalar(t_change, "t_change")
    delay = _scalar(delay, "delay")
    if delay < 0:
        raise MeasureError(f"delay {delay!r} samples before the change")
    final = _scalar(final, "final")
    lsb = _positive(lsb, "lsb")
    return abs(sample(time, values, t_change + delay) - final) / lsb


def drift_lsb(time, values, instants, lsb):
    """Largest |v(instant) - v(first instant)| over increasing instants, in LSB."""
    lsb = _positive(lsb, "lsb")
    instants = _array(instants, "instants")
    if instants.size < 2:
        raise MeasureError("at least two instants are needed")
    if np.any(np.diff(instants) <= 0):
        raise MeasureError("instants must increase")
    levels = sample(time, values, instants)
    return float(np.max(np.abs(levels - levels[0])) / lsb)


def rising_edges(time, values, threshold):
    """Instants at which the waveform crosses threshold going up, linearly interpolated."""
    time, values = _waveform(time, values)
    threshold = _scalar(threshold, "threshold")
    above = values > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = values[starts], values[starts + 1]
    return time[starts] + (threshold - low) / (high - low) * (time[starts + 1] - time[starts])


def circulation_fit(before, after, radix=4):
    """Constant and radix error of the x4 circulations, from the running sum before and after each.

    Sums are taken against the integrator's empty level; after = radix (1 - eps) before + constant.
    Returns (constant, eps) by least squares over every circulation given.
    """
    before = _array(before, "sums before")
    after = _array(after, "sums after")
    if before.size != after.size:
        raise MeasureError(f"{before.size} sums before, {after.size} after")
    if before.size < 2:
        raise MeasureError("at least two circulations are needed")
    if np.ptp(before) <= 1e-9 * max(1.0, float(np.max(np.abs(before)))):
        raise MeasureError("every circulation starts from the same sum: the radix error is not observable")
    radix = _positive(radix, "radix")
    excess = after - radix * before
    matrix = np.column_stack([np.ones_like(before), -radix * before])
    (constant, eps), *_ = np.linalg.lstsq(matrix, excess, rcond=None)
    return float(constant), float(eps)


def digit_residuals(word_steps, null_steps, digits):
    """Unit step and each digit's departure from it, from a word's digit steps against the null word's.

    A digit step is the change over its U1, U2 and Td; the null word's step is the idle charge of the
    same events. Returns (unit, residuals), the unit fitted by least squares over the digits that are not
    zero, residuals[j] = word - null - digit x unit (a zero digit's residual is its whole difference).
    """
    word_steps = _array(word_steps, "word steps")
    null_steps = _array(null_steps, "null steps")
    digits = _array(digits, "digits")
    if not (word_steps.size == null_steps.size == digits.size):
        raise MeasureError(f"{word_steps.size} word steps, {null_steps.size} null steps, {digits.size} digits")
    if np.any(digits != np.round(digits)):
        raise MeasureError(f"digits must be whole numbers: {digits.tolist()}")
    if not np.any(digits):
        raise MeasureError("every digit is zero: no unit to fit")
    difference = word_steps - null_steps
    unit = float(np.dot(digits, difference) / np.dot(digits, digits))
    if unit == 0:
        raise MeasureError("the fitted unit is zero")
    return unit, difference - digits * unit


def frame_starts(time, control, threshold, period, first_edge, circulations=4, lead=1.5):
    """Clock edges that start each conversion frame, found from a control of the integrator.

    The control (the complement of the integrator's unity switch) is low from the frame's first edge
    for lead periods (Z1 and the first half of Z2) and high through the rest of Z2 and the first
    digit's U1, U2 and Td; it then drops for one phase (C) before each circulation's T4, every five
    phases. Every rise lags its edge by the same switch delay, so the spacing of two rises is exact: a
    rise followed by the next one 6 - lead periods later starts a frame (T4 follows T4 after five, and a
    rest state or the last T4 of a frame is followed by no rise that soon). The frame starts at the
    whole clock period lead periods before the rise, and its T4 rises are checked.
    """
    time, control = _waveform(time, control)
    period = _positive(period, "period")
    first_edge = _scalar(first_edge, "first edge")
    lead = _positive(lead, "lead")
    rises = rising_edges(time, control, threshold)
    starts = []
    for rise, following in zip(rises[:-1], rises[1:]):
        if abs(following - rise - (6.0 - lead) * period) > 0.25 * period:
            continue
        start = first_edge + math.floor((rise - first_edge - lead * period) / period) * period
        for k in range(circulations):
            expected = start + (6 + 5 * k) * period
            if not np.any((rises >= expected) & (rises < expected + period)):
                raise MeasureError(f"frame from {start!r}: no T4 in the clock period from {expected!r}")
        starts.append(start)
    return starts


_CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _capacitance(token, path, line):
    """A capacitor's value: a plain number or one with a SPICE scale letter (f, p, n, u, m)."""
    scale = 1.0
    if token and token[-1].lower() in _SPICE_SCALE and _NUMBER.fullmatch(token[:-1]):
        token, scale = token[:-1], _SPICE_SCALE[token[-1].lower()]
    value = _number(token, path, line) * scale
    if value < 0:
        raise MeasureError(f"{path}: line {line} holds a negative capacitance")
    return value


def wiring_capacitance(path, nodes):
    """Total capacitance of the C elements on each node of an extracted netlist, in farads.

    A capacitor between two of the nodes counts on both. Every C line must read name, node, node,
    value; the netlist must end its subcircuit, and each node must carry some capacitance.
    """
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such netlist")
    text = Path(path).read_text(errors="replace")
    totals = {node: 0.0 for node in nodes}
    found = {node: 0 for node in nodes}
    ended = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.lower().startswith(".ends"):
            ended = True
        if not line or line[0] in "*+." or line[0].lower() != "c":
            continue
        match = _CAPACITOR.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not a two-node capacitor: {line!r}")
        value = _capacitance(match.group(4), path, number)
        for node in {match.group(2), match.group(3)}:
            if node in totals:
                totals[node] += value
                found[node] += 1
    if not ended:
        raise MeasureError(f"{path}: the subcircuit does not end (.ends missing)")
    empty = [node for node in nodes if not found[node]]
    if empty:
        raise MeasureError(f"{path}: no capacitor on {', '.join(empty)}")
    return totals
