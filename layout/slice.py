# Sense slice layout
import os
import random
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


# Periphery wiring
# Each device terminal drops a met1 stub onto its net's met2 track in the channel beside
# its row, and a net found in several channels joins them on a met3 or met4 spine.

PITCH = 0.40
TRACK_PITCH = 0.46
SENSED = ["bl0", "blb0", "bl1", "blb1", "dl", "dlb", "latch", "latch_b"]
PAIRS = [{"bl0", "blb0"}, {"bl1", "blb1"}, {"dl", "dlb"}, {"latch", "latch_b"}]
SPINE_PITCH = 0.63


class Channel:
    def __init__(self):
        self.terminals = []     # (x, net, far end of the stub, "above" or "below")
        self.tracks = {}        # net -> y


def reach(l):
    """Return the spacing of a device's terminals, wider for long gates."""
    return max(PITCH, l / 2 + 0.14)


def lengths(l):
    return l if isinstance(l, tuple) else (l,)


def span(l):
    """Return the terminal pitch and the count of gates of a device or a strip."""
    return max(reach(length) for length in lengths(l)), len(lengths(l))


def mos(cell, x, y, w, l, up=False, nets=None):
    """Draw a transistor, or a strip of them in series on one diffusion, with terminals
    every pitch from x.

    The gate contacts sit below the diffusion, or above it in a row facing up. A node
    named None between two gates is left without a contact. Returns each terminal's x
    and the end of its contacts away from the channel.
    """
    step, gates = span(l)
    nets = nets or [None] * (2 * gates + 1)
    box(cell, "diff", x - 0.145, y, x + 2 * gates * step + 0.145, y + w)
    count = max(1, int((w - 0.08 + 0.19) / 0.36 + 1e-6))
    first = y + w / 2 - (count - 1) * 0.18
    last = first + (count - 1) * 0.36
    for k in range(gates + 1):
        column = x + 2 * k * step
        if k not in (0, gates) and nets[2 * k] is None:
            continue
        for row in range(count):
            square(cell, "licon", column, first + row * 0.36, 0.085)
        box(cell, "li", column - 0.085, first - 0.165, column + 0.085, last + 0.165)

        # Lift each column at its channel end only, so that no first metal runs over the
        # device, where it would add wire to the node.
        square(cell, "mcon", column, last if up else first, 0.085)
    pad_y = y + w + 0.32 if up else y - 0.32
    neck = y + w + 0.10 if up else y - 0.10
    for k, length in enumerate(lengths(l)):
        gate = x + (2 * k + 1) * step
        half = max(0.135, length / 2)
        box(cell, "poly", gate - length / 2, y - 0.13, gate + length / 2, y + w + 0.13)
        box(cell, "poly", gate - half, pad_y - 0.165, gate + half, neck)
        box(cell, "poly", gate - half, pad_y + 0.165, gate + half, neck)
        square(cell, "npc", gate, pad_y, max(0.185, length / 2 + 0.05), 0.185)
        square(cell, "licon", gate, pad_y, 0.085)
        square(cell, "li", gate, pad_y, 0.085, 0.17)
        square(cell, "mcon", gate, pad_y, 0.085)
    terminals = []
    for k in range(2 * gates + 1):
        column = x + k * step
        if k % 2:
            terminals.append((column, pad_y - 0.145 if up else pad_y + 0.145))
        else:
            terminals.append((column, last - 0.145 if up else first + 0.145))
    return terminals


def tap(cell, x, y):
    box(cell, "tap", x - 0.145, y, x + 0.145, y + 0.42)
    square(cell, "licon", x, y + 0.21, 0.085)
    square(cell, "li", x, y + 0.21, 0.085, 0.17)
    square(cell, "mcon", x, y + 0.21, 0.085)


