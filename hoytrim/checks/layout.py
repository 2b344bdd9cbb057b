# ----------------------------------------------------------------------
# layout.py: own check of dummy ring, centroids and input shield
# ----------------------------------------------------------------------
import sys
from collections import Counter
from dataclasses import dataclass, field

from hoytrim import ladder
from hoytrim.checks import resnet
from hoytrim.checks.resnet import ResNetError

TOL         = 0.005   # um: the manufacturing grid
INPUTS      = ("inp", "inn")

# The shield part is not built, so a pass names what was checked.
PASS        = "layout check: pass of ring, strips and centroids, input shield not checked"


class LayoutCheckError(Exception):
    """A layout whose array the check cannot read."""


@dataclass
class Strip:
    x: float
    y: float
    l: float
    dummy: bool
    row: int = -1
    col: int = -1
    w: float = 0.0
    layers: tuple = ()
    tied: bool = True                              # an end lies on vsub
    faults: list = field(default_factory=list)     # how it differs from the unit


@dataclass
class Unit:
    """Size and device layers that every strip must have."""
    w: float
    l: float
    end_l: float      # length of the strips outside the active rows (None: no such strip)
    layers: tuple


@dataclass
class Report:
    path: str
    cell: str
    strips: list
    rows: list                    # Row of each row of strips, bottom up
    pitch: float
    centre: tuple                 # centroid of the active strips
    unit: Unit = None
    ring: list = field(default_factory=list)       # places where the ring is open, in walking order
    holes: list = field(default_factory=list)      # active strips without a neighbour at the pitch
    misfits: list = field(default_factory=list)    # strips off the ring that differ from the unit
    offsets: list = field(default_factory=list)    # (group, dx, dy), um
    worst: tuple = None
    untraced: list = field(default_factory=list)   # problems of tracing the groups
    shield: str = ""
    shield_ok: bool = False

    @property
    def limit(self):
        return self.pitch / 4

    @property
    def worst_within(self):
        return self.worst is not None and size(self.worst) <= self.limit + 1e-9

    @property
    def centroid_ok(self):
        return not self.untraced and self.worst_within

    @property
    def ok(self):
        return (not self.ring and not self.holes and not self.misfits and self.centroid_ok
                and self.shield_ok)


def size(offset):
    """Larger of |dx| and |dy| of an offset (group, dx, dy)."""
    return max(abs(offset[1]), abs(offset[2]))


# ======================================================================
# Grid of strips
# ======================================================================
@dataclass
class Row:
    y: float      # mean centre of its strips
    lo: float     # lowest body edge
    hi: float     # highest body edge


def rows_of(resistors):
    """Row index of each resistor and the rows: bodies whose y spans overlap share a row."""
    spans = sorted((r.y - r.l / 2, r.y + r.l / 2, i) for i, r in enumerate(resistors))
    row_of, rows, top = {}, [], None
    for lo, hi, i in spans:
        if top is None or lo > top - TOL:
            rows.append([])
            top = hi
        top = max(top, hi)
        rows[-1].append(i)
        row_of[i] = len(rows) - 1
    return row_of, [Row(y=sum(resistors[i].y for i in members) / len(members),
                        lo=min(resistors[i].y - resistors[i].l / 2 for i in members),
                        hi=max(resistors[i].y + resistors[i].l / 2 for i in members)) for members in rows]


def on_grid(value):
    return round(round(value / TOL) * TOL, 6)


def most_common(values):
    """The most common of the values (the smallest on a tie)."""
    counts = Counter(values)
    most = max(counts.values())
    return min(v for v, c in counts.items() if c == most)


def pitch_of(resistors, row_of):
    """Most common spacing of neighbouring strips within a row (the smallest on a tie)."""
    by_row = {}
    for i, r in enumerate(resistors):
        by_row.setdefault(row_of[i], []).append(r.x)
    spacings = []
    for xs in by_row.values():
        xs.sort()
        spacings += [on_grid(b - a) for a, b in zip(xs, xs[1:]) if b - a > TOL]
    if not spacings:
        raise LayoutCheckError("no two strips stand side by side in a row, so the array has no pitch")
    return most_common(spacings)


