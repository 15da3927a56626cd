import argparse
import math
from pathlib import Path

import gdstk

# device table: a resize is an edit here
DEVICES = {
    "m_cg": {"model": "nfet_01v8_lvt", "fingers": 14, "finger_width": 4.0, "length": 0.18},
    "m_cgh": {"model": "nfet_01v8_lvt", "fingers": 14, "finger_width": 4.0, "length": 0.18},
    "m_src": {"model": "nfet_01v8", "fingers": 40, "finger_width": 1.6, "length": 0.5},
    "m_cs": {"model": "nfet_01v8_lvt", "fingers": 64, "finger_width": 4.0, "length": 0.15},
    "m_cas": {"model": "nfet_01v8", "fingers": 64, "finger_width": 4.0, "length": 0.15},
    "m_sf": {"model": "nfet_01v8_lvt", "fingers": 24, "finger_width": 4.0, "length": 0.15},
    "m_sink": {"model": "nfet_01v8_lvt", "fingers": 8, "finger_width": 4.0, "length": 0.15},
    "m_sink2": {"model": "nfet_01v8_lvt", "fingers": 24, "finger_width": 4.0, "length": 0.15},
    "r_cg": {"strips": 2, "width": 5.73, "length": 9.1},
    "r_cs": {"strips": 5, "width": 5.73, "length": 6.35},
    "r_deg": {"strips": 10, "width": 5.73, "length": 20.9},
    "r_b1": {"strips": 1, "width": 1.41, "length": 12.6},
    "r_b2": {"strips": 1, "width": 0.69, "length": 68},
    "r_b2b": {"strips": 1, "width": 0.69, "length": 22.4},
    "r_b3": {"strips": 1, "width": 1.41, "length": 53},
    "c_cs": {"width": 44.6, "length": 44.6},
    "c_sf": {"width": 22.4, "length": 22.4},
    "c_sk": {"width": 13.7, "length": 13.7},
    "c_sk2": {"width": 23.7, "length": 23.7},
}
DUMMIES = 2

