import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def fresh_clone(tmp_path):
    """The tracked files alone, as a fresh clone holds them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tmp_path / name)
    assert not (tmp_path / "build").exists()
    return tmp_path


def planned(folder, target):
    done = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def first(lines, text):
    found = [index for index, line in enumerate(lines) if text in line]
    assert found, "make -n plans no line with %r" % text
    return found[0]


def test_main_job_builds_the_extraction_and_installs_packages_first(fresh_clone):
    lines = planned(fresh_clone, "modulator")
    simulation = first(lines, "signoff sim")
    assert "modulator" in lines[simulation]
    assert first(lines, "signoff extract") < simulation
    assert first(lines, "merge_fingers.py") < simulation
    assert first(lines, "pip install") < first(lines, "resize.py") < simulation
    assert first(lines, "iverilog") < simulation


def test_a_missing_target_is_refused(fresh_clone):
    done = subprocess.run(["make", "-n", "nosuchtarget"], cwd=fresh_clone, capture_output=True, text=True)
    assert done.returncode != 0
