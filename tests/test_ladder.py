# ----------------------------------------------------------------------
# test_ladder.py: design record, network and array capacity
# ----------------------------------------------------------------------
import pytest

from hoytrim import ladder
from hoytrim.layout import rarray
from hoytrim.ladder import RecordError


def test_provisional_record():
    rec = ladder.load()
    assert (rec.n, rec.f, rec.k, rec.w, rec.l) == (8, 8, 78, 2.85, 30.0)
    assert rec.provisional


def test_end_gains_by_equation_1():
    rec = ladder.load()
    # hand calculation: 8/8 +- 63.5 * 8 / (64 * 79)
    step = 63.5 * 8 / (64 * 79)
    assert ladder.gain(rec, 63, +1) == pytest.approx(1 + step, abs=1e-12)
    assert ladder.gain(rec, 63, -1) == pytest.approx(1 - step, abs=1e-12)
    assert ladder.gain(rec, 63, +1) == pytest.approx(1.10047, abs=5e-6)
    # the step across the sign change is one LSB, like every other step
    lsb = (ladder.gain(rec, 63, +1) - ladder.gain(rec, 63, -1)) / 127
    assert ladder.gain(rec, 0, +1) - ladder.gain(rec, 0, -1) == pytest.approx(lsb)
    with pytest.raises(ValueError):
        ladder.gain(rec, 64, 1)
    with pytest.raises(ValueError):
        ladder.gain(rec, 0, 0)


def test_network_counts_and_ports():
    rec = ladder.load()
    units = ladder.network(rec)
    assert len(units) == 2 * (22 + 8 + 8 + 78)
    nets = [n for u in units for n in (u.a, u.b)]
    for p in ladder.ports():
        if p != "vsub":
            assert p in nets, p
    # every internal net of a chain joins two units; the ladder nodes three
    assert nets.count("a_n5") == 3 and nets.count("b_n3") == 3 and nets.count("a_nh") == 3
    assert nets.count("a_k_40") == 2 and nets.count("a_n_3") == 2 and nets.count("vgp") == 2
    # internal nets of one side and group: each joins exactly two units
    for u in units:
        for n in (u.a, u.b):
            if n.count("_") == 2:
                assert nets.count(n) == 2, n
    assert nets.count("la5") == 1 and nets.count("lbt") == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        ladder.load(tmp_path / "none.json")


def test_garbled_record_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"n": 8, "f": ')
    with pytest.raises(RecordError, match="not valid JSON"):
        ladder.load(bad)
    lst = tmp_path / "list.json"
    lst.write_text("[1, 2]")
    with pytest.raises(RecordError, match="one JSON object"):
        ladder.load(lst)


@pytest.mark.parametrize("changes, says", [
    ({"k": None}, "lacks 'k'"),
    ({"n": 8.5}, "whole number"),
    ({"f": 0}, "at least 1"),
    ({"unit": {"w_um": 2.8, "l_um": 30}}, "no width 2.8"),
    ({"unit": {"w_um": 2.85}}, "w_um and l_um"),
    ({"unit": {"w_um": 2.85, "l_um": 0.4}}, "outside 0.5 to 1000"),
])
def test_bad_record_fails(record_file, changes, says):
    path = record_file(**changes)
    with pytest.raises(RecordError, match=says):
        ladder.load(path)


def test_capacity_just_past_fails_and_at_passes(record_file):
    # quads: ladder 11, n 4, f 4, k / 2; the array holds 4 x 64 = 256 quads
    ok = ladder.load(record_file(k=2 * (256 - 19)))
    assert sum(rarray.quads(ok).values()) == 256
    rarray.plan(ok)
    past = ladder.load(record_file(k=2 * (256 - 19) + 2))
    with pytest.raises(rarray.ArrayError, match="257 quads"):
        rarray.quads(past)


def test_odd_group_fails(record_file):
    rec = ladder.load(record_file(k=79))
    with pytest.raises(rarray.ArrayError, match="k has 79 units a side"):
        rarray.plan(rec)


def test_layout_command_fails_clearly_on_bad_records(record_file, tmp_path, capsys):
    out = tmp_path / "r.gds"
    assert rarray.main(["--record", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert "not found" in capsys.readouterr().err
    assert rarray.main(["--record", str(record_file(k=2 * 238)), "--out", str(out)]) == 1
    assert "257 quads" in capsys.readouterr().err
    assert not out.exists()
