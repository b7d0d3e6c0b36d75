# PERLOG leaf layouts
import argparse
import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_GDS = os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
KIT_LYP = os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp")

# layers
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL2_LABEL = (10, 25)

# unit npn13G2 (Nx=1): cell outline, pitch when abutted, terminals in its own um
UNIT_LEFT, UNIT_BOTTOM, UNIT_RIGHT, UNIT_TOP = -3.35, -3.33, 3.35, 3.78
PITCH_X = UNIT_RIGHT - UNIT_LEFT
PITCH_Y = UNIT_TOP - UNIT_BOTTOM
COLLECTOR_Y = 1.13
BASE_Y = -1.14
EMITTER_Y = 0.0
# A via centred further out would leave less than 0.05 um of the strip or pad beyond it
STRIP_HALF = 0.78
PAD_HALF = 0.78

# npn13G2 with Nx=8 (the kit's PCell): three unit columns wide, emitters 1.85 um
# apart, the collector strip wider and higher than the unit's
WIDE_NX = 8
WIDE_COLUMNS = 3
WIDE_COLLECTOR_Y = 1.24
WIDE_REACH = (-0.78, 13.73)

# wires and vias
VIA = 0.19
WIRE = 0.24
ENDCAP = 0.145
STRAP_MIN = 0.7
# a collector's step up to Metal3, a lone track's inset from its column's
# edge, and how far a base strap that passes a whole unit sits below its strip
STEP_UP = 0.5
EDGE_INSET = 0.35
BASE_DROP = 0.06
GRID = 0.01
BUS = 0.4
BUS_PITCH = 2.0
BUS_GAP = 1.2
BUS_END = 0.5
LABEL_INSET = 0.2

# Placement tables, drawn as seen from above (first string is the top row).
# Every array is point-symmetric about the centre, so each device's centroid
# sits there. The outer columns and the corners hold dummies (D, collector on
# S), in split_loop also the ends of the three centre columns, and every
# unit has the same orientation, so each half of a matched pair is wired alike.
#
# The wiring is sparse: a column carries a Metal3 track only for the nets
# that meet it there, and each track runs from its lowest terminal up to its
# own Metal2 bus, which spans only the columns it serves. Each device
# therefore keeps to its own columns, so that a high-impedance net runs in
# few columns beside two or three tracks, not seven or nine (W2). "tracks"
# orders a column's tracks from the array's edge toward its centre line, and
# the right half is wired as the mirror image of the left; "ports" orders the
# buses upward from the array. Both put a low-impedance net between two
# high-impedance ones where they can.
SPLIT_LOOP = {
    "ports": ["c4", "s", "q", "vss", "x", "c2", "p"],
    "tracks": ["c4", "s", "q", "vss", "x", "c2", "p"],
    "devices": {
        "A": ("Q4", "c4", "q", "s"),
        "B": ("Q3", "q", "q", "x"),
        "C": ("Q1", "p", "p", "s"),
        "E": ("Q2", "c2", "p", "x"),
        "D": ("dummy", "s", "vss", "vss"),
    },
    "rows": [
        "DDDAADDDAADDD",
        "DAAAABBBAAAAD",
        "DAAAABBBAAAAD",
        "DAAAABCBAAAAD",
        "DAAAACECAAAAD",
        "DAAAABCBAAAAD",
        "DAAAABBBAAAAD",
        "DAAAABBBAAAAD",
        "DDDAADDDAADDD",
    ],
}

# Q12 and Q14 (fc, 8 and 16 units) share the two centre columns, with
# dummies at their ends; Q15a, Q13b and Q15b (the two offset pairs) take
# turns column by column round them, 16 units a column.
DIV_LOOP = {
    "ports": ["d", "c12", "s", "c15a", "x", "q", "bb", "vc", "vss"],
    "tracks": ["d", "c12", "s", "c15a", "x", "q", "bb", "vc", "vss"],
    "devices": {
        "J": ("Q14", "d", "c12", "s"),
        "K": ("Q12", "c12", "c12", "x"),
        "G": ("Q13b", "bb", "bb", "s"),
        "F": ("Q15a", "c15a", "q", "x"),
        "H": ("Q15b", "vc", "bb", "x"),
        "D": ("dummy", "s", "vss", "vss"),
    },
    # two dummy rows at each end; Q14 and Q12 in the centre in turns of three
    "rows": (["DGFHGFDDFGHFGD"] * 2
             + ["DGFHGFJKFGHFGD", "DGFHGFJJFGHFGD", "DGFHGFKJFGHFGD"] * 4
             + ["DGFHGFDDFGHFGD"] * 2),
}

