# ----------------------------------------------------------------------
# conftest.py: shared test paths and fixtures
# ----------------------------------------------------------------------
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def record_file(tmp_path):
    """Write a design record: the provisional one with some keys changed."""
    def make(**changes):
        data = json.loads((ROOT / "design" / "ladder.json").read_text())
        data.update(changes)
        path = tmp_path / "ladder.json"
        path.write_text(json.dumps(data))
        return path
    return make
