import shutil
import subprocess

import numpy as np
import pytest

from sunwake import rawfile

DECK = """rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 3u
.control
set filetype={kind}
run
write {path} v(out) i(v1)
.endc
.end
"""


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_from_ngspice(tmp_path, kind):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "rc.sp"
    raw = tmp_path / "rc.raw"
    deck.write_text(DECK.format(kind=kind, path=raw))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    waves = rawfile.read(raw)
    assert set(waves) == {"time", "v(out)", "i(v1)"}
    at_tau = np.interp(1e-6, waves["time"], waves["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    # the source delivers the charging current, so ngspice reports it negative
    assert np.interp(0.5e-6, waves["time"], waves["i(v1)"]) == pytest.approx(-np.exp(-0.5) * 1e-3, rel=0.03)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_truncated_binary_fails(tmp_path):
    header = (b"Title: cut\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 10\n"
              b"Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    path = tmp_path / "cut.raw"
    path.write_bytes(header + np.zeros(7).tobytes())
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "absent.raw")
