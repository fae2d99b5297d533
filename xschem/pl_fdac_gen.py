#!/usr/bin/env python3
"""Writes xschem/pl_fdac.sch, the frequency DAC, from its law table.

The eight segments of the 5-bit law are selected by trim_f4, trim_f3 and
trim_f2. Segment s starts at A[s] quarter cells, trim_f0 adds a[s] and trim_f1 adds
b[s], so its four codes are A, A+a, A+b and A+a+b. The cells of every
segment are built as inclusion-exclusion groups: a group gated by a set of
bits carries the part of the current that needs all of them, so no
current is subtracted. The three groups of one set of segment bits share
its switch chain, so a path has at most four series switches.

Counts are in quarter cells. A whole cell is one sg13_lv_nmos w=1.13u l=1u
on vbn. A quarter is a stack of four such devices (0.234 of a cell at every
corner, tt, slow and fast) and a half a stack of two (0.481 of a cell).

    python3 xschem/pl_fdac_gen.py xschem/pl_fdac.sch
"""

import sys

# ---------------------------------------------------------------- law
# Fitted to the centre frequency against follower current at tt, slow and
# fast (Q code 8) for every step below 3% at fast and the widest span at tt
# that allows, in passes read by the tunesweep bench; the last pass raised
# every count by about 18% so that code 16 lies above 6.5 GHz at tt with
# margin (passband row), and moved segment starts by a quarter or two
# where a boundary step grew. See design failures, section 22.
A = [92, 121, 160, 214, 291, 397, 554, 797]
a = [7, 9, 12, 18, 24, 35, 53, 87]
b = [14, 19, 26, 37, 51, 74, 114, 188]

QUARTER = 0.234  # a four-stack over a cell
HALF = 0.481     # a two-stack over a cell


def mobius(values):
    """Inclusion-exclusion weights of an 8-entry table over 3 bits."""
    weights = {}
    for s in range(8):
        total = 0
        sub = s
        while True:
            sign = (-1) ** (bin(s).count("1") - bin(sub).count("1"))
            total += sign * values[sub]
            if sub == 0:
                break
            sub = (sub - 1) & s
        weights[s] = total
    return weights


SEG_BITS = ["trim_f2", "trim_f3", "trim_f4"]


def weights():
    """Quarter counts of the start (O) and both weights (A, B) by segment bits."""
    out = {group: mobius(table) for group, table in (("O", A), ("A", a), ("B", b))}
    for group, by_bits in out.items():
        for s, q in by_bits.items():
            if q < 0:
                raise SystemExit(f"group {group}{s} has a negative weight {q}")
    return out


def groups():
    """(name, gate bits, quarter count) for every non-empty group."""
    lsb = {"O": [], "A": ["trim_f0"], "B": ["trim_f1"]}
    out = []
    for group, by_bits in weights().items():
        for s, q in by_bits.items():
            if q:
                bits = lsb[group] + [SEG_BITS[i] for i in range(3) if s >> i & 1]
                out.append((f"{group}{s}", bits, q))
    return out


