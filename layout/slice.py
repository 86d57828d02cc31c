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
MUX_P_WIDTH = 1.6
# Everything from the mux pmos down sits lower by the pmos growth from 0.64 um.
DROP = MUX_P_WIDTH - 0.64
Y_PRE_B = -3.24
Y_SEL0_B = -3.90
Y_SEL1_B = -4.40
Y_MUX_P = -5.40 - DROP
Y_MUX_N = -6.64 - DROP
Y_SEL0 = -7.00 - DROP
Y_SEL1 = -7.45 - DROP
Y_DL = -8.36 - DROP
Y_DLB_RUN = -7.95 - DROP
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
        width = MUX_P_WIDTH if up else 0.64
        edge = y + width + 0.13 if up else y - 0.13
        strip(cell, BL_LINES["bl0"], y, [width], [0.15], ["bl0", "dl"])
        strip(cell, BL_LINES["blb0"], y, [width] * 2, [0.15] * 2, ["blb0", "dlb", "blb1"], [1.01, 1.01])
        strip(cell, mirror(BL_LINES["bl0"]) - PITCH, y, [width], [0.15], ["dl", "bl1"])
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
        box(cell, implant, BL_X - 0.27, y - 0.125, mirror(BL_X) + 0.27, y + width + 0.125)
        for net, height in zip(selects, heights):
            rail(cell, net, height)
    box(cell, "nwell", BL_X - 0.35, Y_MUX_P - 0.18, mirror(BL_X) + 0.35, Y_MUX_P + MUX_P_WIDTH + 0.36)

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

Y_WRITE = -9.99 - DROP
Y_WRITE_GATES = -8.83 - DROP
Y_WEN = -10.45 - DROP
Y_VSS_WRITE = -11.05 - DROP
Y_DATA = -11.45 - DROP
Y_DIN = -10.0 - DROP
DIN_X = 0.75
DL_X = 3.88
DLB_X = mirror(DL_X)


def draw_write_driver(cell):
    # data lines down to the amplifier
    contact(cell, DL_X, Y_DL, "met1", "met2", along="x")
    box(cell, "met1", DL_X - 0.07, Y_DATA, DL_X + 0.07, Y_DL)
    wire(cell, "met1", [(CELL_WIDTH, Y_MUX_P + 0.32), (CELL_WIDTH, Y_DLB_RUN), (DLB_X, Y_DLB_RUN), (DLB_X, Y_DATA)], 0.14)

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
    contact(cell, 0.38, Y_VDD_AMP, "li", "met1")
    wire(cell, "met1", [(0.38, Y_VDD_AMP), (0.38, Y_WRITE_GATES), (DL_X - 0.75, Y_WRITE_GATES)], 0.14)

    # din to the inverter and the dlb stack
    poly_path(cell, [(0.755, Y_AMP_TOP), (0.755, Y_WRITE + 0.42)])
    poly_path(cell, [(0.755, Y_DIN), (DIN_X, Y_DIN)])
    gate_contact(cell, DIN_X, Y_DIN, "met2")
    via2(cell, DIN_X, Y_DIN)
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


# Amplifier: precharge and latch pmos

Y_AMP_TOP = -12.95
Y_VDD_AMP = Y_AMP_TOP - 0.21
Y_SAE_BAR = -12.45
Y_SAE_PAD = -12.65
Y_CROSS = -14.15
CROSS_PAD = 2.80
Y_GATE_TRACK = -13.98
Y_DRAIN_TRACK = -14.36
TWIST = (4.50, CELL_WIDTH, 5.26)


