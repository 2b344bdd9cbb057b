# ----------------------------------------------------------------------
# startup.py: second DC states from rail guesses and a ramp
# ----------------------------------------------------------------------
import itertools
import math
import numbers
import re
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from hoytrim import spice

STATES     = ("low", "high", "ramp")
RAW        = "state.raw"
PER_LINE   = 8                             # nodes on a .nodeset or save line
NAMED      = 4                             # nodes named for a pair of states
TIME_TOL   = 1e-6                          # relative, last time point against the stop

# Two ops of one state can each lie reltol (1e-3) of the node voltage plus
# vntol (1 uV) from it, so up to 4 mV apart at 1.98 V, while a second state
# lies hundreds of mV away.
TOL        = 10e-3                         # V

DESCRIPTIONS = {
    "low":  "the state from vss",
    "high": "the state from vdd",
    "ramp": "the state after the supply ramp",
}

SUPPLY     = re.compile(r"\s*vdd\s+vdd\s+0\s+(?:dc\s+)?(\S+)\s*", re.I)
SUPPLY_ANY = re.compile(r"\s*vdd\s", re.I)
NODE       = re.compile(r"[^\s()=,;*$]+")

# Refuse a body with the lines the state decks write themselves. Batch mode
# runs an analysis line of the body once more after the control block.
OWN_LINE   = re.compile(r"\s*\.(end|control|endc|nodeset|op|tran|dc|ac|noise|tf|pz|sens|disto)\b",
                        re.I)
NOOPITER   = re.compile(r"\s*\.opt\w*\b.*\bnoopiter\b", re.I)

# notes of ngspice-45 when an op leaves Newton's iterations from the guess
FALLBACK   = re.compile(r"Starting (dynamic gmin|true gmin|source) stepping|Transient op started",
                        re.I)
ERROR      = re.compile(r"^\s*Error\b.*", re.I | re.M)


class StartupError(Exception):
    """States that cannot be compared, or a design with a second DC state."""


@dataclass(frozen=True)
class Ramp:
    """Supply ramp from 0 V to vdd, then held at vdd until the state is read."""
    rise:  float = 100e-6                  # s
    hold:  float = 2e-3                    # s

    @property
    def stop(self):
        return self.rise + self.hold

    @property
    def step(self):
        return self.rise / 50              # 50 points on the rise


# The node time constants of the microamp amplifier lie between about 1 us
# and 100 us, so a hold of 2 ms is 20 of the slowest.
RAMP       = Ramp()


@dataclass(frozen=True)
class Difference:
    """Two states that differ by more than the tolerance."""
    first:   str
    second:  str
    nodes:   tuple                         # (node, first value, second value), worst first

    @property
    def delta(self):
        _, a, b = self.nodes[0]
        return abs(a - b)


def describe(label):
    return DESCRIPTIONS.get(label, f"the state {label}")


# ======================================================================
# Inputs
# ======================================================================
def _state(state):
    if state not in STATES:
        raise StartupError(f"unknown state {state!r}: the states are {', '.join(STATES)}")
    return state


def _nodes(nodes):
    if isinstance(nodes, str) or not isinstance(nodes, Sequence):
        raise StartupError(f"the nodes must be a list of node names, not {nodes!r}")
    if not nodes:
        raise StartupError("a state needs at least one node")
    seen = set()
    for node in nodes:
        if not isinstance(node, str) or not NODE.fullmatch(node):
            raise StartupError(f"{node!r} is not a node name")
        if node == "0":
            raise StartupError("node 0 is ground and has no state")
        if node.lower() in seen:
            raise StartupError(f"node {node} is listed twice")
        seen.add(node.lower())
    return list(nodes)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise StartupError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _ramp(ramp):
    for name in ("rise", "hold"):
        value = _number(f"the ramp's {name}", getattr(ramp, name))
        if value <= 0.0:
            raise StartupError(f"the ramp's {name} of {value:g} s is not positive")
    return ramp


def vector(node):
    """The raw file's name of a node's voltage; ngspice keeps node names in lower case."""
    return f"v({node.lower()})"


def supply(body):
    """Index and voltage of the body's supply line `Vdd vdd 0 <volts>`."""
    found = []
    for number, line in enumerate(body.splitlines()):
        if not SUPPLY_ANY.match(line):
            continue
        match = SUPPLY.fullmatch(line)
        try:
            volts = float(match[1]) if match else None
        except ValueError:
            volts = None
        if volts is None or not math.isfinite(volts):
            raise StartupError(f"body line {number + 1} '{line.strip()}' is not of the form "
                               f"'Vdd vdd 0 <volts>'")
        found.append((number, volts))
    if len(found) != 1:
        raise StartupError(f"the body must hold exactly one supply line 'Vdd vdd 0 <volts>', "
                           f"it holds {len(found)}")
    return found[0]


