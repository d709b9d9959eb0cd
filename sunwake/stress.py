"""Worst voltage across any two terminals of the sampling switch's devices, from the stress bench."""

import collections
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, netlists, rawfile

CELL = "cells/sunwake_bootsw.spice"
DECK = "benches/stress.sp"
RAW = "stress.raw"
START = 100e-9  # the supplies appear at once at t = 0 under uic, so the first moments are not judged
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2), ("gb", 1, 3))  # terminal order d g s b


def devices(text):
    """(name, [drain, gate, source, bulk], model) of every MOSFET in the subcircuit text, ports first."""
    ports, found = None, []
    for line in netlists.code_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5].lower():
            found.append((words[0].lower(), [word.lower() for word in words[1:5]], words[5].lower()))
    if ports is None or not found:
        raise measure.MeasureError("no subcircuit with MOSFETs in the switch cell")
    return ports, found


def instances(text, cell):
    """{instance: {port: net}} of every instance of cell in the deck text."""
    found = {}
    for line in netlists.code_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == cell:
            found[words[0].lower()] = words[1:-1]
    if not found:
        raise measure.MeasureError(f"the deck has no instance of {cell}")
    return found


def node_wave(waves, net, instance=None):
    """The voltage of a net, an inner node of instance when given; ground is zero."""
    name = f"{instance}.{net}" if instance else net
    if name == "0":
        return None
    try:
        return waves[f"v({name})"]
    except KeyError:
        raise measure.MeasureError(f"the raw file has no v({name})") from None


Worst = collections.namedtuple("Worst", "volts where time terminals")


def worst(waves, ports, cell_devices, placed, start=0.0):
    """Largest |V| between terminal pairs over every device of every instance after start.

    Returns a Worst: volts, "instance.device pair", the moment in s, and the pair's two
    terminals as (node, volts) at that moment, node being the saved vector's name.
    """
    time = np.asarray(waves["time"], dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("the run ends before the judged window")
    found = None
    for instance, nets in placed.items():
        if len(nets) != len(ports):
            raise measure.MeasureError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
        outer = dict(zip(ports, nets))
        for device, terminals, _ in cell_devices:
            nodes, volts = [], []
            for terminal in terminals:
                if terminal in outer:
                    node, wave = outer[terminal], node_wave(waves, outer[terminal])
                else:
                    node, wave = f"{instance}.{terminal}", node_wave(waves, terminal, instance)
                nodes.append(node)
                volts.append(np.zeros_like(time) if wave is None else np.asarray(wave, dtype=float))
            measure._checked(time, *volts)
            for pair, first, second in PAIRS:
                across = np.where(keep, np.abs(volts[first] - volts[second]), -1.0)
                index = int(np.argmax(across))
                if found is None or across[index] > found.volts:
                    ends = tuple((nodes[one], float(volts[one][index])) for one in (first, second))
                    found = Worst(float(across[index]), f"{instance}.{device} {pair}", float(time[index]), ends)
    return found


def describe(found):
    """One line on the worst pair, with no "name = value" in it, so that it is not taken for a figure."""
    ends = " and ".join(f"{node} at {volts:.5f} V" for node, volts in found.terminals)
    return f"stress: worst at {found.where}, {found.time * 1e9:.3f} ns, {ends}"


def tracking_mv(waves, pairs, lead=1e-9, start=0.0):
    """Worst |input - plate| at lead before each fall of a switch's phase, in mV.

    pairs: (phase, input, plate) vector names. Every phase must fall at least once after start.
    """
    time = np.asarray(waves["time"], dtype=float)
    vdd = float(np.max(waves["v(vdda)"]))
    worst_mv = 0.0
    for phase, source, plate in pairs:
        falls = measure.crossings(time, waves[phase], vdd / 2, rising=False)
        moments = falls[falls > start + lead] - lead
        if not moments.size:
            raise measure.MeasureError(f"{phase} never falls in the judged window")
        error = measure.samples_at(time, waves[source] - waves[plate], moments)
        worst_mv = max(worst_mv, float(np.max(np.abs(error))) * 1e3)
    return worst_mv


TRACKED = (("v(ph1)", "v(vinp)", "v(tinp)"), ("v(ph1)", "v(vinn)", "v(tinn)"),
           ("v(ph2)", "v(vinp)", "v(tap)"), ("v(ph2)", "v(vinn)", "v(tan)"))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("stress: needs SIGNOFF_DIR")
    try:
        ports, cell_devices = devices(Path(CELL).read_text())
        placed = instances(Path(DECK).read_text(), "sunwake_bootsw")
        waves = rawfile.read(folder / RAW)
        found = worst(waves, ports, cell_devices, placed, START)
        settle = tracking_mv(waves, TRACKED, start=START)
    except (measure.MeasureError, rawfile.RawError, KeyError, OSError) as error:
        sys.exit(f"stress: {error}")
    print(describe(found))
    print(f"stress_v = {found.volts:.6g}")
    print(f"track_mv = {settle:.6g}")


if __name__ == "__main__":
    main()
