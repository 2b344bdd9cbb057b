# ----------------------------------------------------------------------
# solver.py: ladder solver, Pelgrom sizing and end-gain budget
# ----------------------------------------------------------------------
import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hoytrim import ROOT, ladder, switches
from hoytrim.kit import LIMITS, Kit, KitError, corners as kit_corners

INPUTS = ROOT / "design" / "ladder.inputs.toml"
# Step L by 10 nm, because the unit's body is centred on its cell and both
# ends must land on the 5 nm grid.
GRID   = 0.010                               # um
ENDS   = (("gain_high", 1), ("gain_low", -1))
STEPS  = {"carry_up":   ((31, 1), (32, 1)),    # lower level first
          "carry_down": ((32, -1), (31, -1)),
          "zero_step":  ((0, -1), (0, 1))}
CODES  = [(ladder.TOP, 1), (ladder.TOP, -1)] + sorted({c for pair in STEPS.values() for c in pair})
LSB_ROWS = {"carry_up": "lsb_sigma_carry_up", "carry_down": "lsb_sigma_carry_down",
            "zero_step": "lsb_sigma_zero"}

TARGET_KEYS = ("r_mux_ohm", "loop_gain_db", "r_on_b0_per_r_u", "lsb_sigma_lsb", "reserve")
SEARCH_KEYS = ("n", "widths_um", "p", "k_choices", "r_u_ohm", "l_um", "show")


class SolverError(Exception):
    """Inputs that the solver cannot use, or a design it cannot find."""


# ======================================================================
# Inputs
# ======================================================================
@dataclass(frozen=True)
class Inputs:
    r_mux:       float
    loop_gain_db: float
    r_on_ratio:  float
    lsb_sigma:   float
    reserve:     float
    n:           tuple
    widths:      tuple
    p:           tuple
    k_choices:   int
    r_u:         tuple
    l:           tuple
    show:        int
    path:        str = ""

    @property
    def loop_gain(self):
        return 10 ** (self.loop_gain_db / 20)


def _toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SolverError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SolverError(f"{what} {path} is not valid TOML: {err}") from err


def _number(table, key, path, low=None, high=None):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SolverError(f"solver inputs {path}: '{key}' must be a number, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise SolverError(f"solver inputs {path}: '{key}' = {value} is outside {low} to {high}")
    return float(value)


def _pair(table, key, path, whole=False):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)
            or value[0] > value[1] or value[0] <= 0):
        raise SolverError(f"solver inputs {path}: '{key}' must be [first, last], "
                          f"0 < first <= last, not {value!r}")
    if whole and not all(isinstance(x, int) for x in value):
        raise SolverError(f"solver inputs {path}: '{key}' must hold whole numbers, not {value!r}")
    return tuple(value)


