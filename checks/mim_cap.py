#!/usr/bin/env python3
"""MIM capacitors of a cell, by hand from the kit's tt models and by an ngspice AC run.

The hand value of a capacitor is N (Ca W L + Cp 2 (W + L)) on the effective W and L of its units. Ca, Cp and the
growth of W and L are read from the model files that the sizing's tt corner loads, once the model's formula there has
been found to be the one computed here. A capacitor is the set of the kit's MIM instances between one pair of nodes,
top plate first, and its units must share one size inside the limits of the kit's Magic device generator.
"""

import ast
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# run as a script, Python puts checks/ on the path and not the project's root, which holds the sizing package
sys.path.insert(0, str(ROOT))

from sizing import kits, spice  # noqa: E402
from sizing.kits import SizingError  # noqa: E402
from sizing.netlist import logical_lines as spice_lines, number, parameters  # noqa: E402

FREQUENCY = 1e6
MULTIPLIERS = ("m", "mult", "mf")
TCL_PROCS = {
    "sky130": ("sky130A/libs.tech/magic/sky130A.tcl", "sky130::sky130_fd_pr__cap_mim_m3_1_defaults"),
    "sg13g2": ("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-cap.tcl", "sg13g2::cap_cmim_defaults"),
}
LIMITS = ("wmin", "wmax", "lmin", "lmax")
SKY130_PARAMETERS = "continuous/parameters_cap_nom.spice"
SKY130_MODELS = "continuous/models_capacitors.spice"
SG13G2_MODELS = "capacitors_mod.lib"
SG13G2_CARD = ("tc1", "tc2", "tnom", "cj", "cjsw")
SPICE_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MimError(Exception):
    """A netlist, kit file or run that the checker cannot use; the message says which and why."""


@dataclass(frozen=True)
class Values:
    """A kit's MIM figures at tt, in F and um: C = N (area We Le + perimeter 2 (We + Le)) factor, We = W + grow."""
    kit: str
    area: float
    perimeter: float
    grow: float
    factor: float
    files: tuple


@dataclass(frozen=True)
class Capacitor:
    top: str
    bottom: str
    units: tuple
    w: float
    l: float

    def value(self, values):
        w, l = self.w + values.grow, self.l + values.grow
        return len(self.units) * (values.area * w * l + values.perimeter * 2 * (w + l)) * values.factor


def find_kit(name):
    if name not in TCL_PROCS:
        raise MimError(f"unknown kit '{name}': the checker knows {', '.join(sorted(TCL_PROCS))}")
    return kits.KITS[name]


def tt_corner(kit):
    try:
        return kit.corners(ROOT)[0]
    except SizingError as error:
        raise MimError(str(error)) from None


def pdk_root():
    try:
        return Path(kits.pdk_root())
    except SizingError as error:
        raise MimError(str(error)) from None


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{what} {path} does not exist")
    return path.read_text()


# SPICE text

def logical_lines(text, where):
    """(line number, line) of TEXT with comments dropped and continuations joined, as the sizing reads a netlist."""
    try:
        return spice_lines(text, where)
    except SizingError as error:
        raise MimError(str(error)) from None


def subcircuit(path, name, what="netlist"):
    """(ports, [(line number, line)]) of subcircuit NAME in the SPICE file PATH."""
    lines = logical_lines(read_text(path, what), path)
    ports, body, inside = None, [], False
    for count, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise MimError(f"{path}:{count}: a subcircuit inside {name}")
            inside = len(words) > 1 and words[1].lower() == name.lower()
            if inside:
                if ports is not None:
                    raise MimError(f"{path}: subcircuit {name} is defined twice")
                ports = [word.lower() for word in words[2:] if "=" not in word]
        elif head == ".ends":
            inside = False
        elif inside:
            body.append((count, line))
    if ports is None:
        raise MimError(f"{path}: no subcircuit {name}")
    return ports, body


