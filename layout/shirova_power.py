#!/usr/bin/env python3
"""Draws shirova_power in Magic from the kit's device generators."""

import argparse
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shirova_core import (UNIT, Box, Device, Drawing, LayoutError, bound, read_mag,  # noqa: E402
                          run_magic, snap, terminals)

ROOT = Path(__file__).resolve().parent.parent

# Row B holds the NMOS devices with their gates on top and the MIM capacitors, row T the PMOS
# devices with their gates below, and the rail band lies between them. Stripes name the source and
# drain nets left to right, gates the net of each finger; a capacitor's nets are its top plate and
# bottom plate. A stripe net found nowhere else (the stacks' inner nodes) stays unwired. The
# detector sits at the left end of both rows, so that its slow nodes have short rails.
#   above: stacked on that device, sharing its guard ring side
#   offsets: metal2 jog of a stripe's strap in um, by stripe index, to pass the device below
ROW_B = [
    # supply detector
    ("D1", "nfet_01v8", 0.42, 8, "MIRROR STACK", "STACK", {}),
    ("D2", "nfet_01v8_lvt", 1, 4, "VSS MIRROR", "MIRROR", {}),
    ("DM", "nfet_01v8_lvt", 2, 4, "VSS SENSE", "MIRROR", {}),
    ("DC", "cap_mim_m3_1", 4, 4, "VDD SENSE", "", {}),
    ("VN", "nfet_01v8_lvt", 0.42, 4, "VSS LOGIC_OK", "MIRROR", {}),
    ("DH", "nfet_01v8_lvt", 0.42, 6, "VSS HOLD", "MIRROR", {}),
    ("DHS", "nfet_01v8", 0.42, 0.5, "HOLD SENSE", "VALID", {}),
    # enable and detector output
    ("BSN", "nfet_01v8", 0.42, 0.5, "VSS BIASB", "EN", {}),
    ("ENN", "nfet_01v8", 0.42, 0.5, "VSS ENB", "EN", {}),
    ("SN", "nfet_01v8", 0.42, 0.5, "VSS SENSED", "SENSE", {}),
    ("NN1", "nfet_01v8", 0.42, 0.5, "NAND_MID VALIDB", "SENSED", {}),
    ("NN2", "nfet_01v8", 0.42, 0.5, "VSS NAND_MID", "LOGIC_OK", {}),
    ("ON", "nfet_01v8", 0.42, 0.5, "VSS VALID", "VALIDB", {}),
    # delay, Schmitt trigger and READY
    ("TN", "nfet_01v8", 0.42, 0.5, "VSS DELAY", "VALIDB", {}),
    ("TC", "cap_mim_m3_1", 16, 16, "DELAY VSS", "", {}),
    ("HN1", "nfet_01v8", 0.42, 0.5, "VSS SCHMITT_N", "DELAY", {}),
    ("HN2", "nfet_01v8", 0.42, 0.5, "SCHMITT_N DONEB", "DELAY", {}),
    ("HNF", "nfet_01v8", 0.42, 0.5, "SCHMITT_N VDD", "DONEB", {}),
    ("RN1", "nfet_01v8", 0.42, 0.5, "VSS READY", "DONEB", {}),
    ("RN2", "nfet_01v8", 1, 0.5, "VSS READY", "ENB", {}),
    ("RC", "cap_mim_m3_1", 4, 4, "READY VSS", "", {}),
    # clamp drive and clamps
    ("LN", "nfet_01v8", 0.42, 0.5, "VSS SLEEPB", "SLEEP", {}),
    ("CN", "nfet_01v8", 1, 0.5, "VSS CLAMP", "SLEEPB", {}),
    ("KI", "nfet_01v8", 3, 1, "VSS IREF", "CLAMP", {}),
    ("KG", "nfet_01v8", 3, 1, "VSS VGU", "CLAMP", {}),
    ("KC", "nfet_01v8", 4, 0.5, "VSS VCAS", "CLAMP", {}),
]

