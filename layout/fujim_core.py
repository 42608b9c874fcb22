"""Layout of fujim_core: the reference ladder, its tap capacitors and the two window comparators."""

import argparse
import math
import pathlib
from types import SimpleNamespace as Drawn

import klayout.db as db

# Device sizes, kept equal to ip/fujim_*.spice; a row's w is one finger's width
SIZES = {
    "ladder_unit": {"w": 1.0, "l": 14.2},
    "ladder_units": 24,
    "ladder_taps": {"vrn": 7, "vcm": 10, "vrp": 13},
    "tap_cap": {"w": 31.6, "l": 31.6},
    "vcm_cap": {"w": 36.0, "l": 36.0},
    "pair": {"hi": {"kind": "plvt", "w": 10.0, "l": 0.5, "fingers": 24},
             "lo": {"kind": "pfet", "w": 10.0, "l": 0.25, "fingers": 12}},
    "return_cap": {"hi": {"w": 4.47, "l": 4.47}, "lo": {"w": 3.16, "l": 3.16}},
    "tail": {"w": 5.0, "l": 1.0, "fingers": 2, "units": 3},
    "cascode_bias": {"w": 5.0, "l": 1.0},
    "cascode": {"w": 10.0, "l": 0.5, "fingers": 4},
    "clamp": {"w": 2.0, "l": 1.0},
    "preamp_unit": {"w": 1.0, "l": 50.5},
    "load_units": 2,
    "bias_units": 6,
    "sa_pair": {"w": 3.0, "l": 0.5, "fingers": 2},
    "sa_tail": {"w": 4.0, "l": 0.15, "fingers": 2},
    "sa_clock_p": {"w": 4.0, "l": 0.15},
    "sa_clock_n": {"w": 2.0, "l": 0.15},
    "sa_cross_p": {"w": 2.0, "l": 0.15},
    "sa_cross_n": {"w": 1.0, "l": 0.15},
    "sa_reset": {"w": 1.0, "l": 0.15},
    "latch_p": {"w": 2.0, "l": 0.15},
    "latch_n": {"w": 0.5, "l": 0.15},
    "buffer_p": {"w": 1.0, "l": 0.15},
    "buffer_n": {"w": 0.5, "l": 0.15},
    "driver_p": {"w": 3.0, "l": 0.15},
    "driver_n": {"w": 1.5, "l": 0.15},
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut, its size and spacing, and the least enclosure (all round, then on two opposite sides) by the layer below and above
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, (0.0, 0.08), (0.03, 0.06)),
    ("m1", "m2"): ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("m2", "m3"): ("via2", 0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
    ("m3", "m4"): ("via3", 0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}
PAD = {"li": 0.25, "m1": 0.26, "m2": 0.26, "m3": 0.5, "m4": 0.5}

CONTACT = 0.17          # licon
SD = 0.29               # source or drain region that holds one contact column
HEAD = 0.5              # gate poly beyond the diffusion where a contact sits
ENDCAP = 0.13


def nm(value):
    return int(round(value * 200)) * 5


def centred(low, high, size, pitch):
    """Lower edges of as many cuts of this size as fit between low and high, centred."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    first = nm((low + high - (count - 1) * pitch - size) / 2) / 1000
    return [first + k * pitch for k in range(count)]


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, other, x=0.0, y=0.0, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))

    def cuts(self, layer, x0, y0, x1, y1, size, space, clear=()):
        """As many cuts as fit in the box, centred, leaving out any within a pitch of a cut in clear."""
        pitch = size + space
        placed = []
        for x in centred(x0, x1, size, pitch):
            for y in centred(y0, y1, size, pitch):
                if not any(abs(x - a) < pitch - 1e-6 and abs(y - b) < pitch - 1e-6 for a, b in clear):
                    self.rect(layer, x, y, x + size, y + size)
                    placed.append((x, y))
        return placed

    def via(self, x, y, low, high, width=0.0, height=0.0, clear=()):
        """Cuts from metal low to metal high, centred on (x, y), over at least width x height; returns the top cuts."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for below, above in zip(levels, levels[1:]):
            cut, size, space, under, over = CUTS[(below, above)]
            span_x, span_y = max(width, size), max(height, size)
            placed = self.cuts(cut, x - span_x / 2, y - span_y / 2, x + span_x / 2, y + span_y / 2, size, space, clear)
            for metal, (least, opposite) in ((below, under), (above, over)):
                half_x = max(span_x / 2 + least, PAD[metal] / 2)
                half_y = max(span_y / 2 + opposite, PAD[metal] / 2, MIN_AREA.get(metal, 0) / (4 * half_x))
                half_y = math.ceil(half_y * 200 - 1e-6) / 200
                self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)
        return placed


# Devices

