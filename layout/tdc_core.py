#!/usr/bin/env python3
"""Draws the Vernier ring core tdc_core in Magic (python3 layout/tdc_core.py BUILD_DIR).

Writes BUILD_DIR/layout/tdc_core.tcl, runs Magic on it with the kit's technology and leaves
BUILD_DIR/layout/tdc_core.mag and BUILD_DIR/gds/tdc_core.gds. Devices are Magic's own kit
device types (nmos, pmos, rppd), painted here; the rppd's EXTBlock, which Magic leaves out of
its GDS, is added to the GDS afterwards.

Floorplan, bottom to top (the two halves are mirror images about the middle rail):

    row S   slow ring, seven stage cells            nodes on Metal3 over the row; pins up
    chan 1  Metal3 tracks: the slow taps, g, rb, sst and the falling-edge arbiters' outputs
    row A1  the seven falling-edge arbiters, flipped pins down, Metal2 -> Metal4 stacks
    row A2  the seven rising-edge arbiters           pins up, Metal2 -> Metal4 stacks
    chan 2  Metal3 tracks: the fast taps, g, rb, fst and the rising-edge arbiters' outputs
    row F   fast ring, flipped                      nodes on Metal3 over the row; pins down

The seven positions of a ring sit in the columns 0 6 1 5 2 4 3, so each node spans two column
pitches; a column holds one position's two stage cells and its two arbiters, and the columns
whose stages run left are drawn mirrored. Every ring node is one Metal3 run over its own row,
the right-running nodes above the gate pads and the left-running ones below, a vss shield
between them, every run as long as the longest. Every gate is drawn on one grid: diffusion
contacts and gates alternate every G, gate inputs are pads on a middle lane, outputs join on a
lane below it; a net that leaves its row rises on Metal2 to its channel and takes the track of
its kind there. Metal4 carries the arbiter rows' pins, the taps that cross to the other
channel, and the arbiters' outputs to the block's edge. Substrate and well taps run under both
rails of every row.
"""
import os
import pathlib
import subprocess
import sys

ORDER = [0, 6, 1, 5, 2, 4, 3]        # ring position in each column: every node spans two pitches
G = 460                              # nm, contact column to gate column: pad and strip clear 180 nm
P = 36 * G                           # column pitch: an arbiter's 34 G and its gap
ARB_W = 34 * G                       # an arbiter's contact columns, 0 to 34 G: a mirrored
                                     # column turns about its middle
ROW_H = 7000
# vertical plan of a row (nm, normal orientation: VSS rail at 0, VDD rail at the top)
VSS_RAIL, PSD, PSC = (0, 600), (0, 450), (145, 305)
YN0 = 800                            # nmos bottom: the tap's pSD (30 over it) 300 from the gate (pSD.j)
O_LANE = (2990, 3290)                # Metal1 joining a gate's output columns
G_Y = 3640                           # gate pad centre: 200 over the output lane, 180 under the pmos
YP1 = 5900                           # pmos top: its pSD 300 over the gate (pSD.i), short of the tap's nSD
NWELL = (3300, 6950)                 # 500 over the widest nmos, 600 under the widest pmos
NSD, NSC, VDD_RAIL = (6300, 6700), (6420, 6580), (6200, 6800)
WMAX = 2000                          # widest finger; wider devices are folded
TRACK = 460                          # Metal3 track pitch (200 wide, 260 apart)
NEAR_GAP, FAR_GAP = 500, 1300        # channel margins to the first track's middle: plain Metal2
                                     # pins / Metal2-3-4 stacks
# Metal3 over each ring row (row v): the nodes that run right on A, those that run left on B,
# one either side of the gate pads so every riser is about as long, and a vss shield between.
# Shields at 400 nm on both sides had put 9.4 fF on each slow node; one shield 1 um off, 5.7
TRACK_A, TRACK_B, SHIELDS = G_Y + 1200, G_Y - 1200, (G_Y,)


STRAP_W = 1000                       # supply straps on Metal2 at both sides, joined to every rail


