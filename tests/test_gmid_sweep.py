# ----------------------------------------------------------------------
# test_gmid_sweep.py: gm/ID sweeps, raw files and table comparison
# ----------------------------------------------------------------------
import json
import re
import shutil
import struct

import numpy as np
import pytest

from hoytrim import spice
from hoytrim.gmid import sweep, table as lookup
from hoytrim.kit import Kit, corners

from conftest import CASES, MODE, ROOT, SMALL, edit_line, small_data

RUNS = ROOT / "build" / "runs" / "test_gmid"

# Points between the grid values in VGS, VDS and VSB, at a table length:
# the bias of an input or cascode device at a few microamps.
POINTS = {"nfet_01v8": dict(l=1.0, w=5.0, vgs=0.62, vds=0.55, vsb=0.25),
          "pfet_01v8": dict(l=1.0, w=5.0, vgs=1.02, vds=0.55, vsb=0.25)}

# drain output conductance: the amplifier's PMOS cascode at its hottest fast corner
CASCODE_CORNER = "ff_hot_hv"
CASCODE_STEP   = 0.002      # V, half the span of the direct difference, other than GSUB_STEP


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


def cascode_point():
    """The PMOS cascode's corner and bias at L 1 um: (corner, VGS, VDS, VSB).

    The cascode of design/tia.json at commit 9405675 (pfet, L 1 um, ff_hot_hv):
    VGS 0.8655 V, VDS 1.324 V, source fp at 1.77 V. The re-sized cascode is
    2.8 um long, in a bin without impact ionization, so the point is kept
    where gsub is large."""
    corner = next(c for c in corners() if c.name == CASCODE_CORNER)
    return corner, 0.8655, 1.324, round(corner.vdd - 1.77, 4)


def test_drain_output_conductance_of_the_pmos_cascode():
    # Second simulation: the drain terminal current of one pfet 5/1 at the cascode's bias,
    # differenced over VDS -/+ 2 mV, against gds + gsub of the table.
    corner, vgs, vds, vsb = cascode_point()
    assert (corner.process, corner.temp) == ("ff", 125.0)
    deck = (CASES / "gmid_gout_op.sp").read_text().format(
        lib="\n".join(Kit().process_lines(corner.process)), temp=corner.temp, vgs=vgs, vds=vds,
        vsb=vsb, step=CASCODE_STEP, vds_low=round(vds - CASCODE_STEP, 9),
        vds_high=round(vds + CASCODE_STEP, 9), l=1.0, w=5.0)
    folder = spice.run(RUNS / "cascode_gout", deck)
    isub = [f"i(@m.x{i}.msky130_fd_pr__pfet_01v8[isub])" for i in (1, 2)]
    plot = spice.read(folder / "gout.raw", ["i(vdl)", "i(vdh)", *isub])[0]
    gout = (plot["i(vdh)"][0] - plot["i(vdl)"][0]) / (2 * CASCODE_STEP)
    gsub = (plot[isub[1]][0] - plot[isub[0]][0]) / (2 * CASCODE_STEP)

    got = lookup.table("pfet_01v8", corner.process, corner.temp).at(1.0, vgs, vds, vsb)
    assert got["gout_w"] * 5.0 == pytest.approx(gout, rel=0.05)
    assert got["gsub_w"] * 5.0 == pytest.approx(gsub, rel=0.05)

    # gsub is 0.22 of gds at this point
    assert got["gsub_id"] / got["gds_id"] > 0.15


# ======================================================================
# Sweep decks and raw files
# ======================================================================
def test_decks_bias_each_device_its_own_way():
    kit = Kit()
    n = sweep.render("nfet_01v8", "tt", 27.0, kit)
    p = sweep.render("pfet_01v8", "ss", -40.0, kit)
    assert "dc vg 0 1.8 0.05" in n and "alter vb = -0.4" in n
    assert "dc vg 0 -1.8 -0.05" in p and "alter vb = 0.4" in p and "alter vd = -0.9" in p
    assert "alter vdl = -0.899" in p and "alter vdh = -0.901" in p
    assert "alter vdl = 0.899" in n and "alter vdh = 0.901" in n
    assert ".temp -40" in p
    for drain in ("d", "dl", "dh"):
        found = re.findall(rf"^x\d+ {drain} g 0 b sky130_fd_pr__pfet_01v8 l=(\S+) w=5\.0$", p,
                           re.MULTILINE)
        assert [float(x) for x in found] == list(lookup.GRID.lengths)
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


