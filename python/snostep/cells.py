"""The model's cells, cut from the netlist that the rows simulate at the named nets of the core, and
the decks that simulate them."""
import ast
import json
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from snostep import benches, corners, harness, measure, model
from snostep.netlist import logical_lines, number

BAR = "sky130_fd_pr__res_generic_po"
MISMATCH_PARAMETER = f"sw_mm_{BAR}"
MISMATCH_FILE = Path("continuous") / "models_global.spice"
PADS = ("pad_pi", "pad_t")
ARMS = ("arm",)
PORT = "port"
SCHEMATIC = [harness.ROOT / "spice" / f"{cell}.spice" for cell in ("core", "pad_t", "pad_pi", "arm")]
LAYOUT = harness.ROOT / "build" / "layout" / "core.json"
# um per step of Magic's grid, in which the extraction names each device terminal's drawn place
MAGIC_UNIT = 0.005
PLACE = re.compile(r"\.x(m?\d+)y(m?\d+)t\d+$")
# control ports of a cell, and whether each is high in the cell's active state (attenuating or conducting)
CONTROLS = {"att": True, "attb": False, "on": True, "off": False}
# the drivers' level that each control port is high at: the pads' shunt legs at vleg, the rest at vsw
LEVELS = {"att": "vleg", "attb": "vsw", "on": "vsw", "off": "vsw"}
SERVO = "leg_servo"
STEP = 0.01
NOISE_SOURCES = [(50, 0), (25, 0), (100, 0), (50, 50), (25, 40), (100, 100), (35, -30)]


# netlist text

def tokens(line):
    return re.findall(r"[^\s{=]+=\{[^}]*\}|\{[^}]*\}|\S+", re.sub(r"\s*=\s*", "=", line))


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict

    def line(self, name=None, nodes=None):
        parts = [name or self.name, *(nodes or self.nodes), self.model]
        return " ".join(parts + [f"{key}={value}" for key, value in self.params.items()])


