# ----------------------------------------------------------------------
# spice.py: ngspice runs, one folder and one thread each
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


class SpiceError(Exception):
    """An ngspice run that did not finish."""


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


def run(folder, deck, init=()):
    """Write the deck into its own folder, run ngspice there on one thread, return its log.

    init: further lines for the run's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("deck.sp", "ngspice.log"):
        (folder / old).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(["* one thread per run", "set num_threads=1",
                                                  *init]) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise SpiceError(f"{folder}: ngspice ended with code {done.returncode}:\n{tail}")
    return text


def pool_map(task, items, jobs=None):
    """task(item) for every item, at most `jobs` (and never more than nproc) at once, in order."""
    jobs = min(jobs or nproc(), nproc())
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        return list(pool.map(task, items))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
