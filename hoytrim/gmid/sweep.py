# ----------------------------------------------------------------------
# sweep.py: ngspice sweeps, table rebuild and comparison
# ----------------------------------------------------------------------
import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from hoytrim import ROOT, netlist, spice
from hoytrim.gmid.table import (COLUMNS, DEVICES, GRID, GSUB_STEP, GmidError, check_device,
                                format_table, parse_table, spec_corners, table_name)
from hoytrim.kit import KIT_MODE, Kit, KitError

TEMPLATE    = "benches/gmid_sweep.sp.j2"
OP_TEMPLATE = "benches/gmid_op.sp.j2"
BUILT       = ROOT / "build" / "tables"
RUNS        = ROOT / "build" / "runs" / "gmid"
SWEEP_RAW   = "sweep.raw"
OP_RAW      = "op.raw"

# BSIM4 outputs saved from each instance
SAVED = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo")

# BSIM4 output saved from the instances on the lower and upper drain
DIFFERENCED = "isub"

# raw file: ngspice names a saved current i(...) and a saved voltage v(...)
RAW_NAMES = {"id": "i({})", "isub": "i({})", "vth": "v({})", "vdsat": "v({})"}

# raw file of a sweep: gate, drain and bulk voltages
SWEEP_SCALE = "v(v-sweep)"
SWEEP_DRAIN = "v(d)"
SWEEP_LOWER = "v(dl)"
SWEEP_UPPER = "v(dh)"
SWEEP_BULK  = "v(b)"

# table comparison: relative tolerance
COMPARE_TOLERANCE = 2e-3


# ======================================================================
# Saved vectors
# ======================================================================
def vectors(device, count):
    """Saved outputs of instances x1 to x<count>: [instance][quantity] -> name in the deck.

    Each instance's row ends with isub of its twins on the lower and the
    upper drain, x<count + i> and x<2 count + i>."""
    model = f"sky130_fd_pr__{device}"
    return [[f"@m.x{i}.m{model}[{p}]" for p in SAVED]
            + [f"@m.x{i + k * count}.m{model}[{DIFFERENCED}]" for k in (1, 2)]
            for i in range(1, count + 1)]


def raw_names(device, count):
    """The same vectors as named in the raw file."""
    quantities = SAVED + (DIFFERENCED, DIFFERENCED)
    return [[RAW_NAMES.get(p, "{}").format(name) for p, name in zip(quantities, names)]
            for names in vectors(device, count)]


def read_raw(path, names, plots=1):
    try:
        return spice.read(path, names, plots)
    except spice.SpiceError as err:
        raise GmidError(str(err)) from None


# ======================================================================
# Sweep
# ======================================================================
def render(device, process, temp, kit, grid=GRID):
    """The deck of one device at one process and temperature."""
    check_device(device)
    sign = DEVICES[device]
    points = [{"vd": sign * vds, "vdl": sign * round(vds - GSUB_STEP, 9),
               "vdh": sign * round(vds + GSUB_STEP, 9), "vb": -sign * vsb}
              for vds in grid.vds for vsb in grid.vsb]
    return netlist.env().get_template(TEMPLATE).render(
        device=f"sky130_fd_pr__{device}", section=kit.model_section(process), temp=temp,
        lib_line="\n".join(kit.process_lines(process)), sign=sign, width=grid.width,
        lengths=grid.lengths, step=GSUB_STEP,
        saves=[" ".join(names) for names in vectors(device, len(grid.lengths))],
        points=points, raw=SWEEP_RAW, vgs_max=grid.vgs_max, vgs_step=grid.vgs_step)


