"""End gains of trimamp under resistor mismatch: a Monte Carlo study.

What it runs
  The bench templates/benches/endgain_mc.sp.j2 holds the resistor array
  (build/cells/rarray.spice) with ideal parts around it: an ideal fully
  differential amplifier, ideal switches, vcm = 0.9 V, inputs +-25 mV about
  vcm. One ngspice run gives both end gains of one part: the first op runs
  the 1.1 code (b6 = 0, magnitude 63), `alter` turns the sign multiplexer
  over, the second op runs the 0.9 code (b6 = 1, magnitude 63).
  Gain = (V(outp) - V(outn)) / (V(inp) - V(inn)).
  The nominal run uses the kit's section tt. Each sample uses section tt_mm,
  where every unit draws its own mismatch (AGAUSS per instance), in its own
  folder build/runs/endgain/sNNN, with its own seed, one thread per run and
  a pool of at most nproc runs.

Seeds
  Sample i (1..N) of a study with seed S runs with `.option seed=10000 S + i`
  in its deck. That option fixes the kit's AGAUSS draws: the same seed gives
  the same part, another seed another part. `set rndseed=N` in a .spiceinit
  does not: with ngspice 45 two runs with the same rndseed draw different
  parts (tests/test_endgain.py checks both).

Hand estimate of the spread
  Unit: the kit's model (res_xhigh_po) gives the body of each unit a relative
  error of sigma_u = A / sqrt(W L), A = 4.64 % um (sw_mm_..._res_xhigh_po in
  the kit's models_global.spice). W = 2.85 um, L = 30 um: sigma_u = 0.502 %.
  The two heads carry their own term, 6.3 % / sqrt(W) of about 45 ohm each,
  against 21.4 kohm of body: 0.011 % of a unit, left out here.

  Chain: a chain of m equal units in series has a relative error e of sigma
  sigma_u / sqrt(m). Write e_n, e_f, e_k for the n, f and k chains of a side.

  One side: its output carries the n-chain path and the ladder path,
    G_side = R_f / R_n + s R_f c / (R_k + R_lad),  c = (D + 1/2) / 64.
  Nominal: f/n + s T with T = f (D + 1/2) / (64 (k + 1)).
  To first order,
    dG_side = (f/n + s T) e_f - (f/n) e_n - s T (k / (k + 1)) e_k + (ladder)
            = G e_f - (f/n) e_n - s T (k / (k + 1)) e_k + (ladder).
  So the f error scales with the code's own gain G, the n error with f/n
  alone. At the 1.1 code (G = 1.10047) the f error weighs 1.10 and the n
  error 1.00; at the 0.9 code (G = 0.89953) the f error weighs 0.90 and the
  n error still 1.00. The 1.1 code therefore spreads more.

  Both sides: the differential gain is the mean of the two sides' gains,
  each side with its own chains, so the variance halves:
    sigma_G = sigma_u sqrt( (G^2 / f + (f/n)^2 / n) / 2 )
  n = f = 8, sigma_u = 0.502 %:
    gain_high: 0.502 % x sqrt((1.2110/8 + 1/8) / 2) = 0.502 % x 0.3717 = 0.00187
    gain_low:  0.502 % x sqrt((0.8092/8 + 1/8) / 2) = 0.502 % x 0.3363 = 0.00169
  The k chain adds T sigma_u / sqrt(k) / sqrt(2) = 0.1005 x 0.0568 % / 1.41
  = 0.00004, and the ladder at magnitude 63 moves only the termination's
  1/128 share and 1/(k + 1) of the input resistance: a few 1e-6. Both are
  left out of the hand estimate (the k term changes it by 0.02 %).
  The gain is a ratio, so its mean moves only by about the square of a
  chain's sigma, (0.18 %)^2 = 3e-6.
  One part's two end gains share e_n and e_f, so they move together: the
  share of parts outside either limit is less than the sum of the two.
  The case of the second review takes sigma(f/n) averaged over both sides,
  sigma_u / sqrt(8) = 0.18 %, times G: 0.0019 at the 1.1 code, close to the
  0.00187 above.

Mode nf
  --only-nf gives every unit of the k chains and the ladders mult=1e6. In the
  kit's model mult enters only the mismatch terms (as 1/sqrt(mult)); the
  unit's resistance does not change. Those units then draw 1000 times less
  mismatch and the n and f chains carry it alone. The array is a copy of
  build/cells/rarray.spice with that one change, written into the study
  folder.
"""

