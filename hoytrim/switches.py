# ----------------------------------------------------------------------
# switches.py: transmission gates of the ladders and multiplexer
# ----------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoytrim import ROOT, ladder, netlist, spice
from hoytrim.kit import GRID, Kit, KitError

RECORD   = ROOT / "design" / "switches.json"
RUNS     = ROOT / "build" / "runs" / "switches"
TEMPLATE = "benches/switch_ron.sp.j2"
RAW      = "ron.raw"

L_GATE           = 0.15            # um, every gate: the least area for an R_on
WIDTH_STEP       = 0.05            # um, finger widths of the unit's search
WIDTHS           = (1.0, 12.0)     # um, first and last finger width of the unit's search
MUX_WIDTH        = 10.0            # um, one finger of the multiplexer
MAX_FINGERS      = 64              # multiplexer fingers, at most
DV               = 0.5e-3          # V, across a gate for its R_on

# The dc bench drives +-50 mV differential about vcm, so each multiplexer
# input sits up to 25 mV above or below vcm.
INPUT_SWING = 0.025                # V

# switch units of each leg: b0 two, b_i 2^(i+1); half-LSB leg and termination one
LEG_UNITS = {f"b{i}": 2 ** (i + 1) for i in range(ladder.BITS)}
LEG_UNITS.update({"half": 1, "termination": 1})

# bit drivers: two inverters a bit, static between trims
DRIVER_LENGTHS = (0.15, 0.35, 0.7, 1.4, 2.8)    # um, the shortest and lengths off the kit's bin edges
DRIVER_NFET_W  = 2.0                        # um, one finger
DRIVER_PFET_W  = 4.0                        # um, one finger
DRIVER_LOAD    = 8                          # switch fingers on a bit net for each driver finger
DRIVER_LEAKAGE = 0.5e-6                     # A, every driver together, at every corner, at most


class SwitchError(Exception):
    """A switch that cannot be sized or simulated, or a record that cannot be read."""


# ======================================================================
# Simulation: R_on of gates, static current of inverters
# ======================================================================
@dataclass(frozen=True)
class Probe:
    """One gate of `fingers` nfet and pfet fingers of w um at l um, both ends at vcm + offset."""
    fingers: int
    w:       float
    l:       float
    offset:  float = 0.0


@dataclass(frozen=True)
class Inverter:
    """One inverter of nfet fingers of wn and pfet fingers of wp at l, input at
    level; each device one instance of its fingers, as the netlist draws it."""
    wn:      float
    wp:      float
    l:       float
    level:   float
    fingers: int = 1


def render(corner, gates, inverters=(), kit=None):
    """The deck of one corner: every gate's R_on and every inverter's supply current."""
    kit = kit or Kit()
    try:
        model_lines = kit.corner_lines(corner)
    except KitError as err:
        raise SwitchError(str(err)) from None
    return netlist.env().get_template(TEMPLATE).render(
        corner=corner, model_lines=model_lines, gates=list(gates), inverters=list(inverters),
        vcm=corner.vdd / 2, dv=DV, nfet=Kit.nfet, pfet=Kit.pfet, raw=RAW)


def simulate(corners, gates, inverters=(), runs=RUNS, jobs=None, kit=None):
    """R_on (ohm) of every gate and supply current (A) of every inverter, one run a corner.

    gates: corner -> list of Probe, or one list for every corner; inverters
    likewise. Returns corner name -> (array of R_on, array of currents)."""
    kit = kit or Kit()

    def listed(items, corner):
        return list(items[corner.name] if isinstance(items, dict) else items)

    def one(corner):
        g, inv = listed(gates, corner), listed(inverters, corner)
        if not g and not inv:
            raise SwitchError(f"{corner.name}: nothing to simulate")
        folder = Path(runs) / corner.name
        try:
            plot, = spice.read(spice.run(folder, render(corner, g, inv, kit)) / RAW, ["ron", "idd"])
        except spice.SpiceError as err:
            raise SwitchError(f"{corner.name}: {err}") from None
        ron, idd = plot["ron"][:len(g)], plot["idd"][:len(inv)]
        if len(ron) != len(g) or len(idd) != len(inv):
            raise SwitchError(f"{corner.name}: the run gave {len(ron)} gates and {len(idd)} inverters, "
                              f"expected {len(g)} and {len(inv)}")
        if np.any(ron <= 0):
            raise SwitchError(f"{corner.name}: a gate's R_on is zero or negative, so its op is not a closed gate")
        return corner.name, (np.asarray(ron, float), np.asarray(idd, float))

    return dict(spice.pool_map(one, list(corners), jobs))


