# Tests of perlog/layout.py
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from perlog.layout import LEAVES, main  # noqa: E402


def schematic_units(cell):
    """Unit count of each device (xq4_01 counts for Q4) in the leaf's netlist."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    names = re.findall(r"^x(q\w+?)_\d+\s.*npn13G2", text, re.M | re.I)
    return Counter(name.upper() for name in names)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert main(["--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_tables_match_schematic(cell):
    leaf = LEAVES[cell]
    drawn = Counter()
    for row in leaf["rows"]:
        assert len(row) == len(leaf["rows"][0])
        for letter in row:
            drawn[leaf["devices"][letter][0].upper()] += 1
    # Name the dummies as the schematic does (xqd_01)
    drawn["QD"] = drawn.pop("DUMMY", 0)
    assert drawn == schematic_units(cell)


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

    # Count the unit instances, dummies included
    leaf = LEAVES[cell]
    units = sum(1 for inst in top.each_inst() if inst.cell.name == "npn13G2")
    assert units == sum(len(row) for row in leaf["rows"])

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
