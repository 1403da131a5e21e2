#!/usr/bin/env python3
"""Typical curves of the datasheet, drawn from signoff sim runs that this script starts."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from dac_table import TableError, read_samples  # noqa: E402
from measure import MeasureError, phase_margin, read_wrdata  # noqa: E402
from sequences import SAMPLE_BEFORE, SEQUENCES, edge, stop_time  # noqa: E402

CONFIG = "signoff/shirova.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LSB = 1e-6
PIN_NOMINAL = 1.2
NOISE_HZ = 1e4
LOOP_CODES = (1, 16, 255)
FINAL_WINDOW = 400e-9

# bench and the settings of its run
RUNS = {
    "fullscale": [],
    "loop": ["--at", "code=" + ",".join(str(code) for code in LOOP_CODES), "--at", "pin_high=0,1"],
    "noise": [],
    "step": [],
    "dac": [],
    "model": [],
}

# The model bench prints code_NNN_inl_lsb and code_NNN_inl_sigma_lsb for codes 0 to 255, and the
# same for dnl for codes 1 to 255, where sigma is that code's own from unit mismatch.
MODEL_LINE = re.compile(r"^code_(\d{3})_(inl|dnl)(_sigma)?_lsb = (\S+)$")
LOOP_FOLDER = re.compile(r"^(?P<corner>.+)_code_(?P<code>[0-9.]+)_pin_high_(?P<pin>[0-9.]+)$")


class PlotError(Exception):
    pass


# runs

def simulate(bench, runs):
    """One signoff sim of the bench at the three corners, two runs at a time with one core each."""
    out = runs / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), *RUNS[bench],
               "-j", "2", "--out", str(out)]
    log = runs / f"{bench}.log"
    print(" ".join(command), flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise PlotError(f"signoff sim of {bench} exited with {done.returncode}; see {log}")


def corner_folder(runs, bench, corner):
    folder = runs / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no {bench} run at {corner} in {runs / bench}; run it first")
    return folder


def loop_folders(runs):
    """{(corner, code, pin_high): folder} of the loop runs, which signoff names by their settings."""
    base = runs / "loop" / "spec" / "loop"
    found = {}
    for folder in sorted(base.glob("*")) if base.is_dir() else []:
        match = LOOP_FOLDER.match(folder.name)
        if match:
            key = (match["corner"], int(float(match["code"])), int(float(match["pin"])))
            found[key] = folder
    missing = [(corner, code, pin) for corner in CORNERS for code in LOOP_CODES for pin in (0, 1)
               if (corner, code, pin) not in found]
    if missing:
        raise PlotError(f"no loop run for {missing} in {base}")
    return found


# measurements

def sweep_slope(voltage, current):
    """(conductance in A/V, current at PIN_NOMINAL) of a least-squares line through a DC sweep."""
    voltage = numpy.asarray(voltage, float)
    current = numpy.asarray(current, float)
    if voltage.size < 3 or voltage.size != current.size:
        raise PlotError("a sweep needs three or more points of voltage and current")
    if not (numpy.all(numpy.isfinite(voltage)) and numpy.all(numpy.isfinite(current))):
        raise PlotError("the sweep holds a value that is not a number")
    if numpy.any(numpy.diff(voltage) <= 0):
        raise PlotError("the sweep voltage does not rise")
    if not voltage[0] <= PIN_NOMINAL <= voltage[-1]:
        raise PlotError(f"the sweep does not reach {PIN_NOMINAL} V")
    slope, offset = numpy.polyfit(voltage - PIN_NOMINAL, current, 1)
    return float(slope), float(offset)


def read_linearity(text):
    """(INL, its sigma, DNL, its sigma) in LSB from the model bench's output, INL over codes 0 to 255 and DNL over 1 to 255."""
    found = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match:
            continue
        key = (match[2], bool(match[3]), int(match[1]))
        if key in found:
            raise PlotError(f"{line.split('=')[0].strip()} is printed twice")
        try:
            value = float(match[4])
        except ValueError:
            raise PlotError(f"{line.strip()} is not a number") from None
        if not numpy.isfinite(value) or (key[1] and value < 0):
            raise PlotError(f"{line.strip()} is not a valid figure")
        found[key] = value
    codes = {"inl": range(256), "dnl": range(1, 256)}
    arrays = []
    for kind in ("inl", "dnl"):
        for sigma in (False, True):
            missing = [code for code in codes[kind] if (kind, sigma, code) not in found]
            if missing:
                name = f"{kind}{'_sigma' if sigma else ''}"
                raise PlotError(f"the model's output has no {name} for {len(missing)} codes, first {missing[0]}")
            arrays.append(numpy.array([found[kind, sigma, code] for code in codes[kind]]))
    return tuple(arrays)


