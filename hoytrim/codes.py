# ----------------------------------------------------------------------
# codes.py: gains of rnet at all 128 codes
# ----------------------------------------------------------------------
import argparse
import datetime
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from hoytrim import ROOT, ladder, netlist, spice, switches
from hoytrim.checks import dnl
from hoytrim.kit import Kit, KitError, corners as kit_corners

TEMPLATE = "benches/codes.sp.j2"
SUPPLY_TEMPLATE = "benches/rnet_supply.sp.j2"
RAW      = "codes.raw"
CELLS    = ROOT / "build" / "cells"
RUNS     = ROOT / "build" / "runs" / "codes"
SWITCHES = ROOT / "design" / "switches.json"
JOBS     = 4                                  # runs at once, at most

# cell netlists of the bench, in the order of their includes
CELL_FILES = ("rarray", "switches", "mux", "rnet")
BIT_NAMES  = [f"b{i}" for i in range(dnl.BITS)]
PORTS      = ["inp", "inn", "vgp", "vgn", "fbp", "fbn", "vcm", *BIT_NAMES, "vdd", "vss"]

# supply bench: signal ports held at vcm
SIGNALS   = ("inp", "inn", "vgp", "vgn", "fbp", "fbn")

# bench
VD        = 0.05                     # V, differential input, +-25 mV about vcm
STEP      = 1e-3                     # V, step of the outputs' sweep about the start
START     = (0.9, 1.1)               # gains where the 0.9 and 1.1 codes start their sweeps (not limits)
CODE_TOL  = 1e-6                     # code read back from the bit nodes
ALL       = tuple(range(dnl.CODES))

REACH_MAX = 1.0                      # Newton step to the zero current, in STEPs, at most
BEND_TOL  = 1e-6                     # V, middle point off the outer two's line, both sides, at most



class CodesError(Exception):
    """A codes run that failed, or its gains that cannot be read."""


@dataclass(frozen=True)
class Outcome:
    corner:  str
    gains:   dict          # code -> gain
    result:  dnl.Result
    seconds: float         # wall time of the run


# ======================================================================
# Corners and cells
# ======================================================================
def select_corners(names="all"):
    """The specification's corners named by a comma list, or all of them."""
    try:
        found = kit_corners()
    except KitError as err:
        raise CodesError(str(err)) from None
    if names == "all":
        return found
    by_name = {c.name: c for c in found}
    asked = [n.strip() for n in names.split(",")]
    if not all(asked):
        raise CodesError(f"corner list '{names}' has an empty name")
    unknown = [n for n in asked if n not in by_name]
    if unknown:
        raise CodesError(f"unknown corner {', '.join(unknown)}: the specification's corners are "
                         + ", ".join(by_name))
    if len(set(asked)) != len(asked):
        raise CodesError(f"corner list '{names}' names a corner twice")
    return [by_name[n] for n in asked]