def subcircuit_names(path):
    return {line.split()[1].lower() for _, line in logical_lines(Path(path).read_text(), path)
            if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def evaluate(text, params, where):
    """The value of the SPICE expression TEXT, with the names of PARAMS. A random function of a nominal run is taken
    at its mean, its first argument."""
    expression = text.strip().strip("'").replace("{", "(").replace("}", ")")
    expression = SPICE_NUMBER.sub(
        lambda found: repr(float(found[1] + (found[2] or "")) * SCALES.get((found[3] or "").lower(), 1.0)),
        expression)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise MimError(f"{where}: '{text}' uses {node.id}, which is not defined")
            return params[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div):
                if right == 0:
                    raise MimError(f"{where}: '{text}' divides by zero")
                return left / right
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}[type(node.op)]
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in ("gauss", "agauss") and node.args):
            return value(node.args[0])
        raise MimError(f"{where}: '{text}' is not a value that the checker can read")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise MimError(f"{where}: '{text}' is not a value that the checker can read") from None
    result = value(tree)
    if not math.isfinite(result):
        raise MimError(f"{where}: '{text}' is not finite")
    return result


def param_line(lines, name, where):
    """The expression of the one '.param NAME = ...' of LINES."""
    found = [match[1] for _, line in lines
             if (match := re.fullmatch(rf"\.param\s+{re.escape(name)}\s*=\s*(.+)", line, re.I))]
    if len(found) != 1:
        raise MimError(f"{where} defines {name} {'twice' if found else 'nowhere'}")
    return found[0]


def assignments(line):
    """{name: text} of the name=value words of LINE, a braced or quoted value kept whole, spaces dropped."""
    line = re.sub(r"\s*=\s*", "=", line)
    return {key.lower(): value.replace(" ", "") for key, value in
            re.findall(r"(\w+)=(\{[^}]*\}|'[^']*'|\([^)]*\)|[^\s{}']+)", line)}


# kit values

def included(models, name, kit):
    """The file of the model lines MODELS whose path ends in NAME."""
    for line in models:
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".lib") and words[1].endswith(name):
            return Path(words[1].strip("\"'")), words[2:]
    raise MimError(f"the tt corner of kit {kit} loads no {name}")


def model_lines(kit, corner):
    try:
        return kit.models(corner)
    except SizingError as error:
        raise MimError(str(error)) from None


def sky130_values(kit, corner):
    """The tt section of combined/sky130.lib.spice, which the sizing loads, takes the kit's continuous models, whose
    MIM has an area term on W and L grown by sw_cap_mim_dw and no perimeter term. The older library under
    libs.tech/ngspice (camimc, cpmimc and m3_dw) is not loaded by that section."""
    models = model_lines(kit, corner)
    params = {}
    for line in models:
        if line.lower().startswith(".param"):
            for key, text in assignments(line[len(".param"):]).items():
                params[key] = evaluate(text, params, f"the tt section of kit {kit.name}")

    path, _ = included(models, SKY130_PARAMETERS, kit.name)
    lines = logical_lines(read_text(path, "model file"), path)
    area = evaluate(param_line(lines, "sw_cap_mim_ca", path), params, f"{path}: sw_cap_mim_ca")
    grow = evaluate(param_line(lines, "sw_cap_mim_dw", path), params, f"{path}: sw_cap_mim_dw") * 1e6

    models_path, _ = included(models, SKY130_MODELS, kit.name)
    ports, body = subcircuit(models_path, kit.cap, "model file")
    found = {}
    for _, line in body:
        if line.lower().startswith(".param"):
            found.update(assignments(line[len(".param"):].lower()))
    elements = [" ".join(line.lower().split()) for _, line in body if not line.startswith(".")]
    mismatch = r"\{sw_cap_mim_ca\*wc\*lc\*\(1\+mismatch_factor\*mc_mm_switch\*[^{}]*\)\}"
    if (ports != ["c0", "c1"] or found.get("wc") != "{w+sw_cap_mim_dw*1e6}"
            or found.get("lc") != "{l+sw_cap_mim_dw*1e6}" or not re.fullmatch(mismatch, found.get("carea", ""))
            or elements != ["c1 c0 c1 c = {carea}"] or params.get("mc_mm_switch") != 0):
        raise MimError(f"{models_path}: {kit.cap} is not C = sw_cap_mim_ca (W + dW) (L + dW) with its mismatch "
                       "switched off, which the checker computes")
    return Values(kit.name, area, 0.0, grow, 1.0, (str(path), str(models_path)))


