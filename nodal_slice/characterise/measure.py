# Waveform measurements

import math

import numpy as np

from ..simulate import spice


class MeasureError(RuntimeError):
    """A waveform is missing or garbled, or a level is never crossed."""


class UnsettledError(MeasureError):
    """An output still moves at the end of its window."""


def read_waveforms(path, wanted):
    """Columns of a wrdata file (one time scale, vector names on the first line)."""
    try:
        columns = spice.read_wrdata(path, wanted)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from error
    check(columns["time"], *(columns[name.lower()] for name in wanted))
    return columns


def check(time, *values):
    """Finite samples on a rising time scale."""
    for column in (time,) + values:
        if len(column) != len(time):
            raise MeasureError("waveforms of unequal length")
        if not np.all(np.isfinite(column)):
            raise MeasureError("a sample is not a finite number")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise from sample to sample")


def crossing(time, values, level, rising, start=0.0, stop=math.inf):
    """First time in [start, stop] at which the waveform passes level in the given direction."""
    check(time, values)
    offset = values - level
    if rising:
        found = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        found = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    for index in found:
        moment = time[index] + (time[index + 1] - time[index]) * offset[index] / (offset[index] - offset[index + 1])
        if start <= moment <= stop:
            return float(moment)
    edge = "rise" if rising else "fall"
    raise MeasureError(f"no {edge} through {level:.4g} between {start:.4g} s and {stop:.4g} s")


def delay(time, source, target, vdd, source_rising, target_rising, start, stop, pct=50):
    """Time from the source crossing pct of vdd to the target crossing it."""
    level = vdd * pct / 100
    begin = crossing(time, source, level, source_rising, start, stop)
    end = crossing(time, target, level, target_rising, start, stop)
    return end - begin


def transition(time, values, vdd, rising, start, stop, lower=10, upper=90):
    """Time between the lower and upper threshold crossings of one edge."""
    first, second = (lower, upper) if rising else (upper, lower)
    begin = crossing(time, values, vdd * first / 100, rising, start, stop)
    end = crossing(time, values, vdd * second / 100, rising, begin, stop)
    return end - begin


def integral(time, values, start, stop):
    """Trapezoid integral over [start, stop], the ends interpolated."""
    check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points))


def energy(time, current, vdd, start, stop):
    """Energy drawn from a supply at vdd over a window."""
    return vdd * integral(time, current, start, stop)


def capacitance(time, current, swing, start, stop):
    """Charge into a pin over a window divided by its signed swing."""
    value = integral(time, current, start, stop) / swing
    if value <= 0:
        raise MeasureError(f"pin charge {value * swing:.4g} C has the wrong sign for a swing of {swing:g} V")
    return value


def static_power(figures, states, prefix="leakage"):
    """Power drawn from every source in each input state, from the printed figures (leakage_sN)."""
    found = {}
    for index in range(states):
        name = f"{prefix}_s{index}"
        if name not in figures:
            raise MeasureError(f"{name} missing from the log")
        power = figures[name]
        if not math.isfinite(power) or power < 0:
            raise MeasureError(f"{name} is {power!r}, not a power drawn by the cell")
        found[index] = power
    return found


def settled(time, values, level, stop, span, band):
    """The output stays within band of level over the last span of a window ending at stop (s, V)."""
    inside = (time >= stop - span) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample in the last {span * 1e9:g} ns before {stop * 1e9:.4g} ns")
    end = float(np.interp(stop, time, values))
    gap = max(float(np.max(np.abs(values[inside] - level))), abs(end - level))
    if gap > band:
        raise UnsettledError(f"output {gap * 1e3:.3g} mV off {level:g} V in the last {span * 1e9:g} ns of the "
                           f"window ending at {stop * 1e9:.4g} ns, more than {band * 1e3:g} mV; the window "
                           "is too short for this cell")
    return gap
