import json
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
AXIS_GAP = 2.0       # row end to axis, for NW.b1 between the booster wells btp and btn
CROSSING = 0.6       # half tracks of a crossing pair stop this far short of the axis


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


def dummy(kind, rail, w, l, ng=1):
    return Fet(kind, rail, rail, rail, w, l, ng)


class Block:
    """A top cell whose rows reach their nets on metal2 tracks, joined by one metal3 column a net.

    With swap (a map of each p net to its n net and back) the rows and columns drawn are the
    left half only, and finish places its mirror image, with the nets swapped, right of the
    last column, which is the axis. Nets left out of swap are shared: their tracks cross the axis.

    With outer, the rows end at the axis instead and the columns stand left of them, at the
    outer edges of the cell, so that matched devices sit close to the axis."""

    def __init__(self, name, swap=None, outer=False):
        self.name = name
        self.swap = swap
        self.outer = outer
        self.cell = layout.create_cell(f"{name}_half" if swap else name)
        self.tracks = []
        self.devices = []
        self.crossings = []
        self.right = 0.0

    def track(self, net, y, x, reach=None):
        self.tracks.append((net, y, x, reach))

    def row(self, y, items, well=None, order=(), cross=()):
        """Place the devices left to right above y, with a tap at each end, and return the top of the row.

        order gives the tracks above the row from the bottom up; a net may repeat, and its
        first track is the one wired to the devices. cross names pairs of a p net and its n net
        whose tracks in this row run to the axis and change places there (outer only)."""
        fets = list(items)
        cell, pmos = self.cell, fets[0].kind == "pmos"
        devices = [pcell(fet.kind, w=f"{fet.w * fet.ng:.3f}u", l=f"{fet.l}u", ng=str(fet.ng)) for fet in fets]
        widths = [boxes(device, "activ")[0].width() for device in devices]
        length = 2 * (1.0 + TAP_GAP) + sum(widths) + (len(fets) - 1) * UNIT_GAP
        start = -length if self.outer else 0.0
        tap_net = well if pmos else "vss"
        tops = list(order) or [tap_net]
        tops += [net for net in dict.fromkeys(net for fet in fets for net in fet.strips()) if net not in tops]
        gates = list(dict.fromkeys(fet.gate for fet in fets))
        wide = max(max(fet.w, 0.3) for fet in fets)
        bar = -0.5 - 0.18
        base = y + 0.15 + (len(gates) - 1) * TRACK_PITCH + 0.6 - bar
        top_y = {}
        tracks = [(net, base + wide + 0.9 + index * TRACK_PITCH) for index, net in enumerate(tops)]
        for net, ty in tracks:
            top_y.setdefault(net, ty)
        gate_y = {net: base + bar - 0.6 - index * TRACK_PITCH for index, net in enumerate(gates)}
        tracks += gate_y.items()
        highest, lowest = max(top_y.values()) + 0.105, min(gate_y.values()) - 0.105
        x = start

        def tap(x):
            place(cell, pcell("ntap1" if pmos else "ptap1", w="1u", l="1u"), x, base)
            rect(cell, "metal1", x + 0.35, base + 0.9, x + 0.65, highest)
            via1(cell, x + 0.5, top_y[tap_net])

        tap(x)
        x += 1.0 + TAP_GAP
        for fet, device in zip(fets, devices):
            place(cell, device, x, base)
            self.devices.append((fet, boxes(device, "activ")[0].moved(db.DVector(x, base))))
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
            rect(cell, "nwell", start - 1.3, base - 1.3, end + 1.3, base + max(wide + 0.4, 2.3))

        # each pair crosses on its first tracks in the row
        crossing = {net for pair in cross for net in pair}
        for net, ty in tracks:
            if net in crossing:
                crossing.discard(net)
                self.track(net, ty, start - 0.5, "axis")
            else:
                self.track(net, ty, start - 0.5, end)
        self.crossings += [(top_y.get(first, gate_y.get(first)), top_y.get(second, gate_y.get(second)))
                           for first, second in cross]
        self.right = max(self.right, end + 0.5)
        return base + wide + 0.9 + (len(tops) - 1) * TRACK_PITCH + 0.15 + ROW_GAP

    def finish(self, ports, order=(), trim=False, span=False):
        """Draw the tracks and the columns, which follow order (a net may repeat) and then the names.

        With trim, the columns are order and any net it leaves out, once each, and every
        track runs only as far as the outermost column of its net. With span, every column
        runs from the lowest track to the highest, so that it crosses every track."""
        drawn = {net for net, _, _, _ in self.tracks}
        if self.outer:
            half = drawn | set(order)
            ports = [net for net in ports if net in half or self.swap.get(net) not in half]
            nets = list(order) + sorted((drawn | set(ports)) - set(order))
            trim = True
        elif self.swap:
            # the axis column stays last, and the ports of the n half come from the mirror
            half = drawn | set(order)
            ports = [net for net in ports if net in half or self.swap.get(net) not in half]
            nets = list(order[:-1]) + sorted((drawn | set(ports)) - set(order)) + [order[-1]]
            trim = True
        else:
            nets = list(order) + sorted((drawn | set(ports)) - set(order))
        if self.outer:
            start = min(x for _, _, x, _ in self.tracks) - 1.0 - (len(nets) - 1) * COLUMN_PITCH
            columns = [(net, start + index * COLUMN_PITCH) for index, net in enumerate(nets)]
            axis = self.right + AXIS_GAP
            end = axis
        else:
            columns = [(net, self.right + 1.0 + index * COLUMN_PITCH) for index, net in enumerate(nets)]
            axis = columns[-1][1]
            end = axis + 0.4

        # A shared port with no tracks would leave its mirror image floating, so each gets a
        # track of its own to the axis.
        if self.swap:
            spare = max(y for _, y, _, _ in self.tracks) + 1.0
            for net, x in columns:
                if net not in drawn and net not in self.swap:
                    self.track(net, spare, x)
                    spare += TRACK_PITCH

        for net, y, x, reach in self.tracks:
            left, right = x, end
            if trim:
                stubs = [column for name, column in columns if name == net]
                left, right = min(x, min(stubs) - 0.4), max(x, max(stubs) + 0.4)
            if self.outer and reach is not None:
                right = axis - CROSSING if reach == "axis" else reach
            if self.swap and net not in self.swap:
                right = end
            rect(self.cell, "metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        bottom = min(y for _, y, _, _ in self.tracks) - 0.25
        top = max(y for _, y, _, _ in self.tracks) + 0.25
        labels = {}
        for net, x in columns:
            ys = [y for name, y, _, _ in self.tracks if name == net]
            for y in ys:
                via2(self.cell, x, y)
            ys = ys or [max(y for _, y, _, _ in self.tracks) + 1.0]
            low, high = min(ys) - 0.25, max(max(ys) + 0.25, min(ys) + 2.0)
            if span:
                low, high = bottom, max(top, bottom + 2.0)
            rect(self.cell, "metal3", x - 0.15, low, x + 0.15, high)
            if net in ports:
                labels.setdefault(net, (x, high - 0.3))
        cell = self.cell
        if self.swap:
            cell = layout.create_cell(self.name)
            place(cell, self.cell, 0, 0)
            cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0))))
            cell.flatten(1, False)
            for net, (x, y) in list(labels.items()):
                if net in self.swap:
                    labels[self.swap[net]] = (2 * axis - x, y)
            for fet, box in list(self.devices):
                mirror = Fet(fet.kind, *(self.swap.get(net, net) for net in (fet.gate, fet.source, fet.drain)),
                             fet.w, fet.l, fet.ng)
                self.devices.append((mirror, db.DBox(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)))
            for first, second in self.crossings:
                cross(cell, axis, first, second)
            self.cell = cell
        for net, (x, y) in labels.items():
            cell.shapes(layout.layer(*LAYERS["metal3.label"])).insert(db.DText(net, db.DTrans(x, y)))