def sg13g2_values(kit, corner):
    """SG13G2's cap_cmim is the ngspice capacitor model cmim_core on W and L in um, CJ W L + CJSW 2 (W + L), with
    the model's temperature coefficients."""
    models = model_lines(kit, corner)
    library, section = included(models, "cornerCAP.lib", kit.name)
    if len(section) != 1:
        raise MimError(f"the tt corner of kit {kit.name} loads {library} without one section")
    lines = logical_lines(read_text(library, "model file"), library)
    start = [index for index, (_, line) in enumerate(lines) if line.lower().split() == [".lib", section[0].lower()]]
    end = [index for index, (_, line) in enumerate(lines) if line.lower().split() == [".endl", section[0].lower()]]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise MimError(f"{library} has no one section {section[0]}")
    block = lines[start[0] + 1:end[0]]
    where = f"{library} section {section[0]}"
    params = {"cap_carea": evaluate(param_line(block, "cap_carea", where), {}, f"{where}: cap_carea")}
    if not any(line.lower().split() == [".include", SG13G2_MODELS] for _, line in block):
        raise MimError(f"{where} does not include {SG13G2_MODELS}")

    path = library.parent / SG13G2_MODELS
    lines = logical_lines(read_text(path, "model file"), path)
    card_line = re.compile(r"\.model\s+cmim_core\s+c\s*\((.*)\)", re.I)
    cards = [match[1] for _, line in lines if (match := card_line.fullmatch(line))]
    if len(cards) != 1:
        raise MimError(f"{path} has no one model card cmim_core")
    card = assignments(cards[0])
    if "cj" not in card or "cjsw" not in card or set(card) - set(SG13G2_CARD):
        raise MimError(f"{path}: cmim_core gives {', '.join(sorted(card))}, not CJ and CJSW with TC1, TC2 and TNOM "
                       "alone, which the checker computes")
    figures = {key: evaluate(text, params, f"{path}: cmim_core {key.upper()}") for key, text in card.items()}

    _, body = subcircuit(path, kit.cap, "model file")
    sf = evaluate(param_line(body, "sf", f"{path}: {kit.cap}"), {}, f"{path}: {kit.cap} sf")
    elements = [" ".join(line.lower().split()) for _, line in body if line[0].lower() == "c"]
    if not elements or any(not re.fullmatch(r"c1 1 minus cmim_core l=l/sf w=w/sf( ic=ic)? scale=1", line)
                           for line in elements):
        raise MimError(f"{path}: {kit.cap} is not cmim_core on l/sf and w/sf at scale 1, which the checker computes")
    if not math.isclose(sf * unit_scale(kit.name), 1.0, rel_tol=1e-9):
        raise MimError(f"{path}: {kit.cap} takes W and L over sf = {sf:g}, not the kit's size unit in um")

    rise = corner.temp - figures.get("tnom", 27.0)
    factor = 1 + figures.get("tc1", 0.0) * rise + figures.get("tc2", 0.0) * rise ** 2
    return Values(kit.name, figures["cj"], figures["cjsw"], 0.0, factor, (str(library), str(path)))


def read_values(name):
    """The Values of kit NAME at its tt corner."""
    kit = find_kit(name)
    corner = tt_corner(kit)
    return sky130_values(kit, corner) if name == "sky130" else sg13g2_values(kit, corner)


# device limits and size unit

def tcl_words(text, where):
    """The words of the Tcl list TEXT, a braced word kept whole."""
    words, depth, word = [], 0, ""
    for char in text.replace("\\\n", " "):
        if depth == 0 and char.isspace():
            if word:
                words.append(word)
            word = ""
            continue
        if char == "{":
            depth += 1
            if depth == 1:
                continue
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise MimError(f"{where}: unbalanced braces")
            if depth == 0:
                continue
        word += char
    if depth:
        raise MimError(f"{where}: unbalanced braces")
    return words + ([word] if word else [])


