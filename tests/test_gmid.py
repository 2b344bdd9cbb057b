# ----------------------------------------------------------------------
# test_gmid.py: gm/ID tables, lookup and table comparison
# ----------------------------------------------------------------------
import math
import re
import shutil

import numpy as np
import pytest

from hoytrim import gmid
from hoytrim.kit import Kit

from conftest import CASES, ROOT

RUNS = ROOT / "build" / "runs" / "test_gmid"

# Points between the grid values in VGS, VDS and VSB, at a table length:
# the bias of an input or cascode device at a few microamps.
POINTS = {"nfet_01v8": dict(l=1.0, w=5.0, vgs=0.62, vds=0.55, vsb=0.25),
          "pfet_01v8": dict(l=1.0, w=5.0, vgs=1.02, vds=0.55, vsb=0.25)}

SMALL = gmid.Grid(width=5.0, lengths=(0.5, 1.0, 2.0, 4.0), vgs_step=0.05, vgs_max=0.15,
                  vds=(0.1, 0.3, 0.6, 0.9), vsb=(0.0, 0.2, 0.4, 0.6))


def small_data(grid=SMALL):
    """Smooth made-up values on a small grid: every current rises with VGS."""
    l, vgs, vds, vsb = np.meshgrid(grid.lengths, grid.vgs, grid.vds, grid.vsb, indexing="ij")
    data = np.empty(grid.shape + (len(gmid.COLUMNS),))
    data[..., 0] = 1e-8 * np.exp(20 * vgs) / l * (1 + 0.05 * vds) * np.exp(-vsb)
    data[..., 1] = 20.0 - 10 * vgs
    data[..., 2] = 0.1 / l + 0.01 * vds
    data[..., 3] = 0.5 + 0.1 * vsb
    data[..., 4] = 0.05 + 0.1 * vgs
    data[..., 5] = 2.0 + vgs
    data[..., 6] = 1.5 + vgs
    data[..., 7] = 0.25 + 0 * vgs
    return data


@pytest.fixture
def small_table(tmp_path):
    """A small table written by format_table; returns its path."""
    path = tmp_path / "nfet_01v8_tt_27.tsv"
    path.write_text(gmid.format_table(small_data(), "nfet_01v8", "tt", 27.0, "sky130A", SMALL))
    return path


def edit_line(path, pattern, replace):
    """Replace the first line that matches pattern."""
    lines = path.read_text().splitlines()
    k = next(i for i, line in enumerate(lines) if re.search(pattern, line))
    lines[k] = replace(lines[k])
    path.write_text("\n".join(lines) + "\n")


# ======================================================================
# Lookup against ngspice
# ======================================================================
@pytest.mark.parametrize("device", list(gmid.DEVICES))
@pytest.mark.parametrize("process,temp", [("tt", 27.0), ("ss", -40.0)])
def test_lookup_matches_an_operating_point(device, process, temp):
    p = POINTS[device]
    op = gmid.operating_points(device, process, temp, [p], Kit(),
                               RUNS / f"op_{device}_{process}")[0]
    got = gmid.table(device, process, temp).at(p["l"], p["vgs"], p["vds"], p["vsb"])
    assert got["id_w"] * p["w"] == pytest.approx(op["id"], rel=0.02)
    assert got["gm_w"] * p["w"] == pytest.approx(op["gm"], rel=0.02)
    assert got["vth"] == pytest.approx(op["vth"], rel=0.01)
    assert got["cgg_w"] == pytest.approx(op["cgg_w"], rel=0.02)


def report_row_vgs():
    """VGS of the report's row nfet_01v8 10/1 at 1 uA, ss -40 C."""
    t = gmid.table("nfet_01v8", "ss", -40.0)
    return round(t.vgs_for(1.0, gmid.REPORT_VDS, 0.0, id_w=1e-6 / 10.0), 5)


def test_report_vgs_gives_its_current_in_two_fingers_of_the_table_width():
    # W/L 10/1 is drawn as two instances of 5/1, each carrying half.
    point = dict(l=1.0, w=5.0, vgs=report_row_vgs(), vds=gmid.REPORT_VDS, vsb=0.0)
    op = gmid.operating_points("nfet_01v8", "ss", -40.0, [point], Kit(), RUNS / "fingers")[0]
    assert 2 * op["id"] == pytest.approx(1e-6, rel=0.02)


