# Sense slice layout
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_index = {name: layout.layer(*number) for name, number in LABELS.items()}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half_x, half_y=None):
    box(cell, layer, x - half_x, y - (half_x if half_y is None else half_y),
        x + half_x, y + (half_x if half_y is None else half_y))


def label(cell, layer, text, x, y):
    cell.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def contact(cell, x, y, bottom, top, along="y"):
    """Stack cuts at (x, y) from bottom to top, with the wider enclosures along x or y."""
    order = ["diff", "poly", "li", "met1", "met2"]
    lo = order.index(bottom)
    for layer in order[lo:order.index(top) + 1]:
        if layer == "diff" or (layer == "poly" and bottom == "diff"):
            continue
        if layer == "poly":
            square(cell, "poly", x, y, *((0.165, 0.135) if along == "x" else (0.135, 0.165)))
            square(cell, "npc", x, y, 0.185)
        elif layer == "li":
            square(cell, "li", x, y, *((0.165, 0.085) if along == "x" else (0.085, 0.17)))
        elif layer == "met1":
            square(cell, "met1", x, y, *((0.175, 0.13) if along == "x" else (0.13, 0.175)))
        elif layer == "met2":
            square(cell, "met2", x, y, *((0.16, 0.13) if along == "x" else (0.13, 0.16)))
    cuts = {"li": ("licon", 0.085), "met1": ("mcon", 0.085), "met2": ("via", 0.075)}
    for layer in order[max(lo + 1, 2):order.index(top) + 1]:
        square(cell, cuts[layer][0], x, y, cuts[layer][1])


# Bit cell

CELL_WIDTH = 4.88
CELL_HEIGHT = 1.39
BITCELL = {
    # device: (width, length)
    "access": (0.42, 0.15),
    "down": (0.64, 0.15),
    "up": (0.42, 0.15),
}
WL_Y = 0.215
STRAP_Y = 0.615         # word-line strap, off the poly so that neighbouring straps stay apart
Q_Y = 0.50
GATE_Q_Y = 0.715        # gate of the inverter driving q (input qb)
GATE_QB_Y = 1.14        # gate of the inverter driving qb (input q)
LEFT_N = 0.30           # left edge of the bl-side n diffusion
LEFT_P = 1.46
RIGHT_P = 3.00
RIGHT_N = 3.94
CROSS_Q = 2.20          # poly contact of the qb-side gate, reached from q
CROSS_QB = 2.675        # poly contact of the q-side gate, reached from qb
BL_X = 0.51
BLB_X = 4.37


def draw_bitcell():
    cell = layout.create_cell("bitcell")
    access_w, access_l = BITCELL["access"]
    down_w, _ = BITCELL["down"]
    up_w, _ = BITCELL["up"]
    top = CELL_HEIGHT

    # n diffusions, narrow for access
    jog = Q_Y - 0.125
    box(cell, "diff", LEFT_N, -0.125, LEFT_N + access_w, jog)
    box(cell, "diff", LEFT_N, jog, LEFT_N + down_w, top + 0.125)
    right_edge = RIGHT_N + down_w
    box(cell, "diff", right_edge - access_w, -0.125, right_edge, jog)
    box(cell, "diff", RIGHT_N, jog, right_edge, top + 0.125)

    # p diffusions
    box(cell, "diff", LEFT_P, jog, LEFT_P + up_w, top + 0.125)
    box(cell, "diff", RIGHT_P, GATE_Q_Y - 0.125, RIGHT_P + up_w, top + 0.125)
    box(cell, "nwell", LEFT_P - 0.18, -0.25, RIGHT_P + up_w + 0.18, top + 0.25)
    box(cell, "psdm", LEFT_P - 0.26, -0.25, RIGHT_P + up_w + 0.26, top + 0.25)
    box(cell, "nsdm", 0.0, -0.25, LEFT_P - 0.26, top + 0.25)
    box(cell, "nsdm", RIGHT_P + up_w + 0.26, -0.25, CELL_WIDTH, top + 0.25)

    # word line and inverter gates
    box(cell, "poly", 0.0, WL_Y - access_l / 2, CELL_WIDTH, WL_Y + access_l / 2)
    box(cell, "poly", LEFT_N - 0.13, GATE_Q_Y - 0.075, CROSS_QB, GATE_Q_Y + 0.075)
    box(cell, "poly", CROSS_Q, GATE_QB_Y - 0.075, right_edge + 0.13, GATE_QB_Y + 0.075)
    contact(cell, CROSS_Q, GATE_QB_Y, "poly", "li", along="x")
    contact(cell, CROSS_QB, GATE_Q_Y, "poly", "li", along="x")
    box(cell, "npc", CROSS_Q - 0.185, GATE_Q_Y - 0.185, CROSS_QB + 0.185, top)

    # node q to the far gate
    left_p_x = LEFT_P + up_w / 2
    right_p_x = RIGHT_P + up_w / 2
    for x in (BL_X, left_p_x):
        contact(cell, x, Q_Y, "diff", "li", along="x")
    box(cell, "li", BL_X - 0.085, Q_Y - 0.085, CROSS_Q + 0.085, Q_Y + 0.085)
    box(cell, "li", CROSS_Q - 0.085, Q_Y - 0.085, CROSS_Q + 0.085, GATE_QB_Y + 0.165)

    # node qb to the far gate
    for x in (right_p_x, BLB_X):
        contact(cell, x, GATE_Q_Y, "diff", "li", along="x")
    box(cell, "li", CROSS_QB - 0.085, GATE_Q_Y - 0.085, BLB_X + 0.085, GATE_Q_Y + 0.085)

    # bit lines on met1
    for x in (BL_X, BLB_X):
        contact(cell, x, 0.0, "diff", "met1")
        box(cell, "met1", x - 0.115, -0.20, x + 0.115, top + 0.20)

    # vdd strip over the pull-ups
    for x in (left_p_x, right_p_x):
        contact(cell, x, top, "diff", "met1", along="x")
    box(cell, "met1", left_p_x - 0.15, -0.20, right_p_x + 0.15, top + 0.20)

    # vss contacts to the met2 rail
    for x, pad in ((BL_X, BL_X + 0.385), (BLB_X, BLB_X - 0.645)):
        contact(cell, x, top, "diff", "li", along="x")
        box(cell, "li", min(x, pad) - 0.085, top - 0.085, max(x, pad) + 0.085, top + 0.085)
        contact(cell, pad, top, "li", "met2")
    box(cell, "met2", 0.0, top - 0.25, CELL_WIDTH, top + 0.25)

    # word-line strap on met2
    box(cell, "met2", 0.0, STRAP_Y - 0.07, CELL_WIDTH, STRAP_Y + 0.07)
    return cell


# Array and tap rows

ROWS = 16
SLICE_LEFT = -0.20
SLICE_RIGHT = 2 * CELL_WIDTH + 0.20
LEFT_P_X = LEFT_P + BITCELL["up"][0] / 2
RIGHT_P_X = RIGHT_P + BITCELL["up"][0] / 2
VSS_PADS = (BL_X + 0.46, BLB_X - 0.58)
TAP_WIDTH = 0.50


def column_x(column, x):
    """Map a cell coordinate into column 0 or the mirrored column 1."""
    return x if column == 0 else 2 * CELL_WIDTH - x