def limits(name):
    """{wmin, wmax, lmin, lmax: um} of the kit's Magic device generator, and where they were read."""
    file, proc = TCL_PROCS[name]
    path = pdk_root() / file
    text = read_text(path, "Magic device file")
    found = re.search(rf"^proc {re.escape(proc)} \{{\}} \{{\s*return \{{(.*?)\}}\s*\}}", text, re.M | re.S)
    where = f"{proc} in {path}"
    if not found:
        raise MimError(f"{path} has no proc {proc} returning its defaults")
    words = tcl_words(found[1], where)
    if len(words) % 2:
        raise MimError(f"{where}: the defaults are not pairs of a name and a value")
    defaults = dict(zip(words[::2], words[1::2]))
    figures = {}
    for key in LIMITS:
        try:
            figures[key] = float(defaults[key])
        except KeyError:
            raise MimError(f"{where} gives no {key}") from None
        except ValueError:
            raise MimError(f"{where}: {key} '{defaults[key]}' is not a number") from None
    return figures, where


def unit_scale(name):
    """um per size unit of the kit's SPICE netlists, the 'unit' of its layout kit file."""
    path = ROOT / "layout" / "kit" / f"{name}.tcl"
    found = re.findall(r"^\s*unit\s+(\S+)\s*$", read_text(path, "layout kit file"), re.M)
    if len(found) != 1:
        raise MimError(f"{path} gives no one unit")
    try:
        return float(found[0])
    except ValueError:
        raise MimError(f"{path}: unit '{found[0]}' is not a number") from None


# capacitors of a cell

def capacitors(name, netlist, cell):
    """The MIM capacitors of subcircuit CELL of NETLIST on kit NAME, in the order of their first units."""
    kit = find_kit(name)
    scale = unit_scale(name)
    ports, body = subcircuit(netlist, cell)
    own = subcircuit_names(netlist)
    groups = {}
    for count, line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        where = f"{netlist}:{count}"
        positional = [word.lower() for word in words if "=" not in word]
        model = positional[-1]
        if model in own:
            raise MimError(f"{where}: {cell} holds subcircuit {model}; the checker reads flat cells only")
        if model != kit.cap.lower():
            continue
        if len(positional) != 4:
            raise MimError(f"{where}: {words[0]} needs two nodes, top plate first, not {len(positional) - 2}")
        try:
            params = parameters(words, f"{where}: {words[0]}")
        except SizingError as error:
            raise MimError(str(error)) from None
        for key in params:
            if key in MULTIPLIERS:
                raise MimError(f"{where}: {words[0]} has {key}={params[key]:g}; repeat the instance instead")
            if key not in ("w", "l"):
                raise MimError(f"{where}: {words[0]} has parameter {key}, which the checker does not know")
        if "w" not in params or "l" not in params:
            raise MimError(f"{where}: {words[0]} needs both w and l")
        size = (round(params["w"] * scale, 6), round(params["l"] * scale, 6))
        groups.setdefault((positional[1], positional[2]), []).append((words[0], size))
    if not groups:
        raise MimError(f"{netlist}: {cell} holds no {kit.cap}")

    bounds, where = limits(name)
    found = []
    for (top, bottom), units in groups.items():
        sizes = sorted({size for _, size in units})
        if len(sizes) > 1:
            listed = ", ".join(f"{unit} {size[0]:g} x {size[1]:g} um" for unit, size in units)
            raise MimError(f"{netlist}: {cell}: the units of {top} to {bottom} differ in size: {listed}")
        w, l = sizes[0]
        for key, size in (("w", w), ("l", l)):
            low, high = bounds[f"{key}min"], bounds[f"{key}max"]
            if size < low or size > high:
                limit, bound = (f"{key}min", low) if size < low else (f"{key}max", high)
                raise MimError(f"{netlist}: {cell}: {units[0][0]}, {key.upper()} {size:g} um, is past {limit} "
                               f"{bound:g} um of {where}")
        found.append(Capacitor(top, bottom, tuple(unit for unit, _ in units), w, l))
    return found


