"""Figures of the block benches, from the raw files that their decks write into $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile

SETTLED = 0.010     # common mode within 10 mV of the bias cell's VOCM
CM_CYCLES = 100     # cycles judged after RST falls
SAMPLE_LEAD = 10e-9  # read this long before each rising CLK edge, at the end of PH2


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


BENCHES = {"cmfb": ("cmfb.raw", cmfb)}


def main():
    try:
        bench = sys.argv[1]
        raw_name, figures = BENCHES[bench]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (IndexError, KeyError) as missing:
        sys.exit(f"post: needs a bench name of {sorted(BENCHES)} and SIGNOFF_DIR, SIGNOFF_VDD ({missing})")
    try:
        values = figures(rawfile.read(folder / raw_name), vdd)
    except (measure.MeasureError, rawfile.RawError, KeyError, OSError) as error:
        sys.exit(f"post {bench}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
