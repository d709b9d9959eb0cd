"""Figures of the whole-macro transient: wake time, bitstream mean, power and DAC timing."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError("a waveform and its time axis differ in length")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("a waveform holds a value that is not a number")
        out.append(wave)
    return (time, *out)


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses level in one direction, linearly interpolated."""
    time, wave = _checked(time, wave)
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, wave, level, rising=True, after=-np.inf, what="signal"):
    found = crossings(time, wave, level, rising)
    found = found[found > after]
    if not found.size:
        raise MeasureError(f"{what} never {'rises' if rising else 'falls'} through {level:g} V")
    return found[0]


def wake_us(time, pd, valid, vdd):
    """PD release (falling) to VALID rising, at half the supply."""
    release = first_crossing(time, pd, vdd / 2, rising=False, what="PD")
    ready = first_crossing(time, valid, vdd / 2, rising=True, after=release, what="VALID")
    return (ready - release) * 1e6


def bits(time, dout, clk, vdd, after, count):
    """DOUT at the first count rising CLK edges after the given time, as 0 and 1."""
    time, dout, clk = _checked(time, dout, clk)
    edges = crossings(time, clk, vdd / 2, rising=True)
    edges = edges[edges > after]
    if edges.size < count:
        raise MeasureError(f"only {edges.size} rising clock edges after {after * 1e6:.3f} us, {count} needed")
    edges = edges[:count]
    levels = np.interp(edges, time, dout)
    if np.any(np.abs(levels - vdd / 2) < 0.1 * vdd):
        raise MeasureError("DOUT is between levels at a sampling edge")
    return (levels > vdd / 2).astype(int)


def mean_error_pct(samples, expected):
    """Bitstream mean (bit 1 is +1, bit 0 is -1) against the input, in percent of full scale."""
    samples = np.asarray(samples)
    if not samples.size or not np.all((samples == 0) | (samples == 1)):
        raise MeasureError("a bitstream holds only 0 and 1 and is not empty")
    return abs(np.mean(2.0 * samples - 1.0) - expected) * 100.0


def average_power_uw(time, start, stop, sources):
    """Mean power that the sources deliver over [start, stop].

    sources: (volts, current) pairs, the current in ngspice's sense of a voltage source
    (positive into its positive terminal), so a source that delivers power has a negative current.
    """
    if not sources:
        raise MeasureError("no source to measure")
    if not stop > start:
        raise MeasureError("the power window is empty")
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for volts, current in sources:
        current = _checked(time, current)[1]
        total += -np.interp(grid, time, current) * (np.interp(grid, time, volts) if np.ndim(volts) else volts)
    return np.trapezoid(total, grid) / (stop - start) * 1e6


def dac_margins_ns(time, ph1, ph2, d, vdd, start=-np.inf):
    """Worst margins of the DAC timing over every move of D after start.

    opened: PH2 falling to D leaving its old level (10% of the swing), negative when D moves first.
    closed: D reaching its new level (90% of the swing) to PH1 rising, negative when PH1 comes first.
    Each move is held against the phase edge nearest to it.
    """
    time, ph1, ph2, d = _checked(time, ph1, ph2, d)
    falls = crossings(time, ph2, vdd / 2, rising=False)
    rises = crossings(time, ph1, vdd / 2, rising=True)
    leave = np.concatenate([crossings(time, d, 0.1 * vdd, True), crossings(time, d, 0.9 * vdd, False)])
    arrive = np.concatenate([crossings(time, d, 0.9 * vdd, True), crossings(time, d, 0.1 * vdd, False)])
    leave, arrive = np.sort(leave[leave > start]), np.sort(arrive[arrive > start])
    if not leave.size or not arrive.size:
        raise MeasureError("D never moves in the window")
    if not falls.size or not rises.size:
        raise MeasureError("a phase never switches")
    opened = min(moment - falls[np.argmin(np.abs(falls - moment))] for moment in leave)
    closed = min(rises[np.argmin(np.abs(rises - moment))] - moment for moment in arrive)
    return opened * 1e9, closed * 1e9