def _body(body, state):
    if not isinstance(body, str):
        raise StartupError(f"the body must be the deck's text, not a {type(body).__name__}")
    for number, line in enumerate(body.splitlines(), 1):
        if OWN_LINE.match(line):
            raise StartupError(f"body line {number} '{line.strip()}': the state's deck writes its "
                               f"own guesses, analysis, control block and end")
        if state != "ramp" and NOOPITER.match(line):
            raise StartupError(f"body line {number} '{line.strip()}': noopiter sends the op "
                               f"straight to gmin stepping, which loses the guess of the state "
                               f"{state}")
    return body


# ======================================================================
# Decks
# ======================================================================
def _rows(items, count=PER_LINE):
    return [items[k:k + count] for k in range(0, len(items), count)]


def state_deck(body, nodes, vdd, state, ramp=RAMP, settle=False):
    """The ngspice deck of one state of a bench: the body with the state's
    guesses or supply ramp, an op or a transient, and the listed nodes
    written to state.raw. settle: the low and high states start a transient
    from the listed nodes at the rail (uic) and take its last point, in
    place of an op from the guesses."""
    state, nodes = _state(state), _nodes(nodes)
    body = _body(body, state)
    vdd = _number("vdd", vdd)
    if vdd <= 0.0:
        raise StartupError(f"vdd = {vdd:g} V is not positive")
    index, volts = supply(body)
    if not math.isclose(volts, vdd, rel_tol=1e-6, abs_tol=1e-9):
        raise StartupError(f"the body's supply line gives {volts:g} V, not vdd = {vdd:g} V")

    lines = body.splitlines()
    if state == "ramp":
        ramp = _ramp(ramp)
        title = (f"startup state ramp: supply from 0 V to {vdd:g} V in {ramp.rise * 1e6:g} us, "
                 f"held {ramp.hold * 1e3:g} ms")
        name = lines[index].split()[0]
        lines[index] = f"{name} vdd 0 pwl(0 0 {ramp.rise:.6g} {vdd:.6g})"
        guesses = []

        # The transient starts from its own op at 0 V supply, not from uic,
        # so that the start agrees with every source of the body. Both starts
        # gave the same last points, within 8 nV, on the two test circuits.
        analysis = f"tran {ramp.step:.6g} {ramp.stop:.6g}"
    elif settle:
        ramp = _ramp(ramp)
        level = 0.0 if state == "low" else vdd
        title = f"startup state {state}: every listed node from {level:g} V, settled {ramp.hold * 1e3:g} ms"
        guesses = ["", "* start"] + [".ic " + " ".join(f"{vector(n)}={level:.6g}" for n in row)
                                     for row in _rows(nodes)]

        # ngspice's first step after uic is a tenth of the print step. With
        # 2 us, the first step of the amplifier's state from vss at tt put
        # its virtual grounds at 2.3 V on a 1.8 V supply, where they stayed
        # for the 2 ms, while an op from there fell back into the block's
        # state. A print step of a hundredth of that, with the same largest
        # step, settled to the block's state.
        analysis = f"tran {ramp.step / 100:.6g} {ramp.hold:.6g} 0 {ramp.step:.6g} uic"
    else:
        level = 0.0 if state == "low" else vdd
        title = f"startup state {state}: every listed node from {level:g} V"
        guesses = ["", "* guesses"] + [".nodeset " + " ".join(f"{vector(n)}={level:.6g}" for n in row)
                                       for row in _rows(nodes)]
        analysis = "op"

    saves = ["save " + " ".join(vector(n) for n in row) for row in _rows(nodes)]
    return "\n".join([title, *lines, *guesses, "", ".control", *saves, analysis,
                      f"write {RAW}", "quit", ".endc", ".end", ""])


# ======================================================================
# Runs and raw files
# ======================================================================
def _log_error(folder):
    """ngspice's first error line in the run's log, or an empty string."""
    path = Path(folder) / spice.LOG
    if not path.is_file():
        return ""
    found = ERROR.search(path.read_text(errors="replace"))
    return f" (the log says: {found[0].strip()})" if found else ""


