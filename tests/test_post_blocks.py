import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sunwake import measure, post

VDD = 1.8
PERIOD = post.PERIOD
ROOT = Path(__file__).resolve().parents[1]


def write_raw(path, scale, waves):
    """An ngspice binary raw file holding the scale vector first, then the named waves."""
    names = [scale] + [name for name in waves if name != scale]
    table = np.column_stack([np.asarray(waves[name]) for name in names])
    complex_data = np.iscomplexobj(table)
    lines = ["Title: synthetic", "Plotname: synthetic", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    if complex_data:
        data = np.stack([table.real, table.imag], axis=-1).astype("<f8")
    else:
        data = table.astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def run_post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "sunwake.post", bench], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return result.returncode, printed, result.stderr.strip()


def ramps(time, edges, level=VDD, ramp=0.2e-9):
    """A logic wave high from each rise to its fall, each edge crossing half the level at its moment."""
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave += level * np.clip((time - rise) / ramp + 0.5, 0, 1) * np.clip((fall - time) / ramp + 0.5, 0, 1)
    return wave


# TRANSFER

PH1_AT, PH2_AT = 10.0e-9, 201.0e-9
FIRST = post.FIRST_PH1_EDGE * PERIOD
K, FS = post.TRANSFER_K, 1.0
KICK = 0.12  # V of differential V1 per unit of s


