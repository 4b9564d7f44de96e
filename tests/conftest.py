"""Shared test fixtures"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# keep numerical libraries to one thread each, tests run beside simulations
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def probes(tmp_path_factory):
    """Raw files of the probe deck, made once by ngspice for the reader tests."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("probe")
    shutil.copy(CASES / "raw_probe.sp", folder)
    print("simulating raw_probe.sp in", folder)
    result = subprocess.run([program, "-b", "raw_probe.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


@pytest.fixture
def post():
    """Run one bench post through the command line and return the finished process."""

    def run(bench, folder, *options, module="meas.post"):
        environment = dict(os.environ)
        if folder is None:
            environment.pop("SIGNOFF_DIR", None)
        else:
            environment["SIGNOFF_DIR"] = str(folder)
        command = [sys.executable, "-m", module, bench, *options]
        print("running", " ".join(command), "in", folder)
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=120)
        print(result.stdout + result.stderr, end="")
        return result

    return run


def parse_figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed output line '{line}'"
        values[name] = float(number)
    return values


@pytest.fixture
def figures():
    return parse_figures


@pytest.fixture
def ngspice():
    """Run a deck copied from the cases folder in a scratch folder."""

    def run(deck, folder, edit=None):
        program = shutil.which("ngspice")
        assert program, "ngspice is not on PATH"
        text = (CASES / deck).read_text()
        if edit:
            text = edit(text)
        (folder / deck).write_text(text)
        print("simulating", deck, "in", folder)
        result = subprocess.run([program, "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        return result

    return run
