# ----------------------------------------------------------------------
# endgain.py: end gains of trimamp under resistor mismatch
# ----------------------------------------------------------------------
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
RAW      = "endgain.raw"
ARRAY    = ROOT / "build" / "cells" / "rarray.spice"
RUNS     = ROOT / "build" / "runs" / "endgain"
FIGURES  = ("gain_high", "gain_low")

# bench
VCM       = 0.9                      # V
VD        = 0.05                     # V, differential input: +-25 mV about vcm
AOL       = 1e6                      # gain of each ideal amplifier
RON       = 1e-3                     # ohm, closed ideal switch
ROFF      = 1e12                     # ohm, open ideal switch
MAGNITUDE = 2 ** ladder.BITS - 1

# Give the k-chain and ladder units mult=1e6 in mode nf. In the kit's model
# mult scales only the mismatch terms, so their resistance stays and their
# mismatch falls 1000 times.
QUIET_MULT   = "1e6"
QUIET_GROUPS = ("k", "ladder")

# seeds and mismatch
SEED_STRIDE    = 10000               # sample i of study seed S: seed SEED_STRIDE * S + i
MISMATCH_PARAM = "sw_mm_sky130_fd_pr__res_xhigh_po"     # body term, models_global.spice


class EndgainError(Exception):
    """A study that cannot give its figures."""


@dataclass(frozen=True)
class Limit:
    name: str
    low:  float
    high: float


@dataclass(frozen=True)
class Row:
    name:       str
    limit:      Limit
    nominal:    float
    equation:   float
    mean:       float
    sigma:      float
    hand_sigma: float
    outside:    int
    samples:    int

    @property
    def share(self):
        return self.outside / self.samples

    @property
    def hand_share(self):
        """Share outside the limits for a normal spread of hand_sigma about the nominal."""
        d = statistics.NormalDist(self.nominal, self.hand_sigma)
        return d.cdf(self.limit.low) + 1.0 - d.cdf(self.limit.high)


# ======================================================================
# Inputs
# ======================================================================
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
    """Sigma of the end gain from the n and f chains."""
    g = ladder.gain(rec, MAGNITUDE, sign)
    ratio = rec.f / rec.n
    return sigma_u * math.sqrt((g * g / rec.f + ratio * ratio / rec.n) / 2.0)


# ======================================================================
# One run
# ======================================================================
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
        seed=seed, raw=RAW, magnitude=MAGNITUDE, vcm=VCM, vd=VD, aol=AOL, ron=RON, roff=ROFF,
        switches=switches(), array_nodes=[nodes.get(p, p) for p in ladder.ports()])


def run(folder, deck, init=()):
    """One run in its own folder (hoytrim.spice.run), its figures read from its raw file."""
    try:
        plot, = spice.read(spice.run(folder, deck, init) / RAW, FIGURES)
    except spice.SpiceError as err:
        raise EndgainError(str(err)) from None
    return {name: float(plot[name][0]) for name in FIGURES}


# ======================================================================
# Study
# ======================================================================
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

    # record, limits and array
    kit = kit or Kit()
    rec = ladder.load(record)
    lim = limits()
    text = check_array(array)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # array of mode nf
    about = "build/cells/rarray.spice"
    if only_nf:
        array = out / "rarray_nf.spice"
        array.write_text(quiet_array(text, rec))
        about = (f"copy of build/cells/rarray.spice, k-chain and ladder units with "
                 f"mult={QUIET_MULT} (mismatch on the n and f chains only)")
    record_name = str(Path(record).relative_to(ROOT)) if Path(record).is_relative_to(ROOT) else Path(record).name

    # nominal and samples, one pool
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

    # per-sample figures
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
