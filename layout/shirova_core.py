#!/usr/bin/env python3
"""Draws shirova_core in Magic from the kit's device generators and computes its source strap resistance."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
UNIT = 0.005  # Magic internal unit in um

# Placement. Row B holds the NMOS devices and the resistor with the rail band above them, row T the
# PMOS devices with the band below. x is the left edge of the device's guard ring in um. Stripes
# name the source and drain nets left to right, gates the net of each finger. A finger whose gate
# net equals an outer stripe's is tied to it in metal1, which is how dummies and diodes are drawn.
#   straps: "centers" drops the stripe straps between fingers, clear of a device stacked below
#   bars: metal2 bar height in um for a net (default 0.5)
#   flat: every bar at one level, for a one-finger device too narrow to stack them
#   side: where the gate strap leaves (default left)
#   above: stacked on that device, sharing its guard ring side
PLACEMENT = [
    # reference mirror R1..R8, two rows of four between dummies, with the switch copy RS beside it
    ("REF_LOW", "nfet_01v8", 8, 6, "B", 3.0, "VSSC VSSC RD VSSC RD VSSC VSSC",
     "VSSC VGU VGU VGU VGU VSSC", dict(straps="centers", side="right", bars={"VSSC": 6.0})),
    ("REF_HIGH", "nfet_01v8", 8, 6, "B", 3.0, "VSSC VSSC RD VSSC RD VSSC VSSC",
     "VSSC VGU VGU VGU VGU VSSC", dict(above="REF_LOW", bars={"VSSC": 6.0})),
    ("RS", "nfet_01v8", 4, 0.15, "B", 47.0, "RSW RD", "VDD", dict(straps=[-0.35, 0.35])),
    # reference cascode RC in four quarters around the replica cascode RPC (same density)
    ("RC_1", "nfet_01v8_lvt", 2, 0.5, "B", 51.5, "IREF RSW", "VCASR", {}),
    ("RC_2", "nfet_01v8_lvt", 2, 0.5, "B", 55.0, "IREF RSW", "VCASR", {}),
    ("RPC", "nfet_01v8_lvt", 2, 0.5, "B", 58.5, "VCASR X", "VCASR", {}),
    ("RC_3", "nfet_01v8_lvt", 2, 0.5, "B", 62.0, "IREF RSW", "VCASR", {}),
    ("RC_4", "nfet_01v8_lvt", 2, 0.5, "B", 65.5, "IREF RSW", "VCASR", {}),
    # replica RPL and stage 1 S1 as RPL S1 S1 RPL on one diffusion, the boost detector BDET beside them
    ("RPL_S1", "nfet_01v8_lvt", 5, 1, "B", 70.0, "X VSS N1 VSS X", "X SUM SUM X", {}),
    ("BDET", "nfet_01v8_lvt", 6.5, 1, "B", 78.5, "VSS BD VSS", "SUM SUM", {}),
    # bias copies
    ("BN", "nfet_01v8", 16, 6, "B", 84.5, "VSS VBP", "VGU", {}),
    ("BND", "nfet_01v8", 4, 4, "B", 94.5, "VSS VBN", "VBN", {}),
    # gain chain
    ("L2", "nfet_01v8", 12, 4, "B", 102.0, "VSS N2", "VBN", {}),
    ("S3", "nfet_01v8", 4, 0.5, "B", 109.0, "VSS VCAS", "N2", {}),
    ("RZ", "res_high_po_0p69", 0.69, 13, "B", 113.0, "MZ N2", "", {}),
    # boost mirrors, large-signal only and not matched
    ("BD1", "nfet_01v8_lvt", 1, 0.5, "B", 117.0, "VSS BD", "BD", dict(flat=True)),
    ("BM1", "nfet_01v8_lvt", 4, 0.5, "B", 120.5, "VSS BP", "BD", {}),
    ("BD3", "nfet_01v8_lvt", 1, 0.5, "B", 124.0, "VSS BE", "BE", dict(flat=True)),
    ("BPULL", "nfet_01v8_lvt", 1.5, 0.5, "B", 127.5, "VSS N2", "BE", dict(flat=True)),
    ("OC", "nfet_01v8_lvt", 25, 0.5, "B", 135.0, "SUM CD SUM CD SUM CD SUM CD SUM",
     "VCASG VCASG VCASG VCASG VCASG VCASG VCASG VCASG", {}),
    ("BP", "pfet_01v8", 8, 2, "T", 3.0, "VDD VBP", "VBP", {}),
    ("BNP", "pfet_01v8", 8, 2, "T", 10.0, "VDD VBN", "VBP", {}),
    ("PR", "pfet_01v8", 8, 2, "T", 17.0, "VDD VCASR", "VBP", {}),
    ("L1", "pfet_01v8", 4, 1, "T", 24.0, "VDD N1", "N1", {}),
    ("S2A", "pfet_01v8", 4, 1, "T", 29.0, "VDD N2", "N1", {}),
    ("S2B", "pfet_01v8", 4, 1, "T", 34.0, "VDD N2", "N1", {}),
    ("S2C", "pfet_01v8", 4, 1, "T", 39.0, "VDD N2", "N1", {}),
    ("L3", "pfet_01v8", 20, 2, "T", 44.5, "VDD VCAS VDD VCAS VDD", "VBP VBP VBP VBP", {}),
    ("BSRC", "pfet_01v8", 8, 2, "T", 72.0, "VDD BD", "VBP", {}),
    ("BD2", "pfet_01v8", 1, 0.5, "T", 77.5, "VDD BP", "BP", dict(flat=True)),
    ("BPUSH", "pfet_01v8", 6, 0.5, "T", 81.5, "VDD VCAS", "BP", {}),
    ("BM2", "pfet_01v8", 2, 0.5, "T", 85.5, "VDD BE", "BP", {}),
]

# Miller capacitor CC1 and CC2 over row T: (name, centre x in um)
MILLER = [("CC1", 20.0), ("CC2", 54.0)]
MILLER_SIZE = 30

# IREF and VGU are one wire; a metal4 square under the kit's resistor marker keeps their names apart
JOIN = ("IREF", "VGU", 1.0, 1.0)

PORTS = ["VDD", "VSS", "VSSC", "IREF", "VGU", "SUM", "CD", "VBN", "VCAS", "VCASG"]
RAIL_WIDTH = {"VSSC": 4.0, "VSS": 2.0, "VDD": 2.0, "VCAS": 1.6, "MZ": 1.6}
STRAP_WIDTH = {"VSSC": 1.2}
RAIL_GAP = 0.5
DEVICE_GAP = 1.6
BAND_CLEARANCE = 1.0
SPACING = {"m2": 0.14, "m3": 0.3}


# Kit values for the strap figure. Metal and via resistance are taken at the high resistor corner
# (corner_factor 1) and at 125 C, with the models' width bias, so the one figure is the worst case of
# every corner. Via cut size, spacing and border follow the sky130A Magic technology's squares rules.
KIT_MODELS = PDK_ROOT / "sky130A/libs.tech/combined/continuous"
HOT = 125.0
METALS = ("m1", "m2", "m3", "m4")
VIAS = {"via1": ("sw_rcvia", "rvia"), "via2": ("sw_rcvia2", "rvia2"), "via3": ("sw_rcvia3", "rvia3")}
CUT_RULES = {"via1": (0.15, 0.17, 0.055), "via2": (0.2, 0.2, 0.04), "via3": (0.2, 0.2, 0.06)}


# Magic reports most mistakes on stdout and carries on, so these lines fail the build
MAGIC_COMPLAINT = re.compile(r"error|cannot|can't|couldn't|not found|unknown|invalid|must specify|no such", re.IGNORECASE)


class LayoutError(Exception):
    pass


def read_kit_resistance(parameters, models, temperature=HOT, reference=None):
    """Per metal its sheet resistance (Ohm/sq) and narrowing per side (um); per via one cut's resistance.

    The temperature rise is taken from the models' tref unless a reference temperature is given
    (ngspice ignores tref and uses its own TNOM of 27 C)."""
    texts = []
    for path in (parameters, models):
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise LayoutError(f"cannot read the kit's resistor models: {error}") from None
    parameters_text, models_text = texts
    number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"

    def cornered(name):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}\s*\}}",
                          parameters_text, re.MULTILINE)
        if not match:
            raise LayoutError(f"{name} is missing or unreadable in {parameters}")
        return float(match.group(1)) + float(match.group(2))

    def model(pattern, name):
        match = re.search(pattern.format(name=name, number=number), models_text, re.MULTILINE)
        if not match:
            raise LayoutError(f"{name} is missing or unreadable in {models}")
        return float(match.group(1))

    if reference is None:
        reference = model(r"^\.model\s+{name}\s+r\s.*\btref\s*=\s*{number}", "sky130_fd_pr__res_generic_m1")
    rise = temperature - reference

    def heated(value, tc_name):
        tc1 = model(r"^\.param\s+tc1{name}\s*=\s*{number}", tc_name)
        tc2 = model(r"^\.param\s+tc2{name}\s*=\s*{number}", tc_name)
        return value * (1 + tc1 * rise + tc2 * rise ** 2)

    kit = {}
    for layer in METALS:
        device = f"sky130_fd_pr__res_generic_{layer}"
        sheet = heated(cornered(f"sw_{device}_rs"), device)
        # the model's dw, -sw_dw/2 - dw/2 in metres, comes off each side
        bias = model(r"^\+\s*{name}\s*=\s*{number}u", f"{layer}_dw")
        narrowing = -cornered(f"sw_{layer}_dw") * 1e6 / 2 - bias / 2
        if not 0 < sheet < 1 or not -0.2 < narrowing < 0.2:
            raise LayoutError(f"{layer}: {sheet} Ohm/sq and {narrowing} um narrowing are not plausible")
        kit[layer] = (sheet, narrowing)
    for layer, (name, tc_name) in VIAS.items():
        kit[layer] = heated(cornered(name), tc_name)
        if not 0 < kit[layer] < 100:
            raise LayoutError(f"{name} = {kit[layer]} Ohm is not plausible")
    return kit


def cuts(layer, width, height):
    """Via cuts that fit a contact area, one row fewer where the grid may drop it."""
    size, spacing, border = CUT_RULES[layer]
    counts = []
    for span in (width, height):
        n = math.floor((span - 2 * border + spacing) / (size + spacing) + 1e-9)
        if n < 1:
            raise LayoutError(f"a {layer} area of {width} x {height} um holds no cut")
        counts.append(max(1, n - 1) if n > 2 else n)
    return counts[0] * counts[1]


def series_resistance(kit, path):
    """Rise of the worst source over the far end of a path, per ampere of the whole reference current.

    A stage is ("m1", length, width, share) for a wire or ("via1", cuts, share) for a via, where share
    is the part of the reference current that the stage's worst element carries.
    """
    total = 0.0
    for stage in path:
        layer = stage[0]
        if layer in METALS:
            _, length, width, share = stage
            sheet, narrowing = kit[layer]
            if length < 0 or width - 2 * narrowing <= 0 or not 0 < share <= 1:
                raise LayoutError(f"bad wire stage {stage}")
            total += sheet * length / (width - 2 * narrowing) * share
        elif layer in VIAS:
            _, count, share = stage
            if count < 1 or not 0 < share <= 1:
                raise LayoutError(f"bad via stage {stage}")
            total += kit[layer] / count * share
        else:
            raise LayoutError(f"unknown layer in stage {stage}")
    return total


# geometry helpers

def snap(value):
    return round(value / UNIT) * UNIT


@dataclass
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2


def merge(rects):
    """Bounding boxes of groups of touching rectangles."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i + 1, len(rects)):
            b = rects[j]
            if a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2:
                parent[find(i)] = find(j)
    groups = {}
    for i, r in enumerate(rects):
        g = groups.setdefault(find(i), [r.x1, r.y1, r.x2, r.y2])
        g[:] = [min(g[0], r.x1), min(g[1], r.y1), max(g[2], r.x2), max(g[3], r.y2)]
    return [Box(*g) for g in groups.values()]


