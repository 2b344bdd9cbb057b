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
FREQS  = np.logspace(-1, 8, 361)              # Hz, loop-gain grid of the prediction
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
    "targets":  ("loop_gain_db", "phase_margin_deg", "phase_margin_allowance_deg", "crossover_max_hz",
                 "gain_2k_lsb", "saturation_margin_v",
                 "supply_ua", "load_pf", "route_pf"),
    "currents": ("ibias_ua", "unit_ua", "tail_ua", "sink_ua", "out_ua", "bias_branch_ua",
                 "cmfb_tail_ua", "steered_share"),
    "lengths":  ("nmos_mirror", "pmos_mirror", "pair", "pmos_cascode", "nmos_cascode", "out", "cmfb_pair"),
    "sizes":    ("pair_instances", "out_instances", "pcas_instances", "pcas_diode_instances",
                 "fold_vds_v", "sink_vds_v", "cmfb_pair_instances", "cmfb_degeneration"),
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
    for key in ("pair_instances", "out_instances", "pcas_instances", "pcas_diode_instances", "cmfb_pair_instances",
                "cmfb_degeneration"):
        if s[key] != int(s[key]):
            raise TiaError(f"[sizes] {key} must be a whole number")
    n = lambda t, length, count, role: Device(t, length, int(count), role)
    ota = {
        "ref":          n("nfet", l["nmos_mirror"], whole(c["ibias_ua"] / unit, "the reference"), "reference diode on ibias"),
        "bias_sink":    n("nfet", l["nmos_mirror"], whole(c["bias_branch_ua"] / unit, "a bias branch"), "sink of a bias branch"),
        "bias_p":       n("pfet", l["pmos_mirror"], whole(c["bias_branch_ua"] / unit, "a bias branch"), "PMOS diode and source of the bias line"),
        "bias_pcas":    n("pfet", l["pmos_cascode"], s["pcas_diode_instances"], "diode of the PMOS cascode gate"),
        "bias_ncas":    n("nfet", l["nmos_cascode"], whole(c["bias_branch_ua"] / unit, "a bias branch"), "diode of the NMOS cascode gate"),
        "tail":         n("nfet", l["nmos_mirror"], whole(c["tail_ua"] / unit, "the tail"), "tail of the input pair"),
        "pair":         n("nfet", l["pair"], s["pair_instances"], "input pair, each side"),
        "fold_fixed":   n("pfet", l["pmos_mirror"], fold_units - steered, "folding source on pbias, each side"),
        "fold_steered": n("pfet", l["pmos_mirror"], steered, "folding source on the CMFB, each side"),
        "pcas":         n("pfet", l["pmos_cascode"], s["pcas_instances"], "PMOS cascode, each side"),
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
    """Units of Rpc and Rnc: the folding sources' and the sinks' VDS at tt."""
    out = {}
    for side, key in (("pcas", "fold_vds_v"), ("ncas", "sink_vds_v")):
        out[side] = round(inp.sizes[key] / (inp.currents["bias_branch_ua"] * 1e-6 * r_u))
        if out[side] < 1:
            raise TiaError(f"[sizes] {key} needs less than one resistor unit")
    return out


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
    gds:    float = 0.0  # channel
    gsub:   float = 0.0  # impact ionization, drain to bulk
    cgg:    float = 0.0  # F
    cgd:    float = 0.0  # F
    cgs:    float = 0.0  # F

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
                            gds=point["gds_id"] * current, gsub=point["gsub_id"] * current, cgg=point["cgg_w"] * width * 1e-15,
                            cgd=point["cgd_w"] * width * 1e-15, cgs=point["cgs_w"] * width * 1e-15)

    def _diode(self, dev, current, vsb=0.0):
        v = 0.6
        for _ in range(4):
            v = self._vgs(dev, current, v, vsb)
        return v

    def _solve(self):
        c, o, m = self.inp.currents, self.ota, self.cmfb
        vdd, vcm = self.corner.vdd, self.corner.vdd / 2
        ua = 1e-6
        ib = c["ibias_ua"] * ua
        half, sink, out = c["tail_ua"] / 2 * ua, c["sink_ua"] * ua, c["out_ua"] * ua
        unit = c["unit_ua"] * ua
        steered = o["fold_steered"].instances * unit
        fixed = o["fold_fixed"].instances * unit

        # bias lines, each branch at its mirror's own VDS: the drops across
        # Rpc and Rnc follow the branch currents
        v_ref = self._diode(o["ref"], ib)
        pbias, pcas, ncas = vdd - 0.8, 0.3, vdd / 2
        for _ in range(3):
            b_p = self._current(o["bias_sink"], v_ref, pbias)
            sg_p = self._diode(o["bias_p"], b_p)
            pbias = vdd - sg_p
        for _ in range(3):
            b_pc = self._current(o["bias_sink"], v_ref, pcas)
            drop = b_pc * self.units["pcas"] * self.r_u
            sg_pc = self._diode(o["bias_pcas"], b_pc, vsb=drop)
            pcas = vdd - drop - sg_pc
        for _ in range(3):
            b_nc = self._current(o["bias_p"], sg_p, vdd - ncas)
            drop_n = b_nc * self.units["ncas"] * self.r_u
            gs_nc = self._diode(o["bias_ncas"], b_nc, vsb=drop_n)
            ncas = drop_n + gs_nc
        sp = drop_n
        x = self._vgs(o["out"], out, vcm, 0.0)

        # The folding node sits one cascode VSG above pcas. A diode denser
        # than the cascode adds the difference of their VSG to I_b Rpc.
        fp = vdd - drop
        for _ in range(4):
            fp = pcas + self._vgs(o["pcas"], sink, fp - x, vdd - fp)

        # input pair, CMFB
        tail = vcm - 0.55
        for _ in range(4):
            tail = vcm - self._vgs(o["pair"], half, fp - tail, tail)
        sg_s = self._diode(o["fold_steered"], steered)
        cmc = vdd - sg_s
        i_mc = c["cmfb_tail_ua"] / 2 * ua
        s_mc = vcm - 0.5
        for _ in range(4):
            s_mc = vcm - self._vgs(m["pair"], i_mc, cmc - s_mc, s_mc)
        t_mc = s_mc
        sg_d = self._diode(m["load"], 2 * i_mc)
        self.nodes = {"ibias": v_ref, "pbias": pbias, "pcas": pcas, "ncas": ncas, "fp": fp, "sp": sp,
                      "tail": tail, "xp": x, "cmc": cmc, "outp": vcm, "vgp": vcm, "cmfb_tail": t_mc,
                      "pcs": vdd - drop, "ncs": drop_n, "cmr": vdd - sg_d}
        self.cm_error = self._cm_error(v_ref, sg_p, fp, tail, sp, t_mc, s_mc, cmc)

        add = self._add
        add("MB0", "ref", o["ref"], ib, v_ref, v_ref, 0.0)
        add("MBN1", "bias_sink", o["bias_sink"], b_p, v_ref, pbias, 0.0)
        add("MBP", "bias_p", o["bias_p"], b_p, sg_p, sg_p, 0.0)
        add("MBN2", "bias_sink", o["bias_sink"], b_pc, v_ref, pcas, 0.0)
        add("MBPC", "bias_pcas", o["bias_pcas"], b_pc, sg_pc, sg_pc, drop)
        add("MBP2", "bias_p", o["bias_p"], b_nc, sg_p, vdd - ncas, 0.0)
        add("MBNC", "bias_ncas", o["bias_ncas"], b_nc, gs_nc, gs_nc, drop_n)
        add("MT", "tail", o["tail"], 2 * half, v_ref, tail, 0.0)
        add("M1P", "pair", o["pair"], half, vcm - tail, fp - tail, tail)
        add("MFP", "fold_fixed", o["fold_fixed"], fixed, sg_p, vdd - fp, 0.0)
        add("MSP", "fold_steered", o["fold_steered"], steered, sg_s, vdd - fp, 0.0)
        add("MPCP", "pcas", o["pcas"], sink, fp - pcas, fp - x, vdd - fp)
        add("MNCP", "ncas", o["ncas"], sink, ncas - sp, x - sp, sp)
        add("MKP", "sink", o["sink"], sink, v_ref, sp, 0.0)
        add("MOP", "out", o["out"], out, x, vcm, 0.0)
        add("MLP", "out_load", o["out_load"], out, sg_p, vdd - vcm, 0.0)
        add("MCT1A", "tail", m["tail"], i_mc, v_ref, t_mc, 0.0)
        add("MC1", "pair", m["pair"], i_mc, vcm - s_mc, cmc - s_mc, s_mc)
        add("MCD1", "load", m["load"], 2 * i_mc, sg_d, sg_d, 0.0)

    def _current(self, dev, vgs, vds, vsb=0.0):
        """Current of a whole group at its terminal voltages, from the tables."""
        t = self.tables[dev.type]
        point = t.at(dev.l_um, vgs, min(max(vds, 0.05), 1.8), min(max(vsb, 0.0), 1.2))
        return point["id_w"] * dev.instances * WIDTH

    def _cm_error(self, v_ref, sg_p, fp, tail, sp, t_mc, s_mc, cmc):
        """Output common mode less vcm (V), from the mirrors' currents at their own VDS.

        The CMFB settles where the steered sources carry what the folding node
        needs beside the fixed share; the diode load's current at that cmc,
        against the two CMFB tails, sets the pairs' imbalance and so the
        output common mode through the degenerated pairs."""
        o, m, vdd = self.ota, self.cmfb, self.corner.vdd
        pair_half = self._current(o["tail"], v_ref, tail) / 2
        sink = self._current(o["sink"], v_ref, sp)
        fixed = self._current(o["fold_fixed"], sg_p, vdd - fp)
        steered = pair_half + sink - fixed
        if steered <= 0:
            raise TiaError(f"{self.corner.name}: the fixed folding share alone carries the folding node's current")
        sg_s = self._vgs(o["fold_steered"], steered, vdd - fp, 0.0)
        load = self._current(m["load"], sg_s, sg_s)
        tail_mc = self._current(m["tail"], v_ref, t_mc)
        point = self.tables["nfet"].at(m["pair"].l_um, self.corner.vdd / 2 - s_mc,
                                       min(max(cmc - s_mc, 0.05), 1.8), min(max(s_mc, 0.0), 1.2))
        gm = point["gm_id"] * tail_mc
        r_d = self.inp.sizes["cmfb_degeneration"] * self.r_u
        return (load / 2 - tail_mc) * (r_d + 2 / gm)

    def node_voltages(self, rz):
        """Every node of ota and cmfb, by the names the cells' netlists give them.

        Ports are named as trimamp's nets (outp, vgp, cmc, ibias); inner
        nodes as ota.<node> and cmfb.<node>. Resistor chains carry their
        current in equal steps; Rz and the CMFB's degeneration carry none."""
        v, vdd = self.nodes, self.corner.vdd
        r = {"pcas": self.units["pcas"], "ncas": self.units["ncas"], "rz": rz,
             "degeneration": int(self.inp.sizes["cmfb_degeneration"])}
        out_cm = v["outp"] + self.cm_error
        out = {"outp": out_cm, "outn": out_cm, "vgp": v["vgp"], "vgn": v["vgp"], "cmc": v["cmc"],
               "ibias": v["ibias"]}
        ota = {"pbias": v["pbias"], "pcs": v["pcs"], "pcas": v["pcas"], "ncas": v["ncas"], "ncs": v["ncs"],
               "tail": v["tail"], "fp": v["fp"], "fn": v["fp"], "xp": v["xp"], "xn": v["xp"],
               "sp": v["sp"], "sn": v["sp"], "zp": v["xp"], "zn": v["xp"]}
        for i in range(1, r["pcas"]):
            ota[f"pc_{i}"] = vdd - (vdd - v["pcs"]) * i / r["pcas"]
        for i in range(1, r["ncas"]):
            ota[f"nc_{i}"] = v["ncs"] * (1 - i / r["ncas"])
        for side in ("zp", "zn"):
            for i in range(1, r["rz"]):
                ota[f"{side}_{i}"] = v["xp"]
        cmfb = {"cmr": v["cmr"], "t1a": v["cmfb_tail"], "t1b": v["cmfb_tail"], "t2a": v["cmfb_tail"],
                "t2b": v["cmfb_tail"]}
        for side in ("d1", "d2"):
            for i in range(1, r["degeneration"]):
                cmfb[f"{side}_{i}"] = v["cmfb_tail"]
        out.update({f"ota.{k}": x for k, x in ota.items()})
        out.update({f"cmfb.{k}": x for k, x in cmfb.items()})
        return out

    # ------------------------------------------------------------------
    def margins(self):
        """(margin, group) of every group, least first."""
        return sorted((op.margin, op.name) for op in self.ops.values())

    def small_signal(self):
        """Small-signal figures of one side: the folding node fp, the first-stage
        node x behind the PMOS cascode, and the output. g_x is x's conductance
        at DC with fp folded in, for the record and the hand checks."""
        p = self.ops
        g_fp = sum(p[k].gds + p[k].gsub for k in ("MFP", "MSP", "M1P"))
        c_fp = p["MFP"].cgd + p["MSP"].cgd + p["M1P"].cgd + p["MPCP"].cgs
        g_sp = p["MKP"].gds + p["MKP"].gsub
        g_n = p["MNCP"].gds * g_sp / p["MNCP"].gm + p["MNCP"].gsub
        gm_c, gds_c, gsub_c = p["MPCP"].gm, p["MPCP"].gds, p["MPCP"].gsub
        g_x = gds_c * g_fp / (gm_c + gds_c + g_fp) + gsub_c + g_n
        c_x = p["MOP"].cgg + p["MPCP"].cgd + p["MNCP"].cgd
        g_o = p["MOP"].gds + p["MOP"].gsub + p["MLP"].gds + p["MLP"].gsub
        c_o = self.inp.targets["load_pf"] * 1e-12 + p["MOP"].cgd + p["MLP"].cgd + p["MC1"].cgg
        return {"gm1": p["M1P"].gm, "g_fp": g_fp, "c_fp": c_fp, "gm_c": gm_c, "gds_c": gds_c,
                "gsub_c": gsub_c, "g_n": g_n, "g_x": g_x, "c_x": c_x, "gm2": p["MOP"].gm, "g_o": g_o,
                "c_o": c_o, "a1_db": 20 * math.log10(p["M1P"].gm / g_x)}

    def cm_path(self):
        """Transconductance from the output CM to the current into fp, and the cmc pole."""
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
    """v(out) for +1 A drawn from the folding node fp (DM: gm1 v(vg)), loaded by
    y_load. Nodes fp, x (behind the PMOS cascode), z (between Rz and Cc), out."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    y = np.zeros((len(s), 4, 4), dtype=complex)
    y[:, 0, 0] = ss["g_fp"] + s * ss["c_fp"] + ss["gm_c"] + ss["gds_c"]
    y[:, 0, 1] = -ss["gds_c"]
    y[:, 1, 0] = -(ss["gm_c"] + ss["gds_c"])
    y[:, 1, 1] = ss["gds_c"] + ss["gsub_c"] + ss["g_n"] + s * ss["c_x"] + 1 / rz
    y[:, 1, 2] = y[:, 2, 1] = -1 / rz
    y[:, 2, 2] = 1 / rz + s * cc
    y[:, 2, 3] = y[:, 3, 2] = -s * cc
    y[:, 3, 1] = ss["gm2"]
    y[:, 3, 3] = ss["g_o"] + s * ss["c_o"] + s * cc + np.asarray(y_load)
    drive = np.zeros((len(s), 4, 1), dtype=complex)
    drive[:, 0, 0] = -1.0
    return np.linalg.solve(y, drive)[:, 3, 0]


@dataclass
class Loops:
    dm:       probe.Figures
    cm:       probe.Figures
    gain_2k:  float          # LSB, | |G(2 kHz)| - G(DC) |
    error_2k: float          # LSB, |G(2 kHz) - G(DC)|
    dc_gain:  float          # closed-loop gain at DC, 1.1 code
    dm_zero:  probe.Figures  # D = 0
    cm_zero:  probe.Figures

    @property
    def pm_dm(self):
        return min(self.dm.phase_margin_deg, self.dm_zero.phase_margin_deg)

    @property
    def pm_cm(self):
        return min(self.cm.phase_margin_deg, self.cm_zero.phase_margin_deg)


def loop_figures(model, ss, net, code, cc, rz, freqs=FREQS):
    """DM and CM loop figures at one code; ss: the model's small-signal figures."""
    beta, y_load = net.cached(freqs, *CODES[code])
    a = amplifier(ss, cc, rz, y_load, freqs)
    g_cm, g_d, c_cmc = model.cm_path()
    s = 2j * math.pi * np.asarray(freqs)
    try:
        return (probe.figures(freqs, ss["gm1"] * a * beta),
                probe.figures(freqs, g_cm / (1 + s * c_cmc / g_d) * a))
    except probe.ProbeError as err:
        raise TiaError(f"{model.corner.name}: the predicted loop at the code {code}: {err}") from None


