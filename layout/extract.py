#!/usr/bin/env python3
import argparse
import collections
import heapq
import itertools
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# Magic 8.3 crashes in extresist on any layout that holds a metal resistor (68/13), so the straps are cut out of
# met1 here, the rest is extracted with its resistance, and each strap goes back in as the kit's res_generic_m1.
# Magic's resistances that can be left out, each as the tech file's lines. The kit's nfet model carries its own
# source and drain resistance (rsh*nrd, 12.9 ohm a side of a 5 um finger against Magic's 13.2 ohm a strip of
# licons, which serves two sides), so the diffusion contacts are always left out, lest they count twice.
PARTS = {
    "diffusion": [r"contact\s+ndc,nsc", r"resist\s+\(\*ndiff,nsd\)/active"],
    "poly": [r"resist\s+\(allpolynonres\)/active"],
    "licon": [r"contact\s+pc,xpc"],
    "li": [r"resist\s+\(allli\)/locali"],
    "mcon": [r"contact\s+mcon"],
    "vias": [r"contact\s+m2c", r"contact\s+m3c", r"contact\s+via3", r"contact\s+via4"],
    "metal": [r"resist\s+\(allm[1-5]\)/metal[1-5]"],
}


def technology(folder, left_out):
    """A copy of the kit's Magic setup whose tech file gives the named parts a milliohm."""
    magic = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic"
    tech = (magic / "sky130A.tech").read_text()
    for part in left_out:
        for pattern in PARTS[part]:
            tech = re.sub(rf"(?m)^(\s*{pattern}\s+)\d+", r"\g<1>1", tech)
    (folder / "sky130A.tech").write_text(tech)
    rc = (magic / "sky130A.magicrc").read_text().replace("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech", str(folder / "sky130A.tech"))
    (folder / "sky130A.magicrc").write_text(rc)
    return folder / "sky130A.magicrc"


MAGIC = """crashbackups stop
drc off
gds read cut.gds
load core
select top cell
expand
extract do local
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.05
extract do aliases
extract all
ext2spice -o capacitance.spice
extresist all
ext2spice extresist on
ext2spice -o core.spice
puts "EXTRACTED"
quit -noprompt
"""


def cut_copy(gds, parts, path):
    library = gdstk.read_gds(gds)
    cell = library.top_level()[0]
    markers = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (68, 13)]
    metal = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (68, 20)]
    for polygon in markers + metal:
        cell.remove(polygon)
    cell.add(*gdstk.boolean(metal, markers, "not", layer=68, datatype=20))
    for n, strap in enumerate(parts["straps"]):
        for side, point in zip("ab", strap["ends"]):
            cell.add(gdstk.Label(f"strap{n}{side}", point, layer=68, texttype=5))
    for n, tub in enumerate(parts["tubs"]):
        cell.add(gdstk.Label(f"well{n}", tub["well_at"], layer=67, texttype=5))
        cell.add(gdstk.Label(f"tub{n}", tub["tub_at"], layer=67, texttype=5))
    library.write_gds(path)


# The tub junctions at their reverse bias in the circuit, deep n-well at VSW = 1.8 V and p-well and substrate at
# 0 V: the kit's diode_pw2dn and diode_ps2dn at tt, F per um2 and F per um. Magic gives 0.12 fF/um2 for both at
# zero bias and no sidewall, which is 0.42 and 0.74 times these on a 250 um arm switch. What is left: the kit's
# figures move by -25 to +26 % from ff_cold to ss_hot and by 2 % over VSW 1.62 to 1.98 V, and the tub's sidewall
# is taken at the deep n-well's edge, not at the n-well ring's outer edge, 0.4 um beyond it.
WELL_JUNCTION = (0.2375e-15, 0.2653e-15)
TUB_JUNCTION = (0.0376e-15, 0.6079e-15)