def draw_row(cell, devices, y_top, kind, channel, x_start, up=False):
    """Draw a row of devices under y_top and return its bottom edge."""
    height = max(w for _, w, _, _ in devices)
    bottom = y_top - height
    side = "below" if up else "above"
    x = x_start + 0.145
    for name, w, l, nets in devices:
        y = y_top - w if up else bottom
        for (stub_x, far_end), net in zip(mos(cell, x, y, w, l, up, nets), nets):
            if net is not None:
                channel.terminals.append((stub_x, net, far_end, side))
        step, gates = span(l)
        last_right = x + 2 * gates * step + 0.145
        x = last_right + 0.27 + 0.145
    box(cell, "psdm" if kind == "p" else "nsdm", x_start - 0.125, bottom - 0.125, last_right + 0.135,
        y_top + 0.125)

    # tap at the row's end
    tap_x = last_right + 0.27 + 0.145
    tap_y = y_top - 0.42 if up else bottom
    tap(cell, tap_x, tap_y)
    far_end = tap_y + 0.065 if up else tap_y + 0.355
    channel.terminals.append((tap_x, "vdd" if kind == "p" else "vss", far_end, side))
    box(cell, "nsdm" if kind == "p" else "psdm", last_right + 0.135, bottom - 0.125, tap_x + 0.27,
        y_top + 0.125)
    if kind == "p":
        margin = max(0.18, (0.90 - height) / 2)
        box(cell, "nwell", x_start - 0.18, bottom - margin, SLICE_RIGHT - 0.05, y_top + margin)
    return bottom


def track_order(terminals):
    """Order a channel's nets so that no stub from above crosses one from below."""
    nets = []
    for _, net, _, _ in terminals:
        if net not in nets:
            nets.append(net)

    # Put a net reached mostly from above high in the channel, to keep its stubs short.
    def depth(net):
        sides = [side for _, other, _, side in terminals if other == net]
        return sides.count("below") / len(sides)
    nets.sort(key=depth)

    # Keep sensed lines off neighbouring tracks, which would couple them.
    lines = [net for net in nets if net in SENSED]
    others = [net for net in nets if net not in SENSED]
    preferred = []
    while lines or others:
        preferred += [lines.pop(0)] if lines else []
        preferred += [others.pop(0)] if others else []

    # Give both latch nodes the same neighbour, the tail, because a switching net on one
    # side only kicks the latch off balance.
    if {"latch", "latch_b", "tail"} <= set(nets):
        preferred = ["latch", "tail", "latch_b"] + [net for net in preferred
                                                   if net not in ("latch", "tail", "latch_b")]

    # order tracks so that no stub from below meets one from above
    above = {net: set() for net in nets}
    for x, net, _, side in terminals:
        if side != "below":
            continue
        for other_x, other, _, other_side in terminals:
            if other_side == "above" and other != net and abs(other_x - x) < 0.399:
                above[net].add(other)
    order = []
    while preferred:
        net = next((n for n in preferred if above[n] <= set(order)), None)
        if net is None:
            return None
        order.append(net)
        preferred.remove(net)
    return order


def arrange_facing(terminals, devices, kind):
    """Shuffle and flip a facing row until its stubs clear those above; the seed is fixed."""
    supply = "vdd" if kind == "p" else "vss"
    shuffle = random.Random(1)
    variant = list(devices)
    for _ in range(2000):
        trial = list(terminals)
        x = SLICE_LEFT + 0.1 + 0.145
        for _, _, l, nets in variant:
            step, gates = span(l)
            trial += [(x + k * step, net, 0.0, "below") for k, net in enumerate(nets) if net is not None]
            x += 2 * gates * step + 0.56
        trial.append((x, supply, 0.0, "below"))
        if track_order(trial) is not None:
            return variant
        variant = [(name, w, l, nets[::-1] if shuffle.random() < 0.5 else nets)
                   for name, w, l, nets in shuffle.sample(devices, len(devices))]
    raise RuntimeError("stubs cross in every arrangement")


def draw_channel(cell, channel, y_top):
    """Place one track a net below y_top and run every stub onto its track."""
    nets = track_order(channel.terminals)
    for k, net in enumerate(nets):
        channel.tracks[net] = y_top - 0.13 - k * TRACK_PITCH
    landed = {}
    for x, net, far_end, side in channel.terminals:
        track = channel.tracks[net]
        if side == "above":
            box(cell, "met1", x - 0.13, track - 0.16, x + 0.13, far_end)
        else:
            box(cell, "met1", x - 0.13, far_end, x + 0.13, track + 0.16)

        # Join a stub to a close one of its own net at the track, and share its via.
        near = [other for other in landed.setdefault(net, []) if abs(other - x) < 0.40]
        for other in near:
            box(cell, "met1", min(x, other) - 0.13, track - 0.16, max(x, other) + 0.13, track + 0.16)
        if any(abs(other - x) < 0.32 for other in near):
            continue
        landed[net].append(x)
        square(cell, "via", x, track, 0.075)
        square(cell, "met2", x, track, 0.16, 0.13)
    return y_top - 0.13 - (len(nets) - 1) * TRACK_PITCH - 0.13


