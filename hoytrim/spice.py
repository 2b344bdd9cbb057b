# ----------------------------------------------------------------------
# spice.py: ngspice runs through spicelib, and their raw files
# ----------------------------------------------------------------------
import os
import re
import shlex
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from hoytrim.kit import KIT_MODE

DECK = "deck.sp"
LOG  = "deck.log"          # ngspice's own output (-o)
OUT  = "deck.exe.log"      # what ngspice wrote to stdout and stderr
TIME = "deck.time"         # /usr/bin/time -v of a timed run
TIME_EXE = "/usr/bin/time"
PRINTED  = re.compile(r"^([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)     # a print line of the log


class SpiceError(Exception):
    """An ngspice run that did not finish, or a raw file that cannot be read."""



# spicelib passes -D ngbehavior=kiltpsa unless told otherwise. Pass nothing,
# so that the run's .spiceinit alone sets the mode.
class Ngspice(NGspiceSimulator):
    _compatibility_mode = None


def ngspice():
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice not found on PATH")
    return exe


def nproc():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# ======================================================================
# Runs
# ======================================================================
def tail(path, count=5):
    path = Path(path)
    if not path.is_file():
        return f"({path.name} not written)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-count:])


def check_quit(deck):
    """Refuse a deck whose control block does not end in quit.

    spicelib starts ngspice with -r, and in batch mode ngspice then runs the
    circuit once more after the control block unless it quits: an op of the
    whole deck that doubled the cost of a load and op and was never read."""
    lines = [line.strip() for line in deck.splitlines()]
    if not any(line.lower() == ".control" for line in lines):
        return
    ends = [i for i, line in enumerate(lines) if line.lower() == ".endc"]
    if not ends:
        raise SpiceError("the deck's control block has no .endc")
    last = [line for line in lines[:ends[-1]] if line and not line.startswith("*")]
    if not last or last[-1].lower() != "quit":
        raise SpiceError("the deck's control block does not end in quit, so ngspice would run "
                         "the circuit once more after it")


def run(folder, deck, init=(), timed=False):
    """Write the deck into its own folder and run ngspice there on one thread.

    init: further lines for the run's .spiceinit, which may not set the mode
    (KIT_MODE). timed: run ngspice under /usr/bin/time -v, which writes
    TIME in the folder. Returns the folder; the deck writes its results
    there as raw files."""
    for line in init:
        if re.search(r"ngbehavior|ng_nomodcheck", line, re.I):
            raise SpiceError(f"init line '{line}' sets the simulator mode; every run reads the kit "
                             f"in its own mode ({', '.join(KIT_MODE)})")
    if re.search(r"ngbehavior|ng_nomodcheck", deck, re.I):
        raise SpiceError("the deck sets the simulator mode; every run reads the kit in its own mode "
                         f"({', '.join(KIT_MODE)}) from its .spiceinit")
    check_quit(deck)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in [DECK, LOG, OUT, TIME, *(p.name for p in folder.glob("*.raw"))]:
        (folder / old).unlink(missing_ok=True)
    (folder / DECK).write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(["* the kit's mode, one thread per run", *KIT_MODE,
                                                  "set num_threads=1", *init]) + "\n")

    # spicelib starts ngspice with this process's environment
    os.environ["OMP_NUM_THREADS"] = "1"
    simulator = Ngspice
    if timed:
        if not os.access(TIME_EXE, os.X_OK):
            raise SpiceError(f"{TIME_EXE} not found: a timed run needs GNU time (apt package time)")
        simulator = type("TimedNgspice", (Ngspice,), {})
        simulator.create_from(shlex.join([TIME_EXE, "-v", "-o", str(folder / TIME), ngspice()]))
    else:
        simulator.create_from(ngspice())
    code = simulator.run(folder / DECK, cwd=folder, timeout=None, exe_log=True)
    if code != 0:
        raise SpiceError(f"{folder}: ngspice ended with code {code}:\n{tail(folder / LOG)}\n"
                         f"{tail(folder / OUT)}")
    return folder


def printed(path):
    """The values that a run's print lines wrote into its log, by name.

    A missing log or a name printed twice fails; a value that is not a
    number (nan) is left out, so a check of the name reports it missing."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no ngspice log")
    values = {}
    for name, value in PRINTED.findall(path.read_text(errors="replace")):
        if name in values:
            raise SpiceError(f"{path}: {name} printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise SpiceError(f"{path}: unparsed value {name} = {value}") from None
    return values


def pool_map(task, items, jobs=None):
    """task(item) for every item, at most `jobs` (and never more than nproc) at once, in order."""
    jobs = min(jobs or nproc(), nproc())
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        return list(pool.map(task, items))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# ======================================================================
# Raw files
# ======================================================================
def read(path, names, plots=1):
    """The vectors `names` of every plot of a raw file: a list of {name: array}, one a plot.

    A missing file, a plot count other than `plots`, a vector that is not in
    a plot, a short vector or a value that is not finite fails. RawRead drops
    a plot whose header is cut off, so the count catches a truncated file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file not found (the run wrote none)")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except (SpiceReadException, ValueError, IndexError, UnicodeDecodeError) as err:
        raise SpiceError(f"{path}: not a readable raw file: {err}") from None
    found = raw.plots
    if len(found) != plots:
        raise SpiceError(f"{path}: {len(found)} plots, expected {plots} (a truncated file?)")
    out = []
    for number, plot in enumerate(found, start=1):
        have = plot.get_trace_names()
        vectors = {}
        for name in names:
            if name not in have:
                raise SpiceError(f"{path}: plot {number} has no vector {name}")
            try:
                values = plot.get_trace(name).get_wave()
            except (SpiceReadException, ValueError) as err:
                raise SpiceError(f"{path}: plot {number}, {name}: {err}") from None
            if len(values) != plot.nPoints:
                raise SpiceError(f"{path}: plot {number}, {name}: {len(values)} points, "
                                 f"expected {plot.nPoints}")
            if not np.all(np.isfinite(values)):
                raise SpiceError(f"{path}: plot {number}, {name}: a value is not finite")
            vectors[name] = values
        out.append(vectors)
    return out