def step_trace(time, current, start, final, span):
    """(time after start in ns, distance from final in LSB) over span seconds from start."""
    time = numpy.asarray(time, float)
    if not time[0] <= start < start + span <= time[-1]:
        raise PlotError(f"the waveform does not cover {start:g} s to {start + span:g} s")
    inside = (time >= start) & (time <= start + span)
    return (time[inside] - start) * 1e9, (numpy.asarray(current, float)[inside] - final) / LSB


def dc_current(log, index):
    """The DC current of sample index, as the dac bench printed it."""
    try:
        return read_samples(log.read_text(), SEQUENCES["dac"])[index][2] * 1e-6
    except (OSError, TableError) as error:
        raise PlotError(f"{log}: {error}") from None


# figures

def figure(height=3.2, columns=1, rows=1, width=6.4):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(rows, columns, figsize=(width, height), squeeze=False)


def save(fig, name, source):
    from matplotlib import pyplot
    path = ROOT / "doc" / f"{name}.png"
    fig.tight_layout()
    # PNG text chunks say what made the picture, since it has no first line of its own
    fig.savefig(path, dpi=100, metadata={"Title": name, "Description": f"Generated by doc/plots.py from {source}",
                                         "Software": None})
    pyplot.close(fig)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def plot_fullscale(runs):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        table = read_wrdata(corner_folder(runs, "fullscale", corner) / "fullscale.dat", 2)
        voltage, current = table[:, 0], table[:, 1]
        slope, nominal = sweep_slope(voltage, current)
        change = current.max() - current.min()
        resistance = f"{1 / slope / 1e9:.0f} GOhm" if slope else "no slope"
        print(f"fullscale {corner}: {nominal * 1e6:.3f} uA at {PIN_NOMINAL} V, change {change * 1e12:.1f} pA, "
              f"slope {slope * 1e12:.2f} pA/V, rout {resistance}")
        axis.plot(voltage, (current - nominal) * 1e12, color=COLOURS[corner],
                  label=f"{corner}, {nominal * 1e6:.2f} uA at {PIN_NOMINAL} V")
    axis.set_xlabel("IOUT (V)")
    axis.set_ylabel("I(IOUT) - I(1.2 V) (pA)")
    axis.set_title("Code 255, change over the pin window (1 LSB = 1 uA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "fullscale", "the fullscale bench at tt, ss_cold and ff_hot")


def plot_step_127_128(runs):
    index = SEQUENCES["step"].index(128)
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        table = read_wrdata(corner_folder(runs, "step", corner) / "step.dat", 2)
        end = stop_time("step")
        final = float(numpy.mean(table[(table[:, 0] >= end - FINAL_WINDOW) & (table[:, 0] <= end), 1]))
        time, error = step_trace(table[:, 0], table[:, 1], edge(index) - 10e-9, final, 70e-9)
        axis.plot(time - 10, error, color=COLOURS[corner], label=corner)
    for level in (-0.5, 0.5):
        axis.axhline(level, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time after the clock edge (ns)")
    axis.set_ylabel("I(IOUT) - final (LSB)")
    axis.set_title("Code 127 to 128 into 3 kOhm and 10 pF")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "step_127_128", "the step bench at tt, ss_cold and ff_hot")


def plot_step_1_255(runs):
    sequence = SEQUENCES["dac"]
    index = next(k for k in range(1, len(sequence)) if sequence[k - 1:k + 1] == [1, 255])
    span = edge(index + 1) - edge(index)
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        folder = corner_folder(runs, "dac", corner)
        table = read_wrdata(folder / "dac.dat", 2)
        final = dc_current(folder / "command.log", index)
        time, error = step_trace(table[:, 0], table[:, 1], edge(index), final, span)
        axis.plot(time, error, color=COLOURS[corner], label=f"{corner}, {final * 1e6:.2f} uA at DC")
    for level in (-0.5, 0.5):
        axis.axhline(level, color="grey", linestyle=":", linewidth=1)
    axis.axvline((span - SAMPLE_BEFORE) * 1e9, color="black", linestyle="--", linewidth=1)
    axis.set_yscale("symlog", linthresh=1)
    axis.set_xlabel("time after the clock edge (ns)")
    axis.set_ylabel("I(IOUT) - DC current of 255 (LSB)")
    axis.set_title(f"Code 1 to 255 into 3 kOhm and 10 pF (dac sample {index})")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "step_1_255", "the dac bench at tt, ss_cold and ff_hot")


