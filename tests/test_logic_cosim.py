import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
EDGE = 1e-9
PERIOD = 1e-6
VVP_PATH = "$ROOT/build/logic/shirova_logic.vvp"

# Code on the inputs from 0.1 us into each period, rising clock edges at
# 0.5 us. Reset is held from time 0 to 1.2 us and again from 6.7 to 8.2 us.
# The stub's READY, the register's en, is low from time 0 to 0.3 us and from
# 10.7 to 12.2 us, while the top's EN pin stays high.
CODES = [0xFF, 0xFF, 0x00, 0x01, 0x10, 0x80, 0x7F, 0xA5, 0x5A, 0xC3, 0x3C, 0x96, 0x69, 0x81]
RESET = [(0, 0), (1.2e-6, 0), (1.2e-6 + EDGE, VDD), (6.7e-6, VDD), (6.7e-6 + EDGE, 0),
         (8.2e-6, 0), (8.2e-6 + EDGE, VDD)]
READY = [(0, 0), (0.3e-6, 0), (0.3e-6 + EDGE, VDD), (10.7e-6, VDD), (10.7e-6 + EDGE, 0),
         (12.2e-6, 0), (12.2e-6 + EDGE, VDD)]
END = 14.3e-6

# edge in us: code and sleep line just before it, then just after it
HELD = {0.5: (0, 1, 0, 0), 1.5: (0, 0, 0xFF, 0), 2.5: (0xFF, 0, 0x00, 0), 3.5: (0x00, 0, 0x01, 0),
        4.5: (0x01, 0, 0x10, 0), 5.5: (0x10, 0, 0x80, 0), 6.5: (0x80, 0, 0x7F, 0), 7.5: (0, 0, 0, 0),
        8.5: (0, 0, 0x5A, 0), 9.5: (0x5A, 0, 0xC3, 0), 10.5: (0xC3, 0, 0x3C, 0), 11.5: (0, 1, 0, 1),
        12.5: (0, 1, 0, 0), 13.5: (0, 0, 0x81, 0)}
NAMES = [f"L{k}" for k in range(19)] + ["ZERO", "SLEEP"]
PORTS = ["VDD", "VSS", "IREF", "IOUT", "EN", "READY"] + [f"L{k}" for k in range(19)] + [
    "ZERO", "SLEEP", "VCAS", "VCASG"]


def stub_analog():
    lines = [".subckt shirova_analog " + " ".join(PORTS)]
    lines += [f"R{name} {name} VSS 100k" for name in NAMES]
    lines += [f"Vready ready_source VSS {pwl(READY)}", "Rready ready_source READY 100", "Ren EN VSS 100k"]
    lines += ["Rout IOUT VSS 10k", "Rref IREF VSS 10k", "Rloop VCAS VCASG 1", ".ends shirova_analog"]
    return "\n".join(lines)


def subcircuit_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt {name} (.*)$", joined, re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"expected one .subckt {name}, found {len(found)}"
    return found[0].split()


def expected(code, sleep=0):
    return [int(code >> 4 > k) for k in range(15)] + [(code >> b) & 1 for b in range(4)] + [int(code == 0), sleep]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"