def draw_amplifier_top(cell):
    strip(cell, 0.38, Y_AMP_TOP, [0.42, 0.42, 0.84, 0.42], [0.15] * 4,
          ["write_din_b", "vdd", "latch_b", "vdd", "fall_b"], [0.75] * 4, top=True)
    strip(cell, 6.38, Y_AMP_TOP, [0.42, 0.84, 0.42], [0.15] * 3, ["fall", "vdd", "latch", "vdd"], [0.75] * 3,
          top=True)
    box(cell, "psdm", 0.38 - 0.27, Y_AMP_TOP - 0.965, 8.90, Y_AMP_TOP + 0.125)
    box(cell, "nwell", -0.3, Y_AMP_TOP - 1.02, 9.55, Y_WRITE - 0.35)

    # well tap
    box(cell, "tap", 9.055, Y_VDD_AMP - 0.21, 9.345, Y_VDD_AMP + 0.21)
    box(cell, "nsdm", 8.93, Y_VDD_AMP - 0.335, 9.47, Y_VDD_AMP + 0.335)
    contact(cell, 9.2, Y_VDD_AMP, "diff", "met2")

    # supply through the row
    for x in (1.13, 2.63, 7.13, 8.63):
        contact(cell, x, Y_VDD_AMP, "li", "met2")
    rail(cell, "vdd", Y_VDD_AMP)

    # Join the precharge gates on poly above the row, and bring sae up from its rail on
    # met3 down the middle, so that it passes both halves alike.
    for x in (1.505, 3.005, 6.755, 8.255):
        poly_path(cell, [(x, Y_AMP_TOP), (x, Y_SAE_BAR)])
    poly_path(cell, [(1.505, Y_SAE_BAR), (8.255, Y_SAE_BAR)])
    poly_path(cell, [(CELL_WIDTH, Y_SAE_BAR), (CELL_WIDTH, Y_SAE_PAD)])
    gate_contact(cell, CELL_WIDTH, Y_SAE_PAD, "met2")
    via2(cell, CELL_WIDTH, Y_SAE_PAD)
    via2(cell, CELL_WIDTH, Y_SAE)
    box(cell, "met3", CELL_WIDTH - 0.15, Y_SAE, CELL_WIDTH + 0.15, Y_SAE_PAD)

    # The latch pmos gates join the latch nmos gates below on poly. Each side's gates take
    # the far node from a line that is as long as the other side's.
    for gate, ends, pad in ((2.255, (1.385, CROSS_PAD), CROSS_PAD), (7.505, (mirror(CROSS_PAD), 8.375),
                                                                      mirror(CROSS_PAD))):
        poly_path(cell, [(gate, Y_AMP_TOP - 0.84), (gate, Y_CROSS)])
        poly_path(cell, [(ends[0], Y_CROSS), (ends[1], Y_CROSS)])
        gate_contact(cell, pad, Y_CROSS, "met1")
    for x in (CROSS_PAD, mirror(CROSS_PAD)):
        contact(cell, x, Y_GATE_TRACK, "met1", "met2", along="x")

    # Cross the two latch lines at the middle, so that each runs half its length on
    # either track and both see the same neighbours.
    left, middle, right = TWIST
    wire(cell, "met2", [(CROSS_PAD, Y_GATE_TRACK), (middle, Y_GATE_TRACK), (middle, Y_DRAIN_TRACK),
                        (LATCH_N_X[1], Y_DRAIN_TRACK)], 0.14)
    wire(cell, "met2", [(LATCH_N_X[0], Y_DRAIN_TRACK), (left, Y_DRAIN_TRACK)], 0.14)
    wire(cell, "met2", [(right, Y_GATE_TRACK), (mirror(CROSS_PAD), Y_GATE_TRACK)], 0.14)
    contact(cell, left, Y_DRAIN_TRACK, "met1", "met2", along="x")
    contact(cell, right, Y_GATE_TRACK, "met1", "met2", along="x")
    wire(cell, "met1", [(left, Y_DRAIN_TRACK), (left, Y_GATE_TRACK), (right, Y_GATE_TRACK)], 0.14)

    # latch nodes down from the pmos row to the nmos drains
    for x, drain, y in ((1.88, LATCH_N_X[0], Y_DRAIN_TRACK), (7.88, LATCH_N_X[1], Y_DRAIN_TRACK)):
        contact(cell, x, Y_VDD_AMP, "li", "met1")
        wire(cell, "met1", [(x, Y_VDD_AMP), (x, y), (drain, y)], 0.14)

    # input pair drains down from the pmos row
    for x, y in ((3.38, Y_FALL_B), (6.38, Y_FALL)):
        contact(cell, x, Y_VDD_AMP, "li", "met1")
        box(cell, "met1", x - 0.07, y, x + 0.07, Y_VDD_AMP)
        contact(cell, x, y, "met1", "met2")