def grid(ext, dummies, vsub):
    """Strips of the layout on their rows and columns, the pitch, the rows;
    `dummies` holds the resistors that resnet classed as dummies, `vsub` is
    the net of the vsub port."""
    if not ext.resistors:
        raise LayoutCheckError(f"{ext.path}: cell {ext.cell} has no resistor")
    if any(r.l is None for r in ext.resistors):
        bad = next(r for r in ext.resistors if r.l is None)
        raise LayoutCheckError(f"{ext.path}: {bad} has no head, so its length is unknown")
    across = [r for r in ext.resistors if not r.vertical]
    if across:
        raise LayoutCheckError(f"{ext.path}: the check reads vertical strips only, and {len(across)} of "
                               f"{len(ext.resistors)} strips run along x, the first at "
                               f"({across[0].x:.3f}, {across[0].y:.3f}) um")
    row_of, rows = rows_of(ext.resistors)
    pitch = pitch_of(ext.resistors, row_of)
    residues = Counter(round(round((r.x % pitch) / TOL) * TOL, 6) % pitch for r in ext.resistors)
    origin = residues.most_common(1)[0][0]
    strips = []
    for i, r in enumerate(ext.resistors):
        col = round((r.x - origin) / pitch)
        if abs(r.x - origin - col * pitch) > TOL:
            raise LayoutCheckError(f"{ext.path}: {r} is off the column grid of pitch {pitch:.3f} um")
        strips.append(Strip(x=r.x, y=r.y, l=r.l, dummy=r in dummies, row=row_of[i], col=col,
                            w=r.w, layers=r.layers, tied=vsub in r.nets))
    return strips, pitch, rows


# ======================================================================
# Size, device layers and tie of each strip
# ======================================================================
def judge(strips):
    """The unit, from the active strips, and the faults of each strip against
    it. A strip in an active row must have the unit's W and L, a strip outside
    them the unit's W and the length that most of them have; every strip must
    have the unit's device layers, and every dummy must reach vsub."""
    active = [s for s in strips if not s.dummy]
    if not active:
        raise LayoutCheckError("the layout has no active strip, only dummies")
    r0 = min(s.row for s in active)
    r1 = max(s.row for s in active)
    outer = [on_grid(s.l) for s in strips if not r0 <= s.row <= r1]
    unit = Unit(w=most_common(on_grid(s.w) for s in active), l=most_common(on_grid(s.l) for s in active),
                end_l=most_common(outer) if outer else None, layers=most_common(s.layers for s in active))
    for s in strips:
        s.faults = []
        if s.dummy and not s.tied:
            s.faults.append("not tied to vsub")
        if on_grid(s.w) != unit.w:
            s.faults.append(f"of W {s.w:.3f} um against the unit's {unit.w:.3f} um")
        if r0 <= s.row <= r1 and on_grid(s.l) != unit.l:
            s.faults.append(f"of L {s.l:.3f} um against the unit's {unit.l:.3f} um")
        if not r0 <= s.row <= r1 and on_grid(s.l) != unit.end_l:
            s.faults.append(f"of L {s.l:.3f} um against the end rows' {unit.end_l:.3f} um")
        if s.layers != unit.layers:
            s.faults.append(f"with device layers {names(s.layers)} against the unit's {names(unit.layers)}")
    return unit


def names(layers):
    return ", ".join(layers) if layers else "none"


