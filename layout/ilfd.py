# ==============================================================================================
# ilfd.py                                       Drawn ILFD cell on SKY130 devices
# ==============================================================================================

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut layer between two metals: name, size, space, enclosure below, enclosure above
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ilfd")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
mirror = 1      # -1 draws the on side as the mirror image of the op side


def snap(value):
    return round(value * 200) * 5


def rect(layer, x1, y1, x2, y2):
    xa, xb = sorted((mirror * x1, mirror * x2))
    ya, yb = sorted((y1, y2))
    top.shapes(layer_index[layer]).insert(db.Box(snap(xa), snap(ya), snap(xb), snap(yb)))


def label(layer, text, x, y):
    number = layout.layer(*LABELS[layer])
    top.shapes(number).insert(db.Text(text, db.Trans(snap(mirror * x), snap(y))))


def cuts(layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a box."""
    columns = max(1, int((x2 - x1 + space) // (size + space) + 1e-9))
    rows = max(1, int((y2 - y1 + space) // (size + space) + 1e-9))
    x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2) / 1000
    y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2) / 1000
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x, y, lower, upper, half=0.2):
    """Via stack centred on a point, with a pad on every metal between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for k in range(first, last + 1):
        pad = 0.25 if METALS[k] in ("met3", "met4") else half
        rect(METALS[k], x - pad, y - pad, x + pad, y + pad)
    for k in range(first, last):
        name, size, _, _, _ = CUTS[(METALS[k], METALS[k + 1])]
        rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x1, y1, x2, y2, width):
    """Straight wire between two points, ends extended by half its width."""
    half = width / 2
    if y1 == y2:
        rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


# ---------------------------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------------------------

def mos(x, y, finger_width, length, strips, top_gates, rails=(), kind="nfet", li_down=None,
        both_ends=False, rail_height=None):
    """Row of vertical fingers; strips are the nf+1 source/drain nets, top_gates[i] says
    whether finger i goes to the bar above the diffusion (else to the bar below), both_ends
    takes every finger to both bars; vss strips run their local interconnect down to a tap bar
    at li_down; rails are met2 bands over the diffusion, rail_height high or sharing it."""
    pitch = length + 0.33
    fingers = len(strips) - 1
    x_end = x + fingers * pitch + 0.33
    y_top = y + finger_width
    rect("diff", x, y, x_end, y_top)
    rect("nsdm" if kind != "pfet" else "psdm", x - 0.125, y - 0.125, x_end + 0.125, y_top + 0.125)
    if kind == "lvt":
        rect("lvtn", x - 0.18, y - 0.18, x_end + 0.18, y_top + 0.18)
    bars = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        chosen = [i for i in range(fingers) if both_ends or top_gates[i] == (side == "top")]
        if not chosen:
            continue
        bx1 = x + 0.33 + chosen[0] * pitch
        bx2 = x + 0.33 + chosen[-1] * pitch + length
        if bx2 - bx1 < 0.6:
            bx1, bx2 = (bx1 + bx2) / 2 - 0.3, (bx1 + bx2) / 2 + 0.3
        by1, by2 = (y_top + 0.34, y_top + 0.71) if sign > 0 else (y - 0.71, y - 0.34)
        rect("poly", bx1, by1, bx2, by2)
        rect("npc", bx1, by1, bx2, by2)
        rect("li", bx1, by1, bx2, by2)
        rect("met1", bx1, by1, bx2, by2)
        cuts("licon", bx1 + 0.1, by1 + 0.1, bx2 - 0.1, by2 - 0.1, 0.17, 0.17)
        cuts("mcon", bx1 + 0.1, by1 + 0.1, bx2 - 0.1, by2 - 0.1, 0.17, 0.19)
        bars[side] = (bx1, by1, bx2, by2)
    for i in range(fingers):
        gx = x + 0.33 + i * pitch
        low = y - 0.71 if both_ends or not top_gates[i] else y - 0.13
        high = y_top + 0.71 if both_ends or top_gates[i] else y_top + 0.13
        rect("poly", gx, low, gx + length, high)
    bands = {}
    if rails:
        height = rail_height or (finger_width - 0.2 - 0.3 * (len(rails) - 1)) / len(rails)
        first = y + (finger_width - len(rails) * height - 0.3 * (len(rails) - 1)) / 2
        for k, net in enumerate(rails):
            b1 = first + k * (height + 0.3)
            bands[net] = (b1, b1 + height)
            rect("met2", x, b1, x_end, b1 + height)
    for j, net in enumerate(strips):
        cx = x + j * pitch + 0.165
        bottom = li_down if (li_down is not None and net == "vss") else y
        rect("li", cx - 0.085, bottom, cx + 0.085, y_top)
        cuts("licon", cx - 0.085, y + 0.11, cx + 0.085, y_top - 0.11, 0.17, 0.17)
        cuts("mcon", cx - 0.085, y + 0.1, cx + 0.085, y_top - 0.1, 0.17, 0.19)
        rect("met1", cx - 0.13, y + 0.04, cx + 0.13, y_top - 0.04)
        if net in bands:
            b1, b2 = bands[net]
            cuts("via1", cx - 0.075, b1 + 0.085, cx + 0.075, b2 - 0.085, 0.15, 0.17)
    return {"x": x, "x_end": x_end, "bars": bars, "bands": bands}