def cell_paths(cells):
    """The four cell netlists of the bench; rnet must have the ports of PORTS."""
    cells = Path(cells)
    paths = [cells / f"{name}.spice" for name in CELL_FILES]
    for path in paths:
        if not path.is_file():
            raise CodesError(f"cell netlist not found: {path} (make it with `make netlists`)")
    text = paths[-1].read_text()
    m = re.search(r"^\.subckt\s+rnet\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise CodesError(f"cell netlist {paths[-1]} holds no `.subckt rnet`")
    if m.group(1).split() != PORTS:
        raise CodesError(f"cell netlist {paths[-1]}: the ports of rnet are {m.group(1).strip()}, "
                         f"expected {' '.join(PORTS)}")
    return [p.resolve() for p in paths]


# ======================================================================
# Deck
# ======================================================================
def code_list(codes):
    """Codes of a run as a tuple: distinct integers 0..127, at least one."""
    out = tuple(codes)
    if not out:
        raise CodesError("a run needs at least one code")
    for code in out:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < dnl.CODES:
            raise CodesError(f"code {code!r} is not an integer 0..{dnl.CODES - 1}")
    if len(set(out)) != len(out):
        raise CodesError("a code is named twice in the run's list")
    return out


def start_gain(code):
    """The gain where a code's sweep starts: 1 + s (D + 1/2) LSB, on the line
    of START in 127 steps of one LSB."""
    magnitude, sign = code_terms(code)
    low, high = START
    return (low + high) / 2 + sign * (magnitude + 0.5) * (high - low) / (dnl.CODES - 1)


def bench_deck(template, corner, kit, cells, cells_about=None, **values):
    """A bench of rnet's cells at a corner, with the corner's model lines."""
    paths = cell_paths(cells)
    try:
        model_lines = kit.corner_lines(corner)
    except KitError as err:
        raise CodesError(str(err)) from None
    return netlist.env().get_template(template).render(
        corner=corner, model_lines=model_lines, cells=[str(p) for p in paths],
        cells_about=cells_about or str(Path(cells)), bits=dnl.BITS, **values)


def render(corner, kit, cells, codes=ALL, cells_about=None):
    """The deck of one corner: every code of `codes` in one run, in that order."""
    codes = code_list(codes)
    nodes = {"fbp": "outn", "fbn": "outp"}
    readback = " + ".join(f"{2 ** i} * @vb{i}[dc]" for i in range(dnl.BITS))
    return bench_deck(TEMPLATE, corner, kit, cells, cells_about,
                codes=[(k, start_gain(k)) for k in codes], vcm=corner.vdd / 2, vd=VD, step=STEP,
                readback=readback, raw=RAW, rnet_nodes=[nodes.get(p, p) for p in PORTS])


# ======================================================================
# Run and raw file
# ======================================================================
def read_gains(path, codes=ALL):
    """Gains by code from a raw file of a run of `codes`; a code that gave no op fails."""
    codes = code_list(codes)
    try:
        plot, = spice.read(path, ["codes", "gains", "reach", "bend"])
    except spice.SpiceError as err:
        raise CodesError(str(err)) from None
    ran, gains = plot["codes"], plot["gains"]
    if len(ran) != len(codes):
        raise CodesError(f"{path}: {len(ran)} codes, expected {len(codes)}")

    # every sweep must have run its own code; a sweep that failed leaves its
    # code's reach and bend at -1, and a readback that failed its code
    missing = [k for i, k in enumerate(codes)
               if ran[i] == -1 or plot["reach"][i] < 0 or plot["bend"][i] < 0]
    wrong = [(k, ran[i]) for i, k in enumerate(codes)
             if k not in missing and abs(ran[i] - k) > CODE_TOL]
    if missing:
        raise CodesError(f"{path}: {dnl._listed(missing, 'without an operating point')}")
    if wrong:
        shown = ", ".join(f"{k} ran as {r:.6g}" for k, r in wrong[:8])
        raise CodesError(f"{path}: the bits read back do not give the code: {shown}")
    far = [(k, plot["reach"][i]) for i, k in enumerate(codes) if not plot["reach"][i] <= REACH_MAX]
    if far:
        shown = ", ".join(f"code {k} at {v:.3g}" for k, v in far[:8])
        raise CodesError(f"{path}: the zero of a side's current lies more than {REACH_MAX:g} "
                         f"step of the sweep from its middle, so the gain is not read "
                         f"inside the sweep: {shown}")
    bent = [(k, plot["bend"][i]) for i, k in enumerate(codes) if not 0 <= plot["bend"][i] <= BEND_TOL]
    if bent:
        shown = ", ".join(f"code {k} at {v:.3g} V" for k, v in bent[:8])
        raise CodesError(f"{path}: a sweep's middle point is more than {BEND_TOL:g} V off the "
                         f"line of its outer two, so the op is not the network's: {shown}")
    return {k: float(gains[i]) for i, k in enumerate(codes)}


def run_codes(corner, kit, cells, folder, codes=ALL, cells_about=None):
    """One run of the bench at a corner in its own folder: gains by code and wall time."""
    codes = code_list(codes)
    deck = render(corner, kit, cells, codes, cells_about)
    start = time.monotonic()
    try:
        spice.run(folder, deck)
    except spice.SpiceError as err:
        raise CodesError(f"{corner.name}: {err}") from None
    seconds = time.monotonic() - start
    return read_gains(Path(folder) / RAW, codes), seconds


def outcome(corner, gains, seconds):
    """All 128 gains of a corner judged by the DNL judge."""
    try:
        result = dnl.judge(gains)
    except dnl.DnlError as err:
        raise CodesError(f"{corner.name}: {err}") from None
    return Outcome(corner=corner.name, gains=gains, result=result, seconds=seconds)


def run_corner(corner, kit, cells, folder, cells_about=None):
    """All 128 codes at a corner, judged by the DNL judge."""
    return outcome(corner, *run_codes(corner, kit, cells, folder, ALL, cells_about))


def study(corners, jobs=JOBS, cells=CELLS, out=RUNS, kit=None, from_raw=False):
    """One run a corner, at most `jobs` at once; outcomes in the order of
    corners. from_raw: read the raw files of earlier runs in out instead,
    with no run time."""
    if jobs < 1:
        raise CodesError(f"jobs = {jobs} must be at least 1")
    kit = kit or Kit()
    out = Path(out)

    if from_raw:
        return [outcome(c, read_gains(out / c.name / RAW, ALL), float("nan")) for c in corners]
    cell_paths(cells)

    def one(corner):
        return run_corner(corner, kit, cells, out / corner.name)

    return spice.pool_map(one, corners, min(jobs, JOBS))


def deviation(gains, predicted):
    """Largest |bench - nodal| over the codes of gains, as (code, value),
    and the rms over them; the lowest code wins a tie."""
    if not gains:
        raise CodesError("a run without gains has no deviation")
    missing = [k for k in gains if k not in predicted]
    if missing:
        raise CodesError(dnl._listed(missing, "without a nodal gain"))
    diffs = {k: gains[k] - predicted[k] for k in sorted(gains)}
    worst = max(diffs, key=lambda k: abs(diffs[k]))
    rms = (sum(d * d for d in diffs.values()) / len(diffs)) ** 0.5
    return (worst, diffs[worst]), rms


# ======================================================================
# Supply current
# ======================================================================
def render_supply(corner, kit, cells, cells_about=None):
    """The deck of rnet's supply current at a corner, every bit at 0 and then at 1."""
    return bench_deck(SUPPLY_TEMPLATE, corner, kit, cells, cells_about, signals=SIGNALS, ports=PORTS)


def read_supply(path):
    """Current into vdd (A) with every bit at 0 and at 1, from a supply run's log."""
    try:
        found = spice.printed(path)
    except spice.SpiceError as err:
        raise CodesError(str(err)) from None
    missing = [n for n in ("idd_low", "idd_high") if n not in found]
    if missing:
        raise CodesError(f"{path}: the run printed no {', '.join(missing)}")
    return found["idd_low"], found["idd_high"]


def run_supply(corner, kit, cells, folder, cells_about=None):
    try:
        spice.run(folder, render_supply(corner, kit, cells, cells_about))
    except spice.SpiceError as err:
        raise CodesError(f"{corner.name}: {err}") from None
    return read_supply(Path(folder) / spice.LOG)


def supply_table(corners, currents, predicted):
    """Rows of rnet's supply current at each corner. currents: corner name ->
    (bits at 0, bits at 1) in A; predicted: corner name -> the switch
    record's driver current in A."""
    lines = [f"{'corner':12} {'bits 0 uA':>10} {'bits 1 uA':>10} {'drivers uA':>10}"]
    for c in corners:
        low, high = currents[c.name]
        lines.append(f"{c.name:12} {low * 1e6:10.5f} {high * 1e6:10.5f} {predicted[c.name] * 1e6:10.5f}")
    worst = max(corners, key=lambda c: max(currents[c.name]))
    lines.append(f"largest {max(currents[worst.name]) * 1e6:.5f} uA at {worst.name}")
    return lines


# ======================================================================
# Prediction of the nodal solution
# ======================================================================
def code_terms(code):
    """Magnitude D and sign (+1 at b6 = 0) of a code."""
    return code % (dnl.HALF), (1 if code < dnl.HALF else -1)


def predicted_gains(rec, terms, scale=None):
    """Gains of all 128 codes by the nodal solution of one side.

    scale: element name -> factor on its resistance at every code, such as
    {"sw5": 8} for b5's switch at an eighth of its width."""
    scale = dict(scale or {})
    for name, factor in scale.items():
        if not factor > 0:
            raise CodesError(f"the factor {factor!r} on element {name} must be positive")
    gains = {}
    for code in range(dnl.CODES):
        magnitude, sign = code_terms(code)
        els, ohms = ladder.code_elements(rec, magnitude, sign, terms)
        names = [e.name for e in els]
        for name, factor in scale.items():
            if name not in names:
                raise CodesError(f"the network has no element {name}: its switches are "
                                 + ", ".join(e.name for e in els if e.group == "switch"))
            ohms[names.index(name)] *= factor
        gains[code] = float(ladder.Side(els).solve(ohms[None, :], terms.aol)[0])
    return gains


def predict(rec, terms, scale=None):
    """The DNL judge's result for the nodal solution's gains."""
    return dnl.judge(predicted_gains(rec, terms, scale))


def leg_scale(path=SWITCHES):
    """Factor on each leg switch's R_on where a switch record's legs differ
    from the scaled ones (switches.LEG_UNITS): the units the leg needs over
    the units it has. The nodal solution names b_i's switch sw<i>, the
    half-LSB leg's swh and the termination's swt."""
    try:
        rec = switches.load(path)
    except switches.SwitchError as err:
        raise CodesError(str(err)) from None
    names = {f"b{i}": f"sw{i}" for i in range(ladder.BITS)}
    names.update({"half": "swh", "termination": "swt"})
    return {names[leg]: switches.LEG_UNITS[leg] / units
            for leg, units in rec.legs.items() if units != switches.LEG_UNITS[leg]}


def switch_predictions(path=SWITCHES):
    """R_on of b0 and of the multiplexer and the drivers' static current (A) by
    corner, from the switches' design record."""
    try:
        rows = switches.predicted(path)
        return {name: {"r_on_b0": float(r["r_on_b0_ohm"]), "r_mux": float(r["r_mux_ohm"]),
                       "drivers": float(r["driver_static_current_ua"]) * 1e-6}
                for name, r in rows.items()}
    except switches.SwitchError as err:
        raise CodesError(str(err)) from None
    except (KeyError, TypeError, ValueError) as err:
        raise CodesError(f"switch record {path}: no R_on by corner ({err!r})") from None


def bench_terms(kit, rec, corner, switches, aol=None):
    """Terms of the nodal solution for this bench at a corner. R_U is the
    kit's as ngspice runs it, flat over temperature; switches: the rows of
    switch_predictions."""
    if corner.name not in switches:
        raise CodesError(f"the switch record gives no R_on at corner {corner.name}")
    row = switches[corner.name]
    try:
        r_u = kit.xhigh_po_card().resistance(rec.w, rec.l, corner.res)
    except KitError as err:
        raise CodesError(str(err)) from None
    return ladder.Terms(r_u=r_u, r_mux=row["r_mux"], r_on_b0=row["r_on_b0"], aol=aol)


# ======================================================================
# Command line
# ======================================================================
def table(outcomes, predicted):
    """Rows of the bench's figures at each corner, the nodal solution's beside
    them. predicted: corner name -> the nodal solution's gains by code."""
    lines = [f"{'corner':12} {'gain_low':>9} {'gain_high':>9} {'step_min':>8} {'codes':>7} "
             f"{'|DNL| max':>9} {'codes':>7} {'nodal':>7} {'bench-nodal':>11} {'code':>4} "
             f"{'rms':>8} {'run s':>6}"]
    for o in outcomes:
        r, p = o.result, dnl.judge(predicted[o.corner])
        (code, worst), rms = deviation(o.gains, predicted[o.corner])
        lines.append(f"{o.corner:12} {r.gain_low:9.6f} {r.gain_high:9.6f} {r.step_min:8.4f} "
                     f"{'%d-%d' % r.step_min_codes:>7} {r.dnl_abs_max:9.4f} "
                     f"{'%d-%d' % r.dnl_abs_max_codes:>7} {p.dnl_abs_max:7.4f} {worst:+11.2e} "
                     f"{code:4d} {rms:8.1e} {o.seconds:6.1f}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="gains of rnet at all 128 codes, one run a corner")
    ap.add_argument("--corners", default="all", help="all, or a comma list of corner names")
    ap.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once (at most {JOBS})")
    ap.add_argument("--cells", default=str(CELLS), help="folder of the cell netlists")
    ap.add_argument("--out", default=str(RUNS), help="folder of the runs, one a corner")
    ap.add_argument("--record", default=str(ladder.RECORD),
                    help="ladder record of the nodal solution beside the bench")
    ap.add_argument("--switches", default=str(SWITCHES),
                    help="switch record of the nodal solution (the one the cells were made from)")
    ap.add_argument("--from-raw", action="store_true",
                    help="read the raw files of earlier runs in --out instead of running")
    args = ap.parse_args(argv)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    start = time.monotonic()
    try:
        kit, rec = Kit(), ladder.load(args.record)
        chosen = select_corners(args.corners)
        on = switch_predictions(args.switches)
        predicted = {c.name: predicted_gains(rec, bench_terms(kit, rec, c, on), leg_scale(args.switches))
                     for c in chosen}
        outcomes = study(chosen, args.jobs, args.cells, args.out, kit, args.from_raw)
        lines = table(outcomes, predicted)
        if not args.from_raw:
            currents = dict(spice.pool_map(
                lambda c: (c.name, run_supply(c, kit, args.cells, Path(args.out) / "supply" / c.name)),
                chosen, min(args.jobs, JOBS)))
            supply = supply_table(chosen, currents, {c.name: on[c.name]["drivers"] for c in chosen})
    except (CodesError, KitError, ladder.RecordError, dnl.DnlError) as err:
        print(f"codes: {err}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    if args.from_raw:
        lines.append(f"{len(outcomes)} corners read from the raw files of earlier runs in {args.out}")
    else:
        lines.append(f"{len(outcomes)} corners in {wall:.0f} s wall time, at most "
                     f"{min(args.jobs, JOBS, spice.nproc())} runs at once")
    if not args.from_raw:
        lines += ["", "supply current of rnet, every bit at 0 and at 1, and the switch record's drivers"]
        lines += supply
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cmd = "python -m hoytrim.codes " + " ".join(argv if argv is not None else sys.argv[1:])
    summary = out / ("summary_from_raw.txt" if args.from_raw else "summary.txt")
    summary.write_text(f"{cmd}\nstarted {stamp}\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