def test_pair_tail_node_gives_its_current_in_an_operating_point():
    # Second simulation of the report's tail node: 10/1 at 1 uA, ss -40 C, gates at
    # 0.81 V. One 5 um instance with its source at the tail node (VSB = tail,
    # VGS = 0.81 V - tail) must carry half of 1 uA.
    tail = gmid.pair_headroom("ss", -40.0, 0.81, 1e-6, 10.0, 1.0)
    point = dict(l=1.0, w=5.0, vgs=round(0.81 - tail, 5), vds=gmid.REPORT_VDS,
                 vsb=round(tail, 5))
    op = gmid.operating_points("nfet_01v8", "ss", -40.0, [point], Kit(), RUNS / "tail")[0]
    assert 2 * op["id"] == pytest.approx(1e-6, rel=0.02)
    assert 0.1 < tail < 0.3


@pytest.mark.xfail(reason="listed miss: the kit's ID/W is not proportional to W; one 10 um "
                          "instance carries 9 % more than two of 5 um at ss -40 C (doc/gmid.md)")
def test_report_vgs_gives_its_current_in_one_wide_instance():
    point = dict(l=1.0, w=10.0, vgs=report_row_vgs(), vds=gmid.REPORT_VDS, vsb=0.0)
    op = gmid.operating_points("nfet_01v8", "ss", -40.0, [point], Kit(), RUNS / "wide")[0]
    assert op["id"] == pytest.approx(1e-6, rel=0.02)


def test_gate_capacitance_matches_an_ac_run():
    # Second simulation: Cgg = -Im(I(vg)) / omega at 1 MHz, overlap included.
    p = POINTS["nfet_01v8"]
    deck = (CASES / "gmid_cgg_ac.sp").read_text().format(
        lib=Kit().lib_line("tt"), vgs=p["vgs"], vds=p["vds"], vsb=p["vsb"], l=p["l"], w=p["w"])
    from hoytrim import spice
    text = spice.run(RUNS / "cgg_ac", deck)
    m = re.search(r"^cgg_ac\s*=\s*(\S+)", text, re.MULTILINE)
    assert m, "the AC run printed no cgg_ac"
    got = gmid.table("nfet_01v8", "tt", 27.0).at(p["l"], p["vgs"], p["vds"], p["vsb"])
    assert got["cgg_w"] * p["w"] * 1e-15 == pytest.approx(float(m.group(1)), rel=0.03)


def test_ft_is_gm_over_two_pi_cgg():
    # By hand: fT = gm / (2 pi Cgg) from the looked-up gm/ID, ID/W and Cgg/W.
    got = gmid.table("nfet_01v8", "tt", 27.0).at(1.0, 0.7, 0.45, 0.0)
    by_hand = got["gm_id"] * got["id_w"] / (2 * 3.14159265 * got["cgg_w"] * 1e-15)
    assert got["ft"] == pytest.approx(by_hand, rel=1e-6)
    assert 1e8 < got["ft"] < 1e10


# ======================================================================
# Process order
# ======================================================================
@pytest.mark.parametrize("device,vgs", [("nfet_01v8", 0.6), ("pfet_01v8", 1.0)])
def test_processes_in_order_of_current(device, vgs):
    current = {p: gmid.table(device, p, 27.0).at(1.0, vgs, 0.45)["id_w"]
               for p in ("tt", "ss", "ff")}
    assert current["ss"] < current["tt"] < current["ff"]
    slow_first = dict(sorted(current.items(), key=lambda item: item[1]))
    fast_first = dict(reversed(list(slow_first.items())))
    assert gmid.extremes(slow_first) == ("ss", "ff")
    assert gmid.extremes(fast_first) == ("ss", "ff")


def test_extremes_in_both_orders():
    assert gmid.extremes({"a": 1.0, "b": 2.0}) == ("a", "b")
    assert gmid.extremes({"b": 2.0, "a": 1.0}) == ("a", "b")
    assert gmid.extremes({"x": 3.0, "y": 1.0, "z": 2.0}) == ("y", "x")


@pytest.mark.parametrize("values,message", [
    ({"a": 1.0}, "at least two"),
    ({"a": 1.0, "b": 1.0}, "tie"),
    ({"a": 1.0, "b": 2.0, "c": 2.0}, "tie"),
    ({"a": 1.0, "b": float("nan")}, "not a finite number"),
    ({"a": 1.0, "b": "2"}, "not a finite number"),
])
def test_extremes_refuses_bad_values(values, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.extremes(values)


# ======================================================================
# Which table
# ======================================================================
def test_unknown_kit_device_process_and_temperature():
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.table("nfet_01v8", "tt", 27.0, kit="nokit")
    with pytest.raises(gmid.GmidError, match="unknown device 'nfet_5v0'"):
        gmid.table("nfet_5v0", "tt", 27.0)
    with pytest.raises(gmid.GmidError, match="no corner with process 'sf'"):
        gmid.table("nfet_01v8", "sf", 27.0)
    with pytest.raises(gmid.GmidError, match="no corner at 85.0 C"):
        gmid.table("nfet_01v8", "tt", 85.0)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.GmidError, match="table not found.*make tables"):
        gmid.table("nfet_01v8", "tt", 27.0, folder=tmp_path)


