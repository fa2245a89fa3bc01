import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        pytest.exit("PDK_ROOT is not set (the folder that holds ihp-sg13g2)", returncode=2)
