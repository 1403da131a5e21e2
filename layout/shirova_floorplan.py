#!/usr/bin/env python3
"""Places the drawn cells of Shirova side by side, unwired, and states where the reference sits against the array."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
UNIT = 0.005  # Magic internal unit in um
GAP = 10.0
DRIVER_COLUMNS = 2
DRIVERS = 19


class FloorplanError(Exception):
    pass


def instance_centres(mag, pattern):
    """Centres in um of the instances whose names match, from a Magic view's use, transform and box lines."""
    try:
        lines = Path(mag).read_text().splitlines()
    except OSError as error:
        raise FloorplanError(f"cannot read {mag}: {error}") from None
    centres = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 3 and words[0] == "use" and re.fullmatch(pattern, words[2]):
            transform = next((l.split() for l in lines[index + 1:index + 4] if l.startswith("transform ")), None)
            box = next((l.split() for l in lines[index + 1:index + 4] if l.startswith("box ")), None)
            if not transform or not box:
                raise FloorplanError(f"{words[2]} in {mag} has no transform or box")
            a, b, c, d, e, f = (int(v) for v in transform[1:7])
            x = (int(box[1]) + int(box[3])) / 2
            y = (int(box[2]) + int(box[4])) / 2
            centres[words[2]] = ((a * x + b * y + c) * UNIT, (d * x + e * y + f) * UNIT)
    if not centres:
        raise FloorplanError(f"no instance matching {pattern} in {mag}")
    return centres


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", default=str(ROOT / "build/layout"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/shirova_floorplan.gds"))
    args = parser.parse_args(argv)
    folder = Path(args.layout)
    try:
        reference = centroid(list(instance_centres(folder / "shirova_core.mag", r"REF_(LOW|HIGH)").values()))
        rows = instance_centres(folder / "array/shirova_array.mag", r"XROW\d+")
        if len(rows) != 16:
            raise FloorplanError(f"the array has {len(rows)} unit rows, not 16")
        units = centroid(list(rows.values()))
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1

    layout = db.Layout()
    cells = {}
    for name in ("shirova_array", "shirova_core", "shirova_power", "shirova_dump", "shirova_park", "shirova_driver"):
        path = folder / f"{name}.gds"
        if not path.exists():
            print(f"floorplan: no {path}", file=sys.stderr)
            return 1
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(str(path))
        tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before and cell.name == name]
        if not tops:
            print(f"floorplan: {path} has no top cell {name}", file=sys.stderr)
            return 1
        cells[name] = tops[0]
    top = layout.create_cell("shirova_floorplan")

    def place(name, x, y, mirror=False):
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(cells[name].cell_index(), transform))
        return transform * cells[name].dbbox()

    # array at its own origin, drivers in columns facing its ON and OFF ports
    array = place("shirova_array", 0, 0)
    driver = cells["shirova_driver"].dbbox()
    per_column = -(-DRIVERS // DRIVER_COLUMNS)
    for index in range(DRIVERS):
        column, slot = divmod(index, per_column)
        x = array.right + GAP + column * (driver.width() + GAP) - driver.left
        y = array.top - (slot + 1) * driver.height() - driver.bottom
        place("shirova_driver", x, y)

    # core mirrored so that its reference end faces the array, the reference on the array's centre line
    core = cells["shirova_core"].dbbox()
    core_x = array.left - GAP + core.left
    core_y = units[1] - reference[1]
    core_box = place("shirova_core", core_x, core_y, mirror=True)
    placed_reference = (core_x - reference[0], core_y + reference[1])

    # power cell, dump follower and park cell below
    power = cells["shirova_power"].dbbox()
    place("shirova_power", core_box.left - power.left, min(core_box.bottom, array.bottom) - GAP - power.top)
    dump = cells["shirova_dump"].dbbox()
    dump_box = place("shirova_dump", array.left - dump.left, array.bottom - GAP - dump.top)
    park = cells["shirova_park"].dbbox()
    place("shirova_park", dump_box.right + GAP - park.left, array.bottom - GAP - park.top)

    layout.write(args.out)
    size = top.dbbox()
    distance = ((units[0] - placed_reference[0]) ** 2 + (units[1] - placed_reference[1]) ** 2) ** 0.5
    print(f"floorplan_size_um = {size.width():.1f} x {size.height():.1f}")
    print(f"array_unit_centroid_um = {units[0]:.2f}, {units[1]:.2f}")
    print(f"reference_centroid_um = {placed_reference[0]:.2f}, {placed_reference[1]:.2f}")
    print(f"centroid_distance_um = {distance:.1f}")
    # a linear gradient of current over the die shifts the units against the reference by its
    # slope times the distance between their centroids
    print(f"fs_error_per_gradient_pct = {distance / 1000:.3f}  (per 1 %/mm of current gradient)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
