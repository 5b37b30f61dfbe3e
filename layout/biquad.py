# Biquad layouts
import math
import os
import sys

import klayout.db as db

# MIM units and trim lengths (um) of each biquad, as in its cell
CAPACITORS = {
    "livq_bqa": {"c1": (89, 2.39), "c2": (109, 1.13), "cq": (6, 8.10), "cin": (5, 6.20)},
    "livq_bqb": {"c1": (94, 8.09), "c2": (103, 7.16), "cq": (6, 5.39), "cin": (10, 6.56)},
}

# GDS layers of sky130A
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, NPC = (66, 44), (67, 20), (67, 44), (95, 20)
NSDM, PSDM, HVI, HVNTM = (93, 44), (94, 20), (75, 20), (125, 20)
CAPM = (89, 44)
METAL = [LI, (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]
CUT = [MCON, (68, 44), (69, 44), (70, 44), (71, 44)]
LABEL = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]

# cut size, space, lower and upper metal enclosure (um)
CUT_RULES = [
    (0.17, 0.19, 0.0, 0.06),     # mcon: ct.1, ct.2, m1.5
    (0.15, 0.17, 0.085, 0.085),  # via: via.1a, via.2, via.5a, m2.5
    (0.20, 0.20, 0.085, 0.065),  # via2: via2.1a, via2.2, via2.5, m3.4
    (0.20, 0.20, 0.09, 0.065),   # via3: via3.1, via3.2, via3.5, m4.3
    (0.80, 0.80, 0.19, 0.31),    # via4: via4.1, via4.2, via4.4, m5.3
]
METAL_WIDTH = [0.17, 0.14, 0.14, 0.30, 0.30, 1.60]  # li.1, m1.1, m2.1, m3.1, m4.1, m5.1

# device rules (um), by the kit's rule names
LICON_SIZE = 0.17       # licon.1
LICON_SPACE = 0.17      # licon.2
DIFF_ENCLOSE = 0.06     # licon.5c
GATE_SPACE = 0.07       # licon.11 (0.055)
POLY_ENCLOSE = 0.08     # licon.8a
LI_ENCLOSE = 0.08       # li.5
POLY_CONTACT = 0.30     # licon.14 (0.19), and li.3 to the strips
NPC_ENCLOSE = 0.10      # licon.15
ENDCAP = 0.13           # poly.8
IMPLANT_ENCLOSE = 0.125  # nsd.5a, psd.5a
HVNTM_ENCLOSE = 0.185   # hvntm.3
WELL_ENCLOSE = 0.33     # diff/tap.17, diff/tap.19
HVI_ENCLOSE = 0.50      # hvi.2a (0.7): the markers of rings RING_GAP apart merge
TAP_WIDTH = 0.41        # difftap.1 (0.15), room for a licon and an mcon row
TAP_SPACE = 0.40        # diff/tap.15b (0.37)
STRIP_M1 = 0.34         # m1 over each source or drain strip
DIFF_SPACE = 0.32       # islands in a row: diff/tap.15a (0.30); their implants and hvntm then merge
RING_GAP = 1.0          # NMOS and PMOS rings: diff/tap.20 (0.76 n+ tap in n-well to p+ tap)
WELL_GAP = 2.7          # PMOS rings on other nets: hv n-wells 2.0 apart (nwell.2a 1.27)
TRUNK_PITCH = 1.0       # m3 trunks 0.5 wide, m3.2 (0.3)
BAR_WIDTH, BAR_SPACE = 0.50, 0.30  # m2 bars: m2.1 and m2.2 with room for via.5a
CONTACT_ROW = POLY_CONTACT + LICON_SIZE + POLY_ENCLOSE + 0.15  # gate contacts beyond the diffusion
MARGIN = 0.30           # diffusion to the edge of a row's box: half of diff/tap.15a

# capacitor rules (um)
UNIT = 10.0             # cap_mim_m3_1 unit, W = L = 10
CAPM_M3 = 0.20          # capm.3 (0.14)
CAPM_VIA3 = 0.20        # capm.4 (0.14)
PLATE_SPACE = 1.60      # capm.2b (1.2), capm.2a (0.84), met3 of another plate (Magic's capm.11, 1.34)
PITCH = UNIT + 2 * CAPM_M3 + PLATE_SPACE
ROW_LINE = 0.30         # met4 line along a row's top edge, m4.1, beside the plates and not over them
SHIELD = 0.70           # met4 shield between rows, 0.35 from each row line (m4.2, 0.3)
TAB = 0.33              # met4 tab from a row line to a via3, m4.3 about the cut
TAB_X = (-3.0, 3.0)     # tabs off the centre, clear of the met3 straps between rows

GRID = 0.005


