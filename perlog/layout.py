# PERLOG leaf layouts
import argparse
import os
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

# wires and vias
VIA = 0.19
WIRE = 0.24
ENDCAP = 0.145
STRAP_MIN = 0.7
TRACK_SPAN = 2.4
BUS = 0.4
BUS_PITCH = 0.8
BUS_GAP = 1.2

# Placement tables, drawn as seen from above (first string is the top row).
# Every array is point-symmetric about the centre, so each device's centroid
# sits there. Row ends and corners hold dummies (D, collector on S), and every
# unit has the same orientation, so each half of a matched pair is wired alike.
SPLIT_LOOP = {
    "ports": ["p", "q", "c2", "c4", "x", "s", "vss"],
    "devices": {
        "A": ("Q4", "c4", "q", "s"),
        "B": ("Q3", "q", "q", "x"),
        "C": ("Q1", "p", "p", "s"),
        "E": ("Q2", "c2", "p", "x"),
        "D": ("dummy", "s", "vss", "vss"),
    },
    "rows": [
        "DDDAAAAAAADDD",
        "DDAAAAAAAAADD",
        "DAAAABBBAAAAD",
        "DAAABBCBBAAAD",
        "DDAABCECBAADD",
        "DAAABBCBBAAAD",
        "DAAAABBBAAAAD",
        "DDAAAAAAAAADD",
        "DDDAAAAAAADDD",
    ],
}

# Q12/Q14 (fc) are a checkerboard in the centre; Q15a, Q13b and Q15b
# (the two offset pairs) take turns round it.
DIV_LOOP = {
    "ports": ["d", "c12", "q", "bb", "c15a", "vc", "x", "s", "vss"],
    "devices": {
        "J": ("Q14", "d", "c12", "s"),
        "K": ("Q12", "c12", "c12", "x"),
        "G": ("Q13b", "bb", "bb", "s"),
        "F": ("Q15a", "c15a", "q", "x"),
        "H": ("Q15b", "vc", "bb", "x"),
        "D": ("dummy", "s", "vss", "vss"),
    },
    "rows": [
        "DDDFGHFGHFGHFGHFGDDD",
        "DGHFGHFGHFGHFGHFGHFD",
        "DHFGHFGHFGHFGHFGHFGD",
        "DFGHFGHFGHFGHFGHFGHD",
        "DGHFGHFGJKJKHFGHFGHD",
        "DHFGHFGHKJKJFGHFGHFD",
        "DFHGFHGFJKJKHGFHGFHD",
        "DHGFHGFHKJKJGFHGFHGD",
        "DHGFHGFHGFHGFHGFHGFD",
        "DGFHGFHGFHGFHGFHGFHD",
        "DFHGFHGFHGFHGFHGFHGD",
        "DDDGFHGFHGFHGFHGFDDD",
    ],
}

LEAVES = {"split_loop": SPLIT_LOOP, "div_loop": DIV_LOOP}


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

    ports = leaf["ports"]
    rows = leaf["rows"]
    columns = len(rows[0])
    step = 2 * TRACK_SPAN / (len(ports) - 1)
    track = {net: -TRACK_SPAN + i * step for i, net in enumerate(ports)}

    # Place the units, one instance each, and strap c, b, e to their tracks
    count = {}
    for row_index, row in enumerate(rows):
        y = (len(rows) - 1 - row_index) * PITCH_Y
        for column, letter in enumerate(row):
            x = column * PITCH_X
            device, collector, base, emitter = leaf["devices"][letter]
            count[device] = count.get(device, 0) + 1
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            for net, strip_y in ((collector, COLLECTOR_Y), (base, BASE_Y)):
                via_x = max(-STRIP_HALF, min(STRIP_HALF, track[net]))
                via(top, layers[VIA1], x + via_x, y + strip_y)
                strap(top, layers, x + via_x, x + track[net], y + strip_y)
            pad_x = max(-PAD_HALF, min(PAD_HALF, track[emitter]))
            strap(top, layers, x + pad_x, x + track[emitter], y + EMITTER_Y)

    # Run one M2 bus a net above the array, joined to each column's M3 track
    array_top = (len(rows) - 1) * PITCH_Y + UNIT_TOP
    bus_y = {net: array_top + BUS_GAP + i * BUS_PITCH for i, net in enumerate(ports)}
    left = UNIT_LEFT
    right = (columns - 1) * PITCH_X + UNIT_RIGHT
    top_edge = bus_y[ports[-1]] + BUS
    for net in ports:
        box(top, layers[METAL2], left, bus_y[net] - BUS / 2, right, bus_y[net] + BUS / 2)
        top.shapes(layers[METAL2_LABEL]).insert(
            db.DText(net, db.DTrans(left + 0.5, bus_y[net])))
        for column in range(columns):
            x = column * PITCH_X + track[net]
            box(top, layers[METAL3], x - WIRE / 2, UNIT_BOTTOM, x + WIRE / 2, top_edge)
            via(top, layers[VIA2], x, bus_y[net])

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
    palette = [0xf1948a, 0x85c1e9, 0x82e0aa, 0xf7dc6f, 0xbb8fce, 0xd5d8dc]
    legend = layout.layer(1100, 0)
    for index, (device, letters) in enumerate(names.items()):
        shade = layout.layer(1000 + index, 0)
        for row_index, row in enumerate(rows):
            y = (len(rows) - 1 - row_index) * PITCH_Y
            for column, letter in enumerate(row):
                if letter in letters:
                    x = column * PITCH_X
                    box(top, shade, x + UNIT_LEFT + 0.3, y + UNIT_BOTTOM + 0.3,
                        x + UNIT_RIGHT - 0.3, y + UNIT_TOP - 0.3)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw PERLOG's translinear leaves.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--png", help="also write a PNG of each cell into this folder")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    args = parser.parse_args(argv)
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
