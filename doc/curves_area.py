# ---------------------------------------------------------------------------
# curves_area.py: macro area from drawn cells and device estimates
# ---------------------------------------------------------------------------

import ast
import operator
import os
import re
import sys

DRAWN     = ("pl_input", "pl_gain", "pl_qctl")
UNDRAWN   = ("pl_outbuf", "pl_fdac", "pl_qdac", "pl_bias")
SCHEMATIC = "build/xschem/{cell}.spice"
LAYOUT    = "build/gds/{cell}.gds"
KIT_GDS   = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from curves_common import CurveError, write_csv   # noqa: E402

# schematic model to kit PCell, and the parameters each takes
PCELLS = {
    "sg13_lv_nmos": ("nmos", ("w", "l", "ng")),
    "sg13_lv_pmos": ("pmos", ("w", "l", "ng")),
    "sg13_hv_nmos": ("nmosHV", ("w", "l", "ng")),
    "sg13_hv_pmos": ("pmosHV", ("w", "l", "ng")),
    "rsil":         ("rsil", ("w", "l")),
    "rppd":         ("rppd", ("w", "l", "b")),
    "rhigh":        ("rhigh", ("w", "l", "b")),
    "cap_cmim":     ("cmim", ("w", "l")),
    "npn13g2":      ("npn13G2", ()),
}
LENGTHS   = {"w", "l"}
SUFFIXES  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
NUMBER    = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                       re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist

