# ----------------------------------------------------------------------
# report.py: gm/ID reports of VGS, accuracy and width, and plots
# ----------------------------------------------------------------------
import argparse
import math
import random
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from hoytrim.gmid.sweep import RUNS, operating_points
from hoytrim.gmid.table import DEVICES, GRID, TABLES, GmidError, spec_corners, table, table_name
from hoytrim.kit import Kit, KitError, corners

REPORT_VDS     = 0.45                            # V, every report lookup
REPORT_SIZES   = ((10.0, 1.0), (10.0, 4.0))      # W, L in um
REPORT_CURRENT = (1e-6, 1e-7)                    # A
PLOT_L         = 1.0
REPORT_WIDTHS  = (1.0, 2.0, 5.0, 10.0, 20.0)     # um
REPORT_DENSITY = 1e-7                            # A/um
ACCURACY_SEED  = 11
ACCURACY_COUNT = 200


# ======================================================================
# Reports
# ======================================================================
def corner_label(process, temp):
    return f"{process} {temp:g} C"


def vgs_needed(device, process, temp, current, w, l, vds=REPORT_VDS, vsb=0.0, folder=TABLES):
    """|VGS| at which a device of W x L carries `current`."""
    return table(device, process, temp, folder=folder).vgs_for(l, vds, vsb, id_w=current / w)


def pair_headroom(process, temp, vcm, current, w, l, vds=REPORT_VDS, folder=TABLES):
    """Tail node of an nfet pair with its gates at vcm: vcm - VGS, body effect included."""
    t = table("nfet_01v8", process, temp, folder=folder)
    return brentq(lambda vs: vs - (vcm - t.vgs_for(l, vds, vs, id_w=current / w)),
                  0.0, min(vcm, t.grid.vsb[-1]), xtol=1e-6)


def corner_row(device, w, l, current, figure):
    """A table row of figure(process, temp) at every corner, in V."""
    processes, temps = spec_corners()
    cells = [f"{figure(p, t):.3f}" for p in processes for t in temps]
    return f"| {device} | {w:g}/{l:g} | {current * 1e6:g} uA | " + " | ".join(cells) + " |"


def vgs_report(folder=TABLES):
    """Markdown tables: |VGS| at each size and current, and the nfet pair's tail headroom."""
    processes, temps = spec_corners()
    head = "| device | W/L (um) | ID | " + " | ".join(
        corner_label(p, t) for p in processes for t in temps) + " |"
    rule = "|" + "---|" * (3 + len(processes) * len(temps))
    lines = [f"|VGS| in V at VDS {REPORT_VDS:g} V, VSB 0:", "", head, rule]
    for device in DEVICES:
        for w, l in REPORT_SIZES:
            for current in REPORT_CURRENT:
                lines.append(corner_row(device, w, l, current, lambda p, t: vgs_needed(
                    device, p, t, current, w, l, folder=folder)))
    vcm = min(c.vdd for c in corners()) / 2
    lines += ["", f"Tail node of an nfet_01v8 pair with its gates at vcm = {vcm:g} V "
              f"(VSB = tail node), in V:", "", head, rule]
    for w, l in REPORT_SIZES:
        for current in REPORT_CURRENT:
            lines.append(corner_row("nfet_01v8", w, l, current, lambda p, t: pair_headroom(
                p, t, vcm, current, w, l, folder=folder)))
    return "\n".join(lines)


def accuracy(device, process, temp, kit, runs, lengths=None, count=ACCURACY_COUNT,
             seed=ACCURACY_SEED, folder=TABLES):
    """Lookup against one ngspice op at `count` random points.

    lengths: None for the table's lengths, or (low, high) for lengths drawn evenly in
    log L between them. Points below 1 nA/um are left out. Returns the count kept and
    {quantity: (p95, max)} of the relative error, for the lookup at the point's VGS
    and for the lookup at its ID/W."""
    t = table(device, process, temp, folder=folder)
    rng = random.Random(seed)
    g = t.grid

    def length():
        if lengths is None:
            return rng.choice(g.lengths)
        return round(math.exp(rng.uniform(math.log(lengths[0]), math.log(lengths[1]))), 3)

    points = [dict(l=length(), w=g.width,
                   vgs=round(rng.uniform(0.3, g.vgs_max - g.vgs_step), 4),
                   vds=round(rng.uniform(g.vds[0], g.vds[-1]), 4),
                   vsb=round(rng.uniform(g.vsb[0], g.vsb[-1]), 4)) for _ in range(count)]
    where = "grid" if lengths is None else f"{lengths[0]:g}_{lengths[1]:g}"
    ops = operating_points(device, process, temp, points, kit, Path(runs)
                           / f"accuracy_{table_name(device, process, temp)}_{where}")
    errors = {}
    for p, o in zip(points, ops):
        if o["id_w"] < 1e-9:
            continue
        got = t.at(p["l"], p["vgs"], p["vds"], p["vsb"], any_length=True)
        vgs = t.vgs_for(p["l"], p["vds"], p["vsb"], id_w=o["id_w"], any_length=True)
        at_id = t.at(p["l"], vgs, p["vds"], p["vsb"], any_length=True)
        for name in ("id_w", "gm_id", "gds_id", "cgg_w", "vth", "vdsat"):
            errors.setdefault(f"{name} at VGS", []).append(abs(got[name] / o[name] - 1))
        for name in ("gm_id", "gds_id", "cgg_w"):
            errors.setdefault(f"{name} at ID/W", []).append(abs(at_id[name] / o[name] - 1))
    kept = len(errors["id_w at VGS"])
    return kept, {k: (float(np.percentile(v, 95)), float(max(v))) for k, v in errors.items()}


