"""Waveform measurements shared by the loop and ring benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or file that can't give the asked figure."""


# RAW FILES

def read_raw(path):
    """ngspice binary raw file of a real analysis, as {vector name: array}."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").split("\n")
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size < count * points:
        raise MeasureError(f"{path}: cut off at {data.size // max(count, 1)} of {points} points")
    table = data[: count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# EDGES

def crossings(time, value, level=0.0, edge="rise"):
    """Times where value passes level, interpolated linearly between points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    below, above = value[:-1] < 0, value[1:] >= 0
    if edge == "rise":
        index = np.nonzero(below & above)[0]
    elif edge == "fall":
        index = np.nonzero(~below & ~above)[0]
    elif edge == "both":
        index = np.nonzero(below == above)[0]
    else:
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    step = value[index + 1] - value[index]
    share = np.where(step != 0, -value[index] / np.where(step != 0, step, 1), 0.0)
    return time[index] + share * (time[index + 1] - time[index])


def phase_at(edges, moments):
    """Cycle count of a clock at each moment: whole cycles since its first edge plus the share of the current one."""
    edges = np.asarray(edges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if edges.size < 2:
        raise MeasureError("a clock needs two edges or more")
    if np.any(moments < edges[0]) or np.any(moments > edges[-1]):
        raise MeasureError("a moment lies outside the clock's edges")
    index = np.clip(np.searchsorted(edges, moments, side="right") - 1, 0, edges.size - 2)
    return index + (moments - edges[index]) / (edges[index + 1] - edges[index])


def cycles_per_ref(ring_edges, ref_edges, count):
    """Ring cycles per reference cycle over the last count reference periods."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < count + 1:
        raise MeasureError(f"{ref_edges.size} reference edges, fewer than {count + 1}")
    span = phase_at(ring_edges, ref_edges[[-count - 1, -1]])
    return (span[1] - span[0]) / count


def offsets(ring_edges, ref_edges):
    """Ref edge minus the nearest ring edge, for every reference edge inside the ring's run."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    inside = ref_edges[(ref_edges > ring_edges[0]) & (ref_edges < ring_edges[-1])]
    if inside.size == 0:
        raise MeasureError("no reference edge inside the ring's run")
    index = np.searchsorted(ring_edges, inside)
    before, after = ring_edges[index - 1], ring_edges[index]
    return np.where(inside - before <= after - inside, inside - before, inside - after), inside


def unwrap_offsets(values, period):
    """Remove whole-period jumps from a sequence of offsets, so a slip shows as a step and not as a small wander."""
    values = np.asarray(values, dtype=float)
    jumps = np.round(np.diff(values) / period)
    return values - period * np.concatenate([[0.0], np.cumsum(jumps)])


def wander(values, count):
    """Peak-to-peak of the last count values."""
    values = np.asarray(values, dtype=float)
    if values.size < count:
        raise MeasureError(f"{values.size} values, fewer than {count}")
    tail = values[-count:]
    return float(tail.max() - tail.min())


def settle_time(times, values, final, tolerance):
    """First time after which every value stays within tolerance of final; the start time if all do."""
    times = np.asarray(times, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(values, dtype=float) - final) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError("the last value is still outside the tolerance")
    return float(times[outside[-1] + 1])


# SPECTRUM AND POWER

def spur_dbc(edges, offset_hz, harmonics=1, trend=1):
    """Largest phase-modulation sideband at multiples of offset_hz, from edge times over whole offset periods.

    Each edge's deviation from a polynomial of degree trend through all edges is the phase error; a
    straight line removes the frequency, and a second degree also the drift of a loop still settling.
    A tone of peak deviation beta radians gives sidebands of (beta / 2) squared against the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8:
        raise MeasureError("too few edges for a spectrum")
    duration = edges[-1] - edges[0]
    periods = duration * offset_hz
    if periods < 1 or abs(periods - round(periods)) > 0.05:
        raise MeasureError(f"the edges span {periods:.3f} periods of the offset, not a whole number")
    index = np.arange(edges.size)
    line = np.polyfit(index, edges, trend)
    deviation = edges - np.polyval(line, index)
    carrier = 1.0 / np.polyval(np.polyder(line), index.mean())
    worst = -math.inf
    for harmonic in range(1, harmonics + 1):
        tone = np.exp(-2j * math.pi * harmonic * offset_hz * (edges[:-1] - edges[0]))
        amplitude = 2 * abs(np.sum(deviation[:-1] * tone)) / (edges.size - 1)
        beta = 2 * math.pi * carrier * amplitude
        worst = max(worst, 20 * math.log10(max(beta / 2, 1e-30)))
    return worst


def mean_power(time, volts, current, start, stop):
    """Average power that a source delivers between start and stop, from its branch current (ngspice sign)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(-volts * np.trapezoid(values, grid) / (stop - start))
