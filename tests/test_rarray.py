# ----------------------------------------------------------------------
# test_rarray.py: resistor array read back from its GDS
# ----------------------------------------------------------------------
import random

import klayout.db as db
import pytest

from hoytrim import ladder
from hoytrim.checks import resnet
from hoytrim.checks.resnet import ResNetError
from hoytrim.layout import rarray

from tests.cases.sketch import Sketch
from tests.conftest import CASES, ROOT

RECORDS = {"design": ROOT / "design" / "ladder.json",
           "n16_k158": CASES / "ladder_n16_k158.json"}
NM = 1e-3    # 1 nm, in um


@pytest.fixture(scope="module", params=sorted(RECORDS))
def array(request, tmp_path_factory):
    rec = ladder.load(RECORDS[request.param])
    gds = tmp_path_factory.mktemp(request.param) / "rarray.gds"
    rarray.draw(rec, gds)
    ext = resnet.read(gds)
    return rec, gds, ext, resnet.classify(ext)


def test_group_counts_match_the_record(array):
    rec, _, _, cls = array
    want = ladder.group_counts(rec)
    for side in ladder.SIDES:
        assert cls.counts[side] == want, f"side {side}"
    assert cls.problems == []


def test_no_resistor_unclassified(array):
    _, _, _, cls = array
    assert [str(r) for r in cls.unclassified] == []
    assert cls.ok


def test_units_have_the_drawn_w_and_l(array):
    rec, _, ext, cls = array
    units = [r for g in cls.groups.values() for r in g]
    assert len(units) == 2 * sum(ladder.group_counts(rec).values())
    for r in units:
        assert abs(r.w - rec.w) < NM and abs(r.l - rec.l) < NM, str(r)
    # Allow END_L for the dummies of the ring's top and bottom rows: they are
    # short by design ("Resistor array rarray", section 2.5).
    short = min(rarray.END_L, rec.l)
    for r in cls.dummies:
        assert abs(r.w - rec.w) < NM, str(r)
        assert min(abs(r.l - rec.l), abs(r.l - short)) < NM, str(r)
    assert len(ext.resistors) == len(units) + len(cls.dummies)


def test_each_group_is_point_symmetric_about_the_centre(array):
    """Design review R8: every group of each side, both ladders together and
    the active units as a whole have their centroid at the array centre; each
    unit has a partner of its group and side at its point reflection."""
    _, _, ext, cls = array
    xs = [r.x for r in ext.resistors]
    ys = [r.y for r in ext.resistors]
    cx, cy = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    for (side, group), units in cls.groups.items():
        assert units, (side, group)
        mx = sum(r.x for r in units) / len(units) - cx
        my = sum(r.y for r in units) / len(units) - cy
        assert abs(mx) < NM and abs(my) < NM, (side, group, mx, my)
        spots = {(round(r.x - cx, 3), round(r.y - cy, 3)) for r in units}
        assert all((-x + 0.0, -y + 0.0) in spots for (x, y) in spots), (side, group)
    # side a's units of a group and side b's mirror each other in x
    for group in ("ladder", "n", "f", "k"):
        a = {(round(r.x - cx, 3), round(r.y - cy, 3)) for r in cls.groups[("a", group)]}
        b = {(round(cx - r.x, 3), round(r.y - cy, 3)) for r in cls.groups[("b", group)]}
        assert a == b, group


def test_dummies_present(array):
    _, _, _, cls = array
    assert len(cls.dummies) > 0


# ======================================================================
# Reader errors
# ======================================================================

