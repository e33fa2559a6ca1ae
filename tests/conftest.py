# ==============================================================================
# conftest.py         ngspice waveform case written by its deck
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def wrdata_case(tmp_path_factory):
    """wrdata_rc.txt from a fresh ngspice run of tests/cases/wrdata_rc.sp."""
    folder = tmp_path_factory.mktemp("wrdata")
    shutil.copy(CASES / "wrdata_rc.sp", folder)
    done = subprocess.run(
        ["ngspice", "-b", "wrdata_rc.sp"],
        cwd=folder,
        env=dict(os.environ, HOME=str(folder)),
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "wrdata_rc.txt"