def read_mag(path):
    layers = {}
    current = None
    for line in Path(path).read_text().splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            current = heading.group(1)
        elif line.startswith("rect ") and current:
            x1, y1, x2, y2 = (int(v) * UNIT for v in line.split()[1:5])
            layers.setdefault(current, []).append(Box(x1, y1, x2, y2))
    return layers


def bound(boxes):
    return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))


# the drawing

@dataclass
class Device:
    name: str
    model: str
    width: float
    length: float
    row: str
    x: float
    stripes: list
    gates: list
    options: dict
    cell: str = ""
    centre: tuple = (0.0, 0.0)
    ring: Box = None
    shapes: dict = field(default_factory=dict)

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def upward(self):
        return self.row == "B"

    def generator(self):
        if self.model.startswith("res_"):
            return (f"sky130::sky130_fd_pr__{self.model} w {self.width} l {self.length} viagb 100")
        gates = "topc 1 botc 0" if self.upward else "topc 0 botc 1"
        return (f"sky130::sky130_fd_pr__{self.model} w {self.width} l {self.length} nf {self.fingers} "
                f"{gates} viagb 100")


class Drawing:
    def __init__(self):
        self.paint = []      # (layer, Box, net)
        self.labels = []     # (net, Box, index)

    def add(self, layer, box, net):
        box = Box(snap(box.x1), snap(box.y1), snap(box.x2), snap(box.y2))
        if box.x2 <= box.x1 or box.y2 <= box.y1:
            raise LayoutError(f"empty {layer} box for {net}")
        self.paint.append((layer, box, net))
        return box

    def check(self):
        """Different nets on one metal must keep their spacing; straps are placed by hand."""
        for layer, spacing in SPACING.items():
            shapes = [(box, net) for kind, box, net in self.paint if kind == layer or kind.startswith(layer + ":")]
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if net_a != net_b and a.x1 < b.x2 + spacing and b.x1 < a.x2 + spacing \
                            and a.y1 < b.y2 + spacing and b.y1 < a.y2 + spacing:
                        raise LayoutError(f"{layer} of {net_a} at ({a.x1:.2f}, {a.y1:.2f}) clashes with "
                                          f"{net_b} at ({b.x1:.2f}, {b.y1:.2f})")