def value_of(text, params):
    """A SPICE number or a quoted expression of numbers and .param names."""
    text = text.strip().strip("'\"{}")
    match = NUMBER.match(text)
    if match:
        return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    spelled = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])\b",
                     lambda found: repr(float(found.group(1)) * SUFFIXES[found.group(2).lower()]),
                     text, flags=re.IGNORECASE)
    try:
        tree = ast.parse(spelled, mode="eval")
    except SyntaxError:
        raise AreaError(f"unreadable value '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise AreaError(f"'{text}' names {node.id}, which no .param sets")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"'{text}' is not plain arithmetic")
    return walk(tree)


def read_subckts(text):
    """Body lines and .param values of every subckt in a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise AreaError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts, params, current = {}, {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"subckt {words[1]} opens inside {current}")
            current = words[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            if current is None:
                raise AreaError(".ends without .subckt")
            current = None
        elif keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line[len(words[0]):]):
                params[name.lower()] = value_of(value, params)
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise AreaError(f"device outside a subckt: {line.strip()}")
        else:
            subckts[current].append(words)
    if current is not None:
        raise AreaError(f"subckt {current} has no .ends")
    return subckts, params


def devices(text, top):
    """Kit devices of subckt top, flattened: (PCell, parameters, count)."""
    subckts, params = read_subckts(text)
    if top.lower() not in subckts:
        raise AreaError(f"no subckt {top}")

    found = {}

    def visit(name, count, path):
        if name in path:
            raise AreaError(f"subckt {name} instantiates itself")
        for words in subckts[name]:
            if not words[0].lower().startswith("x"):
                raise AreaError(f"{words[0]} in {name} is not a kit device or subckt instance")
            settings = {}
            model = None
            for word in words[1:]:
                key, sep, value = word.partition("=")
                if sep:
                    settings[key.lower()] = value_of(value, params)
                else:
                    model = word.lower()
            if model is None:
                raise AreaError(f"{words[0]} in {name} has no model")
            multiplier = settings.pop("m", 1.0)
            if multiplier != int(multiplier) or multiplier < 1:
                raise AreaError(f"{words[0]} in {name} has m={multiplier}")
            if model in subckts:
                visit(model, count * int(multiplier), path | {name})
                continue
            if model not in PCELLS:
                raise AreaError(f"{words[0]} in {name}: no kit cell for model {model}")
            pcell, keys = PCELLS[model]
            missing = [key for key in keys if key not in settings and key != "b"]
            if missing:
                raise AreaError(f"{words[0]} in {name} lacks {', '.join(missing)}")
            shape = tuple((key, pcell_value(key, settings.get(key, 0.0))) for key in keys)
            found[(pcell, shape)] = found.get((pcell, shape), 0) + count * int(multiplier)

    visit(top.lower(), 1, frozenset())
    return [(pcell, dict(shape), count) for (pcell, shape), count in sorted(found.items())]


def pcell_value(key, value):
    if key in LENGTHS:
        return f"{value * 1e6:.6g}u"
    if value != int(value):
        raise AreaError(f"{key}={value} is not a whole number")
    return str(int(value))


# ---------------------------------------------------------------- layout

def device_area_um2(pcell, params, cache):
    """Bounding box area of one kit device, drawn by its PCell."""
    import pya

    key = (pcell, tuple(sorted(params.items())))
    if key in cache:
        return cache[key]
    layout = pya.Layout()
    layout.dbu = 0.001
    if pcell == "npn13G2":
        kit = pya.Layout()
        kit.read(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
        box = kit.cell(pcell).dbbox()
    else:
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise AreaError(f"no PCell {pcell}")
        box = cell.dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"{pcell} {params} draws nothing")
    cache[key] = box.area()
    return cache[key]


def drawn_box_um(cell):
    import pya

    path = LAYOUT.format(cell=cell)
    if not os.path.isfile(path):
        raise AreaError(f"no layout at {path} (make layout)")
    layout = pya.Layout()
    layout.read(path)
    tops = [top for top in layout.top_cells() if top.name == cell]
    if len(tops) != 1:
        raise AreaError(f"{path} has no single top cell {cell}")
    box = tops[0].dbbox()
    return box.width(), box.height()


# ---------------------------------------------------------------- table

def main(target):
    cache = {}
    rows = []
    for cell in DRAWN + UNDRAWN:
        path = SCHEMATIC.format(cell=cell)
        if not os.path.isfile(path):
            raise AreaError(f"no schematic netlist at {path} (make netlist)")
        with open(path) as handle:
            listed = devices(handle.read(), cell)
        count = sum(number for _, _, number in listed)
        device_area = sum(device_area_um2(pcell, params, cache) * number
                          for pcell, params, number in listed)
        rows.append({"cell": cell, "devices": count, "device_um2": device_area})
        if cell in DRAWN:
            width, height = drawn_box_um(cell)
            rows[-1].update(width_um=width, height_um=height, area_um2=width * height)

    # The drawn cells' ratios of box to devices run from below 1 (MIM over
    # the transistors) to near 6 (one long row), so the undrawn blocks take
    # the ratio of the drawn cells taken together.
    drawn_rows = [row for row in rows if row["cell"] in DRAWN]
    overhead = (sum(row["area_um2"] for row in drawn_rows)
                / sum(row["device_um2"] for row in drawn_rows))
    for row in rows:
        if row["cell"] in UNDRAWN:
            row["area_um2"] = row["device_um2"] * overhead
        row["ratio"] = row["area_um2"] / row["device_um2"]
    total = sum(row["area_um2"] for row in rows)

    table = []
    for row in rows:
        drawn = row["cell"] in DRAWN
        table.append((row["cell"], "drawn" if drawn else "estimate", row["devices"],
                      f"{row['device_um2']:.0f}",
                      f"{row['width_um']:.2f}" if drawn else "",
                      f"{row['height_um']:.2f}" if drawn else "",
                      f"{row['area_um2']:.0f}", f"{row['ratio']:.3f}"))
    table.append(("total", "", sum(row["devices"] for row in rows),
                  f"{sum(row['device_um2'] for row in rows):.0f}", "", "", f"{total:.0f}", ""))
    write_csv(target, f"klayout -zz -rd csv={target} -r doc/curves_area.py",
              "build/gds (make layout) and build/xschem (make netlist)",
              ("cell", "source", "devices", "device_um2", "width_um", "height_um", "area_um2",
               "ratio"), table,
              notes=[f"undrawn blocks: kit device boxes times {overhead:.3f}, the ratio of the "
                     f"drawn cells taken together"])
    for line in table:
        print(",".join(str(value) for value in line))


# KLayout exits 0 on a SystemExit with a message, so failures print and exit 1
if __name__ == "__main__":
    try:
        main(globals().get("csv") or "doc/area.csv")
    except (AreaError, CurveError, OSError) as error:
        print(f"curves_area.py: {error}", file=sys.stderr)
        sys.exit(1)