# ======================================================================
# Sizing
# ======================================================================
def unit_widths(kit=None, widths=WIDTHS, step=WIDTH_STEP):
    """Finger widths of the unit's search on its grid, the kit's bin edges left out."""
    edges, _ = (kit or Kit()).fet_bins()
    count = int(round((widths[1] - widths[0]) / step))
    out = [round(widths[0] + i * step, 6) for i in range(count + 1)]
    return [w for w in out if all(abs(w - e) > 1e-6 for e in edges)]


def pick_unit(widths, ratios, low=1 / 5, high=1 / 3):
    """The narrowest finger whose worst R_on(b0) / R_U lies in low to high.

    ratios: for each width, R_on(b0) / R_U at its worst corner. The narrowest
    is also the least area, because every gate is at L_GATE."""
    if len(widths) != len(ratios) or not widths:
        raise SwitchError("pick_unit: give one ratio for each width")
    for w, r in zip(widths, ratios):
        if not (math.isfinite(r) and r > 0):
            raise SwitchError(f"pick_unit: the ratio at {w} um is {r}, not a positive number")
    for w, r in sorted(zip(widths, ratios)):
        if low <= r <= high:
            return w, r
    raise SwitchError(f"no unit finger of {min(widths):g} to {max(widths):g} um puts R_on(b0) / R_U in "
                      f"{low:.3f} to {high:.3f} at its worst corner (from {max(ratios):.3f} to {min(ratios):.3f})")


def size_unit(corners, r_u, runs=RUNS, jobs=None, low=1 / 5, high=1 / 3, kit=None):
    """The unit's finger width, the worst R_on(b0) / R_U, and that corner.

    r_u: corner name -> R_U in ohm. b0 is two unit fingers in one instance
    (nf = 2), simulated at every candidate width with both ends at vcm."""
    widths = unit_widths(kit)
    probes = [Probe(LEG_UNITS["b0"], w, L_GATE) for w in widths]
    found = simulate(corners, probes, runs=Path(runs) / "unit", jobs=jobs, kit=kit)
    ratios = np.array([found[c.name][0] / r_u[c.name] for c in corners])     # [corner, width]
    w, ratio = pick_unit(widths, list(ratios.max(axis=0)), low, high)
    worst = corners[int(np.argmax(ratios[:, widths.index(w)]))].name
    return w, ratio, worst


def r_mux_of(ron_pairs):
    """R_on of a multiplexer gate as the differential gain sees it: the mean of
    its R_on with its ends 25 mV above and below vcm, where the two inputs sit.

    Each side's gain falls by its own gate's R_on over its k chain, and the
    differential gain is the mean of the two sides. Near threshold R_on is
    far from flat: at ss_cold_lv the pfet carries almost nothing, and the
    nfet's R_on rises with its source, whose VGS falls as its VSB rises."""
    pair = list(ron_pairs)
    if len(pair) != 2:
        raise SwitchError(f"r_mux_of: give R_on at both ends, not {len(pair)} values")
    for r in pair:
        if not (math.isfinite(r) and r > 0):
            raise SwitchError(f"r_mux_of: an R_on of {r} ohm is not a positive number")
    return 0.5 * (pair[0] + pair[1])


def pick_mux(counts, r_mux, r_max):
    """The fewest fingers whose worst R_mux is at most r_max. r_mux: for each count, its worst."""
    if len(counts) != len(r_mux) or not counts:
        raise SwitchError("pick_mux: give one R_mux for each finger count")
    for count, r in zip(counts, r_mux):
        if not _whole(count):
            raise SwitchError(f"pick_mux: {count!r} fingers is not a whole number >= 1")
        if not (math.isfinite(r) and r > 0):
            raise SwitchError(f"pick_mux: R_mux of {count} fingers is {r}, not a positive number")
    for count, r in sorted(zip(counts, r_mux)):
        if r <= r_max:
            return count, r
    raise SwitchError(f"no multiplexer of {min(counts)} to {max(counts)} fingers of {MUX_WIDTH:g} um "
                      f"reaches {r_max:g} ohm at its worst corner (least {min(r_mux):.0f} ohm)")


def size_mux(corners, r_max, runs=RUNS, jobs=None, kit=None):
    """Fingers of the multiplexer, and its R_mux by corner.

    Every count from 1 to MAX_FINGERS is simulated as it is drawn, one
    instance of nf fingers, because the kit's corner threshold shift scales
    with the instance's total width, so R_on is not exactly one finger's
    over nf (at ss_cold_lv R_mux x fingers falls by about 3 % from 1 to 64)."""
    counts = list(range(1, MAX_FINGERS + 1))
    probes = [Probe(n, MUX_WIDTH, L_GATE, s) for n in counts for s in (INPUT_SWING, -INPUT_SWING)]
    found = simulate(corners, probes, runs=Path(runs) / "mux", jobs=jobs, kit=kit)
    by_corner = {c.name: [r_mux_of(found[c.name][0][2 * i:2 * i + 2]) for i in range(len(counts))]
                 for c in corners}
    worst = [max(by_corner[c.name][i] for c in corners) for i in range(len(counts))]
    if worst[-1] > r_max:
        raise SwitchError(f"the multiplexer needs more than {MAX_FINGERS} fingers of {MUX_WIDTH:g} um "
                          f"for {r_max:g} ohm at its worst corner ({worst[-1]:.0f} ohm at {MAX_FINGERS})")
    count, _ = pick_mux(counts, worst, r_max)
    return count, {c.name: float(by_corner[c.name][count - 1]) for c in corners}


