# ----------------------------------------------------------------------
# kit.py: sky130A paths, devices, layers and corners
# ----------------------------------------------------------------------
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoytrim import ROOT

KITS   = ("sky130A",)
LIMITS = ROOT / "signoff" / "trimamp.limits.toml"     # source of every corner

# res_xhigh_po model per width
XHIGH_PO_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# GDS layer and datatype
LAYERS = {
    "tap":        (65, 44),
    "poly":       (66, 20),
    "polyres":    (66, 13),   # poly resistor body marker
    "licon":      (66, 44),
    "li":         (67, 20),
    "li_label":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "met2_pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "met3_pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_label": (71, 5),
    "met4_pin":   (71, 16),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "met5_label": (72, 5),
    "met5_pin":   (72, 16),
    "urpm":       (79, 20),   # 2 kOhm/sq poly implant
    "psdm":       (94, 20),
    "npc":        (95, 20),
}


class KitError(Exception):
    """A kit, corner or device that hoytrim cannot use."""


# ======================================================================
# Kit
# ======================================================================
class Kit:
    """One process kit under $PDK_ROOT."""

    nfet             = "sky130_fd_pr__nfet_01v8"
    pfet             = "sky130_fd_pr__pfet_01v8"
    processes        = ("tt", "ss", "ff")

    def __init__(self, name="sky130A", pdk_root=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}': hoytrim knows only {', '.join(KITS)}")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: hoytrim needs the folder that holds sky130A")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit '{name}' not found: {self.root} is not a folder")
        self.models = self.root / "libs.tech" / "combined" / "sky130.lib.spice"
        if not self.models.is_file():
            raise KitError(f"kit '{name}' has no model library at {self.models}")
        self.sections = set(re.findall(r"^\.lib\s+(\S+)\s*$", self.models.read_text(), re.M))

    def model_section(self, process, mismatch=False):
        if process not in self.processes:
            raise KitError(f"unknown process '{process}': the kit's sections are {', '.join(self.processes)}")
        section = f"{process}_mm" if mismatch else process
        if section not in self.sections:
            raise KitError(f"the model library {self.models} has no section {section}")
        return section

    def lib_line(self, process, mismatch=False):
        return f".lib {self.models} {self.model_section(process, mismatch)}"

    @staticmethod
    def xhigh_po(w_um):
        """Model subcircuit of a res_xhigh_po unit of drawn width w_um."""
        for w, code in XHIGH_PO_WIDTHS.items():
            if abs(w - w_um) < 1e-6:
                return f"sky130_fd_pr__res_xhigh_po_{code}"
        raise KitError(f"res_xhigh_po has no width {w_um} um; the kit's widths are "
                       + ", ".join(f"{w}" for w in XHIGH_PO_WIDTHS))


# ======================================================================
# Corners
# ======================================================================
@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typical"
    cap:     str = "typical"


def corners(limits=LIMITS):
    """The specification's corners, in the order of the limits file."""
    path = Path(limits)
    if not path.is_file():
        raise KitError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise KitError(f"limits file {path} is not valid TOML: {err}") from err
    rows = data.get("corner")
    if not rows:
        raise KitError(f"limits file {path} names no [[corner]]")
    out = []
    for row in rows:
        try:
            out.append(Corner(name=row["name"], process=row["process"], vdd=float(row["vdd"]),
                              temp=float(row["temp"]), res=row.get("res", "typical"),
                              cap=row.get("cap", "typical")))
        except KeyError as err:
            raise KitError(f"corner {row.get('name', '?')} in {path} lacks {err}") from err
        if out[-1].process not in Kit.processes:
            raise KitError(f"corner {out[-1].name} in {path} has unknown process {out[-1].process}")
    return out