ROW_T = [
    ("DE", "pfet_01v8", 0.84, 0.5, "VDD SENSE", "EN", {}),
    ("SP", "pfet_01v8", 0.84, 0.5, "VDD SENSED", "SENSE", {}),
    ("VP", "pfet_01v8", 0.42, 2, "VDD LOGIC_OK", "VSS", {}),
    ("BSP", "pfet_01v8", 0.84, 0.5, "VDD BIASB", "EN", {}),
    # DA1 to DA4 and DL1 to DL4, one four-finger stack each, DL directly above DA
    ("DA", "pfet_01v8_lvt", 0.42, 20, "STACK FEED3 FEED2 FEED1 VDD", "BIASB BIASB BIASB BIASB", {}),
    ("DL", "pfet_01v8_lvt", 0.42, 20, "SENSE LOAD3 LOAD2 LOAD1 VDD", "BIASB BIASB BIASB BIASB",
     dict(above="DA", offsets={0: 1.0})),
    ("TP", "pfet_01v8_lvt", 0.42, 20, "VDD DELAY", "VALIDB", {}),
    ("ENP", "pfet_01v8", 0.84, 0.5, "VDD ENB", "EN", {}),
    ("NP1", "pfet_01v8", 0.84, 0.5, "VDD VALIDB", "SENSED", {}),
    ("NP2", "pfet_01v8", 0.84, 0.5, "VDD VALIDB", "LOGIC_OK", {}),
    ("OP", "pfet_01v8", 0.84, 0.5, "VDD VALID", "VALIDB", {}),
    ("HP1", "pfet_01v8", 0.84, 0.5, "VDD SCHMITT_P", "DELAY", {}),
    ("HP2", "pfet_01v8", 0.84, 0.5, "SCHMITT_P DONEB", "DELAY", {}),
    ("HPF", "pfet_01v8", 0.84, 0.5, "SCHMITT_P VSS", "DONEB", {}),
    ("RP1", "pfet_01v8", 1, 0.5, "VDD NOR_MID", "DONEB", {}),
    ("RP2", "pfet_01v8", 1, 0.5, "NOR_MID READY", "ENB", {}),
    ("LP", "pfet_01v8", 0.84, 0.5, "VDD SLEEPB", "SLEEP", {}),
    ("CP", "pfet_01v8", 1, 0.5, "VDD CLAMP", "SLEEPB", {}),
]
CAPACITOR = "cap_mim_m3_1"

PORTS = ["VDD", "VSS", "EN", "READY", "SLEEP", "IREF", "VGU", "VCAS"]
# a capacitor's rails take a via4 from its metal5 line, so they are at least 1.6 um wide
RAIL_WIDTH = {"VDD": 2.0, "VSS": 2.0, "DELAY": 1.6, "SENSE": 1.6, "READY": 1.6}
RAIL_GAP = 0.5
FIRST_X = 3.0
DEVICE_GAP = 1.6
BAND_CLEARANCE = 2.0
STRAP = 0.4
M2_SPACING = 0.14
M3_SPACING = 0.3


@dataclass
class Capacitor:
    name: str
    side: float
    top: str
    bottom: str
    row: str = "B"
    options: dict = field(default_factory=dict)
    cell: str = ""
    ring: Box = None      # bottom plate metal3, which the row packs like a guard ring
    contact: Box = None   # top plate contact
    strip: Box = None     # bottom plate via3 strip
    x: float = 0.0
    centre: tuple = (0.0, 0.0)

    def generator(self):
        return f"sky130::sky130_fd_pr__cap_mim_m3_1 w {self.side} l {self.side}"

    def pads(self):
        """(net, metal4 pad, metal4 stem) of each plate, the pads just past the bottom plate's top edge."""
        cx, cy = self.centre
        plate, contact, strip = self.ring.moved(cx, cy), self.contact.moved(cx, cy), self.strip.moved(cx, cy)
        pads = []
        for net, pad_x, stem_width, stem_top in ((self.top, snap(contact.cx), 1.6, contact.y2),
                                                 (self.bottom, snap(strip.cx), 0.48, strip.y2)):
            pad = Box(pad_x - 0.8, plate.y2 + 0.6, pad_x + 0.8, plate.y2 + 2.2)
            stem = Box(pad_x - stem_width / 2, stem_top - 1.2, pad_x + stem_width / 2, pad.y2)
            pads.append((net, pad, stem))
        return pads


def read_rows():
    """Devices and capacitors of both rows, in row order."""
    items = []
    for row, table in (("B", ROW_B), ("T", ROW_T)):
        for name, model, width, length, nets, gates, options in table:
            if model == CAPACITOR:
                if width != length or len(nets.split()) != 2 or row != "B":
                    raise LayoutError(f"{name}: a capacitor is square, has two nets and sits in row B")
                items.append(Capacitor(name, width, *nets.split()))
            else:
                items.append(Device(name, model, width, length, row, 0.0, nets.split(), gates.split(), options))
    return items


