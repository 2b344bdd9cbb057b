# ----------------------------------------------------------------------
# study.py: amplifier study bench at every corner
# ----------------------------------------------------------------------
import argparse
import json
import subprocess
import sys
from pathlib import Path

from hoytrim import ROOT, ladder, netlist, probe, spice, switches, tia
from hoytrim.checks import startup, state
from hoytrim.kit import Kit, KitError, corners as kit_corners
from hoytrim.network import record_at

RUNS      = ROOT / "build" / "runs" / "tia"
EXTRACTED = ROOT / "build" / "signoff" / "trimamp" / "netlists" / "rarray.spice"
LIMITS    = ROOT / "signoff" / "trimamp.limits.toml"
CODES     = (("high", 63, 0), ("low", 63, 1), ("zero", 0, 0))      # name, magnitude, b6
POINTS    = 20                                # per decade, loop probe
F_START   = 0.1                               # Hz, below the dominant pole (about 10 Hz)
F_STOP    = 1e8                               # Hz
STARTUP_NODES = ("outp", "outn", "oap", "oan", "vgp", "vgn", "cmc", "ibias",
                 "xota.xp", "xota.xn", "xota.fp", "xota.fn", "xota.sp", "xota.sn",
                 "xota.tail", "xota.pbias", "xota.pcas", "xota.ncas")

# groups whose first instance the op prints, with their subcircuit path
GROUPS = {"MB0": "xota", "MBN1": "xota", "MBP": "xota", "MBN2": "xota", "MBPC": "xota",
          "MBP2": "xota", "MBNC": "xota", "MT": "xota", "M1P": "xota", "MFP": "xota",
          "MSP": "xota", "MPCP": "xota", "MNCP": "xota", "MKP": "xota", "MOP": "xota",
          "MLP": "xota", "MCT1A": "xcmfb", "MC1": "xcmfb", "MCD1": "xcmfb"}
PARAMS = ("id", "gm", "gds", "vds", "vgs", "vdsat")


class StudyError(Exception):
    """A study run that failed or printed less than it must."""


# ======================================================================
# Deck
# ======================================================================
def bits(magnitude, b6):
    return [(magnitude >> i) & 1 for i in range(6)] + [b6]


def device_vector(group, path, kind, param):
    return f"@m.{path}.x{group.lower()}_0.msky130_fd_pr__{kind}_01v8[{param}]"


def node_name(code, node):
    return f"{code}_v_{node.replace('.', '_')}"


def code_lines(name, amp, nodes=()):
    """let and print lines of one code's operating point: every group's figures
    and every amplifier node of the state proof."""
    lets, prints = [f"{name}_idd = -i(vdd)"], [f"{name}_idd"]
    for group, path in GROUPS.items():
        kind = group_type(amp, group)
        for p in PARAMS:
            var = f"{name}_{group.lower()}_{p}"
            lets.append(f"{var} = {device_vector(group, path, kind, p)}")
            prints.append(var)
    for node in dict.fromkeys(("outp", "outn", "vgp", "cmc", "xota.xp", "xota.fp", "xota.tail", *nodes)):
        var = node_name(name, node)
        lets.append(f"{var} = v({node})")
        prints.append(var)
    return lets, prints


KEY = {"MB0": ("ota", "ref"), "MBN1": ("ota", "bias_sink"), "MBP": ("ota", "bias_p"),
       "MBN2": ("ota", "bias_sink"), "MBPC": ("ota", "bias_pcas"), "MBP2": ("ota", "bias_p"),
       "MBNC": ("ota", "bias_ncas"), "MT": ("ota", "tail"), "M1P": ("ota", "pair"),
       "MFP": ("ota", "fold_fixed"), "MSP": ("ota", "fold_steered"), "MPCP": ("ota", "pcas"),
       "MNCP": ("ota", "ncas"), "MKP": ("ota", "sink"), "MOP": ("ota", "out"),
       "MLP": ("ota", "out_load"), "MCT1A": ("cmfb", "tail"), "MC1": ("cmfb", "pair"),
       "MCD1": ("cmfb", "load")}


def group_type(amp, group):
    section, key = KEY[group]
    return amp[section][key]["type"]


def column(tc):
    return "corners_card" if tc else "corners"


