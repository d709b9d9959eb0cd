import numpy as np
import pytest

from sunwake import measure

VDD = 1.8
PERIOD = 390.625e-9


def square(time, period, delay=0.0, high=VDD, edge=1e-9):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall) * (time >= delay)


def step(time, moment, rising=True, edge=1e-9):
    wave = np.clip((time - moment) / edge, 0, 1) * VDD
    return wave if rising else VDD - wave


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, wave, 0.5) == pytest.approx([0.25])
    assert measure.crossings(time, wave, 0.5, rising=False) == pytest.approx([2.75])


def test_wake_counts_from_release_to_valid():
    time = np.linspace(0, 20e-6, 20001)
    pd = step(time, 1e-6, rising=False)
    valid = step(time, 12.7e-6)
    assert measure.wake_us(time, pd, valid, VDD) == pytest.approx(11.7, abs=0.01)


def test_wake_ignores_valid_before_release():
    time = np.linspace(0, 20e-6, 20001)
    pd = step(time, 5e-6, rising=False)
    valid = step(time, 2e-6) - step(time, 3e-6) + step(time, 9e-6)
    assert measure.wake_us(time, pd, valid, VDD) == pytest.approx(4.0, abs=0.01)


def test_wake_without_valid_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.wake_us(time, step(time, 1e-6, rising=False), np.zeros_like(time), VDD)


def test_bits_sample_dout_at_rising_edges():
    time = np.linspace(0, 40 * PERIOD, 400001)
    clk = square(time, PERIOD)
    pattern = np.array([1, 1, 0, 1, 0, 0, 0, 1] * 5)
    # DOUT changes at each falling edge, so it is steady at the next rising one
    index = np.clip(np.floor((time - PERIOD / 2) / PERIOD).astype(int), 0, pattern.size - 1)
    dout = VDD * pattern[index]
    found = measure.bits(time, dout, clk, VDD, after=PERIOD * 0.9, count=8)
    assert list(found) == [1, 1, 0, 1, 0, 0, 0, 1]


def test_bits_too_few_edges_fail():
    time = np.linspace(0, 10 * PERIOD, 100001)
    with pytest.raises(measure.MeasureError):
        measure.bits(time, np.zeros_like(time), square(time, PERIOD), VDD, after=0, count=20)


def test_mean_error_known_stream():
    stream = [1, 1, 1, 0] * 64
    assert measure.mean_error_pct(stream, 0.5) == pytest.approx(0.0)
    assert measure.mean_error_pct(stream, 0.25) == pytest.approx(25.0)
    assert measure.mean_error_pct([1, 0] * 128, 0.5) == pytest.approx(50.0)
    assert measure.mean_error_pct([0, 0, 0, 1] * 64, 0.5) == pytest.approx(100.0)


def test_mean_error_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.mean_error_pct([], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.mean_error_pct([0, 2, 1], 0.5)


def test_power_counts_each_reference_by_its_magnitude():
    time = np.linspace(0, 1e-6, 1001)
    supply = -np.full_like(time, 100e-6)          # 100 uA out of a 1.8 V supply
    sunk = np.full_like(time, 20e-6)              # 20 uA into a 0.4 V reference
    sourced = -np.full_like(time, 5e-6)           # 5 uA out of a 1.4 V reference
    power = measure.average_power_uw(time, 0, 1e-6, [(1.8, supply)], [(0.4, sunk), (1.4, sourced)])
    assert power == pytest.approx(180.0 + 8.0 + 7.0, rel=1e-6)
    swapped = measure.average_power_uw(time, 0, 1e-6, [(1.8, supply)], [(1.4, sourced), (0.4, sunk)])
    assert swapped == pytest.approx(power, rel=1e-9)


def test_power_is_the_mean_inside_the_window_only():
    time = np.linspace(0, 3e-6, 3001)
    # 10 uA before 1 us, 100 uA from 1 to 2 us, 1 mA after
    current = -np.where(time < 1e-6, 10e-6, np.where(time < 2e-6, 100e-6, 1e-3))
    assert measure.average_power_uw(time, 1.1e-6, 1.9e-6, [(1.0, current)]) == pytest.approx(100.0, rel=1e-6)
    assert measure.average_power_uw(time, 0.1e-6, 0.9e-6, [(1.0, current)]) == pytest.approx(10.0, rel=1e-6)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time, 0, 2e-6, [(1.8, np.zeros_like(time))])
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time, 0, 1e-6, [(1.8, np.full(5, 1.0))])
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time, 0, 1e-6, [])


