import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
EDGE = 1e-9
PERIOD = 1e-6
VVP_PATH = "$ROOT/build/logic/shirova_logic.vvp"

# Code on the inputs from 0.1 us into each period, rising clock edges at
# 0.5 us. Reset is held from time 0 to 1.2 us and again from 13.7 to 15.2 us.
# The stub's READY, the register's en, is low from time 0 to 0.3 us and from
# 23.7 to 25.2 us, while the top's EN pin stays high. Each release is followed
# by the wake count, during which the codes keep changing.
CODES = [0xFF, 0xFF, 0x00, 0x01, 0x10, 0x80, 0x7F, 0xA5, 0xFF, 0x00, 0x01, 0x10, 0x80, 0x7F,
         0xA5, 0x5A, 0xC3, 0x3C, 0x96, 0x69, 0x81, 0x18, 0xC3, 0x3C,
         0x96, 0x69, 0x81, 0x18, 0xE7, 0x42, 0x24, 0xFF, 0x01, 0x5A, 0x81]
RESET = [(0, 0), (1.2e-6, 0), (1.2e-6 + EDGE, VDD), (13.7e-6, VDD), (13.7e-6 + EDGE, 0),
         (15.2e-6, 0), (15.2e-6 + EDGE, VDD)]
READY = [(0, 0), (0.3e-6, 0), (0.3e-6 + EDGE, VDD), (23.7e-6, VDD), (23.7e-6 + EDGE, 0),
         (25.2e-6, 0), (25.2e-6 + EDGE, VDD)]
END = 35.3e-6

# Edge in us: code and sleep line just before it, then just after it. The
# count holds code 0 on the edges listed apart.
HELD = {0.5: (0, 1, 0, 0), 8.5: (0, 0, 0xFF, 0), 9.5: (0xFF, 0, 0x00, 0), 10.5: (0x00, 0, 0x01, 0),
        11.5: (0x01, 0, 0x10, 0), 12.5: (0x10, 0, 0x80, 0), 13.5: (0x80, 0, 0x7F, 0), 14.5: (0, 0, 0, 0),
        22.5: (0, 0, 0xC3, 0), 23.5: (0xC3, 0, 0x3C, 0), 24.5: (0, 1, 0, 1), 25.5: (0, 1, 0, 0),
        33.5: (0, 0, 0x5A, 0), 34.5: (0x5A, 0, 0x81, 0)}
COUNTING = [1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 15.5, 16.5, 17.5, 18.5, 19.5, 20.5, 21.5,
            26.5, 27.5, 28.5, 29.5, 30.5, 31.5, 32.5]
HELD.update({edge: (0, 0, 0, 0) for edge in COUNTING})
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


class WaveError(Exception):
    pass