def generate(items, folder):
    """Every device and capacitor from the kit's generators, as cells in folder."""
    lines = ["snap internal", "cellname rename (UNNAMED) shirova_power_devices"]
    for index, item in enumerate(items):
        procedure, *parameters = item.generator().split()
        lines += [f"box values {index * 40000} 0 {index * 40000} 0",
                  f"magic::gencell {procedure} {item.name} {' '.join(parameters)}",
                  f"puts \"CELL {item.name} [instance list celldef {item.name}]\""]
    lines += ["writeall force", "quit -noprompt"]
    script = folder / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run_magic(script, folder)
    cells = dict(re.findall(r"^CELL (\S+) (\S+)$", output, re.MULTILINE))
    missing = [item.name for item in items if item.name not in cells]
    if missing:
        raise LayoutError(f"the generators drew no cell for {', '.join(missing)}")
    return cells


def wired_nets(devices, capacitors):
    """Nets with more than one terminal or a port; the rest are inner stripes of a stack."""
    count = {}
    ends = [net for device in devices for net in device.stripes + device.gates]
    ends += [net for capacitor in capacitors for net in (capacitor.top, capacitor.bottom)]
    for net in ends:
        count[net] = count.get(net, 0) + 1
    return {net for net, number in count.items() if number > 1 or net in PORTS}


def pack(devices):
    """Ring left edges, one row after another with a gap for the gate straps."""
    by_name = {device.name: device for device in devices}
    edge = {"B": FIRST_X, "T": FIRST_X}
    for device in devices:
        if "above" in device.options:
            device.x = by_name[device.options["above"]].x
            continue
        device.x = edge[device.row]
        edge[device.row] = device.x + device.ring.x2 - device.ring.x1 + DEVICE_GAP


def stand(devices, row, base):
    """Centres of a row's devices with their guard rings' bottom edges at base."""
    by_name = {device.name: device for device in devices}
    for device in devices:
        if device.row != row:
            continue
        if "above" in device.options:
            below = by_name[device.options["above"]]
            y = below.centre[1] + below.ring.y2 - 0.17 - device.ring.y1
        else:
            y = base - device.ring.y1
        device.centre = (snap(device.x - device.ring.x1), snap(y))


def wire_device(drawing, device, geometry, wired):
    """Gate bar, source and drain vias of one device; returns its straps as (net, x, y, width)."""
    cx, cy = device.centre
    up = device.upward
    stripes = [s.moved(cx, cy) for s in geometry["stripes"]]
    pads = [p.moved(cx, cy) for p in geometry["pads"]]
    diffusion = geometry["diffusion"].moved(cx, cy)
    straps = []

    # gate bar over every pad, leaving through metal2 to the gap on the left
    if len(set(device.gates)) != 1:
        raise LayoutError(f"{device.name}: every finger must have the same gate net")
    net = device.gates[0]
    first, last = pads[0], pads[-1]
    outer = first.y2 + 0.06 if up else first.y1 - 0.06
    via_x = snap(first.cx)
    bar = drawing.add("m1", Box(min(first.x1, via_x - 0.16), min(first.y1, outer),
                                max(last.x2, via_x + 0.16), max(first.y2, outer)), net)
    bar_y = snap(bar.cy)
    gap_x = snap(device.ring.x1 + cx - DEVICE_GAP / 2)
    drawing.add("via1", Box(via_x - 0.13, bar_y - 0.13, via_x + 0.13, bar_y + 0.13), net)
    run = drawing.add("m2", Box(gap_x - STRAP / 2, bar_y - 0.2, via_x + 0.2, bar_y + 0.2), net)
    drawing.add("via2", Box(gap_x - 0.2, bar_y - 0.2, gap_x + 0.2, bar_y + 0.2), net)
    straps.append((net, gap_x, bar_y, STRAP))

    # source and drain vias on the stripes, clear of the gate's metal2 run
    if up:
        y = snap(min(diffusion.y2 - 0.2, run.y1 - M2_SPACING - 0.2))
    else:
        y = snap(max(diffusion.y1 + 0.2, run.y2 + M2_SPACING + 0.2))
    offsets = device.options.get("offsets", {})
    for index, net in enumerate(device.stripes):
        if net not in wired:
            continue
        x = snap(stripes[index].cx)
        strap_x = snap(x + offsets.get(index, 0.0))
        drawing.add("m1", Box(x - 0.16, y - 0.13, x + 0.16, y + 0.13), net)
        drawing.add("via1", Box(x - 0.13, y - 0.13, x + 0.13, y + 0.13), net)
        drawing.add("m2", Box(min(x, strap_x) - 0.2, y - 0.2, max(x, strap_x) + 0.2, y + 0.2), net)
        drawing.add("via2", Box(strap_x - 0.2, y - 0.2, strap_x + 0.2, y + 0.2), net)
        straps.append((net, strap_x, y, STRAP))
    return straps


