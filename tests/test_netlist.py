# ----------------------------------------------------------------------
# test_netlist.py: rendered rarray netlist against the record
# ----------------------------------------------------------------------
import re

from hoytrim import ladder, netlist
from tests.conftest import CASES


def _units(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_rarray_netlist_of_the_provisional_record():
    rec = ladder.load()
    text = netlist.render_rarray(rec)
    units = _units(text)
    assert len(units) == 2 * (22 + 8 + 8 + 78)
    head = re.search(r"^\.subckt rarray (.*)$", text, re.M).group(1).split()
    assert head == ladder.ports()
    assert all(u[4] == "sky130_fd_pr__res_xhigh_po_2p85" and u[5] == "l=30.0" for u in units)
    assert all(u[3] == "vsub" for u in units)
    # the k chain of side a: ka, 77 chain nets, then the MSB node
    ka = [u for u in units if u[0].startswith("Xa_k")]
    assert len(ka) == 78 and ka[0][1] == "ka" and ka[-1][2] == "a_n5"
    assert "provisional" in text and "do not edit" in text


def test_rarray_netlist_of_a_second_record(tmp_path):
    rec = ladder.load(CASES / "ladder_n16_k158.json")
    units = _units(netlist.render_rarray(rec))
    assert len(units) == 2 * (22 + 16 + 16 + 158)
    assert sum(u[0].startswith("Xb_n") for u in units) == 16


def test_netlist_command_fails_on_a_missing_record(tmp_path, capsys):
    assert netlist.main(["--record", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "rarray.spice").exists()
