import math
import sys
from pathlib import Path

import gdstk

# LAYERS (sky130 GDS layer, datatype)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), \
    (70, 44), (71, 20), (71, 44), (72, 20)
CAPM = (89, 44)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}

# UNIT
W = 3.3                 # capm side: 23.8 fF at 2 fF/um2 on (w + 0.15)(l + 0.15)
ENC = 0.14              # met3 round capm (capm.3)
STRIP = 0.435           # met3 strip left of capm for via2: 0.15 to capm (Magic grows via2 by 0.04) + 0.2 via + 0.085
P = 5.1                 # pitch: 3.3 + 0.14 + 0.435 + 1.2 plate to plate (capm.2b), rounded up
HALF = W / 2
PLATE = (-HALF - STRIP, -HALF - ENC, HALF + ENC, HALF + ENC)   # met3 bottom plate round a unit centre
PAD = 0.6               # met4 pad half side at the unit centre, free for a via4 (0.8 + 2 x 0.19)
BAR = 0.2               # met4 bar half width (0.4 wide), drawn the same over every active unit
VIA3_DX = (-0.9, -1.3)  # via3 pair on the left arm: 0.25 inside capm (0.14), 0.1 inside the arm (0.065)
N = 12                  # active grid; dummies at index -1 and N

# PLACEMENT
# core 8 x 8 (rows and columns 2..9): DAC, top-left and bottom-right quarters on tp, the others on tn;
# band (two outer rows and columns): C1 and C2, bottom plates on vss. P is the point reflection
# about the centre (each net onto itself), M the mirror x -> -x (p side onto n side).
CORE_TL = [["b4", "b3", "b4", "b2"],
           ["b3", "b4", "b2", "b4"],
           ["b4", "b1", "b4", "b3"],
           ["b3", "b4", "b4", "b0"]]
UNITS = {"b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bt": 1}
C1_UNITS, C2_UNITS = 8, 32
DAC_UNITS = sum(UNITS.values())


def point(cell):
    return (N - 1 - cell[0], N - 1 - cell[1])


def mirror(cell):
    return (cell[0], N - 1 - cell[1])


def placement():
    cells = {}
    for i, row in enumerate(CORE_TL):
        for j, bit in enumerate(row):
            here = (2 + i, 2 + j)
            cells[here] = bit + "p"
            cells[point(here)] = ("bt" if bit == "b0" else bit) + "p"
    top_right = {(r, c): "c1p" if c in (6, 7) else "c2p" for r in (0, 1) for c in range(6, 12)}
    top_right.update({(r, c): "c2p" for r in range(2, 6) for c in (10, 11)})
    for here, net in top_right.items():
        cells[here] = net
        cells[point(here)] = net
    for here, net in list(cells.items()):
        cells[mirror(here)] = net[:-1] + "n"
    return cells


def centre(cell, pitch=P):
    """Unit centre in um from the array centre; row 0 at the top."""
    return ((cell[1] - (N - 1) / 2) * pitch, ((N - 1) / 2 - cell[0]) * pitch)


# GRADIENT
# a linear gradient of the unit capacitance, 1 % per 100 um, along x, y and both diagonals
SLOPE = 1e-4
GRADIENTS = {"x": (SLOPE, 0.0), "y": (0.0, SLOPE), "x+y": (SLOPE, SLOPE), "x-y": (SLOPE, -SLOPE)}


def expected_counts():
    counts = {}
    for side in "pn":
        counts.update({bit + side: units for bit, units in UNITS.items()})
        counts["c1" + side] = C1_UNITS
        counts["c2" + side] = C2_UNITS
    return counts


def check(cells):
    """A placement is N x N cells, each holding a net of the array with its unit count."""
    wanted = expected_counts()
    grid = {(r, c) for r in range(N) for c in range(N)}
    if set(cells) != grid:
        raise ValueError("placement does not fill the %d x %d grid" % (N, N))
    counts = {}
    for net in cells.values():
        if net not in wanted:
            raise ValueError("unknown net %r in the placement" % (net,))
        counts[net] = counts.get(net, 0) + 1
    for net, units in wanted.items():
        if counts.get(net, 0) != units:
            raise ValueError("%s has %d units, not %d" % (net, counts.get(net, 0), units))


