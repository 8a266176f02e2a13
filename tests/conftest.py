# ------------------------------------------------------------------------------
# conftest.py   shared fixtures of the sokbias tests
# ------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def simulate(tmp_path):
    """Run one deck of tests/cases in a scratch folder and return its raw file."""
    def run(deck):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        result = subprocess.run(["ngspice", "-b", str(CASES / f"{deck}.sp")], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        raw = tmp_path / f"{deck}.raw"
        assert result.returncode == 0 and raw.is_file(), result.stdout + result.stderr
        return raw
    return run