def test_table_of_another_kit(small_table):
    edit_line(small_table, r"^# kit", lambda line: "# kit      nokit")
    with pytest.raises(gmid.GmidError, match="made for kit 'nokit'"):
        gmid.table("nfet_01v8", "tt", 27.0, folder=small_table.parent)


def test_every_table_of_the_specification_is_committed():
    processes, temps = gmid.spec_corners()
    assert processes == ["tt", "ss", "ff"] and temps == [-40.0, 27.0, 125.0]
    for device in gmid.DEVICES:
        for p in processes:
            for t in temps:
                table = gmid.table(device, p, t)
                assert table.grid == gmid.GRID


# ======================================================================
# Table files
# ======================================================================
def test_small_table_reads_back(small_table):
    grid, header, data = gmid.parse_table(small_table)
    assert grid == SMALL
    assert header["kit"] == "sky130A"
    expected = small_data()
    assert np.allclose(data, expected, rtol=1e-3)


@pytest.mark.parametrize("pattern,replace,message", [
    (r"^0\.05 ", lambda line: line.replace(" ", " x", 1), "not a row of numbers"),
    (r"^0\.05 ", lambda line: line + " 1.0", "fields, expected"),
    (r"^0\.05 ", lambda line: "0.05 nan " + " ".join(line.split()[2:]), "not finite"),
    (r"^0\.05 ", lambda line: "0.05 -1.0000e-07 " + " ".join(line.split()[2:]), "zero or negative"),
    (r"^0\.05 ", lambda line: "0.07 " + " ".join(line.split()[1:]), "gate voltages"),
    (r"^block l 1 vds 0.1 vsb 0$", lambda line: "block l 1 vds 0.1 vsb 0.2", "where the grid puts"),
    (r"^# columns", lambda line: "# columns  vgs id_w gm_id", "the columns are not"),
    (r"^# vgs", lambda line: "# vgs      0 to 0.15", "is not '0 to MAX step STEP'"),
    (r"^# vds", lambda line: "# vds      0.1 0.3 x", "not a list of numbers"),
    (r"^# width", lambda line: "# nothing", "has no line '# width'"),
])
def test_garbled_table_fails(small_table, pattern, replace, message):
    edit_line(small_table, pattern, replace)
    with pytest.raises(gmid.GmidError, match=message):
        gmid.parse_table(small_table)


def test_truncated_table_fails(small_table):
    lines = small_table.read_text().splitlines()
    small_table.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(gmid.GmidError, match="rows, expected"):
        gmid.parse_table(small_table)
    small_table.write_text("\n".join(lines[:-len(SMALL.vgs) - 1]) + "\n")
    with pytest.raises(gmid.GmidError, match="blocks, expected.*truncated"):
        gmid.parse_table(small_table)


def test_row_before_the_first_block_fails(small_table):
    row = "0.00 1e-9 20 0.1 0.5 0.05 2 1.5 0.25"
    edit_line(small_table, r"^# units", lambda line: line + "\n" + row)
    with pytest.raises(gmid.GmidError, match="before the first block"):
        gmid.parse_table(small_table)


# ======================================================================
# Lookup
# ======================================================================
def test_lookup_outside_the_table_fails():
    t = gmid.table("nfet_01v8", "tt", 27.0)
    with pytest.raises(gmid.GmidError, match="L = 5.0 is outside"):
        t.at(5.0, 0.6, 0.45)
    with pytest.raises(gmid.GmidError, match="VDS = 0.01 is outside"):
        t.at(1.0, 0.6, 0.01)
    with pytest.raises(gmid.GmidError, match="VSB = 1.3 is outside"):
        t.at(1.0, 0.6, 0.45, 1.3)
    with pytest.raises(gmid.GmidError, match="VGS = nan is outside"):
        t.at(1.0, float("nan"), 0.45)