def centroids(cells, pitch=P):
    sums = {}
    for cell, net in cells.items():
        x, y = centre(cell, pitch)
        sx, sy, n = sums.get(net, (0.0, 0.0, 0))
        sums[net] = (sx + x, sy + y, n + 1)
    return {net: (sx / n, sy / n) for net, (sx, sy, n) in sums.items()}


def analyse(cells, pitch=P):
    """Worst bit-weight error (% of full scale) and shifts of s and p over GRADIENTS.

    A bit's weight is its share of its side's DAC capacitance; full scale is the whole DAC, so the
    error of bit k is (C_k / C_dac - n_k / 32) x 100. s = C_dac / (C_dac + C1), p = C2 / (C1 + C2)."""
    check(cells)
    worst = {"dac_pct": 0.0, "s": 0.0, "p": 0.0}
    bits = {}
    for name, (gx, gy) in GRADIENTS.items():
        cap = {}
        for cell, net in cells.items():
            x, y = centre(cell, pitch)
            cap[net] = cap.get(net, 0.0) + 1.0 + gx * x + gy * y
        for side in "pn":
            dac = sum(cap[bit + side] for bit in UNITS)
            for bit, units in UNITS.items():
                error = 100.0 * (cap[bit + side] / dac - units / DAC_UNITS)
                key = bit + side
                if key not in bits or abs(error) > abs(bits[key]):
                    bits[key] = error
                if abs(error) > abs(worst["dac_pct"]):
                    worst["dac_pct"] = error
            c1, c2 = cap["c1" + side], cap["c2" + side]
            s_shift = dac / (dac + c1) - DAC_UNITS / (DAC_UNITS + C1_UNITS)
            p_shift = c2 / (c1 + c2) - C2_UNITS / (C1_UNITS + C2_UNITS)
            if abs(s_shift) > abs(worst["s"]):
                worst["s"] = s_shift
            if abs(p_shift) > abs(worst["p"]):
                worst["p"] = p_shift
    return worst, bits


# DRAWING
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    rect(cell, PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))


def via_square(cell, layer, x, y, side):
    x, y = round(x * 100) / 100, round(y * 100) / 100       # on the grid, so that a cut keeps its size
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via4_stack(cell, x, y):
    """via4 with its met4 (0.19) and met5 (0.31) enclosures"""
    via_square(cell, VIA4, x, y, 0.8)
    via_square(cell, MET4, x, y, 1.2)
    via_square(cell, MET5, x, y, 1.6)


def site(r, c):
    return centre((r, c))


def unit(cell, x, y, side=-1):
    """capm, its met3 plate, two via3 on the left arm (right arm: side = 1) up to met4 and the met4 pad;
    the pad stays free for a via4 (a via4 stacked on a capm contact is lost in extraction)"""
    rect(cell, CAPM, x - HALF, y - HALF, x + HALF, y + HALF)
    rect(cell, MET3, x + PLATE[0], y + PLATE[1], x + PLATE[2], y + PLATE[3])
    for dx in VIA3_DX:
        via_square(cell, VIA3, x - side * dx, y, 0.2)
    rect(cell, MET4, x - side * (VIA3_DX[1] - 0.2), y - BAR, x, y + BAR)
    via_square(cell, MET4, x, y, 2 * PAD)


def cross(cell, x, y, short=None):
    """met4 arms over the whole capm, the same on every DAC unit; a C1 or C2 unit beside the core has
    its arm toward the core cut back to the pad (less coupling to the DAC's plates and top plates)"""
    reach = {d: (PAD if d == short else HALF) for d in ("left", "right", "up", "down")}
    rect(cell, MET4, x - reach["left"], y - BAR, x + reach["right"], y + BAR)
    rect(cell, MET4, x - BAR, y - reach["down"], x + BAR, y + reach["up"])


def facing_core(r, c):
    """the side of a band unit that faces the core, or None"""
    inside = range(2, 10)
    if r == 1 and c in inside:
        return "down"
    if r == 10 and c in inside:
        return "up"
    if c == 1 and r in inside:
        return "right"
    if c == 10 and r in inside:
        return "left"
    return None


