# ----------------------------------------------------------------------
# test_layout_check.py: dummy ring, centroids and shield of the own check
# ----------------------------------------------------------------------
import random

import klayout.db as db
import pytest

from hoytrim import ladder
from hoytrim.checks import layout
from hoytrim.checks.layout import LayoutCheckError
from hoytrim.checks.resnet import Resistor, ResNetError
from hoytrim.layout import rarray

from tests.cases import sketch
from tests.conftest import ROOT

NM = 1e-3


def run(tmp_path, **kw):
    path = sketch.network(**kw).write(tmp_path / "sketch.gds")
    return layout.check(path)


def printed(report, group):
    """dx and dy of one group, read back from the printed table."""
    for line in layout.show(report):
        words = line.split()
        if " ".join(words[:-2]) == group:
            return float(words[-2]), float(words[-1])
    raise AssertionError(f"group {group} not printed")


# ======================================================================
# Ring
# ======================================================================
def test_closed_ring_passes(tmp_path):
    report = run(tmp_path)
    assert report.ring == [] and report.holes == [] and report.untraced == []
    assert report.pitch == pytest.approx(sketch.PITCH)
    assert report.ok
    assert layout.show(report)[-1] == "layout check: pass"


# place of one dummy on each edge (row, col) and the place the check names
EDGE_DUMMIES = {
    "bottom": ((-1, 3), "(14.000, -42.500)"),
    "right":  ((0, 17), "(70.000, 15.000)"),
    "top":    ((1, -5), "(-18.000, 72.500)"),
    "left":   ((0, -18), "(-70.000, 15.000)"),
}


@pytest.mark.parametrize("edge", sorted(EDGE_DUMMIES))
def test_one_dummy_missing_on_each_edge(tmp_path, edge):
    place, where = EDGE_DUMMIES[edge]
    report = run(tmp_path, drop=[place])
    assert len(report.ring) == 1
    assert report.ring[0].startswith(f"{edge} edge") and where in report.ring[0]
    assert report.ring[0].endswith("no strip")
    assert not report.ok
    assert f"  ring open: {report.ring[0]}" in layout.show(report)


def test_first_open_place_is_named_first(tmp_path):
    # the walk starts at the bottom left corner and turns anticlockwise
    for drop in ([(1, -5), (-1, 3)], [(-1, 3), (1, -5)]):
        report = run(tmp_path, drop=drop)
        assert [r.split(",")[0] for r in report.ring] == ["bottom edge", "top edge"]


def test_no_ring_fails(tmp_path):
    report = run(tmp_path, ring=False)
    assert report.ring[0] == "bottom edge: no row of strips below the active rows"
    assert "top edge: no row of strips above the active rows" in report.ring
    assert not report.ok


def test_ring_row_just_past_the_strip_length_fails(tmp_path):
    # one active row of 30 um strips: the ring's rows may lie 30 um off it
    report = run(tmp_path, far=2.505)
    assert report.ring == ["bottom edge: the row of dummies lies 30.005 um off the active rows, "
                           "farther than the length of the active strips (30.000 um)"]
    assert run(tmp_path, far=2.495).ring == []


@pytest.mark.parametrize("gap, opened", [(6.005, True), (5.995, False)])
def test_ring_row_farther_than_the_active_rows_fails(gap, opened):
    # two active rows of 10 um strips with 6 um between them, a ring row under
    # them at 6 um and one over them at `gap`
    lo = [-16.0, 0.0, 16.0, 26.0 + gap]
    rows = [layout.Row(y=y + 5.0, lo=y, hi=y + 10.0) for y in lo]
    strips = [layout.Strip(x=4.0 * c, y=rows[r].y, l=10.0, dummy=r in (0, 3) or c in (0, 3), row=r, col=c)
              for r in range(4) for c in range(4)]
    found, holes = layout.ring(strips, 4.0, rows)
    assert holes == []
    if opened:
        assert found == ["top edge: the row of dummies lies 6.005 um off the active rows, "
                         "farther than the active rows lie from each other (6.000 um)"]
    else:
        assert found == []


def test_hole_inside_the_array_fails(tmp_path):
    report = run(tmp_path, drop=[(0, 8)])
    assert report.ring == []
    assert report.holes == [
        "active strip at (30.000, 15.000) um has no strip on its right at the pitch of 4.000 um",
        "active strip at (38.000, 15.000) um has no strip on its left at the pitch of 4.000 um"]
    assert not report.ok


# ======================================================================
# Centroids
# ======================================================================
def test_offset_just_over_a_quarter_pitch_fails(tmp_path):
    report = run(tmp_path, shift={"n a": 1.005})
    assert report.limit == pytest.approx(1.0)
    assert report.worst[0] == "n a" and report.worst[2] == pytest.approx(1.005, abs=NM)
    assert not report.centroid_ok and not report.ok
    assert any(line.endswith("centroid off") for line in layout.show(report))


def test_offset_just_under_a_quarter_pitch_passes(tmp_path):
    report = run(tmp_path, shift={"n a": -0.995})
    assert report.worst[0] == "n a" and report.worst[2] == pytest.approx(-0.995, abs=NM)
    assert report.centroid_ok and report.ok