def test_missing_file(tmp_path):
    with pytest.raises(ResNetError, match="GDS file not found"):
        resnet.read(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(ResNetError, match="is not a GDSII stream"):
        resnet.read(path)


def test_truncated_gds(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(8).randbytes(64))
    with pytest.raises(ResNetError, match="not a readable GDSII stream"):
        resnet.read(path)


def test_layout_without_a_cell(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    with pytest.raises(ResNetError, match="holds no top cell"):
        resnet.read(path)


def test_empty_cell(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(path))
    with pytest.raises(ResNetError, match="cell empty has no resistor body"):
        resnet.read(path)


def test_two_top_cells(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(path))
    with pytest.raises(ResNetError, match="2 top cells"):
        resnet.read(path)


# ======================================================================
# Small layouts
# ======================================================================
# strips 1 um wide, 5 um long, heads 1 um, 4 um apart

def _chain_sketch(order):
    """Units 1 and 2 in series from inp to vgp, and a dummy tied end to end;
    the strips drawn in the given order."""
    s = Sketch()
    pads = {x: s.strip(x) for x in order}
    (b1, t1), (b2, t2), (b3, t3) = pads[0], pads[4], pads[8]
    s.box("met1", 0, t1[1] - 0.2, 4, t1[1] + 0.2)
    s.text("inp", *b1)
    s.text("vgp", *b2)
    s.box("met1", 8.3, b3[1], 9.5, b3[1] + 0.3)
    s.box("met1", 9.2, b3[1], 9.5, t3[1])
    s.box("met1", 8.3, t3[1] - 0.3, 9.5, t3[1])
    s.ports(skip=("inp", "vgp"))
    return s


def test_chain_of_two_and_a_tied_dummy(tmp_path):
    ext = _chain_sketch((0, 4, 8)).read(tmp_path)
    assert len(ext.resistors) == 3
    assert [r.nets for r in ext.resistors] == [("inp", "$1"), ("vgp", "$1"), ("$2", "$2")]
    cls = resnet.classify(ext)
    assert cls.counts["a"]["n"] == 2
    assert [(r.x, r.y) for r in cls.groups[("a", "n")]] == [(0.0, 2.5), (4.0, 2.5)]
    assert [(r.x, r.y) for r in cls.dummies] == [(8.0, 2.5)]
    assert cls.unclassified == []
    # The groups that are not drawn have no count and a problem each, never a zero.
    assert cls.counts["a"]["f"] is None and cls.counts["b"]["n"] is None
    assert any("side a: the f chain from vgp to fbp is not found" in p for p in cls.problems)
    assert not cls.ok


def test_net_ids_do_not_follow_the_drawing_order(tmp_path):
    one = _chain_sketch((0, 4, 8)).read(tmp_path)
    (tmp_path / "other").mkdir()
    other = _chain_sketch((8, 4, 0)).read(tmp_path / "other")
    assert one.resistors == other.resistors


@pytest.mark.parametrize("end", [0, 1])
def test_an_end_on_vsub_is_a_dummy(tmp_path, end):
    s = Sketch()
    pads = s.strip(0)
    s.text("vsub", *pads[end])
    s.text("inp", *pads[1 - end])
    s.ports(skip=("vsub", "inp"))
    cls = resnet.classify(s.read(tmp_path))
    assert len(cls.dummies) == 1 and cls.unclassified == []


def test_missing_port_label(tmp_path):
    s = Sketch()
    s.strip(0)
    s.ports(skip=("fbn",))
    with pytest.raises(ResNetError, match="lacks the port label\\(s\\) fbn"):
        resnet.classify(s.read(tmp_path))


def test_label_off_metal(tmp_path):
    s = Sketch()
    s.strip(0)
    s.text("inp", 30, 30)
    with pytest.raises(ResNetError, match="label 'inp' at \\(30.000, 30.000\\) um sits on no met1 shape"):
        s.read(tmp_path)


def test_a_strip_with_one_end_is_unclassified(tmp_path):
    s = Sketch()
    (b1,) = s.strip(0, top_head=False)
    s.text("inp", *b1)
    s.ports(skip=("inp",))
    cls = resnet.classify(s.read(tmp_path))
    assert [r.nets for r in cls.unclassified] == [("inp",)]
    assert "resistor at (0.000, 2.500) um between inp has 1 ends, not 2" in cls.problems


@pytest.mark.parametrize("hw, body", [(0.705, 12.0), (2.865, 0.5)])
def test_drawn_w_and_l_of_another_strip(tmp_path, hw, body):
    s = Sketch()
    s.strip(0, hw=hw, body=body)
    (r,) = s.read(tmp_path).resistors
    assert abs(r.w - 2 * hw) < NM and abs(r.l - body) < NM
    assert (r.x, r.y) == (0.0, body / 2)


def test_a_body_without_heads_is_unclassified(tmp_path):
    s = Sketch()
    s.box("poly", 0, 0, 1, 5)
    s.box("polyres", 0, 0, 1, 5)
    s.ports()
    ext = s.read(tmp_path)
    assert [(r.nets, r.w, r.l) for r in ext.resistors] == [((), None, None)]
    cls = resnet.classify(ext)
    assert len(cls.unclassified) == 1 and not cls.ok
    assert "resistor at (0.500, 2.500) um between no net has 0 ends, not 2" in cls.problems


def test_command_line(tmp_path, capsys):
    gds = tmp_path / "rarray.gds"
    rarray.draw(ladder.load(RECORDS["design"]), gds)
    assert resnet.main([str(gds), "--record", str(RECORDS["design"])]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "resnet: pass"
    assert resnet.main([str(gds.parent / "none.gds")]) == 1
    assert "GDS file not found" in capsys.readouterr().err