def cross(cell, axis, first, second):
    """Join the half tracks at first and second (a p net and its n net) to their mirror images.

    The p net steps across on metal2 and the n net bridges it on metal3, which is the one
    place where the two halves differ."""
    low, high = min(first, second) - TRACK_WIDTH / 2, max(first, second) + TRACK_WIDTH / 2
    half = TRACK_WIDTH / 2
    rect(cell, "metal2", axis - CROSSING, first - half, axis + half, first + half)
    rect(cell, "metal2", axis - half, low, axis + half, high)
    rect(cell, "metal2", axis - half, second - half, axis + CROSSING, second + half)
    via2(cell, axis - CROSSING - half, second)
    rect(cell, "metal3", axis - CROSSING - TRACK_WIDTH, min(first, second) - half,
         axis - CROSSING, max(first, second) + half)
    rect(cell, "metal3", axis - CROSSING - TRACK_WIDTH, first - half, axis + CROSSING + TRACK_WIDTH, first + half)
    via2(cell, axis + CROSSING + half, first)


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


OTA_SWAP = dict(inp="inn", outp="outn", foldp="foldn", loadp="loadn", btp="btn", bdp="bdn", gbp="gbn")
CMFB_SWAP = dict(outp="outn", tph="tnh", tpl="tnl", bph="bnh", bpl="bnl")


