# ----------------------------------------------------------------------
# test_res.py: res_xhigh_po unit, extracted W, L and R
# ----------------------------------------------------------------------
import re
import subprocess

import klayout.db as db
import pytest

from hoytrim.kit import Kit
from hoytrim.layout import res
from hoytrim.layout.common import label, ptap_ring

W, L = 2.85, 30.0

CONFIG = """kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 125
[[cell]]
name = "unit"
layout = "unit.gds"
schematic = "unit.spice"
"""


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The unit with a substrate tie round it, extracted by `signoff extract`."""
    work = tmp_path_factory.mktemp("unit")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit")
    cell, geo = res.draw_unit(layout, W, L)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    half = geo.length / 2 + 4
    ptap_ring(top, -5, -half, 5, half)
    label(top, "met1", "r0", 0, (geo.pad_y0 + geo.pad_y1) / 2)
    label(top, "met1", "r1", 0, -(geo.pad_y0 + geo.pad_y1) / 2)
    label(top, "met1", "vsub", -4.7, 0)
    layout.write(str(work / "unit.gds"))
    (work / "unit.spice").write_text(
        f".subckt unit r0 r1 vsub\nX0 r0 r1 vsub {Kit.xhigh_po(W)} l={L:g}\n.ends\n")
    (work / "signoff").mkdir()
    (work / "signoff" / "unit.toml").write_text(CONFIG)
    run = subprocess.run(["signoff", "extract", "signoff/unit.toml", "unit"], cwd=work,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return work, (work / "build" / "extracted" / "unit.spice").read_text()


def test_extracted_w_and_l_equal_the_drawn(extracted):
    _, text = extracted
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 1
    model = devices[0][4]
    m = re.fullmatch(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d\d)", model)
    assert m, model
    w = float(f"{m.group(1)}.{m.group(2)}")
    params = dict(p.split("=") for p in devices[0][5:])
    assert w == pytest.approx(W, abs=1e-9)
    assert float(params["l"]) == pytest.approx(L, abs=0.001)


def hand_resistance(w, l, temp=27.0):
    """The unit's resistance from the kit's model card, worked out on paper:
    body 2000 Ohm/sq x Leff / Weff, Leff = L - 0.0592 um, Weff = W - 0.056 um,
    with the body's temperature coefficients tc1 = -1.47e-3 - 5e-7 x 2000 and
    tc2 = 2.7e-6 about 25 C; plus two heads of 188.2 / (Weff + 1.41) Ohm."""
    leff, weff = l - 0.0592, w - 0.056
    dt = temp - 25.0
    body = 2000.0 * leff / weff * (1 + (-1.47e-3 - 5e-7 * 2000) * dt + 2.7e-6 * dt * dt)
    heads = 2 * 188.2 / (weff + 1.41)
    return body + heads


def test_hand_resistance_is_near_sheet_times_squares():
    # the plain 2000 Ohm/sq x L/W (21053 Ohm) and the worked form differ by under 2 %
    assert hand_resistance(W, L) == pytest.approx(2000 * L / W, rel=0.02)


def test_extracted_unit_resistance_in_ngspice(extracted):
    work, _ = extracted
    kit = Kit()
    deck = work / "r.sp"
    deck.write_text(f"""* resistance of the extracted unit at tt, 27 C
{kit.lib_line("tt")}
.include build/extracted/unit.spice
.temp 27
X1 a 0 0 unit
V1 a 0 0.1
.control
set num_threads=1
op
let r = 0.1 / -i(V1)
echo "r_ohm = $&r"
quit
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "r.sp"], cwd=work, capture_output=True, text=True,
                         timeout=300)
    m = re.search(r"^r_ohm = ([-+0-9.eE]+)", run.stdout, re.M)
    assert m, run.stdout[-2000:] + run.stderr[-2000:]
    r = float(m.group(1))
    assert r == pytest.approx(hand_resistance(W, L), rel=0.02)


def test_unit_refuses_widths_and_lengths_the_kit_lacks():
    with pytest.raises(Exception, match="no width 3.0"):
        res.unit_geometry(3.0, 30)
    with pytest.raises(ValueError, match="under the kit's 0.5 um"):
        res.unit_geometry(2.85, 0.4)
