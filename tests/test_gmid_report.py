# ----------------------------------------------------------------------
# test_gmid_report.py: gm/ID report figures against ngspice
# ----------------------------------------------------------------------
import pytest

from hoytrim.gmid import report, sweep, table as lookup
from hoytrim.kit import Kit

from conftest import ROOT

RUNS = ROOT / "build" / "runs" / "test_gmid"


def report_row_vgs():
    """VGS of the report's row nfet_01v8 10/1 at 1 uA, ss -40 C."""
    t = lookup.table("nfet_01v8", "ss", -40.0)
    return round(t.vgs_for(1.0, report.REPORT_VDS, 0.0, id_w=1e-6 / 10.0), 5)


def test_report_vgs_gives_its_current_in_two_fingers_of_the_table_width():
    # W/L 10/1 is drawn as two instances of 5/1, each carrying half.
    point = dict(l=1.0, w=5.0, vgs=report_row_vgs(), vds=report.REPORT_VDS, vsb=0.0)
    op = sweep.operating_points("nfet_01v8", "ss", -40.0, [point], Kit(), RUNS / "fingers")[0]
    assert 2 * op["id"] == pytest.approx(1e-6, rel=0.02)


def test_pair_tail_node_gives_its_current_in_an_operating_point():
    # Second simulation of the report's tail node: 10/1 at 1 uA, ss -40 C, gates at
    # 0.81 V. One 5 um instance with its source at the tail node (VSB = tail,
    # VGS = 0.81 V - tail) must carry half of 1 uA.
    tail = report.pair_headroom("ss", -40.0, 0.81, 1e-6, 10.0, 1.0)
    point = dict(l=1.0, w=5.0, vgs=round(0.81 - tail, 5), vds=report.REPORT_VDS,
                 vsb=round(tail, 5))
    op = sweep.operating_points("nfet_01v8", "ss", -40.0, [point], Kit(), RUNS / "tail")[0]
    assert 2 * op["id"] == pytest.approx(1e-6, rel=0.02)
    assert 0.1 < tail < 0.3


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's ID/W is not proportional to W; "
                                       "one 10 um instance carries 10 % more than two of 5 um "
                                       "at ss -40 C (doc/gmid.md)")
def test_report_vgs_gives_its_current_in_one_wide_instance():
    point = dict(l=1.0, w=10.0, vgs=report_row_vgs(), vds=report.REPORT_VDS, vsb=0.0)
    op = sweep.operating_points("nfet_01v8", "ss", -40.0, [point], Kit(), RUNS / "wide")[0]
    assert op["id"] == pytest.approx(1e-6, rel=0.02)
