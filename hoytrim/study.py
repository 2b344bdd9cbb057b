# ----------------------------------------------------------------------
# study.py: amplifier study bench at every corner
# ----------------------------------------------------------------------
import argparse
import json
import subprocess
import sys
from pathlib import Path

from hoytrim import ROOT, ladder, netlist, probe, spice, switches, tia
from hoytrim.checks import startup
from hoytrim.kit import Kit, KitError, corners as kit_corners
from hoytrim.network import record_at

RUNS      = ROOT / "build" / "runs" / "tia"
EXTRACTED = ROOT / "build" / "signoff" / "trimamp" / "netlists" / "rarray.spice"
LIMITS    = ROOT / "signoff" / "trimamp.limits.toml"
CODES     = (("high", 63, 0), ("low", 63, 1), ("zero", 0, 0))      # name, magnitude, b6
POINTS    = 20                                # per decade, loop probe
F_START   = 10.0                              # Hz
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


def code_lines(name, amp):
    """let and print lines of one code's operating point."""
    lets, prints = [f"{name}_idd = -i(vdd)"], [f"{name}_idd"]
    for group, path in GROUPS.items():
        kind = group_type(amp, group)
        for p in PARAMS:
            var = f"{name}_{group.lower()}_{p}"
            lets.append(f"{var} = {device_vector(group, path, kind, p)}")
            prints.append(var)
    for node in ("outp", "outn", "vgp", "cmc", "xota.xp", "xota.fp", "xota.tail"):
        var = f"{name}_v_{node.replace('.', '_')}"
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