def run_magic(script, folder):
    command = ["magic", "-dnull", "-noconsole", "-rcfile",
               str(PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"), str(script)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    complaints = [line for line in (result.stdout + result.stderr).splitlines() if MAGIC_COMPLAINT.search(line)]
    if result.returncode != 0 or complaints:
        raise LayoutError(f"magic failed on {script}:\n" + "\n".join(complaints or [result.stderr[-2000:]]))
    return result.stdout


def generate_devices(devices, folder):
    lines = ["snap internal", "cellname rename (UNNAMED) shirova_devices"]
    calls = [(device.name, device.generator()) for device in devices]
    calls += [(name, f"sky130::sky130_fd_pr__cap_mim_m3_1 w {MILLER_SIZE} l {MILLER_SIZE}") for name, _ in MILLER]
    for index, (name, call) in enumerate(calls):
        procedure, *parameters = call.split()
        lines += [f"box values {index * 40000} 0 {index * 40000} 0",
                  f"magic::gencell {procedure} {name} {' '.join(parameters)}",
                  f"puts \"CELL {name} [instance list celldef {name}]\""]
    lines += ["writeall force", "quit -noprompt"]
    script = folder / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run_magic(script, folder)
    return dict(re.findall(r"^CELL (\S+) (\S+)$", output, re.MULTILINE))


def terminals(device, layers):
    """Stripes, gate pads, guard ring and gate region of a generated device, in its own coordinates."""
    ring_layers = [b for name in ("psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont") for b in layers.get(name, [])]
    device.ring = bound(ring_layers)
    metal = merge(layers.get("metal1", []))
    if device.model.startswith("res_"):
        body = bound(layers["ppolyres"] + layers.get("xpolycontact", []))
        pads = sorted((m for m in metal if body.x1 - 0.1 <= m.cx <= body.x2 + 0.1 and m.x2 - m.x1 < 1.5), key=lambda m: m.cy)
        if len(pads) != 2:
            raise LayoutError(f"{device.name}: expected two resistor pads, found {len(pads)}")
        return {"pads": pads, "stripes": [], "gate": None}
    gate_types = [b for name in ("nmos", "nmoslvt", "pmos") for b in layers.get(name, [])]
    fingers = sorted(merge(gate_types), key=lambda b: b.cx)
    if len(fingers) != device.fingers:
        raise LayoutError(f"{device.name}: generator drew {len(fingers)} fingers, expected {device.fingers}")
    diffusion = bound(fingers)
    stripes = sorted((m for m in metal if m.y1 >= diffusion.y1 - 0.05 and m.y2 <= diffusion.y2 + 0.05
                      and m.y2 - m.y1 > 0.5 * (diffusion.y2 - diffusion.y1)), key=lambda m: m.cx)
    if len(stripes) != device.fingers + 1:
        raise LayoutError(f"{device.name}: found {len(stripes)} source and drain stripes")
    if device.upward:
        pads = [m for m in metal if m.y1 > diffusion.y2 and m.y2 < device.ring.y2 - 0.1]
    else:
        pads = [m for m in metal if m.y2 < diffusion.y1 and m.y1 > device.ring.y1 + 0.1]
    pads = sorted(pads, key=lambda m: m.cx)
    if len(pads) != device.fingers:
        raise LayoutError(f"{device.name}: found {len(pads)} gate pads for {device.fingers} fingers")
    return {"stripes": stripes, "pads": pads, "fingers": fingers, "diffusion": diffusion}


def place(devices):
    by_name = {d.name: d for d in devices}
    for device in devices:
        ring = device.ring
        if "above" in device.options:
            below = by_name[device.options["above"]]
            y = below.centre[1] + below.ring.y2 - 0.17 - ring.y1
        elif device.row == "B":
            y = -ring.y1
        else:
            y = None
        device.centre = (snap(device.x - ring.x1), snap(y) if y is not None else None)


def wire_device(drawing, device, geometry):
    """Bars, ties and straps of one device; returns the strap stages of its VSSC path."""
    cx, cy = device.centre
    sign = 1 if device.upward else -1
    straps = []  # (net, x, y_start, width)
    if device.model.startswith("res_"):
        low, high = geometry["pads"]
        near, far = (high, low) if device.upward else (low, high)
        nets = device.stripes
        # a pad centre off the grid would snap the via below its minimum size, and Magic then drops the cut
        near_box = near.moved(cx, cy)
        x, y = snap(near_box.cx), snap(near_box.cy)
        drawing.add("via1", Box(x - 0.13, y - 0.13, x + 0.13, y + 0.13), nets[1])
        drawing.add("via2", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), nets[1])
        straps.append((nets[1], x, y, 0.4))
        far_box = far.moved(cx, cy)
        side = device.ring.x1 + cx - DEVICE_GAP / 2
        drawing.add("m1", Box(side - 0.2, far_box.cy - 0.15, far_box.x2, far_box.cy + 0.15), nets[0])
        drawing.add("via1", Box(side - 0.2, far_box.cy - 0.2, side + 0.2, far_box.cy + 0.2), nets[0])
        drawing.add("via2", Box(side - 0.2, far_box.cy - 0.2, side + 0.2, far_box.cy + 0.2), nets[0])
        straps.append((nets[0], side, far_box.cy, 0.4))
        return straps, {}

    stripes = [s.moved(cx, cy) for s in geometry["stripes"]]
    pads = [p.moved(cx, cy) for p in geometry["pads"]]
    diffusion = geometry["diffusion"].moved(cx, cy)
    pitch = stripes[1].cx - stripes[0].cx

    # ties of gates to an outer stripe
    strapped = []
    for k, net in enumerate(device.gates):
        pad = pads[k]
        if k == 0 and net == device.stripes[0]:
            stripe = stripes[0]
        elif k == device.fingers - 1 and net == device.stripes[-1]:
            stripe = stripes[-1]
        else:
            strapped.append(k)
            continue
        edge = diffusion.y2 - 0.3 if device.upward else diffusion.y1 + 0.3
        drawing.add("m1", Box(stripe.x1, min(edge, pad.y1), stripe.x2, max(edge, pad.y2)), net)
        drawing.add("m1", Box(min(stripe.x1, pad.x1), pad.y1, max(stripe.x2, pad.x2), pad.y2), net)

    # gate bar and its run to the gap beside the device
    if strapped:
        nets = {device.gates[k] for k in strapped}
        if len(nets) != 1 or strapped != list(range(strapped[0], strapped[-1] + 1)):
            raise LayoutError(f"{device.name}: gates other than outer ties must be one net in a row")
        net = nets.pop()
        first, last = pads[strapped[0]], pads[strapped[-1]]
        outer = first.y2 + 0.06 if device.upward else first.y1 - 0.06
        right = device.options.get("side", "left") == "right"
        end = last if right else first
        # short-gate pads are narrower than a via1 with its metal1 enclosure
        bar = Box(min(first.x1, end.cx - 0.16), min(first.y1, outer), max(last.x2, end.cx + 0.16), max(first.y2, outer))
        drawing.add("m1", bar, net)
        gap_x = (device.ring.x2 + cx + DEVICE_GAP / 2) if right else (device.ring.x1 + cx - DEVICE_GAP / 2)
        drawing.add("via1", Box(end.cx - 0.13, bar.cy - 0.13, end.cx + 0.13, bar.cy + 0.13), net)
        drawing.add("m2", Box(min(end.cx, gap_x) - 0.2, bar.cy - 0.2, max(end.cx, gap_x) + 0.2, bar.cy + 0.2), net)
        drawing.add("via2", Box(gap_x - 0.2, bar.cy - 0.2, gap_x + 0.2, bar.cy + 0.2), net)
        straps.append((net, gap_x, bar.cy, 0.4))

    # metal2 bars across the stripes, one level per net, tall ones farthest from the gates
    heights = device.options.get("bars", {})
    order = sorted(dict.fromkeys(device.stripes), key=lambda n: heights.get(n, 0.5))
    level = diffusion.y2 - 0.2 if device.upward else diffusion.y1 + 0.2
    offsets = device.options.get("straps")
    stages = {}
    for net in order:
        height = heights.get(net, 0.5)
        y1, y2 = (level - height, level) if device.upward else (level, level + height)
        if not device.options.get("flat"):
            level = y1 - 0.4 if device.upward else y2 + 0.4
        if (device.upward and y1 < diffusion.y1) or (not device.upward and y2 > diffusion.y2):
            raise LayoutError(f"{device.name}: the metal2 bars do not fit in a finger of {device.width} um")
        own = [k for k, n in enumerate(device.stripes) if n == net]
        width = STRAP_WIDTH.get(net, 0.4)
        if offsets == "centers":
            xs = [stripes[k].cx + pitch / 2 for k in own if k < device.fingers]
        elif isinstance(offsets, list):
            xs = [stripes[k].cx + offsets[k] for k in own]
        else:
            xs = [stripes[k].cx for k in own]
        xs = sorted(set(xs))
        left = min([stripes[k].x1 for k in own] + [x - width / 2 for x in xs]) - 0.1
        right = max([stripes[k].x2 for k in own] + [x + width / 2 for x in xs]) + 0.1
        drawing.add("m2", Box(left, y1, right, y2), net)
        for k in own:
            drawing.add("via1", Box(stripes[k].cx - 0.13, y1, stripes[k].cx + 0.13, y2), net)
        for x in xs:
            drawing.add("via2", Box(x - width / 2, y1, x + width / 2, y2), net)
            straps.append((net, x, (y1 + y2) / 2, width))
        # source fingers per stripe, and the far end of a stripe from its bar, the longest run in metal1
        sources = {}
        for k, gate in enumerate(device.gates):
            left, right = device.stripes[k], device.stripes[k + 1]
            if gate != net and (left == net) != (right == net):
                x = stripes[k if left == net else k + 1].cx
                sources[x] = sources.get(x, 0) + 1
        uncovered = max(diffusion.y2 - y2, y1 - diffusion.y1)
        stages[net] = {"sources": sources, "stripe_run": uncovered, "finger_width": diffusion.y2 - diffusion.y1,
                       "stripe_width": min(stripes[k].x2 - stripes[k].x1 for k in own),
                       "via1": cuts("via1", 0.26, y2 - y1), "bar_height": y2 - y1,
                       "bar_run": max(min(abs(stripes[k].cx - x) for x in xs) for k in own),
                       "via2": cuts("via2", width, y2 - y1), "straps": xs, "strap_width": width,
                       "top": y2 if device.upward else y1}
    return straps, stages


def build(out, straps_only=False):
    out.mkdir(parents=True, exist_ok=True)
    # the other cells' scripts write into the same folder, each under its own name
    for stale in [*out.glob("*.mag"), *out.glob("shirova_core.gds")]:
        stale.unlink()
    kit = read_kit_resistance(KIT_MODELS / "parameters_res_high.spice", KIT_MODELS / "models_resistors.spice")
    devices = [Device(name, model, w, l, row, x, stripes.split(), gates.split(), options)
               for name, model, w, l, row, x, stripes, gates, options in PLACEMENT]
    cells = generate_devices(devices, out)
    geometry = {}
    for device in devices:
        device.cell = cells[device.name]
        layers = read_mag(out / f"{device.cell}.mag")
        geometry[device.name] = terminals(device, layers)
    miller_cells = {name: cells[name] for name, _ in MILLER}

    place(devices)
    row_b = [d for d in devices if d.row == "B"]
    row_t = [d for d in devices if d.row == "T"]
    top_b = max(d.centre[1] + d.ring.y2 for d in row_b)

    # rails: nets of row B only at the bottom, shared in the middle, row T only at the top
    nets_b = {n for d in row_b for n in d.stripes + d.gates}
    nets_t = {n for d in row_t for n in d.stripes + d.gates}
    nets_b |= {"IREF", "VGU"}
    nets_t |= {"VCAS", "MZ"}
    first = ["VSSC", "IREF", "VGU"]
    rank = {net: (0 if net in first else 1 if net not in nets_t else 2 if net in nets_b else 3) for net in nets_b | nets_t}
    rank["VSS"] = 1
    order = sorted(rank, key=lambda n: (rank[n], first.index(n) if n in first else 0, n))
    drawing = Drawing()
    rail_y = {}
    y = top_b + BAND_CLEARANCE + 1.0
    for net in order:
        width = RAIL_WIDTH.get(net, 0.6)
        rail_y[net] = (y, y + width)
        y += width + (JOIN[3] if net == JOIN[0] else RAIL_GAP)
    band_top = y
    y_t = band_top + BAND_CLEARANCE + 1.0
    for device in row_t:
        device.centre = (device.centre[0], snap(y_t - device.ring.y1))

    # device wiring and straps to the rails
    strap_list = []
    vssc_stages = []
    for device in devices:
        straps, stages = wire_device(drawing, device, geometry[device.name])
        strap_list += straps
        if "VSSC" in stages:
            vssc_stages.append(stages["VSSC"])
    right_edge = max(d.centre[0] + d.ring.x2 for d in devices) + DEVICE_GAP

    # Miller capacitor over row T
    diffusion_t = [geometry[d.name]["diffusion"].moved(*d.centre) for d in row_t]
    miller_bottom = max(b.y1 for b in diffusion_t) + 3.0
    miller = []
    for name, x in MILLER:
        cy = snap(miller_bottom + 15.2)
        miller.append((name, miller_cells[name], snap(x), cy))
        plate_top = cy + 15.2
        # top plate (VCAS) and bottom plate strip (MZ) reach past the plate to metal5
        for net, pad_x in (("VCAS", x - 1.0), ("MZ", x + 15.67)):
            pad = Box(pad_x - 0.8, plate_top + 0.6, pad_x + 0.8, plate_top + 2.2)
            stem = Box(pad_x - 0.24, cy + 14.0, pad_x + 0.24, pad.y2) if net == "MZ" else \
                Box(pad_x - 0.8, cy + 14.0, pad_x + 0.8, pad.y2)
            drawing.add("m4", stem, net)
            drawing.add("m4", pad, net)
            drawing.add("via4", pad, net)
            drawing.add("m5", Box(pad.x1, rail_y[net][0], pad.x2, pad.y2), net)
            drawing.add("via4", Box(pad.x1, rail_y[net][0], pad.x2, rail_y[net][1]), net)
        right_edge = max(right_edge, x + 18)

    # straps to the rails
    for net, x, y0, width in strap_list:
        y1, y2 = rail_y[net]
        box = Box(x - width / 2, min(y0 - 0.2, y1), x + width / 2, max(y0 + 0.2, y2))
        drawing.add("m3", box, net)
        drawing.add("via3", Box(x - width / 2, y1, x + width / 2, y2), net)

    # body rails of both rows, tied to the band at the left end
    body_b = [d.centre[1] + d.ring.y1 for d in row_b if "above" not in d.options]
    body_t = [d.centre[1] + d.ring.y1 for d in row_t]
    if max(body_b) - min(body_b) > 0.01 or max(body_t) - min(body_t) > 0.01:
        raise LayoutError("guard rings of a row are not aligned")
    for net, base in (("VSS", body_b[0]), ("VDD", body_t[0])):
        drawing.add("m1", Box(0.6, base - 1.0, right_edge, base + 0.2), net)
        tie = Box(0.8, base - 0.9, 1.6, base - 0.1)
        drawing.add("via1", tie, net)
        drawing.add("via2", tie, net)
        y1, y2 = rail_y[net]
        drawing.add("m3", Box(tie.x1, min(tie.y1, y1), tie.x2, max(tie.y2, y2)), net)
        drawing.add("via3", Box(tie.x1, y1, tie.x2, y2), net)
    nwell = Box(min(d.centre[0] + d.ring.x1 for d in row_t) - 0.5, body_t[0] - 1.2,
                max(d.centre[0] + d.ring.x2 for d in row_t) + 0.5,
                max(d.centre[1] + d.ring.y2 for d in row_t) + 0.5)
    drawing.add("nwell", nwell, "VDD")

    # rails, the IREF to VGU square and the port labels
    for net, (y1, y2) in rail_y.items():
        drawing.add("m4", Box(0, y1, right_edge, y2), net)
    a, b = rail_y[JOIN[0]], rail_y[JOIN[1]]
    drawing.add("rm4", Box(2.0, a[1], 2.0 + JOIN[2], b[0]), JOIN[0])
    for index, net in enumerate(PORTS):
        y1, y2 = rail_y[net]
        drawing.labels.append((net, Box(0, y1, 1.0, y2), index + 1))
    drawing.check()

    figures = strap_figures(kit, vssc_stages, rail_y["VSSC"])
    if straps_only:
        return figures, None
    script = write_top(drawing, devices, miller, out)
    run_magic(script, out)
    size = (right_edge, max(box.y2 for _, box, _ in drawing.paint) - min(box.y1 for _, box, _ in drawing.paint))
    return figures, size


def strap_loads(stage):
    """Source fingers on each strap, each stripe's fingers going to its nearest straps."""
    load = {x: 0.0 for x in stage["straps"]}
    for x, fingers in stage["sources"].items():
        nearest = min(abs(x - strap) for strap in load)
        ties = [strap for strap in load if abs(x - strap) - nearest < 1e-6]
        for strap in ties:
            load[strap] += fingers / len(ties)
    return load


def strap_figures(kit, stages, rail):
    """Reference source strap and VSSC line, as the rise of the worst reference source per ampere."""
    fingers = sum(count for stage in stages for count in stage["sources"].values())
    if not fingers:
        raise LayoutError("no reference source reaches VSSC")
    loads = [strap_loads(stage) for stage in stages]
    stripe = max(count for stage in stages for count in stage["sources"].values()) / fingers
    strap = max(max(load.values()) for load in loads) / fingers

    # only what enters a stripe beyond the end of its bar runs along the stripe, at most the whole run
    beyond = max(stage["stripe_run"] / stage["finger_width"] for stage in stages)
    rail_bottom, rail_top = rail
    width = min(stage["strap_width"] for stage in stages)
    path = [("m1", max(stage["stripe_run"] for stage in stages), min(stage["stripe_width"] for stage in stages),
             stripe * beyond),
            ("via1", min(stage["via1"] for stage in stages), stripe),
            ("m2", max(stage["bar_run"] for stage in stages), min(stage["bar_height"] for stage in stages), strap),
            ("via2", min(stage["via2"] for stage in stages), strap),
            ("m3", max(rail_bottom - stage["top"] for stage in stages), width, strap),
            ("via3", cuts("via3", width, rail_top - rail_bottom), strap)]
    source_strap = series_resistance(kit, path)

    # The line is fed from the port at the core's left edge. Each strap draws its own share, so the far
    # end rises by the sum of share times distance.
    line = sum(series_resistance(kit, [("m4", x, rail_top - rail_bottom, count / fingers)])
               for load in loads for x, count in load.items() if count)
    return {"reference_fingers": fingers, "reference_strap_ohm": source_strap, "vssc_line_ohm": line,
            "reference_return_ohm": source_strap + line}


def write_top(drawing, devices, miller, out):
    layer_names = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "m5": "metal5",
                   "via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4", "rm4": "rmetal4",
                   "nwell": "nwell"}
    lines = ["snap internal", "cellname rename (UNNAMED) shirova_core"]
    for layer in ("nwell", "m1", "m2", "m3", "m4", "m5", "rm4", "via1", "via2", "via3", "via4"):
        for kind, box, _ in drawing.paint:
            if kind == layer:
                lines += [f"box {round(box.x1 / UNIT)} {round(box.y1 / UNIT)} {round(box.x2 / UNIT)} {round(box.y2 / UNIT)}",
                          f"paint {layer_names[layer]}"]
    for net, box, index in drawing.labels:
        lines += [f"box {round(box.x1 / UNIT)} {round(box.y1 / UNIT)} {round(box.x2 / UNIT)} {round(box.y2 / UNIT)}",
                  f"label {net} FreeSans 0.5um 0 0 0 c metal4",
                  f"port make {index}"]

    # instances go in last, since getcell leaves the new one selected
    for device in devices:
        x, y = (round(v / UNIT) for v in device.centre)
        lines += [f"getcell {device.cell} child 0 0 parent {x} {y}", f"identify {device.name}"]
    for name, cell, x, y in miller:
        lines += [f"getcell {cell} child 0 0 parent {round(x / UNIT)} {round(y / UNIT)}", f"identify {name}"]
    lines += ["select clear", "save shirova_core", "gds write shirova_core.gds", "quit -noprompt"]
    script = out / "shirova_core.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script


def reference_devices(path, net="VSSC"):
    """Transistors of shirova_core in a netlist with exactly one of drain and source on the net."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read the netlist: {error}") from None
    body = re.search(r"^\.subckt\s+shirova_core\b(.*?)^\.ends", text.replace("\n+", " "), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise LayoutError(f"no shirova_core in {path}")
    count = 0
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or "fet" not in words[5]:
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        if gate != net and (drain == net) != (source == net):
            multiplier = re.search(r"\bm\s*=\s*(\d+)", line)
            count += int(multiplier.group(1)) if multiplier else 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    parser.add_argument("--straps", action="store_true", help="print the strap resistance only")
    parser.add_argument("--netlist", help="extracted core whose reference devices the straps must serve")
    args = parser.parse_args(argv)
    try:
        figures, size = build(Path(args.out).resolve(), args.straps)
        if args.netlist:
            extracted = reference_devices(args.netlist)
            if extracted != figures["reference_fingers"]:
                raise LayoutError(f"the straps serve {figures['reference_fingers']} reference fingers, "
                                  f"the netlist has {extracted}")
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    if size:
        print(f"core_size_um = {size[0]:.2f} x {size[1]:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if name == "reference_fingers" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
