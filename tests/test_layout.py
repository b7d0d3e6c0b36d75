# Tests of perlog/layout.py
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from perlog.layout import BUDGETS, LEAVES, WIDE_NX, check_budgets, main, terminals, units, wiring  # noqa: E402


def schematic_units(cell):
    """Unit count and Nx of each device (xq4_01 counts for Q4) in the leaf's netlist."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = re.findall(r"^x(q\w+?)_\d+\s.*npn13G2\s+Nx=(\d+)", text, re.M | re.I)
    count = Counter(name.upper() for name, _nx in found)
    nx = {name.upper(): int(value) for name, value in found}
    return count, nx


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert main(["--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_tables_match_schematic(cell):
    leaf = LEAVES[cell]
    drawn = Counter()
    nx = {}
    for row in leaf["rows"]:
        assert len(row) == len(leaf["rows"][0])
    for _row, _column, letter, width in units(leaf):
        device = leaf["devices"][letter][0].upper()
        drawn[device] += 1
        nx[device] = WIDE_NX if width > 1 else 1
    # Name the dummies as the schematic does (xqd_01)
    drawn["QD"] = drawn.pop("DUMMY", 0)
    nx["QD"] = nx.pop("DUMMY", 1)
    assert (drawn, nx) == schematic_units(cell)


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_arrays_are_common_centroid(cell):
    rows = LEAVES[cell]["rows"]
    for row, mirror in zip(rows, reversed(rows)):
        assert row == mirror[::-1]


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_gds_units_and_ports(cell, gds):
    layout = db.Layout()
    layout.read(str(gds / f"{cell}.gds"))
    top = layout.top_cell()
    assert top.name == cell

    # Count the unit instances, dummies and Nx=8 units included
    leaf = LEAVES[cell]
    placed = Counter(inst.cell.name for inst in top.each_inst() if inst.cell.name.startswith("npn13G2"))
    table = Counter("npn13G2" if width == 1 else f"npn13G2_nx{WIDE_NX}"
                    for *_place, width in units(leaf))
    assert placed == table

    # Check that each port has one label, on Metal2 of its bus
    metal2 = db.Region(top.begin_shapes_rec(layout.find_layer(10, 0)))
    labels = {}
    for shape in top.shapes(layout.find_layer(10, 25)).each():
        labels[shape.text_string] = db.Point(shape.text.x, shape.text.y)
    assert sorted(labels) == sorted(leaf["ports"])
    for name, point in labels.items():
        assert not metal2.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), name


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_cells_are_roughly_square(cell, gds):
    layout = db.Layout()
    layout.read(str(gds / f"{cell}.gds"))
    size = layout.top_cell().dbbox()
    ratio = max(size.width(), size.height()) / min(size.width(), size.height())
    print(f"{cell}: {size.width():.1f} x {size.height():.1f} um, aspect {ratio:.2f}")
    assert ratio <= 2.0


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_columns_carry_only_their_own_nets(cell):
    # Full-height tracks put every port in every column (nine in div_loop)
    leaf = LEAVES[cell]
    used = [set() for _ in leaf["rows"][0]]
    for _row, column, letter, width in units(leaf):
        for net, where in terminals(leaf, column, letter, width):
            used[where].add(net)
    print(cell, "tracks a column:", [len(nets) for nets in used])
    assert max(len(nets) for nets in used) <= 6


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_every_leaf_has_budgets_on_its_nets(cell):
    assert set(BUDGETS[cell]) <= set(LEAVES[cell]["ports"])


# Wiring budget check
CASE = ROOT / "tests" / "cases" / "div_loop_wiring.spice"


def test_wiring_sums_every_coupling():
    cell, total = wiring(CASE)
    assert cell == "div_loop"
    assert total["c15a"] == pytest.approx(50e-15)
    assert total["bb"] == pytest.approx(120e-15)
    assert total["c12"] == pytest.approx(50e-15)
    assert total["q"] == 0.0


def test_budget_met(capsys):
    assert check_budgets([str(CASE)]) == 0
    assert "div_loop.c15a:   50.0 fF" in capsys.readouterr().out


def test_net_over_budget_fails(tmp_path):
    netlist = tmp_path / "div_loop.spice"
    netlist.write_text(CASE.read_text().replace("Cw0 bb c15a 20f", "Cw0 bb c15a 80f"))
    assert check_budgets([str(netlist)]) == 1


@pytest.mark.parametrize("text", [
    CASE.read_text().replace("20f", "twenty"),
    CASE.read_text().replace(".subckt", "*"),
    CASE.read_text().replace("Cw1 c15a vss 3.0e-14", "Cw1 c15a vss"),
    CASE.read_text().replace("div_loop", "div_loop_old"),
    CASE.read_text().replace("c15a", "c15b"),
    "",
])
def test_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "div_loop.spice"
    netlist.write_text(text)
    assert check_budgets([str(netlist)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert check_budgets([str(tmp_path / "split_loop.spice")]) == 1