@pytest.mark.parametrize("n_a, f_b, worst", [(1.5, -2.0, "f b"), (-2.0, 1.5, "n a")])
def test_unequal_offsets_report_the_worse(tmp_path, n_a, f_b, worst):
    report = run(tmp_path, shift={"n a": n_a, "f b": f_b})
    assert report.worst[0] == worst
    assert layout.size(report.worst) == pytest.approx(2.0, abs=NM)


@pytest.mark.parametrize("order", [1, -1])
def test_offsets_pick_the_larger_in_either_order(order):
    groups = {"n a": [(0.3, 0.0)], "f a": [(0.0, -0.7)], "k a": [(0.5, 0.5)]}
    groups = dict(list(groups.items())[::order])
    out, worst = layout.offsets(groups, (0.0, 0.0))
    assert worst == ("f a", 0.0, -0.7)


def test_ladder_a_against_b():
    out, worst = layout.offsets({"ladder a": [(0.4, 0.0)], "ladder b": [(-0.3, 0.1)]}, (0.0, 0.0))
    assert out[-1] == ("ladder a against b", pytest.approx(0.7), pytest.approx(-0.1))
    assert worst[0] == "ladder a against b"


@pytest.mark.parametrize("order", [1, -1])
def test_pitch_is_the_most_common_spacing(order):
    xs = [0.0, 4.0, 8.0, 12.0, 17.0][::order]
    rs = [Resistor(x=x, y=0.0, w=1.0, l=5.0, nets=("a", "b")) for x in xs]
    row_of, _ = layout.rows_of(rs)
    assert layout.pitch_of(rs, row_of) == 4.0


# ======================================================================
# Input shield
# ======================================================================
def test_an_input_route_leaving_the_array_fails(tmp_path):
    report = run(tmp_path, route_out=["inp"])
    assert not report.shield_ok and not report.ok
    assert "the route of inp leaves the array" in report.shield


# ======================================================================
# The array that the project draws
# ======================================================================
@pytest.fixture(scope="module")
def design_array(tmp_path_factory):
    gds = tmp_path_factory.mktemp("design") / "rarray.gds"
    rarray.draw(ladder.load(ROOT / "design" / "ladder.json"), gds)
    return gds


def test_rarray_passes(design_array, capsys):
    assert layout.main(["--cell", "rarray", str(design_array)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "layout check: pass"
    assert "  ring: closed on all four edges" in out
    assert "  input shield: not checked: no route of inp or inn leaves the array" in out


def test_swapped_units_move_the_centroids_by_hand(tmp_path, monkeypatch):
    """One n unit and one f unit of side a change places within a row. By hand,
    from the record's placement: the column pitch is W + gap = 2.85 + 1.00 =
    3.85 um, so each group's centroid moves by (columns apart) x 3.85 um / 8
    units, n towards the f unit's old place and f the other way, and not in y."""
    rec = ladder.load(ROOT / "design" / "ladder.json")
    plan = rarray.plan
    moved = {}

    def swapped(record):
        p = plan(record)
        ns = [u for u in p.units.values() if u.group == "n" and u.side == "a"]
        fs = [u for u in p.units.values() if u.group == "f" and u.side == "a"]
        n, f = max(((n, f) for n in ns for f in fs if n.row == f.row), key=lambda nf: abs(nf[1].col - nf[0].col))
        moved["columns"] = f.col - n.col
        n.col, f.col = f.col, n.col
        return p

    monkeypatch.setattr(rarray, "plan", swapped)
    gds = tmp_path / "swapped.gds"
    rarray.draw(rec, gds)
    report = layout.check(gds, "rarray")
    hand = moved["columns"] * 3.85 / 8
    assert abs(hand) > 0.5
    assert printed(report, "n a") == (pytest.approx(hand, abs=NM), pytest.approx(0.0, abs=NM))
    assert printed(report, "f a") == (pytest.approx(-hand, abs=NM), pytest.approx(0.0, abs=NM))
    assert report.ring == [] and report.untraced == []
    assert report.centroid_ok == (abs(hand) <= 3.85 / 4)


# ======================================================================
# Inputs the check cannot read
# ======================================================================
def test_empty_layout_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    lay = db.Layout()
    lay.create_cell("empty")
    lay.write(str(path))
    assert layout.main([str(path)]) == 1
    assert "FAIL: " in capsys.readouterr().out
    with pytest.raises(ResNetError, match="has no resistor body"):
        layout.check(path)


def test_missing_file_fails(tmp_path, capsys):
    assert layout.main([str(tmp_path / "none.gds")]) == 1
    assert "FAIL: GDS file not found" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(2048))
    assert layout.main([str(path)]) == 1
    assert "is not a GDSII stream" in capsys.readouterr().out


def test_only_dummies_fails(tmp_path):
    s = sketch.Sketch()
    for x in (0.0, 4.0, 8.0):
        s.strip(x)
        s.box("met1", x - 0.1, -0.9, x + 0.1, 5.9)
    s.ports()
    with pytest.raises(LayoutCheckError, match="no active strip"):
        layout.check(s.write(tmp_path / "dummies.gds"))


def test_one_bad_file_fails_the_whole_run(design_array, tmp_path, capsys):
    assert layout.main(["--cell", "rarray", str(design_array), str(tmp_path / "none.gds")]) == 1
    assert "layout check: pass" in capsys.readouterr().out