def draw_tracks(cell, channels, spines):
    """Draw each track from its stubs to its spine."""
    for channel in channels:
        for net, track in channel.tracks.items():
            xs = [x for x, n, _, _ in channel.terminals if n == net]
            xs += [x for n, x, _, _ in spines if n == net]
            box(cell, "met2", min(xs), track - 0.07, max(xs), track + 0.07)

            # fill notches between close via pads
            pads = sorted(xs)
            for left, right in zip(pads, pads[1:]):
                if right - left < 0.62:
                    box(cell, "met2", left, track - 0.13, right, track + 0.13)


def spine_fits(net, layer, x, low, high, points, spines):
    for other_net, other_layer, other_x, other_low, other_high, other_points in spines:
        partners = {net, other_net} in PAIRS
        if partners and abs(x - other_x) < 3 * SPINE_PITCH and low < other_high and high > other_low:
            return False
        if other_layer == layer:
            # Keep two free slots beside each latch node's spine, so that no switching net
            # couples into one node more than the other.
            gap = 3 * SPINE_PITCH if {net, other_net} & {"latch", "latch_b"} else SPINE_PITCH
            if abs(x - other_x) < gap - 0.001 and low < other_high + 0.6 and high > other_low - 0.6:
                return False
        else:
            # Keep met4 landing pads clear of met3 spines.
            pads, spine_low, spine_high = (points, other_low, other_high) if layer == "met4" \
                else (other_points, low, high)
            if abs(x - other_x) < 0.70 and any(spine_low - 0.65 < y < spine_high + 0.65 for y in pads):
                return False
    return True


def place_spines(cell, channels, extra, fixed, slots):
    """Join each net's tracks and extra points on one spine, and return the spines."""
    points = {}
    for channel in channels:
        for net, track in channel.tracks.items():
            points.setdefault(net, []).append(track)
    for net, ys in extra.items():
        points.setdefault(net, []).extend(ys)
    spines = []
    for net, ys in sorted(points.items(), key=lambda item: (item[0] not in fixed, -max(item[1]))):
        if len(ys) < 2:
            continue
        low, high = min(ys), max(ys)
        # take the free slot nearest the stubs
        xs = [x for channel in channels for x, n, _, _ in channel.terminals if n == net] or [0.0]
        middle = sum(xs) / len(xs)
        candidates = [("met3", fixed[net])] if net in fixed else \
            sorted(((layer, x) for layer in ("met3", "met4") for x in slots),
                   key=lambda item: (item[0], abs(item[1] - middle)))
        choice = next(((layer, x) for layer, x in candidates
                       if spine_fits(net, layer, x, low, high, ys, spines)), None)
        if choice is None:
            raise RuntimeError("no spine slot for " + net)
        layer, x = choice
        spines.append((net, layer, x, low, high, ys))
        box(cell, layer, x - 0.165, low - 0.165, x + 0.165, high + 0.165)
        for y in ys:
            square(cell, "via2", x, y, 0.1)
            square(cell, "met2", x, y, 0.185, 0.14)
            if layer == "met4":
                square(cell, "met3", x, y, 0.19, 0.32)
                square(cell, "via3", x, y, 0.1)
    return [(net, x, low, high) for net, _, x, low, high, _ in spines]


# Write driver

WRITE_INVERTER = {
    # device: (type, width, length, (source, gate, drain))
    "write_inv_p": ("p", 0.42, 0.15, ("vdd", "din", "write_din_b")),
    "write_inv_n": ("n", 0.42, 0.15, ("vss", "din", "write_din_b")),
}


# Sense amplifier

