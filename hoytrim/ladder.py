"""The resistor network of trimamp and its design record (design/ladder.json).

Network (architecture section 1, items 1 to 3), for each side s in (a, b):
  k chain   k units in series from the chain input (ka, kb) to the ladder's
            MSB node s_n5
  ladder    a 6-bit R-2R ladder of input resistance R_U: series units
            s_n5 -> s_n4 -> ... -> s_n0 -> s_nh, a 2R leg (two units) from each
            node s_n5..s_n0 to its switch end (ls5..ls0), and at s_nh the
            half-LSB leg (to lsh, always on the select bus) and the 2R
            termination (to lst, on vcm)
  n chain   n units from the input (inp, inn) to the virtual ground (vgp, vgn)
  f chain   f units from the virtual ground to the feedback end (fbp, fbn)
Side a is driven by inp and its select bus meets vgp; side b mirrors it.
The substrate terminal of every unit is vsub.

Gain, equation (1) with the half-LSB section, D = b5..b0, s = +1 for b6 = 0:
  gain = f/n + s (D + 1/2) f / (64 (k + 1))

The ladder solver is not built yet; the record holds the provisional values.
Rules it must keep, besides the LSB sigma target:
  - 3 sigma of each end gain under unit mismatch lies inside the
    specification's limits (gain_low, gain_high). The provisional units miss
    it: 28 % of parts fall outside at the 1.1 code (second review of the
    plan, case 1; doc/endgain.md). The n and f chains then need about
    5,400 um2 each with a centred nominal, for example as series-parallel
    groups of the same unit, which keep every ratio to the k chains.
"""

import json
from dataclasses import dataclass
from pathlib import Path

from hoytrim import ROOT
from hoytrim.kit import Kit, KitError

RECORD = ROOT / "design" / "ladder.json"
BITS = 6
SIDES = ("a", "b")
GROUPS = ("ladder", "n", "f", "k")
# Units of one side's ladder: 6 series units and 8 legs of two units.
LADDER_UNITS = BITS + 2 * (BITS + 2)


class RecordError(Exception):
    """A design record that hoytrim cannot use."""


@dataclass(frozen=True)
class Record:
    n: int
    f: int
    k: int
    w: float
    l: float
    provisional: bool
    source: str


@dataclass(frozen=True)
class Unit:
    name: str     # a_k1, b_ladder7, ...
    side: str     # a or b
    group: str    # ladder, n, f or k
    a: str        # first net
    b: str        # second net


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
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"design record not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise RecordError(f"design record {path} is not valid JSON: {err}") from err
    if not isinstance(data, dict):
        raise RecordError(f"design record {path} must hold one JSON object")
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


def gain(rec, magnitude, sign):
    """Nominal gain of equation (1); magnitude D = 0..63, sign +1 (b6 = 0) or -1."""
    if not 0 <= magnitude < 2 ** BITS:
        raise ValueError(f"magnitude {magnitude} is outside 0..{2 ** BITS - 1}")
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    return rec.f / rec.n + sign * (magnitude + 0.5) * rec.f / (2 ** BITS * (rec.k + 1))


def ports():
    """Ports of the array, in the order of its subcircuit."""
    out = ["inp", "inn", "vgp", "vgn", "fbp", "fbn", "ka", "kb"]
    for s in SIDES:
        out += [f"l{s}{i}" for i in range(BITS - 1, -1, -1)] + [f"l{s}h", f"l{s}t"]
    return out + ["vsub"]


def _chain(side, group, count, start, end):
    # chain nets carry an underscore (a_n_3) so they never meet the ladder nodes (a_n3)
    nets = [start] + [f"{side}_{group}_{i}" for i in range(1, count)] + [end]
    return [Unit(f"{side}_{group}{i + 1}", side, group, nets[i], nets[i + 1]) for i in range(count)]


def network(rec):
    """Every unit of the array with the two nets it joins."""
    units = []
    for s in SIDES:
        inp, vg, fb = ("inp", "vgp", "fbp") if s == "a" else ("inn", "vgn", "fbn")
        units += _chain(s, "k", rec.k, f"k{s}", f"{s}_n5")
        lad = []
        for i in range(BITS - 1, -1, -1):
            node = f"{s}_n{i}"
            nxt = f"{s}_n{i - 1}" if i > 0 else f"{s}_nh"
            lad += [(node, nxt), (node, f"{s}_m{i}"), (f"{s}_m{i}", f"l{s}{i}")]
        lad += [(f"{s}_nh", f"{s}_mh"), (f"{s}_mh", f"l{s}h"),
                (f"{s}_nh", f"{s}_mt"), (f"{s}_mt", f"l{s}t")]
        units += [Unit(f"{s}_ladder{i + 1}", s, "ladder", a, b) for i, (a, b) in enumerate(lad)]
        units += _chain(s, "n", rec.n, inp, vg)
        units += _chain(s, "f", rec.f, vg, fb)
    assert sum(u.group == "ladder" for u in units) == 2 * LADDER_UNITS
    return units


def group_counts(rec):
    """Units per side of each matched group."""
    return {"ladder": LADDER_UNITS, "n": rec.n, "f": rec.f, "k": rec.k}