def shift_vector(path, name, delta):
    """Add delta to every value of one vector in every plot of a binary raw file."""
    data = bytearray(path.read_bytes())
    start = 0
    while (k := data.find(b"Binary:\n", start)) >= 0:
        head = data[start:k].decode()
        count = int(re.search(r"No\. Variables: (\d+)", head).group(1))
        points = int(re.search(r"No\. Points: (\d+)", head).group(1))
        index = int(re.search(rf"^\s+(\d+)\s+{re.escape(name)}\s", head, re.MULTILINE).group(1))
        base = k + len(b"Binary:\n")
        for i in range(points):
            at = base + 8 * (i * count + index)
            struct.pack_into("<d", data, at, struct.unpack_from("<d", data, at)[0] + delta)
        start = base + 8 * points * count
    path.write_bytes(bytes(data))


def rename(path, vector):
    old = vector.encode()
    path.write_bytes(path.read_bytes().replace(old, old.replace(b"]", b"x]"), 1))


def rename_gm(path, device):
    rename(path, f"@m.x1.msky130_fd_pr__{device}[gm]")


def test_sweep_raw_file_reads(small_sweep):
    raw = sweep.read_sweep(small_sweep, "nfet_01v8", SMALL)
    assert raw.shape == (len(SMALL.vds), len(SMALL.vsb), len(SMALL.lengths), len(SMALL.vgs),
                         len(sweep.SAVED) + 2)
    current = raw[..., sweep.SAVED.index("id")]
    assert np.all(current > 0) and np.all(np.diff(current, axis=-1) > 0)

    # isub of the twins on the lower and the upper drain
    lower, upper = raw[..., -2], raw[..., -1]
    assert np.all(lower > 0) and np.all(upper > lower)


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
    ("no twin", r"plot 1 has no vector i\(@m\.x12\.msky130_fd_pr__nfet_01v8\[isub\]\)"),
    ("twin drains", r"plot 1: the lower or upper drain is not VDS 0\.1 -/\+ 0\.001 V"),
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
    elif change == "no twin":
        rename(path, "@m.x12.msky130_fd_pr__nfet_01v8[isub]")
    elif change == "twin drains":
        shift_vector(path, sweep.SWEEP_UPPER, 0.001)
    with pytest.raises(lookup.GmidError, match=message):
        sweep.read_sweep(path, "nfet_01v8", grid)


@pytest.mark.parametrize("name", [sweep.SWEEP_LOWER, sweep.SWEEP_UPPER])
@pytest.mark.parametrize("shift,reads", [(0.5e-9, True), (-0.5e-9, True), (2e-9, False),
                                         (-2e-9, False)])
def test_twin_drains_just_inside_or_past_their_limit(small_sweep, tmp_path, name, shift, reads):
    # The twin drains must sit within 1e-9 V of VDS -/+ GSUB_STEP.
    path = tmp_path / "sweep.raw"
    shutil.copy(small_sweep, path)
    shift_vector(path, name, shift)
    if reads:
        raw = sweep.read_sweep(path, "nfet_01v8", SMALL)
        assert np.array_equal(raw, sweep.read_sweep(small_sweep, "nfet_01v8", SMALL))
    else:
        with pytest.raises(lookup.GmidError, match="lower or upper drain is not VDS"):
            sweep.read_sweep(path, "nfet_01v8", SMALL)


def test_operating_point_raw_file_reads(one_point):
    path, row = one_point
    assert sweep.read_points(path, "nfet_01v8", [POINTS["nfet_01v8"]]) == [row]
    assert 1e-7 < row["id"] < 1e-5 and row["gm"] == pytest.approx(row["gm_id"] * row["id"])


