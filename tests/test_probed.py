import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("probed_cells", ROOT / "benches/gen/probed_cells.py")
probed_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probed_cells)

CELL = """.subckt amp INP INN OUT VDD VSS
xin OUT INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ; input
xstage OUT2 OUT VDD VSS inner
cw OUT VSS 5f
.ends"""


@pytest.mark.parametrize("cell", sorted(probed_cells.PROBED))
def test_committed_copies_equal_the_generator(cell):
    committed = (ROOT / f"benches/probed/{cell}_probed.spice").read_text()
    assert committed == probed_cells.generate(cell)


def test_probe_moves_the_device_pin_and_closes_the_loop():
    text = probed_cells.probed(CELL, "amp", {"xin": [(1, "INPA", "vloop")]}, {"amp"})
    lines = text.split("\n")
    assert lines[0] == ".subckt amp_probed INP INN OUT VDD VSS"
    assert lines[1] == "xin OUT INPA TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ; input"
    assert lines[2] == "vloop INPA INP 0"
    assert "xstage OUT2 OUT VDD VSS inner" in lines


def test_a_probed_subcircuit_is_used_by_its_probed_name():
    text = probed_cells.probed(CELL, "amp", {}, {"amp", "inner"})
    assert "xstage OUT2 OUT VDD VSS inner_probed" in text.split("\n")


def test_missing_instance_or_pin_fails():
    with pytest.raises(probed_cells.ProbeError):
        probed_cells.probed(CELL, "amp", {"xnone": [(0, "A", "v")]}, {"amp"})
    with pytest.raises(probed_cells.ProbeError):
        probed_cells.probed(CELL, "amp", {"xin": [(4, "A", "v")]}, {"amp"})
    with pytest.raises(probed_cells.ProbeError):
        probed_cells.subcircuit(CELL, "other")