def transfer_waves(steps, loss=1e-3, ph1_shift=0.0, x_low=0.103, ph2_shift=0.0, tau=15e-9, share=0.46):
    time = np.linspace(0, 17.3e-6, 173001)
    cycles = np.arange(int(17.3e-6 / PERIOD) + 1)
    # a power-up PH1 pulse near 1 us must be passed over
    ph1 = ramps(time, [(1e-6, 1.1e-6), (FIRST + PH1_AT + ph1_shift, FIRST + 180e-9)])
    ph2 = ramps(time, [(FIRST - 200e-9, FIRST - 20e-9), (FIRST + PH2_AT + ph2_shift, FIRST + 380e-9)]
                + [(c * PERIOD + PH2_AT, c * PERIOD + 380e-9) for c in cycles[post.FIRST_PH1_EDGE + 1:-1]])
    # PH2E from CLK_EN on, falling 3 ns after the next CLK edge, and a power-up pulse
    ph2e = ramps(time, [(1e-9, 5e-9)] + [(c * PERIOD + 200e-9, (c + 1) * PERIOD + 3e-9) for c in cycles[18:-1]])
    # each level holds from 100 ns into its cycle, so the read just after the CLK edge of cycle c + 1
    # gives level c; the reads give levels 26 to 43
    first = post.RST_EDGE
    levels = np.zeros(cycles.size)
    table = np.zeros(cycles.size)
    table[first + 1:first + 1 + len(steps)] = steps
    for c in range(first + 1, cycles.size):
        levels[c] = levels[c - 1] + K * table[c] * FS * (1 - loss)
    index = np.clip(((time - 100e-9) // PERIOD).astype(int), 0, cycles.size - 1)
    # the PH2 plates kick V1 by KICK s, which settles with tau before PH2 falls, and the amplifier
    # input follows a share of it
    kick = np.zeros_like(time)
    for c in np.nonzero(table)[0]:
        moment = c * PERIOD + PH2_AT + 3e-9
        inside = (time >= moment) & (time < c * PERIOD + 380e-9)
        kick[inside] += KICK * table[c] * np.exp(-(time[inside] - moment) / tau)
    vd = levels[index] + kick
    release = post.RST_EDGE * PERIOD
    dip = lambda at, depth: depth * np.exp(-((time - at) / 20e-9) ** 2)
    return {
        "time": time, "v(ph1)": ph1, "v(ph2)": ph2, "v(ph2e)": ph2e,
        "v(ph1_at)": np.full_like(time, PH1_AT), "v(ph2_at)": np.full_like(time, PH2_AT),
        "v(v1p)": 0.9 + vd / 2, "v(v1n)": 0.9 - vd / 2, "v(fs)": np.full_like(time, FS), "v(step)": table[index],
        # the dip before RST falls is not judged, and the one on Y comes in a PH1
        "v(xdut.xp)": 0.2 - dip(release - 1e-6, 0.19), "v(xdut.xn)": 0.2 - dip(12e-6, 0.2 - x_low),
        "v(xdut.yp)": 0.1 + share * kick / 2 - dip(36 * PERIOD + 100e-9, 0.1092461),
        "v(xdut.yn)": 0.1 - share * kick / 2,
    }


STEPS = [0, -2, -0.8, 0.5, -0.5, 1.5, -1.5, 0.5, 0.5, 1.6, -0.5, 0.5, -1.5, 1.5, 0, 0.5, -0.5]


def test_transfer_error_of_an_integrator_with_finite_gain():
    values = post.transfer(transfer_waves(STEPS, loss=1e-3), VDD)
    # a step of s loses 0.1 % of k s FS, so the worst error is 0.1 % times the largest |s|
    assert values["error_pct"] == pytest.approx(0.2, rel=1e-3)
    assert values["ph1_lag_ns"] == pytest.approx(2.0, abs=0.01)
    assert values["ph2_lag_ns"] == pytest.approx(2.0, abs=0.01)
    assert values["x_min_v"] == pytest.approx(0.103, abs=1e-4)
    assert values["y_min_v"] == pytest.approx(-0.0092461, abs=1e-4)


def test_transfer_worst_step_in_either_order():
    early = [2] + [0.5] * 16
    late = [0.5] * 16 + [-2]
    for steps in (early, late):
        assert post.transfer(transfer_waves(steps, loss=2e-3), VDD)["error_pct"] == pytest.approx(0.4, rel=1e-3)


def test_transfer_refuses_a_late_phase_edge_and_too_few_reads():
    # PH1 rising 3 ns late puts the plates 1 ns before it
    with pytest.raises(measure.MeasureError, match="PH1"):
        post.transfer(transfer_waves(STEPS, ph1_shift=3e-9), VDD)
    waves = transfer_waves(STEPS)
    waves["v(ph2e)"][waves["time"] > 9e-6] = 0
    with pytest.raises(measure.MeasureError, match="PH2E"):
        post.transfer(waves, VDD)


@pytest.mark.parametrize("tau, share", [(15e-9, 0.46), (30e-9, 0.46), (15e-9, 0.23)])
def test_ph2_time_constant_and_feedback_factor(tau, share):
    values = post.transfer(transfer_waves(STEPS, tau=tau, share=share), VDD)
    assert values["ph2_tau_ns"] == pytest.approx(tau * 1e9, rel=0.02)
    assert values["feedback_factor"] == pytest.approx(share, rel=0.01)
    # the transfer error is read after the kick has gone
    assert values["error_pct"] == pytest.approx(0.2, rel=1e-3)


def test_ph2_settling_refuses_positive_feedback_and_swapped_inputs():
    with pytest.raises(measure.MeasureError, match="feedback factor"):
        post.transfer(transfer_waves(STEPS, share=-0.46), VDD)
    waves = transfer_waves(STEPS)
    waves["v(xdut.yp)"], waves["v(xdut.yn)"] = waves["v(xdut.yn)"], waves["v(xdut.yp)"]
    with pytest.raises(measure.MeasureError, match="feedback factor"):
        post.transfer(waves, VDD)


def test_ph2_settling_needs_enough_kicked_phases():
    # kicks of 0.12 V times 0.4 stay under the 50 mV that a fitted phase needs
    with pytest.raises(measure.MeasureError, match="only 0 PH2 phases"):
        post.transfer(transfer_waves([0.4, -0.4] * 8 + [0.4]), VDD)
    waves = transfer_waves(STEPS)
    waves["v(ph2)"][waves["time"] > 12e-6] = 0
    with pytest.raises(measure.MeasureError, match="no PH2 rise"):
        post.transfer(waves, VDD)


@pytest.mark.parametrize("phase", ["ph1", "ph2"])
def test_transfer_plate_lag_window(phase):
    # plates 5 ns late on either phase, or an edge 0.6 ns off in either direction, are refused
    for shift in (-5e-9, -0.6e-9, 0.6e-9):
        with pytest.raises(measure.MeasureError, match=phase.upper()):
            post.transfer(transfer_waves(STEPS, **{f"{phase}_shift": shift}), VDD)
    # the rounding of the deck's first pass leaves up to 0.1 ns
    for shift in (-0.1e-9, 0.1e-9):
        values = post.transfer(transfer_waves(STEPS, **{f"{phase}_shift": shift}), VDD)
        assert values[f"{phase}_lag_ns"] == pytest.approx(2.0 - shift * 1e9, abs=0.01)


def test_transfer_end_to_end(tmp_path):
    write_raw(tmp_path / "transfer.raw", "time", transfer_waves(STEPS))
    code, printed, _ = run_post("transfer", tmp_path)
    assert code == 0
    assert set(printed) == {"error_pct", "x_min_v", "y_min_v", "ph1_lag_ns", "ph2_lag_ns", "ph2_tau_ns",
                            "feedback_factor"}
    assert printed["error_pct"] == pytest.approx(0.2, rel=1e-3)
    assert printed["ph2_tau_ns"] == pytest.approx(15.0, rel=0.02)
    assert printed["feedback_factor"] == pytest.approx(0.46, rel=0.01)
    waves = transfer_waves(STEPS)
    del waves["v(step)"]
    write_raw(tmp_path / "transfer.raw", "time", waves)
    code, printed, error = run_post("transfer", tmp_path)
    assert code != 0 and not printed and "v(step)" in error and len(error.splitlines()) == 1


# LOOP MARGINS

FREQUENCY = np.logspace(2, 9, 281)


def two_pole(a0, p1, p2):
    s = 2j * np.pi * FREQUENCY
    return a0 / ((1 + s / p1) * (1 + s / p2))


def exact_margin(a0, p1, p2):
    """Margin and crossover (rad/s) of a0 / ((1 + s/p1)(1 + s/p2)), from |T| = 1 solved in closed form."""
    b = p1 ** 2 + p2 ** 2
    w = np.sqrt((-b + np.sqrt(b ** 2 + 4 * (a0 ** 2 - 1) * p1 ** 2 * p2 ** 2)) / 2)
    return 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2)), w


