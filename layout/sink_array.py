# Sink array layout

import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1res": (68, 13), "met1pin": (68, 5), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3res": (70, 13), "met3pin": (70, 5),
    "via3": (70, 44), "met4": (71, 20), "met4res": (71, 13), "met4pin": (71, 5), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
}

# sheet resistance at res_typical, Ohm/sq (sky130_fd_pr__res_generic_m1, _m3, _m4)
SHEET = {"met1": 0.125, "met3": 0.047, "met4": 0.047}
# electrical width short of the drawn one, um (the kit's m1_dw, m3_dw, m4_dw)
NARROW = {"met1": 0.039, "met3": 0.025, "met4": 0.025}

METALS = ["li", "met1", "met2", "met3", "met4"]
# cut layer above each metal: name, size, spacing, inset from the stack's edge
CUTS = {"li": ("mcon", 0.17, 0.19, 0.06), "met1": ("via1", 0.15, 0.17, 0.085),
        "met2": ("via2", 0.2, 0.2, 0.085), "met3": ("via3", 0.2, 0.2, 0.09)}

GRID = 0.005
TRACK = 0.8
STRAPS = []


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# draw rectangles, cut arrays and via stacks
def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    ox = snap(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2)
    oy = snap(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, bottom, top, x1, y1, x2, y2):
    first, last = METALS.index(bottom), METALS.index(top)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        name, size, space, inset = CUTS[metal]
        cuts(cell, name, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer + "pin"])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def ring(cell, layer, implant, x1, y1, x2, y2, width, metal_sides=""):
    """Tap ring in li, with met1 on the named sides (b, t, l, r)."""
    sides = {"b": (x1, y1, x2, y1 + width), "t": (x1, y2 - width, x2, y2),
             "l": (x1, y1, x1 + width, y2), "r": (x2 - width, y1, x2, y2)}
    inset = (width - 0.17) / 2
    for side, (a, b, c, d) in sides.items():
        rect(cell, layer, a, b, c, d)
        rect(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect(cell, "li", a, b, c, d)
        # side cuts stop short of the corners, which the top and bottom rows already hold
        end = inset if side in "bt" else width + 0.2
        cuts(cell, "licon", a + inset, b + end, c - inset, d - end, 0.17, 0.17)
        if side in metal_sides:
            rect(cell, "met1", a, b, c, d)
            cuts(cell, "mcon", a + inset, b + end, c - inset, d - end, 0.17, 0.19)


# metal resistor, marker over the whole width and no via under it
def strap(cell, name, metal, x1, y1, x2, y2, along="x", budget=None):
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, metal + "res", x1, y1, x2, y2)
    length, width = (abs(x2 - x1), abs(y2 - y1)) if along == "x" else (abs(y2 - y1), abs(x2 - x1))
    ohms = SHEET[metal] * length / (width - NARROW.get(metal, 0.0))
    STRAPS.append({"name": name, "metal": metal, "w": round(width, 3), "l": round(length, 3), "ohms": ohms,
                   "budget": budget})
    return ohms


# MOS with fingers: stripes are source/drain nets, gates one net per finger
def mos(cell, x, y, kind, wf, l, gates, stripes, flip=False, bar=0.4, bar_right=None, pads=(None, None),
        pad_top="met3", order=None):
    sign = -1 if flip else 1

    def local(layer, x1, v1, x2, v2):
        return rect(cell, layer, x + x1, y + sign * v1, x + x2, y + sign * v2)

    def local_cuts(layer, x1, v1, x2, v2, size, space):
        cuts(cell, layer, x + x1, y + sign * v1, x + x2, y + sign * v2, size, space)

    pitch = l + 0.29
    xr = len(gates) * pitch + 0.29
    nets = order or list(dict.fromkeys(stripes))
    gate_nets = list(dict.fromkeys(gates))
    xe = max(xr, bar_right or 0)

    # draw diffusion and implants
    local("diff", 0, 0, xr, wf)
    local("nsdm" if kind == "n" else "psdm", -0.125, -0.125, xr + 0.125, wf + 0.125)
    if kind == "n":
        local("hvntm", -0.185, -0.185, xr + 0.185, wf + 0.185)

    # collect source and drain stripes on met2 bars
    base = wf + 1.0
    top = base + len(nets) * (bar + 0.4) - 0.4
    bars = {}
    for k, net in enumerate(nets):
        low = base + k * (bar + 0.4)
        box = local("met2", 0, low, xe, low + bar)
        bars[net] = (box.left, box.bottom, box.right, box.top)
    for i, net in enumerate(stripes):
        sx = i * pitch
        local_cuts("licon", sx + 0.06, 0.1, sx + 0.23, wf - 0.1, 0.17, 0.17)
        local("li", sx + 0.06, 0, sx + 0.23, wf)
        local_cuts("mcon", sx + 0.06, 0.1, sx + 0.23, wf - 0.1, 0.17, 0.19)
        local("met1", sx + 0.015, 0.04, sx + 0.275, top)
        low = base + nets.index(net) * (bar + 0.4)
        local_cuts("via1", sx + 0.07, low + 0.085, sx + 0.22, low + bar - 0.085, 0.15, 0.17)

    # join gates: first net on a bar below, second on a bar above
    for k, net in enumerate(gates):
        gx = 0.29 + k * pitch
        if gate_nets.index(net) == 0:
            local("poly", gx, -0.67, gx + l, wf + 0.13)
        else:
            local("poly", gx, -0.13, gx + l, wf + 0.67)
    gate_pads = {}
    for j, net in enumerate(gate_nets):
        xs = [0.29 + k * pitch + l / 2 for k, g in enumerate(gates) if g == net]
        v1, v2 = (-0.67, -0.34) if j == 0 else (wf + 0.34, wf + 0.67)
        pad = pads[j] if pads[j] is not None else (-0.6 if j == 0 else xe + 0.6)
        local("poly", xs[0] - l / 2, v1, xs[-1] + l / 2, v2)
        local("npc", xs[0] - 0.185, v1 - 0.02, xs[-1] + 0.185, v2 + 0.02)
        for gx in xs:
            local_cuts("licon", gx - 0.085, v1 + 0.08, gx + 0.085, v2 - 0.08, 0.17, 0.17)
        local("li", min(pad - 0.3, xs[0] - 0.165), v1 + 0.08, max(pad + 0.3, xs[-1] + 0.165), v2 - 0.08)
        centre = (v1 + v2) / 2
        stack(cell, "li", pad_top, x + pad - 0.3, y + sign * (centre - 0.3), x + pad + 0.3, y + sign * (centre + 0.3))
        gate_pads[net] = (x + pad, y + sign * centre)
    return {"bars": bars, "gates": gate_pads, "width": xr, "top": y + sign * top}


class Side:
    """Riser slots on one side of the channel: every riser gets its own grid column."""

    def __init__(self, odd):
        self.odd, self.used, self.risers, self.reach = odd, set(), [], {}

    def take(self, x):
        n = int(x / TRACK)
        while True:
            if n % 2 == self.odd and n not in self.used and n * TRACK >= x - 1e-6:
                self.used.add(n)
                return round(n * TRACK, 3)
            n += 1