def window(time, rise, fall, edge=1e-9):
    """High from rise to fall (seconds into each period), with linear edges."""
    phase = np.mod(time - rise, PERIOD)
    width = np.mod(fall - rise, PERIOD)
    return VDD * np.clip(phase / edge, 0, 1) * np.clip((width - phase) / edge, 0, 1)


def dac_waves(time, moves):
    """PH2 falls at 100 ns and PH1 rises at 120 ns of every period; D moves at the given times."""
    ph2 = window(time, 100e-9 - 180e-9, 100e-9)
    ph1 = window(time, 120e-9, 300e-9)
    d = np.zeros_like(time)
    level = 0
    for moment in moves:
        level = 1 - level
        d = d + (step(time, moment) if level else -step(time, moment))
    return ph1, ph2, d


def test_dac_margins_known_answer_and_worst_in_both_orders():
    time = np.linspace(0, 4 * PERIOD, 400001)
    early_first = [PERIOD + 105e-9, 2 * PERIOD + 103e-9]
    ph1, ph2, d = dac_waves(time, early_first)
    opened, closed = measure.dac_margins_ns(time, ph1, ph2, d, VDD)
    # PH2 is at half swing 0.5 ns before its fall ends, PH1 0.5 ns after its rise starts
    assert opened == pytest.approx(103.1 - 99.5, abs=0.05)
    assert closed == pytest.approx(120.5 - 105.9, abs=0.05)
    ph1, ph2, d = dac_waves(time, [PERIOD + 103e-9, 2 * PERIOD + 105e-9])
    opened2, closed2 = measure.dac_margins_ns(time, ph1, ph2, d, VDD)
    assert opened2 == pytest.approx(opened, abs=0.05)
    assert closed2 == pytest.approx(closed, abs=0.05)


def test_dac_margin_negative_when_d_moves_inside_phase():
    time = np.linspace(0, 4 * PERIOD, 400001)
    ph1, ph2, d = dac_waves(time, [PERIOD + 95e-9])
    opened, _ = measure.dac_margins_ns(time, ph1, ph2, d, VDD)
    assert opened == pytest.approx(95.1 - 99.5, abs=0.05)
    ph1, ph2, d = dac_waves(time, [PERIOD + 121e-9])
    _, closed = measure.dac_margins_ns(time, ph1, ph2, d, VDD)
    assert closed == pytest.approx(120.5 - 121.9, abs=0.05)


def test_dac_margins_need_a_move():
    time = np.linspace(0, 4 * PERIOD, 4001)
    ph1, ph2, _ = dac_waves(time, [])
    with pytest.raises(measure.MeasureError):
        measure.dac_margins_ns(time, ph1, ph2, np.zeros_like(time), VDD)


def test_nan_in_waveform_fails():
    time = np.linspace(0, 1, 5)
    wave = np.array([0, 1, np.nan, 1, 0])
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave, 0.5)


def _integrator_run(steps, release=1.0e-6, period=0.4e-6):
    """RST falling at release, a clock-high PH1 and a clock-low PH2 in every period, and V1 that
    makes each cycle's step in its PH1 (the prediction) and moves no more in its PH2."""
    time = np.linspace(0, release + (len(steps) + 1) * period, 40001)
    rst = np.where(time < release, VDD, 0.0)
    phase = np.mod(time - release, period)
    ph1 = VDD * ((phase > 0.05 * period) & (phase < 0.45 * period))
    ph2 = VDD * ((phase > 0.55 * period) & (phase < 0.95 * period))
    v1 = np.zeros_like(time)
    for n, step in enumerate(steps):
        start = release + n * period + 0.05 * period
        v1 += step * np.clip((time - start) / (0.2 * period), 0, 1)
    return time, v1, rst, ph2