def read_state(folder, nodes, state, ramp=RAMP, settle=False):
    """Node voltages {node: volts} of one state's run: the op, or the last
    point of the transient."""
    state, nodes = _state(state), _nodes(nodes)
    folder = Path(folder)
    if not folder.is_dir():
        raise StartupError(f"state {state}: run folder {folder} not found")

    timed = state == "ramp" or settle
    names = [vector(n) for n in nodes] + (["time"] if timed else [])
    try:
        plot, = spice.read(folder / RAW, names)
    except spice.SpiceError as err:
        raise StartupError(f"state {state}: {err}{_log_error(folder)}") from None

    if timed:
        stop = _ramp(ramp).stop if state == "ramp" else _ramp(ramp).hold
        last = float(plot["time"][-1])
        if not math.isclose(last, stop, rel_tol=TIME_TOL):
            raise StartupError(f"state {state}: {folder / RAW}: the transient ended at {last:g} s, "
                               f"not at {stop:g} s{_log_error(folder)}")
    else:
        count = len(plot[names[0]])
        if count != 1:
            raise StartupError(f"state {state}: {folder / RAW} holds {count} points, "
                               f"not the one point of an op")

        # Refuse an op that left Newton's iterations, because it forgets its
        # guess. With a latch, gmin stepping and source stepping each ended
        # in one state from a start at vss and at vdd alike.
        log = folder / spice.LOG
        if not log.is_file():
            raise StartupError(f"state {state}: {log} not found, so the op's route is unknown")
        found = FALLBACK.search(log.read_text(errors="replace"))
        if found:
            raise StartupError(f"state {state}: the op left Newton's iterations from its guess "
                               f"('{found[0]}' in {log}), so it did not start from "
                               f"{'vss' if state == 'low' else 'vdd'}")

    return {n: float(plot[vector(n)][-1]) for n in nodes}


def run_state(folder, body, nodes, vdd, state, init=(), ramp=RAMP, settle=False):
    """One state of a bench in its own run folder, on one thread: {node: volts}."""
    deck = state_deck(body, nodes, vdd, state, ramp, settle)
    try:
        spice.run(folder, deck, init)
    except spice.SpiceError as err:
        raise StartupError(f"state {state}: {err}") from None
    return read_state(folder, nodes, state, ramp, settle)


# ======================================================================
# Comparison
# ======================================================================
def _states(states):
    if not isinstance(states, Mapping):
        raise StartupError(f"the states must map each label to its node voltages, "
                           f"not be a {type(states).__name__}")
    if len(states) < 2:
        raise StartupError(f"a comparison needs at least two states, "
                           f"{len(states)} {'was' if len(states) == 1 else 'were'} given")

    out, first = {}, None
    for label, volts in states.items():
        if not isinstance(volts, Mapping) or not volts:
            raise StartupError(f"state {label} holds no node voltages")
        if first is None:
            first = label
        else:
            lacks = [n for n in out[first] if n not in volts]
            extra = [n for n in volts if n not in out[first]]
            if lacks or extra:
                shown = "; ".join(part for part in (
                    f"it lacks {', '.join(map(str, lacks))}" if lacks else "",
                    f"it has {', '.join(map(str, extra))} in addition" if extra else "") if part)
                raise StartupError(f"state {label} has other nodes than state {first}: {shown}")
        out[label] = {n: _number(f"state {label}, node {n}", v) for n, v in volts.items()}
    return out


def compare(states, tol=TOL):
    """Pairs of states that differ at some node by more than tol, worst first."""
    tol = _number("the tolerance", tol)
    if tol <= 0.0:
        raise StartupError(f"the tolerance {tol:g} V is not positive")
    states = _states(states)

    out = []
    for first, second in itertools.combinations(states, 2):
        a, b = states[first], states[second]
        apart = [(n, a[n], b[n]) for n in a if abs(a[n] - b[n]) > tol]
        if apart:
            apart.sort(key=lambda item: -abs(item[1] - item[2]))
            out.append(Difference(first=first, second=second, nodes=tuple(apart)))
    out.sort(key=lambda d: -d.delta)
    return out


def _shown(difference):
    named = [f"{n} {a:.4f} V against {b:.4f} V" for n, a, b in difference.nodes[:NAMED]]
    more = len(difference.nodes) - NAMED
    if more > 0:
        named.append(f"and {more} more node{'s' if more > 1 else ''}")
    return (f"{describe(difference.first)} differs from {describe(difference.second)}: "
            + ", ".join(named))


def judge(corner, states, tol=TOL):
    """Refuse a corner whose states differ by more than tol; quiet otherwise."""
    name = getattr(corner, "name", corner)
    differences = compare(states, tol)
    if differences:
        raise StartupError(f"{name}: " + "; ".join(_shown(d) for d in differences))
