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


def average_power_uw(time, start, stop, supplies, references=()):
    """Mean power over [start, stop] that the supplies deliver, plus the magnitude of each reference's.

    supplies, references: (volts, current) pairs, the current in ngspice's sense of a voltage source
    (positive into its positive terminal), so a source that delivers power has a negative current.
    A reference pin that takes current in (VREFN) still costs its driver power, so each reference
    counts by the magnitude of its mean power.
    """
    if not supplies:
        raise MeasureError("no supply to measure")
    if not stop > start:
        raise MeasureError("the power window is empty")
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)

    def mean_power(volts, current):
        current = _checked(time, current)[1]
        power = -np.interp(grid, time, current) * (np.interp(grid, time, volts) if np.ndim(volts) else volts)
        return np.trapezoid(power, grid) / (stop - start)

    total = sum(mean_power(volts, current) for volts, current in supplies)
    total += sum(abs(mean_power(volts, current)) for volts, current in references)
    return total * 1e6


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


def dac_levels(time, v1, rst, ph2, vdd, count, smallest=0.01):
    """DAC level of each of the first count PH2 phases after RST falls, from the sign of V1's step.

    The first integrator predicts in PH1 and settles in PH2, so a cycle's step is V1's change
    from the end of the PH2 before it to the end of its own PH2. With a positive input below
    full scale, V1 rises in a cycle that integrates y = -1 and falls in one that integrates
    y = +1, so each level is minus the sign of that step. A step smaller than smallest (V)
    decides nothing and fails the measurement.
    """
    time, v1, rst, ph2 = _checked(time, v1, rst, ph2)
    release = first_crossing(time, rst, vdd / 2, rising=False, what="RST")
    rises = crossings(time, ph2, vdd / 2, rising=True)
    falls = crossings(time, ph2, vdd / 2, rising=False)
    rises = rises[rises > release][:count]
    if rises.size < count:
        raise MeasureError(f"only {rises.size} PH2 phases after RST falls, {count} needed")
    levels = []
    for rise in rises:
        before, after = falls[falls < rise], falls[falls > rise]
        if not before.size or not after.size:
            raise MeasureError("a PH2 phase after RST falls has no PH2 before it or no end in the run")
        step = np.interp(after[0], time, v1) - np.interp(before[-1], time, v1)
        if abs(step) < smallest:
            raise MeasureError(f"V1 moves only {step * 1e3:.2f} mV in a cycle after RST falls")
        levels.append(-1 if step > 0 else 1)
    return levels


def cycle_moments(time, clk, vdd, after, lead):
    """One sampling moment a cycle, lead before each rising clock edge, from after on."""
    edges = crossings(time, clk, vdd / 2)
    return edges[edges > after + lead] - lead


def samples_at(time, wave, moments):
    """The wave at the given moments, linearly interpolated; every moment must lie inside the run."""
    time, wave = _checked(time, wave)
    moments = np.asarray(moments, dtype=float)
    if not moments.size:
        raise MeasureError("no sampling moment")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasureError("a sampling moment lies outside the run")
    return np.interp(moments, time, wave)


def settle_index(samples, target, tolerance):
    """Index of the first sample from which every later one lies within tolerance of target.

    A record whose last sample is still outside gives its own length, so a level stuck away from
    its target never counts as settled.
    """
    samples = np.asarray(samples, dtype=float)
    if not samples.size or not np.all(np.isfinite(samples)):
        raise MeasureError("a settling record holds at least one number and nothing else")
    outside = np.nonzero(np.abs(samples - target) >= tolerance)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def bit_error(samples, expected):
    """How many bits the stream's count of ones lies from the count that the input asks for (signed)."""
    samples = np.asarray(samples)
    if not samples.size or not np.all((samples == 0) | (samples == 1)):
        raise MeasureError("a bitstream holds only 0 and 1 and is not empty")
    return float(np.sum(samples) - samples.size * (1 + expected) / 2)


def tian_loop_gain(va, ia, vb, ib):
    """Loop gain from the two runs of a Tian probe.

    va, ia: the probe node's voltage and the zero-volt source's current with the voltage injected;
    vb, ib: the same with the current injected.
    """
    va, ia, vb, ib = (np.asarray(wave, dtype=complex) for wave in (va, ia, vb, ib))
    if not (va.shape == ia.shape == vb.shape == ib.shape) or not va.size:
        raise MeasureError("the four probe vectors differ in length or are empty")
    return -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))