def probe(loop):
    """Tian probe vectors of a loop broken at a node of infinite impedance: no probe current flows."""
    zero = np.zeros_like(loop)
    return {"va": loop / (1 + loop), "ia": zero, "vb": zero, "ib": zero}


def pm_files(folder, int_loops, buffer_loops, int_units=(4.9e-6, 1.22e-6), buffer_units=(5e-6, 5e-6)):
    write_raw(folder / "pm_int_op.raw", "v(vdda)", {"v(vdda)": [VDD], "i(eunit1)": [int_units[0]],
                                                    "i(eunit2)": [int_units[1]]})
    write_raw(folder / "pm_buffer_op.raw", "v(vdda)", {"v(vdda)": [VDD], "i(vbuf_unit1)": [buffer_units[0]],
                                                       "i(vbuf_unit2)": [buffer_units[1]]})
    for name, loops in (("pm_int_ac.raw", int_loops), ("pm_buffer_ac.raw", buffer_loops)):
        waves = {"frequency": FREQUENCY.astype(complex)}
        for stem, loop in loops.items():
            for part, wave in probe(loop).items():
                waves[f"{'i' if part[0] == 'i' else 'v'}({stem}_{part})"] = wave
        write_raw(folder / name, "frequency", waves)


LOOPS = {"int1": (300.0, 2 * np.pi * 1e5, 2 * np.pi * 400e6), "int2": (100.0, 2 * np.pi * 1e5, 2 * np.pi * 20e6)}
BUFFERS = {"vocm1": (1e3, 2 * np.pi * 1e3, 2 * np.pi * 3e6), "vocm2": (1e3, 2 * np.pi * 1e3, 2 * np.pi * 6e6),
           "vy": (1e3, 2 * np.pi * 1e3, 2 * np.pi * 2e6)}


def buffer_loops(worse_phase):
    """Each buffer on its two phase loads, the worse load (its second pole lower) in the named phase."""
    loops = {}
    for line, (a0, f1, f2) in BUFFERS.items():
        for phase in ("ph1", "ph2"):
            loops[f"{phase}_{line}"] = two_pole(a0, f1, f2 if phase == worse_phase else 2 * f2)
    return loops


