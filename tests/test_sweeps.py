import json
import subprocess
import sys

import pytest

from sunwake import sweeps

REPORT = {
    "name": "sunwake-mismatch",
    "verdict": "FAIL",
    "checks": {"spec": {"items": [
        {"name": "transfer_samples", "status": "fail", "text": "0.2 % (at most 0.15)\n at tt"},
        {"name": "pm_int1_samples", "status": "pass", "text": "91 deg (at least 55) at tt"},
    ]}},
}


def test_every_row_is_kept_in_order_with_its_status():
    got = sweeps.rows(REPORT)
    assert got == [("transfer_samples", "fail", "0.2 % (at most 0.15) at tt"),
                   ("pm_int1_samples", "pass", "91 deg (at least 55) at tt")]
    text = sweeps.page(REPORT, "report.json")
    assert text.index("transfer_samples") < text.index("pm_int1_samples")
    assert "FAIL" in text


@pytest.mark.parametrize("report", [{}, {"checks": {}}, {"checks": {"spec": {"items": []}}},
                                    {"checks": {"spec": {"items": [{"name": "x"}]}}}])
def test_a_report_without_rows_fails(report):
    with pytest.raises(sweeps.SweepError):
        sweeps.rows(report)


def test_command_fails_on_garbled_report(tmp_path):
    bad = tmp_path / "report.json"
    bad.write_text("{not json")
    out = tmp_path / "page.rst"
    result = subprocess.run([sys.executable, "-m", "sunwake.sweeps", str(bad), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not out.exists()
    good = tmp_path / "good.json"
    good.write_text(json.dumps(REPORT))
    assert subprocess.run([sys.executable, "-m", "sunwake.sweeps", str(good), str(out)]).returncode == 0
    assert "pm_int1_samples" in out.read_text()