import argparse
import csv
import datetime
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoytrim import ROOT, ladder, netlist, spice
from hoytrim.kit import LIMITS, Kit, KitError

TEMPLATE = "benches/endgain_mc.sp.j2"
ARRAY = ROOT / "build" / "cells" / "rarray.spice"
RUNS = ROOT / "build" / "runs" / "endgain"
FIGURES = ("gain_high", "gain_low")

VCM = 0.9          # V
VD = 0.05          # V, differential input: +-25 mV about vcm
AOL = 1e6          # gain of each ideal amplifier
RON = 1e-3         # ohm, closed ideal switch
ROFF = 1e12        # ohm, open ideal switch
MAGNITUDE = 2 ** ladder.BITS - 1
QUIET_MULT = "1e6"  # mult of the units without mismatch in mode nf
QUIET_GROUPS = ("k", "ladder")
SEED_STRIDE = 10000  # sample i of study seed S runs with seed SEED_STRIDE * S + i

# The kit's mismatch coefficient of the res_xhigh_po body, in models_global.spice.
MISMATCH_PARAM = "sw_mm_sky130_fd_pr__res_xhigh_po"


class EndgainError(Exception):
    """A study that cannot give its figures."""


@dataclass(frozen=True)
class Limit:
    name: str
    low: float
    high: float


@dataclass(frozen=True)
class Row:
    name: str
    limit: Limit
    nominal: float
    equation: float
    mean: float
    sigma: float
    hand_sigma: float
    outside: int
    samples: int

    @property
    def share(self):
        return self.outside / self.samples

    @property
    def hand_share(self):
        """Share outside the limits for a normal spread of hand_sigma about the nominal."""
        d = statistics.NormalDist(self.nominal, self.hand_sigma)
        return d.cdf(self.limit.low) + 1.0 - d.cdf(self.limit.high)


# ---- inputs -------------------------------------------------------------

def limits(path=LIMITS):
    """The specification's limits of gain_high and gain_low."""
    path = Path(path)
    if not path.is_file():
        raise EndgainError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise EndgainError(f"limits file {path} is not valid TOML: {err}") from err
    rows = {row.get("name"): row for row in data.get("spec", [])}
    out = {}
    for name in FIGURES:
        row = rows.get(name)
        if row is None or "min" not in row or "max" not in row:
            raise EndgainError(f"limits file {path} has no row '{name}' with min and max")
        out[name] = Limit(name, float(row["min"]), float(row["max"]))
    return out


