import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

PAD = 0.8          # metal pad around a 2x2 via array
TRACK = 1.4        # channel track pitch, also the least spacing of two risers
RISER = 0.8


def below(y):
    return pya.DTrans(pya.DTrans.M0, pya.DVector(0, y))


def mirrored(x):
    return pya.DTrans(pya.DTrans.M90, pya.DVector(x, 0))


def shifted(x, y=0.0):
    return pya.DTrans(x, y)


def fits(cell, width, slot):
    if width > slot:
        raise RuntimeError(f"{cell}: a half of {width:.2f} um does not fit its {slot} um slot")


def label(cell, layout, text, x, y, metal="Metal2"):
    cell.shapes(layout.layer(*TEXTS[metal])).insert(pya.DText(text, pya.DTrans(x, y)))


def labels_of(cell, layout, metal="Metal2"):
    """{text: (x, y)} of the labels drawn in the cell itself."""
    found = {}
    for shape in cell.shapes(layout.layer(*TEXTS[metal])).each():
        if shape.is_text():
            found[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
    return found


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.frame = pya.DTrans()
        self.taps = []
        self.pcells = {}
        self.row = "upper"
        self.links = []
        self.direct = set()
        self.pins = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(shape.transformed(self.frame))

    def place(self, device, x, y):
        trans = self.frame * pya.DTrans(x, y)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))

    def device(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def pcell(self, kind, params, x, y):
        device = self.device(kind, params)
        self.place(device, x, y)
        return device

    def shapes_of(self, device, name):
        index = self.layout.layer(*LAYERS[name])
        boxes = {it.shape().dbox.transformed(it.dtrans()) for it in device.begin_shapes_rec(index)
                 if not it.shape().is_text()}
        return sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top))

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
        point = self.frame * pya.DPoint(x, y)
        if net in self.direct:
            # nets wired by hand on the upper metals stop on Metal4 and stay out of the channels
            self.stack(layer, "Metal4", x, y)
            self.pins.append((net, point.x, point.y))
            return
        self.stack(layer, "Metal3", x, y)
        self.taps.append((net, point.x, point.y, self.row))

    def pin(self, net, nearest=None):
        """The pins of a direct net in the cell's frame, or the one nearest a point."""
        found = [(x, y) for name, x, y in self.pins if name == net]
        if not found:
            raise RuntimeError(f"{self.cell.name}: direct net {net} has no pin")
        if nearest is None:
            return found
        return min(found, key=lambda p: abs(p[0] - nearest[0]) + abs(p[1] - nearest[1]))

    def wire(self, name, points, width=0.4):
        """A path of boxes through points given in the cell's frame."""
        saved, self.frame = self.frame, pya.DTrans()
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        self.frame = saved

    # devices, drawn in the local frame with the channel below

    def mos(self, kind, nets, w, l, ng, x, y, s=None, d=None, g=None, strap=False):
        drain, gate, source = nets
        device = self.pcell(kind, {"w": w, "l": l, "ng": ng}, x, y)
        strips = [b.moved(x, y) for b in self.shapes_of(device, "Metal1")]
        fingers = [b.moved(x, y) for b in self.shapes_of(device, "GatPoly")]
        top = strips[0].top
        left, right = strips[0].left, strips[-1].right
        d = (left + right) / 2 if d is None else d
        s = min(left - 0.8, d - TRACK) if s is None else s
        g = max(right + 0.8, d + TRACK) if g is None else g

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

    def nmos(self, nets, w, l, ng, x, y, **where):
        return self.mos("nmos", nets, w, l, ng, x, y, **where)

    def pmos(self, nets, w, l, ng, x, y, bulk="vdd"):
        # the well tie is a strip above the gate strap over the whole width, tapped at its left end
        device = self.device("pmos", {"w": w, "l": l, "ng": ng})
        well = self.shapes_of(device, "NWell")[0].moved(x + 3.2, y)
        top = max(b.top for b in self.shapes_of(device, "Activ")) + y
        end = self.mos("pmos", nets, w, l, ng, x + 3.2, y)
        right = well.right - 0.31
        self.box("Activ", x, top + 1.4, right, top + 1.9)
        self.box("Metal1", x, top + 1.35, right, top + 1.95)
        count = int((right - x - 0.41) // 0.7) + 1
        for i in range(count):
            cx = x + 0.25 + i * 0.7
            self.box("Cont", cx - 0.08, top + 1.57, cx + 0.08, top + 1.73)
        self.box("Metal1", x + 0.1, top + 1.35, x + 0.9, top + 2.05)
        self.tap(bulk, x + 0.5, top + 1.65, "Metal1")
        self.box("NWell", x - 0.3, well.bottom, well.right, top + 2.2)
        return end

    def rppd(self, nets, w, l, x, y, bends=0):
        params = {"w": w, "l": l} if not bends else {"w": w, "l": l, "b": str(bends)}
        device = self.pcell("rppd", params, x, y + 0.61)
        pads = [p.moved(x, y + 0.61) for p in self.shapes_of(device, "Metal1")]
        low, high = pads[0], pads[-1]
        a = low.left - 0.6
        b = high.right + 0.6
        self.box("Metal1", min(low.left, a - 0.4), low.top, max(low.right, a + 0.4), low.top - 1.1)
        self.tap(nets[0], a, low.top - 0.7, "Metal1")
        if bends % 2:
            # an odd number of bends brings both heads to the bottom
            self.box("Metal1", min(high.left, b - 0.4), high.top, max(high.right, b + 0.4), high.top - 1.1)
            self.tap(nets[1], b, high.top - 0.7, "Metal1")
        else:
            self.box("Metal1", min(high.left, b - 0.4), high.bottom, max(high.right, b + 0.4), high.bottom + 1.1)
            self.tap(nets[1], b, high.bottom + 0.7, "Metal1")
        return max(high.right, b + 0.4, a + 0.4) + 0.8

    def cmim(self, nets, w, l, x, y, above=False):
        top_plate, bottom_plate = nets
        lift = 4.0
        device = self.pcell("cmim", {"w": w, "l": l}, x, y + lift)
        plate = self.shapes_of(device, "Metal5")[0].moved(x, y + lift)
        xb = plate.left + 1.0
        xt = max(plate.right - 2.2, xb + 1.6)
        if above:
            self.box("Metal5", xb - 0.4, plate.top, xb + 0.4, plate.top + 1.6)
            self.tap(bottom_plate, xb, plate.top + 1.2, "Metal5")
        else:
            self.box("Metal5", xb - 0.4, plate.bottom - 1.6, xb + 0.4, plate.bottom)
            self.tap(bottom_plate, xb, plate.bottom - 1.2, "Metal5")
        # the pcell draws the top plate inside the mim on some sizes (9.75u, 28u), so the tab
        # is run up to the drawn plate and not to the mim edge
        cover = self.shapes_of(device, "TopMetal1")[0].moved(x, y + lift)
        self.box("TopMetal1", xt - 0.82, y + 0.18, xt + 0.82, cover.bottom + 0.5)
        if cover.width() < 3.3:
            # on a small mim the tab would leave a notch under TM1.a, so it takes in the whole plate
            self.box("TopMetal1", min(cover.left, xt - 0.82), cover.top - 1.7, max(cover.right, xt + 0.82), cover.top)
        self.tap(top_plate, xt, y + 1.0, "TopMetal1")
        return max(plate.right, xt + 0.82) + 1.0

    def ptap(self, net, x, y):
        device = self.pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
        body = self.shapes_of(device, "Activ")[0].moved(x, y)
        self.tap(net, body.center().x, body.center().y, "Metal1")
        return body.right + 1.0

    def inverter(self, nets, x, y):
        output, data, high, low = nets
        if not self.layout.has_cell("sg13g2_inv_1"):
            kit = pya.Layout()
            kit.read(STDCELLS)
            self.layout.create_cell("sg13g2_inv_1").copy_tree(kit.cell("sg13g2_inv_1"))
        origin = x + 3.4
        self.place(self.layout.cell("sg13g2_inv_1"), origin, y)
        self.box("Metal1", x, y - 0.22, origin + 0.1, y + 0.22)
        self.tap(low, x + 0.4, y, "Metal1")
        self.box("Metal1", x + 1.8, y + 1.52, origin + 0.6, y + 1.85)
        self.tap(data, x + 1.8, y + 1.685, "Metal1")
        self.box("Metal1", origin + 0.855, y + 1.5, origin + 2.6, y + 1.9)
        self.tap(output, origin + 2.6, y + 1.7, "Metal1")
        self.box("Metal1", origin + 1.3, y + 3.56, origin + 4.4, y + 4.0)
        self.tap(high, origin + 4.0, y + 3.78, "Metal1")
        return origin + 4.4 + 0.8

    def edge(self, net, x, y, row):
        """A riser from the track of net to (x, y) in the cell's own frame, where the level above takes it on."""
        saved, self.frame, self.row = self.frame, pya.DTrans(), row
        self.tap(net, x, y, "Metal3")
        self.frame = saved

    def link(self, net, x):
        """Joins the two tracks of net at x, in place of the shared riser at the far end."""
        self.links.append((net, x))

    # channels

    def route(self, channels, ports, exits=None):
        exits = exits or {}
        tracks = {}
        for name, (y_top, order) in channels.items():
            for i, slot in enumerate(order):
                for net in (slot if isinstance(slot, tuple) else (slot,)):
                    tracks[name, net] = y_top - i * TRACK
        risers = []
        for net, x, y, row in self.taps:
            yt = tracks[row, net]
            risers.append((net, x, min(y, yt), max(y, yt), yt))
        box = self.cell.dbbox()
        right = max(max(x for _, x, _, _, _ in risers) + 2.0, box.right + 1.0)
        upper = [net for row, net in tracks if row == "upper"]
        linked = {net for net, _ in self.links}
        shared = [net for net in upper if ("lower", net) in tracks and net not in linked]
        for net, x in self.links:
            y0, y1 = tracks["lower", net], tracks["upper", net]
            risers.append((net, x, y0, y1, y0))
            risers.append((net, x, y0, y1, y1))
        for i, net in enumerate(shared):
            y0, y1 = tracks["lower", net], tracks["upper", net]
            risers.append((net, right + i * TRACK, y0, y1, y0))
            risers.append((net, right + i * TRACK, y0, y1, y1))
        for i, (net, x, y0, y1, _) in enumerate(risers):
            for other, xo, yo0, yo1, _ in risers[i + 1:]:
                if other != net and abs(x - xo) < TRACK - 0.01 and y0 < yo1 + 1.0 and yo0 < y1 + 1.0:
                    raise RuntimeError(f"{self.cell.name}: risers of {net} and {other} clash near x = {x:.2f}")
        edges = {"left": min(box.left, min(x for _, x, _, _, _ in risers)) - 1.0,
                 "right": right + len(shared) * TRACK + 1.0}

        saved, self.frame = self.frame, pya.DTrans()
        for net, x, y0, y1, yt in risers:
            self.box("Metal3", x - RISER / 2, y0 - RISER / 2, x + RISER / 2, y1 + RISER / 2)
            self.stack("Metal2", "Metal3", x, yt)
        labelled = set()
        spans = {}
        for (row, net), yt in sorted(tracks.items(), key=lambda item: item[0] not in exits):
            xs = [x for n, x, _, _, y in risers if n == net and y == yt]
            if not xs:
                raise RuntimeError(f"{self.cell.name}: net {net} has no tap in the {row} channel")
            x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
            end = exits.get((row, net))
            if end:
                x0, x1 = min(x0, edges[end]), max(x1, edges[end])
            for other, (o0, o1, oy) in spans.items():
                if oy == yt and x0 < o1 + 1.0 and o0 < x1 + 1.0:
                    raise RuntimeError(f"{self.cell.name}: tracks of {net} and {other[1]} overlap")
            spans[row, net] = (x0, x1, yt)
            self.box("Metal2", x0, yt - PAD / 2, x1, yt + PAD / 2)
            if net in ports and net not in labelled:
                labelled.add(net)
                at = x1 - 0.4 if end == "right" else x0 + 0.4
                label(self.cell, self.layout, net, at, yt)
        self.frame = saved
        missing = set(ports) - labelled
        if missing:
            raise RuntimeError(f"{self.cell.name}: ports {sorted(missing)} have no track")


def bridge(sheet, runs, x_from, x_to):
    """M2 from x_from at each run's first height, an M3 jog, and M2 on to x_to at its second height."""
    step = TRACK if x_to > x_from else -TRACK
    columns = abs(x_to - x_from) // TRACK - 1
    if len(runs) > columns:
        raise RuntimeError(f"{sheet.cell.name}: {len(runs)} jogs do not fit {abs(x_to - x_from):.1f} um")

    # a run whose first height meets another's second height must turn before it
    after = {net: {other for other, _, y_to in runs if other != net and abs(y_from - y_to) < TRACK - 0.01}
             for net, y_from, _ in runs}
    order, left = [], sorted(runs, key=lambda run: -run[1])
    while left:
        ready = [run for run in left if not any(run[0] in after[other] for other, _, _ in left)]
        if not ready:
            raise RuntimeError(f"{sheet.cell.name}: no order of the jogs avoids a short")
        order.append(ready[0])
        left.remove(ready[0])
    for i, (net, y_from, y_to) in enumerate(order):
        x = x_from + step * (i + 1)
        sheet.box("Metal2", x_from, y_from - PAD / 2, x, y_from + PAD / 2)
        sheet.box("Metal2", x, y_to - PAD / 2, x_to, y_to + PAD / 2)
        sheet.box("Metal3", x - RISER / 2, min(y_from, y_to) - RISER / 2, x + RISER / 2, max(y_from, y_to) + RISER / 2)
        sheet.stack("Metal2", "Metal3", x, y_from)
        sheet.stack("Metal2", "Metal3", x, y_to)