def bridge(cell, a, b):
    """met4 between the bars of two adjacent units: across the row gap, or in the middle lane of a row"""
    (xa, ya), (xb, yb) = site(*a), site(*b)
    if a[0] == b[0]:
        rect(cell, MET4, min(xa, xb) + HALF, ya - BAR, max(xa, xb) - HALF, ya + BAR)
    else:
        rect(cell, MET4, xa - BAR, min(ya, yb) + HALF, xa + BAR, max(ya, yb) - HALF)


def diagonal(cell, layer, a, b, half):
    """a straight strip of half width `half` from point a to point b"""
    (xa, ya), (xb, yb) = a, b
    length = math.hypot(xb - xa, yb - ya)
    nx, ny = -(yb - ya) / length * half, (xb - xa) / length * half
    cell.add(gdstk.Polygon([(xa + nx, ya + ny), (xb + nx, yb + ny), (xb - nx, yb - ny), (xa - nx, ya - ny)],
                           layer=layer[0], datatype=layer[1]))


# BOTTOM PLATES
SLOTS = (1.3, 0.7, -0.7, -1.3)      # met2 track offsets under a row; the middle lane is left to met4
VIA2_DX = -HALF - 0.15 - 0.1        # via2 centre in the strip
TRACK = 0.15                        # met2 track half width
BUS_PITCH = 1.0                     # met1 buses under the dummy column and the band


def blanket_site(r, c):
    return not (2 <= r <= 9 and 2 <= c <= 9)


def blanket(cell):
    """vss met3: the plates of the band and the dummies, joined across their gaps"""
    sites = [(r, c) for r in range(-1, N + 1) for c in range(-1, N + 1) if blanket_site(r, c)]
    taken = set(sites)
    for r, c in sites:
        x, y = site(r, c)
        if (r, c + 1) in taken:
            rect(cell, MET3, x + PLATE[2] - 0.01, y + PLATE[1], x + P + PLATE[0] + 0.01, y + PLATE[3])
        if (r + 1, c) in taken:
            rect(cell, MET3, x + PLATE[0], y - P + PLATE[3] - 0.01, x + PLATE[2], y + PLATE[1] + 0.01)
        if {(r, c + 1), (r + 1, c), (r + 1, c + 1)} <= taken:
            rect(cell, MET3, x + PLATE[2] - 0.01, y - P + PLATE[3] - 0.01, x + P + PLATE[0] + 0.01,
                 y + PLATE[1] + 0.01)


def bottom_routes(cell, cells):
    """core bottom plates: met2 tracks to met1 buses under the band, joined under the top and bottom band"""
    left_x, right_x = site(0, -1)[0] + 0.7, site(0, N)[0] - 0.7
    buses = {}
    for r in range(2, 10):
        y0 = site(r, 0)[1]
        for half, cols in (("left", range(2, 6)), ("right", range(6, 10))):
            nets = sorted({cells[(r, c)] for c in cols}, key=lambda n: (n[:2], n))
            for slot, net in zip(SLOTS, nets):
                y = y0 + slot
                xs = [site(r, c)[0] + VIA2_DX for c in cols if cells[(r, c)] == net]
                for x in xs:
                    via_square(cell, VIA2, x, y, 0.2)
                key = (half, net)
                if key not in buses:
                    index = len([k for k in buses if k[0] == half])
                    bx = left_x + index * BUS_PITCH if half == "left" else right_x - index * BUS_PITCH
                    buses[key] = [bx, y, y]
                bx = buses[key][0]
                buses[key][1], buses[key][2] = min(buses[key][1], y), max(buses[key][2], y)
                if half == "left":
                    rect(cell, MET2, bx - 0.2, y - TRACK, max(xs) + 0.2, y + TRACK)
                else:
                    rect(cell, MET2, min(xs) - 0.2, y - TRACK, bx + 0.2, y + TRACK)
                via_square(cell, VIA1, bx, y, 0.15)
    # joins: p bits under the bottom band, n bits under the top band
    joins = {}
    for (half, net) in buses:
        joins.setdefault(net, []).append(half)
    bottom_y, top_y = site(N, 0)[1] + 3.0, site(-1, 0)[1] - 3.0
    order = {"p": 0, "n": 0}
    for net in sorted(joins, key=lambda n: (n[2], n)):
        if len(joins[net]) == 2:
            side = net[2]
            y = (bottom_y + order[side] * 0.8) if side == "p" else (top_y - order[side] * 0.8)
            order[side] += 1
            xl, xr = buses[("left", net)][0], buses[("right", net)][0]
            rect(cell, MET2, xl - 0.2, y - TRACK, xr + 0.2, y + TRACK)
            for half in ("left", "right"):
                buses[(half, net)][1] = min(buses[(half, net)][1], y)
                buses[(half, net)][2] = max(buses[(half, net)][2], y)
                via_square(cell, VIA1, buses[(half, net)][0], y, 0.15)
    for (half, net), (bx, y0, y1) in buses.items():
        rect(cell, MET1, bx - 0.15, y0 - 0.2, bx + 0.15, y1 + 0.2)
    labelled = set()
    for (half, net), (bx, y0, y1) in sorted(buses.items()):
        if net not in labelled:
            label(cell, MET1, net, bx, (y0 + y1) / 2)
            labelled.add(net)