def tub_junctions(parts):
    """Capacitance of each tub's p-well to deep n-well and deep n-well to substrate junctions, from the drawn boxes."""
    found = {}
    for n, tub in enumerate(parts["tubs"]):
        x0, y0, x1, y1 = tub["well"]
        grow = tub["grow"]
        width, height = x1 - x0, y1 - y0
        well = WELL_JUNCTION[0] * width * height + WELL_JUNCTION[1] * 2 * (width + height)
        deep = TUB_JUNCTION[0] * (width + 2 * grow) * (height + 2 * grow) + TUB_JUNCTION[1] * 2 * (width + height + 4 * grow)
        found[f"tub{n}", f"well{n}"] = well
        found[tuple(sorted((f"tub{n}", "vss")))] = deep
    return found


# the fingers of a switch, up to 100, merged into one device of m fingers: ngspice spends about 30 s reading 1,149
# kit transistors, and every finger's own node makes each operating point slow. At tt the reference-state series
# resistance is 30.84 ohm with every finger its own device (wells held at 0 V by a nodeset) and 30.81, 30.80 and
# 30.79 ohm with 10, 50 and 100 merged; the core's S21 at 2.4 GHz is -4.720 dB with 10 and -4.726 dB with 100
FINGERS = 100


def farads(word):
    return float(re.sub(r"([fp])F?$", lambda match: {"f": "e-15", "p": "e-12"}[match[1]], word))


def terminals(words):
    """The nodes of a device line: its words before the model name, without parameters."""
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[:-1]


def model(words):
    """The model name of a device line, the last word that is not a parameter."""
    return [word for word in words if "=" not in word][-1]


def placed(res_ext):
    """Each device's drawn place and its terminal nodes, from Magic's resistance extraction."""
    devices = []
    for line in res_ext.splitlines():
        if line.startswith("device"):
            words = line.split()
            devices.append(((int(words[3]), int(words[4])), {word.strip('"') for word in words if word.startswith('"')}))
    return devices


def merged_fingers(devices, size):
    """Runs of `size` neighbouring switch fingers as one device of m equal fingers, each net's terminals joined.
    devices: (place, words) of the nfets; words are the spice line's words."""
    columns = collections.defaultdict(list)
    for place, words in devices:
        d, g, s, b = words[1:5]
        values = dict(word.split("=") for word in words[6:])
        key = (g.split(".")[0], b.split(".")[0], tuple(sorted((d.split(".")[0], s.split(".")[0]))), values["w"], values["l"])
        columns[key].append((place, words, values))
    joins, lines = [], []
    for key in sorted(columns):
        column = sorted(columns[key], key=lambda entry: entry[0])
        for start in range(0, len(column), size):
            run = column[start:start + size]
            area = collections.defaultdict(lambda: [0.0, 0.0])
            for _, words, values in run:
                for node, a, p in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                    area[node.split(".")[0]][0] += float(values[a])
                    area[node.split(".")[0]][1] += float(values[p])
            for roles in ((1, 3), (2,), (4,)):
                nodes = [words[role] for _, words, _ in run for role in roles]
                for net in sorted({node.split(".")[0] for node in nodes}):
                    joins.append([node for node in nodes if node.split(".")[0] == net])
            first = run[0][1]
            d, s = key[2]
            ends = {net: next(words[role] for _, words, _ in run for role in (1, 3) if words[role].split(".")[0] == net) for net in (d, s)}
            # m equal fingers, each with the run's mean diffusion: the junctions are linear in area and perimeter
            k = len(run)
            lines.append([first[0], ends[d], first[2], ends[s], first[4], first[5], f"ad={area[d][0] / k:.6g}", f"pd={area[d][1] / k:.6g}",
                          f"as={area[s][0] / k:.6g}", f"ps={area[s][1] / k:.6g}", f"w={key[3]}", f"l={key[4]}", f"m={k}"])
    return joins, lines