# place a device on a row and take its terminals to the channel
def place(cell, side, cursor, y, kind, wf, l, gates, stripes, flip=False, local=(), at=None, pad_column=None):
    gate_nets = list(dict.fromkeys(gates))
    nets = list(dict.fromkeys(stripes))
    left = pad_column if pad_column is not None else side.take(cursor)
    x = at if at is not None else left + 0.6
    xr = len(gates) * (l + 0.29) + 0.29
    # nets joined inside the device alone get a bar but no riser
    routed = [net for net in nets if net not in local]
    slots = [side.take(x + 0.2) for _ in routed]
    bar_right = max([xr] + [slot - x + 0.3 for slot in slots])
    right = side.take(x + bar_right + 0.6) if len(gate_nets) > 1 else None
    device = mos(cell, x, y, kind, wf, l, gates, stripes, flip, bar_right=bar_right,
                 pads=(left - x, None if right is None else right - x))
    for net, slot in zip(routed, slots):
        x1, y1, x2, y2 = device["bars"][net]
        side.risers.append((net, slot, y1, y2, True))
    for net in gate_nets:
        gx, gy = device["gates"][net]
        side.risers.append((net, gx, gy - 0.3, gy + 0.3, False))
    end = max([x + bar_right + 0.3] + [slot + 0.2 for slot in slots] + ([right + 0.3] if right is not None else []))
    # record how far the row's bars reach towards the channel
    reach = side.reach.get(y, device["top"])
    side.reach[y] = min(reach, device["top"]) if flip else max(reach, device["top"])
    return end + 2.0, device


# draw a row of body taps in li and met1, with its riser
def tap_row(cell, side, kind, net, x1, x2, y, flip):
    sign = -1 if flip else 1
    v1, v2 = y + sign * -1.9, y + sign * -1.4
    slot = side.take(x1 + 0.3)
    x2 = max(x2, slot + 0.3)
    rect(cell, "tap", x1, v1, x2, v2)
    rect(cell, "psdm" if kind == "n" else "nsdm", x1 - 0.125, v1 - sign * 0.125, x2 + 0.125, v2 + sign * 0.125)
    cuts(cell, "licon", x1 + 0.1, min(v1, v2) + 0.165, x2 - 0.1, max(v1, v2) - 0.165, 0.17, 0.17)
    stack(cell, "li", "met1", x1, v1, x2, v2)
    stack(cell, "met1", "met2", slot - 0.3, v1, slot + 0.3, v2)
    side.risers.append((net, slot, min(v1, v2), max(v1, v2), True))
    return x2


# res_high_po 2.85 x 20.58 unit; heads return their met1 boxes
def sense_unit(cell, x, y):
    length, poly = 20.58, 24.74
    head = (poly - length) / 2
    rect(cell, "poly", x, y, x + 2.85, y + poly)
    rect(cell, "polyres", x, y + head, x + 2.85, y + head + length)
    heads = []
    for low, high in ((0, head), (poly - head, poly)):
        for k in range(4):
            bar_x = x + 0.265 + 0.71 * k
            rect(cell, "licon", bar_x, max(y + low, y + 0.08), bar_x + 0.19, min(y + high, y + poly - 0.08))
        rect(cell, "li", x, y + low, x + 2.85, y + high)
        cuts(cell, "mcon", x + 0.08, y + low + 0.095, x + 2.77, y + high - 0.065, 0.17, 0.19)
        heads.append(rect(cell, "met1", x + 0.02, y + low + 0.06, x + 2.83, y + high - 0.02))
    return heads


# one row of sense units 0.21 apart under shared implants, a dummy at each end
def sense_row(cell, x, y, units):
    pitch = 2.85 + 0.21
    count = units + 2
    right = x + count * pitch - 0.21
    rect(cell, "rpm", x - 0.2, y - 0.2, right + 0.2, y + 24.94)
    rect(cell, "psdm", x - 0.11, y - 0.11, right + 0.11, y + 24.85)
    rect(cell, "npc", x - 0.095, y - 0.095, right + 0.095, y + 24.835)
    heads = [sense_unit(cell, x + k * pitch, y) for k in range(count)]
    return heads[1:-1], [heads[0], heads[-1]], right


# res_high_po 0.69 x 1 Kelvin resistor; heads return their met1 boxes
def kelvin_resistor(cell, x, y):
    head = 2.08
    top = y + KELVIN_L + 2 * head
    rect(cell, "poly", x, y, x + KELVIN_W, top)
    rect(cell, "polyres", x, y + head, x + KELVIN_W, top - head)
    heads = []
    for low, high in ((y, y + head), (top - head, top)):
        rect(cell, "licon", x + 0.25, max(low, y + 0.08), x + 0.44, min(high, top - 0.08))
        rect(cell, "li", x, low, x + KELVIN_W, high)
        cuts(cell, "mcon", x + 0.09, low + 0.09, x + KELVIN_W - 0.09, high - 0.09, 0.17, 0.19)
        heads.append(rect(cell, "met1", x + 0.05, low + 0.03, x + KELVIN_W - 0.05, high - 0.03))
    return heads


# widest pass finger; the pocket's tap ring on all four sides keeps every diffusion within latch-up distance
PASS_FINGER = 32.0


# thick-oxide nfet pair in its own isolated p-well, both sources on one bar
def pass_pair(cell, x, y, wf, nf, gate_nets, drain_nets, source):
    devices = []
    width = nf * 0.79 + 0.29
    for k, (gate, drain) in enumerate(zip(gate_nets, drain_nets)):
        stripes = [source if i % 2 == 0 else drain for i in range(nf + 1)]
        devices.append(mos(cell, x + k * (width + 2.4), y, "n", wf, 0.5, [gate] * nf, stripes, flip=True, bar=1.5,
                           pad_top="met1", order=[drain, source]))
    left, right = x - 2.0, x + 2 * width + 2.4 + 1.0
    bottom, top = devices[0]["bars"][source][1] - 1.6, y + 2.3
    rect(cell, "met2", x, devices[0]["bars"][source][1], right - 1.0, devices[0]["bars"][source][3])

    # tie the p+ ring to the source, the n+ ring in the nwell ring to avdd
    ring(cell, "tap", "psdm", left, bottom, right, top, 0.5, metal_sides="b")
    stack(cell, "met1", "met2", left + 1.0, bottom, right - 1.0, bottom + 0.5)
    rect(cell, "met2", left + 1.0, bottom, right - 1.0, devices[0]["bars"][source][1])
    edge = 2.6
    dn = (left - edge, bottom - edge, right + edge, top + edge)
    rect(cell, "dnwell", *dn)
    outer = (dn[0] - 0.4, dn[1] - 0.4, dn[2] + 0.4, dn[3] + 0.4)
    for box in ((outer[0], outer[1], outer[2], dn[1] + 1.03), (outer[0], dn[3] - 1.03, outer[2], outer[3]),
                (outer[0], outer[1], dn[0] + 1.03, outer[3]), (dn[2] - 1.03, outer[1], outer[2], outer[3])):
        rect(cell, "nwell", *box)
    ring(cell, "tap", "nsdm", outer[0] + 0.465, outer[1] + 0.465, outer[2] - 0.465, outer[3] - 0.465, 0.5)
    rect(cell, "hvi", outer[0] - 0.6, outer[1] - 0.6, outer[2] + 0.6, outer[3] + 0.6)
    return devices, outer