# TOP PLATES IN THE ARRAY
def core_bridges(cells):
    """combs: the columns of each quarter and one row beside the centre"""
    pairs = []
    for c in range(2, 10):
        for r in range(2, 9):
            if r != 5:
                pairs.append(((r, c), (r + 1, c)))
    for r in (5, 6):
        for c in list(range(2, 5)) + list(range(6, 9)):
            pairs.append(((r, c), (r, c + 1)))
    return [(a, b) for a, b in pairs if cells[a][-1] == cells[b][-1] and cells[a][0] == cells[b][0] == "b"]


def band_bridges(cells):
    pairs = []
    for (r, c), net in cells.items():
        if net[0] != "c":
            continue
        for other in ((r, c + 1), (r + 1, c)):
            if cells.get(other) == net:
                pairs.append(((r, c), other))
    return pairs


def dummy(cell, r, c):
    """both plates on vss: a met4 stub from the pad to two via3 on the blanket in the gap beside the unit"""
    x, y = site(r, c)
    unit(cell, x, y)
    gy = y - P / 2 if r < N else y + P / 2
    rect(cell, MET4, x - 0.5, min(y, gy) - 0.3, x + 0.5, max(y, gy) + 0.3)
    for dx in (-0.2, 0.2):
        via_square(cell, VIA3, x + dx, gy, 0.2)


# FRAME: C1 AND C2 ROUTES ROUND THE ARRAY
# c1 tracks run next to the array, alone; the c2 tracks run outside them, each over a vss met3 strip
# between vss met4 shields. W_C2 weights the c2 wiring against the c1 wiring so that
# p = C2 / (C1 + C2) holds with the routes.
W_C2 = 2.5
SHIELD = 0.4            # holds a via3 (0.2 + 2 x 0.065)
GAP = 0.35
C1_IN = 2.5             # blanket edge to a c1 track
C1_SPLIT = 3.0          # the two c1 tracks where they pass under the bottom middle
C1_HALF = 0.15
EDGE = 2 * C1_IN + 4 * C1_HALF + C1_SPLIT      # blanket edge to the first c2 shield


def stripes():
    """offsets (near, far) from the blanket edge: inner shield, c2p, middle shield, c2n, outer shield"""
    names, widths = ("in", "p", "mid", "n", "out"), (SHIELD, W_C2, SHIELD, W_C2, SHIELD)
    offsets, near = {}, EDGE
    for name, width in zip(names, widths):
        offsets[name] = (near, near + width)
        near += width + GAP
    return offsets


