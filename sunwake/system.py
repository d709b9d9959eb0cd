"""Whole-macro transient: wake-up from a zero state, then 256 bits of a DC input at +0.5 of full scale."""

import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import measure, netlists, rawfile

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 2.56e6
BITS = 256
INPUT = 0.5                     # of full scale
RAMP = 100e-9                   # supply ramp from the zero state
RELEASE = 1e-6                  # PD held high first, so the sequencer starts from its reset
WAKE_CYCLES = 31                # synchroniser, bias wait, reset and settle, plus one
STOP = RELEASE + (WAKE_CYCLES + BITS + 4) * PERIOD
FIRST_BITS = 64                 # bits after VALID that must give the input within one bit
SETTLED = 0.010                 # common modes and references within 10 mV of the bias cell's levels
SAMPLE_LEAD = 10e-9             # levels are read this long before each rising CLK edge, at the end of PH2
UNLOADED_STOP = 12e-6           # the bias cell alone, enabled at 1 us, read at the end

SAVED = ["v(pd)", "v(clk)", "v(valid)", "v(dout)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.d)",
         "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.vocm1)", "v(xdut.vocm2)",
         "v(xdut.vy)", "v(xdut.rst)", "i(vdda)", "i(vddd)", "i(vrefp_src)", "i(vrefn_src)"]

# level: (waveform, the bias cell's unloaded output that it must reach)
LEVELS = {
    "v1_cm": (lambda w: (w["v(xdut.v1p)"] + w["v(xdut.v1n)"]) / 2, "vocm1"),
    "v2_cm": (lambda w: (w["v(xdut.v2p)"] + w["v(xdut.v2n)"]) / 2, "vocm2"),
    "vocm1": (lambda w: w["v(xdut.vocm1)"], "vocm1"),
    "vocm2": (lambda w: w["v(xdut.vocm2)"], "vocm2"),
    "vy": (lambda w: w["v(xdut.vy)"], "vy"),
}

UNLOADED = """* sunwake bias cell alone, unloaded
.include "{header}"
.include "{cells}"
.include "kit_cells.spice"
vdda vdda 0 {{vdd}}
vrefn_src vrefn_s 0 {{vrefn}}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
ven en 0 pwl(0 0 1u 0 1.001u {{vdd}})
xbias en vrefn vbp1 vbp2 vocm1 vocm2 vy vdda 0 sunwake_bias
.save v(vocm1) v(vocm2) v(vy)
.tran 5n {stop:.6g} uic
.end
"""

STIMULUS = """
* SUPPLIES
* The supplies ramp up from the zero state. PD follows the supply and is held until the
* sequencer has been reset.
vdda vdda 0 pwl(0 0 {ramp} {{vdd}})
vddd vddd 0 pwl(0 0 {ramp} {{vdd}})

* REFERENCES
vrefp_src vrefp_s 0 {{vrefp}}
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 {{vrefn}}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p

* INPUT
vinp_src vinp_s 0 {{vcmi + {half} * (vrefp - vrefn)}}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 {{vcmi - {half} * (vrefp - vrefn)}}
rinn vinn_s vinn 1k

* CLOCK AND POWER-DOWN
vclk_src clk_s 0 pulse(0 {{vdd}} 0 1n 1n {width} {period})
rclk clk_s clk 50
vpd_src pd_s 0 pwl(0 0 {ramp} {{vdd}} {release} {{vdd}} {release_end} 0)
rpd pd_s pd 50

xdut vinp vinn vrefp vrefn clk pd dout valid vdda 0 vddd 0 sunwake_top

* LOADS
xload_dout dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__buf_1
xload_valid valid 0 0 vddd vddd valid_load sky130_fd_sc_hd__buf_1

.save {saved}
* A 20 ns print step lets the solver take longer steps between edges. KLU with device bypass
* ran full runs 4.1 to 4.3 times faster than the CI runs of the same circuit and gave the same
* settling times, and power and DAC margins within 0.1% and 0.02 ns.
.options klu bypass=1
.tran 20n {stop} uic
"""


def deck(header, cells, folder, sequencer, stop=STOP):
    """The bench deck, and the files it includes, written into folder."""
    top = (ROOT / "cells/sunwake_top.spice").read_text()
    view = netlists.with_root(Path(sequencer).read_text(), ROOT)
    (folder / "sequencer.spice").write_text(view)
    (folder / "kit_cells.spice").write_text(netlists.kit_cells([Path(cells).read_text(), top, view, STIMULUS]))
    stimulus = STIMULUS.format(half=INPUT / 2, width=f"{PERIOD / 2 - 1e-9:.6g}", period=f"{PERIOD:.9g}",
                               ramp=f"{RAMP:.6g}", release=f"{RELEASE:.6g}", release_end=f"{RELEASE + 1e-9:.6g}",
                               stop=f"{stop:.6g}", saved=" ".join(SAVED))
    text = "\n".join([
        "* sunwake system bench",
        f'.include "{header}"',
        f'.include "{cells}"',
        '.include "kit_cells.spice"',
        f'.include "{ROOT / "cells/sunwake_top.spice"}"',
        '.include "sequencer.spice"',
        stimulus,
        ".end",
    ])
    path = folder / "system.sp"
    path.write_text(text)
    (folder / "unloaded.sp").write_text(UNLOADED.format(header=header, cells=cells, stop=UNLOADED_STOP))
    return path


def unloaded_levels(waves):
    """The bias cell's own outputs at the end of its run."""
    return {name: float(waves[f"v({name})"][-1]) for name in ("vocm1", "vocm2", "vy")}