# MIM gate pad: met3 bottom plate, met4 top plate contacted by via3 inside capm
def mim_pad(cell, x, y, side):
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.2)


# MIM pad side per bit, as in the schematic
PAD_SIDE = {7: 44.60, 6: 43.40, 5: 44.60, 4: 37.47, 3: 37.71, 2: 37.83, 1: 37.89, 0: 37.92}

# sense rows, bit of every unit left to right; each row is mirrored about its centre unit
# sense rows, bit of every unit left to right; the outer rows are mirrored about their centre unit, and the middle
# row holds the series chains of bits 0 to 2 as serpentines of adjacent units around bit 3
OUTER_HALF = [7, 6, 7, 5, 7, 6, 7]
ROWS = [OUTER_HALF + [4] + OUTER_HALF[::-1], [1, 1, 1, 1, 0, 0, 0, 3, 0, 0, 0, 0, 0, 2, 2],
        OUTER_HALF + [4] + OUTER_HALF[::-1]]

GLOBAL_NETS = ["vss", "avdd", "vref_sink", "pbias", "cal_sel", "cal_sel_b", "hold_vh"]
BRANCH_GAP = 4.0
STAR_TIE = 4.0
STAR_BAR = 5.0

# return lane metal per row: the first row's lanes rise to the star bar, the others fall to it
LANE_METAL = ("met3", "met1", "met4")
# widest lane of the outer rows; the longest of them sets the resistance of every lane
LANE_WIDEST = 2.4
# Kelvin resistor of each unit of bits 4 to 7, above its top head, and the strip it takes
KELVIN_W, KELVIN_L = 0.69, 1.0
KELVIN_STRIP = 0.6 + KELVIN_L + 2 * 2.08
# the middle row's met1 lanes, long enough for bit 0's chain lane to stay above met1's least width
MIDDLE_LANE = 11.0


def budget(bit):
    """Strap budget: 0.1 % of the branch's sense resistance, 0.15 Ohm at the MSB."""
    return 0.15 * 2 ** (7 - bit)


def top_strap(bit):
    return max(10.0 / 2 ** (7 - bit), 1.0), 8.0


def force_width(bit):
    return 2.0 if bit >= 4 else 1.0


# symmetric OTA sizes, as in cells/ota_sink.spice; w_in is set per bit
OTA_SINK_SIZES = {"w_tail": 6.4, "l_tail": 4, "l_in": 2, "w_load": 10, "l_load": 12, "w_mirror": 12, "l_mirror": 8,
                  "w_cas": 12, "l_cas": 1, "w_shift": 0.35, "l_shift": 150}
OTA_SINK_W_IN = {0: 20, 1: 20, 2: 80, 3: 80, 4: 80}

# level-shift resistor segments, as written in the cell
SHIFT_SEGMENTS = 6