def loops(model, net, cc, rz, net_zero=None, freqs=FREQS):
    """Loops at the 1.1 code and at D = 0 (net_zero: the network with D = 0's
    switch capacitance), and the closed-loop gain at DC and 2 kHz."""
    ss = model.small_signal()
    mag, sign = CODES["high"]
    dm, cm = loop_figures(model, ss, net, "high", cc, rz, freqs)
    dm_zero, cm_zero = loop_figures(model, ss, net_zero or net, "zero", cc, rz, freqs)

    # closed-loop gain at DC and 2 kHz
    f2 = np.array([freqs[0], F_2K])
    a2 = ss["gm1"] * amplifier(ss, cc, rz, net.cached(f2, mag, sign)[1], f2)
    g = net.gain(f2, mag, sign, aol=a2)
    g_low = net.gain(f2[:1], *CODES["low"], aol=a2[:1])
    lsb = (g[0].real - g_low[0].real) / (2 ** (ladder.BITS + 1) - 1)
    return Loops(dm, cm, abs(abs(g[1]) - g[0].real) / lsb, abs(g[1] - g[0]) / lsb, g[0].real, dm_zero, cm_zero)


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
COLUMNS = ("kit", "card")      # R_U as the kit is installed, by the model card


class Sizer:
    """The amplifier at every corner in both columns of R_U (plan, item 4):
    as ngspice runs the kit (kit) and by the model card's tc1 and tc2 (card)."""

    def __init__(self, inp, rec, ladder_data, sw, kit=None, limits=LIMITS, columns=COLUMNS):
        self.inp, self.rec, self.sw = inp, rec, sw
        self.ladder_data = ladder_data
        self.kit = kit or Kit()
        self.card = self.kit.xhigh_po_card()
        self.corners = kit_corners(limits)
        self.ota, self.cmfb = devices(inp)
        self.supply = check_supply(inp)
        r_u_tt = self.card.resistance(rec.w, rec.l)
        self.units = resistor_units(inp, r_u_tt)
        self.r_on = {row["corner"]: row["r_on_b0_ohm"] for row in sw["predicted"]["corners"]}
        self._nets = {}
        self.columns = {col: {c.name: CornerModel(inp, self.ota, self.cmfb, c, self.r_u(c, col), self.units, rec)
                              for c in self.corners} for col in columns}
        self.models = self.columns[columns[0]]

    def r_u(self, corner, column="kit"):
        """R_U at a corner: as ngspice runs the kit, or by the model card's tc1 and tc2."""
        return self.card.resistance(self.rec.w, self.rec.l, corner.res,
                                    corner.temp if column == "card" else None)

    def switch_capacitance(self, corner, column="kit", code="high"):
        """Capacitance the leg switches hang on a virtual ground, from the tables.
        At the end codes every leg is on: its gate to vg closed (both channels)
        and its gate to vcm open (overlaps on the leg side). At D = 0 only the
        half-LSB leg's gate is closed; every other leg's gate to vg is open and
        hangs its overlap on vg."""
        unit = self.sw["unit"]
        legs = self.sw["leg_units"]
        bits = sum(legs[f"b{i}"] for i in range(ladder.BITS))
        on_units = bits + legs["half"] if code != "zero" else legs["half"]
        off_units = 0 if code != "zero" else bits
        model = self.columns[column][corner.name]
        vcm = corner.vdd / 2
        closed = opened = 0.0
        for kind, on in (("nfet", corner.vdd - vcm), ("pfet", vcm)):
            t = model.tables[kind]
            closed += t.at(unit["l_um"], on, 0.05, 0.0 if kind == "nfet" else corner.vdd - vcm)["cgg_w"]
            opened += t.at(unit["l_um"], 0.0, vcm, 0.0)["cgd_w"]
        width = unit["w_um"] * unit["fingers"]
        return (on_units * (closed + opened) + off_units * opened) * width * 1e-15

    def network(self, corner, c_fb, column="kit", code="high"):
        key = (column, corner.name, round(c_fb * 1e18), code == "zero")
        if key not in self._nets:
            model = self.columns[column][corner.name]
            c_vg = (self.inp.targets["route_pf"] * 1e-12 + model.ops["M1P"].cgg
                    + self.switch_capacitance(corner, column, code))
            r_mux = ladder_r_mux(self.ladder_data, corner.name)
            self._nets[key] = CachedNetwork(self.rec, model.r_u, r_on_b0=self.r_on.get(corner.name, 0.0),
                                      r_mux=r_mux, c_unit=unit_capacitance(self.rec.w, self.rec.l, corner.cap, self.kit),
                                      c_vg=c_vg, c_fb=c_fb)
        return self._nets[key]

    def evaluate(self, cc_side, rz_units, cfb_side):
        """Figures at every corner of each column, and the reasons a candidate fails."""
        t = self.inp.targets
        cc, cfb = MIM_CA * cc_side ** 2, MIM_CA * cfb_side ** 2
        out, reasons = {}, []
        for col, models in self.columns.items():
            out[col] = {}
            for c in self.corners:
                model = models[c.name]
                lp = loops(model, self.network(c, cfb, col), cc, rz_units * model.r_u,
                           self.network(c, cfb, col, "zero"))
                out[col][c.name] = lp
                where = c.name + ("" if col == "kit" else ", R_U by the model card")
                if lp.dm.dc_gain_db < t["loop_gain_db"]:
                    reasons.append(f"{where}: DC loop gain {lp.dm.dc_gain_db:.1f} dB below {t['loop_gain_db']:g} dB")
                least_pm = t["phase_margin_deg"] + t["phase_margin_allowance_deg"]
                for name, pm in (("DM", lp.pm_dm), ("CM", lp.pm_cm)):
                    if pm < least_pm:
                        reasons.append(f"{where}: {name} phase margin {pm:.1f} deg below "
                                       f"{t['phase_margin_deg']:g} deg and the allowance of "
                                       f"{t['phase_margin_allowance_deg']:g} deg")
                for name, fig in (("DM", lp.dm), ("DM at D = 0", lp.dm_zero), ("CM", lp.cm),
                                  ("CM at D = 0", lp.cm_zero)):
                    if fig.crossover_hz > t["crossover_max_hz"]:
                        reasons.append(f"{where}: {name} crossover {fig.crossover_hz / 1e6:.2f} MHz past "
                                       f"the model's range of {t['crossover_max_hz'] / 1e6:g} MHz")
                if lp.gain_2k > t["gain_2k_lsb"]:
                    reasons.append(f"{where}: gain at 2 kHz {lp.gain_2k:.3f} LSB past {t['gain_2k_lsb']:g} LSB")
        return out, reasons

    def check_bias(self):
        t = self.inp.targets
        worst = min(m.margins()[0] + (c + ("" if col == "kit" else ", R_U by the model card"),)
                    for col, models in self.columns.items() for c, m in models.items())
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


