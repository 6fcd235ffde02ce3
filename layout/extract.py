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


def tub_diodes(parts):
    """The tub junctions that the switch schematic models, sized from the drawn p-well and deep n-well."""
    lines = []
    for n, tub in enumerate(parts["tubs"]):
        x0, y0, x1, y1 = tub["well"]
        grow = tub["grow"]
        well = ((x1 - x0) * (y1 - y0), 2 * (x1 - x0 + y1 - y0))
        deep = ((x1 - x0 + 2 * grow) * (y1 - y0 + 2 * grow), 2 * (x1 - x0 + y1 - y0 + 4 * grow))
        lines.append(f"Xdwell{n} well{n} tub{n} sky130_fd_pr__model__parasitic__diode_pw2dn area={well[0]:.4g} perim={well[1]:.4g}")
        lines.append(f"Xdtub{n} vss tub{n} sky130_fd_pr__model__parasitic__diode_ps2dn area={deep[0]:.4g} perim={deep[1]:.4g}")
    return lines


def reduced(text, capacitance, junctions=()):
    """The resistor network seen from the device terminals only, with each net's capacitance on one of its nodes.
    Wire RC at these ohms and femtofarads is far above 2.4 GHz, and the full network is too large for the state sweeps.
    The capacitance comes from the extraction without resistance, because extresist counts coupling twice.
    Capacitors between the net pairs in junctions are dropped, because a diode stands for them."""
    links, capacitors, others = collections.defaultdict(dict), collections.Counter(), []
    for line in text.splitlines():
        line = line.split("**")[0].rstrip()
        words = line.split()
        if line.startswith("R") and len(words) == 4:
            a, b, ohms = words[1], words[2], max(float(words[3]), 1e-3)
            if a != b:
                links[a][b] = links[b][a] = links[a].get(b, 0) + 1 / ohms
        elif not line.startswith("C"):
            others.append(line)
    for line in capacitance.splitlines():
        words = line.split("**")[0].split()
        if line.startswith("C") and len(words) == 4:
            a, b = sorted(word.split(".")[0].rstrip("#") for word in words[1:3])
            if a != b and (a, b) not in junctions:
                capacitors[a, b] += float(re.sub(r"([fp])F?$", lambda match: {"f": "e-15", "p": "e-12"}[match[1]], words[3]))
    kept = {word for line in others if line.startswith("X") for word in line.split()[1:-1] if "=" not in word}
    kept |= {node for node in links if "." not in node and not node.startswith("a_")}
    place = {}
    for node in sorted(kept):
        place.setdefault(node.split(".")[0].rstrip("#"), node)
    for net in {net for pair in capacitors for net in pair} - set(place):
        place[net] = net
        kept.add(net)
    capacitors = collections.Counter({tuple(sorted((place[a], place[b]))): farads for (a, b), farads in capacitors.items()})
    queue = [(len(around), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree or degree > 12:
            continue
        around = links.pop(node)
        total = sum(around.values())
        for a, b in itertools.combinations(around, 2):
            links[a][b] = links[b][a] = links[a].get(b, 0) + around[a] * around[b] / total
        for other in around:
            del links[other][node]
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), other))
    lines = [f"Rw{n} {a} {b} {1 / siemens:.6g}" for n, (a, b, siemens) in
             enumerate((a, b, siemens) for a, around in links.items() for b, siemens in around.items() if a < b)]
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
    # floating metal and the dummy poly strips need a path to ground at dc
    wired = {node for node, around in links.items() if around} | kept - {net for pair in capacitors for net in pair}
    wired |= {word for line in others if line.startswith("X") for word in line.split()[1:-1] if "=" not in word}
    loose = sorted({net for pair in capacitors for net in pair} - wired)
    lines += [f"Rfloat{n} {node} 0 1e12" for n, node in enumerate(loose)]
    body = [line for line in others if not line.startswith(".ends")]
    return "\n".join(body + lines + [".ends"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="extract the drawn core with its wire, via and contact resistance")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "core.gds")
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of the switch schematic")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "core_rc.spice")
    args = parser.parse_args()
    parts = json.loads(args.gds.with_suffix(".json").read_text())
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with tempfile.TemporaryDirectory() as folder:
        cut_copy(str(args.gds), parts, Path(folder) / "cut.gds")
        (Path(folder) / "extract.tcl").write_text(MAGIC)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                             capture_output=True, text=True)
        if "EXTRACTED" not in run.stdout or not (Path(folder) / "core.spice").exists():
            sys.exit(f"extract.py: magic did not finish\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        # Magic gives the tub's well and substrate junctions as plain capacitance, which the tub diodes replace
        diodes = "diode_pw2dn" in (args.spice / "sw.spice").read_text()
        junctions = {pair for n in range(len(parts["tubs"])) for pair in (tuple(sorted((f"tub{n}", "vss"))), (f"tub{n}", f"well{n}"))} if diodes else set()
        text = reduced((Path(folder) / "core.spice").read_text(), (Path(folder) / "capacitance.spice").read_text(), junctions)
        aliases = re.findall(r'^equiv "([^"]+)" "([^"]+)"', (Path(folder) / "core.ext").read_text(), re.M)

    # every label of a net goes to the name that Magic gave the net
    used = set(re.findall(r"(?<=\s)([A-Za-z]\w*)(?=[.\s])", text))
    group = {}
    for a, b in aliases:
        merged = group.get(a, {a}) | group.get(b, {b})
        for name in merged:
            group[name] = merged
    name = {label: next((one for one in sorted(members) if one in used), label) for label, members in group.items()}
    ports = re.search(r"(?m)^\.subckt core\s+(.*)$", (args.spice / "core.spice").read_text())[1].split()
    missing = [port for port in ports if name.get(port, port) not in used]
    if missing:
        sys.exit(f"extract.py: no net carries the ports {' '.join(missing)}")
    text = re.sub(r"(?m)^\.subckt core\s*$", ".subckt core " + " ".join(ports), text, count=1)
    for port in ports:
        if name.get(port, port) != port:
            text = re.sub(rf"(?<=\s){re.escape(name[port])}(?=[.\s])", port, text)
            for label in group[port]:
                name[label] = port

    # straps as the kit's metal resistors, and the tub diodes where the switch schematic has them
    lines = [f"Rstrap{n} {name.get(f'strap{n}a', f'strap{n}a')} {name.get(f'strap{n}b', f'strap{n}b')} sky130_fd_pr__res_generic_m1"
             f" w={strap['width']:g} l={strap['length']:g}" for n, strap in enumerate(parts["straps"])]
    if diodes:
        lines += [re.sub(r"\b(well|tub)(\d+)\b", lambda match: name.get(match[0], match[0]), line) for line in tub_diodes(parts)]
    text = re.sub(r"(?m)^\.ends.*$", "\n".join(lines) + "\n.ends core", text, count=1)
    args.out.write_text("* core, extracted by Magic with resistance; straps and tub diodes added by layout/extract.py\n" + text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