def inverter(xc, y0):
    """Minimum inverter between a tap bar below (top edge y0) and its n-tap above; the gate
    pad sits on the source side so that the drain strip can pass it."""
    rect("diff", xc - 0.36, y0 + 0.3, xc + 0.36, y0 + 0.72)
    rect("nsdm", xc - 0.485, y0 + 0.175, xc + 0.485, y0 + 0.845)
    rect("diff", xc - 0.36, y0 + 1.4, xc + 0.36, y0 + 2.24)
    rect("psdm", xc - 0.485, y0 + 1.275, xc + 0.485, y0 + 2.365)
    rect("poly", xc - 0.075, y0 + 0.17, xc + 0.075, y0 + 2.37)
    rect("poly", xc - 0.53, y0 + 0.89, xc + 0.075, y0 + 1.22)
    rect("npc", xc - 0.55, y0 + 0.87, xc - 0.18, y0 + 1.24)
    rect("licon", xc - 0.45, y0 + 0.97, xc - 0.28, y0 + 1.14)
    rect("li", xc - 0.53, y0 + 0.89, xc - 0.2, y0 + 1.22)
    for sx in (-0.3, 0.13):
        rect("licon", xc + sx, y0 + 0.425, xc + sx + 0.17, y0 + 0.595)
        rect("licon", xc + sx, y0 + 1.525, xc + sx + 0.17, y0 + 1.695)
        rect("licon", xc + sx, y0 + 1.945, xc + sx + 0.17, y0 + 2.115)
    rect("li", xc - 0.3, y0 - 0.2, xc - 0.13, y0 + 0.675)
    rect("li", xc - 0.3, y0 + 1.445, xc - 0.13, y0 + 2.75)
    rect("li", xc + 0.13, y0 + 0.345, xc + 0.3, y0 + 2.195)
    rect("mcon", xc + 0.13, y0 + 0.97, xc + 0.3, y0 + 1.14)
    rect("met1", xc + 0.055, y0 + 0.8, xc + 0.375, y0 + 1.3)


def mim(x, y, side):
    """MIM with its capm corner at (x, y); bottom plate met3 with a tab towards the centre,
    top plate met4. Returns the capm box."""
    rect("capm", x, y, x + side, y + side)
    rect("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    cuts("via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.2)
    rect("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    return (x, y, x + side, y + side)


def resistor(xc, y, length):
    """High-sheet poly resistor, 0.35 um wide, body from y + 2.08 for length; contact heads
    of 2.0 um as the kit's own cell draws them. Returns the two head centres."""
    body1, body2 = y + 2.08, y + 2.08 + length
    y_end = body2 + 2.08
    rect("poly", xc - 0.175, y, xc + 0.175, y_end)
    rect("polyres", xc - 0.175, body1, xc + 0.175, body2)
    rect("psdm", xc - 0.285, y - 0.11, xc + 0.285, y_end + 0.11)
    rect("npc", xc - 0.27, y - 0.095, xc + 0.27, y_end + 0.095)
    for h1, h2, contact in ((y, body1, body1 - 2.0), (body2, y_end, body2)):
        rect("licon", xc - 0.095, contact, xc + 0.095, contact + 2.0)
        rect("li", xc - 0.175, h1, xc + 0.175, h2)
        cuts("mcon", xc - 0.085, h1 + 0.09, xc + 0.085, h2 - 0.09, 0.17, 0.19)
        rect("met1", xc - 0.125, h1 + 0.025, xc + 0.125, h2 - 0.025)
    return (y + 1.04, y_end - 1.04)


def tap_bar(x1, y1, x2, y2, kind="p"):
    """Substrate (p) or well (n) tap strip with contacts up to met1."""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect("li", x1, y1, x2, y2)
    rect("met1", x1, y1, x2, y2)
    # Inset the cuts by half their spacing or more, so that abutting strips keep it.
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.19)


