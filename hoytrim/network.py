# ----------------------------------------------------------------------
# network.py: AC model of trimamp's feedback network
# ----------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from hoytrim import ROOT, ladder, netlist, spice
from hoytrim.kit import RESCAP, Kit, KitError, corners

GRID      = 0.005                            # um, drawing grid of a unit's length
PORTS     = ("out", "vg", "in", "other")     # ports of the side's admittance matrix
GROUND    = "vcm"                            # AC ground of the side, with the substrate
UNITS     = ("n", "f", "k", "ladder")        # groups made of res_xhigh_po units
EXTRACTED = ROOT / "build" / "signoff" / "trimamp" / "netlists" / "rarray.spice"
RUNS      = ROOT / "build" / "runs" / "network"

# benches
BETA_RAW   = "beta.raw"
CAP_RAW    = "cap.raw"
SWEEP      = "dec 10 1e3 1e7"               # ac sweep of the beta bench
CAP_FREQ   = 1e3                            # Hz, the port-capacitance bench
SHOWN      = (1e4, 1e5, 1e6, 1e7)           # Hz, rows of the printed beta table
C_FB_SHOWN = (0.0, 1e-12)                   # F

# side a's ports of the array and their names in the side's own nets
SIDE_A = {"inp": "in", "vgp": "vg", "fbp": "out", "ka": "kin",
          **{f"la{i}": f"l{i}" for i in range(ladder.BITS)}, "lah": "lh", "lat": "lt"}
LEGS   = tuple(f"la{i}" for i in range(ladder.BITS - 1, -1, -1)) + ("lah", "lat")


class NetworkError(ValueError):
    """Inputs that the AC model or its benches cannot use."""


# ======================================================================
# Unit capacitance
# ======================================================================
NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def _search(pattern, text, path, what):
    m = re.search(pattern, text)
    if not m:
        raise KitError(f"kit file {path} does not give {what}")
    return [float(x) for x in m.groups()]


def _block(path, start, end):
    if not path.is_file():
        raise KitError(f"kit file not found: {path}")
    text = path.read_text()
    i = text.find(start)
    j = text.find(end, i)
    if i < 0 or j < 0:
        raise KitError(f"kit file {path} holds no {start.split()[-1]} subcircuit")
    return text[i:j]


@lru_cache(maxsize=4)
def _cap_terms(folder):
    """Terms of the body capacitance of res_xhigh_po in the kit's folder continuous."""
    folder = Path(folder)

    # both ends of the resistor: the p2ps capacitor over weff x (l + extra), m each
    path = folder / "models_resistors.spice"
    card = _block(path, ".subckt  sky130_fd_pr__res_xhigh_po ", ".ends sky130_fd_pr__res_xhigh_po")
    ends = []
    for end in ("r0", "r1"):
        ends.append(_search(rf"\n\s*xc\d\s+{end}\s+sub\s+sky130_fd_pr__model__parasitic__cap_p2ps\s+"
                            rf"w\s*=\s*\{{weff\}}\s+l\s*=\s*\{{l\+{NUMBER}\}}\s+m\s*=\s*{NUMBER}",
                            card, path, f"the body capacitor at {end}"))
    if ends[0] != ends[1]:
        raise KitError(f"kit file {path}: the body capacitors of r0 and r1 differ ({ends})")
    extra, share = ends[0]

    # capacitance per area
    path = folder / "models_capacitors.spice"
    cap = _block(path, ".subckt  sky130_fd_pr__model__parasitic__cap_p2ps ",
                 ".ends sky130_fd_pr__model__parasitic__cap_p2ps")
    area, = _search(r"crpf_precision\s*=\s*" + NUMBER, cap, path, "crpf_precision")
    if not re.search(r"c\s*=\s*\{l\*w\*crpf_precision\*1e-12\*sw_fox_poly_cap\}", cap):
        raise KitError(f"kit file {path} does not give c = l w crpf_precision sw_fox_poly_cap")

    # corner factor of each cap corner
    factor = {}
    for corner, name in RESCAP.items():
        path = folder / f"parameters_cap_{name}.spice"
        if not path.is_file():
            raise KitError(f"kit file not found: {path}")
        base, step = _search(r"sw_fox_poly_cap\s*=\s*\{" + NUMBER + r"\+corner_factor\*" + NUMBER,
                             path.read_text(), path, "sw_fox_poly_cap")
        factor[corner] = base + step
    return extra, share, area * 1e-12, factor


