import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def pytest_configure(config):
    missing = [tool for tool in ("ngspice", "patch") if not shutil.which(tool)]
    if missing or not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError(f"the tests need ngspice, patch and PDK_ROOT; missing: {', '.join(missing) or 'PDK_ROOT'}")


@pytest.fixture
def run_folder(request):
    folder = ROOT / "build" / "tests" / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder
