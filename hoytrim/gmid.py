# ----------------------------------------------------------------------
# gmid.py: gm/ID tables of nfet_01v8 and pfet_01v8, and their lookup
# ----------------------------------------------------------------------
import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from hoytrim import ROOT, netlist, spice
from hoytrim.kit import KITS, Kit, KitError, corners

TEMPLATE = "benches/gmid_sweep.sp.j2"
TABLES   = ROOT / "tables"
BUILT    = ROOT / "build" / "tables"
RUNS     = ROOT / "build" / "runs" / "gmid"

DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1}     # polarity of the bias sources

# BSIM4 outputs saved from each instance
SAVED = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo")

# stored columns and their units
COLUMNS = ("id_w", "gm_id", "gds_id", "vth", "vdsat", "cgg_w", "cgs_w", "cgd_w")
COLUMNS_IN_FILE = ("vgs",) + COLUMNS
UNITS   = ("V", "A/um", "1/V", "1/V", "V", "V", "fF/um", "fF/um", "fF/um")
FORMATS = ("%.2f", "%.4e", "%.4g", "%.4g", "%.4f", "%.4f", "%.4g", "%.4g", "%.4g")

# lookup: interpolated as logarithms
LOG_COLUMNS = ("id_w", "gds_id")

# lookup: shortest interpolated length
L_INTERPOLATED = 0.5     # um

# table comparison: relative tolerance
COMPARE_TOLERANCE = 2e-3


class GmidError(Exception):
    """A table that cannot be built, read or looked up."""


# ======================================================================
# Grid
# ======================================================================
@dataclass(frozen=True)
class Grid:
    width:    float          # um, every device of the tables
    lengths:  tuple          # um
    vgs_step: float          # V
    vgs_max:  float          # V
    vds:      tuple          # V
    vsb:      tuple          # V

    @property
    def vgs(self):
        count = int(round(self.vgs_max / self.vgs_step)) + 1
        return tuple(round(i * self.vgs_step, 6) for i in range(count))

    @property
    def shape(self):
        return (len(self.lengths), len(self.vgs), len(self.vds), len(self.vsb))


GRID = Grid(width    = 5.0,
            lengths  = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0),
            vgs_step = 0.05,
            vgs_max  = 1.8,
            vds      = (0.05, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.3, 1.8),
            vsb      = (0.0, 0.2, 0.45, 0.8, 1.2))


def temp_name(temp):
    """-40 -> 'm40', 27 -> '27'."""
    t = int(round(temp))
    if abs(t - temp) > 1e-9:
        raise GmidError(f"temperature {temp} C is not a whole degree")
    return f"m{-t}" if t < 0 else str(t)


def table_name(device, process, temp):
    return f"{device}_{process}_{temp_name(temp)}"


def spec_corners(limits=None):
    """Processes and temperatures of the specification's corners, in order of appearance."""
    rows = corners(limits) if limits else corners()
    processes, temps = [], []
    for c in rows:
        if c.process not in processes:
            processes.append(c.process)
        if c.temp not in temps:
            temps.append(c.temp)
    return processes, sorted(temps)


def check_device(device):
    if device not in DEVICES:
        raise GmidError(f"unknown device '{device}': tables exist for {', '.join(DEVICES)}")


# ======================================================================
# Sweep
# ======================================================================
def vectors(device, grid):
    model = f"sky130_fd_pr__{device}"
    return [f"@m.x{i + 1}.m{model}[{p}]" for i in range(len(grid.lengths)) for p in SAVED]


def render(device, process, temp, kit, grid=GRID):
    """The deck of one device at one process and temperature."""
    check_device(device)
    sign = DEVICES[device]
    names = vectors(device, grid)
    points = [{"vd": sign * vds, "vb": -sign * vsb, "file": f"sweep_{i}_{j}.txt"}
              for i, vds in enumerate(grid.vds) for j, vsb in enumerate(grid.vsb)]
    return netlist.env().get_template(TEMPLATE).render(
        device=f"sky130_fd_pr__{device}", section=kit.model_section(process), temp=temp,
        lib_line=kit.lib_line(process), sign=sign, width=grid.width, lengths=grid.lengths,
        saves=[" ".join(names[k:k + len(SAVED)]) for k in range(0, len(names), len(SAVED))],
        points=points, vectors=" ".join(names), vgs_max=grid.vgs_max, vgs_step=grid.vgs_step)