def corner_row(model, lp, rz):
    """One corner's predicted operating point and loops, as the record keeps them."""
    ss = model.small_signal()
    return {
        "corner": model.corner.name,
        "r_u_ohm": _round(model.r_u),
        "cm_error_mv": _round(model.cm_error * 1e3, 3),
        "nodes_v": {k: _round(v, 4) for k, v in model.node_voltages(rz).items()},
        "devices": {op.name: {"id_ua": _round(op.id * 1e6), "gm_us": _round(op.gm * 1e6),
                              "gds_ns": _round(op.gds * 1e9), "gsub_ns": _round(op.gsub * 1e9),
                              "vgs_v": _round(op.vgs, 4), "vds_v": _round(op.vds, 4),
                              "margin_v": _round(op.margin, 3)}
                    for op in model.ops.values()},
        "first_stage_db": _round(ss["a1_db"], 4),
        "ota_gain_db": _round(ss["a1_db"] + 20 * math.log10(ss["gm2"] / ss["g_o"]), 4),
        "dm": {"dc_db": _round(lp.dm.dc_gain_db, 4), "crossover_hz": _round(lp.dm.crossover_hz, 4),
               "pm_deg": _round(lp.dm.phase_margin_deg, 4)},
        "cm": {"dc_db": _round(lp.cm.dc_gain_db, 4), "crossover_hz": _round(lp.cm.crossover_hz, 4),
               "pm_deg": _round(lp.cm.phase_margin_deg, 4)},
        "zero": {"dm": {"crossover_hz": _round(lp.dm_zero.crossover_hz, 4),
                        "pm_deg": _round(lp.dm_zero.phase_margin_deg, 4)},
                 "cm": {"crossover_hz": _round(lp.cm_zero.crossover_hz, 4),
                        "pm_deg": _round(lp.cm_zero.phase_margin_deg, 4)}},
        "pm_dm_deg": _round(lp.pm_dm, 4), "pm_cm_deg": _round(lp.pm_cm, 4),
        "gain_2k_lsb": _round(lp.gain_2k, 4), "error_2k_lsb": _round(lp.error_2k, 4),
    }