def read_sweep(path, device, grid):
    """The raw file of one sweep run: array [vds, vsb, length, vgs, saved + 2].

    The last two quantities are isub on the lower and the upper drain. Values
    are in the device's own signs."""
    sign = DEVICES[device]
    names = raw_names(device, len(grid.lengths))
    flat = [name for row in names for name in row]
    plots = read_raw(path, [SWEEP_SCALE, SWEEP_DRAIN, SWEEP_LOWER, SWEEP_UPPER, SWEEP_BULK, *flat],
                     len(grid.vds) * len(grid.vsb))
    bias = [(vds, vsb) for vds in grid.vds for vsb in grid.vsb]
    out = np.empty((len(plots), len(grid.lengths), len(grid.vgs), len(names[0])))
    for k, (plot, (vds, vsb)) in enumerate(zip(plots, bias)):
        where = f"{path}: plot {k + 1}"
        if len(plot[SWEEP_SCALE]) != len(grid.vgs):
            raise GmidError(f"{where}: {len(plot[SWEEP_SCALE])} points, expected {len(grid.vgs)}")
        if np.max(np.abs(sign * plot[SWEEP_SCALE] - np.array(grid.vgs))) > 1e-6:
            raise GmidError(f"{where}: the gate voltages are not those of the grid")
        if (np.max(np.abs(sign * plot[SWEEP_DRAIN] - vds)) > 1e-6
                or np.max(np.abs(-sign * plot[SWEEP_BULK] - vsb)) > 1e-6):
            raise GmidError(f"{where}: the drain or bulk voltage is not VDS {vds:g}, VSB {vsb:g}")
        if (np.max(np.abs(sign * plot[SWEEP_LOWER] - (vds - GSUB_STEP))) > 1e-9
                or np.max(np.abs(sign * plot[SWEEP_UPPER] - (vds + GSUB_STEP))) > 1e-9):
            raise GmidError(f"{where}: the lower or upper drain is not VDS {vds:g} "
                            f"-/+ {GSUB_STEP:g} V")
        for i, row in enumerate(names):
            out[k, i] = np.stack([plot[name] for name in row], axis=-1)
    return out.reshape(len(grid.vds), len(grid.vsb), *out.shape[1:])


def columns(raw, device, width):
    """Stored columns from the saved outputs of one sweep: array [..., column]."""
    get = {p: raw[..., k] for k, p in enumerate(SAVED)}
    lower, upper = raw[..., len(SAVED)], raw[..., len(SAVED) + 1]     # isub at VDS -/+ step

    # Take id as BSIM4 reports it for both devices. BSIM4 gives id, vth and
    # vdsat of a pfet in the nfet's frame, so the current is positive for both
    # when it flows the usual way.
    current = get["id"]
    if np.any(current <= 0):
        raise GmidError(f"{device}: a drain current is zero or flows the wrong way")

    # substrate conductance, central difference over VDS -/+ GSUB_STEP
    substrate = (upper - lower) / (2 * GSUB_STEP)
    if np.any(substrate < 0):
        raise GmidError(f"{device}: the substrate current falls with VDS (a negative "
                        "substrate conductance)")

    femto = 1e15 / width
    out = [current / width,
           get["gm"] / current,
           get["gds"] / current,
           substrate / current,
           np.abs(get["vth"]),
           np.abs(get["vdsat"]),
           (get["cgg"] + get["cgso"] + get["cgdo"]) * femto,
           (-get["cgs"] + get["cgso"]) * femto,
           (-get["cgd"] + get["cgdo"]) * femto]
    return np.stack(out, axis=-1)


def sweep_one(device, process, temp, kit, runs=RUNS, grid=GRID):
    """Run one device at one process and temperature: array [l, vgs, vds, vsb, column]."""
    folder = Path(runs) / table_name(device, process, temp)
    try:
        spice.run(folder, render(device, process, temp, kit, grid))
    except spice.SpiceError as err:
        raise GmidError(str(err)) from None
    raw = read_sweep(folder / SWEEP_RAW, device, grid)
    return columns(raw, device, grid.width).transpose(2, 3, 0, 1, 4)


def sweep_all(out=BUILT, jobs=None, kit=None, runs=RUNS, grid=GRID):
    """Every device at every process and temperature of the specification; one table each."""
    kit = kit or Kit()
    processes, temps = spec_corners()
    tasks = [(d, p, t) for d in DEVICES for p in processes for t in temps]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    def one(task):
        device, process, temp = task
        data = sweep_one(device, process, temp, kit, runs, grid)
        path = out / f"{table_name(device, process, temp)}.tsv"
        path.write_text(format_table(data, device, process, temp, kit.name, grid,
                                     ", ".join(KIT_MODE)))
        return path

    return spice.pool_map(one, tasks, jobs)


# ======================================================================
# Operating points
# ======================================================================
def operating_points(device, process, temp, points, kit, folder):
    """One ngspice op of independent devices, one for each point (l, w, vgs, vds, vsb).

    Returns, for each point, the stored columns plus id (A) and gm (S)."""
    check_device(device)
    if not points:
        raise GmidError("operating_points: no points")
    deck = netlist.env().get_template(OP_TEMPLATE).render(
        device=f"sky130_fd_pr__{device}", section=kit.model_section(process), temp=temp,
        lib_line="\n".join(kit.process_lines(process)), sign=DEVICES[device], points=points,
        step=GSUB_STEP, saves=[" ".join(names) for names in vectors(device, len(points))],
        raw=OP_RAW)
    try:
        spice.run(folder, deck)
    except spice.SpiceError as err:
        raise GmidError(str(err)) from None
    return read_points(Path(folder) / OP_RAW, device, points)