def code_bit(bit):
    points = [(0, VDD * ((CODES[0] >> bit) & 1))]
    for k, code in enumerate(CODES[1:], start=1):
        level = VDD * ((code >> bit) & 1)
        if level != points[-1][1]:
            start = k * PERIOD + 0.1e-6
            points += [(start, points[-1][1]), (start + EDGE, level)]
    return pwl(points)


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    work = tmp_path_factory.mktemp("cosim")
    image = work / "shirova_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "shirova_logic.sv")], check=True)

    top = (ROOT / "spice" / "shirova.spice").read_text()
    assert top.count(VVP_PATH) == 1
    deck = [
        "* shirova top level with a resistor stand-in for the analog cells",
        f".param vdd={VDD}",
        top.replace(VVP_PATH, str(image)),
        stub_analog(),
        "Vdd vdd 0 {vdd}",
        f"Vclk clk_source 0 PULSE(0 {VDD} 0.5u 1n 1n 0.499u 1u)",
        "Rclk clk_source clk 100",
        f"Vreset reset_source 0 {pwl(RESET)}",
        "Rreset reset_source rst_n 100",
        f"Ven en_source 0 {VDD}",
        "Ren en_source en 100",
    ]
    for bit in range(8):
        deck += [f"Vcode{bit} code{bit}_source 0 {code_bit(bit)}", f"Rcode{bit} code{bit}_source code{bit} 100"]
    deck += [
        "Xdut vdd 0 iref iout clk rst_n en " + " ".join(f"code{bit}" for bit in range(8)) + " shirova",
        ".control",
        f"tran 0.05n {END:g} 0 0.2n",
        "wrdata waves.txt v(clk) v(rst_n) v(xdut.ready) " + " ".join(f"v(xdut.{name.lower()})" for name in NAMES),
        ".endc",
        ".end",
    ]
    (work / "deck.cir").write_text("\n".join(deck) + "\n")
    (work / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    rows = [[float(x) for x in line.split()] for line in (work / "waves.txt").read_text().splitlines() if line.strip()]
    assert rows and rows[-1][0] > END - 0.1e-6
    time = [row[0] for row in rows]
    signals = {name: [row[2 * i + 1] for row in rows] for i, name in enumerate(["clk", "rst_n", "ready"] + NAMES)}
    return time, signals


def sample(waves, at):
    time, signals = waves
    index = next(i for i, t in enumerate(time) if t >= at)
    return [int(signals[name][index] > VDD / 2) for name in NAMES]


def crossing(waves, name, level, after, rising):
    time, signals = waves
    values = signals[name]
    for i in range(len(time) - 1):
        if time[i] < after:
            continue
        if (values[i] < level <= values[i + 1]) if rising else (values[i] > level >= values[i + 1]):
            return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
    raise AssertionError(f"{name} never crosses {level} V after {after} s")


def test_stub_has_the_ports_of_the_analog_cells():
    real = (ROOT / "spice" / "shirova_analog.spice").read_text()
    assert subcircuit_ports(real, "shirova_analog") == PORTS
    assert subcircuit_ports(stub_analog(), "shirova_analog") == PORTS


@pytest.mark.parametrize("edge", sorted(HELD))
def test_lines_follow_one_edge_after_sampling(waves, edge):
    code_before, sleep_before, code_after, sleep_after = HELD[edge]
    assert sample(waves, edge * 1e-6 - 5e-9) == expected(code_before, sleep_before)
    assert sample(waves, edge * 1e-6 + 20e-9) == expected(code_after, sleep_after)


def test_start_in_reset_and_power_down_gives_code_zero_asleep(waves):
    assert sample(waves, 10e-9) == expected(0, 1)


def test_reset_between_edges_clears_at_once(waves):
    assert sample(waves, 6.7e-6 - 5e-9) == expected(0x7F)
    assert sample(waves, 6.7e-6 + 20e-9) == expected(0)


def test_ready_falling_between_edges_clears_at_once(waves):
    assert sample(waves, 10.7e-6 - 5e-9) == expected(0x3C)
    assert sample(waves, 10.7e-6 + 20e-9) == expected(0, 1)


def test_ready_rising_waits_for_the_edge(waves):
    assert sample(waves, 12.2e-6 + 20e-9) == expected(0, 1)
    assert sample(waves, 12.5e-6 - 5e-9) == expected(0, 1)


def edge_times(waves, name, after, rising):
    low, high = 0.1 * VDD, 0.9 * VDD
    start = crossing(waves, name, low if rising else high, after, rising)
    middle = crossing(waves, name, VDD / 2, after, rising)
    end = crossing(waves, name, high if rising else low, after, rising)
    return start, middle, end


@pytest.mark.parametrize("name, edge, rising", [("L0", 1.5e-6, True), ("L0", 2.5e-6, False),
                                                ("ZERO", 2.5e-6, True), ("ZERO", 1.5e-6, False),
                                                ("SLEEP", 12.5e-6, False), ("SLEEP", 0.5e-6, False)])
def test_lines_have_real_edges(waves, name, edge, rising):
    clock = crossing(waves, "clk", VDD / 2, edge - 10e-9, True)
    start, middle, end = edge_times(waves, name, edge - 10e-9, rising)
    assert 0.6e-9 < end - start < 1.0e-9
    assert 0.5e-9 < middle - clock < 3e-9


# The register's en comes from READY through an input bridge, with no clock.
@pytest.mark.parametrize("name, rising", [("SLEEP", True), ("ZERO", True), ("L0", False)])
def test_ready_falling_moves_the_lines_without_a_clock(waves, name, rising):
    ready = crossing(waves, "ready", VDD / 2, 10.7e-6 - 10e-9, False)
    start, middle, end = edge_times(waves, name, 10.7e-6 - 10e-9, rising)
    assert 0.6e-9 < end - start < 1.0e-9
    assert 0.5e-9 < middle - ready < 3e-9
