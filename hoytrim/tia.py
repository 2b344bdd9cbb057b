# ----------------------------------------------------------------------
# tia.py: folded-cascode amplifier sizer by gm/ID
# ----------------------------------------------------------------------
import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoytrim import ROOT, ladder, probe, switches
from hoytrim.gmid.table import GmidError, table
from hoytrim.kit import Kit, KitError, corners as kit_corners
from hoytrim.network import Network, NetworkError, unit_capacitance

INPUTS = ROOT / "design" / "tia.inputs.toml"
RECORD = ROOT / "design" / "tia.json"
LIMITS = ROOT / "signoff" / "trimamp.limits.toml"
WIDTH  = 5.0                                  # um, one instance, the tables' width
FREQS  = np.logspace(1, 8, 281)               # Hz, loop-gain grid of the prediction
F_2K   = 2e3                                  # Hz, the specification's frequency
CODES  = {"high": (ladder.TOP, 1), "low": (ladder.TOP, -1), "zero": (0, 1)}
MIM_CA = 2.0e-15                              # F/um2, cap_mim_m3_1 (checked by a test)


class TiaError(Exception):
    """Inputs the sizer cannot meet, or a missing or garbled input."""


# ======================================================================
# Inputs
# ======================================================================
@dataclass(frozen=True)
class Inputs:
    targets:      dict
    currents:     dict
    lengths:      dict
    sizes:        dict
    compensation: dict


KEYS = {
    "targets":  ("loop_gain_db", "phase_margin_deg", "gain_2k_lsb", "saturation_margin_v",
                 "supply_ua", "load_pf", "route_pf"),
    "currents": ("ibias_ua", "unit_ua", "tail_ua", "sink_ua", "out_ua", "bias_branch_ua",
                 "cmfb_tail_ua", "steered_share"),
    "lengths":  ("nmos_mirror", "pmos_mirror", "pair", "pmos_cascode", "nmos_cascode", "out", "cmfb_pair"),
    "sizes":    ("pair_instances", "out_instances", "cascode_vds_v", "cmfb_pair_instances",
                 "cmfb_degeneration"),
    "compensation": ("cc_side_um", "rz_units", "cfb_side_um"),
}


