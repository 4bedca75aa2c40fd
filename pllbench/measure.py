import re
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")
NOT_NUMERIC = re.compile(r"[^0-9eE+\-.\s]")


class MeasurementError(ValueError):
    pass


# TABLES

def read_table(path, columns):
    """Read a file written by ngspice's wrdata into an array of shape (rows, columns)."""
    path = Path(path)
    if int(columns) != columns or columns < 1:
        raise MeasurementError(f"{path}: columns must be a positive whole number, got {columns}")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    rows = [(number, len(line.split())) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: the file is empty")

    # shape
    last_number = rows[-1][0]
    for number, count in rows:
        if count != columns:
            truncated = number == last_number and not text.endswith("\n")
            cause = "is truncated" if truncated else "has the wrong number of columns"
            raise MeasurementError(f"{path}: line {number} {cause} ({count} columns, expected {columns})")
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least 3 are needed")

    # values
    table = None
    if not NOT_NUMERIC.search(text):
        try:
            table = np.array(text.split(), dtype=float).reshape(len(rows), columns)
        except ValueError:
            table = None
    if table is None or not np.all(np.isfinite(table)):
        _raise_bad_value(path, lines)

    # scales
    for column in range(0, max(columns - 1, 1), 2):
        steps = np.diff(table[:, column])
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise MeasurementError(f"{path}: line {rows[row][0]}, column {column + 1} is a scale "
                                   f"that does not increase ({table[row - 1, column]:.10g} then {table[row, column]:.10g})")
    return table


def _raise_bad_value(path, lines):
    for number, line in enumerate(lines, 1):
        for column, field in enumerate(line.split(), 1):
            try:
                good = not NOT_NUMERIC.search(field) and np.isfinite(float(field))
            except ValueError:
                good = False
            if not good:
                raise MeasurementError(f"{path}: line {number}, column {column}: '{field}' is not a number")
    raise MeasurementError(f"{path}: a value is not a number")


# WINDOWS

# The decks write their stop time to five or six significant digits, so a window may end this share of its end time
# past the data
WINDOW_SLACK = 1e-4


def covered(time, start=None, stop=None):
    """The window's ends, the data's own where not given, once the data is known to cover the window."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasurementError("time must be 1-D, finite and at least 2 samples long")
    start = float(time[0] if start is None else start)
    stop = float(time[-1] if stop is None else stop)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasurementError(f"the window [{start:g}, {stop:g}] must be finite")
    if stop <= start:
        raise MeasurementError(f"the window [{start:g}, {stop:g}] is empty")

    # A table cut at a line boundary reads whole, so only its last time shows the cut
    slack = WINDOW_SLACK * max(abs(start), abs(stop))
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(f"the data from {time[0]:g} to {time[-1]:g} s does not cover the window "
                               f"[{start:g}, {stop:g}] s")
    return start, stop


# EDGES AND FREQUENCY

def _signal(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value must be 1-D of one length, got shapes {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasurementError("a signal needs at least 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the signal holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level in the direction of edge, interpolated between samples."""
    if edge not in EDGES:
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not np.isfinite(level):
        raise MeasurementError(f"level must be finite, got {level}")
    time, value = _signal(time, value)
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, edge="rise"):
    """Differences of successive crossings."""
    return np.diff(crossings(time, value, level, edge))


def _rising_inside(time, value, level, start, stop):
    edges = crossings(time, value, level, "rise")
    start, stop = covered(time, start, stop)
    return edges[(edges >= start) & (edges <= stop)]


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency over the whole cycles between the first and last rising crossing in [start, stop], a window
    that the data must cover."""
    edges = _rising_inside(time, value, level, start, stop)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising crossings of {level:g} in the window, at least 3 are needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


# SUPPLY SENSITIVITY

def static_sensitivity(supplies, frequencies):
    """Largest magnitude of the local slope of relative frequency against relative supply, in %/%."""
    supplies = np.asarray(supplies, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if supplies.ndim != 1 or supplies.shape != frequencies.shape:
        raise MeasurementError(f"{supplies.size} supplies against {frequencies.size} frequencies")
    if supplies.size < 2:
        raise MeasurementError("at least 2 points are needed")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("the points hold nan or inf")
    if np.any(frequencies <= 0):
        raise MeasurementError("every frequency must be positive")
    if np.any(supplies <= 0):
        raise MeasurementError("every supply must be positive")

    order = np.argsort(supplies, kind="stable")
    v, f = supplies[order], frequencies[order]
    if np.any(np.diff(v) == 0):
        raise MeasurementError("a supply is repeated")

    relative_frequency = np.diff(f) / ((f[:-1] + f[1:]) / 2)
    relative_supply = np.diff(v) / ((v[:-1] + v[1:]) / 2)
    return float(np.max(np.abs(relative_frequency / relative_supply)))


def dynamic_sensitivity(time, value, level, supply_amplitude, supply, start=None, stop=None):
    """Peak cycle-to-cycle frequency deviation under a supply tone, relative to the tone, in %/%, over a window that
    the data must cover."""
    if not (supply_amplitude > 0 and supply > 0):
        raise MeasurementError("supply amplitude and supply must be positive")
    edges = _rising_inside(time, value, level, start, stop)
    cycles = np.diff(edges)
    if cycles.size < 8:
        raise MeasurementError(f"{cycles.size} whole periods in the window, at least 8 are needed")
    cycle_frequency = 1 / cycles
    f0 = np.mean(cycle_frequency)
    peak = np.max(np.abs(cycle_frequency - f0))
    return float((peak / f0) / (supply_amplitude / supply))


# LOOP

def phase_errors(reference_edges, feedback_edges):
    """For each reference edge, the nearest feedback edge minus it, positive when the feedback is late."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.ndim != 1 or feedback.ndim != 1:
        raise MeasurementError("edges must be 1-D")
    if reference.size < 2:
        raise MeasurementError("at least 2 reference edges are needed")
    if feedback.size < 1:
        raise MeasurementError("there are no feedback edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("the edges hold nan or inf")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasurementError("edges must increase strictly")

    # nearest feedback edge
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    errors = np.where(np.abs(early) <= np.abs(late), early, late)

    half_period = (reference[-1] - reference[0]) / (reference.size - 1) / 2
    lost = np.flatnonzero(np.abs(errors) > half_period)
    if lost.size:
        first = lost[0]
        raise MeasurementError(f"{lost.size} reference edges have no feedback edge within half a period, "
                               f"the first at {reference[first]:g} s")
    return errors


def settling(errors, tolerance, hold):
    """First cycle from which every later error stays within tolerance of the final value, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise MeasurementError("errors must be 1-D")
    if int(hold) != hold or hold < 1:
        raise MeasurementError(f"hold must be a whole number of cycles, got {hold}")
    hold = int(hold)
    if not tolerance >= 0:
        raise MeasurementError(f"tolerance must not be negative, got {tolerance}")
    if errors.size < hold:
        raise MeasurementError(f"{errors.size} cycles, fewer than the hold of {hold}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("the errors hold nan or inf")

    final = np.mean(errors[-hold:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    first = int(outside[-1]) + 1 if outside.size else 0
    if errors.size - first < hold:
        return None
    return first


# CORNERS

def worst(values, kind):
    """The largest (kind "max") or smallest (kind "min") of the values."""
    if kind not in ("max", "min"):
        raise MeasurementError(f"kind must be 'max' or 'min', got {kind!r}")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("there are no values")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value is nan")
    return float(values.max() if kind == "max" else values.min())
