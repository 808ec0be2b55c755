# Shared test setup
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))


@pytest.fixture
def cases():
    return TOOLS.parent / "tests" / "cases"