def mirrored(pairs):
    return {**pairs, **{value: key for key, value in pairs.items()}}


def ota():
    pair = dict(w=5, l=0.5, ng=2)    # xinp and xinn, 8 fingers each
    tail = dict(w=6, l=2, ng=3)      # two halves, one in each half of the cell
    load = dict(w=3, l=2)            # xplp and xpln, two halves each
    pcas = dict(w=6, l=1)            # xpcp and xpcn, two halves each
    btail = dict(w=2, l=2)
    bpair = dict(w=1, l=2)
    sink = dict(w=0.75, l=2)         # xsbp, xsbn, xscp, xscn, 4 fingers each
    ncas = dict(w=3, l=1)            # xncp and xncn, two halves each
    bload = dict(w=1, l=2)
    clamp = dict(w=0.5, l=0.13)      # xclp and xcln

    # Only the left half is drawn. Its mirror image with the nets swapped completes the cell, so
    # every coupling of a p net equals that of its n net.
    block = Block("ota", swap=mirrored(OTA_SWAP), outer=True)

    def p(gate, source, drain, size):
        return Fet("pmos", gate, source, drain, **size)

    def n(gate, source, drain, size):
        return Fet("nmos", gate, source, drain, **size)

    # nmos sinks, interdigitated over two rows
    a, c = n("vbn", "vss", "foldp", sink), n("cmc", "vss", "foldp", sink)
    end = dummy("nmos", "vss", **sink)
    y = block.row(0, [end, a, c, c, a], order="vss foldp vss".split())
    y = block.row(y, [end, c, a, a, c], order="vss foldp vss".split())

    # nmos cascodes with the fold clamp, and booster loads
    end = dummy("nmos", "vss", **ncas)
    cascode = n("gbp", "foldp", "outn", ncas)
    y = block.row(y, [end, n("foldp", "vss", "foldp", clamp), cascode, cascode, end],
                  order="vss foldp outn vss".split())
    end = dummy("nmos", "vss", **bload)
    y = block.row(y, [end, n("bdp", "vss", "bdp", bload), n("bdp", "vss", "gbp", bload), end],
                  order="vss bdp gbp vss".split())

    # booster input pair in its own well
    end = dummy("pmos", "btp", **bpair)
    y = block.row(y, [end, p("vbnc", "btp", "bdp", bpair), p("foldp", "btp", "gbp", bpair), end], well="btp",
                  order="btp bdp gbp btp".split())

    # pmos cascodes
    end, cascode = dummy("pmos", "avdd", **pcas), p("vbpc", "loadp", "outn", pcas)
    y = block.row(y, [end, cascode, cascode, end], well="avdd", order="avdd loadp outn avdd".split())

    # booster tail, half the tail and the load on vbp
    end, half = dummy("pmos", "avdd", **load), p("vbp", "avdd", "tail", tail)
    y = block.row(y, [end, p("vbp", "avdd", "btp", btail), half, p("vbp", "avdd", "loadp", load),
                      p("vbp", "avdd", "loadp", load)], well="avdd", order="avdd btp loadp tail avdd".split())

    # input pair in common centroid
    # The mirror turns each xinp unit into an xinn unit, so the rows read A B | A B and B A | B A
    # across the axis. inp and inn, and foldp and foldn, change places at the axis in the lower row.
    end = dummy("pmos", "tail", **pair)
    plus, minus = p("inp", "tail", "foldp", pair), p("inn", "tail", "foldn", pair)
    y = block.row(y, [end, plus, minus, end], well="tail", order="tail foldp foldn tail".split(),
                  cross=[("inp", "inn"), ("foldp", "foldn")])
    block.row(y, [end, minus, plus, end], well="tail", order="tail foldp foldn tail".split())

    block.finish("inp inn outp outn cmc vbp vbpc vbnc vbn avdd vss".split(),
                 order="inp inn foldp foldn outn gbp bdp btp loadp tail vbn cmc vbnc vbpc vbp avdd vss".split())
    return block


