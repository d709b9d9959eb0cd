import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "gen"))
import wired_cells  # noqa: E402

CORE = """.subckt core INP INN OUTP OUTN XP VSSA
xamp YN YP OUTP OUTN VSSA amp ; the amplifier
xcin INP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends"""


@pytest.mark.parametrize("path", sorted(wired_cells.written()))
def test_committed_copies_equal_the_generator(path):
    assert (ROOT / path).read_text() == wired_cells.written()[path]


def loads(text):
    """{node: (value, net named in the comment)} of the wire-load capacitors."""
    found = {}
    for line in text.split("\n"):
        if line.startswith("cwire"):
            words = line.split()
            found[words[1]] = (words[3], words[-1])
    return found


def test_every_load_sits_once_on_its_net():
    cells = wired_cells.cells()
    amplifier = loads(cells["sunwake_ota_wired.spice"])
    core = loads(cells["sunwake_int1_wired.spice"])
    # xota YN YP ...: the core's YN is the amplifier's INP and YP its INN
    assert amplifier == {"OUTP": ("0.7617p", "OUTP"), "OUTN": ("0.931p", "OUTN"),
                         "INN": ("0.2143p", "YP"), "INP": ("0.2107p", "YN")}
    assert core == {"XP": ("0.362p", "XP"), "XN": ("0.3684p", "XN"), "FP": ("0.2439p", "FP"), "FN": ("0.2377p", "FN")}


def test_copies_are_renamed_and_the_core_uses_the_wired_amplifier():
    cells = wired_cells.cells()
    core = cells["sunwake_int1_wired.spice"].split("\n")
    assert core[0].startswith("* Written by benches/gen/wired_cells.py")
    assert core[1].startswith(".subckt sunwake_int1_wired TINP TINN ")
    amplifier_lines = [line for line in core if line.startswith("xota ")]
    assert len(amplifier_lines) == 1 and " sunwake_ota_wired ;" in amplifier_lines[0]
    assert cells["sunwake_ota_wired.spice"].split("\n")[1].startswith(".subckt sunwake_ota_wired INP INN ")


def test_wired_renames_a_child_and_keeps_its_comment():
    text = wired_cells.wired(CORE, "core", [("XP", "XP")], {"amp"})
    lines = text.split("\n")
    assert lines[0] == ".subckt core_wired INP INN OUTP OUTN XP VSSA"
    assert lines[1] == "xamp YN YP OUTP OUTN VSSA amp_wired ; the amplifier"
    assert lines[-2:] == [f"cwirexp XP VSSA {wired_cells.WIRE_PF['XP']:g}p ; XP", ".ends"]


def test_deck_runs_the_wired_core():
    deck = wired_cells.written()["benches/transfer_wired.sp"].split("\n")
    assert "written by benches/gen/wired_cells.py" in deck[0]
    assert ".include wired/sunwake_int1_wired.spice" in deck and ".include wired/sunwake_ota_wired.spice" in deck
    duts = [line for line in deck if line.startswith("xdut ")]
    assert len(duts) == 1 and duts[0].split()[-1] == "sunwake_int1_wired"
    assert any(line.strip().startswith("write transfer.raw") for line in deck)


def test_a_deck_or_core_that_does_not_fit_fails():
    text = (ROOT / "benches/transfer.sp").read_text()
    with pytest.raises(wired_cells.WiredError):
        wired_cells.deck(text.replace(" 0 sunwake_int1\n", " 0 sunwake_int1_other\n"))
    with pytest.raises(wired_cells.WiredError):
        wired_cells.deck(text.replace(".include cells/sunwake_int1.spice\n", ""))
    with pytest.raises(wired_cells.WiredError):
        wired_cells.amplifier_pins(CORE.replace(" amp ;", " other ;"))


def test_a_table_net_missing_from_the_core_fails(monkeypatch):
    monkeypatch.setitem(wired_cells.WIRE_PF, "ZP", 0.1)
    with pytest.raises(wired_cells.WiredError, match="ZP"):
        wired_cells.cells()