def element(line):
    words = tokens(line)
    positional = [word for word in words if "=" not in word or word.startswith("{")]
    params = dict(word.split("=", 1) for word in words if "=" in word and not word.startswith("{"))
    name = positional[0].lower()
    if name[0] == "x":
        if len(positional) < 3:
            raise ValueError(f"an instance with no nodes: {line}")
        return Element(name, [node.lower() for node in positional[1:-1]], positional[-1].lower(), params)
    if name[0] in "rcl" and len(positional) >= 4:
        return Element(name, [node.lower() for node in positional[1:3]], " ".join(positional[3:]), params)
    raise ValueError(f"an element that the model does not place: {line}")


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    body: list = field(default_factory=list)


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = Subckt(words[1].lower(), ports, defaults)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            found[current.name] = current
            current = None
        elif current is not None and not keyword.startswith("."):
            current.body.append(line)
    return found


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def value(text, params):
    """A plain number, or an arithmetic expression in braces over subcircuit parameters."""
    def evaluate(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return value(params[node.id.lower()], params)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise ValueError(f"cannot evaluate {text!r}")
    return evaluate(ast.parse(text.strip().strip("{}"), mode="eval").body)


# the cut

@dataclass
class Bar:
    """A res_generic_po bar: the instance that holds it (as the deck names it) and its size in um."""
    owner: str
    name: str
    width: float
    length: float

    def path(self, instance):
        return f"@r.{instance}.{self.name}.r{BAR}[resistance]"


@dataclass
class Cell:
    name: str
    kind: str
    ports: list
    nets: dict
    params: dict
    bars: list

    @property
    def ends(self):
        return self.nets["a"], self.nets["b"]

    @property
    def bit(self):
        control = self.nets.get("att")
        match = re.fullmatch(r"a(\d+)", control or "")
        if not match:
            raise ValueError(f"{self.name}: its att port is on {control}, not on a bit's gate net")
        return int(match.group(1))

    def line(self, instance, nodes):
        return Element(instance, [nodes[port] for port in self.ports], self.kind, self.params).line()


def bars_of(subckt, params, owner):
    scope = {key.lower(): text for key, text in {**subckt.defaults, **params}.items()}
    found = []
    for line in subckt.body:
        if not line.lower().startswith("x"):
            continue
        part = element(line)
        if part.model == BAR:
            sizes = {key.lower(): text for key, text in part.params.items()}
            found.append(Bar(owner, part.name, value(sizes["w"], scope), value(sizes["l"], scope)))
    return found


@dataclass
class Core:
    """The core's pads and arms and the loads on its signal nets, in the core's own net names. Cells
    cut out of an extraction are subcircuits of their own, in definitions, and coupling holds the
    capacitance between cells that the cut puts to ground on each side."""
    pads: list
    arms: list
    loads: list
    definitions: str = ""
    coupling: float = 0.0


def core_cells(library, schematic=None, boxes=None):
    """The core's cells from its schematic, or cut out of its extraction at the nets between cells.
    An extraction is cut by the schematic core (spice/ by default) and the drawn cells' boxes (from
    the layout's core.json by default)."""
    if not drawn(library):
        return schematic_cells(library["core"], library)
    if schematic is None:
        schematic = subcircuits("\n".join(path.read_text() for path in SCHEMATIC))
    if boxes is None:
        if not LAYOUT.is_file():
            raise ValueError(f"the core is an extraction, and {LAYOUT} that places its cells is missing")
        boxes = json.loads(LAYOUT.read_text()).get("cells")
        if not boxes:
            raise ValueError(f"{LAYOUT} gives no cells")
    return extracted_cells(library["core"], schematic, boxes)


def drawn(library):
    """Whether the library's core is an extraction rather than the schematic's pads and arms."""
    if "core" not in library:
        raise ValueError("the netlist holds no core subcircuit")
    return not any(element(line).model in PADS + ARMS for line in library["core"].body)


def schematic_cells(core, library):
    pads, arms, loads = [], [], []
    for line in core.body:
        part = element(line)
        if part.model in PADS + ARMS:
            subckt = library[part.model]
            cell = Cell(part.name, part.model, subckt.ports, dict(zip(subckt.ports, part.nodes)), part.params,
                        bars_of(subckt, part.params, part.name))
            (pads if part.model in PADS else arms).append(cell)
        else:
            loads.append(part)
    return Core(pads, arms, loads)


def place(node):
    """The drawn place in um that an extracted node carries in its name, or None."""
    match = PLACE.search(node)
    if not match:
        return None
    return tuple(int(text.replace("m", "-")) * MAGIC_UNIT for text in match.groups())


def box_of(node, spot, boxes, margin=0.01):
    inside = [name for name, (x0, y0, x1, y1) in boxes.items()
              if min(x0, x1) - margin <= spot[0] <= max(x0, x1) + margin
              and min(y0, y1) - margin <= spot[1] <= max(y0, y1) + margin]
    if len(inside) != 1:
        raise ValueError(f"{node} is drawn at ({spot[0]:g}, {spot[1]:g}) um, inside {len(inside)} cells")
    return inside[0]


def owners(parts, shared, boxes):
    """The cell of each extracted node: a device terminal's from its drawn place, and a node without a
    place (a strap end, a well, a floating strip) from the cell of what it joins, through resistors and
    devices first, then through the most capacitance. Nets between cells have no owner."""
    home = {}
    for part in parts:
        for node in part.nodes:
            spot = place(node)
            if spot is not None:
                home[node] = box_of(node, spot, boxes)
    unplaced = {node for part in parts for node in part.nodes} - set(home) - set(shared) - {"0"}

    conductive = [part for part in parts if part.name[0] != "c"]
    changed = True
    while changed:
        changed = False
        for part in conductive:
            found = {home[node] for node in part.nodes if node in home}
            unknown = [node for node in part.nodes if node in unplaced and node not in home]
            if unknown and len(found) > 1:
                raise ValueError(f"{part.name} joins {', '.join(unknown)} to the cells {', '.join(sorted(found))}")
            if unknown and found:
                home.update((node, next(iter(found))) for node in unknown)
                changed = True

    capacitors = [part for part in parts if part.name[0] == "c"]
    changed = True
    while changed:
        changed = False
        weights = {}
        for part in capacitors:
            for node, other in (part.nodes, part.nodes[::-1]):
                if node in unplaced and node not in home and other in home:
                    weights.setdefault(node, {}).setdefault(home[other], 0.0)
                    weights[node][home[other]] += number(part.model)
        for node, cells in weights.items():
            home[node] = max(cells, key=lambda name: (cells[name], name))
            changed = True
    return home


def halved(part):
    """A resistor of half the value: a number, or a kit resistor of half the length."""
    try:
        return Element(part.name, part.nodes, f"{number(part.model) / 2:.6g}", {})
    except ValueError:
        if "l" not in part.params:
            raise ValueError(f"{part.name}: a resistor that the cut cannot halve") from None
        return Element(part.name, part.nodes, part.model, {**part.params, "l": f"{value(part.params['l'], {}) / 2:.6g}"})


def extracted_cells(core, schematic, boxes):
    """The extracted core cut into the cells of the schematic core. Each element goes to the cell
    that holds its nodes. A resistor of a net between cells that joins two cells is halved, and each
    half runs from its end to the net's label node, which both cells hold as a port. A capacitor
    that joins two cells, or a cell and a net that the cell has no port for, becomes one capacitor to
    vss on each side. The elements on the core's nets alone become loads."""
    plan = [element(line) for line in schematic["core"].body]
    missing = sorted(part.name for part in plan if part.name not in boxes)
    if missing:
        raise ValueError(f"the layout gives no box for {', '.join(missing)}")
    boxes = {part.name: boxes[part.name] for part in plan}
    ports = {}
    for part in plan:
        kind = schematic.get(part.model)
        ports[part.name] = dict(zip(part.nodes, kind.ports)) if kind else {node: node for node in part.nodes}
    shared = set(core.ports) | {node for part in plan for node in part.nodes}
    signal = {node for part in plan if part.model in PADS + ARMS for node in part.nodes[:2]}

    parts = [element(line) for line in core.body]
    home = owners(parts, shared, boxes)
    bodies = {part.name: [] for part in plan}
    loose, coupling = [], 0.0

    def to_ground(part):
        live = 0
        for side, node in enumerate(part.nodes):
            piece = Element(f"{part.name}_{side}", [node, "vss"], part.model, {})
            if node in home:
                bodies[home[node]].append(piece)
            elif node in signal:
                loose.append(piece)
            live += node in home or node in signal
        return number(part.model) if live > 1 else 0.0

    for part in parts:
        cells = {home[node] for node in part.nodes if node in home}
        bare = {node for node in part.nodes if node in shared}
        if len(cells) == 1 and bare <= set(ports[next(iter(cells))]):
            bodies[cells.pop()].append(part)
        elif not cells:
            loose.append(part)
        elif part.name[0] == "c":
            coupling += to_ground(part)
        elif part.name[0] == "r" and len(cells) == 2 and len({node.split(".")[0] for node in part.nodes}) == 1:
            net = part.nodes[0].split(".")[0]
            if net not in shared or any(net not in ports[cell] for cell in cells):
                raise ValueError(f"{part.name} joins {' and '.join(sorted(cells))} on {net}, which is no net between them")
            half = halved(part)
            for side, node in enumerate(part.nodes):
                bodies[home[node]].append(Element(f"{part.name}_{side}", [node, net], half.model, half.params))
        else:
            raise ValueError(f"{part.name} joins {', '.join(sorted(cells))} on no net between cells")

    pads, arms, loads, definitions = [], [], [], []
    for part in plan:
        body = bodies[part.name]
        if not body and part.model in PADS + ARMS:
            raise ValueError(f"no extracted element lies in the box of {part.name}")
        if not body:
            continue
        rename = ports[part.name]
        lines = [piece.line(nodes=[rename.get(node, node) for node in piece.nodes]) for piece in body]
        name = f"cut_{part.name}"
        definitions.append("\n".join([f".subckt {name} {' '.join(dict.fromkeys(rename.values()))}", *lines, f".ends {name}"]))
        if part.model in PADS + ARMS:
            kind = schematic[part.model]
            bars = [Bar(part.name, piece.name, value(piece.params["w"], {}), value(piece.params["l"], {}))
                    for piece in body if piece.model == BAR]
            cell = Cell(part.name, name, kind.ports, dict(zip(kind.ports, part.nodes)), {}, bars)
            (pads if part.model in PADS else arms).append(cell)
        else:
            loads.append(Element(part.name, list(dict.fromkeys(part.nodes)), name, {}))

    # the core's own nets: a capacitor between two signal nets goes to ground on each side
    for part in loose:
        touched = set(part.nodes) & signal
        if len(touched) == 1:
            loads.append(part)
        elif len(touched) > 1 and part.name[0] == "c":
            coupling += number(part.model)
            loads += [Element(f"{part.name}_{side}", [node, "vss"], part.model, {})
                      for side, node in enumerate(part.nodes) if node in signal]
        elif touched:
            raise ValueError(f"{part.name} joins the signal nets {', '.join(sorted(touched))} outside every cell")
    return Core(pads, arms, loads, "\n".join(definitions) + "\n", coupling)


@dataclass
class Netlist:
    """The core's pads and arms and the loads on the nets between them, with the port inductors,
    the gain stage, its bias and the drivers as the top level joins them. definitions holds the
    subcircuits of cells cut out of an extraction."""
    pads: list
    arms: list
    loads: dict
    vsw: str
    drivers: list
    gain_stage: list
    gain_bars: list
    amp_ports: tuple = ("ain", "aout")
    ports: tuple = ("rfa", "rfb")
    inductors: list = field(default_factory=list)
    definitions: str = ""
    vleg: str = ""

    def level(self, port):
        """The net that drives a control port high."""
        return self.vleg if LEVELS[port] == "vleg" else self.vsw


def cut(netlist_text, top_text, schematic=None, boxes=None):
    library = subcircuits(netlist_text)
    top = subcircuits(top_text)
    if "core" not in library or "snostep" not in top:
        raise ValueError("the netlist holds no core or the top level no snostep subcircuit")
    parts = [element(line) for line in top["snostep"].body]
    core_element = next((part for part in parts if part.model == "core"), None)
    if core_element is None:
        raise ValueError("the top level holds no core instance")
    outside = dict(zip(library["core"].ports, core_element.nodes))

    # pads, arms and the loads on the nets between them
    core = core_cells(library, schematic, boxes)
    if not core.pads or len(core.arms) != 4:
        raise ValueError(f"the core holds {len(core.pads)} pads and {len(core.arms)} arms, where the model cuts pads and four arms")
    pads, arms = ([Cell(cell.name, cell.kind, cell.ports, {port: outside.get(net, net) for port, net in cell.nets.items()},
                        cell.params, cell.bars) for cell in cells] for cells in (core.pads, core.arms))
    loads = {}
    for part in core.loads:
        add_load(loads, part, [outside.get(node, node) for node in part.nodes])

    # port inductors from each pin to the core
    inductors = []
    for part in parts:
        if part.model == PORT:
            if PORT not in library:
                raise ValueError("the top level holds port inductors, and the netlist no port subcircuit")
            ports = library[PORT].ports
            inductors.append(Cell(part.name, PORT, ports, dict(zip(ports, part.nodes)), part.params, []))
    inductors.sort(key=lambda cell: cell.ends)
    if inductors and [cell.ends for cell in inductors] != [("rfa", outside["rfa"]), ("rfb", outside["rfb"])]:
        raise ValueError("the port inductors do not run from rfa and rfb to the core")

    # top level: control logic and drivers, gain stage with its bias, and loads on the named nets
    # the drivers' inputs must be driven, because a floating buffer input pulls vsw down
    named = {net for cell in pads + arms + inductors for net in cell.ends}
    drivers, gain_stage = [], []
    for part in parts:
        if part.model in ("core", PORT):
            continue
        if part.model in ("ctrl", "drivers", SERVO):
            drivers.append(part)
        elif part.name[0] in "rcl" and set(part.nodes) - {"vss"} <= named:
            add_load(loads, part, part.nodes)
        else:
            gain_stage.append(part)
    amp = next((part for part in gain_stage if {"ain", "aout"} <= set(part.nodes)), None)
    if amp is None or [part.model for part in drivers].count("drivers") != 1:
        raise ValueError("the top level has no gain stage between ain and aout, or not one drivers instance")
    buffers = next(part for part in drivers if part.model == "drivers")
    if "drivers" not in library or "vleg" not in library["drivers"].ports:
        raise ValueError("the netlist holds no drivers subcircuit with a vleg port")
    vleg = dict(zip(library["drivers"].ports, buffers.nodes))["vleg"]
    gain_bars = bars_of(library[amp.model], amp.params, amp.name)
    return Netlist(chain(pads, outside["rfa"]), arms, loads, outside["vsw"], drivers, gain_stage, gain_bars,
                   inductors=inductors, definitions=core.definitions, vleg=vleg)


def add_load(loads, part, nets):
    others = set(nets) - {"vss", "0"}
    if len(others) != 1:
        raise ValueError(f"{part.name} is not a load from one net to vss")
    net = others.pop()
    loads.setdefault(net, []).append(Element(part.name, list(nets), part.model, part.params))


def chain(pads, start="rfa"):
    """The pads in order from the core's RFA to MID."""
    order, net, left = [], start, list(pads)
    while left:
        following = [pad for pad in left if pad.ends[0] == net]
        if len(following) != 1:
            raise ValueError(f"the pads do not form one chain from {start} at {net}")
        order.append(following[0])
        left.remove(following[0])
        net = following[0].ends[1]
    return order


def mismatch_coefficient(folder=None):
    """The kit's relative mismatch of a res_generic_po bar of 1 um2."""
    path = (folder or corners.kit()) / MISMATCH_FILE
    match = re.search(rf"^\+?\s*{MISMATCH_PARAMETER}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no {MISMATCH_PARAMETER}")
    return float(match.group(1))


# decks

def renamed(part, net, node):
    nodes = [node if each == net else "0" if each == "vss" else each for each in part.nodes]
    return part.line(f"{part.name}_{net}", nodes)


def top_lines(parts):
    return [part.line(nodes=["0" if node == "vss" else node for node in part.nodes]) for part in parts]


def sp_ports(nodes):
    return [f"vport{k} {node} 0 dc 0 ac 1 portnum {k} z0 50" for k, node in enumerate(nodes, 1)]


def passive_deck(netlist, vdd, sweep, name, bars):
    """Every pad and arm in both of its states and each port inductor, each between two 50 ohm
    ports of its own, and each net's loads on a port of their own, gates at the drivers' VLEG or
    VSW level or at ground. All cells are driven at once from their a ports, then from their b ports. With
    bars, two more pairs of runs for each bar position, with that bar of every pad raised and then
    lowered by STEP."""
    lines = [netlist.definitions, "vvdd vdd 0 dc {vdd}", harness.control_sources(harness.levels(), vdd),
             *top_lines(netlist.drivers)]
    instances = []
    for cell in netlist.pads + netlist.arms + netlist.inductors:
        for state in (0, 1) if cell.kind != PORT else (0,):
            instance = f"{cell.name}_{state}"
            wiring = {"a": f"{instance}_a", "b": f"{instance}_b", "vsw": netlist.vsw, "vss": "0"}
            for port in cell.ports:
                if port in CONTROLS:
                    wiring[port] = netlist.level(port) if CONTROLS[port] == bool(state) else "0"
            if set(cell.ports) - set(wiring):
                raise ValueError(f"{cell.name}: ports {sorted(set(cell.ports) - set(wiring))} that the model does not drive")
            lines.append(cell.line(instance, wiring))
            instances.append(instance)
    loads = []
    for net, parts in netlist.loads.items():
        lines += [renamed(part, net, f"load_{net}") for part in parts]
        loads.append(f"load_{net}")
    driven = {end: [f"{instance}_{end}" for instance in instances] for end in "ab"}
    driven["a"] += loads
    for node in driven["a"] + driven["b"]:
        lines += [f"vport_{node} drive_{node} 0 dc 0 ac 0", f"rport_{node} drive_{node} {node} 50"]

    def runs(suffix, only=None):
        commands = []
        for end, other in ("a", "b"), ("b", "a"):
            commands += [f"alter vport_{node} acmag=2" for node in driven[end]]
            commands += [f"alter vport_{node} acmag=0" for node in driven[other]]
            commands.append(sweep)
            commands += [f"wrdata {name}_{instance}{suffix}_{end}.txt v({instance}_a) v({instance}_b)"
                         for instance in instances if only is None or instance in only]
            if only is None and end == "a":
                commands += [f"wrdata {name}_{node}.txt v({node})" for node in loads]
            commands.append("destroy all")
        return commands

    control = runs("")
    if bars:
        for position in range(max(len(pad.bars) for pad in netlist.pads)):
            altered = [(f"{pad.name}_{state}", pad.bars[position]) for pad in netlist.pads
                       if position < len(pad.bars) for state in (0, 1)]
            only = {instance for instance, _ in altered}
            control += alter(altered, 1 + STEP) + runs(f"_bar{position}_up", only)
            control += alter(altered, (1 - STEP) / (1 + STEP)) + runs(f"_bar{position}_down", only)
            control += alter(altered, 1 / (1 - STEP))
    return "\n".join(lines), "\n".join(control)


def alter(bars, factor):
    return [f"alter {bar.path(instance)} = {bar.path(instance)}*{factor:.15g}" for instance, bar in bars]


def gain_stage_deck(netlist, vdd, sweep, name, codes, bars):
    """The gain stage with its bias between two ports at AIN and AOUT, one run a code; with bars,
    the runs again with each of its bars raised and then lowered by STEP in turn."""
    lines = ["vvdd vdd 0 dc {vdd}", harness.control_sources(harness.levels(0, 0, codes[0]), vdd),
             *top_lines(netlist.gain_stage), *sp_ports(netlist.amp_ports)]
    def runs(suffix):
        commands = []
        for code in codes:
            commands += harness.alter_lines(harness.levels(0, 0, code), vdd)
            commands += ["sp" + sweep[2:], f"wrdata {name}_code{code}{suffix}.txt s_1_1 s_2_1 s_1_2 s_2_2", "destroy all"]
        return commands

    control = runs("")
    for bar in netlist.gain_bars if bars else []:
        altered = [(bar.owner, bar)]
        control += alter(altered, 1 + STEP) + runs(f"_{bar.name}_up")
        control += alter(altered, (1 - STEP) / (1 + STEP)) + runs(f"_{bar.name}_down")
        control += alter(altered, 1 / (1 - STEP))
    return "\n".join(lines), "\n".join(control)


def noise_deck(netlist, vdd, frequency, name, code):
    """The gain stage driven from noiseless sources of several impedances, R in series with an
    inductor or a capacitor, its output loaded by a noiseless 50 ohm. A capacitive source keeps its
    DC path through a noiseless 1 Gohm across the capacitor."""
    ain, aout = netlist.amp_ports
    lines = [harness.SPARSE, "vvdd vdd 0 dc {vdd}", harness.control_sources(harness.levels(0, 0, code), vdd),
             *top_lines(netlist.gain_stage),
             "vnoise source 0 dc 0 ac 1", "rnoise source series 50 noisy=0", "lnoise series reactance 1e-15",
             f"cnoise reactance {ain} 1", f"rdc reactance {ain} 1e9 noisy=0", f"rload {aout} 0 50 noisy=0"]
    control = []
    for k, (resistance, reactance) in enumerate(NOISE_SOURCES):
        inductance, capacitance = source_parts(reactance, frequency)
        control += [f"alter rnoise = {resistance:g}", f"alter lnoise = {inductance:.6g}", f"alter cnoise = {capacitance:.6g}",
                    f"noise v({aout}) vnoise lin 1 {frequency:g} {frequency:g}", "setplot noise1",
                    f"wrdata {name}_{k}.txt inoise_spectrum", "destroy all"]
    return "\n".join(lines), "\n".join(control)


def source_parts(reactance, frequency):
    """Series inductor and capacitor of a source's reactance; the one not needed is made negligible."""
    omega = 2 * math.pi * frequency
    inductance = reactance / omega if reactance > 0 else 1e-15
    capacitance = -1 / (omega * reactance) if reactance < 0 else 1.0
    return inductance, capacitance


def source_impedance(resistance, reactance, frequency):
    """The impedance that a NOISE_SOURCES entry presents at the gain stage's input, with the 1 Gohm
    across its capacitor."""
    omega = 2 * math.pi * frequency
    inductance, capacitance = source_parts(reactance, frequency)
    capacitor = 1 / (1j * omega * capacitance)
    return resistance + 1j * omega * inductance + capacitor * 1e9 / (capacitor + 1e9)


# records

def read_two_port(path, frequency):
    """S matrix per frequency from a record of s_1_1 s_2_1 s_1_2 s_2_2 on the expected frequencies."""
    s11, s21, s12, s22 = read_voltages(path, 4, frequency)
    return np.moveaxis(np.array([[s11, s12], [s21, s22]]), -1, 0)


def read_voltages(path, nodes, frequency):
    found, voltages = measure.read_ac(path, nodes, len(frequency))
    if not np.allclose(found, frequency, rtol=1e-9, atol=0):
        raise measure.MeasureError(f"{path}: frequencies other than those of the sweep")
    return voltages


def read_driven(stem, frequency):
    """S matrix per frequency from the port voltages of a two-port driven from a (stem_a.txt) and
    from b (stem_b.txt), each through 50 ohm from a 2 V source."""
    forward = read_voltages(f"{stem}_a.txt", 2, frequency)
    reverse = read_voltages(f"{stem}_b.txt", 2, frequency)
    return np.moveaxis(measure.sparams(*forward, *reverse), -1, 0)


def read_one_port(path, frequency):
    """Reflection of a one-port driven through 50 ohm from a 2 V source."""
    (voltage,) = read_voltages(path, 1, frequency)
    return voltage - 1


# simulations

def grid(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) > 1 and not np.allclose(np.diff(frequency), frequency[1] - frequency[0]):
        raise ValueError("the cells are swept on an even grid")
    return frequency


def passive(corner, netlist, name, frequency, temp=None, vdd=None, bars=False):
    """model.Cells of the pads and arms at a corner (or at another temperature and supply), and with
    bars, the pads' S matrices with each bar raised and lowered by STEP:
    {(pad, bar index): (S+, S-), each of both states}."""
    frequency = grid(frequency)
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    body, control = passive_deck(netlist, vdd, benches.lin_sweep(list(frequency)), name, bars)
    harness.run(corner.folder, name, harness.deck(f"{name} cells of the model", corner.models(temp, vdd),
                                                  corner.netlist, body, control))

    def states(cell, suffix=""):
        return np.array([read_driven(corner.folder / f"{name}_{cell.name}_{state}{suffix}", frequency)
                         for state in (0, 1)])

    pads = [model.Pad(cell.name, cell.bit, cell.ends, states(cell)) for cell in netlist.pads]
    arms = [model.Arm(cell.name, cell.ends, states(cell)) for cell in netlist.arms]
    inductors = [model.Port(cell.name, cell.ends, read_driven(corner.folder / f"{name}_{cell.name}_0", frequency))
                 for cell in netlist.inductors]
    loads = {net: model.admittance(read_one_port(corner.folder / f"{name}_load_{net}.txt", frequency))
             for net in netlist.loads}
    cells = model.Cells(frequency, temp, pads, arms, loads, netlist.ports, netlist.amp_ports, inductors)
    altered = {}
    if bars:
        for cell in netlist.pads:
            for position in range(len(cell.bars)):
                altered[cell.name, position] = tuple(states(cell, f"_bar{position}_{way}") for way in ("up", "down"))
    return cells, altered


def gain_stage(corner, netlist, name, frequency, codes, temp=None, vdd=None, bars=False):
    """S matrices of the gain stage from AIN to AOUT for each code: {code: S}; with bars, also
    {(bar name, code): (S+, S-)} with that bar raised and lowered by STEP."""
    frequency = grid(frequency)
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    codes = list(codes)
    body, control = gain_stage_deck(netlist, vdd, benches.lin_sweep(list(frequency)), name, codes, bars)
    harness.run(corner.folder, name, harness.deck(f"{name} gain stage of the model", corner.models(temp, vdd),
                                                  corner.netlist, body, control))
    stage = {code: read_two_port(corner.folder / f"{name}_code{code}.txt", frequency) for code in codes}
    altered = {}
    for bar in netlist.gain_bars if bars else []:
        for code in codes:
            altered[bar.name, code] = tuple(read_two_port(corner.folder / f"{name}_code{code}_{bar.name}_{way}.txt", frequency)
                                            for way in ("up", "down"))
    return stage, altered


def gain_stage_noise(corner, netlist, name, frequency, code):
    """Chain-form noise correlation of the gain stage with its bias at one frequency and code, fitted
    to .noise runs from several source impedances, and the fit's largest relative misfit."""
    body, control = noise_deck(netlist, corner.vdd, frequency, name, code)
    harness.run(corner.folder, name, harness.deck(f"{name} gain stage noise of the model", corner.models(),
                                                  corner.netlist, body, control))
    added = [measure.read_columns(corner.folder / f"{name}_{k}.txt", 2, 1)[0, 1] for k in range(len(NOISE_SOURCES))]
    sources = [source_impedance(r, x, frequency) for r, x in NOISE_SOURCES]
    return model.fit_noise(sources, added)
