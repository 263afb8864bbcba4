# ==============================================================================
#  test_faults.py  planted fault patches stay applicable
# ==============================================================================

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "signoff" / "ebbcurrent.toml"


def _faults():
    return tomllib.loads(CONFIG.read_text()).get("fault", [])


def test_every_patch_under_faults_is_listed():
    listed = {fault["patch"] for fault in _faults()}
    found = {str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch")}
    assert found == listed


@pytest.mark.parametrize("fault", _faults(), ids=lambda fault: fault["name"])
def test_patch_says_what_it_is_and_applies(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")

    # apply to a copy, never to the product
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ebbcurrent", copy / "ebbcurrent",
                    ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
