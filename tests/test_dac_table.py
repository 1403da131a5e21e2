import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_table  # noqa: E402
from sequences import SEQUENCES  # noqa: E402

SEQUENCE = SEQUENCES["dac"]


def log(errors=None, dc_offset=0.0, skip=None):
    """A run log whose every sample reads its code plus errors[index] uA, with DC at code plus dc_offset."""
    errors = errors or {}
    lines = []
    for index, code in enumerate(SEQUENCE):
        if index == skip:
            continue
        lines.append(f"sample{index:02d}_code{code:03d}_ua = {code + errors.get(index, 0.0):.4f}")
        lines.append(f"sample{index:02d}_code{code:03d}_dc_ua = {code + dc_offset:.4f}")
    return "\n".join(lines) + "\n"


def test_known_errors():
    rows = dac_table.read_samples(log({3: 0.25}, dc_offset=0.05), SEQUENCE)
    text = dac_table.table(rows, {})
    assert f"| 3 | {SEQUENCE[3]} | {SEQUENCE[3] + 0.25:.4f} | {SEQUENCE[3] + 0.05:.4f} | 0.2000 | 0.2500 |" in text
    assert "Worst against DC: 0.2000 LSB at sample 3" in text
    assert "Worst against code x IREF/8: 0.2500 LSB at sample 3" in text


@pytest.mark.parametrize("first,second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_in_both_orders(first, second):
    rows = dac_table.read_samples(log({2: first, 5: second}), SEQUENCE)
    text = dac_table.table(rows, {})
    worst = 5 if abs(second) > abs(first) else 2
    assert f"Worst against DC: 0.6000 LSB at sample {worst}" in text


def test_every_sample_is_printed():
    text = dac_table.table(dac_table.read_samples(log(), SEQUENCE), {})
    assert sum(line.startswith("| ") and line[2].isdigit() for line in text.splitlines()) == len(SEQUENCE)


def test_missing_sample_fails():
    with pytest.raises(dac_table.TableError):
        dac_table.read_samples(log(skip=7), SEQUENCE)


def test_garbled_number_fails():
    text = log().replace(f"sample04_code{SEQUENCE[4]:03d}_ua = {SEQUENCE[4]:.4f}", f"sample04_code{SEQUENCE[4]:03d}_ua = nan")
    with pytest.raises(dac_table.TableError):
        dac_table.read_samples(text, SEQUENCE)


def test_wrong_code_fails():
    text = log().replace(f"sample01_code{SEQUENCE[1]:03d}", f"sample01_code{SEQUENCE[1] + 1:03d}")
    with pytest.raises(dac_table.TableError):
        dac_table.read_samples(text, SEQUENCE)


def test_missing_log_fails(tmp_path):
    with pytest.raises(dac_table.TableError):
        dac_table.main([str(tmp_path / "command.log")])


def test_large_steps_unsettled_shown():
    text = ("large25_001_to_255_half_lsb_ns = 120.50\nlarge25_001_to_255_half_lsb_settled = 1\n"
            "large25_001_to_255_tenth_lsb_ns = 950.00\nlarge25_001_to_255_tenth_lsb_settled = 0\n")
    steps = dac_table.read_steps(text)
    table = dac_table.table(dac_table.read_samples(log(), SEQUENCE), steps)
    assert "| 1 to 255 (sample 25) | 120.5 | not within by 950.0 |" in table


def test_large_step_without_flag_fails():
    with pytest.raises(dac_table.TableError):
        dac_table.read_steps("large25_001_to_255_half_lsb_ns = 120.50\n")
