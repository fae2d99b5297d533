"""Tiny xschem writer: devices with lab_pin labels on their pins, wires, texts, ports."""

PINS = {
    'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    'pmos': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
    'res':  {'p': (0, -30), 'm': (0, 30)},
}
SYM = {
    'sg13_lv_nmos': ('sg13g2_pr/sg13_lv_nmos.sym', 'nmos'),
    'sg13_hv_nmos': ('sg13g2_pr/sg13_hv_nmos.sym', 'nmos'),
    'sg13_lv_pmos': ('sg13g2_pr/sg13_lv_pmos.sym', 'pmos'),
    'sg13_hv_pmos': ('sg13g2_pr/sg13_hv_pmos.sym', 'pmos'),
    'rsil':         ('sg13g2_pr/rsil.sym', 'res'),
}


class Sheet:
    def __init__(self):
        self.items = []
        self.nport = 0
        self.nlab = 0
        self.ndev = {}
        self.labels = set()

    def text(self, s, x, y, size=0.2):
        self.items.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, name, x, y):
        self.nport += 1
        flip = 1 if kind != 'ipin' else 0
        self.items.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{self.nport} lab={name}}}")

    def label(self, net, x, y, right):
        if (x, y, net) in self.labels:
            return
        self.labels.add((x, y, net))
        self.nlab += 1
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.nlab} lab={net}}}")

    def wire(self, x1, y1, x2, y2, net=''):
        self.items.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def device(self, model, prefix, x, y, nets, **par):
        sym, kind = SYM[model]
        k = self.ndev.get(prefix, 0) + 1
        self.ndev[prefix] = k
        name = f"{prefix}{k}"
        if kind == 'res':
            body = f"name={name}\nw={par['w']}\nl={par['l']}\nmodel=rsil\nbody=vss\nspiceprefix=X\nb={par.get('b', 0)}\nm={par.get('m', 1)}\n"
        else:
            body = f"name={name}\nl={par['l']}\nw={par['w']}\nng={par.get('ng', 1)}\nm={par.get('m', 1)}\nmodel={model}\nspiceprefix=X\n"
        self.items.append(f"C {{{sym}}} {x} {y} 0 0 {{{body}}}")
        for pin, net in nets.items():
            if net is None:
                continue
            dx, dy = PINS[kind][pin]
            self.label(net, x + dx, y + dy, right=(dx >= 0))
        return name

    def write(self, path, banner):
        rule = '-' * 60
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        head.append(f"T {{{rule}\n{banner}\n{rule}}} 0 -300 0 0 0.3 0.3 {{}}")
        open(path, 'w').write('\n'.join(head + self.items) + '\n')
