import numpy as np
import pytest

from sunwake import measure, system

VDD = 1.8
PERIOD = system.PERIOD
TARGETS = {"vocm1": 0.40, "vocm2": 0.25, "vy": 0.20}


def clock(time):
    phase = np.mod(time, PERIOD)
    return VDD * np.clip(phase / 1e-9, 0, 1) * np.clip((PERIOD / 2 - phase) / 1e-9, 0, 1)


def waves(time, v1_tau=0.5e-6, vy_level=0.20):
    """Levels that start 0.1 V off and settle exponentially from 2 us on."""
    settle = lambda target, tau: target + 0.1 * np.exp(-np.clip(time - 2e-6, 0, None) / tau)
    v1 = settle(0.40, v1_tau)
    return {
        "v(xdut.v1p)": v1 + 0.05, "v(xdut.v1n)": v1 - 0.05,
        "v(xdut.v2p)": settle(0.25, 0.2e-6), "v(xdut.v2n)": settle(0.25, 0.2e-6),
        "v(xdut.vocm1)": settle(0.40, 0.2e-6), "v(xdut.vocm2)": settle(0.25, 0.2e-6),
        "v(xdut.vy)": settle(vy_level, 0.2e-6),
    }


def test_levels_settle_where_the_exponential_says():
    time = np.linspace(0, 20e-6, 200001)
    settled = system.level_settling_us(time, clock(time), VDD, 1e-6, waves(time), TARGETS)
    # 0.1 exp(-t / 0.5 us) < 10 mV after 1.151 us, read at the next sample instant
    moments = np.arange(1, 60) * PERIOD - system.SAMPLE_LEAD
    expected = moments[moments > 2e-6 + 0.5e-6 * np.log(10)][0]
    assert settled["v1_cm"] == pytest.approx((expected - 1e-6) * 1e6, abs=1e-3)
    assert settled["vy"] < settled["v1_cm"]


def test_a_level_stuck_off_its_target_never_settles():
    time = np.linspace(0, 20e-6, 200001)
    settled = system.level_settling_us(time, clock(time), VDD, 1e-6, waves(time, vy_level=0.23), TARGETS)
    assert settled["vy"] is None


def test_valid_counts_only_with_settled_levels_and_right_bits():
    settled = {"v1_cm": 3.0, "v2_cm": 2.0, "vocm1": 2.5, "vocm2": 2.0, "vy": 2.0}
    assert system.converting_at_valid(11.5, settled, 1)
    assert not system.converting_at_valid(11.5, settled | {"v1_cm": 12.0}, 0)
    assert not system.converting_at_valid(11.5, settled | {"vy": None}, 0)
    # a stuck comparator gives all ones, a loop of the wrong sign all zeros
    assert not system.converting_at_valid(11.5, settled, measure.bit_error(np.ones(64, int), 0.5))
    assert not system.converting_at_valid(11.5, settled, measure.bit_error(np.zeros(64, int), 0.5))
    assert not system.converting_at_valid(11.5, settled, -2)


def test_ideal_loop_gives_its_first_bits_within_one_bit():
    a1, a2, c2 = 1 / 7, 5 / 27, 1 / 27
    u1 = u2 = 0.0
    y = -1
    bits = []
    for _ in range(4 + 64):
        u1 += a1 * (0.5 - y)
        u2 += a2 * u1 - c2 * y
        y = 1 if u2 >= 0 else -1
        bits.append((y + 1) // 2)
    assert abs(measure.bit_error(np.array(bits[4:]), 0.5)) <= 1