# Amplifier: latch nmos

Y_LATCH_N_TOP = -14.50
LATCH_N_WIDTH = 1.45
Y_LATCH_N_CONTACT = Y_LATCH_N_TOP - 0.50
Y_FALL = -15.70
Y_FALL_B = -16.20
LATCH_N_X = (1.71, 8.05)


def draw_latch(cell):
    strip(cell, 1.06, Y_LATCH_N_TOP, [LATCH_N_WIDTH] * 2, [0.3] * 2, ["fall", "latch_b", "fall"], [0.65] * 2,
          top=True)
    strip(cell, 7.40, Y_LATCH_N_TOP, [LATCH_N_WIDTH] * 2, [0.3] * 2, ["fall_b", "latch", "fall_b"], [0.65] * 2,
          top=True)
    box(cell, "nsdm", 1.06 - 0.27, Y_LATCH_N_TOP - LATCH_N_WIDTH - 0.125, 8.70 + 0.27, Y_LATCH_N_TOP + 0.125)
    for x in (1.385, 2.035, 7.725, 8.375):
        poly_path(cell, [(x, Y_LATCH_N_TOP), (x, Y_CROSS)], 0.3)

    # drains up to the latch lines
    for x, y in zip(LATCH_N_X, (Y_DRAIN_TRACK, Y_DRAIN_TRACK)):
        contact(cell, x, Y_LATCH_N_CONTACT, "li", "met1")
        box(cell, "met1", x - 0.07, Y_LATCH_N_CONTACT, x + 0.07, y)
        contact(cell, x, y, "met1", "met2", along="x")

    # Take the sources down to the drain lines of the input pair. The outer ones share
    # their column and via with the input pair's end terminals.
    for x, y in ((1.06, Y_FALL), (2.36, Y_FALL), (7.40, Y_FALL_B), (8.70, Y_FALL_B)):
        contact(cell, x, Y_LATCH_N_CONTACT, "li", "met1")
        box(cell, "met1", x - 0.07, y, x + 0.07, Y_LATCH_N_CONTACT)
        contact(cell, x, y, "met1", "met2")
    wire(cell, "met2", [(1.06, Y_FALL), (7.00, Y_FALL)], 0.14)
    wire(cell, "met2", [(2.76, Y_FALL_B), (8.70, Y_FALL_B)], 0.14)


# Amplifier: input pair, common centroid with dummies
# The pair is two units, A B B A and B A A B, so that both drains take two ends and one
# shared terminal and the layout maps dl onto dlb under the mirror.

Y_IN_TOP = -16.45
Y_IN_UP = Y_IN_TOP - 0.35
Y_IN_DOWN = Y_IN_TOP - 0.80
Y_BAR_A = -17.75
Y_BAR_B = -18.30
Y_TAIL = -18.80
IN_UNIT = 1.06
DL_LAND = 4.18


