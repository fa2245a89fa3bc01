import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        pytest.exit("PDK_ROOT is not set (the folder that holds ihp-sg13g2)", returncode=2)


@pytest.fixture
def project_copy(tmp_path):
    """The generators, table, schematics, block and Makefile in a folder of their own."""
    for part in ("gripe", "rules", "cells", "block"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", tmp_path)
    return tmp_path