# Q21 and Q23 (A and B, Nx=8) fill three-column slots at the ends, Q21
# outside; the 64-unit copies fill the 16 columns between, each pair
# interleaved column by column (Q22 with Q25, Q24 with Q26), and the dummies
# take the outer columns, collectors on S4. Every column holds 16 units, so
# every device has the same share of units on the array's top and bottom
# edges. Q24's 128 units (P and Q) fill two columns beside each Q26 column.
# "reach" gives, for c, b and e of a unit, the column (from its own first
# one) where the terminal meets its track: Q22 and Q24 take their bases and
# emitters from the track of their pair's column, so cm and cp run alone in
# their columns, and a Q unit's collector crosses to the cp track of the P
# column beside it. "edge" puts that lone track at the P column's edge next
# to the Q column, away from both units' emitter pads: with it at the
# column's centre cp carried 114 fF against its 100 fF budget.
SINH_LOOP = {
    "ports": ["cp", "ioutn", "vcp", "cm", "s4", "vss", "iin", "r4", "b23"],
    "tracks": ["r4", "b23", "vss", "vcp", "s4", "cm", "cp", "ioutn", "iin"],
    "devices": {
        "A": ("Q21", "r4", "r4", "s4"),
        "B": ("Q23", "b23", "b23", "vcp"),
        "M": ("Q22", "cm", "r4", "vcp"),
        "N": ("Q25", "ioutn", "r4", "vcp"),
        "P": ("Q24", "cp", "b23", "s4"),
        "Q": ("Q24", "cp", "b23", "s4"),
        "F": ("Q26", "iin", "b23", "s4"),
        "D": ("dummy", "s4", "vss", "vss"),
    },
    "wide": {"A": (0, 0, 1), "B": (2, 2, 1)},
    "reach": {"M": (0, 1, 1), "P": (0, 2, 2), "Q": (-1, 1, 1)},
    "edge": {"P": 1},
    "rows": ["DAAABBBMNPQFMNPQFFQPNMFQPNMBBBAAAD"] * 16,
}

LEAVES = {"split_loop": SPLIT_LOOP, "div_loop": DIV_LOOP, "sinh_loop": SINH_LOOP}