def mos_row(canvas, x0, y0, kind, w, l, gates, strips, pitch=None, top=(), bottom=(), dummies=None):
    """Fingers of width w and length l from (x0, y0), gates vertical, with a contact column on every strip.

    gates names each finger's net and strips each source or drain (one more). Gates of the nets in top or bottom get
    a contact head there, joined by a local interconnect bar for each net. dummies names a side: dummy poly then
    lies on the field at each end of the diffusion, with its head on that side for the caller to tie to a rail.
    """
    assert len(strips) == len(gates) + 1
    pitch = pitch or l + SD
    xs = [x0 + SD / 2 + i * pitch for i in range(len(strips))]
    xg = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    x1, y1 = xs[-1] + SD / 2, y0 + w
    canvas.rect("diff", x0, y0, x1, y1)
    canvas.rect("psdm" if kind.startswith("p") else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "plvt":
        canvas.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # gates and their heads
    sides = {"top": set(top), "bottom": set(bottom)}
    heads = {side: [j for j, net in enumerate(gates) if net in nets] for side, nets in sides.items()}
    levels = {"top": y1 + 0.25, "bottom": y0 - 0.42}
    half = max(l / 2, CONTACT / 2 + 0.05)
    for j, x in enumerate(xg):
        low = y0 - (HEAD if j in heads["bottom"] else ENDCAP)
        high = y1 + (HEAD if j in heads["top"] else ENDCAP)
        canvas.rect("poly", x - l / 2, low, x + l / 2, high)
        for side, level in levels.items():
            if j not in heads[side]:
                continue
            canvas.rect("poly", x - half, level - 0.08, x + half, level + CONTACT + 0.08)
            canvas.rect("licon", x - CONTACT / 2, level, x + CONTACT / 2, level + CONTACT)

    # dummy poly at the least spacing from the diffusion, so that the outer gates see a neighbour as the inner ones do
    ends = []
    if dummies:
        level = levels[dummies]
        for x in (x0 - 0.075 - l / 2, x1 + 0.075 + l / 2):
            low = y0 - (HEAD if dummies == "bottom" else ENDCAP)
            high = y1 + (HEAD if dummies == "top" else ENDCAP)
            canvas.rect("poly", x - l / 2, low, x + l / 2, high)
            canvas.rect("poly", x - half, level - 0.08, x + half, level + CONTACT + 0.08)
            canvas.rect("licon", x - CONTACT / 2, level, x + CONTACT / 2, level + CONTACT)
            ends.append((x, level + CONTACT / 2))
    reach = 0.075 + l if dummies else 0.0

    # one nitride cut along each side's heads
    for side, level in levels.items():
        places = [xg[j] for j in heads[side]] + [x for x, _ in ends if side == dummies]
        if places:
            canvas.rect("npc", min(places) - 0.185, level - 0.1, max(places) + 0.185, level + CONTACT + 0.1)

    # one bar for each net's heads on a side
    bars = {}
    for side, level in levels.items():
        nets = {}
        for j in heads[side]:
            nets.setdefault(gates[j], []).append(xg[j])
        spans = []
        for net, places in nets.items():
            left, right = min(places) - 0.165, max(places) + 0.165
            canvas.rect("li", left, level - 0.03, right, level + CONTACT + 0.03)
            bars[(side, net)] = (left, level - 0.03, right, level + CONTACT + 0.03)
            spans.append((left, right))
        spans.sort()
        assert all(a[1] + 0.17 <= b[0] for a, b in zip(spans, spans[1:])), "gate bars overlap"

    # contacts on every strip
    count = int((w - 0.12 - CONTACT) / 0.34 + 1e-6) + 1
    first = y0 + (w - (count - 1) * 0.34 - CONTACT) / 2
    li_low, li_high = first - 0.08, first + (count - 1) * 0.34 + CONTACT + 0.08
    for x in xs:
        for k in range(count):
            canvas.rect("licon", x - CONTACT / 2, first + k * 0.34, x + CONTACT / 2, first + k * 0.34 + CONTACT)
        canvas.rect("li", x - CONTACT / 2, li_low, x + CONTACT / 2, li_high)
        mcons = int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1
        bottom_mcon = (li_low + li_high - (mcons - 1) * 0.36 - 0.17) / 2
        for k in range(mcons):
            canvas.rect("mcon", x - 0.085, bottom_mcon + k * 0.36, x + 0.085, bottom_mcon + k * 0.36 + 0.17)
        canvas.rect("m1", x - 0.13, bottom_mcon - 0.06, x + 0.13, bottom_mcon + (mcons - 1) * 0.36 + 0.17 + 0.06)

    return Drawn(xs=xs, xg=xg, gates=gates, strips=strips, box=(x0, y0, x1, y1), bars=bars, levels=levels, heads=heads,
               dummies=ends, outer=(x0 - reach, x1 + reach), li_low=li_low, li_high=li_high,
               m1_low=bottom_mcon - 0.06, m1_high=bottom_mcon + (mcons - 1) * 0.36 + 0.17 + 0.06)


RES_HEAD = 2.08


def res_implants(canvas, x0, y0, x1, y1):
    """The implants and marker of res_high_po over the box of one or more resistors' poly."""
    canvas.rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    canvas.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    canvas.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def res_unit(layout, name, w, l):
    """A straight res_high_po from (0, 0) upwards, contact heads below 0 and above l, metal 1 on each head.

    Its implants are left to the caller, which covers a group of units with res_implants.
    """
    canvas = Canvas(layout, name)
    head = RES_HEAD
    canvas.rect("poly", -w / 2, -head, w / 2, l + head)
    canvas.rect("polyres", -w / 2, 0, w / 2, l)
    slots = max(1, int((w - 0.35) / 0.71 + 1e-6) + 1)
    for bottom, top in ((-head, 0.0), (l, l + head)):
        inner = top if bottom < 0 else bottom
        for k in range(slots):
            x = (k - (slots - 1) / 2) * 0.71
            canvas.rect("licon", x - 0.095, bottom + 0.08 if bottom < 0 else bottom, x + 0.095, top if bottom < 0 else top - 0.08)
        li = (bottom, inner + 0.08) if bottom < 0 else (inner - 0.08, top)
        canvas.rect("li", -w / 2, li[0], w / 2, li[1])
        m1 = (bottom + 0.03, inner - 0.055) if bottom < 0 else (inner + 0.055, top - 0.03)
        canvas.rect("m1", -w / 2, m1[0], w / 2, m1[1])
        canvas.cuts("mcon", -w / 2 + 0.06, m1[0] + 0.06, w / 2 - 0.06, m1[1] - 0.06, 0.17, 0.19)
    return canvas


def mim_unit(layout, name, w, l):
    """cap_mim_m3_1 with its top plate on metal 4 and a metal 3 bottom plate 0.5 um wider all round."""
    canvas = Canvas(layout, name)
    canvas.rect("m3", -0.5, -0.5, w + 0.5, l + 0.5)
    canvas.rect("capm", 0, 0, w, l)
    canvas.cuts("via3", 0.2, 0.2, w - 0.2, l - 0.2, 0.2, 0.6)
    canvas.rect("m4", 0.1, 0.1, w - 0.1, l - 0.1)
    return canvas


def ring(canvas, x0, y0, x1, y1, kind, width=0.29):
    """A tap ring whose outer edge is the box: n taps (in a well the caller draws) or p taps, with metal 1 over it."""
    implant = "nsdm" if kind == "n" else "psdm"
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    for box in ((x0, y0, x1, inner[1]), (x0, inner[3], x1, y1), (x0, y0, inner[0], y1), (inner[2], y0, x1, y1)):
        canvas.rect("tap", *box)
        canvas.rect("li", *box)
        canvas.rect("m1", *box)
    canvas.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, inner[1] + 0.125)
    canvas.rect(implant, x0 - 0.125, inner[3] - 0.125, x1 + 0.125, y1 + 0.125)
    canvas.rect(implant, x0 - 0.125, y0 - 0.125, inner[0] + 0.125, y1 + 0.125)
    canvas.rect(implant, inner[2] - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # contact rows along the bottom and top, then the sides' columns without the end cuts that would crowd them
    middle = width / 2
    for layer in ("licon", "mcon"):
        placed = []
        for y in (y0 + middle, y1 - middle):
            placed += canvas.cuts(layer, x0 + 0.5 - 0.085, y - 0.085, x1 - 0.5 + 0.085, y + 0.085, 0.17, 0.34)
        for x in (x0 + middle, x1 - middle):
            canvas.cuts(layer, x - 0.085, y0 + 0.5 - 0.085, x + 0.085, y1 - 0.5 + 0.085, 0.17, 0.34, clear=placed)


# Comparator: preamplifier, cascodes and loads, then the StrongARM, latch and output buffer

ROW_GAP = 1.6           # diffusion to diffusion between stacked finger rows
RING_CLEAR = 1.0        # finger row to the inner edge of its tap ring
GRID = 0.82             # column pitch of the logic rows; the n row sits half a pitch over
TRACK = 0.5             # channel track pitch


def buses(y0, w, count):
    """Centres and height of count metal 2 buses across a finger row of width w."""
    height = (w - 0.6 - 0.4 * (count - 1)) / count
    return [y0 + 0.3 + height / 2 + k * (height + 0.4) for k in range(count)], height


def strap(c, row, side, net, x_end):
    """Metal 1 over a gate bar, carried to x_end; returns the strap's centre line."""
    left, bottom, right, top = row.bars[(side, net)]
    centre = (bottom + top) / 2
    c.cuts("mcon", left + 0.08, bottom, right - 0.08, top, 0.17, 0.33)
    c.rect("m1", min(left, x_end - 0.13), bottom, max(right, x_end + 0.13), top)
    return centre


def tie_strips(c, row, nets, centres, height):
    """A via column on each strip, in the bus of the strip's net."""
    for x, net in zip(row.xs, row.strips):
        if net in nets:
            c.via(x, centres[nets.index(net)], "m1", "m2", height=height - 0.2)



def preamp(c, x0, y0, variant):
    """Pair rows and the tail row in one n-well (vdd), the charge-return capacitors over the pair, the cascodes."""
    pair, tail, bias = SIZES["pair"][variant], SIZES["tail"], SIZES["cascode_bias"]
    assert pair["fingers"] % 4 == 0 and tail["fingers"] == 2
    assert (bias["w"], bias["l"]) == (tail["w"], tail["l"])
    groups = pair["fingers"] // 4
    step = pair["w"] + ROW_GAP

    # input pair: two rows, ABBA over BAAB
    patterns = [(["inp", "inn", "inn", "inp"], ["d1", "tail", "d2", "tail"], y0 + step),
                (["inn", "inp", "inp", "inn"], ["d2", "tail", "d1", "tail"], y0)]
    rows = []
    for gate_group, strip_group, y in patterns:
        rows.append(mos_row(c, x0, y, pair["kind"], pair["w"], pair["l"], gate_group * groups,
                            strip_group * groups + strip_group[:1], top=["inn"], bottom=["inp"], dummies="top"))

    # tail row: tail units round the ib diode, the cascode bias device at the east end
    units = ["tail"] * (tail["units"] // 2) + ["ib"] + ["tail"] * (tail["units"] - tail["units"] // 2)
    strips = ["vdd"]
    for net in units:
        strips += [net, "vdd"]
    strips.append("vb")
    top_row = mos_row(c, x0, y0 + 2 * step, "pfet", tail["w"], tail["l"], ["ib"] * (len(strips) - 1), strips,
                      top=["ib"], dummies="top")

    # n-well and its tap ring (vdd)
    left = min(row.outer[0] for row in rows + [top_row])
    right = max(row.outer[1] for row in rows + [top_row])
    ring_box = (left - RING_CLEAR - 0.29, y0 - RING_CLEAR - 0.29, right + RING_CLEAR + 0.29, top_row.box[3] + RING_CLEAR + 0.29)
    ring(c, *ring_box, "n")
    c.rect("nwell", ring_box[0] - 0.18, ring_box[1] - 0.18, ring_box[2] + 0.18, ring_box[3] + 0.18)

    # dummy poly tied across to the ring
    for row in rows + [top_row]:
        for x, y in row.dummies:
            edge = ring_box[0] + 0.2 if x < row.box[0] else ring_box[2] - 0.2
            c.rect("li", min(x - 0.165, edge), y - CONTACT / 2 - 0.03, max(x + 0.165, edge), y + CONTACT / 2 + 0.03)

    # verticals on metal 3: gates on the west, drains, tail and cascode bias on the east
    left = {"inn": ring_box[0] - 0.9, "inp": ring_box[0] - 1.7, "ib": ring_box[0] - 2.5}
    east = {"d1": ring_box[2] + 0.9, "tail": ring_box[2] + 1.7, "d2": ring_box[2] + 2.5, "vb": ring_box[2] + 4.3}
    spans = {net: [] for net in [*left, *east]}
    landed = {net: [] for net in east}

    # pair rows: buses d2, tail, d1 from the bottom; gate straps out to the west
    for row in rows:
        centres, height = buses(row.box[1], pair["w"], 3)
        nets = ["d2", "tail", "d1"]
        tie_strips(c, row, nets, centres, height)
        for net, y in zip(nets, centres):
            c.rect("m2", row.xs[0] - 0.25, y - height / 2, east[net] + 0.25, y + height / 2)
            landed[net] += c.via(east[net], y, "m2", "m3", height=height - 0.2)
            spans[net].append(y)
        for side, net in (("top", "inn"), ("bottom", "inp")):
            y = strap(c, row, side, net, x0 - 0.5)
            c.via(x0 - 0.5, y, "m1", "m2")
            c.rect("m2", left[net] - 0.13, y - 0.15, x0 - 0.37, y + 0.15)
            c.via(left[net], y, "m2", "m3")
            spans[net].append(y)

    # tail row: buses tail, ib, vb, vdd; vdd drops onto the ring at both sides
    centres, height = buses(top_row.box[1], tail["w"], 4)
    nets = ["tail", "ib", "vb", "vdd"]
    tie_strips(c, top_row, nets, centres, height)
    y_tail, y_ib, y_vb, y_vdd = centres
    where = {net: [x for x, name in zip(top_row.xs, top_row.strips) if name == net] for net in ("ib", "vb")}
    c.rect("m2", left["ib"] - 0.25, y_ib - height / 2, max(where["ib"]) + 0.25, y_ib + height / 2)
    c.via(left["ib"], y_ib, "m2", "m3", height=height - 0.2)
    c.rect("m2", top_row.xs[0] - 0.25, y_tail - height / 2, east["tail"] + 0.25, y_tail + height / 2)
    c.via(east["tail"], y_tail, "m2", "m3", height=height - 0.2)
    c.rect("m2", min(where["vb"]) - 0.25, y_vb - height / 2, east["vb"] + 0.25, y_vb + height / 2)
    c.via(east["vb"], y_vb, "m2", "m3", height=height - 0.2)
    c.rect("m2", ring_box[0], y_vdd - height / 2, ring_box[2], y_vdd + height / 2)
    for x in (ring_box[0] + 0.145, ring_box[2] - 0.145):
        c.via(x, y_vdd, "m1", "m2", height=height - 0.2)
    spans["ib"].append(y_ib)
    spans["tail"].append(y_tail)
    spans["vb"].append(y_vb)
    y = strap(c, top_row, "top", "ib", x0 - 0.5)
    c.via(x0 - 0.5, y, "m1", "m2")
    c.rect("m2", left["ib"] - 0.13, y - 0.15, x0 - 0.37, y + 0.15)
    c.via(left["ib"], y, "m2", "m3")
    spans["ib"].append(y)

    # charge return: each capacitor over the west end of a pair row, its bottom plate on the gate vertical beside it
    # (inn over the ABBA row, inp over the BAAB row, where the inn vertical has ended) and its top plate on metal 4
    # across to the other side's drain
    size = SIZES["return_cap"][variant]
    unit = mim_unit(c.layout, "return_cap_" + variant, size["w"], size["l"])
    x_cap = x0 + 1.0
    for row, gate, drain in ((rows[0], "inn", "d1"), (rows[1], "inp", "d2")):
        y = row.box[1] + pair["w"] / 2
        c.place(unit, x_cap, y - size["l"] / 2)
        c.rect("m3", left[gate] - 0.25, y - 0.25, x_cap, y + 0.25)
        c.rect("m4", x_cap + size["w"] - 0.6, y - 0.25, east[drain] + 0.25, y + 0.25)
        c.via(east[drain], y, "m3", "m4")
        spans[gate].append(y)
        spans[drain].append(y)

    # cascodes, each in its own n-well tied to its source: d2 below and upside down, d1 above, mirror images whose
    # drain buses face each other, so that neither output lies along the other side's source
    xc = east["vb"] + 2.0 + RING_CLEAR
    points = {}
    y_low = ring_box[1] + 0.3
    for source, drain, flip in (("d2", "outp", True), ("d1", "outn", False)):
        well, row, y_source, y_drain, y_gate = cascode_cell(c, xc, y_low, source, drain, flip)
        c.rect("m2", east[source] - 0.25, y_source - 0.5, row.xs[0], y_source + 0.5)
        # the source bus can meet its vertical on a pair row's bus via, whose cuts the new ones must not crowd
        c.via(east[source], y_source, "m2", "m3", height=0.8, clear=landed[source])
        c.rect("m2", east["vb"] - 0.13, y_gate - 0.15, row.box[0] - 0.37, y_gate + 0.15)
        c.via(east["vb"], y_gate, "m2", "m3")
        spans[source].append(y_source)
        spans["vb"].append(y_gate)
        points[drain] = y_drain
        y_low = well[3] + 1.27
        cascode_right = well[2]
    return Drawn(ring=ring_box, left=left, east=east, spans=spans, cascode_right=cascode_right, points=points)


def cascode_cell(c, x0, y_low, source, drain, flip=False):
    """One cascode in its own n-well from y_low up, tap ring on its source; gate strap and drain bus at the bottom,
    source bus above them, or all upside down with flip.

    Returns the well's box, the row, the source and drain bus centres, and the gate strap's centre (west end).
    """
    size = SIZES["cascode"]
    gate_side = "top" if flip else "bottom"
    below, above = (0.45, RING_CLEAR) if flip else (RING_CLEAR, 0.45)
    y0 = y_low + 0.18 + 0.29 + below
    strips = [source if k % 2 == 0 else drain for k in range(size["fingers"] + 1)]
    row = mos_row(c, x0, y0, "plvt", size["w"], size["l"], ["vb"] * size["fingers"], strips, **{gate_side: ["vb"]})
    centres, height = buses(y0, size["w"], 2)
    tie_strips(c, row, [drain, source][::-1 if flip else 1], centres, height)
    ring_box = (x0 - RING_CLEAR - 0.29, y0 - below - 0.29, row.box[2] + RING_CLEAR + 0.29, row.box[3] + above + 0.29)
    ring(c, *ring_box, "n")
    well = (ring_box[0] - 0.18, ring_box[1] - 0.18, ring_box[2] + 0.18, ring_box[3] + 0.18)
    c.rect("nwell", *well)
    y_drain, y_source = centres[::-1] if flip else centres
    c.rect("m2", ring_box[0], y_source - height / 2, row.xs[-1] + 0.25, y_source + height / 2)
    c.via(ring_box[0] + 0.145, y_source, "m1", "m2", height=height - 0.2)
    c.rect("m2", row.xs[0] - 0.25, y_drain - height / 2, ring_box[2] + 0.6, y_drain + height / 2)
    y_gate = strap(c, row, gate_side, "vb", row.box[0] - 0.5)
    c.via(row.box[0] - 0.5, y_gate, "m1", "m2")
    return well, row, y_source, y_drain, y_gate


def clamp_cell(c, x0, y0, drain, source, levels):
    """One output clamp in its own n-well: gate on its drain, well on its source.

    Each strip's metal 1 reaches the line of its net (levels: net to y) and climbs to metal 3 there.
    """
    size = SIZES["clamp"]
    row = mos_row(c, x0, y0, "plvt", size["w"], size["l"], [drain], [drain, source], top=[drain])
    x_drain, x_source = row.xs
    left, bottom, right, top = row.bars[("top", drain)]
    c.rect("li", x_drain - 0.165, bottom, right, top)
    c.rect("li", x_drain - 0.085, row.li_high - 0.1, x_drain + 0.085, top)
    for x, net in ((x_drain, drain), (x_source, source)):
        y = levels[net]
        c.rect("m1", x - 0.13, min(row.m1_low, y - 0.16), x + 0.13, max(row.m1_high, y + 0.16))
        c.via(x, y, "m1", "m3")
    ring_box = (x0 - 0.45 - 0.29, y0 - RING_CLEAR - 0.29, row.box[2] + 0.45 + 0.29, row.box[3] + RING_CLEAR + 0.29)
    ring(c, *ring_box, "n")
    well = (ring_box[0] - 0.18, ring_box[1] - 0.18, ring_box[2] + 0.18, ring_box[3] + 0.18)
    c.rect("nwell", *well)
    middle = y0 + size["w"] / 2
    c.rect("m1", x_source, middle - 0.15, ring_box[2], middle + 0.15)
    return well


def resistor_bank(c, unit, x_body, y_first):
    """The preamplifier's res_high_po units side by side (each lying along x), a dummy at each end.

    From the bottom: dummy, the loads as ABBA (RL2, RL4, RL3, RL1), the cascode bias string (RV6 up to RV1), dummy.
    Outputs and the loads' vss ends are on the east heads, the loads' midpoints on the west. Returns the centres and
    the heads' x.
    """
    size = SIZES["preamp_unit"]
    loads, string = SIZES["load_units"], SIZES["bias_units"]
    assert loads == 2 and string % 2 == 0
    count = 2 * loads + string + 2
    centres = [y_first + k * (size["w"] + 0.4) for k in range(count)]
    for y in centres:
        c.place(unit, x_body, y, rotation=270)
    res_implants(c, x_body - RES_HEAD, centres[0] - size["w"] / 2, x_body + size["l"] + RES_HEAD, centres[-1] + size["w"] / 2)
    x_west, x_east = x_body - RES_HEAD / 2, x_body + size["l"] + RES_HEAD / 2

    def join(a, b, x):
        c.rect("m1", x - RES_HEAD / 2 + 0.03, centres[a] - size["w"] / 2, x + RES_HEAD / 2 - 0.03, centres[b] + size["w"] / 2)

    # dummies shorted end to end; the bottom dummy and the loads' vss ends joined on the east
    for k in (0, count - 1):
        c.rect("m1", x_west, centres[k] - size["w"] / 2 + 0.03, x_east, centres[k] + size["w"] / 2 - 0.03)
    join(0, 2, x_east)

    # midpoints on metal 2 straps of one length, nl1 joining units 1 and 4, nl2 units 2 and 3
    for x, ends in ((x_west - 0.4, (1, 4)), (x_west + 0.4, (2, 3))):
        c.rect("m2", x - 0.2, centres[1] - 0.3, x + 0.2, centres[4] + 0.3)
        for k in ends:
            c.via(x, centres[k], "m1", "m2")

    # bias string: vb on the west head of its top unit, vss on the west head of its bottom unit
    first = 2 * loads + 1
    for k in range(first, first + string - 1):
        join(k, k + 1, x_east if (k - first) % 2 == 0 else x_west)
    return Drawn(centres=centres, west=x_west, east=x_east, outp=3, outn=4, vb=first + string - 1,
               vss_west=[0, first, count - 1])
# StrongARM, NOR latch and output buffer: a p row over a channel of metal 2 tracks over an n row, the StrongARM and latch
# mirror images about column MIRROR. vss shields keep each net of a differential pair between equal neighbours. x1 and
# x2 share one track, each on its own side of the axis. sq and sqb change tracks at the axis ("a|b" is a track that a
# takes west of the axis and b east of it), so that each lies as near x1 as the other does to x2.
MIRROR = 18.5
TRACKS = ["shield", "pp", "shield", "pn", "shield", "x1 x2", "shield", "sq|sqb", "shield", "sqb|sq", "shield", "clk", "clkb",
          "shield", "lq", "lb", "lqb", "out"]
# metal 2 buses over the StrongARM's p devices, heights above the row's base: x1 and x2 between two ts buses, so that
# each has ts on one side and its partner on the other
BUSES = {"ts": (0.45, 2.55), "x1": (1.15,), "x2": (1.85,)}


def logic_devices():
    """Each logic device: (row, x of its first strip in um, size, gates, strips, strip pitch, gate bars' columns).

    Columns count in GRID from the row's origin (the n row's lie half a pitch over), and a strip whose net has a track
    must sit on one. The StrongARM and the latch are mirror images about column MIRROR, with each net in the place of
    its partner (x1 and x2, sq and sqb, lq and lb, p1 and p2): the pair as two islands, A B and B A, with dummy poly
    at their ends, the n devices as one island, x1 vss sqb vss sq vss x2, the latch's halves on either side and the
    tail switch's two fingers beyond them. The clock inverter shares the west finger's diffusion, and the output
    buffer sits at the east end.

    The pair's islands stand a column apart. Side by side, the inner x2 strips faced each other across one dummy while
    the outer x1 strips faced open well, and x1 carried 0.15 fF more to vdd.
    """
    pair, tail = SIZES["sa_pair"], SIZES["sa_tail"]
    assert pair["fingers"] == 2 and tail["fingers"] == 2 and SIZES["sa_clock_p"] == {"w": tail["w"], "l": tail["l"]}
    assert SIZES["sa_reset"] == SIZES["sa_cross_n"]
    pitch = pair["l"] + SD
    return [
        ("p", 1 * GRID, tail, ["clk", "clkb"], ["clkb", "vdd", "ts"], GRID, {"clk": 0, "clkb": 4}),
        ("p", 7 * GRID, SIZES["latch_p"], ["lb", "sqb"], ["lq", "p1", "vdd"], GRID, {"lb": 6, "sqb": 10}),
        ("p", 13 * GRID, SIZES["sa_cross_p"], ["sq"], ["sqb", "x1"], GRID, {"sq": 12}),
        ("p", 15.5 * GRID, pair, ["pp", "pn"], ["x1", "ts", "x2"], pitch, {"pp": 16, "pn": 17}),
        ("p", 21.5 * GRID - 2 * pitch, pair, ["pn", "pp"], ["x2", "ts", "x1"], pitch, {"pn": 20, "pp": 21}),
        ("p", 23 * GRID, SIZES["sa_cross_p"], ["sqb"], ["x2", "sq"], GRID, {"sqb": 25}),
        ("p", 28 * GRID, SIZES["latch_p"], ["sq", "lq"], ["vdd", "p2", "lb"], GRID, {"sq": 27, "lq": 31}),
        ("p", 34 * GRID, tail, ["clkb"], ["ts", "vdd"], GRID, {"clkb": 33}),
        ("p", 37 * GRID, SIZES["buffer_p"], ["lq"], ["vdd", "lqb"], GRID, {"lq": 36}),
        ("p", 40 * GRID, SIZES["driver_p"], ["lqb"], ["vdd", "out"], GRID, {"lqb": 39}),
        ("n", 1.5 * GRID, SIZES["sa_clock_n"], ["clk"], ["clkb", "vss"], GRID, {"clk": 0}),
        ("n", 6.5 * GRID, SIZES["latch_n"], ["lb", "sqb"], ["lq", "vss", "lq"], GRID, {"lb": 5, "sqb": 10}),
        ("n", 15.5 * GRID, SIZES["sa_reset"], ["clkb", "clkb", "sq", "sqb", "clkb", "clkb"],
         ["x1", "vss", "sqb", "vss", "sq", "vss", "x2"], GRID, {"clkb": (14, 22), "sq": 16, "sqb": 20}),
        ("n", 28.5 * GRID, SIZES["latch_n"], ["sq", "lq"], ["lb", "vss", "lb"], GRID, {"sq": 26, "lq": 31}),
        ("n", 37.5 * GRID, SIZES["buffer_n"], ["lq"], ["vss", "lqb"], GRID, {"lq": 36}),
        ("n", 40.5 * GRID, SIZES["driver_n"], ["lqb"], ["vss", "out"], GRID, {"lqb": 39}),
    ]


def logic(c, x0, y_rail):
    """The logic rows from x0, the vdd rail's centre at y_rail. Returns the tracks' centres and the rails."""
    devices = logic_devices()
    tallest_p = max(size["w"] for kind, _, size, *_ in devices if kind == "p")
    tallest_n = max(size["w"] for kind, _, size, *_ in devices if kind == "n")
    y_p = y_rail - 0.7 - tallest_p
    track, east = {}, {}
    for k, nets in enumerate(TRACKS):
        for net in nets.split():
            if net != "shield":
                west_net, _, east_net = net.partition("|")
                track[west_net] = east[east_net or west_net] = y_p - 1.0 - k * TRACK
    axis = x0 + MIRROR * GRID
    shields = [y_p - 1.0 - k * TRACK for k, net in enumerate(TRACKS) if net == "shield"]
    y_n = y_p - 1.0 - len(TRACKS) * TRACK
    y_vss = y_n - tallest_n - 0.7
    columns = []                      # (x, net, y where the column starts)
    bus_ends = {}
    pair_rows = []

    for kind, x_first, size, gates, strips, pitch, jogs in devices:
        offset = 0.0 if kind == "p" else GRID / 2
        y0 = y_p if kind == "p" else y_n - size["w"]
        heads = "bottom" if kind == "p" else "top"
        # the n island's clock gates take their bar on the far side, under the drains' columns
        far = {"clkb"} if kind == "n" and len(gates) > 2 else set()
        sides = {heads: [net for net in gates if net not in far], ("top" if kind == "p" else "bottom"): far}
        row = mos_row(c, x0 + x_first - SD / 2, y0, "pfet" if kind == "p" else "nfet", size["w"], size["l"], gates, strips,
                      pitch=pitch, top=sides.get("top", ()), bottom=sides.get("bottom", ()))
        if "pp" in gates:
            pair_rows.append(row)
        supply = "vdd" if kind == "p" else "vss"
        for x, net in zip(row.xs, strips):
            if net == supply:
                reach = y_rail if kind == "p" else y_vss
                c.rect("m1", x - 0.13, min(reach, row.m1_low), x + 0.13, max(reach, row.m1_high))
            if kind == "p" and net in BUSES:
                for height in BUSES[net]:
                    c.via(x, y_p + height, "m1", "m2")
                bus_ends.setdefault(net, []).append(x)
            # the pair's strips reach x1 and x2 through the buses only
            if net in track and "pp" not in gates:
                column = (x - x0 - offset) / GRID
                assert abs(column - round(column)) < 1e-6, f"a {net} strip is off its column grid"
                columns.append((x, net, row.m1_low if kind == "p" else row.m1_high))
        for net, reach in jogs.items():
            side = heads if (heads, net) in row.bars else ("top" if heads == "bottom" else "bottom")
            left, bottom, right, top = row.bars[(side, net)]
            for column in reach if isinstance(reach, tuple) else (reach,):
                x = x0 + offset + column * GRID
                left, right = min(left, x - 0.165), max(right, x + 0.165)
                c.rect("mcon", x - 0.085, (bottom + top) / 2 - 0.085, x + 0.085, (bottom + top) / 2 + 0.085)
                columns.append((x, net, (bottom + top) / 2 + (0.145 if kind == "p" else -0.145)))
            c.rect("li", left, bottom, right, top)

    # the StrongARM pair's dummy poly at both ends of each island, tied up to the vdd rail
    pair = SIZES["sa_pair"]
    level = y_p + pair["w"] + 0.35
    for x in {round(edge, 3) for row in pair_rows for edge in (row.box[0] - 0.075 - pair["l"] / 2, row.box[2] + 0.075 + pair["l"] / 2)}:
        c.rect("poly", x - pair["l"] / 2, y_p - ENDCAP, x + pair["l"] / 2, level + CONTACT + 0.08)
        c.rect("licon", x - CONTACT / 2, level, x + CONTACT / 2, level + CONTACT)
        c.rect("npc", x - 0.185, level - 0.1, x + 0.185, level + CONTACT + 0.1)
        c.rect("li", x - 0.125, level - 0.08, x + 0.125, y_rail)

    # buses over the StrongARM's p devices: x1 and x2 over one span, ts from one tail finger to the other
    span = (min(bus_ends["x1"] + bus_ends["x2"]), max(bus_ends["x1"] + bus_ends["x2"]))
    bus_ends["x1"] += span
    bus_ends["x2"] += span
    for net, xs in bus_ends.items():
        for height in BUSES[net]:
            c.rect("m2", min(xs) - 0.13, y_p + height - 0.2, max(xs) + 0.13, y_p + height + 0.2)

    # metal 1 columns into the channel, metal 2 tracks along it
    extent = {}
    for x, net, start in columns:
        y = track[net] if x < axis else east[net]
        c.rect("m1", x - 0.13, min(start, y - 0.16), x + 0.13, max(start, y + 0.16))
        c.via(x, y, "m1", "m2")
        extent.setdefault(net, []).append(x)

    # vss columns between the StrongARM's x1 and x2 columns and the pair's jogs. pp's jogs lie nearer the x columns than
    # pn's, and without these pp carried 0.045 fF more to x1 and x2 together than pn did.
    guards = [x0 + column * GRID for column in (15, 2 * MIRROR - 15)]
    for x in guards:
        c.rect("m1", x - 0.13, shields[2] - 0.16, x + 0.13, y_p - 0.3)
        for y in shields[:3]:
            c.via(x, y, "m1", "m2")
    taken = sorted({(round(x, 3), net) for x, net, _ in columns} | {(round(x, 3), "vss") for x in guards})
    clashes = [(a, b) for a, b in zip(taken, taken[1:]) if b[0] - a[0] < 0.4]
    assert not clashes, f"logic columns collide: {clashes}"

    # rails: n taps (vdd) over the p row, p taps (vss) under the n row
    x_right = max(x for x, *_ in columns) + 1.0
    for y, kind in ((y_rail, "n"), (y_vss, "p")):
        c.rect("tap", x0 - 1.5, y - 0.145, x_right, y + 0.145)
        c.rect("nsdm" if kind == "n" else "psdm", x0 - 1.625, y - 0.27, x_right + 0.125, y + 0.27)
        c.rect("li", x0 - 1.5, y - 0.145, x_right, y + 0.145)
        c.rect("m1", x0 - 1.5, y - 0.3, x_right, y + 0.3)
        c.cuts("licon", x0 - 1.3, y - 0.085, x_right - 0.2, y + 0.085, CONTACT, 0.34)
        c.cuts("mcon", x0 - 1.3, y - 0.085, x_right - 0.2, y + 0.085, 0.17, 0.34)
    c.rect("nwell", x0 - 1.8, y_p - 0.6, x_right + 0.3, y_rail + 0.33)

    # shields: from the first column to the last, down to the vss rail at the left end
    x_shield = x0 - 1.3
    for y in shields:
        c.rect("m2", x_shield - 0.13, y - 0.16, x_right - 0.6, y + 0.16)
        c.via(x_shield, y, "m1", "m2")
    c.rect("m1", x_shield - 0.13, y_vss, x_shield + 0.13, shields[0] + 0.16)
    return Drawn(track=track, east=east, axis=axis, extent=extent, y_vss=y_vss, y_rail=y_rail, right=x_right)


def track_line(c, logic_row, net, x_from, x_to):
    """A metal 2 track; one that changes tracks at the axis steps down on metal 1 from the upper track, or up on metal 3
    from the lower one, passing over the other's step."""
    west, east, axis = logic_row.track[net], logic_row.east[net], logic_row.axis
    if west == east:
        c.rect("m2", x_from, west - 0.16, x_to, west + 0.16)
        return
    assert x_from < axis - 1.0 and x_to > axis + 1.0
    if west > east:
        c.rect("m2", x_from, west - 0.16, axis, west + 0.16)
        c.rect("m2", axis, east - 0.16, x_to, east + 0.16)
        c.rect("m1", axis - 0.13, east, axis + 0.13, west)
        for y in (west, east):
            c.via(axis, y, "m1", "m2")
    else:
        step = 0.6
        c.rect("m2", x_from, west - 0.16, axis - step, west + 0.16)
        c.rect("m2", axis + step, east - 0.16, x_to, east + 0.16)
        c.rect("m3", axis - step - 0.15, west, axis - step + 0.15, east + 0.15)
        c.rect("m3", axis - step - 0.15, east - 0.15, axis + step + 0.15, east + 0.15)
        c.via(axis - step, west, "m2", "m3")
        c.via(axis + step, east, "m2", "m3")




def comparator(layout, variant, load_unit):
    """One comparator cell, origin at the lower left corner of its guard ring. Its points say where to connect."""
    c = Canvas(layout, "fujim_cmp_" + variant)
    unit = SIZES["preamp_unit"]

    # resistors along the bottom, the preamplifier over their west part
    bank = resistor_bank(c, load_unit, 0.29 + RING_CLEAR + RES_HEAD, 0.29 + RING_CLEAR + unit["w"] / 2)
    y_bank = bank.centres[-1] + unit["w"] / 2
    pre = preamp(c, 5.5, y_bank + 1.8 + RING_CLEAR + 0.29, variant)
    spans = pre.spans
    # output verticals 2.9 um clear of the cascodes. At 0.9 um, outn ran along the d2 cascode and took 0.15 fF more
    # from d2 than outp took from d1.
    x_outn, x_outp = pre.cascode_right + 2.9, pre.cascode_right + 4.9

    # logic beside the cascodes, its vdd rail in line with the preamplifier's ring
    y_rail = pre.ring[3] - 0.145
    logic_x = x_outp + 3.7
    lg = logic(c, logic_x, y_rail)
    c.rect("m1", pre.ring[2] - 0.29, y_rail - 0.3, logic_x - 1.5, y_rail + 0.3)

    # cascode drains to the output verticals, both pads of one length: outn's runs on under outp's vertical
    for net, x in (("outn", x_outn), ("outp", x_outp)):
        y = pre.points[net]
        c.rect("m2", pre.cascode_right - 1.0, y - 1.0, x_outp + 0.25, y + 1.0)
        c.via(x, y, "m2", "m3", height=1.6)

    # outputs east to the loads under the logic, two lines of nearly one length kept apart; the clamps sit between
    y_outn = pre.ring[1] + 2.5
    y_outp = y_outn + 2.6
    levels = {"outn": y_outn, "outp": y_outp}
    x_down = {"outn": bank.east - 0.7, "outp": bank.east + 0.7}
    for net, x in (("outn", x_outn), ("outp", x_outp)):
        y, unit_y = levels[net], bank.centres[getattr(bank, net)]
        c.rect("m3", x - 0.25, y - 0.25, x_down[net] + 0.25, y + 0.25)
        c.rect("m3", x_down[net] - 0.25, unit_y - 0.25, x_down[net] + 0.25, y + 0.25)
        c.via(x_down[net], unit_y, "m1", "m3")
    x_clamp = x_outp + 2.0
    for drain, source in (("outn", "outp"), ("outp", "outn")):
        well = clamp_cell(c, x_clamp, y_outn + 0.3, drain, source, levels)
        x_clamp = well[2] + 1.27 + 0.18 + 0.29 + 0.45
    assert well[2] + 1.0 < x_down["outn"], "the clamps reach the loads' heads"

    # cascode bias west under the preamplifier to the top of its string
    y_vb = pre.ring[1] - 0.8
    x_vb = bank.west
    c.rect("m3", x_vb - 0.25, y_vb - 0.25, pre.east["vb"] + 0.25, y_vb + 0.25)
    c.rect("m3", x_vb - 0.25, bank.centres[bank.vb] - 0.25, x_vb + 0.25, y_vb + 0.25)
    c.via(x_vb, bank.centres[bank.vb], "m1", "m3")
    spans["vb"].append(y_vb)
    for net, x in [*pre.left.items(), *pre.east.items()]:
        c.rect("m3", x - 0.25, min(spans[net]) - 0.25, x + 0.25, max(spans[net]) + 0.25)

    # output verticals up to the StrongARM's input tracks, which both start at outn's
    tracks = {}
    for net, x, y, track in (("outn", x_outn, y_outn, "pn"), ("outp", x_outp, y_outp, "pp")):
        c.via(x, lg.track[track], "m2", "m3")
        c.rect("m3", x - 0.25, y - 0.25, x + 0.25, lg.track[track] + 0.25)
        tracks[track] = [x_outn - 0.25, max(lg.extent[track]) + 0.2]

    # ring: p taps (vss) round the whole comparator; the resistors' vss heads and the logic's vss rail to it
    right = lg.right + 3.0
    top = y_rail + 1.2
    assert right > bank.east + RES_HEAD + RING_CLEAR
    ring(c, 0.0, 0.0, right, top, "p")
    for k in bank.vss_west:
        c.rect("m1", 0.0, bank.centres[k] - 0.4, bank.west, bank.centres[k] + 0.4)
    c.rect("m1", bank.east - 0.6, 0.0, bank.east + 0.6, bank.centres[0])
    c.rect("m1", lg.right - 0.6, 0.0, lg.right, lg.y_vss)

    # logic tracks that leave the cell: the clock and the output, each to a metal 3 pad on the east
    for net, x in (("clk", lg.right + 0.6), ("out", lg.right + 1.6)):
        track_line(c, lg, net, min(lg.extent[net]) - 0.2, x + 0.25)
        c.via(x, lg.track[net], "m2", "m3")
    for net, xs in lg.extent.items():
        if net not in ("pp", "pn", "clk", "out"):
            tracks[net] = [min(xs) - 0.2, max(xs) + 0.2]

    # each differential pair of tracks drawn to one length, the shorter one lengthened at its east end
    for a, b in (("pp", "pn"), ("x1", "x2"), ("sq", "sqb")):
        length = max(tracks[a][1] - tracks[a][0], tracks[b][1] - tracks[b][0])
        for net in (a, b):
            tracks[net][1] = tracks[net][0] + length

    # pp and pn come in from the west and run on east to column 33, the mirror image of the west tail finger's jog, so
    # that every column of the StrongARM and the latch crosses them as its mirror image does
    for net in ("pp", "pn"):
        tracks[net][1] = max(tracks[net][1], logic_x + (2 * MIRROR - 4) * GRID)
    for net, (west, east) in tracks.items():
        track_line(c, lg, net, west, east)

    c.points = {
        "inp": (pre.left["inp"], max(spans["inp"])), "inn": (pre.left["inn"], max(spans["inn"])),
        "ib": (pre.left["ib"], max(spans["ib"])), "clk": (lg.right + 0.6, lg.track["clk"]),
        "out": (lg.right + 1.6, lg.track["out"]), "vdd": (pre.ring[0] + 1.5, pre.ring[1] + 0.145), "vss": (0.145, 3.0),
    }
    # both input pairs' gate nets, named as in the netlist for the centroid check
    for net in ("inp", "inn"):
        c.label("m3", net, *c.points[net])
    for net in ("pp", "pn"):
        c.label("m2", net, sum(tracks[net]) / 2, lg.track[net])
    c.size = (right, top)
    return c

# Ladder and tap capacitors

def ladder(layout):
    """The ladder's units side by side (each lying along x), a dummy at each end, in a p tap ring (vss).

    Unit k (from 1, counted from vss) has node k on its right head if k is odd, on its left head if even.
    Returns the cell with the points of its taps, vss and vref.
    """
    size, count = SIZES["ladder_unit"], SIZES["ladder_units"]
    c = Canvas(layout, "fujim_ladder")
    unit = res_unit(layout, "ladder_unit", size["w"], size["l"])
    pitch = size["w"] + 0.4
    x_body = 0.29 + RING_CLEAR + RES_HEAD
    y_first = 0.29 + RING_CLEAR + size["w"] / 2
    x_left, x_right = x_body - RES_HEAD / 2, x_body + size["l"] + RES_HEAD / 2
    centres = [y_first + k * pitch for k in range(count + 2)]
    for y in centres:
        c.place(unit, x_body, y, rotation=270)
    res_implants(c, x_body - RES_HEAD, centres[0] - size["w"] / 2, x_body + size["l"] + RES_HEAD, centres[-1] + size["w"] / 2)

    # series chain: node k joins units k and k+1 on the right for odd k, on the left for even k
    def join(k, x):
        c.rect("m1", x - RES_HEAD / 2 + 0.03, centres[k] - size["w"] / 2, x + RES_HEAD / 2 - 0.03, centres[k + 1] + size["w"] / 2)

    for k in range(1, count):
        join(k, x_right if k % 2 else x_left)
    join(0, x_left)                                  # dummy below unit 1: vss
    join(count, x_left if count % 2 == 0 else x_right)  # dummy above the last unit: vref
    for k in (0, count + 1):                          # each dummy shorted end to end
        c.rect("m1", x_left, centres[k] - size["w"] / 2 + 0.03, x_right, centres[k] + size["w"] / 2 - 0.03)

    width = x_body + size["l"] + RES_HEAD + RING_CLEAR + 0.29
    height = centres[-1] + size["w"] / 2 + RING_CLEAR + 0.29
    ring(c, 0.0, 0.0, width, height, "p")
    c.rect("m1", 0.0, centres[0] - 0.4, x_left, centres[0] + 0.4)     # vss end to the ring

    def node(k):
        return (x_right if k % 2 else x_left), (centres[k] + centres[k + 1]) / 2

    c.points = {net: node(k) for net, k in SIZES["ladder_taps"].items()}
    c.points["vref"] = node(count)
    c.points["vss"] = (width - 0.145, height / 2)
    c.size = (width, height)
    return c




# Top cell

def core(layout):
    """fujim_core: cmp_hi mirrored on the west and cmp_lo on the east, their inputs facing a column of metal 4 lanes
    between them; the ladder and the tap capacitors over them."""
    top = Canvas(layout, "fujim_core")
    unit = SIZES["preamp_unit"]
    load_unit = res_unit(layout, "preamp_unit", unit["w"], unit["l"])
    hi, lo, lad = comparator(layout, "hi", load_unit), comparator(layout, "lo", load_unit), ladder(layout)
    tap, vcm = SIZES["tap_cap"], SIZES["vcm_cap"]
    tap_cap = mim_unit(layout, "tap_cap_unit", tap["w"], tap["l"])
    vcm_cap = mim_unit(layout, "vcm_cap_unit", vcm["w"], vcm["l"])

    # lanes between the comparators; at each pin height the two sides reach lanes that do not overlap
    x_hi = hi.size[0]
    names = ["vrp", "ib_hi", "atb", "vdd", "vss", "ib_lo", "vrn"]
    lane = {net: x_hi + 1.5 + 1.5 * k for k, net in enumerate(names)}
    x_lo = lane[names[-1]] + 1.5
    top.place(hi, x_hi, 0.0, rotation=180, mirror=True)
    top.place(lo, x_lo, 0.0)
    cells = {"hi": (hi, lambda x, y: (x_hi - x, y), x_hi + 0.5), "lo": (lo, lambda x, y: (x_lo + x, y), x_lo - 0.5)}
    lane_width = {"vdd": 1.0, "vss": 1.0}
    reach = {net: [0.0] for net in lane}
    reach["vrn"], reach["vrp"] = [], []

    wiring = {"hi": {"inp": "atb", "inn": "vrp", "ib": "ib_hi", "vdd": "vdd", "vss": "vss"},
              "lo": {"inp": "vrn", "inn": "atb", "ib": "ib_lo", "vdd": "vdd", "vss": "vss"}}
    for side, pins in wiring.items():
        comp, place, x_edge = cells[side]
        for pin, net in pins.items():
            x, y = place(*comp.points[pin])
            if pin == "vss":
                top.via(x, y, "m1", "m3")
                top.rect("m3", min(x, lane[net]) - 0.25, y - 0.25, max(x, lane[net]) + 0.25, y + 0.25)
                top.via(lane[net], y, "m3", "m4")
                reach[net].append(y)
                continue
            # metal 4 over the comparator, metal 3 beyond it
            top.via(x, y, "m1" if pin == "vdd" else "m3", "m4")
            top.rect("m4", min(x, x_edge) - 0.25, y - 0.25, max(x, x_edge) + 0.25, y + 0.25)
            top.via(x_edge, y, "m3", "m4")
            top.rect("m3", min(x_edge, lane[net]) - 0.25, y - 0.25, max(x_edge, lane[net]) + 0.25, y + 0.25)
            top.via(lane[net], y, "m3", "m4")
            reach[net].append(y)

    # clock: metal 4 down from each comparator's pad, metal 3 along the bottom between them
    y_clk = 0.6
    ends = []
    for side in ("hi", "lo"):
        comp, place, _ = cells[side]
        x, y = place(*comp.points["clk"])
        top.via(x, y, "m3", "m4")
        top.rect("m4", x - 0.25, y_clk - 0.25, x + 0.25, y + 0.25)
        top.via(x, y_clk, "m3", "m4")
        ends.append(x)
        x, y = place(*comp.points["out"])
        top.via(x, y, "m3", "m4")
        top.rect("m4", x - 0.25, 0.0, x + 0.25, y + 0.25)
        top.label("m4", side, x, 0.3)
    top.rect("m3", min(ends) - 0.25, y_clk - 0.25, max(ends) + 0.25, y_clk + 0.25)
    top.label("m3", "clk", lane["vss"], y_clk)

    # ladder over cmp_hi against the lanes, the vcm capacitor west of it, vrp's and vrn's over cmp_lo
    y_caps = max(hi.size[1], lo.size[1]) + 3.0
    x_ladder = x_hi - lad.size[0]
    top.place(lad, x_ladder, y_caps)
    x_vcm = x_ladder - 2.0 - vcm["w"]
    top.place(vcm_cap, x_vcm, y_caps + 0.5)
    x_vrp = x_lo + 0.5
    x_vrn = x_vrp + tap["w"] + 2.0
    for x in (x_vrp, x_vrn):
        top.place(tap_cap, x, y_caps + 0.5)

    def at(name):
        x, y = lad.points[name]
        return x_ladder + x, y_caps + y

    # vrp: metal 4 from its tap east over the lanes to its capacitor
    x, y = at("vrp")
    top.via(x, y, "m1", "m4")
    top.rect("m4", x - 0.25, y - 0.25, x_vrp + 0.6, y + 0.25)
    reach["vrp"].append(y)

    # vrn: metal 3 from its tap under the vrp lane to its own; its capacitor is fed from below, under vrp's
    x, y = at("vrn")
    top.via(x, y, "m1", "m3")
    top.rect("m3", x - 0.25, y - 0.25, lane["vrn"] + 0.25, y + 0.25)
    top.via(lane["vrn"], y, "m3", "m4")
    reach["vrn"].append(y)
    y_gap = y_caps - 1.5
    x_feed = x_vrn + tap["w"] / 2
    top.rect("m4", lane["vrn"] - 0.25, y_gap - 0.25, x_feed + 0.25, y_gap + 0.25)
    top.rect("m4", x_feed - 0.25, y_gap - 0.25, x_feed + 0.25, y_caps + 1.5)
    reach["vrn"].append(y_gap)

    # vcm west to its capacitor; vref labelled at its tap
    x, y = at("vcm")
    top.via(x, y, "m1", "m4")
    top.rect("m4", x_vcm + vcm["w"] - 0.5, y - 0.25, x + 0.25, y + 0.25)
    top.label("m4", "vcm", x, y)
    x, y = at("vref")
    top.via(x, y, "m1", "m4")
    top.label("m4", "vref", x, y)

    # vss: one metal 3 strip under the capacitors' bottom plates and the ladder's ring, fed from its lane
    y_strip = y_caps - 2.4
    top.rect("m3", x_vcm - 0.5, y_strip, x_vrn + tap["w"] + 0.5, y_caps + 0.1)
    top.rect("m3", x_vrp + tap["w"], y_caps, x_vrn, y_caps + tap["l"] + 1.0)
    top.via(x_ladder + lad.size[0] / 2, y_caps + 0.145, "m1", "m3")
    top.via(lane["vss"], y_strip + 0.5, "m3", "m4")
    reach["vss"].append(y_strip + 0.5)

    for net, x in lane.items():
        half = lane_width.get(net, 0.5) / 2
        top.rect("m4", x - half, min(reach[net]) - 0.25, x + half, max(reach[net]) + 0.25)
        if min(reach[net]) == 0.0:
            top.label("m4", net, x, 0.3)
    extent = top.cell.dbbox()
    top.rect("boundary", extent.left, extent.bottom, extent.right, extent.top)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.output))


if __name__ == "__main__":
    main()
