import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3.label": (30, 25), "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0),
}

# placement grid, um
UNIT_GAP = 0.3       # between the diffusions of neighbouring devices in a row
TAP_GAP = 0.8        # keeps a tap clear of the devices' implant
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
COLUMN_PITCH = 0.8
ROW_GAP = 1.5


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell.bbox().empty():
        raise RuntimeError(f"the PCell {name} {params} drew nothing")
    return cell


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def boxes(child, name):
    region = db.Region(child.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.merged().each()), key=lambda box: box.left)


def via1(cell, x, y):
    rect(cell, "metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Fet:
    def __init__(self, kind, gate, source, drain, w, l, ng=1):
        self.kind, self.gate, self.source, self.drain = kind, gate, source, drain
        self.w, self.l, self.ng = w, l, ng

    def strips(self):
        return [self.drain if index % 2 else self.source for index in range(self.ng + 1)]


TAP = "tap"


def dummy(kind, rail, w, l, ng=1):
    return Fet(kind, rail, rail, rail, w, l, ng)


class Block:
    """A top cell whose rows reach their nets on metal2 tracks, joined by one metal3 column a net."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.tracks = []
        self.right = 0.0

    def track(self, net, y, x):
        self.tracks.append((net, y, x))

    def row(self, y, items, well=None, order=()):
        """Place the devices and extra taps left to right above y, with a tap at each end, and return the top of the row.

        order gives the tracks above the row from the bottom up; a net may repeat, and its
        first track is the one wired to the devices."""
        fets = [item for item in items if item != TAP]
        cell, pmos = self.cell, fets[0].kind == "pmos"
        tap_net = well if pmos else "vss"
        tops = list(order) or [tap_net]
        tops += [net for net in dict.fromkeys(net for fet in fets for net in fet.strips()) if net not in tops]
        gates = list(dict.fromkeys(fet.gate for fet in fets))
        wide = max(max(fet.w, 0.3) for fet in fets)
        bar = -0.5 - 0.18
        base = y + 0.15 + (len(gates) - 1) * TRACK_PITCH + 0.6 - bar
        top_y = {}
        for index, net in enumerate(tops):
            top_y.setdefault(net, base + wide + 0.9 + index * TRACK_PITCH)
            self.track(net, base + wide + 0.9 + index * TRACK_PITCH, -0.5)
        gate_y = {net: base + bar - 0.6 - index * TRACK_PITCH for index, net in enumerate(gates)}
        highest, lowest = max(top_y.values()) + 0.105, min(gate_y.values()) - 0.105
        x = 0.0

        def tap(x):
            place(cell, pcell("ntap1" if pmos else "ptap1", w="1u", l="1u"), x, base)
            rect(cell, "metal1", x + 0.35, base + 0.9, x + 0.65, highest)
            via1(cell, x + 0.5, top_y[tap_net])

        tap(x)
        x += 1.0 + TAP_GAP
        for fet in items:
            if fet == TAP:
                tap(x - UNIT_GAP + TAP_GAP)
                x += 2 * TAP_GAP + 1.0 - UNIT_GAP
                continue
            device = pcell(fet.kind, w=f"{fet.w * fet.ng:.3f}u", l=f"{fet.l}u", ng=str(fet.ng))
            place(cell, device, x, base)
            strips = sorted({(box.left + box.right) / 2 for box in boxes(device, "cont")})
            top = max(box.top for box in boxes(device, "metal1"))
            for strip, net in zip(strips, fet.strips()):
                rect(cell, "metal1", x + strip - 0.08, base + top - 0.01, x + strip + 0.08, highest)
                via1(cell, x + strip, top_y[net])

            # gate bar and contact
            # Every strip and gate wire runs across all the row's tracks, so that mirrored
            # devices see the same wiring whichever track they reach.
            fingers = boxes(device, "poly")
            middle = x + strips[len(strips) // 2] if fet.ng > 1 else x + (fingers[0].left + fingers[0].right) / 2
            for finger in fingers:
                rect(cell, "poly", x + finger.left, base + bar, x + finger.right, base + finger.bottom + 0.01)
            left = min(x + fingers[0].left, middle - 0.15)
            right = max(x + fingers[-1].right, middle + 0.15)
            rect(cell, "poly", left, base + bar - 0.3, right, base + bar)
            rect(cell, "cont", middle - 0.08, base + bar - 0.23, middle + 0.08, base + bar - 0.07)
            rect(cell, "metal1", middle - 0.13, base + bar - 0.07, middle + 0.13, lowest)
            via1(cell, middle, gate_y[fet.gate])
            x += boxes(device, "activ")[0].width() + UNIT_GAP
        tap(x - UNIT_GAP + TAP_GAP)
        end = x - UNIT_GAP + TAP_GAP + 1.0

        # The kit's deck derives nBuLay from every NWell over 3 um wide, and ntap1 draws its own.
        # A well 1.3 um beyond the taps holds the taps' nBuLay inside the derived one.
        if pmos:
            rect(cell, "nwell", -1.3, base - 1.3, end + 1.3, base + max(wide + 0.4, 2.3))
        for net, gy in gate_y.items():
            self.track(net, gy, -0.5)
        self.right = max(self.right, end + 0.5)
        return base + wide + 0.9 + (len(tops) - 1) * TRACK_PITCH + 0.15 + ROW_GAP

    def finish(self, ports, order=(), trim=False):
        """Draw the tracks and the columns, which follow order (a net may repeat) and then the names.

        With trim, the columns are order and any net it leaves out, once each, and every
        track runs only as far as the outermost column of its net."""
        if trim:
            nets = list(order) + sorted(({net for net, _, _ in self.tracks} | set(ports)) - set(order))
        else:
            nets = list(order) + sorted({net for net, _, _ in self.tracks} | set(ports) - set(order))
        columns = [(net, self.right + 1.0 + index * COLUMN_PITCH) for index, net in enumerate(nets)]
        end = columns[-1][1] + 0.4
        for net, y, x in self.tracks:
            left, right = x, end
            if trim:
                reach = [column for name, column in columns if name == net]
                left, right = min(x, min(reach) - 0.4), max(x, max(reach) + 0.4)
            rect(self.cell, "metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        labelled = set()
        for net, x in columns:
            ys = [y for name, y, _ in self.tracks if name == net]
            for y in ys:
                via2(self.cell, x, y)
            ys = ys or [max(y for _, y, _ in self.tracks) + 1.0]
            low, high = min(ys) - 0.25, max(max(ys) + 0.25, min(ys) + 2.0)
            rect(self.cell, "metal3", x - 0.15, low, x + 0.15, high)
            if net in ports and net not in labelled:
                labelled.add(net)
                label = db.DText(net, db.DTrans(x, high - 0.3))
                self.cell.shapes(layout.layer(*LAYERS["metal3.label"])).insert(label)


def capacitor(block, x, y, w, top, bottom, track_y, mirror=False):
    """A cmim with its top plate (topmetal1) and bottom plate (metal5) brought down to metal2 tracks.

    The plates leave at the left edge and their tracks run left, or with mirror at the right
    edge with tracks running right. The two stubs are two column pitches apart."""
    cell = block.cell
    place(cell, pcell("cmim", w=f"{w}u", l=f"{w}u"), x, y)
    stack_y = y - 1.7
    side = -1 if mirror else 1
    top_x = x + w - 1.1 if mirror else x + 1.1
    bottom_x = top_x + side * 2 * COLUMN_PITCH
    place(cell, pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=1, vn_rows=1), top_x, stack_y)
    rect(cell, "metal4", top_x - 0.2, stack_y - 0.2, top_x + 0.2, stack_y + 0.2)
    rect(cell, "topmetal1", top_x - 0.82, stack_y, top_x + 0.82, y + 1.0)
    place(cell, pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), bottom_x, stack_y)
    rect(cell, "metal5", bottom_x - 0.35, stack_y, bottom_x + 0.35, y)
    for stub, net in ((top_x, top), (bottom_x, bottom)):
        rect(cell, "metal3", stub - 0.15, track_y[net] - 0.2, stub + 0.15, stack_y)
        via2(cell, stub, track_y[net])
        block.track(net, track_y[net], stub - 0.4 if mirror else stub + 0.4)


def ota():
    pair = dict(w=5, l=0.5, ng=2)    # xinp and xinn, 8 fingers each
    tail = dict(w=6, l=2, ng=3)      # two halves, a well tap between them
    load = dict(w=3, l=2)            # xplp and xpln, two halves each
    pcas = dict(w=6, l=1)            # xpcp and xpcn, two halves each
    btail = dict(w=2, l=2)
    bpair = dict(w=1, l=2)
    sink = dict(w=0.75, l=2)         # xsbp, xsbn, xscp, xscn, 4 fingers each
    ncas = dict(w=3, l=1)            # xncp and xncn, two halves each
    bload = dict(w=1, l=2)
    clamp = dict(w=0.5, l=0.13)      # xclp and xcln

    block = Block("ota")

    def p(gate, source, drain, size):
        return Fet("pmos", gate, source, drain, **size)

    def n(gate, source, drain, size):
        return Fet("nmos", gate, source, drain, **size)

    # nmos sinks, interdigitated
    a, b = n("vbn", "vss", "foldp", sink), n("vbn", "vss", "foldn", sink)
    c, d = n("cmc", "vss", "foldp", sink), n("cmc", "vss", "foldn", sink)
    end = dummy("nmos", "vss", **sink)
    y = block.row(0, [end, a, b, c, d, d, c, b, a, TAP, a, b, c, d, d, c, b, a, end])

    # nmos cascodes, fold clamps at the ends, and booster loads
    end = dummy("nmos", "vss", **ncas)
    y = block.row(y, [end, n("foldp", "vss", "foldp", clamp), n("gbp", "foldp", "outn", ncas),
                      n("gbn", "foldn", "outp", ncas), n("gbn", "foldn", "outp", ncas),
                      n("gbp", "foldp", "outn", ncas), n("foldn", "vss", "foldn", clamp), end])
    end = dummy("nmos", "vss", **bload)
    y = block.row(y, [end, n("bdp", "vss", "bdp", bload), n("bdp", "vss", "gbp", bload),
                      n("bdn", "vss", "gbn", bload), n("bdn", "vss", "bdn", bload), end])

    # booster input pairs, each in its own well
    for side, fold in (("btp", "foldp"), ("btn", "foldn")):
        end = dummy("pmos", side, **bpair)
        drains = ("bdp", "gbp") if side == "btp" else ("bdn", "gbn")
        y = block.row(y, [end, p("vbnc", side, drains[0], bpair), p(fold, side, drains[1], bpair), end], well=side)

    # pmos cascodes
    end = dummy("pmos", "avdd", **pcas)
    y = block.row(y, [end, p("vbpc", "loadp", "outn", pcas), p("vbpc", "loadn", "outp", pcas),
                      p("vbpc", "loadn", "outp", pcas), p("vbpc", "loadp", "outn", pcas), end], well="avdd")

    # tail, loads and booster tails on vbp
    end, half = dummy("pmos", "avdd", **load), p("vbp", "avdd", "tail", tail)
    y = block.row(y, [end, p("vbp", "avdd", "btp", btail), p("vbp", "avdd", "loadp", load),
                      p("vbp", "avdd", "loadn", load), half, TAP, half,
                      p("vbp", "avdd", "loadn", load), p("vbp", "avdd", "loadp", load),
                      p("vbp", "avdd", "btn", btail), end], well="avdd")

    # input pair, common centroid
    end = dummy("pmos", "tail", **pair)
    plus, minus = p("inp", "tail", "foldp", pair), p("inn", "tail", "foldn", pair)
    y = block.row(y, [end, plus, minus, minus, plus, end], well="tail")
    block.row(y, [end, minus, plus, plus, minus, end], well="tail")

    block.finish("inp inn outp outn cmc vbp vbpc vbnc vbn avdd vss".split(),
                 order="inp inn foldp foldn outp outn tail".split())
    return block


def cmfb():
    switch = dict(w=0.15, l=0.5)
    half = dict(w=0.15, l=0.25)      # dummies on cmc
    sense = 16.3                     # xsp and xsn
    unit = 8.1                       # switched capacitors
    gap = 2.5
    sense_gap = 2.6                  # puts the cmc stubs of xsp and xsn on their columns

    block = Block("cmfb")

    def n(gate, source, drain, size=switch):
        return Fet("nmos", gate, source, drain, **size)

    # Top and bottom plate tracks are kept in separate groups, because a track between a top
    # plate and a bottom plate acts as an extra switched capacitor to the wrong reference.

    # references in phi2, mirrored about the middle
    end = dummy("nmos", "vss", **switch)
    y = block.row(0, [end, n("phi2", "vcm", "tpl"), n("phi2", "vbcm", "bpl"), n("phi2", "vrefp", "tph"),
                      n("phi2", "vbcm", "bph"), n("phi2", "bnh", "vbcm"), n("phi2", "tnh", "vrefp"),
                      n("phi2", "bnl", "vbcm"), n("phi2", "tnl", "vcm"), end],
                  order="vss vcm tpl tnl vrefp tph tnh vss vbcm bpl bnl bph bnh vss".split())

    # outputs in phi1 with the cmc dummies, cmc on top between vss shields
    y = block.row(y, [end, n("phi1", "outp", "tpl"), n("phi1", "cmc", "bpl"), n("phi1b", "cmc", "cmc", half),
                      n("phi1", "outp", "tph"), n("phi1", "cmc", "bph"), n("phi1b", "cmc", "cmc", half),
                      n("phi1b", "cmc", "cmc", half), n("phi1", "bnh", "cmc"), n("phi1", "tnh", "outn"),
                      n("phi1b", "cmc", "cmc", half), n("phi1", "bnl", "cmc"), n("phi1", "tnl", "outn"), end],
                  order="vss outp tpl tph outn tnh tnl vss bpl bph bnh bnl vss cmc vss".split())

    # columns, mirrored about phi1b with both cmc columns between vss
    outside = "avdd phi2b phi2 vcm tpl tph vrefp vss bpl bph vbcm vss outp vss cmc vss phi1".split()
    swap = dict(tpl="tnl", tph="tnh", bpl="bnl", bph="bnh", outp="outn")
    columns = outside + ["phi1b"] + [swap.get(net, net) for net in reversed(outside)]
    middle = block.right + 1.0 + len(outside) * COLUMN_PITCH

    # capacitor tracks, the p side left of the middle and the n side right of it
    bundle = "cmc outp outn vss tpl tnl tph tnh vss bpl bnl bph bnh".split()
    track_y = {}
    for index, net in enumerate(bundle):
        if net == "vss":
            block.track(net, y + index * TRACK_PITCH, middle)
        else:
            track_y[net] = y + index * TRACK_PITCH

    # capacitors, sense pair in the middle over the columns, switched ones mirrored outside it
    cap_y = y + len(bundle) * TRACK_PITCH + 3.0
    x = middle - sense_gap / 2 - sense
    capacitor(block, x, cap_y, sense, "cmc", "outp", track_y, mirror=True)
    capacitor(block, x - gap - unit, cap_y, unit, "tph", "bph", track_y, mirror=True)
    capacitor(block, x - 2 * (gap + unit), cap_y, unit, "tpl", "bpl", track_y, mirror=True)
    x = middle + sense_gap / 2
    capacitor(block, x, cap_y, sense, "cmc", "outn", track_y)
    capacitor(block, x + sense + gap, cap_y, unit, "tnh", "bnh", track_y)
    capacitor(block, x + sense + gap + unit + gap, cap_y, unit, "tnl", "bnl", track_y)

    block.finish("outp outn cmc vbcm vcm vrefp phi1 phi1b phi2 phi2b avdd vss".split(), order=columns, trim=True)
    return block


def chopper_ota():
    switch = dict(w=6, l=0.5)

    # mirrored about the middle, ap with an and bp with bn, so both sides see the same wiring
    block = Block("chopper_ota")
    end = dummy("nmos", "vss", **switch)
    block.row(0, [end, Fet("nmos", "c", "ap", "bp", **switch), Fet("nmos", "cb", "ap", "bn", **switch),
                  Fet("nmos", "cb", "bp", "an", **switch), Fet("nmos", "c", "bn", "an", **switch), end],
              order="vss ap bp bn an vss".split())
    block.finish("ap an bp bn c cb vss".split(), order="c vss ap bp cb bn an vss c".split())
    return block


def chopper_in():
    switch = dict(w=4, l=0.5)

    # mirrored about the middle, as chopper_ota
    block = Block("chopper_in")
    y = 0
    for kind, on, off, rail, well in (("nmos", "ci", "cib", "vss", None), ("pmos", "cib", "ci", "avdd", "avdd")):
        end = dummy(kind, rail, **switch)
        y = block.row(y, [end, Fet(kind, on, "inp", "outp", **switch), Fet(kind, off, "inp", "outn", **switch),
                          Fet(kind, off, "outp", "inn", **switch), Fet(kind, on, "outn", "inn", **switch), end],
                      well=well, order=[rail, "inp", "outp", "outn", "inn", rail])
    block.finish("inp inn outp outn ci cib avdd vss".split(),
                 order="ci vss avdd inp outp cib outn inn avdd vss ci".split())
    return block


os.makedirs("build/gds", exist_ok=True)
for build in (ota, cmfb, chopper_ota, chopper_in):
    block = build()
    block.cell.write(f"build/gds/{block.cell.name}.gds")
