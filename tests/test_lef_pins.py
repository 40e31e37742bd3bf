import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "lef_pins.py"
CASES = ROOT / "tests" / "cases" / "lef"

# pins.lef written by hand; its origin sits 0.5 um inside the lower-left corner
EXPECTED = """\
ldo: 100.000 by 50.000 um, rectangles from the lower-left corner

======  =========  ======  ======  =================================  ===================
Pin     Direction  Use     Layer   Rectangle (um)                     Side
======  =========  ======  ======  =================================  ===================
vdd     inout      power   Metal5  10.000, 45.000 to 90.000, 50.000   top
vout    output     signal  Metal5  96.000, 10.000 to 100.000, 30.000  right
vsense  input      signal  Metal3  80.000, 20.000 to 82.000, 22.000   right (18.00 um in)
vref    input      signal  Metal3  0.000, 20.000 to 2.000, 22.000     left
vss     inout      ground  Metal1  0.000, 0.000 to 100.000, 2.000     bottom
vss     inout      ground  Metal2  5.000, 10.000 to 7.000, 12.000     left (5.00 um in)
======  =========  ======  ======  =================================  ===================
"""


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_known_macro():
    result = run(CASES / "pins.lef")
    assert result.returncode == 0, result.stderr
    assert result.stdout == EXPECTED


@pytest.mark.parametrize("case, message", [
    ("no_pins.lef", "macro ldo has no pins"),
    ("garbled_number.lef", "line 25: not a number"),
    ("lost_semicolon.lef", "line 47: statement without ';'"),
    ("truncated.lef", "PIN vss is never closed"),
])
def test_bad_lef_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.lef")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