def table(values, found, cell):
    lines = [f"mim-cap: {cell} on {values.kit} at tt: Ca {values.area * 1e15:.4g} fF/um2, "
             f"Cp {values.perimeter * 1e15:.4g} fF/um, W and L grow by {values.grow:.4g} um, "
             f"temperature factor {values.factor:.6g}",
             f"mim-cap: read from {', '.join(values.files)}"]
    rows = [("top", "bottom", "N", "W um", "L um", "W eff um", "L eff um", "C fF")]
    for item in found:
        rows.append((item.top, item.bottom, str(len(item.units)), f"{item.w:g}", f"{item.l:g}",
                     f"{item.w + values.grow:g}", f"{item.l + values.grow:g}", f"{item.value(values) * 1e15:.3f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


# ngspice AC measurement

def ac_deck(kit, corner, netlist, cell, ports, top, bottom, frequency):
    nodes = [f"p_{port}" for port in ports]
    lines = [f"* plate-to-plate capacitance of {cell} from {top} to {bottom} on {kit.name} at {corner.name}",
             spice.header(kit, corner, kit.vdd), f".include {Path(netlist).resolve()}",
             f"vtop p_{top} 0 dc 0 ac 1", f"vbottom p_{bottom} 0 dc 0"]
    lines += [f"vport{index} p_{port} 0 dc 0" for index, port in enumerate(ports) if port not in (top, bottom)]
    lines += [f"xcell {' '.join(nodes)} {cell}", ".control", f"ac lin 1 {frequency:g} {frequency:g}",
              "let plate_current = abs(i(vbottom))", "print plate_current", "echo sizing-run-complete",
              ".endc", ".end", ""]
    return "\n".join(lines)


def plate_value(log, frequency=FREQUENCY):
    """|I(bottom)| / (2 pi f) from the log of the AC deck."""
    try:
        current = spice.printed(log, ["plate_current"])["plate_current"]
    except SizingError as error:
        raise MimError(str(error)) from None
    return current / (2 * math.pi * frequency)


def measure(name, netlist, cell, top, bottom, folder, frequency=FREQUENCY):
    """The capacitance from port TOP to port BOTTOM of subcircuit CELL of NETLIST at the kit's tt corner, by one AC
    point with 1 V on TOP and BOTTOM and every other port held at 0 V, run in FOLDER. The current into BOTTOM's
    source leaves out what either plate has to the other ports and the substrate."""
    kit = find_kit(name)
    corner = tt_corner(kit)
    ports, _ = subcircuit(netlist, cell)
    top, bottom = top.lower(), bottom.lower()
    for port in (top, bottom):
        if port not in ports:
            raise MimError(f"{netlist}: {port} is not a port of {cell} ({' '.join(ports)})")
    if top == bottom:
        raise MimError(f"the top and bottom ports are both {top}")
    try:
        log = spice.run(kit, ac_deck(kit, corner, netlist, cell, ports, top, bottom, frequency), folder)
    except SizingError as error:
        raise MimError(str(error)) from None
    return plate_value(log, frequency)


# plate-to-substrate capacitance of an extracted netlist

def element_nodes(words):
    kind = words[0][0].lower()
    if kind == "x":
        return [word.lower() for word in words[1:] if "=" not in word][:-1]
    if kind == "m":
        return [word.lower() for word in words[1:5]]
    return [word.lower() for word in words[1:3]]


def to_substrate(netlist, cell, net, substrates):
    """The sum in F of the C lines of CELL in the flat NETLIST between NET and any of the nets SUBSTRATES."""
    net, substrates = net.lower(), {name.lower() for name in substrates}
    if not substrates:
        raise MimError("no substrate net given")
    if net in substrates:
        raise MimError(f"{net} is one of the substrate nets")
    ports, body = subcircuit(netlist, cell)
    nets = set(ports)
    total = 0.0
    for count, line in body:
        if line.startswith("."):
            continue
        words = line.split()
        nets.update(element_nodes(words))
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise MimError(f"{netlist}:{count}: '{line}' is not a capacitor of two nodes and a value")
        try:
            value = number(words[3])
        except ValueError as error:
            raise MimError(f"{netlist}:{count}: {error}") from None
        first, second = words[1].lower(), words[2].lower()
        if (first == net and second in substrates) or (second == net and first in substrates):
            total += value
    for name in sorted(substrates | {net}):
        if name not in nets:
            raise MimError(f"{netlist}: {cell} has no net {name}")
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python checks/mim_cap.py KIT NETLIST CELL", file=sys.stderr)
        return 2
    name, netlist, cell = argv
    try:
        values = read_values(name)
        found = capacitors(name, netlist, cell)
    except MimError as error:
        print(f"mim-cap: {error}", file=sys.stderr)
        return 1
    print(table(values, found, cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