def cmfb():
    switch = dict(w=0.15, l=0.5)
    half = dict(w=0.15, l=0.25)      # dummies on cmc
    sense = 16.3                     # xsp and xsn
    unit = 8.1                       # switched capacitors
    gap = 2.5
    sense_gap = 2.6                  # puts the cmc stubs of xsp and xsn on their columns

    # the outp half only, mirrored about the phi1b column as in the ota
    block = Block("cmfb", swap=mirrored(CMFB_SWAP))

    def n(gate, source, drain, size=switch):
        return Fet("nmos", gate, source, drain, **size)

    # Top and bottom plate tracks are kept in separate groups, because a track between a top
    # plate and a bottom plate acts as an extra switched capacitor to the wrong reference.

    # references in phi2
    end = dummy("nmos", "vss", **switch)
    y = block.row(0, [end, n("phi2", "vcm", "tpl"), n("phi2", "vbcm", "bpl"), n("phi2", "vrefp", "tph"),
                      n("phi2", "vbcm", "bph"), end],
                  order="vss vcm tpl vrefp tph vss vbcm bpl bph vss".split())

    # outputs in phi1 with the cmc dummies, cmc on top between vss shields
    y = block.row(y, [end, n("phi1", "outp", "tpl"), n("phi1", "cmc", "bpl"), n("phi1b", "cmc", "cmc", half),
                      n("phi1", "outp", "tph"), n("phi1", "cmc", "bph"), n("phi1b", "cmc", "cmc", half), end],
                  order="vss outp tpl tph vss bpl bph vss cmc vss".split())

    # columns, both cmc columns between vss
    columns = "avdd phi2b phi2 vcm tpl tph vrefp vss bpl bph vbcm vss outp vss cmc vss phi1 phi1b".split()
    middle = block.right + 1.0 + (len(columns) - 1) * COLUMN_PITCH

    # capacitor tracks
    bundle = "cmc outp vss tpl tph vss bpl bph".split()
    track_y = {}
    for index, net in enumerate(bundle):
        if net == "vss":
            block.track(net, y + index * TRACK_PITCH, middle)
        else:
            track_y[net] = y + index * TRACK_PITCH

    # capacitors, the sense one next to the axis over the columns
    cap_y = y + len(bundle) * TRACK_PITCH + 3.0
    x = middle - sense_gap / 2 - sense
    capacitor(block, x, cap_y, sense, "cmc", "outp", track_y, mirror=True)
    capacitor(block, x - gap - unit, cap_y, unit, "tph", "bph", track_y, mirror=True)
    capacitor(block, x - 2 * (gap + unit), cap_y, unit, "tpl", "bpl", track_y, mirror=True)

    block.finish("outp outn cmc vbcm vcm vrefp phi1 phi1b phi2 phi2b avdd vss".split(), order=columns)
    return block


def chopper_ota():
    switch = dict(w=6, l=0.5)

    # mirrored about the middle, ap with an and bp with bn, so both sides see the same wiring
    block = Block("chopper_ota")
    end = dummy("nmos", "vss", **switch)
    block.row(0, [end, Fet("nmos", "c", "ap", "bp", **switch), Fet("nmos", "cb", "ap", "bn", **switch),
                  Fet("nmos", "cb", "bp", "an", **switch), Fet("nmos", "c", "bn", "an", **switch), end],
              order="vss ap bp bn an vss".split())
    block.finish("ap an bp bn c cb vss".split(), order="c vss ap bp cb bn an vss c".split(), span=True)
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
                 order="ci vss avdd inp outp cib outn inn avdd vss ci".split(), span=True)
    return block


# devices and their nets, for the plot
os.makedirs("build/gds", exist_ok=True)
placement = {}
for build in (ota, cmfb, chopper_ota, chopper_in):
    block = build()
    block.cell.write(f"build/gds/{block.cell.name}.gds")
    placement[block.cell.name] = [
        dict(kind=fet.kind, gate=fet.gate, source=fet.source, drain=fet.drain,
             box=[round(value, 3) for value in (box.left, box.bottom, box.right, box.top)])
        for fet, box in block.devices]
with open("build/gds/placement.json", "w") as file:
    json.dump(placement, file, indent=1)
