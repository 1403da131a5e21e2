"""Placement and rail rules of the small cells' layout script, without Magic."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import shirova_cells as cells  # noqa: E402
from shirova_core import Box, LayoutError  # noqa: E402


def device(name, row, stripes, gates, width, options=None):
    found = cells.CellDevice(name, "nfet_01v8", 1, 0.15, row, 0.0, stripes.split(), gates.split(), options or {})
    found.ring = Box(-width / 2, -1.0, width / 2, 1.0)
    return found


def test_pair_starts_above_its_partner_and_both_rows_continue_from_the_wider():
    devices = [device("N1", "B", "VSS A", "IN", 2.0), device("P1", "T", "VDD A", "IN", 3.0, dict(pair=True)),
               device("N2", "B", "VSS B", "A", 2.0, dict(gap=0.8)), device("P2", "T", "VDD B", "A", 2.0)]
    cells.pack(devices)
    left = {d.name: d.centre[0] + d.ring.x1 for d in devices}
    assert left["N1"] == pytest.approx(cells.START)
    assert left["P1"] == pytest.approx(cells.START)
    assert left["N2"] == pytest.approx(cells.START + 3.0 + cells.DEVICE_GAP + 0.8)
    assert left["P2"] == pytest.approx(cells.START + 3.0 + cells.DEVICE_GAP)
    assert devices[0].centre[1] == pytest.approx(1.0)


def test_edge_supplies_get_no_band_rail():
    cell = dict(supplies="edges", band=["IN", "A"])
    devices = [device("N1", "B", "VSS A", "IN", 2.0), device("P1", "T", "VDD A", "IN", 2.0)]
    assert cells.rails_for(cell, devices) == ["IN", "A"]


def test_net_without_a_rail_is_refused():
    cell = dict(supplies="band", band=["VSS", "VDD", "IN"])
    devices = [device("N1", "B", "VSS A", "IN", 2.0)]
    with pytest.raises(LayoutError, match="A"):
        cells.rails_for(cell, devices)


def test_unknown_cell_fails(tmp_path, capsys):
    assert cells.main(["--out", str(tmp_path), "shirova_nothing"]) == 1
    assert "no cell shirova_nothing" in capsys.readouterr().err
