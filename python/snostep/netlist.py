"""Writes a yosys netlist of kit standard cells as a SPICE subcircuit, followed by the kit cells
that it uses, for the whole-circuit benches."""
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.IGNORECASE)
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}

# the same diffusion length beside every gate as the hand-drawn schematics (ad = 0.29 w)
DIFFUSION_UM = 0.29


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[kmunpf]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALES[match[2]]


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_kit(path):
    """{cell name: (ports, body lines)} of every subcircuit in a kit SPICE file."""
    cells, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current}")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current][1].append(line)
    if current:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return cells


def with_junctions(line):
    """A kit MOSFET line in microns, with drain and source areas and perimeters."""
    words = line.split()
    model = next((index for index, word in enumerate(words) if MOSFET.fullmatch(word)), None)
    if model is None:
        return line
    values = dict(word.split("=", 1) for word in words[model + 1:])
    if {"ad", "as", "pd", "ps"} & set(values):
        return line
    width = number(values["w"])
    length = number(values["l"])
    values["w"], values["l"] = f"{width:.6g}", f"{length:.6g}"
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    values.update({"ad": f"{area:.6g}", "as": f"{area:.6g}", "pd": f"{perimeter:.6g}", "ps": f"{perimeter:.6g}"})
    return " ".join(words[:model + 1] + [f"{key}={value}" for key, value in values.items()])


def top_module(design, name=None):
    modules = design.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("no modules in the yosys netlist")
    if name:
        if name not in modules:
            raise NetlistError(f"no module {name} in the yosys netlist")
        return modules[name]
    tops = [module for module in modules.values() if int(module.get("attributes", {}).get("top", "0"), 2)]
    if len(tops) != 1:
        raise NetlistError("the yosys netlist has no single top module: name it")
    return tops[0]


def port_nodes(module):
    """[(node name, bit)] of the ports in declaration order, a bus as name0, name1, ..."""
    nodes = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name} is {port['direction']}")
        if len(bits) == 1:
            nodes.append((name, bits[0]))
            continue
        offset = port.get("offset", 0)
        indices = range(offset + len(bits) - 1, offset - 1, -1) if port.get("upto") else range(offset, offset + len(bits))
        nodes += [(f"{name}{index}", bit) for index, bit in zip(indices, bits)]
    return nodes


def node_names(module):
    """{bit: node name}: ports first, then named nets, then n<bit>."""
    names = {}
    for node, bit in port_nodes(module):
        if isinstance(bit, str):
            raise NetlistError(f"port {node} is tied to the constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} are one net: buffer one of them in synthesis")
        names[bit] = node
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(net["bits"]) == 1 else f"{name}{index}"
    return names


def instance(name, cell, ports, names):
    connections = cell["connections"]
    if unknown := [pin for pin in connections if pin not in ports]:
        raise NetlistError(f"{name}: {cell['type']} has no pin {', '.join(unknown)}")
    nodes = []
    for pin in ports:
        if pin in connections:
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"{name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in CONSTANTS:
                    raise NetlistError(f"{name}: pin {pin} is {bit}")
                nodes.append(CONSTANTS[bit])
            else:
                nodes.append(names.get(bit, f"n{bit}"))
        elif pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
        else:
            raise NetlistError(f"{name}: pin {pin} of {cell['type']} is not connected")
    return " ".join(["x" + re.sub(r"\W", "_", name).strip("_"), *nodes, cell["type"]])


def needed(kit, types):
    """The kit cells that the netlist uses and every kit subcircuit inside them, in the kit's order."""
    wanted, todo = set(), list(types)
    while todo:
        name = todo.pop()
        if name in wanted:
            continue
        if name not in kit:
            raise NetlistError(f"{name} is not a cell of the kit netlist")
        wanted.add(name)
        todo += [line.split()[-1] for line in kit[name][1] if line[0] in "xX" and line.split()[-1] in kit]
    return [name for name in kit if name in wanted]


def convert(design, kit, subcircuit, top=None):
    module = top_module(design, top)
    names = node_names(module)
    lines = [f".subckt {subcircuit} {' '.join(node for node, _ in port_nodes(module))} vdd vss"]
    instances = set()
    for name, cell in module.get("cells", {}).items():
        if cell["type"] not in kit:
            raise NetlistError(f"{name}: {cell['type']} is not a cell of the kit netlist")
        line = instance(name, cell, kit[cell["type"]][0], names)
        label = line.split()[0]
        if label in instances:
            raise NetlistError(f"{name}: two cells are named {label} in SPICE")
        instances.add(label)
        lines.append(line)
    lines += [f".ends {subcircuit}", ""]
    for name in needed(kit, {cell["type"] for cell in module.get("cells", {}).values()}):
        ports, body = kit[name]
        lines += [f".subckt {name} {' '.join(ports)}", *map(with_junctions, body), ".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="yosys write_json netlist")
    parser.add_argument("--kit", required=True, help="the kit's SPICE netlist of its cells")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--top", help="module to write, by default yosys's top")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = convert(json.loads(Path(args.json).read_text()), read_kit(args.kit), args.name, args.top)
    except (NetlistError, KeyError, json.JSONDecodeError) as error:
        print(f"{args.json}: {error}", file=sys.stderr)
        return 1
    header = f"* {args.name}: {Path(args.json).name} in cells of {Path(args.kit).name}, drain and source areas added\n"
    Path(args.out).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