def nm(value):
    return int(round(value / GRID)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def cuts(cell, layer, size, space, x1, y1, x2, y2, enclose=0.0):
    """Square cuts centred in a box, each at least enclose inside it."""
    pitch = size + space
    counts = [max(1, int((hi - lo - 2 * enclose - 0.01 + space) / pitch + 1e-9)) for lo, hi in ((x1, x2), (y1, y2))]
    starts = [math.floor(((lo + hi) / 2 - (count * pitch - space) / 2) / GRID + 1e-6) * GRID
              for (lo, hi), count in zip(((x1, x2), (y1, y2)), counts)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = starts[0] + i * pitch, starts[1] + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x, y, low, high, width=0.0, height=0.0):
    """Cuts from metal low up to metal high (0 = li) at (x, y), filling width by height."""
    height = height or width
    for level in range(low, high):
        size, space, below, above = CUT_RULES[level]
        w, h = max(width, size + 2 * max(below, above)), max(height, size + 2 * max(below, above))
        for metal, enclose in ((level, below), (level + 1, above)):
            pad_w = max(width, size + 2 * enclose, METAL_WIDTH[metal])
            pad_h = max(height, size + 2 * enclose, METAL_WIDTH[metal])
            if metal >= 3:  # m3.6, m4.4a: 0.24 um2
                pad_h = max(pad_h, 0.24 / pad_w + 0.01)
            rect(cell, METAL[metal], x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
        cuts(cell, CUT[level], size, space, x - w / 2, y - h / 2, x + w / 2, y + h / 2, max(below, above))


def wire(cell, metal, width, points, vias=None):
    """A path on one metal; vias maps a point's index to the metal that a via stack there reaches."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = width / 2
        rect(cell, METAL[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    for index, other in (vias or {}).items():
        x, y = points[index]
        via(cell, x, y, min(metal, other), max(metal, other))


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[metal])).insert(db.Text(text, nm(x), nm(y)))


def mos(cell, x, y, pmos, width, lengths, strips, gates, above, below):
    """Thick-oxide fingers from (x, y), the lower left of their box.

    strips and gates name the nets of the source/drain strips and of the fingers, lengths is one L or one for
    each finger. Each net in above and below gets an m2 bar on that side, which its strips and gates reach in m1.
    Returns the box and {net: (y, x1, x2) of its bar}.
    """
    lengths = lengths if isinstance(lengths, list) else [lengths] * len(gates)
    assert len(strips) == len(gates) + 1 == len(lengths) + 1
    end = DIFF_ENCLOSE + LICON_SIZE + GATE_SPACE
    inner = 2 * GATE_SPACE + LICON_SIZE
    pitch = BAR_WIDTH + BAR_SPACE
    x += MARGIN
    bottom = y + CONTACT_ROW + len(below) * pitch
    top = bottom + width

    # lay out gates and strips
    edges, left = [], x + end
    for length in lengths:
        edges.append((left, left + length))
        left += length + inner
    right = left - inner + end
    centres = [x + DIFF_ENCLOSE + LICON_SIZE / 2] + [high + GATE_SPACE + LICON_SIZE / 2 for _, high in edges]
    bar_y = {net: top + CONTACT_ROW + BAR_SPACE + BAR_WIDTH / 2 + n * pitch for n, net in enumerate(above)}
    bar_y |= {net: bottom - CONTACT_ROW - BAR_SPACE - BAR_WIDTH / 2 - n * pitch for n, net in enumerate(below)}
    taps = {}

    # draw diffusion and implants
    rect(cell, DIFF, x, bottom, right, top)
    for layer, grow in [(PSDM if pmos else NSDM, IMPLANT_ENCLOSE)] + ([] if pmos else [(HVNTM, HVNTM_ENCLOSE)]):
        rect(cell, layer, x - grow, bottom - grow, right + grow, top + grow)

    # contact every strip
    for centre, net in zip(centres, strips):
        low, high = centre - LICON_SIZE / 2, centre + LICON_SIZE / 2
        cuts(cell, LICON, LICON_SIZE, LICON_SPACE, low, bottom, high, top, DIFF_ENCLOSE)
        rect(cell, LI, low, bottom + DIFF_ENCLOSE - LI_ENCLOSE, high, top - DIFF_ENCLOSE + LI_ENCLOSE)
        cuts(cell, MCON, 0.17, 0.19, low, bottom + DIFF_ENCLOSE, high, top - DIFF_ENCLOSE, 0.0)
        low_y, high_y = min(bottom, bar_y[net]), max(top, bar_y[net])
        rect(cell, METAL[1], centre - STRIP_M1 / 2, low_y, centre + STRIP_M1 / 2, high_y)
        via(cell, centre, bar_y[net], 1, 2)
        taps.setdefault(net, []).append(centre)

    # contact each gate on its bar's side
    npc = {}
    for (low, high), net in zip(edges, gates):
        up = bar_y[net] > top
        edge, sign = (top, 1) if up else (bottom, -1)
        near, far = sorted((edge + sign * POLY_CONTACT, edge + sign * (POLY_CONTACT + LICON_SIZE)))
        rect(cell, POLY, low, bottom - (ENDCAP if up else POLY_CONTACT + LICON_SIZE + POLY_ENCLOSE),
             high, top + (POLY_CONTACT + LICON_SIZE + POLY_ENCLOSE if up else ENDCAP))
        cuts(cell, LICON, LICON_SIZE, LICON_SPACE, low, near, high, far, POLY_ENCLOSE)
        npc.setdefault(up, []).append((low - NPC_ENCLOSE, near - NPC_ENCLOSE, high + NPC_ENCLOSE, far + NPC_ENCLOSE))
        rect(cell, LI, low, near - LI_ENCLOSE, high, far + LI_ENCLOSE)
        centre, middle = (low + high) / 2, (near + far) / 2
        via(cell, centre, middle, 0, 1)
        rect(cell, METAL[1], centre - 0.165, middle, centre + 0.165, bar_y[net])
        via(cell, centre, bar_y[net], 1, 2)
        taps.setdefault(net, []).append(centre)

    # Draw one npc strip a side, as npc.2 wants 0.27 um between pieces.
    for boxes in npc.values():
        rect(cell, NPC, min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])

    # draw the bars
    bars = {net: (bar_y[net], min(xs) - 0.25, max(xs) + 0.25) for net, xs in taps.items()}
    for net, (height, x1, x2) in bars.items():
        rect(cell, METAL[2], x1, height - BAR_WIDTH / 2, x2, height + BAR_WIDTH / 2)
    return db.DBox(x - MARGIN, y, right + MARGIN, top + CONTACT_ROW + len(above) * pitch), bars


def ring(cell, box, pmos, splits=()):
    """A guard ring around box, with a tap bar across at each y in splits: p+ for NMOS, n+ in an n-well for PMOS.
    Returns its outer box."""
    inner = box.enlarged(TAP_SPACE, TAP_SPACE)
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    sides = [(outer.left, outer.bottom, outer.right, inner.bottom), (outer.left, inner.top, outer.right, outer.top),
             (outer.left, inner.bottom, inner.left, inner.top), (inner.right, inner.bottom, outer.right, inner.top)]
    sides += [(inner.left, split - TAP_WIDTH / 2, inner.right, split + TAP_WIDTH / 2) for split in splits]
    openings = db.Region()
    edges = [inner.bottom] + [v for y in splits for v in (y - TAP_WIDTH / 2, y + TAP_WIDTH / 2)] + [inner.top]
    for low, high in zip(edges[::2], edges[1::2]):
        grow = IMPLANT_ENCLOSE
        openings.insert(db.Box(nm(inner.left + grow), nm(low + grow), nm(inner.right - grow), nm(high - grow)))
    for n, (x1, y1, x2, y2) in enumerate(sides):
        for layer in (TAP, LI, METAL[1]):
            rect(cell, layer, x1, y1, x2, y2)
        # Keep the cuts of the long sides out of the corners, which the short sides' cuts hold.
        if n < 2:
            x1, x2 = x1 + TAP_WIDTH, x2 - TAP_WIDTH
        cuts(cell, LICON, LICON_SIZE, LICON_SPACE, x1, y1, x2, y2, 0.12)
        cuts(cell, MCON, 0.17, 0.19, x1, y1, x2, y2, 0.06)
    implant = outer.enlarged(IMPLANT_ENCLOSE, IMPLANT_ENCLOSE)
    region = db.Region(db.Box(nm(implant.left), nm(implant.bottom), nm(implant.right), nm(implant.top))) - openings
    cell.shapes(cell.layout().layer(*(NSDM if pmos else PSDM))).insert(region)
    well, marker = outer.enlarged(WELL_ENCLOSE, WELL_ENCLOSE), outer.enlarged(HVI_ENCLOSE, HVI_ENCLOSE)
    if pmos:
        rect(cell, NWELL, well.left, well.bottom, well.right, well.top)
    rect(cell, HVI, marker.left, marker.bottom, marker.right, marker.top)
    return outer


def reach(cell, bar, x, up=3):
    """Extend a bar (y, x1, x2) in m2 to x, with a via stack up to metal up there."""
    y, x1, x2 = bar
    wire(cell, 2, BAR_WIDTH, [(x, y), (x1 if x < x1 else x2, y)], {0: up})


def tie(cell, outer, x, up=3):
    """Take a guard ring from its lower left corner to x in m2, with a via stack up to metal up there."""
    corner = outer.bottom + TAP_WIDTH / 2
    wire(cell, 2, BAR_WIDTH, [(outer.left + TAP_WIDTH / 2, corner), (x, corner)], {0: 1, 1: up})


def span(lengths):
    """The width of a mos() box with these finger lengths."""
    ends = 2 * (MARGIN + DIFF_ENCLOSE + LICON_SIZE + GATE_SPACE)
    return ends + sum(lengths) + (len(lengths) - 1) * (2 * GATE_SPACE + LICON_SIZE)


def stack(cell, x, y, pmos, rows):
    """Rows one above another in one guard ring, a tap bar between rows, each row centred.

    A row is (above, below, islands) and an island (width, lengths, strips, gates) for mos(); islands stand side
    by side with the bars of a net joined. Returns the ring's outer box and each row's bars.
    """
    gap = 2 * TAP_SPACE + TAP_WIDTH
    x, y = x + TAP_WIDTH + TAP_SPACE, y + TAP_WIDTH + TAP_SPACE
    step = 2 * MARGIN - DIFF_SPACE

    def lengths(island):
        return island[1] if isinstance(island[1], list) else [island[1]] * len(island[3])

    widths = [sum(span(lengths(island)) for island in islands) - step * (len(islands) - 1) for _, _, islands in rows]
    boxes, bars = [], []
    for (above, below, islands), row_width in zip(rows, widths):
        start = left = x + (max(widths) - row_width) / 2
        joined = {}
        for island in islands:
            box, found = mos(cell, left, y, pmos, island[0], lengths(island), island[2], island[3], above, below)
            boxes.append(box)
            left = box.right - step
            for net, (height, x1, x2) in found.items():
                old = joined.get(net, (height, x1, x2))
                joined[net] = (height, min(x1, old[1]), max(x2, old[2]))
        for height, x1, x2 in joined.values():
            rect(cell, METAL[2], x1, height - BAR_WIDTH / 2, x2, height + BAR_WIDTH / 2)
        bars.append(joined)

        # Cover the row with one implant, as nsdm.1 and psdm.1 want 0.38 um between islands.
        low = y + CONTACT_ROW + len(below) * (BAR_WIDTH + BAR_SPACE) - IMPLANT_ENCLOSE
        high = low + max(island[0] for island in islands) + 2 * IMPLANT_ENCLOSE
        grow = IMPLANT_ENCLOSE - MARGIN
        rect(cell, PSDM if pmos else NSDM, start - grow, low, left + step + grow, high)
        y = max(box.top for box in boxes) + gap
    whole = db.DBox(x, min(b.bottom for b in boxes), x + max(widths), max(b.top for b in boxes))
    splits = sorted({b.top + gap / 2 for b in boxes})[:-1]
    return ring(cell, whole, pmos, splits), bars


def connect(cell, bars, x, low=None, high=None):
    """A vertical m3 trunk at x through the bars (y, x1, x2) given, each bar reaching it in m2."""
    heights = [bar[0] for bar in bars]
    for bar in bars:
        if bar[1] <= x <= bar[2]:
            via(cell, x, bar[0], 2, 3)
        else:
            reach(cell, bar, x)
    wire(cell, 3, 0.5, [(x, min(heights + [low if low is not None else min(heights)])),
                        (x, max(heights + [high if high is not None else max(heights)]))])


def amp(cell, x, y, big):
    """A livq_amp (big) or livq_ampv from (x, y): mirror, tail and pair, its compensation MIM over the pair.
    Returns {pin: x of its m3 trunk on the left} and the box."""
    ip, im, out, t, d1 = "ip", "im", "out", "t", "d1"
    order = ["vss", out, t, d1, im, ip, "vba", "vnw", "vdd"]  # out apart from im
    trunks = {net: x + (len(order) - n - 0.5) * TRUNK_PITCH for n, net in enumerate(order)}
    left = x + len(order) * TRUNK_PITCH

    # draw the mirror
    mirror_row = ([d1], ["vss", out], [(10, 20 if big else 10, [d1, "vss", out], [d1, d1])])
    mirror, rows_n = stack(cell, left, y, False, [mirror_row])

    # draw the tail in a well on vdd
    tail_row = (["vba"], [t, "vdd"], [(10, 4, ["vdd", t, "vdd"] if big else ["vdd", t], ["vba"] * (2 if big else 1))])
    tail, rows_t = stack(cell, left, mirror.top + RING_GAP, True, [tail_row])

    # Draw the pair in a well of its own on vnw, common-centroid, with a dummy at each end of a row. Each dummy
    # is its own island with every terminal on vnw, so it is off, couples no vdd into the well and adds no
    # junction to t.
    rows = []
    width, length = (20, 10) if big else (10, 4)
    dummy = (width, length, ["vnw", "vnw"], ["vnw"])
    if big:
        for a, b, p, q in ((ip, im, d1, out), (im, ip, out, d1), (im, ip, out, d1), (ip, im, d1, out)):
            pair = (width, length, [t, p, t, q, t, p, t, q, t, p, t], [a, a, b, b, a, a, b, b, a, a])
            rows.append(([ip, t, "vnw"], [im, d1, out], [dummy, pair, dummy]))
    else:
        for a, b, p, q in ((ip, im, d1, out), (im, ip, out, d1)):
            pair = (width, length, [t, p, t, q, t], [a, a, b, b])
            rows.append(([ip, d1, "vnw"], [im, t, out], [dummy, pair, dummy]))
    well, rows_p = stack(cell, left, tail.top + WELL_GAP, True, rows)

    # join the rows on the trunks
    for bars in rows_n + rows_t + rows_p:
        for net, bar in bars.items():
            reach(cell, bar, trunks[net])
    tie(cell, mirror, trunks["vss"])
    tie(cell, tail, trunks["vdd"])
    tie(cell, well, trunks["vnw"])
    box = db.DBox(x, y, max(mirror.right, tail.right, well.right), well.top)
    for net, tx in trunks.items():
        wire(cell, 3, 0.5, [(tx, box.bottom), (tx, box.top)])

    # lay the compensation capacitor over the pair
    size = 50 if big else 25
    cx, cy = left + 2.0 + size / 2, well.top - 2.0 - size / 2
    via_x = cx - size / 2 + CAPM_VIA3 + 0.1
    mim(cell, cx, cy, size, size, [(via_x, cy)])
    rect(cell, METAL[3], trunks["vss"] - 0.25, cy - 1.0, cx - size / 2, cy + 1.0)
    wire(cell, 4, 1.0, [(trunks[out], cy), (via_x, cy)])
    via(cell, trunks[out], cy, 3, 4)
    return {net: trunks[net] for net in (ip, im, out, "vba", "vnw", "vdd", "vss")}, box


def mim(cell, cx, cy, width, length, vias):
    """One cap_mim_m3_1 centred on (cx, cy), its top plate reached by a via3 at each (x, y) in vias.

    Magic books met4 over capm as met4 over the met3 bottom plate (0.15 fF/um2), although the top plate shields
    it in silicon. So met4 touches a plate only in the pad of each via, and the wires that reach the pads run
    beside the plate. The extraction then holds no such capacitance, and the unit counts are trimmed against
    its node totals as they stand.
    """
    x1, y1, x2, y2 = cx - width / 2, cy - length / 2, cx + width / 2, cy + length / 2
    rect(cell, CAPM, x1, y1, x2, y2)
    rect(cell, METAL[3], x1 - CAPM_M3, y1 - CAPM_M3, x2 + CAPM_M3, y2 + CAPM_M3)
    half, pad = 0.1, 0.1 + CUT_RULES[3][3]
    for x, y in vias:
        inset = CAPM_VIA3 - GRID / 2
        assert x1 + inset <= x - half and x + half <= x2 - inset, "via3 outside capm.4"
        assert y1 + inset <= y - half and y + half <= y2 - inset, "via3 outside capm.4"
        rect(cell, CUT[3], x - half, y - half, x + half, y + half)
        rect(cell, METAL[4], x - pad, y - pad, x + pad, y + pad)


def mim_array(cell, x, y, columns, c1, c2, cq, cin):
    """C1, C2, Cq and Cin, common-centroid in a ring of dummies, from (x, y); each is (units, trim length).

    Returns the x of the met5 buses (out and in left, v2 right), of the x2 track, and the box.
    """
    pitch, half = PITCH, (columns - 1) // 2
    rows = 2
    while True:
        out_rows, v2_rows = list(range(1, rows + 1, 2)), list(range(2, rows + 1, 2))
        if 2 * columns * len(out_rows) >= c1[0] + cq[0] + 2 and 2 * columns * len(v2_rows) >= c2[0] + 1:
            break
        rows += 1
    plan = {}

    # place mirrored pairs about the centre, nearest first, then any odd one
    def fill(kind, count, rings):
        offsets = [0] + [d * s for d in range(1, half + 1) for s in (1, -1)]
        for pairs in (True, False):
            for offset in offsets:
                for r in rings:
                    places = {(r, offset), (-r, -offset)} if pairs else {(r, offset)}
                    if count >= len(places) and not places & plan.keys():
                        plan.update(dict.fromkeys(places, kind))
                        count -= len(places)

    fill("cin", cin[0], [0])
    fill("cint", 1, [0])
    fill("cq", cq[0], [1])
    fill("cqt", 1, [1])
    fill("c1", c1[0], out_rows)
    fill("c1t", 1, out_rows)
    fill("c2", c2[0], v2_rows)
    fill("c2t", 1, v2_rows)
    x2_cells = ("cq", "cqt", "cin", "cint")
    lengths = {"c1t": c1[1], "c2t": c2[1], "cqt": cq[1], "cint": cin[1]}

    def centre(r, c):
        return x + (c + half + 1.5) * pitch, y + (r + rows + 1.5) * pitch

    def bottom(place):
        return "x2" if plan.get(place) in x2_cells else "vss"

    # draw units and dummies, and strap bottom plates on one net
    for r in range(-rows - 1, rows + 2):
        for c in range(-half - 1, half + 2):
            cx, cy = centre(r, c)
            # Reach a unit's top edge from its row line in two tabs, a dummy down from the shield below its row.
            length = lengths.get(plan.get((r, c)), UNIT)
            if (r, c) in plan:
                top_edge = cy + length / 2
                vias = [(cx + dx, top_edge - CAPM_VIA3 - 0.1) for dx in TAB_X]
                for vx, vy in vias:
                    rect(cell, METAL[4], vx - TAB / 2, vy, vx + TAB / 2, cy + UNIT / 2 + ROW_LINE / 2)
            else:
                vias = [(cx - 3.6, cy - 4.7 + n) for n in range(3)]
                rect(cell, METAL[4], cx - 4.6, cy - pitch / 2, cx - 2.6, cy - 2.0)
            mim(cell, cx, cy, UNIT, length, vias)
            for dr, dc in ((0, 1), (1, 0)):
                other = (r + dr, c + dc)
                if abs(other[0]) <= rows + 1 and abs(other[1]) <= half + 1 and bottom(other) == bottom((r, c)):
                    ox, oy = centre(*other)
                    strap = 4.0 if (r, c) == (0, 0) and dc else 1.0  # the x2 via lands on the wide one
                    rect(cell, METAL[3], cx - strap * dr, cy - strap * dc, ox + strap * dr, oy + strap * dc)

    # ring the array in met3 on vss, and shield the rows
    x0, y0 = x, y
    x1, y1 = x + (columns + 2) * pitch, y + (2 * rows + 3) * pitch
    for box in ((x0 - 2.3, y0 - 2.3, x1 + 2.3, y0 - 0.8), (x0 - 2.3, y1 + 0.8, x1 + 2.3, y1 + 2.3),
                (x0 - 2.3, y0 - 2.3, x0 - 0.8, y1 + 2.3), (x1 + 0.8, y0 - 2.3, x1 + 2.3, y1 + 2.3)):
        rect(cell, METAL[3], *box)
    for c in (-half - 1, half + 1):
        rect(cell, METAL[3], centre(0, c)[0] - 1.0, y0 - 1.5, centre(0, c)[0] + 1.0, y1 + 1.5)
    for gap in [y0 + pitch * n for n in range(2 * rows + 4)]:
        rect(cell, METAL[4], x0 + 0.4, gap - SHIELD / 2, x1 - 0.4, gap + SHIELD / 2)
        for c in (-half - 1, half + 1):
            via(cell, centre(0, c)[0], gap, 3, 4, 0.8)

    # take the rows to met5 buses, v2 on the far side
    buses = {"out": x0 - 4.0, "in": x0 - 7.2, "v2": x1 + 4.0}
    for r in range(-rows, rows + 1):
        net = "in" if r == 0 else "out" if abs(r) % 2 else "v2"
        cy = centre(r, 0)[1]
        line = cy + UNIT / 2 + ROW_LINE / 2
        end = centre(r, -half)[0] - UNIT / 2 if net == "v2" else centre(r, half)[0] + UNIT / 2
        wire(cell, 4, ROW_LINE, [(buses[net], line), (end, line)])
        via(cell, buses[net], line, 4, 5, 1.6)
    for net, bx in buses.items():
        wire(cell, 5, 1.6, [(bx, y0 - 4.0), (bx, y1 + 4.0)])

    # take the x2 island down in met5
    cx, cy = centre(0, 0)
    track = cx + pitch / 2
    wire(cell, 4, 1.2, [(track, cy - 2.4), (track, cy - 3.6)], {0: 3})
    via(cell, track, cy - 3.0, 4, 5)
    wire(cell, 5, 1.6, [(track, cy - 3.0), (track, y0 - 4.0)])
    return buses, track, db.DBox(buses["in"] - 0.8, y0 - 4.0, buses["v2"] + 0.8, y1 + 4.0)


# Placement of a biquad

COLUMNS = 29                # of the capacitor array, about as wide as the circuits below it
# Lines held to vss run below vdd and lines that follow vdd above it, so that no bias line runs beside a line
# of the other reference (vbp beside vnw put 14 fF of vss-held load on vbp, a supply-rejection path).
BIAS = ["vss", "vds", "vbl", "vnw", "vdd", "vbp", "vbpc", "vba"]
LINE = 1.0                  # m4 lines between blocks


def place(top, child, x, y, mirror=False):
    """Place child at (x, y), turned about a vertical axis if mirror; returns its x mapping."""
    width = child.dbbox().right
    trans = db.Trans(db.Trans.M90, nm(x + width), nm(y)) if mirror else db.Trans(nm(x), nm(y))
    top.insert(db.CellInstArray(child.cell_index(), trans))
    return lambda px: x + width - px if mirror else x + px


def biquad(layout, name, capacitors):
    top = layout.create_cell(name)
    bias_y = {net: 1.0 + 2.0 * n for n, net in enumerate(BIAS)}
    drops = {net: [] for net in BIAS}
    base = len(BIAS) * 2.0 + 2.0

    # draw each amplifier once
    print("drawing the amplifiers", flush=True)
    big, small = layout.create_cell(f"{name}_amp"), layout.create_cell(f"{name}_ampv")
    pins, big_box = amp(big, 0, 0, True)
    pins_v, small_box = amp(small, 0, 0, False)

    # place A1 turned, its pins facing the core
    a1 = place(top, big, 0, base, mirror=True)
    a1_pins = {net: a1(x) for net, x in pins.items()}

    # draw the core rows, bleeds and T1 units first
    print("drawing the core rows", flush=True)
    unit = lambda drain, gate, source: (5, 12, [source, drain], [gate])
    n_rows = [
        (["vbl"], ["vss", "x1", "xv", "x2"], [(1, 14, ["x1", "vss", "xv", "vss", "xv", "vss", "x2"], ["vbl"] * 6)]),
        (["vi", "v2", "out"], ["x2", "vss", "xv", "x1"],
         [unit("vss", "vss", "vss"), unit("xv", "vi", "vss"), unit("xv", "out", "vss"), unit("x2", "out", "x2"),
          unit("x2", "out", "x2"), unit("x1", "v2", "vss"), unit("x2", "vi", "vss"), unit("x2", "out", "x2"),
          unit("x2", "out", "x2"), unit("xv", "out", "vss"), unit("xv", "vi", "vss"), unit("vss", "vss", "vss")]),
        (["out", "vi", "v2"], ["g1", "gv", "g2", "x1", "xv", "x2"],
         [(10, 1, ["out", "x1"] * 2 + ["out"], ["g1"] * 4), (10, 1, ["vi", "xv"] * 8 + ["vi"], ["gv"] * 16),
          (10, 1, ["v2", "x2"] * 2 + ["v2"], ["g2"] * 4)]),
    ]
    strips, gates = ["vdd", "vdd"], ["vdd"]
    for p, drain in [("p1", "out")] * 2 + [("pv", "vi")] * 8 + [("p2", "v2")] * 2:
        strips += [p, drain, p, "vdd"]
        gates += ["vbp", "vbpc", "vbpc", "vbp"]
    strips, gates, lengths = strips + ["vdd"], gates + ["vdd"], [4] + [4, 1, 1, 4] * 12 + [4]
    p_rows = [(["vbp", "vdd", "p1", "pv", "p2"], ["vbpc", "out", "vi", "v2"], [(10, lengths, strips, gates)])]
    core_x, core_y = big_box.right + 6.0, base + small_box.height() + 8.0
    n_ring, n_bars = stack(top, core_x, core_y, False, n_rows)
    p_width = 2 * (TAP_WIDTH + TAP_SPACE) + span(lengths)
    p_ring, p_bars = stack(top, n_ring.center().x - p_width / 2, n_ring.top + RING_GAP, True, p_rows)

    # place the inverter's amplifiers below the core, with a gap for its bias trunks
    step = small_box.width() + 1.6
    av_x = [n_ring.left - 4.5, n_ring.left - 4.5 + step, n_ring.right - 2 * step + 6.1, n_ring.right - step + 6.1]
    av_pins = []
    for x in av_x:
        placed = place(top, small, x, base)
        av_pins.append({net: placed(px) for net, px in pins_v.items()})
    gap = av_x[1] + small_box.width() + 1.5

    # place A2
    a2 = place(top, big, n_ring.right + 6.0, base)
    a2_pins = {net: a2(x) for net, x in pins.items()}

    # join the core rows on m3 trunks
    print("wiring the core and the amplifiers", flush=True)
    left, right = n_ring.left, n_ring.right
    middle = gap - 14.0
    trunks = {"out": left + 8, "x1": left + 10, "g1": left + 14, "vi": middle, "xv": middle + 2, "gv": middle + 6,
              "v2": right - 12, "x2": right - 10, "g2": right - 6,
              "vss": gap, "vdd": gap + 1, "vbp": gap + 2, "vbpc": gap + 3, "vbl": gap + 4}
    rows = n_bars + p_bars
    channel = base + small_box.height() + 3.0
    for net, x in trunks.items():
        found = [bars[net] for bars in rows if net in bars]
        connect(top, found, x, n_ring.bottom, p_ring.top)
    tie(top, n_ring, trunks["vss"])
    tie(top, p_ring, trunks["vdd"])

    # wire A1 and A2 to the core in m4, below their capacitors
    for y, pairs in ((core_y + 1.0, [(a1_pins["im"], "x1"), (a2_pins["im"], "x2")]),
                     (core_y + 5.0, [(a1_pins["out"], "g1"), (a2_pins["out"], "g2")])):
        for x, net in pairs:
            wire(top, 4, LINE, [(x, y), (trunks[net], y)], {0: 3, 1: 3})

    # wire the inverter's amplifiers to the core in m4
    for n, (local, net) in enumerate((("im", "xv"), ("out", "gv"))):
        y = channel + 2.0 * n
        xs = [pins[local] for pins in av_pins]
        wire(top, 4, LINE, [(min(xs), y), (max(xs + [trunks[net]]), y)])
        for x in xs:
            wire(top, 3, 0.5, [(x, base + small_box.height()), (x, y)], {1: 4})
        wire(top, 3, 0.5, [(trunks[net], n_ring.bottom), (trunks[net], y)], {1: 4})

    # bring bias and supplies down to m4 lines with the ports
    for pins in [a1_pins, a2_pins] + av_pins:
        for local, net in (("vss", "vss"), ("vdd", "vdd"), ("ip", "vds"), ("vba", "vba"), ("vnw", "vnw")):
            drops[net].append((pins[local], base))
    for net in ("vss", "vdd", "vbp", "vbpc", "vbl"):
        drops[net].append((trunks[net], n_ring.bottom))
    for net, found in drops.items():
        for x, y in found:
            wire(top, 3, 0.5, [(x, y), (x, bias_y[net])], {1: 4})
        xs = [x for x, _ in found]
        wire(top, 4, LINE, [(-2.0, bias_y[net]), (max(xs), bias_y[net])])
        label(top, 4, net, -1.5, bias_y[net])

    # shield the lines that follow vdd with a met2 plate on vdd
    # Over bare substrate each line would carry about 8 fF to vss, which vdd's ripple must then drive through
    # its filter in livq_bias; on vdd metal that load follows vdd.
    far = max(x for found in drops.values() for x, _ in found)
    rect(top, METAL[2], -2.0, bias_y["vdd"] - 0.5, far + 1.0, bias_y["vba"] + 1.0)
    via(top, -1.0, bias_y["vdd"], 2, 4)

    # draw the capacitor array above
    print("drawing the capacitor array", flush=True)
    width = (COLUMNS + 2) * PITCH + 12.8
    array_x = (a2_pins["vdd"] + big_box.width()) / 2 - width / 2 + 8.0
    array_y = base + big_box.height() + 12.0
    buses, track, array = mim_array(top, array_x, array_y, COLUMNS, capacitors["c1"], capacitors["c2"],
                                    capacitors["cq"], capacitors["cin"])

    # wire out, x2 and v2 from the array to the core in m4
    for n, (x, net) in enumerate(((buses["out"], "out"), (track, "x2"), (buses["v2"], "v2"))):
        y = base + big_box.height() + 2.0 + 2.0 * n
        wire(top, 5, 1.6, [(x, array.bottom), (x, y)])
        via(top, x, y, 4, 5)
        wire(top, 4, LINE, [(x, y), (trunks[net], y)])
        wire(top, 3, 0.5, [(trunks[net], p_ring.top), (trunks[net], y)], {1: 4})

    # tie the array's vss ring to A1 and A2
    for x in (a1_pins["vss"], a2_pins["vss"]):
        wire(top, 3, 0.5, [(x, base + big_box.height()), (x, array_y - 1.5)])

    # label in and out on their buses
    label(top, 5, "in", buses["in"], array.bottom + 1.0)
    label(top, 5, "out", buses["out"], array.bottom + 1.0)

    # Label the inner nets on their trunks, as benches break loops at g1, g2 and gv in the extraction.
    for net in ("x1", "g1", "vi", "xv", "gv", "v2", "x2", "g2"):
        label(top, 3, net, trunks[net], p_ring.top - 0.2)
    return top


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    for name, capacitors in CAPACITORS.items():
        print(f"== {name}", flush=True)
        layout = db.Layout()
        layout.dbu = 0.001
        top = biquad(layout, name, capacitors)
        target = os.path.join(folder, f"{name}.gds")
        layout.write(target)
        box = top.dbbox()
        print(f"wrote {target} ({box.width():.0f} um x {box.height():.0f} um)", flush=True)