def draw_taps():
    cell = layout.create_cell("taps")
    top, bottom = -0.40, -0.95
    middle = (top + bottom) / 2
    for column in (0, 1):
        # substrate taps to the vss rail
        for left, pad in ((LEFT_N, VSS_PADS[0]), (RIGHT_N + BITCELL["down"][0] - TAP_WIDTH, VSS_PADS[1])):
            x1, x2 = sorted((column_x(column, left), column_x(column, left + TAP_WIDTH)))
            box(cell, "tap", x1, bottom, x2, top)
            center = (x1 + x2) / 2
            contact(cell, center, middle, "diff", "li", along="x")
            pad_x = column_x(column, pad)
            box(cell, "li", min(center, pad_x) - 0.085, middle - 0.085, max(center, pad_x) + 0.085, middle + 0.085)
            contact(cell, pad_x, middle, "li", "met1")
            box(cell, "met1", pad_x - 0.13, -1.48, pad_x + 0.13, middle)
            contact(cell, pad_x, -1.35, "met1", "met2", along="x")
        # Offset the implant edges from the cells' own by a full spacing, so that no two
        # boxes of one implant meet at a corner.
        split_left = LEFT_P - 0.26 + 0.38
        split_right = RIGHT_P + BITCELL["up"][0] + 0.26 - 0.38
        edges = sorted((column_x(column, 0.0), column_x(column, split_left)))
        box(cell, "psdm", edges[0], bottom - 0.125, edges[1], -0.25)
        edges = sorted((column_x(column, split_right), column_x(column, CELL_WIDTH)))
        box(cell, "psdm", edges[0], bottom - 0.125, edges[1], -0.25)
        edges = sorted((column_x(column, split_left), column_x(column, split_right)))
        box(cell, "nsdm", edges[0], bottom - 0.125, edges[1], -0.25)

        # well taps under the vdd strip
        x1, x2 = sorted((column_x(column, split_left + 0.13), column_x(column, split_right - 0.13)))
        box(cell, "tap", x1, bottom, x2, top)
        box(cell, "nwell", min(x1 - 0.18, column_x(column, LEFT_P - 0.18)), bottom - 0.18,
            max(x2 + 0.18, column_x(column, LEFT_P - 0.18)), -0.25)
        box(cell, "nwell", min(x1 - 0.18, column_x(column, RIGHT_P + 0.6)), bottom - 0.18,
            max(x2 + 0.18, column_x(column, RIGHT_P + 0.6)), -0.25)
        for x in (split_left + 0.30, split_right - 0.30):
            contact(cell, column_x(column, x), middle, "diff", "met1", along="x")
        strip = sorted((column_x(column, LEFT_P_X - 0.15), column_x(column, RIGHT_P_X + 0.15)))
        box(cell, "met1", strip[0], -2.00, strip[1], -0.20)
        contact(cell, (strip[0] + strip[1]) / 2, -1.85, "met1", "met2", along="x")

    # supply rails
    box(cell, "met2", SLICE_LEFT, -1.50, SLICE_RIGHT, -1.20)
    box(cell, "met2", SLICE_LEFT, -2.00, SLICE_RIGHT, -1.70)
    return cell


def draw_array(top_cell, bitcell, taps):
    for row in range(ROWS):
        mirrored = row % 2 == 1
        y = (row + 1) * CELL_HEIGHT if mirrored else row * CELL_HEIGHT
        for column in (0, 1):
            x = 2 * CELL_WIDTH if column == 1 else 0.0
            if column == 0:
                trans = db.DCplxTrans(1.0, 0.0, mirrored, db.DVector(x, y))
            else:
                trans = db.DCplxTrans(1.0, 180.0, not mirrored, db.DVector(x, y))
            top_cell.insert(db.DCellInstArray(bitcell.cell_index(), trans))

        # Contact each word line at alternate ends, because rows that share a bit-line
        # contact have their word lines too close for two poly pads side by side.
        wl_y = y - WL_Y if mirrored else y + WL_Y
        contact_x = 2 * CELL_WIDTH - 0.025 if mirrored else 0.025
        edge_x = 2 * CELL_WIDTH if mirrored else 0.0
        strap_y = y - STRAP_Y if mirrored else y + STRAP_Y
        box(top_cell, "poly", edge_x, wl_y - 0.075, contact_x, wl_y + 0.075)
        contact(top_cell, contact_x, wl_y, "poly", "met1", along="x")
        box(top_cell, "met1", contact_x - 0.13, min(wl_y, strap_y), contact_x + 0.13, max(wl_y, strap_y))
        contact(top_cell, contact_x, strap_y, "met1", "met2")
        box(top_cell, "met2", SLICE_LEFT, strap_y - 0.07, 0.0, strap_y + 0.07)
        label(top_cell, "met2", "wl%d" % row, SLICE_LEFT + 0.05, strap_y)

    top_cell.insert(db.DCellInstArray(taps.cell_index(), db.DCplxTrans(1.0, 0.0, False, db.DVector(0, 0))))
    top_cell.insert(db.DCellInstArray(taps.cell_index(),
                                      db.DCplxTrans(1.0, 0.0, True, db.DVector(0, ROWS * CELL_HEIGHT))))


# Periphery primitives

PITCH = 0.5
SLICE_X1 = -1.025
SLICE_X2 = 2 * CELL_WIDTH + 1.025


def step(length):
    return max(PITCH, length + 0.35)


def strip(cell, x, y, widths, lengths, nets, pitches=None, top=False):
    """Draw devices in series on one diffusion from the terminal at x.

    y is the bottom edge, or the top edge if top is set, so that narrower devices hang
    from a common top line.
    """
    xs = [x]
    for k, length in enumerate(lengths):
        xs.append(xs[-1] + (pitches[k] if pitches else step(length)))
    gates = [(xs[k] + xs[k + 1]) / 2 for k in range(len(lengths))]
    for k, (w, length) in enumerate(zip(widths, lengths)):
        bottom = y - w if top else y
        box(cell, "diff", xs[k] - 0.145, bottom, xs[k + 1] + 0.145, bottom + w)
        box(cell, "poly", gates[k] - length / 2, bottom - 0.13, gates[k] + length / 2, bottom + w + 0.13)
    for k, net in enumerate(nets):
        if net is None:
            continue
        w = min(widths[max(0, k - 1)], widths[min(k, len(widths) - 1)])
        count = max(1, int((w - 0.08 + 0.19) / 0.36 + 1e-6))
        first = (y - w if top else y) + w / 2 - (count - 1) * 0.18
        for row in range(count):
            square(cell, "licon", xs[k], first + row * 0.36, 0.085)
        box(cell, "li", xs[k] - 0.085, first - 0.165, xs[k] + 0.085, first + (count - 1) * 0.36 + 0.165)
    return xs, gates


def gate_contact(cell, x, y, top="li", length=0.15):
    """Land a poly pad at (x, y) and stack contacts up to the top layer."""
    half = max(0.135, length / 2)
    box(cell, "poly", x - half, y - 0.165, x + half, y + 0.165)
    square(cell, "npc", x, y, max(0.185, length / 2 + 0.05), 0.185)
    contact(cell, x, y, "poly", top)


