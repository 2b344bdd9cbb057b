# ----------------------------------------------------------------------
# conftest.py: shared test paths and fixtures
# ----------------------------------------------------------------------
import json
import re
import shutil
import tempfile
from pathlib import Path

import pytest

# hoytrim first, so that its BLAS thread setting comes before numpy
import hoytrim  # noqa: F401
import numpy as np

from hoytrim import spice
from hoytrim.gmid.table import COLUMNS, Grid, format_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def runs(request):
    """Run folder of a test module under build/runs/tests, named after the
    module (codes-..., endgain-...). It is kept when a test failed, to read
    its logs. Each session takes its own folder, so two sessions in one
    tree never share runs."""
    base = ROOT / "build" / "runs" / "tests"
    base.mkdir(parents=True, exist_ok=True)
    name = request.module.__name__.rsplit(".", 1)[-1].removeprefix("test_")
    folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=base))
    failed = request.session.testsfailed
    yield folder
    if request.session.testsfailed == failed:
        shutil.rmtree(folder, ignore_errors=True)


@pytest.fixture
def record_file(tmp_path):
    """Write a design record: the test case of n = f = 8, k = 78 with some keys changed."""
    def make(**changes):
        data = json.loads((CASES / "ladder_n8_k78.json").read_text())
        data.update(changes)
        path = tmp_path / "ladder.json"
        path.write_text(json.dumps(data))
        return path
    return make


# ======================================================================
# gm/ID tables
# ======================================================================
MODE  = ", ".join(spice.KIT_MODE)
SMALL = Grid(width=5.0, lengths=(0.5, 1.0, 2.0, 4.0), vgs_step=0.05, vgs_max=0.15,
             vds=(0.1, 0.3, 0.6, 0.9), vsb=(0.0, 0.2, 0.4, 0.6))


def small_data(grid=SMALL):
    """Smooth made-up values on a small grid: every current rises with VGS."""
    l, vgs, vds, vsb = np.meshgrid(grid.lengths, grid.vgs, grid.vds, grid.vsb, indexing="ij")
    data = np.empty(grid.shape + (len(COLUMNS),))
    data[..., 0] = 1e-8 * np.exp(20 * vgs) / l * (1 + 0.05 * vds) * np.exp(-vsb)
    data[..., 1] = 20.0 - 10 * vgs
    data[..., 2] = 0.1 / l + 0.01 * vds
    data[..., 3] = 1e-4 * np.exp(-2.0 / vds)
    data[..., 4] = 0.5 + 0.1 * vsb
    data[..., 5] = 0.05 + 0.1 * vgs
    data[..., 6] = 2.0 + vgs
    data[..., 7] = 1.5 + vgs
    data[..., 8] = 0.25 + 0 * vgs
    return data


@pytest.fixture
def small_table(tmp_path):
    """A small table written by format_table; returns its path."""
    path = tmp_path / "nfet_01v8_tt_27.tsv"
    path.write_text(format_table(small_data(), "nfet_01v8", "tt", 27.0, "sky130A", SMALL, MODE))
    return path


def edit_line(path, pattern, replace):
    """Replace the first line that matches pattern."""
    lines = path.read_text().splitlines()
    k = next(i for i, line in enumerate(lines) if re.search(pattern, line))
    lines[k] = replace(lines[k])
    path.write_text("\n".join(lines) + "\n")