# ======================================================================
# Ring and neighbours
# ======================================================================
def ring(strips, pitch, rows):
    """Places where the dummy ring is open, walking round from the bottom left
    corner, active strips that lack a neighbour at the pitch, and the strips
    off the ring that differ from the unit."""
    at = {}
    for s in strips:
        if (s.row, s.col) in at:
            raise LayoutCheckError(f"two strips stand at one place, ({s.x:.3f}, {s.y:.3f}) um")
        at[(s.row, s.col)] = s
    active = [s for s in strips if not s.dummy]
    if not active:
        raise LayoutCheckError("the layout has no active strip, only dummies")
    r0 = min(s.row for s in active)
    r1 = max(s.row for s in active)
    c0 = min(s.col for s in active)
    c1 = max(s.col for s in active)
    any_col = next(iter(at.values()))
    x_of = lambda c: any_col.x + (c - any_col.col) * pitch

    # walk round the ring
    walk = [("bottom", r0 - 1, c) for c in range(c0 - 1, c1 + 2)]
    walk += [("right", r, c1 + 1) for r in range(r0, r1 + 1)]
    walk += [("top", r1 + 1, c) for c in range(c1 + 1, c0 - 2, -1)]
    walk += [("left", r, c0 - 1) for r in range(r1, r0 - 1, -1)]
    opened, on_ring = [], set()
    for edge, r, c in walk:
        if not 0 <= r < len(rows):
            line = f"{edge} edge: no row of strips {'below' if r < 0 else 'above'} the active rows"
            if line not in opened:
                opened.append(line)
            continue
        s = at.get((r, c))
        on_ring.add((r, c))
        if s is None:
            opened.append(f"{edge} edge, row {r} column {c}, at ({x_of(c):.3f}, {rows[r].y:.3f}) um: no strip")
        elif not s.dummy:
            opened.append(f"{edge} edge, row {r} column {c}, at ({s.x:.3f}, {s.y:.3f}) um: an active strip")
        elif s.faults:
            opened.append(f"{edge} edge, row {r} column {c}, at ({s.x:.3f}, {s.y:.3f}) um: "
                          f"a dummy {' and '.join(s.faults)}")

    # ring rows no farther off than the active rows from each other
    if r1 > r0:
        limit = max(rows[r + 1].lo - rows[r].hi for r in range(r0, r1))
        between = "the active rows lie from each other"
    else:
        limit = max(s.l for s in active)
        between = "the length of the active strips"
    for edge, gap in (("bottom", rows[r0].lo - rows[r0 - 1].hi if r0 > 0 else None),
                      ("top", rows[r1 + 1].lo - rows[r1].hi if r1 + 1 < len(rows) else None)):
        if gap is not None and gap > limit + TOL:
            opened.append(f"{edge} edge: the row of dummies lies {gap:.3f} um off the active rows, "
                          f"farther than {between} ({limit:.3f} um)")

    holes = []
    for s in sorted(active, key=lambda s: (s.row, s.col)):
        for side, c in (("left", s.col - 1), ("right", s.col + 1)):
            if (s.row, c) not in at:
                holes.append(f"active strip at ({s.x:.3f}, {s.y:.3f}) um has no strip on its {side} "
                             f"at the pitch of {pitch:.3f} um")
    misfits = [f"{'dummy' if s.dummy else 'active strip'} at ({s.x:.3f}, {s.y:.3f}) um {' and '.join(s.faults)}"
               for s in sorted(strips, key=lambda s: (s.row, s.col))
               if s.faults and (s.row, s.col) not in on_ring]
    return opened, holes, misfits


# ======================================================================
# Centroids
# ======================================================================
def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def offsets(groups, centre):
    """Offset of each group's centroid from the centre, and of ladder a from
    ladder b; the worst is the largest of |dx| and |dy| (the first on a tie)."""
    out = []
    for name, points in groups.items():
        cx, cy = centroid(points)
        out.append((name, round(cx - centre[0], 6) + 0.0, round(cy - centre[1], 6) + 0.0))
    if "ladder a" in groups and "ladder b" in groups:
        (ax, ay), (bx, by) = centroid(groups["ladder a"]), centroid(groups["ladder b"])
        out.append(("ladder a against b", round(ax - bx, 6) + 0.0, round(ay - by, 6) + 0.0))
    worst = None
    for o in out:
        if worst is None or size(o) > size(worst):
            worst = o
    return out, worst


def traced_groups(cls):
    """Matched groups of each side, traced from the labelled nets by resnet."""
    groups = {}
    for side in ladder.SIDES:
        for g in ladder.GROUPS:
            members = cls.groups.get((side, g))
            if members:
                groups[f"{g} {side}"] = [(r.x, r.y) for r in members]
    return groups, cls.problems + [f"unclassified: {r}" for r in cls.unclassified]


