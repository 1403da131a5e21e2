"""Rail order and wiring choices of the power cell's layout script."""

import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))

import shirova_power as power  # noqa: E402
from shirova_core import Device, LayoutError  # noqa: E402


def strap(net, x):
    return (net, x, 0.0, power.STRAP)


# rail order

def test_row_t_rail_lies_above_row_b_rail_in_a_shared_column():
    # B's strap to A and T's strap to C share x = 10, so C must lie above A whatever the ranks say
    rank = {"A": 1, "C": 0, "D": 2}
    order = power.rail_order([strap("A", 10.0)], [strap("C", 10.2), strap("D", 30.0)], rank)
    assert order.index("C") > order.index("A")
    assert order == ["A", "C", "D"]


def test_columns_apart_keep_the_rank_order():
    rank = {"A": 1, "C": 0}
    assert power.rail_order([strap("A", 10.0)], [strap("C", 11.0)], rank) == ["C", "A"]


def test_one_net_in_both_rows_needs_no_order():
    rank = {"A": 1, "C": 0}
    assert power.rail_order([strap("A", 10.0)], [strap("A", 10.0), strap("C", 20.0)], rank) == ["C", "A"]


def test_order_does_not_depend_on_strap_order():
    rank = {"A": 0, "B": 0, "C": 1, "D": 1}
    straps_b = [strap("A", 10.0), strap("B", 20.0)]
    straps_t = [strap("C", 20.0), strap("D", 10.0)]
    forward = power.rail_order(straps_b, straps_t, rank)
    backward = power.rail_order(straps_b[::-1], straps_t[::-1], rank)
    assert forward == backward
    assert forward.index("D") > forward.index("A") and forward.index("C") > forward.index("B")


def test_crossing_straps_in_a_cycle_fail():
    rank = {"A": 0, "C": 0}
    with pytest.raises(LayoutError, match="cycle"):
        power.rail_order([strap("A", 10.0), strap("C", 20.0)], [strap("C", 10.0), strap("A", 20.0)], rank)


# wired nets

def device(stripes, gate):
    return Device("X", "nfet_01v8", 1, 1, "B", 0.0, stripes.split(), [gate], {})


def test_inner_stripes_of_a_stack_stay_unwired():
    stack = Device("S", "pfet_01v8_lvt", 0.42, 20, "T", 0.0, "VDD FEED1 FEED2 OUT".split(), ["G"] * 3, {})
    load = device("OUT VSS", "G")
    wired = power.wired_nets([stack, load], [])
    assert {"OUT", "G", "VDD", "VSS"} <= wired
    assert not {"FEED1", "FEED2"} & wired


def test_a_lone_port_terminal_is_wired():
    wired = power.wired_nets([device("VSS VCAS", "CLAMP"), device("VSS CLAMP", "SLEEPB")], [])
    assert "VCAS" in wired
    assert "SLEEPB" not in wired


def test_capacitor_plates_count_as_terminals():
    capacitor = power.Capacitor("C", 4, "SENSE", "VSS")
    assert "SENSE" in power.wired_nets([device("VSS SENSE", "MIRROR")], [capacitor])


# tables

def test_every_schematic_device_is_drawn_once():
    schematic = (Path(__file__).resolve().parent.parent / "cells/shirova_power.sch").read_text()
    names = {line.split("name=")[1].split()[0] for line in schematic.splitlines()
             if line.startswith("C {sky130_fd_pr/") and "name=" in line}
    drawn = []
    for name, model, _, _, nets, gates, _ in power.ROW_B + power.ROW_T:
        fingers = len(gates.split()) if model != power.CAPACITOR else 1
        drawn += [f"{name}{k + 1}" for k in range(fingers)] if fingers > 1 else [name]
    assert sorted(drawn) == sorted(names)


def test_a_bad_capacitor_row_fails(monkeypatch):
    monkeypatch.setattr(power, "ROW_B", [("C", power.CAPACITOR, 4, 5, "A B", "", {})])
    with pytest.raises(LayoutError):
        power.read_rows()
