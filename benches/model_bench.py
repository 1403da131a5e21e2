#!/usr/bin/env python3
"""Model bench: block simulations at the run's corner, then the model built on them against the array."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))
import shirova_model as model  # noqa: E402
from dac import simulate  # noqa: E402
from fullscale_post import sweep_figures  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from unit_mismatch_post import unit_spread  # noqa: E402

PERTURBATION = 1e-3
WIRE_TEST_CURRENT = 1e-3
WIRES = {"vss_rail": "RAIL_VSS", "vss_spine": "SPINE_VSS", "sum_rail": "RAIL_SIGNAL", "sum_spine": "SPINE_SIGNAL"}
AGREEMENT_CODES = list(range(0, model.CODES, 16)) + [model.FULL_SCALE]
DRAW_SEED = 1

# code steps of the transient, each held for two update periods
STEP_CODES = [127, 128, 127]
STEP_HOLD = 2e-6
LINE_EDGE = 1e-9
SAMPLE_BEFORE = 50e-9
SETTLED_WINDOW = 100e-9


def printed(log, names):
    """{name: value} of ngspice print lines, where every name must appear once."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        if name in names:
            try:
                number = float(value)
            except ValueError:
                number = float("nan")
            if not numpy.isfinite(number):
                raise MeasureError(f"{name} is not a number: {value!r}")
            found.setdefault(name, []).append(number)
    missing = [name for name in names if len(found.get(name, [])) != 1]
    if missing:
        raise MeasureError(f"no single value printed for {', '.join(missing)}")
    return {name: values[0] for name, values in found.items()}


def control(lines):
    return [".control", "set num_threads=1", "set numdgt=15", *lines, ".endc"]


def wire_pieces():
    """A test resistor of each of the array's wire geometries, fed from a current source."""
    lines = []
    for name, constant in WIRES.items():
        layer, width, length = getattr(model.gen_array, constant)
        lines += [f"Rpiece_{name} piece_{name} 0 sky130_fd_pr__res_generic_{layer} W={width} L={length}",
                  f"Ipiece_{name} 0 piece_{name} {WIRE_TEST_CURRENT}"]
    return lines


def switch_copies():
    """A switch of each group's width from the drain level, carrying as many times the cell's current as the group has units."""
    lines = []
    for size in sorted(set(model.WEIGHTS)):
        width = model.gen_array.SWITCH_W_PER_UNIT * size
        lines += [f"Xswitch{size} level vdd switch{size} 0 sky130_fd_pr__nfet_01v8 L={model.gen_array.SWITCH_L} "
                  f"W={width:g} nf=1 ad={width * 0.29:g} as={width * 0.29:g} pd={2 * (width + 0.29):g} "
                  f"ps={2 * (width + 0.29):g} nrd={0.29 / width:g} nrs={0.29 / width:g} sa=0 sb=0 sd=0 mult=1 m=1",
                  f"Fswitch{size} switch{size} 0 vprobe {size}"]
    return lines


def unit_cell(run):
    """The nominal unit, its slopes from central differences, the switch drops and the wire pieces."""
    steps = []
    for source in ("vreference", "vsource", "vdrain"):
        for sign, tag in ((1, "up"), (-1, "down")):
            steps += [f"alter {source} dc={sign * PERTURBATION}", "op", f"let {source}_{tag} = i(vprobe)",
                      f"print {source}_{tag}"]
        steps.append(f"alter {source} dc=0")
    wires = [f"let {name}_ohm = v(piece_{name}) / {WIRE_TEST_CURRENT}" for name in WIRES]
    sizes = sorted(set(model.WEIGHTS))
    drops = [f"let drop{size} = v(level) - v(switch{size})" for size in sizes]
    lines = control(["save all", "op", "let unit = i(vprobe)", "let switch_drop = v(level) - v(xunit.drain)",
                     "print unit switch_drop", *wires, *[f"print {name}_ohm" for name in WIRES],
                     *drops, *[f"print drop{size}" for size in sizes], *steps])
    log = run("model_unit.sp", "model_unit", switch_copies() + wire_pieces() + lines)
    names = ["unit", "switch_drop"] + [f"{name}_ohm" for name in WIRES] + [f"drop{size}" for size in sizes] + [
        f"{source}_{tag}" for source in ("vreference", "vsource", "vdrain") for tag in ("up", "down")]
    values = printed(log, names)

    def slope(source):
        return (values[f"{source}_up"] - values[f"{source}_down"]) / (2 * PERTURBATION)

    cell = model.UnitCell(values["unit"], slope("vreference"), slope("vsource"), slope("vdrain"), values["switch_drop"])
    wiring = model.Wiring(**{name: values[f"{name}_ohm"] for name in WIRES})
    return cell, wiring, {size: values[f"drop{size}"] for size in sizes}


