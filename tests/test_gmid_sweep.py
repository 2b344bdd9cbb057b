# ----------------------------------------------------------------------
# test_gmid_sweep.py: gm/ID sweeps, raw files and table comparison
# ----------------------------------------------------------------------
import re
import shutil
import struct

import numpy as np
import pytest

from hoytrim import spice
from hoytrim.gmid import sweep, table as lookup
from hoytrim.kit import Kit

from conftest import CASES, ROOT, SMALL, edit_line, small_data

RUNS = ROOT / "build" / "runs" / "test_gmid"

# Points between the grid values in VGS, VDS and VSB, at a table length:
# the bias of an input or cascode device at a few microamps.
POINTS = {"nfet_01v8": dict(l=1.0, w=5.0, vgs=0.62, vds=0.55, vsb=0.25),
          "pfet_01v8": dict(l=1.0, w=5.0, vgs=1.02, vds=0.55, vsb=0.25)}


# ======================================================================
# Lookup against ngspice
# ======================================================================
@pytest.mark.parametrize("device", list(lookup.DEVICES))
@pytest.mark.parametrize("process,temp", [("tt", 27.0), ("ss", -40.0)])
def test_lookup_matches_an_operating_point(device, process, temp):
    p = POINTS[device]
    op = sweep.operating_points(device, process, temp, [p], Kit(),
                               RUNS / f"op_{device}_{process}")[0]
    got = lookup.table(device, process, temp).at(p["l"], p["vgs"], p["vds"], p["vsb"])
    assert got["id_w"] * p["w"] == pytest.approx(op["id"], rel=0.02)
    assert got["gm_w"] * p["w"] == pytest.approx(op["gm"], rel=0.02)
    assert got["vth"] == pytest.approx(op["vth"], rel=0.01)
    assert got["cgg_w"] == pytest.approx(op["cgg_w"], rel=0.02)


def test_gate_capacitance_matches_an_ac_run():
    # Second simulation: Cgg = -Im(I(vg)) / omega at 1 MHz, overlap included.
    p = POINTS["nfet_01v8"]
    deck = (CASES / "gmid_cgg_ac.sp").read_text().format(
        lib=Kit().lib_line("tt"), vgs=p["vgs"], vds=p["vds"], vsb=p["vsb"], l=p["l"], w=p["w"])
    folder = spice.run(RUNS / "cgg_ac", deck)
    cgg = spice.read(folder / "cgg.raw", ["cgg_ac"])[0]["cgg_ac"]
    got = lookup.table("nfet_01v8", "tt", 27.0).at(p["l"], p["vgs"], p["vds"], p["vsb"])
    assert got["cgg_w"] * p["w"] * 1e-15 == pytest.approx(cgg[0].real, rel=0.03)


# ======================================================================
# Sweep decks and raw files
# ======================================================================
def test_decks_bias_each_device_its_own_way():
    kit = Kit()
    n = sweep.render("nfet_01v8", "tt", 27.0, kit)
    p = sweep.render("pfet_01v8", "ss", -40.0, kit)
    assert "dc vg 0 1.8 0.05" in n and "alter vb = -0.4" in n
    assert "dc vg 0 -1.8 -0.05" in p and "alter vb = 0.4" in p and "alter vd = -0.9" in p
    assert ".temp -40" in p and p.count("sky130_fd_pr__pfet_01v8 l=") == len(lookup.GRID.lengths)
    assert len(re.findall(r"^write sweep.raw$", n, re.MULTILINE)) == (len(lookup.GRID.vds)
                                                                      * len(lookup.GRID.vsb))
    assert n.count("set appendwrite") == 1


@pytest.fixture(scope="module")
def small_sweep():
    """One run of the small grid, nfet_01v8 at tt, 27 C: the path of its raw file."""
    folder = spice.run(RUNS / "small_sweep", sweep.render("nfet_01v8", "tt", 27.0, Kit(), SMALL))
    return folder / sweep.SWEEP_RAW


@pytest.fixture(scope="module")
def one_point():
    """One operating point of nfet_01v8 at tt, 27 C: the path of its raw file and its row."""
    point = POINTS["nfet_01v8"]
    folder = RUNS / "op_raw"
    row = sweep.operating_points("nfet_01v8", "tt", 27.0, [point], Kit(), folder)[0]
    return folder / sweep.OP_RAW, row


def cut(path, size):
    path.write_bytes(path.read_bytes()[:size])


def first_value_nan(path):
    data = path.read_bytes()
    k = data.index(b"Binary:\n") + len(b"Binary:\n")
    path.write_bytes(data[:k] + struct.pack("<d", float("nan")) + data[k + 8:])


