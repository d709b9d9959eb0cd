import math
import re
import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "gen"))
import transfer_plates as plates  # noqa: E402

NS = Fraction(1)


def test_grid_hit_of_the_stopped_crossing_runs():
    # plate breakpoint at 7446.175 ns, step table at 7521.875 ns: 0.3 ns plus 377 whole steps
    stopped = [Fraction("7446.175"), Fraction("7521.875")]
    assert plates.grid_hits(stopped, {stopped[1]}) == [tuple(stopped)]
    moved = [Fraction("7446.175"), Fraction("7521.925")]
    assert plates.grid_hits(moved, {moved[1]}) == []
    # a gap between two breakpoints that are not the deck's own is not judged
    assert plates.grid_hits(stopped, set()) == []


@pytest.mark.parametrize("gap, hit", [
    ("0.02", True), ("0.06", True), ("0.14", True), ("0.3", True), ("0.5", True), ("75.7", True),
    ("0.1", False), ("1.0", False), ("0.35", False), ("75.75", False), ("75.69", True), ("75.71", True), ("75.68", False),
])
def test_quiet_grid_points(gap, hit):
    assert plates.near_grid(Fraction(gap)) is hit


def test_deck_breakpoints_stay_off_the_grid(monkeypatch):
    assert plates.check_grid() == []
    monkeypatch.setattr(plates, "OFFSET", Fraction(0))
    assert plates.check_grid()


def test_step_table_adds_no_breakpoint():
    plate_moments = {when for _, points in plates.plates() for when, _ in points[1:]}
    table = plates.step_table()
    assert {when for when, _ in table[1:]} <= plate_moments
    values = [float(value) for _, value in table[2::2]]
    assert values[plates.reset_cycles - 1] == 0 and values[plates.reset_cycles] == -2


def plate_delay(phase, rise_ns):
    """The delay that the deck's rounding line gives for a rise at this time."""
    line = next(line for line in plates.plate_lines().splitlines() if line.startswith(f"let ph{phase}_delay"))
    expression = line.split("=", 1)[1].replace(f"ph{phase}_rise", repr(rise_ns * 1e-9))
    expression = re.sub(r"(\d+(?:\.\d+)?)n\b", r"(\1e-9)", expression).replace("floor", "math.floor")
    return eval(expression, {"math": math}) * 1e9


@pytest.mark.parametrize("phase, delay, expected", [
    (1, 10.12, 10.05), (1, 10.16, 10.25), (1, 21.3, 21.25), (2, 206.8, 206.85), (2, 199.6, 199.65),
])
def test_rounded_plate_delay(phase, delay, expected):
    start = float(plates.START)
    assert plate_delay(phase, start + delay) == pytest.approx(expected, abs=1e-6)
    assert abs(plate_delay(phase, start + delay) - delay) <= float(plates.LATTICE) / 2 + 1e-9


def test_first_pass_reads_each_phase_after_the_clock_edge():
    lines = plates.plate_lines().splitlines()
    assert "v(ph1)" in lines[0] and "from=7401.875n" in lines[0]
    assert "v(ph2)" in lines[1] and "from=7441.875n" in lines[1]
