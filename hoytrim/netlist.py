# ----------------------------------------------------------------------
# netlist.py: cell netlists rendered from the design record
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import jinja2

from hoytrim import ROOT, ladder
from hoytrim.gmid.table import GRID
from hoytrim.kit import GRID as DRAWING_GRID, Kit, KitError

TEMPLATES = ROOT / "templates"

# comment line of each group
ABOUT = {
    "k":      "k chain of side {s}: k{s} to the MSB node {s}_n5",
    "k_half": "k chain of side {s}: k{s} to the MSB node {s}_n5, a half unit first",
    "ladder": "R-2R ladder of side {s}: series units, 2R legs, half-LSB leg and termination",
    "n":      "n chain of side {s}: input to virtual ground, strings one after another",
    "f":      "f chain of side {s}: virtual ground to feedback end, strings one after another",
}


# ======================================================================
# Rendering
# ======================================================================
def env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_rarray(rec, record_name="design/ladder.json"):
    from hoytrim.layout.rarray import plan
    units = ladder.network(rec)
    groups = []
    for s in ladder.SIDES:
        for g in ("k", "ladder", "n", "f"):
            about = ABOUT["k_half" if g == "k" and rec.k_half else g].format(s=s)
            groups.append({"about": about,
                           "units": [u for u in units if u.side == s and u.group == g]})
    dummies = len(plan(rec).dummies)
    return env().get_template("cells/rarray.spice.j2").render(
        rec=rec, record_name=record_name, ports=ladder.ports(), groups=groups,
        model=Kit.xhigh_po(rec.w), dummies=dummies)


def switch_ports():
    """Ports of the switch row, in the order of its subcircuit."""
    out = []
    for s in ladder.SIDES:
        out += [f"l{s}{i}" for i in range(ladder.BITS - 1, -1, -1)] + [f"l{s}h", f"l{s}t"]
    return out + ["vgp", "vgn", "vcm"] + [f"b{i}" for i in range(ladder.BITS)] + ["vdd", "vss"]


def _gate(name, a, b, n_gate, p_gate, gate):
    return {"name": name, "a": a, "b": b, "n_gate": n_gate, "p_gate": p_gate,
            "fingers": gate.fingers, "w": _um(gate.fingers * gate.w), "l": gate.l}


def _um(x):
    """A width in um as the netlist writes it, on the kit's grid."""
    return f"{round(x / DRAWING_GRID) * DRAWING_GRID:.3f}".rstrip("0").rstrip(".")


def _drivers(sw, bits):
    return [{"name": b, "fingers": sw.drivers[b], "wn": _um(sw.drivers[b] * sw.driver.w),
             "wp": _um(sw.drivers[b] * sw.driver_wp)} for b in bits]


def render_switches(sw, record_name="design/switches.json"):
    legs = []
    for s, bus in (("a", "vgp"), ("b", "vgn")):
        for i in range(ladder.BITS - 1, -1, -1):
            end, bit, gate = f"l{s}{i}", f"b{i}", sw.leg(f"b{i}")
            gates = [_gate(f"{s}{i}bus", end, bus, f"{bit}_t", f"{bit}_c", gate),
                     _gate(f"{s}{i}vcm", end, "vcm", f"{bit}_c", f"{bit}_t", gate)]
            legs.append({"about": f"leg {bit} of side {s}: {sw.legs[bit]} units", "gates": gates})
        for leg, end, to in (("half", f"l{s}h", bus), ("termination", f"l{s}t", "vcm")):
            gates = [_gate(f"{s}{leg[0]}", end, to, "vdd", "vss", sw.leg(leg))]
            legs.append({"about": f"{leg} of side {s}: {sw.legs[leg]} always-on units to {to}",
                         "gates": gates})
    return env().get_template("cells/switches.spice.j2").render(
        record_name=record_name, ports=switch_ports(), drivers=_drivers(sw, [f"b{i}" for i in range(ladder.BITS)]),
        legs=legs, unit=sw.unit, nfet=Kit.nfet, pfet=Kit.pfet, l_driver=sw.driver.l)


def render_mux(sw, record_name="design/switches.json"):
    gates = [dict(_gate("pa", "inp", "ka", "b6_c", "b6_t", sw.mux), about="inp to ka, closed at b6 = 0"),
             dict(_gate("nb", "inn", "kb", "b6_c", "b6_t", sw.mux), about="inn to kb, closed at b6 = 0"),
             dict(_gate("pb", "inp", "kb", "b6_t", "b6_c", sw.mux), about="inp to kb, closed at b6 = 1"),
             dict(_gate("na", "inn", "ka", "b6_t", "b6_c", sw.mux), about="inn to ka, closed at b6 = 1")]
    return env().get_template("cells/mux.spice.j2").render(
        record_name=record_name, gates=gates, driver=_drivers(sw, ["b6"])[0], mux=sw.mux,
        nfet=Kit.nfet, pfet=Kit.pfet, l_driver=sw.driver.l)


def render_rnet(record_name="design/ladder.json and design/switches.json"):
    array = {p: p for p in ladder.ports()}
    array["vsub"] = "vss"
    return env().get_template("cells/rnet.spice.j2").render(
        record_name=record_name, array_ports=[array[p] for p in ladder.ports()],
        switch_ports=switch_ports())


def _amplifier(data, rec):
    return {"width": GRID.width, "resistor": Kit.xhigh_po(rec.w), "unit_l": rec.l,
            "r": data["resistors"]}


def render_ota(data, rec, record_name="design/tia.json"):
    return env().get_template("cells/ota.spice.j2").render(
        record_name=record_name, d=data["ota"], cc=data["caps"]["cc"], **_amplifier(data, rec))


def render_cmfb(data, rec, record_name="design/tia.json"):
    return env().get_template("cells/cmfb.spice.j2").render(
        record_name=record_name, d=data["cmfb"], **_amplifier(data, rec))


def render_trimamp(data, record_name="design/tia.json"):
    return env().get_template("cells/trimamp.spice.j2").render(
        record_name=record_name, cfb=data["caps"]["cfb"])


def render_cells(rec, sw, amp, record="design/ladder.json", switch_record="design/switches.json",
                 amplifier="design/tia.json"):
    """Every cell's netlist by cell name, from the three design records."""
    return {"rarray": render_rarray(rec, record),
            "switches": render_switches(sw, switch_record),
            "mux": render_mux(sw, switch_record),
            "rnet": render_rnet(f"{record} and {switch_record}"),
            "ota": render_ota(amp, rec, amplifier),
            "cmfb": render_cmfb(amp, rec, amplifier),
            "trimamp": render_trimamp(amp, amplifier)}


# ======================================================================
# Command line
# ======================================================================
def main(argv=None):
    import argparse
    from hoytrim import switches, tia
    ap = argparse.ArgumentParser(description="render the cells' netlists from a design record")
    ap.add_argument("--record", default=str(ladder.RECORD))
    ap.add_argument("--switches", default="design/switches.json")
    ap.add_argument("--tia", default="design/tia.json")
    ap.add_argument("--out", default="build/cells")
    args = ap.parse_args(argv)

    def name(path):
        return Path(path).name if Path(path).is_absolute() else path

    try:
        rec, sw, amp = ladder.load(args.record), switches.load(args.switches), tia.load(args.tia)
        texts = render_cells(rec, sw, amp, name(args.record), name(args.switches), name(args.tia))
    except (ladder.RecordError, switches.SwitchError, tia.TiaError, KitError) as err:
        print(f"netlist: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (out / f"{cell}.spice").write_text(text)
        print(f"netlist: {out / f'{cell}.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
