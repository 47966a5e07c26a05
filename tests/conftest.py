"""Fixtures of the measurement tests: the package on the path and ngspice runs of tests/cases."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_deck(deck: str, workdir: Path) -> Path:
    """Run tests/cases/<deck> with 'ngspice -b' in workdir; a missing ngspice fails, never skips."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the raw-file tests cannot run, so they fail")
    shutil.copy(CASES / deck, workdir / deck)
    proc = subprocess.run([exe, "-b", deck], cwd=workdir, capture_output=True, text=True,
                          timeout=120)
    if proc.returncode != 0:
        pytest.fail(f"ngspice -b {deck} exited {proc.returncode}:\n{proc.stdout[-2000:]}"
                    f"\n{proc.stderr[-2000:]}")
    return workdir


@pytest.fixture(scope="session")
def rc_dir(tmp_path_factory) -> Path:
    """Folder with the raw files written by rc_lowpass.sp."""
    return run_deck("rc_lowpass.sp", tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="session")
def loop_dir(tmp_path_factory) -> Path:
    """Folder with loop_norton.raw written by loop_norton.sp."""
    return run_deck("loop_norton.sp", tmp_path_factory.mktemp("loop"))