def frame(cell):
    xl, xr = site(0, -1)[0] + PLATE[0], site(0, N)[0] + PLATE[2]
    yt, yb = site(-1, 0)[1] + PLATE[3], site(N, 0)[1] + PLATE[1]
    o = stripes()
    y_start = site(5, 0)[1] + 2.0                # the side structures start above the row-5 exits
    lines = {"vss": [], "c2p": [], "c2n": []}

    def right(name, net):
        a, b = o[name]
        lines[net].append((xr + a, yb - b, xr + b, y_start))

    def left(name, net):
        a, b = o[name]
        lines[net].append((xl - b, yb - b, xl - a, y_start))

    def bottom(name, net, x0, x1):
        a, b = o[name]
        lines[net].append((x0, yb - b, x1, yb - a))

    right("in", "vss"), right("p", "c2p"), right("mid", "vss")
    left("in", "vss"), left("mid", "vss"), left("n", "c2n"), left("out", "vss")
    bottom("in", "vss", xl - o["in"][1], xr + o["in"][1])
    bottom("p", "c2p", site(N, 3)[0] - 1.25, xr + o["p"][1])
    bottom("mid", "vss", xl - o["mid"][1], xr + o["mid"][1])
    bottom("n", "c2n", xl - o["n"][1], site(N, 8)[0] + 1.25)
    bottom("out", "vss", xl - o["out"][1], xr + o["mid"][1])
    for net, shapes in lines.items():
        for x0, y0, x1, y1 in shapes:
            rect(cell, MET4, x0, y0, x1, y1)
    for x0, y0, x1, y1 in lines["vss"]:
        long_x = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if long_x else (y1 - y0)
        count = max(1, int((length - 2.0) // 5.0))
        for k in range(count + 1):
            t = 1.0 + k * (length - 2.0) / count
            vx, vy = (x0 + t, (y0 + y1) / 2) if long_x else ((x0 + x1) / 2, y0 + t)
            via_square(cell, VIA3, vx, vy, 0.2)
    # vss met3 under the c2 structures, tied to the blanket by four straps across the c1 tracks
    a = EDGE - 0.5
    rect(cell, MET3, xr + a, y_start, xr + o["mid"][1], yb - o["mid"][1])
    rect(cell, MET3, xl - a, y_start, xl - o["out"][1], yb - o["out"][1])
    rect(cell, MET3, xl - o["out"][1], yb - a, xr + o["mid"][1], yb - o["out"][1])
    for y in (-20.0,):
        rect(cell, MET3, xr - 0.5, y - 0.5, xr + a + 0.5, y + 0.5)
        rect(cell, MET3, xl + 0.5, y - 0.5, xl - a - 0.5, y + 0.5)
    for x in (-25.0, 25.0):
        rect(cell, MET3, x - 0.5, yb + 0.5, x + 0.5, yb - a - 0.5)
    # c1 tracks: c1p over the top right, down the right, back under the bottom; c1n the mirror
    h = C1_HALF
    y_top = yt + C1_IN + h
    x_c1p = xr + C1_IN + h
    x_c1n = xl - C1_IN - h
    y_c1p = yb - C1_IN - h
    y_c1n = y_c1p - C1_SPLIT - 2 * h
    rect(cell, MET4, site(0, 7)[0] - 0.6, y_top - h, x_c1p + h, y_top + h)
    rect(cell, MET4, x_c1p - h, y_c1p - h, x_c1p + h, y_top + h)
    rect(cell, MET4, site(N, 5)[0] - 0.6, y_c1p - h, x_c1p + h, y_c1p + h)
    rect(cell, MET4, x_c1n - h, y_top - h, site(0, 4)[0] + 0.6, y_top + h)
    rect(cell, MET4, x_c1n - h, y_c1n - h, x_c1n + h, y_top + h)
    rect(cell, MET4, x_c1n - h, y_c1n - h, site(N, 6)[0] + 0.6, y_c1n + h)
    # exits: met5 from a band unit over the dummy ring (and over the c2 structure) to its track
    mid = lambda name: (o[name][0] + o[name][1]) / 2
    exits = [
        ((0, 7), (site(0, 7)[0], y_top)),             # top exits three pitches apart: less c1p-c1n
        ((0, 4), (site(0, 4)[0], y_top)),
        ((11, 5), (site(11, 5)[0], y_c1p)),
        ((11, 6), (site(11, 6)[0], y_c1n)),
        ((5, 11), (xr + mid("p"), site(5, 11)[1])),
        ((5, 0), (xl - mid("n"), site(5, 0)[1])),
        ((11, 3), (site(11, 3)[0], yb - mid("p"))),
        ((11, 8), (site(11, 8)[0], yb - mid("n"))),
    ]
    for start, (xe, ye) in exits:
        xs, ys = site(*start)
        via4_stack(cell, xs, ys)
        via4_stack(cell, xe, ye)
        rect(cell, MET5, min(xs, xe) - 0.8, min(ys, ye) - 0.8, max(xs, xe) + 0.8, max(ys, ye) + 0.8)
    label(cell, MET4, "c1p", x_c1p, 0.0)
    label(cell, MET4, "c1n", x_c1n, 0.0)
    label(cell, MET4, "c2p", xr + mid("p"), -10.0)
    label(cell, MET4, "c2n", xl - mid("n"), -10.0)
    label(cell, MET3, "vss", xr - 0.5, y_start - 3.0)
    # substrate ties to vss under the bottom strip: the array sits on grounded substrate
    for x in (-20.0, 0.0, 20.0):
        ptap(cell, x, yb - EDGE - 1.0)


def ptap(cell, x, y):
    """p+ tap, licon, li, mcon, met1, via1, met2, via2 up to the vss met3"""
    via_square(cell, (65, 44), x, y, 0.53)
    via_square(cell, (94, 20), x, y, 0.78)
    via_square(cell, (66, 44), x, y, 0.17)
    via_square(cell, (67, 20), x, y, 0.5)
    via_square(cell, (67, 44), x, y, 0.17)
    via_square(cell, MET1, x, y, 0.5)
    via_square(cell, VIA1, x, y, 0.15)
    via_square(cell, MET2, x, y, 0.5)
    via_square(cell, VIA2, x, y, 0.2)


def draw(cells):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("cap_array")
    for r in range(-1, N + 1):
        for c in range(-1, N + 1):
            if (r, c) in cells:
                x, y = site(r, c)
                short = facing_core(r, c)
                unit(cell, x, y, 1 if short == "left" else -1)
                cross(cell, x, y, short)
            else:
                dummy(cell, r, c)
    blanket(cell)
    for a, b in core_bridges(cells) + band_bridges(cells):
        bridge(cell, a, b)
    # centre: tp on met4 from (5,5) to (6,6); tn on met5 from (5,6) to (6,5), crossing over it
    (xa, ya), (xb, yb) = site(5, 5), site(6, 6)
    diagonal(cell, MET4, (xa, ya), (xb, yb), BAR)
    for sx, x, y in ((1, xa, ya), (-1, xb, yb)):                # wedges between the strip and the arms
        rect(cell, MET4, x + sx * PAD, y - sx * BAR, x + sx * 0.9, y - sx * 0.65)
        rect(cell, MET4, x + sx * BAR, y - sx * PAD, x + sx * 0.65, y - sx * 0.9)
    (xa, ya), (xb, yb) = site(5, 6), site(6, 5)
    via4_stack(cell, xa, ya)
    via4_stack(cell, xb, yb)
    diagonal(cell, MET5, (xa, ya), (xb, yb), 0.85)           # 1.7 wide: 1.6 after snapping the slanted edges
    label(cell, MET4, "tp", *site(2, 2))
    label(cell, MET4, "tn", *site(2, 9))
    bottom_routes(cell, cells)
    frame(cell)
    return library


def report(cells):
    worst, bits = analyse(cells)
    for net, (x, y) in sorted(centroids(cells).items()):
        print("centroid_%s_um = %.4f %.4f" % (net, x, y))
    for net, error in sorted(bits.items()):
        print("weight_error_%s_pct_fs = %.5f" % (net, error))
    print("dac_error_pct_fs = %.5f" % abs(worst["dac_pct"]))
    print("s_shift = %.6f" % (worst["s"] + 0.0 if abs(worst["s"]) > 5e-7 else 0.0))
    print("p_shift = %.6f" % (worst["p"] + 0.0 if abs(worst["p"]) > 5e-7 else 0.0))


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/cap_array.gds")
    cells = placement()
    report(cells)
    out.parent.mkdir(parents=True, exist_ok=True)
    draw(cells).write_gds(str(out))


if __name__ == "__main__":
    main(sys.argv)