def poly_path(cell, points, width=0.15):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = width / 2
        box(cell, "poly", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def wire(cell, layer, points, width):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = width / 2
        box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via2(cell, x, y):
    square(cell, "met2", x, y, 0.185, 0.14)
    square(cell, "via2", x, y, 0.1)
    square(cell, "met3", x, y, 0.19, 0.32)


def rail(cell, net, y, layer="met2", width=0.14):
    box(cell, layer, SLICE_X1, y - width / 2, SLICE_X2, y + width / 2)
    label(cell, layer, net, SLICE_X1 + 0.1, y)
    label(cell, layer, net, SLICE_X2 - 0.1, y)


def mirror(x):
    return 2 * CELL_WIDTH - x


def close_gaps(cell, layer, gap):
    """Merge shapes of one layer closer than the layer's spacing."""
    grow = int(round(gap / 2 / layout.dbu))
    shapes = cell.shapes(index[layer])
    region = db.Region(shapes).sized(grow, grow, 6).sized(-grow, -grow, 6).merged()
    shapes.clear()
    shapes.insert(region)


# Column periphery: bit-line precharge and column mux

BL_LINES = {"bl0": BL_X, "blb0": BLB_X - 0.50, "blb1": mirror(BLB_X - 0.50), "bl1": mirror(BL_X)}
Y_PRE_B = -3.24
Y_SEL0_B = -3.90
Y_SEL1_B = -4.40
Y_MUX_P = -5.40
Y_MUX_N = -6.64
Y_SEL0 = -7.00
Y_SEL1 = -7.45
Y_DL = -8.36
Y_DLB_RUN = -7.95
DLB_RUN_EXTRA = 1.4
MUX_END = Y_MUX_N + 0.32


def draw_columns(cell):
    # Spread the inner pair by half a pitch below the taps, to make room for the mux gates.
    cell_lines = {"bl0": BL_X, "blb0": BLB_X, "blb1": mirror(BLB_X), "bl1": mirror(BL_X)}
    for net, x in BL_LINES.items():
        original = cell_lines[net]
        box(cell, "met1", original - 0.115, -2.25 - 0.115, original + 0.115, 0.0)
        wire(cell, "met1", [(original, -2.25), (x, -2.25)], 0.23)
        box(cell, "met1", x - 0.115, MUX_END - 0.2, x + 0.115, -2.25)
        label(cell, "met1", net, original, ROWS * CELL_HEIGHT / 2)

    # precharge and equalize under the taps' vdd strip
    for column in (0, 1):
        def at(x):
            return column_x(column, x)
        bl, blb = ("bl0", "blb0") if column == 0 else ("bl1", "blb1")
        xs = [at(1.69 + k * PITCH) for k in range(4)]
        start = min(xs)
        strip(cell, start, -2.92, [0.42] * 3, [0.15] * 3, ["vdd", bl, blb, "vdd"])
        terminals = dict(zip(["vdd_a", bl, blb, "vdd_b"], xs))
        for net in ("vdd_a", "vdd_b"):
            contact(cell, terminals[net], -2.71, "li", "met1")
            box(cell, "met1", terminals[net] - 0.13, -2.71, terminals[net] + 0.13, -1.90)
        for net in (bl, blb):
            contact(cell, terminals[net], -2.71, "li", "met2")
            contact(cell, BL_LINES[net], -2.71, "met1", "met2")
            wire(cell, "met2", [(terminals[net], -2.71), (BL_LINES[net], -2.71)], 0.26)
        gates = [start + 0.25 + k * PITCH for k in range(3)]
        for x in gates:
            poly_path(cell, [(x, -2.92), (x, Y_PRE_B)])
            box(cell, "poly", x - 0.135, Y_PRE_B - 0.165, x + 0.135, Y_PRE_B + 0.165)
            square(cell, "licon", x, Y_PRE_B, 0.085)
            square(cell, "li", x, Y_PRE_B, 0.085, 0.17)
        box(cell, "npc", gates[0] - 0.185, Y_PRE_B - 0.185, gates[-1] + 0.185, Y_PRE_B + 0.185)
        box(cell, "li", gates[0] - 0.085, Y_PRE_B - 0.085, gates[-1] + 0.085, Y_PRE_B + 0.085)
        contact(cell, gates[1], Y_PRE_B, "li", "met2")
        box(cell, "psdm", start - 0.27, -3.045, start + 1.77, -2.375)
        box(cell, "nwell", min(at(1.28), at(3.60)), Y_MUX_P + 0.8, max(at(1.28), at(3.60)), -1.13)

    # mux rows, pmos then nmos
    for y, kind, selects, heights in ((Y_MUX_P, "p", ("sel0_b", "sel1_b"), (Y_SEL0_B, Y_SEL1_B)),
                                     (Y_MUX_N, "n", ("sel0", "sel1"), (Y_SEL0, Y_SEL1))):
        up = kind == "p"
        edge = y + 0.64 + 0.13 if up else y - 0.13
        strip(cell, BL_LINES["bl0"], y, [0.64], [0.15], ["bl0", "dl"])
        strip(cell, BL_LINES["blb0"], y, [0.64] * 2, [0.15] * 2, ["blb0", "dlb", "blb1"], [1.01, 1.01])
        strip(cell, mirror(BL_LINES["bl0"]) - PITCH, y, [0.64], [0.15], ["dl", "bl1"])
        # Contact each gate out past the bit lines, since no met1 fits between a bit line and
        # its neighbouring terminal.
        for gate, pad, height in ((BL_X + 0.25, 1.45, heights[0]),
                                  (BL_LINES["blb0"] + 0.505, 3.30, heights[0]),
                                  (BL_LINES["blb1"] - 0.505, 6.46, heights[1]),
                                  (mirror(BL_X) - 0.25, 8.20, heights[1])):
            poly_path(cell, [(gate, edge), (gate, height), (pad, height)])
            gate_contact(cell, pad, height, "met2")
        for x in list(BL_LINES.values()) + [BL_X + PITCH, mirror(BL_X) - PITCH, BL_LINES["blb0"] + 1.01]:
            contact(cell, x, y + 0.32, "li", "met1")
        implant = "psdm" if up else "nsdm"
        box(cell, implant, BL_X - 0.27, y - 0.125, mirror(BL_X) + 0.27, y + 0.765)
        for net, height in zip(selects, heights):
            rail(cell, net, height)
    box(cell, "nwell", BL_X - 0.35, Y_MUX_P - 0.18, mirror(BL_X) + 0.35, Y_MUX_P + 1.0)

    # data lines out of the mux
    for x in (BL_X + PITCH, mirror(BL_X) - PITCH):
        box(cell, "met1", x - 0.07, Y_DL, x + 0.07, Y_MUX_P + 0.32)
        contact(cell, x, Y_DL, "met1", "met2", along="x")
    wire(cell, "met2", [(BL_X + PITCH, Y_DL), (mirror(BL_X) - PITCH, Y_DL)], 0.14)
    rail(cell, "pre_b", Y_PRE_B)

    # Draw the neighbours' outer bit lines where the adjacent slices put theirs, as far down
    # as the bit lines reach.
    pitch = SLICE_RIGHT - SLICE_LEFT
    for net, x in (("flank_l", mirror(BL_X) - pitch), ("flank_r", BL_X + pitch)):
        box(cell, "met1", x - 0.115, MUX_END - 0.2, x + 0.115, ROWS * CELL_HEIGHT + 0.20)
        label(cell, "met1", net, x, ROWS * CELL_HEIGHT / 2)


# Write driver

Y_WRITE = -9.99
Y_WRITE_GATES = -8.83
Y_WEN = -10.45
Y_VSS_WRITE = -11.05
Y_DATA = -11.45
DIN_X = 1.65
DL_X = 3.88
DLB_X = mirror(DL_X)


def draw_write_driver(cell):
    # data lines down to the amplifier
    contact(cell, DL_X, Y_DL, "met1", "met2", along="x")
    box(cell, "met1", DL_X - 0.07, Y_DATA, DL_X + 0.07, Y_DL)
    wire(cell, "met1", [(CELL_WIDTH, Y_MUX_P + 0.32), (CELL_WIDTH, Y_DLB_RUN), (DLB_X, Y_DLB_RUN), (DLB_X, Y_DATA)], 0.14)

    # Run dlb over the dl join for its full length, so that the two lines carry the same
    # wire and the amplifier sees no offset from the join.
    contact(cell, CELL_WIDTH, Y_DLB_RUN, "met1", "met2", along="x")
    wire(cell, "met2", [(BL_X + PITCH - DLB_RUN_EXTRA, Y_DLB_RUN), (mirror(BL_X) - PITCH + DLB_RUN_EXTRA, Y_DLB_RUN)], 0.14)

    # two stacks and the din inverter
    strip(cell, DL_X - 1.0, Y_WRITE, [0.84] * 2, [0.15] * 2, ["vss", None, "dl"])
    strip(cell, DLB_X, Y_WRITE, [0.84] * 2, [0.15] * 2, ["dlb", None, "vss"])
    strip(cell, 0.38, Y_WRITE + 0.42, [0.42], [0.15], ["write_din_b", "vss"], [0.75])
    box(cell, "nsdm", 0.38 - 0.27, Y_WRITE - 0.125, DLB_X + 1.27, Y_WRITE + 0.965)
    for x in (DL_X, DLB_X):
        contact(cell, x, Y_WRITE + 0.42, "li", "met1")
    for x, y in ((DL_X - 1.0, Y_WRITE + 0.24), (DLB_X + 1.0, Y_WRITE + 0.24), (1.13, Y_WRITE + 0.63)):
        contact(cell, x, y, "li", "met1")
        box(cell, "met1", x - 0.07, Y_VSS_WRITE, x + 0.07, y)
        contact(cell, x, Y_VSS_WRITE, "met1", "met2")

    # gates: data above, enable below
    for x, net in ((DL_X - 0.75, "write_din_b"), (DLB_X + 0.75, "din")):
        poly_path(cell, [(x, Y_WRITE + 0.84), (x, Y_WRITE_GATES)])
        gate_contact(cell, x, Y_WRITE_GATES, "met1" if net == "write_din_b" else "met2")
    for x, pad in ((DL_X - 0.25, 2.40), (DLB_X + 0.25, mirror(2.40))):
        poly_path(cell, [(x, Y_WRITE), (x, Y_WEN), (pad, Y_WEN)])
        gate_contact(cell, pad, Y_WEN, "met2")

    # din inverter output to its stack
    contact(cell, 0.38, Y_WRITE + 0.63, "li", "met1")
    contact(cell, 0.38, Y_AMP_P + 0.21, "li", "met1")
    wire(cell, "met1", [(0.38, Y_AMP_P + 0.21), (0.38, Y_WRITE_GATES), (DL_X - 0.75, Y_WRITE_GATES)], 0.14)

    # din to the inverter and the dlb stack
    poly_path(cell, [(0.755, Y_AMP_P + 0.42), (0.755, Y_WRITE + 0.42)])
    poly_path(cell, [(0.755, -10.0), (DIN_X, -10.0)])
    gate_contact(cell, DIN_X, -10.0, "met2")
    via2(cell, DIN_X, -10.0)
    via2(cell, DIN_X, Y_WRITE_GATES)
    wire(cell, "met2", [(DIN_X, Y_WRITE_GATES), (DLB_X + 0.75, Y_WRITE_GATES)], 0.14)

    # substrate tap
    box(cell, "tap", 8.055, Y_WRITE + 0.42, 8.345, Y_WRITE + 0.84)
    box(cell, "psdm", 7.93, Y_WRITE + 0.295, 8.47, Y_WRITE + 0.965)
    contact(cell, 8.2, Y_WRITE + 0.63, "diff", "met1")
    box(cell, "met1", 8.2 - 0.07, Y_VSS_WRITE, 8.2 + 0.07, Y_WRITE + 0.63)
    contact(cell, 8.2, Y_VSS_WRITE, "met1", "met2")

    rail(cell, "wen", Y_WEN)
    rail(cell, "vss", Y_VSS_WRITE)


# Amplifier: isolation, latch pmos and data-line precharge

Y_AMP_P = -12.69
Y_PRE_BAR = -11.43
Y_AMP_P_GATES = -13.01
Y_LATCH = -13.50
Y_ISO = -14.00
Y_LATCH_B = -14.50
Y_VDD_AMP = Y_AMP_P + 0.42


def draw_amplifier_top(cell):
    strip(cell, 0.38, Y_AMP_P, [0.42, 0.64, 0.84, 0.84], [0.15] * 4,
          ["write_din_b", "vdd", "dl", "latch", "vdd"], [0.75] * 4)
    strip(cell, 4.505, Y_AMP_P, [0.42], [0.15], ["dl", "dlb"], [0.75])
    strip(cell, 6.38, Y_AMP_P, [0.84, 0.84, 0.64], [0.15] * 3, ["vdd", "latch_b", "dlb", "vdd"], [0.75] * 3)
    box(cell, "psdm", 0.38 - 0.27, Y_AMP_P - 0.125, 8.90, Y_AMP_P + 0.965)
    box(cell, "nwell", -0.3, Y_AMP_P - 0.18, 9.55, Y_WRITE - 0.35)

    # well tap
    box(cell, "tap", 9.055, Y_AMP_P + 0.21, 9.345, Y_AMP_P + 0.63)
    box(cell, "nsdm", 8.93, Y_AMP_P + 0.085, 9.47, Y_AMP_P + 0.755)
    contact(cell, 9.2, Y_VDD_AMP, "diff", "met2")

    # supply through the row
    for x in (1.13, 3.38, 6.38, 8.63):
        contact(cell, x, Y_VDD_AMP, "li", "met2")
    rail(cell, "vdd", Y_VDD_AMP)

    # data lines into the row
    for x, y in ((1.88, Y_AMP_P + 0.50), (4.505, Y_AMP_P + 0.21), (5.255, Y_AMP_P + 0.21), (7.88, Y_AMP_P + 0.50)):
        contact(cell, x, y, "li", "met1")
        box(cell, "met1", x - 0.07, y, x + 0.07, Y_DATA)
    wire(cell, "met1", [(1.88, Y_DATA), (4.505, Y_DATA)], 0.14)
    wire(cell, "met1", [(5.255, Y_DATA), (7.88, Y_DATA)], 0.14)

    # precharge gates joined on poly above the row
    for x in (1.505, 4.88, 8.255):
        poly_path(cell, [(x, Y_AMP_P + 0.4), (x, Y_PRE_BAR)])
    poly_path(cell, [(1.505, Y_PRE_BAR), (8.255, Y_PRE_BAR)])
    gate_contact(cell, CELL_WIDTH, Y_PRE_BAR, "met2")
    via2(cell, CELL_WIDTH, Y_PRE_BAR)
    via2(cell, CELL_WIDTH, Y_PRE_B)
    box(cell, "met3", CELL_WIDTH - 0.15, Y_PRE_BAR, CELL_WIDTH + 0.15, Y_PRE_B)

    # isolation and cross-coupled gates below the row
    for x in (2.255, 3.005, 6.755, 7.505):
        poly_path(cell, [(x, Y_AMP_P), (x, Y_AMP_P_GATES)])
        gate_contact(cell, x, Y_AMP_P_GATES, "met1")
    for x in (2.255, 7.505):
        box(cell, "met1", x - 0.07, Y_ISO, x + 0.07, Y_AMP_P_GATES)
        contact(cell, x, Y_ISO, "met1", "met2")
    wire(cell, "met2", [(2.255, Y_ISO), (7.505, Y_ISO)], 0.14)

    # latch nodes from the row
    for x, y, bottom in ((2.63, Y_LATCH, Y_A1_JOG), (7.13, Y_LATCH_B, Y_LATCH_B)):
        contact(cell, x, Y_AMP_P + 0.24, "li", "met1")
        box(cell, "met1", x - 0.07, bottom, x + 0.07, Y_AMP_P + 0.24)
        contact(cell, x, y, "met1", "met2")
    box(cell, "met1", 6.755 - 0.07, Y_LATCH, 6.755 + 0.07, Y_AMP_P_GATES)
    box(cell, "met1", 3.005 - 0.07, Y_LATCH_B, 3.005 + 0.07, Y_AMP_P_GATES)
    contact(cell, 3.005, Y_LATCH_B, "met1", "met2")


# Amplifier: latch nmos, common centroid with dummies

Y_LATCH_N = -15.80
Y_LATCH_N_GATES = -14.40
Y_A_HALF_GATES = -14.48
Y_A1_JOG = -14.70
Y_VSS_LATCH = Y_LATCH_N + 0.50
Y_DUMMY_GATES = Y_LATCH_N - 0.32
Y_VSS_TAIL = -18.45


def draw_latch(cell):
    pitch = [0.75]
    strip(cell, 0.195, Y_LATCH_N, [1.0], [0.4], ["vss", "vss"], pitch)
    strip(cell, 1.505, Y_LATCH_N, [1.0], [0.4], ["tail", "latch"], pitch)
    strip(cell, 3.755, Y_LATCH_N, [1.0] * 2, [0.4] * 2, ["latch_b", "tail", "latch_b"], pitch * 2)
    strip(cell, 6.755, Y_LATCH_N, [1.0], [0.4], ["latch", "tail"], pitch)
    strip(cell, 8.065, Y_LATCH_N, [1.0], [0.4], ["vss", "vss"], pitch)
    box(cell, "nsdm", 0.195 - 0.27, Y_LATCH_N - 0.125, 8.815 + 0.27, Y_LATCH_N + 1.125)

    # dummies tied to vss
    for left, outer, drop in ((0.195, 0.195, 0.195), (8.065, 8.815, 9.20)):
        for x in (left, left + 0.75):
            box(cell, "li", x - 0.085, Y_DUMMY_GATES, x + 0.085, Y_LATCH_N + 0.2)
        contact(cell, outer, Y_VSS_LATCH, "li", "met1")
        wire(cell, "met1", [(outer, Y_VSS_LATCH), (drop, Y_VSS_LATCH), (drop, Y_VSS_TAIL)], 0.14)
        contact(cell, drop, Y_VSS_TAIL, "met1", "met2")
        poly_path(cell, [(left + 0.375, Y_LATCH_N), (left + 0.375, Y_DUMMY_GATES)], 0.4)
        gate_contact(cell, left + 0.375, Y_DUMMY_GATES, "li", 0.4)
        box(cell, "li", left - 0.085, Y_DUMMY_GATES - 0.085, left + 0.835, Y_DUMMY_GATES + 0.085)

    # drains up to the latch lines
    top = Y_LATCH_N + 0.86
    for x, y, half in ((6.755, Y_LATCH, 0.07), (3.755, Y_LATCH_B, 0.13), (5.255, Y_LATCH_B, 0.13)):
        contact(cell, x, top, "li", "met1")
        box(cell, "met1", x - half, top, x + half, y)
        contact(cell, x, y, "met1", "met2")

    # The left half's drain joins latch under the iso line, which runs between the two
    # latch lines so that it kicks both nodes alike when it rises.
    contact(cell, 2.255, top, "li", "met1")
    wire(cell, "met1", [(2.255, top), (2.255, Y_A1_JOG), (2.63, Y_A1_JOG)], 0.14)

    # gates: the A halves on latch_b, the B halves joined on latch
    for x in (1.88, 7.13):
        poly_path(cell, [(x, Y_LATCH_N + 1.0), (x, Y_A_HALF_GATES)], 0.4)
        gate_contact(cell, x, Y_A_HALF_GATES, "met1", 0.4)
        contact(cell, x, Y_LATCH_B, "met1", "met2")
    for x in (4.13, 4.88):
        poly_path(cell, [(x, Y_LATCH_N + 1.0), (x, Y_LATCH_N_GATES)], 0.4)
    poly_path(cell, [(4.13, Y_LATCH_N_GATES), (4.88, Y_LATCH_N_GATES)], 0.33)
    gate_contact(cell, 4.505, Y_LATCH_N_GATES, "met1")
    box(cell, "met1", 4.505 - 0.07, Y_LATCH, 4.505 + 0.07, Y_LATCH_N_GATES)
    contact(cell, 4.505, Y_LATCH, "met1", "met2")
    wire(cell, "met2", [(2.63, Y_LATCH), (6.755, Y_LATCH)], 0.14)
    wire(cell, "met2", [(1.88, Y_LATCH_B), (7.13, Y_LATCH_B)], 0.14)


# Amplifier: tail and margin legs

Y_TAIL = -16.90
Y_LEG_JOGS = -16.40
Y_LEGS_TOP = -17.95
Y_LEG_GATES = Y_LEGS_TOP + 0.45
Y_MARGIN_GATES = -19.10
Y_LATCH_STUB = -17.27
Y_LATCH_STUB_VIA = -17.35
LATCH_STUB_END = 3.2
MARGIN_ONE_X = 2.01
MARGIN_ZERO_X = 7.00
Y_SAE = -19.35


def centroid_mirror(x):
    return 9.01 - x


def draw_tail(cell):
    # Each leg's switch sits straight under the latch node it pulls, the margin_one leg
    # under a drain of xlatch_n and the margin_zero leg under a gate of xlatch_n, which is
    # on latch_b, so that neither node needs a line of its own below the latch row.
    strip(cell, 0.855, Y_LEGS_TOP - 0.6, [0.6] * 2, [0.25, 0.15], ["tail", None, "latch"], [0.65, 0.75])
    strip(cell, 7.13, Y_LEGS_TOP - 0.6, [0.6] * 2, [0.15, 0.25], ["latch_b", None, "tail"], [0.75, 0.65])
    strip(cell, 3.755, Y_LEGS_TOP - 1.0, [1.0] * 2, [0.15] * 2, ["vss", "tail", "vss"], [0.75, 0.75])
    box(cell, "nsdm", 0.855 - 0.27, Y_LEGS_TOP - 1.125, 8.53 + 0.27, Y_LEGS_TOP + 0.125)

    # tails onto one line
    for x in (1.505, 7.505):
        box(cell, "met1", x - 0.07, Y_TAIL, x + 0.07, Y_LATCH_N + 0.14)
        contact(cell, x, Y_LATCH_N + 0.14, "li", "met1")
        contact(cell, x, Y_TAIL, "met1", "met2")
    contact(cell, 4.505, Y_LATCH_N + 0.14, "li", "met1")
    contact(cell, 4.505, Y_LEGS_TOP - 0.14, "li", "met1")
    box(cell, "met1", 4.505 - 0.07, Y_LEGS_TOP - 0.14, 4.505 + 0.07, Y_LATCH_N + 0.14)
    contact(cell, 4.505, Y_TAIL, "met1", "met2")
    for x in (0.855, 8.53):
        contact(cell, x, Y_LEGS_TOP - 0.30, "li", "met1")
        box(cell, "met1", x - 0.07, Y_LEGS_TOP - 0.30, x + 0.07, Y_TAIL)
        contact(cell, x, Y_TAIL, "met1", "met2")
    wire(cell, "met2", [(0.855, Y_TAIL), (8.53, Y_TAIL)], 0.14)

    # leg drains straight down from the latch row
    for x in (2.255, 7.13):
        contact(cell, x, Y_LEGS_TOP - 0.30, "li", "met1")
        box(cell, "met1", x - 0.07, Y_LEGS_TOP - 0.30, x + 0.07, Y_LATCH_N_GATES)
    contact(cell, 2.255, Y_LATCH_N + 0.14, "li", "met1")

    # leg gates from the other node
    box(cell, "met1", 1.88 - 0.07, Y_LEG_GATES, 1.88 + 0.07, Y_LATCH_N_GATES)
    wire(cell, "met1", [(1.88, Y_LEG_GATES), (1.50, Y_LEG_GATES)], 0.14)
    contact(cell, 6.755, Y_LATCH_N + 0.14, "li", "met1")
    box(cell, "met1", 6.755 - 0.07, Y_LEG_JOGS, 6.755 + 0.07, Y_LATCH_N + 0.14)
    for x in (1.88, 3.005, 6.005, 6.755, 7.885):
        contact(cell, x, Y_LEG_JOGS, "met1", "met2")
    wire(cell, "met2", [(1.88, Y_LEG_JOGS), (3.005, Y_LEG_JOGS)], 0.14)
    wire(cell, "met2", [(6.005, Y_LEG_JOGS), (7.885, Y_LEG_JOGS)], 0.14)
    box(cell, "met1", 7.885 - 0.07, Y_LEG_GATES, 7.885 + 0.07, Y_LEG_JOGS)

    # Run a latch stub along the tail line. latch_b meets tail beside the A halves' tail drops,
    # and the tail's fall at sae would otherwise pull latch_b down first.
    contact(cell, 7.885, Y_LATCH_STUB_VIA, "met1", "met2", along="x")
    wire(cell, "met2", [(7.885, Y_LATCH_STUB_VIA), (7.885, Y_LATCH_STUB), (LATCH_STUB_END, Y_LATCH_STUB)], 0.14)
    for gate, x in ((1.18, 1.50), (8.205, 7.885)):
        poly_path(cell, [(gate, Y_LEGS_TOP), (gate, Y_LEG_GATES)], 0.25)
        box(cell, "poly", min(gate - 0.125, x - 0.135), Y_LEG_GATES - 0.165, max(gate + 0.125, x + 0.135),
            Y_LEG_GATES + 0.165)
        gate_contact(cell, x, Y_LEG_GATES, "met1")

    # tail supply and enable
    for x in (3.755, 5.255):
        contact(cell, x, Y_VSS_TAIL, "li", "met2")
    rail(cell, "vss", Y_VSS_TAIL)
    for x in (4.13, 4.88):
        poly_path(cell, [(x, Y_LEGS_TOP - 1.0), (x, Y_SAE)])
    box(cell, "poly", 4.13 - 0.075, Y_SAE - 0.165, 4.88 + 0.075, Y_SAE + 0.165)
    gate_contact(cell, 4.505, Y_SAE, "met2")
    rail(cell, "sae", Y_SAE)

    # switch gates below the legs
    for x, pad in ((1.88, MARGIN_ONE_X), (7.505, MARGIN_ZERO_X)):
        poly_path(cell, [(x, Y_LEGS_TOP - 0.6), (x, Y_MARGIN_GATES), (pad, Y_MARGIN_GATES)])
        gate_contact(cell, pad, Y_MARGIN_GATES, "met1")


# Output sensing gates and the iso_b gate

Y_A_TOP = -19.70
Y_VDD_A = -20.00
Y_ISO_B = -21.00
Y_A_GATES = -21.72
Y_A_N_TOP = -22.05
Y_VSS_A = -22.26
Y_A_JOG = -22.85
ISO_X = 9.88
WEN_X = 8.755
ZERO_X = 6.55


def tap_pair(cell, x, y_vdd, y_vss):
    """Place a well tap on a vdd rail and a substrate tap on a vss rail."""
    for y, implant in ((y_vdd, "nsdm"), (y_vss, "psdm")):
        box(cell, "tap", x - 0.145, y - 0.21, x + 0.145, y + 0.21)
        box(cell, implant, x - 0.27, y - 0.335, x + 0.27, y + 0.335)
        contact(cell, x, y, "diff", "met2")


def draw_sensing(cell):
    strip(cell, 2.63, Y_A_TOP, [1.68] * 2, [0.15] * 2, ["vdd", None, "one"], [0.75] * 2, top=True)
    strip(cell, 4.88, Y_A_TOP, [1.68] * 2, [0.15] * 2, ["zero", None, "vdd"], [0.75] * 2, top=True)
    strip(cell, 7.63, Y_A_TOP, [0.84] * 3, [0.15] * 3, ["iso_b", None, "vdd", "iso"], [0.75] * 3, top=True)
    strip(cell, 2.63, Y_A_N_TOP, [0.42] * 2, [0.15] * 2, ["vss", "one", "vss"], [0.75] * 2, top=True)
    strip(cell, 4.88, Y_A_N_TOP, [0.42] * 2, [0.15] * 2, ["vss", "zero", "vss"], [0.75] * 2, top=True)
    strip(cell, 7.63, Y_A_N_TOP, [0.84, 0.42, 0.42], [0.15] * 3, ["vss", "iso_b", "vss", "iso"], [0.75] * 3,
          top=True)
    box(cell, "psdm", 2.36, Y_A_TOP - 1.805, ISO_X + 0.27, Y_A_TOP + 0.125)
    box(cell, "nsdm", 2.36, Y_A_N_TOP - 0.965, ISO_X + 0.27, Y_A_N_TOP + 0.125)
    box(cell, "nwell", 0.6, Y_A_TOP - 1.86, ISO_X + 0.33, -19.40)
    tap_pair(cell, 1.0, Y_VDD_A, Y_VSS_A)

    # gates through the gap between the rows
    for x in (3.005, 3.755, 5.255, 6.005):
        poly_path(cell, [(x, Y_A_TOP - 1.68), (x, Y_A_N_TOP)])
    for x in (8.005, 8.755, 9.505):
        poly_path(cell, [(x, Y_A_TOP - 0.84), (x, Y_A_N_TOP)])
    box(cell, "poly", 3.755 - 0.075, Y_A_GATES - 0.165, 5.255 + 0.075, Y_A_GATES + 0.165)
    for x in (3.005, 4.505, 6.005, 9.505):
        gate_contact(cell, x, Y_A_GATES, "met1")
    poly_path(cell, [(8.005, Y_A_TOP), (8.005, Y_SAE)])
    gate_contact(cell, 8.005, Y_SAE, "met2")
    gate_contact(cell, WEN_X, Y_A_GATES, "met2")
    via2(cell, WEN_X, Y_A_GATES)
    via2(cell, WEN_X, Y_WEN)
    box(cell, "met3", WEN_X - 0.15, Y_A_GATES, WEN_X + 0.15, Y_WEN)

    # latch nodes down to their sensing gates
    for x in (3.005, 6.005):
        box(cell, "met1", x - 0.07, Y_A_GATES, x + 0.07, Y_LEG_JOGS)

    # supplies
    for x in (2.63, 6.38, 9.13):
        contact(cell, x, Y_VDD_A, "li", "met2")
    for x in (2.63, 4.13, 4.88, 6.38, 7.63, 9.13):
        contact(cell, x, Y_VSS_A, "li", "met2")
    rail(cell, "vdd", Y_VDD_A)
    rail(cell, "vss", Y_VSS_A)

    # iso_b to the sensing gates and the iso inverter
    contact(cell, 7.63, Y_A_TOP - 0.6, "li", "met1")
    contact(cell, 8.38, Y_VSS_A, "li", "met1")
    wire(cell, "met1", [(7.63, Y_A_TOP - 0.6), (7.63, Y_A_GATES), (8.38, Y_A_GATES), (8.38, Y_VSS_A)], 0.14)
    for x in (4.505, 9.505):
        box(cell, "met1", x - 0.07, Y_A_GATES, x + 0.07, Y_ISO_B)
    for x in (4.505, 7.63, 9.505):
        contact(cell, x, Y_ISO_B, "met1", "met2")
    wire(cell, "met2", [(4.505, Y_ISO_B), (9.505, Y_ISO_B)], 0.14)

    # iso up to the isolation gates
    contact(cell, ISO_X, Y_A_TOP - 0.6, "li", "met1")
    contact(cell, ISO_X, Y_VSS_A, "li", "met1")
    box(cell, "met1", ISO_X - 0.07, Y_VSS_A, ISO_X + 0.07, Y_ISO)
    contact(cell, ISO_X, Y_ISO, "met1", "met2")
    wire(cell, "met2", [(7.505, Y_ISO), (ISO_X, Y_ISO)], 0.14)

    # one and zero outputs
    contact(cell, 4.13, Y_A_TOP - 0.66, "li", "met1")
    contact(cell, 3.38, Y_VSS_A, "li", "met1")
    wire(cell, "met1", [(4.13, Y_A_TOP - 0.66), (4.13, Y_A_GATES), (3.38, Y_A_GATES), (3.38, -23.09),
                        (5.385, -23.09)], 0.14)
    contact(cell, 4.88, Y_A_TOP - 0.66, "li", "met1")
    contact(cell, 5.63, Y_VSS_A, "li", "met1")
    wire(cell, "met1", [(4.88, Y_A_TOP - 0.66), (4.88, Y_A_GATES), (5.63, Y_A_GATES), (5.63, Y_A_JOG),
                        (ZERO_X, Y_A_JOG)], 0.14)
    contact(cell, ZERO_X, Y_A_JOG, "met1", "met2")
    via2(cell, ZERO_X, Y_A_JOG)


# Margin enables, din and margin inverters, set inverter

Y_B_TOP = -23.80
Y_B_ABOVE = -23.48
Y_VDD_B = -24.01
Y_B_GATES = -24.96
Y_B_N_TOP = -25.30
Y_VSS_B = -25.51
Y_MARGIN = -26.04


def draw_margin_logic(cell):
    strip(cell, 0.51, Y_B_TOP, [0.84] * 2, [0.15] * 2, ["vdd", None, "margin_one"], [0.75] * 2, top=True)
    strip(cell, 2.76, Y_B_TOP, [0.42] * 2, [0.15] * 2, ["din_b", "vdd", "margin_b"], [0.75] * 2, top=True)
    strip(cell, 5.01, Y_B_TOP, [0.42], [0.15], ["vdd", "set_b"], [0.75], top=True)
    strip(cell, 7.00, Y_B_TOP, [0.84] * 2, [0.15] * 2, ["margin_zero", None, "vdd"], [0.75] * 2, top=True)
    strip(cell, 0.51, Y_B_N_TOP, [0.42] * 2, [0.15] * 2, ["vss", "margin_one", "vss"], [0.75] * 2, top=True)
    strip(cell, 2.76, Y_B_N_TOP, [0.42] * 2, [0.15] * 2, ["din_b", "vss", "margin_b"], [0.75] * 2, top=True)
    strip(cell, 5.01, Y_B_N_TOP, [1.26], [0.15], ["vss", "set_b"], [0.75], top=True)
    strip(cell, 7.00, Y_B_N_TOP, [0.42] * 2, [0.15] * 2, ["vss", "margin_zero", "vss"], [0.75] * 2, top=True)
    box(cell, "psdm", 0.24, Y_B_TOP - 0.965, 8.77, Y_B_TOP + 0.125)
    box(cell, "nsdm", 0.24, Y_B_N_TOP - 1.385, 8.77, Y_B_N_TOP + 0.125)
    box(cell, "nwell", 0.05, Y_B_TOP - 1.02, 9.65, -23.30)
    tap_pair(cell, 9.3, Y_VDD_B, Y_VSS_B)

    # gates through the gap
    for x, bottom in ((0.885, 0.84), (1.635, 0.84), (3.135, 0.42), (3.885, 0.42), (5.385, 0.42),
                      (7.375, 0.84), (8.125, 0.84)):
        poly_path(cell, [(x, Y_B_TOP - bottom), (x, Y_B_N_TOP)])
    for x in (0.885, 8.125):
        gate_contact(cell, x, Y_B_GATES, "met2")
    gate_contact(cell, 5.385, Y_B_GATES, "met1")
    for x in (3.135, 7.375):
        poly_path(cell, [(x, Y_B_TOP), (x, Y_B_ABOVE)])
        gate_contact(cell, x, Y_B_ABOVE, "met2")
    via2(cell, DIN_X, Y_B_ABOVE)
    wire(cell, "met2", [(DIN_X, Y_B_ABOVE), (7.375, Y_B_ABOVE)], 0.26)
    poly_path(cell, [(1.635, Y_B_N_TOP - 0.42), (1.635, Y_MARGIN)])
    gate_contact(cell, 1.635, Y_MARGIN, "met1")
    poly_path(cell, [(3.885, Y_B_N_TOP - 0.42), (3.885, Y_MARGIN)])
    gate_contact(cell, 3.885, Y_MARGIN, "met2")
    rail(cell, "margin", Y_MARGIN)

    # one down to the set inverter
    box(cell, "met1", 5.385 - 0.07, Y_B_GATES, 5.385 + 0.07, -23.09)

    # supplies
    for x in (0.51, 3.51, 5.01, 8.5):
        contact(cell, x, Y_VDD_B, "li", "met2")
    for x in (0.51, 2.01, 3.51, 5.01, 7.0, 8.5):
        contact(cell, x, Y_VSS_B, "li", "met2")
    rail(cell, "vdd", Y_VDD_B)
    rail(cell, "vss", Y_VSS_B)

    # enables up to the switch gates
    for x_p, x_n in ((MARGIN_ONE_X, 1.26), (MARGIN_ZERO_X, 7.75)):
        contact(cell, x_p, Y_B_TOP - 0.6, "li", "met1")
        contact(cell, x_n, Y_VSS_B, "li", "met1")
        wire(cell, "met1", [(x_p, Y_MARGIN_GATES), (x_p, Y_B_GATES), (x_n, Y_B_GATES), (x_n, Y_VSS_B)], 0.14)

    # inverter outputs
    for x in (2.76, 4.26):
        contact(cell, x, Y_B_TOP - 0.21, "li", "met1")
        contact(cell, x, Y_VSS_B, "li", "met1")
    wire(cell, "met1", [(2.76, Y_B_TOP - 0.21), (2.76, Y_MARGIN), (1.635, Y_MARGIN)], 0.14)
    box(cell, "met1", 4.26 - 0.07, Y_VSS_B, 4.26 + 0.07, Y_B_TOP - 0.21)
    contact(cell, 4.26, Y_B_GATES, "met1", "met2")
    wire(cell, "met2", [(0.885, Y_B_GATES), (8.125, Y_B_GATES)], 0.14)

    # set_b down to the q pull-up
    contact(cell, 5.76, Y_B_TOP - 0.21, "li", "met1")
    contact(cell, 5.76, Y_VSS_B, "li", "met1")


# q driver and keeper

Y_C_TOP = -27.45
Y_C_ABOVE = -27.10
Y_VDD_C = -27.66
Y_C_GAP = -28.71
Y_C_N_TOP = -28.97
Y_VSS_C = -29.18
Y_C_BELOW = -30.32
Y_BOTTOM = -30.70
Q_X = 4.63


def draw_output(cell):
    strip(cell, 1.78, Y_C_TOP, [0.42] * 2, [0.15, 1.0], ["hold_b", "vdd", "q"], [0.75, 1.35], top=True)
    strip(cell, Q_X, Y_C_TOP, [1.0] * 4, [0.15] * 4, ["q", "vdd", "q", "vdd", "q"], [0.75] * 4, top=True)
    strip(cell, 1.78, Y_C_N_TOP, [0.42] * 2, [0.15, 1.0], ["hold_b", "vss", "q"], [0.75, 1.35], top=True)
    strip(cell, Q_X, Y_C_N_TOP, [1.0] * 2, [0.15] * 2, ["q", "vss", "q"], [0.75] * 2, top=True)
    box(cell, "psdm", 1.51, Y_C_TOP - 1.125, 7.90, Y_C_TOP + 0.125)
    box(cell, "nsdm", 1.51, Y_C_N_TOP - 1.125, 7.90, Y_C_N_TOP + 0.125)
    box(cell, "nwell", 1.45, Y_C_TOP - 1.18, 8.95, -26.95)
    tap_pair(cell, 8.5, Y_VDD_C, Y_VSS_C)

    # keeper gates shared by both rows
    for x, length in ((2.155, 0.15), (3.205, 1.0)):
        poly_path(cell, [(x, Y_C_TOP - 0.42), (x, Y_C_N_TOP)], length)
    poly_path(cell, [(3.205, Y_C_TOP), (3.205, Y_C_ABOVE)], 1.0)
    gate_contact(cell, 3.205, Y_C_ABOVE, "met1", 1.0)
    poly_path(cell, [(2.155, Y_C_N_TOP - 0.42), (2.155, Y_C_BELOW)])
    gate_contact(cell, 2.155, Y_C_BELOW, "met1")

    # pull-up gates on set_b, pull-down gates on zero
    for x in (5.005, 5.755, 6.505, 7.255):
        poly_path(cell, [(x, Y_C_TOP), (x, Y_C_ABOVE)])
    box(cell, "poly", 5.005 - 0.075, Y_C_ABOVE - 0.165, 7.255 + 0.075, Y_C_ABOVE + 0.165)
    gate_contact(cell, 5.76, Y_C_ABOVE, "met1")
    box(cell, "met1", 5.76 - 0.07, Y_C_ABOVE, 5.76 + 0.07, Y_B_TOP - 0.21)
    for x in (5.005, 5.755):
        poly_path(cell, [(x, Y_C_N_TOP - 1.0), (x, Y_C_BELOW)])
    box(cell, "poly", 5.005 - 0.075, Y_C_BELOW - 0.165, ZERO_X + 0.135, Y_C_BELOW + 0.165)
    gate_contact(cell, ZERO_X, Y_C_BELOW, "met2")
    via2(cell, ZERO_X, Y_C_BELOW)
    box(cell, "met3", ZERO_X - 0.15, Y_C_BELOW, ZERO_X + 0.15, Y_A_JOG)

    # supplies
    for x in (2.53, 5.38, 6.88):
        contact(cell, x, Y_VDD_C, "li", "met2")
    for x in (2.53, 5.38):
        contact(cell, x, Y_VSS_C, "li", "met2")
    rail(cell, "vdd", Y_VDD_C)
    rail(cell, "vss", Y_VSS_C)

    # q joins both rows and leaves at the bottom edge
    for x in (3.88, Q_X, 6.13, 7.63):
        contact(cell, x, Y_C_TOP - 0.21, "li", "met1")
        box(cell, "met1", x - 0.07, Y_C_GAP, x + 0.07, Y_C_TOP - 0.21)
    for x in (3.88, Q_X, 6.13):
        contact(cell, x, Y_C_N_TOP - 0.21, "li", "met1")
        box(cell, "met1", x - 0.07, Y_C_N_TOP - 0.21, x + 0.07, Y_C_GAP)
    wire(cell, "met1", [(3.88, Y_C_GAP), (7.63, Y_C_GAP)], 0.14)
    wire(cell, "met1", [(3.88, Y_C_N_TOP - 0.21), (3.88, Y_C_BELOW), (2.155, Y_C_BELOW)], 0.14)
    box(cell, "met1", Q_X - 0.07, Y_BOTTOM, Q_X + 0.07, Y_C_N_TOP - 0.21)
    label(cell, "met1", "q", Q_X, Y_BOTTOM + 0.1)

    # hold_b to the keeper gate
    for y in (Y_C_TOP - 0.21, Y_C_N_TOP - 0.21):
        contact(cell, 1.78, y, "li", "met1")
    wire(cell, "met1", [(1.78, Y_C_N_TOP - 0.21), (1.78, Y_C_ABOVE), (3.205, Y_C_ABOVE)], 0.14)

    # din enters at the bottom edge
    box(cell, "met3", DIN_X - 0.15, Y_BOTTOM, DIN_X + 0.15, Y_WRITE_GATES)
    label(cell, "met3", "din", DIN_X, Y_BOTTOM + 0.1)

    # join the supply rails at the edges
    array_vss = [(2 * k + 1) * CELL_HEIGHT for k in range(ROWS // 2)] + [ROWS * CELL_HEIGHT + 1.35]
    for x, net, rails in ((-0.05, "vss", [-1.35, Y_VSS_WRITE, Y_VSS_TAIL, Y_VSS_A, Y_VSS_B, Y_VSS_C]
                           + array_vss),
                          (9.80, "vdd", (-1.85, Y_VDD_AMP, Y_VDD_A, Y_VDD_B, Y_VDD_C))):
        for y in rails:
            via2(cell, x, y)
        box(cell, "met3", x - 0.15, min(rails), x + 0.15, max(rails))


# Slice

def draw_slice():
    top = layout.create_cell("slice")
    bitcell = draw_bitcell()
    taps = draw_taps()
    draw_array(top, bitcell, taps)
    draw_columns(top)
    draw_write_driver(top)
    draw_amplifier_top(top)
    draw_latch(top)
    draw_tail(top)
    draw_sensing(top)
    draw_margin_logic(top)
    draw_output(top)
    for layer, gap in (("npc", 0.27), ("nwell", 1.27)):
        close_gaps(top, layer, gap)
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/slice.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    draw_slice()
    layout.write(out)