def load_inputs(path=INPUTS):
    """Targets and search ranges of the solver."""
    data = _toml(path, "solver inputs")
    for section, keys in (("targets", TARGET_KEYS), ("search", SEARCH_KEYS)):
        table = data.get(section)
        if not isinstance(table, dict):
            raise SolverError(f"solver inputs {path} lacks the [{section}] table")
        missing = [k for k in keys if k not in table]
        extra = [k for k in table if k not in keys]
        if missing or extra:
            raise SolverError(f"solver inputs {path}: [{section}] "
                              + (f"lacks {', '.join(missing)}" if missing else "")
                              + ("; " if missing and extra else "")
                              + (f"has unknown {', '.join(extra)}" if extra else ""))
    t, s = data["targets"], data["search"]
    widths = s["widths_um"]
    if not isinstance(widths, list) or not widths:
        raise SolverError(f"solver inputs {path}: 'widths_um' must be a list of the kit's widths")
    for w in widths:
        try:
            Kit.xhigh_po(w)
        except KitError as err:
            raise SolverError(f"solver inputs {path}: {err}") from err
    k_choices = s["k_choices"]
    show = s["show"]
    for key, value in (("k_choices", k_choices), ("show", show)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SolverError(f"solver inputs {path}: '{key}' must be a whole number of at least 1")
    n = _pair(s, "n", path, whole=True)
    if n[0] < 2:
        raise SolverError(f"solver inputs {path}: 'n' must start at 2 or more")
    return Inputs(r_mux=_number(t, "r_mux_ohm", path, 0.0), loop_gain_db=_number(t, "loop_gain_db", path, 0.0),
                  r_on_ratio=_number(t, "r_on_b0_per_r_u", path, 0.0, 1.0),
                  lsb_sigma=_number(t, "lsb_sigma_lsb", path, 0.0),
                  reserve=_number(t, "reserve", path, 0.0),
                  n=n, widths=tuple(float(w) for w in widths), p=_pair(s, "p", path, whole=True),
                  k_choices=k_choices, r_u=_pair(s, "r_u_ohm", path), l=_pair(s, "l_um", path),
                  show=show, path=str(path))


@dataclass(frozen=True)
class Limits:
    high:      tuple      # min, max of gain_high
    low:       tuple      # min, max of gain_low
    lsb_sigma: float      # smallest max of the LSB sigma rows

    @property
    def centre_high(self):
        return (self.high[0] + self.high[1]) / 2

    @property
    def centre_low(self):
        return (self.low[0] + self.low[1]) / 2

    @property
    def half_width(self):
        return min(self.high[1] - self.high[0], self.low[1] - self.low[0]) / 2


def load_limits(path=LIMITS):
    """The specification's limits of both end gains and the LSB sigma rows."""
    data = _toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    ends = {}
    for name, _ in ENDS:
        row = rows.get(name)
        if row is None or not all(isinstance(row.get(k), (int, float)) for k in ("min", "max")):
            raise SolverError(f"limits file {path} has no row '{name}' with min and max")
        if row["min"] >= row["max"]:
            raise SolverError(f"limits file {path}: row '{name}' has min {row['min']} >= max {row['max']}")
        ends[name] = (float(row["min"]), float(row["max"]))
    sigmas = []
    for name in LSB_ROWS.values():
        row = rows.get(name)
        if row is None or not isinstance(row.get("max"), (int, float)):
            raise SolverError(f"limits file {path} has no row '{name}' with a max")
        sigmas.append(float(row["max"]))
    return Limits(high=ends["gain_high"], low=ends["gain_low"], lsb_sigma=min(sigmas))


# ======================================================================
# Candidates and their figures
# ======================================================================
@dataclass(frozen=True)
class Candidate:
    n: int
    k: float
    p: int
    w: float
    l: float

    def record(self):
        return ladder.Record(n=self.n, f=self.n, k=self.k, p=self.p, w=self.w, l=self.l)

    @property
    def key(self):
        return (self.n, self.k, self.p, self.w, self.l)


@dataclass
class CornerFigures:
    corner:  str
    r_u:     float                          # ohm, model card at the corner's temperature
    mean:    dict = field(default_factory=dict)   # end -> predicted gain
    terms:   dict = field(default_factory=dict)   # end -> {nominal, mux, switch, loop}
    sigma:   dict = field(default_factory=dict)   # end -> sigma of the gain
    budget:  dict = field(default_factory=dict)   # end -> |mean - centre| + 3 sigma
    lsb:     dict = field(default_factory=dict)   # step -> sigma in LSB


@dataclass
class Figures:
    candidate: Candidate
    sigma_u:   float
    r_u_tt:    float                       # ohm, tt, 27 C, model card
    units:     int                         # both sides
    area_body: float                       # um2
    corners:   list
    reasons:   list

    @property
    def passes(self):
        return not self.reasons

    def worst_budget(self):
        """(budget, corner, end) of the largest budget figure."""
        return max(((c.budget[e], c.corner, e) for c in self.corners for e in c.budget),
                   key=lambda x: (x[0], x[1], x[2]))

    def worst_lsb(self):
        """(sigma in LSB, corner, step) of the largest LSB sigma."""
        return max(((c.lsb[s], c.corner, s) for c in self.corners for s in c.lsb),
                   key=lambda x: (x[0], x[1], x[2]))


class Model:
    """Kit, corners, limits and targets: everything a candidate is judged by."""

    def __init__(self, inputs, limits, corners, card, r_mux=None, r_on_ratio=None):
        """r_mux, r_on_ratio: corner name -> the multiplexer's R_on in ohm and
        R_on(b0) / R_U; None holds the inputs' values at every corner."""
        self.inputs = inputs
        self.limits = limits
        self.corners = corners
        self.card = card
        self.r_mux = r_mux
        self.r_on_ratio = r_on_ratio
        self.loop_db = None              # corner name -> DC loop gain in dB; None: the target
        self.mux_fingers = None          # fingers of the sized multiplexer
        for name, table in (("r_mux", r_mux), ("r_on_ratio", r_on_ratio)):
            if table is not None and set(table) != {c.name for c in corners}:
                raise SolverError(f"{name} must name every corner, not {', '.join(sorted(table))}")
        self.budget = limits.half_width - inputs.reserve
        if self.budget <= 1e-12:
            raise SolverError(f"reserve {inputs.reserve} leaves no end-gain budget "
                              f"(half width {limits.half_width})")
        if inputs.lsb_sigma > limits.lsb_sigma:
            raise SolverError(f"the LSB sigma target {inputs.lsb_sigma} LSB is past the "
                              f"specification's limit {limits.lsb_sigma} LSB")
        self._sides = {}

    @classmethod
    def load(cls, inputs=INPUTS, limits=LIMITS, kit=None, size_mux=True, runs=switches.RUNS):
        """The model of the inputs; with size_mux the multiplexer is sized for
        r_mux_ohm at its worst corner by ngspice runs in runs, and its R_on
        taken at every corner."""
        kit = kit or Kit()
        inp, corners = load_inputs(inputs), kit_corners(limits)
        r_mux, mux_fingers = None, None
        if size_mux:
            try:
                mux_fingers, r_mux = switches.size_mux(corners, inp.r_mux, runs=runs, kit=kit)
            except switches.SwitchError as err:
                raise SolverError(str(err)) from None
        model = cls(inp, load_limits(limits), corners, kit.xhigh_po_card(), r_mux=r_mux)
        model.mux_fingers = mux_fingers
        return model

    def with_switches(self, r_on_ratio):
        """The same model with R_on(b0) / R_U of sized switches at every corner."""
        model = Model(self.inputs, self.limits, self.corners, self.card, self.r_mux, r_on_ratio)
        model.mux_fingers = self.mux_fingers
        return model

    # trim of the end codes about f/n, and the centre f/n
    @property
    def trim(self):
        return (self.limits.centre_high - self.limits.centre_low) / 2

    def ideal_k(self, n):
        """k that puts both end codes on the limits' centres by equation (1)."""
        return (ladder.TOP + 0.5) * n / (2 ** ladder.BITS * self.trim) - 1

    def k_values(self, n):
        """Valid half-unit k nearest the ideal: every group of a side must have an
        even count, so that the array can place it point-symmetric."""
        ideal = self.ideal_k(n)
        values = [x / 2 for x in range(max(2, int(2 * ideal) - 12), int(2 * ideal) + 14)]
        valid = [k for k in values if int(k) % 2 == 0]
        valid.sort(key=lambda k: (abs(k - ideal), k))
        return sorted(valid[:self.inputs.k_choices])

    def r_u(self, w, l, corner=None):
        """R_U by the model card: at a corner's res and temperature, or tt, 27 C."""
        if corner is None:
            return self.card.resistance(w, l, "typical", 27.0)
        return self.card.resistance(w, l, corner.res, corner.temp)

    def _side(self, rec, code, switches):
        key = (rec.n, rec.f, rec.k, rec.p, code, switches)
        if key not in self._sides:
            els, _ = ladder.code_elements(rec, *code, ladder.Terms(r_u=1.0, r_mux=1.0,
                                                                   r_on_b0=1.0 if switches else 0.0))
            self._sides[key] = (ladder.Side(els), els)
        return self._sides[key]

    def _ohms(self, els, r_u, r_mux, r_on):
        """Element values (corners, elements) for arrays of R_U, R_mux and R_on(b0)."""
        out = np.empty((len(r_u), len(els)))
        for j, e in enumerate(els):
            if e.group == "mux":
                out[:, j] = r_mux
            elif e.group == "switch":
                out[:, j] = e.units * r_on      # units built for R_on(b0) = 1
            else:
                out[:, j] = e.units * r_u
        return out

    def evaluate(self, cand):
        """Every figure of a candidate at every corner."""
        rec = cand.record()
        inp = self.inputs
        counts = ladder.group_counts(rec)
        reasons = []
        odd = [g for g, c in counts.items() if c % 2]
        if odd:
            reasons.append(f"odd count of {', '.join(odd)}: no point-symmetric placement")
        # Corners of equal R_U, R_mux and R_on share one solution.
        r_all = np.array([self.r_u(cand.w, cand.l, c) for c in self.corners])
        mux_all = np.array([self.r_mux[c.name] if self.r_mux else inp.r_mux for c in self.corners])
        ratio_all = np.array([self.r_on_ratio[c.name] if self.r_on_ratio else inp.r_on_ratio
                              for c in self.corners])
        rows, where = np.unique(np.column_stack([r_all, mux_all, ratio_all]), axis=0, return_inverse=True)
        where = where.ravel()
        r_u, r_mux, r_on = rows[:, 0], rows[:, 1], rows[:, 2] * rows[:, 0]
        sigma_u = self.card.sigma(cand.w, cand.l)
        loop = inp.loop_gain

        # gains and sensitivities at every code, ideal amplifier
        gain, sens, var = {}, {}, None
        for code in CODES:
            side, els = self._side(rec, code, True)
            g, s = side.solve(self._ohms(els, r_u, r_mux, r_on), sensitivities=True)
            gain[code], sens[code] = g, s
            var = np.array([e.var for e in els])

        # variance of a stage figure from a side's sensitivities: two sides, halved
        def sigma_of(d):
            return sigma_u * np.sqrt((d ** 2 * var).sum(axis=1) / 2.0)

        # end gains: mux alone, then every switch; loop gain last
        centre = {"gain_high": self.limits.centre_high, "gain_low": self.limits.centre_low}
        figs = [CornerFigures(corner=c.name, r_u=float(r_all[i])) for i, c in enumerate(self.corners)]
        for name, sign in ENDS:
            code = (ladder.TOP, sign)
            nominal = ladder.gain(rec, *code)
            side, els = self._side(rec, code, False)
            mux_only = side.solve(self._ohms(els, r_u, r_mux, 0.0 * r_on))
            full = gain[code]
            sig = sigma_of(sens[code])
            for f, i in zip(figs, where):
                at = 10 ** (self.loop_db[f.corner] / 20) if self.loop_db else loop
                mean = float(full[i]) * at / (1 + at)
                f.terms[name] = {"nominal": nominal - centre[name],
                                 "mux": float(mux_only[i] - nominal),
                                 "switch": float(full[i] - mux_only[i]),
                                 "loop": mean - float(full[i])}
                f.mean[name] = mean
                f.sigma[name] = float(sig[i])
                f.budget[name] = abs(mean - centre[name]) + 3 * float(sig[i])

        # LSB steps in each sample's own LSB
        top, bottom = (ladder.TOP, 1), (ladder.TOP, -1)
        lsb = (gain[top] - gain[bottom]) / (2 ** (ladder.BITS + 1) - 1)
        d_lsb = (sens[top] - sens[bottom]) / (2 ** (ladder.BITS + 1) - 1)
        for step, (lo, hi) in STEPS.items():
            x = (gain[hi] - gain[lo]) / lsb
            dx = ((sens[hi] - sens[lo]) - x[:, None] * d_lsb) / lsb[:, None]
            sig = sigma_of(dx)
            for f, i in zip(figs, where):
                f.lsb[step] = float(sig[i])

        # judgement
        area = 2 * sum(counts.values()) * cand.w * cand.l
        r_tt = self.r_u(cand.w, cand.l)
        if not inp.r_u[0] <= r_tt <= inp.r_u[1]:
            reasons.append(f"R_U {r_tt:.0f} ohm at tt is outside {inp.r_u[0]:.0f} to {inp.r_u[1]:.0f}")
        fig = Figures(candidate=cand, sigma_u=sigma_u, r_u_tt=r_tt, units=2 * sum(counts.values()),
                      area_body=area, corners=figs, reasons=reasons)
        worst, corner, end = fig.worst_budget()
        if worst > self.budget:
            reasons.append(f"end-gain budget {worst:.6f} at {corner} ({end}) is past {self.budget:.4f}")
        s, corner, step = fig.worst_lsb()
        if s > inp.lsb_sigma:
            reasons.append(f"LSB sigma {s:.4f} LSB at {corner} ({step}) is past {inp.lsb_sigma}")
        return fig

    # ------------------------------------------------------------------
    # search
    # ------------------------------------------------------------------
    def l_bounds(self, w):
        """Unit lengths on the grid whose R_U at tt lies in the search's range."""
        r0 = self.r_u(w, 0.0)
        r1 = self.r_u(w, 1.0) - r0
        lo = max(self.inputs.l[0], (self.inputs.r_u[0] - r0) / r1)
        hi = min(self.inputs.l[1], (self.inputs.r_u[1] - r0) / r1)
        lo, hi = math.ceil(lo / GRID - 1e-9), math.floor(hi / GRID + 1e-9)
        return (lo, hi) if lo <= hi else None

    def least_l(self, n, k, p, w):
        """Figures of the shortest passing unit of n, k, p, w on the grid, or None.

        The budget falls with L, so the passing lengths are taken as one
        interval: the result passes and one grid step less fails. A first
        guess from budget = a + b / sqrt(L) through both bounds narrows the
        bisection."""
        bounds = self.l_bounds(w)
        if bounds is None:
            return None
        lo, hi = bounds

        def at(i):
            return self.evaluate(Candidate(n, k, p, w, round(i * GRID, 3)))

        top = at(hi)
        if not top.passes:
            return None
        first = at(lo)
        if first.passes:
            return first

        # first guess, then its bracket
        b_lo, b_hi = first.worst_budget()[0], top.worst_budget()[0]
        x_lo, x_hi = 1 / math.sqrt(lo), 1 / math.sqrt(hi)
        if b_lo > b_hi and x_lo > x_hi:
            slope = (b_lo - b_hi) / (x_lo - x_hi)
            x = x_hi + (self.budget - b_hi) / slope
            guess = 1 / (x * x) if x > 0 else hi * GRID
            for a, b in ((0.98, 1.02), (0.9, 1.1)):
                i_lo = max(lo, math.floor(guess * a / GRID))
                i_hi = min(hi, math.ceil(guess * b / GRID))
                if i_lo >= i_hi:
                    continue
                f_lo, f_hi = at(i_lo), at(i_hi)
                if f_hi.passes and not f_lo.passes:
                    lo, hi, top = i_lo, i_hi, f_hi
                    break
                if f_lo.passes:
                    hi, top = i_lo, f_lo
                elif not f_hi.passes:
                    lo = i_hi
        while hi - lo > 1:
            mid = (lo + hi) // 2
            fig = at(mid)
            if fig.passes:
                hi, top = mid, fig
            else:
                lo = mid
        return top

    def drawable(self):
        """Widths of the search that the array generator can draw, and the
        reasons of those it cannot."""
        from hoytrim.layout import rarray
        ok, refused = [], {}
        for w in self.inputs.widths:
            probe = ladder.Record(n=4, f=4, k=38.5, p=2, w=w, l=30.0)
            try:
                rarray.plan(probe)
                ok.append(w)
            except rarray.ArrayError as err:
                refused[w] = str(err)
        return ok, refused

    def combos(self):
        """Every n, k, p and drawable width of the search whose groups have even counts."""
        inp = self.inputs
        widths, _ = self.drawable()
        out = []
        for n in range(inp.n[0], inp.n[1] + 1):
            for k in self.k_values(n):
                for p in range(inp.p[0], inp.p[1] + 1):
                    if (n * p * p) % 2 == 0:
                        out += [(n, k, p, w) for w in widths]
        return out

    def search(self, jobs=1):
        """The shortest passing unit of every combination, in a pool of processes."""
        combos = self.combos()
        if jobs <= 1:
            found = [self.least_l(*c) for c in combos]
        else:
            import multiprocessing
            with multiprocessing.get_context("fork").Pool(jobs, initializer=_worker, initargs=(self,)) as pool:
                found = pool.map(_least, combos, chunksize=4)
        return [f for f in found if f is not None]


_MODEL = None


def _worker(model):
    global _MODEL
    _MODEL = model


def _least(combo):
    return _MODEL.least_l(*combo)


def bench_prediction(rec, r_u, r_mux, aol, sigma_u):
    """Means and sigmas that a study bench of the array should show: ideal
    switches, the multiplexer as r_mux, amplifiers of gain aol. Ends as gains,
    steps in each sample's own LSB."""
    gain, sens, var = {}, {}, None
    for code in CODES:
        els, ohms = ladder.code_elements(rec, *code, ladder.Terms(r_u=r_u, r_mux=r_mux, aol=aol))
        g, d = ladder.Side(els).solve(ohms[None, :], aol, sensitivities=True)
        gain[code], sens[code] = float(g[0]), d[0]
        var = np.array([e.var for e in els])

    def sigma_of(d):
        return float(sigma_u * np.sqrt((d ** 2 * var).sum() / 2.0))

    out = {name: {"mean": gain[(ladder.TOP, sign)], "sigma": sigma_of(sens[(ladder.TOP, sign)])}
           for name, sign in ENDS}
    top, bottom = (ladder.TOP, 1), (ladder.TOP, -1)
    levels = 2 ** (ladder.BITS + 1) - 1
    lsb = (gain[top] - gain[bottom]) / levels
    d_lsb = (sens[top] - sens[bottom]) / levels
    for step, (lo, hi) in STEPS.items():
        x = (gain[hi] - gain[lo]) / lsb
        out[step] = {"mean": x, "sigma": sigma_of(((sens[hi] - sens[lo]) - x * d_lsb) / lsb)}
    return out


def pelgrom_area(sigma, gain, ratio=1.0, mismatch=None):
    """Body area of each n and f chain that gives an end gain of `gain` the
    sigma `sigma`, from the n and f chains alone (ratio f/n)."""
    mismatch = Kit().xhigh_po_card().mismatch if mismatch is None else mismatch
    return (mismatch / sigma) ** 2 * (gain ** 2 + ratio ** 2) / 2


def pick(figures):
    """The passing candidate of least body area; ties go to the smaller key."""
    passing = [f for f in figures if f.passes]
    if not passing:
        raise SolverError("no candidate passes the end-gain budget and the LSB sigma target")
    return min(passing, key=lambda f: (round(f.area_body, 6), f.candidate.key))


# ======================================================================
# Record and table
# ======================================================================
def _round(x, digits=7):
    return float(f"{x:.{digits}g}")


def record(model, fig, box=None):
    """The design record of the chosen candidate, as a JSON-ready dict."""
    c, inp = fig.candidate, model.inputs
    worst, corner, end = fig.worst_budget()
    lsb, lsb_corner, step = fig.worst_lsb()
    predicted = {
        "r_u_tt_ohm":     _round(fig.r_u_tt),
        "sigma_u":        _round(fig.sigma_u),
        "units":          fig.units,
        "area_body_um2":  _round(fig.area_body),
        "budget":         {"limit": _round(model.budget), "worst": _round(worst),
                           "corner": corner, "end": end},
        "lsb_sigma":      {"target": inp.lsb_sigma, "worst": _round(lsb),
                           "corner": lsb_corner, "step": step},
        "corners":        [{"corner": f.corner, "r_u_ohm": _round(f.r_u),
                            **{e: {"mean": _round(f.mean[e], 9), "sigma": _round(f.sigma[e]),
                                   "budget": _round(f.budget[e]),
                                   **{t: _round(v) for t, v in f.terms[e].items()}}
                               for e, _ in ENDS},
                            "lsb_sigma": {s: _round(v) for s, v in f.lsb.items()}}
                           for f in fig.corners],
    }
    if box is not None:
        predicted["area_box_um2"] = _round(box)
    return {
        "generated": ("by hoytrim's ladder solver (hoytrim/solver.py, make size) from "
                      "design/ladder.inputs.toml and signoff/trimamp.limits.toml; do not edit"),
        "about": ("Resistor network of trimamp: n input units, f feedback units, k units in each "
                  "k chain (half units as two units in parallel), the n and f chains as p parallel "
                  "strings of n p units, every unit one res_xhigh_po of w_um by l_um. Terms of the "
                  "budget are signed: mean = centre + nominal + mux + switch + loop; budget = "
                  "|mean - centre| + 3 sigma. R_U at each corner by the model card's tc1 and tc2."),
        "n": c.n, "f": c.n, "k": c.k, "p": c.p,
        "unit": {"device": "res_xhigh_po", "w_um": c.w, "l_um": c.l},
        "inputs": {"r_mux_ohm": inp.r_mux,
                   "r_mux_about": ("the multiplexer's R_on by the switch sizer at every corner, "
                                   "sized for r_mux_ohm at its worst" if model.r_mux else
                                   "held at every corner"),
                   "r_mux_by_corner": ({k: _round(v) for k, v in model.r_mux.items()}
                                       if model.r_mux else None),
                   "loop_gain_db": inp.loop_gain_db,
                   "loop_gain_about": "DC loop gain at every corner (target until the TIA sizer)",
                   "r_on_b0_per_r_u": inp.r_on_ratio, "lsb_sigma_lsb": inp.lsb_sigma,
                   "reserve": inp.reserve, "widths_um": list(model.drawable()[0]),
                   "widths_left_out": {f"{w:g}": why for w, why in model.drawable()[1].items()}},
        "predicted": predicted,
    }


def table(figures, budget, show, box=None):
    """Lines of the best candidates by body area; box gives a candidate's outline in um2."""
    head = (f"{'n':>3} {'k':>6} {'p':>2} {'W':>5} {'L':>8} {'R_U tt':>8} {'units':>5} "
            f"{'body um2':>9} {'box um2':>9} {'budget':>9} {'at':>11} {'sigma hi':>9} {'LSB sig':>8}  verdict")
    lines = [head]
    for f in figures[:show]:
        c = f.candidate
        worst, corner, _ = f.worst_budget()
        lsb, _, _ = f.worst_lsb()
        hi = max(x.sigma["gain_high"] for x in f.corners)
        outline = f"{box(c):9.0f}" if box else f"{'':>9}"
        verdict = "pass" if f.passes else "; ".join(f.reasons)
        lines.append(f"{c.n:3d} {c.k:6.1f} {c.p:2d} {c.w:5.2f} {c.l:8.3f} {f.r_u_tt / 1e3:7.1f}k "
                     f"{f.units:5d} {f.area_body:9.0f} {outline} {worst:9.6f} {corner:>11} {hi:9.6f} "
                     f"{lsb:8.4f}  {verdict}")
    lines.append(f"budget limit {budget:.4f}; body: resistor body of every unit, both sides; "
                 f"box: outline of the drawn array")
    return lines


def describe(model, fig):
    """Lines of one candidate's figures: equation (1), the nodal means at tt and
    at the worst corner, sigmas, step and LSB sigmas."""
    c = fig.candidate
    rec = c.record()
    worst, corner, end = fig.worst_budget()
    at = {x.corner: x for x in fig.corners}
    lsb = (ladder.gain(rec, ladder.TOP, 1) - ladder.gain(rec, ladder.TOP, -1)) / (2 ** (ladder.BITS + 1) - 1)
    lines = [f"candidate n = f = {c.n}, k = {c.k:g}, p = {c.p}, unit {c.w} x {c.l} um, "
             f"R_U {fig.r_u_tt / 1e3:.2f} kOhm at tt, {fig.units} units, body {fig.area_body:.0f} um2",
             f"  step (1 LSB) by equation (1): {lsb:.7f}",
             f"  {'end':10} {'eq. (1)':>10} {'tt':>10} {corner:>10} {'sigma':>9} {'budget':>9}"]
    for name, sign in ENDS:
        lines.append(f"  {name:10} {ladder.gain(rec, ladder.TOP, sign):10.6f} {at['tt'].mean[name]:10.6f} "
                     f"{at[corner].mean[name]:10.6f} {at[corner].sigma[name]:9.6f} {at[corner].budget[name]:9.6f}")
    for step in STEPS:
        s = max(x.lsb[step] for x in fig.corners)
        lines.append(f"  {step:10} sigma {s:.4f} LSB (largest over the corners)")
    lines.append(f"  verdict: {'pass' if fig.passes else '; '.join(fig.reasons)} "
                 f"(worst budget {worst:.6f} at {corner}, {end}; limit {model.budget:.4f})")
    return lines


def ranked(figures):
    return sorted(figures, key=lambda f: (round(f.area_body, 6), f.candidate.key))


# ======================================================================
# Switches of the chosen network
# ======================================================================
def size_switches(model, fig, runs=switches.RUNS, kit=None):
    """Unit finger, multiplexer and drivers for the chosen candidate, by ngspice
    runs in runs, and the candidate's figures with them."""
    if model.mux_fingers is None:
        raise SolverError("the model has no sized multiplexer (Model.load with size_mux)")
    kit = kit or Kit()
    c = fig.candidate
    r_u = {x.name: model.r_u(c.w, c.l, x) for x in model.corners}
    unit_w, ratio, worst = switches.size_unit(model.corners, r_u, runs=runs, kit=kit)
    fingers = switches.driver_fingers(1, model.mux_fingers)
    driver_l, leakage = switches.size_drivers(model.corners, fingers, runs=runs, kit=kit)
    table = switches.predictions(model.corners, unit_w, model.mux_fingers, r_u, runs=runs, kit=kit)
    figures = model.with_switches({row["corner"]: row["r_on_b0_per_r_u"] for row in table}).evaluate(c)
    if not figures.passes:
        raise SolverError("the chosen network fails with its sized switches: " + "; ".join(figures.reasons))
    return {"unit_w": unit_w, "ratio": ratio, "worst": worst, "fingers": fingers, "driver_l": driver_l,
            "leakage": leakage, "table": table, "figures": figures}


def switch_record(model, sized):
    """The design record of the switches, as a JSON-ready dict."""
    return {
        "generated": ("by hoytrim's ladder solver (hoytrim/solver.py, hoytrim/switches.py, make size) "
                      "from ngspice runs of the kit in its own mode, design/ladder.inputs.toml and "
                      "design/ladder.json; do not edit"),
        "about": ("Transmission gates of trimamp. A unit is one nfet_01v8 and one pfet_01v8 finger of "
                  "w_um by l_um; each leg's gate is one instance of its units' fingers (nf), one gate to "
                  "the select bus and one to vcm, and the half-LSB leg and the termination one always-on "
                  "unit each. The multiplexer's gates are fingers of their own width. Each bit's driver "
                  "is two inverters of its fingers. R_on is simulated at VDS = 0 with 0.5 mV across the "
                  "gate; a leg's ends at vdd/2, the multiplexer's the mean of its R_on with its ends "
                  "25 mV above and below vdd/2, where the dc bench's inputs sit. The drivers' static "
                  "current is every driver's together, the same at every code."),
        "unit": {"fingers": 1, "w_um": sized["unit_w"], "l_um": switches.L_GATE},
        "leg_units": dict(switches.LEG_UNITS),
        "mux": {"fingers": model.mux_fingers, "w_um": switches.MUX_WIDTH, "l_um": switches.L_GATE,
                "r_max_ohm": model.inputs.r_mux},
        "drivers": {"l_um": sized["driver_l"], "nfet_w_um": switches.DRIVER_NFET_W,
                    "pfet_w_um": switches.DRIVER_PFET_W, "fingers": sized["fingers"]},
        "targets": {"r_on_b0_per_r_u": [0.2, 0.3333], "driver_static_current_max_ua":
                    switches.DRIVER_LEAKAGE * 1e6},
        "predicted": {"worst_r_on_b0_per_r_u": _round(sized["ratio"]), "worst_corner": sized["worst"],
                      "corners": [{**{k: (_round(v) if isinstance(v, float) else v) for k, v in row.items()},
                                   "driver_static_current_ua": _round(sized["leakage"][row["corner"]] * 1e6)}
                                  for row in sized["table"]]},
    }


# ======================================================================
# Command line
# ======================================================================
def main(argv=None):
    ap = argparse.ArgumentParser(description="size the resistor network of trimamp")
    ap.add_argument("--inputs", default=str(INPUTS))
    ap.add_argument("--limits", default=str(LIMITS))
    ap.add_argument("--out", default=str(ladder.RECORD))
    ap.add_argument("--switches", default=str(switches.RECORD))
    ap.add_argument("--jobs", type=int, default=None, help="processes at once (default nproc)")
    ap.add_argument("--amplifier", default=None,
                    help="re-run the budget of the record in --out with the amplifier record's loop gains")
    ap.add_argument("--evaluate", nargs=5, metavar=("N", "K", "P", "W", "L"),
                    help="print the figures of one candidate and write no record")
    args = ap.parse_args(argv)
    if args.amplifier:
        return with_amplifier(args)
    if args.evaluate:
        try:
            model = Model.load(args.inputs, args.limits)
            n, k, p, w, l = args.evaluate
            fig = model.evaluate(Candidate(int(n), float(k), int(p), float(w), float(l)))
        except (SolverError, KitError, ValueError, ladder.RecordError) as err:
            print(f"solver: {err}", file=sys.stderr)
            return 1
        for line in describe(model, fig):
            print(line)
        return 0
    try:
        model = Model.load(args.inputs, args.limits)
        from hoytrim.spice import nproc
        figures = ranked(model.search(jobs=args.jobs or nproc()))
        best = pick(figures)
    except (SolverError, KitError) as err:
        print(f"solver: {err}", file=sys.stderr)
        return 1
    from hoytrim.layout import rarray
    try:
        outline = rarray.estimate(best.candidate.record())
    except rarray.ArrayError as err:
        print(f"solver: the array cannot place the chosen candidate: {err}", file=sys.stderr)
        return 1
    box = outline.width * outline.height
    for w, why in model.drawable()[1].items():
        print(f"solver: width {w} um left out: {why}")
    print(f"solver: {len(figures)} passing shortest units of {model.inputs.n[0]} <= n = f <= "
          f"{model.inputs.n[1]}, k in half units, p {model.inputs.p[0]} to {model.inputs.p[1]}")
    def area_box(c):
        outline = rarray.estimate(c.record())
        return outline.width * outline.height

    for line in table(figures, model.budget, model.inputs.show, area_box):
        print(line)
    per_n = {}
    for f in figures:
        per_n.setdefault(f.candidate.n, f)
    print("best of each n:")
    for line in table([per_n[n] for n in sorted(per_n)], model.budget, len(per_n), area_box)[1:-1]:
        print(line)
    # switches of the chosen network, and its budget with them
    c = best.candidate
    try:
        sized = size_switches(model, best)
    except (SolverError, switches.SwitchError) as err:
        print(f"solver: {err}", file=sys.stderr)
        return 1
    worst, corner, end = sized["figures"].worst_budget()
    print(f"solver: switch unit one finger of {sized['unit_w']:g} um at L {switches.L_GATE:g} um, "
          f"R_on(b0) / R_U {sized['ratio']:.3f} at {sized['worst']}; multiplexer "
          f"{model.mux_fingers} fingers of {switches.MUX_WIDTH:g} um; drivers at L {sized['driver_l']:g} um; "
          f"budget with them {worst:.6f} at {corner}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    data = record(model, best, box)
    data["predicted"]["with_sized_switches"] = {"worst": _round(worst), "corner": corner, "end": end}
    out.write_text(json.dumps(data, indent=2) + "\n")
    switch_out = Path(args.switches)
    switch_out.parent.mkdir(parents=True, exist_ok=True)
    switch_out.write_text(json.dumps(switch_record(model, sized), indent=2) + "\n")
    print(f"solver: n = f = {c.n}, k = {c.k:g}, p = {c.p}, unit {c.w} x {c.l} um, array "
          f"{outline.width:.2f} x {outline.height:.2f} um ({box:.0f} um2) -> {out}, {switch_out}")
    return 0


def amplifier_loops(path):
    """Corner name -> predicted DC loop gain (dB, DM, 1.1 code) of an amplifier record,
    the lesser of R_U as the kit is installed and by the model card where both are given."""
    try:
        data = json.loads(Path(path).read_text())
        out = {row["corner"]: float(row["dm"]["dc_db"]) for row in data["predicted"]["corners"]}
        for row in data["predicted"].get("corners_card", []):
            out[row["corner"]] = min(out[row["corner"]], float(row["dm"]["dc_db"]))
        return out
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise SolverError(f"amplifier record {path}: {err}") from None


def with_amplifier(args):
    """The record's network and switches with the amplifier's loop gain at every
    corner in place of the target, written as predicted.with_amplifier. The
    multiplexer's R_on and R_on(b0) / R_U come from the two records, as the
    switch sizer wrote them."""
    out = Path(args.out)
    try:
        data = json.loads(out.read_text())
        rec = ladder.load(out)
        base = Model.load(args.inputs, args.limits, size_mux=False)
        r_mux = data["inputs"]["r_mux_by_corner"]
        ratios = {name: row["r_on_b0_per_r_u"] for name, row in switches.predicted(args.switches).items()}
        model = Model(base.inputs, base.limits, base.corners, base.card, r_mux, ratios)
        cand = Candidate(rec.n, rec.k, rec.p, rec.w, rec.l)
        loops = amplifier_loops(args.amplifier)
        if set(loops) != {c.name for c in model.corners}:
            raise SolverError(f"amplifier record {args.amplifier} does not name every corner")
        model.loop_db = loops
        fig = model.evaluate(cand)
    except (SolverError, KitError, ladder.RecordError, switches.SwitchError, OSError,
            json.JSONDecodeError, KeyError, TypeError) as err:
        print(f"solver: {err}", file=sys.stderr)
        return 1
    worst, corner, end = fig.worst_budget()
    data["predicted"]["with_amplifier"] = {
        "about": "the budget with the amplifier record's DC loop gain at every corner in place of the target",
        "amplifier": Path(args.amplifier).name if Path(args.amplifier).is_absolute() else args.amplifier,
        "worst": _round(worst), "corner": corner, "end": end,
        "corners": [{"corner": f.corner, "loop_gain_db": _round(loops[f.corner]),
                     **{e: {"budget": _round(f.budget[e]), "loop": _round(f.terms[e]["loop"])}
                        for e in ("gain_high", "gain_low")}} for f in fig.corners]}
    out.write_text(json.dumps(data, indent=2) + "\n")
    print(f"solver: budget with the amplifier's loop gains {worst:.6f} at {corner} ({end}) -> {out}")
    return 0 if worst <= model.budget else 1


if __name__ == "__main__":
    sys.exit(main())