def rail_order(straps_b, straps_t, rank):
    """Rails bottom to top, so that no strap from row T passes one from row B of another net.

    A strap from row B ends on its rail and one from row T starts on its own, so where two of them
    share a column the rail of row T's net must lie above that of row B's.
    """
    nets = set(rank)
    above = {net: set() for net in nets}
    for net_b, x_b, _, width_b in straps_b:
        for net_t, x_t, _, width_t in straps_t:
            if net_b != net_t and abs(x_b - x_t) < (width_b + width_t) / 2 + M3_SPACING:
                above[net_b].add(net_t)
    below_count = {net: 0 for net in nets}
    for net in nets:
        for higher in above[net]:
            below_count[higher] += 1
    order = []
    ready = sorted((net for net in nets if below_count[net] == 0), key=lambda n: (rank[n], n))
    while ready:
        net = ready.pop(0)
        order.append(net)
        for higher in above[net]:
            below_count[higher] -= 1
            if below_count[higher] == 0:
                ready.append(higher)
        ready.sort(key=lambda n: (rank[n], n))
    if len(order) != len(nets):
        raise LayoutError("straps of rows B and T cross in a cycle among the rails of "
                          + ", ".join(sorted(nets - set(order))))
    return order


def build(out):
    work = out / "shirova_power"
    work.mkdir(parents=True, exist_ok=True)
    for stale in [*work.glob("*.mag"), *work.glob("*.gds")]:
        stale.unlink()
    items = read_rows()
    cells = generate(items, work)
    geometry = {}
    for item in items:
        item.cell = cells[item.name]
        layers = read_mag(work / f"{item.cell}.mag")
        if isinstance(item, Capacitor):
            try:
                item.ring, item.contact, item.strip = (bound(layers[name]) for name in ("metal3", "mimcapcontact", "via3"))
            except KeyError as error:
                raise LayoutError(f"{item.name}: the MIM cell has no {error.args[0]}") from None
            continue
        # the core's terminals() knows no PMOS lvt gate layer
        if "pmoslvt" in layers:
            layers.setdefault("pmos", []).extend(layers.pop("pmoslvt"))
        geometry[item.name] = terminals(item, layers)
    devices = [item for item in items if isinstance(item, Device)]
    capacitors = [item for item in items if isinstance(item, Capacitor)]
    wired = wired_nets(devices, capacitors)
    pack(items)
    row_b = [d for d in devices if d.row == "B"]
    row_t = [d for d in devices if d.row == "T"]
    stand(items, "B", 0.0)
    stand(items, "T", 0.0)
    pads = [pad for capacitor in capacitors for pad in capacitor.pads()]
    top_b = max([d.centre[1] + d.ring.y2 for d in row_b] + [pad.y2 for _, pad, _ in pads])

    # rail order from a trial wiring, which fixes every strap's column
    trial = Drawing()
    straps_b = [s for d in row_b for s in wire_device(trial, d, geometry[d.name], wired)]
    straps_t = [s for d in row_t for s in wire_device(trial, d, geometry[d.name], wired)]
    straps_b.append(("VSS", 1.2, 0.0, 0.8))
    straps_t.append(("VDD", 1.2, 0.0, 0.8))
    nets_b = {s[0] for s in straps_b} | {net for net, _, _ in pads}
    nets_t = {s[0] for s in straps_t}
    rank = {net: (0 if net not in nets_t else 2 if net not in nets_b else 1) for net in nets_b | nets_t}
    order = rail_order(straps_b, straps_t, rank)
    rail_y = {}
    y = top_b + BAND_CLEARANCE
    for net in order:
        width = RAIL_WIDTH.get(net, 0.6)
        rail_y[net] = (y, y + width)
        y += width + RAIL_GAP
    band_top = y - RAIL_GAP
    stand(devices, "T", band_top + BAND_CLEARANCE + 1.0)

    # device wiring and straps to the rails
    drawing = Drawing()
    reach = {net: [float("inf"), float("-inf")] for net in rail_y}
    for device in devices:
        for net, x, y0, width in wire_device(drawing, device, geometry[device.name], wired):
            reach[net] = [min(reach[net][0], x - width / 2), max(reach[net][1], x + width / 2)]
            y1, y2 = rail_y[net]
            if device.upward:
                drawing.add("m3", Box(x - width / 2, y0 - 0.2, x + width / 2, y2), net)
            else:
                drawing.add("m3", Box(x - width / 2, y1, x + width / 2, y0 + 0.2), net)
            drawing.add("via3", Box(x - width / 2, y1, x + width / 2, y2), net)
    right_edge = max([d.centre[0] + d.ring.x2 for d in devices]
                     + [pad.x2 for _, pad, _ in pads]) + DEVICE_GAP

    # capacitor plates to their rails in metal5
    for net, pad, stem in pads:
        drawing.add("m4", stem, net)
        drawing.add("m4", pad, net)
        drawing.add("via4", pad, net)
        drawing.add("m5", Box(pad.x1, pad.y1, pad.x2, rail_y[net][1]), net)
        drawing.add("via4", Box(pad.x1, rail_y[net][0], pad.x2, rail_y[net][1]), net)
        reach[net] = [min(reach[net][0], pad.x1), max(reach[net][1], pad.x2)]

    # body rails along the guard rings' bottom edges, tied to the band at the left end
    for net, row in (("VSS", row_b), ("VDD", row_t)):
        bases = [d.centre[1] + d.ring.y1 for d in row if "above" not in d.options]
        if max(bases) - min(bases) > 0.01:
            raise LayoutError(f"guard rings of row {row[0].row} are not aligned")
        base = bases[0]
        drawing.add("m1", Box(0.6, base - 1.0, right_edge, base + 0.2), net)
        tie = Box(0.8, base - 0.9, 1.6, base - 0.1)
        drawing.add("via1", tie, net)
        drawing.add("via2", tie, net)
        y1, y2 = rail_y[net]
        drawing.add("m3", Box(tie.x1, min(tie.y1, y1), tie.x2, max(tie.y2, y2)), net)
        drawing.add("via3", Box(tie.x1, y1, tie.x2, y2), net)
        reach[net][0] = min(reach[net][0], tie.x1)
    base_t = min(d.centre[1] + d.ring.y1 for d in row_t)
    drawing.add("nwell", Box(min(d.centre[0] + d.ring.x1 for d in row_t) - 0.5, base_t - 1.2,
                             max(d.centre[0] + d.ring.x2 for d in row_t) + 0.5,
                             max(d.centre[1] + d.ring.y2 for d in row_t) + 0.5), "VDD")

    # Every rail, a port's included, ends at its last strap. READY floats early in a supply ramp and
    # picks up charge from every rail that it runs beside, so the ports are labelled where they start.
    rails = {}
    for net, (y1, y2) in rail_y.items():
        rails[net] = drawing.add("m4", Box(max(0.0, reach[net][0] - 0.5), y1, reach[net][1] + 0.5, y2), net)
    for index, net in enumerate(PORTS):
        rail = rails[net]
        drawing.labels.append((net, Box(rail.x1, rail.y1, rail.x1 + 1.0, rail.y2), index + 1))
    drawing.check()

    script = write_top(drawing, devices, capacitors, work)
    run_magic(script, work)
    shutil.copyfile(work / "shirova_power.gds", out / "shirova_power.gds")
    boxes = [box for _, box, _ in drawing.paint]
    return right_edge, max(b.y2 for b in boxes) - min(b.y1 for b in boxes)


def write_top(drawing, devices, capacitors, folder):
    layer_names = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "m5": "metal5",
                   "via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4", "nwell": "nwell"}
    lines = ["snap internal", "cellname rename (UNNAMED) shirova_power"]
    for layer in layer_names:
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
    for capacitor in capacitors:
        x, y = (round(v / UNIT) for v in capacitor.centre)
        lines += [f"getcell {capacitor.cell} child 0 0 parent {x} {y}", f"identify {capacitor.name}"]
    lines += ["select clear", "save shirova_power", "gds write shirova_power.gds", "quit -noprompt"]
    script = folder / "shirova_power.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    args = parser.parse_args(argv)
    try:
        width, height = build(Path(args.out).resolve())
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"power_size_um = {width:.2f} x {height:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