def nodeset(amp, corner):
    """.nodeset rows from the sizer's node voltages at the corner."""
    row = next((c for c in amp["predicted"]["corners"] if c["corner"] == corner.name), None)
    if row is None:
        raise StudyError(f"the amplifier record has no prediction at {corner.name}")
    v = row["nodes_v"]
    pairs = {"outp": v["outp"], "outn": v["outp"], "oap": v["outp"], "oan": v["outp"],
             "vgp": v["vgp"], "vgn": v["vgp"], "cmc": v["cmc"], "ibias": v["ibias"],
             "xota.xp": v["xp"], "xota.xn": v["xp"], "xota.fp": v["fp"], "xota.fn": v["fp"],
             "xota.sp": v["sp"], "xota.sn": v["sp"], "xota.tail": v["tail"],
             "xota.pbias": v["pbias"], "xota.pcas": v["pcas"], "xota.ncas": v["ncas"]}
    items = [f"v({k})={val:.4g}" for k, val in pairs.items()]
    return [" ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def deck(corner, amp, cells, kit, control=True, guesses=True, codes=CODES, tc=False):
    probe_net, probe_control = probe.probe_lines(POINTS, F_START, F_STOP)
    rows = []
    for name, magnitude, b6 in codes:
        lets, prints = code_lines(name, amp)
        rows.append({"name": name, "magnitude": magnitude, "bits": bits(magnitude, b6),
                     "lets": lets, "prints": prints})
    return netlist.env().get_template("benches/tia_study.sp.j2").render(
        corner=corner, tc=tc, model_lines=kit.corner_lines(corner), cells=[str(c) for c in cells],
        ibias=amp["ibias_ua"] * 1e-6, cfb=amp["caps"]["cfb"], load=amp["inputs"]["targets"]["load_pf"] * 1e-12,
        probe=probe_net, nodeset=nodeset(amp, corner) if guesses else [],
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


def run_corner(task, again=True):
    corner, folder, cells, amp, kit, tc = task
    if again:
        try:
            spice.run(folder, deck(corner, amp, cells, kit, tc=tc))
        except spice.SpiceError as err:
            return {"corner": corner.name, "error": str(err)}
    try:
        values = read_values(folder)
        out = {name: figures(folder, values, name) for name, _, _ in CODES}
    except StudyError as err:
        return {"corner": corner.name, "error": str(err)}
    return {"corner": corner.name, "codes": out}


def run_startup(task, again=True):
    corner, folder, cells, amp, kit, state = task
    body = deck(corner, amp, cells, kit, control=False, guesses=False, codes=())
    body = "\n".join(line for line in body.splitlines()[1:] if line.strip() != ".end")
    try:
        if again:
            return state, startup.run_state(folder, body, STARTUP_NODES, corner.vdd, state, settle=True)
        return state, startup.read_state(folder, STARTUP_NODES, state, settle=True)
    except startup.StartupError as err:
        return state, {"error": str(err)}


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
    if tc:
        chosen = [c for c in chosen if c.temp != 27.0]
    tasks, start = [], []
    card = kit.xhigh_po_card()
    for c in chosen:
        folder = Path(out) / (c.name + ("_tc" if tc else ""))
        r = record_at(rec, card, c.res, c.temp) if tc else rec
        cells = (cell_files(folder / "cells", r, sw, amp, None if tc else array) if again
                 else sorted((folder / "cells").glob("*.spice")))
        tasks.append((c, folder / "bench", cells, amp, kit, tc))
        if states and not tc:
            for state in startup.STATES:
                start.append((c, folder / state, cells, amp, kit, state))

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
                 "| PM CM (deg) | 2 kHz (LSB) | complex error (LSB) | supply (uA) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    failures = []
    for c in chosen:
        r = bench.get(c.name)
        if r is None or "error" in r:
            lines.append(f"| {c.name} | run failed | | | | | | | | |")
            failures.append(f"{c.name}: {r['error'] if r else 'no run'}")
            continue
        lsb = lsb_of(r["codes"])
        for code, fig in r["codes"].items():
            gain_2k, error = hf_figures(fig["hf"], fig["dc_gain"], lsb)
            lines.append(f"| {c.name} | {code} | {fig['dm'].dc_gain_db:.1f} | {fig['dm'].crossover_hz / 1e3:.0f} "
                         f"| {fig['dm'].phase_margin_deg:.1f} | {fig['cm'].crossover_hz / 1e3:.0f} "
                         f"| {fig['cm'].phase_margin_deg:.1f} | {gain_2k:.3f} | {error:.2f} | {fig['idd_ua']:.2f} |")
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


def prediction_lines(chosen, bench, amp, corners=("tt",)):
    """Sizer's gm and current of every group against the bench's op, at the 1.1 code."""
    pred = {c["corner"]: c for c in amp["predicted"]["corners"]}
    lines = ["| corner | group | ID predicted (uA) | ID bench (uA) | gm predicted (uS) | gm bench (uS) "
             "| gm error | VDS - VDSAT bench (mV) |", "|---|---|---|---|---|---|---|---|"]
    worst = []
    for name in corners:
        r = bench.get(name)
        if r is None or "error" in r:
            continue
        for group, row in r["codes"]["high"]["devices"].items():
            p = pred[name]["devices"][group]
            count = amp[KEY[group][0]][KEY[group][1]]["instances"]
            id_b, gm_b = abs(row["id"]) * count * 1e6, row["gm"] * count * 1e6
            err = gm_b / p["gm_us"] - 1
            worst.append((abs(err), name, group))
            lines.append(f"| {name} | {group} | {p['id_ua']:.3g} | {id_b:.3g} | {p['gm_us']:.3g} | {gm_b:.3g} "
                         f"| {err * 100:+.0f} % | {(abs(row['vds']) - abs(row['vdsat'])) * 1e3:.0f} |")
    return lines, sorted(worst, reverse=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description="amplifier study of trimamp at the corners")
    ap.add_argument("--corners", default="all", help="all, or names separated by commas")
    ap.add_argument("--tc", action="store_true", help="R_U by the model card at -40 and 125 C (review T1)")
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
    p_lines, worst = prediction_lines(chosen, bench, amp, [c.name for c in chosen][:1])
    print()
    for line in p_lines:
        print(line)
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
            row[code] = {"idd_ua": fig["idd_ua"], "dc_gain": fig["dc_gain"],
                         "gain_2k_lsb": gain_2k, "error_2k_lsb": error,
                         **{f"{loop}_{k}": getattr(fig[loop], a) for loop in ("dm", "cm")
                            for k, a in (("dc_db", "dc_gain_db"), ("crossover_hz", "crossover_hz"),
                                         ("pm_deg", "phase_margin_deg"))},
                         **({"devices": fig["devices"]} if code == "high" else {})}
        out["corners"][c.name] = row
    return out


if __name__ == "__main__":
    sys.exit(main())
