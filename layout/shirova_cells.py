#!/usr/bin/env python3
"""Draws the switch driver, the dump follower and the park cell in Magic from the kit's device generators."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shirova_core import (DEVICE_GAP, UNIT, Box, Device, Drawing, LayoutError, read_mag, run_magic,  # noqa: E402
                          snap, terminals, wire_device)

# Each cell has its NMOS devices in row B and its PMOS devices in row T, packed from the left in
# table order with DEVICE_GAP between guard rings. Every net has a metal4 rail, and each terminal
# reaches it by a metal3 strap. With supplies "edges", VSS and VDD run along the bottom and the top
# over the guard-ring ties; otherwise they run in the band between the rows, as in the core.
# Devices are written as in the core's table, with two more options:
#   gap: extra space in um before the device
#   pair: start at the left ring edge of the previous entry, which is in the other row
# A one-finger device is wired by a via stack on each stripe, because a finger under about 1.5 um
# has no room for the core's stacked metal2 bars. Wider devices use the core's wiring.
CELLS = {
    "shirova_driver": dict(
        supplies="edges",
        ports=[("VDD", "left"), ("VSS", "left"), ("IN", "left"), ("ON", "right"), ("OFF", "right")],
        band=["IN", "INT", "INB", "OFF", "ON"],
        devices=[
            # columns of an NMOS under its PMOS, their shared nets on the same side
            ("MN2", "nfet_01v8", 0.5, 0.15, "B", "IN INT", "VDD", {}),
            ("MP2", "pfet_01v8", 1, 0.15, "T", "IN INT", "VSS", dict(pair=True, side="right")),
            ("MN1", "nfet_01v8", 0.5, 0.15, "B", "VSS INB", "IN", dict(gap=0.8)),
            ("MP1", "pfet_01v8", 1, 0.15, "T", "VDD INB", "IN", dict(pair=True)),
            ("MN4", "nfet_01v8", 0.42, 0.5, "B", "VSS OFF", "INT", {}),
            ("MP4", "pfet_01v8", 3.5, 0.25, "T", "VDD OFF", "INT", dict(pair=True)),
            ("MN3", "nfet_01v8", 0.42, 0.5, "B", "VSS ON", "INB", {}),
            ("MP3", "pfet_01v8", 3.5, 0.25, "T", "VDD ON", "INB", dict(pair=True)),
        ]),
    "shirova_dump": dict(
        supplies="band",
        ports=[("VDD", "left"), ("VSS", "left"), ("VGU", "left"), ("DUMP", "left")],
        band=["VSS", "VGU", "DUMP", "NL", "PB", "NG", "VDD"],
        devices=[
            # MN5 (drain PB) and MB (drain DUMP) interdigitated over two rows of unit fingers; the
            # upper row's last finger is a dummy shorted to PB, so the two rows share their rings
            ("MBA", "nfet_01v8", 8, 6, "B", "VSS DUMP VSS DUMP VSS PB VSS DUMP VSS", "VGU " * 8,
             dict(straps="centers")),
            ("MBB", "nfet_01v8", 8, 6, "B", "VSS PB VSS DUMP VSS DUMP VSS PB PB", "VGU " * 7 + "PB",
             dict(above="MBA")),
            ("MF", "nfet_01v8", 4, 0.5, "B", "VDD DUMP " * 26 + "VDD DUMP", "NG " * 53, {}),
            ("MR", "nfet_01v8", 4, 0.5, "B", "NL NG", "NG", {}),
            ("ML", "nfet_01v8_lvt", 5, 1, "B", "NL VSS NL VSS NL VSS", "NL " * 5, {}),
            # MPD and MPM as PB-VDD, VDD-NG, NG-VDD, VDD-PB: common centroid
            ("MPDM", "pfet_01v8", 4, 2, "T", "PB VDD NG VDD PB", "PB " * 4, {}),
        ]),
    "shirova_park": dict(
        supplies="edges",
        ports=[("VDD", "left"), ("VSS", "left"), ("VBN", "right"), ("ZERO", "left"), ("SUM", "right"),
               ("CD", "right"), ("IOUT", "right")],
        band=["VBN", "KD", "SUM", "CD", "IOUT", "NAND_MID", "NDRIVE_N", "ZERO", "DELAYB", "DELAYED", "PULLB",
              "PULL", "PASS", "PASSB", "NGATE", "NOR_MID", "NDRIVE_P"],
        devices=[
            # entry delay, pull-up enable (NAND and inverter), gate enable (NOR and inverter) and the
            # gate drivers, each an NMOS under its PMOS
            ("DN1", "nfet_01v8", 0.42, 4, "B", "VSS DELAYB", "ZERO", {}),
            ("DP1", "pfet_01v8", 1, 0.15, "T", "VDD DELAYB", "ZERO", dict(pair=True)),
            ("DN2", "nfet_01v8", 1, 1, "B", "VSS DELAYED", "DELAYB", {}),
            ("DP2", "pfet_01v8", 2, 1, "T", "VDD DELAYED", "DELAYB", dict(pair=True)),
            ("AN2", "nfet_01v8", 0.84, 0.15, "B", "VSS NAND_MID", "DELAYED", {}),
            ("AP2", "pfet_01v8", 1, 0.15, "T", "VDD PULLB", "DELAYED", dict(pair=True)),
            ("AN1", "nfet_01v8", 0.84, 0.15, "B", "NAND_MID PULLB", "ZERO", {}),
            ("AP1", "pfet_01v8", 1, 0.15, "T", "VDD PULLB", "ZERO", dict(pair=True)),
            ("UN", "nfet_01v8", 1, 0.15, "B", "VSS PULL", "PULLB", {}),
            ("UP", "pfet_01v8", 2, 0.5, "T", "VDD PULL", "PULLB", dict(pair=True)),
            ("ON1", "nfet_01v8", 0.42, 0.15, "B", "VSS PASS", "ZERO", {}),
            ("OP1", "pfet_01v8", 2, 0.15, "T", "VDD NOR_MID", "ZERO", dict(pair=True)),
            ("ON2", "nfet_01v8", 0.42, 0.15, "B", "VSS PASS", "DELAYED", {}),
            ("OP2", "pfet_01v8", 2, 0.15, "T", "NOR_MID PASS", "DELAYED", dict(pair=True)),
            ("XN", "nfet_01v8", 0.5, 0.15, "B", "VSS PASSB", "PASS", {}),
            ("XP", "pfet_01v8", 0.42, 0.5, "T", "VDD PASSB", "PASS", dict(pair=True)),
            ("NN1", "nfet_01v8", 0.5, 0.15, "B", "VSS NDRIVE_N", "PASSB", {}),
            ("NP1", "pfet_01v8", 0.42, 0.15, "T", "VDD NDRIVE_P", "PASSB", dict(pair=True)),
            # the limiters' gates go to the far rails, NN2's up on the left and NP2's down on the right
            ("NN2", "nfet_01v8", 0.5, 1, "B", "NDRIVE_N NGATE", "VDD", {}),
            ("NP2", "pfet_01v8", 1, 0.8, "T", "NDRIVE_P NGATE", "VSS", dict(pair=True, side="right")),
            # keep-alive, pull-up and the pin's gate, under no PMOS so that PK reaches VDD
            ("KU", "nfet_01v8", 8, 4, "B", "VSS KD " * 4 + "VSS", "VBN " * 8, dict(gap=0.8)),
            ("KS", "nfet_01v8", 8, 0.15, "B", "KD SUM", "PULL", {}),
            ("PK", "nfet_01v8", 4, 0.15, "B", "CD VDD", "PULL", {}),
            ("TN", "nfet_01v8", 10, 0.15, "B", "CD IOUT", "NGATE", {}),
        ]),
}

START = 3.0
RAIL_WIDTH = 0.6
RAIL_GAP = 0.5
BAND_CLEARANCE = 0.5  # from a row's guard rings to the nearest rail; nothing below metal4 meets the rails
STRAP = 0.4
STRIPE_STRAPS = 0.8   # least distance between the straps of a one-finger device's two stripes
CLEAR_M2 = 0.15


class CellDevice(Device):
    """A kit device whose PMOS guard ring is tied at the top when the supplies run along the edges."""

    top_ties: bool = False

    def generator(self):
        text = super().generator()
        return text.replace("viagb 100", "viagt 100") if self.top_ties else text


def generate(devices, folder):
    """Device cells from the kit's generators, as the core's generate_devices less its Miller units."""
    lines = ["snap internal", "cellname rename (UNNAMED) shirova_devices"]
    for index, device in enumerate(devices):
        procedure, *parameters = device.generator().split()
        lines += [f"box values {index * 40000} 0 {index * 40000} 0",
                  f"magic::gencell {procedure} {device.name} {' '.join(parameters)}",
                  f"puts \"CELL {device.name} [instance list celldef {device.name}]\""]
    lines += ["writeall force", "quit -noprompt"]
    script = folder / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    return dict(re.findall(r"^CELL (\S+) (\S+)$", run_magic(script, folder), re.MULTILINE))


def wire_pads(drawing, device, geometry):
    """Gate strap and one via stack on each stripe of a one-finger device; returns its straps."""
    cx, cy = device.centre
    up = device.upward
    stripes = [s.moved(cx, cy) for s in geometry["stripes"]]
    pad = geometry["pads"][0].moved(cx, cy)
    diffusion = geometry["diffusion"].moved(cx, cy)
    gate = device.gates[0]
    straps = []

    # gate: tied to its own stripe in metal1, or a metal2 run to the gap beside the device
    run = None
    if gate in device.stripes:
        stripe = stripes[device.stripes.index(gate)]
        edge = diffusion.y2 - 0.3 if up else diffusion.y1 + 0.3
        drawing.add("m1", Box(stripe.x1, min(edge, pad.y1), stripe.x2, max(edge, pad.y2)), gate)
        drawing.add("m1", Box(min(stripe.x1, pad.x1), pad.y1, max(stripe.x2, pad.x2), pad.y2), gate)
    else:
        outer = pad.y2 + 0.06 if up else pad.y1 - 0.06
        bar = Box(min(pad.x1, pad.cx - 0.16), min(pad.y1, outer), max(pad.x2, pad.cx + 0.16), max(pad.y2, outer))
        drawing.add("m1", bar, gate)
        right = device.options.get("side", "left") == "right"
        gap_x = (device.ring.x2 + cx + DEVICE_GAP / 2) if right else (device.ring.x1 + cx - DEVICE_GAP / 2)
        drawing.add("via1", Box(pad.cx - 0.13, bar.cy - 0.13, pad.cx + 0.13, bar.cy + 0.13), gate)
        run = drawing.add("m2", Box(min(pad.cx, gap_x) - 0.2, bar.cy - 0.2, max(pad.cx, gap_x) + 0.2, bar.cy + 0.2), gate)
        drawing.add("via2", Box(gap_x - 0.2, bar.cy - 0.2, gap_x + 0.2, bar.cy + 0.2), gate)
        straps.append((gate, gap_x, bar.cy, STRAP))

    # stripes: via1 as near the gate as the gate's run allows, metal2 out to the strap's via2
    pitch = stripes[1].cx - stripes[0].cx
    spread = max(0.0, (STRIPE_STRAPS - pitch) / 2)
    for k, (stripe, net) in enumerate(zip(stripes, device.stripes)):
        x = stripe.cx
        strap_x = x - spread if k == 0 else x + spread
        # the stripe and the metal2 each enclose the via1 by 0.03 um more along the stripe
        if up:
            top = min(stripe.y2, run.y1 - CLEAR_M2) if run else stripe.y2
            via1 = Box(x - 0.13, top - 0.29, x + 0.13, top - 0.03)
            via2 = Box(strap_x - 0.2, top - 0.4, strap_x + 0.2, top)
        else:
            bottom = max(stripe.y1, run.y2 + CLEAR_M2) if run else stripe.y1
            via1 = Box(x - 0.13, bottom + 0.03, x + 0.13, bottom + 0.29)
            via2 = Box(strap_x - 0.2, bottom, strap_x + 0.2, bottom + 0.4)
        if via1.y1 < stripe.y1 + 0.03 - 1e-6 or via1.y2 > stripe.y2 - 0.03 + 1e-6:
            raise LayoutError(f"{device.name}: no room for a via1 on stripe {k} beside the gate's run")
        drawing.add("m1", Box(via1.x1, via1.y1 - 0.03, via1.x2, via1.y2 + 0.03), net)
        drawing.add("via1", via1, net)
        drawing.add("m2", Box(min(via1.x1, via2.x1), via2.y1, max(via1.x2, via2.x2), via2.y2), net)
        drawing.add("via2", via2, net)
        straps.append((net, strap_x, via2.cy, STRAP))
    return straps


def pack(devices):
    """Centres of every device: rows packed from the left, row B's rings on y = 0, stacks above.

    A device with the option pair starts at the left ring edge of the device before it in the table,
    which is in the other row, and both rows then continue from the wider of the two.
    """
    by_name = {d.name: d for d in devices}
    ends = {"B": START, "T": START}
    previous = None
    for device in devices:
        ring = device.ring
        if "above" in device.options:
            below = by_name[device.options["above"]]
            device.centre = (below.centre[0] + below.ring.x1 - ring.x1,
                             snap(below.centre[1] + below.ring.y2 - 0.17 - ring.y1))
            continue
        if device.options.get("pair"):
            x = previous.centre[0] + previous.ring.x1
        else:
            x = ends[device.row] + device.options.get("gap", 0.0)
        device.centre = (snap(x - ring.x1), snap(-ring.y1) if device.row == "B" else None)
        ends[device.row] = x + ring.x2 - ring.x1 + DEVICE_GAP
        if device.options.get("pair"):
            ends["B"] = ends["T"] = max(ends.values())
        previous = device


def rails_for(cell, devices):
    """Band order of the nets that run between the rows."""
    used = {net for device in devices for net in device.stripes + device.gates}
    edge = {"VDD", "VSS"} if cell["supplies"] == "edges" else set()
    band = [net for net in cell["band"] if net in used and net not in edge]
    missing = used - set(band) - edge
    if missing:
        raise LayoutError(f"no band rail for {sorted(missing)}")
    return band


def build_cell(name, cell, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.mag"), *folder.glob("*.gds")]:
        stale.unlink()

    # devices from the kit's generators
    edges = cell["supplies"] == "edges"
    devices = []
    for device_name, model, width, length, row, stripes, gates, options in cell["devices"]:
        device = CellDevice(device_name, model, width, length, row, 0.0, stripes.split(), gates.split(), options)
        device.top_ties = edges and row == "T"
        devices.append(device)
    cells = generate(devices, folder)
    geometry = {}
    for device in devices:
        device.cell = cells[device.name]
        geometry[device.name] = terminals(device, read_mag(folder / f"{device.cell}.mag"))
    pack(devices)

    # band rails above row B
    row_b = [d for d in devices if d.row == "B"]
    row_t = [d for d in devices if d.row == "T"]
    top_b = max(d.centre[1] + d.ring.y2 for d in row_b)
    band = rails_for(cell, devices)
    rail_y = {}
    y = top_b + BAND_CLEARANCE
    for net in band:
        rail_y[net] = (y, y + RAIL_WIDTH)
        y += RAIL_WIDTH + RAIL_GAP
    band_top = y - RAIL_GAP

    # row T: guard rings aligned on the side that carries the ties
    if edges:
        bottom = band_top + BAND_CLEARANCE
        top_t = bottom + max(d.ring.y2 - d.ring.y1 for d in row_t)
        for device in row_t:
            device.centre = (device.centre[0], snap(top_t - device.ring.y2))
    else:
        for device in row_t:
            device.centre = (device.centre[0], snap(band_top + BAND_CLEARANCE - device.ring.y1))
    right_edge = max(d.centre[0] + d.ring.x2 for d in devices) + DEVICE_GAP

    # device wiring
    drawing = Drawing()
    straps = []
    for device in devices:
        if device.fingers == 1:
            straps += [(device.row, *strap) for strap in wire_pads(drawing, device, geometry[device.name])]
        else:
            found, _ = wire_device(drawing, device, geometry[device.name])
            straps += [(device.row, *strap) for strap in found]

    # body ties: metal1 strips over the guard rings' tied sides
    base_b = min(d.centre[1] + d.ring.y1 for d in row_b)
    strips = {"VSS": Box(0.6, base_b - 1.0, right_edge, base_b + 0.2)}
    if edges:
        top_t = max(d.centre[1] + d.ring.y2 for d in row_t)
        strips["VDD"] = Box(0.6, top_t - 0.2, right_edge, top_t + 1.0)
        rail_y["VSS_EDGE"] = (strips["VSS"].y1, strips["VSS"].y2)
        rail_y["VDD_EDGE"] = (strips["VDD"].y1, strips["VDD"].y2)
    else:
        base_t = min(d.centre[1] + d.ring.y1 for d in row_t)
        strips["VDD"] = Box(0.6, base_t - 1.0, right_edge, base_t + 0.2)
    for net, strip in strips.items():
        drawing.add("m1", strip, net)
        tie = Box(0.8, strip.cy - 0.4, 1.6, strip.cy + 0.4)
        drawing.add("via1", tie, net)
        drawing.add("via2", tie, net)
        target = rail_y[f"{net}_EDGE"] if edges else rail_y[net]
        drawing.add("m3", Box(tie.x1, min(tie.y1, target[0]), tie.x2, max(tie.y2, target[1])), net)
        drawing.add("via3", Box(tie.x1, target[0], tie.x2, target[1]), net)
    nwell = Box(min(d.centre[0] + d.ring.x1 for d in row_t) - 0.5, min(d.centre[1] + d.ring.y1 for d in row_t) - 0.5,
                max(d.centre[0] + d.ring.x2 for d in row_t) + 0.5, max(d.centre[1] + d.ring.y2 for d in row_t) + 0.5)
    drawing.add("nwell", nwell, "VDD")

    # straps to the rails, the supplies to their edge rails when they run along the edges
    for _, net, x, y0, width in straps:
        rail = rail_y.get(f"{net}_EDGE") or rail_y.get(net)
        if rail is None:
            raise LayoutError(f"{name}: no rail for {net}")
        drawing.add("m3", Box(x - width / 2, min(y0 - 0.2, rail[0]), x + width / 2, max(y0 + 0.2, rail[1])), net)
        drawing.add("via3", Box(x - width / 2, rail[0], x + width / 2, rail[1]), net)

    # rails and port labels
    sides = dict(cell["ports"])
    extents = {}
    for _, net, x, _, width in straps:
        low, high = extents.get(net, (x, x))
        extents[net] = (min(low, x - width / 2), max(high, x + width / 2))
    for net, (y1, y2) in rail_y.items():
        plain = net.replace("_EDGE", "")
        if net.endswith("_EDGE"):
            x1, x2 = 0.0, right_edge
        else:
            low, high = extents.get(plain, (0.8, 1.6))
            if plain in ("VDD", "VSS"):
                low = min(low, 0.8)
            x1 = 0.0 if sides.get(plain) == "left" else low - 0.3
            x2 = right_edge if sides.get(plain) == "right" else high + 0.3
        drawing.add("m4", Box(x1, y1, x2, y2), plain)
    for index, (net, side) in enumerate(cell["ports"]):
        y1, y2 = rail_y[f"{net}_EDGE"] if edges and net in ("VDD", "VSS") else rail_y[net]
        x1 = 0.0 if side == "left" else right_edge - 1.0
        drawing.labels.append((net, Box(x1, y1, x1 + 1.0, y2), index + 1))
    drawing.check()

    script = write_top(name, drawing, devices, folder, out)
    run_magic(script, folder)
    boxes = [box for _, box, _ in drawing.paint] + [
        Box(d.centre[0] + d.ring.x1, d.centre[1] + d.ring.y1, d.centre[0] + d.ring.x2, d.centre[1] + d.ring.y2)
        for d in devices]
    return (max(b.x2 for b in boxes) - min(b.x1 for b in boxes), max(b.y2 for b in boxes) - min(b.y1 for b in boxes))


def write_top(name, drawing, devices, folder, out):
    """The core's write_top for a cell of another name, with the GDS written beside the core's."""
    layer_names = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4",
                   "via1": "via1", "via2": "via2", "via3": "via3", "nwell": "nwell"}
    lines = ["snap internal", f"cellname rename (UNNAMED) {name}"]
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
    lines += ["select clear", f"save {name}", f"gds write {out / name}.gds", "quit -noprompt"]
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "build/layout"))
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        for name in args.cells:
            if name not in CELLS:
                raise LayoutError(f"no cell {name}")
            width, height = build_cell(name, CELLS[name], out)
            print(f"{name}_size_um = {width:.2f} x {height:.2f}")
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
