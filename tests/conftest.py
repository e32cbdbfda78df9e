import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT))

from model import harness  # noqa: E402


@pytest.fixture(scope="module")
def binary():
    """The Verilator build of the population testbench, which make test builds first."""
    if not harness.BINARY.is_file():
        pytest.fail(f"{harness.BINARY} is not built (make model-harness)")
    return harness.BINARY
