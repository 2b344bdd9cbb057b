# ----------------------------------------------------------------------
# test_gmid_table.py: gm/ID table files and their lookup
# ----------------------------------------------------------------------
import math
import subprocess
import sys

import numpy as np
import pytest

from hoytrim import spice
from hoytrim.gmid import table as lookup

from conftest import MODE, ROOT, SMALL, edit_line, small_data

# modules that the lookup must not load
NOT_LOADED = ("hoytrim.gmid.sweep", "hoytrim.gmid.report", "hoytrim.spice", "spicelib",
              "matplotlib")

GSUB = lookup.COLUMNS_IN_FILE.index("gsub_id")     # field of a table row


def loaded_after(module):
    """Modules of NOT_LOADED that a fresh interpreter holds after importing module."""
    code = (f"import sys, {module}\n"
            f"print(' '.join(m for m in {NOT_LOADED!r} if m in sys.modules))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


# ======================================================================
# Imports
# ======================================================================
def test_lookup_imported_alone_loads_no_sweep_report_or_plot_code():
    assert loaded_after("hoytrim.gmid.table") == []
    assert loaded_after("hoytrim.gmid") == []


def test_import_check_sees_spicelib_under_the_sweep():
    # the same check on the sweep module, which runs ngspice through spicelib
    assert {"hoytrim.spice", "spicelib"} <= set(loaded_after("hoytrim.gmid.sweep"))


# ======================================================================
# Lookup at a point
# ======================================================================
def test_ft_is_gm_over_two_pi_cgg():
    # By hand: fT = gm / (2 pi Cgg) from the looked-up gm/ID, ID/W and Cgg/W.
    got = lookup.table("nfet_01v8", "tt", 27.0).at(1.0, 0.7, 0.45, 0.0)
    by_hand = got["gm_id"] * got["id_w"] / (2 * 3.14159265 * got["cgg_w"] * 1e-15)
    assert got["ft"] == pytest.approx(by_hand, rel=1e-6)
    assert 1e8 < got["ft"] < 1e10


# ======================================================================
# Process order
# ======================================================================
@pytest.mark.parametrize("device,vgs", [("nfet_01v8", 0.6), ("pfet_01v8", 1.0)])
def test_processes_in_order_of_current(device, vgs):
    current = {p: lookup.table(device, p, 27.0).at(1.0, vgs, 0.45)["id_w"]
               for p in ("tt", "ss", "ff")}
    assert current["ss"] < current["tt"] < current["ff"]
    slow_first = dict(sorted(current.items(), key=lambda item: item[1]))
    fast_first = dict(reversed(list(slow_first.items())))
    assert lookup.extremes(slow_first) == ("ss", "ff")
    assert lookup.extremes(fast_first) == ("ss", "ff")


def test_extremes_in_both_orders():
    assert lookup.extremes({"a": 1.0, "b": 2.0}) == ("a", "b")
    assert lookup.extremes({"b": 2.0, "a": 1.0}) == ("a", "b")
    assert lookup.extremes({"x": 3.0, "y": 1.0, "z": 2.0}) == ("y", "x")


@pytest.mark.parametrize("values,message", [
    ({"a": 1.0}, "at least two"),
    ({"a": 1.0, "b": 1.0}, "tie"),
    ({"a": 1.0, "b": 2.0, "c": 2.0}, "tie"),
    ({"a": 1.0, "b": float("nan")}, "not a finite number"),
    ({"a": 1.0, "b": "2"}, "not a finite number"),
])
def test_extremes_refuses_bad_values(values, message):
    with pytest.raises(lookup.GmidError, match=message):
        lookup.extremes(values)


# ======================================================================
# Which table
# ======================================================================
def test_unknown_kit_device_process_and_temperature():
    with pytest.raises(lookup.GmidError, match="unknown kit 'nokit'"):
        lookup.table("nfet_01v8", "tt", 27.0, kit="nokit")
    with pytest.raises(lookup.GmidError, match="unknown device 'nfet_5v0'"):
        lookup.table("nfet_5v0", "tt", 27.0)
    with pytest.raises(lookup.GmidError, match="no corner with process 'sf'"):
        lookup.table("nfet_01v8", "sf", 27.0)
    with pytest.raises(lookup.GmidError, match="no corner at 85.0 C"):
        lookup.table("nfet_01v8", "tt", 85.0)


def test_missing_table(tmp_path):
    with pytest.raises(lookup.GmidError, match="table not found.*make tables"):
        lookup.table("nfet_01v8", "tt", 27.0, folder=tmp_path)


def test_table_of_another_kit(small_table):
    edit_line(small_table, r"^# kit", lambda line: "# kit      nokit")
    with pytest.raises(lookup.GmidError, match="made for kit 'nokit'"):
        lookup.table("nfet_01v8", "tt", 27.0, folder=small_table.parent)


@pytest.mark.parametrize("mode", ["set ngbehavior=hs, set ng_nomodcheck", "set ngbehavior=hsa", None])
def test_table_of_another_mode_or_none(small_table, mode):
    if mode is None:
        edit_line(small_table, r"^# mode\s", lambda line: "# modes    " + ", ".join(spice.KIT_MODE))
    else:
        edit_line(small_table, r"^# mode\s", lambda line: "# mode     " + mode)
    with pytest.raises(lookup.GmidError, match="made in the mode"):
        lookup.table("nfet_01v8", "tt", 27.0, folder=small_table.parent)


def test_every_table_of_the_specification_is_committed():
    processes, temps = lookup.spec_corners()
    assert processes == ["tt", "ss", "ff"] and temps == [-40.0, 27.0, 125.0]
    for device in lookup.DEVICES:
        for p in processes:
            for t in temps:
                table = lookup.table(device, p, t)
                assert table.grid == lookup.GRID


def test_every_table_was_made_in_the_kit_mode():
    processes, temps = lookup.spec_corners()
    for device in lookup.DEVICES:
        for p in processes:
            for t in temps:
                header = lookup.table(device, p, t).header
                assert header["mode"] == ", ".join(spice.KIT_MODE)
                assert header["gsub"].endswith(f"over VDS -/+ {lookup.GSUB_STEP:g} V")


# ======================================================================
# Table files
# ======================================================================
def test_small_table_reads_back(small_table):
    grid, header, data = lookup.parse_table(small_table)
    assert grid == SMALL
    assert header["kit"] == "sky130A" and header["mode"] == MODE
    expected = small_data()
    assert np.allclose(data, expected, rtol=1e-3)


def field(line, index, text):
    """The row with one field replaced."""
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


@pytest.mark.parametrize("pattern,replace,message", [
    (r"^0\.05 ", lambda line: line.replace(" ", " x", 1), "not a row of numbers"),
    (r"^0\.05 ", lambda line: line + " 1.0", "fields, expected"),
    (r"^0\.05 ", lambda line: "0.05 nan " + " ".join(line.split()[2:]), "not finite"),
    (r"^0\.05 ", lambda line: "0.05 -1.0000e-07 " + " ".join(line.split()[2:]), "zero or negative"),
    (r"^0\.05 ", lambda line: field(line, GSUB, "1.2e-0x"), "not a row of numbers"),
    (r"^0\.05 ", lambda line: field(line, GSUB, "-1.0000e-03"), "substrate conductance is negative"),
    (r"^0\.05 ", lambda line: "0.07 " + " ".join(line.split()[1:]), "gate voltages"),
    (r"^block l 1 vds 0.1 vsb 0$", lambda line: "block l 1 vds 0.1 vsb 0.2", "where the grid puts"),
    (r"^# columns", lambda line: "# columns  vgs id_w gm_id", "the columns are not"),
    (r"^# vgs", lambda line: "# vgs      0 to 0.15", "is not '0 to MAX step STEP'"),
    (r"^# vds", lambda line: "# vds      0.1 0.3 x", "not a list of numbers"),
    (r"^# width", lambda line: "# nothing", "has no line '# width'"),
])
def test_garbled_table_fails(small_table, pattern, replace, message):
    edit_line(small_table, pattern, replace)
    with pytest.raises(lookup.GmidError, match=message):
        lookup.parse_table(small_table)


def test_truncated_table_fails(small_table):
    lines = small_table.read_text().splitlines()
    small_table.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(lookup.GmidError, match="rows, expected"):
        lookup.parse_table(small_table)
    small_table.write_text("\n".join(lines[:-len(SMALL.vgs) - 1]) + "\n")
    with pytest.raises(lookup.GmidError, match="blocks, expected.*truncated"):
        lookup.parse_table(small_table)


@pytest.mark.parametrize("text,reads", [("-5e-324", False), ("-1e-30", False), ("-0", True),
                                        ("0", True), ("5e-324", True)])
def test_gsub_just_below_zero_fails(small_table, text, reads):
    edit_line(small_table, r"^0\.05 ", lambda line: field(line, GSUB, text))
    if reads:
        data = lookup.parse_table(small_table)[2]
        assert data[0, 1, 0, 0, lookup.COLUMNS.index("gsub_id")] == float(text)
    else:
        with pytest.raises(lookup.GmidError, match="substrate conductance is negative"):
            lookup.parse_table(small_table)


def test_row_before_the_first_block_fails(small_table):
    row = "0.00 1e-9 20 0.1 0 0.5 0.05 2 1.5 0.25"
    edit_line(small_table, r"^# units", lambda line: line + "\n" + row)
    with pytest.raises(lookup.GmidError, match="before the first block"):
        lookup.parse_table(small_table)


# ======================================================================
# Lookup
# ======================================================================
def test_lookup_outside_the_table_fails():
    t = lookup.table("nfet_01v8", "tt", 27.0)
    with pytest.raises(lookup.GmidError, match="L = 5.0 is outside"):
        t.at(5.0, 0.6, 0.45)
    with pytest.raises(lookup.GmidError, match="VDS = 0.01 is outside"):
        t.at(1.0, 0.6, 0.01)
    with pytest.raises(lookup.GmidError, match="VSB = 1.3 is outside"):
        t.at(1.0, 0.6, 0.45, 1.3)
    with pytest.raises(lookup.GmidError, match="VGS = nan is outside"):
        t.at(1.0, float("nan"), 0.45)


def small_lookup(path, gsub=None):
    """The lookup of a small table, its gsub column replaced by a constant if given."""
    if gsub is not None:
        data = small_data()
        data[..., lookup.COLUMNS.index("gsub_id")] = gsub
        path.write_text(lookup.format_table(data, "nfet_01v8", "tt", 27.0, "sky130A", SMALL, MODE))
    return lookup.Table(path, "nfet_01v8", "tt", 27.0)


# points on and between the small grid's values: L, VGS, VDS, VSB
SMALL_POINTS = ((1.0, 0.05, 0.3, 0.2), (1.4, 0.07, 0.45, 0.3), (0.5, 0.0, 0.1, 0.0),
                (4.0, 0.15, 0.9, 0.6), (2.9, 0.123, 0.77, 0.51))


def test_lookup_returns_gsub_and_gout(small_table):
    t = small_lookup(small_table)
    got = t.at(1.0, 0.05, 0.3, 0.2)
    assert got["gsub_id"] == pytest.approx(1e-4 * math.exp(-2.0 / 0.3), rel=1e-3)
    for point in SMALL_POINTS:
        got = t.at(*point)
        assert got["gsub_id"] > 0
        assert got["gsub_w"] == pytest.approx(got["gsub_id"] * got["id_w"], rel=1e-12)
        assert got["gout_w"] == pytest.approx(got["gds_w"] + got["gsub_w"], rel=1e-12)
        assert got["gout_w"] > got["gds_w"]


def test_committed_lookup_returns_gsub_and_gout():
    # grid point of the largest gsub/gds of the tables
    got = lookup.table("pfet_01v8", "ff", 125.0).at(1.0, 0.9, 1.8, 0.0)
    assert got["gds_id"] == pytest.approx(0.0168, rel=1e-3)
    assert got["gsub_id"] == pytest.approx(0.03037, rel=1e-3)
    assert got["gout_w"] == pytest.approx((0.0168 + 0.03037) * got["id_w"], rel=1e-3)

    # the same point at ss, whose bin has impact ionization off
    got = lookup.table("pfet_01v8", "ss", 125.0).at(1.0, 0.9, 1.8, 0.0)
    assert got["gds_id"] > 0.01 and got["gsub_id"] == 0.0
    assert got["gout_w"] == got["gds_w"]


@pytest.mark.parametrize("gsub", [0.0, 1e-15, 1e-12, 1e-9, 1e-3])
def test_gsub_interpolated_through_its_offset(small_table, gsub):
    # A gsub of 0 everywhere must look up as exactly 0, and one far below the offset as itself.
    t = small_lookup(small_table, gsub)
    assert lookup.LOG_COLUMNS["gsub_id"] == 1e-9
    for point in SMALL_POINTS:
        got = t.at(*point)
        if gsub == 0.0:
            assert got["gsub_id"] == 0.0 and got["gsub_w"] == 0.0
            assert got["gout_w"] == got["gds_w"]
        else:
            assert got["gsub_id"] == pytest.approx(gsub, rel=1e-6)
        vgs = np.linspace(0.0, 0.15, 31)
        assert np.all(t.column("gsub_id", point[0], vgs, point[2], point[3]) >= 0.0)


@pytest.mark.parametrize("shift,expected", [("below", 0.0), ("at", 0.0), ("above", 1e-9 * 1e-6)])
def test_gsub_interpolated_below_the_offset_is_clipped(small_table, shift, expected):
    # An interpolated logarithm a rounding below that of the offset must give 0, never less.
    t = small_lookup(small_table)
    floor = np.log(lookup.LOG_COLUMNS["gsub_id"])
    value = {"below": np.nextafter(floor, -np.inf), "at": floor, "above": floor + 1e-6}[shift]
    t.interp["gsub_id"] = lambda points: np.full(len(points), value)
    got = t.column("gsub_id", 1.0, [0.05, 0.1], 0.3, 0.2)
    assert np.all(got >= 0.0)
    assert got == pytest.approx([expected] * 2, rel=1e-6, abs=1e-30)


def test_short_lengths_only_from_the_table():
    t = lookup.table("nfet_01v8", "tt", 27.0)
    assert t.at(0.18, 0.8, 0.45)["id_w"] > 0
    assert t.at(0.6, 0.8, 0.45)["id_w"] > 0
    assert t.at(0.5, 0.8, 0.45)["id_w"] > 0
    with pytest.raises(lookup.GmidError, match="L = 0.3 um lies between.*0.15, 0.18, 0.25, 0.35"):
        t.at(0.3, 0.8, 0.45)
    with pytest.raises(lookup.GmidError, match="L = 0.499 um lies between"):
        t.vgs_for(0.499, 0.45, id_w=1e-7)
    assert t.at(0.3, 0.8, 0.45, any_length=True)["id_w"] > 0


def test_vgs_for_round_trips():
    t = lookup.table("pfet_01v8", "tt", 27.0)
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
    t = lookup.table("nfet_01v8", "tt", 27.0)
    with pytest.raises(lookup.GmidError, match=message):
        t.vgs_for(1.0, 0.45, 0.0, **kwargs)


def test_temperature_names():
    assert lookup.table_name("nfet_01v8", "ss", -40.0) == "nfet_01v8_ss_m40"
    assert lookup.table_name("pfet_01v8", "ff", 125.0) == "pfet_01v8_ff_125"
    with pytest.raises(lookup.GmidError, match="whole degree"):
        lookup.temp_name(27.5)
    assert math.isclose(lookup.GRID.vgs[-1], 1.8)