def driver_fingers(unit_fingers=1, mux_fingers=1):
    """Driver fingers of each bit: b0..b5 from the legs, b6 from the multiplexer.

    Each driver is two inverters of that many nfet and pfet fingers. Each
    bit net carries an nfet gate of one gate of each unit and a pfet gate of
    the other, on both sides of the network: 4 units' fingers a unit. The
    multiplexer's b6_t and b6_c carry two nfet and two pfet gates each."""
    out = {}
    for i in range(ladder.BITS):
        load = 2 * 2 * LEG_UNITS[f"b{i}"] * unit_fingers
        out[f"b{i}"] = max(1, math.ceil(load / DRIVER_LOAD))
    out["b6"] = max(1, math.ceil(4 * mux_fingers / DRIVER_LOAD))
    return out


def pick_driver_length(lengths, leakage, limit=DRIVER_LEAKAGE):
    """The shortest driver length whose worst static current is at most limit."""
    if len(lengths) != len(leakage) or not lengths:
        raise SwitchError("pick_driver_length: give one current for each length")
    for l, i in zip(lengths, leakage):
        if not (math.isfinite(i) and i >= 0):
            raise SwitchError(f"pick_driver_length: the current at L {l:g} um is {i}, not a number >= 0")
    for l, i in sorted(zip(lengths, leakage)):
        if i <= limit:
            return l, i
    raise SwitchError(f"no driver length of {', '.join(f'{l:g}' for l in sorted(lengths))} um keeps the "
                      f"drivers' static current at or under {limit * 1e6:g} uA (least {min(leakage) * 1e6:.3g} uA)")


def size_drivers(corners, fingers, runs=RUNS, jobs=None, kit=None):
    """The drivers' length and their static current by corner, every driver together.

    Each bit's two inverters hold one input at 0 and one at vdd in either
    state of the bit, so the drivers draw the same static current at every
    code: the sum over bits of I at 0 plus I at vdd of the bit's inverter,
    simulated as drawn, one instance of its fingers a device. The kit's
    corner threshold shift scales with the instance's total width, so one
    finger times the count read up to 2.4 times the drawn inverter's
    current (tt)."""
    bits = sorted(fingers)
    inverters = {c.name: [Inverter(DRIVER_NFET_W, DRIVER_PFET_W, l, level, fingers[b])
                          for l in DRIVER_LENGTHS for b in bits for level in (0.0, c.vdd)]
                 for c in corners}
    found = simulate(corners, [], inverters, runs=Path(runs) / "drivers", jobs=jobs, kit=kit)
    each = 2 * len(bits)
    per_length = {c.name: [float(sum(found[c.name][1][k * each:(k + 1) * each]))
                           for k in range(len(DRIVER_LENGTHS))] for c in corners}
    worst = [max(per_length[c.name][k] for c in corners) for k in range(len(DRIVER_LENGTHS))]
    l, _ = pick_driver_length(DRIVER_LENGTHS, worst)
    k = DRIVER_LENGTHS.index(l)
    return l, {c.name: per_length[c.name][k] for c in corners}


def predictions(corners, unit_w, mux_fingers, r_u, runs=RUNS, jobs=None, kit=None):
    """R_on of every leg and of the multiplexer at every corner, as drawn.

    r_u: corner name -> R_U in ohm. Each leg is one instance of its units'
    fingers; the multiplexer's R_on is the mean of its two ends."""
    legs = [f"b{i}" for i in range(ladder.BITS)] + ["half"]
    probes = [Probe(LEG_UNITS[leg], unit_w, L_GATE) for leg in legs]
    probes += [Probe(mux_fingers, MUX_WIDTH, L_GATE, s) for s in (INPUT_SWING, -INPUT_SWING)]
    found = simulate(corners, probes, runs=Path(runs) / "record", jobs=jobs, kit=kit)
    out = []
    for c in corners:
        ron = found[c.name][0]
        by_leg = dict(zip(legs, ron[:len(legs)]))
        out.append({"corner": c.name, "r_unit_ohm": float(by_leg["half"]),
                    "r_on_b0_ohm": float(by_leg["b0"]), "r_on_b5_ohm": float(by_leg["b5"]),
                    "r_on_b0_per_r_u": float(by_leg["b0"] / r_u[c.name]),
                    "b5_over_b0_conductance": float(by_leg["b0"] / by_leg["b5"]),
                    "r_mux_ohm": float(r_mux_of(ron[len(legs):]))})
    return out


