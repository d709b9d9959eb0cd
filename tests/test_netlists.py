import pytest

from sunwake import netlists

TOP = """.subckt top a y vdd
x1 a 0 0 vdd vdd n sky130_fd_sc_hd__inv_1
x2 n 0 0 vdd vdd y sky130_fd_sc_hd__buf_2 ; a comment
x3 a y own_block
.ends
"""

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
"""


def test_pulls_only_missing_kit_cells(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    already = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    text = netlists.kit_cells([TOP, already], kit)
    assert netlists.defined(text) == {"sky130_fd_sc_hd__inv_1"}
    assert "nand2" not in text


def test_unknown_kit_cell_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    with pytest.raises(netlists.NetlistError):
        netlists.kit_cells(["x1 a b sky130_fd_sc_hd__xor3_4\n"], kit)


def test_instantiated_skips_parameters_and_comments():
    assert netlists.instantiated("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n") == {"sky130_fd_pr__nfet_01v8"}
    assert netlists.instantiated(TOP) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2", "own_block"}