def plot_loop(runs):
    folders = loop_folders(runs)
    fig, axes = figure(height=5.0, columns=len(CORNERS), rows=2, width=9.6)
    styles = {1: "tab:orange", 16: "tab:purple", 255: "tab:green"}
    for column, corner in enumerate(CORNERS):
        magnitude_axis, phase_axis = axes[0, column], axes[1, column]
        for code in LOOP_CODES:
            for pin, line in ((0, "-"), (1, "--")):
                table = read_wrdata(folders[corner, code, pin] / "loop.dat", 3)
                frequency, gain = table[:, 0], table[:, 1] + 1j * table[:, 2]
                margin, _, _ = phase_margin(frequency, gain)
                phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
                phase -= 360 * round(phase[0] / 360)
                label = f"code {code}, pin {'high' if pin else 'low'}, PM {margin:.0f} deg"
                magnitude_axis.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), line, color=styles[code],
                                        label=label, linewidth=1)
                phase_axis.semilogx(frequency, phase, line, color=styles[code], linewidth=1)
        magnitude_axis.set_title(corner)
        magnitude_axis.set_ylim(-60, 140)
        phase_axis.set_ylim(-270, 45)
        phase_axis.set_xlabel("frequency (Hz)")
        magnitude_axis.legend(fontsize=6)
        for axis in (magnitude_axis, phase_axis):
            axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    save(fig, "loop", "the loop bench at codes 1, 16 and 255, both pin ends, tt, ss_cold and ff_hot")


def plot_noise(runs):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        table = read_wrdata(corner_folder(runs, "noise", corner) / "noise.dat", 2)
        density = numpy.interp(numpy.log10(NOISE_HZ), numpy.log10(table[:, 0]), table[:, 1])
        axis.loglog(table[:, 0], table[:, 1] * 1e12, color=COLOURS[corner],
                    label=f"{corner}, {density * 1e12:.0f} pA/rtHz at 10 kHz")
    axis.axvline(NOISE_HZ, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output current noise (pA/rtHz)")
    axis.set_title("Code 255, IOUT held at 1.2 V")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(fig, "noise", "the noise bench at tt, ss_cold and ff_hot")


def plot_linearity(runs):
    fig, axes = figure(height=4.8, rows=2)
    for corner in CORNERS:
        log = corner_folder(runs, "model", corner) / "command.log"
        inl, inl_sigma, dnl, dnl_sigma = read_linearity(log.read_text())
        for axis, codes, value, sigma in ((axes[0, 0], numpy.arange(256), inl, inl_sigma),
                                         (axes[1, 0], numpy.arange(1, 256), dnl, dnl_sigma)):
            axis.plot(codes, value, color=COLOURS[corner], linewidth=1, label=corner)
            axis.fill_between(codes, value - 3 * sigma, value + 3 * sigma, color=COLOURS[corner], alpha=0.15)
    for axis, name in ((axes[0, 0], "INL"), (axes[1, 0], "DNL")):
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(alpha=0.3)
    axes[0, 0].set_title("Model, systematic and 3 sigma envelope")
    axes[0, 0].legend(fontsize=8)
    axes[1, 0].set_xlabel("code")
    save(fig, "linearity", "the model bench at tt, ss_cold and ff_hot")


PLOTS = {
    "fullscale": (plot_fullscale, "fullscale"),
    "step_127_128": (plot_step_127_128, "step"),
    "step_1_255": (plot_step_1_255, "dac"),
    "loop": (plot_loop, "loop"),
    "noise": (plot_noise, "noise"),
    "linearity": (plot_linearity, "model"),
}
TRANSISTOR_PLOTS = [name for name in PLOTS if name != "linearity"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)} (default: every one but linearity, which needs the model bench)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots", help="folder of the signoff sim runs")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in --runs")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no such plot: {', '.join(unknown)}")
    args.plots = args.plots or TRANSISTOR_PLOTS
    runs = args.runs.resolve()
    runs.mkdir(parents=True, exist_ok=True)
    try:
        if not args.reuse:
            for bench in dict.fromkeys(PLOTS[name][1] for name in args.plots):
                simulate(bench, runs)
        for name in args.plots:
            PLOTS[name][0](runs)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
