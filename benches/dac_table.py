#!/usr/bin/env python3
"""Every sample of a dac run as a table: code, current, its DC current and both errors in LSB."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sequences import SEQUENCES  # noqa: E402

LSB_UA = 1.0
BAND_NAMES = {"half": "0.5", "tenth": "0.1"}
SAMPLE = re.compile(r"^sample(\d+)_code(\d+)_(ua|dc_ua) = (\S+)$")
STEP = re.compile(r"^large(\d+)_(\d+)_to_(\d+)_(\w+?)_lsb_(ns|settled) = (\S+)$")


class TableError(Exception):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{name} is not a number: {text!r}") from None
    if value != value:
        raise TableError(f"{name} is not a number: {text!r}")
    return value


def read_samples(text, sequence):
    """[(code, current, dc)] in sample order; every sample of the sequence must be there once, with its code."""
    found = {}
    for line in text.splitlines():
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        index, code, kind = int(match[1]), int(match[2]), match[3]
        entry = found.setdefault(index, {"code": code})
        if entry["code"] != code:
            raise TableError(f"sample {index} is printed with codes {entry['code']} and {code}")
        if kind in entry:
            raise TableError(f"sample {index} has its {kind} printed twice")
        entry[kind] = number(match[4], f"sample {index} {kind}")
    if sorted(found) != list(range(len(sequence))):
        raise TableError(f"the run printed samples {sorted(found)}, the sequence has {len(sequence)}")
    rows = []
    for index, code in enumerate(sequence):
        entry = found[index]
        if entry["code"] != code:
            raise TableError(f"sample {index} is code {entry['code']}, the sequence has {code}")
        if "ua" not in entry or "dc_ua" not in entry:
            raise TableError(f"sample {index} lacks its current or its DC current")
        rows.append((code, entry["ua"], entry["dc_ua"]))
    return rows


def read_steps(text):
    """{(index, before, code): {band: (ns, settled)}} of the large steps, if the run printed them."""
    steps = {}
    for line in text.splitlines():
        match = STEP.match(line.strip())
        if not match:
            continue
        key = (int(match[1]), int(match[2]), int(match[3]))
        band = steps.setdefault(key, {}).setdefault(match[4], {})
        band[match[5]] = number(match[6], line.split("=")[0].strip())
    for key, bands in steps.items():
        for band, values in bands.items():
            if set(values) != {"ns", "settled"}:
                raise TableError(f"large step {key} band {band} lacks its time or its settled flag")
    return steps


def table(rows, steps):
    lines = ["| Sample | Code | Current (uA) | DC current (uA) | Error against DC (LSB) | Error against code (LSB) |",
             "|---|---|---|---|---|---|"]
    worst_dc = worst_code = (-1.0, -1)
    for index, (code, current, dc) in enumerate(rows):
        against_dc = abs(current - dc) / LSB_UA
        against_code = abs(current - code * LSB_UA) / LSB_UA
        worst_dc = max(worst_dc, (against_dc, index))
        worst_code = max(worst_code, (against_code, index))
        lines.append(f"| {index} | {code} | {current:.4f} | {dc:.4f} | {against_dc:.4f} | {against_code:.4f} |")
    lines.append("")
    lines.append(f"Worst against DC: {worst_dc[0]:.4f} LSB at sample {worst_dc[1]} (code {rows[worst_dc[1]][0]})")
    lines.append(f"Worst against code x IREF/8: {worst_code[0]:.4f} LSB at sample {worst_code[1]} (code {rows[worst_code[1]][0]})")
    if steps:
        bands = sorted({band for value in steps.values() for band in value})
        lines += ["", "| Large step | " + " | ".join(f"to {BAND_NAMES.get(band, band)} LSB (ns)" for band in bands) + " |",
                  "|---|" + "---|" * len(bands)]
        for (index, before, code), value in sorted(steps.items()):
            cells = []
            for band in bands:
                settle = value[band]
                cells.append(f"{settle['ns']:.1f}" if settle["settled"] else f"not within by {settle['ns']:.1f}")
            lines.append(f"| {before} to {code} (sample {index}) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        raise TableError("usage: dac_table.py RUN_LOG (the dac bench's command.log)")
    path = Path(argv[0])
    if not path.is_file():
        raise TableError(f"{path} is missing; run the dac bench first")
    text = path.read_text()
    print(table(read_samples(text, SEQUENCES["dac"]), read_steps(text)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        sys.exit(f"dac_table: {error}")