# Wiring budgets of the high-impedance nets (F, every coupling counted). Each
# is also the net's wire load in the schematic levels while it is not drawn.
# bb gets 0.18 pF, set when it reached 128 Q13b and Q15b units in 12 of 20
# columns, where about 1 mm of Metal3 track took 70 fF to the substrate alone;
# it now reaches 96 units in 6 of 14 columns.
BUDGETS = {
    "split_loop": {"c2": 0.1e-12, "c4": 0.1e-12},
    "div_loop": {"c15a": 0.1e-12, "c12": 0.1e-12, "bb": 0.18e-12},
    "sinh_loop": {"cm": 0.1e-12, "cp": 0.1e-12, "iin": 0.1e-12},
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def units(leaf):
    """Each unit of the table as (row, column, letter, width in columns)."""
    wide = leaf.get("wide", {})
    for row_index, row in enumerate(leaf["rows"]):
        column = 0
        while column < len(row):
            letter = row[column]
            width = WIDE_COLUMNS if letter in wide else 1
            if row[column:column + width] != letter * width:
                raise ValueError(f"row {row_index}: unit {letter} at column {column} is cut short")
            yield row_index, column, letter, width
            column += width


def mirrored(leaf, column):
    """True for a column in the right half of the array."""
    return 2 * column > len(leaf["rows"][0]) - 1


def terminals(leaf, column, letter, width):
    """Each terminal of a unit as (net, column of its track)."""
    nets = leaf["devices"][letter][1:]
    offsets = leaf.get("wide", {}).get(letter) or leaf.get("reach", {}).get(letter, (0, 0, 0))
    if mirrored(leaf, column):
        offsets = [width - 1 - offset for offset in offsets]
    return [(net, column + offset) for net, offset in zip(nets, offsets)]


def wide_unit(layout):
    # Draw the kit's Nx=8 PCell and keep a static copy of it
    kit = os.path.join(KIT, "libs.tech/klayout/python")
    for path in (kit, os.path.join(kit, "pycell4klayout-api/source/python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    pcell = scratch.create_cell("npn13G2", "SG13_dev", {"Nx": WIDE_NX})
    cell = layout.create_cell(f"npn13G2_nx{WIDE_NX}")
    cell.copy_tree(pcell)
    return cell


def snap(x):
    # Keep via centres on 10 nm, so that their edges land on the 5 nm grid
    return round(x / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def strap(cell, layers, x_from, x_to, y):
    # Keep a short strap above Metal2's minimum area (M2.d, 0.144 um2)
    middle = (x_from + x_to) / 2
    half = max(abs(x_to - x_from) / 2 + ENDCAP, STRAP_MIN / 2)
    box(cell, layers[METAL2], middle - half, y - WIRE / 2, middle + half, y + WIRE / 2)
    via(cell, layers[VIA2], x_to, y)


def draw(name, leaf):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layers = {spec: layout.layer(*spec) for spec in
              (METAL1, VIA1, METAL2, VIA2, METAL3, METAL2_LABEL)}

    # Copy the kit's fixed unit and substrate tie
    kit = db.Layout()
    kit.read(KIT_GDS)
    unit = layout.create_cell("npn13G2")
    unit.copy_tree(kit.cell("npn13G2"))
    tap = layout.create_cell("ptap1")
    tap.copy_tree(kit.cell("ptap1"))
    wide = wide_unit(layout) if leaf.get("wide") else None

    ports = leaf["ports"]
    rows = leaf["rows"]
    columns = len(rows[0])
    array_top = (len(rows) - 1) * PITCH_Y + UNIT_TOP
    bus_y = {net: array_top + BUS_GAP + i * BUS_PITCH for i, net in enumerate(ports)}

    # Spread each column's tracks over the column
    used = [set() for _ in range(columns)]
    for _row, column, letter, width in units(leaf):
        for net, where in terminals(leaf, column, letter, width):
            used[where].add(net)
    track = []
    for column in range(columns):
        order = leaf["tracks"][::-1] if mirrored(leaf, column) else leaf["tracks"]
        nets = [net for net in order if net in used[column]]
        step = PITCH_X / max(len(nets), 1)
        track.append({net: snap(-PITCH_X / 2 + (i + 0.5) * step) for i, net in enumerate(nets)})

    # Move a lone track to the column's edge where the leaf asks, away from
    # the units' emitter pads and next to the neighbour that shares it
    edge = leaf.get("edge", {})
    for _row, column, letter, _width in units(leaf):
        if letter in edge and len(track[column]) == 1:
            side = -edge[letter] if mirrored(leaf, column) else edge[letter]
            (net,) = track[column]
            track[column][net] = snap(side * (PITCH_X / 2 - EDGE_INSET))

    # Place the units, one instance each, and strap c, b, e to their tracks
    count = {}
    lowest = {}
    for row_index, column, letter, width in units(leaf):
        y = (len(rows) - 1 - row_index) * PITCH_Y
        x = column * PITCH_X
        device = leaf["devices"][letter][0]
        count[device] = count.get(device, 0) + 1
        if width > 1:
            cell, collector_y, reach = wide, WIDE_COLLECTOR_Y, WIDE_REACH
        else:
            cell, collector_y, reach = unit, COLLECTOR_Y, (-STRIP_HALF, STRIP_HALF)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        (collector, c_at), (base, b_at), (emitter, e_at) = terminals(leaf, column, letter, width)
        for net, where, strip_y in ((collector, c_at, collector_y), (base, b_at, BASE_Y)):
            to_x = where * PITCH_X + track[where][net]
            via_x = max(x + reach[0], min(x + reach[1], to_x))
            via(top, layers[VIA1], via_x, y + strip_y)
            if (net == collector and abs(to_x - via_x) > 1.0 and len(track[where]) == 1
                    and (where == column or not track[column])):
                # Cross to a lone track on Metal3, above the emitter pads
                step_x = snap(via_x + (STEP_UP if to_x > via_x else -STEP_UP))
                strap(top, layers, via_x, step_x, y + strip_y)
                box(top, layers[METAL3], min(step_x, to_x) - ENDCAP, y + strip_y - WIRE / 2,
                    max(step_x, to_x) + ENDCAP, y + strip_y + WIRE / 2)
            elif net == base and abs(where - column) > 1:
                # Pass a whole unit a little lower, clear of its emitter pads (M2.e)
                box(top, layers[METAL2], via_x - STRAP_MIN / 2, y + strip_y - WIRE / 2,
                    via_x + STRAP_MIN / 2, y + strip_y + WIRE / 2)
                box(top, layers[METAL2], min(via_x, to_x) - ENDCAP, y + strip_y - BASE_DROP - WIRE / 2,
                    max(via_x, to_x) + ENDCAP, y + strip_y - BASE_DROP + WIRE / 2)
                strap(top, layers, to_x, to_x, y + strip_y)
            else:
                strap(top, layers, via_x, to_x, y + strip_y)
        to_x = e_at * PITCH_X + track[e_at][emitter]
        pad_x = max(x + reach[0], min(x + reach[1], to_x))
        strap(top, layers, pad_x, to_x, y + EMITTER_Y)
        for net, where, strip_y in ((collector, c_at, collector_y), (base, b_at, BASE_Y),
                                    (emitter, e_at, EMITTER_Y)):
            key = (where, net)
            lowest[key] = min(lowest.get(key, y + strip_y), y + strip_y)

    # Run each track from its lowest terminal up to its net's M2 bus
    reach = {}
    for (column, net), bottom in sorted(lowest.items()):
        x = column * PITCH_X + track[column][net]
        box(top, layers[METAL3], x - WIRE / 2, bottom - ENDCAP, x + WIRE / 2, bus_y[net] + ENDCAP)
        via(top, layers[VIA2], x, bus_y[net])
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    # Draw each bus over the columns it serves, the vss bus over all for the taps
    low, high = reach["vss"]
    reach["vss"] = (min(low, 0.0), max(high, (columns - 1) * PITCH_X))
    for net in ports:
        low, high = reach[net]
        width = BUS if net == "vss" else WIRE
        left, right = low - BUS_END, high + BUS_END
        box(top, layers[METAL2], left, bus_y[net] - width / 2, right, bus_y[net] + width / 2)
        top.shapes(layers[METAL2_LABEL]).insert(
            db.DText(net, db.DTrans(left + LABEL_INSET, bus_y[net])))

    # Tie the substrate under the vss bus, one ptap1 a column
    tap_centre = tap.dbbox().center()
    for column in range(columns):
        x = column * PITCH_X
        y = bus_y["vss"]
        top.insert(db.DCellInstArray(tap.cell_index(),
                                     db.DTrans(x - tap_centre.x, y - tap_centre.y)))
        via(top, layers[VIA1], x, y)

    return layout, top, count


# The PNGs in doc/ are generated by `python3 -m perlog.layout --png doc` from the
# GDS just drawn: units shaded by device, Metal2 in blue, Metal3 in grey.
def render(gds, leaf, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("inst-visible", "false")
    view.set_config("apply-text-trans", "true")
    view.load_layout(gds, False)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    view.clear_layers()

    def show(layer, color, solid):
        node = lay.LayerPropertiesNode()
        node.source = f"{layer[0]}/{layer[1]}@1"
        node.fill_color = node.frame_color = color
        node.dither_pattern = 0 if solid else 1
        view.insert_layer(view.end_layers(), node)

    # Shade each unit by its device, with a legend under the array
    rows = leaf["rows"]
    names = {}
    for letter, (device, *_nets) in leaf["devices"].items():
        names.setdefault(device, []).append(letter)
    palette = [0xf1948a, 0x85c1e9, 0x82e0aa, 0xf7dc6f, 0xbb8fce, 0xd5d8dc, 0xe59866]
    legend = layout.layer(1100, 0)
    for index, (device, letters) in enumerate(names.items()):
        shade = layout.layer(1000 + index, 0)
        for row_index, column, letter, width in units(leaf):
            if letter in letters:
                x = column * PITCH_X
                y = (len(rows) - 1 - row_index) * PITCH_Y
                box(top, shade, x + UNIT_LEFT + 0.3, y + UNIT_BOTTOM + 0.3,
                    x + (width - 1) * PITCH_X + UNIT_RIGHT - 0.3, y + UNIT_TOP - 0.3)
        x = index * 2 * PITCH_X
        y = UNIT_BOTTOM - 5.0
        box(top, shade, x - 1.5, y - 1.5, x + 1.5, y + 1.5)
        top.shapes(legend).insert(db.DText(device, db.DTrans(x + 2.2, y - 1.2), 2.5, 0))
        show((1000 + index, 0), palette[index % len(palette)], True)

    # Draw the wiring as outlines over the shading
    show(METAL2, 0x1f618d, False)
    show(METAL3, 0x909090, False)
    show(METAL2_LABEL, 0x000000, False)
    show((1100, 0), 0x000000, False)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 600)


def spice_value(text):
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a value: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def wiring(path):
    """Cell name and each net's capacitance summed over every capacitor on it."""
    cell, total = None, {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            head = fields[0].lower()
            if head == ".subckt":
                if cell is not None or len(fields) < 2:
                    raise ValueError(f"{path}:{number}: one .subckt a netlist")
                cell = fields[1]
                total = {net: 0.0 for net in fields[2:]}
            elif head.startswith("c"):
                if cell is None or len(fields) < 4:
                    raise ValueError(f"{path}:{number}: capacitor outside a .subckt or short of fields")
                value = spice_value(fields[3])
                for net in fields[1:3]:
                    total[net] = total.get(net, 0.0) + value
    if cell is None:
        raise ValueError(f"{path}: no .subckt")
    return cell, total


def check_budgets(paths, budgets=BUDGETS):
    """Print each budgeted net's wiring; 1 if one is over or a netlist is unreadable."""
    failed = False
    for path in paths:
        try:
            cell, total = wiring(path)
            budget = budgets[cell]
        except (OSError, ValueError, KeyError) as error:
            print(f"FAIL  {path}: cannot read its wiring ({error!r})")
            failed = True
            continue
        for net, limit in budget.items():
            if net not in total:
                print(f"FAIL  {cell}.{net}: not in {path}")
                failed = True
                continue
            over = total[net] > limit
            failed |= over
            verdict = "FAIL" if over else "ok"
            print(f"{verdict:5} {cell}.{net}: {total[net] * 1e15:6.1f} fF, "
                  f"budget {limit * 1e15:.0f} fF")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw PERLOG's translinear leaves.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--png", help="also write a PNG of each cell into this folder")
    parser.add_argument("--budget", nargs="+", metavar="NETLIST",
                        help="check extracted netlists against the wiring budgets instead")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    args = parser.parse_args(argv)
    if args.budget:
        return check_budgets(args.budget)
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells:
        layout, top, count = draw(name, LEAVES[name])
        path = os.path.join(args.out, name + ".gds")
        layout.write(path)
        size = top.dbbox()
        units = ", ".join(f"{device} x{n}" for device, n in count.items())
        print(f"{path}: {units}; {size.width():.2f} x {size.height():.2f} um")
        if args.png:
            png = os.path.join(args.png, name + ".png")
            render(path, LEAVES[name], png)
            print(f"{png}: {os.path.getsize(png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
