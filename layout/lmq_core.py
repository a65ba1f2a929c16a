import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUT = "build/layout"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

PAD = 0.8          # metal pad around a 2x2 via array
TRACK = 1.4        # channel track pitch, also the least spacing of two risers
RISER = 0.8


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.frame = pya.DTrans()
        self.taps = []
        self.pcells = {}
        self.row = "upper"

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(shape.transformed(self.frame))

    def pcell(self, kind, params, x, y):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        device = self.pcells[key]
        trans = self.frame * pya.DTrans(x, y)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return device

    def shapes_of(self, device, name):
        index = self.layout.layer(*LAYERS[name])
        boxes = [it.shape().dbox.transformed(it.dtrans()) for it in device.begin_shapes_rec(index)
                 if not it.shape().is_text()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def vias(self, name, x, y):
        if name == "TopVia1":
            self.box(name, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            return
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                self.box(name, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)

    def stack(self, bottom, top, x, y):
        low, high = sorted((METALS.index(bottom), METALS.index(top)))
        for level in range(low, high + 1):
            half = 0.82 if METALS[level] == "TopMetal1" else PAD / 2
            self.box(METALS[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.vias(VIAS[level], x, y)

    def tap(self, net, x, y, layer):
        self.stack(layer, "Metal3", x, y)
        point = self.frame * pya.DPoint(x, y)
        self.taps.append((net, point.x, point.y, self.row))

    # devices, drawn in the local frame with the channel below

    def nmos(self, nets, w, l, ng, x, y, s=None, d=None, g=None, strap=False):
        drain, gate, source = nets
        device = self.pcell("nmos", {"w": w, "l": l, "ng": ng}, x, y)
        strips = [b.moved(x, y) for b in self.shapes_of(device, "Metal1")]
        fingers = [b.moved(x, y) for b in self.shapes_of(device, "GatPoly")]
        top = strips[0].top
        left, right = strips[0].left, strips[-1].right
        s = left - 0.8 if s is None else s
        d = (left + right) / 2 if d is None else d
        g = right + 0.8 if g is None else g

        first, last = fingers[0].center().x, fingers[-1].center().x
        self.box("GatPoly", first - 0.16, top + 0.1, last + 0.16, top + 0.6)
        for finger in fingers:
            cx = finger.center().x
            self.box("Cont", cx - 0.08, top + 0.3, cx + 0.08, top + 0.46)
        self.box("Metal1", min(first - 0.16, g - 0.4), top + 0.25, max(last + 0.16, g + 0.4), top + 1.05)
        self.tap(gate, g, top + 0.65, "Metal1")

        for strip in strips[0::2]:
            self.box("Metal1", strip.left, y - 0.2, strip.right, strip.bottom)
        self.box("Metal1", min(left, s - 0.4), y - 1.0, max(right, s + 0.4), y - 0.2)
        if strap:
            # the source bus doubles as the substrate tie, which keeps long units within LU.b
            self.pcell("ptap1", {"w": f"{right - left:.2f}u", "l": "0.55u"}, left, y - 0.9)
        else:
            self.tap(source, s, y - 0.6, "Metal1")

        middle = (strips[0].bottom + top) / 2
        rows = [middle - 0.205, middle + 0.205] if top - strips[0].bottom >= 1.2 else [middle]
        for strip in strips[1::2]:
            cx = strip.center().x
            self.box("Metal1", cx - 0.105, strip.bottom, cx + 0.105, strip.top)
            for cy in rows:
                self.box("Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        odd = strips[1::2]
        self.box("Metal2", min(odd[0].center().x - 0.2, d - 0.4), middle - 0.4,
                 max(odd[-1].center().x + 0.2, d + 0.4), middle + 0.4)
        self.tap(drain, d, middle, "Metal2")
        return max(right, g + 0.4, s + 0.4) + 0.8

    def rppd(self, nets, w, l, x, y):
        device = self.pcell("rppd", {"w": w, "l": l}, x, y + 0.61)
        pads = [p.moved(x, y + 0.61) for p in self.shapes_of(device, "Metal1")]
        low, high = pads[0], pads[-1]
        a = low.left - 0.6
        b = high.right + 0.6
        self.box("Metal1", min(low.left, a - 0.4), low.top, max(low.right, a + 0.4), low.top - 1.1)
        self.tap(nets[0], a, low.top - 0.7, "Metal1")
        self.box("Metal1", min(high.left, b - 0.4), high.bottom, max(high.right, b + 0.4), high.bottom + 1.1)
        self.tap(nets[1], b, high.bottom + 0.7, "Metal1")
        return max(high.right, b + 0.4, a + 0.4) + 0.8

    def cmim(self, nets, w, l, x, y):
        top_plate, bottom_plate = nets
        lift = 4.0
        device = self.pcell("cmim", {"w": w, "l": l}, x, y + lift)
        plate = self.shapes_of(device, "Metal5")[0].moved(x, y + lift)
        xb = plate.left + 1.0
        xt = plate.right - 2.2
        self.box("Metal5", xb - 0.4, plate.bottom - 1.6, xb + 0.4, plate.bottom)
        self.tap(bottom_plate, xb, plate.bottom - 1.2, "Metal5")
        # the pcell draws the top plate inside the mim on some sizes (9.75u, 28u), so the tab
        # is run up to the drawn plate and not to the mim edge
        cover = self.shapes_of(device, "TopMetal1")[0].moved(x, y + lift)
        self.box("TopMetal1", xt - 0.82, y + 0.18, xt + 0.82, cover.bottom + 0.5)
        self.tap(top_plate, xt, y + 1.0, "TopMetal1")
        return plate.right + 1.0

    def ptap(self, net, x, y):
        device = self.pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
        body = self.shapes_of(device, "Activ")[0].moved(x, y)
        self.tap(net, body.center().x, body.center().y, "Metal1")
        return body.right + 1.0

    # channels

    def route(self, channels, ports):
        tracks = {}
        for name, (y_top, order) in channels.items():
            for i, net in enumerate(order):
                tracks[name, net] = y_top - i * TRACK
        risers = []
        for net, x, y, row in self.taps:
            yt = tracks[row, net]
            risers.append((net, x, min(y, yt), max(y, yt), yt))
        right = max(x for _, x, _, _, _ in risers) + 2.0
        shared = [net for net in channels["upper"][1] if net in channels["lower"][1]]
        for i, net in enumerate(shared):
            y0, y1 = tracks["lower", net], tracks["upper", net]
            risers.append((net, right + i * TRACK, y0, y1, y0))
            risers.append((net, right + i * TRACK, y0, y1, y1))
        for i, (net, x, y0, y1, _) in enumerate(risers):
            for other, xo, yo0, yo1, _ in risers[i + 1:]:
                if other != net and abs(x - xo) < TRACK - 0.01 and y0 < yo1 + 1.0 and yo0 < y1 + 1.0:
                    raise RuntimeError(f"{self.cell.name}: risers of {net} and {other} clash near x = {x:.2f}")

        saved, self.frame = self.frame, pya.DTrans()
        for net, x, y0, y1, yt in risers:
            self.box("Metal3", x - RISER / 2, y0 - RISER / 2, x + RISER / 2, y1 + RISER / 2)
            self.stack("Metal2", "Metal3", x, yt)
        labelled = set()
        for (row, net), yt in tracks.items():
            xs = [x for n, x, _, _, y in risers if n == net and y == yt]
            if not xs:
                raise RuntimeError(f"{self.cell.name}: net {net} has no tap in the {row} channel")
            x0 = min(xs) - PAD / 2
            self.box("Metal2", x0, yt - PAD / 2, max(xs) + PAD / 2, yt + PAD / 2)
            if net in ports and net not in labelled:
                labelled.add(net)
                text = pya.DText(net, pya.DTrans(x0 + 0.4, yt))
                self.cell.shapes(self.layout.layer(10, 25)).insert(text)
        self.frame = saved
        missing = set(ports) - labelled
        if missing:
            raise RuntimeError(f"{self.cell.name}: ports {sorted(missing)} have no track")


def below(y):
    return pya.DTrans(pya.DTrans.M0, pya.DVector(0, y))


def mirrored(x):
    return pya.DTrans(pya.DTrans.M90, pya.DVector(x, 0))


def fits(cell, width, slot):
    if width > slot:
        raise RuntimeError(f"{cell}: a half of {width:.2f} um does not fit its {slot} um slot")


# filter

def draw_ppf(layout):
    sheet = Sheet(layout, "lmq_ppf")
    ports = ["lo_p", "lo_n", "ip", "in", "qp", "qn", "vtune", "vss"]
    upper = ["vss", "lo_p", "ip", "gip", "qp", "gqp", "cm", "vtune", "gdum"]
    lower = ["gdum", "vtune", "cm", "gqn", "qn", "gin", "in", "lo_n", "vss"]
    gap = 2.0

    def i_branch(x, lo, out, gate):
        x = sheet.cmim((out, "cm"), "9.75u", "9.75u", x, 0.0) + gap
        x = sheet.rppd((lo, out), "2u", "5.4u", x, 0.0) + gap
        x = sheet.nmos((out, gate, lo), "46u", "0.13u", "10", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.rppd(("vtune", gate), "0.5u", "10.8u", x, 0.0) + gap
        return sheet.nmos((out, "gdum", out), "23u", "0.13u", "4", x, 0.0)

    def q_branch(x, lo, out, gate):
        x = sheet.cmim((out, lo), "10u", "10u", x, 0.0) + gap
        x = sheet.rppd((out, "cm"), "2u", "5.4u", x, 0.0) + gap
        x = sheet.nmos((out, gate, "cm"), "46u", "0.13u", "10", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        return sheet.rppd(("vtune", gate), "0.5u", "10.8u", x, 0.0)

    # cross-quad: i+ and q+ above the channel, q- and i- below it, each pair mirrored on the axis
    i_width, q_width = 42.0, 36.0
    sheet.frame = pya.DTrans(-i_width, 0.0)
    fits("lmq_ppf", i_branch(0.0, "lo_p", "ip", "gip"), i_width)
    sheet.frame = mirrored(q_width)
    fits("lmq_ppf", q_branch(0.0, "lo_p", "qp", "gqp"), q_width)

    channel = -2.0
    split = channel - len(upper) * TRACK - 0.6
    bottom = split - (len(lower) - 1) * TRACK - 3.0
    sheet.row = "lower"
    sheet.frame = below(bottom) * pya.DTrans(-q_width, 0.0)
    q_branch(0.0, "lo_n", "qn", "gqn")
    sheet.frame = below(bottom) * mirrored(i_width)
    i_branch(0.0, "lo_n", "in", "gin")

    # common mode and the shared dummy gate at the outer ends, the two lo taps point-symmetric
    sheet.frame = below(bottom) * mirrored(-q_width - 2.0)
    sheet.rppd(("lo_n", "cm"), "0.5u", "19u", 0.0, 0.0)
    sheet.row = "upper"
    sheet.frame = pya.DTrans(q_width + 2.0, 0.0)
    x = sheet.rppd(("lo_p", "cm"), "0.5u", "19u", 0.0, 0.0) + gap
    x = sheet.rppd(("vtune", "gdum"), "0.5u", "5.4u", x, 0.0) + gap
    x = sheet.ptap("vss", x, 0.0) + gap
    sheet.cmim(("vss", "cm"), "28u", "28u", x, 0.0)

    sheet.route({"upper": (channel, upper), "lower": (split, lower)}, ports)
    return sheet.cell


# buffer

def draw_cml(layout):
    sheet = Sheet(layout, "lmq_cml")
    ports = ["inp", "inn", "outp", "outn", "nbias", "vdd", "vss"]
    upper = ["vss", "inp", "inn", "gp", "gn", "vbin", "an", "ap", "s1p", "s1n", "vdd", "outp", "outn", "t2"]
    lower = ["t2", "s1n", "s1p", "vdd", "vbin", "vss", "rdb1", "rdb2", "nbias", "g1", "g2"]
    gap = 2.0

    def half(x, inp, gate, near, source, out):
        x = sheet.cmim((inp, gate), "18u", "18u", x, 0.0) + gap
        x = sheet.rppd((gate, "vbin"), "0.5u", "9.6u", x, 0.0) + gap
        x = sheet.rppd(("vdd", near), "3u", "2.9u", x, 0.0) + gap
        x = sheet.rppd(("vdd", out), "4u", "4.8u", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.nmos(("vss", "vss", "vss"), "6u", "0.13u", "2", x, 0.0) + gap
        x = sheet.nmos((out, near, "t2"), "30u", "0.13u", "10", x, 0.0) + gap
        return sheet.nmos((near, gate, source), "28u", "0.13u", "14", x, 0.0)

    # signal path, mirrored on the axis, the input pair innermost
    half_width = 70.0
    sheet.frame = pya.DTrans(-half_width, 0.0)
    fits("lmq_cml", half(0.0, "inp", "gp", "an", "s1p", "outp"), half_width)
    sheet.frame = mirrored(half_width)
    half(0.0, "inn", "gn", "ap", "s1n", "outn")

    channel = -2.0
    split = channel - len(upper) * TRACK - 0.6
    bottom = split - (len(lower) - 1) * TRACK - 3.0
    sheet.row = "lower"

    # tails in units of 40 fingers, two columns, vss strap on the outer edge
    # xm1tp and xm1tn are 7 units each and xm2t is 15, split 8 and 7, so lvs sees them merged in parallel
    unit = 56.6
    pitch = 4.8
    columns = [(pya.DTrans(-unit - 1.0, 0.0), [("s1p", "g1")] * 7 + [("t2", "g2")] * 8),
               (mirrored(unit + 1.0), [("s1n", "g1")] * 7 + [("t2", "g2")] * 7)]
    for frame, units in columns:
        sheet.frame = below(bottom) * frame
        for level, (drain, gate) in enumerate(units):
            d = 3.0 + 2.8 * level
            sheet.nmos((drain, gate, "vss"), "80u", "1u", "40", 0.0, level * pitch,
                       s=-1.1, d=d, g=d + 1.4, strap=True)
        depth = (len(units) - 1) * pitch
        sheet.box("Metal1", -1.5, -1.0, -0.7, depth - 0.2)
        sheet.tap("vss", -1.1, -0.6, "Metal1")

    # input bias and first tail gate, left of the tails
    sheet.frame = below(bottom) * pya.DTrans(-unit - 61.0, 0.0)
    # xrdb is three 29u bars in series, which lvs merges back into one 87u resistor
    x = sheet.cmim(("vbin", "vss"), "20u", "20u", 0.0, 0.0) + gap
    x = sheet.rppd(("vbin", "rdb1"), "0.5u", "29u", x, 0.0) + gap
    x = sheet.rppd(("rdb1", "rdb2"), "0.5u", "29u", x, 0.0) + gap
    x = sheet.rppd(("rdb2", "vss"), "0.5u", "29u", x, 0.0) + gap
    x = sheet.rppd(("vdd", "vbin"), "0.5u", "29u", x, 0.0) + gap
    x = sheet.rppd(("nbias", "g1"), "0.5u", "19u", x, 0.0) + gap
    fits("lmq_cml", sheet.cmim(("g1", "vss"), "10u", "10u", x, 0.0), 58.0)

    # degeneration and second tail gate, right of the tails
    sheet.frame = below(bottom) * pya.DTrans(unit + 5.0, 0.0)
    x = sheet.rppd(("s1p", "s1n"), "2u", "2.1u", 0.0, 0.0) + gap
    x = sheet.cmim(("s1p", "s1n"), "11u", "11u", x, 0.0) + gap
    x = sheet.rppd(("nbias", "g2"), "0.5u", "19u", x, 0.0) + gap
    sheet.cmim(("g2", "vss"), "10u", "10u", x, 0.0)

    sheet.route({"upper": (channel, upper), "lower": (split, lower)}, ports)
    return sheet.cell


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_ppf, draw_cml):
        cell = draw(layout)
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(OUT, cell.name + ".gds"), options)


main()