def read_waves(path, names, end):
    """Time and each signal from wrdata's columns, which pair a time with every vector."""
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveError(f"no waves: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise WaveError(f"line {number} has {len(fields)} columns, not {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"line {number} is not numbers: {line!r}") from None
    if not rows or rows[-1][0] < end - 0.1e-6:
        raise WaveError(f"the waves end before {end} s")
    time = [row[0] for row in rows]
    return time, {name: [row[2 * i + 1] for row in rows] for i, name in enumerate(names)}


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

    return read_waves(work / "waves.txt", ["clk", "rst_n", "ready"] + NAMES, END)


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


def rising_edges(waves, name, start, stop):
    time, signals = waves
    values = signals[name]
    return sum(1 for i in range(len(time) - 1)
               if start <= time[i] < stop and values[i] < VDD / 2 <= values[i + 1])


# wave reader and its measures on short known waves

def test_read_waves_known_answer():
    time, signals = read_waves(CASES / "cosim_waves_clean.txt", ["clk", "zero"], 4e-6)
    assert time == [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert signals["clk"] == [0.0, 1.8, 0.0, 1.8, 1.8]
    assert signals["zero"] == [1.8, 1.8, 1.8, 0.0, 0.0]


def test_measures_on_known_waves():
    waves = read_waves(CASES / "cosim_waves_clean.txt", ["clk", "zero"], 4e-6)
    assert crossing(waves, "clk", 0.9, 0, True) == pytest.approx(0.5e-6)
    assert crossing(waves, "clk", 0.9, 0, False) == pytest.approx(1.5e-6)
    assert crossing(waves, "zero", 0.9, 0, False) == pytest.approx(2.5e-6)
    assert rising_edges(waves, "clk", 0, 4e-6) == 2
    assert rising_edges(waves, "clk", 1e-6, 4e-6) == 1
    with pytest.raises(AssertionError):
        crossing(waves, "zero", 0.9, 0, True)


@pytest.mark.parametrize("case", ["cosim_waves_garbled.txt", "cosim_waves_short_row.txt",
                                  "cosim_waves_early_end.txt", "cosim_waves_absent.txt"])
def test_read_waves_rejects_bad_input(case):
    with pytest.raises(WaveError):
        read_waves(CASES / case, ["clk", "zero"], 4e-6)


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
    assert sample(waves, 13.7e-6 - 5e-9) == expected(0x7F)
    assert sample(waves, 13.7e-6 + 20e-9) == expected(0)


def test_ready_falling_between_edges_clears_at_once(waves):
    assert sample(waves, 23.7e-6 - 5e-9) == expected(0x3C)
    assert sample(waves, 23.7e-6 + 20e-9) == expected(0, 1)


def test_ready_rising_waits_for_the_edge(waves):
    assert sample(waves, 25.2e-6 + 20e-9) == expected(0, 1)
    assert sample(waves, 25.5e-6 - 5e-9) == expected(0, 1)


# Code 0 all through each count, sampled every 50 ns while the codes change
@pytest.mark.parametrize("start, stop", [(1.2e-6, 8.5e-6), (15.2e-6, 22.5e-6), (25.5e-6, 33.5e-6)])
def test_count_holds_code_zero(waves, start, stop):
    steps = round((stop - start) / 50e-9)
    for step in range(1, steps):
        assert sample(waves, start + step * 50e-9) == expected(0), f"at {start + step * 50e-9:.3g} s"


# The first code after a reset loads on the eighth rising edge after the
# release, and after READY rises on the ninth.
@pytest.mark.parametrize("name, release, edges", [("rst_n", 1.2e-6, 8), ("rst_n", 15.2e-6, 8),
                                                  ("ready", 25.2e-6, 9)])
def test_first_code_loads_after_the_count(waves, name, release, edges):
    released = crossing(waves, name, VDD / 2, release - 10e-9, True)
    loaded = crossing(waves, "ZERO", VDD / 2, released, False)
    assert rising_edges(waves, "clk", released, loaded) == edges


def edge_times(waves, name, after, rising):
    low, high = 0.1 * VDD, 0.9 * VDD
    start = crossing(waves, name, low if rising else high, after, rising)
    middle = crossing(waves, name, VDD / 2, after, rising)
    end = crossing(waves, name, high if rising else low, after, rising)
    return start, middle, end


@pytest.mark.parametrize("name, edge, rising", [("L0", 8.5e-6, True), ("L0", 9.5e-6, False),
                                                ("ZERO", 9.5e-6, True), ("ZERO", 8.5e-6, False),
                                                ("SLEEP", 25.5e-6, False), ("SLEEP", 0.5e-6, False)])
def test_lines_have_real_edges(waves, name, edge, rising):
    clock = crossing(waves, "clk", VDD / 2, edge - 10e-9, True)
    start, middle, end = edge_times(waves, name, edge - 10e-9, rising)
    assert 0.6e-9 < end - start < 1.0e-9
    assert 0.5e-9 < middle - clock < 3e-9


# The register's en comes from READY through an input bridge, with no clock.
@pytest.mark.parametrize("name, rising", [("SLEEP", True), ("ZERO", True), ("L0", False)])
def test_ready_falling_moves_the_lines_without_a_clock(waves, name, rising):
    ready = crossing(waves, "ready", VDD / 2, 23.7e-6 - 10e-9, False)
    start, middle, end = edge_times(waves, name, 23.7e-6 - 10e-9, rising)
    assert 0.6e-9 < end - start < 1.0e-9
    assert 0.5e-9 < middle - ready < 3e-9
