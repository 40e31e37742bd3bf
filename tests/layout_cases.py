"""GDS cases and script runs shared by the layout-rule tests."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
GENERATOR = ROOT / "tests" / "cases" / "make_gds.py"


@pytest.fixture(scope="module", autouse=True)
def klayout_python():
    # the failure cases would pass on an interpreter that cannot even import klayout
    found = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout: {found.stderr.strip()}")


def gds(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    subprocess.run([PYTHON, str(GENERATOR), case, str(path)], check=True)
    return path


def run_script(script, *arguments):
    return subprocess.run([PYTHON, str(script), *map(str, arguments)], capture_output=True, text=True)


def failure(result, path):
    assert result.returncode != 0
    assert result.stdout == ""
    reason = result.stderr.strip().splitlines()
    assert len(reason) == 1 and str(path) in reason[0]