AMPLIFIER = {
    # device: (type, width, length, (source, gate, drain))
    "pre_dl": ("p", 0.64, 0.15, ("vdd", "pre_b", "dl")),
    "pre_dlb": ("p", 0.64, 0.15, ("vdd", "pre_b", "dlb")),
    "pre_equal": ("p", 0.42, 0.15, ("dlb", "pre_b", "dl")),
    "nor_p1": ("p", 0.84, 0.15, ("vdd", "wen", "nor_mid")),
    "nor_p2": ("p", 0.84, 0.15, ("nor_mid", "sae", "iso_b")),
    "nor_n1": ("n", 0.84, 0.15, ("vss", "sae", "iso_b")),
    "nor_n2": ("n", 0.42, 0.15, ("vss", "wen", "iso_b")),
    "iso_n": ("n", 0.42, 0.15, ("vss", "iso_b", "iso")),
    "iso_p": ("p", 0.84, 0.15, ("vdd", "iso_b", "iso")),
    "iso_dl": ("p", 0.84, 0.15, ("latch", "iso", "dl")),
    "iso_dlb": ("p", 0.84, 0.15, ("latch_b", "iso", "dlb")),
    "latch_n": ("n", 2.0, 0.4, ("tail", "latch_b", "latch")),
    "latch_n_b": ("n", 2.0, 0.4, ("tail", "latch", "latch_b")),
    "latch_p": ("p", 0.84, 0.15, ("vdd", "latch_b", "latch")),
    "latch_p_b": ("p", 0.84, 0.15, ("vdd", "latch", "latch_b")),
    "tail": ("n", 2.0, 0.15, ("vss", "sae", "tail")),
    "margin_inv_n": ("n", 0.42, 0.15, ("vss", "margin", "margin_b")),
    "margin_inv_p": ("p", 0.42, 0.15, ("vdd", "margin", "margin_b")),
    "din_inv_n": ("n", 0.42, 0.15, ("vss", "din", "din_b")),
    "din_inv_p": ("p", 0.42, 0.15, ("vdd", "din", "din_b")),
    "margin_one_en_p1": ("p", 0.84, 0.15, ("vdd", "margin_b", "margin_one_en_mid")),
    "margin_one_en_p2": ("p", 0.84, 0.15, ("margin_one_en_mid", "din_b", "margin_one")),
    "margin_one_en_n1": ("n", 0.42, 0.15, ("vss", "margin_b", "margin_one")),
    "margin_one_en_n2": ("n", 0.42, 0.15, ("vss", "din_b", "margin_one")),
    "margin_zero_en_p1": ("p", 0.84, 0.15, ("vdd", "margin_b", "margin_zero_en_mid")),
    "margin_zero_en_p2": ("p", 0.84, 0.15, ("margin_zero_en_mid", "din", "margin_zero")),
    "margin_zero_en_n1": ("n", 0.42, 0.15, ("vss", "margin_b", "margin_zero")),
    "margin_zero_en_n2": ("n", 0.42, 0.15, ("vss", "din", "margin_zero")),
    "margin_one_switch": ("n", 0.6, 0.15, ("margin_one_mid", "margin_one", "latch")),
    "margin_one_leg": ("n", 0.6, 0.25, ("tail", "latch_b", "margin_one_mid")),
    "margin_zero_switch": ("n", 0.6, 0.15, ("margin_zero_mid", "margin_zero", "latch_b")),
    "margin_zero_leg": ("n", 0.6, 0.25, ("tail", "latch", "margin_zero_mid")),
    "zero_p": ("p", 1.68, 0.15, ("vdd", "latch", "zero_mid")),
    "zero_p_iso": ("p", 1.68, 0.15, ("zero_mid", "iso_b", "zero")),
    "zero_n": ("n", 0.42, 0.15, ("vss", "latch", "zero")),
    "zero_n_iso": ("n", 0.42, 0.15, ("vss", "iso_b", "zero")),
    "one_p": ("p", 1.68, 0.15, ("vdd", "latch_b", "one_mid")),
    "one_p_iso": ("p", 1.68, 0.15, ("one_mid", "iso_b", "one")),
    "one_n": ("n", 0.42, 0.15, ("vss", "latch_b", "one")),
    "one_n_iso": ("n", 0.42, 0.15, ("vss", "iso_b", "one")),
    "set_n": ("n", 1.26, 0.15, ("vss", "one", "set_b")),
    "set_p": ("p", 0.42, 0.15, ("vdd", "one", "set_b")),
    "drive_n": ("n", 2.0, 0.15, ("vss", "zero", "q")),
    "drive_p": ("p", 4.0, 0.15, ("vdd", "set_b", "q")),
    "hold_n": ("n", 0.42, 0.15, ("vss", "q", "hold_b")),
    "hold_p": ("p", 0.42, 0.15, ("vdd", "q", "hold_b")),
    "hold_b_n": ("n", 0.42, 1.0, ("vss", "hold_b", "q")),
    "hold_b_p": ("p", 0.42, 1.0, ("vdd", "hold_b", "q")),
}
STRIPS = {
    # Devices that share a node are drawn on one diffusion, in the order of their nodes.
    # strip: (type, width, gate lengths, nodes and gates in turn)
    "precharge": ("p", 0.42, (0.15,) * 6,
                  ("vdd", "pre_b", "bl0", "pre_b", "blb0", "pre_b", "vdd", "pre_b", "blb1", "pre_b", "bl1",
                   "pre_b", "vdd")),
    "mux_p_dl": ("p", 0.64, (0.15, 0.15), ("bl0", "sel0_b", "dl", "sel1_b", "bl1")),
    "mux_p_dlb": ("p", 0.64, (0.15, 0.15), ("blb0", "sel0_b", "dlb", "sel1_b", "blb1")),
    "mux_n_dl": ("n", 0.64, (0.15, 0.15), ("bl0", "sel0", "dl", "sel1", "bl1")),
    "mux_n_dlb": ("n", 0.64, (0.15, 0.15), ("blb0", "sel0", "dlb", "sel1", "blb1")),
    "write_dl": ("n", 0.84, (0.15, 0.15), ("dl", "wen", None, "write_din_b", "vss")),
    "write_dlb": ("n", 0.84, (0.15, 0.15), ("vss", "din", None, "wen", "dlb")),
    "pre_data": ("p", 0.64, (0.15, 0.15), ("dl", "pre_b", "vdd", "pre_b", "dlb")),
    "iso_latch_p": ("p", 0.84, (0.15,) * 4,
                    ("dl", "iso", "latch", "latch_b", "vdd", "latch", "latch_b", "iso", "dlb")),
    "zero_p": ("p", 1.68, (0.15, 0.15), ("vdd", "latch", None, "iso_b", "zero")),
    "one_p": ("p", 1.68, (0.15, 0.15), ("one", "iso_b", None, "latch_b", "vdd")),
    "zero_n": ("n", 0.42, (0.15, 0.15), ("vss", "latch", "zero", "iso_b", "vss")),
    "one_n": ("n", 0.42, (0.15, 0.15), ("vss", "iso_b", "one", "latch_b", "vss")),
    "margin_one_legs": ("n", 0.6, (0.15, 0.25), ("latch", "margin_one", None, "latch_b", "tail")),
    "margin_zero_legs": ("n", 0.6, (0.25, 0.15), ("tail", "latch", None, "margin_zero", "latch_b")),
    "nor_p": ("p", 0.84, (0.15, 0.15), ("vdd", "wen", None, "sae", "iso_b")),
    "margin_one_en_p": ("p", 0.84, (0.15, 0.15), ("vdd", "margin_b", None, "din_b", "margin_one")),
    "margin_zero_en_p": ("p", 0.84, (0.15, 0.15), ("margin_zero", "din", None, "margin_b", "vdd")),
    "margin_one_en_n": ("n", 0.42, (0.15, 0.15), ("vss", "margin_b", "margin_one", "din_b", "vss")),
    "margin_zero_en_n": ("n", 0.42, (0.15, 0.15), ("vss", "din", "margin_zero", "margin_b", "vss")),
}
PERIPHERY_ROWS = [
    # Rows pair up around a channel. The lower row of a pair may be shuffled to clear the
    # stubs from above, so the latch pair and the margin legs sit in upper rows.
    ("p", ["precharge", "write_inv_p"]),
    ("p", ["mux_p_dl", "mux_p_dlb", "pre_data", "pre_equal"]),
    ("n", ["mux_n_dl", "mux_n_dlb", "write_dl", "write_dlb"]),
    ("n", ["write_inv_n"]),
    ("n", ["latch pair"]),
    ("p", ["zero_p", "iso_latch_p", "one_p"]),
    ("n", ["margin_one_legs", "tail", "margin_zero_legs"]),
    ("n", ["zero_n", "one_n", "nor_n1", "nor_n2", "iso_n"]),
    ("p", ["nor_p", "iso_p", "margin_one_en_p", "margin_zero_en_p", "margin_inv_p"]),
    ("p", ["din_inv_p", "set_p", "hold_p", "hold_b_p", "drive_p"]),
    ("n", ["margin_one_en_n", "margin_zero_en_n", "margin_inv_n", "din_inv_n", "set_n"]),
    ("n", ["drive_n", "hold_n", "hold_b_n"]),
]