def merged_bars(devices):
    """The parallel segments of each poly bar as one device of their summed width, each net's terminals joined:
    left apart, every net with many terminals keeps a complete mesh after elimination.
    devices: (place, words) of the res_generic_po lines, in order of place."""
    bars = collections.defaultdict(list)
    for place, words in devices:
        values = dict(word.split("=") for word in words if "=" in word)
        nets = tuple(node.split(".")[0] for node in terminals(words))
        bars[nets, model(words), values["l"]].append((words, values))
    joins, lines = [], []
    for (nets, name, length), segments in bars.items():
        for role in range(len(nets)):
            joins.append([terminals(words)[role] for words, _ in segments])
        first = segments[0][0]
        width = sum(float(values["w"]) for _, values in segments)
        lines.append(first[:first.index(name) + 1] + [f"w={width:.6g}", f"l={length}"])
    return joins, lines


def reduced(text, capacitance, res_ext, junctions=None, fingers=FINGERS):
    """The resistor network seen from the device terminals only, with each net's capacitance spread on its nodes.
    Wire RC at these ohms and femtofarads is far above 2.4 GHz, and the full network is too large for the state sweeps.
    The capacitance comes from the extraction without resistance, because extresist counts coupling twice.
    junctions gives the capacitance between net pairs that stands for Magic's between them.
    Every node inside a net is eliminated, so the result does not hang on the order of Magic's node numbers,
    which changes from run to run; the kept nodes are named from the drawn place of their device."""
    resistors, capacitors, others, devices, shares = [], collections.Counter(), [], [], []
    for line in text.splitlines():
        line = line.split("**")[0].rstrip()
        words = line.split()
        if line.startswith("R") and len(words) == 4:
            if words[1] != words[2]:
                resistors.append((words[1], words[2], max(float(words[3]), 1e-3)))
        elif line.startswith("X"):
            devices.append(words)
        elif line.startswith("C") and len(words) == 4:
            if "." in words[1]:  # a node's share of its net's capacitance, as extresist spreads it
                shares.append((words[1], farads(words[3])))
        else:
            others.append(line)
    for line in capacitance.splitlines():
        words = line.split("**")[0].split()
        if line.startswith("C") and len(words) == 4:
            a, b = sorted(word.split(".")[0].rstrip("#") for word in words[1:3])
            if a != b:
                capacitors[a, b] += farads(words[3])
    for pair, value in (junctions or {}).items():
        capacitors[pair] = value

    # each device's place: the drawn device whose terminals hold all of the spice line's nodes
    drawn = placed(res_ext)
    holding = collections.defaultdict(set)
    for index, (_, nodes) in enumerate(drawn):
        for node in nodes:
            holding[node].add(index)
    placed_words, used = [], set()
    for words in devices:
        nodes = terminals(words)
        candidates = sorted(set.intersection(*(holding[node] for node in nodes)) - used, key=lambda index: drawn[index][0])
        if not candidates:
            sys.exit(f"extract.py: no drawn device holds {' '.join(nodes)}")
        used.add(candidates[0])
        placed_words.append((drawn[candidates[0]][0], words))
    placed_words.sort()

    # kept nodes: device terminals and the labelled nodes of named nets; a run of fingers shares its terminals
    fets = [(place, words) for place, words in placed_words if "nfet" in model(words)]
    joins, fet_lines = merged_fingers(fets, fingers) if fingers > 1 else ([], [words for _, words in fets])
    bars = [(place, words) for place, words in placed_words if model(words).endswith("res_generic_po")]
    bar_joins, bar_lines = merged_bars(bars)
    joins += bar_joins
    lines = [words for _, words in placed_words if "nfet" not in model(words) and not model(words).endswith("res_generic_po")]
    lines += bar_lines + fet_lines
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # the high-ohm bias resistors carry microamps: their ends on a labelled net (vss, vsw, a well or a tub) go to
    # the label, which keeps the net's nodes few; a substrate terminal carries no current at all
    labels = {node for a, b, _ in resistors for node in (a, b) if "." not in node and not node.startswith("a_")}
    for _, words in placed_words:
        if "res_high_po" in model(words):
            joins += [[node.split(".")[0], node] for node in terminals(words) if node.split(".")[0] in labels]
    for group in joins:
        for node in group[1:]:
            parent[root(node)] = root(group[0])
    name = {}
    for place, words in placed_words:
        for role, node in enumerate(terminals(words)):
            label = f"{node.split('.')[0]}.x{place[0]}y{place[1]}t{role}".replace("-", "m")
            name[root(node)] = min(name.get(root(node), label), label)
    # a node without a number is a whole net without resistance, or a net's label, and keeps its name
    for node in sorted(labels | {node for _, words in placed_words for node in terminals(words) if "." not in node}):
        name[root(node)] = node
    kept = set(name.values())

    def terminal(node):
        return name.get(root(node), node)

    # the conductance graph of each net, then every node that is not kept eliminated exactly (star to mesh)
    links = collections.defaultdict(dict)
    for a, b, ohms in resistors:
        a, b = terminal(a), terminal(b)
        if a != b:
            links[a][b] = links[b][a] = links[a].get(b, 0) + 1 / ohms
    weight = collections.Counter()
    for node, share in shares:
        weight[terminal(node)] += share
    queue = [(len(around), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        around = links.pop(node)
        total = sum(around.values())
        for a, b in itertools.combinations(sorted(around), 2):
            links[a][b] = links[b][a] = links[a].get(b, 0) + around[a] * around[b] / total
        for other in around:
            weight[other] += weight[node] * around[other] / total
            del links[other][node]
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), other))
    resistors = sorted((a, b, siemens) for a, around in links.items() for b, siemens in around.items() if a < b)

    # each net's capacitance spread over its kept nodes as extresist spreads it, carried through the elimination
    # (a node's share goes to its neighbours by conductance); a coupling capacitor is spread on both sides in halves,
    # each half to the other net's heaviest node, and a capacitor to vss is spread on the other side only
    members = collections.defaultdict(list)
    for node in sorted(kept | set(links)):
        members[node.split(".")[0].rstrip("#")].append(node)
    spread = {}
    for net, nodes in members.items():
        total_weight = sum(weight[node] for node in nodes)
        heavy = [node for node in nodes if weight[node] > 0.01 * total_weight] if total_weight > 0 else nodes[:1]
        heavy_weight = sum(weight[node] for node in heavy)
        spread[net] = [(node, weight[node] / heavy_weight) for node in heavy] if heavy_weight > 0 else [(heavy[0], 1.0)]
    heaviest = {net: max(nodes, key=lambda entry: (entry[1], entry[0]))[0] for net, nodes in spread.items()}
    placed_caps = collections.Counter()
    for (a, b), value in capacitors.items():
        if "vss" in (a, b):
            sides = [(b, a, 1.0)] if a == "vss" else [(a, b, 1.0)]
        else:
            sides = [(a, b, 0.5), (b, a, 0.5)]
        for here, there, part in sides:
            for node, share in spread.get(here, [(here, 1.0)]):
                other = heaviest.get(there, there)
                placed_caps[tuple(sorted((node, other)))] += value * part * share
    capacitors = placed_caps
    out = [f"Rw{n} {a} {b} {1 / siemens:.6g}" for n, (a, b, siemens) in enumerate(resistors)]
    out += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
    devices_out = [" ".join([f"X{n}"] + [terminal(node) for node in terminals(words)] + words[words.index(model(words)):])
                   for n, words in enumerate(lines)]
    # floating metal and the dummy poly strips need a path to ground at dc
    wired = {node for a, b, _ in resistors for node in (a, b)} | {word for line in devices_out for word in line.split()[1:] if "=" not in word}
    loose = sorted({net for pair in capacitors for net in pair} - wired)
    out += [f"Rfloat{n} {node} 0 1e12" for n, node in enumerate(loose)]
    body = [line for line in others if not line.startswith(".ends")]
    return "\n".join(body + devices_out + out + [".ends"]) + "\n"


