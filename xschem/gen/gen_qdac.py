# ------------------------------------------------------------
# gen_qdac.py: generates pl_qdac.sch, the Q DAC
# ------------------------------------------------------------

import sys
from sch import Sheet

WC, NC = '2.7u', 10        # Q cell, about 2.2 uA
MSINK = 29                 # fixed sink in Q cells
MEXTRA = 4                 # code 15 cell
SWQ = '1u'                 # switch per Q cell


def cell(sh, x, y, top, gates, m, swidth, tag):
    sh.stack(x, y, top, gates, m, swidth, WC, NC, tag, 90)


def build(path, rlen='156u'):
    sh = Sheet('xschem/gen/gen_qdac.py')
    for kind, name in [('iopin', 'vcc'), ('iopin', 'vss'), ('ipin', 'trim_q3'), ('ipin', 'trim_q2'),
                       ('ipin', 'trim_q1'), ('ipin', 'trim_q0'), ('ipin', 'vbn'), ('opin', 'vq')]:
        sh.port(kind, name, -400, -200 + 40 * sh.nport)

    # replica branch
    sh.text(f"{'-' * 40}\nn2 replica and subtraction\n{'-' * 40}", 0, -230, 0.25)
    sh.device('rsil', 'R', 40, -60, {'p': 'vcc', 'm': 'vrep'}, w='0.5u', l=rlen)
    sh.text("n2 replica level, 0.25 V below vcc\n2.2 kohm carrying 2 x 29 cells\nat every code",
            -260, -100, 0.2)
    sh.device('sg13_hv_pmos', 'M', 400, 0, {'s': 'vrep', 'g': 'vq', 'd': 'vq', 'b': 'vcc'},
              w='10u', l='0.45u', ng=2)
    sh.text("replica, two Q PMOS fingers\nvq 0.15 V at code 0 (29 cells)", 360, 60, 0.2)
    sh.device('sg13_hv_pmos', 'M', 760, 0, {'s': 'vrep', 'g': 'vq', 'd': 'vss', 'b': 'vcc'},
              w='10u', l='0.45u', ng=2)
    sh.text("copy of the replica into vss\nReplica, copy and mirror pair draw\ntwice the sink at every code.",
            720, 60, 0.2)
    sh.device('sg13_hv_pmos', 'M', 1160, 0, {'s': 'vrep', 'g': 'ndac', 'd': 'ndac', 'b': 'vcc'},
              w='100u', l='1u', ng=20)
    sh.device('sg13_hv_pmos', 'M', 1400, 0, {'s': 'vrep', 'g': 'ndac', 'd': 'vq', 'b': 'vcc'},
              w='100u', l='1u', ng=20)
    sh.text("DAC mirror 1:1, 100u/1u hv\nLow overdrive keeps ndac near 0.3 V, where the\nDAC switches still conduct at the slow corner.\nLong L keeps the copy accurate while vq moves.",
            1120, 60, 0.2)

    # cells
    y = 460
    sh.text(f"{'-' * 40}\nfixed sink and DAC cells\n{'-' * 40}", 0, y - 270, 0.25)
    sh.text(f"Q cell   about 2.2 uA   ten w={WC} l=0.5u in series on vbn\n"
            f"switch   w={SWQ} l=0.13u per Q cell\n"
            "Every weight is a number of Q cells, so the sink and the DAC\n"
            "track exactly. The long stack raises the sink output resistance.",
            -560, y + 500, 0.2)
    cell(sh, 40, y, 'vq', [], MSINK, SWQ, f"fixed sink\n{MSINK} cells, 14.5 LSB")
    x = 300
    for b in range(4):
        m = 2 ** (b + 1)
        cell(sh, x, y, 'ndac', [f'trim_q{b}'], m, SWQ, f"bit {b}\n{m} cells")
        x += 260
    cell(sh, x, y, 'ndac', ['trim_q3', 'trim_q2', 'trim_q1', 'trim_q0'], MEXTRA, '4u',
         f"code 15 only\n{MEXTRA} cells")
    sh.text("Code 14 leaves one cell in the replica. Code 15 would leave minus one,\n"
            "and vq would settle wherever the output resistances balance.\n"
            f"{MEXTRA} more cells behind all four switches in series (4u, four in a\n"
            "row) pull the mirror into triode, so vq rises near vrep and the\n"
            "Q PMOS is off at every corner.",
            x + 140, y + 40, 0.2)
    sh.write(path, "pl_qdac.sch: Q DAC giving the Q PMOS gate voltage")


if __name__ == '__main__':
    build(sys.argv[1], *(sys.argv[2:3]))
