#!/usr/bin/env python3
"""Draws shirova_array in Magic from the kit's device generators and computes its wire pieces."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shirova_core import (KIT_MODELS, UNIT, Box, Device, LayoutError, merge, read_kit_resistance,  # noqa: E402
                          read_mag, run_magic, snap, terminals)

ROOT = Path(__file__).resolve().parent.parent
CELL = "shirova_array"

# Floor plan in um. Rows 0 to 15 run top to bottom between a dummy row above and one below, one
# band of ROW_PITCH each. Levels are relative to the origin of a row's unit device.
ROW_PITCH = 10.0
BUS_X = (0.5, 1.5)             # metal1 bus tying the guard rings, left of the rows
RING_LEFT = 2.0

# Wire pieces as (layer, W, L), drawn under the kit's metal-resistor marker. The schematic and the
# model take them from here.
RAIL_VSS = ("m3", 4.0, 3.0)        # row source bar to the VSS spine
SPINE_VSS = ("m3", 8.0, 5.2)       # VSS spine between row nodes
SPINE_VGU = ("m1", 1.0, 9.4)       # gate line between row nodes
RAIL_SIGNAL = ("m4", 1.2, 4.0)     # switch drains to the SUM or the DUMP spine
SPINE_SIGNAL = ("m4", 4.5, 8.0)    # SUM and DUMP spines between row nodes
NODE_MARGIN = 0.4                  # a spine node is this much wider than the rail that meets it

# Levels (y1, y2) in a band
VSS_BAR = (-0.4, 3.6)
GATE_BAR = 0.395                   # gate pads grow up over the ring to this height to take vias
VGU_LINE = (4.0, 4.4)
GROUP_LEVELS = [(-1.3, -0.8), (-2.2, -1.7), (-3.1, -2.6), (-4.0, -3.5)]
SUM_RAIL = (3.4, 4.6)
DUMP_RAIL = (-4.6, -3.4)

# Spine columns as offsets from the rows' right ring edge
VGU_COLUMN = (1.0, 2.0)
VSS_COLUMN = (RAIL_VSS[2], RAIL_VSS[2] + SPINE_VSS[1])
JOG_X = 4.0                        # first of the bit row's group jogs, one every JOG_PITCH
JOG_PITCH = 0.8
SUM_COLUMN = (VSS_COLUMN[1] + 0.5, VSS_COLUMN[1] + 0.5 + SPINE_SIGNAL[1])
SWITCH_X = SUM_COLUMN[1] + RAIL_SIGNAL[2] + 2.0
SLOT_PITCH = 4.5

# Switch pairs. Each group's MOFF (drains DUMP) and MON (drains SUM) are two one-finger devices
# whose guard rings share a side; the sources meet on a bridge between them. Stacks to metal4 sit
# VIA_OFFSET outside the outer stripes. In the bit row the pairs go by rising width, and their group
# lines come in on tracks above them and leave as ON/OFF tracks below, so nothing crosses.
VIA_OFFSET = 0.75
SEGMENT_LEVELS = {"centre": 0.155, "bridge": -1.05, "dump": -3.0, "sum": 2.0}
BIT_CENTRES = {15: 0.0, 16: 0.0, 17: 0.5, 18: 1.5}
BIT_ORDER = [15, 16, 17, 18]
GROUP_TRACKS = {15: 3.4, 16: 3.8, 17: 4.2, 18: 4.6}
OFF_TRACKS = {15: -4.6, 16: -3.8, 17: -3.0, 18: -2.2}
ON_TRACKS = {15: -4.2, 16: -3.4, 17: -2.6, 18: -1.8}
SEGMENT_OFF = (-4.95, -4.69)
TRACK_HALF = 0.1

SPACING = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
VIA_METALS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}
LAYER_NAMES = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "rm1": "rmetal1",
               "rm3": "rmetal3", "rm4": "rmetal4", "via1": "via1", "via2": "via2", "via3": "via3"}

# Kit parameter files for the resistor corners that signoff names typ, low and high, and the corners
# of signoff/shirova_array.toml for the printout
RESISTOR_CORNERS = {"typ": "nom", "nom": "nom", "low": "low", "high": "high"}
TNOM = 27.0
CORNERS = {"tt": ("typ", 27.0), "ss_cold": ("high", -40.0), "ff_hot": ("low", 125.0)}


def floor_plan():
    # the array generator sits beside the schematic; it reads this script's pieces
    sys.path.insert(0, str(ROOT / "cells"))
    import gen_array
    return gen_array


# piece resistance

def piece_ohms(kit, geometry):
    layer, width, length = geometry
    sheet, narrowing = kit[layer]
    if width - 2 * narrowing <= 0 or length <= 0:
        raise LayoutError(f"a {layer} piece of {width} x {length} um has no width left")
    return sheet * length / (width - 2 * narrowing)


def read_corner(res="typ", temperature=TNOM):
    """The kit's metal sheet resistance and narrowing at a resistor corner and temperature, as ngspice takes them."""
    if res not in RESISTOR_CORNERS:
        raise LayoutError(f"unknown resistor corner {res!r}")
    parameters = KIT_MODELS / f"parameters_res_{RESISTOR_CORNERS[res]}.spice"
    return read_kit_resistance(parameters, KIT_MODELS / "models_resistors.spice", float(temperature), TNOM)