def rename_gm(path, device):
    old = f"@m.x1.msky130_fd_pr__{device}[gm]".encode()
    path.write_bytes(path.read_bytes().replace(old, old.replace(b"[gm]", b"[gx]"), 1))


def test_sweep_raw_file_reads(small_sweep):
    raw = sweep.read_sweep(small_sweep, "nfet_01v8", SMALL)
    assert raw.shape == (len(SMALL.vds), len(SMALL.vsb), len(SMALL.lengths), len(SMALL.vgs),
                         len(sweep.SAVED))
    current = raw[..., sweep.SAVED.index("id")]
    assert np.all(current > 0) and np.all(np.diff(current, axis=-1) > 0)


@pytest.mark.parametrize("change,message", [
    ("missing", "raw file not found"),
    ("header cut", "plots, expected 16"),
    ("data cut", "plot 16"),
    ("garbled", "not a readable raw file"),
    ("no vector", r"plot 1 has no vector @m\.x1\.msky130_fd_pr__nfet_01v8\[gm\]"),
    ("nan", "not finite"),
    ("short", "4 points, expected 5"),
    ("voltages", "gate voltages are not those of the grid"),
    ("bias", "drain or bulk voltage is not VDS 1, VSB 0"),
    ("plots", "16 plots, expected 12"),
])
def test_bad_sweep_raw_file_fails(small_sweep, tmp_path, change, message):
    path = tmp_path / "sweep.raw"
    if change != "missing":
        shutil.copy(small_sweep, path)
    size = path.stat().st_size if path.exists() else 0
    grid = SMALL
    if change == "header cut":
        cut(path, size // 2)
    elif change == "data cut":
        cut(path, size - 8)
    elif change == "garbled":
        path.write_bytes(path.read_bytes().replace(b"No. Points: 4", b"No. Points: x", 1))
    elif change == "no vector":
        rename_gm(path, "nfet_01v8")
    elif change == "nan":
        first_value_nan(path)
    elif change == "short":
        grid = lookup.Grid(**{**SMALL.__dict__, "vgs_max": 0.2})
    elif change == "voltages":
        grid = lookup.Grid(**{**SMALL.__dict__, "vgs_step": 0.1, "vgs_max": 0.3})
    elif change == "bias":
        grid = lookup.Grid(**{**SMALL.__dict__, "vds": (0.1, 0.3, 0.6, 1.0)})
    elif change == "plots":
        grid = lookup.Grid(**{**SMALL.__dict__, "vds": (0.1, 0.3, 0.6)})
    with pytest.raises(lookup.GmidError, match=message):
        sweep.read_sweep(path, "nfet_01v8", grid)


def test_operating_point_raw_file_reads(one_point):
    path, row = one_point
    assert sweep.read_points(path, "nfet_01v8", [POINTS["nfet_01v8"]]) == [row]
    assert 1e-7 < row["id"] < 1e-5 and row["gm"] == pytest.approx(row["gm_id"] * row["id"])


@pytest.mark.parametrize("change,message", [
    ("missing", "raw file not found"),
    ("data cut", "plot 1"),
    ("no vector", r"plot 1 has no vector @m\.x1\.msky130_fd_pr__nfet_01v8\[gm\]"),
    ("second point", r"plot 1 has no vector i\(@m\.x2\.msky130_fd_pr__nfet_01v8\[id\]\)"),
    ("nan", "not finite"),
])
def test_bad_operating_point_raw_file_fails(one_point, tmp_path, change, message):
    path = tmp_path / "op.raw"
    if change != "missing":
        shutil.copy(one_point[0], path)
    points = [POINTS["nfet_01v8"]]
    if change == "data cut":
        cut(path, path.stat().st_size - 8)
    elif change == "no vector":
        rename_gm(path, "nfet_01v8")
    elif change == "second point":
        points = points * 2
    elif change == "nan":
        first_value_nan(path)
    with pytest.raises(lookup.GmidError, match=message):
        sweep.read_points(path, "nfet_01v8", points)

def test_a_current_the_wrong_way_fails():
    raw = np.ones((2, len(sweep.SAVED)))
    raw[1, sweep.SAVED.index("id")] = -1e-12
    with pytest.raises(lookup.GmidError, match="wrong way"):
        sweep.columns(raw, "pfet_01v8", 5.0)


def test_columns_by_hand():
    # W 5 um: id 1 uA -> 0.2 uA/um; gm 20 uS -> 20 1/V; Cgg 10 fF + 2 x 1 fF overlap -> 2.4 fF/um
    raw = np.array([1e-6, 2e-5, 1e-7, -0.6, 0.1, 1e-14, -8e-15, -1e-16, 1e-15, 1e-15])
    out = dict(zip(lookup.COLUMNS, sweep.columns(raw, "nfet_01v8", 5.0)))
    assert out["id_w"] == pytest.approx(2e-7)
    assert out["gm_id"] == pytest.approx(20.0)
    assert out["gds_id"] == pytest.approx(0.1)
    assert out["vth"] == pytest.approx(0.6)
    assert out["cgg_w"] == pytest.approx(2.4)
    assert out["cgs_w"] == pytest.approx(1.8)
    assert out["cgd_w"] == pytest.approx(0.22)


# ======================================================================
# Committed against rebuilt
# ======================================================================
@pytest.fixture
def two_folders(tmp_path, small_table):
    committed, built = tmp_path / "committed", tmp_path / "built"
    committed.mkdir()
    built.mkdir()
    shutil.copy(small_table, committed / small_table.name)
    shutil.copy(small_table, built / small_table.name)
    return committed, built


def set_first_current(path, text):
    edit_line(path, r"^0\.00 ", lambda line: "0.00 " + text + " " + " ".join(line.split()[2:]))


def test_equal_tables_agree(two_folders):
    assert sweep.compare(*two_folders) == []


@pytest.mark.parametrize("value,agree", [("1.0019e-08", True), ("1.0021e-08", False),
                                         ("9.9790e-09", False), ("9.9810e-09", True)])
def test_a_value_just_inside_or_past_the_tolerance(two_folders, value, agree):
    # The first current of the small table is 1.0000e-08 A/um; the limit is 2e-3 of the larger.
    committed, built = two_folders
    set_first_current(committed / "nfet_01v8_tt_27.tsv", "1.0000e-08")
    set_first_current(built / "nfet_01v8_tt_27.tsv", value)
    assert (sweep.compare(committed, built) == []) is agree
    assert (sweep.compare(built, committed) == []) is agree


def test_comparison_names_the_place(two_folders):
    committed, built = two_folders
    set_first_current(built / "nfet_01v8_tt_27.tsv", "1.1000e-08")
    problems = sweep.compare(committed, built)
    assert len(problems) == 1
    assert "id_w differs" in problems[0] and "L 0.5, VGS 0, VDS 0.1, VSB 0" in problems[0]


def test_comparison_of_missing_extra_and_garbled_tables(two_folders):
    committed, built = two_folders
    (built / "nfet_01v8_tt_27.tsv").rename(built / "nfet_01v8_tt_125.tsv")
    problems = sweep.compare(committed, built)
    assert any("committed but not rebuilt" in p for p in problems)
    assert any("rebuilt but not committed" in p for p in problems)
    (built / "nfet_01v8_tt_125.tsv").rename(built / "nfet_01v8_tt_27.tsv")
    edit_line(built / "nfet_01v8_tt_27.tsv", r"^0\.05 ", lambda line: line + " 1")
    assert any("fields, expected" in p for p in sweep.compare(committed, built))
    for path in committed.glob("*"):
        path.unlink()
    assert sweep.compare(committed, built) == [f"{committed}: no tables"]


def test_comparison_of_other_grids_and_headers(two_folders, tmp_path):
    committed, built = two_folders
    other = lookup.Grid(width=5.0, lengths=SMALL.lengths, vgs_step=0.05, vgs_max=0.15,
                      vds=(0.1, 0.3, 0.6, 1.0), vsb=SMALL.vsb)
    (built / "nfet_01v8_tt_27.tsv").write_text(
        lookup.format_table(small_data(other), "nfet_01v8", "tt", 27.0, "sky130A", other))
    assert sweep.compare(committed, built) == ["nfet_01v8_tt_27.tsv: the grids differ"]
    shutil.copy(committed / "nfet_01v8_tt_27.tsv", built / "nfet_01v8_tt_27.tsv")
    edit_line(built / "nfet_01v8_tt_27.tsv", r"^# temp", lambda line: "# temp     125")
    assert sweep.compare(committed, built) == [
        "nfet_01v8_tt_27.tsv: the header line 'temp' differs"]


def test_compare_command_fails_on_a_difference(two_folders, capsys):
    committed, built = two_folders
    assert sweep.main(["compare", str(committed), str(built)]) == 0
    set_first_current(built / "nfet_01v8_tt_27.tsv", "2.0000e-08")
    assert sweep.main(["compare", str(committed), str(built)]) == 1
    assert "FAIL" in capsys.readouterr().out