def test_loop_margins_against_the_exact_loop_break(tmp_path):
    for worse in ("ph1", "ph2"):
        pm_files(tmp_path, {stage: two_pole(*poles) for stage, poles in LOOPS.items()}, buffer_loops(worse))
        code, printed, _ = run_post("pm", tmp_path)
        assert code == 0
        for stage, poles in LOOPS.items():
            margin, crossover = exact_margin(*poles)
            assert printed[f"{stage}_deg"] == pytest.approx(margin, abs=0.3)
            assert printed[f"{stage}_ugf_mhz"] == pytest.approx(crossover / 2 / np.pi / 1e6, rel=0.01)
        for line, poles in BUFFERS.items():
            margin, crossover = exact_margin(*poles)
            assert printed[f"buffer_{line}_deg"] == pytest.approx(margin, abs=0.3)
            assert printed[f"buffer_{line}_ugf_mhz"] == pytest.approx(crossover / 2 / np.pi / 1e6, rel=0.01)
        # VY has the lowest second pole
        assert printed["buffer_deg"] == printed["buffer_vy_deg"]
        assert printed["int1_unit_ua"] == pytest.approx(4.9)
        assert printed["buffer_ibias_ua"] == pytest.approx(5.0)


def test_loop_margins_refuse_a_dead_bias_and_positive_feedback(tmp_path):
    good = {stage: two_pole(*poles) for stage, poles in LOOPS.items()}
    cases = [
        dict(int_loops=good, buffer_loops=buffer_loops("ph1"), int_units=(4.9e-6, 1e-9)),
        dict(int_loops=good, buffer_loops=buffer_loops("ph1"), buffer_units=(5e-6, -5e-6)),
        dict(int_loops={"int1": good["int1"], "int2": -good["int2"]}, buffer_loops=buffer_loops("ph1")),
        dict(int_loops={"int1": good["int1"], "int2": good["int2"] / 1e3}, buffer_loops=buffer_loops("ph1")),
    ]
    for case in cases:
        pm_files(tmp_path, **case)
        code, printed, error = run_post("pm", tmp_path)
        assert code != 0 and not printed and len(error.splitlines()) == 1
    (tmp_path / "pm_buffer_ac.raw").unlink()
    code, printed, error = run_post("pm", tmp_path)
    assert code != 0 and not printed and "pm_buffer_ac.raw" in error


# BIAS START

ENABLE = 1e-6


def bias_waves(tau1=0.2e-6, tau2=0.4e-6, unit2=1.25e-6, sign=1.0):
    time = np.arange(0, 15e-6 + 1e-12, 2e-9)
    after = np.clip(time - ENABLE, 0, None)
    rise = lambda tau: 1 - np.exp(-after / tau)
    return {
        "time": time, "v(vdda)": np.full_like(time, VDD), "v(en)": VDD * np.clip((time - ENABLE) / 1e-9 + 0.5, 0, 1),
        "i(vtail1)": sign * 16 * 5e-6 * rise(tau1), "i(vtail2)": 16 * unit2 * rise(tau2),
        "i(vdda)": -39e-6 * rise(tau1),
        # levels come 0.1 V from below and settle within 5 mV after tau ln 20
        "v(vocm1)": 0.40 - 0.1 * (1 - rise(0.5e-6)), "v(vocm2)": 0.25 - 0.1 * (1 - rise(0.3e-6)),
        "v(vy)": 0.20 - 0.1 * (1 - rise(0.2e-6)),
        "i(vdda_off)": np.full_like(time, -80e-12),
        "v(vbp1_off)": np.full_like(time, VDD - 0.002), "v(vbp2_off)": np.full_like(time, VDD - 0.001),
    }


def test_bias_start_on_known_exponentials():
    values = post.bias(bias_waves(), VDD)
    # within 2 % after tau ln 50, on the 2 ns grid
    assert values["start_us"] == pytest.approx(0.4 * np.log(50), abs=0.004)
    assert values["levels_us"] == pytest.approx(0.5 * np.log(20), abs=0.004)
    assert values["ibias1_ua"] == pytest.approx(5.0, rel=1e-4)
    assert values["ibias2_ua"] == pytest.approx(1.25, rel=1e-4)
    assert values["idd_ua"] == pytest.approx(39.0, rel=1e-4)
    assert values["idd_off_na"] == pytest.approx(0.08)
    assert values["vbp_off_mv"] == pytest.approx(2.0)
    assert values["vocm1_v"] == pytest.approx(0.40, abs=1e-5)
    assert values["vy_v"] == pytest.approx(0.20, abs=1e-5)