def unit_sigma(run, folder):
    run("unit_mismatch.sp", "unit_mismatch")
    table = read_wrdata(folder / "unit_mismatch.dat", 2)
    spread, _ = unit_spread(table[:, 0], table[:, 1])
    return spread / 100


def output_curve(run, folder, supply):
    """Full-scale sweep over the pin window, then again ten times tighter for its resolution."""
    top = supply - model.HEADROOM
    sweep = [f"dc vpin {model.WINDOW_LOW} {top:.6f} 0.05", "let sunk = -i(vpin)"]
    run("model_array.sp", "model_sweep", control(
        ["save i(vpin)", "alter vcode dc=255", *sweep, "wrdata model_sweep.dat sunk",
         "option reltol=1e-8 abstol=1e-16 vntol=1e-11", *sweep, "wrdata model_sweep_tight.dat sunk"]))
    base = read_wrdata(folder / "model_sweep.dat", 2)
    tight = read_wrdata(folder / "model_sweep_tight.dat", 2)
    if base.shape != tight.shape or numpy.any(base[:, 0] != tight[:, 0]):
        raise MeasureError("the base and tight sweeps differ in their voltages")
    figures = sweep_figures(tight[:, 0], base[:, 1], tight[:, 1], supply)
    return model.OutputCurve(tight[:, 0], tight[:, 1]), figures


def array_currents(run, folder, pins):
    """{pin: {code: current}} of the nominal transistor array at the agreement codes."""
    lines = ["save i(vpin)"]
    for index, pin in enumerate(pins):
        lines += [f"alter vpin dc={pin:.6f}",
                  "dc vcode 0 240 16", "let sunk = -i(vpin)", f"wrdata model_codes_{index}.dat sunk",
                  "dc vcode 254 255 1", "let sunk = -i(vpin)", f"wrdata model_full_{index}.dat sunk"]
    run("model_array.sp", "model_codes", control(lines))
    found = {}
    for index, pin in enumerate(pins):
        # the second sweep starts at 254 only because wrdata needs two points
        table = numpy.vstack([read_wrdata(folder / f"model_codes_{index}.dat", 2),
                              read_wrdata(folder / f"model_full_{index}.dat", 2)[-1:]])
        codes = numpy.rint(table[:, 0]).astype(int)
        if list(codes) != AGREEMENT_CODES or numpy.any(numpy.abs(table[:, 0] - codes) > 1e-6):
            raise MeasureError(f"the array sweep at {pin} V ran over codes {list(codes)}")
        found[pin] = dict(zip(AGREEMENT_CODES, table[:, 1]))
    return found


def line_sources(supply):
    """PWL register lines for STEP_CODES with real edges, each through a register output's resistance."""
    lines = []
    states = [model.STATES[code] for code in STEP_CODES]
    for line in range(model.WEIGHTS.size):
        points = [(0.0, states[0][line])]
        for index in range(1, len(STEP_CODES)):
            start = index * STEP_HOLD
            points += [(start, states[index - 1][line]), (start + LINE_EDGE, states[index][line])]
        wave = " ".join(f"{time:.4g} {supply * level:.4g}" for time, level in points)
        lines += [f"Vline{line} line{line} 0 PWL({wave})", f"Rline{line} line{line} l{line} 1k"]
    # no step reaches code 0
    return lines + ["Vzero linez 0 0", "Rzero linez zero 1k"]


def transitions(run, folder, supply):
    """(glitch charge of each step in C, worst settling residue at the sample point in LSB)."""
    stop = len(STEP_CODES) * STEP_HOLD
    run("model_step.sp", "model_step", line_sources(supply) + control(
        ["save i(vmeas)", f"tran 0.5n {stop:.4g}", "wrdata model_step.dat i(vmeas)"]))
    wave = read_wrdata(folder / "model_step.dat", 2)
    time, current = wave[:, 0], wave[:, 1]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the transient stopped at {time[-1]:.3g} s")
    charges, residues = [], []
    for index in range(1, len(STEP_CODES)):
        edge = index * STEP_HOLD
        end = edge + STEP_HOLD
        tail = (time >= end - SETTLED_WINDOW) & (time <= end)
        if numpy.count_nonzero(tail) < 2:
            raise MeasureError(f"the transient has no points in the {SETTLED_WINDOW * 1e9:g} ns before {end:.3g} s")
        settled = numpy.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0])
        period = (time >= edge) & (time <= edge + 1 / model.SAMPLE_RATE)
        charges.append(numpy.trapezoid(current[period] - settled, time[period]))
        sample = numpy.interp(edge + 1 / model.SAMPLE_RATE - SAMPLE_BEFORE, time, current)
        residues.append(abs(sample - settled) / model.LSB)
    return charges, max(residues)