def unit_capacitance(w, l, cap="typical", kit=None):
    """Body capacitance of one res_xhigh_po unit to the substrate, in F.

    The kit places share = 0.5 of 0.106 fF/um2 x weff x (l + 2.08 um) at each
    end (weff = w - 0.056 um), scaled by the cap corner's sw_fox_poly_cap."""
    kit = kit or Kit()
    extra, share, area, factor = _cap_terms(str(kit.models.parent / "continuous"))
    if cap not in factor:
        raise KitError(f"cap corner '{cap}' is not one of {', '.join(factor)}")
    weff = w - kit.xhigh_po_card().w_cut
    return 2 * share * weff * (l + extra) * area * factor[cap]


# ======================================================================
# R_U over temperature
# ======================================================================
def _temperature(temp):
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise NetworkError(f"temperature must be a number in C, not {temp!r}")
    return float(temp)


def _heads(card, w, res, temp=None):
    """Both heads of one unit, in ohm, flat (temp None) or by their tc1 and tc2."""
    heads = 2 * card.head_ohm / (w - card.w_cut + card.head_w) * card.head[res]
    if temp is not None:
        dt = temp - card.tnom
        heads *= 1 + card.tc1_head * dt + card.tc2_head * dt * dt
    return heads


def ngspice_resistance(card, w, l, res, temp):
    """Resistance of one unit as ngspice runs the kit at temp, in ohm: the
    body flat over temperature, the heads by their tc1 and tc2.

    The body's value is an expression of its node voltages, and ngspice
    applies no tc1 or tc2 to it. The heads' values are constant, and their
    model's tc1 and tc2 apply: 15.5 ohm less at 125 C."""
    temp = _temperature(temp)
    return card.resistance(w, l, res, None) - _heads(card, w, res) + _heads(card, w, res, temp)


def tc_length(card, w, l, res, temp):
    """Length L' (um, on the 5 nm grid) at which ngspice at temp gives the
    model card's resistance of (w, l) at temp.

    L' = l_cut + (l - l_cut) x factor, with factor the body's change by its
    tc1 and tc2. The heads need no share of it, because ngspice applies their
    own tc1 and tc2 (ngspice_resistance)."""
    temp = _temperature(temp)
    card.resistance(w, l, res, temp)
    dt = temp - card.tnom
    tc1 = card.tc1_body[0] + card.tc1_body[1] * card.sheet[res]
    factor = 1 + tc1 * dt + card.tc2_body * dt * dt
    length = card.l_cut + (l - card.l_cut) * factor
    length = round(round(length / GRID) * GRID, 3)
    if length < 0.5:
        raise NetworkError(f"the unit of {l} um at {temp:g} C needs L' = {length} um, below 0.5 um")
    return length


def record_at(rec, card, res, temp):
    """A copy of the design record with the unit's length set to tc_length, to
    render the array for an ngspice run at temp (hoytrim.netlist.render_rarray).

    Note that the body capacitance of that array follows L' + 2.08 um, not
    the drawn length: at typical res it is 21 % low at 125 C and 16 % high
    at -40 C."""
    return dataclasses.replace(rec, l=tc_length(card, rec.w, rec.l, res, temp))


