"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    pass


EDGES = ("rise", "fall", "either")


def crossings(time, signal, level, edge="either"):
    """Times at which signal crosses level, linearly interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if time.shape != above.shape or time.ndim != 1:
        raise MeasureError("time and signal must be 1-D arrays of one length")

    # Find samples where the sign changes, counting a touch of the level once
    before, after = above[:-1], above[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    if edge == "rise":
        chosen = rising
    elif edge == "fall":
        chosen = falling
    else:
        chosen = rising | falling

    # Interpolate between the two samples around each crossing
    index = np.nonzero(chosen)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cross(time, signal, level, edge, after=None, before=None, nth=1, name="signal"):
    """Time of the nth crossing in (after, before)."""
    if nth < 1:
        raise ValueError("nth counts from 1")
    found = crossings(time, signal, level, edge)
    if after is not None:
        found = found[found > after]
    if before is not None:
        found = found[found < before]
    if len(found) < nth:
        window = f" after {after * 1e9:.3f} ns" if after is not None else ""
        if before is not None:
            window += f" before {before * 1e9:.3f} ns"
        raise MeasureError(
            f"{name} has {len(found)} {edge} crossings of {level:.4g}{window}, needs {nth}")
    return float(found[nth - 1])


def delay(time, trigger, trigger_level, trigger_edge, target, target_level, target_edge,
          after=None, before=None, names=("trigger", "target")):
    """Time from a trigger crossing to the next target crossing."""
    start = cross(time, trigger, trigger_level, trigger_edge, after, before, name=names[0])
    stop = cross(time, target, target_level, target_edge, start, before, name=names[1])
    return stop - start


def worst(values):
    """Name and value of the largest of named values (the slower delay, the higher energy)."""
    if not values:
        raise MeasureError("no values to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    name = max(values, key=values.get)
    return name, values[name]


def integrate(time, signal, start, stop):
    """Trapezoid integral of signal over [start, stop], interpolating at both ends."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def supply_charge(time, source_current, start, stop):
    """Charge a voltage source delivers over a window.

    ngspice gives a source's branch current as flowing into its positive
    terminal, so a source that feeds a load reads negative.
    """
    return -integrate(time, source_current, start, stop)


def supply_energy(time, source_current, vdd, start, stop):
    return supply_charge(time, source_current, start, stop) * vdd


def sample(time, signal, instants):
    """Signal values at the given instants, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(
            f"sample instants {instants.min():.4g} to {instants.max():.4g} s lie outside "
            f"the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, signal)


def decode(time, signal, instants, threshold):
    """Bits read at the instants: 1 above threshold, else 0."""
    return [int(value > threshold) for value in sample(time, signal, instants)]


def bit_errors(bits, expected):
    if len(bits) != len(expected):
        raise MeasureError(f"{len(bits)} bits read against {len(expected)} expected")
    return sum(int(bit != int(want)) for bit, want in zip(bits, expected))


def margins(time, signal, instants, expected, threshold):
    """Distance of each sample from threshold toward its expected side (negative if wrong)."""
    values = sample(time, signal, instants)
    if len(values) != len(expected):
        raise MeasureError(f"{len(values)} samples against {len(expected)} expected bits")
    sign = np.where(np.asarray(expected, dtype=int) == 1, 1.0, -1.0)
    return sign * (values - threshold)
