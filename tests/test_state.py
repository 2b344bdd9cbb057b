# ----------------------------------------------------------------------
# test_state.py: nodeset and state proof of the amplifier
# ----------------------------------------------------------------------
import pytest

from hoytrim import tia
from hoytrim.checks import state
from hoytrim.checks.state import StateError

from conftest import CASES

VDD   = 1.8
SIZED = 32e-6                  # A
NODES = ["outp", "outn", "xblock.vgn", "xblock.xota.fp", "xblock.xota.tail"]


def values(**changes):
    out = {"outp": 0.9, "outn": 0.9, "xblock.vgn": 0.9, "xblock.xota.fp": 1.58, "xblock.xota.tail": 0.2}
    out.update({k.replace("__", "."): v for k, v in changes.items()})
    return out


# ======================================================================
# Rails
# ======================================================================
def test_the_sizers_state_passes():
    state.prove(values(), NODES, VDD, SIZED, SIZED)


@pytest.mark.parametrize("node, inside, outside", [
    ("outp", -0.049, -0.051),
    ("xblock.xota.fp", VDD + 0.049, VDD + 0.051),
])
def test_a_node_49_mv_past_a_rail_passes_and_51_mv_fails(node, inside, outside):
    state.prove({**values(), node: inside}, NODES, VDD, SIZED, SIZED)
    with pytest.raises(StateError, match=f"node {node} .* past"):
        state.prove({**values(), node: outside}, NODES, VDD, SIZED, SIZED)


def test_the_node_named_is_the_one_furthest_past_in_both_orders():
    for first, second in (("outp", "outn"), ("outn", "outp")):
        got = {**values(), first: -0.2, second: -0.9}
        with pytest.raises(StateError, match=f"node {second} "):
            state.prove(got, [first, second], VDD, SIZED, SIZED)


def test_a_missing_or_garbled_node_fails():
    got = values()
    del got["xblock.xota.tail"]
    with pytest.raises(StateError, match="printed no xblock.xota.tail"):
        state.prove(got, NODES, VDD, SIZED, SIZED)
    with pytest.raises(StateError, match="reads nan"):
        state.prove({**values(), "outp": float("nan")}, NODES, VDD, SIZED, SIZED)
    with pytest.raises(StateError, match="no node"):
        state.prove(values(), [], VDD, SIZED, SIZED)


# ======================================================================
# Supply
# ======================================================================
@pytest.mark.parametrize("ratio, good", [(1.9, True), (2.1, False), (0.55, True), (0.45, False)])
def test_supply_within_a_factor_of_two(ratio, good):
    if good:
        state.prove(values(), NODES, VDD, ratio * SIZED, SIZED)
    else:
        with pytest.raises(StateError, match="supply current .* times the sizer's"):
            state.prove(values(), NODES, VDD, ratio * SIZED, SIZED)


def test_a_garbled_supply_fails():
    with pytest.raises(StateError, match="supply current reads"):
        state.prove(values(), NODES, VDD, float("inf"), SIZED)
    with pytest.raises(StateError, match="not positive"):
        state.prove(values(), NODES, VDD, SIZED, 0.0)


# ======================================================================
# Logs and records
# ======================================================================
def test_the_reviews_bare_op_is_refused():
    log = CASES / "state" / "bare_op_tt.log"
    with pytest.raises(StateError, match="node outp at -0.95 V lies 950.0 mV past vss"):
        state.prove_log(log, ["outp", "xblock.vgn"], VDD, SIZED)


def test_the_reviews_bare_op_is_refused_on_vdd_and_supply_alone(tmp_path):
    log = CASES / "state" / "bare_op_tt.log"
    with pytest.raises(StateError, match="xblock.vgn at 2.57 V"):
        state.prove_log(log, ["xblock.vgn"], VDD, SIZED)
    text = log.read_text().replace("outp = -9.500000e-01", "outp = 9.0e-01").replace(
        "xblock.vgn = 2.570000e+00", "xblock.vgn = 9.0e-01")
    (tmp_path / "deck.log").write_text(text)
    with pytest.raises(StateError, match="331 times the sizer's"):
        state.prove_log(tmp_path / "deck.log", ["outp", "xblock.vgn"], VDD, SIZED)


def test_a_missing_log_or_supply_line_fails(tmp_path):
    with pytest.raises(StateError, match="no ngspice log"):
        state.prove_log(tmp_path / "none.log", NODES, VDD, SIZED)
    (tmp_path / "deck.log").write_text("outp = 9.0e-01\n")
    with pytest.raises(StateError, match="printed no idd"):
        state.prove_log(tmp_path / "deck.log", ["outp"], VDD, SIZED)


def test_deck_nodes_of_the_record():
    row = state.corner_row(tia.load(), "tt")
    nodes = state.deck_nodes(row["nodes_v"], block="xblock.")
    assert nodes["outp"] == row["nodes_v"]["outp"]
    assert nodes["xblock.vgn"] == row["nodes_v"]["vgn"]
    assert nodes["xblock.xota.fp"] == row["nodes_v"]["ota.fp"]
    assert nodes["xblock.xcmfb.cmr"] == row["nodes_v"]["cmfb.cmr"]
    top = state.deck_nodes(row["nodes_v"], aliases={"oap": "outp"})
    assert top["xota.fp"] == row["nodes_v"]["ota.fp"] and top["oap"] == row["nodes_v"]["outp"]
    rows = state.nodeset_rows(nodes)
    assert sum(len(r.split()) for r in rows) == len(nodes)


def test_a_missing_corner_or_garbled_node_of_the_record_fails():
    amp = tia.load()
    with pytest.raises(StateError, match="no prediction at nokit_corner"):
        state.corner_row(amp, "nokit_corner")
    with pytest.raises(StateError, match="no predicted corners_card"):
        state.corner_row({"predicted": {}}, "tt", "corners_card")
    with pytest.raises(StateError, match="not a voltage"):
        state.deck_nodes({"outp": "0.9"})
    with pytest.raises(StateError, match="no node voltages"):
        state.deck_nodes({})


def test_command_line(tmp_path, capsys):
    log = CASES / "state" / "bare_op_tt.log"
    assert state.main([str(log), "--vdd", "1.8", "--supply-ua", "32", "outp"]) == 1
    assert "FAIL" in capsys.readouterr().err
    (tmp_path / "deck.log").write_text("idd = 3.0e-05\noutp = 9.0e-01\n")
    assert state.main([str(tmp_path / "deck.log"), "--vdd", "1.8", "--supply-ua", "32", "outp"]) == 0
