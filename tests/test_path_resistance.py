import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "path_resistance.py"
CASES = ROOT / "tests" / "cases" / "path"


def run(case):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_ladder_by_hand():
    # vdd: 10 mA through 0.1 Ohm to the first finger, 5 mA on through 0.2 Ohm to the second: drops 1
    # and 2 mV, mean 1.5 mV over 10 mA. vout: 0.3 Ohm, then 0.4 Ohm: 3 and 5 mV, mean 4 mV. X2 has its
    # drain, not its gate, on the net gate, so it is no finger.
    result = run("two_fingers.spice")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["vdd_fingers"] == 2 and found["vout_fingers"] == 2
    assert found["vdd_path_ohm"] == pytest.approx(0.15, abs=1e-4)
    assert found["vdd_worst_ohm"] == pytest.approx(0.2, abs=1e-4)
    assert found["vout_path_ohm"] == pytest.approx(0.4, abs=1e-4)
    assert found["vout_worst_ohm"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "unreadable resistance '0.2x'"),
    ("open_finger.spice", "not joined to the pin vout"),
    ("absent.spice", "cannot read"),
])
def test_broken_netlists_fail(case, message):
    result = run(case)
    assert result.returncode != 0
    assert message in result.stderr
