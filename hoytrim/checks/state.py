# ----------------------------------------------------------------------
# state.py: nodeset and proof of the amplifier's operating point
# ----------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from hoytrim import spice

RAIL_MARGIN   = 0.05          # V, a node may lie this far past a rail
SUPPLY_FACTOR = 2.0           # supply current against the sizer's, either way
PER_LINE      = 6             # nodes on one .nodeset line


class StateError(Exception):
    """An operating point that is not the block's state, or a figure missing to prove it."""


# ======================================================================
# Nodes
# ======================================================================
def deck_nodes(nodes_v, block="", pins=("outp", "outn", "ibias"), aliases=None):
    """Deck node -> voltage from an amplifier record's nodes_v.

    The record names trimamp's nets as they are (outp, vgp, cmc) and the
    cells' inner nodes as ota.<node> and cmfb.<node>. block is the path of
    trimamp's nets in the deck ('' when ota and cmfb sit at the top, or
    'xblock.'); pins are the nets that the deck names at the top; aliases
    give further deck nodes the voltage of a record key."""
    if not isinstance(nodes_v, dict) or not nodes_v:
        raise StateError("the amplifier record gives no node voltages")
    out = {}
    for key, value in nodes_v.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise StateError(f"the amplifier record's node {key} is {value!r}, not a voltage")
        if key.startswith("ota."):
            name = f"{block}xota.{key[4:]}"
        elif key.startswith("cmfb."):
            name = f"{block}xcmfb.{key[5:]}"
        elif key in pins:
            name = key
        else:
            name = f"{block}{key}"
        out[name] = float(value)
    for alias, key in (aliases or {}).items():
        if key not in nodes_v:
            raise StateError(f"the amplifier record has no node {key}")
        out[alias] = float(nodes_v[key])
    return out


def nodeset_rows(nodes):
    """Bodies of .nodeset lines for deck node -> voltage."""
    items = [f"v({name})={value:.4g}" for name, value in nodes.items()]
    return [" ".join(items[i:i + PER_LINE]) for i in range(0, len(items), PER_LINE)]


def corner_row(amp, corner, column="corners"):
    """The amplifier record's predicted row at a corner (column corners or corners_card)."""
    rows = amp.get("predicted", {}).get(column)
    if not isinstance(rows, list):
        raise StateError(f"the amplifier record has no predicted {column}")
    row = next((r for r in rows if isinstance(r, dict) and r.get("corner") == corner), None)
    if row is None:
        raise StateError(f"the amplifier record has no prediction at {corner}")
    return row


def supply_of(amp):
    """The sizer's supply current in A."""
    try:
        value = float(amp["predicted"]["supply_ua"]) * 1e-6
    except (KeyError, TypeError, ValueError):
        raise StateError("the amplifier record gives no predicted supply_ua") from None
    if not value > 0:
        raise StateError(f"the amplifier record's supply_ua {value * 1e6:g} is not positive")
    return value


# ======================================================================
# Proof
# ======================================================================
def prove(values, nodes, vdd, idd, idd_sized, where=""):
    """Refuse a state with a node past a rail by more than RAIL_MARGIN, or a
    supply current off the sizer's by more than SUPPLY_FACTOR. values: deck
    node -> V as the run printed them; nodes: the deck nodes to prove."""
    at = f"{where}: " if where else ""
    if not nodes:
        raise StateError(f"{at}no node to prove")
    missing = [n for n in nodes if n not in values]
    if missing:
        raise StateError(f"{at}the run printed no {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    worst = None
    for n in nodes:
        v = values[n]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise StateError(f"{at}node {n} reads {v!r}")
        past = max(-v, v - vdd)
        if past > RAIL_MARGIN and (worst is None or past > worst[0]):
            worst = (past, n, v)
    if worst is not None:
        past, n, v = worst
        rail = "vss" if v < 0 else "vdd"
        raise StateError(f"{at}not the block's state: node {n} at {v:.4g} V lies {past * 1e3:.1f} mV "
                         f"past {rail}, more than {RAIL_MARGIN * 1e3:g} mV")
    if not isinstance(idd, (int, float)) or not math.isfinite(idd):
        raise StateError(f"{at}the supply current reads {idd!r}")
    if not idd_sized > 0:
        raise StateError(f"{at}the sizer's supply current {idd_sized!r} is not positive")
    ratio = idd / idd_sized
    if not 1 / SUPPLY_FACTOR <= ratio <= SUPPLY_FACTOR:
        raise StateError(f"{at}not the block's state: the supply current {idd * 1e6:.4g} uA is "
                         f"{ratio:.3g} times the sizer's {idd_sized * 1e6:.4g} uA, outside a factor of "
                         f"{SUPPLY_FACTOR:g}")


def prove_log(path, nodes, vdd, idd_sized, idd_name="idd", prefix=""):
    """prove() on the print lines of an ngspice log; prefix is put before each node's name."""
    try:
        values = spice.printed(path)
    except spice.SpiceError as err:
        raise StateError(str(err)) from None
    if idd_name not in values:
        raise StateError(f"{path}: the run printed no {idd_name}")
    shown = {n: values[prefix + n] for n in nodes if prefix + n in values}
    prove(shown, nodes, vdd, values[idd_name], idd_sized, where=str(path))
    return values


# ======================================================================
# Command line
# ======================================================================
def main(argv=None):
    ap = argparse.ArgumentParser(description="prove an op's state from its ngspice log")
    ap.add_argument("log")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--supply-ua", type=float, required=True, help="the sizer's supply current")
    ap.add_argument("--idd", default="idd", help="name of the printed supply current (A)")
    ap.add_argument("nodes", nargs="+")
    args = ap.parse_args(argv)
    try:
        prove_log(args.log, args.nodes, args.vdd, args.supply_ua * 1e-6, args.idd)
    except StateError as err:
        print(f"state: FAIL: {err}", file=sys.stderr)
        return 1
    print(f"state: {Path(args.log).name}: {len(args.nodes)} nodes within the rails by "
          f"{RAIL_MARGIN * 1e3:g} mV, supply within a factor of {SUPPLY_FACTOR:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
