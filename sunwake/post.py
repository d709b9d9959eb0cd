"""Figures of the block benches, from the raw files that their decks write into $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile

SETTLED = 0.010     # common mode within 10 mV of the bias cell's VOCM
CM_CYCLES = 100     # cycles judged after RST falls
SAMPLE_LEAD = 10e-9  # read this long before each rising CLK edge, at the end of PH2

# CLOCK EDGES
# The transfer and int2 decks set period, clk_edge and rst_edge to these values.
PERIOD = 390.625e-9
FIRST_PH1_EDGE = 19  # after the one PH2 that CLK_EN gives
RST_EDGE = 26

# TRANSFER
PLATE_DELAY = 2e-9   # each plate moves this long after its phase rises, in the deck's drive
PLATE_LAG_NS = (1.5, 2.5)  # the deck rounds its first-pass edges to within 0.1 ns
READS = 18           # PH2E falls read, from the one that ends the first cycle out of reset
READ_LEAD = 2e-9
TRANSFER_K = 1 / 7
KICK_LEAST = 0.05    # V, least differential kick of V1 in a PH2 phase that is fitted
FITTED_LEAST = 8     # fitted PH2 phases

# LOOP MARGINS
INT_UNIT_UA = {"int1": (2.5, 10.0), "int2": (0.5, 2.5)}
BUFFER_UNIT_UA = 5.0
UNIT_SPREAD = (0.6, 1.5)  # constant-gm spread of a unit current over the corners
BUFFER_LINES = ("vocm1", "vocm2", "vy")

# SECOND INTEGRATOR
INT2_STEPS = 4
C2, A2 = 1 / 27, 5 / 27

# BIAS START
TAIL_UNITS = 16
TAIL_UNIT_UA = {"tail1": 5.0, "tail2": 1.25}
START_TOLERANCE = 0.02
LEVEL_BAND = 0.005
FINAL_WINDOW = 2e-6
OFF_WINDOW = 5e-6


def cmfb(waves, vdd):
    """Cycles after RST falls until each integrator's output common mode stays within SETTLED of VOCM."""
    time = waves["time"]
    release = measure.first_crossing(time, waves["v(rst)"], vdd / 2, rising=False, what="RST")
    moments = measure.cycle_moments(time, waves["v(clk)"], vdd, release, SAMPLE_LEAD)[:CM_CYCLES]
    if moments.size < CM_CYCLES:
        raise measure.MeasureError(f"only {moments.size} cycles after RST falls, {CM_CYCLES} needed")
    values = {}
    for stage, vocm in (("int1", "v(ref_vocm1)"), ("int2", "v(ref_vocm2)")):
        cm = measure.samples_at(time, (waves[f"v(v{stage[-1]}p)"] + waves[f"v(v{stage[-1]}n)"]) / 2, moments)
        target = measure.samples_at(time, waves[vocm], moments)
        values[f"{stage}_settle_cycles"] = measure.settle_index(cm - target, 0.0, SETTLED)
        values[f"{stage}_cm_v"] = float(cm[-1])
        values[f"{stage}_vocm_v"] = float(target[-1])
        values[f"{stage}_cm_error_mv"] = float(np.max(np.abs(cm - target)[CM_CYCLES // 2:]) * 1e3)
    values["settle_cycles"] = max(values["int1_settle_cycles"], values["int2_settle_cycles"])
    return values


def transfer(waves, vdd):
    """Worst charge-transfer error of the first integrator, its summing-node lows and the plate lags."""
    time = waves["time"]
    first = FIRST_PH1_EDGE * PERIOD
    ph1 = measure.first_crossing(time, waves["v(ph1)"], vdd / 2, after=first - 20e-9, what="PH1")
    ph2 = measure.first_crossing(time, waves["v(ph2)"], vdd / 2, after=first + 20e-9, what="PH2")
    values = {}
    for name, edge, plate in (("ph1", ph1, "v(ph1_at)"), ("ph2", ph2, "v(ph2_at)")):
        lag = (first + float(waves[plate][0]) + PLATE_DELAY - edge) * 1e9
        if not PLATE_LAG_NS[0] <= lag <= PLATE_LAG_NS[1]:
            raise measure.MeasureError(f"plates move {lag:.3f} ns after {name.upper()}, "
                                       f"outside {PLATE_LAG_NS[0]:g} to {PLATE_LAG_NS[1]:g} ns")
        values[f"{name}_lag_ns"] = lag

    # PH2E falls just after each rising CLK edge, so the first fall after the RST edge ends a cycle
    # still in reset and the reads start at the next one.
    falls = measure.crossings(time, waves["v(ph2e)"], vdd / 2, rising=False)
    after = falls[falls > RST_EDGE * PERIOD]
    if after.size < READS + 1:
        raise measure.MeasureError(f"only {after.size} PH2E falls after the RST edge, {READS + 1} needed")
    reads = after[1:READS + 1] - READ_LEAD
    levels = measure.samples_at(time, waves["v(v1p)"] - waves["v(v1n)"], reads)
    steps = measure.samples_at(time, waves["v(step)"], reads)[1:]
    errors = measure.transfer_errors_pct(levels, steps, TRANSFER_K, float(waves["v(fs)"][0]))

    release, end = RST_EDGE * PERIOD, time[-1]
    low = {}
    for node in ("x", "y"):
        low[node] = min(measure.window_min(time, waves[f"v(xdut.{node}{side})"], release, end) for side in "pn")
    tau, share = ph2_settling(waves, measure.crossings(time, waves["v(ph2)"], vdd / 2), reads)
    return {"error_pct": float(errors.max()), "x_min_v": low["x"], "y_min_v": low["y"], **values,
            "ph2_tau_ns": tau * 1e9, "feedback_factor": share}


def ph2_settling(waves, rises, reads):
    """Median time constant of V1 and feedback factor over the PH2 phases that end at the reads.

    In PH2 the amplifier input is a capacitive divider of the output and of plates that stand still
    once the kick has passed, so the differential input's share of the output's movement over the
    tail is the loop's feedback factor.
    """
    time = waves["time"]
    v1 = waves["v(v1p)"] - waves["v(v1n)"]
    y = waves["v(xdut.yp)"] - waves["v(xdut.yn)"]
    fits = []
    for read in reads:
        before = rises[(rises < read) & (rises > read - PERIOD)]
        if not before.size:
            raise measure.MeasureError(f"no PH2 rise in the cycle read at {read * 1e6:.3f} us")
        fit = measure.settling_tail(time, v1, y, before[-1], read, KICK_LEAST)
        if fit is not None:
            fits.append(fit)
    if len(fits) < FITTED_LEAST:
        raise measure.MeasureError(f"V1 is kicked by {KICK_LEAST * 1e3:g} mV or more in only {len(fits)} "
                                   f"PH2 phases, {FITTED_LEAST} needed")
    tau, share = np.median(np.array(fits), axis=0)
    if not 0 < share < 1:
        raise measure.MeasureError(f"feedback factor {share:.3g}, outside 0 to 1: "
                                   "positive feedback or swapped amplifier inputs")
    return float(tau), float(share)


def _margin(frequency, waves, stage):
    loop = measure.tian_loop_gain(*(waves[f"{kind}({stage}_{probe})"]
                                    for kind, probe in (("v", "va"), ("i", "ia"), ("v", "vb"), ("i", "ib"))))
    return measure.phase_margin(frequency, loop)


def pm(int_op, int_ac, buffer_op, buffer_ac, vdd):
    """Phase margins of both integrators' differential loops and of the three reference buffers."""
    values = {}
    for stage, (low, high) in INT_UNIT_UA.items():
        unit = float(int_op[f"i(eunit{stage[-1]})"][0]) * 1e6
        if not low < unit < high:
            raise measure.MeasureError(f"the {stage} bias unit carries {unit:.3g} uA, not {low} to {high}: "
                                       "the bias did not start")
        values[f"{stage}_unit_ua"] = unit
    for stage in INT_UNIT_UA:
        margin, crossover = _margin(int_ac["frequency"].real, int_ac, stage)
        values[f"{stage}_deg"] = margin
        values[f"{stage}_ugf_mhz"] = crossover / 1e6

    units = [float(buffer_op[f"i(vbuf_unit{copy})"][0]) * 1e6 for copy in (1, 2)]
    if not all(UNIT_SPREAD[0] < unit / BUFFER_UNIT_UA < UNIT_SPREAD[1] for unit in units):
        raise measure.MeasureError(f"buffer bias units {units[0]:.3g} and {units[1]:.3g} uA: "
                                   "the bias core did not start")
    values["buffer_ibias_ua"] = units[0]
    frequency = buffer_ac["frequency"].real
    for line in BUFFER_LINES:
        margin, crossover = min(_margin(frequency, buffer_ac, f"{phase}_{line}") for phase in ("ph1", "ph2"))
        values[f"buffer_{line}_deg"] = margin
        values[f"buffer_{line}_ugf_mhz"] = crossover / 1e6
    values["buffer_deg"] = min(values[f"buffer_{line}_deg"] for line in BUFFER_LINES)
    return values


def bias(waves, vdd):
    """Start-up time of the bias cell from a zero state, its currents and levels, and its power-down state."""
    time = waves["time"]
    enable = measure.first_crossing(time, waves["v(en)"], vdd / 2, what="EN")
    end = time[-1]
    final, off = (end - FINAL_WINDOW, end), (end - OFF_WINDOW, end)
    tails = {tail: measure.window_mean(time, waves[f"i(v{tail})"], *final) for tail in TAIL_UNIT_UA}
    for tail, unit_ua in TAIL_UNIT_UA.items():
        ratio = tails[tail] / TAIL_UNITS * 1e6 / unit_ua
        if not UNIT_SPREAD[0] < ratio < UNIT_SPREAD[1]:
            raise measure.MeasureError(f"{tail} carries {ratio:.3g} times its unit current: the bias did not start")
    start = max(measure.start_us(time, waves[f"i(v{tail})"], enable, START_TOLERANCE, FINAL_WINDOW)
                for tail in TAIL_UNIT_UA)
    levels = {line: measure.window_mean(time, waves[f"v({line})"], *final) for line in BUFFER_LINES}
    settled = max(measure.settle_us(time, waves[f"v({line})"], enable, LEVEL_BAND, FINAL_WINDOW)
                  for line in BUFFER_LINES)
    off_low = min(measure.window_min(time, waves[f"v({gate}_off)"], *off) for gate in ("vbp1", "vbp2"))
    return {
        "start_us": start,
        "levels_us": settled,
        "ibias1_ua": tails["tail1"] / TAIL_UNITS * 1e6,
        "ibias2_ua": tails["tail2"] / TAIL_UNITS * 1e6,
        "idd_ua": -measure.window_mean(time, waves["i(vdda)"], *final) * 1e6,
        "idd_off_na": -measure.window_mean(time, waves["i(vdda_off)"], *off) * 1e9,
        "vbp_off_mv": (measure.window_mean(time, waves["v(vdda)"], *off) - off_low) * 1e3,
        "vocm1_v": levels["vocm1"],
        "vocm2_v": levels["vocm2"],
        "vy_v": levels["vy"],
    }


def int2(waves, vdd):
    """Errors of the second integrator's DAC and input coefficients against 1/27 and 5/27."""
    time = waves["time"]
    # PH2 falls just after each rising CLK edge, so the first fall after the RST edge still ends a
    # cycle in reset, and the outputs are read there and INT2_STEPS falls later.
    falls = measure.crossings(time, waves["v(ph2)"], vdd / 2, rising=False)
    after = falls[falls > RST_EDGE * PERIOD]
    if after.size < INT2_STEPS + 1:
        raise measure.MeasureError(f"only {after.size} PH2 falls after the RST edge, {INT2_STEPS + 1} needed")
    reads = after[[0, INT2_STEPS]] - READ_LEAD
    step = {}
    for copy, (plus, minus) in (("zero", ("v(z2p)", "v(z2n)")), ("input", ("v(v2p)", "v(v2n)"))):
        step[copy] = float(np.diff(measure.samples_at(time, waves[plus] - waves[minus], reads))[0]) / INT2_STEPS
    full_scale = float(waves["v(fs)"][0])
    drive = float(np.mean(measure.samples_at(time, waves["v(v1p_s)"] - waves["v(v1n_s)"], reads)))
    if not full_scale > 0 or not drive > 0:
        raise measure.MeasureError("the full scale and the input must both be positive")
    c2 = -step["zero"] / full_scale
    a2 = (step["input"] - step["zero"]) / drive
    return {"c2_error_pct": (c2 / C2 - 1) * 100, "a2_error_pct": (a2 / A2 - 1) * 100}


BENCHES = {
    "cmfb": (("cmfb.raw",), cmfb),
    "transfer": (("transfer.raw",), transfer),
    "pm": (("pm_int_op.raw", "pm_int_ac.raw", "pm_buffer_op.raw", "pm_buffer_ac.raw"), pm),
    "bias": (("bias.raw",), bias),
    "int2": (("int2.raw",), int2),
}


def main():
    try:
        bench = sys.argv[1]
        raw_names, figures = BENCHES[bench]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (IndexError, KeyError) as missing:
        sys.exit(f"post: needs a bench name of {sorted(BENCHES)} and SIGNOFF_DIR, SIGNOFF_VDD ({missing})")
    try:
        values = figures(*(rawfile.read(folder / name) for name in raw_names), vdd)
    except KeyError as missing:
        sys.exit(f"post {bench}: no vector {missing} in the raw files")
    except (measure.MeasureError, rawfile.RawError, OSError) as error:
        sys.exit(f"post {bench}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