def amplifier_devices(names):
    devices = []
    for name in names:
        if name == "latch pair":
            devices += latch_pair()
        else:
            _, w, l, nets = {**AMPLIFIER, **STRIPS, **WRITE_INVERTER}[name]
            devices.append((name, w, l, nets))
    return devices


def latch_pair():
    """Split the latch NMOS into halves placed ABBA, mirrored, between two dummies."""
    _, w, l, (source, gate, drain) = AMPLIFIER["latch_n"]
    _, w_b, l_b, (source_b, gate_b, drain_b) = AMPLIFIER["latch_n_b"]
    dummy = ("latch_dummy", w / 2, l, ("vss", "vss", "vss"))
    return [dummy,
            ("latch_n_1", w / 2, l, (source, gate, drain)),
            ("latch_n_b_1", w_b / 2, l_b, (source_b, gate_b, drain_b)),
            ("latch_n_b_2", w_b / 2, l_b, (drain_b, gate_b, source_b)),
            ("latch_n_2", w / 2, l, (drain, gate, source)),
            dummy]


# Slice

PORTS = ["pre_b", "sel0", "sel0_b", "sel1", "sel1_b", "wen", "din", "sae", "margin", "q", "vdd", "vss"]


def periphery_rows():
    return [(kind, amplifier_devices(names)) for kind, names in PERIPHERY_ROWS]


