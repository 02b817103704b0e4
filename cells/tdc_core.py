#!/usr/bin/env python3
"""Writes cells/tdc_core.sch and cells/tdc_core.sym (python3 cells/tdc_core.py).

The core is two rows of seven identical stage cells, one row a ring. A stage cell is the ring
stage, its taps and the two arbiters of its position; the slow row adds a series rppd."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
PITCH_X, ROW_Y, DEVICE_DX = 3600, 1600, 400

# ring stage: both rings alike, so the step is the rppd's alone
RING_N, RING_P, RING_L = "2.0u", "4.0u", "0.13u"
NAND_N = "4.0u"
SLOW_R_W, SLOW_R_L = "0.5u", "1.0u"
TAP_N, TAP_P = "0.5u", "1.0u"
SLOW_TAP2_N, SLOW_TAP2_P = "0.75u", "1.5u"

PORTS = (["vdd", "vss", "sst", "fst", "g", "rb"] + [f"a{e}" for e in range(14)]
         + [f"sc{p}" for p in range(7)] + [f"fc{p}" for p in range(7)])
INPUTS = {"sst", "fst", "g", "rb"}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label = 0

    def pin(self, x, y, net):
        self.label += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.12 0.12 {{}}")

    def mos(self, kind, name, x, y, d, g, s, w, l, note):
        body = "vdd" if kind == "pmos" else "vss"
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 "
                          f"model=sg13_lv_{kind} spiceprefix=X}}")
        top, bottom = (s, d) if kind == "pmos" else (d, s)
        self.pin(x + 20, y - 30, top)
        self.pin(x + 20, y + 30, bottom)
        self.pin(x - 20, y, g)
        self.pin(x + 20, y, body)
        self.text(x + 40, y + 40, note)

    def two_pin(self, symbol, attributes, x, y, a, b, note):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        self.pin(x, y - 30, a)
        self.pin(x, y + 30, b)
        self.text(x + 20, y + 40, note)


def inverter(sheet, name, x, y, a, z, wn, wp, l, note):
    sheet.mos("pmos", f"m{name}p", x, y, z, a, "vdd", wp, l, note)
    sheet.mos("nmos", f"m{name}n", x + DEVICE_DX, y, z, a, "vss", wn, l, note)
    return x + 2 * DEVICE_DX


def nand(sheet, name, x, y, inputs, z, wn, wp, note):
    for k, a in enumerate(inputs):
        sheet.mos("pmos", f"m{name}p{k}", x, y, z, a, "vdd", wp, "0.13u", note)
        x += DEVICE_DX
    below = z
    for k, a in enumerate(inputs):
        foot = "vss" if k == len(inputs) - 1 else f"{name}_{k}"
        sheet.mos("nmos", f"m{name}n{k}", x, y, below, a, foot, wn, "0.13u", note)
        below = foot
        x += DEVICE_DX
    return x


def arbiter(sheet, name, x, y, a, b, out):
    """mutex on the two rising edges; the fast side is granted only while g is high; a grant to
    the fast side that the slow edge then meets sets a static latch that holds until rb"""
    na, nb, x_, sn, hb = (f"{name}{n}" for n in ("na", "nb", "x", "sn", "hb"))
    x = nand(sheet, f"{name}ma", x, y, [a, nb], na, "0.8u", "0.6u", "mutex, slow side: wide for a small offset")
    x = nand(sheet, f"{name}mb", x, y, [b, "g", na], nb, "1.2u", "0.6u",
             "mutex, fast side: three-stack at 1.5x, g gates the grant")
    x = inverter(sheet, f"{name}x", x, y, nb, x_, "0.3u", "0.6u", "0.13u", "fast grant")
    x = nand(sheet, f"{name}s", x, y, [a, x_], sn, "0.5u", "0.4u",
             "set: slow edge after a fast grant, three gate delays ahead of the grant's false flip")
    x = nand(sheet, f"{name}q", x, y, [sn, hb], out, "0.8u", "1.2u",
             "hit latch: a wide pull-up, so a hit reaches the hit tree and closes g soon")
    x = nand(sheet, f"{name}h", x, y, [out, "rb"], hb, "0.4u", "0.3u", "hit latch, cleared by rb")
    return x


def stage(sheet, ring, p, y):
    x = p * PITCH_X * 8
    node = f"{ring}{p}"
    prev = f"{ring}{(p - 1) % 7}"
    drive = f"{ring}{p}d" if ring == "s" else node
    start = "sst" if ring == "s" else "fst"
    if p == 0:
        x = nand(sheet, f"{ring}g", x, y, [prev, start], drive, NAND_N, RING_P,
                 "start nand: stacked nmos at twice the ring width, pull-down as an inverter's")
    else:
        x = inverter(sheet, f"{ring}{p}", x, y, prev, drive, RING_N, RING_P, RING_L,
                     "ring stage: 2/4 um, four times the minimum area against delay mismatch")
    if ring == "s":
        sheet.two_pin("sg13g2_pr/rppd.sym", f"name=R{p} w={SLOW_R_W} l={SLOW_R_L} model=rppd body=vss "
                      "spiceprefix=X b=0 m=1", x, y, drive, node,
                      "step: about 0.7 R C of the next node, which tracks process less than the stage")
        x += 2 * DEVICE_DX
    else:
        x += 2 * DEVICE_DX
    if p != 6:
        sheet.mos("nmos", f"m{ring}{p}dum", x, y, "vss", node, "vss", RING_N, RING_L,
                  "dummy gate: the start nand's wider nmos input on every other node")
    x += 2 * DEVICE_DX
    inverted, true, counter = f"{ring}b{p}", f"{ring}t{p}", f"{ring}c{p}"
    x = inverter(sheet, f"{ring}t1{p}", x, y, node, inverted, TAP_N, TAP_P, "0.13u", "arbiter tap, falling edges")
    if ring == "s":
        x = inverter(sheet, f"{ring}t2{p}", x, y, inverted, true, SLOW_TAP2_N, SLOW_TAP2_P, "0.13u",
                     "arbiter tap, rising edges: 1.5 times the fast ring's, whose first tap's edge is "
                     "sharper (its node has no resistor); at equal size the rising-edge events lagged the "
                     "falling-edge ones by about one step (extracted, tt)")
    else:
        x = inverter(sheet, f"{ring}t2{p}", x, y, inverted, true, TAP_N, TAP_P, "0.13u", "arbiter tap, rising edges")
    x = inverter(sheet, f"{ring}t3{p}", x, y, node, counter, TAP_N, TAP_P, "0.13u",
                 "counter tap, or its dummy: every node drives one")
    return x


def main():
    sheet = Sheet()
    for k, port in enumerate(PORTS):
        kind = "iopin" if port in ("vdd", "vss") else "ipin" if port in INPUTS else "opin"
        sheet.lines.append(f"C {{{kind}.sym}} -600 {-400 + 20 * k} 0 0 {{name=p{k + 1} lab={port}}}")
    sheet.text(-600, -500, "generated by cells/tdc_core.py; junction areas: the kit's models compute "
                           "as, ad, ps and pd from w and ng")
    for p in range(7):
        stage(sheet, "s", p, 0)
        stage(sheet, "f", p, ROW_Y)
    # arbiter e compares event e of both rings: position e mod 7, falling edges (inverted taps)
    # for even e, rising edges (true taps) for odd e
    for e in range(14):
        p = e % 7
        tap = "b" if e % 2 == 0 else "t"
        x = p * PITCH_X * 8 + (e // 7) * PITCH_X * 4
        arbiter(sheet, f"a{e}", x, ROW_Y * 3 + (e % 2) * ROW_Y, f"s{tap}{p}", f"f{tap}{p}", f"a{e}")
    (HERE / "tdc_core.sch").write_text("\n".join(sheet.lines) + "\n")
    write_symbol()


def write_symbol():
    left = [p for p in PORTS if p in INPUTS]
    right = [p for p in PORTS if p not in INPUTS and p not in ("vdd", "vss")]
    height = 20 * max(len(left), len(right)) + 40
    out = ["v {xschem version=3.4.7 file_version=1.2}", 'K {type=subcircuit', 'format="@name @pinlist @symname"',
           'template="name=x1"', "}", f"T {{@symname}} -30 {-height // 2 - 16} 0 0 0.3 0.3 {{}}",
           f"T {{@name}} -30 {height // 2 + 4} 0 0 0.2 0.2 {{}}",
           f"L 4 -60 {-height // 2} 60 {-height // 2} {{}}", f"L 4 -60 {height // 2} 60 {height // 2} {{}}",
           f"L 4 -60 {-height // 2} -60 {height // 2} {{}}", f"L 4 60 {-height // 2} 60 {height // 2} {{}}"]
    top, bottom = -height // 2, height // 2
    out += [f"B 5 -2.5 {top - 22.5} 2.5 {top - 17.5} {{name=vdd dir=inout}}", f"L 4 0 {top - 20} 0 {top} {{}}",
            f"T {{vdd}} 5 {top + 5} 0 0 0.2 0.2 {{}}",
            f"B 5 -2.5 {bottom + 17.5} 2.5 {bottom + 22.5} {{name=vss dir=inout}}",
            f"L 4 0 {bottom} 0 {bottom + 20} {{}}", f"T {{vss}} 5 {bottom - 15} 0 0 0.2 0.2 {{}}"]
    for k, name in enumerate(left):
        y = top + 20 + 20 * k
        out += [f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir=in}}", f"L 4 -80 {y} -60 {y} {{}}",
                f"T {{{name}}} -55 {y - 4} 0 0 0.2 0.2 {{}}"]
    for k, name in enumerate(right):
        y = top + 20 + 20 * k
        out += [f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={name} dir=out}}", f"L 4 60 {y} 80 {y} {{}}",
                f"T {{{name}}} 55 {y - 4} 0 1 0.2 0.2 {{}}"]
    (HERE / "tdc_core.sym").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