def pieces(res="typ", temperature=TNOM):
    """Every piece's resistance in Ohm at a resistor corner and temperature."""
    kit = read_corner(res, temperature)
    return {"vss_rail": piece_ohms(kit, RAIL_VSS), "vss_spine": piece_ohms(kit, SPINE_VSS),
            "vgu_spine": piece_ohms(kit, SPINE_VGU), "signal_rail": piece_ohms(kit, RAIL_SIGNAL),
            "signal_spine": piece_ohms(kit, SPINE_SIGNAL)}


# drawing

@dataclass
class Shape:
    layer: str
    box: Box
    net: object


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []     # (net, layer, Box)

    def add(self, layer, box, net):
        box = Box(snap(box.x1), snap(box.y1), snap(box.x2), snap(box.y2))
        if box.x2 <= box.x1 or box.y2 <= box.y1:
            raise LayoutError(f"empty {layer} box for {net}")
        self.shapes.append(Shape(layer, box, net))
        return box

    def piece(self, layer, box, name, ends):
        self.add("r" + layer, box, (name, *ends))

    def label(self, net, layer, box):
        self.labels.append((net, layer, Box(snap(box.x1), snap(box.y1), snap(box.x2), snap(box.y2))))

    def check(self):
        """Shapes of different nets on one metal keep their spacing; a piece may touch its own two ends."""
        for metal, spacing in SPACING.items():
            shapes = []
            for shape in self.shapes:
                if shape.layer in (metal, "r" + metal) or metal in VIA_METALS.get(shape.layer, ()):
                    shapes.append(shape)
            shapes.sort(key=lambda s: s.box.x1)
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b.box.x1 >= a.box.x2 + spacing:
                        break
                    if a.box.y1 < b.box.y2 + spacing and b.box.y1 < a.box.y2 + spacing and not joined(a.net, b.net):
                        raise LayoutError(f"{metal} of {a.net} at ({a.box.x1:.3f}, {a.box.y1:.3f}) comes within "
                                          f"{spacing} um of {b.net} at ({b.box.x1:.3f}, {b.box.y1:.3f})")


def joined(a, b):
    if a == b:
        return True
    if isinstance(a, tuple) and isinstance(b, tuple):
        return False
    if isinstance(a, tuple):
        return b in a[1:]
    if isinstance(b, tuple):
        return a in b[1:]
    return False


def via(drawing, layer, x, y, net, size=0.26, pads=()):
    """A via; pads lists the metals that get their own enclosure around it."""
    # snap the centre, not the edges, or a via can lose a grid step and Magic then draws no cut
    x, y, half = snap(x), snap(y), size / 2
    for metal in pads:
        # a stripe is narrower than the via, so its metal1 pad grows along the stripe only
        grow = 0.0 if metal == "m1" else 0.03
        drawing.add(metal, Box(x - half - grow, y - half - 0.03, x + half + grow, y + half + 0.03), net)
    return drawing.add(layer, Box(x - half, y - half, x + half, y + half), net)


def stack(drawing, x, y, net):
    """Vias from metal2 up to metal4 at one spot, with their landing pads."""
    x, y = snap(x), snap(y)
    box = Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for layer in ("m2", "via2", "via3", "m4"):
        drawing.add(layer, box, net)
    # metal3 needs 0.24 um2 of area
    drawing.add("m3", Box(x - 0.25, y - 0.25, x + 0.25, y + 0.25), net)