def test_bias_start_takes_the_later_output_in_either_order():
    one = post.bias(bias_waves(tau1=0.6e-6, tau2=0.2e-6), VDD)["start_us"]
    two = post.bias(bias_waves(tau1=0.2e-6, tau2=0.6e-6), VDD)["start_us"]
    assert one == pytest.approx(0.6 * np.log(50), abs=0.004)
    assert two == pytest.approx(one, abs=0.004)


def test_bias_that_did_not_start_prints_nothing(tmp_path):
    for waves in (bias_waves(unit2=0.1e-6), bias_waves(sign=-1.0)):
        with pytest.raises(measure.MeasureError, match="did not start"):
            post.bias(waves, VDD)
        write_raw(tmp_path / "bias.raw", "time", waves)
        code, printed, error = run_post("bias", tmp_path)
        assert code != 0 and not printed and len(error.splitlines()) == 1


def test_bias_end_to_end_and_a_garbled_file(tmp_path):
    write_raw(tmp_path / "bias.raw", "time", bias_waves())
    code, printed, _ = run_post("bias", tmp_path)
    assert code == 0
    assert printed["start_us"] == pytest.approx(0.4 * np.log(50), abs=0.004)
    blob = (tmp_path / "bias.raw").read_bytes()
    (tmp_path / "bias.raw").write_bytes(blob[: len(blob) // 2])
    code, printed, error = run_post("bias", tmp_path)
    assert code != 0 and not printed and "fewer stored" in error


def test_post_needs_a_known_bench(tmp_path):
    code, printed, error = run_post("gain", tmp_path)
    assert code != 0 and not printed and "bench name" in error


# SECOND INTEGRATOR


def int2_waves(c2_gain=1.0, a2_gain=1.0, cycles=32):
    time = np.linspace(0, cycles * PERIOD, cycles * 4000 + 1)
    # a power-up PH2 pulse, then one PH2 a cycle from CLK_EN on, falling 3 ns after the next CLK edge
    ph2 = ramps(time, [(1e-9, 5e-9)] + [(c * PERIOD + 200e-9, (c + 1) * PERIOD + 3e-9) for c in range(18, cycles)])
    # each output steps at the start of every PH2 after RST release
    release = post.RST_EDGE * PERIOD
    count = np.clip(np.floor((time - release - 200e-9) / PERIOD) + 1, 0, None)
    zero = -post.C2 * c2_gain * count
    driven = zero + post.A2 * a2_gain * 0.1 * count
    return {"time": time, "v(ph2)": ph2, "v(z2p)": 0.25 + zero / 2, "v(z2n)": 0.25 - zero / 2,
            "v(v2p)": 0.25 + driven / 2, "v(v2n)": 0.25 - driven / 2,
            "v(v1p_s)": np.full_like(time, 0.45), "v(v1n_s)": np.full_like(time, 0.35),
            "v(fs)": np.full_like(time, 1.0)}


def test_int2_coefficients_of_known_steps():
    values = post.int2(int2_waves(c2_gain=0.98, a2_gain=1.01), VDD)
    assert values["c2_error_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert values["a2_error_pct"] == pytest.approx(1.0, abs=1e-6)
    # a DAC stepping the other way reads -200 %
    values = post.int2(int2_waves(c2_gain=-1.0), VDD)
    assert values["c2_error_pct"] == pytest.approx(-200.0, abs=1e-6)


def test_int2_end_to_end_and_a_short_run(tmp_path):
    write_raw(tmp_path / "int2.raw", "time", int2_waves(c2_gain=1.02))
    code, printed, _ = run_post("int2", tmp_path)
    assert code == 0 and printed["c2_error_pct"] == pytest.approx(2.0, abs=1e-6)
    write_raw(tmp_path / "int2.raw", "time", int2_waves(cycles=29))
    code, printed, error = run_post("int2", tmp_path)
    assert code != 0 and not printed and "PH2 falls" in error