def check_array(path):
    """The array netlist must exist and hold subcircuit rarray with the ports of ladder.ports()."""
    path = Path(path)
    if not path.is_file():
        raise EndgainError(f"array netlist not found: {path} "
                           "(make it with `python -m hoytrim.netlist`)")
    text = path.read_text()
    m = re.search(r"^\.subckt\s+rarray\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise EndgainError(f"array netlist {path} holds no `.subckt rarray`")
    if m.group(1).split() != ladder.ports():
        raise EndgainError(f"array netlist {path}: the ports of rarray are not those of "
                           f"hoytrim.ladder.ports(): {m.group(1)}")
    return text


def quiet_array(text, rec):
    """Copy of the array text whose k-chain and ladder units carry mult=QUIET_MULT."""
    pattern = re.compile(r"^(X[ab]_(?:%s)\d+ .*)$" % "|".join(QUIET_GROUPS), re.MULTILINE)
    out, count = pattern.subn(lambda m: f"{m.group(1)} mult={QUIET_MULT}", text)
    expected = 2 * (rec.k + ladder.LADDER_UNITS)
    if count != expected:
        raise EndgainError(f"mode nf: found {count} k-chain and ladder units in the array, "
                           f"expected {expected}")
    return out


def unit_sigma(kit, rec):
    """Relative sigma of one unit's body from the kit's mismatch term: A / sqrt(W L)."""
    path = kit.models.parent / "continuous" / "models_global.spice"
    if not path.is_file():
        raise EndgainError(f"kit file not found: {path}")
    m = re.search(rf"{MISMATCH_PARAM}\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not m:
        raise EndgainError(f"kit file {path} does not set {MISMATCH_PARAM}")
    return float(m.group(1)) / math.sqrt(rec.w * rec.l)


def hand_sigma(rec, sigma_u, sign):
    """Sigma of the end gain from the n and f chains (module docstring)."""
    g = ladder.gain(rec, MAGNITUDE, sign)
    ratio = rec.f / rec.n
    return sigma_u * math.sqrt((g * g / rec.f + ratio * ratio / rec.n) / 2.0)


# ---- one run ------------------------------------------------------------

def switches():
    """The ladder's ideal switches for magnitude MAGNITUDE (0 V sources)."""
    out = []
    for s, bus in (("a", "vgp"), ("b", "vgn")):
        for i in range(ladder.BITS - 1, -1, -1):
            on = (MAGNITUDE >> i) & 1
            out.append({"name": f"Vsw_{s}{i}", "port": f"l{s}{i}", "node": bus if on else "vcm"})
        out.append({"name": f"Vsw_{s}h", "port": f"l{s}h", "node": bus})
        out.append({"name": f"Vsw_{s}t", "port": f"l{s}t", "node": "vcm"})
    return out


def render(rec, kit, array, mismatch, seed=None, record_name="design/ladder.json",
           array_about="build/cells/rarray.spice"):
    """The deck of one run."""
    nodes = {"fbp": "outn", "fbn": "outp"}
    return netlist.env().get_template(TEMPLATE).render(
        rec=rec, record_name=record_name, section=kit.model_section("tt", mismatch),
        lib_line=kit.lib_line("tt", mismatch), array=str(array), array_about=array_about,
        seed=seed, magnitude=MAGNITUDE, vcm=VCM, vd=VD, aol=AOL, ron=RON, roff=ROFF,
        switches=switches(), array_nodes=[nodes.get(p, p) for p in ladder.ports()])


def parse(text, source):
    """The figures gain_high and gain_low printed by a run; a missing or garbled one is an error."""
    out = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise EndgainError(f"{source}: the run printed no {name}")
        if len(found) > 1:
            raise EndgainError(f"{source}: the run printed {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise EndgainError(f"{source}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise EndgainError(f"{source}: {name} = {found[0]} is not a finite number")
        out[name] = value
    return out


def run(folder, deck, init=()):
    """One run in its own folder (hoytrim.spice.run), its figures parsed."""
    try:
        text = spice.run(folder, deck, init)
    except spice.SpiceError as err:
        raise EndgainError(str(err)) from None
    return parse(text, Path(folder) / "ngspice.log")


# ---- the study ----------------------------------------------------------

def sample_seed(seed, i):
    return SEED_STRIDE * seed + i


def study(samples, seed, jobs=None, out=RUNS, array=ARRAY, record=ladder.RECORD,
          only_nf=False, kit=None):
    """Nominal run and `samples` mismatch runs; returns (rows, per-sample results)."""
    if samples < 2:
        raise EndgainError(f"samples = {samples}: a sigma needs at least 2")
    if samples >= SEED_STRIDE:
        raise EndgainError(f"samples = {samples}: at most {SEED_STRIDE - 1}")
    if seed < 1:
        raise EndgainError(f"seed = {seed} must be at least 1")
    kit = kit or Kit()
    rec = ladder.load(record)
    lim = limits()
    text = check_array(array)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    about = "build/cells/rarray.spice"
    if only_nf:
        array = out / "rarray_nf.spice"
        array.write_text(quiet_array(text, rec))
        about = (f"copy of build/cells/rarray.spice, k-chain and ladder units with "
                 f"mult={QUIET_MULT} (mismatch on the n and f chains only)")
    record_name = str(Path(record).relative_to(ROOT)) if Path(record).is_relative_to(ROOT) else Path(record).name

    # The nominal run (section tt, no seed) shares the pool with the samples.
    width = max(3, len(str(samples)))
    tasks = [(out / "nominal", None)]
    tasks += [(out / f"s{i:0{width}d}", sample_seed(seed, i)) for i in range(1, samples + 1)]

    def one(task):
        folder, s = task
        deck = render(rec, kit, Path(array).resolve(), s is not None, seed=s,
                      record_name=record_name, array_about=about)
        return run(folder, deck)

    nominal, *results = spice.pool_map(one, tasks, jobs)
    tasks = tasks[1:]

    with open(out / "endgain.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["sample", "seed", *FIGURES])
        for (folder, s), r in zip(tasks, results):
            w.writerow([folder.name, s, *(f"{r[f]:.10f}" for f in FIGURES)])

    rows, either = summarise(results, nominal, lim, rec, unit_sigma(kit, rec))
    return rows, results, either


def summarise(results, nominal, lim, rec, sigma_u):
    """Rows per end code and the count of parts outside either limit."""
    rows = []
    for name, sign in (("gain_high", 1), ("gain_low", -1)):
        vals = [r[name] for r in results]
        lo, hi = lim[name].low, lim[name].high
        rows.append(Row(name=name, limit=lim[name], nominal=nominal[name],
                        equation=ladder.gain(rec, MAGNITUDE, sign),
                        mean=statistics.fmean(vals), sigma=statistics.stdev(vals),
                        hand_sigma=hand_sigma(rec, sigma_u, sign),
                        outside=sum(not lo <= v <= hi for v in vals), samples=len(vals)))
    either = sum(any(not lim[f].low <= r[f] <= lim[f].high for f in FIGURES) for r in results)
    return rows, either


def table(rows, either, samples, seed, only_nf):
    lines = [f"endgain: {samples} samples at tt_mm, seed {seed} "
             f"(ngspice seeds {sample_seed(seed, 1)} to {sample_seed(seed, samples)}), "
             + ("mismatch on the n and f chains only" if only_nf else "mismatch on every unit"),
             f"{'figure':10} {'limits':16} {'eq. (1)':>9} {'nominal':>9} {'mean':>9} "
             f"{'sigma':>8} {'hand':>8} {'outside':>16} {'hand':>7}"]
    for r in rows:
        lines.append(f"{r.name:10} {r.limit.low:.3f} to {r.limit.high:.3f}   {r.equation:9.5f} "
                     f"{r.nominal:9.5f} {r.mean:9.5f} {r.sigma:8.5f} {r.hand_sigma:8.5f} "
                     f"{r.outside:5d} ({100 * r.share:5.1f} %) {100 * r.hand_share:5.1f} %")
    lines.append(f"{'either':10} {'':16} {'':9} {'':9} {'':9} {'':8} {'':8} "
                 f"{either:5d} ({100 * either / samples:5.1f} %)")
    lines.append("sigma: sample standard deviation; hand: n and f chains, from the kit's "
                 "mismatch term; hand share: normal spread about the nominal")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="end gains of trimamp under resistor mismatch")
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--jobs", type=int, default=None, help="runs at once (at most nproc)")
    ap.add_argument("--out", default=None, help="study folder (default build/runs/endgain)")
    ap.add_argument("--only-nf", action="store_true",
                    help="mismatch on the n and f chains only")
    args = ap.parse_args(argv)
    out = Path(args.out) if args.out else (RUNS.with_name("endgain_nf") if args.only_nf else RUNS)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        rows, _, either = study(args.samples, args.seed, jobs=args.jobs, out=out,
                                only_nf=args.only_nf)
    except (EndgainError, KitError, ladder.RecordError) as err:
        print(f"endgain: {err}", file=sys.stderr)
        return 1
    text = table(rows, either, args.samples, args.seed, args.only_nf)
    cmd = "python -m hoytrim.endgain " + " ".join(argv if argv is not None else sys.argv[1:])
    (out / "summary.txt").write_text(f"{cmd}\nstarted {stamp}\n{text}\n")
    print(text)
    print(f"per-sample figures: {out / 'endgain.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