@pytest.mark.parametrize("change,message", [
    ("missing", "raw file not found"),
    ("data cut", "plot 1"),
    ("no vector", r"plot 1 has no vector @m\.x1\.msky130_fd_pr__nfet_01v8\[gm\]"),
    ("second point", r"plot 1 has no vector i\(@m\.x5\.msky130_fd_pr__nfet_01v8\[isub\]\)"),
    ("no twin", r"plot 1 has no vector i\(@m\.x3\.msky130_fd_pr__nfet_01v8\[isub\]\)"),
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
    elif change == "no twin":
        rename(path, "@m.x3.msky130_fd_pr__nfet_01v8[isub]")
    elif change == "nan":
        first_value_nan(path)
    with pytest.raises(lookup.GmidError, match=message):
        sweep.read_points(path, "nfet_01v8", points)


@pytest.mark.parametrize("current", [-1e-12, 0.0])
def test_a_current_the_wrong_way_fails(current):
    raw = np.ones((2, len(sweep.SAVED) + 2))
    raw[1, sweep.SAVED.index("id")] = current
    with pytest.raises(lookup.GmidError, match="wrong way"):
        sweep.columns(raw, "pfet_01v8", 5.0)


@pytest.mark.parametrize("lower,upper,fails", [
    (1e-9, np.nextafter(1e-9, 0.0), True),
    (5e-324, 0.0, True),
    (1e-9, 1e-9, False),
    (0.0, 0.0, False),
    (1e-9, np.nextafter(1e-9, 1.0), False),
])
def test_substrate_current_falling_with_vds_fails(lower, upper, fails):
    # isub on the upper drain below that on the lower by the least step fails, equal gives 0
    raw = np.ones((2, len(sweep.SAVED) + 2))
    raw[1, -2:] = (lower, upper)
    if fails:
        with pytest.raises(lookup.GmidError, match="falls with VDS"):
            sweep.columns(raw, "nfet_01v8", 5.0)
    else:
        gsub = sweep.columns(raw, "nfet_01v8", 5.0)[:, lookup.COLUMNS.index("gsub_id")]
        assert gsub[1] == (upper - lower) / (2 * lookup.GSUB_STEP) and gsub[1] >= 0


def test_columns_by_hand():
    # W 5 um: id 1 uA -> 0.2 uA/um; gm 20 uS -> 20 1/V; Cgg 10 fF + 2 x 1 fF overlap -> 2.4 fF/um;
    # isub rising by 2 x GSUB_STEP x 0.1 uS over the twin drains -> gsub 0.1 uS -> 0.1 1/V
    raw = np.array([1e-6, 2e-5, 1e-7, -0.6, 0.1, 1e-14, -8e-15, -1e-16, 1e-15, 1e-15,
                    1e-9, 1e-9 + 2 * lookup.GSUB_STEP * 1e-7])
    out = dict(zip(lookup.COLUMNS, sweep.columns(raw, "nfet_01v8", 5.0)))
    assert out["id_w"] == pytest.approx(2e-7)
    assert out["gm_id"] == pytest.approx(20.0)
    assert out["gds_id"] == pytest.approx(0.1)
    assert out["gsub_id"] == pytest.approx(0.1)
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
        lookup.format_table(small_data(other), "nfet_01v8", "tt", 27.0, "sky130A", other, MODE))
    assert sweep.compare(committed, built) == ["nfet_01v8_tt_27.tsv: the grids differ"]
    shutil.copy(committed / "nfet_01v8_tt_27.tsv", built / "nfet_01v8_tt_27.tsv")
    edit_line(built / "nfet_01v8_tt_27.tsv", r"^# temp", lambda line: "# temp     125")
    assert sweep.compare(committed, built) == [
        "nfet_01v8_tt_27.tsv: the header line 'temp' differs"]


@pytest.mark.parametrize("key,replace", [
    ("mode", lambda line: "# mode     " + spice.KIT_MODE[0]),
    ("mode", lambda line: "# mode     set ngbehavior=ps"),
    ("mode", lambda line: "# nothing"),
    ("gsub", lambda line: line.replace(f"{lookup.GSUB_STEP:g} V", "0.0001 V")),
    ("gsub", lambda line: "# nothing"),
])
def test_comparison_of_another_mode_or_gsub_line(two_folders, key, replace):
    committed, built = two_folders
    edit_line(built / "nfet_01v8_tt_27.tsv", rf"^# {key} ", replace)
    expected = [f"nfet_01v8_tt_27.tsv: the header line '{key}' differs"]
    assert sweep.compare(committed, built) == expected
    assert sweep.compare(built, committed) == expected


def test_compare_command_fails_on_a_difference(two_folders, capsys):
    committed, built = two_folders
    assert sweep.main(["compare", str(committed), str(built)]) == 0
    set_first_current(built / "nfet_01v8_tt_27.tsv", "2.0000e-08")
    assert sweep.main(["compare", str(committed), str(built)]) == 1
    assert "FAIL" in capsys.readouterr().out