def amplifier_nodes(amp, corner, tc=False):
    """Deck node -> the sizer's voltage, for every amplifier node of the study deck.
    The probe sits between the ota's outputs (oap, oan) and outp, outn."""
    try:
        row = state.corner_row(amp, corner.name, column(tc))
        return state.deck_nodes(row.get("nodes_v"), aliases={"oap": "outp", "oan": "outn"})
    except state.StateError as err:
        raise StudyError(str(err)) from None


def nodeset(amp, corner, tc=False):
    """.nodeset rows from the sizer's node voltages at the corner."""
    return state.nodeset_rows(amplifier_nodes(amp, corner, tc))


def deck(corner, amp, cells, kit, control=True, guesses=True, codes=CODES, tc=False):
    probe_net, probe_control = probe.probe_lines(POINTS, F_START, F_STOP)
    rows = []
    nodes = list(amplifier_nodes(amp, corner, tc)) if codes else []
    for name, magnitude, b6 in codes:
        lets, prints = code_lines(name, amp, nodes)
        rows.append({"name": name, "magnitude": magnitude, "bits": bits(magnitude, b6),
                     "lets": lets, "prints": prints})
    return netlist.env().get_template("benches/tia_study.sp.j2").render(
        corner=corner, tc=tc, model_lines=kit.corner_lines(corner), cells=[str(c) for c in cells],
        ibias=amp["ibias_ua"] * 1e-6, cfb=amp["caps"]["cfb"], load=amp["inputs"]["targets"]["load_pf"] * 1e-12,
        probe=probe_net, nodeset=nodeset(amp, corner, tc) if guesses else [],
        control=probe_control if control else [], codes=rows, f_2k=tia.F_2K)


# ======================================================================
# Runs
# ======================================================================
def cell_files(folder, rec, sw, amp, array=None):
    """Netlists of the study in its folder: rnet's parts, ota and cmfb. array: an
    extracted rarray netlist to use in place of the schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"switches": netlist.render_switches(sw), "mux": netlist.render_mux(sw),
             "rnet": netlist.render_rnet(), "ota": netlist.render_ota(amp, rec),
             "cmfb": netlist.render_cmfb(amp, rec)}
    if array is None:
        texts["rarray"] = netlist.render_rarray(rec)
    paths = []
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)
        paths.append((folder / f"{name}.spice").resolve())
    if array is not None:
        paths.append(Path(array).resolve())
    return paths


def read_values(folder):
    try:
        return spice.printed(Path(folder) / spice.LOG)
    except spice.SpiceError as err:
        raise StudyError(str(err)) from None


def figures(folder, values, code):
    """Figures of one code from the run's values and probe files."""
    need = [f"{code}_idd", f"{code}_hf_re", f"{code}_hf_im", f"{code}_dc_re"]
    missing = [k for k in need if k not in values]
    if missing:
        raise StudyError(f"{folder}: the run printed no {', '.join(missing)}")
    try:
        loops = probe.read_loops(Path(folder) / code)
        dm, cm = probe.figures(*loops["dm"]), probe.figures(*loops["cm"])
    except probe.ProbeError as err:
        raise StudyError(f"{folder}: code {code}: {err}") from None
    hf = complex(values[f"{code}_hf_re"], values[f"{code}_hf_im"])
    devices = {}
    for group in GROUPS:
        row = {}
        for p in PARAMS:
            key = f"{code}_{group.lower()}_{p}"
            if key not in values:
                raise StudyError(f"{folder}: the run printed no {key}")
            row[p] = values[key]
        devices[group] = row
    return {"idd_ua": values[f"{code}_idd"] * 1e6, "dc_gain": values[f"{code}_dc_re"], "hf": hf,
            "dm": dm, "cm": cm, "devices": devices,
            "nodes": {k[len(code) + 3:]: v for k, v in values.items() if k.startswith(f"{code}_v_")}}


def prove(values, amp, corner, tc, code):
    """The state proof of one code's op: every amplifier node within the rails
    by state.RAIL_MARGIN, the supply within state.SUPPLY_FACTOR of the sizer's."""
    nodes = amplifier_nodes(amp, corner, tc)
    shown = {n: values[node_name(code, n)] for n in nodes if node_name(code, n) in values}
    if f"{code}_idd" not in values:
        raise StudyError(f"{corner.name}: code {code}: the run printed no {code}_idd")
    try:
        state.prove(shown, list(nodes), corner.vdd, values[f"{code}_idd"], state.supply_of(amp),
                    where=f"{corner.name}: code {code}")
    except state.StateError as err:
        raise StudyError(f"refused: {err}") from None


