import shutil
import subprocess

import numpy as np
import pytest

from sunwake import measure, rawfile

PERIOD = 390.625e-9

TIAN_DECK = """two-pole gm-C loop with a Tian probe at the first stage's input
g1 b 0 ain 0 1m
r1 b 0 100k
c1 b 0 1p
g2 0 c b 0 0.2m
r2 c 0 50k
c2 c 0 {c2}
rf c a 20k
ra a 0 30k
vprobe ain a 0 ac 0
rin ain 0 40k
iinj 0 ain dc 0 ac 0
.control
alter @vprobe[acmag] = 1
ac dec 40 1k 10g
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let va = ac1.v(ain)
let ia = ac1.i(vprobe)
let vb = ac2.v(ain)
let ib = ac2.i(vprobe)
write {raw} va ia vb ib
.endc
.end
"""


def exact_loop(frequency, c2):
    """Return ratio of the first transconductor, with every resistor loading the loop."""
    s = 2j * np.pi * frequency
    parallel = lambda *z: 1 / sum(1 / x for x in z)
    z1 = parallel(100e3, 1 / (s * 1e-12))
    foot = parallel(30e3, 40e3)
    z2 = parallel(50e3, 1 / (s * c2), 20e3 + foot)
    return 1e-3 * z1 * 0.2e-3 * z2 * foot / (20e3 + foot)


def tian_run(tmp_path, c2):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    raw = tmp_path / "tian.raw"
    deck = tmp_path / "tian.sp"
    deck.write_text(TIAN_DECK.format(c2=c2, raw=raw))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    return rawfile.read(raw)


def test_tian_probe_gives_the_exact_loop_gain(tmp_path):
    waves = tian_run(tmp_path, 0.2e-12)
    frequency = waves["frequency"].real
    loop = measure.tian_loop_gain(waves["v(va)"], waves["i(ia)"], waves["v(vb)"], waves["i(ib)"])
    exact = exact_loop(frequency, 0.2e-12)
    assert np.max(np.abs(loop / exact - 1)) < 1e-6
    margin, crossover = measure.phase_margin(frequency, loop)
    exact_margin, exact_crossover = measure.phase_margin(frequency, exact)
    assert margin == pytest.approx(exact_margin, abs=0.01)
    assert crossover == pytest.approx(exact_crossover, rel=1e-3)
    # the two runs swapped give another loop, far from the exact one
    swapped = measure.tian_loop_gain(waves["v(vb)"], waves["i(ib)"], waves["v(va)"], waves["i(ia)"])
    assert np.max(np.abs(swapped / exact - 1)) > 0.5


def test_phase_margin_of_a_known_two_pole_loop():
    frequency = np.logspace(3, 10, 4001)
    s = 2j * np.pi * frequency
    a0, p1, p2 = 1000.0, 2 * np.pi * 1e5, 2 * np.pi * 50e6
    loop = a0 / ((1 + s / p1) * (1 + s / p2))
    # crossover where |loop| = 1, solved on a fine grid
    fine = np.logspace(7, 8.5, 200001)
    sf = 2j * np.pi * fine
    exact = a0 / ((1 + sf / p1) * (1 + sf / p2))
    k = np.argmin(np.abs(np.abs(exact) - 1))
    margin, crossover = measure.phase_margin(frequency, loop)
    assert crossover == pytest.approx(fine[k], rel=2e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[k])), abs=0.05)
    halved, _ = measure.phase_margin(frequency, loop / 2)
    assert halved > margin + 5


def test_phase_margin_refuses_positive_feedback_and_no_crossover():
    frequency = np.logspace(3, 9, 601)
    loop = 100 / (1 + 2j * np.pi * frequency / 1e5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -loop)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop / 1000)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:-1], loop)


def test_tian_vectors_must_match():
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain([1, 2], [1, 2], [1], [1, 2])


def test_settling_of_a_synthetic_common_mode():
    cycles = np.arange(100)
    samples = 0.4 + 0.1 * np.exp(-cycles / 2.0)
    # 0.1 exp(-n/2) < 0.01 from n = 5 on
    assert measure.settle_index(samples, 0.4, 0.01) == 5
    assert measure.settle_index(samples, 0.4, 0.02) == 4


def test_settling_takes_the_last_excursion_in_either_order():
    samples = np.full(100, 0.25)
    samples[3] = 0.30
    samples[40] = 0.22
    assert measure.settle_index(samples, 0.25, 0.01) == 41
    samples[3], samples[40] = 0.22, 0.30
    assert measure.settle_index(samples, 0.25, 0.01) == 41