def switch_size(cells):
    """Width and fingers of a switch: 2 um a cell, 4 um at least."""
    width = max(4, 2 * round(cells))
    return f"{width}u", "0.13u", max(1, width // 4)


def cell_equivalents(q):
    whole, half, quarter = cells_of(q)
    return whole + HALF * half + QUARTER * quarter


def cells_of(q):
    """Whole cells, half stacks and quarter stacks of a quarter count."""
    whole, rest = divmod(q, 4)
    return whole, (1 if rest >= 2 else 0), (1 if rest % 2 else 0)


def code_cells(code):
    """Cell equivalents of a code, at the stacks' measured ratios."""
    s, f0, f1 = code >> 2, code & 1, code >> 1 & 1
    total = 0.0
    for name, bits, q in groups():
        on = all({"trim_f0": f0, "trim_f1": f1, "trim_f2": s & 1,
                  "trim_f3": s >> 1 & 1, "trim_f4": s >> 2 & 1}[bit] for bit in bits)
        if on:
            total += cell_equivalents(q)
    return total


# ---------------------------------------------------------------- schematic
class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label = 0

    def text(self, x, y, body, size=0.15):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def banner(self, x, y, title):
        rule = "-" * 60
        self.text(x, y, f"{rule}\n{title}\n{rule}", 0.2)

    def pin(self, x, y, net, right=True):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def mos(self, kind, x, y, name, d, g, s, bulk, w, l, ng=1, m=1):
        sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m={m} model={sym} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.pin(x + 20, y - 30, top)
        self.pin(x - 20, y, g, right=False)
        self.pin(x + 20, y + 30, bottom)
        self.pin(x + 20, y, bulk)

    def npn(self, x, y, name, c, bs, e):
        self.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx=1}}")
        self.pin(x + 20, y - 30, c)
        self.pin(x - 20, y, bs, right=False)
        self.pin(x + 20, y + 30, e)
        self.pin(x + 20, y, "vss")

    def res(self, x, y, name, a_, b_, w, l):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.pin(x, y - 30, a_, right=False)
        self.pin(x, y + 30, b_, right=False)

    def cap(self, x, y, name, a_, b_, side):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={side}\nl={side}\nm=1\nspiceprefix=X}}")
        self.pin(x, y - 30, a_)
        self.pin(x, y + 30, b_)