def cells(line, boxes):
    """The cells of core.json whose box holds the drawn place that a device line's nodes carry, in units of 0.005 um."""
    found = set()
    for x, y in re.findall(r"\.x(m?\d+)y(m?\d+)t\d", line):
        x, y = (int(value.replace("m", "-")) * 0.005 for value in (x, y))
        found |= {name for name, (x0, y0, x1, y1) in boxes.items() if x0 - 0.01 <= x <= x1 + 0.01 and y0 - 0.01 <= y <= y1 + 0.01}
    return found


def open_strap_ends(text, straps):
    """Strap ends that touch no other element: a gap in the drawing, which would extract as an open pad."""
    touched = {word.split(".")[0] for line in text.splitlines() if line[:1] in "RX" for word in line.split()[1:3]}
    return [end for line in straps for end in line.split()[1:3] if end.startswith("strap") and end not in touched]


def main():
    parser = argparse.ArgumentParser(description="extract the drawn core with its wire, via and contact resistance")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "core.gds")
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of the switch schematic")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "core_rc.spice")
    parser.add_argument("--without", nargs="*", default=[], choices=sorted(set(PARTS) - {"diffusion"}),
                        help="give these parts of Magic's resistance a milliohm, to split the series resistance")
    args = parser.parse_args()
    parts = json.loads(args.gds.with_suffix(".json").read_text())
    with tempfile.TemporaryDirectory() as folder:
        rc = technology(Path(folder), ["diffusion", *args.without])
        cut_copy(str(args.gds), parts, Path(folder) / "cut.gds")
        (Path(folder) / "extract.tcl").write_text(MAGIC)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                             capture_output=True, text=True)
        if "EXTRACTED" not in run.stdout or not (Path(folder) / "core.spice").exists():
            sys.exit(f"extract.py: magic did not finish\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        text = reduced((Path(folder) / "core.spice").read_text(), (Path(folder) / "capacitance.spice").read_text(),
                       (Path(folder) / "core.res.ext").read_text(), tub_junctions(parts))
        aliases = re.findall(r'^equiv "([^"]+)" "([^"]+)"', (Path(folder) / "core.ext").read_text(), re.M)

    # every label of a net goes to the name that Magic gave the net
    used = set(re.findall(r"(?<=\s)([A-Za-z]\w*)(?=[.\s])", text))
    group = {}
    for a, b in aliases:
        merged = group.get(a, {a}) | group.get(b, {b})
        for name in merged:
            group[name] = merged
    name = {label: next((one for one in sorted(members) if one in used), label) for label, members in group.items()}
    # ports and the nets between cells, which the model cuts at, keep their names
    schematic = (args.spice / "core.spice").read_text()
    ports = re.search(r"(?m)^\.subckt core\s+(.*)$", schematic)[1].split()
    between = sorted({node for line in re.findall(r"(?m)^x\S+\s+(.*)$", schematic)
                      for node in [word for word in line.split() if "=" not in word][:-1]} - set(ports))
    missing = [net for net in ports + between if name.get(net, net) not in used]
    if missing:
        sys.exit(f"extract.py: no net carries the names {' '.join(missing)}")
    text = re.sub(r"(?m)^\.subckt core\s*$", ".subckt core " + " ".join(ports), text, count=1)
    for port in ports + between:
        if name.get(port, port) != port:
            text = re.sub(rf"(?<=\s){re.escape(name[port])}(?=[.\s])", port, text)
            for label in group[port]:
                name[label] = port

    # straps as the kit's metal resistors
    lines = [f"Rstrap{n} {name.get(f'strap{n}a', f'strap{n}a')} {name.get(f'strap{n}b', f'strap{n}b')} sky130_fd_pr__res_generic_m1"
             f" w={strap['width']:g} l={strap['length']:g}" for n, strap in enumerate(parts["straps"])]
    open_ends = open_strap_ends(text, lines)
    if open_ends:
        sys.exit(f"extract.py: the strap ends {' '.join(open_ends)} touch no other element")
    text = re.sub(r"(?m)^\.ends.*$", "\n".join(lines) + "\n.ends core", text, count=1)
    unplaced = [line.split()[0] for line in text.splitlines() if line.startswith("X") and len(cells(line, parts["cells"])) > 1]
    if unplaced:
        sys.exit(f"extract.py: {' '.join(unplaced)} fall in more than one cell box of core.json")
    args.out.write_text("* core, extracted by Magic with resistance; straps added by layout/extract.py\n" + text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