# ======================================================================
# Input shield
# ======================================================================
def outline(ext):
    """Bounding box (x0, y0, x1, y1) of every resistor body, the ring's included."""
    return (min(r.x - r.w / 2 for r in ext.resistors), min(r.y - r.l / 2 for r in ext.resistors),
            max(r.x + r.w / 2 for r in ext.resistors), max(r.y + r.l / 2 for r in ext.resistors))


def shield(ext):
    """(ok, text): the shield check waits for the input routes."""
    x0, y0, x1, y1 = outline(ext)
    leaving = []
    for net in INPUTS:
        for name in ext.labels.get(net, []):
            e = ext.extent[name]
            if e[0] < x0 - TOL or e[1] < y0 - TOL or e[2] > x1 + TOL or e[3] > y1 + TOL:
                leaving.append(net)
    if leaving:
        return False, (f"FAIL: the route of {', '.join(sorted(set(leaving)))} leaves the array, "
                       f"and the shield check is not built yet")
    return True, "not checked: no route of inp or inn leaves the array"


# ======================================================================
# Whole check
# ======================================================================
def check(path, cell=None):
    ext = resnet.read(path, cell)
    cls = resnet.classify(ext)
    strips, pitch, rows = grid(ext, set(cls.dummies), ext.labels["vsub"][0])
    unit = judge(strips)
    centre = tuple(round(v, 6) + 0.0 for v in centroid([(s.x, s.y) for s in strips if not s.dummy]))
    report = Report(path=str(path), cell=ext.cell, strips=strips, rows=rows, pitch=pitch, centre=centre,
                    unit=unit)
    report.ring, report.holes, report.misfits = ring(strips, pitch, rows)
    groups, report.untraced = traced_groups(cls)
    if groups:
        report.offsets, report.worst = offsets(groups, centre)
    else:
        report.untraced.append("no matched group was traced")
    report.shield_ok, report.shield = shield(ext)
    return report


def show(report):
    """The report as printed lines."""
    active = sum(not s.dummy for s in report.strips)
    lines = [f"layout check: {report.path}, cell {report.cell}",
             f"  strips {len(report.strips)}: {active} active, {len(report.strips) - active} dummies, "
             f"{len(report.rows)} rows; pitch {report.pitch:.3f} um"]
    unit = report.unit
    end = f", end rows L {unit.end_l:.3f} um" if unit.end_l is not None else ""
    lines.append(f"  unit: W {unit.w:.3f} um, L {unit.l:.3f} um{end}, device layers {names(unit.layers)}")
    if report.ring:
        lines.append(f"  ring open: {report.ring[0]}")
        lines += [f"    also open: {line}" for line in report.ring[1:]]
    else:
        lines.append("  ring: closed on all four edges")
    lines += [f"  hole: {line}" for line in report.holes]
    lines += [f"  strip: {line}" for line in report.misfits]
    lines.append(f"  group centroids against the centroid of the active strips ({report.centre[0]:.3f}, "
                 f"{report.centre[1]:.3f}) um, "
                 f"limit {report.limit:.3f} um (a quarter of the pitch):")
    lines.append(f"    {'group':20s} {'dx um':>9s} {'dy um':>9s}")
    for name, dx, dy in report.offsets:
        lines.append(f"    {name:20s} {dx:9.3f} {dy:9.3f}")
    lines += [f"  not traced: {p}" for p in report.untraced]
    if report.worst is not None:
        name, dx, dy = report.worst
        verdict = "within the limit" if report.worst_within else "centroid off"
        lines.append(f"  worst: {name}, {size(report.worst):.3f} um ({dx:.3f}, {dy:.3f}): {verdict}")
    lines.append(f"  input shield: {report.shield}")
    lines.append(PASS if report.ok else "layout check: FAIL")
    return lines


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="check the dummy ring, the centroids and the input shield")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--cell", default=None, help="cell to check (default: the single top cell)")
    args = ap.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            report = check(path, args.cell)
        except (ResNetError, LayoutCheckError) as err:
            print(f"layout check: {path}: FAIL: {err}")
            failed = True
            continue
        print("\n".join(show(report)))
        failed = failed or not report.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