def level_settling_us(time, clk, vdd, release, waves, targets):
    """Release to the sample from which each level stays within SETTLED of its target, in us.

    Levels are read once a cycle, SAMPLE_LEAD before each rising CLK edge after the release. A
    level that is still outside at the end of the run gets None.
    """
    moments = measure.cycle_moments(time, clk, vdd, release, SAMPLE_LEAD)
    settled = {}
    for name, (wave, target) in LEVELS.items():
        samples = measure.samples_at(time, wave(waves), moments)
        index = measure.settle_index(samples, targets[target], SETTLED)
        settled[name] = None if index == moments.size else (moments[index] - release) * 1e6
    return settled


def converting_at_valid(valid_us, settled_us, first_bits_error):
    """VALID counts as a wake-up only if every level has settled by then and the first bits are right."""
    return all(moment is not None and moment <= valid_us for moment in settled_us.values()) and abs(first_bits_error) <= 1


def figures(waves, vdd, vrefp, vrefn, targets):
    time = waves["time"]
    v1 = waves["v(xdut.v1p)"] - waves["v(xdut.v1n)"]
    valid = measure.wake_us(time, waves["v(pd)"], waves["v(valid)"], vdd)
    release = measure.first_crossing(time, waves["v(pd)"], vdd / 2, rising=False, what="PD")
    ready = release + valid * 1e-6
    stream = measure.bits(time, waves["v(dout)"], waves["v(clk)"], vdd, after=ready, count=BITS)
    first = measure.bit_error(stream[:FIRST_BITS], INPUT)
    settled = level_settling_us(time, waves["v(clk)"], vdd, release, waves, targets)
    edges = measure.crossings(time, waves["v(clk)"], vdd / 2)
    edges = edges[edges > ready][:BITS]
    start, stop = edges[0], edges[-1]
    power = measure.average_power_uw(time, start, stop, [(vdd, waves["i(vdda)"]), (vdd, waves["i(vddd)"])],
                                     [(vrefp, waves["i(vrefp_src)"]), (vrefn, waves["i(vrefn_src)"])])
    opened, closed = measure.dac_margins_ns(time, waves["v(xdut.ph1)"], waves["v(xdut.ph2)"], waves["v(xdut.d)"], vdd, start=ready)
    inside = (time >= start) & (time <= stop)
    first_levels = measure.dac_levels(time, v1, waves["v(xdut.rst)"], waves["v(xdut.ph2)"], vdd, 2)
    values = {}
    if converting_at_valid(valid, settled, first):
        values["wake_us"] = valid
    values |= {
        "valid_us": valid,
        "first_bits_error": first,
        "mean_error_pct": measure.mean_error_pct(stream, INPUT),
        "bit_mean": float(np.mean(2.0 * stream - 1.0)),
        "power_uw": power,
        "idda_ua": measure.average_power_uw(time, start, stop, [(1.0, waves["i(vdda)"])]),  # mean current at 1 V
        "dac_open_margin_ns": opened,
        "dac_close_margin_ns": closed,
        "first_dac_state": first_levels[0],
        "second_dac_state": first_levels[1],
        "v1_mean_mv": float(np.trapezoid(v1[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3),
    }
    values |= {f"{name}_target_v": level for name, level in targets.items()}
    values |= {f"{name}_settle_us": moment for name, moment in settled.items() if moment is not None}
    unsettled = [name for name, moment in settled.items() if moment is None]
    return values, unsettled


def main():
    try:
        header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, vrefp, vrefn = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VREFP", "SIGNOFF_VREFN"))
    except KeyError as missing:
        sys.exit(f"system: {missing} is not set; run this bench through signoff")
    folder = Path(folder)
    sequencer = ROOT / "rtl/sunwake_seq_cosim.spice"

    # A timing slice stops a given number of conversion cycles after the wake-up and measures
    # nothing but its own run time.
    slice_cycles = os.environ.get("SUNWAKE_SLICE_CYCLES")
    stop = STOP if slice_cycles is None else RELEASE + (WAKE_CYCLES + int(slice_cycles)) * PERIOD
    path = deck(header, cells, folder, sequencer, stop)
    raw = folder / "system.raw"
    raw.unlink(missing_ok=True)
    started = clock.monotonic()
    runs = [(path, raw)]
    if slice_cycles is None:
        runs.append((folder / "unloaded.sp", folder / "unloaded.raw"))
    logs = [open(folder / f"{deck_path.stem}.log", "w") for deck_path, _ in runs]
    jobs = [subprocess.Popen(["ngspice", "-b", "-r", str(raw_path), str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            for (deck_path, raw_path), log in zip(runs, logs)]
    codes = [job.wait() for job in jobs]
    seconds = clock.monotonic() - started
    for log in logs:
        log.close()
    for (deck_path, raw_path), code in zip(runs, codes):
        log = folder / f"{deck_path.stem}.log"
        text = log.read_text(errors="replace")
        if code != 0 or not raw_path.exists():
            sys.exit(f"system: ngspice failed on {deck_path.name} (exit {code}); see {log}")
        for line in text.splitlines():
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower():
                sys.exit(f"system: ngspice reported '{line.strip()}'; see {log}")
    if slice_cycles is not None:
        print(f"sim_seconds = {seconds:.1f}")
        return
    try:
        targets = unloaded_levels(rawfile.read(folder / "unloaded.raw"))
        values, unsettled = figures(rawfile.read(raw), vdd, vrefp, vrefn, targets)
    except (measure.MeasureError, rawfile.RawError, KeyError) as error:
        sys.exit(f"system: {error}")
    values["sim_seconds"] = seconds
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if "wake_us" not in values:
        print(f"no wake time: at VALID the loop was not converting (levels never settled: {', '.join(unsettled) or 'none'}; "
              f"first {FIRST_BITS} bits off by {values['first_bits_error']:g})")


if __name__ == "__main__":
    main()