def read_sweep(path, device, grid):
    """One wrdata file: array [length, vgs, saved] in the device's own signs."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: the run wrote no sweep file")
    lines = path.read_text().splitlines()
    names = vectors(device, grid)
    if not lines or lines[0].split()[1:] != names:
        raise GmidError(f"{path}: the header does not name the saved vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise GmidError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != len(names) + 1:
            raise GmidError(f"{path}:{number}: {len(rows[-1])} values, expected {len(names) + 1}")
    data = np.array(rows)
    if data.shape[0] != len(grid.vgs):
        raise GmidError(f"{path}: {data.shape[0]} points, expected {len(grid.vgs)}")
    sweep = DEVICES[device] * data[:, 0]
    if np.max(np.abs(sweep - np.array(grid.vgs))) > 1e-6:
        raise GmidError(f"{path}: the gate voltages are not those of the grid")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: a value is not finite")
    return data[:, 1:].reshape(len(grid.vgs), len(grid.lengths), len(SAVED)).transpose(1, 0, 2)


def columns(raw, device, width):
    """Stored columns from the saved outputs of one sweep: array [..., column]."""
    get = {p: raw[..., k] for k, p in enumerate(SAVED)}

    # Take id as BSIM4 reports it for both devices. BSIM4 gives id, vth and
    # vdsat of a pfet in the nfet's frame, so the current is positive for both
    # when it flows the usual way.
    current = get["id"]
    if np.any(current <= 0):
        raise GmidError(f"{device}: a drain current is zero or flows the wrong way")
    femto = 1e15 / width
    out = [current / width,
           get["gm"] / current,
           get["gds"] / current,
           np.abs(get["vth"]),
           np.abs(get["vdsat"]),
           (get["cgg"] + get["cgso"] + get["cgdo"]) * femto,
           (-get["cgs"] + get["cgso"]) * femto,
           (-get["cgd"] + get["cgdo"]) * femto]
    return np.stack(out, axis=-1)


def sweep_one(device, process, temp, kit, runs=RUNS, grid=GRID):
    """Run one device at one process and temperature: array [l, vgs, vds, vsb, column]."""
    folder = Path(runs) / table_name(device, process, temp)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()
    try:
        spice.run(folder, render(device, process, temp, kit, grid))
    except spice.SpiceError as err:
        raise GmidError(str(err)) from None
    data = np.empty(grid.shape + (len(COLUMNS),))
    for i in range(len(grid.vds)):
        for j in range(len(grid.vsb)):
            raw = read_sweep(folder / f"sweep_{i}_{j}.txt", device, grid)
            data[:, :, i, j, :] = columns(raw, device, grid.width)
    return data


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
        path.write_text(format_table(data, device, process, temp, kit.name, grid))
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
    model = f"sky130_fd_pr__{device}"
    deck = netlist.env().get_template("benches/gmid_op.sp.j2").render(
        device=model, section=kit.model_section(process), temp=temp,
        lib_line=kit.lib_line(process), sign=DEVICES[device], points=points, saved=SAVED)
    try:
        text = spice.run(folder, deck)
    except spice.SpiceError as err:
        raise GmidError(str(err)) from None
    found = {}
    for m in re.finditer(r"^@m\.x(\d+)\.m(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[(int(m.group(1)), m.group(3))] = float(m.group(4))
        except ValueError:
            raise GmidError(f"{folder}: {m.group(0)!r} is not a number") from None
    out = []
    for i, p in enumerate(points, start=1):
        missing = [name for name in SAVED if (i, name) not in found]
        if missing:
            raise GmidError(f"{folder}: the run printed no {missing[0]} of point {i}")
        raw = np.array([found[(i, name)] for name in SAVED])
        if not np.all(np.isfinite(raw)):
            raise GmidError(f"{folder}: a value of point {i} is not finite")
        row = dict(zip(COLUMNS, columns(raw, device, p["w"])))
        row["id"] = row["id_w"] * p["w"]
        row["gm"] = row["gm_id"] * row["id"]
        out.append(row)
    return out


# ======================================================================
# Table files
# ======================================================================
def block_line(length, vds, vsb):
    return f"block l {length:g} vds {vds:g} vsb {vsb:g}"


def format_table(data, device, process, temp, kit_name, grid):
    name = table_name(device, process, temp)
    lines = [
        "# Generated by hoytrim/gmid.py (make tables); do not edit.",
        "# " + "-" * 70,
        f"# {name}.tsv: gm/ID table of {device}, {process}, {temp:g} C",
        "# " + "-" * 70,
        "# command  python -m hoytrim.gmid sweep (make tables; make tables-commit copies it here)",
        f"# kit      {kit_name}",
        f"# model    sky130_fd_pr__{device}, libs.tech/combined/sky130.lib.spice section {process}",
        f"# temp     {temp:g}",
        f"# width    {grid.width:g}",
        "# l        " + " ".join(f"{x:g}" for x in grid.lengths),
        f"# vgs      0 to {grid.vgs_max:g} step {grid.vgs_step:g}",
        "# vds      " + " ".join(f"{x:g}" for x in grid.vds),
        "# vsb      " + " ".join(f"{x:g}" for x in grid.vsb),
        "# signs    " + ("magnitudes of every voltage, current and vth" if DEVICES[device] < 0
                         else "as drawn"),
        "# caps     overlap included (BSIM4 cgg + cgso + cgdo, -cgs + cgso, -cgd + cgdo)",
        "# blocks   one for each l, vds and vsb, in that order of nesting",
        "# columns  " + " ".join(COLUMNS_IN_FILE),
        "# units    " + " ".join(UNITS),
    ]
    for a, length in enumerate(grid.lengths):
        for c, vds in enumerate(grid.vds):
            for d, vsb in enumerate(grid.vsb):
                lines.append(block_line(length, vds, vsb))
                for b, vgs in enumerate(grid.vgs):
                    row = [FORMATS[0] % vgs]
                    row += [f % x for f, x in zip(FORMATS[1:], data[a, b, c, d])]
                    lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


def header_value(header, key, path):
    if key not in header:
        raise GmidError(f"{path}: the header has no line '# {key}'")
    return header[key]


def numbers(text, key, path):
    try:
        return tuple(float(x) for x in text.split())
    except ValueError:
        raise GmidError(f"{path}: header line '{key}' is not a list of numbers") from None


def parse_grid(header, path):
    if header_value(header, "columns", path).split() != list(COLUMNS_IN_FILE):
        raise GmidError(f"{path}: the columns are not {' '.join(COLUMNS_IN_FILE)}")
    m = re.fullmatch(r"0 to (\S+) step (\S+)", header_value(header, "vgs", path))
    if not m:
        raise GmidError(f"{path}: header line 'vgs' is not '0 to MAX step STEP'")
    try:
        return Grid(width=numbers(header_value(header, "width", path), "width", path)[0],
                    lengths=numbers(header_value(header, "l", path), "l", path),
                    vgs_step=float(m.group(2)), vgs_max=float(m.group(1)),
                    vds=numbers(header_value(header, "vds", path), "vds", path),
                    vsb=numbers(header_value(header, "vsb", path), "vsb", path))
    except (ValueError, IndexError):
        raise GmidError(f"{path}: the header's grid is garbled") from None


def parse_table(path):
    """Read a table file: (grid, header, data [l, vgs, vds, vsb, column])."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table not found: {path} (make tables)")
    header, blocks = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            m = re.match(r"#\s(\w+)\s+(.*)$", line)
            if m:
                header[m.group(1)] = m.group(2).strip()
            continue
        if line.startswith("block"):
            blocks.append((number, line, []))
            continue
        fields = line.split()
        if not blocks:
            raise GmidError(f"{path}:{number}: a row before the first block line")
        if len(fields) != len(COLUMNS_IN_FILE):
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected "
                            f"{len(COLUMNS_IN_FILE)}")
        try:
            blocks[-1][2].append([float(x) for x in fields])
        except ValueError:
            raise GmidError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    grid = parse_grid(header, path)

    expected = [block_line(l, d, s) for l in grid.lengths for d in grid.vds for s in grid.vsb]
    if len(blocks) != len(expected):
        raise GmidError(f"{path}: {len(blocks)} blocks, expected {len(expected)} "
                        "(a truncated table?)")
    vgs = np.array(grid.vgs)
    rows = []
    for (number, line, block), want in zip(blocks, expected):
        if line != want:
            raise GmidError(f"{path}:{number}: '{line}' where the grid puts '{want}'")
        if len(block) != len(vgs):
            raise GmidError(f"{path}:{number}: the block has {len(block)} rows, "
                            f"expected {len(vgs)}")
        block = np.array(block)
        if np.max(np.abs(block[:, 0] - vgs)) > 1e-6:
            raise GmidError(f"{path}:{number}: the block's gate voltages are not those of the grid")
        rows.append(block[:, 1:])
    values = np.concatenate(rows)
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{path}: a value is not finite")
    if np.any(values[:, COLUMNS.index("id_w")] <= 0):
        raise GmidError(f"{path}: a current is zero or negative")
    data = values.reshape(len(grid.lengths), len(grid.vds), len(grid.vsb), len(grid.vgs),
                          len(COLUMNS)).transpose(0, 3, 1, 2, 4)
    return grid, header, data