# ======================================================================
# Nodal solution
# ======================================================================
def _frequencies(freqs):
    try:
        f = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError) as err:
        raise NetworkError(f"frequencies must be numbers in Hz ({err})") from None
    f = np.atleast_1d(f)
    if f.ndim != 1 or f.size == 0:
        raise NetworkError("frequencies must be a non-empty list of numbers in Hz")
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise NetworkError("every frequency must be finite and at least 0 Hz")
    return f


def port_admittance(resistors, capacitors, ports, freqs, ground=(GROUND,)):
    """Admittance matrix (frequencies, ports, ports) of a network of resistors
    and capacitors at its ports, every ground net at AC ground and every other
    net free.

    resistors: (a, b, ohm), an ohm of 0 joins two nets. capacitors: (a, b, F),
    b in ground for a capacitor to ground."""
    f = _frequencies(freqs)
    ground = set(ground)
    ports = list(ports)
    if len(set(ports)) != len(ports) or ground & set(ports):
        raise NetworkError(f"ports {ports} must be distinct and off ground {sorted(ground)}")

    # join the nets of every zero resistance: ground first, then ports
    parent = {}

    def rank(x):
        return 0 if x in ground else 1 if x in ports else 2

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for a, b, ohm in resistors:
        if not ohm >= 0 or not math.isfinite(ohm):
            raise NetworkError(f"resistor {a} to {b}: {ohm} ohm must be finite and at least 0")
        ra, rb = find(a), find(b)
        if ohm == 0 and ra != rb:
            if rank(rb) < rank(ra):
                ra, rb = rb, ra
            if rank(rb) < 2:
                raise NetworkError(f"a zero resistance from {a} to {b} joins {ra} and {rb}")
            parent[rb] = ra
    for a, b, farad in capacitors:
        if not farad >= 0 or not math.isfinite(farad):
            raise NetworkError(f"capacitor {a} to {b}: {farad} F must be finite and at least 0")

    # node numbers: ports first, ground -1
    nets = {find(x) for a, b, _ in list(resistors) + list(capacitors) for x in (a, b)}
    inner = sorted(x for x in nets if rank(x) == 2)
    index = {x: i for i, x in enumerate(ports + inner)}
    for x in ground:
        index[x] = -1
    size = len(index) - len(ground)

    def stamp(rows, cols, vals, a, b, y):
        i, j = index[find(a)], index[find(b)]
        for p, q, v in ((i, i, y), (j, j, y), (i, j, -y), (j, i, -y)):
            if p >= 0 and q >= 0:
                rows.append(p), cols.append(q), vals.append(v)

    g, c = ([], [], []), ([], [], [])
    for a, b, ohm in resistors:
        if ohm > 0:
            stamp(*g, a, b, 1.0 / ohm)
    for a, b, farad in capacitors:
        if farad > 0:
            stamp(*c, a, b, farad)
    shape = (size, size)
    gm = scipy.sparse.csc_matrix((g[2], (g[0], g[1])), shape=shape, dtype=complex)
    cm = scipy.sparse.csc_matrix((c[2], (c[0], c[1])), shape=shape, dtype=complex)

    # Schur complement of the inner nets at each frequency
    n = len(ports)
    out = np.empty((f.size, n, n), dtype=complex)
    for k, freq in enumerate(f):
        y = (gm + 2j * math.pi * freq * cm).tocsc()
        ypp, ypi = y[:n, :n].toarray(), y[:n, n:]
        if size == n:
            out[k] = ypp
            continue
        try:
            lu = scipy.sparse.linalg.splu(y[n:, n:].tocsc())
        except RuntimeError as err:
            raise NetworkError(f"a net floats at {freq:g} Hz ({err})") from None
        out[k] = ypp - ypi @ lu.solve(y[n:, :n].toarray())
    return out


