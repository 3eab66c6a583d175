import glob
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLIPS = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "testproc_slip_*.patch")))


def run_on_copy(tmp_path, slip=None):
    copy = tmp_path / "testproc" / "nesbit_testproc.py"
    copy.parent.mkdir()
    shutil.copy2(os.path.join(ROOT, "testproc", "nesbit_testproc.py"), copy)
    if slip:
        subprocess.run(["patch", "-p1", "--quiet", "--forward", "-i", slip], cwd=tmp_path, check=True)
    env = dict(os.environ, NESBIT_TESTPROC=str(copy))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           os.path.join(ROOT, "tests", "test_procedure.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_three_slips():
    assert [os.path.basename(s) for s in SLIPS] == [
        "testproc_slip_guard_mean.patch", "testproc_slip_noise_least.patch", "testproc_slip_pads_swapped.patch"]
    for slip in SLIPS:
        with open(slip) as fh:
            assert fh.readline().startswith("Deliberate test bug"), slip


def test_unpatched_copy_passes(tmp_path):
    run = run_on_copy(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("slip", SLIPS, ids=os.path.basename)
def test_slip_fails(tmp_path, slip):
    run = run_on_copy(tmp_path, slip)
    assert run.returncode == 1 and " failed" in run.stdout, run.stdout + run.stderr
