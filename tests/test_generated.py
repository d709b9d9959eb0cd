import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("deck, generator", [
    ("benches/transfer.sp", "benches/gen/transfer_plates.py"),
    ("benches/transfer_wired.sp", "benches/gen/transfer_plates.py"),
])
def test_deck_holds_its_generated_sources(deck, generator):
    written = subprocess.run([sys.executable, str(ROOT / generator)], capture_output=True, text=True, check=True).stdout
    text = (ROOT / deck).read_text()
    blocks = written.strip("\n").split("\n\n")
    assert blocks[0]
    for block in blocks:
        assert block in text