def draw_inputs(cell):
    pitch = [0.85] * 4
    strip(cell, IN_UNIT, Y_IN_TOP, [1.0] * 4, [0.5] * 4, ["fall", "tail", "fall_b", "tail", "fall"], pitch, top=True)
    strip(cell, mirror(IN_UNIT) - 3.4, Y_IN_TOP, [1.0] * 4, [0.5] * 4, ["fall_b", "tail", "fall", "tail", "fall_b"],
          pitch, top=True)

    # Join the implant to the latch row's, which leaves no gap to space as the latch grows.
    box(cell, "nsdm", -0.495 - 0.125, Y_IN_TOP - 1.125, mirror(-0.495) + 0.125,
        Y_LATCH_N_TOP - LATCH_N_WIDTH - 0.125)

    # dummies tied to vss
    for left in (-0.35, mirror(-0.35) - 0.85):
        strip(cell, left, Y_IN_TOP, [1.0], [0.5], ["vss", "vss"], [0.85], top=True)
        gate = left + 0.425
        poly_path(cell, [(gate, Y_IN_TOP - 1.0), (gate, Y_BAR_A)], 0.5)
        gate_contact(cell, gate, Y_BAR_A, "li", 0.5)
        box(cell, "li", left - 0.085, Y_BAR_A - 0.085, left + 0.935, Y_BAR_A + 0.085)
        for x in (left, left + 0.85):
            box(cell, "li", x - 0.085, Y_BAR_A, x + 0.085, Y_IN_TOP - 0.3)
        outer = left if left < 0 else left + 0.85
        contact(cell, outer, Y_BAR_A, "li", "met1")
        box(cell, "met1", outer - 0.07, Y_VSS_AMP, outer + 0.07, Y_BAR_A)
        contact(cell, outer, Y_VSS_AMP, "met1", "met2", along="x")

    # gates: A on the upper bar for dl, B on the lower bar for dlb
    a_gates = (1.485, 4.035, mirror(4.035) + 0.85, mirror(1.485) - 0.85)
    b_gates = tuple(mirror(x) for x in a_gates)
    for gates, y in ((a_gates, Y_BAR_A), (b_gates, Y_BAR_B)):
        for x in gates:
            box(cell, "poly", x - 0.25, y, x + 0.25, Y_IN_TOP - 1.0)
            gate_contact(cell, x, y, "li", 0.5)
        box(cell, "li", 1.485 - 0.085, y - 0.085, mirror(1.485) + 0.085, y + 0.085)
    box(cell, "npc", -0.10, Y_BAR_B - 0.185, mirror(-0.10), Y_BAR_A + 0.185)

    # drains up to their lines, sources down to the tail line
    terminals = [IN_UNIT + 0.85 * k for k in range(5)]
    terminals += [mirror(x) for x in reversed(terminals)]
    nets = ["fall", "tail", "fall_b", "tail", "fall", "fall_b", "tail", "fall", "tail", "fall_b"]
    for x, net in zip(terminals, nets):
        if net == "tail":
            contact(cell, x, Y_IN_DOWN, "li", "met1")
            box(cell, "met1", x - 0.07, Y_TAIL, x + 0.07, Y_IN_DOWN)
            contact(cell, x, Y_TAIL, "met1", "met2")
        else:
            y = Y_FALL if net == "fall" else Y_FALL_B
            contact(cell, x, Y_IN_UP, "li", "met1")
            box(cell, "met1", x - 0.07, Y_IN_UP, x + 0.07, y)
            contact(cell, x, y, "met1", "met2")
    wire(cell, "met2", [(terminals[1], Y_TAIL), (terminals[-2], Y_TAIL)], 0.14)

    # dl and dlb drop on met3 from the write driver to the bars, mirrored
    for x, land, y in ((DL_X, DL_LAND, Y_BAR_A), (DLB_X, mirror(DL_LAND), Y_BAR_B)):
        box(cell, "met1", min(x, land) - 0.13, Y_DATA - 0.19, max(x, land) + 0.13, Y_DATA + 0.19)
        contact(cell, land, Y_DATA, "met1", "met2")
        via2(cell, land, Y_DATA)
        box(cell, "met3", land - 0.15, y, land + 0.15, Y_DATA)
        via2(cell, land, y)
        contact(cell, land, y, "li", "met2", along="x")


# Amplifier: margin legs and tail