# symmetric OTA: loads and mirror legs in common centroid, input pair ABBA over BAAB
def ota_sink(cell, lower, upper, bit, rows, top, drive):
    size = dict(OTA_SINK_SIZES, w_in=OTA_SINK_W_IN[bit])
    y_n1, y_n2 = rows["lower"][:2]
    y_p, y_p2 = rows["upper"][:2]

    # place loads and pull-down legs, one finger each a row (L R D T over T D R L)
    load = snap(size["w_load"] / 2)
    assert load <= MAX_FINGER, load
    groups = ((["left", "right"], ["left", "vss", "right"]), (["left", "right"], [drive, "vss", "turn"]))
    flipped = [(gates[::-1], stripes[::-1]) for gates, stripes in groups[::-1]]
    n_cursor = 2.0
    columns = [lower.take(2.0) for _ in range(2)]
    x_device = columns[-1] + 0.6
    ends = []
    for k, (y_row, row) in enumerate(((y_n1, groups), (y_n2, flipped))):
        end, _ = place(cell, lower, 0.0, y_row, "n", load, size["l_load"], row[0][0], row[0][1], at=x_device,
                       pad_column=columns[k])
        ends.append(end)
    columns = [lower.take(max(ends)) for _ in range(2)]
    x_device = columns[-1] + 0.6
    for k, (y_row, row) in enumerate(((y_n1, groups), (y_n2, flipped))):
        n_cursor = max(n_cursor, place(cell, lower, 0.0, y_row, "n", load, size["l_load"], row[1][0], row[1][1],
                                       at=x_device, pad_column=columns[k])[0])

    # draw the level shift below the loads, in the substrate beside their taps
    shift_resistor(cell, lower, 2.0, y_n2 - 4.5, size["w_shift"], size["l_shift"], "mirror", "turn")

    # place input pair rows ABBA over BAAB, aligned
    fingers, finger = pair_fingers(size["w_in"], 2)
    columns = [upper.take(0.0) for _ in range(2)]
    x_pair = columns[-1] + 0.6
    ends = []
    for k, (y_row, swapped) in enumerate(((y_p, False), (y_p2, True))):
        gates, stripes = pair_row(top, fingers, swapped)
        end, _ = place(cell, upper, 0.0, y_row, "p", finger, size["l_in"], gates, stripes, flip=True, at=x_pair,
                       pad_column=columns[k])
        ends.append(end)

    # place tail and mirror (D U U D) beside the pair, the matched cascodes on the second row
    mirror_fingers, mirror_finger = pair_fingers(size["w_mirror"], 1)
    mirror = ["mirror_d"] + ["avdd", "mirror_u", "avdd", "mirror_d"] * (mirror_fingers // 2)
    p_cursor = ends[0]
    for gates, stripes, wf, l in ((["pbias"], ["tail", "avdd"], size["w_tail"], size["l_tail"]),
                                  (["mirror"] * (len(mirror) - 1), mirror, mirror_finger, size["l_mirror"])):
        p_cursor, _ = place(cell, upper, p_cursor, y_p, "p", snap(wf), l, gates, stripes, flip=True)
    p2_cursor = ends[1]
    for source_net, drain_net in (("mirror_d", "mirror"), ("mirror_u", drive)):
        stripes, wf = series_row([source_net, drain_net], size["w_cas"])
        p2_cursor, _ = place(cell, upper, p2_cursor, y_p2, "p", wf, size["l_cas"], ["turn"] * (len(stripes) - 1),
                             stripes, flip=True)
    return {"lower": [n_cursor, n_cursor], "upper": [p_cursor, p2_cursor], "right": max(n_cursor, p_cursor, p2_cursor)}


def shift_resistor(cell, side, cursor, y_top, width, length, first, last):
    """res_high_po in vertical series segments, both ends at the top, each end on a riser of its own."""
    piece = length / SHIFT_SEGMENTS
    assert SHIFT_SEGMENTS % 2 == 0 and abs(snap(piece) - piece) < 1e-9, piece
    head, pitch = 2.08, width + 0.48
    poly = piece + 2 * head
    y_bottom = y_top - poly
    left = side.take(cursor)
    x0 = left + 0.6
    xs = [x0 + k * pitch for k in range(SHIFT_SEGMENTS)]
    right = side.take(xs[-1] + width + 0.6)

    # draw segments under shared implants
    rect(cell, "rpm", x0 - 0.2, y_bottom - 0.2, xs[-1] + width + 0.2, y_top + 0.2)
    rect(cell, "psdm", x0 - 0.11, y_bottom - 0.11, xs[-1] + width + 0.11, y_top + 0.11)
    rect(cell, "npc", x0 - 0.095, y_bottom - 0.095, xs[-1] + width + 0.095, y_top + 0.095)
    heads = []
    for x in xs:
        rect(cell, "poly", x, y_bottom, x + width, y_top)
        rect(cell, "polyres", x, y_bottom + head, x + width, y_top - head)
        pair = []
        for low, high in ((y_bottom, y_bottom + head), (y_top - head, y_top)):
            rect(cell, "licon", x + 0.08, max(low, y_bottom + 0.08), x + width - 0.08, min(high, y_top - 0.08))
            rect(cell, "li", x, low - (0 if low == y_bottom else 0.08), x + width, high + (0.08 if low == y_bottom else 0))
            cuts(cell, "mcon", x + 0.09, low + 0.09, x + width - 0.09, high - 0.09, 0.17, 0.19)
            pair.append(rect(cell, "met1", x + 0.05, low + 0.03, x + width - 0.05, high - 0.03))
        heads.append(pair)

    # join neighbours alternately at the bottom and the top
    for k in range(SHIFT_SEGMENTS - 1):
        a, b = heads[k][k % 2], heads[k + 1][k % 2]
        rect(cell, "met1", a.left, a.bottom, b.right, a.top)

    # take both ends up to pads on their own riser columns
    for net, end, slot in ((first, heads[0][1], left), (last, heads[-1][1], right)):
        rect(cell, "met1", end.left, end.top, end.right, y_top + 0.9)
        rect(cell, "met1", min(slot - 0.3, end.left), y_top + 0.3, max(slot + 0.3, end.right), y_top + 0.9)
        stack(cell, "met1", "met3", slot - 0.3, y_top + 0.3, slot + 0.3, y_top + 0.9)
        side.risers.append((net, slot, y_top + 0.3, y_top + 0.9, False))


# widest finger with every diffusion within the latch-up distance of its one tap row
MAX_FINGER = 12.5


def pair_row(top, fingers, swapped):
    """Gates and stripes of ABBA groups; fingers per device, even."""
    gates = ["vref_sink", top, top, "vref_sink"] * (fingers // 2)
    stripes = ["left"] + ["tail", "right", "tail", "left"] * (fingers // 2)
    swap = {"vref_sink": top, top: "vref_sink", "left": "right", "right": "left", "tail": "tail"}
    if swapped:
        gates, stripes = [swap[g] for g in gates], [swap[s] for s in stripes]
    return gates, stripes


def pair_fingers(width, rows):
    """Even finger count per device and row, and the finger width."""
    fingers = 2 * max(1, -(-width // (2 * rows * MAX_FINGER)))
    fingers = int(fingers)
    return fingers, snap(width / (rows * fingers))


def series_row(nets, width):
    """A series stack repeated, mirrored every other time, until its fingers fit MAX_FINGER."""
    units = int(-(-width // MAX_FINGER))
    stripes = list(nets)
    for unit in range(1, units):
        stripes += (nets[::-1] if unit % 2 else nets)[1:]
    return stripes, snap(width / units)


# PMOS in an n-well island of its own, body on the source
def island(cell, side, cursor, y, wf, l, gate, source, drain):
    left = side.take(cursor)
    end, device = place(cell, side, cursor, y, "p", wf, l, [gate], [source, drain], flip=True, pad_column=left)
    x = left + 0.6
    x2 = tap_row(cell, side, "p", source, x, x + device["width"], y, True)
    right = max(end - 2.0, x2 + 0.125)
    rect(cell, "nwell", left - 1.0, y - wf - 1.0, right + 1.0, y + 2.3)
    return right + 1.0


# folded-cascode OTA: input pair and current sinks in two-dimensional common centroid
def ota_sink_folded(cell, lower, upper, bit, rows, top, drive):
    size = {"w_tail": 8, "l_tail": 4, "w_in": 200, "l_in": 15, "w_sink": 40, "l_sink": 20,
            "w_clamp": 1, "l_clamp": 4, "w_cascode": 4, "l_cascode": 1,
            "w_mirror": 6.75, "l_mirror": 7, "w_bias_sink": 2.6, "w_bias_vcn": 0.8, "l_bias": 4,
            "w_diode_vcn": 1, "l_diode_vcn": 20, "w_diode_vcp": 1, "l_diode_vcp": 15}
    size["w_diode_sink"] = size["w_sink"] * 2 / 6.5
    size["w_bias_vcp"] = size["w_sink"] / 6.5
    rights = {"lower": [], "upper": []}

    # place sinks, one left and one right stack per row, rows AB BA BA AB
    ab = ["left", "sink_l1", "sink_l2", "vss", "sink_r2", "sink_r1", "right"]
    columns = [lower.take(2.0) for _ in range(4)]
    x_sink = columns[-1] + 0.6
    for k, first in enumerate((ab, ab[::-1], ab[::-1], ab)):
        stripes, sink = series_row(first, size["w_sink"] / 4)
        end, _ = place(cell, lower, 2.0, rows["lower"][k], "n", sink, size["l_sink"], ["nsink"] * (len(stripes) - 1),
                       stripes, at=x_sink, pad_column=columns[k])
        rights["lower"].append(end)

    # place bias stacks and cascodes beside the sinks
    lower_devices = {
        1: [("nsink",) + series_row(["nsink", "diode_sink1", "diode_sink2", "vss"], size["w_diode_sink"])
            + (size["l_sink"],)],
        2: [("nsink",) + series_row(["vcp", "bias_vcp1", "bias_vcp2", "vss"], size["w_bias_vcp"]) + (size["l_sink"],),
            ("vcn",) + series_row(["vcn", "diode_vcn", "vss"], size["w_diode_vcn"]) + (size["l_diode_vcn"],)],
        3: [("vcn", ["mirror", "left"], size["w_cascode"], size["l_cascode"]),
            ("vcn", ["right", drive], size["w_cascode"], size["l_cascode"])]}
    local = ("diode_sink1", "diode_sink2", "bias_vcp1", "bias_vcp2", "diode_vcn")
    for k, devices in lower_devices.items():
        for gate, stripes, wf, l in devices:
            rights["lower"][k], _ = place(cell, lower, rights["lower"][k], rows["lower"][k], "n", wf, l,
                                          [gate] * (len(stripes) - 1), stripes, local=local)

    # place input pair rows P S S P, then tail, bias and mirror devices beside them
    fingers, finger = pair_fingers(size["w_in"], 4)
    columns = [upper.take(0.0) for _ in range(4)]
    x_pair = columns[-1] + 0.6
    for k, swapped in enumerate((False, True, True, False)):
        gates, stripes = pair_row(top, fingers, swapped)
        end, _ = place(cell, upper, 0.0, rows["upper"][k], "p", finger, size["l_in"], gates, stripes, flip=True,
                       at=x_pair, pad_column=columns[k])
        rights["upper"].append(end)
    upper_devices = {
        0: [(["pbias"] * 2, ["tail", "avdd", "tail"], size["w_tail"] / 2, size["l_tail"]),
            (["pbias"], ["nsink", "avdd"], size["w_bias_sink"], size["l_bias"]),
            (["pbias"], ["vcn", "avdd"], size["w_bias_vcn"], size["l_bias"])],
        1: [(["mirror"] * 2, ["mir_l", "avdd", "mir_r"], size["w_mirror"], size["l_mirror"])],
        2: [(["vcp"], ["mirror", "mir_l"], size["w_cascode"], size["l_cascode"]),
            (["vcp"], [drive, "mir_r"], size["w_cascode"], size["l_cascode"])],
        3: [(["vcp"], ["vcp", "avdd"], size["w_diode_vcp"], size["l_diode_vcp"])]}
    for k, devices in upper_devices.items():
        for gates, stripes, wf, l in devices:
            rights["upper"][k], _ = place(cell, upper, rights["upper"][k], rows["upper"][k], "p", snap(wf), l, gates,
                                          stripes, flip=True)

    # place fold clamps in wells of their own, clear of the avdd well
    cursor = rights["upper"][3] + 6.0
    for net in ("left", "right"):
        cursor = island(cell, upper, cursor, rows["upper"][3], size["w_clamp"], size["l_clamp"], "vss", net, "vss")
        cursor += 5.0
    right = max(rights["lower"] + rights["upper"] + [cursor])
    return {"lower": rights["lower"], "upper": rights["upper"], "right": right}


# drawing function of each bit's OTA
OTA = {bit: ota_sink_folded if bit >= 5 else ota_sink for bit in range(8)}
LOWER_ROWS = (0.0, -20.0, -40.0, -60.0)
UPPER_PITCH = 20.0


def branch(layout, bit, levels):
    cell = layout.create_cell(f"sink_branch{bit}")
    top, source = f"top{bit}", f"source{bit}"
    drive, gate_out, gate_cal = f"drive{bit}", f"gate_out{bit}", f"gate_cal{bit}"
    select_out, select_cal, en_b = f"select_out{bit}", f"select_cal{bit}", f"en_b{bit}"
    lower, upper = Side(0), Side(1)

    # assign channel tracks between the rows
    nets = ["vss", "avdd", "vref_sink", top, "left", "right", "tail", "turn", drive, "pbias", en_b, "cal_sel",
            "cal_sel_b", "hold_vh", select_out, select_cal, "nor_out_mid", "nor_cal_mid", gate_out, gate_cal,
            "nsink", "vcn", "vcp", "mirror", "mirror_d", "mirror_u", "mir_l", "mir_r", "sink_l1", "sink_l2", "sink_r1", "sink_r2"]
    channel = 20.0
    tracks = {net: channel + k * TRACK for k, net in enumerate(nets)}
    y_p = channel + len(nets) * TRACK + 18.0
    rows = {"lower": LOWER_ROWS, "upper": [y_p + k * UPPER_PITCH for k in range(len(LOWER_ROWS))]}
    ota = OTA[bit](cell, lower, upper, bit, rows, top, drive)

    # place steering, clamps and NOR pull-downs
    cursor = ota["lower"][0]
    for gates, stripes, wf in (([select_out] * 2, [gate_out, drive, gate_out], 10),
                               ([select_cal] * 2, [gate_cal, drive, gate_cal], 10),
                               ([en_b, "cal_sel"], ["vss", gate_out, "vss"], 4),
                               ([en_b, "cal_sel_b"], ["vss", gate_cal, "vss"], 4),
                               (["hold_vh"] * 2, [gate_out, "vss", gate_cal], 4),
                               ([en_b, "cal_sel"], ["vss", select_out, "vss"], 1),
                               ([en_b, "cal_sel_b"], ["vss", select_cal, "vss"], 1)):
        cursor, _ = place(cell, lower, cursor, rows["lower"][0], "n", wf, 0.5, gates, stripes)
    ota["lower"][0] = cursor
    for y_row, row_right in zip(rows["lower"], ota["lower"]):
        tap_row(cell, lower, "n", "vss", -1.0, row_right, y_row, False)
    n_right = max(ota["lower"])

    # place NOR pull-ups after the OTA's PMOS devices
    cursor = ota["upper"][0]
    for gates, stripes in (([en_b, "cal_sel"], ["avdd", "nor_out_mid", select_out]),
                           ([en_b, "cal_sel_b"], ["avdd", "nor_cal_mid", select_cal])):
        cursor, _ = place(cell, upper, cursor, y_p, "p", 4, 0.5, gates, stripes, flip=True)
    ota["upper"][0] = cursor
    for y_row, row_right in zip(rows["upper"], ota["upper"]):
        x2 = tap_row(cell, upper, "p", "avdd", -1.0, row_right, y_row, True)
        rect(cell, "nwell", -2.0, y_row - 14.0, max(row_right, x2) + 1.0, y_row + 2.3)
    p_right = max(ota["upper"] + [ota["right"]])

    # check that no row's bars reach the tap row or the channel beyond them
    channel_top = channel + len(nets) * TRACK
    for side, ys, first, sign in ((lower, rows["lower"], channel - 1.0, 1), (upper, rows["upper"], channel_top + 1.0, -1)):
        limits = [first] + [y - sign * 2.4 for y in ys[:-1]]
        for y_row, limit in zip(ys, limits):
            reach = side.reach.get(y_row, y_row)
            assert sign * (limit - reach) >= 0, f"sink_branch{bit}: bars of the row at y={y_row} reach {reach:.2f}"
    y_top = rows["upper"][len(ota["upper"]) - 1]
    rect(cell, "hvi", -2.6, rows["lower"][len(ota["lower"]) - 1] - 2.6, max(n_right, p_right) + 1.6, y_top + 2.9)

    # place the pass pair below the channel, gate straps up to it
    x_pass = max(n_right, p_right) + 12.0
    width = 2 ** (bit + 1)
    fingers = max(1, int(-(-width // PASS_FINGER)))
    devices, pocket = pass_pair(cell, x_pass, 8.0, width / fingers, fingers,
                                [f"pass_{gate_out}", f"pass_{gate_cal}"], ["isink", "cal"], source)
    for name, device, net in (("gate_out", devices[0], gate_out), ("gate_cal", devices[1], gate_cal)):
        gx, gy = list(device["gates"].values())[0]
        rect(cell, "met1", gx - 0.5, gy, gx + 0.5, gy + 0.9)
        strap(cell, f"{name}{bit}", "met1", gx - 0.5, gy + 0.9, gx + 0.5, gy + 8.9, along="y")
        stack(cell, "met1", "met3", gx - 0.5, gy + 8.9, gx + 0.5, gy + 9.9)
        lower.risers.append((net, gx, gy + 8.9, gy + 9.9, False))
    avdd_x = pocket[2] - 2.0
    stack(cell, "li", "met3", avdd_x - 0.3, pocket[3] - 0.965, avdd_x + 0.3, pocket[3] - 0.465)
    lower.risers.append(("avdd", avdd_x, pocket[3] - 0.965, pocket[3] - 0.465, False))

    # take both drains down to the output and calibration buses
    for net, device in (("isink", devices[0]), ("cal", devices[1])):
        x1, y1, x2, y2 = device["bars"][net]
        bus = levels[net]
        stack(cell, "met2", "met3", x1 + 1.0, y1, x1 + 3.0, y2)
        rect(cell, "met3", x1 + 1.0, bus[0], x1 + 3.0, y2)
        stack(cell, "met3", "met4", x1 + 1.0, bus[0], x1 + 3.0, bus[1])

    # run the top strap from the source bar, then the force line down to its track
    sx1, sy1, sx2, sy2 = devices[0]["bars"][source]
    strap_width, strap_length = top_strap(bit)
    x_strap = pocket[2] + 1.5
    assert sy2 - strap_width > levels["isink"][1] + 1.0, bit
    rect(cell, "met2", sx2, sy1, x_strap + 2.0, sy2)
    stack(cell, "met1", "met2", x_strap, sy2 - strap_width, x_strap + 2.0, sy2)
    strap(cell, f"top{bit}", "met1", x_strap + 2.0, sy2 - strap_width, x_strap + 2.0 + strap_length, sy2,
          budget=budget(bit))
    x_force = x_strap + 2.0 + strap_length
    stack(cell, "met1", "met3", x_force, sy2 - strap_width, x_force + 2.0, sy2)
    track = levels[f"force{bit}"]
    rect(cell, "met3", x_force, track[0], x_force + force_width(bit), sy2)
    stack(cell, "met2", "met3", x_force, track[0], x_force + force_width(bit), track[1])

    # take the Kelvin sense and vss down beside the pocket
    exits = {}
    for net, level in ((top, f"kelvin{bit}"), ("vss", "vss")):
        x = lower.take(x_pass - 10.0)
        y1, y2 = levels[level]
        lower.risers.append((net, x, y1, y1, False))
        stack(cell, "met2", "met3", x - 0.2, y1, x + 0.2, y1 + 0.4)
        exits[level] = x

    # take the gate nets up to the MIM field, over the OTA where its upper rows are free
    side = PAD_SIDE[bit]
    y_mim = rows["upper"][-1] + 6.0
    over = len(ota["upper"]) < len(rows["upper"]) and 2 * side + 4.0 <= p_right
    x_mim = 0.0 if over else x_pass
    for k, net in enumerate((gate_out, gate_cal)):
        x0 = x_mim + k * (side + 2.0)
        mim_pad(cell, x0, y_mim, side)
        # jog back under the pad in met4 where the riser's slot lies beyond it
        tx = upper.take(x0 + side - 4.0)
        land = min(tx, x0 + side - 1.0)
        rect(cell, "met4", land - 0.5, y_mim - 2.5, land + 0.5, y_mim + 0.2)
        rect(cell, "met4", land - 0.5, y_mim - 2.5, tx + 0.5, y_mim - 1.5)
        stack(cell, "met3", "met4", tx - 0.5, y_mim - 2.5, tx + 0.5, y_mim - 1.5)
        upper.risers.append((net, tx, y_mim - 2.5, y_mim - 1.5, False))

    # draw risers and channel tracks
    spans = {}
    for side_rows in (lower, upper):
        for net, x, y1, y2, via in side_rows.risers:
            ty = tracks[net]
            near = y2 if side_rows is lower else y1
            if via:
                stack(cell, "met2", "met3", x - 0.2, y1, x + 0.2, y2)
            rect(cell, "met3", x - 0.2, near, x + 0.2, ty + (0.4 if side_rows is lower else 0))
            stack(cell, "met2", "met3", x - 0.2, ty, x + 0.2, ty + 0.4)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        rect(cell, "met2", low - 0.2, tracks[net], high + 0.2, tracks[net] + 0.4)

    pins = {}
    for net in GLOBAL_NETS[1:] + [en_b]:
        riser = next(r for r in lower.risers + upper.risers if r[0] == net)
        pins[net] = (riser[1], (riser[2] + riser[3]) / 2)
    right = max(x_force + 3.0, x_mim + 2 * side + 2.5)
    return cell, {"tracks": tracks, "y_mim": y_mim, "side": side, "right": right, "exits": exits,
                  "force": x_force, "pins": pins}


# sense units in three rows under one ring, a band of tracks above and below every row
def sense_array(cell, x0, y0, levels):
    pitch = 2.85 + 0.21
    members = {bit: [] for bit in range(8)}
    for r, row in enumerate(ROWS):
        for c, bit in enumerate(row):
            members[bit].append((r, c))

    # name each head's net; a unit that ends its branch gets a return lane instead of a bottom track
    heads, lanes, joins = {}, {}, []
    for bit, units in members.items():
        if bit >= 3:
            for unit in units:
                heads[unit] = (f"top{bit}", None)
                lanes[unit] = (bit, 1)
            continue
        # run each chain from a bottom head, turning at every unit; the next unit is entered on the same side
        entry = 1
        for i, unit in enumerate(units):
            inlet = f"top{bit}" if i == 0 else f"sense{bit}_{i}"
            outlet = f"sense{bit}_{i + 1}" if i < len(units) - 1 else None
            heads[unit] = (outlet, inlet) if entry == 1 else (inlet, outlet)
            if outlet is not None:
                joins.append((unit, units[i + 1], 1 - entry))
            entry = 1 - entry
        assert entry == 1, f"bit {bit}: a chain must end on a bottom head"
        lanes[units[-1]] = (bit, len(units))

    def band_nets(r, index):
        counts = {}
        for c in range(len(ROWS[r])):
            net = heads[(r, c)][index]
            if net is not None and net.startswith("top"):
                counts[net] = counts.get(net, 0) + 1
        widths = {net: snap(max(0.5, 0.6 * n)) for net, n in counts.items()}
        if index == 0:
            widths.update({f"kelvin{bit}": 0.5 for bit in set(ROWS[r]) if bit >= 4})
        return sorted(widths.items(), key=lambda item: -item[1])

    # stack rows and their bands, the star bar between the first and the second row
    track_boxes, y, x_row = {}, y0 + 2.0, x0 + 2.0
    row_y, unit_heads = [], {}
    for r in range(len(ROWS)):
        bands = []
        for index in (1, 0):
            band = band_nets(r, index)
            height = sum(w for _, w in band) + 0.6 * len(band)
            bands.append((index, band, height))
        y_unit = y + bands[0][2] + 1.0
        if r == 1:
            y_unit = max(y_unit, bar[1] + MIDDLE_LANE - 0.06)
        row_y.append(y_unit)
        active, dummies, right = sense_row(cell, x_row, y_unit, len(ROWS[r]))
        for lower_head, upper_head in dummies:
            for head in (lower_head, upper_head):
                side = x0 + 0.5 if head.left < x_row + 1 else right + 1.5
                rect(cell, "met1", min(side, head.left), head.bottom, max(side, head.right), head.top)
        for c, pair in enumerate(active):
            unit_heads[(r, c)] = pair
        # take each top head of bits 4 to 7 through a Kelvin resistor of its own to the bit's Kelvin track;
        # the force drop keeps to the column's left, the resistor to its right
        strip = KELVIN_STRIP if any(bit >= 4 for bit in ROWS[r]) else 0.0
        drops = {}
        for c, (lower_head, upper_head) in enumerate(active):
            bit = ROWS[r][c]
            for index, head, near in ((0, upper_head, upper_head.top), (1, lower_head, lower_head.bottom)):
                net = heads[(r, c)][index]
                if net is None or not net.startswith("top"):
                    continue
                if index == 0 and bit >= 4:
                    x_kelvin = head.left + 1.98
                    low, high = kelvin_resistor(cell, x_kelvin, y_unit + 24.74 + 0.6)
                    rect(cell, "met1", low.left, head.top - 0.5, low.right, low.top)
                    drops[(c, index)] = [(net, head.left, head.left + 1.48, near),
                                         (f"kelvin{bit}", high.left, high.right, high.top)]
                else:
                    drops[(c, index)] = [(net, head.left, head.right, near)]
        if strip:
            rect(cell, "rpm", x_row - 0.2, y_unit + 24.0, right + 0.2, y_unit + 24.74 + strip + 0.2)
            rect(cell, "psdm", x_row - 0.11, y_unit + 24.0, right + 0.11, y_unit + 24.74 + strip + 0.11)
            rect(cell, "npc", x_row - 0.095, y_unit + 24.0, right + 0.095, y_unit + 24.74 + strip + 0.095)

        for index, band, height in bands:
            level = y_unit - 1.0 if index == 1 else y_unit + 24.74 + strip + 1.0
            direction = -1 if index == 1 else 1
            for net, width in band:
                box = (level, level + direction * width)
                track_boxes.setdefault(net, []).append((min(box), max(box), []))
                for c in range(len(active)):
                    for drop_net, x1, x2, near in drops.get((c, index), []):
                        if drop_net != net:
                            continue
                        far = max(box) if index == 0 else min(box)
                        rect(cell, "met1", x1, near, x2, far)
                        cuts(cell, "via1", x1 + 0.1, min(box) + 0.1, x2 - 0.1, max(box) - 0.1, 0.15, 0.17)
                        track_boxes[net][-1][2].append(x1)
                level += direction * (width + 0.6)
        y = y_unit + 24.74 + strip + bands[1][2] + 2.0
        if r == 0:
            bar = (y, y + STAR_BAR)
            y += STAR_BAR + 1.5
    ring_box = (x0, y0, x_row + 17 * pitch - 0.21 + 2.0, y + 0.5)
    ring(cell, "tap", "psdm", *ring_box, 0.5, metal_sides="lrtb")

    # draw the star bar in met3 and met4 across the rows
    stack(cell, "met3", "met4", x_row, bar[0], x_row + 17 * pitch - 0.21, bar[1])
    x_star = x_row + 8 * pitch + 1.425
    label(cell, "met4", "vss_sense", x_star, (bar[0] + bar[1]) / 2)

    # join chain neighbours head to head, across the gap when adjacent, else by a met3 link over the heads
    links = {bit: 0.0 for bit in range(3)}
    for a, b, side in joins:
        first, second = sorted((unit_heads[a][1 - side], unit_heads[b][1 - side]), key=lambda head: head.left)
        if abs(a[1] - b[1]) == 1:
            rect(cell, "met1", first.right, first.bottom, second.left, first.top)
            continue
        for head in (first, second):
            stack(cell, "met1", "met3", head.left + 0.05, head.bottom, head.right - 0.05, head.top)
        bit = ROWS[a[0]][a[1]]
        links[bit] += strap(cell, f"link{bit}", "met3", first.right - 0.05, first.bottom, second.left + 0.05, first.top)

    # size every lane to one resistance per unit, set by the longest lane at its widest; a chain's lane takes
    # the share of all its units less its links
    spans = {0: (row_y[0] + 2.06, bar[0]), 1: (bar[1], row_y[1] + 0.06), 2: (bar[1], row_y[2] + 0.06)}
    unit_ohms = SHEET["met4"] * max(spans[r][1] - spans[r][0] for r in (0, 2)) / (LANE_WIDEST - NARROW["met4"])
    for (r, c), (bit, share) in sorted(lanes.items()):
        head, metal = unit_heads[(r, c)][0], LANE_METAL[r]
        low, high = spans[r]
        ohms = share * unit_ohms - links.get(bit, 0.0)
        width = round((SHEET[metal] * (high - low) / ohms + NARROW[metal]) / 0.01) * 0.01
        assert (0.14 if metal == "met1" else 0.3) <= width <= LANE_WIDEST, (r, c, width)
        centre = (head.left + head.right) / 2
        # land met1 lanes on the bar, lift the others off their heads; stacks stay 0.35 apart for met3
        if r == 1:
            pad = max(width, 0.8)
            stack(cell, "met1", "met3", centre - pad / 2, bar[1] - 1.4, centre + pad / 2, bar[1])
        else:
            stack(cell, "met1", metal, head.left + 0.05, head.bottom, head.right - 0.05, head.top)
        strap(cell, f"return{bit}", metal, centre - width / 2, low, centre + width / 2, high, along="y",
              budget=budget(3) if share == 1 else budget(bit))

    # place spines: forces on the right, Kelvin taps on the left
    x = ring_box[2] + 1.0
    spines = {}
    for bit in range(7, -1, -1):
        width = {7: 2.0, 6: 1.0}.get(bit, 0.5)
        spines[f"top{bit}"] = (x, x + width)
        x += width + 0.6
    right = x
    x = x0 - 1.0
    kelvin = {}
    for bit in range(8):
        kelvin[bit] = (x - 0.5, x)
        x -= 1.1
    left = x

    # tap bits 0 to 3 on their one top track at the head's end, where the Kelvin line carries no current;
    # bits 4 to 7 join all their Kelvin tracks
    taps = {bit: track_boxes[f"kelvin{bit}" if bit >= 4 else f"top{bit}"] for bit in kelvin}
    assert all(len(taps[bit]) == 1 for bit in range(4)), "bits 0 to 3 need one top head each"

    # draw tracks and join them to their spines
    for net, boxes in track_boxes.items():
        for box in boxes:
            y1, y2, lefts = box
            if net.startswith("kelvin"):
                kx1, kx2 = kelvin[int(net[6:])]
                rect(cell, "met2", kx1, y1, max(lefts) + KELVIN_W - 0.1, y2)
                stack(cell, "met2", "met3", kx1, y1, kx2, y2)
                continue
            sx1, sx2 = spines[net]
            rect(cell, "met2", min(lefts), y1, sx2, y2)
            stack(cell, "met2", "met3", sx1, y1, sx2, y2)
            if int(net[3:]) < 4:
                kx1, kx2 = kelvin[int(net[3:])]
                rect(cell, "met2", kx1, y1, min(lefts), y2)
                stack(cell, "met2", "met3", kx1, y1, kx2, y2)

    # draw spines down to their force tracks
    for net, (sx1, sx2) in spines.items():
        ys = [y for box in track_boxes[net] for y in box[:2]]
        y1, y2 = levels[f"force{net[3:]}"]
        rect(cell, "met3", sx1, y1, sx2, max(ys))
        stack(cell, "met2", "met3", sx1, y1, sx2, y2)
    for bit, (kx1, kx2) in kelvin.items():
        y1, y2 = levels[f"kelvin{bit}"]
        rect(cell, "met3", kx1, y1, kx2, max(box[1] for box in taps[bit]))
        stack(cell, "met2", "met3", kx1, y1, kx2, y2)

    # tie the star bar down the array's centre to the vss track through a marked strap,
    # so vss_sense stays a port of its own
    star_y = levels["star"]
    y1, y2 = levels["vss"]
    rect(cell, "met4", x_star - STAR_TIE, star_y, x_star + STAR_TIE, bar[0])
    stack(cell, "met3", "met4", x_star - STAR_TIE / 2, star_y, x_star + STAR_TIE / 2, star_y + 3.0)
    stack(cell, "met2", "met3", x_star - STAR_TIE / 2, y1, x_star + STAR_TIE / 2, y2)
    strap(cell, "star", "met3", x_star - STAR_TIE / 2, y2, x_star + STAR_TIE / 2, star_y, along="y")

    # tie the ring to the vss track beside the star tie
    x_tie = ring_box[0] + 4.0
    stack(cell, "met1", "met3", x_tie - 1.0, ring_box[1], x_tie + 1.0, ring_box[1] + 0.5)
    rect(cell, "met3", x_tie - 1.0, y1, x_tie + 1.0, ring_box[1] + 0.5)
    stack(cell, "met2", "met3", x_tie - 1.0, y1, x_tie + 1.0, y2)
    label(cell, "met3", "vss", x_tie, (y2 + ring_box[1]) / 2)
    return {"left": left, "right": right, "kelvin": kelvin, "spines": spines, "ring": ring_box, "tracks": track_boxes}


def sink_array(layout):
    cell = layout.create_cell("sink_array")

    # levels of the buses and tracks under the branches, top down
    bus_top = LOWER_ROWS[-1] - 6.0
    levels, y = {}, bus_top
    for net, width in (("isink", 6.0), ("cal", 6.0), ("vss", 2.0)):
        levels[net] = (y - width, y)
        y -= width + 0.8
    for bit in range(7, -1, -1):
        levels[f"force{bit}"] = (y - force_width(bit), y)
        y -= force_width(bit) + 0.6
    for bit in range(7, -1, -1):
        levels[f"kelvin{bit}"] = (y - 0.5, y)
        y -= 1.1
    levels["star"] = bus_top + 2.0

    # place branches MSB first, left to right
    x, placed = 0.0, {}
    for bit in range(7, -1, -1):
        print(f"drawing sink_branch{bit}")
        child, info = branch(layout, bit, levels)
        box = child.dbbox()
        dx = snap(x - box.left)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, 0)))
        placed[bit] = (dx, info)
        x = dx + max(box.right, info["right"]) + BRANCH_GAP
    x_end = x - BRANCH_GAP
    first = placed[7][0] - 3.0

    # draw the sense array once aside to learn its width, then left of the MSB branch
    print("drawing sense array")
    drawn = len(STRAPS)
    probe = db.Layout()
    probe.dbu = layout.dbu
    extent = sense_array(probe.create_cell("probe"), 0.0, 0.0, levels)
    del STRAPS[drawn:]
    x_array = snap(first - 10.0 - extent["right"])
    array = sense_array(cell, x_array, bus_top + 8.0, levels)

    # join the branches' shared tracks, buses and exits
    tracks = placed[7][1]["tracks"]
    for net in GLOBAL_NETS:
        rect(cell, "met2", first, tracks[net], x_end, tracks[net] + 0.4)
    for net in ("isink", "cal"):
        rect(cell, "met4", first, levels[net][0], x_end, levels[net][1])
        label(cell, "met4", net, first + 3.0, sum(levels[net]) / 2)
    rect(cell, "met2", array["left"], levels["vss"][0], x_end, levels["vss"][1])
    for bit, (dx, info) in placed.items():
        rect(cell, "met2", array["spines"][f"top{bit}"][0], levels[f"force{bit}"][0],
             dx + info["force"] + force_width(bit), levels[f"force{bit}"][1])
        rect(cell, "met2", array["kelvin"][bit][0], levels[f"kelvin{bit}"][0],
             dx + info["exits"][f"kelvin{bit}"] + 0.2, levels[f"kelvin{bit}"][1])

    # draw the MIM field's bottom plate across every branch, tied to vss beside the array
    y_mim = placed[7][1]["y_mim"]
    side = max(PAD_SIDE.values())
    rect(cell, "met3", first - 6.0, y_mim - 0.5, x_end, y_mim + side + 0.5)
    x_tie = first - 5.0
    rect(cell, "met3", x_tie - 1.0, levels["vss"][0], x_tie + 1.0, y_mim)
    stack(cell, "met2", "met3", x_tie - 1.0, levels["vss"][0], x_tie + 1.0, levels["vss"][1])

    # label ports on the MSB branch's risers, the enables on their own branches
    for net, (px, py) in placed[7][1]["pins"].items():
        if net in GLOBAL_NETS:
            label(cell, "met3", net, placed[7][0] + px, py)
    for bit, (dx, info) in placed.items():
        px, py = info["pins"][f"en_b{bit}"]
        label(cell, "met3", f"en_b{bit}", dx + px, py)

    # leave the unused enables on pads of their own
    for bit in range(8):
        px = array["left"] + 2.0 * bit
        rect(cell, "met3", px, levels["kelvin0"][0] - 4.0, px + 1.0, levels["kelvin0"][0] - 3.0)
        label(cell, "met3", f"en{bit}", px + 0.5, levels["kelvin0"][0] - 3.5)
    return cell


def report():
    """Print each strap's resistance from its own geometry; tests/test_layout.py judges the extracted paths."""
    lines = {}
    for entry in STRAPS:
        line = f"strap {entry['name']:10s} {entry['metal']} w={entry['w']:g} l={entry['l']:g} R={entry['ohms']:.4f} Ohm"
        if entry["budget"] is not None:
            line += f", budget {entry['budget']:.3f} Ohm"
        lines[line] = lines.get(line, 0) + 1
    for line, count in lines.items():
        print(line + (f", {count} alike" if count > 1 else ""))


# render a small picture of the array from its GDS
def picture(gds, png, caption):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()

    # caption the picture with the run that made it, on a layer of the view only
    text = db.DText(f"{caption}  ({box.width():.1f} x {box.height():.1f} um)", box.left + 300.0, box.bottom - 16.0)
    text.size = 14.0
    top.shapes(layout.layer(255, 0)).insert(text)
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "14")
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    height = box.height() + 30.0
    view.save_image(png, 1600, int(1600 * height / box.width()) + 60)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--png", default=None)
    parser.add_argument("--straps", action="store_true")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = sink_array(layout)
    report()
    box = cell.dbbox()
    print(f"sink_array {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
    if not args.straps:
        os.makedirs(args.out, exist_ok=True)
        gds = os.path.join(args.out, f"{cell.name}.gds")
        layout.write(gds)
        print(f"wrote {gds}")
        if args.png:
            picture(gds, args.png, " ".join(["layout/sink_array.py"] + sys.argv[1:]))
            print(f"wrote {args.png} ({os.path.getsize(args.png)} bytes)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