def record(sizer, choice):
    area, cc_side, rz, cfb_side, figs = choice
    inp = sizer.inp
    dev = lambda d: {"type": d.type, "l_um": d.l_um, "instances": d.instances, "role": d.role}
    rows = {col: [corner_row(models[c.name], figs[col][c.name], rz) for c in sizer.corners]
            for col, models in sizer.columns.items()}
    every = [(x, col) for col, r in rows.items() for x in r]

    def least(key):
        value, corner, col = min((key(x), x["corner"], col) for x, col in every)
        return {"value": _round(value, 4), "corner": corner, "r_u": col}

    return {
        "generated": ("by hoytrim's amplifier sizer (hoytrim/tia.py, make size) from design/tia.inputs.toml, "
                      "design/ladder.json, design/switches.json, the gm/ID tables and "
                      "signoff/trimamp.limits.toml; do not edit"),
        "about": ("Folded cascode with an NMOS input pair, common-source outputs, Miller Cc with Rz, "
                  "and a CMFB of two degenerated pairs that steers part of each folding source. "
                  "Every transistor is whole instances 5 um wide; resistors are units of the "
                  "ladder record's res_xhigh_po; Cc and C_FB are cap_mim_m3_1 squares. Figures "
                  "are predictions from the gm/ID tables (the kit in its own mode, hsa, with the "
                  "substrate current's conductance) and the network's AC model; corners with R_U "
                  "as ngspice runs the kit, corners_card with R_U by the model card's tc1 and tc2."),
        "inputs": {"targets": inp.targets, "currents": inp.currents, "lengths": inp.lengths,
                   "sizes": inp.sizes},
        "ota": {k: dev(v) for k, v in sizer.ota.items()},
        "cmfb": {k: dev(v) for k, v in sizer.cmfb.items()},
        "resistors": {"unit": {"w_um": sizer.rec.w, "l_um": sizer.rec.l},
                      "pcas": sizer.units["pcas"], "ncas": sizer.units["ncas"], "rz": rz,
                      "degeneration": int(inp.sizes["cmfb_degeneration"])},
        "caps": {"cc": {"w_um": cc_side, "l_um": cc_side}, "cfb": {"w_um": cfb_side, "l_um": cfb_side}},
        "ibias_ua": inp.currents["ibias_ua"],
        "predicted": {
            "supply_ua": _round(sizer.supply),
            "worst": {
                "loop_gain_db": least(lambda x: x["dm"]["dc_db"])["value"],
                "pm_dm_deg": least(lambda x: x["pm_dm_deg"])["value"],
                "pm_cm_deg": least(lambda x: x["pm_cm_deg"])["value"],
                "gain_2k_lsb": _round(max(x["gain_2k_lsb"] for x, _ in every), 4),
                "margin_v": _round(sizer.check_bias()[0], 3),
                "cm_error_mv": _round(max((x["cm_error_mv"] for x, _ in every), key=abs), 3),
            },
            "where": {"loop_gain_db": least(lambda x: x["dm"]["dc_db"]),
                      "pm_dm_deg": least(lambda x: x["pm_dm_deg"]),
                      "pm_cm_deg": least(lambda x: x["pm_cm_deg"])},
            "corners": rows["kit"],
            **({"corners_card": rows["card"]} if "card" in rows else {}),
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
