"""The core's reduced extraction (layout/extract.py) on a small hand-written case in Magic's format."""
import importlib.util
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "extract" / "two_fingers.txt"
BAR = ROOT / "tests" / "cases" / "extract" / "three_segments.txt"
spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)


def case(rename=None, path=CASE):
    """The case's three texts: the resistance pass's spice, the capacitance pass's spice and the device lines."""
    sections = dict(re.findall(r"(?ms)^== (\S+)\n(.*?)(?=^== |\Z)", path.read_text()))
    texts = [sections[name] for name in ("core.spice", "capacitance.spice", "core.res.ext")]
    if rename:
        texts = [re.sub(r"\b(\w+\.[tn]\d+)\b", lambda match: rename.get(match[1], match[1]), text) for text in texts]
    return texts


def resistance(lines, a, b):
    """DC resistance between two nodes of one net, from the resistor lines."""
    net = a.split(".")[0]
    edges = [(words[1], words[2], float(words[3])) for words in (line.split() for line in lines)
             if words and words[0].startswith("R") and words[1].split(".")[0] == net]
    nodes = sorted({node for edge in edges for node in edge[:2]})
    index = {node: n for n, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for x, y, ohms in edges:
        for p, q in ((x, y), (y, x)):
            laplacian[index[p], index[p]] += 1 / ohms
            laplacian[index[p], index[q]] -= 1 / ohms
    rest = [n for n in range(len(nodes)) if n != index[b]]
    current = np.zeros(len(nodes))
    current[index[a]] = 1
    return np.linalg.solve(laplacian[np.ix_(rest, rest)], current[rest])[rest.index(index[a])]


def test_reduction_keeps_the_dc_resistance_between_kept_nodes():
    text, capacitance, res_ext = case()
    out = extract.reduced(text, capacitance, res_ext, fingers=1).splitlines()
    # the first finger (drawn at 100, 0) has its drain d.t1 as terminal 0
    assert abs(resistance(out, "d", "d.x100y0t0") - resistance(text.splitlines(), "d", "d.t1")) < 1e-4
    assert abs(resistance(out, "d.x100y88t2", "d.x300y40t0") - resistance(text.splitlines(), "d.t2", "d.t3")) < 1e-4
    assert not any(re.search(r"\.n\d", line) for line in out)


def test_reduction_does_not_hang_on_magic_node_numbers():
    first = extract.reduced(*case(), fingers=1)
    swapped = extract.reduced(*case({"d.n1": "d.n2", "d.n2": "d.n1", "s.t1": "s.t2", "s.t2": "s.t1", "d.t1": "d.t7"}), fingers=1)
    assert first == swapped


def test_fingers_merge_into_one_device_with_their_mean_diffusion():
    out = extract.reduced(*case(), fingers=2)
    fets = [line for line in out.splitlines() if "nfet" in line]
    assert len(fets) == 1
    words = dict(word.split("=") for word in fets[0].split() if "=" in word)
    assert words["m"] == "2" and words["w"] == "5"
    assert abs(float(words["ad"]) + float(words["as"]) - (1.45 + 0.725 + 0.725 + 1.45) / 2) < 1e-9


def test_capacitance_keeps_its_total():
    out = extract.reduced(*case(), fingers=2)
    total = sum(extract.farads(line.split()[3]) for line in out.splitlines() if line.startswith("Cw"))
    assert abs(total - (4 + 3 + 0.6 + 0.5) * 1e-15) < 1e-20


def test_segments_of_a_bar_merge_into_one_device_of_their_width():
    out = extract.reduced(*case(path=BAR)).splitlines()
    bars = [line for line in out if "res_generic_po" in line]
    assert len(bars) == 1
    words = dict(word.split("=") for word in bars[0].split() if "=" in word)
    assert abs(float(words["w"]) - 13.2) < 1e-9 and words["l"] == "0.5"


def test_merged_heads_leave_one_resistor_a_net():
    out = extract.reduced(*case(path=BAR)).splitlines()
    resistors = [line.split() for line in out if line.startswith("Rw")]
    assert len(resistors) == 2
    # a's tree with its three terminals joined: 0.3 + 1 / (1 + 1 + 0.5)
    assert abs(resistance(out, "a", "a.x100y0t0") - 0.7) < 1e-6
    assert abs(resistance(out, "b", "b.x100y0t1") - 0.5) < 1e-6


def test_junctions_stand_for_magic_capacitance():
    plain = extract.reduced(*case(), fingers=2)
    given = extract.reduced(*case(), junctions={("s", "vss"): 9e-15}, fingers=2)
    total = [sum(extract.farads(line.split()[3]) for line in out.splitlines() if line.startswith("Cw")) for out in (plain, given)]
    assert abs(total[1] - total[0] - 6e-15) < 1e-20


def test_tub_junctions_grow_with_the_drawn_tub():
    small = extract.tub_junctions({"tubs": [{"well": [0, 0, 10, 20], "grow": 1.03}]})
    large = extract.tub_junctions({"tubs": [{"well": [0, 0, 10, 40], "grow": 1.03}]})
    assert set(small) == {("tub0", "well0"), ("tub0", "vss")}
    well = extract.WELL_JUNCTION[0] * 200 + extract.WELL_JUNCTION[1] * 60
    assert abs(small["tub0", "well0"] - well) < 1e-20
    assert all(large[pair] > small[pair] for pair in small)


def test_a_strap_end_that_touches_nothing_is_reported():
    text = "X1 strap0b.x1y2t0 n8.x3y4t1 sky130_fd_pr__res_generic_po w=40 l=0.5\nRw1 strap0b strap0b.x1y2t0 0.9\n"
    straps = ["Rstrap0 n4 strap0b sky130_fd_pr__res_generic_m1 w=2 l=3.2",
              "Rstrap1 strap1a mid sky130_fd_pr__res_generic_m1 w=2 l=3.2"]
    assert extract.open_strap_ends(text, straps) == ["strap1a"]
