# ------------------------------------------------------------
# gen_fdac.py: generates pl_fdac.sch, the frequency DAC
# ------------------------------------------------------------

import sys
from sch import Sheet

WA, NA = '4.68u', 5        # A cell
WB, NB = '4.83u', 2        # B cell
IA, IB = 8.75, 23.2        # cell currents in uA at 0.45 V, tt
MOFFSET = 9                # always-on follower cells
MSTEP = 18                 # trim_f4 step cells
SWA = '5u'                 # single switch per A cell, 0.5 um per uA
SWB = '15u'                # each switch of a series pair per B cell, 0.6 um per uA
WM = '40u'                 # follower mirror, 0.8 mA at about 0.15 V overdrive
WP = '80u'                 # PMOS turn-around, 0.8 mA
MTAIL = 57                 # always-on tail in B cells

COL = 240


def cell(sh, x, y, out, gates, kind, m, tag):
    width, count = (WA, NA) if kind == 'A' else (WB, NB)
    return sh.stack(x, y, out, gates, m, SWA if kind == 'A' else SWB, width, count, tag, 110)


def side(sh, x0, y0, out, scale, title):
    sh.text(f"{'-' * 40}\n{title}\n{'-' * 40}", x0 - 60, y0 - 260, 0.25)
    x = x0
    if scale == 1:
        cell(sh, x, y0, out, [], 'A', MOFFSET, f"offset I0\n{MOFFSET} A cells, {IA * MOFFSET:.0f} uA")
    else:
        cell(sh, x, y0, out, [], 'B', MTAIL, f"fixed tail\n{MTAIL} B cells\n{IB * MTAIL / 1000:.1f} mA at 0.4 V")
    for i in range(4):
        x += COL
        m = scale * 2 ** i
        cell(sh, x, y0, out, [f'trim_f{i}'], 'A', m, f"bit {i} lower\n{m} A cell{'s' if m > 1 else ''}, {IA * m:.0f} uA")
    x += COL
    cell(sh, x, y0, out, ['trim_f4'], 'A', MSTEP * scale, f"bit 4 step\n{MSTEP * scale} A cells, {IA * MSTEP * scale:.0f} uA")
    for i in range(4):
        x += COL
        m = scale * 2 ** i
        cell(sh, x, y0, out, [f'trim_f{i}', 'trim_f4'], 'B', m, f"bit {i} upper\n{m} B cell{'s' if m > 1 else ''}, {IB * m:.0f} uA")


def mirror(sh, x, y, dac, out):
    sh.text("mirrors onto n3\nthe switched cells added 0.14 to 0.42 pF at n3,\nso n3 sees only the last drain", x - 60, y - 110, 0.2)
    node = 'mir' + out[-1]
    sh.device('sg13_lv_pmos', 'MP', x, y, {'s': 'vcc', 'g': dac, 'd': dac, 'b': 'vcc'}, w=WP, l='0.5u', ng=16)
    sh.device('sg13_lv_pmos', 'MP', x + 140, y, {'s': 'vcc', 'g': dac, 'd': node, 'b': 'vcc'}, w=WP, l='0.5u', ng=16)
    sh.device('sg13_lv_nmos', 'MM', x + 280, y, {'d': node, 'g': node, 's': 'vss', 'b': 'vss'}, w=WM, l='0.5u', ng=8)
    sh.device('sg13_lv_nmos', 'MM', x + 420, y, {'d': out, 'g': node, 's': 'vss', 'b': 'vss'}, w=WM, l='0.5u', ng=8)


def build(path):
    sh = Sheet('xschem/gen/gen_fdac.py')
    for kind, name in [('iopin', 'vcc'), ('iopin', 'vss'), ('ipin', 'trim_f4'), ('ipin', 'trim_f3'),
                       ('ipin', 'trim_f2'), ('ipin', 'trim_f1'), ('ipin', 'trim_f0'), ('ipin', 'vbn'),
                       ('opin', 'ifp'), ('opin', 'ifn'), ('opin', 'itail')]:
        sh.port(kind, name, -400, -200 + 40 * sh.nport)
    sh.text(
        f"A cell   {IA} uA   five w={WA} l=0.5u in series on vbn\n"
        f"B cell   {IB} uA   two w={WB} l=0.5u in series on vbn\n"
        "Series units hold the cell ratio to the vbn diode within 1.5% over corners,\n"
        "where one narrow device drifts by 10%. The widths set the unit values and\n"
        "m sets every weight, so a re-fit edits only w or m.",
        -400, 340, 0.2)
    sh.text(
        f"switch   w={SWA} l=0.13u per A cell, w={SWB} per B cell in each series pair\n"
        "Switch width follows cell current, so every path drops under 20 mV\n"
        "at the slow corner with the output at 0.45 V. Above about 0.5 V there\n"
        "the switches saturate and act as cascodes.",
        -400, 500, 0.2)
    y = -100
    side(sh, 400, y, 'dacp', 1, 'follower sink, positive side')
    side(sh, 400, y + 1100, 'dacn', 1, 'follower sink, negative side')
    mirror(sh, -200, 800, 'dacp', 'ifp')
    mirror(sh, -200, 1100, 'dacn', 'ifn')
    side(sh, 400, y + 2200, 'itail', 2, 'feedback tail, twice each switched cell')
    sh.write(path, "pl_fdac.sch: frequency DAC for the feedback path")


if __name__ == '__main__':
    build(sys.argv[1])