def load_inputs(path=INPUTS):
    path = Path(path)
    if not path.is_file():
        raise TiaError(f"inputs not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise TiaError(f"{path} is not valid TOML: {err}") from None
    out = {}
    for section, keys in KEYS.items():
        table_ = data.get(section)
        if not isinstance(table_, dict):
            raise TiaError(f"{path}: no [{section}] table")
        values = {}
        for key in keys:
            if key not in table_:
                raise TiaError(f"{path}: [{section}] lacks {key}")
            value = table_[key]
            if section == "compensation":
                if not (isinstance(value, list) and value and all(isinstance(v, (int, float)) for v in value)):
                    raise TiaError(f"{path}: [{section}] {key} must be a list of numbers")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise TiaError(f"{path}: [{section}] {key} = {value!r} must be a positive number")
            values[key] = value
        out[section] = values
    if not out["currents"]["steered_share"] < 1:
        raise TiaError(f"{path}: steered_share must lie between 0 and 1")
    return Inputs(**out)


def side_list(first, last, step):
    count = int(round((last - first) / step))
    if count < 0 or abs(first + count * step - last) > 1e-9:
        raise TiaError(f"the list {first}, {last}, {step} does not step from first to last")
    return [round(first + i * step, 6) for i in range(count + 1)]


# ======================================================================
# Devices
# ======================================================================
@dataclass(frozen=True)
class Device:
    type:      str       # nfet or pfet
    l_um:      float
    instances: int
    role:      str


def whole(count, what):
    n = round(count)
    if n < 1 or abs(n - count) > 1e-6:
        raise TiaError(f"{what} needs {count:g} instances of the unit current; "
                       "branch currents must be whole units")
    return int(n)


def devices(inp):
    """Device groups of ota and cmfb, from the branch currents and lengths."""
    c, l, s = inp.currents, inp.lengths, inp.sizes
    unit = c["unit_ua"]
    fold = c["tail_ua"] / 2 + c["sink_ua"]
    fold_units = whole(fold / unit, "each folding source")
    steered = round(c["steered_share"] * fold_units)
    if not 1 <= steered < fold_units:
        raise TiaError(f"steered_share {c['steered_share']} leaves no fixed or no steered share "
                       f"of {fold_units} units")
    if whole(c["cmfb_tail_ua"] / unit, "the CMFB load") < 1:
        raise TiaError("the CMFB tail is below one unit")
    for key in ("pair_instances", "out_instances", "cmfb_pair_instances", "cmfb_degeneration"):
        if s[key] != int(s[key]):
            raise TiaError(f"[sizes] {key} must be a whole number")
    n = lambda t, length, count, role: Device(t, length, int(count), role)
    ota = {
        "ref":          n("nfet", l["nmos_mirror"], whole(c["ibias_ua"] / unit, "the reference"), "reference diode on ibias"),
        "bias_sink":    n("nfet", l["nmos_mirror"], whole(c["bias_branch_ua"] / unit, "a bias branch"), "sink of a bias branch"),
        "bias_p":       n("pfet", l["pmos_mirror"], whole(c["bias_branch_ua"] / unit, "a bias branch"), "PMOS diode and source of the bias line"),
        "bias_pcas":    n("pfet", l["pmos_cascode"], whole(c["bias_branch_ua"] / unit, "a bias branch"), "diode of the PMOS cascode gate"),
        "bias_ncas":    n("nfet", l["nmos_cascode"], whole(c["bias_branch_ua"] / unit, "a bias branch"), "diode of the NMOS cascode gate"),
        "tail":         n("nfet", l["nmos_mirror"], whole(c["tail_ua"] / unit, "the tail"), "tail of the input pair"),
        "pair":         n("nfet", l["pair"], s["pair_instances"], "input pair, each side"),
        "fold_fixed":   n("pfet", l["pmos_mirror"], fold_units - steered, "folding source on pbias, each side"),
        "fold_steered": n("pfet", l["pmos_mirror"], steered, "folding source on the CMFB, each side"),
        "pcas":         n("pfet", l["pmos_cascode"], whole(c["sink_ua"] / unit, "a cascode"), "PMOS cascode, each side"),
        "ncas":         n("nfet", l["nmos_cascode"], whole(c["sink_ua"] / unit, "a cascode"), "NMOS cascode, each side"),
        "sink":         n("nfet", l["nmos_mirror"], whole(c["sink_ua"] / unit, "a sink"), "NMOS sink, each side"),
        "out":          n("nfet", l["out"], s["out_instances"], "output transistor, each side"),
        "out_load":     n("pfet", l["pmos_mirror"], whole(c["out_ua"] / unit, "an output load"), "output current source, each side"),
    }
    cmfb = {
        "tail": n("nfet", l["nmos_mirror"], whole(c["cmfb_tail_ua"] / 2 / unit, "a CMFB tail"), "tail of one CMFB transistor"),
        "pair": n("nfet", l["cmfb_pair"], s["cmfb_pair_instances"], "CMFB pair transistor"),
        "load": n("pfet", l["pmos_mirror"], whole(c["cmfb_tail_ua"] / unit, "a CMFB load"), "CMFB diode load"),
    }
    return ota, cmfb


def supply_ua(inp):
    """Current from vdd with the current into ibias, at the nominal branch currents."""
    c = inp.currents
    return (c["ibias_ua"] + 3 * c["bias_branch_ua"] + c["tail_ua"] + 2 * c["sink_ua"]
            + 2 * c["out_ua"] + 2 * c["cmfb_tail_ua"])


def check_supply(inp):
    supply = supply_ua(inp)
    if supply > inp.targets["supply_ua"] + 1e-9:
        raise TiaError(f"the branch currents draw {supply:g} uA at tt, past the supply target "
                       f"of {inp.targets['supply_ua']:g} uA")
    return supply


def resistor_units(inp, r_u):
    units = round(inp.sizes["cascode_vds_v"] / (inp.currents["bias_branch_ua"] * 1e-6 * r_u))
    if units < 1:
        raise TiaError("the cascode VDS needs less than one resistor unit")
    return units


# ======================================================================
# Operating point of one corner, from the tables
# ======================================================================
@dataclass
class Op:
    name:   str          # group in the netlist
    device: str          # key in the record
    type:   str
    l_um:   float
    count:  int
    id:     float        # A, whole group
    vgs:    float
    vds:    float
    vsb:    float
    vdsat:  float = 0.0
    gm:     float = 0.0
    gds:    float = 0.0
    cgg:    float = 0.0  # F
    cgd:    float = 0.0  # F

    @property
    def margin(self):
        return self.vds - self.vdsat


class CornerModel:
    """Operating point and small-signal figures of the design at one corner."""

    def __init__(self, inp, ota, cmfb, corner, r_u, units, rec):
        self.inp, self.ota, self.cmfb, self.corner = inp, ota, cmfb, corner
        self.r_u, self.units, self.rec = r_u, units, rec
        try:
            self.tables = {t: table(f"{t}_01v8", corner.process, corner.temp) for t in ("nfet", "pfet")}
        except GmidError as err:
            raise TiaError(f"{corner.name}: {err}") from None
        self.ops = {}
        self._solve()

    def _vgs(self, dev, current, vds, vsb):
        t = self.tables[dev.type]
        vds = min(max(vds, 0.05), 1.8)
        vsb = min(max(vsb, 0.0), 1.2)
        try:
            return t.vgs_for(dev.l_um, vds, vsb, id_w=current / (dev.instances * WIDTH))
        except GmidError as err:
            raise TiaError(f"{self.corner.name}: {dev.role}: {err}") from None

    def _add(self, name, key, dev, current, vgs, vds, vsb):
        t = self.tables[dev.type]
        point = t.at(dev.l_um, vgs, min(max(vds, 0.05), 1.8), min(max(vsb, 0.0), 1.2))
        width = dev.instances * WIDTH
        self.ops[name] = Op(name, key, dev.type, dev.l_um, dev.instances, current, vgs, vds, vsb,
                            vdsat=point["vdsat"], gm=point["gm_id"] * current,
                            gds=point["gds_id"] * current, cgg=point["cgg_w"] * width * 1e-15,
                            cgd=point["cgd_w"] * width * 1e-15)

    def _diode(self, dev, current, vsb=0.0):
        v = 0.6
        for _ in range(4):
            v = self._vgs(dev, current, v, vsb)
        return v

    def _solve(self):
        c, o, m = self.inp.currents, self.ota, self.cmfb
        vdd, vcm = self.corner.vdd, self.corner.vdd / 2
        ua = 1e-6
        ib, branch = c["ibias_ua"] * ua, c["bias_branch_ua"] * ua
        half, sink, out = c["tail_ua"] / 2 * ua, c["sink_ua"] * ua, c["out_ua"] * ua
        unit = c["unit_ua"] * ua
        steered = o["fold_steered"].instances * unit
        fixed = o["fold_fixed"].instances * unit
        drop = branch * self.units * self.r_u

        # bias lines
        v_ref = self._diode(o["ref"], ib)
        sg_p = self._diode(o["bias_p"], branch)
        pbias = vdd - sg_p
        fp = vdd - drop
        sg_pc = self._diode(o["bias_pcas"], branch, vsb=drop)
        pcas = fp - sg_pc
        sp = drop
        gs_nc = self._diode(o["bias_ncas"], branch, vsb=drop)
        ncas = sp + gs_nc

        # input pair, output stage, CMFB
        tail = vcm - 0.55
        for _ in range(4):
            tail = vcm - self._vgs(o["pair"], half, fp - tail, tail)
        x = self._vgs(o["out"], out, vcm, 0.0)
        sg_s = self._diode(o["fold_steered"], steered)
        cmc = vdd - sg_s
        i_mc = c["cmfb_tail_ua"] / 2 * ua
        s_mc = vcm - 0.5
        for _ in range(4):
            s_mc = vcm - self._vgs(m["pair"], i_mc, cmc - s_mc, s_mc)
        t_mc = s_mc
        sg_d = self._diode(m["load"], 2 * i_mc)
        self.nodes = {"ibias": v_ref, "pbias": pbias, "pcas": pcas, "ncas": ncas, "fp": fp, "sp": sp,
                      "tail": tail, "xp": x, "cmc": cmc, "outp": vcm, "vgp": vcm, "cmfb_tail": t_mc}

        add = self._add
        add("MB0", "ref", o["ref"], ib, v_ref, v_ref, 0.0)
        add("MBN1", "bias_sink", o["bias_sink"], branch, v_ref, pbias, 0.0)
        add("MBP", "bias_p", o["bias_p"], branch, sg_p, sg_p, 0.0)
        add("MBN2", "bias_sink", o["bias_sink"], branch, v_ref, pcas, 0.0)
        add("MBPC", "bias_pcas", o["bias_pcas"], branch, sg_pc, sg_pc, drop)
        add("MBP2", "bias_p", o["bias_p"], branch, sg_p, vdd - ncas, 0.0)
        add("MBNC", "bias_ncas", o["bias_ncas"], branch, gs_nc, gs_nc, drop)
        add("MT", "tail", o["tail"], 2 * half, v_ref, tail, 0.0)
        add("M1P", "pair", o["pair"], half, vcm - tail, fp - tail, tail)
        add("MFP", "fold_fixed", o["fold_fixed"], fixed, sg_p, vdd - fp, 0.0)
        add("MSP", "fold_steered", o["fold_steered"], steered, sg_s, vdd - fp, 0.0)
        add("MPCP", "pcas", o["pcas"], sink, fp - pcas, fp - x, drop)
        add("MNCP", "ncas", o["ncas"], sink, ncas - sp, x - sp, sp)
        add("MKP", "sink", o["sink"], sink, v_ref, sp, 0.0)
        add("MOP", "out", o["out"], out, x, vcm, 0.0)
        add("MLP", "out_load", o["out_load"], out, sg_p, vdd - vcm, 0.0)
        add("MCT1A", "tail", m["tail"], i_mc, v_ref, t_mc, 0.0)
        add("MC1", "pair", m["pair"], i_mc, vcm - s_mc, cmc - s_mc, s_mc)
        add("MCD1", "load", m["load"], 2 * i_mc, sg_d, sg_d, 0.0)

    # ------------------------------------------------------------------
    def margins(self):
        """(margin, group) of every group, least first."""
        return sorted((op.margin, op.name) for op in self.ops.values())

    def small_signal(self):
        p = self.ops
        g_x = (p["MPCP"].gds * (p["MFP"].gds + p["MSP"].gds + p["M1P"].gds) / p["MPCP"].gm
               + p["MNCP"].gds * p["MKP"].gds / p["MNCP"].gm)
        c_x = p["MOP"].cgg + p["MPCP"].cgd + p["MNCP"].cgd
        g_o = p["MOP"].gds + p["MLP"].gds
        c_o = self.inp.targets["load_pf"] * 1e-12 + p["MOP"].cgd + p["MLP"].cgd + p["MC1"].cgg
        return {"gm1": p["M1P"].gm, "g_x": g_x, "c_x": c_x, "gm2": p["MOP"].gm, "g_o": g_o, "c_o": c_o,
                "a1_db": 20 * math.log10(p["M1P"].gm / g_x)}

    def cm_path(self):
        """Transconductance from the output CM to the current into x, and the cmc pole."""
        p, s = self.ops, self.inp.sizes
        gm = p["MC1"].gm
        g_deg = gm / (1 + gm * s["cmfb_degeneration"] * self.r_u / 2)
        g_d = p["MCD1"].gm
        c_cmc = 2 * p["MSP"].cgg + p["MCD1"].cgg + 2 * p["MC1"].cgd
        return g_deg * p["MSP"].gm / g_d, g_d, c_cmc


# ======================================================================
# Loops by a small-signal model on the network
# ======================================================================
def amplifier(ss, cc, rz, y_load, freqs):
    """v(out) for +1 A drawn from x (DM: gm1 v(vg)), loaded by y_load.
    Nodes x, z (between Rz and Cc), out."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    y = np.zeros((len(s), 3, 3), dtype=complex)
    y[:, 0, 0] = ss["g_x"] + s * ss["c_x"] + 1 / rz
    y[:, 0, 1] = y[:, 1, 0] = -1 / rz
    y[:, 1, 1] = 1 / rz + s * cc
    y[:, 1, 2] = y[:, 2, 1] = -s * cc
    y[:, 2, 0] = ss["gm2"]
    y[:, 2, 2] = ss["g_o"] + s * ss["c_o"] + s * cc + np.asarray(y_load)
    drive = np.zeros((len(s), 3, 1), dtype=complex)
    drive[:, 0, 0] = -1.0
    return np.linalg.solve(y, drive)[:, 2, 0]


@dataclass
class Loops:
    dm:       probe.Figures
    cm:       probe.Figures
    gain_2k:  float          # LSB, | |G(2 kHz)| - G(DC) |
    error_2k: float          # LSB, |G(2 kHz) - G(DC)|
    dc_gain:  float          # closed-loop gain at DC, 1.1 code


def loops(model, net, cc, rz, freqs=FREQS):
    ss = model.small_signal()
    mag, sign = CODES["high"]
    beta, y_load = net.cached(freqs, mag, sign)
    a_dm = ss["gm1"] * amplifier(ss, cc, rz, y_load, freqs)
    t_dm = a_dm * beta
    g_cm, g_d, c_cmc = model.cm_path()
    s = 2j * math.pi * np.asarray(freqs)
    t_cm = g_cm / (1 + s * c_cmc / g_d) * amplifier(ss, cc, rz, y_load, freqs)
    try:
        dm, cm = probe.figures(freqs, t_dm), probe.figures(freqs, t_cm)
    except probe.ProbeError as err:
        raise TiaError(f"{model.corner.name}: the predicted loop: {err}") from None

    # closed-loop gain at DC and 2 kHz
    f2 = np.array([freqs[0], F_2K])
    a2 = ss["gm1"] * amplifier(ss, cc, rz, net.cached(f2, mag, sign)[1], f2)
    g = net.gain(f2, mag, sign, aol=a2)
    g_low = net.gain(f2[:1], *CODES["low"], aol=a2[:1])
    lsb = (g[0].real - g_low[0].real) / (2 ** (ladder.BITS + 1) - 1)
    return Loops(dm, cm, abs(abs(g[1]) - g[0].real) / lsb, abs(g[1] - g[0]) / lsb, g[0].real)


class CachedNetwork(Network):
    """The network with its feedback factor and load kept for each grid of frequencies."""

    def cached(self, freqs, magnitude, sign):
        key = (tuple(np.round(np.asarray(freqs, dtype=float), 6)), magnitude, sign)
        store = self.__dict__.setdefault("_store", {})
        if key not in store:
            y = self.admittance(freqs, magnitude, sign)
            store[key] = (-y[:, 1, 0] / y[:, 1, 1], y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / y[:, 1, 1])
        return store[key]


# ======================================================================
# Sizing
# ======================================================================
class Sizer:
    def __init__(self, inp, rec, ladder_data, sw, kit=None, limits=LIMITS, tc=False):
        self.inp, self.rec, self.sw = inp, rec, sw
        self.ladder_data = ladder_data
        self.kit = kit or Kit()
        self.card = self.kit.xhigh_po_card()
        self.corners = kit_corners(limits)
        self.tc = tc
        self.ota, self.cmfb = devices(inp)
        self.supply = check_supply(inp)
        r_u_tt = self.card.resistance(rec.w, rec.l)
        self.units = resistor_units(inp, r_u_tt)
        self.r_on = {row["corner"]: row["r_on_b0_ohm"] for row in sw["predicted"]["corners"]}
        self._nets = {}
        self.models = {c.name: CornerModel(inp, self.ota, self.cmfb, c, self.r_u(c), self.units, rec)
                       for c in self.corners}

    def r_u(self, corner):
        """R_U at a corner: as ngspice runs the kit, or by the model card's tc1 and tc2 (tc)."""
        return self.card.resistance(self.rec.w, self.rec.l, corner.res, corner.temp if self.tc else None)

    def switch_capacitance(self, corner):
        """Capacitance the leg switches hang on a virtual ground at the end codes,
        from the tables: every leg on, its gate to vg closed (both channels) and
        its gate to vcm open (overlaps on the leg side)."""
        unit = self.sw["unit"]
        legs = self.sw["leg_units"]
        units = sum(legs[f"b{i}"] for i in range(ladder.BITS)) + legs["half"]
        model = self.models[corner.name]
        vcm = corner.vdd / 2
        total = 0.0
        for kind, on in (("nfet", corner.vdd - vcm), ("pfet", vcm)):
            t = model.tables[kind]
            closed = t.at(unit["l_um"], on, 0.05, 0.0 if kind == "nfet" else corner.vdd - vcm)["cgg_w"]
            opened = t.at(unit["l_um"], 0.0, vcm, 0.0)["cgd_w"]
            total += (closed + opened) * unit["w_um"] * unit["fingers"]
        return units * total * 1e-15

    def network(self, corner, c_fb):
        key = (corner.name, round(c_fb * 1e18))
        if key not in self._nets:
            model = self.models[corner.name]
            c_vg = (self.inp.targets["route_pf"] * 1e-12 + model.ops["M1P"].cgg
                    + self.switch_capacitance(corner))
            r_mux = ladder_r_mux(self.ladder_data, corner.name)
            self._nets[key] = CachedNetwork(self.rec, model.r_u, r_on_b0=self.r_on.get(corner.name, 0.0),
                                      r_mux=r_mux, c_unit=unit_capacitance(self.rec.w, self.rec.l, corner.cap, self.kit),
                                      c_vg=c_vg, c_fb=c_fb)
        return self._nets[key]

    def evaluate(self, cc_side, rz_units, cfb_side):
        """Figures at every corner, and the reasons a candidate fails."""
        t = self.inp.targets
        cc, cfb = MIM_CA * cc_side ** 2, MIM_CA * cfb_side ** 2
        out, reasons = {}, []
        for c in self.corners:
            model = self.models[c.name]
            lp = loops(model, self.network(c, cfb), cc, rz_units * model.r_u)
            out[c.name] = lp
            if lp.dm.dc_gain_db < t["loop_gain_db"]:
                reasons.append(f"{c.name}: DC loop gain {lp.dm.dc_gain_db:.1f} dB below {t['loop_gain_db']:g} dB")
            for name, fig in (("DM", lp.dm), ("CM", lp.cm)):
                if fig.phase_margin_deg < t["phase_margin_deg"]:
                    reasons.append(f"{c.name}: {name} phase margin {fig.phase_margin_deg:.1f} deg "
                                   f"below {t['phase_margin_deg']:g} deg")
            if lp.gain_2k > t["gain_2k_lsb"]:
                reasons.append(f"{c.name}: gain at 2 kHz {lp.gain_2k:.3f} LSB past {t['gain_2k_lsb']:g} LSB")
        return out, reasons

    def check_bias(self):
        t = self.inp.targets
        worst = min((m.margins()[0] + (c,) for c, m in self.models.items()))
        if worst[0] < t["saturation_margin_v"]:
            raise TiaError(f"{worst[2]}: {worst[1]} has {worst[0] * 1e3:.0f} mV of VDS above VDSAT, "
                           f"less than the target of {t['saturation_margin_v'] * 1e3:.0f} mV")
        return worst

    def size(self):
        self.check_bias()
        comp = self.inp.compensation
        found = []
        best = None
        for cfb_side in side_list(*comp["cfb_side_um"]):
            for cc_side in side_list(*comp["cc_side_um"]):
                for rz in comp["rz_units"]:
                    figs, reasons = self.evaluate(cc_side, int(rz), cfb_side)
                    area = 2 * cc_side ** 2 + 2 * cfb_side ** 2
                    if not reasons:
                        found.append((area, cc_side, int(rz), cfb_side, figs))
                    elif best is None or len(reasons) < len(best[1]):
                        best = ((cc_side, rz, cfb_side), reasons)
        if not found:
            raise TiaError("no compensation meets the targets; the nearest, Cc "
                           f"{best[0][0]} um, Rz {best[0][1]} units, C_FB {best[0][2]} um, fails: "
                           + "; ".join(best[1][:4]))
        return min(found, key=lambda x: x[:4])


def ladder_r_mux(data, corner):
    table_ = data.get("inputs", {}).get("r_mux_by_corner")
    if not table_ or corner not in table_:
        raise TiaError(f"the ladder record gives no multiplexer R_on at {corner}")
    return float(table_[corner])


# ======================================================================
# Record
# ======================================================================
def _round(x, digits=6):
    return float(f"{x:.{digits}g}")


def record(sizer, choice):
    area, cc_side, rz, cfb_side, figs = choice
    inp = sizer.inp
    dev = lambda d: {"type": d.type, "l_um": d.l_um, "instances": d.instances, "role": d.role}
    corners = []
    for c in sizer.corners:
        model, lp = sizer.models[c.name], figs[c.name]
        ss = model.small_signal()
        corners.append({
            "corner": c.name,
            "r_u_ohm": _round(model.r_u),
            "nodes_v": {k: _round(v, 4) for k, v in model.nodes.items()},
            "devices": {op.name: {"id_ua": _round(op.id * 1e6), "gm_us": _round(op.gm * 1e6),
                                  "gds_ns": _round(op.gds * 1e9), "vgs_v": _round(op.vgs, 4),
                                  "vds_v": _round(op.vds, 4), "margin_v": _round(op.margin, 3)}
                        for op in model.ops.values()},
            "ota_gain_db": _round(ss["a1_db"] + 20 * math.log10(ss["gm2"] / ss["g_o"]), 4),
            "dm": {"dc_db": _round(lp.dm.dc_gain_db, 4), "crossover_hz": _round(lp.dm.crossover_hz, 4),
                   "pm_deg": _round(lp.dm.phase_margin_deg, 4)},
            "cm": {"dc_db": _round(lp.cm.dc_gain_db, 4), "crossover_hz": _round(lp.cm.crossover_hz, 4),
                   "pm_deg": _round(lp.cm.phase_margin_deg, 4)},
            "gain_2k_lsb": _round(lp.gain_2k, 4), "error_2k_lsb": _round(lp.error_2k, 4),
        })
    return {
        "generated": ("by hoytrim's amplifier sizer (hoytrim/tia.py, make size) from design/tia.inputs.toml, "
                      "design/ladder.json, design/switches.json, the gm/ID tables and "
                      "signoff/trimamp.limits.toml; do not edit"),
        "about": ("Folded cascode with an NMOS input pair, common-source outputs, Miller Cc with Rz, "
                  "and a CMFB of two degenerated pairs that steers part of each folding source. "
                  "Every transistor is whole instances 5 um wide; resistors are units of the "
                  "ladder record's res_xhigh_po; Cc and C_FB are cap_mim_m3_1 squares. Figures "
                  "are predictions from the gm/ID tables and the network's AC model, R_U as "
                  "ngspice runs the kit."),
        "inputs": {"targets": inp.targets, "currents": inp.currents},
        "ota": {k: dev(v) for k, v in sizer.ota.items()},
        "cmfb": {k: dev(v) for k, v in sizer.cmfb.items()},
        "resistors": {"unit": {"w_um": sizer.rec.w, "l_um": sizer.rec.l},
                      "pcas": sizer.units, "ncas": sizer.units, "rz": rz,
                      "degeneration": int(inp.sizes["cmfb_degeneration"])},
        "caps": {"cc": {"w_um": cc_side, "l_um": cc_side}, "cfb": {"w_um": cfb_side, "l_um": cfb_side}},
        "ibias_ua": inp.currents["ibias_ua"],
        "predicted": {
            "supply_ua": _round(sizer.supply),
            "worst": {
                "loop_gain_db": _round(min(x["dm"]["dc_db"] for x in corners), 4),
                "pm_dm_deg": _round(min(x["dm"]["pm_deg"] for x in corners), 4),
                "pm_cm_deg": _round(min(x["cm"]["pm_deg"] for x in corners), 4),
                "gain_2k_lsb": _round(max(x["gain_2k_lsb"] for x in corners), 4),
                "margin_v": _round(sizer.check_bias()[0], 3),
            },
            "corners": corners,
        },
    }


def load(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise TiaError(f"amplifier record not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise TiaError(f"{path} is not valid JSON: {err}") from None
    for key in ("ota", "cmfb", "resistors", "caps", "predicted"):
        if key not in data:
            raise TiaError(f"{path} lacks {key}")
    return data


# ======================================================================
# Command line
# ======================================================================
def main(argv=None):
    ap = argparse.ArgumentParser(description="size the amplifier of trimamp")
    ap.add_argument("--inputs", default=str(INPUTS))
    ap.add_argument("--ladder", default=str(ladder.RECORD))
    ap.add_argument("--switches", default=str(switches.RECORD))
    ap.add_argument("--limits", default=str(LIMITS))
    ap.add_argument("--out", default=str(RECORD))
    args = ap.parse_args(argv)
    try:
        inp = load_inputs(args.inputs)
        rec = ladder.load(args.ladder)
        data = json.loads(Path(args.ladder).read_text())
        sw = json.loads(Path(args.switches).read_text())
        sizer = Sizer(inp, rec, data, sw, limits=args.limits)
        choice = sizer.size()
    except (TiaError, KitError, NetworkError, ladder.RecordError, OSError, json.JSONDecodeError) as err:
        print(f"tia: {err}", file=sys.stderr)
        return 1
    data = record(sizer, choice)
    Path(args.out).write_text(json.dumps(data, indent=2) + "\n")
    w = data["predicted"]["worst"]
    print(f"tia: Cc {choice[1]} um square, Rz {choice[2]} units, C_FB {choice[3]} um square; "
          f"supply {sizer.supply:g} uA; worst loop gain {w['loop_gain_db']} dB, PM DM {w['pm_dm_deg']} deg, "
          f"PM CM {w['pm_cm_deg']} deg, 2 kHz {w['gain_2k_lsb']} LSB, margin {w['margin_v']} V -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
