# ----------------------------------------------------------------------
# test_spice.py: ngspice runs through spicelib and raw files
# ----------------------------------------------------------------------
import os
import re
import shutil
from pathlib import Path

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
quit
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
        spice.run(tmp_path / "bad", "bad deck\nX1 a b no_such_subcircuit\n.control\nop\nquit\n.endc\n.end\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice not found on PATH"):
        spice.run(tmp_path / "none", DIVIDER)


def test_one_thread_a_run(divider):
    init = (divider.parent / ".spiceinit").read_text()
    assert "set num_threads=1" in init.splitlines()


# ======================================================================
# The kit's simulator mode
# ======================================================================
def kit_init_lines():
    """The set lines of the kit's own ngspice init file."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    assert path.is_file(), f"the kit's init file {path} is missing"
    return [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("set ")]


def test_mode_is_the_kit_init_files():
    assert list(spice.KIT_MODE) == kit_init_lines()


def test_every_run_reads_the_kit_in_its_mode(divider):
    init = (divider.parent / ".spiceinit").read_text().splitlines()
    assert [line for line in init if "ngbehavior" in line or "nomodcheck" in line] == list(spice.KIT_MODE)
    assert "Compatibility modes selected: hs a" in (divider.parent / spice.LOG).read_text()


@pytest.mark.parametrize("init", [("set ngbehavior=hs",), ("set ngbehavior=kiltpsa",), ("unset ng_nomodcheck",)])
def test_init_line_of_another_mode_fails(tmp_path, init):
    with pytest.raises(spice.SpiceError, match="sets the simulator mode"):
        spice.run(tmp_path / "mode", DIVIDER, init)


def test_deck_that_sets_a_mode_fails(tmp_path):
    deck = DIVIDER.replace(".control\n", ".control\nset ngbehavior=ps\n")
    with pytest.raises(spice.SpiceError, match="the deck sets the simulator mode"):
        spice.run(tmp_path / "mode", deck)


def test_only_spice_py_starts_ngspice():
    # every run goes through spice.run, which writes the mode; no other file starts ngspice
    starters = re.compile(r"NGspiceSimulator|create_from|\[\s*[\"']ngspice[\"']|which\([\"']ngspice")
    found = [str(p.relative_to(ROOT)) for p in sorted((ROOT / "hoytrim").rglob("*.py"))
             if starters.search(p.read_text())]
    assert found == ["hoytrim/spice.py"]


def test_no_template_sets_a_mode():
    found = [p.name for p in sorted((ROOT / "templates").rglob("*.j2"))
             if re.search(r"ngbehavior|nomodcheck", p.read_text(), re.I)]
    assert found == []


# ======================================================================
# Control blocks end in quit
# ======================================================================
def test_control_block_without_quit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not end in quit"):
        spice.run(tmp_path / "noquit", DIVIDER.replace("quit\n", ""))


def test_control_block_without_endc_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="has no .endc"):
        spice.run(tmp_path / "noendc", DIVIDER.replace(".endc\n", ""))


def test_quit_spares_the_second_analysis(divider):
    # with -r and no quit, ngspice's log holds a second "Doing analysis" and
    # "OP information in rawfile" after the control block
    log = (divider.parent / spice.LOG).read_text()
    assert "OP information in rawfile" not in log
    assert log.count("Doing analysis") == 2     # the op and the dc sweep of the deck


# ======================================================================
# Printed values of a log
# ======================================================================
def test_printed_values_by_name(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: * t\nidd = 2.78e-05\nxblock.xota.fp = 1.553\nhigh_dc_re = nan\n"
                   "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert spice.printed(log) == {"idd": 2.78e-05, "xblock.xota.fp": 1.553}


def test_printed_twice_or_missing_log_fails(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("idd = 2.78e-05\nidd = 2.79e-05\n")
    with pytest.raises(spice.SpiceError, match="idd printed twice"):
        spice.printed(log)
    with pytest.raises(spice.SpiceError, match="no ngspice log"):
        spice.printed(tmp_path / "none.log")
