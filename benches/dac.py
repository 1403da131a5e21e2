#!/usr/bin/env python3
"""Whole-circuit dac sequence against code x IREF/8 and against each code's DC current with ideal register lines."""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
from measure import MeasureError, read_wrdata, sample, settling_before, worst_error  # noqa: E402
from sequences import LARGE_STEPS, SAMPLE_BEFORE, SEQUENCES, changes, edge  # noqa: E402

LSB = 1e-6
BANDS = {"half": 0.5 * LSB, "tenth": 0.1 * LSB}
INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.IGNORECASE)


def expand(path, folder):
    """The deck with the project's own includes read in, $ROOT set, and the logic's image linked here."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines += expand((path.parent / match[1]).resolve(), folder)
            continue
        if "$ROOT" in line:
            image = Path(line.split('"')[1].replace("$ROOT", str(ROOT)))
            if not image.exists():
                raise MeasureError(f"{image} is missing; run make first")
            link = folder / "logic.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(image)
            line = line.replace(line.split('"')[1], "./logic.vvp")
        lines.append(line)
    return lines


def dc_control(codes):
    """One operating point for each code; the register lines follow the voltage of codev."""
    lines = [".control", "set num_threads=1", "save i(vmeas)"]
    for code in codes:
        lines += [f"alter vcode dc = {code}", "op", "let sunk = i(vmeas)", f"echo dc_current {code} $&sunk"]
    return lines + [".endc"]


def simulate(deck, folder, header, netlist, name, control=()):
    body = expand(BENCHES / deck, folder) + list(control)
    text = "\n".join([f"* {name}", f'.include "{header}"', f'.include "{netlist}"', *body[1:], ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|aborted|Timestep too small", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    return done.stdout


def dc_currents(log, codes):
    """{code: current sunk at DC} from the echo lines of the DC deck; every code must be there once."""
    found = {}
    for code, value in re.findall(r"(?m)^dc_current (\d+) (\S+)\s*$", log):
        try:
            found.setdefault(int(code), []).append(float(value))
        except ValueError:
            raise MeasureError(f"the DC current of code {code} is not a number: {value!r}") from None
    missing = [code for code in codes if len(found.get(code, [])) != 1]
    if missing:
        raise MeasureError(f"the DC deck gave no single current for codes {missing}")
    return {code: values[0] for code, values in found.items()}


def evaluate(time, current, sequence, static):
    """The printed figures of the sequence's samples against code x IREF/8 and against static[code]."""
    times = [edge(index + 1) - SAMPLE_BEFORE for index in range(len(sequence))]
    currents = sample(time, current, times)
    lines = []
    for index, (code, value) in enumerate(zip(sequence, currents)):
        lines.append(f"sample{index:02d}_code{code:03d}_ua = {value * 1e6:.4f}")
        lines.append(f"sample{index:02d}_code{code:03d}_dc_ua = {static[code] * 1e6:.4f}")
    error, index = worst_error(currents, [code * LSB for code in sequence], LSB)
    lines += [f"code_error_lsb = {error:.4f}", f"worst_sample = {index}"]
    error, index = worst_error(currents, [static[code] for code in sequence], LSB)
    lines += [f"dc_error_lsb = {error:.4f}", f"worst_dc_sample = {index}"]
    return lines


def large_steps(time, current, sequence, static):
    """Settling of each large step to each band about the new code's DC current, and the worst of each band.

    A step still outside a band at the sampling point prints the time to that point and settled 0.
    """
    steps = [(index, before, code) for index, before, code in changes(sequence) if (before, code) in LARGE_STEPS]
    if not steps:
        raise MeasureError("the sequence holds none of the large steps")
    lines, worst = [], {}
    for index, before, code in steps:
        start, end = edge(index), edge(index + 1) - SAMPLE_BEFORE
        name = f"large{index:02d}_{before:03d}_to_{code:03d}"
        for band, width in BANDS.items():
            settle, settled = settling_before(time, current, start, end, static[code], width)
            lines.append(f"{name}_{band}_lsb_ns = {settle * 1e9:.2f}")
            lines.append(f"{name}_{band}_lsb_settled = {int(settled)}")
            # an unsettled step is worse than any settled one
            key = (not settled, settle)
            if band not in worst or key > worst[band][0]:
                worst[band] = (key, index)
    for band, ((unsettled, settle), index) in worst.items():
        lines.append(f"large_step_{band}_lsb_ns = {settle * 1e9:.2f}")
        lines.append(f"large_step_{band}_lsb_settled = {int(not unsettled)}")
        lines.append(f"worst_large_step_{band}_lsb = {index}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    sequence = SEQUENCES["dac"]
    codes = sorted(set(sequence))
    simulate("dac.sp", folder, header, netlist, "dac_transient")
    log = simulate("dac_dc.sp", folder, header, netlist, "dac_dc", dc_control(codes))
    wave = read_wrdata(folder / "dac.dat", 2)
    static = dc_currents(log, codes)
    print("\n".join(evaluate(wave[:, 0], wave[:, 1], sequence, static)))
    print("\n".join(large_steps(wave[:, 0], wave[:, 1], sequence, static)))

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"dac: {error}")