Y_T_TOP = -18.85
Y_T_CONTACT = Y_T_TOP - 0.21
Y_VSS_AMP = -19.35
Y_MARGIN_GATES = -19.55
Y_SAE = -20.22
LEG_RISE = 3.185
# One width and length for both margin legs
LEG_WIDTH = 0.42
LEG_LENGTH = 0.35
LEG_PITCH = 0.90
MARGIN_ONE_X = 2.01
MARGIN_ZERO_X = 7.00


def draw_tail(cell):
    # legs on the outside, the tail's two fingers around the vss terminal
    leg = 4.28 - LEG_PITCH
    strip(cell, leg, Y_T_TOP, [LEG_WIDTH, 1.0, 1.0, LEG_WIDTH], [LEG_LENGTH, 0.15, 0.15, LEG_LENGTH],
          ["fall_b", "tail", "vss", "tail", "fall"], [LEG_PITCH, 0.6, 0.6, LEG_PITCH], top=True)
    box(cell, "nsdm", leg - 0.27, Y_T_TOP - 1.125, mirror(leg) + 0.27, Y_T_TOP + 0.125)

    # tail to the tail line, vss to its rail
    for x in (4.28, 5.48):
        contact(cell, x, Y_T_CONTACT, "li", "met1")
        box(cell, "met1", x - 0.13, Y_T_CONTACT - 0.175, x + 0.13, Y_TAIL + 0.175)
        contact(cell, x, Y_TAIL, "met1", "met2")
    contact(cell, 4.88, Y_VSS_AMP, "li", "met2")
    rail(cell, "vss", Y_VSS_AMP)

    # Raise the leg drains over the input pair between its terminals, onto the columns
    # that precharge the same nodes.
    for x, rise, column, y in ((leg, LEG_RISE, 3.38, Y_FALL_B), (mirror(leg), mirror(LEG_RISE), 6.38, Y_FALL)):
        box(cell, "li", min(x, rise) - 0.085, Y_T_CONTACT - 0.17, max(x, rise) + 0.085, Y_T_CONTACT + 0.17)
        contact(cell, rise, Y_T_CONTACT, "li", "met1")
        wire(cell, "met1", [(rise, Y_T_CONTACT), (rise, y), (column, y)], 0.14)

    # Contact the tail gates on the sae rail at the side, clear of the vss terminal above.
    for x in (4.58, 5.18):
        poly_path(cell, [(x, Y_T_TOP - 1.0), (x, Y_SAE)])
    poly_path(cell, [(4.13, Y_SAE), (5.18, Y_SAE)])
    gate_contact(cell, 4.13, Y_SAE, "met2")
    rail(cell, "sae", Y_SAE)

    # leg gates from the margin enables
    for gate, x in ((leg + LEG_PITCH / 2, MARGIN_ONE_X), (mirror(leg) - LEG_PITCH / 2, MARGIN_ZERO_X)):
        poly_path(cell, [(gate, Y_T_TOP - LEG_WIDTH), (gate, Y_MARGIN_GATES)], LEG_LENGTH)
        gate_contact(cell, gate, Y_MARGIN_GATES, "met1", LEG_LENGTH)
        wire(cell, "met1", [(x, Y_MARGIN_GATES), (gate, Y_MARGIN_GATES)], 0.14)


# Output sensing gates and the sae inverter

Y_A_TOP = -19.70 - DROP
Y_VDD_A = -20.00 - DROP
Y_SAE_B = -21.00 - DROP
Y_A_GATES = -21.72 - DROP
Y_A_N_TOP = -22.05 - DROP
Y_VSS_A = -22.26 - DROP
Y_A_JOG = -22.85 - DROP
Y_ONE_RUN = -23.09 - DROP
ISO_X = 9.88
LATCH_B_X = 3.30
ZERO_X = 6.55
SENSE_P_WIDTH = 1.0