# ======================================================================
# Lookup
# ======================================================================
# Interpolate here on scipy, not with pygmid. pygmid's Lookup class (read,
# not run) loads only MATLAB .mat files, interpolates ID linearly over VGS,
# where ID changes fourfold between 50 mV steps in weak inversion, and
# answers a request off its grid with a printed warning and NaN or an empty
# list. Here ID and gds are interpolated as logarithms with PCHIP, and a bad
# request raises.
class Table:
    """One device at one process and temperature, interpolated over log L, VGS, VDS and VSB.

    Every voltage is a magnitude for pfet_01v8."""

    def __init__(self, path, device, process, temp):
        self.path, self.device, self.process, self.temp = Path(path), device, process, temp
        self.grid, self.header, data = parse_table(path)
        axes = (np.log(self.grid.lengths), np.array(self.grid.vgs), np.array(self.grid.vds),
                np.array(self.grid.vsb))
        self.interp = {}
        for k, name in enumerate(COLUMNS):
            values = np.log(data[..., k]) if name in LOG_COLUMNS else data[..., k]
            self.interp[name] = RegularGridInterpolator(axes, values, method="pchip",
                                                        bounds_error=True)

    def check_range(self, l, vgs, vds, vsb, any_length=False):
        g = self.grid
        for name, x, lo, hi in (("L", l, g.lengths[0], g.lengths[-1]),
                                ("VGS", vgs, 0.0, g.vgs_max),
                                ("VDS", vds, g.vds[0], g.vds[-1]),
                                ("VSB", vsb, g.vsb[0], g.vsb[-1])):
            if not (math.isfinite(x) and lo - 1e-9 <= x <= hi + 1e-9):
                raise GmidError(f"{self.path.name}: {name} = {x} is outside the table "
                                f"({lo:g} to {hi:g})")

        # Refuse a length below 0.5 um that lies between the table's lengths.
        # Short channels change too fast with L, and there the lookup missed ID
        # by up to 42 %.
        if not any_length and l < L_INTERPOLATED and min(abs(l - x) for x in g.lengths) > 1e-9:
            raise GmidError(f"{self.path.name}: L = {l:g} um lies between the table's lengths "
                            f"below {L_INTERPOLATED:g} um; take one of "
                            + ", ".join(f"{x:g}" for x in g.lengths if x < L_INTERPOLATED))

    def column(self, name, l, vgs, vds, vsb=0.0, any_length=False):
        """One column at the gate voltages vgs (a sequence), the rest fixed.

        any_length: also between the short lengths (the accuracy study only)."""
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        for v in vgs:
            self.check_range(l, v, vds, vsb, any_length)
        points = np.column_stack([np.full(len(vgs), math.log(l)), vgs,
                                  np.full(len(vgs), vds), np.full(len(vgs), vsb)])
        values = self.interp[name](points)
        return np.exp(values) if name in LOG_COLUMNS else values

    def at(self, l, vgs, vds, vsb=0.0, any_length=False):
        """Every column at one point, plus gm and gds per um and fT (Hz)."""
        out = {name: float(self.column(name, l, [vgs], vds, vsb, any_length)[0])
               for name in COLUMNS}
        out["gm_w"] = out["gm_id"] * out["id_w"]
        out["gds_w"] = out["gds_id"] * out["id_w"]
        out["ft"] = out["gm_w"] / (2 * math.pi * out["cgg_w"] * 1e-15)
        return out

    def vgs_for(self, l, vds, vsb=0.0, id_w=None, gm_id=None, any_length=False):
        """The VGS at which the device carries id_w (A/um) or reaches gm_id (1/V)."""
        if (id_w is None) == (gm_id is None):
            raise GmidError("vgs_for: give exactly one of id_w and gm_id")
        name, target = ("id_w", id_w) if id_w is not None else ("gm_id", gm_id)
        if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
            raise GmidError(f"vgs_for: {name} = {target!r} must be a positive number")
        self.check_range(l, 0.0, vds, vsb, any_length)
        vgs = np.array(self.grid.vgs)
        values = self.column(name, l, vgs, vds, vsb, any_length)

        # Search gm/ID only on its falling branch that ends at the top of the
        # sweep. Below its peak gm/ID is flat, for the pfet not even monotonic,
        # and does not fix VGS, so size by ID/W there. ID rises with VGS everywhere.
        if name == "id_w":
            if np.any(np.diff(values) <= 0):
                raise GmidError(f"{self.path.name}: ID/W does not rise with VGS at L {l:g}")
            start, rising = 0, True
        else:
            start = len(values) - 1
            while start > 0 and values[start - 1] > values[start]:
                start -= 1
            rising = False
        span = values[start:]
        if not (min(span) <= target <= max(span)):
            raise GmidError(f"{self.path.name}: {name} = {target:.4g} is outside the monotonic "
                            f"range at L {l:g}, VDS {vds:g}, VSB {vsb:g} "
                            f"({min(span):.4g} to {max(span):.4g})")
        above = span >= target if rising else span <= target
        k = start + int(np.argmax(above))
        if k == start:
            return float(vgs[start])
        def miss(v):
            return self.column(name, l, [v], vds, vsb, any_length)[0] - target

        return float(brentq(miss, vgs[k - 1], vgs[k], xtol=1e-7))