def draw_slice():
    top = layout.create_cell("slice")
    bitcell = draw_bitcell()
    taps = draw_taps()
    draw_array(top, bitcell, taps)
    array_top = ROWS * CELL_HEIGHT

    # bit lines onto their spines
    extra = {"vss": [-1.35, array_top + 1.35] + [(2 * k + 1) * CELL_HEIGHT for k in range(ROWS // 2)],
             "vdd": [-1.85]}
    fixed = {}
    for column in (0, 1):
        for net, x, spine in (("bl%d" % column, BL_X, BL_X), ("blb%d" % column, BLB_X, BLB_X - SPINE_PITCH)):
            x, spine = column_x(column, x), column_x(column, spine)
            box(top, "met1", x - 0.115, -0.72, x + 0.115, 0.0)
            contact(top, x, -0.55, "met1", "met2")
            box(top, "met2", min(x, spine), -0.62, max(x, spine), -0.48)
            extra[net] = [-0.55]
            fixed[net] = spine
            label(top, "met1", net, x, array_top / 2)
    y = -2.25

    # rows in pairs around shared channels
    channels = []
    rows = periphery_rows()
    previous = None
    for pair in range(0, len(rows), 2):
        channel = Channel()
        kind, devices = rows[pair]
        y_row = draw_row(top, devices, y - 1.0, kind, channel, SLICE_LEFT + 0.1)
        if kind == "p" and previous is not None:
            box(top, "nwell", SLICE_LEFT - 0.08, y_row, SLICE_RIGHT - 0.05, previous)
        previous = y_row if kind == "p" else None
        y = y_row - 0.62
        if pair + 1 < len(rows):
            kind, devices = rows[pair + 1]
            nets = {net for _, net, _, _ in channel.terminals}
            nets |= {net for _, _, _, terminals in devices for net in terminals}
            nets.add("vdd" if kind == "p" else "vss")
            y_top = y - (len(nets) - 1) * TRACK_PITCH - 0.26 - 0.62
            devices = arrange_facing(channel.terminals, devices, kind)
            y_bottom = draw_row(top, devices, y_top, kind, channel, SLICE_LEFT + 0.1, up=True)
            if kind == "p" and previous is not None:
                box(top, "nwell", SLICE_LEFT - 0.08, y_top, SLICE_RIGHT - 0.05, previous)
            previous = y_bottom if kind == "p" else None
            draw_channel(top, channel, y)
            y = y_bottom
        else:
            y = draw_channel(top, channel, y)
        channels.append(channel)

    # spines and tracks
    slots = [round(SLICE_LEFT + 0.2 + k * SPINE_PITCH, 3) for k in range(16)]
    spines = place_spines(top, channels, extra, fixed, slots)
    draw_tracks(top, channels, spines)

    # Draw the neighbours' bit lines where the adjacent slices put theirs, down to the
    # lowest bit-line track.
    pitch = SLICE_RIGHT - SLICE_LEFT
    line_bottom = min(channel.tracks[net] for channel in channels for net in channel.tracks if net.startswith("bl"))
    for net, x in (("flank_l", column_x(1, BL_X) - pitch), ("flank_r", BL_X + pitch)):
        box(top, "met1", x - 0.115, line_bottom, x + 0.115, array_top + 0.20)
        label(top, "met1", net, x, array_top / 2)

    # port labels
    for net in PORTS:
        for channel in channels:
            if net in channel.tracks:
                xs = [x for x, n, _, _ in channel.terminals if n == net]
                label(top, "met2", net, min(xs), channel.tracks[net])
                break
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/slice.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    draw_slice()
    layout.write(out)
