import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = tomllib.loads((ROOT / "signoff" / "wurx_slice.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_fault_patch_applies_to_the_tree(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