# devices

def generate(calls, folder):
    lines = ["snap internal", "cellname rename (UNNAMED) shirova_array_devices"]
    for index, (name, call) in enumerate(calls):
        procedure, *parameters = call.split()
        lines += [f"box values {index * 40000} 0 {index * 40000} 0",
                  f"magic::gencell {procedure} {name} {' '.join(parameters)}",
                  f"puts \"CELL {name} [instance list celldef {name}]\""]
    lines += ["writeall force", "quit -noprompt"]
    script = folder / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run_magic(script, folder)
    cells = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "CELL":
            cells[words[1]] = words[2]
    missing = [name for name, _ in calls if name not in cells]
    if missing:
        raise LayoutError(f"magic drew no cell for {', '.join(missing)}")
    return cells


@dataclass
class Kind:
    """One generated device and its terminals in its own coordinates."""
    name: str
    cell: str
    stripes: list
    pads: list
    diffusion: Box
    ring: Box
    strip: Box = None


def device_kinds(plan, folder):
    # rows at the schematic's unit size, one finger a unit or dummy; switches at 0.5 um per unit
    row = f"l {plan.UNIT_L} nf {plan.COLUMNS} topc 1 botc 0 viagb 100"
    switch_widths = sorted({plan.SWITCH_W_PER_UNIT * plan.group_size(group) for group in range(19)})
    calls = [("ROW", f"sky130::sky130_fd_pr__nfet_01v8 w {plan.UNIT_W} {row}"),
             ("DUMMY_ROW", f"sky130::sky130_fd_pr__nfet_01v8 w {plan.UNIT_W} {row}")]
    # Switch rings carry no metal1, so a gate pad can grow down over the ring to take its via.
    for width in switch_widths:
        calls.append((f"SWITCH_{width:g}".replace(".", "p"),
                      f"sky130::sky130_fd_pr__nfet_01v8 w {width:g} l {plan.SWITCH_L} nf 1 topc 0 botc 1 viagb 0"))
    cells = generate(calls, folder)
    kinds = {}
    for name, _ in calls:
        layers = read_mag(folder / f"{cells[name]}.mag")
        is_row = name.endswith("ROW")
        fingers = plan.COLUMNS if is_row else 1
        probe = Device(name, "nfet_01v8", 0, 0, "B" if is_row else "T", 0, [""] * (fingers + 1), [""] * fingers, {})
        found = terminals(probe, layers)
        kind = Kind(name, cells[name], found["stripes"], found["pads"], found["diffusion"], probe.ring)
        if is_row:
            strips = [m for m in merge(layers.get("metal1", [])) if m.y2 < kind.diffusion.y1 and m.x2 - m.x1 > 10]
            if len(strips) != 1:
                raise LayoutError(f"{name}: found {len(strips)} metal1 strips on the guard ring")
            kind.strip = strips[0]
        kinds[name] = kind
    return kinds


def switch_kind(kinds, plan, group):
    return kinds[f"SWITCH_{plan.SWITCH_W_PER_UNIT * plan.group_size(group):g}".replace(".", "p")]


# the array