def test_dac_levels_from_step_signs_in_both_orders():
    time, v1, rst, ph2 = _integrator_run([0.2143, -0.0714, 0.05])
    assert measure.dac_levels(time, v1, rst, ph2, VDD, 2) == [-1, 1]
    time, v1, rst, ph2 = _integrator_run([-0.0714, 0.2143])
    assert measure.dac_levels(time, v1, rst, ph2, VDD, 2) == [1, -1]


def test_dac_levels_ignore_steps_before_rst_falls():
    time, v1, rst, ph2 = _integrator_run([0.2143, -0.0714], release=1.0e-6)
    late_rst = np.where(time < 1.5e-6, VDD, 0.0)
    # the first PH2 now comes before the release and is not counted
    assert measure.dac_levels(time, v1, late_rst, ph2, VDD, 1) == [1]


def test_dac_levels_fail_without_a_step_or_a_phase():
    time, v1, rst, ph2 = _integrator_run([0.2143, 0.001])
    with pytest.raises(measure.MeasureError):
        measure.dac_levels(time, v1, rst, ph2, VDD, 2)
    time, v1, rst, ph2 = _integrator_run([0.2143])
    with pytest.raises(measure.MeasureError):
        measure.dac_levels(time, v1, rst, ph2, VDD, 2)
    with pytest.raises(measure.MeasureError):
        measure.dac_levels(time, v1, np.full_like(time, VDD), ph2, VDD, 1)


# SETTLING TAIL

def kicked(tau=20e-9, share=0.4, kick=0.3, start=200e-9, stop=390e-9, final=0.05):
    """An output kicked 3 ns into the window and settling to final, and a sense node that follows a share of it."""
    time = np.linspace(0, 400e-9, 8001)
    moment = start + 3e-9
    out = final + np.where(time >= moment, kick * np.exp(-(time - moment) / tau), 0.0)
    return time, out, 0.02 + share * out, start, stop


@pytest.mark.parametrize("tau", [10e-9, 20e-9, 60e-9])
def test_settling_tail_of_a_known_exponential(tau):
    # 60 ns is still moving when the window closes and needs no final value
    found = measure.settling_tail(*kicked(tau=tau), least=0.05)
    assert found[0] == pytest.approx(tau, rel=0.02)
    assert found[1] == pytest.approx(0.4, rel=0.01)


def test_settling_tail_keeps_sign_and_size_of_the_share():
    assert measure.settling_tail(*kicked(share=0.8), least=0.05)[1] == pytest.approx(0.8, rel=0.01)
    assert measure.settling_tail(*kicked(share=-0.4), least=0.05)[1] == pytest.approx(-0.4, rel=0.01)
    # a kick of either sign
    assert measure.settling_tail(*kicked(kick=-0.3), least=0.05)[0] == pytest.approx(20e-9, rel=0.02)


def test_settling_tail_skips_a_small_kick():
    assert measure.settling_tail(*kicked(kick=0.04), least=0.05) is None


def test_settling_tail_refuses_a_rising_or_straight_output_and_a_short_window():
    time, out, sense, start, stop = kicked()
    growing = 0.05 + 1e-3 * np.exp(np.clip(time - start, 0, None) / 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_tail(time, growing, sense, start, stop, least=0.05)
    ramp = 0.05 + 2e6 * np.clip(time - start, 0, None)
    with pytest.raises(measure.MeasureError):
        measure.settling_tail(time, ramp, sense, start, stop, least=0.05)
    with pytest.raises(measure.MeasureError):
        measure.settling_tail(time, out, sense, start, start + 6e-9, least=0.05)
    with pytest.raises(measure.MeasureError):
        measure.settling_tail(time, out, sense, start, 500e-9, least=0.05)
    with pytest.raises(measure.MeasureError):
        measure.settling_tail(time[:-5], out, sense, start, stop, least=0.05)