def run_corner(task, again=True):
    corner, folder, cells, amp, kit, tc = task
    if again:
        try:
            spice.run(folder, deck(corner, amp, cells, kit, tc=tc))
        except spice.SpiceError as err:
            return {"corner": corner.name, "error": str(err)}
    try:
        values = read_values(folder)
        for name, _, _ in CODES:
            prove(values, amp, corner, tc, name)
        out = {name: figures(folder, values, name) for name, _, _ in CODES}
    except StudyError as err:
        return {"corner": corner.name, "error": str(err)}
    for fig in out.values():
        fig["cm_error_mv"] = ((fig["nodes"]["outp"] + fig["nodes"]["outn"]) / 2 - corner.vdd / 2) * 1e3
    return {"corner": corner.name, "codes": out}


def run_startup(task, again=True):
    corner, folder, cells, amp, kit, which = task
    body = deck(corner, amp, cells, kit, control=False, guesses=False, codes=())
    body = "\n".join(line for line in body.splitlines()[1:] if line.strip() != ".end")
    try:
        if again:
            return which, startup.run_state(folder, body, STARTUP_NODES, corner.vdd, which, settle=True)
        return which, startup.read_state(folder, STARTUP_NODES, which, settle=True)
    except startup.StartupError as err:
        return which, {"error": str(err)}


# ======================================================================
# Study
# ======================================================================
def study(names=None, tc=False, array=None, jobs=None, out=RUNS, states=True, record=tia.RECORD,
          again=True, bench_runs=True):
    """Run (or with again False read back) the study's runs at the chosen corners."""
    kit = Kit()
    rec = ladder.load()
    sw = switches.load()
    amp = tia.load(record)
    chosen = [c for c in kit_corners(LIMITS) if names is None or c.name in names]
    if names is not None and len(chosen) != len(set(names)):
        raise StudyError(f"unknown corner among {', '.join(names)}")
    tasks, start = [], []
    card = kit.xhigh_po_card()
    for c in chosen:
        folder = Path(out) / (c.name + ("_tc" if tc else ""))
        r = record_at(rec, card, c.res, c.temp) if tc else rec
        cells = (cell_files(folder / "cells", r, sw, amp, None if tc else array) if again
                 else sorted((folder / "cells").glob("*.spice")))
        tasks.append((c, folder / "bench", cells, amp, kit, tc))
        if states and not tc:
            for which in startup.STATES:
                start.append((c, folder / which, cells, amp, kit, which))

    if not bench_runs:
        tasks = []

    def one(item):
        kind, task = item
        run = run_startup if kind == "start" else run_corner
        return kind, task[0].name, run(task, again)

    results = spice.pool_map(one, [("start", t) for t in start] + [("bench", t) for t in tasks], jobs)
    bench = {name: r for kind, name, r in results if kind == "bench"}
    states_ = {}
    for kind, name, r in results:
        if kind == "start":
            states_.setdefault(name, {})[r[0]] = r[1]
    return chosen, bench, states_, amp


# ======================================================================
# Tables
# ======================================================================
def lsb_of(codes):
    """The part's own LSB: (gain at the 1.1 code - gain at the 0.9 code) / 127."""
    lsb = (codes["high"]["dc_gain"] - codes["low"]["dc_gain"]) / 127
    if not lsb > 0:
        raise StudyError(f"the 1.1 code's gain is not above the 0.9 code's (LSB {lsb:g})")
    return lsb


def hf_figures(hf, dc, lsb):
    """The 2 kHz figures in LSB: the specification's reading, the size of
    |G(2 kHz)| - G(DC), and the complex error |G(2 kHz) - G(DC)| beside it."""
    return abs(abs(hf) - dc) / lsb, abs(hf - dc) / lsb


def summary(chosen, bench):
    lines = []
    lines.append("| corner | code | DC loop gain (dB) | DM crossover (kHz) | PM DM (deg) | CM crossover (kHz) "
                 "| PM CM (deg) | 2 kHz (LSB) | complex error (LSB) | supply (uA) | output CM - vcm (mV) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|")
    failures = []
    for c in chosen:
        r = bench.get(c.name)
        if r is None or "error" in r:
            lines.append(f"| {c.name} | run failed | | | | | | | | | |")
            failures.append(f"{c.name}: {r['error'] if r else 'no run'}")
            continue
        lsb = lsb_of(r["codes"])
        for code, fig in r["codes"].items():
            gain_2k, error = hf_figures(fig["hf"], fig["dc_gain"], lsb)
            lines.append(f"| {c.name} | {code} | {fig['dm'].dc_gain_db:.1f} | {fig['dm'].crossover_hz / 1e3:.0f} "
                         f"| {fig['dm'].phase_margin_deg:.1f} | {fig['cm'].crossover_hz / 1e3:.0f} "
                         f"| {fig['cm'].phase_margin_deg:.1f} | {gain_2k:.3f} | {error:.2f} | {fig['idd_ua']:.2f} "
                         f"| {fig['cm_error_mv']:+.2f} |")
    return lines, failures