def ladder(x1, x2, bars):
    """Guard ring split into rows: tap bars across [x1, x2] at each height in bars, and the
    two sides between them."""
    for b in bars:
        tap_bar(x1 - 0.41, b, x2 + 0.41, b + 0.41)
    for b1, b2 in zip(bars[:-1], bars[1:]):
        for sx in (x1 - 0.41, x2):
            tap_bar(sx, b1 + 0.41, sx + 0.41, b2)


# ---------------------------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------------------------
# Centre ladder: tail, pair, the four switches, the bit buffers and the resistors, bottom up.
# Each side: a column with the fixed MOS capacitor in two rows under the side's MIMs, the
# routing channel between; the op side is drawn at negative x and mirrored for on.

CENTRE = 9.2                    # centre ladder, inner half width
# Shield the trim tracks from each other with vss tracks: a few fF between two trim nodes makes
# one bit's step depend on the others' states, which broke the 1 % step at ss.
CHANNEL = {"trim_0": 10.4, "trim_1": 12.0, "trim_2": 13.6, "trim_3": 15.2, "gate": 16.8}
SHIELDS = [11.2, 12.8, 14.4, 16.0]
TRUNK = 17.8                    # op/on trunk on met4, 1.34 um or more from every capm
TAB = 19.0                      # MIM bottom plate tabs drop to met2 here
MIM_X = 19.4                    # capm edge nearest the centre
COLUMN = (20.2, 43.1)           # side column ladder, inner edges
STRAP = 20.75                   # met2 strap joining the capacitor gates
CAP_X = 21.5                    # capacitor rows, diffusion edge nearest the centre
BARS_CENTRE = [0.0, 7.02, 15.65, 23.67, 31.69, 39.71, 47.73, 51.84, 79.0]
BARS_LEFT = [0.0, 12.02, 24.04, 45.07, 66.1]
BARS_RIGHT = [0.0, 7.02, 24.04, 45.07, 66.1]
SWITCH_FINGERS = {3: 16, 2: 8, 1: 4, 0: 2}
GATE_TRACK = {0: 6.7, 1: 7.5, 2: 8.3, 3: 9.1}
ROW_Y0 = 48.14                  # inverter row, top of its tap bar
RESISTOR_Y = 53.05
LEVEL = {0: 80.0, 1: 80.8, 2: 81.6, 3: 82.4}
MIM_SIDE = {3: 18.38, 2: 12.915, 1: 9.17, 0: 6.485, "inj": 10.6}
# Space the MIMs 1.8 um apart: a plate's met3 must stay 1.34 um from its neighbour's capm.
MIM_Y = {3: 2.0}
for lower, upper in ((3, 2), (2, "inj"), ("inj", 1), (1, 0)):
    MIM_Y[upper] = MIM_Y[lower] + MIM_SIDE[lower] + 1.8
MIM_TAB_Y = {3: 3.0, 2: 31.2, "inj": 37.5, 1: 50.0, 0: 62.0}   # clear of the rails in the channel
STRAP_EXIT_Y = 47.0

if len(sys.argv) != 2:
    sys.exit("usage: ilfd.py OUT.gds")

# guard rings
ladder(-CENTRE, CENTRE, BARS_CENTRE)
for sign, bars in ((1, BARS_LEFT), (-1, BARS_RIGHT)):
    mirror = sign
    ladder(-COLUMN[1], -COLUMN[0], bars)
mirror = 1
tap_bar(-COLUMN[0] + 0.41, 0.0, -CENTRE - 0.41, 0.41)
tap_bar(CENTRE + 0.41, 0.0, COLUMN[0] - 0.41, 0.41)
label("met1", "vss", 0.0, 0.2)

# tail, 14 units of 5 um
tail = mos(-5.975, 0.91, 5.0, 0.5, ["vss", "tail"] * 7 + ["vss"], [True] * 14,
           rails=["tail"], li_down=0.2)

