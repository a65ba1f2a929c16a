import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya
from sheet import TRACK, Sheet, below, bridge, fits, label, labels_of, mirrored, shifted

OUT = "build/layout"
BUFFER_SHIFT = 0.0
PINS = {}


def pack(sheet, row, exits=()):
    """Tracks for one channel, nets whose spans do not meet sharing one."""
    spans = {}
    for net, x, _, tap_row in sheet.taps:
        if tap_row == row:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    other = {net for net, _, _, tap_row in sheet.taps if tap_row != row}
    linked = {}
    for net, x in sheet.links:
        linked.setdefault(net, []).append(x)
    for net in spans:
        if net in linked:
            low, high = spans[net]
            spans[net] = (min(low, *linked[net]), max(high, *linked[net]))
        elif net in other:
            spans[net] = (spans[net][0], float("inf"))
        if (row, net) in exits:
            spans[net] = (-float("inf"), spans[net][1]) if exits[row, net] == "left" else (spans[net][0], float("inf"))
    slots = []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        for slot in slots:
            if spans[slot[-1]][1] + 2.0 < spans[net][0]:
                slot.append(net)
                break
        else:
            slots.append([net])
    return [tuple(slot) for slot in slots]


# filter

def draw_ppf(layout):
    sheet = Sheet(layout, "lmq_ppf")
    ports = ["lo_p", "lo_n", "ip", "in", "qp", "qn", "vtune", "vss"]
    # the outputs' tracks keep clear of lo and cm, whose coupling adds to the tuning nmos's bridge
    upper = ["lo_p", "vss", ("ip", "qp"), ("gip", "gqp"), "cm", "vtune", "gdum"]
    lower = ["lo_n", "gdum", "vtune", "cm", ("gqn", "gin"), "in", "qn", "vss"]
    gap = 2.0
    axis = 4.0

    # both branches keep one order from the axis out, so each tuning nmos faces its mirror image
    def i_branch(lo, out, gate):
        x = sheet.rppd(("vtune", gate), "0.5u", "10.8u", 3.0, 0.0) + gap
        x = sheet.nmos((out, gate, lo), "46u", "0.13u", "10", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.rppd((lo, out), "2u", "5.4u", x, 0.0) + gap
        x = sheet.cmim((out, "cm"), "9.75u", "9.75u", x, 0.0) + gap
        x = sheet.nmos((out, "gdum", out), "23u", "0.13u", "4", x, 0.0) + gap
        return sheet.ptap("vss", x, 0.0) + gap

    def q_branch(lo, out, gate):
        x = sheet.rppd(("vtune", gate), "0.5u", "10.8u", 3.0, 0.0) + gap
        x = sheet.nmos((out, gate, "cm"), "46u", "0.13u", "10", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.rppd((out, "cm"), "2u", "5.4u", x, 0.0) + gap
        return sheet.cmim((out, lo), "10u", "10u", x, 0.0) + gap

    # cross-quad: i+ and q+ above the channels, q- and i- below, each pair mirrored on the axis
    sheet.frame = mirrored(-axis)
    x = i_branch("lo_p", "ip", "gip")
    sheet.rppd(("vtune", "gdum"), "0.5u", "5.4u", x, 0.0)
    sheet.frame = shifted(axis)
    x = q_branch("lo_p", "qp", "gqp")
    sheet.rppd(("lo_p", "cm"), "0.5u", "19u", x, 0.0)

    channel = -2.0
    split = channel - len(upper) * TRACK - 0.6
    bottom = split - (len(lower) - 1) * TRACK - 3.0
    sheet.row = "lower"
    sheet.frame = below(bottom) * mirrored(-axis)
    x = q_branch("lo_n", "qn", "gqn")
    sheet.rppd(("lo_n", "cm"), "0.5u", "19u", x, 0.0)
    sheet.frame = below(bottom) * shifted(axis)
    x = i_branch("lo_n", "in", "gin")
    sheet.cmim(("vss", "cm"), "28u", "28u", x, 0.0)

    # outputs and ground leave through the axis at the bottom edge
    edge = sheet.cell.dbbox().bottom - 1.0
    for net, x, row in (("ip", -2.8, "upper"), ("qp", 2.8, "upper"), ("in", -1.4, "lower"),
                        ("qn", 1.4, "lower"), ("vss", -4.2, "upper"), ("vss", 4.2, "upper")):
        sheet.edge(net, x, edge, row)

    sheet.route({"upper": (channel, upper), "lower": (split, lower)}, ports)
    return sheet.cell


# buffer

def draw_cml(layout):
    sheet = Sheet(layout, "lmq_cml")
    sheet.direct = {"inp", "inn", "outp", "outn"}
    ports = ["nbias", "vdd", "vss"]
    upper = ["vss", "gp", "gn", "vbin", "an", "ap", "s1p", "s1n", "vdd", "t2"]
    lower = ["t2", "s1n", "s1p", "vdd", "vbin", "vss", "rdb1", "rdb2", "nbias", "g1", "g2"]
    gap = 2.0

    # the coupling mim keeps its bottom plate on the input, away from the gate, and takes
    # the filter output on a tab above the plate
    def half(x, inp, gate, near, source, out):
        x = sheet.cmim((gate, inp), "18u", "18u", x, 0.0, above=True) + gap
        x = sheet.rppd((gate, "vbin"), "0.5u", "9.6u", x, 0.0) + gap
        x = sheet.rppd(("vdd", near), "3u", "2.9u", x, 0.0) + gap
        x = sheet.rppd(("vdd", out), "4u", "4.8u", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.nmos(("vss", "vss", "vss"), "6u", "0.13u", "2", x, 0.0) + gap
        mark = len(sheet.taps)
        x = sheet.nmos((out, near, "t2"), "30u", "0.13u", "10", x, 0.0) + gap
        end = sheet.nmos((near, gate, source), "28u", "0.13u", "14", x, 0.0)

        # the output drops between the driver's gate tap and the pair's source tap, where no
        # tail riser runs below it
        driver = next(tap[1] for tap in sheet.taps[mark:] if tap[0] == near)
        pair = next(tap[1] for tap in sheet.taps[mark:] if tap[0] == source)
        drops[out] = (driver + pair) / 2
        return end

    # signal path, mirrored on the axis, the input pair innermost
    drops = {}
    half_width = 70.0
    sheet.frame = pya.DTrans(-half_width, 0.0)
    fits("lmq_cml", half(0.0, "inp", "gp", "an", "s1p", "outp"), half_width)
    sheet.frame = mirrored(half_width)
    half(0.0, "inn", "gn", "ap", "s1n", "outn")

    # a substrate tie on the axis between the two input pairs: the pairs' inner fingers lie up to
    # 25 um from the ties outside the drivers, past the 20 um of LU.b, and are 3 um from this one
    sheet.frame = pya.DTrans()
    sheet.ptap("vss", -0.5, 0.0)

    # load and drain of each output joined on metal4 and run on to the drop
    PINS["lmq_cml"] = {net: sheet.pin(net) for net in ("inp", "inn")}
    for net in ("outp", "outn"):
        load, drain = sorted(sheet.pin(net), key=lambda p: abs(p[0] - drops[net]), reverse=True)
        sheet.wire("Metal4", [load, (load[0], drain[1]), (drops[net], drain[1])])
        PINS["lmq_cml"][net] = [(drops[net], drain[1])]

    channel = -2.0
    split = channel - len(upper) * TRACK - 0.6
    bottom = split - (len(lower) - 1) * TRACK - 3.0
    sheet.row = "lower"

    # tails in units of 40 fingers, two columns, vss strap on the outer edge
    # xm1tp and xm1tn are 7 units each and xm2t is 15, split 8 and 7, so lvs sees them merged in parallel
    # the fingers stay 2 um wide like those of the nb_cml diode, because at its gate voltage the models
    # give a 70 um finger about 2.5 times the current per width (tt), which starves the output stage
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

    exits = {("upper", net): "right" for net in ("vss", "vdd")}
    exits["lower", "nbias"] = "right"
    sheet.route({"upper": (channel, upper), "lower": (split, lower)}, ports, exits)
    return sheet.cell


# detector

def dummy(sheet, x, w, l):
    return sheet.nmos(("vss", "vss", "vss"), w, l, "1", x, 0.0) + 2.0


def route_two_rows(layout, sheet, draw_lower, exits, ports):
    """Routes the upper row's channel and, below it, the lower row's. The channels' depth sets where
    the lower row goes, so its taps are found in a scratch cell first."""
    cell, taps, pins = sheet.cell, list(sheet.taps), list(sheet.pins)
    sheet.cell = layout.create_cell("lmq_det_scratch")
    draw_lower(0.0)
    upper, lower = pack(sheet, "upper", exits), pack(sheet, "lower", exits)
    layout.delete_cell(sheet.cell.cell_index())
    sheet.cell, sheet.taps, sheet.pins = cell, taps, pins

    channel = -2.0
    split = channel - len(upper) * TRACK - 0.6
    draw_lower(split - (len(lower) - 1) * TRACK - 3.0)
    sheet.route({"upper": (channel, upper), "lower": (split, lower)}, ports + [net for _, net in exits], exits)
    return sheet.cell


def draw_squarers(layout):
    sheet = Sheet(layout, "lmq_det_squarers")
    buffered = ("ip", "in", "qp", "qn")
    squared = ("xip", "xin", "xqp", "xqn")
    sheet.direct = set(buffered + squared)
    ports = ["cal", "det_p", "det_n", "load_p", "load_n", "vdd", "vss"]
    gap = 2.0
    axis = 6.0

    # upper quad innermost in common centroid, a1 b2 a2 b1 b1 a2 b2 a1, one finger each
    def squarer(side, plus, minus, inp, inn, tail, ip, in_):
        gl_p, gl_n, gu_p, gu_n = (f"{level}_{side}{sign}" for level in ("gl", "gu") for sign in "pn")
        a, b = f"s{side}a", f"s{side}b"
        units = {"a1": (plus, gu_p, a), "b2": (plus, gu_n, b), "a2": (minus, gu_n, a), "b1": (minus, gu_p, b)}
        x = sheet.ptap("vss", 4.0, 0.0) + gap
        x = dummy(sheet, x, "4u", "0.26u")
        for name in ("a1", "b2", "a2", "b1", "tie", "b1", "a2", "b2", "a1"):
            if name == "tie":
                x = sheet.ptap("vss", x, 0.0) + gap
            else:
                x = sheet.nmos(units[name], "4u", "0.26u", "1", x, 0.0) + gap
        x = dummy(sheet, x, "4u", "0.26u")
        x = sheet.ptap("vss", x, 0.0) + gap
        x = dummy(sheet, x, "3u", "0.13u")
        x = sheet.nmos((a, gl_p, tail), "3u", "0.13u", "1", x, 0.0) + gap
        x = sheet.nmos((b, gl_n, tail), "3u", "0.13u", "1", x, 0.0) + gap
        x = dummy(sheet, x, "3u", "0.13u")
        x = sheet.rppd((tail, "vss"), "1u", "3.85u", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap

        # input switches under the buffer outputs, each beside its own coupling mims, which keep
        # their bottom plate on the squarer input, away from the gates
        x = sheet.pmos((in_, "cal", inn), "15u", "0.13u", "6", x, 0.0) + gap
        x = sheet.pmos(("sum_n", "calb", inn), "4u", "0.13u", "1", x, 0.0) + gap
        x = sheet.cmim((gu_n, inn), "11.2u", "11.2u", x, 0.0) + gap
        x = sheet.cmim((gl_n, inn), "4.8u", "4.8u", x, 0.0) + gap
        x = sheet.cmim((gl_p, inp), "4.8u", "4.8u", x, 0.0) + gap
        x = sheet.cmim((gu_p, inp), "11.2u", "11.2u", x, 0.0) + gap
        x = sheet.pmos(("sum_p", "calb", inp), "4u", "0.13u", "1", x, 0.0) + gap
        x = sheet.pmos((ip, "cal", inp), "15u", "0.13u", "6", x, 0.0) + gap
        x = sheet.rppd((gl_p, "vb_lo"), "0.5u", "12u", x, 0.0, bends=3) + gap
        x = sheet.rppd((gl_n, "vb_lo"), "0.5u", "12u", x, 0.0, bends=3) + gap
        x = sheet.rppd((gu_p, "vb_hi"), "0.5u", "12u", x, 0.0, bends=3) + gap
        x = sheet.rppd((gu_n, "vb_hi"), "0.5u", "12u", x, 0.0, bends=3) + gap
        return sheet.ptap("vss", x, 0.0) + gap

    def outputs(load, cas, fil, det, inputs, sums, sum_node):
        x = sheet.nmos((load, "vcas", cas), "16u", "0.5u", "4", 4.0, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.rppd((load, "cm"), "1u", "12u", x, 0.0, bends=3) + gap
        x = sheet.pmos((load, "plref", "vdd"), "38u", "2u", "19", x, 0.0) + gap
        x = sheet.pmos((load, "pcm", "vdd"), "4u", "1u", "1", x, 0.0) + gap
        x = sheet.rppd((load, fil), "0.5u", "15.6u", x, 0.0) + gap
        x = sheet.cmim((fil, "vss"), "3.2u", "3.2u", x, 0.0) + gap
        x = sheet.rppd((fil, det), "0.5u", "15.6u", x, 0.0) + gap
        x = sheet.cmim((det, "vss"), "3.2u", "3.2u", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        # each buffer output lands on its common-mode resistor and summing mim below its switch,
        # the minus input inner and the plus outer like the switches
        # the summing mims keep their bottom plate on the buffer output, the switch side floats
        (plus, minus), (node_plus, node_minus) = inputs, sums
        x = sheet.rppd((minus, "vcmb"), "0.5u", "48u", x, 0.0, bends=3) + gap
        x = sheet.cmim((node_minus, minus), "6.3u", "6.3u", x, 0.0) + gap
        x = sheet.rppd((node_minus, "vcmb"), "0.5u", "24u", x, 0.0, bends=3) + gap
        x = sheet.pmos((node_minus, "calb", "sum_n"), "4u", "0.13u", "1", x, 0.0) + gap
        x = sheet.pmos((node_plus, "calb", "sum_p"), "4u", "0.13u", "1", x, 0.0) + gap
        x = sheet.rppd((node_plus, "vcmb"), "0.5u", "24u", x, 0.0, bends=3) + gap
        x = sheet.rppd((plus, "vcmb"), "0.5u", "48u", x, 0.0, bends=3) + gap
        x = sheet.cmim((node_plus, plus), "6.3u", "6.3u", x, 0.0) + gap
        x = sheet.pmos((sum_node, "cal", "vcmb"), "4u", "0.13u", "1", x, 0.0) + gap
        return sheet.rppd((sum_node, "vcmb"), "0.5u", "24u", x, 0.0, bends=3) + gap

    # upper row: i squarer left of the axis, q squarer mirrored right
    sheet.frame = mirrored(-axis)
    squarer("i", "casp", "casn", "xip", "xin", "ti", "ip", "in")
    sheet.frame = shifted(axis)
    squarer("q", "casn", "casp", "xqp", "xqn", "tq", "qp", "qn")

    # squarer inputs on a metal4 bus just under the coupling mims, which share its net
    for net in squared:
        pins = sheet.pin(net)
        level = max(y for _, y in pins) + 0.6
        sheet.wire("Metal4", [(min(x for x, _ in pins), level), (max(x for x, _ in pins), level)])
        for x, y in pins:
            sheet.wire("Metal4", [(x, level), (x, y)])

    rows = {}

    def draw_lower(bottom):
        rows["bottom"] = bottom
        sheet.row = "lower"
        sheet.frame = below(bottom) * mirrored(-axis)
        x = outputs("load_p", "casp", "fil_p", "det_p", ("ip", "in"), ("nsip", "nsin"), "sum_p")
        x = sheet.ptap("vss", x, 0.0) + gap
        sheet.cmim(("vcmb", "vss"), "26u", "26u", x, 0.0)
        sheet.frame = below(bottom) * shifted(axis)
        x = outputs("load_n", "casn", "fil_n", "det_n", ("qp", "qn"), ("nsqp", "nsqn"), "sum_n")
        x = sheet.inverter(("calb", "cal", "vdd", "vss"), x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        sheet.cmim(("casp", "casn"), "10u", "10u", x, 0.0)

    # supplies come in through the axis at the top edge and run on to the lower channel
    top = sheet.cell.dbbox().top + 1.0
    for net, x in (("vss", -4.2), ("vss", 4.2), ("vdd", 0.0)):
        sheet.edge(net, x, top, "upper")
        sheet.link(net, x)
    sheet.link("casp", -7.0)
    sheet.link("casn", 7.0)

    exits = {("upper", "vb_lo"): "right", ("upper", "vb_hi"): "right", ("lower", "vcas"): "right",
             ("lower", "plref"): "right", ("lower", "cm"): "right", ("lower", "pcm"): "right",
             ("upper", "vdd"): "right", ("upper", "vss"): "right"}
    route_two_rows(layout, sheet, draw_lower, exits, ports)

    # each input switch drops on metal4 to a bus just above the lower row, which feeds the
    # resistor and mim below it
    for net in buffered:
        switch = max(sheet.pin(net), key=lambda p: p[1])
        lower = [p for p in sheet.pin(net) if p != switch]
        level = rows["bottom"] + 2.0
        xs = [x for x, _ in lower] + [switch[0]]
        sheet.wire("Metal4", [switch, (switch[0], level)])
        sheet.wire("Metal4", [(min(xs), level), (max(xs), level)])
        for x, y in lower:
            sheet.wire("Metal4", [(x, level), (x, y)])
    PINS["lmq_det"] = {net: max(sheet.pin(net), key=lambda p: p[1]) for net in buffered}
    return sheet.cell


def draw_references(layout):
    sheet = Sheet(layout, "lmq_det_bias")
    gap = 2.0

    # gate levels of the squarers and cascodes, each a pmos copy into a replica
    x = sheet.ptap("vss", 0.0, 0.0) + gap
    x = sheet.nmos(("pref", "nbias", "vss"), "2u", "1u", "1", x, 0.0) + gap
    x = sheet.pmos(("pref", "pref", "vdd"), "16u", "2u", "2", x, 0.0) + gap
    for top, source, size, res, bends in (
            ("vb_lo", "vtrep", ("1.5u", "0.13u", "1"), "7.7u", 0),
            ("vb_hi", "vlrep", ("8u", "0.26u", "2"), "19.2u", 0),
            ("vcas", "vcrep", ("4u", "0.5u", "1"), "6.2u", 3)):
        x = sheet.pmos((top, "pref", "vdd"), "80u", "2u", "10", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.nmos((top, top, source), *size, x, 0.0) + gap
        x = sheet.rppd((source, "vss"), "0.5u", res, x, 0.0, bends=bends) + gap
        x = sheet.cmim((top, "vss"), "8u", "8u", x, 0.0) + gap

    # load reference, common-mode reference and amplifier
    def draw_lower(bottom):
        sheet.row = "lower"
        sheet.frame = below(bottom)
        x = sheet.ptap("vss", 0.0, 0.0) + gap
        x = sheet.nmos(("plref", "nbias", "vss"), "2u", "1u", "1", x, 0.0) + gap
        x = sheet.pmos(("plref", "plref", "vdd"), "2u", "2u", "1", x, 0.0) + gap
        x = sheet.pmos(("vref", "pref", "vdd"), "32u", "2u", "4", x, 0.0) + gap
        x = sheet.rppd(("vdd", "vref"), "0.5u", "48u", x, 0.0, bends=3) + gap
        x = sheet.rppd(("vref", "vss"), "0.5u", "35u", x, 0.0, bends=1) + gap
        x = sheet.cmim(("vref", "vss"), "10u", "10u", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.nmos(("tc", "nbias", "vss"), "24u", "1u", "12", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.nmos(("pcs", "cm", "tc"), "8u", "0.5u", "2", x, 0.0) + gap
        x = sheet.nmos(("pcm", "vref", "tc"), "8u", "0.5u", "2", x, 0.0) + gap
        x = sheet.ptap("vss", x, 0.0) + gap
        x = sheet.pmos(("pcm", "pcm", "vdd"), "8u", "1u", "2", x, 0.0) + gap
        x = sheet.pmos(("pcs", "pcs", "vdd"), "8u", "1u", "2", x, 0.0) + gap
        sheet.cmim(("cm", "vss"), "2u", "2u", x, 0.0)

    exits = {("upper", net): "left" for net in ("vb_lo", "vb_hi", "vcas", "vdd", "vss")}
    exits |= {("lower", net): "left" for net in ("plref", "cm", "pcm")}
    return route_two_rows(layout, sheet, draw_lower, exits, ["nbias"])


def draw_det(layout):
    squarers, references = draw_squarers(layout), draw_references(layout)
    sheet = Sheet(layout, "lmq_det")
    sheet.place(squarers, 0.0, 0.0)
    outer = squarers.dbbox().right
    runs = ["vb_lo", "vb_hi", "vcas", "plref", "cm", "pcm", "vdd", "vss"]
    width = (len(runs) + 2) * TRACK
    near, far = labels_of(squarers, layout), labels_of(references, layout)
    shift = outer + width - references.dbbox().left
    lift = near["vss"][1] - far["vss"][1]
    sheet.place(references, shift, lift)
    jogs = [(net, near[net][1], far[net][1] + lift) for net in runs]
    bridge(sheet, jogs, outer, outer + width)
    for net in ("cal", "det_p", "det_n", "load_p", "load_n", "vdd", "vss"):
        label(sheet.cell, layout, net, *near[net])
    label(sheet.cell, layout, "nbias", far["nbias"][0] + shift, far["nbias"][1] + lift)
    return sheet.cell


# core

def draw_core(layout, ppf, cml, det):
    core = Sheet(layout, "lmq_core")
    axis = 7.0
    gap = 4.0

    # buffers mirrored on the i/q axis, filter above them, detector below
    right = cml.dbbox().right
    centre = axis + right + BUFFER_SHIFT
    core.place(cml, -centre, 0.0)
    core.frame = mirrored(centre)
    core.place(cml, 0.0, 0.0)
    core.frame = pya.DTrans()
    buffer = {net: y for net, (_, y) in labels_of(cml, layout).items()}
    inputs, outputs = {}, {}
    for side, sign in (("i", -1), ("q", 1)):
        pins = {net: [(sign * (centre - x), y) for x, y in points] for net, points in PINS["lmq_cml"].items()}
        inputs[side] = {net: pins[net][0] for net in ("inp", "inn")}
        outputs[side] = {net: pins[net] for net in ("outp", "outn")}

    band = cml.dbbox().top
    ppf_edge = ppf.dbbox().bottom + 0.4
    ppf_lift = band + 2 * gap - ppf_edge
    core.place(ppf, 0.0, ppf_lift)
    squarers = layout.cell("lmq_det_squarers")
    det_edge = squarers.dbbox().top - 0.4
    det_lift = cml.dbbox().bottom - gap - det_edge
    core.place(det, 0.0, det_lift)
    top, bottom = ppf_edge + ppf_lift, det_edge + det_lift

    def column(x, y0, y1):
        core.box("Metal3", x - 0.4, min(y0, y1) - 0.4, x + 0.4, max(y0, y1) + 0.4)

    def line(x0, x1, y):
        core.box("Metal2", x0, y - 0.4, x1, y + 0.4)

    # supplies and buffer bias through the axis
    for sign in (-1, 1):
        column(sign * 4.2, top, bottom)
        core.stack("Metal2", "Metal3", sign * 4.2, buffer["vss"])
    column(0.0, buffer["vdd"], bottom)
    core.stack("Metal2", "Metal3", 0.0, buffer["vdd"])
    for net in ("vss", "vdd", "nbias"):
        line(-centre + right, centre - right, buffer[net])

    # filter outputs leave the axis on metal5 over the buffers, the far input on the upper level
    # so that neither crosses the other
    for sign, side in ((-1, "i"), (1, "q")):
        for x, into, level in ((2.8, "inp", band + 1.5 * gap), (1.4, "inn", band + 0.5 * gap)):
            target = inputs[side][into]
            core.stack("Metal3", "Metal5", sign * x, top)
            core.wire("Metal5", [(sign * x, top), (sign * x, level), (target[0], level), target])

    # buffer outputs drop on metal5 over the tails to their switches, jogging in the gap above the detector
    jog = cml.dbbox().bottom - gap / 2
    for side in ("i", "q"):
        for net, into, port in (("outp", side + "p", side + "_p"), ("outn", side + "n", side + "_n")):
            x, y = PINS["lmq_det"][into]
            landing = (x, y + det_lift)
            start = min(outputs[side][net], key=lambda p: abs(p[0] - landing[0]))
            core.stack("Metal4", "Metal5", *start)
            core.stack("Metal4", "Metal5", *landing)
            core.wire("Metal5", [start, (start[0], jog), (landing[0], jog), landing])
            label(core.cell, layout, port, (start[0] + landing[0]) / 2, jog, "Metal5")

    # ports
    filter_labels = labels_of(ppf, layout)
    for net in ("lo_p", "lo_n", "vtune"):
        x, y = filter_labels[net]
        label(core.cell, layout, net, x, y + ppf_lift)
    for net, name in (("vss", "vss"), ("vdd", "vdd"), ("nbias", "nb_cml")):
        label(core.cell, layout, name, 0.0, buffer[net])
    detector_labels = labels_of(det, layout)
    for net, name in (("cal", "cal"), ("det_p", "det_p"), ("det_n", "det_n"), ("load_p", "load_p"),
                      ("load_n", "load_n"), ("nbias", "nb_det")):
        x, y = detector_labels[net]
        label(core.cell, layout, name, x, y + det_lift)
    return core.cell


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    os.makedirs(OUT, exist_ok=True)
    cells = [draw(layout) for draw in (draw_ppf, draw_cml, draw_det)]
    cells.append(draw_core(layout, *cells))
    for cell in cells:
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(OUT, cell.name + ".gds"), options)


main()
