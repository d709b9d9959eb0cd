import numpy as np
import pytest

from sunwake import measure, rawfile, stress

CELL = """.subckt cell IN OUT CK VDDA VSSA
xpass IN GATE OUT VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; note
xpull GATE CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_gate GATE VSSA 3f
.ends
"""
DECK = """title
xone a b ck vdda 0 cell
xtwo c d ck vdda 0 cell
xother a b other
"""


def waves(gate_one=1.0, gate_two=1.0, points=101):
    time = np.linspace(0, 1e-6, points)
    flat = np.ones_like(time)
    return {"time": time, "v(a)": 0.5 * flat, "v(b)": 0.4 * flat, "v(c)": 1.4 * flat, "v(d)": 1.3 * flat,
            "v(ck)": 0 * flat, "v(vdda)": 1.8 * flat,
            "v(xone.gate)": gate_one * flat, "v(xtwo.gate)": gate_two * flat}


def judge(data, start=0.0):
    ports, devices = stress.devices(CELL)
    return stress.worst(data, ports, devices, stress.instances(DECK, "cell"), start)


def test_cell_and_deck_are_read():
    ports, devices = stress.devices(CELL)
    assert ports == ["in", "out", "ck", "vdda", "vssa"]
    assert [name for name, _, _ in devices] == ["xpass", "xpull"]
    assert devices[0][1] == ["in", "gate", "out", "vssa"]
    assert sorted(stress.instances(DECK, "cell")) == ["xone", "xtwo"]


def test_worst_pair_with_a_known_answer():
    data = waves()
    # xtwo's pull-up: gate CK at 0, bulk and source VDDA at 1.8, so 1.8 V both ways
    found = judge(data)
    assert (found.volts, found.where) == (pytest.approx(1.8), "xone.xpull gs")
    data["v(xtwo.gate)"][50] = 3.5  # one point, 3.5 V gate to ground bulk
    found = judge(data)
    assert (found.volts, found.where) == (pytest.approx(3.5), "xtwo.xpass gb")
    assert found.time == pytest.approx(0.5e-6)
    assert found.terminals == (("xtwo.gate", pytest.approx(3.5)), ("0", 0.0))


def test_moment_and_terminals_of_the_worst_pair():
    data = waves()
    data["v(xone.gate)"][20] = -0.1  # pull-up drain to source 1.9 V, not worst
    data["v(xone.gate)"][70] = 1.95  # pass gate to bulk 1.95 V, not worst
    data["v(xtwo.gate)"][30] = -0.25  # pull-up drain to source 2.05 V
    found = judge(data)
    assert found.where == "xtwo.xpull ds"
    assert found.volts == pytest.approx(2.05)
    assert found.time == pytest.approx(0.3e-6)
    assert found.terminals == (("xtwo.gate", pytest.approx(-0.25)), ("vdda", pytest.approx(1.8)))
    data["v(vdda)"][80] = 2.2  # a larger one later on the shared supply, first met on xone
    found = judge(data)
    assert (found.where, found.volts, found.time) == ("xone.xpull gs", pytest.approx(2.2), pytest.approx(0.8e-6))
    assert found.terminals == (("ck", 0.0), ("vdda", pytest.approx(2.2)))


def test_the_worst_line_is_not_read_as_a_figure():
    found = stress.Worst(1.98628, "xsample_an.xtop gd", 1371.383e-9, (("xsample_an.pg", 1.98436), ("xsample_an.gate", -0.00192)))
    line = stress.describe(found)
    assert line == ("stress: worst at xsample_an.xtop gd, 1371.383 ns, "
                    "xsample_an.pg at 1.98436 V and xsample_an.gate at -0.00192 V")
    assert "=" not in line


@pytest.mark.parametrize("gate, drain, expected, where", [
    (2.0, 0.5, 2.0, "gs"), (0.5, 2.2, 2.2, "ds"), (0.3, -1.6, 1.9, "gd"), (-1.9, 0.0, 1.9, "gs")])
def test_both_orders_of_unequal_values(gate, drain, expected, where):
    cell = ".subckt one IN OUT\nxpass IN GATE OUT OUT sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    time = np.linspace(0, 1e-6, 11)
    data = {"time": time, "v(a)": np.full_like(time, drain), "v(xone.gate)": np.full_like(time, gate)}
    ports, devices = stress.devices(cell)
    found = stress.worst(data, ports, devices, {"xone": ["a", "0"]})
    assert found.volts == pytest.approx(expected)
    assert found.where == f"xone.xpass {where}"


def test_window_excludes_early_points():
    data = waves()
    data["v(xone.gate)"][:10] = 4.0
    assert judge(data).volts == pytest.approx(4.0)
    found = judge(data, start=0.2e-6)
    assert found.volts == pytest.approx(1.8)
    assert found.time >= 0.2e-6


def test_a_missing_node_fails():
    data = waves()
    del data["v(xtwo.gate)"]
    with pytest.raises(measure.MeasureError, match="xtwo.gate"):
        judge(data)


def test_a_wave_that_is_not_a_number_fails():
    data = waves()
    data["v(xone.gate)"][3] = np.nan
    with pytest.raises(measure.MeasureError):
        judge(data)


def test_a_cell_without_devices_or_a_deck_without_instances_fails():
    with pytest.raises(measure.MeasureError):
        stress.devices(".subckt cell A B\ncw A B 1f\n.ends\n")
    with pytest.raises(measure.MeasureError):
        stress.instances("title\nxone a b other\n", "cell")
    with pytest.raises(measure.MeasureError, match="ports"):
        stress.worst(waves(), *stress.devices(CELL), {"xone": ["a", "b"]})


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_bytes(b"Title: stress\nNo. Variables: 2\ngarbage\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_tracking_error_at_the_end_of_each_phase():
    time = np.linspace(0, 1e-6, 10001)
    phase = np.where((time % 200e-9) < 100e-9, 1.8, 0.0)  # falls at 100, 300, 500 ns ...
    source = np.full_like(time, 1.4)
    plate = 1.4 - 0.5 * np.exp(-(time % 200e-9) / 10e-9)  # 0.5 V step, 10 ns time constant
    data = {"time": time, "v(vdda)": np.full_like(time, 1.8), "v(ph)": phase, "v(in)": source, "v(out)": plate}
    expected = 500 * np.exp(-99e-9 / 10e-9)
    assert stress.tracking_mv(data, [("v(ph)", "v(in)", "v(out)")]) == pytest.approx(expected, rel=0.02)
    data["v(out)"] = 2.8 - plate  # the plate overshoots by the same amount
    assert stress.tracking_mv(data, [("v(ph)", "v(in)", "v(out)")]) == pytest.approx(expected, rel=0.02)
    with pytest.raises(measure.MeasureError):
        stress.tracking_mv(data, [("v(ph)", "v(in)", "v(out)")], start=0.95e-6)