def startup_lines(chosen, states_):
    lines = ["| corner | states | verdict |", "|---|---|---|"]
    failures = []
    for c in chosen:
        got = states_.get(c.name, {})
        errors = {s: v["error"] for s, v in got.items() if isinstance(v, dict) and "error" in v}
        if errors or len(got) != len(startup.STATES):
            why = "; ".join(f"{s}: {e.splitlines()[0]}" for s, e in errors.items()) or "a state is missing"
            lines.append(f"| {c.name} | {', '.join(sorted(got))} | not judged: {why} |")
            failures.append(f"{c.name}: start-up not judged: {why}")
            continue
        try:
            startup.judge(c, got)
            worst = startup.compare(got)
            lines.append(f"| {c.name} | low, high, ramp | one state |")
        except startup.StartupError as err:
            lines.append(f"| {c.name} | low, high, ramp | {err} |")
            failures.append(str(err))
    return lines, failures


# the plan's own check of the sizer against the bench (section 4 of the plan)
PREDICTION_REL = 0.25          # gm, ID and crossover
PREDICTION_DEG = 10.0          # phase margin


def predicted_rows(amp, tc=False):
    rows = amp.get("predicted", {}).get(column(tc))
    if not isinstance(rows, list):
        raise StudyError(f"the amplifier record has no predicted {column(tc)}")
    return {r["corner"]: r for r in rows}


def prediction_misses(chosen, bench, amp, tc=False):
    """Every figure of the 1.1 code off the sizer's prediction by more than
    PREDICTION_REL (gm, ID, both crossovers) or PREDICTION_DEG (both phase
    margins), and the largest deviation of each kind as (size, corner, what)."""
    pred = predicted_rows(amp, tc)
    misses, largest = [], {}

    def keep(kind, size, corner, what, limit):
        if kind not in largest or size > largest[kind][0]:
            largest[kind] = (size, corner, what)
        if size > limit:
            misses.append(f"{corner}: {what}")

    for c in chosen:
        r = bench.get(c.name)
        if r is None or "error" in r or c.name not in pred:
            continue
        p, fig = pred[c.name], r["codes"]["high"]
        for group, row in fig["devices"].items():
            count = amp[KEY[group][0]][KEY[group][1]]["instances"]
            for kind, bench_value, predicted in (("id", abs(row["id"]) * count * 1e6, p["devices"][group]["id_ua"]),
                                                 ("gm", row["gm"] * count * 1e6, p["devices"][group]["gm_us"])):
                err = bench_value / predicted - 1
                keep(kind, abs(err), c.name, f"{group} {kind} {err * 100:+.1f} %", PREDICTION_REL)
        for loop in ("dm", "cm"):
            err = fig[loop].crossover_hz / p[loop]["crossover_hz"] - 1
            keep(f"{loop}_crossover", abs(err), c.name, f"{loop.upper()} crossover {err * 100:+.1f} %",
                 PREDICTION_REL)
            diff = fig[loop].phase_margin_deg - p[loop]["pm_deg"]
            keep(f"{loop}_pm", abs(diff), c.name, f"{loop.upper()} phase margin {diff:+.1f} deg", PREDICTION_DEG)
    return misses, largest