def phase_margin(frequency, loop):
    """Phase margin in degrees and crossover frequency of a loop gain whose magnitude falls through 1."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 2 or not np.all(np.isfinite(loop)):
        raise MeasureError("a loop gain needs a frequency axis of its own length and finite values")
    gain = 20 * np.log10(np.abs(loop))
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if not falls.size:
        raise MeasureError("the loop gain never falls through 0 dB")
    k = falls[0]
    share = gain[k] / (gain[k] - gain[k + 1])
    crossover = 10 ** (np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at = phase[k] + share * (phase[k + 1] - phase[k])
    # the probe formula gives a negative-feedback loop a phase near 0 at low frequency
    if abs(phase[0]) > 30:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, not near 0: no negative feedback")
    return float(180.0 + at), float(crossover)


def transfer_errors_pct(levels, steps, k, full_scale):
    """Charge-transfer error of each step, in percent of one full-scale reference step.

    levels: the integrator output read once a cycle; steps: s of the step between each level and
    the next (one fewer than levels). A step of s should move the output by k s full_scale.
    """
    levels = np.asarray(levels, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if levels.size < 2 or steps.size != levels.size - 1:
        raise MeasureError("transfer errors need one step fewer than levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(steps))) or not k * full_scale > 0:
        raise MeasureError("transfer errors need finite levels and a positive step scale")
    return 100 * np.abs(np.diff(levels) - k * steps * full_scale) / (k * full_scale)


def start_us(time, current, enable, tolerance=0.02, final_window=1e-6, least=1e-9):
    """Enable to the last moment the current lies outside the tolerance of its final value, in us.

    The final value is the mean over the last final_window of the run. A current that ends below
    least never started, and gives no figure.
    """
    time, current = _checked(time, current)
    current = np.abs(current)
    tail = time >= time[-1] - final_window
    if tail.sum() < 2 or time[-1] - final_window <= enable:
        raise MeasureError("the run ends too soon after the enable")
    final = float(np.mean(current[tail]))
    if final < least:
        raise MeasureError("the current never starts")
    after = time >= enable
    outside = np.nonzero(after & (np.abs(current - final) > tolerance * final))[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError("the current is still moving at the end of the run")
    return float((time[last + 1] - enable) * 1e6)


def window_mean(time, wave, start, stop):
    """Time-weighted mean of the wave over [start, stop], as ngspice's avg gives it."""
    time, wave = _checked(time, wave)
    if not stop > start:
        raise MeasureError("the averaging window is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError("the averaging window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


def window_min(time, wave, start, stop):
    """Lowest value of the wave over [start, stop], the ends interpolated."""
    time, wave = _checked(time, wave)
    if not stop > start or time[0] > start or time[-1] < stop:
        raise MeasureError("the window is empty or lies outside the run")
    inside = (time > start) & (time < stop)
    return float(min(np.interp([start, stop], time, wave).min(), wave[inside].min(initial=np.inf)))


def settle_us(time, wave, enable, band, final_window=1e-6):
    """Enable to the last moment the wave lies more than band from its final value, in us.

    The final value is the mean over the last final_window of the run, as in start_us, but the band
    is absolute, for a voltage that settles to a level.
    """
    time, wave = _checked(time, wave)
    tail = time >= time[-1] - final_window
    if tail.sum() < 2 or time[-1] - final_window <= enable:
        raise MeasureError("the run ends too soon after the enable")
    if not band > 0:
        raise MeasureError("a settling band is positive")
    final = float(np.mean(wave[tail]))
    outside = np.nonzero((time >= enable) & (np.abs(wave - final) > band))[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError("the level is still moving at the end of the run")
    return float((time[last + 1] - enable) * 1e6)


def settling_tail(time, out, sense, start, stop, least, high=0.2, low=0.02, lag=5e-9, step=0.1e-9):
    """Time constant of the output's exponential tail over [start, stop] and the sense node's share of it.

    The output's movement over the next lag, resampled every step, decays with the same time
    constant as the output and needs no final value. From the output's farthest point from its
    value at stop, the tail runs from where that movement first falls to high times its largest
    value until it falls below low times it or the window closes. The time constant comes from a
    straight-line fit of its log, the share is the slope of the sense node against the output over
    the same points. A window in which the output never lies least away from its value at stop
    gives None.
    """
    time, out, sense = _checked(time, out, sense)
    if not stop > start or time[0] > start or time[-1] < stop:
        raise MeasureError("the settling window is empty or lies outside the run")
    grid = np.arange(start, stop - lag, step)
    if grid.size < 20:
        raise MeasureError("the settling window holds fewer than 20 steps")
    wave, follower = np.interp(grid, time, out), np.interp(grid, time, sense)
    distance = np.abs(wave - np.interp(stop, time, out))
    top = int(np.argmax(distance))
    if distance[top] < least:
        return None
    movement = np.abs(wave - np.interp(grid + lag, time, out))
    peak = top + int(np.argmax(movement[top:]))

    # TAIL
    below_high = np.nonzero(movement[peak:] <= high * movement[peak])[0]
    if not below_high.size:
        raise MeasureError(f"the output never slows to {high:g} of its fastest movement")
    first = peak + int(below_high[0])
    below_low = np.nonzero(movement[first:] < low * movement[peak])[0]
    last = first + int(below_low[0]) if below_low.size else grid.size
    if last - first < 10:
        raise MeasureError(f"the tail after {grid[peak] * 1e9:.1f} ns holds fewer than 10 steps")

    # FIT
    tail = slice(first, last)
    slope, offset = np.polyfit(grid[tail], np.log(movement[tail]), 1)
    if not slope < 0:
        raise MeasureError("the output does not slow down")
    tau = -1 / slope
    misfit = np.max(np.abs(np.log(movement[tail]) - (slope * grid[tail] + offset)))
    if misfit > 0.1:
        raise MeasureError(f"the tail departs {misfit * 100:.0f}% from an exponential")
    if grid[last - 1] - grid[first] < tau:
        raise MeasureError(f"the tail spans less than its time constant of {tau * 1e9:.1f} ns")
    share = np.polyfit(wave[tail], follower[tail], 1)[0]
    return float(tau), float(share)
