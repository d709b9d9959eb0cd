import numpy as np
import pytest

from sunwake import measure, post

VDD = 1.8
PERIOD = 390.625e-9


def cm_waves(int2_level=0.25, release=10e-6, cycles=110):
    time = np.linspace(0, release + cycles * PERIOD, 400001)
    phase = np.mod(time, PERIOD)
    clk = VDD * np.clip(phase / 1e-9, 0, 1) * np.clip((PERIOD / 2 - phase) / 1e-9, 0, 1)
    rst = VDD * np.clip((release + 1e-9 - time) / 1e-9, 0, 1)
    after = np.clip(time - release, 0, None)
    # int1 starts 50 mV high and settles with a time constant of two cycles
    cm1 = 0.40 + 0.05 * np.exp(-after / (2 * PERIOD))
    cm2 = np.full_like(time, int2_level)
    return {"time": time, "v(clk)": clk, "v(rst)": rst,
            "v(v1p)": cm1 + 0.1, "v(v1n)": cm1 - 0.1, "v(v2p)": cm2 + 0.02, "v(v2n)": cm2 - 0.02,
            "v(ref_vocm1)": np.full_like(time, 0.40), "v(ref_vocm2)": np.full_like(time, 0.25)}


def test_cycles_to_settle_after_reset():
    values = post.cmfb(cm_waves(), VDD)
    # 50 mV exp(-t / 2T) stays under 10 mV from t = 2T ln 5 = 3.22 T; the first sample comes
    # 0.37 T after the release, so the fourth (index 3, at 3.37 T) is the first inside
    assert values["int1_settle_cycles"] == 3
    assert values["int2_settle_cycles"] == 0
    assert values["settle_cycles"] == 3


def test_a_common_mode_stuck_off_vocm_never_counts_as_settled():
    values = post.cmfb(cm_waves(int2_level=0.328), VDD)
    assert values["int2_settle_cycles"] == post.CM_CYCLES
    assert values["settle_cycles"] == post.CM_CYCLES
    assert values["int2_cm_v"] == pytest.approx(0.328)


def test_a_record_shorter_than_the_judged_cycles_fails():
    with pytest.raises(measure.MeasureError):
        post.cmfb(cm_waves(cycles=50), VDD)
    waves = cm_waves()
    del waves["v(v2p)"]
    with pytest.raises(KeyError):
        post.cmfb(waves, VDD)