def prediction_lines(chosen, bench, amp, tc=False):
    """The sizer's loops and output common mode against the bench's, 1.1 code."""
    pred = predicted_rows(amp, tc)
    lines = ["| corner | DC loop gain, predicted / bench (dB) | DM crossover, predicted / bench (MHz) "
             "| PM DM, predicted / bench (deg) | CM crossover, predicted / bench (MHz) "
             "| PM CM, predicted / bench (deg) | output CM - vcm, predicted / bench (mV) |",
             "|---|---|---|---|---|---|---|"]
    for c in chosen:
        r = bench.get(c.name)
        if r is None or "error" in r or c.name not in pred:
            continue
        p, fig = pred[c.name], r["codes"]["high"]
        lines.append(f"| {c.name} | {p['dm']['dc_db']:.1f} / {fig['dm'].dc_gain_db:.1f} "
                     f"| {p['dm']['crossover_hz'] / 1e6:.2f} / {fig['dm'].crossover_hz / 1e6:.2f} "
                     f"| {p['dm']['pm_deg']:.1f} / {fig['dm'].phase_margin_deg:.1f} "
                     f"| {p['cm']['crossover_hz'] / 1e6:.2f} / {fig['cm'].crossover_hz / 1e6:.2f} "
                     f"| {p['cm']['pm_deg']:.1f} / {fig['cm'].phase_margin_deg:.1f} "
                     f"| {p['cm_error_mv']:+.1f} / {fig['cm_error_mv']:+.1f} |")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="amplifier study of trimamp at the corners")
    ap.add_argument("--corners", default="all", help="all, or names separated by commas")
    ap.add_argument("--tc", action="store_true", help="R_U by the model card (review T1)")
    ap.add_argument("--array", default=None, help="extracted rarray netlist in place of the schematic")
    ap.add_argument("--no-startup", action="store_true")
    ap.add_argument("--startup-only", action="store_true", help="run the start-up states alone")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--tia", default=str(tia.RECORD), help="amplifier record")
    ap.add_argument("--from-runs", action="store_true", help="read the runs under --out again, run nothing")
    ap.add_argument("--save", default=None, help="write the figures as JSON")
    ap.add_argument("--out", default=str(RUNS))
    args = ap.parse_args(argv)
    names = None if args.corners == "all" else args.corners.split(",")
    try:
        chosen, bench, states_, amp = study(names, args.tc, args.array, args.jobs, args.out,
                                           states=not args.no_startup, record=args.tia,
                                           again=not args.from_runs, bench_runs=not args.startup_only)
    except (StudyError, tia.TiaError, KitError, ladder.RecordError, switches.SwitchError) as err:
        print(f"study: {err}", file=sys.stderr)
        return 1
    lines, failures = summary(chosen, bench) if not args.startup_only else ([], [])
    for line in lines:
        print(line)
    if states_:
        s_lines, s_fail = startup_lines(chosen, states_)
        print()
        for line in s_lines:
            print(line)
        failures += s_fail
    if not args.startup_only:
        print()
        for line in prediction_lines(chosen, bench, amp, args.tc):
            print(line)
        misses, largest = prediction_misses(chosen, bench, amp, args.tc)
        print()
        for kind, (size, corner, what) in sorted(largest.items()):
            print(f"largest {kind} deviation: {corner}: {what}")
        for miss in misses:
            print(f"study: prediction off by more than {PREDICTION_REL * 100:g} % or "
                  f"{PREDICTION_DEG:g} deg: {miss}")
    if args.save:
        Path(args.save).write_text(json.dumps(saved(chosen, bench, states_, args), indent=1) + "\n")
    for f in failures:
        print(f"study: {f}", file=sys.stderr)
    return 1 if failures else 0


def saved(chosen, bench, states_, args):
    """The figures of the study as plain numbers."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    out = {"generated": (f"by hoytrim/study.py --save from the runs under {Path(args.out).name}/, "
                         f"read on commit {commit}" + (", R_U by the model card" if args.tc else "")
                         + "; devices at the 1.1 code only"), "corners": {}}
    for c in chosen:
        r = bench.get(c.name)
        if r is None or "error" in r:
            out["corners"][c.name] = {"error": r["error"] if r else "no run"}
            continue
        lsb = lsb_of(r["codes"])
        row = {}
        for code, fig in r["codes"].items():
            gain_2k, error = hf_figures(fig["hf"], fig["dc_gain"], lsb)
            row[code] = {"idd_ua": fig["idd_ua"], "dc_gain": fig["dc_gain"], "cm_error_mv": fig["cm_error_mv"],
                         "gain_2k_lsb": gain_2k, "error_2k_lsb": error,
                         **{f"{loop}_{k}": getattr(fig[loop], a) for loop in ("dm", "cm")
                            for k, a in (("dc_db", "dc_gain_db"), ("crossover_hz", "crossover_hz"),
                                         ("pm_deg", "phase_margin_deg"))},
                         **({"devices": fig["devices"]} if code == "high" else {})}
        out["corners"][c.name] = row
    return out


if __name__ == "__main__":
    sys.exit(main())