@lru_cache(maxsize=None)
def _load(path, device, process, temp):
    return Table(path, device, process, temp)


def table(device, process, temp, kit="sky130A", folder=TABLES):
    """The committed table of one device at one process and temperature."""
    if kit not in KITS:
        raise GmidError(f"unknown kit '{kit}': hoytrim has tables only for {', '.join(KITS)}")
    check_device(device)
    processes, temps = spec_corners()
    if process not in processes:
        raise GmidError(f"no corner with process '{process}': the specification's processes "
                        f"are {', '.join(processes)}")
    if temp not in temps:
        raise GmidError(f"no corner at {temp} C: the specification's temperatures are "
                        + ", ".join(f"{t:g}" for t in temps))
    path = Path(folder) / f"{table_name(device, process, temp)}.tsv"
    t = _load(path, device, process, temp)
    if t.header.get("kit") != kit:
        raise GmidError(f"{path}: made for kit '{t.header.get('kit')}', not '{kit}'")
    return t


def extremes(values):
    """(slowest, fastest) names of a {name: current} mapping; equal or bad values are an error."""
    if len(values) < 2:
        raise GmidError("extremes: need at least two values")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise GmidError(f"extremes: the value of {name} is not a finite number: {value!r}")
    ordered = sorted(values.items(), key=lambda item: item[1])
    if ordered[0][1] == ordered[1][1] or ordered[-1][1] == ordered[-2][1]:
        raise GmidError(f"extremes: two values tie at an end: {dict(ordered)}")
    return ordered[0][0], ordered[-1][0]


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
        differ = [key for key in ("kit", "model", "temp") if head_a.get(key) != head_b.get(key)]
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
# Report
# ======================================================================
REPORT_VDS     = 0.45                            # V, every report lookup
REPORT_SIZES   = ((10.0, 1.0), (10.0, 4.0))      # W, L in um
REPORT_CURRENT = (1e-6, 1e-7)                    # A
PLOT_L         = 1.0
REPORT_WIDTHS  = (1.0, 2.0, 5.0, 10.0, 20.0)     # um
REPORT_DENSITY = 1e-7                            # A/um
ACCURACY_SEED  = 11
ACCURACY_COUNT = 200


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
    import random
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
        fig.savefig(path, metadata={"Software": "hoytrim/gmid.py report"})
        plt.close(fig)
        paths.append(path)
    return paths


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
    r = sub.add_parser("report", help="plots, |VGS| tables and lookup accuracy")
    r.add_argument("--out", required=True, help="folder of the plots")
    r.add_argument("--run", required=True, help="name of the run, printed on the plots")
    r.add_argument("--runs", default=str(RUNS / "report"))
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
        elif args.command == "report":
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
