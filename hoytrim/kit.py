# ----------------------------------------------------------------------
# kit.py: sky130A paths, devices, layers and corners
# ----------------------------------------------------------------------
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoytrim import ROOT

# The kit's own simulator mode, as its ngspice init file and signoff set it.
# Every run reads the kit so: a device drawn on a bin edge (W 5 um, L 1 or
# 2 um) takes another bin in another mode.
KIT_MODE = ("set ngbehavior=hsa", "set ng_nomodcheck")

KITS   = ("sky130A",)
GRID   = 0.005                                        # um, the kit's manufacturing grid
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


# corner's res or cap -> the kit's parameter file
RESCAP = {"typical": "nom", "high": "high", "low": "low"}


class KitError(Exception):
    """A kit, corner or device that hoytrim cannot use."""


# ======================================================================
# Model card of res_xhigh_po
# ======================================================================
NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def _find(pattern, text, path, what):
    m = re.search(pattern, text)
    if not m:
        raise KitError(f"kit file {path} does not give {what}")
    return [float(x) for x in m.groups()]


@dataclass(frozen=True)
class XhighPoCard:
    sheet:     dict      # res corner -> body sheet resistance, ohm/sq
    head:      dict      # res corner -> head factor
    l_cut:     float     # um, body length less than drawn
    w_cut:     float     # um, body width less than drawn
    head_ohm:  float     # ohm um, head resistance over (weff + head_w)
    head_w:    float     # um
    tc1_body:  tuple     # tc1 = a + b * sheet
    tc2_body:  float
    tc1_head:  float
    tc2_head:  float
    tnom:      float     # C
    mismatch:  float     # relative sigma of the body times sqrt(W L / um2)

    @classmethod
    def read(cls, folder):
        folder = Path(folder)
        sheet, head = {}, {}
        for corner, name in RESCAP.items():
            path = folder / f"parameters_res_{name}.spice"
            if not path.is_file():
                raise KitError(f"kit file not found: {path}")
            text = path.read_text()
            base, step = _find(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{" + NUMBER + r"\+corner_factor\*" + NUMBER,
                               text, path, "the sheet resistance of res_xhigh_po")
            sheet[corner] = base + step
            base, step = _find(r"sw_poly_head_res\s*=\s*\{" + NUMBER + r"\+corner_factor\*" + NUMBER,
                               text, path, "the head factor sw_poly_head_res")
            head[corner] = base + step
        path = folder / "models_resistors.spice"
        if not path.is_file():
            raise KitError(f"kit file not found: {path}")
        text = path.read_text()
        start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
        end = text.find(".ends sky130_fd_pr__res_xhigh_po", start)
        if start < 0 or end < 0:
            raise KitError(f"kit file {path} holds no subcircuit sky130_fd_pr__res_xhigh_po")
        card = text[start:end]
        l_cut, = _find(r"leff\s*=\s*\{l-" + NUMBER + r"\}", card, path, "leff")
        w_cut, = _find(r"weff\s*=\s*\{w-" + NUMBER, card, path, "weff")
        head_ohm, head_w = _find(r"rhead0\s*=\s*\{" + NUMBER + r"/\(weff-0\.0672\*max\(0\.69-w,0\)\+" + NUMBER,
                                 card, path, "rhead0")
        a, b, tc2, tnom = _find(r"\.model resbody r tc1 = \{" + NUMBER + r"-" + NUMBER
                                + r"\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = " + NUMBER + r" tnom = " + NUMBER,
                                card, path, "the body's tc1, tc2 and tnom")
        h1, h2, _ = _find(r"\.model reshead r tc1 = " + NUMBER + r" tc2 = " + NUMBER + r" tnom = " + NUMBER,
                          card, path, "the head's tc1 and tc2")
        path = folder / "models_global.spice"
        if not path.is_file():
            raise KitError(f"kit file not found: {path}")
        mismatch, = _find(r"sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*" + NUMBER, path.read_text(), path,
                          "the mismatch of res_xhigh_po")
        return cls(sheet=sheet, head=head, l_cut=l_cut, w_cut=w_cut, head_ohm=head_ohm, head_w=head_w,
                   tc1_body=(a, -b), tc2_body=tc2, tc1_head=h1, tc2_head=h2, tnom=tnom, mismatch=mismatch)

    def resistance(self, w, l, res="typical", temp=None):
        """Body and two heads of one unit, in ohm. temp None: the kit as ngspice
        runs it, flat over temperature; else the model card's tc1 and tc2."""
        if res not in self.sheet:
            raise KitError(f"res corner '{res}' is not one of {', '.join(self.sheet)}")
        if w < 0.69:
            raise KitError(f"res_xhigh_po of width {w} um: the model's current-crowding term is not kept here")
        weff = w - self.w_cut
        body = self.sheet[res] * (l - self.l_cut) / weff
        head = self.head_ohm / (weff + self.head_w) * self.head[res]
        if temp is not None:
            dt = temp - self.tnom
            tc1 = self.tc1_body[0] + self.tc1_body[1] * self.sheet[res]
            body *= 1 + tc1 * dt + self.tc2_body * dt * dt
            head *= 1 + self.tc1_head * dt + self.tc2_head * dt * dt
        return body + 2 * head

    def sigma(self, w, l):
        """Relative sigma of one unit's body (Pelgrom)."""
        return self.mismatch / math.sqrt(w * l)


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
        """Section of the model library; every process has its mismatch section (tt_mm, ss_mm, ff_mm)."""
        if process not in self.processes:
            raise KitError(f"unknown process '{process}': the kit's sections are {', '.join(self.processes)}")
        section = f"{process}_mm" if mismatch else process
        if section not in self.sections:
            raise KitError(f"the model library {self.models} has no section {section}")
        return section

    def lib_line(self, process, mismatch=False):
        return f".lib {self.models} {self.model_section(process, mismatch)}"

    def corner_lines(self, corner, mismatch=False):
        """Model lines of a corner with its resistor and capacitor corners.

        The library's sections tt, ss and ff hold typical resistors and
        capacitors, so the section's own lines are written out with the
        parameter files of the corner's res and cap in their place. The
        lines are written out for typical corners too, because ngspice-45
        takes about 5 s to find a section through .lib and a fraction of
        that to read the same files through .include."""
        section = self.model_section(corner.process, mismatch)
        for kind, value in (("res", corner.res), ("cap", corner.cap)):
            if value not in RESCAP:
                raise KitError(f"corner {corner.name}: {kind} = '{value}' is not one of {', '.join(RESCAP)}")
        text = self.models.read_text()
        m = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text, re.M | re.S)
        if not m:
            raise KitError(f"the model library {self.models} has no section {section} ending in .endl")
        res, cap = RESCAP[corner.res], RESCAP[corner.cap]
        swaps = {"parameters_res_nom.spice": f"parameters_res_{res}.spice",
                 "parameters_cap_nom.spice": f"parameters_cap_{cap}.spice",
                 "res_typical__cap_typical.spice": f"res_{corner.res}__cap_{corner.cap}.spice",
                 "res_typical__cap_typical__lin.spice": f"res_{corner.res}__cap_{corner.cap}__lin.spice"}
        out, seen = [f"* section {section} of {self.models.name} with res {corner.res} and cap {corner.cap}"], set()
        for line in m.group(1).splitlines():
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            inc = re.match(r"\.include\s+(\S+)$", line)
            if inc:
                rel = inc.group(1)
                name = Path(rel).name
                if name in swaps:
                    seen.add(name)
                    rel = str(Path(rel).parent / swaps[name])
                path = self.models.parent / rel
                if not path.is_file():
                    raise KitError(f"corner {corner.name}: kit file not found: {path}")
                line = f".include {path}"
            out.append(line)
        if seen != set(swaps):
            raise KitError(f"section {section} of {self.models} does not include "
                           + ", ".join(sorted(set(swaps) - seen)))
        return out

    def process_lines(self, process, mismatch=False):
        """Model lines of a process with typical resistors and capacitors."""
        typical = Corner(name=process, process=process, vdd=0.0, temp=27.0)
        return self.corner_lines(typical, mismatch)

    def fet_bins(self):
        """Width and length edges (um) of the bins of nfet_01v8 and pfet_01v8.

        A device drawn on an edge reads the bin above it in the kit's mode,
        so a sizer keeps its widths and lengths off these values."""
        path = self.models.parent / "continuous" / "models_fet.spice"
        if not path.is_file():
            raise KitError(f"kit file not found: {path}")
        pattern = (r"\.model (?:nshort|pshort)_model\.\d+ [np]mos\s*\n\+ level = 54 lmin = (\S+) "
                   r"lmax = (\S+) wmin = (\S+)\s*\n\+ wmax = (\S+)")
        rows = re.findall(pattern, path.read_text())
        if not rows:
            raise KitError(f"kit file {path} holds no bins of nshort_model or pshort_model")
        try:
            l_edges = sorted({round(float(x) * 1e6, 6) for row in rows for x in row[:2]})
            w_edges = sorted({round(float(x) * 1e6, 6) for row in rows for x in row[2:]})
        except ValueError:
            raise KitError(f"kit file {path}: a bin edge is not a number") from None
        return w_edges, l_edges

    def xhigh_po_card(self):
        """The numbers of res_xhigh_po's model card."""
        return XhighPoCard.read(self.models.parent / "continuous")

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