class Layout:
    """Magic paint commands in nm; labels become the cell's ports"""

    def __init__(self):
        self.cmds, self.ports, self.extblock = [], [], []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cmds.append(f"box {x0 / 1000:g}um {y0 / 1000:g}um {x1 / 1000:g}um {y1 / 1000:g}um; paint {layer}")

    def port(self, name, layer, x, y):
        self.ports.append((name, layer, x, y))

    def tcl(self, cell, mag_dir, gds):
        out = ["drc off", f"load {cell} -silent"] + self.cmds
        for k, (name, layer, x, y) in enumerate(self.ports):
            out += [f"box {(x - 50) / 1000:g}um {(y - 50) / 1000:g}um {(x + 50) / 1000:g}um {(y + 50) / 1000:g}um",
                    f"label {name} c {layer}", f"port make {k + 1}"]
        out += ["select top cell", f"cd {mag_dir}", f"save {cell}", f"gds write {gds}", "quit -noprompt"]
        return "\n".join(out) + "\n"


class Row:
    """a row of gates; local v runs from the VSS rail up, a flipped row is mirrored"""

    def __init__(self, lay, y0, flip, x0, x1):
        self.lay, self.y0, self.flip, self.x0, self.x1 = lay, y0, flip, x0, x1
        self.pins = []       # (net, x): Metal2 leaving the row's channel side
        self.exits = []      # (net, x): Metal2 leaving the row's outer side
        self.tracks = {}     # net -> v of its Metal3 track over the row (ring nodes, arbiter nets)
        self.track_pins = [] # (net, x): Metal2 up or down to that track
        self.axis = None     # x of a stage cell's mirror axis while one is drawn mirrored

    def y(self, v):
        return self.y0 + (ROW_H - v if self.flip else v)

    def x(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def rect(self, layer, x0, v0, x1, v1):
        self.lay.rect(layer, self.x(x0), self.y(v0), self.x(x1), self.y(v1))

    def frame(self):
        r = self.rect
        r("psd", self.x0, PSD[0], self.x1, PSD[1])
        r("psc", self.x0 + 200, PSC[0], self.x1 - 200, PSC[1])
        r("metal1", self.x0 - 3 * STRAP_W, VSS_RAIL[0], self.x1 + 3 * STRAP_W, VSS_RAIL[1])
        r("nwell", self.x0, NWELL[0], self.x1, NWELL[1])
        r("nsd", self.x0 + 250, NSD[0], self.x1 - 250, NSD[1])         # the well 240 around (NW.e)
        r("nsc", self.x0 + 450, NSC[0], self.x1 - 450, NSC[1])
        r("metal1", self.x0 - 3 * STRAP_W // 2, VDD_RAIL[0], self.x1 + 3 * STRAP_W // 2, VDD_RAIL[1])

    def via1(self, x, v):
        """Via1 centred at (x, v): Metal1 5 nm around and 50 nm more along v, Metal2 the same"""
        self.rect("metal1", x - 105, v - 150, x + 105, v + 150)
        self.rect("via1", x - 100, v - 100, x + 100, v + 100)
        self.rect("metal2", x - 100, v - 150, x + 100, v + 150)

    def pin(self, net, x, v, out=True):
        if net in self.tracks:
            vt = self.tracks[net]
            lo, hi = min(v, vt) - 150, max(v, vt) + 150
            if hi - lo < 800:                   # Metal2's least area, 0.144 um2 (M2.d)
                lo, hi = (hi - 800, hi) if vt < v else (lo, lo + 800)
            self.rect("metal2", x - 100, lo, x + 100, hi)
            self.rect("via2", x - 100, vt - 100, x + 100, vt + 100)
            self.track_pins.append((net, self.x(x)))
        elif out:
            self.rect("metal2", x - 100, v - 150, x + 100, ROW_H)
            self.pins.append((net, self.x(x)))
        else:
            self.rect("metal2", x - 100, 0, x + 100, v + 150)
            self.exits.append((net, self.x(x)))

    def gate_pad(self, net, gx, top):
        r = self.rect
        r("poly", gx - 65, YN0 - 180, gx + 65, top)
        r("poly", gx - 150, G_Y - 150, gx + 150, G_Y + 150)
        r("pc", gx - 80, G_Y - 80, gx + 80, G_Y + 80)
        r("metal1", gx - 160, G_Y - 150, gx + 160, G_Y + 150)      # 320 x 300: Metal1's least area
        r("via1", gx - 100, G_Y - 100, gx + 100, G_Y + 100)
        self.pin(net, gx, G_Y)

    def gate(self, x, gates, ncols, pcols, wn, wp, out, pin="up"):
        """a static gate: gates[i] drives poly column i (at x + (2i+1) G); ncols and pcols name
        the nets of the contact columns (at x + 2i G; None: an uncontacted series node); wn and
        wp are finger widths. Returns the x of the output columns."""
        r = self.rect
        right = x + 2 * len(gates) * G
        if wn:
            r("ndiff", x - 150, YN0, right + 150, YN0 + wn)
        if wp:
            r("pdiff", x - 150, YP1 - wp, right + 150, YP1)
        for i, net in enumerate(gates):
            self.gate_pad(net, x + (2 * i + 1) * G, YP1 + 180 if wp else G_Y + 150)
        outs, joins = [], {}
        for side, cols, w in (("n", ncols, wn), ("p", pcols, wp)):
            if not w:
                continue
            lo, hi = (YN0 + 70, YN0 + w - 70) if side == "n" else (YP1 - w + 70, YP1 - 70)
            for i, net in enumerate(cols):
                if net is None:
                    continue
                cx = x + 2 * i * G
                r("ndc" if side == "n" else "pdc", cx - 80, lo, cx + 80, hi)
                m_lo, m_hi = lo - 50, hi + 50
                if net == "vss":
                    m_lo = VSS_RAIL[1] - 100
                elif net == "vdd":
                    m_hi = VDD_RAIL[0] + 100
                elif net == out:
                    if side == "n":
                        m_hi = O_LANE[0] + 10
                    else:
                        m_lo = O_LANE[1] - 10
                    outs.append(cx)
                else:                          # a folded stack's middle node
                    joins.setdefault(net, []).append(cx)
                r("metal1", cx - 80, m_lo, cx + 80, m_hi)
        for xs in joins.values():              # joined on Metal2 over the nmos
            v = YN0 + wn // 2
            for cx in xs:
                self.via1(cx, v)
            r("metal2", min(xs) - 150, v - 100, max(xs) + 150, v + 100)
        r("metal1", min(outs) - 105, O_LANE[0], max(outs) + 105, O_LANE[1])
        if pin:
            v = (O_LANE[0] + O_LANE[1]) // 2
            self.via1(outs[0], v)
            self.pin(out, outs[0], v, pin == "up")
        return outs

    def inverter(self, x, a, z, wn, wp, pin="up"):
        return self.gate(x, [a], ["vss", z], ["vdd", z], wn, wp, z, pin)

    def nand(self, x, ins, z, wn, wp):
        """series nmos from the output (first input on top) down to vss; pmos in parallel"""
        ncols = [z] + [None] * (len(ins) - 1) + ["vss"]
        pcols = ["vdd" if i % 2 == 0 else z for i in range(len(ins) + 1)]
        return self.gate(x, ins, ncols, pcols, wn, wp, z)


def ring_stage(row, ring, p, x):
    """a stage cell: the ring gate (four gate columns, the start nand's), the slow ring's rppd,
    a dummy nmos gate and three taps; the node's pin at 14 G"""
    node, prev = f"{ring}{p}", f"{ring}{(p - 1) % 7}"
    drive = f"{ring}{p}d" if ring == "s" else node
    start = "sst" if ring == "s" else "fst"
    if p == 0:
        # start nand, 4 um each way as two folded fingers: nmos out-A-x-B-vss-B-x-A-out
        row.gate(x, [prev, start, start, prev], [drive, f"{ring}g_0", "vss", f"{ring}g_0", drive],
                 ["vdd", drive, "vdd", drive, "vdd"], WMAX, WMAX, drive, pin=None)
        out_x = x
    else:
        # ring inverter 2/4 um as two fingers of 1/2 um: four times the minimum area
        row.gate(x, [prev, prev], ["vss", drive, "vss"], ["vdd", drive, "vdd"], 1000, 2000, drive, pin=None)
        out_x = x + 2 * G
    node_x = x + 14 * G
    lo, hi = O_LANE
    yc = (lo + hi) // 2
    if ring == "s":
        # rppd 0.5/1.0 um across the output lane: heads of 430 nm, the body 400 from diffusion
        h0 = x + 8 * G + 600                # its pSD (180 round the poly) 270 from the nand (pSD.d)
        b0, b1 = h0 + 430, h0 + 1430
        row.rect("poly", h0, yc - 250, b1 + 430, yc + 250)
        row.rect("rppd", b0, yc - 250, b1, yc + 250)
        # Magic writes no EXTBlock (111/0) for an rppd: added to the GDS over its pSD
        row.lay.extblock.append((row.x(h0 - 180), row.y(yc - 430), row.x(b1 + 610), row.y(yc + 430)))
        for pcx in (h0 + 70, b1 + 200):
            row.rect("pc", pcx, yc - 180, pcx + 160, yc + 180)
            row.rect("metal1", pcx - 50, yc - 180, pcx + 210, yc + 180)
        row.rect("metal1", out_x, lo, h0 + 120, hi)
        row.rect("metal1", b1 + 250, lo, node_x, hi)
    else:
        row.rect("metal1", out_x, lo, node_x, hi)
    row.via1(node_x, yc)
    row.pin(node, node_x, yc)
    if p != 6:
        # dummy nmos 2 um on the node: the start nand's wider nmos input, on every other node
        dummy(row, x + 16 * G, node)
    tb, tt, tc = f"{ring}b{p}", f"{ring}t{p}", f"{ring}c{p}"
    row.inverter(x + 20 * G, node, tb, 500, 1000)                  # arbiter tap, falling edges
    if ring == "s":                                                 # arbiter tap, rising edges,
        row.inverter(x + 24 * G, tb, tt, 750, 1500)                 # 1.5 times in the slow ring
    else:
        row.inverter(x + 24 * G, tb, tt, 500, 1000)
    row.inverter(x + 28 * G, node, tc, 500, 1000, pin="down")      # counter tap, to the edge


def dummy(row, x, node):
    """an nmos with source and drain on vss, gate on the node"""
    row.rect("ndiff", x - 150, YN0, x + 2 * G + 150, YN0 + 2000)
    row.gate_pad(node, x + G, G_Y + 150)
    for cx in (x, x + 2 * G):
        row.rect("ndc", cx - 80, YN0 + 70, cx + 80, YN0 + 1930)
        row.rect("metal1", cx - 80, VSS_RAIL[1] - 100, cx + 80, YN0 + 1980)


def arbiter(row, e, x):
    """mutex on the two rising edges, the fast side granted only while g is high; a grant to
    the fast side that the slow edge then meets sets the hit latch, held until rb"""
    p, tap = e % 7, ("b" if e % 2 == 0 else "t")
    a, b, out = f"s{tap}{p}", f"f{tap}{p}", f"a{e}"
    na, nb, xg, sn, hb = (f"a{e}{n}" for n in ("na", "nb", "x", "sn", "hb"))
    row.nand(x, [a, nb], na, 800, 600)                  # mutex, slow side: wide for a small offset
    row.nand(x + 6 * G, [b, "g", na], nb, 1200, 600)    # mutex, fast side: three-stack at 1.5x
    row.inverter(x + 14 * G, nb, xg, 300, 600)          # fast grant
    row.nand(x + 18 * G, [a, xg], sn, 500, 400)         # set: slow edge after a fast grant
    row.nand(x + 24 * G, [sn, hb], out, 800, 1200)      # hit latch: a wide pull-up
    row.nand(x + 30 * G, [out, "rb"], hb, 400, 300)     # hit latch, cleared by rb


# Every column holds one ring position: its slow and fast stage cells and its two arbiters, the
# one on falling edges (b taps) in row A1 by the slow ring's channel and the one on rising edges
# (t taps) in row A2 by the fast ring's. A column is drawn whole, mirrored where its stages are,
# so every tap reaches its arbiter through the same wires. In column-local x (normal column):
# the channel tracks, counted from the ring row's side, and the Metal4 that crosses the arbiter
# rows: fb and st cross, sb and ft carry a stub as long as the crossing, and the outputs leave
# over the ring rows to the block's edge. Taps that overlap are kept a track apart by a net that
# holds still through a conversion (rb, the start), and g and rb far apart: on neighbouring
# tracks g and rb had shared 41 fF, and fb and ft, which switch in opposite directions, 2.75 fF
TRACKS = {"s": {"sb": 0, "rb": 1, "st": 2, "fb": 2, "sst": 3, "a": 5, "g": 6},
          "f": {"ft": 0, "rb": 1, "fb": 2, "fst": 3, "st": 4, "a": 5, "g": 6}}
CHANNEL_TRACKS = 7
CROSS = {"fb": 5 * G, "st": 27 * G}
STUB = {"sb": 12 * G, "ft": 21 * G}
EXIT = 29 * G
# arbiter nets that stay in the arbiter row, on Metal3 over it
LOCAL = {"na": G_Y + 900, "x": G_Y + 900, "hb": G_Y + 900, "nb": G_Y - 900, "sn": G_Y - 900}


def role(net):
    """a net's name without its position or event"""
    return net.rstrip("0123456789") if net[0] != "a" else "a"


class Channel:
    """Metal3 tracks between a ring row (near: pins on Metal2) and an arbiter row (far: pins
    stacked up to Metal4); sign is +1 where the far row lies above"""

    def __init__(self, ring, y_near, sign, height):
        self.ring, self.y_near, self.sign, self.height = ring, y_near, sign, height
        self.y_far = y_near + sign * height
        self.nets = {}        # net -> [(x, kind)]: kind "near", "far", "m4" or "edge"

    def add(self, net, x, kind):
        self.nets.setdefault(net, []).append((x, kind))

    def track_y(self, net):
        return self.y_near + self.sign * (NEAR_GAP + TRACKS[self.ring][role(net)] * TRACK)


def build():
    """the rows and channels at their places; returns the layout, rows, channels and extent"""
    lay = Layout()
    chan_h = NEAR_GAP + CHANNEL_TRACKS * TRACK + FAR_GAP
    x0, x1 = -2 * G, 7 * P
    y_c1 = ROW_H
    y_a1 = y_c1 + chan_h
    y_a2 = y_a1 + ROW_H
    y_c2 = y_a2 + ROW_H
    y_f = y_c2 + chan_h
    rows = {"S": Row(lay, 0, False, x0, x1), "A1": Row(lay, y_a1, True, x0, x1),
            "A2": Row(lay, y_a2, False, x0, x1), "F": Row(lay, y_f, True, x0, x1)}
    for row in rows.values():
        row.frame()
    col = ORDER.index
    for ring in ("s", "f"):
        for p in range(7):
            rows[ring.upper()].tracks[f"{ring}{p}"] = TRACK_A if col((p + 1) % 7) > col(p) else TRACK_B
    columns = []
    for c, p in enumerate(ORDER):
        # a column whose stages' input and output both run left is drawn mirrored, so each node
        # leaves towards the next stage as the others' do
        mirrored = col((p - 1) % 7) > c > col((p + 1) % 7)
        axis = c * P + ARB_W // 2 if mirrored else None
        falling, rising = (p, p + 7) if p % 2 == 0 else (p + 7, p)
        for name, e in (("A1", falling), ("A2", rising)):
            for net, v in LOCAL.items():
                rows[name].tracks[f"a{e}{net}"] = v
        for name, draw in (("S", lambda r: ring_stage(r, "s", p, c * P)),
                           ("F", lambda r: ring_stage(r, "f", p, c * P)),
                           ("A1", lambda r: arbiter(r, falling, c * P)),
                           ("A2", lambda r: arbiter(r, rising, c * P))):
            rows[name].axis = axis
            draw(rows[name])
            rows[name].axis = None
        columns.append((p, c * P, axis))
    c1, c2 = Channel("s", y_c1, +1, chan_h), Channel("f", y_f, -1, chan_h)
    for chan, near, far in ((c1, rows["S"], rows["A1"]), (c2, rows["F"], rows["A2"])):
        for net, x in near.pins:
            chan.add(net, x, "near")
        for net, x in far.pins:
            chan.add(net, x, "far")
    return lay, rows, (c1, c2), columns, (x0, x1, y_f + ROW_H)


def local_tracks(row):
    """Metal3 over an arbiter row for the nets that stay in it"""
    runs = {}
    for net, x in row.track_pins:
        lo, hi = runs.get(net, (x, x))
        runs[net] = (min(lo, x), max(hi, x))
    for net, (lo, hi) in runs.items():
        v = row.tracks[net]
        row.rect("metal3", lo - 150, v - 100, max(hi + 150, lo + 650), v + 100)


def ring_tracks(row, strap_lo, strap_hi):
    """each ring node's Metal3 run, all of one length: a node shorter than the longest runs on
    past its outer end; a vss shield between the two tracks, tied to the vss straps. Returns
    the length of the runs"""
    runs = {}
    for net, x in row.track_pins:
        lo, hi = runs.get(net, (x, x))
        runs[net] = (min(lo, x), max(hi, x))
    length = max(hi - lo for lo, hi in runs.values())
    for net, (lo, hi) in runs.items():
        mates = [r for n, r in runs.items() if row.tracks[n] == row.tracks[net]]
        if lo == min(r[0] for r in mates):
            lo = hi - length
        elif hi == max(r[1] for r in mates):
            hi = lo + length
        assert hi - lo == length, net
        runs[net] = (lo, hi)
        v = row.tracks[net]
        row.rect("metal3", lo - 150, v - 100, hi + 150, v + 100)
    lo = min(min(r[0] for r in runs.values()) - 750, strap_lo[0])
    hi = max(max(r[1] for r in runs.values()) + 750, strap_hi[1])
    for v in SHIELDS:
        row.rect("metal3", lo, v - 100, hi, v + 100)
        for sx0, sx1 in (strap_lo, strap_hi):
            for vx in range(sx0 + 150, sx1 - 300, 450):
                row.rect("via2", vx, v - 100, vx + 200, v + 100)
    return length


def plan(chans, columns, x0):
    """the Metal4 of every column, at fixed column-local x (mirrored with the column), and the
    global inputs at the left edge. Returns (net, x, from channel, to): to is a channel, or
    (channel, net) for a stub as deep as that net's track, or None for the block's edge"""
    c1, c2 = chans
    m4 = []
    for p, base, axis in columns:
        at = (lambda x: 2 * axis - (base + x)) if axis is not None else (lambda x: base + x)
        falling = "b" if p % 2 == 0 else "t"
        e_b, e_t = (p, p + 7) if falling == "b" else (p + 7, p)
        for net, src, dst in ((f"fb{p}", c2, c1), (f"st{p}", c1, c2)):
            x = at(CROSS[net[:2]])
            src.add(net, x, "m4")
            dst.add(net, x, "m4")
            m4.append((net, x, src, dst))
        for net, src, dst, like in ((f"sb{p}", c1, c2, f"fb{p}"), (f"ft{p}", c2, c1, f"st{p}")):
            x = at(STUB[net[:2]])
            src.add(net, x, "m4")
            m4.append((net, x, src, (dst, like)))
        for net, chan in ((f"a{e_b}", c1), (f"a{e_t}", c2)):
            x = at(EXIT)
            chan.add(net, x, "m4")
            m4.append((net, x, chan, None))
    # the global inputs enter at the left edge; g and rb join both channels there on Metal4
    x_edge = x0 - 4 * STRAP_W
    for k, net in enumerate(("g", "rb")):
        x = x_edge + (k + 1) * G
        c1.add(net, x, "m4")
        c2.add(net, x, "m4")
        m4.append((net, x, c1, c2))
    for chan, nets in ((c1, ("sst", "g", "rb")), (c2, ("fst", "g", "rb"))):
        for net in nets:
            chan.add(net, x_edge, "edge")
    return m4, x_edge


def draw_channel(lay, chan):
    s = chan.sign
    y_stack = chan.y_far - s * 650
    for net, pins in chan.nets.items():
        t = chan.track_y(net) - s * 100
        xs = [x for x, _ in pins]
        lo, hi = min(xs) - 150, max(xs) + 150
        lay.rect("metal3", lo, t, max(hi, lo + 800), t + s * 200)
        for x, kind in pins:
            if kind == "near":
                lay.rect("metal2", x - 100, chan.y_near, x + 100, t + s * 250)
                lay.rect("via2", x - 100, t, x + 100, t + s * 200)
            elif kind == "far":
                lay.rect("metal2", x - 100, chan.y_far, x + 100, y_stack - s * 150)
                lay.rect("via2", x - 100, y_stack - 100, x + 100, y_stack + 100)
                lay.rect("metal3", x - 100, y_stack - 380, x + 100, y_stack + 380)
                lay.rect("via3", x - 100, y_stack - 100, x + 100, y_stack + 100)
                lay.rect("metal4", x - 100, y_stack + s * 150, x + 100, t - s * 50)
                lay.rect("via3", x - 100, t, x + 100, t + s * 200)
            elif kind == "m4":
                lay.rect("via3", x - 100, t, x + 100, t + s * 200)


def add_extblock(gds, boxes):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layer = layout.layer(111, 0)
    for x0, y0, x1, y1 in boxes:
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        top.shapes(layer).insert(box.to_dtype(0.001).to_itype(layout.dbu))
    layout.write(str(gds))


def main():
    build_dir = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build")
    lay, rows, chans, columns, (x0, x1, top) = build()
    straps = (x0 - 3 * STRAP_W, x0 - 2 * STRAP_W), (x1 + 2 * STRAP_W, x1 + 3 * STRAP_W)
    node_run = [ring_tracks(rows[r], *straps) for r in ("S", "F")][0]
    for r in ("A1", "A2"):
        local_tracks(rows[r])
    m4, x_edge = plan(chans, columns, x0)
    for chan in chans:
        draw_channel(lay, chan)
    for net, x, src, dst in m4:
        t0 = src.track_y(net) - src.sign * 150
        if isinstance(dst, tuple):            # a stub as deep into the other channel as a crossing
            t1 = dst[0].track_y(dst[1]) - dst[0].sign * 150
        elif dst is None:                     # to the block's edge beyond the ring row
            t1 = 0 if src.sign > 0 else top
            t0 += src.sign * 300
            lay.port(net, "metal4", x, t1 + (100 if t1 == 0 else -100))
        else:
            t1 = dst.track_y(net) - dst.sign * 150
        lay.rect("metal4", x - 100, t0, x + 100, t1)
    c1, c2 = chans
    for chan, net in ((c1, "sst"), (c1, "g"), (c1, "rb"), (c2, "fst")):
        lay.port(net, "metal3", x_edge, chan.track_y(net))
    # counter taps leave the ring rows at the block's bottom and top edges on Metal2
    for row, y in ((rows["S"], 100), (rows["F"], top - 100)):
        for net, x in row.exits:
            lay.port(net, "metal2", x, y)
    # supply straps on Metal2 at both sides, one via1 every 0.5 um along each rail
    for side, (v0, v1) in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
        off = 3 * STRAP_W if side == "vss" else 3 * STRAP_W // 2
        for sx in (x0 - off, x1 + off - STRAP_W):
            lay.rect("metal2", sx, 0, sx + STRAP_W, top)
            for row in rows.values():
                for vx in range(sx + 150, sx + STRAP_W - 300, 450):
                    row.rect("via1", vx, v0 + 200, vx + 200, v0 + 400)
        lay.port(side, "metal2", x0 - off + STRAP_W // 2, top // 2)
    out = build_dir / "layout"
    out.mkdir(parents=True, exist_ok=True)
    (build_dir / "gds").mkdir(parents=True, exist_ok=True)
    gds = (build_dir / "gds" / "tdc_core.gds").resolve()
    for old in (out / "tdc_core.mag", gds):      # Magic would load and paint over an old one
        old.unlink(missing_ok=True)
    (out / "tdc_core.tcl").write_text(lay.tcl("tdc_core", out.resolve(), gds))
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str((out / "tdc_core.tcl").resolve())],
                         cwd=out, capture_output=True, text=True, timeout=600)
    (out / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode or not gds.exists():
        sys.exit(f"magic failed: see {out / 'magic.log'}")
    add_extblock(gds, lay.extblock)
    print(f"tdc_core: {top / 1000:.2f} um high, every ring node's Metal3 run {node_run / 1000:.2f} um, {gds}")


if __name__ == "__main__":
    main()