def write(path):
    sh = Sheet()
    sh.text(-1000, -1200, "------------------------------------------------------------\n"
            "pl_fdac.sch: frequency DAC for the feedback path\n"
            "------------------------------------------------------------\n"
            "generated by xschem/pl_fdac_gen.py from its law table; edit the generator", 0.3)
    ports = [("iopin", "vcc", 1), ("iopin", "vss", 1), ("ipin", "trim_f4", 0), ("ipin", "trim_f3", 0),
             ("ipin", "trim_f2", 0), ("ipin", "trim_f1", 0), ("ipin", "trim_f0", 0), ("ipin", "vbn", 0),
             ("ipin", "n2p", 0), ("ipin", "n2n", 0), ("opin", "ifp", 1), ("opin", "ifn", 1), ("opin", "itail", 1)]
    for i, (sym, net, flip) in enumerate(ports):
        sh.lines.append(f"C {{{sym}.sym}} -980 {-1040 + 20 * i} 0 {flip} {{name=p{i + 1} lab={net}}}")

    # ---------------------------------------------------------- bias of the cascodes
    x0, y0 = -1000, -640
    sh.banner(x0, y0 - 80, "cascode bias: one vbn cell turned around into two diodes")
    sh.mos("n", x0 + 80, y0 + 60, "MBU", "pb", "vbn", "vss", "vss", "1.13u", "4u")
    sh.text(x0 + 130, y0 + 80, "about 2.5 uA; l=4u keeps it\nfrom following its drain")
    sh.mos("p", x0 + 80, y0 + 200, "MTPB", "pb", "pb", "vcc", "vcc", "2u", "4u")
    sh.mos("p", x0 + 280, y0 + 200, "MTPB2", "vc", "pb", "vcc", "vcc", "2u", "4u")
    sh.mos("p", x0 + 480, y0 + 200, "MTPB3", "m", "pb", "vcc", "vcc", "2u", "4u")
    sh.text(x0 + 130, y0 + 260, "long PMOS copies: 0.15 V of supply moves\nthem by well under 1%")
    sh.mos("n", x0 + 280, y0 + 360, "MB1", "vc", "vc", "vss", "vss", "0.3u", "12u")
    sh.text(x0 + 330, y0 + 380, "vc near 1.0 V: the cells' node\nsits 0.3 to 0.6 V up")
    sh.mos("n", x0 + 480, y0 + 360, "MB2", "m", "m", "vss", "vss", "0.3u", "5u")
    sh.text(x0 + 530, y0 + 380, "m near 0.7 V: MTF's drain\nsits 0.2 to 0.3 V up")
    sh.cap(x0 + 680, y0 + 200, "CVC", "vc", "vss", "10u")
    sh.cap(x0 + 800, y0 + 200, "CM", "m", "vss", "10u")

    # ---------------------------------------------------------- turn-around
    x0, y0 = -1000, 0
    sh.banner(x0, y0 - 80, "cells' cascode and PMOS turn-around, I_f = I_dac/2")
    sh.mos("n", x0 + 80, y0 + 60, "MCD", "dac", "vc", "dacn", "vss", "80u", "0.13u", 16)
    sh.text(x0 + 130, y0 + 80, "holds the cells' node dacn, so the cells'\ncurrent does not follow vcc")
    sh.mos("p", x0 + 80, y0 + 200, "MTP1", "dac", "dac", "vcc", "vcc", "240u", "1u", 24)
    sh.text(x0 + 130, y0 + 220, "up to 1.9 mA at code 31")
    sh.mos("p", x0 + 380, y0 + 200, "MTP2", "g", "dac", "vcc", "vcc", "15u", "1u", 2)
    sh.text(x0 + 430, y0 + 220, "1/16 of MTP1 into g")

    # ---------------------------------------------------------- replica loop
    x0, y0 = -1000, 400
    sh.banner(x0, y0 - 80, "follower mirror with its reference at the n3 level")
    sh.text(x0, y0 - 20, "QR is one feedback follower unit on the n2 common mode, so d sits at n3\n"
            "and MM1 sees the sinks' own drain voltage at every supply. MM1's current\n"
            "runs through QR, MTPK and MTPK2 into MJ, and MJ2 pulls g down until it\n"
            "equals MTP2's 1/16 of the DAC current. MTP2 and MTPK2 see the same\n"
            "drain swing, so their supply errors cancel. g is the loop's one slow node.")
    sh.res(x0 + 60, y0 + 140, "RTP", "n2p", "n2c", "0.5e-6", "20e-6")
    sh.res(x0 + 160, y0 + 140, "RTN", "n2n", "n2c", "0.5e-6", "20e-6")
    sh.text(x0 + 200, y0 + 160, "10 kohm taps, far above R2")
    sh.cap(x0 + 420, y0 + 140, "CT", "n2c", "vss", "10u")
    sh.npn(x0 + 80, y0 + 300, "QR", "k", "n2c", "d")
    sh.text(x0 + 130, y0 + 320, "one unit at I_f/8, the followers' density")
    sh.mos("p", x0 + 80, y0 + 460, "MTPK", "k", "k", "vcc", "vcc", "15u", "1u", 2)
    sh.mos("p", x0 + 380, y0 + 460, "MTPK2", "j", "k", "vcc", "vcc", "15u", "1u", 2)
    sh.text(x0 + 430, y0 + 480, "as MTP2")
    sh.mos("n", x0 + 80, y0 + 620, "MJ", "j", "j", "vss", "vss", "5u", "0.5u")
    sh.mos("n", x0 + 380, y0 + 620, "MJ2", "g", "j", "vss", "vss", "5u", "0.5u")
    sh.mos("n", x0 + 80, y0 + 780, "MM1", "d", "g", "vss", "vss", "5u", "0.5u")
    sh.text(x0 + 130, y0 + 800, "one finger of MMP")

    # ---------------------------------------------------------- sinks
    x0, y0 = -1000, 1300
    sh.banner(x0, y0 - 80, "follower sinks and feedback tail")
    sh.mos("n", x0 + 80, y0 + 60, "MMP", "ifp", "g", "vss", "vss", "40u", "0.5u", 8)
    sh.mos("n", x0 + 380, y0 + 60, "MMN", "ifn", "g", "vss", "vss", "40u", "0.5u", 8)
    sh.text(x0 + 130, y0 + 80, "8 fingers of MM1: I_f a side")
    sh.mos("n", x0 + 80, y0 + 220, "MMT", "itail", "g", "vss", "vss", "80u", "0.5u", 16)
    sh.text(x0 + 130, y0 + 240, "feedback tail, twice the follower current;\nits drain follows vcc as n3 does")
    sh.mos("n", x0 + 80, y0 + 380, "MCF", "itail", "m", "sf", "vss", "300u", "0.13u", 30)
    sh.text(x0 + 130, y0 + 400, "cascode: the fixed tail does not follow vcc;\nwide, because only about 70 mV remain across it\nat ss, wcs, 85 C, 1.43 V")
    sh.mos("n", x0 + 80, y0 + 540, "MTF", "sf", "vbn", "vss", "vss", "100u", "0.5u", 10)
    sh.text(x0 + 130, y0 + 560, "fixed tail near 1.05 mA, kept low because\nits collector noise reaches n1 directly")

    # ---------------------------------------------------------- cell groups
    x0, y0 = 0, -1120
    sh.banner(x0, y0, "segmented cell groups on dacn")
    sh.text(x0, y0 + 60, "cell: one sg13_lv_nmos w=1.13u l=1u on vbn, about 7 uA; a group's whole cells\n"
            "are one instance of multiplier m, whose mismatch the kit scales as m cells'\n"
            "half: a stack of two cells, 0.481 of a cell; quarter: a stack of four, 0.234\n"
            "switches w=2u l=0.13u a cell, 4 um at least, a few mV each\n"
            "group O: segment start, A: trim_f0's weight, B: trim_f1's weight; the digit after\n"
            "the letter is the set of segment bits (f2 = 1, f3 = 2, f4 = 4), whose switch chain\n"
            "the three groups share\n"
            "law in quarter cells:\n"
            f"  A = {A}\n  a = {a}\n  b = {b}")
    by_group = weights()
    for seg in range(8):
        x = x0 + 40 + seg * 800
        y = y0 + 380
        bits = [SEG_BITS[i] for i in range(3) if seg >> i & 1]
        total = sum(cell_equivalents(by_group[group][seg]) for group in "OAB")
        sh.text(x - 40, y - 60, f"segment bits {' '.join(bit.replace('trim_', '') for bit in bits) or 'none'}: "
                f"{total:.3f} cells")
        # one chain of the segment bits, shared by the start and both weights
        node = "dacn"
        for i, bit in enumerate(bits):
            nxt = f"sc{seg}_{i}" if i < len(bits) - 1 else f"sc{seg}"
            sh.mos("n", x, y, f"MSC{seg}_{i}", node, bit, nxt, "vss", *switch_size(total))
            node = nxt
            y += 100
        for col, (group, lsb) in enumerate((("O", None), ("A", "trim_f0"), ("B", "trim_f1"))):
            q = by_group[group][seg]
            if q == 0:
                continue
            name = f"{group}{seg}"
            cx, cy = x + 260 * col, y
            top = node
            if lsb:
                top = f"s{name.lower()}"
                sh.mos("n", cx, cy, f"MS{name}", node, lsb, top, "vss", *switch_size(cell_equivalents(q)))
                cy += 100
            whole, half, quarter = cells_of(q)
            if whole:
                sh.mos("n", cx, cy, f"MU{name}", top, "vbn", "vss", "vss", "1.13u", "1u", m=whole)
                cy += 100
            for depth, present, tag in ((2, half, "H"), (4, quarter, "Q")):
                if not present:
                    continue
                upper = top
                for k in range(depth):
                    lower = "vss" if k == depth - 1 else f"{tag.lower()}{name.lower()}_{k}"
                    sh.mos("n", cx, cy, f"M{tag}{name}_{k}", upper, "vbn", lower, "vss", "1.13u", "1u")
                    upper = lower
                    cy += 100
    with open(path, "w") as f:
        f.write("\n".join(sh.lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    write(sys.argv[1])
    for code in (0, 1, 15, 16, 31):
        print(f"code {code}: {code_cells(code):.3f} cells")