def test_short_lengths_only_from_the_table():
    t = gmid.table("nfet_01v8", "tt", 27.0)
    assert t.at(0.18, 0.8, 0.45)["id_w"] > 0
    assert t.at(0.6, 0.8, 0.45)["id_w"] > 0
    assert t.at(0.5, 0.8, 0.45)["id_w"] > 0
    with pytest.raises(gmid.GmidError, match="L = 0.3 um lies between.*0.15, 0.18, 0.25, 0.35"):
        t.at(0.3, 0.8, 0.45)
    with pytest.raises(gmid.GmidError, match="L = 0.499 um lies between"):
        t.vgs_for(0.499, 0.45, id_w=1e-7)
    assert t.at(0.3, 0.8, 0.45, any_length=True)["id_w"] > 0


def test_vgs_for_round_trips():
    t = gmid.table("pfet_01v8", "tt", 27.0)
    point = t.at(1.4, 1.13, 0.6, 0.3)
    assert t.vgs_for(1.4, 0.6, 0.3, id_w=point["id_w"]) == pytest.approx(1.13, abs=1e-4)
    assert t.vgs_for(1.4, 0.6, 0.3, gm_id=point["gm_id"]) == pytest.approx(1.13, abs=1e-4)


@pytest.mark.parametrize("kwargs,message", [
    ({}, "exactly one"),
    ({"id_w": 1e-7, "gm_id": 10.0}, "exactly one"),
    ({"id_w": -1e-7}, "positive number"),
    ({"gm_id": float("nan")}, "positive number"),
    ({"id_w": 1.0}, "outside the monotonic range"),
    ({"gm_id": 30.0}, "outside the monotonic range"),
])
def test_vgs_for_refuses(kwargs, message):
    t = gmid.table("nfet_01v8", "tt", 27.0)
    with pytest.raises(gmid.GmidError, match=message):
        t.vgs_for(1.0, 0.45, 0.0, **kwargs)


# ======================================================================
# Sweep files and decks
# ======================================================================
def test_decks_bias_each_device_its_own_way():
    kit = Kit()
    n = gmid.render("nfet_01v8", "tt", 27.0, kit)
    p = gmid.render("pfet_01v8", "ss", -40.0, kit)
    assert "dc vg 0 1.8 0.05" in n and "alter vb = -0.4" in n
    assert "dc vg 0 -1.8 -0.05" in p and "alter vb = 0.4" in p and "alter vd = -0.9" in p
    assert ".temp -40" in p and p.count("sky130_fd_pr__pfet_01v8 l=") == len(gmid.GRID.lengths)
    assert len(re.findall(r"^wrdata ", n, re.MULTILINE)) == len(gmid.GRID.vds) * len(gmid.GRID.vsb)


def sweep_file(path, grid, rows=None, header=None):
    names = gmid.vectors("nfet_01v8", grid)
    lines = [" v-sweep " + " ".join(header or names)]
    for v in (rows if rows is not None else grid.vgs):
        lines.append(f" {v:e} " + " ".join(["1e-6"] * len(names)))
    path.write_text("\n".join(lines) + "\n")


def test_sweep_file_reads(tmp_path):
    sweep_file(tmp_path / "s.txt", SMALL)
    raw = gmid.read_sweep(tmp_path / "s.txt", "nfet_01v8", SMALL)
    assert raw.shape == (len(SMALL.lengths), len(SMALL.vgs), len(gmid.SAVED))


@pytest.mark.parametrize("change,message", [
    ("missing", "wrote no sweep file"),
    ("header", "does not name the saved vectors"),
    ("short", "points, expected"),
    ("voltages", "not those of the grid"),
    ("garbled", "not a row of numbers"),
    ("count", "values, expected"),
    ("nan", "not finite"),
])
def test_bad_sweep_file_fails(tmp_path, change, message):
    path = tmp_path / "s.txt"
    if change == "header":
        sweep_file(path, SMALL, header=["v(g)"])
    elif change == "short":
        sweep_file(path, SMALL, rows=SMALL.vgs[:-1])
    elif change == "voltages":
        sweep_file(path, SMALL, rows=[v + 0.01 for v in SMALL.vgs])
    elif change != "missing":
        sweep_file(path, SMALL)
        text = path.read_text().splitlines()
        if change == "garbled":
            text[2] = text[2].replace("1e-6", "1e-6x", 1)
        elif change == "count":
            text[2] += " 1e-6"
        else:
            text[2] = text[2].replace("1e-6", "nan", 1)
        path.write_text("\n".join(text) + "\n")
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_sweep(path, "nfet_01v8", SMALL)