class Array:
    def __init__(self, plan, kinds):
        self.plan = plan
        self.kinds = kinds
        self.drawing = Drawing()
        self.instances = []      # (instance name, cell, x, y)
        self.units = []          # gate centre of every unit
        row = kinds["ROW"]
        self.row_x = RING_LEFT - row.ring.x1
        self.ring_right = self.row_x + row.ring.x2
        self.bands = plan.ROWS + 2
        self.switch_x = self.ring_right + SWITCH_X
        slots = len(BIT_ORDER)
        last = self.switch_x + (slots - 1) * SLOT_PITCH
        self.dump_rail_x = last + self.pair_reach() + 1.0
        self.dump_column = (self.dump_rail_x + RAIL_SIGNAL[2], self.dump_rail_x + RAIL_SIGNAL[2] + SPINE_SIGNAL[1])
        self.edge = self.dump_column[1] + 1.0

    def pair_reach(self):
        """Right reach of a switch pair's stacks from its MOFF origin."""
        kind = self.kinds[next(k for k in self.kinds if k.startswith("SWITCH"))]
        return self.mon_shift(kind) + kind.stripes[1].cx + VIA_OFFSET + 0.2

    def band_y(self, band):
        """Origin y of the unit device in a band; band 0 is the dummy row above row 0."""
        return (self.bands - 1 - band) * ROW_PITCH + ROW_PITCH / 2

    def row_y(self, row):
        return self.band_y(row + 1)

    def spine_net(self, signal, row):
        return self.plan.spine_net(signal, row)

    def x(self, offset):
        return self.ring_right + offset

    # unit rows

    def place_row(self, kind_name, band, name):
        kind = self.kinds[kind_name]
        y = self.band_y(band)
        self.instances.append((name, kind.cell, self.row_x, y))
        stripes = [s.moved(self.row_x, y) for s in kind.stripes]
        pads = [p.moved(self.row_x, y) for p in kind.pads]
        strip = kind.strip.moved(self.row_x, y)
        return y, stripes, pads, strip

    def ring_tie(self, strip, net="VSS"):
        self.drawing.add("m1", Box(BUS_X[0], strip.y1, strip.x1 + 0.5, strip.y2), net)

    def gate_tie(self, stripe, pad, net):
        d = self.drawing
        d.add("m1", Box(stripe.x1, stripe.y2 - 0.3, stripe.x2, pad.y2), net)
        d.add("m1", Box(min(stripe.x1, pad.x1), pad.y1, max(stripe.x2, pad.x2), pad.y2), net)

    def source_bar(self, stripes, indices, y, net, right):
        """Metal2 bar over the source stripes with a metal3 strap over it."""
        d = self.drawing
        y1, y2 = y + VSS_BAR[0], y + VSS_BAR[1]
        left = stripes[0].x1 - 0.1
        d.add("m2", Box(left, y1, self.ring_right, y2), net)
        d.add("m3", Box(left, y1, right, y2), net)
        for k in indices:
            d.add("via1", Box(stripes[k].cx - 0.13, y1, stripes[k].cx + 0.13, y2), net)
        for a, b in zip(stripes, stripes[1:]):
            middle = (a.cx + b.cx) / 2
            d.add("via2", Box(middle - 1.0, y1, middle + 1.0, y2), net)

    def dummy_row(self, band, name):
        d = self.drawing
        y, stripes, pads, strip = self.place_row("DUMMY_ROW", band, name)
        top = band == 0
        right = self.x(VSS_COLUMN[1]) if top else self.ring_right
        self.source_bar(stripes, range(len(stripes)), y, "VSS", right)
        d.add("m1", Box(pads[0].x1, pads[0].y1, pads[-1].x2, pads[0].y1 + GATE_BAR), "VSS")
        self.gate_tie(stripes[0], pads[0], "VSS")
        self.gate_tie(stripes[-1], pads[-1], "VSS")
        for stripe in stripes:
            d.add("m1", Box(stripe.x1, strip.y2 - 0.05, stripe.x2, stripe.y1 + 0.05), "VSS")
        self.ring_tie(strip)
        if top:
            # the dummy row's strap drops onto row 0's VSS node, where the port is
            node_top = self.row_y(0) + VSS_BAR[1] + NODE_MARGIN
            d.add("m3", Box(self.x(VSS_COLUMN[0] + 1.0), node_top, self.x(VSS_COLUMN[1]), y + VSS_BAR[1]), "VSS")

    def unit_row(self, row):
        plan, d = self.plan, self.drawing
        y, stripes, pads, strip = self.place_row("ROW", row + 1, f"XROW{row}")
        vss_row = f"VSS_ROW{row}"
        vgu_row = self.spine_net("VGU", row)
        owner = plan.row_positions(row)
        spare = plan.SPARE_POSITION if row == plan.BIT_ROW else None

        centre = y + self.kinds["ROW"].diffusion.cy
        self.units += [((stripes[p + 1].cx + stripes[p + 2].cx) / 2, centre) for p in owner]

        # sources, the outer stripes of the end dummies included
        sources = [0, len(stripes) - 1] + list(range(1, len(stripes), 2))
        self.source_bar(stripes, sorted(sources), y, vss_row, self.ring_right)

        # drains: stripe 2j + 2 joins positions 2j and 2j + 1
        drains = {}
        for j in range(plan.COLUMNS // 2 - 1):
            groups = {owner[p] for p in (2 * j, 2 * j + 1) if p != spare}
            if len(groups) != 1:
                raise LayoutError(f"row {row}: positions {2 * j} and {2 * j + 1} share a drain but belong to {groups}")
            drains.setdefault(groups.pop(), []).append(2 * j + 2)
        levels = self.group_levels(row)
        for group, indices in drains.items():
            y1, y2 = (y + v for v in GROUP_LEVELS[levels[group]])
            end = self.group_line_end(row, group)
            d.add("m2", Box(stripes[min(indices)].x1 - 0.1, y1, end, y2), f"GROUP{group}")
            for k in indices:
                d.add("via1", Box(stripes[k].cx - 0.13, y1, stripes[k].cx + 0.13, y2), f"GROUP{group}")

        # gates: the end dummies tie to their outer stripes, an inner dummy drops to the source bar
        self.gate_tie(stripes[0], pads[0], vss_row)
        self.gate_tie(stripes[-1], pads[-1], vss_row)
        inner_dummies = [] if spare is None else [spare + 1]
        runs = [[]]
        for finger in range(1, plan.COLUMNS - 1):
            if finger in inner_dummies:
                runs.append([])
            else:
                runs[-1].append(finger)
        bar = (pads[1].y1, pads[1].y1 + GATE_BAR)
        for run in runs:
            d.add("m1", Box(pads[run[0]].x1, bar[0], pads[run[-1]].x2, bar[1]), vgu_row)
        cy = (bar[0] + bar[1]) / 2
        for finger in inner_dummies:
            pad = pads[finger]
            d.add("m1", Box(pad.x1, bar[0], pad.x2, bar[1]), vss_row)
            via(d, "via1", pad.cx, cy, vss_row)
            d.add("m2", Box(pad.cx - 0.2, y + VSS_BAR[1] - 0.1, pad.cx + 0.2, y + VGU_LINE[1]), vss_row)

        # runs of the gate line meet in metal3 over the inner dummies
        for left, right in zip(runs, runs[1:]):
            xs = [pads[left[-1]].cx, pads[right[0]].cx]
            for x in xs:
                via(d, "via1", x, cy, vgu_row)
                box = Box(x - 0.2, y + VGU_LINE[0], x + 0.2, y + VGU_LINE[1])
                d.add("m2", box, vgu_row)
                d.add("via2", box, vgu_row)
            d.add("m3", Box(xs[0] - 0.2, y + VGU_LINE[0], xs[1] + 0.2, y + VGU_LINE[1]), vgu_row)

        # gate line out to the VGU spine
        last = pads[runs[-1][-1]]
        via(d, "via1", last.x2 - 0.3, cy, vgu_row)
        node_x = self.x(sum(VGU_COLUMN) / 2)
        d.add("m2", Box(last.x2 - 0.45, y + VGU_LINE[0], node_x + 0.2, y + VGU_LINE[1]), vgu_row)
        via(d, "via1", node_x, cy, vgu_row)

        self.ring_tie(strip)

    def group_line_level(self, row, group):
        level = GROUP_LEVELS[self.group_levels(row)[group]]
        return (level[0] + level[1]) / 2

    def group_levels(self, row):
        if row == self.plan.BIT_ROW:
            return {18: 0, 17: 1, 16: 2, 15: 3}
        return {group: 0 for group in self.plan.row_groups(row)}

    def group_line_end(self, row, group):
        if row == self.plan.BIT_ROW:
            return self.x(JOG_X + JOG_PITCH * (18 - group)) + 0.15
        moff_x = self.switch_x
        kind = switch_kind(self.kinds, self.plan, group)
        return moff_x + self.mon_shift(kind) + kind.stripes[0].cx + 0.13

    @staticmethod
    def mon_shift(kind):
        return kind.ring.x2 - kind.ring.x1 - 0.17

    # switches

    def switch_pair(self, row, group, slot):
        plan, d = self.plan, self.drawing
        kind = switch_kind(self.kinds, plan, group)
        y = self.row_y(row)
        bit = row == plan.BIT_ROW
        centre = BIT_CENTRES[group] if bit else SEGMENT_LEVELS["centre"]
        origin_y = y + centre - kind.diffusion.cy
        moff_x = self.switch_x + slot * SLOT_PITCH
        mon_x = moff_x + self.mon_shift(kind)
        self.instances.append((f"XMOFF{group}", kind.cell, moff_x, origin_y))
        self.instances.append((f"XMON{group}", kind.cell, mon_x, origin_y))
        dump_stripe, left_source = (s.moved(moff_x, origin_y) for s in kind.stripes)
        right_source, sum_stripe = (s.moved(mon_x, origin_y) for s in kind.stripes)
        group_net, dump_net, sum_net = f"GROUP{group}", f"DUMP_ROW{row}", f"SUM_ROW{row}"

        levels = {name: y + centre for name in ("bridge", "dump", "sum")} if bit else \
            {name: y + SEGMENT_LEVELS[name] for name in ("bridge", "dump", "sum")}

        # sources on a bridge between the two devices
        level = levels["bridge"]
        for stripe in (left_source, right_source):
            via(d, "via1", stripe.cx, level, group_net, pads=["m1"])
        d.add("m2", Box(left_source.cx - 0.13, level - 0.2, right_source.cx + 0.13, level + 0.2), group_net)
        bridge_x = (left_source.cx + right_source.cx) / 2
        if bit:
            track = y + GROUP_TRACKS[group]
            jog = self.x(JOG_X + JOG_PITCH * (18 - group))
            d.add("m2", Box(bridge_x - 0.15, level, bridge_x + 0.15, track + TRACK_HALF), group_net)
            d.add("m2", Box(jog - 0.15, track - TRACK_HALF, bridge_x + 0.15, track + TRACK_HALF), group_net)
            start = y + self.group_line_level(row, group)
            d.add("m2", Box(jog - 0.15, min(start, track - TRACK_HALF), jog + 0.15, max(start, track + TRACK_HALF)),
                  group_net)

        # drains up to metal4 just outside the pair, then to the DUMP and SUM bars
        for stripe, net, x, level, bar in ((dump_stripe, dump_net, dump_stripe.cx - VIA_OFFSET, levels["dump"], DUMP_RAIL),
                                            (sum_stripe, sum_net, sum_stripe.cx + VIA_OFFSET, levels["sum"], SUM_RAIL)):
            via(d, "via1", stripe.cx, level, net, pads=["m1"])
            d.add("m2", Box(min(stripe.cx - 0.13, x - 0.2), level - 0.2, max(stripe.cx + 0.13, x + 0.2), level + 0.2), net)
            stack(d, x, level, net)
            d.add("m4", Box(x - 0.2, min(level - 0.2, y + bar[0]), x + 0.2, max(level + 0.2, y + bar[1])), net)

        # gates: pads grow down over the ring to take a via, then run to the edge
        for device_x, net, kind_line in ((moff_x, f"OFF{group}", "off"), (mon_x, f"ON{group}", "on")):
            pad = kind.pads[0].moved(device_x, origin_y)
            d.add("m1", Box(pad.cx - 0.16, pad.y1 - 0.2, pad.cx + 0.16, pad.y2), net)
            via_box = via(d, "via1", pad.cx, pad.y1 - 0.04, net, pads=["m2"])
            if bit:
                track = y + (OFF_TRACKS if kind_line == "off" else ON_TRACKS)[group]
                line = (track - TRACK_HALF, track + TRACK_HALF)
            elif kind_line == "off":
                line = (y + SEGMENT_OFF[0], y + SEGMENT_OFF[1])
            else:
                line = (via_box.y1, via_box.y2)
            d.add("m2", Box(pad.cx - 0.13, min(line[0], via_box.y1), pad.cx + 0.13, max(line[1], via_box.y2)), net)
            d.add("m2", Box(pad.cx - 0.13, line[0], self.edge, line[1]), net)
            self.drawing.label(net, "m2", Box(self.edge - 0.4, line[0], self.edge, line[1]))
        return dump_stripe.cx - VIA_OFFSET, sum_stripe.cx + VIA_OFFSET

    # spines

    def spines(self, dump_ends, sum_ends):
        plan, d = self.plan, self.drawing
        rows = plan.ROWS
        for row in range(rows):
            y = self.row_y(row)

            # VSS: rail from the row's strap to its node
            node = self.spine_net("VSS", row)
            d.piece("m3", Box(self.ring_right, y + VSS_BAR[0], self.x(VSS_COLUMN[0]), y + VSS_BAR[1]),
                    f"Rwire_vss_row{row}", (f"VSS_ROW{row}", node))
            d.add("m3", Box(self.x(VSS_COLUMN[0]), y + VSS_BAR[0] - NODE_MARGIN, self.x(VSS_COLUMN[1]),
                            y + VSS_BAR[1] + NODE_MARGIN), node)

            # VGU node
            vgu = self.spine_net("VGU", row)
            d.add("m1", Box(self.x(VGU_COLUMN[0]), y + VGU_LINE[0] - 0.1, self.x(VGU_COLUMN[1]), y + VGU_LINE[1] + 0.1), vgu)

            # SUM and DUMP: bars from the switches, rails and nodes
            for signal, rail, column, start, end in (
                    ("SUM", SUM_RAIL, SUM_COLUMN, self.x(SUM_COLUMN[1]), self.x(SUM_COLUMN[1]) + RAIL_SIGNAL[2]),
                    ("DUMP", DUMP_RAIL, None, self.dump_rail_x, self.dump_rail_x + RAIL_SIGNAL[2])):
                net = f"{signal}_ROW{row}"
                node = self.spine_net(signal, row)
                y1, y2 = y + rail[0], y + rail[1]
                if signal == "SUM":
                    d.add("m4", Box(end, y1, sum_ends[row] + 0.2, y2), net)
                    d.piece("m4", Box(start, y1, end, y2), f"Rwire_sum_row{row}", (net, node))
                    x1, x2 = self.x(SUM_COLUMN[0]), self.x(SUM_COLUMN[1])
                else:
                    d.add("m4", Box(dump_ends[row] - 0.2, y1, start, y2), net)
                    d.piece("m4", Box(start, y1, end, y2), f"Rwire_dump_row{row}", (net, node))
                    x1, x2 = self.dump_column
                d.add("m4", Box(x1, y1 - NODE_MARGIN, x2, y2 + NODE_MARGIN), node)

        # pieces between the nodes of row and row + 1
        for row in range(rows - 1):
            upper, lower = self.row_y(row), self.row_y(row + 1)
            for signal, layer, column, level in (("VSS", "m3", (self.x(VSS_COLUMN[0]), self.x(VSS_COLUMN[1])), VSS_BAR),
                                                 ("VGU", "m1", (self.x(VGU_COLUMN[0]), self.x(VGU_COLUMN[1])), VGU_LINE),
                                                 ("SUM", "m4", (self.x(SUM_COLUMN[0]), self.x(SUM_COLUMN[1])), SUM_RAIL),
                                                 ("DUMP", "m4", self.dump_column, DUMP_RAIL)):
                margin = 0.1 if signal == "VGU" else NODE_MARGIN
                box = Box(column[0], lower + level[1] + margin, column[1], upper + level[0] - margin)
                d.piece(layer, box, f"Rwire_{signal.lower()}_spine{row}",
                        (self.spine_net(signal, row), self.spine_net(signal, row + 1)))

        # ports on the spine nodes: VSS at row 0, the others at the centre row
        centre = plan.CENTRE_ROW
        y0, yc = self.row_y(0), self.row_y(centre)
        middle = (VSS_BAR[0] + VSS_BAR[1]) / 2
        d.label("VSS", "m3", Box(self.x(VSS_COLUMN[0]) + 1, y0 + middle - 0.5, self.x(VSS_COLUMN[0]) + 2, y0 + middle + 0.5))
        d.label("VSSC", "m3", Box(self.x(VSS_COLUMN[0]) + 1, yc + middle - 0.5, self.x(VSS_COLUMN[0]) + 2, yc + middle + 0.5))
        d.label("VGU", "m1", Box(self.x(VGU_COLUMN[0]), yc + VGU_LINE[0], self.x(VGU_COLUMN[1]), yc + VGU_LINE[1]))
        d.label("SUM", "m4", Box(self.x(SUM_COLUMN[0]) + 0.5, yc + SUM_RAIL[0], self.x(SUM_COLUMN[0]) + 1.5, yc + SUM_RAIL[1]))
        d.label("DUMP", "m4", Box(self.dump_column[0] + 2, yc + DUMP_RAIL[0], self.dump_column[0] + 3, yc + DUMP_RAIL[1]))

    def build(self):
        plan = self.plan
        self.dummy_row(0, "XDUMMY_TOP")
        self.dummy_row(self.bands - 1, "XDUMMY_BOTTOM")
        dump_ends, sum_ends = {}, {}
        for row in range(plan.ROWS):
            self.unit_row(row)
            groups = BIT_ORDER if row == plan.BIT_ROW else plan.row_groups(row)
            for slot, group in enumerate(groups):
                dump_x, sum_x = self.switch_pair(row, group, slot)
                dump_ends[row] = min(dump_ends.get(row, dump_x), dump_x)
                sum_ends[row] = max(sum_ends.get(row, sum_x), sum_x)
        self.spines(dump_ends, sum_ends)
        top = self.band_y(0) + self.kinds["ROW"].ring.y2
        bottom = self.band_y(self.bands - 1) + self.kinds["ROW"].ring.y1
        self.drawing.add("m1", Box(BUS_X[0], bottom, BUS_X[1], top), "VSS")
        self.drawing.check()
        if len(self.units) != 255:
            raise LayoutError(f"the rows hold {len(self.units)} units, not 255")
        return self.edge, top


def write_top(array, out):
    d = array.drawing
    lines = ["snap internal", f"cellname rename (UNNAMED) {CELL}"]

    def box(b):
        return f"box {round(b.x1 / UNIT)} {round(b.y1 / UNIT)} {round(b.x2 / UNIT)} {round(b.y2 / UNIT)}"

    # plain metal first, then the resistor markers over it, then the vias
    order = ["m1", "m2", "m3", "m4", "rm1", "rm3", "rm4", "via1", "via2", "via3"]
    for layer in order:
        for shape in d.shapes:
            if shape.layer == layer:
                lines += [box(shape.box), f"paint {LAYER_NAMES[layer]}"]
    ports = ["VSS", "VSSC", "VGU", "SUM", "DUMP"] + [f"ON{k}" for k in range(19)] + [f"OFF{k}" for k in range(19)]
    labelled = {net: (layer, b) for net, layer, b in d.labels}
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise LayoutError(f"no label for {', '.join(missing)}")
    for index, port in enumerate(ports):
        layer, b = labelled[port]
        lines += [box(b), f"label {port} FreeSans 0.3um 0 0 0 c {LAYER_NAMES[layer]}", f"port make {index + 1}"]

    # instances go in last, since getcell leaves the new one selected
    for name, cell, x, y in array.instances:
        lines += [f"getcell {cell} child 0 0 parent {round(x / UNIT)} {round(y / UNIT)}", f"identify {name}"]
    lines += ["select clear", f"save {CELL}", f"gds write {CELL}.gds", "quit -noprompt"]
    script = out / f"{CELL}.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script


def build(out):
    out.mkdir(parents=True, exist_ok=True)
    for stale in [*out.glob("*.mag"), *out.glob("*.gds")]:
        stale.unlink()
    plan = floor_plan()
    kinds = device_kinds(plan, out)
    array = Array(plan, kinds)
    width, height = array.build()
    run_magic(write_top(array, out), out)
    centroid = tuple(sum(unit[k] for unit in array.units) / len(array.units) for k in (0, 1))
    return width, height, centroid


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout/array"))
    parser.add_argument("--pieces", action="store_true", help="print the piece resistances only")
    parser.add_argument("--res", help="resistor corner (typ, low or high); all three corners without it")
    parser.add_argument("--temp", type=float, default=TNOM)
    args = parser.parse_args(argv)
    corners = {args.res: (args.res, args.temp)} if args.res else CORNERS
    try:
        if not args.pieces:
            width, height, centroid = build(Path(args.out).resolve())
            print(f"array_size_um = {width:.2f} x {height:.2f}")
            print(f"unit_centroid_um = {centroid[0]:.2f}, {centroid[1]:.2f}")
        figures = {name: pieces(*corner) for name, corner in corners.items()}
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        res, temperature = corners[name]
        print(f"pieces in Ohm at {name} (resistors {res}, {temperature:g} C): "
              + ", ".join(f"{piece} {value:.4f}" for piece, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