# branch currents in mA, and the width of metal each mA gets in um
# The kit's tech LEF allows 2.8 mA/um on met1 and met2, 6.8 on met3 and met4, and 0.48 mA a via2, at 90 C.
CURRENT = {"cs": 8.2, "cg": 3.1, "sf": 3.2}
UM_PER_MA = 1.0
VIA2_MA = 0.48

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
# cut, size, pitch, inset from both metals
CUTS = {
    "li": ("mcon", 0.17, 0.36, 0.065),
    "m1": ("via", 0.15, 0.32, 0.09),
    "m2": ("via2", 0.2, 0.4, 0.09),
    "m3": ("via3", 0.2, 0.4, 0.095),
}
GRID = 0.005
RING = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def floor(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def union(*rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def spread(x0, x1, width, count):
    if count == 1:
        return [(x0 + x1 - width) / 2]
    step = (x1 - x0 - width) / (count - 1)
    return [x0 + k * step for k in range(count)]


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
        return (x0, y0, x1, y1)

    def rect(self, layer, rect):
        return self.box(layer, *rect)

    def cuts(self, layer, rect, size, pitch, inset_x, inset_y=None):
        inset_y = inset_x if inset_y is None else inset_y
        x0, y0, x1, y1 = rect
        nx = int((x1 - x0 - 2 * inset_x - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - 2 * inset_y - size) / pitch + 1e-6) + 1
        if x1 - x0 - 2 * inset_x < size - 1e-6 or y1 - y0 - 2 * inset_y < size - 1e-6:
            raise ValueError(f"no room for {layer} in {rect}")
        sx = x0 + floor((x1 - x0 - (nx - 1) * pitch - size) / 2)
        sy = y0 + floor((y1 - y0 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, rect, low, high):
        """metal on every level from low to high over rect, with cuts between them"""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for level in levels:
            self.rect(level, rect)
        for level in levels[:-1]:
            cut, size, pitch, inset = CUTS[level]
            self.cuts(cut, rect, size, pitch, inset)
        return rect

    def label(self, layer, text, rect):
        x, y = snap((rect[0] + rect[2]) / 2), snap((rect[1] + rect[3]) / 2)
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=5))


# finger row

def mos_row(d, x0, y0, spec, dummies=DUMMIES, bus=None, reach=1.0, groups=None):
    """one finger row, sources at both ends; met2 buses over the diffusion, source below, drain above

    bus is the height of each met2 bus at the ends of the strips; None splits the strips in two halves.
    reach is the part of each strip, from its own bus, that gets met1 over the li.
    groups splits the gate bar into runs of adjacent fingers, one device each.
    """
    length, width, fingers = spec["length"], spec["finger_width"], spec["fingers"]
    groups = groups or [fingers]
    assert sum(groups) == fingers
    pitch = snap(length + 0.33)
    gates = fingers + 2 * dummies
    x1 = x0 + gates * pitch + 0.29
    y1 = y0 + width
    d.box("diff", x0, y0, x1, y1)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    outline = (x0 - 0.4, y0 - 0.8, x1 + 0.4, y1 + 1.0)
    if spec["model"].endswith("lvt"):
        d.rect("lvtn", grow(outline, 0.2))

    # gates, active ones joined by a poly bar above, one for each group
    for i in range(gates):
        gx = x0 + 0.31 + i * pitch
        active = dummies <= i < dummies + fingers
        d.box("poly", gx, y0 - (0.13 if active else 0.3), gx + length, y1 + (0.3 if active else 0.13))
    gates_m1 = []
    start = dummies
    for count in groups:
        first = x0 + 0.31 + start * pitch
        last = first + (count - 1) * pitch + length
        bar = d.box("poly", first, y1 + 0.3, last, y1 + 0.67)
        d.rect("npc", bar)
        d.cuts("licon", bar, 0.17, 0.34, 0.1, 0.1)
        d.box("li", first, y1 + 0.32, last, y1 + 0.65)
        d.cuts("mcon", (first, y1 + 0.32, last, y1 + 0.65), 0.17, 0.36, 0.065, 0.08)
        gates_m1.append(d.box("m1", first, y1 + 0.34, last, y1 + 0.95))
        start += count
    gate = union(*gates_m1)

    # dummy gates tied to the end sources below the row
    ends = [(x0 + 0.31 - 0.25, x0 + 0.31 + (dummies - 1) * pitch + length, range(0, dummies + 1)),
            (x0 + 0.31 + (dummies + fingers) * pitch, x0 + 0.31 + (gates - 1) * pitch + length + 0.25,
             range(dummies + fingers, gates + 1))]
    dummy_columns = set()
    for bx0, bx1, columns in ends if dummies else []:
        pad = d.box("poly", bx0, y0 - 0.67, bx1, y0 - 0.3)
        d.rect("npc", pad)
        d.cuts("licon", pad, 0.17, 0.34, 0.1, 0.1)
        cx0 = x0 + 0.145 + columns[0] * pitch - 0.085
        cx1 = x0 + 0.145 + columns[-1] * pitch + 0.085
        d.box("li", min(bx0, cx0), y0 - 0.65, max(bx1, cx1), y0 - 0.32)
        dummy_columns.update(columns)

    # source and drain columns
    count = int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    cy0 = snap(y0 + (width - (count - 1) * 0.34 - 0.17) / 2)
    cy1 = cy0 + (count - 1) * 0.34 + 0.17
    mcons = int((cy1 - cy0 + 0.16 - 0.17 - 0.06) / 0.36 + 1e-6) + 1
    my0 = snap(cy0 - 0.08 + (cy1 - cy0 + 0.16 - (mcons - 1) * 0.36 - 0.17) / 2)
    my1 = my0 + (mcons - 1) * 0.36 + 0.17
    strip_y0, strip_y1 = my0 - 0.06, my1 + 0.06
    middle = snap(y0 + width / 2)
    low_top, high_bottom = (middle - 0.07, middle + 0.07) if bus is None else (strip_y0 + bus, strip_y1 - bus)
    lower = (x0 + 0.145 - 0.13, strip_y0, x1 - 0.145 + 0.13, low_top)
    upper = (x0 + 0.145 - 0.13, high_bottom, x1 - 0.145 + 0.13, strip_y1)
    for j in range(gates + 1):
        c = x0 + 0.145 + j * pitch
        for k in range(count):
            d.box("licon", c - 0.085, cy0 + k * 0.34, c + 0.085, cy0 + k * 0.34 + 0.17)
        d.box("li", c - 0.085, y0 - 0.65 if j in dummy_columns else cy0 - 0.08, c + 0.085, cy1 + 0.08)
        source = j <= dummies or j >= dummies + fingers or (j - dummies) % 2 == 0
        span = reach * (strip_y1 - strip_y0)
        m0, m1 = (strip_y0, strip_y0 + span) if source else (strip_y1 - span, strip_y1)
        for k in range(mcons):
            if m0 + 0.06 - 1e-6 <= my0 + k * 0.36 and my0 + k * 0.36 + 0.17 <= m1 - 0.06 + 1e-6:
                d.box("mcon", c - 0.085, my0 + k * 0.36, c + 0.085, my0 + k * 0.36 + 0.17)
        d.box("m1", c - 0.13, m0, c + 0.13, m1)
        own = lower if source else upper
        d.cuts("via", (c - 0.13, own[1], c + 0.13, own[3]), 0.15, 0.32, 0.055, 0.09)
    d.rect("m2", lower)
    d.rect("m2", upper)
    return {"source": lower, "drain": upper, "gate": gate, "gates": gates_m1, "outline": outline, "x1": x1, "y1": y1}


def joined(*specs):
    """the spec of one finger row for devices that differ only in fingers, and its groups"""
    rest = [{k: v for k, v in spec.items() if k != "fingers"} for spec in specs]
    assert all(r == rest[0] for r in rest)
    groups = [spec["fingers"] for spec in specs]
    return dict(specs[0], fingers=sum(groups)), groups


def gate_end(spec, dummies=DUMMIES):
    """right end of a row's last active gate, from the row's x0"""
    return 0.31 + (dummies + spec["fingers"] - 1) * snap(spec["length"] + 0.33) + spec["length"]


def landing(bus):
    return (bus[0], bus[1] + 0.1, bus[2], bus[3] - 0.1)


def straps(d, x0, x1, y0, y1, current, landings=(), width=1.2, count=None):
    """met3 straps from y0 to y1 spread over x0..x1, with via2 down to each met2 landing

    Unless count is given, there are enough straps for the current in their metal and in their via2.
    """
    per_strap = min([via_count(width, rect[3] - rect[1]) for rect in landings] or [1])
    count = count or max(2, math.ceil(current * UM_PER_MA / width - 1e-6), math.ceil(current / VIA2_MA / per_strap))
    made = []
    for sx in spread(x0, x1, width, count):
        strap = d.box("m3", sx, y0, sx + width, y1)
        for rect in landings:
            meet = (max(strap[0], rect[0]), max(strap[1], rect[1]), min(strap[2], rect[2]), min(strap[3], rect[3]))
            d.cuts("via2", meet, 0.2, 0.4, 0.09)
        made.append(strap)
    return made


def via_count(width, height):
    def across(span):
        return max(0, int((span - 2 * 0.09 - 0.2) / 0.4 + 1e-6) + 1)
    return across(width) * across(height)


# poly resistors

def res_row(d, x0, y0, spec, lengths=None):
    """vertical res_high_po strips with their tops in line; returns the met1 of each strip's bottom and top head"""
    width = spec["width"]
    lengths = lengths or [spec["length"]] * spec["strips"]
    pitch = snap(width + 0.48)
    top = y0 + max(lengths) + 2 * 2.08
    slots = int((width - 0.51 - 0.19) / 0.71 + 1e-6) + 1
    heads = []
    for k, length in enumerate(lengths):
        x = x0 + k * pitch
        bottom = top - length - 2 * 2.08
        strip = d.box("poly", x, bottom, x + width, top)
        d.rect("npc", grow(strip, 0.095))
        d.box("polyres", x, bottom + 2.08, x + width, bottom + 2.08 + length)
        pair = []
        for edge, sign in ((bottom + 2.08, -1), (bottom + 2.08 + length, 1)):
            sx = snap(x + (width - (slots - 1) * 0.71 - 0.19) / 2)
            for s in range(slots):
                d.box("licon", sx + s * 0.71, edge, sx + s * 0.71 + 0.19, edge + sign * 2.0)
            li = d.box("li", x, edge - sign * 0.08, x + width, edge + sign * 2.08)
            d.cuts("mcon", li, 0.17, 0.36, 0.1)
            pair.append(d.rect("m1", grow(li, -0.04)))
        heads.append(pair)
    outline = (x0, y0, x0 + (len(lengths) - 1) * pitch + width, top)
    # rpm is at least 1.27 wide (rpm.1a), more than a 0.69 strip and its margins
    d.rect("rpm", grow(outline, max(0.2, (1.27 - (outline[2] - outline[0])) / 2), 0.2))
    d.rect("psdm", grow(outline, 0.775))
    return heads, outline


# substrate ring

def ring(d, inner):
    x0, y0, x1, y1 = inner
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    for k, side in enumerate(sides):
        d.rect("tap", side)
        d.rect("li", side)
        d.rect("m1", side)
        along = 0.2 if k < 2 else 0.25
        horizontal = k < 2
        ix, iy = (along, (RING - 0.17) / 2) if horizontal else ((RING - 0.17) / 2, along)
        d.cuts("licon", side, 0.17, 0.34, ix, iy)
        d.cuts("mcon", side, 0.17, 0.36, ix, iy)
        d.rect("psdm", grow(side, 0.125))
    return {"bottom": sides[0], "top": sides[1], "left": sides[2], "right": sides[3], "outer": grow(inner, RING)}


# mim capacitors

def mim(d, x0, y0, spec, extend):
    """cap_mim_m3_1: met4 top plate, met3 bottom plate grown by 'extend' on the named side"""
    w, l = spec["width"], spec["length"]
    capm = d.box("capm", x0, y0, x0 + w, y0 + l)
    plate = list(grow(capm, 0.2))
    side, amount = extend
    index = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    plate[index] += -amount if index < 2 else amount
    bottom = d.rect("m3", plate)
    top = d.rect("m4", grow(capm, -0.195))
    d.cuts("via3", capm, 0.2, 0.8, 0.3)
    return {"capm": capm, "bottom": bottom, "top": top}


def build(name):
    d = Drawing(name)
    dev = DEVICES
    ext = 2.0

    # coupling capacitor of the cs branch at the origin
    c_cs = mim(d, 0, 0, dev["c_cs"], ("top", ext))
    band0 = c_cs["bottom"][3] + 0.5
    band1 = band0 + 6.0

    # column sizes
    def row_width(s):
        return (s["fingers"] + 2 * DUMMIES) * snap(s["length"] + 0.33) + 0.29

    def row_height(key):
        return dev[key]["finger_width"] + 1.8

    gap = 2.4
    x_cs = 8.0
    cs_height = row_height("m_cs") + row_height("m_cas") + gap - 1.8 + 0.6 + 2 * RING
    cg_height = row_height("m_src") + row_height("m_cg") + gap - 1.8 + 0.6 + 2 * RING
    deg = dev["r_deg"]
    deg_height = deg["length"] + 4.16 + 2 * 0.48 + 2 * RING
    right_low = band1 + row_height("m_sink") + 0.6 + 2 * RING + 2.0 + ext + 0.2
    right_top = right_low + max(dev[key]["length"] for key in ("c_sk", "c_sk2", "c_sf")) + 0.4
    column_top = max(band1 + cs_height, band1 + cg_height + deg_height + 1.0, right_top + 1.0) + 1.0

    # cs column, cascode above, top aligned under the buses
    cs_ring_top = column_top
    y_cas = cs_ring_top - RING - 0.3 - 1.0 - dev["m_cas"]["finger_width"]
    y_cs = y_cas - gap - dev["m_cs"]["finger_width"]
    m_cas = mos_row(d, x_cs, y_cas, dev["m_cas"], bus=1.0, reach=0.45)
    m_cs = mos_row(d, x_cs, y_cs, dev["m_cs"])
    cs_ring = ring(d, grow(union(m_cs["outline"], m_cas["outline"]), 0.3))

    # cg column: m_cg over m_src over r_deg
    x_cg = cs_ring["outer"][2] + 3.0
    cg_spec, cg_groups = joined(dev["m_cg"], dev["m_cgh"])
    cg_width = max(row_width(cg_spec), row_width(dev["m_src"]), deg["strips"] * (deg["width"] + 0.48) - 0.48 + 0.96)
    y_cg = cs_ring_top - RING - 0.3 - 1.0 - dev["m_cg"]["finger_width"]
    y_src = y_cg - gap - dev["m_src"]["finger_width"]
    # m_cg keeps full strips: its x to y wiring, across a non-inverting stage, helps the input match
    m_cg = mos_row(d, snap(x_cg), y_cg, cg_spec, groups=cg_groups)
    m_src = mos_row(d, snap(x_cg), y_src, dev["m_src"], bus=0.6, reach=0.6)
    cg_ring = ring(d, grow(union(m_cg["outline"], m_src["outline"], (x_cg, y_src, x_cg + cg_width, y_src)), 0.3))
    deg_top = cg_ring["outer"][1] - 1.5
    deg_y0 = deg_top - RING - 0.48 - (deg["length"] + 4.16)
    deg_heads, deg_outline = res_row(d, x_cg + 0.48 + RING, deg_y0, deg)
    deg_ring = ring(d, grow(deg_outline, 0.48))

    # resistor array of the drain loads, r_cg strips spread among r_cs strips, a dummy at each end
    rcg, rcs = dev["r_cg"], dev["r_cs"]
    assert rcg["width"] == rcs["width"]
    order = interleave(rcg["strips"], rcs["strips"])
    lengths = [rcg["length"] if kind == "y" else rcs["length"] for kind in order]
    bus_y = column_top + 0.8
    y_bus = (bus_y, bus_y + CURRENT["cg"] * UM_PER_MA)
    z_bus = (y_bus[1] + 0.8, y_bus[1] + 0.8 + CURRENT["cs"] * UM_PER_MA / 2)
    array_y0 = z_bus[1] + 1.5 + RING + 0.48
    heads, array_outline = res_row(d, x_cs - 0.4, array_y0, rcg, lengths)
    array_ring = ring(d, grow(array_outline, 0.48))

    # vdda band over the top heads, met3 and met4
    vdda_band = (array_ring["outer"][0], heads[0][1][1], None, array_ring["outer"][3] + 3.0)

    # right block: m_sink and m_sf side by side, their coupling caps above, c_sk and c_sk2 with tops in line
    # Each sink bias strip stands beside its cap, gate end at the corner of the bottom plate.
    rb2, rb2b = dev["r_b2"], dev["r_b2b"]
    # 0.65 between rings keeps their psdm 0.38 apart
    rb2_x = max(cg_ring["outer"][2], deg_ring["outer"][2]) + 0.65 + RING + 0.48
    x_right = rb2_x + rb2["width"] + 0.48 + RING + 0.3
    sink_top = right_low + max(dev["c_sk"]["length"], dev["c_sk2"]["length"])
    c_sk = mim(d, x_right, sink_top - dev["c_sk"]["length"], dev["c_sk"], ("bottom", ext))
    c_sk2 = mim(d, c_sk["bottom"][2] + 2.0, sink_top - dev["c_sk2"]["length"], dev["c_sk2"], ("bottom", ext))
    rb2b_x = c_sk2["bottom"][2] + 1.0 + RING + 0.48
    csf_x = rb2b_x + rb2b["width"] + 0.48 + RING + 2.0
    c_sf = mim(d, csf_x + 0.2, right_low, dev["c_sf"], ("bottom", ext))
    y_pair = band1 + RING + 0.3 + 0.8 + 0.5
    # each row ends its gate 2.2 um into the bottom plate above, where the riser of its last gate goes up
    sink_spec, sink_groups = joined(dev["m_sink"], dev["m_sink2"])
    m_sink = mos_row(d, snap(c_sk2["bottom"][0] + 2.2 - gate_end(sink_spec)), y_pair, sink_spec, groups=sink_groups)
    m_sf = mos_row(d, snap(c_sf["bottom"][0] + 2.2 - gate_end(dev["m_sf"])), y_pair, dev["m_sf"])
    assert m_sf["outline"][0] > m_sink["outline"][2] + 1.0
    assert sink_spec["finger_width"] == dev["m_sf"]["finger_width"]
    pair_ring = ring(d, grow(union(m_sink["outline"], m_sf["outline"]), 0.3))

    # r_b2 is longer than the core is high over the band, so it hangs from c_sk down past the band
    rb2_heads, rb2_outline = res_row(d, rb2_x, c_sk["bottom"][1] + 1.0 - rb2["length"] - 2 * 2.08, rb2)
    rb2_ring = ring(d, grow(rb2_outline, 0.48))
    assert rb2_ring["outer"][1] >= c_cs["bottom"][1]
    assert rb2_ring["outer"][2] + 0.3 <= pair_ring["outer"][0]
    rb2b_heads, rb2b_outline = res_row(d, rb2b_x, right_low - ext, rb2b)
    rb2b_ring = ring(d, grow(rb2b_outline, 0.48))
    assert rb2b_ring["outer"][1] > pair_ring["outer"][3]
    rb3_x = max(c_sf["bottom"][2], m_sf["outline"][2]) + 2.0 + RING + 0.48
    rb3_heads, rb3_outline = res_row(d, rb3_x, right_low - ext, dev["r_b3"])
    rb3_ring = ring(d, grow(rb3_outline, 0.48))
    spine_x = rb3_ring["outer"][2] + 1.5
    sf_wide = CURRENT["sf"] * UM_PER_MA / 2
    vdda_spine = (spine_x, m_sf["drain"][1], spine_x + sf_wide, None)

    # r_b1 beside the cs gate, left of the gcs wire
    rb1 = dev["r_b1"]
    gcs_x = cs_ring["outer"][0] - 2.0
    rb1_y = m_cs["gate"][1] - 2.08 - rb1["length"] - 2.08 + 1.0
    rb1_heads, rb1_outline = res_row(d, gcs_x - 1.5 - RING - 0.48 - rb1["width"], rb1_y, rb1)
    rb1_ring = ring(d, grow(rb1_outline, 0.48))

    # right edge of the top bands
    right_edge = vdda_spine[2]
    vdda_band = (vdda_band[0], vdda_band[1], right_edge, vdda_band[3])

    # vss band under everything, met2 and met3
    band = (cs_ring["outer"][0], band0, right_edge, band1)
    d.stack(band, "m2", "m3")
    for r in (cs_ring, deg_ring, pair_ring):
        side = r["bottom"]
        d.stack(side, "m1", "m3")
        if side[1] > band1:
            d.box("m2", side[0], band1 - 0.5, side[2], side[3])
            d.box("m3", side[0], band1 - 0.5, side[2], side[3])

    # other rings reach vss through met1 or met2 to the nearest band or ring
    side = rb3_ring["bottom"]
    d.stack(side, "m1", "m2")
    d.box("m2", side[0], band1 - 0.5, side[0] + 1.0, side[3])
    side = rb2_ring["right"]
    d.stack((side[0], band0, side[2], band1), "m1", "m2")
    d.box("m1", rb2b_ring["bottom"][0], pair_ring["top"][1], rb2b_ring["bottom"][0] + 1.0, rb2b_ring["bottom"][3])
    d.stack(rb1_ring["bottom"], "m1", "m2")
    reach = (rb1_ring["bottom"][0], band0, rb1_ring["bottom"][0] + 1.0, rb1_ring["bottom"][3])
    d.rect("m2", reach)
    d.box("m2", reach[0], band0, band[0] + 0.5, band0 + 1.0)
    d.box("m1", array_ring["left"][0], cs_ring["top"][1], cs_ring["left"][2], array_ring["bottom"][3])
    d.box("m1", cg_ring["left"][0], deg_ring["top"][1], cg_ring["left"][2], cg_ring["bottom"][3])

    # cs branch: vss straps, d straps, z straps
    sx0 = m_cs["gate"][0] + 2.5
    sx1 = min(m_cs["x1"], m_cas["x1"]) - 0.5
    # the source of m_cs gets a strap every 2.4 um: each ohm there costs about 0.4 dB of S21
    vss_straps = straps(d, sx0, sx1, band1 - 0.5, landing(m_cs["source"])[3], CURRENT["cs"],
                        [landing(m_cs["source"])], count=int((sx1 - sx0 + 1.2) / 2.4))
    d.label("m3", "vss", vss_straps[len(vss_straps) // 2])
    straps(d, sx0, sx1, landing(m_cs["drain"])[1], landing(m_cas["source"])[3], CURRENT["cs"],
           [landing(m_cs["drain"]), landing(m_cas["source"])])
    z_straps = straps(d, sx0, sx1, landing(m_cas["drain"])[1], z_bus[1], CURRENT["cs"], [landing(m_cas["drain"])])

    # cs gate to the bottom plate of c_cs and to r_b1
    g = m_cs["gate"]
    d.stack((g[0], g[1], g[0] + 2.0, g[3]), "m1", "m3")
    d.box("m3", gcs_x, g[1], g[0] + 2.0, g[3])
    d.box("m3", gcs_x, c_cs["bottom"][3] - 0.5, gcs_x + 0.6, g[3])
    rb1_bottom = rb1_heads[0][0]
    d.stack(rb1_bottom, "m1", "m3")
    d.box("m3", rb1_bottom[2] - 0.5, rb1_bottom[1], gcs_x + 0.6, rb1_bottom[1] + 0.6)

    # cg branch: y straps up, x straps between the rows, sdeg straps down
    gx0, gx1 = m_cg["gate"][0] + 0.5, m_cg["gate"][2] - 0.5
    straps(d, gx0, gx1, landing(m_cg["drain"])[1], y_bus[1] - 0.1, CURRENT["cg"],
           [landing(m_cg["drain"]), (gx0 - 1.0, y_bus[0], gx1 + 1.0, y_bus[1])])
    x_straps = straps(d, gx0, gx1, landing(m_src["drain"])[1], landing(m_cg["source"])[3], CURRENT["cg"],
                      [landing(m_src["drain"]), landing(m_cg["source"])])
    for head in deg_heads:
        d.stack(head[1], "m1", "m3")
        d.stack(head[0], "m1", "m3")
        d.box("m3", head[0][0], band1 - 0.5, head[0][2], head[0][3])
        d.box("m2", head[0][0], band1 - 0.5, head[0][2], head[0][3])
    sdeg = d.box("m3", deg_heads[0][1][0], deg_heads[0][1][1], deg_heads[-1][1][2], deg_heads[0][1][3])
    sx0, sx1 = m_src["gate"][0] + 0.5, m_src["gate"][2] - 0.5
    straps(d, sx0, sx1, sdeg[1], landing(m_src["source"])[3], CURRENT["cg"], [landing(m_src["source"])])

    # node x: one narrow met4 spine from the middle x strap down to the top plate of c_cs
    # The spine carries no bias current, and each um of its width adds about 2 fF at x.
    middle = x_straps[len(x_straps) // 2]
    hub = d.stack((middle[0], middle[1], middle[2], middle[3]), "m3", "m4")
    centre = (middle[0] + middle[2]) / 2
    d.box("m4", centre - 0.3, c_cs["top"][3] - 1.0, centre + 0.3, hub[3])
    d.box("m4", min(centre - 0.3, c_cs["top"][2] - 1.0), c_cs["top"][3] - 1.0, centre + 0.3, c_cs["top"][3] - 0.4)
    d.label("m4", "rf_in", hub)

    # load array: top heads to vdda, bottom heads to the y or z bus, dummies to the ring
    z_drops = []
    for kind, (bottom, top) in zip(order, heads):
        if kind == "dummy":
            for head in (bottom, top):
                left = head[0] < array_outline[0] + 1.0
                edge = array_ring["left"][2] if left else array_ring["right"][0]
                d.box("m1", min(edge, head[0]), head[1], max(edge, head[2]), head[3])
            continue
        d.stack(top, "m1", "m3")
        branch, count = ("cg", rcg["strips"]) if kind == "y" else ("cs", rcs["strips"])
        half = max(0.5, CURRENT[branch] / count * UM_PER_MA / 2)
        centre = (bottom[0] + bottom[2]) / 2
        if kind == "y":
            d.stack(bottom, "m1", "m2")
            d.box("m2", centre - half, y_bus[0], centre + half, bottom[3])
        else:
            d.stack(bottom, "m1", "m3")
            z_drops.append(d.box("m3", centre - half, z_bus[0], centre + half, bottom[3]))
    d.stack(vdda_band, "m3", "m4")
    d.label("m4", "vdda", vdda_band)

    # y bus: wide up to m_cg, narrow on to the top plates of c_sk and c_sk2
    y_kinds = [heads[k][0] for k, kind in enumerate(order) if kind == "y"]
    y_left = min(h[0] for h in y_kinds) + 0.5
    # the bus left of the last y strip carries only the strips to its left
    if len(y_kinds) > 1:
        share = CURRENT["cg"] * (len(y_kinds) - 1) / len(y_kinds) * UM_PER_MA
        last = (y_kinds[-1][0] + y_kinds[-1][2]) / 2
        d.box("m2", y_left, y_bus[0], last, y_bus[0] + share)
        y_left = last - 1.0
    d.box("m2", y_left, y_bus[0], max(max(h[2] for h in y_kinds), m_cg["gate"][2]), y_bus[1])
    y_drop = (c_sk["top"][0] + 1.0, y_bus[0], c_sk["top"][0] + 1.6, y_bus[0] + 0.6)
    d.box("m2", m_cg["gate"][2] - 1.0, y_bus[0], y_drop[2], y_drop[3])
    d.stack(y_drop, "m2", "m4")
    d.box("m4", y_drop[0], c_sk["top"][3] - 1.0, y_drop[2], y_drop[3])
    d.box("m4", y_drop[0], c_sk["top"][3] - 1.0, c_sk2["top"][0] + 1.0, c_sk["top"][3] - 0.4)

    # z bus: met4 wide over the cs column, then on to the top plate of c_sf
    z_kinds = [heads[k][0] for k, kind in enumerate(order) if kind == "z"]
    z_rect = (min(min(h[0] for h in z_kinds) + 0.5, z_straps[0][0]), z_bus[0], max(h[2] for h in z_kinds) - 0.5, z_bus[1])
    # met4 alone keeps the bus further from the substrate and from the y bus below it
    d.rect("m4", z_rect)
    # a strap and a drop may overlap, so their spans are merged before the cuts go in
    spans = sorted((max(drop[0], z_rect[0]), min(drop[2], z_rect[2])) for drop in z_drops + z_straps)
    merged = [list(spans[0])]
    for x0, x1 in spans[1:]:
        if x0 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], x1)
        elif x0 - merged[-1][1] < 0.3:
            # a gap under the met3 spacing is filled over the bus
            d.box("m3", merged[-1][1], z_bus[0], x0, z_bus[1])
            merged[-1][1] = max(merged[-1][1], x1)
        else:
            merged.append([x0, x1])
    for x0, x1 in merged:
        d.cuts("via3", (x0, z_bus[0], x1, z_bus[1]), 0.2, 0.4, 0.095)
    z_end = c_sf["top"][0] + 1.0
    d.box("m4", z_rect[2] - 1.0, z_bus[1] - 0.6, z_end + 0.6, z_bus[1])
    d.box("m4", z_end, c_sf["top"][3] - 1.0, z_end + 0.6, z_bus[1])

    # combiner: rf_out joins the m_sf source and the m_sink drain
    sink_out, sf_out = landing(m_sink["drain"]), landing(m_sf["source"])
    out = [d.box("m3", sink_out[0] + 0.5, sink_out[1], sink_out[2], sink_out[3]),
           d.box("m3", sf_out[0], sf_out[1], sf_out[2] - 0.5, sf_out[3]),
           d.box("m3", m_sink["x1"] - 0.5, sf_out[1], m_sf["outline"][0] + 1.0, sink_out[3])]
    for part in out[:2]:
        d.cuts("via2", part, 0.2, 0.4, 0.09)
    d.label("m3", "rf_out", out[2])

    # m_sink source to vss, m_sf drain to the vdda spine
    sink_src = landing(m_sink["source"])
    straps(d, sink_src[0] + 0.5, sink_src[2] - 1.0, band1 - 0.5, sink_src[3], CURRENT["sf"], [sink_src])
    sf_drain = landing(m_sf["drain"])
    d.box("m3", sf_drain[0] + 1.2, sf_drain[1], vdda_spine[2], sf_drain[3])
    d.cuts("via2", (sf_drain[0] + 1.2, sf_drain[1], sf_drain[2], sf_drain[3]), 0.2, 0.4, 0.09)
    d.box("m3", m_sf["x1"] + 0.5, pair_ring["bottom"][3] + 0.6, vdda_spine[2], sf_drain[3])
    spine = d.stack((vdda_spine[0], sf_drain[1], vdda_spine[2], vdda_band[1] - 0.3), "m3", "m4")
    d.box("m3", spine[0], spine[3] - 0.5, spine[2], vdda_band[1] + 0.5)
    d.box("m4", spine[0], spine[3] - 0.5, spine[2], vdda_band[1] + 0.5)

    # sink and sf gates up to their bottom plates
    # Zones, risers and stubs stay narrow: each fF on a sink gate costs about 0.006 dB of S21 at 1 GHz.
    for gate, cap, at_left in ((m_sink["gates"][0], c_sk, True), (m_sink["gates"][1], c_sk2, False),
                               (m_sf["gate"], c_sf, False)):
        zone = (gate[0], gate[1], gate[0] + 0.8, gate[3]) if at_left else (gate[2] - 0.8, gate[1], gate[2], gate[3])
        d.stack(zone, "m1", "m3")
        d.box("m3", zone[0] + 0.1, zone[1], zone[2] - 0.1, cap["bottom"][1] + 0.5)

    # bias strips to the nearest corner of their bottom plates
    top = rb2_heads[0][1]
    pad = d.stack((top[0], top[3] - 0.8, top[2], top[3]), "m1", "m3")
    d.box("m3", pad[0], pad[1], c_sk["bottom"][0] + 0.5, pad[3])
    for heads_b, cap in ((rb2b_heads, c_sk2), (rb3_heads, c_sf)):
        bottom = heads_b[0][0]
        pad = d.stack((bottom[0], bottom[1], bottom[2], bottom[1] + 0.8), "m1", "m3")
        d.box("m3", cap["bottom"][2] - 0.5, pad[1], pad[2], pad[3])

    # port labels
    cg_half, cgh_half = m_cg["gates"]
    d.label("m1", "vb_cg", (cg_half[0], cg_half[1], cg_half[0] + 1.0, cg_half[3]))
    d.label("m1", "vb_cgh", (cgh_half[2] - 1.0, cgh_half[1], cgh_half[2], cgh_half[3]))
    d.label("m1", "vb_cas", m_cas["gate"])
    d.label("m1", "vg_src", m_src["gate"])
    d.label("m1", "vb_cs", rb1_heads[0][1])
    d.label("m1", "vb_sink", rb2_heads[0][0])
    d.label("m1", "vb_sink2", rb2b_heads[0][1])
    d.label("m1", "vb_sf", rb3_heads[0][1])
    return d


def interleave(count_y, count_z):
    """strip order with the y strips spread evenly among the z strips and a dummy at each end"""
    total = count_y + count_z
    places = {int((k + 0.5) * total / count_y) for k in range(count_y)}
    order = ["y" if k in places else "z" for k in range(total)]
    return ["dummy"] + order + ["dummy"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/lna_core.gds")
    args = parser.parse_args()
    drawing = build("lna_core")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(args.out)


if __name__ == "__main__":
    main()
