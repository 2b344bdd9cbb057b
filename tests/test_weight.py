# ----------------------------------------------------------------------
# test_weight.py: time and memory of one load and op
# ----------------------------------------------------------------------
import json
import subprocess
import sys

import pytest

from hoytrim import ROOT, spice, tia, weight
from hoytrim.kit import Kit, corners
from hoytrim.weight import Weight, WeightError

CORNERS = {c.name: c for c in corners()}
TIME_CASE = ROOT / "tests" / "cases" / "weight_time.txt"


def _amp():
    return tia.load()


# ======================================================================
# /usr/bin/time -v file
# ======================================================================
def test_time_file_read():
    seconds, cpu, rss = weight.read_time(TIME_CASE)
    assert seconds == pytest.approx(1.77)
    assert cpu == pytest.approx(1.61 + 0.16)
    assert rss == pytest.approx(233728 * 1024 / 1e6)


@pytest.mark.parametrize("text, want", [("0:01.77", 1.77), ("1:02.5", 62.5), ("1:00:03", 3603.0)])
def test_wall_clock_forms(text, want):
    assert weight.wall_seconds(text) == pytest.approx(want)


@pytest.mark.parametrize("text", ["1.77", "0:x1.7", "1:2:3:4"])
def test_wall_clock_garbled_fails(text):
    with pytest.raises(WeightError, match="not m:ss or h:mm:ss"):
        weight.wall_seconds(text)


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("\tMaximum resident set size (kbytes): 233728\n", ""), "no line of rss_kb"),
    (lambda t: t.replace("Exit status: 0", "Exit status: 1"), "ended with status 1"),
    (lambda t: t + "\tUser time (seconds): 1.0\n", "'user' given twice"),
    (lambda t: t.replace("0:01.77", "0:0x.77"), "'0:0x.77' is not m:ss"),
    (lambda t: "", "no line of wall, user, system, rss_kb, status"),
])
def test_time_file_short_or_garbled_fails(tmp_path, edit, says):
    path = tmp_path / "deck.time"
    path.write_text(edit(TIME_CASE.read_text()))
    with pytest.raises(WeightError, match=says):
        weight.read_time(path)


def test_time_file_missing_fails(tmp_path):
    with pytest.raises(WeightError, match="not written"):
        weight.read_time(tmp_path / "deck.time")


# ======================================================================
# Targets and the state
# ======================================================================
def _weight(seconds, rss):
    return Weight(seconds=seconds, cpu=seconds, rss_mb=rss, idd=28e-6, nodes={})


def test_targets_just_past_each_limit():
    assert weight.verdict(_weight(5.0, 500.0)) == []
    assert weight.verdict(_weight(5.01, 500.0)) == ["5.01 s, past 5 s"]
    assert weight.verdict(_weight(5.0, 501.0)) == ["501 MB resident, past 500 MB"]
    assert len(weight.verdict(_weight(float("nan"), 100.0))) == 1


def _log(tmp_path, values):
    path = tmp_path / "deck.log"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return path


def _nodes():
    return weight.amplifier_nodes(_amp(), CORNERS["tt"])


def test_state_of_the_block_by_the_common_proof(tmp_path):
    tt = CORNERS["tt"]
    values = {"idd": 2.8e-5, **_nodes()}
    values["xblock.xota.fp"] = tt.vdd + 0.049
    assert weight.read_nodes(_log(tmp_path, values), tt, _amp())[0] == 2.8e-5
    for node, bad in (("xblock.xota.fp", tt.vdd + 0.051), ("outp", -0.051), ("outn", -0.95)):
        wrong = dict(values, **{node: bad})
        with pytest.raises(WeightError, match=f"not the block's state: node {node} "):
            weight.read_nodes(_log(tmp_path, wrong), tt, _amp())


def test_state_of_a_missing_node_or_log_fails(tmp_path):
    values = {"idd": 2.8e-5, **_nodes()}
    del values["xblock.xcmfb.cmr"]
    with pytest.raises(WeightError, match="printed no xblock.xcmfb.cmr"):
        weight.read_nodes(_log(tmp_path, values), CORNERS["tt"], _amp())
    with pytest.raises(WeightError, match="no ngspice log"):
        weight.read_nodes(tmp_path / "none.log", CORNERS["tt"], _amp())


def test_nodeset_of_every_node_and_a_missing_corner():
    text = weight.render(CORNERS["tt"], _amp(), [], Kit())
    named = [item.split("=")[0] for line in text.splitlines() if line.startswith(".nodeset")
             for item in line.split()[1:]]
    assert named == [f"v({n})" for n in _nodes()]
    amp = _amp()
    amp["predicted"]["corners"] = [c for c in amp["predicted"]["corners"] if c["corner"] != "tt"]
    with pytest.raises(WeightError, match="no prediction at tt"):
        weight.amplifier_nodes(amp, CORNERS["tt"])


def test_timed_run_without_gnu_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "TIME_EXE", str(tmp_path / "time"))
    with pytest.raises(spice.SpiceError, match="not found: a timed run needs GNU time"):
        spice.run(tmp_path / "run", "* t\nR1 a 0 1\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n", timed=True)


# ======================================================================
# One run of the block at tt
# ======================================================================
CHILD = """
import json, resource, sys
from hoytrim import ladder, switches, tia, weight
from hoytrim.kit import Kit, corners
tt = next(c for c in corners() if c.name == "tt")
w = weight.measure(tt, ladder.load(), switches.load(), tia.load(), Kit(), sys.argv[1])
print(json.dumps({"seconds": w.seconds, "rss_mb": w.rss_mb, "idd": w.idd, "outp": w.nodes["outp"],
                  "children_rss_mb": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss * 1024 / 1e6}))
"""


def test_block_at_tt_in_its_state_and_rss_by_a_second_count(tmp_path):
    # The largest resident set of the process's children, read by the
    # kernel's own count in a fresh process whose only children are the run,
    # against the figure of /usr/bin/time.
    done = subprocess.run([sys.executable, "-c", CHILD, str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True, check=True)
    got = json.loads(done.stdout.strip().splitlines()[-1])
    assert got["rss_mb"] == pytest.approx(got["children_rss_mb"], rel=0.05)
    assert 100 < got["rss_mb"]
    tt = next(c for c in _amp()["predicted"]["corners"] if c["corner"] == "tt")
    assert abs(got["outp"] - tt["nodes_v"]["outp"]) < 0.05
    # the supply within a factor of two of the sizer's at tt
    supply = _amp()["predicted"]["supply_ua"] * 1e-6
    assert supply / 2 < got["idd"] < 2 * supply