# cross-coupled pair: units of two fingers around a drain, op and on alternating, every
# source on the tail; op drains' gates (on) go up, on drains' gates (op) go down
pair_strips, pair_gates = [], []
for unit in range(8):
    pair_strips += ["tail", "op" if unit % 2 == 0 else "on"]
    pair_gates += [unit % 2 == 0] * 2
pair = mos(-4.005, 8.54, 6.0, 0.15, pair_strips + ["tail"], pair_gates,
           rails=["op", "tail", "on"], kind="lvt")

# trim switches, trim_p and trim_n strips alternating
switches = {}
for k, y in ((3, 16.56), (2, 24.58), (1, 32.6), (0, 40.62)):
    fingers = SWITCH_FINGERS[k]
    width = fingers * 0.48 + 0.33
    switches[k] = mos(-width / 2, y, 6.0, 0.15, ["trim_p", "trim_n"] * (fingers // 2) + ["trim_p"],
                      [True] * fingers, rails=["trim_p", "trim_n"], kind="lvt")

# bit buffers and inverters: buffer k then inverter k, bit 3 at the left
rect("nwell", -6.6, ROW_Y0 + 1.1, 6.6, ROW_Y0 + 3.2)
tap_bar(-6.2, ROW_Y0 + 2.55, 6.2, ROW_Y0 + 2.95, kind="n")
label("met1", "vdd", 0.0, ROW_Y0 + 2.75)
column_x = [(j - 3.5) * 1.6 for j in range(8)]
for xc in column_x:
    inverter(xc, ROW_Y0)

# resistors: xr_bias, then the p and n resistors of bits 3 to 0, then xr_dummy
resistor_x = [(i - 4.5) * 1.6 for i in range(10)]
# One rpm over the row: separate ones at this pitch would break the rpm spacing of 0.84 um.
rect("rpm", resistor_x[0] - 0.635, RESISTOR_Y - 0.2, resistor_x[-1] + 0.635, RESISTOR_Y + 25.36)
heads = [resistor(x, RESISTOR_Y, 10.0 if i in (0, 9) else 21.0) for i, x in enumerate(resistor_x)]

# ct decoupler in two rows on the op side, the dummy gate load on the on side
decap_rows = [mos(-CAP_X - 11.98, y, 10.0, 2.0, ["vss"] * 6, [True] * 5, li_down=y - 0.6)
              for y in (0.91, 12.93)]
mirror = -1
dummy = mos(-CAP_X - 10.29, 0.91, 5.0, 0.5, ["vss"] * 13, [True] * 12, li_down=0.2)
mirror = 1

# ---------------------------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------------------------

# tail drain to the pair's sources, on met3 at the centre
for device in (tail, pair):
    b1, b2 = device["bands"]["tail"]
    rect("met2", -1.0, b1, 1.0, b2)
    cuts("via2", -0.9, b1 + 0.085, 0.9, b2 - 0.085, 0.2, 0.2)
rect("met3", -1.0, tail["bands"]["tail"][0], 1.0, pair["bands"]["tail"][1])

# centre ct strap of the decoupler's two rows
for row in decap_rows:
    bx1, by1, bx2, by2 = row["bars"]["top"]
    rect("poly", bx2, by1, -STRAP + 0.1, by2)
    rect("li", bx2, by1, -STRAP + 0.1, by2)
    rect("met1", bx2, by1, -STRAP + 0.2, by2)
    stack(-STRAP, (by1 + by2) / 2, "met1", "met2")
wire("met2", -STRAP, decap_rows[0]["bars"]["top"][1] + 0.185,
     -STRAP, decap_rows[1]["bars"]["top"][1] + 0.185, 0.4)
label("met2", "ct", -STRAP, decap_rows[1]["bars"]["top"][1] + 0.185)

# tail gate and dummy gate to their channel tracks
bx1, by1, bx2, by2 = tail["bars"]["top"]
stack(bx1 + 0.2, (by1 + by2) / 2, "met1", "met2")
wire("met2", bx1 + 0.2, (by1 + by2) / 2, -CHANNEL["gate"], (by1 + by2) / 2, 0.4)
stack(-CHANNEL["gate"], (by1 + by2) / 2, "met2", "met3")
mirror = -1
bx1, by1, bx2, by2 = dummy["bars"]["top"]
rect("poly", bx2, by1, -STRAP + 0.1, by2)
rect("li", bx2, by1, -STRAP + 0.1, by2)
rect("met1", bx2, by1, -STRAP + 0.2, by2)
stack(-STRAP, (by1 + by2) / 2, "met1", "met2")
wire("met2", -STRAP, (by1 + by2) / 2, -CHANNEL["gate"], (by1 + by2) / 2, 0.4)
stack(-CHANNEL["gate"], (by1 + by2) / 2, "met2", "met3")
mirror = 1

# switch gates to their tracks, tracks up to the buffers
for k, device in switches.items():
    bx1, by1, bx2, by2 = device["bars"]["top"]
    y = (by1 + by2) / 2
    stack(bx2 - 0.2, y, "met1", "met2")
    wire("met2", bx2 - 0.2, y, GATE_TRACK[k], y, 0.4)
    stack(GATE_TRACK[k], y, "met2", "met3")
BUFFER_LEVEL = {3: 0.3, 2: 2.65, 1: 2.15, 0: 1.65}
for k in range(4):
    xb = column_x[2 * (3 - k)] + 0.215
    level = ROW_Y0 + BUFFER_LEVEL[k]
    stack(xb, ROW_Y0 + 1.05, "met1", "met2")
    wire("met2", xb, ROW_Y0 + 1.05, xb, level, 0.3)
    wire("met2", xb, level, GATE_TRACK[k], level, 0.3)
    stack(GATE_TRACK[k], level, "met2", "met3")
    y_bar = (switches[k]["bars"]["top"][1] + switches[k]["bars"]["top"][3]) / 2
    wire("met3", GATE_TRACK[k], y_bar, GATE_TRACK[k], level, 0.4)
    # buffer output to the inverter's gate pad
    xi = column_x[2 * (3 - k) + 1]
    rect("li", xb - 0.085, ROW_Y0 + 0.89, xi - 0.2, ROW_Y0 + 1.22)
    # input port on met1
    xt = column_x[2 * (3 - k)]
    rect("mcon", xt - 0.45, ROW_Y0 + 0.97, xt - 0.28, ROW_Y0 + 1.14)
    rect("met1", xt - 0.55, ROW_Y0 + 0.85, xt - 0.18, ROW_Y0 + 1.26)
    label("met1", f"t{k}", xt - 0.365, ROW_Y0 + 1.055)
    # inverter output up to the two resistors' lower heads
    xo = xi + 0.215
    stack(xo, ROW_Y0 + 1.05, "met1", "met3")
    stack(xo, heads[0][0], "met1", "met3")
    wire("met3", xo, ROW_Y0 + 1.05, xo, heads[0][0], 0.4)
    rect("met1", column_x[2 * (3 - k)] - 0.125, heads[0][0] - 0.25, xo + 0.2, heads[0][0] + 0.25)

# bias resistors: vbn across the top heads, gate ends down to the channel tracks
for i in (0, 9):
    stack(resistor_x[i], heads[i][1], "met1", "met3")
wire("met3", resistor_x[0], heads[0][1], resistor_x[9], heads[0][1], 0.5)
label("met3", "vbn", 0.0, heads[0][1])
for sign, i in ((1, 0), (-1, 9)):
    mirror = sign
    stack(-7.2, heads[i][0], "met1", "met2")
    wire("met2", -7.2, heads[i][0], -CHANNEL["gate"], heads[i][0], 0.4)
    stack(-CHANNEL["gate"], heads[i][0], "met2", "met3")
mirror = 1

# trim resistors' upper heads to the levels above the ladder
for k in range(4):
    for i, sign in ((1 + 2 * (3 - k), 1), (2 + 2 * (3 - k), -1)):
        x = resistor_x[i]
        stack(x, heads[i][1], "met1", "met2")
        wire("met2", x, heads[i][1], x, LEVEL[k], 0.3)
        stack(x, LEVEL[k], "met2", "met3")
        wire("met3", x, LEVEL[k], -sign * CHANNEL[f"trim_{k}"], LEVEL[k], 0.4)


def side(tank, trim, top_plate):
    """One tank side, drawn at negative x: switch rails, pair drain and gate, capacitor rows,
    MIMs, channel tracks and the met4 trunk. Net names label this side."""
    # switch rails to the trim tracks
    for k, device in switches.items():
        b1, b2 = device["bands"][trim]
        x_out = device["x"] if mirror > 0 else -device["x_end"]
        rect("met2", -CHANNEL[f"trim_{k}"] - 0.2, b1, x_out, b2)
        stack(-CHANNEL[f"trim_{k}"], (b1 + b2) / 2, "met2", "met3")
    # pair drain rail and the gate bar of the other half to the trunk
    b1, b2 = pair["bands"][tank]
    rect("met2", -TRUNK - 0.2, b1, -4.005, b2)
    stack(-TRUNK, (b1 + b2) / 2, "met2", "met4")
    bar = pair["bars"]["bottom" if mirror > 0 else "top"]
    y_bar = (bar[1] + bar[3]) / 2
    x_bar = bar[0] if mirror > 0 else -bar[2]
    stack(x_bar + 0.2, y_bar, "met1", "met2")
    wire("met2", x_bar + 0.2, y_bar, -TRUNK, y_bar, 0.4)
    stack(-TRUNK, y_bar, "met2", "met4")
    # fixed capacitor: two rows of 25 fingers, each gate contacted at both ends, which halves
    # the devices that the extraction lists for the gate resistance of fingers half as long;
    # the sources and drains reach vss through a narrow met2 rail to the far side of the ring
    strap = []
    for b in BARS_LEFT[2:4]:
        row = mos(-CAP_X - 21.08, b + 1.52, 18.45, 0.5, ["vss"] * 26, [True] * 25, rails=["vss"],
                  both_ends=True, rail_height=0.6)
        for bx1, by1, bx2, by2 in row["bars"].values():
            rect("poly", bx2, by1, -STRAP + 0.1, by2)
            rect("li", bx2, by1, -STRAP + 0.1, by2)
            rect("met1", bx2, by1, -STRAP + 0.2, by2)
            stack(-STRAP, (by1 + by2) / 2, "met1", "met2")
            strap.append((by1 + by2) / 2)
        b1, b2 = row["bands"]["vss"]
        rect("met2", -COLUMN[1] - 0.41, b1, row["x"], b2)
        cuts("via1", -COLUMN[1] - 0.41 + 0.1, b1 + 0.085, -COLUMN[1] - 0.1, b2 - 0.085, 0.15, 0.17)
    wire("met2", -STRAP, min(strap), -STRAP, max(strap), 0.4)
    wire("met2", -STRAP, STRAP_EXIT_Y, -TRUNK, STRAP_EXIT_Y, 0.4)
    stack(-TRUNK, STRAP_EXIT_Y, "met2", "met4")
    # MIMs: bottom plate tab to the tab column, down to met2 and in to the track
    top_y = []
    for key, side_length in MIM_SIDE.items():
        x, y = -MIM_X - side_length, MIM_Y[key]
        mim(x, y, side_length)
        tab_y = MIM_TAB_Y[key]
        rect("met3", -MIM_X + 0.2, tab_y - 0.25, -TAB - 0.25, tab_y + 0.25)
        stack(-TAB, tab_y, "met2", "met3")
        track = CHANNEL["gate"] if key == "inj" else CHANNEL[f"trim_{key}"]
        wire("met2", -TAB, tab_y, -track, tab_y, 0.4)
        stack(-track, tab_y, "met2", "met3")
        if key == "inj":
            label("met4", top_plate, x + side_length / 2, y + side_length / 2)
        else:
            rect("met4", -MIM_X - 0.2, tab_y - 1.0, -TRUNK, tab_y + 1.0)
            top_y.append(tab_y)
    # met4 trunk
    rect("met4", -TRUNK - 0.5, min(top_y + [y_bar]) - 1.0, -TRUNK + 0.5, max(top_y) + 1.0)
    label("met4", tank, -TRUNK, STRAP_EXIT_Y)
    # channel tracks
    for k in range(4):
        ys = [switches[k]["bands"][trim][0], MIM_TAB_Y[k], LEVEL[k]]
        wire("met3", -CHANNEL[f"trim_{k}"], min(ys), -CHANNEL[f"trim_{k}"], max(ys), 0.4)
    gate_ys = [tail["bars"]["top"][1] + 0.185, heads[0][0], MIM_TAB_Y["inj"]]
    wire("met3", -CHANNEL["gate"], min(gate_ys), -CHANNEL["gate"], max(gate_ys), 0.4)
    for x in SHIELDS:
        stack(-x, 0.2, "met1", "met3")
        wire("met3", -x, 0.2, -x, LEVEL[0] - 0.7, 0.4)


for sign, names in ((1, ("op", "trim_p", "inj")), (-1, ("on", "trim_n", "dummy"))):
    mirror = sign
    side(*names)
mirror = 1

layout.write(sys.argv[1])
