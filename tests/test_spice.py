# ----------------------------------------------------------------------
# test_spice.py: ngspice runs through spicelib and raw files
# ----------------------------------------------------------------------
import shutil

import pytest

from hoytrim import ROOT, spice

RUNS = ROOT / "build" / "runs" / "tests" / "spice"

# divider of 10 kOhm over 21.5 kOhm from 1.8 V, and a DC sweep of it
DIVIDER = """two-resistor divider
V1 a 0 1.8
R1 a b 10k
R2 b 0 21.5k
.control
op
write divider.raw v(b)
set appendwrite
dc v1 0 1 0.25
write divider.raw v(b)
.endc
.end
"""


# ======================================================================
# Fixtures
# ======================================================================
@pytest.fixture(scope="module")
def divider():
    shutil.rmtree(RUNS, ignore_errors=True)
    return spice.run(RUNS / "divider", DIVIDER) / "divider.raw"


def cut(source, folder, size):
    path = folder / "cut.raw"
    path.write_bytes(source.read_bytes()[:size])
    return path


# ======================================================================
# Runs and raw files
# ======================================================================
def test_divider_by_hand(divider):
    op, sweep = spice.read(divider, ["v(b)"], plots=2)
    assert op["v(b)"][0] == pytest.approx(1.8 * 21.5 / 31.5, abs=1e-12)
    assert list(sweep["v(b)"]) == pytest.approx([x * 21.5 / 31.5 for x in (0, 0.25, 0.5, 0.75, 1)],
                                                abs=1e-12)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="raw file not found"):
        spice.read(tmp_path / "none.raw", ["v(b)"])


def test_file_cut_in_the_data_fails(divider, tmp_path):
    message = r"plot 2, v\(b\): Invalid RAW file. Not enough data"
    with pytest.raises(spice.SpiceError, match=message):
        spice.read(cut(divider, tmp_path, divider.stat().st_size - 8), ["v(b)"], plots=2)


def test_file_cut_in_a_header_fails(divider, tmp_path):
    # RawRead drops a plot whose header is cut off; the plot count catches it.
    text = divider.read_bytes()
    second = text.index(b"Title:", 1)
    with pytest.raises(spice.SpiceError, match="1 plots, expected 2"):
        spice.read(cut(divider, tmp_path, second + 40), ["v(b)"], plots=2)


def test_vector_not_in_the_file_fails(divider):
    with pytest.raises(spice.SpiceError, match="plot 1 has no vector v\\(c\\)"):
        spice.read(divider, ["v(b)", "v(c)"], plots=2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nPlotname: Operating Point\nNo. Variables: two\n")
    with pytest.raises(spice.SpiceError, match="not a readable raw file|0 plots"):
        spice.read(path, ["v(b)"])


def test_failed_run_names_its_code(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice ended with code 1"):
        spice.run(tmp_path / "bad", "bad deck\nX1 a b no_such_subcircuit\n.control\nop\n.endc\n.end\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice not found on PATH"):
        spice.run(tmp_path / "none", DIVIDER)


def test_one_thread_a_run(divider):
    init = (divider.parent / ".spiceinit").read_text()
    assert "set num_threads=1" in init.splitlines()
