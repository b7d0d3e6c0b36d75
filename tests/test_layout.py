# Tests of perlog/layout.py
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from perlog.layout import LEAVES, WIDE_NX, main, units  # noqa: E402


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