def agreement(prediction, measured):
    """Largest |prediction - measured| in LSB over the codes and its code."""
    errors = {code: abs(prediction(code) - current) / model.LSB for code, current in measured.items()}
    code = max(errors, key=errors.get)
    return errors[code], code


def evaluate(dac, measured, supply):
    """The model's figures: agreement with the array at each pin level, INL and DNL at 3 sigma, SFDR."""
    pins = {"agree": model.PIN_NOMINAL, "agree_low": model.WINDOW_LOW, "agree_high": supply - model.HEADROOM}
    figures = {}
    for name, pin in pins.items():
        if pin not in measured or sorted(measured[pin]) != AGREEMENT_CODES:
            raise MeasureError(f"the array currents at {pin} V do not cover codes {AGREEMENT_CODES}")
        figures[f"{name}_lsb"], figures[f"{name}_code"] = agreement(lambda code: dac.predict(code, pin), measured[pin])
    figures["fullscale_model_ua"] = dac.predict(model.FULL_SCALE) * 1e6
    figures["fullscale_array_ua"] = measured[model.PIN_NOMINAL][model.FULL_SCALE] * 1e6

    transfers = dac.window(supply)
    figures["inl_3sigma_lsb"], worst_inl = model.inl_3sigma(transfers, dac.sigma)
    figures["dnl_3sigma_lsb"], worst_dnl = model.dnl_3sigma(transfers, dac.sigma)
    figures["inl_systematic_lsb"], _ = model.worst(
        {name: float(numpy.abs(model.inl(currents)).max()) for name, currents in transfers.items()})

    nominal = model.sine_record(transfers["load line"], dac.glitch)
    drawn = model.sine_record(dac.transfer_on_load(dac.draw(DRAW_SEED)), dac.glitch)
    figures["sfdr_nominal_dbc"] = model.sfdr_dbc(nominal)
    figures["sfdr_mismatch_dbc"] = model.sfdr_dbc(drawn)
    figures["sfdr_dbc"] = min(figures["sfdr_nominal_dbc"], figures["sfdr_mismatch_dbc"])
    figures["sfdr_frequency_hz"] = model.SINE_HZ
    figures["sinad_db"] = model.sinad_db(drawn)
    return figures, code_lines(transfers[worst_inl], transfers[worst_dnl], dac.sigma)


def code_lines(inl_transfer, dnl_transfer, sigma):
    """INL and DNL of every code with each code's own sigma, for the datasheet's linearity curve."""
    lines = []
    for code, (value, spread) in enumerate(zip(model.inl(inl_transfer), model.inl_sigma(sigma))):
        lines += [f"code_{code:03d}_inl_lsb = {value:.6g}", f"code_{code:03d}_inl_sigma_lsb = {spread:.6g}"]
    for code, (value, spread) in enumerate(zip(model.dnl(dnl_transfer), model.dnl_sigma(sigma)), start=1):
        lines += [f"code_{code:03d}_dnl_lsb = {value:.6g}", f"code_{code:03d}_dnl_sigma_lsb = {spread:.6g}"]
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])

    def run(deck, name, extra=()):
        return simulate(deck, folder, header, netlist, name, list(extra))

    # block simulations at this corner
    cell, wiring, switch_drops = unit_cell(run)
    sigma = unit_sigma(run, folder)

    # The full-scale curve and the nominal array's code sweeps (which the model never reads) take
    # minutes each on the extracted array, so they run side by side, one ngspice thread each.
    pins = [model.PIN_NOMINAL, model.WINDOW_LOW, supply - model.HEADROOM]
    with ThreadPoolExecutor(max_workers=2) as pool:
        curve = pool.submit(output_curve, run, folder, supply)
        array = pool.submit(lambda: (transitions(run, folder, supply), array_currents(run, folder, pins)))
        output, sweep = curve.result()
        ((charge_up, charge_down), residue), measured = array.result()
    glitch = model.Glitch.from_carry(charge_up, charge_down)

    dac = model.Model(cell, wiring, output=output, glitch=glitch, sigma=sigma, switch_drops=switch_drops)
    figures, curves = evaluate(dac, measured, supply)
    figures.update({
        "unit_ua": cell.current * 1e6,
        "unit_sigma_pct": sigma * 100,
        "reference_slope_ua_per_mv": cell.reference_slope * 1e3,
        "source_slope_ua_per_mv": cell.source_slope * 1e3,
        "drain_slope_na_per_mv": cell.drain_slope * 1e6,
        "switch_drop_mv": cell.switch_drop * 1e3,
        "segment_switch_drop_mv": switch_drops[model.SEGMENT_UNITS] * 1e3,
        "rout_mohm": sweep["rout_mohm"],
        "rout_is_lower_bound": sweep["rout_is_lower_bound"],
        "glitch_up_fc": charge_up * 1e15,
        "glitch_down_fc": charge_down * 1e15,
        "settle_residue_lsb": residue,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(curves))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