def read_points(path, device, points):
    """The raw file of an operating-point run: a row of columns, id and gm for each point."""
    names = raw_names(device, len(points))
    plot = read_raw(path, [name for row in names for name in row])[0]
    out = []
    for p, row in zip(points, names):
        raw = np.array([plot[name][0] for name in row])
        values = dict(zip(COLUMNS, columns(raw, device, p["w"])))
        values["id"] = values["id_w"] * p["w"]
        values["gm"] = values["gm_id"] * values["id"]
        out.append(values)
    return out


# ======================================================================
# Comparison of committed and rebuilt tables
# ======================================================================
def compare(committed, built, tolerance=COMPARE_TOLERANCE):
    """Problems found between two folders of tables; an empty list means they agree."""
    committed, built = Path(committed), Path(built)
    names = sorted(p.name for p in committed.glob("*.tsv"))
    rebuilt = sorted(p.name for p in built.glob("*.tsv"))
    if not names:
        return [f"{committed}: no tables"]
    problems = [f"{name}: committed but not rebuilt" for name in names if name not in rebuilt]
    problems += [f"{name}: rebuilt but not committed" for name in rebuilt if name not in names]
    for name in names:
        if name not in rebuilt:
            continue
        try:
            grid_a, head_a, a = parse_table(committed / name)
            grid_b, head_b, b = parse_table(built / name)
        except GmidError as err:
            problems.append(str(err))
            continue
        if grid_a != grid_b:
            problems.append(f"{name}: the grids differ")
            continue
        differ = [key for key in ("kit", "model", "mode", "temp", "gsub")
                  if head_a.get(key) != head_b.get(key)]
        if differ:
            problems.append(f"{name}: the header line '{differ[0]}' differs")
            continue
        scale = np.maximum(np.abs(a), np.abs(b))
        diff = np.abs(a - b)
        worst = np.where(scale > 0, diff / np.where(scale > 0, scale, 1.0), 0.0)
        if np.max(worst) > tolerance:
            index = np.unravel_index(np.argmax(worst), worst.shape)
            l, g, d, s, c = index
            problems.append(f"{name}: {COLUMNS[c]} differs by {np.max(worst):.2e} (relative, "
                            f"limit {tolerance:g}) at L {grid_a.lengths[l]:g}, VGS "
                            f"{grid_a.vgs[g]:g}, VDS {grid_a.vds[d]:g}, VSB {grid_a.vsb[s]:g}: "
                            f"{a[index]:.4g} committed, {b[index]:.4g} rebuilt")
    return problems


# ======================================================================
# Command line
# ======================================================================
def main(argv=None):
    ap = argparse.ArgumentParser(description="gm/ID tables of nfet_01v8 and pfet_01v8")
    sub = ap.add_subparsers(dest="command", required=True)
    s = sub.add_parser("sweep", help="run the sweeps and write the tables")
    s.add_argument("--out", default=str(BUILT))
    s.add_argument("--jobs", type=int, default=None, help="runs at once (at most nproc)")
    c = sub.add_parser("compare", help="committed and rebuilt tables agree")
    c.add_argument("committed")
    c.add_argument("built")
    k = sub.add_parser("commit", help="copy rebuilt tables over the committed ones")
    k.add_argument("built")
    k.add_argument("committed")
    args = ap.parse_args(argv)

    try:
        if args.command == "sweep":
            paths = sweep_all(args.out, args.jobs)
            size = sum(p.stat().st_size for p in paths)
            print(f"gmid: {len(paths)} tables in {args.out}, {size / 1e6:.1f} MB")
        elif args.command == "compare":
            problems = compare(args.committed, args.built)
            for p in problems:
                print(f"gmid compare: {p}")
            if problems:
                print(f"gmid compare: FAIL, {len(problems)} problems")
                return 1
            count = len(list(Path(args.committed).glob("*.tsv")))
            print(f"gmid compare: {count} tables agree within {COMPARE_TOLERANCE:g} (relative)")
        elif args.command == "commit":
            built = sorted(Path(args.built).glob("*.tsv"))
            if not built:
                raise GmidError(f"{args.built}: no tables to commit")
            Path(args.committed).mkdir(parents=True, exist_ok=True)
            for path in built:
                parse_table(path)
                shutil.copy(path, Path(args.committed) / path.name)
            print(f"gmid: {len(built)} tables copied to {args.committed}")
    except (GmidError, KitError) as err:
        print(f"gmid: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