def tap_pair(cell, x, y_vdd, y_vss):
    """Place a well tap on a vdd rail and a substrate tap on a vss rail."""
    for y, implant in ((y_vdd, "nsdm"), (y_vss, "psdm")):
        box(cell, "tap", x - 0.145, y - 0.21, x + 0.145, y + 0.21)
        box(cell, implant, x - 0.27, y - 0.335, x + 0.27, y + 0.335)
        contact(cell, x, y, "diff", "met2")


def draw_sensing(cell):
    strip(cell, 2.63, Y_A_TOP, [SENSE_P_WIDTH] * 2, [0.15] * 2, ["vdd", None, "one"], [0.75] * 2, top=True)
    strip(cell, 4.88, Y_A_TOP, [SENSE_P_WIDTH] * 2, [0.15] * 2, ["zero", None, "vdd"], [0.75] * 2, top=True)
    strip(cell, 7.63, Y_A_TOP, [0.42], [0.15], ["sae_b", "vdd"], [0.75], top=True)
    strip(cell, 2.63, Y_A_N_TOP, [0.42] * 2, [0.15] * 2, ["vss", "one", "vss"], [0.75] * 2, top=True)
    strip(cell, 4.88, Y_A_N_TOP, [0.42] * 2, [0.15] * 2, ["vss", "zero", "vss"], [0.75] * 2, top=True)
    strip(cell, 7.63, Y_A_N_TOP, [0.42], [0.15], ["vss", "sae_b"], [0.75], top=True)
    box(cell, "psdm", 2.36, Y_A_TOP - 1.805, ISO_X + 0.27, Y_A_TOP + 0.125)
    box(cell, "nsdm", 2.36, Y_A_N_TOP - 0.965, ISO_X + 0.27, Y_A_N_TOP + 0.125)
    box(cell, "nwell", 0.6, Y_A_TOP - 1.86, ISO_X + 0.33, Y_A_TOP + 0.30)
    tap_pair(cell, 1.0, Y_VDD_A, Y_VSS_A)

    # gates through the gap between the rows
    for x in (3.005, 3.755, 5.255, 6.005):
        poly_path(cell, [(x, Y_A_TOP - SENSE_P_WIDTH), (x, Y_A_N_TOP)])
    poly_path(cell, [(8.005, Y_A_TOP - 0.42), (8.005, Y_A_N_TOP)])
    box(cell, "poly", 3.755 - 0.075, Y_A_GATES - 0.165, 5.255 + 0.075, Y_A_GATES + 0.165)
    for x in (3.005, 4.505, 6.005):
        gate_contact(cell, x, Y_A_GATES, "met1")
    poly_path(cell, [(8.005, Y_A_TOP), (8.005, Y_SAE)])
    gate_contact(cell, 8.005, Y_SAE, "met2")

    # latch nodes down to their sensing gates on met3, mirrored
    for x, line, y in ((3.005, LATCH_B_X, Y_DRAIN_TRACK), (6.005, mirror(LATCH_B_X), Y_DRAIN_TRACK)):
        contact(cell, x, Y_A_GATES, "met1", "met2")
        via2(cell, x, Y_A_GATES)
        via2(cell, line, y)
        box(cell, "met3", line - 0.15, Y_A_GATES, line + 0.15, y)
        box(cell, "met3", min(x, line) - 0.19, Y_A_GATES - 0.32, max(x, line) + 0.19, Y_A_GATES + 0.32)

    # supplies
    for x in (2.63, 6.38, 8.38):
        contact(cell, x, Y_VDD_A, "li", "met2")
    for x in (2.63, 4.13, 4.88, 6.38, 7.63):
        contact(cell, x, Y_VSS_A, "li", "met2")
    rail(cell, "vdd", Y_VDD_A)
    rail(cell, "vss", Y_VSS_A)

    # sae_b to the sensing gates
    contact(cell, 7.63, Y_A_TOP - 0.21, "li", "met1")
    contact(cell, 8.38, Y_VSS_A, "li", "met1")
    wire(cell, "met1", [(7.63, Y_A_TOP - 0.21), (7.63, Y_A_GATES), (8.38, Y_A_GATES), (8.38, Y_VSS_A)], 0.14)
    box(cell, "met1", 4.505 - 0.07, Y_A_GATES, 4.505 + 0.07, Y_SAE_B)
    for x in (4.505, 7.63):
        contact(cell, x, Y_SAE_B, "met1", "met2")
    wire(cell, "met2", [(4.505, Y_SAE_B), (7.63, Y_SAE_B)], 0.14)

    # one and zero outputs
    contact(cell, 4.13, Y_A_TOP - 0.66, "li", "met1")
    contact(cell, 3.38, Y_VSS_A, "li", "met1")
    wire(cell, "met1", [(4.13, Y_A_TOP - 0.66), (4.13, Y_A_GATES), (3.38, Y_A_GATES), (3.38, Y_ONE_RUN),
                        (5.385, Y_ONE_RUN)], 0.14)
    contact(cell, 4.88, Y_A_TOP - 0.66, "li", "met1")
    contact(cell, 5.63, Y_VSS_A, "li", "met1")
    wire(cell, "met1", [(4.88, Y_A_TOP - 0.66), (4.88, Y_A_GATES), (5.63, Y_A_GATES), (5.63, Y_A_JOG),
                        (ZERO_X, Y_A_JOG)], 0.14)
    contact(cell, ZERO_X, Y_A_JOG, "met1", "met2")
    via2(cell, ZERO_X, Y_A_JOG)