# ======================================================================
# Design record
# ======================================================================
@dataclass(frozen=True)
class Gate:
    fingers: int          # nfet and pfet fingers, each w um wide
    w:       float        # um
    l:       float        # um

    @property
    def area(self):
        return 2 * self.fingers * self.w * self.l


@dataclass(frozen=True)
class Record:
    unit:      Gate       # one unit of each leg's gate
    legs:      dict       # leg -> switch units
    mux:       Gate
    driver:    Gate       # one finger of a driver's nfet; its pfet is driver_wp wide
    driver_wp: float      # um
    drivers:   dict       # bit -> fingers of each inverter
    source:    str = ""

    def leg(self, name):
        """The gate of one leg: its units' fingers in one instance."""
        return Gate(self.legs[name] * self.unit.fingers, self.unit.w, self.unit.l)


def predicted(path=RECORD):
    """The switch record's predicted figures: corner name -> row."""
    path = Path(path)
    if not path.is_file():
        raise SwitchError(f"switch record not found: {path}")
    try:
        rows = json.loads(path.read_text())["predicted"]["corners"]
        return {row["corner"]: row for row in rows}
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise SwitchError(f"switch record {path}: no predicted figures by corner ({err!r})") from None


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, int) and value >= 1


def load(path=RECORD):
    """Read and check the switches' design record."""
    path = Path(path)
    if not path.is_file():
        raise SwitchError(f"switch record not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise SwitchError(f"switch record {path} is not valid JSON: {err}") from err
    if not isinstance(data, dict):
        raise SwitchError(f"switch record {path} must hold one JSON object")
    w_edges, _ = Kit().fet_bins()

    def drawable(name, w):
        if any(abs(w - e) < 1e-6 for e in w_edges) or not w_edges[0] < w < w_edges[-1]:
            raise SwitchError(f"switch record {path}: {name} = {w} lies on a bin edge of the kit "
                              f"or outside its widths")
        if not abs(w / GRID - round(w / GRID)) < 1e-6:
            raise SwitchError(f"switch record {path}: {name} = {w} is off the {GRID:g} um grid")

    def gate(key):
        g = data.get(key)
        try:
            count, w, l = g["fingers"], float(g["w_um"]), float(g["l_um"])
        except (TypeError, KeyError, ValueError) as err:
            raise SwitchError(f"switch record {path}: '{key}' needs fingers, w_um and l_um ({err})") from None
        if not _whole(count):
            raise SwitchError(f"switch record {path}: {key} fingers = {count!r} must be a whole number >= 1")
        drawable(f"{key} w_um", w)
        if not abs(l - L_GATE) <= 1e-9:
            raise SwitchError(f"switch record {path}: {key} l_um = {l} is not {L_GATE} um")
        return Gate(count, w, l)

    unit, mux = gate("unit"), gate("mux")
    legs = data.get("leg_units")
    if not isinstance(legs, dict) or set(legs) != set(LEG_UNITS):
        raise SwitchError(f"switch record {path}: 'leg_units' must give " + ", ".join(LEG_UNITS))
    for name, count in legs.items():
        if not _whole(count):
            raise SwitchError(f"switch record {path}: leg {name} has {count!r} units, not a whole number >= 1")
    drivers = data.get("drivers")
    want = [f"b{i}" for i in range(ladder.BITS + 1)]
    if not isinstance(drivers, dict) or not isinstance(drivers.get("fingers"), dict) \
            or sorted(drivers["fingers"]) != want:
        raise SwitchError(f"switch record {path}: 'drivers' must give fingers of " + ", ".join(want))
    for bit, count in drivers["fingers"].items():
        if not _whole(count):
            raise SwitchError(f"switch record {path}: driver {bit} has {count!r} fingers, not a whole number >= 1")
    try:
        driver_l, wn, wp = (float(drivers[k]) for k in ("l_um", "nfet_w_um", "pfet_w_um"))
    except (KeyError, TypeError, ValueError):
        raise SwitchError(f"switch record {path}: 'drivers' needs l_um, nfet_w_um and pfet_w_um") from None
    if driver_l not in DRIVER_LENGTHS:
        raise SwitchError(f"switch record {path}: drivers l_um = {driver_l} is not one of "
                          + ", ".join(f"{x:g}" for x in DRIVER_LENGTHS))
    for name, w in (("nfet_w_um", wn), ("pfet_w_um", wp)):
        drawable(f"drivers {name}", w)
    return Record(unit=unit, legs=dict(legs), mux=mux, driver=Gate(1, wn, driver_l), driver_wp=wp,
                  drivers=dict(drivers["fingers"]), source=str(data.get("generated", "")))
