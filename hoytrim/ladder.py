# ----------------------------------------------------------------------
# ladder.py: resistor network of trimamp and its design record
# ----------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

from hoytrim import ROOT
from hoytrim.kit import Kit, KitError

RECORD       = ROOT / "design" / "ladder.json"
BITS         = 6
SIDES        = ("a", "b")
GROUPS       = ("ladder", "n", "f", "k")
LADDER_UNITS = BITS + 2 * (BITS + 2)     # 6 series units, 8 legs of two


class RecordError(Exception):
    """A design record that hoytrim cannot use."""


# ======================================================================
# Design record
# ======================================================================
@dataclass(frozen=True)
class Record:
    n:           int
    f:           int
    k:           int
    w:           float     # um
    l:           float     # um
    provisional: bool
    source:      str


@dataclass(frozen=True)
class Unit:
    name:  str    # a_k1, b_ladder7, ...
    side:  str    # a or b
    group: str    # ladder, n, f or k
    a:     str    # first net
    b:     str    # second net


def _count(data, key, path):
    value = data.get(key)
    if value is None:
        raise RecordError(f"design record {path} lacks '{key}'")
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(f"design record {path}: '{key}' must be a whole number, not {value!r}")
    if value < 1:
        raise RecordError(f"design record {path}: '{key}' = {value} must be at least 1")
    return value


def load(path=RECORD):
    """Read and check a design record."""
    # file and JSON
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"design record not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise RecordError(f"design record {path} is not valid JSON: {err}") from err
    if not isinstance(data, dict):
        raise RecordError(f"design record {path} must hold one JSON object")

    # unit of every resistor
    unit = data.get("unit")
    if not isinstance(unit, dict):
        raise RecordError(f"design record {path} lacks the 'unit' object (w_um, l_um)")
    try:
        w = float(unit["w_um"])
        l = float(unit["l_um"])
    except (KeyError, TypeError, ValueError) as err:
        raise RecordError(f"design record {path}: unit needs numbers w_um and l_um ({err})") from err
    try:
        Kit.xhigh_po(w)
    except KitError as err:
        raise RecordError(f"design record {path}: {err}") from err
    if not 0.5 <= l <= 1000:
        raise RecordError(f"design record {path}: unit l_um = {l} is outside 0.5 to 1000 um")

    return Record(n=_count(data, "n", path), f=_count(data, "f", path), k=_count(data, "k", path),
                  w=w, l=l, provisional=bool(data.get("provisional", False)),
                  source=str(data.get("source", "")))


# ======================================================================
# Gain
# ======================================================================
def gain(rec, magnitude, sign):
    """Nominal gain of equation (1); magnitude D = 0..63, sign +1 (b6 = 0) or -1."""
    if not 0 <= magnitude < 2 ** BITS:
        raise ValueError(f"magnitude {magnitude} is outside 0..{2 ** BITS - 1}")
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    return rec.f / rec.n + sign * (magnitude + 0.5) * rec.f / (2 ** BITS * (rec.k + 1))


# ======================================================================
# Network
# ======================================================================
def ports():
    """Ports of the array, in the order of its subcircuit."""
    out = ["inp", "inn", "vgp", "vgn", "fbp", "fbn", "ka", "kb"]
    for s in SIDES:
        out += [f"l{s}{i}" for i in range(BITS - 1, -1, -1)] + [f"l{s}h", f"l{s}t"]
    return out + ["vsub"]


def _chain(side, group, count, start, end):
    # Keep the underscore in chain nets (a_n_3), because without it the
    # n chain's nets would join the ladder nodes (a_n3).
    nets = [start] + [f"{side}_{group}_{i}" for i in range(1, count)] + [end]
    return [Unit(f"{side}_{group}{i + 1}", side, group, nets[i], nets[i + 1]) for i in range(count)]


def network(rec):
    """Every unit of the array with the two nets it joins."""
    units = []
    for s in SIDES:
        inp, vg, fb = ("inp", "vgp", "fbp") if s == "a" else ("inn", "vgn", "fbn")

        # k chain
        units += _chain(s, "k", rec.k, f"k{s}", f"{s}_n5")

        # series unit and 2R leg
        lad = []
        for i in range(BITS - 1, -1, -1):
            node = f"{s}_n{i}"
            nxt = f"{s}_n{i - 1}" if i > 0 else f"{s}_nh"
            lad += [(node, nxt), (node, f"{s}_m{i}"), (f"{s}_m{i}", f"l{s}{i}")]

        # half-LSB leg and termination
        lad += [(f"{s}_nh", f"{s}_mh"), (f"{s}_mh", f"l{s}h"),
                (f"{s}_nh", f"{s}_mt"), (f"{s}_mt", f"l{s}t")]
        units += [Unit(f"{s}_ladder{i + 1}", s, "ladder", a, b) for i, (a, b) in enumerate(lad)]

        # n and f chains
        units += _chain(s, "n", rec.n, inp, vg)
        units += _chain(s, "f", rec.f, vg, fb)

    assert sum(u.group == "ladder" for u in units) == 2 * LADDER_UNITS
    return units


def group_counts(rec):
    """Units per side of each matched group."""
    return {"ladder": LADDER_UNITS, "n": rec.n, "f": rec.f, "k": rec.k}
