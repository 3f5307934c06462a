"""Edge, time-error and waveform measurements on ngspice output."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(time, value, level):
    """Times where value rises through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform too short or of unequal lengths")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def time_errors(ref_edges, div_edges, period):
    """t_DIV - t_REF for every REF edge, paired with the nearest DIV edge.

    Each REF edge must find exactly one DIV edge within half a reference period, so that a
    missing or extra edge fails rather than reading as a large error.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no REF or no DIV edges")
    errors = []
    for t_ref in ref_edges:
        near = div_edges[np.abs(div_edges - t_ref) < period / 2]
        if near.size != 1:
            raise MeasureError(f"REF edge at {t_ref:.4e} s has {near.size} DIV edges near it")
        errors.append(near[0] - t_ref)
    return np.array(errors)


def peak_to_peak(values, last=None):
    values = np.asarray(values, dtype=float)
    if last is not None:
        if values.size < last:
            raise MeasureError(f"{values.size} values, {last} needed")
        values = values[-last:]
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


def edges_between(edges, marks):
    """How many edges fall between each pair of consecutive marks."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasureError("fewer than two marks")
    return np.diff(np.searchsorted(edges, marks))


def bus_value(bits, vdd):
    """Integer value of a bus given as logic voltages, MSB first."""
    value = 0
    for bit in bits:
        level = np.asarray(bit, dtype=float) / vdd
        if np.any((level > 0.25) & (level < 0.75)):
            raise MeasureError("bus bit between levels")
        value = 2 * value + (level >= 0.5).astype(int)
    return value


def sample_at(time, value, instants):
    """Waveform values just before each instant."""
    index = np.searchsorted(time, instants) - 1
    if np.any(index < 0):
        raise MeasureError("sample before the waveform starts")
    return np.asarray(value)[index]


def frequency(edges):
    """Mean frequency of a run of rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges, at least 3 needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges not in time order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_offset_pct(edges, start, stop, reference):
    """Mean frequency of the rising edges from start to stop against a reference, in %."""
    if not (np.isfinite(reference) and reference > 0):
        raise MeasureError(f"reference frequency {reference!r} is not a positive number")
    if not start < stop:
        raise MeasureError("empty frequency window")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    return float(100 * (frequency(inside) / reference - 1))


def code_step(error, code, centre=64):
    """Time a detector code step from one error and the code read for it.

    The step comes out negative when the code reads the other side of the centre.
    """
    if not (np.isfinite(error) and np.isfinite(code)):
        raise MeasureError("error or code is not a number")
    if code == centre:
        raise MeasureError(f"code {code} at the centre gives no step")
    return float(error / (code - centre))


def mean_between(time, value, start, stop):
    """Time average of a waveform from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop:
        raise MeasureError("empty averaging window")
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasureError("fewer than two points in the averaging window")
    return float(np.trapezoid(value[span], time[span]) / (time[span][-1] - time[span][0]))


def trace_mismatch_pct(measured, model, cycles):
    """Largest difference of two time-error traces over their first `cycles` values, in % of
    the model's initial step.

    Both traces are one value a reference cycle from the same start, so they are compared as
    phase traces and never code by code.
    """
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if cycles < 2:
        raise MeasureError("a trace comparison needs two or more cycles")
    if measured.size < cycles or model.size < cycles:
        raise MeasureError(f"traces of {measured.size} and {model.size} values, {cycles} needed")
    measured, model = measured[:cycles], model[:cycles]
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("a trace value is not a number")
    if model[0] == 0:
        raise MeasureError("the model trace starts without a step")
    return float(100 * np.max(np.abs(measured - model)) / abs(model[0]))


def falling_edges(time, value, level):
    """Times where value falls through level, by linear interpolation."""
    return rising_edges(time, -np.asarray(value, dtype=float), -level)


def read_raw(path):
    """Vectors of a real ngspice binary raw file, by lower-case name (the first is time)."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = blob[:marker].decode("latin1").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:") and count:
            names = [row.split()[1].lower() for row in header[index + 1:index + 1 + count]
                     if len(row.split()) > 1]
    if not count or not points or len(names) != count:
        raise MeasureError(f"{path}: header incomplete")
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64)
    if data.size < count * points:
        raise MeasureError(f"{path}: {data.size} values for {count} x {points}")
    data = data[:count * points].reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}
