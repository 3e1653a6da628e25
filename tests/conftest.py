# Shared test fixtures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def _transient_time(stop=125e-9, smallest=1e-12, largest=6e-12, seed=1):
    # Draw uneven steps like an adaptive transient, ending exactly at stop
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def _write_wrdata(path, time, *values, header=None):
    columns = []
    for value in values:
        columns += [time, value]
    header_text = "" if header is None else " ".join(header)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=header_text, comments="")
    return Path(path)


@pytest.fixture(scope="session")
def project_root():
    return ROOT


@pytest.fixture(scope="session")
def time_points():
    return _transient_time()


@pytest.fixture(scope="session")
def coarse_time_points():
    return _transient_time(smallest=40e-12, largest=60e-12)


@pytest.fixture(scope="session")
def write_wrdata():
    return _write_wrdata


@pytest.fixture(scope="session")
def klayout_python():
    python = os.environ.get("PYTHON_EXE") or "python3"
    found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode:
        pytest.fail(f"{python} has no klayout module, which the layout scripts need: set PYTHON_EXE")
    return python
