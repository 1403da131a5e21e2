"""Known answers for the array layout's wire pieces, and the bit row's drain pairs and centroids."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))

import gen_array  # noqa: E402
import shirova_array as layout  # noqa: E402


# Resistance of one piece in Ohm, read from ngspice 1 mA runs of res_generic with the kit's library
# at these sections and temperatures (sections tt, ss and ff keep the nominal resistors).
NGSPICE = [
    ("typ", 27, ("m1", 1, 10), 1.290323),
    ("typ", 27, ("m3", 1, 10), 0.4717949),
    ("typ", 27, ("m4", 4, 10), 0.1157233),
    ("typ", -40, ("m1", 1, 10), 1.017285),
    ("typ", 125, ("m3", 1, 10), 0.6266000),
    ("high", 27, ("m1", 1, 10), 1.527778),
    ("high", 27, ("m4", 4, 10), 0.1355499),
    ("low", 27, ("m3", 1, 10), 0.3750000),
]


@pytest.mark.parametrize("res, temperature, geometry, ohms", NGSPICE)
def test_pieces_match_ngspice(res, temperature, geometry, ohms):
    kit = layout.read_corner(res, temperature)
    assert layout.piece_ohms(kit, geometry) == pytest.approx(ohms, rel=2e-6)


def test_width_and_length_are_not_swapped():
    kit = layout.read_corner("typ", 27)
    assert layout.piece_ohms(kit, ("m4", 10, 4)) == pytest.approx(0.046 * 4 / (10 - 0.025), rel=1e-9)


def test_an_unknown_corner_or_a_piece_with_no_width_is_refused():
    with pytest.raises(layout.LayoutError):
        layout.read_corner("nokit", 27)
    with pytest.raises(layout.LayoutError):
        layout.piece_ohms(layout.read_corner("typ", 27), ("m1", 0.03, 10))


def test_pieces_stay_within_the_estimates_at_tt():
    pieces = layout.pieces("typ", 27)
    assert pieces["vss_rail"] <= 0.3 and pieces["vss_spine"] <= 0.05 and pieces["vgu_spine"] <= 2
    assert pieces["signal_rail"] <= 0.5 and pieces["signal_spine"] <= 0.1


def test_the_schematic_takes_its_pieces_from_the_layout():
    for name in ("RAIL_VSS", "SPINE_VSS", "SPINE_VGU", "RAIL_SIGNAL", "SPINE_SIGNAL"):
        assert getattr(gen_array, name) == getattr(layout, name)


def test_every_drain_stripe_of_the_bit_row_serves_one_group():
    owner = gen_array.row_positions(gen_array.BIT_ROW)
    for pair in range(8):
        groups = {owner[p] for p in (2 * pair, 2 * pair + 1) if p != gen_array.SPARE_POSITION}
        assert len(groups) == 1
    assert sorted(list(owner) + [gen_array.SPARE_POSITION]) == list(range(16))


def test_bit_centroids():
    centroid = {group: sum(positions) / len(positions) for group, positions in gen_array.BIT_POSITIONS.items()}
    assert centroid == {15: 8.0, 16: 6.5, 17: 7.5, 18: 7.5}
    assert {group: len(positions) for group, positions in gen_array.BIT_POSITIONS.items()} == {15: 1, 16: 2, 17: 4, 18: 8}
