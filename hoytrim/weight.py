# ----------------------------------------------------------------------
# weight.py: time and memory of one load and op
# ----------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hoytrim import ROOT, codes, ladder, netlist, spice, switches, tia
from hoytrim.checks import state
from hoytrim.kit import Kit, KitError

TEMPLATE = "benches/weight.sp.j2"
RUNS     = ROOT / "build" / "runs" / "weight"
BITS     = (1, 1, 1, 1, 1, 1, 0)          # b0..b6, the 1.1 code

# targets of one load and op on one core
SECONDS_MAX = 5.0
RSS_MAX_MB  = 500.0

# /usr/bin/time -v lines
TIME_FIELDS = {
    "wall": re.compile(r"^\s*Elapsed \(wall clock\) time \(h:mm:ss or m:ss\):\s*(\S+)\s*$"),
    "user": re.compile(r"^\s*User time \(seconds\):\s*([0-9.]+)\s*$"),
    "system": re.compile(r"^\s*System time \(seconds\):\s*([0-9.]+)\s*$"),
    "rss_kb": re.compile(r"^\s*Maximum resident set size \(kbytes\):\s*([0-9]+)\s*$"),
    "status": re.compile(r"^\s*Exit status:\s*([0-9]+)\s*$"),
}


class WeightError(Exception):
    """A weight run that failed, or its figures that cannot be read."""


@dataclass(frozen=True)
class Weight:
    seconds: float         # wall clock
    cpu:     float         # user and system
    rss_mb:  float         # largest resident set, MB of 1e6 bytes
    idd:     float         # A, into vdd
    nodes:   dict          # printed node -> V


# ======================================================================
# Deck
# ======================================================================
def amplifier_nodes(amp, corner):
    """Deck node -> the sizer's voltage, for every amplifier node inside Xblock."""
    try:
        row = state.corner_row(amp, corner.name)
        return state.deck_nodes(row.get("nodes_v"), block="xblock.")
    except state.StateError as err:
        raise WeightError(str(err)) from None


def cell_files(folder, rec, sw, amp):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in netlist.render_cells(rec, sw, amp).items():
        (folder / f"{name}.spice").write_text(text)
        paths.append((folder / f"{name}.spice").resolve())
    return paths


def render(corner, amp, cells, kit):
    try:
        model_lines = kit.corner_lines(corner)
    except KitError as err:
        raise WeightError(str(err)) from None
    nodes = amplifier_nodes(amp, corner)
    return netlist.env().get_template(TEMPLATE).render(
        corner=corner, model_lines=model_lines, cells=[str(c) for c in cells],
        ibias=amp["ibias_ua"] * 1e-6, load=amp["inputs"]["targets"]["load_pf"] * 1e-12,
        bits=BITS, code="".join(str(b) for b in reversed(BITS)),
        nodeset=state.nodeset_rows(nodes), nodes=list(nodes))


# ======================================================================
# Figures
# ======================================================================
def wall_seconds(text):
    """h:mm:ss or m:ss of GNU time in seconds."""
    parts = text.split(":")
    if not 2 <= len(parts) <= 3:
        raise WeightError(f"wall clock time '{text}' is not m:ss or h:mm:ss")
    try:
        values = [float(p) for p in parts]
    except ValueError:
        raise WeightError(f"wall clock time '{text}' is not m:ss or h:mm:ss") from None
    seconds = 0.0
    for v in values:
        seconds = seconds * 60 + v
    return seconds


def read_time(path):
    """Wall seconds, CPU seconds and largest resident set (MB) of a /usr/bin/time -v file."""
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"{path}: not written (was the run timed?)")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        for key, pattern in TIME_FIELDS.items():
            m = pattern.match(line)
            if m:
                if key in found:
                    raise WeightError(f"{path}: '{key}' given twice")
                found[key] = m.group(1)
    missing = [k for k in TIME_FIELDS if k not in found]
    if missing:
        raise WeightError(f"{path}: no line of {', '.join(missing)}")
    if int(found["status"]) != 0:
        raise WeightError(f"{path}: the timed command ended with status {found['status']}")
    return (wall_seconds(found["wall"]), float(found["user"]) + float(found["system"]),
            int(found["rss_kb"]) * 1024 / 1e6)


def read_nodes(path, corner, amp):
    """Printed supply current and node voltages, proven as the block's state."""
    nodes = list(amplifier_nodes(amp, corner))
    try:
        values = state.prove_log(path, nodes, corner.vdd, state.supply_of(amp))
    except state.StateError as err:
        raise WeightError(str(err)) from None
    return values["idd"], {n: values[n] for n in nodes}


def measure(corner, rec, sw, amp, kit, folder):
    folder = Path(folder)
    cells = cell_files(folder / "cells", rec, sw, amp)
    try:
        spice.run(folder / "run", render(corner, amp, cells, kit), timed=True)
    except spice.SpiceError as err:
        raise WeightError(str(err)) from None
    seconds, cpu, rss = read_time(folder / "run" / spice.TIME)
    idd, nodes = read_nodes(folder / "run" / spice.LOG, corner, amp)
    return Weight(seconds=seconds, cpu=cpu, rss_mb=rss, idd=idd, nodes=nodes)


def verdict(weight):
    """Lines that say where the run is past a target; none when both are met."""
    out = []
    if not weight.seconds <= SECONDS_MAX:
        out.append(f"{weight.seconds:.2f} s, past {SECONDS_MAX:g} s")
    if not weight.rss_mb <= RSS_MAX_MB:
        out.append(f"{weight.rss_mb:.0f} MB resident, past {RSS_MAX_MB:g} MB")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="time and memory of one load and op of trimamp")
    ap.add_argument("--corners", default="tt", help="tt, all, or names separated by commas")
    ap.add_argument("--jobs", type=int, default=1, help="runs at once; the times are those of one core only at 1")
    ap.add_argument("--out", default=str(RUNS))
    args = ap.parse_args(argv)
    try:
        chosen = codes.select_corners(args.corners)
        rec, sw, amp = ladder.load(), switches.load(), tia.load()
        kit = Kit()
        weights = spice.pool_map(lambda c: measure(c, rec, sw, amp, kit, Path(args.out) / c.name),
                                 chosen, args.jobs)
    except (WeightError, codes.CodesError, KitError, ladder.RecordError, switches.SwitchError,
            tia.TiaError) as err:
        print(f"weight: {err}", file=sys.stderr)
        return 1
    print(f"{'corner':12} {'wall s':>7} {'CPU s':>7} {'MB':>5} {'supply uA':>10} {'outp V':>7} {'outn V':>7}")
    for c, w in zip(chosen, weights):
        print(f"{c.name:12} {w.seconds:7.2f} {w.cpu:7.2f} {w.rss_mb:5.0f} {w.idd * 1e6:10.2f} "
              f"{w.nodes['outp']:7.4f} {w.nodes['outn']:7.4f}")
    worst = max(zip(chosen, weights), key=lambda cw: cw[1].idd)
    print(f"largest supply {worst[1].idd * 1e6:.2f} uA at {worst[0].name}, code 1.1 (b6 0, b0 to b5 1), "
          f"{args.jobs} run(s) at once")
    for c, w in zip(chosen, weights):
        for line in verdict(w):
            print(f"weight: {c.name}: target not met: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