# Margin enables, din and margin inverters, set inverter

Y_B_TOP = -23.80 - DROP
Y_B_ABOVE = -23.48 - DROP
Y_VDD_B = -24.01 - DROP
Y_B_GATES = -24.96 - DROP
Y_B_N_TOP = -25.30 - DROP
Y_VSS_B = -25.51 - DROP
Y_MARGIN = -26.04 - DROP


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
    box(cell, "nwell", 0.05, Y_B_TOP - 1.02, 9.65, Y_B_TOP + 0.50)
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
    box(cell, "met1", 5.385 - 0.07, Y_B_GATES, 5.385 + 0.07, Y_ONE_RUN)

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

Y_C_TOP = -27.45 - DROP
Y_C_ABOVE = -27.10 - DROP
Y_VDD_C = -27.66 - DROP
Y_C_GAP = -28.71 - DROP
Y_C_N_TOP = -28.97 - DROP
Y_VSS_C = -29.18 - DROP
Y_C_BELOW = -30.32 - DROP
Y_BOTTOM = -30.70 - DROP
Q_X = 4.63


def draw_output(cell):
    strip(cell, 1.78, Y_C_TOP, [0.42] * 2, [0.15, 1.0], ["hold_b", "vdd", "q"], [0.75, 1.35], top=True)
    strip(cell, Q_X, Y_C_TOP, [1.0] * 4, [0.15] * 4, ["q", "vdd", "q", "vdd", "q"], [0.75] * 4, top=True)
    strip(cell, 1.78, Y_C_N_TOP, [0.42] * 2, [0.15, 1.0], ["hold_b", "vss", "q"], [0.75, 1.35], top=True)
    strip(cell, Q_X, Y_C_N_TOP, [1.0] * 2, [0.15] * 2, ["q", "vss", "q"], [0.75] * 2, top=True)
    box(cell, "psdm", 1.51, Y_C_TOP - 1.125, 7.90, Y_C_TOP + 0.125)
    box(cell, "nsdm", 1.51, Y_C_N_TOP - 1.125, 7.90, Y_C_N_TOP + 0.125)
    box(cell, "nwell", 1.45, Y_C_TOP - 1.18, 8.95, Y_C_TOP + 0.50)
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
    for x, net, rails in ((-0.05, "vss", [-1.35, Y_VSS_WRITE, Y_VSS_AMP, Y_VSS_A, Y_VSS_B, Y_VSS_C]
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
    draw_inputs(top)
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
