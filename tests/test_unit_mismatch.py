"""Known answers for the unit mismatch figures, and the draw's dependence on the seed."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from measure import MeasureError  # noqa: E402
from unit_mismatch_post import COUNT, unit_spread  # noqa: E402

INDEX = numpy.arange(COUNT)
# alternating +-1 has a sample sigma of sqrt(64/63)
PATTERN = numpy.where(INDEX % 2 == 0, 1.0, -1.0)
PATTERN_SIGMA = numpy.sqrt(COUNT / (COUNT - 1))


def test_a_one_percent_spread_reads_as_such():
    spread, mean = unit_spread(INDEX, 1e-6 * (1 + 0.01 * PATTERN))
    assert spread == pytest.approx(PATTERN_SIGMA, rel=1e-9)
    assert mean == pytest.approx(1e-6, rel=1e-12)


def test_the_spread_is_taken_about_the_mean_not_the_nominal_unit():
    # every unit 20 % high shifts the mean only
    spread, mean = unit_spread(INDEX, 1.2e-6 + 1e-8 * PATTERN)
    assert spread == pytest.approx(100 * 1e-8 * PATTERN_SIGMA / 1.2e-6, rel=1e-9)
    assert mean == pytest.approx(1.2e-6, rel=1e-12)


def test_order_of_the_units_does_not_matter():
    currents = 1e-6 * (1 + 0.004 * numpy.sin(INDEX))
    forward, _ = unit_spread(INDEX, currents)
    backward, _ = unit_spread(INDEX, currents[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


@pytest.mark.parametrize("currents", [
    -1e-6 * (1 + 0.01 * PATTERN),          # probes the wrong way round
    2.5e-6 * (1 + 0.01 * PATTERN),         # more than twice a unit
    0.4e-6 * (1 + 0.01 * PATTERN),         # less than half a unit
    numpy.full(COUNT, 1e-6),               # mismatch off
])
def test_implausible_currents_are_refused(currents):
    with pytest.raises(MeasureError):
        unit_spread(INDEX, currents)


def test_a_missing_or_shuffled_unit_is_refused():
    currents = 1e-6 * (1 + 0.01 * PATTERN)
    with pytest.raises(MeasureError):
        unit_spread(INDEX[:-1], currents[:-1])
    with pytest.raises(MeasureError):
        unit_spread(INDEX[::-1], currents)


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "unit_mismatch_post.py")], cwd=folder,
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_post_prints_the_spread(tmp_path):
    numpy.savetxt(tmp_path / "unit_mismatch.dat", numpy.column_stack([INDEX, 1e-6 * (1 + 0.01 * PATTERN)]))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert found["unit_sigma_pct"] == pytest.approx(PATTERN_SIGMA, rel=1e-4)
    assert found["unit_mean_ua"] == pytest.approx(1.0, rel=1e-5)


@pytest.mark.parametrize("content", [None, "", "0 1e-6\n1 nan\n", "units: none\n", "0 1e-6 3\n1 1e-6 3\n"])
def test_post_fails_on_a_missing_or_garbled_file(tmp_path, content):
    if content is not None:
        (tmp_path / "unit_mismatch.dat").write_text(content)
    assert run_post(tmp_path).returncode != 0


# The bench itself at tt, built as signoff builds a run: the kit's models, the seed option, the
# cells, the deck, and MC_MM_SWITCH set to 0 again after it.
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
SWITCHES = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


def bench_draw(folder, seed):
    deck = (BENCHES / "unit_mismatch.sp").read_text()
    deck = re.sub(r"^\.include (\S+)", lambda match: f".include {BENCHES / match.group(1)}", deck, flags=re.M)
    title, body = deck.split("\n", 1)
    lines = [title, SWITCHES] + [f".include {PDK / model}" for model in MODELS]
    lines += [f".option seed={seed}", ".temp 27", ".param vdd=1.8"]
    lines += [f".include {ROOT / 'build' / 'xschem' / cell}.spice" for cell in ("shirova_core", "shirova_unit")]
    lines += [body, SWITCHES, ".end"]
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = numpy.loadtxt(folder / "unit_mismatch.dat")
    return unit_spread(table[:, 0], table[:, 1]), table[:, 1]


def test_one_seed_gives_one_draw_and_two_seeds_two(tmp_path):
    for cell in ("shirova_core", "shirova_unit"):
        assert (ROOT / "build" / "xschem" / f"{cell}.spice").exists(), "run make netlist first"
    (spread, _), first = bench_draw(tmp_path / "first", 1)
    _, again = bench_draw(tmp_path / "again", 1)
    _, other = bench_draw(tmp_path / "other", 2)
    assert numpy.array_equal(first, again)
    assert numpy.abs(first - other).max() > 1e-3 * first.mean()
    assert 0.1 < spread < 5