def test_a_current_the_wrong_way_fails():
    raw = np.ones((2, len(gmid.SAVED)))
    raw[1, gmid.SAVED.index("id")] = -1e-12
    with pytest.raises(gmid.GmidError, match="wrong way"):
        gmid.columns(raw, "pfet_01v8", 5.0)


def test_columns_by_hand():
    # W 5 um: id 1 uA -> 0.2 uA/um; gm 20 uS -> 20 1/V; Cgg 10 fF + 2 x 1 fF overlap -> 2.4 fF/um
    raw = np.array([1e-6, 2e-5, 1e-7, -0.6, 0.1, 1e-14, -8e-15, -1e-16, 1e-15, 1e-15])
    out = dict(zip(gmid.COLUMNS, gmid.columns(raw, "nfet_01v8", 5.0)))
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
    assert gmid.compare(*two_folders) == []


@pytest.mark.parametrize("value,agree", [("1.0019e-08", True), ("1.0021e-08", False),
                                         ("9.9790e-09", False), ("9.9810e-09", True)])
def test_a_value_just_inside_or_past_the_tolerance(two_folders, value, agree):
    # The first current of the small table is 1.0000e-08 A/um; the limit is 2e-3 of the larger.
    committed, built = two_folders
    set_first_current(committed / "nfet_01v8_tt_27.tsv", "1.0000e-08")
    set_first_current(built / "nfet_01v8_tt_27.tsv", value)
    assert (gmid.compare(committed, built) == []) is agree
    assert (gmid.compare(built, committed) == []) is agree


def test_comparison_names_the_place(two_folders):
    committed, built = two_folders
    set_first_current(built / "nfet_01v8_tt_27.tsv", "1.1000e-08")
    problems = gmid.compare(committed, built)
    assert len(problems) == 1
    assert "id_w differs" in problems[0] and "L 0.5, VGS 0, VDS 0.1, VSB 0" in problems[0]


def test_comparison_of_missing_extra_and_garbled_tables(two_folders):
    committed, built = two_folders
    (built / "nfet_01v8_tt_27.tsv").rename(built / "nfet_01v8_tt_125.tsv")
    problems = gmid.compare(committed, built)
    assert any("committed but not rebuilt" in p for p in problems)
    assert any("rebuilt but not committed" in p for p in problems)
    (built / "nfet_01v8_tt_125.tsv").rename(built / "nfet_01v8_tt_27.tsv")
    edit_line(built / "nfet_01v8_tt_27.tsv", r"^0\.05 ", lambda line: line + " 1")
    assert any("fields, expected" in p for p in gmid.compare(committed, built))
    for path in committed.glob("*"):
        path.unlink()
    assert gmid.compare(committed, built) == [f"{committed}: no tables"]


def test_comparison_of_other_grids_and_headers(two_folders, tmp_path):
    committed, built = two_folders
    other = gmid.Grid(width=5.0, lengths=SMALL.lengths, vgs_step=0.05, vgs_max=0.15,
                      vds=(0.1, 0.3, 0.6, 1.0), vsb=SMALL.vsb)
    (built / "nfet_01v8_tt_27.tsv").write_text(
        gmid.format_table(small_data(other), "nfet_01v8", "tt", 27.0, "sky130A", other))
    assert gmid.compare(committed, built) == ["nfet_01v8_tt_27.tsv: the grids differ"]
    shutil.copy(committed / "nfet_01v8_tt_27.tsv", built / "nfet_01v8_tt_27.tsv")
    edit_line(built / "nfet_01v8_tt_27.tsv", r"^# temp", lambda line: "# temp     125")
    assert gmid.compare(committed, built) == ["nfet_01v8_tt_27.tsv: the header line 'temp' differs"]


def test_compare_command_fails_on_a_difference(two_folders, capsys):
    committed, built = two_folders
    assert gmid.main(["compare", str(committed), str(built)]) == 0
    set_first_current(built / "nfet_01v8_tt_27.tsv", "2.0000e-08")
    assert gmid.main(["compare", str(committed), str(built)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_temperature_names():
    assert gmid.table_name("nfet_01v8", "ss", -40.0) == "nfet_01v8_ss_m40"
    assert gmid.table_name("pfet_01v8", "ff", 125.0) == "pfet_01v8_ff_125"
    with pytest.raises(gmid.GmidError, match="whole degree"):
        gmid.temp_name(27.5)
    assert math.isclose(gmid.GRID.vgs[-1], 1.8)