ACCURACY_LENGTHS = (("table's", None), ("0.15 to 0.5", (0.15, 0.5)), ("0.5 to 4", (0.5, 4.0)))
ACCURACY_NAMES   = ("id_w at VGS", "gm_id at VGS", "gds_id at VGS", "cgg_w at VGS",
                    "vth at VGS", "vdsat at VGS", "gm_id at ID/W", "gds_id at ID/W")


def accuracy_report(kit, runs, folder=TABLES):
    """Markdown table of the lookup's error against ngspice op, p95 / max in %."""
    lines = [f"Lookup against ngspice op, relative error in %, p95 / max, {ACCURACY_COUNT} random "
             f"points a row (seed {ACCURACY_SEED}), those above 1 nA/um kept:", "",
             "| device | corner | L (um) | points | " + " | ".join(ACCURACY_NAMES) + " |",
             "|" + "---|" * (4 + len(ACCURACY_NAMES))]
    for device in DEVICES:
        for process, temp in (("tt", 27.0), ("ss", spec_corners()[1][0])):
            for label, lengths in ACCURACY_LENGTHS:
                kept, stats = accuracy(device, process, temp, kit, runs, lengths, folder=folder)
                cells = [f"{100 * stats[n][0]:.1f} / {100 * stats[n][1]:.1f}"
                         for n in ACCURACY_NAMES]
                lines.append(f"| {device} | {corner_label(process, temp)} | {label} | {kept} | "
                             + " | ".join(cells) + " |")
    return "\n".join(lines)


def width_report(kit, runs, widths=REPORT_WIDTHS, folder=TABLES):
    """ID of one instance of width W over W / width times the table's ID, at L 1 um.

    Each device sits at the VGS where the table gives REPORT_DENSITY."""
    temps = spec_corners()[1]
    lines = [f"ID of one instance of width W against W / {GRID.width:g} um times the table's "
             f"ID, L 1 um, VDS {REPORT_VDS:g} V, VSB 0, at the table's VGS for "
             f"{REPORT_DENSITY * 1e6:g} uA/um:", "",
             "| device | corner | VGS (V) | " + " | ".join(f"W {w:g}" for w in widths) + " |",
             "|" + "---|" * (3 + len(widths))]
    for device in DEVICES:
        for process, temp in (("tt", 27.0), ("ss", temps[0])):
            t = table(device, process, temp, folder=folder)
            vgs = round(t.vgs_for(1.0, REPORT_VDS, 0.0, id_w=REPORT_DENSITY), 5)
            points = [dict(l=1.0, w=w, vgs=vgs, vds=REPORT_VDS, vsb=0.0) for w in widths]
            ops = operating_points(device, process, temp, points, kit,
                                   Path(runs) / f"width_{table_name(device, process, temp)}")
            ratios = [o["id_w"] / REPORT_DENSITY for o in ops]
            lines.append(f"| {device} | {corner_label(process, temp)} | {vgs:.3f} | "
                         + " | ".join(f"{r:.3f}" for r in ratios) + " |")
    return "\n".join(lines)


# ======================================================================
# Plots
# ======================================================================
def plots(out, folder=TABLES, run=""):
    """gm/ID against ID/W and fT against gm/ID at L = PLOT_L, for each device."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    processes, temps = spec_corners()
    ends = (temps[0], temps[-1])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for device in DEVICES:
        fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
        for p in processes:
            for temp, style in zip(ends, ("--", "-")):
                t = table(device, p, temp, folder=folder)
                vgs = np.array(t.grid.vgs)
                id_w = t.column("id_w", PLOT_L, vgs, REPORT_VDS)
                gm_id = t.column("gm_id", PLOT_L, vgs, REPORT_VDS)
                cgg = t.column("cgg_w", PLOT_L, vgs, REPORT_VDS)
                keep = id_w > 1e-11
                ft = gm_id * id_w / (2 * math.pi * cgg * 1e-15)
                label = corner_label(p, temp)
                left.semilogx(id_w[keep] * 1e6, gm_id[keep], style, label=label)
                right.semilogy(gm_id[keep], ft[keep], style, label=label)
        left.set_xlabel("ID/W (uA/um)")
        left.set_ylabel("gm/ID (1/V)")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("fT (Hz)")
        for ax in (left, right):
            ax.grid(True, which="both", alpha=0.3)
        right.legend(fontsize=7)
        fig.suptitle(f"{device}, L {PLOT_L:g} um, VDS {REPORT_VDS:g} V, VSB 0 ({run})",
                     fontsize=9)
        fig.tight_layout()
        path = out / f"{device}.png"
        fig.savefig(path, metadata={"Software": "hoytrim/gmid/report.py"})
        plt.close(fig)
        paths.append(path)
    return paths


# ======================================================================
# Command line
# ======================================================================
def main(argv=None):
    ap = argparse.ArgumentParser(description="plots, |VGS| tables and lookup accuracy of the "
                                             "gm/ID tables")
    ap.add_argument("--out", required=True, help="folder of the plots")
    ap.add_argument("--run", required=True, help="name of the run, printed on the plots")
    ap.add_argument("--runs", default=str(RUNS / "report"))
    args = ap.parse_args(argv)

    try:
        for path in plots(args.out, run=args.run):
            print(f"gmid report: {path}")
        print(vgs_report())
        kit = Kit()
        print()
        print(width_report(kit, args.runs))
        print()
        print(accuracy_report(kit, args.runs))
    except (GmidError, KitError) as err:
        print(f"gmid: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