def test_a_level_stuck_away_from_its_target_never_settles():
    samples = np.full(100, 0.522)
    assert measure.settle_index(samples, 0.40, 0.01) == 100
    with pytest.raises(measure.MeasureError):
        measure.settle_index([], 0.4, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_index([0.4, np.nan], 0.4, 0.01)


def test_samples_at_interpolate_and_stay_inside_the_run():
    time = np.linspace(0, 1e-6, 11)
    wave = 2 * time / 1e-6
    assert measure.samples_at(time, wave, [0.25e-6, 0.5e-6]) == pytest.approx([0.5, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.samples_at(time, wave, [1.1e-6])


def test_bit_error_counts_ones_against_the_input():
    stream = np.array([1, 1, 1, 0] * 16)
    assert measure.bit_error(stream, 0.5) == 0
    stream[3] = 1
    assert measure.bit_error(stream, 0.5) == 1
    assert measure.bit_error(np.ones(64, int), 0.5) == 16
    assert measure.bit_error(np.zeros(64, int), 0.5) == -48
    with pytest.raises(measure.MeasureError):
        measure.bit_error([0, 2], 0.5)


def test_transfer_error_of_an_integrator_with_finite_gain():
    steps = np.array([2, -2, 0.5, -1.5, 1.0])
    k, full_scale, loss = 1 / 7, 1.0, 1e-3
    levels = np.concatenate([[0.0], np.cumsum(k * steps * full_scale * (1 - loss))])
    errors = measure.transfer_errors_pct(levels, steps, k, full_scale)
    assert errors == pytest.approx(100 * loss * np.abs(steps), rel=1e-6)
    assert errors.max() == pytest.approx(0.2, rel=1e-6)
    # doubled reference scale doubles the expected step: the error is then about 50 %
    assert measure.transfer_errors_pct(levels, steps, k, 2 * full_scale).max() > 40
    with pytest.raises(measure.MeasureError):
        measure.transfer_errors_pct(levels, steps[:-1], k, full_scale)


def test_start_time_of_an_exponential_start():
    time = np.linspace(0, 15e-6, 150001)
    enable, tau = 1e-6, 0.5e-6
    current = 5e-6 * (1 - np.exp(-np.clip(time - enable, 0, None) / tau))
    # within 2 % after tau ln 50
    assert measure.start_us(time, current, enable) == pytest.approx(0.5 * np.log(50), abs=0.002)
    late = 5e-6 * (1 - np.exp(-np.clip(time - 3e-6, 0, None) / tau))
    assert measure.start_us(time, late, enable) == pytest.approx(2 + 0.5 * np.log(50), abs=0.002)


def test_start_time_of_a_bias_that_never_starts_fails():
    time = np.linspace(0, 15e-6, 1501)
    with pytest.raises(measure.MeasureError):
        measure.start_us(time, np.full_like(time, 1e-12), 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.start_us(time, np.ones(5), 1e-6)


def test_window_mean_weights_by_time():
    # a level of 1 held for 9 us on two points and 0 for 1 us on many points
    time = np.concatenate([[0.0, 9e-6], np.linspace(9e-6 + 1e-9, 10e-6, 1000)])
    wave = np.concatenate([[1.0, 1.0], np.zeros(1000)])
    assert measure.window_mean(time, wave, 0, 9e-6) == pytest.approx(1.0)
    assert measure.window_mean(time, wave, 0, 10e-6) == pytest.approx(0.9, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, wave, 5e-6, 11e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, wave, 5e-6, 5e-6)


def test_window_min_keeps_to_its_window():
    time = np.linspace(0, 10e-6, 1001)
    wave = np.full_like(time, 0.5)
    wave[100], wave[700] = 0.1, 0.3
    assert measure.window_min(time, wave, 5e-6, 10e-6) == pytest.approx(0.3)
    assert measure.window_min(time, wave, 0, 10e-6) == pytest.approx(0.1)
    wave[100], wave[700] = 0.3, 0.1
    assert measure.window_min(time, wave, 0, 5e-6) == pytest.approx(0.3)


def test_level_settling_of_a_known_exponential():
    time = np.linspace(0, 15e-6, 15001)
    enable, tau = 1e-6, 0.5e-6
    level = 0.4 - 0.1 * np.exp(-np.clip(time - enable, 0, None) / tau)
    # within 5 mV after tau ln 20
    assert measure.settle_us(time, level, enable, 0.005) == pytest.approx(0.5 * np.log(20), abs=0.002)
    assert measure.settle_us(time, level, enable, 0.010) == pytest.approx(0.5 * np.log(10), abs=0.002)
    with pytest.raises(measure.MeasureError):
        measure.settle_us(time, level, enable, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_us(time, 0.4 + 0.1 * (time > 14.99e-6), enable, 0.005, final_window=5e-6)
