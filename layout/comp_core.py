import os

import pya

out = globals().get("out") or "build/layout/comp_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comp_core")
layers = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0),
          "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0)}
labels = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(*layers[layer])).insert(box)


def hwire(layer, y, x1, x2, width=0.29):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.2):
    rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via12(x, y):
    square("via1", x, y, 0.19)
    square("m1", x, y, 0.29)
    square("m2", x, y, 0.29)


def via13(x, y):
    via12(x, y)
    square("m2", x, y, 0.4)
    square("via2", x, y, 0.19)
    square("m3", x, y, 0.29)


def label(layer, text, x, y):
    top.shapes(layout.layer(*labels[layer])).insert(pya.Text(text, nm(x), nm(y)))


def region(cell, trans, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layers[layer]))).merged().transformed(trans)


class Device:
    """A kit PCell placed with its active area centred on x and starting at y."""

    def __init__(self, kind, w, l, ng, x, y, mirror=False):
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
        box = pya.Region(cell.begin_shapes_rec(layout.layer(*layers["activ"]))).bbox()
        if mirror:
            trans = pya.Trans(pya.Trans.M90, nm(x) + box.width() // 2, nm(y))
        else:
            trans = pya.Trans(pya.Trans.R0, nm(x) - box.width() // 2, nm(y))
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        self.bottom = y
        self.top = y + box.height() / 1000
        self.strips = sorted(shape.bbox().center().x / 1000 for shape in region(cell, trans, "m1").each())
        self.fingers = sorted((shape.bbox().left / 1000, shape.bbox().right / 1000)
                              for shape in region(cell, trans, "poly").each())

    def gate(self, side, x=None):
        """Poly bar over the fingers' ends and one contact, at x (default: the middle)."""
        left, right = self.fingers[0][0], self.fingers[-1][1]
        x = (left + right) / 2 if x is None else x
        if side == "top":
            y1, y2, y = self.top + 0.18, self.top + 0.55, self.top + 0.40
        else:
            y1, y2, y = self.bottom - 0.55, self.bottom - 0.18, self.bottom - 0.40
        rect("poly", min(left, x - 0.15), y1, max(right, x + 0.15), y2)
        square("cont", x, y, 0.16)
        square("m1", x, y, 0.26)
        return x, y


def tap(kind, w, l, x, y):
    cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l})
    box = pya.Region(cell.begin_shapes_rec(layout.layer(*layers["activ"]))).bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x) - box.width() // 2, nm(y))))
    metal = region(cell, pya.Trans(nm(x) - box.width() // 2, nm(y)), "m1").bbox()
    return metal.bottom / 1000, metal.top / 1000


# vertical places
pair_y = 0.0          # input pair actives 0 to 6
inp_y, inn_y = 7.2, 7.8
mirror_y = 9.2        # mirror actives 9.2 to 13.2
tail_bar = (-1.0, -0.6)
pair_latm_y, pair_latn_y = 2.5, 3.5
nmos_y = -5.0         # latch row actives from -5.0
vss_y, lat_y = nmos_y + 2.6, nmos_y + 3.3
cross_n_y, cross_m_y = nmos_y - 1.2, nmos_y - 1.9
jump_y = (nmos_y - 0.6, nmos_y - 2.5)
rst_y, stb_y = nmos_y - 3.5, nmos_y - 4.2   # far below the cross-coupling tracks
gate_p_y, gate_n_y = -10.8, -11.4
pmos_top = -12.5
out_y = pmos_top - 0.5
vdd_top = (13.63, 14.57)       # the ntaps' metal
vdd_bottom = (pmos_top - 3.67, pmos_top - 2.73)

# horizontal places
lat_x = 8.9           # latm and latn verticals
tail_x = 9.6          # tail verticals from the mirror
vdd_x = 10.4          # supply straps
out_x = 4.655         # outp and outn verticals

# mirror 1:2, diode between the tail units
xm3a = Device("pmos", "4u", "1u", "1", -2.28, mirror_y)
xm13 = Device("pmos", "4u", "1u", "1", 0.0, mirror_y)
xm3b = Device("pmos", "4u", "1u", "1", 2.28, mirror_y, mirror=True)
gx, gy = xm13.gate("bottom")
rect("poly", xm3a.fingers[0][0], mirror_y - 0.55, xm3b.fingers[-1][1], mirror_y - 0.18)
ibc_strip = xm13.strips[1]
vwire("m1", ibc_strip, gy - 0.13, mirror_y + 0.5, 0.16)
rect("m1", gx, gy - 0.13, ibc_strip, gy + 0.13)
label("m1", "IBC", gx, gy)
for source in (xm3a.strips[0], xm13.strips[0], xm3b.strips[1]):
    vwire("m1", source, mirror_y + 3.5, vdd_top[0] + 0.1, 0.16)
for drain, side in ((xm3a.strips[1], -1), (xm3b.strips[0], 1)):
    via12(drain, mirror_y + 2.0)
    hwire("m2", mirror_y + 2.0, drain, side * tail_x)
    vwire("m2", side * tail_x, mirror_y + 2.0, sum(tail_bar) / 2, 0.29)
    via12(side * tail_x, sum(tail_bar) / 2)
tap("ntap1", "6u", "1u", 0.0, vdd_top[0] - 0.03)
rect("psd", -3.3, mirror_y - 0.3, 3.3, mirror_y + 4.3)
rect("m1", -vdd_x - 0.15, vdd_top[0], vdd_x + 0.15, vdd_top[1])
rect("nwell", -3.5, mirror_y - 0.31, 3.5, vdd_top[1] + 0.27)
label("m1", "VDD", 0.0, sum(vdd_top) / 2)

# input pair A B B A with a dummy at each end; the pair's well is its tail
units = {}
for name, x, gate_net in (("xm1a", -3.99, "INP"), ("xm2a", -1.33, "INN"),
                          ("xm2b", 1.33, "INN"), ("xm1b", 3.99, "INP")):
    unit = Device("pmos", "12u", "0.5u", "2", x, pair_y)
    units[name] = unit
    gx, gy = unit.gate("top")
    track = inp_y if gate_net == "INP" else inn_y
    vwire("m1", gx, gy, track)
    via12(gx, track)
    for source in (unit.strips[0], unit.strips[2]):
        vwire("m1", source, tail_bar[0] + 0.1, pair_y + 0.5, 0.16)
    via12(unit.strips[1], pair_latm_y if name.startswith("xm1") else pair_latn_y)
hwire("m2", inp_y, -3.99, 3.99)
hwire("m2", inn_y, -1.33, 1.33)
label("m2", "INP", 0.0, inp_y)
label("m2", "INN", 0.0, inn_y)
for x in (-6.21, 6.21):
    dummy = Device("pmos", "6u", "0.5u", "1", x, pair_y)
    for strip in dummy.strips:
        vwire("m1", strip, tail_bar[0] + 0.1, pair_y + 0.5, 0.16)
    finger = dummy.fingers[0]
    rect("poly", finger[0], -0.95, finger[1], -0.18)
    square("cont", x, -0.8, 0.16)
rect("m1", -tail_x - 0.15, tail_bar[0], tail_x + 0.15, tail_bar[1])
for x in (-7.9, 7.9):
    low, high = tap("ntap1", "1u", "6u", x, pair_y)
    rect("m1", x - 0.42, tail_bar[0], x + 0.42, low + 0.5)
rect("nwell", -8.64, -0.31, 8.64, 6.31)
rect("psd", -6.98, -0.3, 6.98, 6.3)
hwire("m2", pair_latm_y, -lat_x, units["xm1b"].strips[1])
hwire("m2", pair_latn_y, -units["xm1b"].strips[1], lat_x)

# nmos latch row: strobe, reset, latch, reset, latch, reset, strobe about the axis
xm12 = Device("nmos", "1u", "0.13u", "1", 0.0, nmos_y)
rows = {}
for side in (-1, 1):
    rows[side] = {
        "latch": Device("nmos", "2u", "0.5u", "1", side * 1.6, nmos_y, mirror=side > 0),
        "reset": Device("nmos", "1u", "0.13u", "1", side * 3.0, nmos_y, mirror=side > 0),
        "strobe": Device("nmos", "2u", "0.13u", "1", side * 4.4, nmos_y, mirror=side > 0),
    }


def outer(device, side):
    return device.strips[0] if side < 0 else device.strips[-1]


def inner(device, side):
    return device.strips[-1] if side < 0 else device.strips[0]


for side in (-1, 1):
    row = rows[side]
    lat = [xm12.strips[0] if side < 0 else xm12.strips[1], inner(row["latch"], side),
           outer(row["reset"], side), inner(row["strobe"], side)]
    for strip in lat:
        vwire("m1", strip, nmos_y + 0.5, lat_y, 0.16)
        via12(strip, lat_y)
    hwire("m2", lat_y, side * lat_x, lat[0])
    vwire("m2", side * lat_x, pair_latn_y, cross_m_y, 0.29)
    for strip in (outer(row["latch"], side), inner(row["reset"], side)):
        vwire("m1", strip, nmos_y + 0.5, vss_y, 0.16)
        via12(strip, vss_y)
    low, high = tap("ptap1", "0.78u", "0.78u", side * 6.0, nmos_y)
    vwire("m1", side * 6.0, high - 0.1, vss_y)
    via12(side * 6.0, vss_y)
    # cross-coupled gates: latn to the left latch, latm to the right
    gx, gy = row["latch"].gate("bottom")
    cross = cross_n_y if side < 0 else cross_m_y
    vwire("m1", gx, gy, cross_m_y)
    via12(gx, cross)
    hwire("m2", cross, gx, -side * lat_x)
    gx, gy = row["reset"].gate("bottom")
    vwire("m1", gx, gy, rst_y)
    via13(gx, rst_y)
    gx, gy = row["strobe"].gate("bottom", side * 4.0)
    vwire("m1", gx, gy, stb_y)
    via13(gx, stb_y)
    # strobe drain to the output, over the cross-coupling tracks in metal1
    drain = outer(row["strobe"], side)
    via12(drain, nmos_y + 1.0)
    vwire("m2", drain, nmos_y + 1.0, jump_y[0], 0.29)
    via12(drain, jump_y[0])
    vwire("m1", drain, jump_y[0], jump_y[1])
    via12(drain, jump_y[1])
    vwire("m2", drain, jump_y[1], out_y, 0.29)
gx, gy = xm12.gate("bottom")
vwire("m1", gx, gy, rst_y)
via13(gx, rst_y)
hwire("m2", vss_y, -6.0, 6.0)
hwire("m3", rst_y, -3.0, 3.0)
hwire("m3", stb_y, -4.0, 4.0)
label("m2", "VSS", 0.0, vss_y)
label("m3", "RST", 0.0, rst_y)
label("m3", "STB", 0.0, stb_y)

# pmos latch and precharge about the axis
for side in (-1, 1):
    latch = Device("pmos", "2u", "0.13u", "1", side * 1.2, pmos_top - 2.0, mirror=side > 0)
    precharge = Device("pmos", "1u", "0.13u", "1", side * 3.2, pmos_top - 1.0, mirror=side > 0)
    for device in (latch, precharge):
        vwire("m1", outer(device, side), vdd_bottom[1] - 0.1, device.bottom + 0.5, 0.16)
        via12(inner(device, side), out_y)
    hwire("m2", out_y, side * out_x, inner(latch, side))
    gx, gy = precharge.gate("top")
    vwire("m1", gx, gy, stb_y)
    via13(gx, stb_y)
    # cross-coupled gates: outp to the left latch, outn to the right
    gx, gy = latch.gate("top")
    cross = gate_p_y if side < 0 else gate_n_y
    vwire("m1", gx, gy, gate_p_y)
    via12(gx, cross)
    hwire("m2", cross, gx, -side * out_x)
    label("m2", "OUTN" if side < 0 else "OUTP", side * 2.0, out_y)
tap("ntap1", "8u", "1u", 0.0, vdd_bottom[0] - 0.03)
rect("m1", -vdd_x - 0.15, vdd_bottom[0], vdd_x + 0.15, vdd_bottom[1])
rect("nwell", -4.24, vdd_bottom[0] - 0.27, 4.24, pmos_top + 0.31)

# supply straps joining the two rails
for side in (-1, 1):
    vwire("m2", side * vdd_x, sum(vdd_bottom) / 2, sum(vdd_top) / 2, 0.29)
    via12(side * vdd_x, sum(vdd_bottom) / 2)
    via12(side * vdd_x, sum(vdd_top) / 2)

top.flatten(-1, True)
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
box = top.bbox()
print(f"comp_core {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um to {out}")
