"""Shared test fixtures"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write_record(tmp_path):
    """Return a writer of wrdata records in the layout ngspice uses with wr_singlescale."""

    def write(name, time, *columns):
        path = tmp_path / name
        names = ["time"] + [f"v({chr(ord('a') + index)})" for index in range(len(columns))]
        header = "".join(f" {item:<15}" for item in names)
        np.savetxt(path, np.column_stack((time,) + columns), fmt=" % .8e", delimiter=" ",
                   header=header, comments="")
        return path

    return write


@pytest.fixture
def run_module():
    """Return a runner of `python3 -m MODULE ARGS` from the checkout."""

    def run(module, *args):
        return subprocess.run([sys.executable, "-m", module, *map(str, args)],
                              cwd=REPO, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture
def patched_module(tmp_path):
    """Return a loader of one okalo module from a copy patched with a planted fault."""

    def load(module, fault):
        copy = tmp_path / "copy"
        shutil.copytree(REPO / "okalo", copy / "okalo")
        result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(REPO / "tests" / "faults" / fault)],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, f"{fault} does not apply: {result.stdout}{result.stderr}"
        spec = importlib.util.spec_from_file_location(f"planted_{module}", copy / "okalo" / f"{module}.py")
        loaded = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(loaded)
        return loaded

    return load