def _code(magnitude, sign):
    if isinstance(magnitude, bool) or not isinstance(magnitude, (int, np.integer)):
        raise NetworkError(f"magnitude must be a whole number 0..{ladder.TOP}, not {magnitude!r}")
    if not 0 <= magnitude <= ladder.TOP:
        raise NetworkError(f"magnitude {magnitude} is outside 0..{ladder.TOP}")
    if isinstance(sign, bool) or sign not in (1, -1):
        raise NetworkError(f"sign must be +1 or -1, not {sign!r}")
    return int(magnitude), int(sign)


def _value(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetworkError(f"{name} must be a finite number, not {value!r}")
    if value < 0 or (positive and value == 0):
        raise NetworkError(f"{name} = {value} must be {'above' if positive else 'at least'} 0")
    return float(value)


class Network:
    """One side of trimamp's network at AC, every unit a section of R_U with
    c_unit / 2 to ground at each end, as the kit places the body capacitance.

    r_u: ohm, one unit. r_on_b0: ohm, b0's switch leg; every leg scales as in
    hoytrim.ladder. r_mux: ohm, sign multiplexer. c_unit: F, body capacitance
    of one unit (None: the kit's, typical). c_vg: F, route and switch
    capacitance on the virtual ground. c_fb: F, across the f chain.
    The side's ports are out, vg, in (its own input) and other (the other
    side's input), with vcm and the substrate at AC ground. Side b mirrors
    side a net for net, so one side stands for both."""

    def __init__(self, rec, r_u, r_on_b0=0.0, r_mux=0.0, c_unit=None, c_vg=0.0, c_fb=0.0):
        if not isinstance(rec, ladder.Record):
            raise NetworkError(f"a design record (hoytrim.ladder.load()) is needed, not {type(rec).__name__}")
        self.rec = rec
        self.r_u = _value("r_u", r_u, positive=True)
        self.r_on_b0 = _value("r_on_b0", r_on_b0)
        self.r_mux = _value("r_mux", r_mux)
        self.c_unit = unit_capacitance(rec.w, rec.l) if c_unit is None else _value("c_unit", c_unit)
        self.c_vg = _value("c_vg", c_vg)
        self.c_fb = _value("c_fb", c_fb)

    @classmethod
    def at_corner(cls, rec, corner, tc=True, kit=None, **terms):
        """The network at a corner: R_U from the model card at the corner's
        res and temperature (tc False: as ngspice runs the kit, the body flat
        over temperature), and c_unit at its cap corner. terms: r_on_b0,
        r_mux, c_vg, c_fb."""
        kit = kit or Kit()
        card = kit.xhigh_po_card()
        if tc:
            r_u = card.resistance(rec.w, rec.l, corner.res, corner.temp)
        else:
            r_u = ngspice_resistance(card, rec.w, rec.l, corner.res, corner.temp)
        return cls(rec, r_u, c_unit=unit_capacitance(rec.w, rec.l, corner.cap, kit), **terms)

    def elements(self, magnitude, sign):
        """Resistors and capacitors of the side at one code."""
        magnitude, sign = _code(magnitude, sign)
        terms = ladder.Terms(r_u=self.r_u, r_mux=self.r_mux, r_on_b0=self.r_on_b0)
        els, ohms = ladder.code_elements(self.rec, magnitude, sign, terms, lumped=False)
        resistors = [(e.a, e.b, float(r)) for e, r in zip(els, ohms)]
        capacitors = [(x, GROUND, self.c_unit / 2) for e in els if e.group in UNITS for x in (e.a, e.b)]
        capacitors += [("vg", GROUND, self.c_vg), ("vg", "out", self.c_fb)]
        return resistors, capacitors

    def admittance(self, freqs, magnitude, sign):
        """Admittance matrix (frequencies, 4, 4) at the ports out, vg, in, other."""
        return port_admittance(*self.elements(magnitude, sign), PORTS, freqs)

    def beta(self, freqs, magnitude, sign):
        """Feedback factor v(vg) / v(out), out driven, vg open, inputs at AC ground."""
        y = self.admittance(freqs, magnitude, sign)
        return -y[:, 1, 0] / y[:, 1, 1]

    def y_out(self, freqs, magnitude, sign):
        """Admittance at out with vg open and the inputs at AC ground, in S."""
        y = self.admittance(freqs, magnitude, sign)
        return y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / y[:, 1, 1]

    def y_vg(self, freqs, magnitude, sign):
        """Admittance at vg with out and the inputs at AC ground, in S."""
        return self.admittance(freqs, magnitude, sign)[:, 1, 1]

    def gain(self, freqs, magnitude, sign, aol=None):
        """Gain -v(out) of the side with in at +1 and other at -1 (the stage's
        gain, both sides alike). aol: the amplifier's gain, out = -aol v(vg),
        a number or one a frequency; None holds vg at AC ground."""
        y = self.admittance(freqs, magnitude, sign)
        drive = y[:, 1, 2] - y[:, 1, 3]
        if aol is None:
            return drive / y[:, 1, 0]
        return drive / (y[:, 1, 0] - y[:, 1, 1] / np.asarray(aol, dtype=complex))


# ======================================================================
# Lumped values of the chains
# ======================================================================
@dataclass(frozen=True)
class Chain:
    group:   str
    start:   str        # net of side a
    end:     str
    units:   int
    ohm:     float
    farad:   float      # body capacitance of all its units
    c_start: float      # F, the share at start: the low-frequency pi model's shunt
    c_end:   float


def chains(rec, r_u, c_unit):
    """The n, f and k chains of side a as lumped values: resistance, body
    capacitance, and the share of it that each end net carries (the shunts of
    the chain's pi model at low frequency)."""
    out = []
    for group, start, end in (("n", "inp", "vgp"), ("f", "vgp", "fbp"), ("k", "ka", "a_n5")):
        units = [u for u in ladder.network(rec) if u.side == "a" and u.group == group]
        resistors = [(u.a, u.b, r_u) for u in units]
        capacitors = [(x, GROUND, c_unit / 2) for u in units for x in (u.a, u.b)]
        dc, y = port_admittance(resistors, capacitors, [start, end], [0.0, 1.0])
        omega = 2 * math.pi
        out.append(Chain(group, start, end, len(units), float(-1 / dc[0, 1].real), len(units) * c_unit,
                         float((y[0, 0] + y[0, 1]).imag / omega), float((y[1, 1] + y[1, 0]).imag / omega)))
    return out


def array_port_capacitance(rec, r_u, c_unit, freq=CAP_FREQ):
    """Capacitance of side a's bare array at each of its ports (F), all ports
    driven together: the port-capacitance bench's reading."""
    els = ladder.side_elements(rec, lumped=False)
    resistors = [(e.a, e.b, r_u) for e in els]
    capacitors = [(x, "vsub", c_unit / 2) for e in els for x in (e.a, e.b)]
    y = port_admittance(resistors, capacitors, list(SIDE_A.values()), [freq], ground=("vsub",))[0]
    current = y.sum(axis=1)
    return {port: float(current[i].imag / (2 * math.pi * freq)) for i, port in enumerate(SIDE_A)}


def deviation(model, reference):
    """Relative magnitude and phase (deg) of model against reference."""
    ratio = np.asarray(model, dtype=complex) / np.asarray(reference, dtype=complex)
    return np.abs(ratio) - 1.0, np.angle(ratio, deg=True)


# ======================================================================
# ngspice benches of an array netlist
# ======================================================================
def array_ports(path):
    """Ports of the subcircuit rarray in a netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"array netlist not found: {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    m = re.search(r"^\.subckt\s+rarray\s+(.*)$", text, re.M | re.I)
    if not m:
        raise NetworkError(f"{path} holds no subcircuit rarray")
    ports = [p for p in m.group(1).split() if "=" not in p]
    missing = [p for p in ladder.ports() if p not in ports]
    if missing:
        raise NetworkError(f"{path}: subcircuit rarray lacks the ports {', '.join(missing)}")
    return ports


def _switch(name, a, b, ohm):
    if ohm == 0:
        return f"V{name} {a} {b} 0"
    return f"R{name} {a} {b} {ohm:.9g}"


def _deck(title, kit, corner, array, lines, control):
    head = [f"* {title}",
            f"* Generated by hoytrim/network.py at corner {corner.name}; array {Path(array).name}.",
            "* Use KLU, because the extracted array holds ten thousand wire resistors.",
            ".option klu",
            *kit.corner_lines(corner),
            f".include {Path(array).resolve()}",
            f".temp {corner.temp:g}",
            "",
            f"Xarray {' '.join(array_ports(array))} rarray"]
    return "\n".join(head + lines + [".control", *control, "quit", ".endc", ".end", ""])


def beta_deck(kit, corner, array, magnitude, sign, c_fb=C_FB_SHOWN, r_on_b0=0.0, r_mux=0.0):
    """Deck of the beta bench: side a driven at fbp, vgp open, inputs, vcm
    and the substrate at AC ground, every switch as a resistor (0 V source at
    0 ohm) scaled as in hoytrim.ladder; one ac sweep for each c_fb."""
    magnitude, sign = _code(magnitude, sign)
    lines = ["", "* side a driven at its feedback end", "Vfbp fbp 0 dc 0 ac 1",
             "", "* inputs, vcm, substrate and side b's output at AC ground",
             "Vinp inp 0 0", "Vinn inn 0 0", "Vfbn fbn 0 0", "Vsub vsub 0 0"]
    for side, own, other, vg in (("a", "inp", "inn", "vgp"), ("b", "inn", "inp", "vgn")):
        lines += ["", f"* multiplexer and legs of side {side}",
                  _switch(f"mux{side}", f"k{side}", own if sign == 1 else other, r_mux)]
        units = {e.name: e.units for e in ladder._switch_elements(magnitude, sign, r_on_b0, 1.0)}
        for i in range(ladder.BITS - 1, -1, -1):
            to = vg if (magnitude >> i) & 1 else "0"
            lines.append(_switch(f"{side}{i}", f"l{side}{i}", to, units[f"sw{i}"]))
        lines += [_switch(f"{side}h", f"l{side}h", vg, units["swh"]),
                  _switch(f"{side}t", f"l{side}t", "0", units["swt"])]
    lines += ["", "* C_FB across the f chain of side a", f"Cfb vgp fbp {c_fb[0]:.6g}"]
    control = ["set appendwrite"]
    for value in c_fb:
        control += [f"alter Cfb = {value:.6g}", f"ac {SWEEP}", f"write {BETA_RAW} v(vgp) v(fbp)"]
    return _deck(f"network_beta: feedback factor of side a, code {magnitude} sign {sign:+d}",
                 kit, corner, array, lines, control)


def run_beta(folder, kit, corner, array, magnitude, sign, c_fb=C_FB_SHOWN, **switches):
    """Frequencies and beta = v(vgp) / v(fbp) for each c_fb, from ngspice."""
    spice.run(folder, beta_deck(kit, corner, array, magnitude, sign, c_fb, **switches))
    plots = spice.read(Path(folder) / BETA_RAW, ["frequency", "v(vgp)", "v(fbp)"], plots=len(c_fb))
    freqs = np.real(plots[0]["frequency"])
    return freqs, {value: p["v(vgp)"] / p["v(fbp)"] for value, p in zip(c_fb, plots)}


def cap_deck(kit, corner, array, freq=CAP_FREQ):
    """Deck of the port-capacitance bench: every port of side a driven from
    one AC source through its own 0 V source, side b and the substrate at
    ground."""
    lines = ["", "* every port of side a on one source", "Vdrive drive 0 dc 0 ac 1"]
    lines += [f"Vp{port} drive {port} 0" for port in SIDE_A]
    lines += ["", "* side b and the substrate at ground"]
    lines += [f"Vq{port} {port} 0 0" for port in ladder.ports() if port not in SIDE_A]
    currents = " ".join(f"i(vp{port})" for port in SIDE_A)
    control = [f"ac lin 1 {freq:g} {freq:g}", f"write {CAP_RAW} {currents}"]
    return _deck("network_cap: capacitance at each port of side a", kit, corner, array, lines, control)


def run_cap(folder, kit, corner, array, freq=CAP_FREQ):
    """Capacitance (F) at each port of side a, from ngspice."""
    spice.run(folder, cap_deck(kit, corner, array, freq))
    names = [f"i(vp{port})" for port in SIDE_A]
    plot, = spice.read(Path(folder) / CAP_RAW, names)
    return {port: float(np.imag(plot[f"i(vp{port})"][0]) / (2 * math.pi * freq)) for port in SIDE_A}


# ======================================================================
# Report
# ======================================================================
def _port_rows(caps):
    """Ports of the table: inp, vgp, fbp, ka, the legs together, and the side."""
    rows = {p: caps[p] for p in ("inp", "vgp", "fbp", "ka")}
    rows["legs"] = sum(caps[p] for p in LEGS)
    rows["side a"] = sum(caps.values())
    return rows


ON_PORT = {"inp": "n", "vgp": "n, f", "fbp": "f", "ka": "k", "legs": "ladder, k", "side a": "all"}


def _beta_table(rec, r_u, c_unit, magnitude, sign, measured):
    """Rows of beta at SHOWN, the model against each measured sweep (name -> (freqs, betas))."""
    lines = [f"{'C_FB pF':>7} {'f Hz':>8} {'model':>16}"
             + "".join(f" {name:>16} {'dev %':>7} {'dev deg':>7}" for name in measured)]
    for value in C_FB_SHOWN:
        model = Network(rec, r_u, c_unit=c_unit, c_fb=value).beta(SHOWN, magnitude, sign)
        for f, m in zip(SHOWN, model):
            line = f"{value * 1e12:>7.2f} {f:>8.0e} {abs(m):>9.5f} {np.angle(m, deg=True):>6.1f}"
            for name, (freqs, betas) in measured.items():
                k = int(np.argmin(np.abs(freqs - f)))
                if abs(freqs[k] / f - 1) > 1e-6:
                    raise NetworkError(f"the {name} sweep has no point at {f:g} Hz")
                got = betas[value][k]
                mag, phase = deviation(m, got)
                line += f" {abs(got):>9.5f} {np.angle(got, deg=True):>6.1f} {100 * mag:>7.2f} {phase:>7.2f}"
            lines.append(line)
    return lines


def report(rec, kit, corner, arrays, folder, magnitude=ladder.TOP, sign=1, jobs=None):
    """Lines of the report: the chains, beta and the port capacitance, model
    against each array netlist (arrays: name -> path)."""
    r_u = ngspice_resistance(kit.xhigh_po_card(), rec.w, rec.l, corner.res, corner.temp)
    c_unit = unit_capacitance(rec.w, rec.l, corner.cap, kit)
    folder = Path(folder)

    # ngspice runs, two an array
    tasks = [(name, kind) for name in arrays for kind in ("beta", "cap")]

    def one(task):
        name, kind = task
        if kind == "beta":
            return run_beta(folder / f"{name}_beta", kit, corner, arrays[name], magnitude, sign)
        return run_cap(folder / f"{name}_cap", kit, corner, arrays[name])

    results = dict(zip(tasks, spice.pool_map(one, tasks, jobs)))

    lines = [f"network: side a at code {magnitude} sign {sign:+d}, corner {corner.name}, "
             f"R_U {r_u:.1f} ohm (as ngspice runs the kit), C_unit {c_unit * 1e15:.3f} fF, "
             "ideal switches", ""]

    # chains
    lines += ["chains of side a (model)",
              f"{'chain':<6} {'from':<5} {'to':<5} {'units':>5} {'R kohm':>9} {'C pF':>8} "
              f"{'C start pF':>10} {'C end pF':>9}"]
    for c in chains(rec, r_u, c_unit):
        lines.append(f"{c.group:<6} {c.start:<5} {c.end:<5} {c.units:>5} {c.ohm / 1e3:>9.2f} "
                     f"{c.farad * 1e12:>8.4f} {c.c_start * 1e12:>10.4f} {c.c_end * 1e12:>9.4f}")

    # beta
    names = list(arrays)
    lines += ["", "beta = v(vgp) / v(fbp): magnitude and phase (deg); deviation of the model from each netlist"]
    lines += _beta_table(rec, r_u, c_unit, magnitude, sign, {n: results[(n, "beta")] for n in names})

    # port capacitance
    model_caps = _port_rows(array_port_capacitance(rec, r_u, c_unit))
    spice_caps = {name: _port_rows(results[(name, "cap")]) for name in names}
    lines += ["", f"capacitance at the ports of side a at {CAP_FREQ:g} Hz, all ports driven together (pF)",
              f"{'port':<7} {'chains':<10} {'model':>8}" + "".join(f" {name:>11} {'/ model':>8}" for name in names)]
    for port, value in model_caps.items():
        line = f"{port:<7} {ON_PORT[port]:<10} {value * 1e12:>8.4f}"
        for name in names:
            got = spice_caps[name][port]
            line += f" {got * 1e12:>11.4f} {got / value:>8.3f}"
        lines.append(line)

    # model with the extracted array's capacitance
    if "extracted" in names:
        scale = spice_caps["extracted"]["side a"] / model_caps["side a"]
        lines += ["", f"beta of the model with C_unit x {scale:.3f} (the extracted side's capacitance) "
                  "against the extracted array"]
        lines += _beta_table(rec, r_u, c_unit * scale, magnitude, sign,
                             {"extracted": results[("extracted", "beta")]})
    return lines


def commit():
    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return run.stdout.strip() or "unknown"


def main(argv=None):
    ap = argparse.ArgumentParser(description="AC model of trimamp's feedback network against array netlists")
    ap.add_argument("--extracted", nargs="?", const=str(EXTRACTED),
                    help=f"extracted array (Magic, with rc parasitics); alone: {EXTRACTED.relative_to(ROOT)}")
    ap.add_argument("--schematic", help="schematic array (default: rendered from the record into --out)")
    ap.add_argument("--record", default=str(ladder.RECORD))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=str(RUNS))
    ap.add_argument("--jobs", type=int, default=None)
    args = ap.parse_args(argv)

    try:
        rec = ladder.load(args.record)
        kit = Kit()
        found = {c.name: c for c in corners()}
        if args.corner not in found:
            raise NetworkError(f"unknown corner '{args.corner}': the corners are {', '.join(found)}")
        out = Path(args.out)
        if args.schematic:
            schematic = Path(args.schematic)
        else:
            out.mkdir(parents=True, exist_ok=True)
            schematic = out / "rarray.spice"
            schematic.write_text(netlist.render_rarray(rec))
        arrays = {"schematic": schematic}
        if args.extracted:
            if not Path(args.extracted).is_file():
                raise NetworkError(f"extracted array not found: {args.extracted}")
            arrays["extracted"] = Path(args.extracted)
        for path in arrays.values():
            array_ports(path)
        lines = report(rec, kit, found[args.corner], arrays, out, jobs=args.jobs)
    except (ladder.RecordError, KitError, NetworkError, spice.SpiceError) as err:
        print(f"network: {err}", file=sys.stderr)
        return 1
    lines += ["", "arrays: " + ", ".join(f"{name} {path}" for name, path in arrays.items()),
              f"commit {commit()}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
