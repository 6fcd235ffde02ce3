import numpy as np
import pytest

from snostep import budgets, cells, model

SCHEMATIC = """
.subckt core rfa ain a0 a1 on off vsw vss
xpad_a rfa n1 a0 vsw vss pad_t
xpad_b n1 mid a1 vsw vss pad_t
xarm mid ain on off vsw vss arm
xbleed rfa vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6
.ends core
.subckt pad_t a b att vsw vss
.ends pad_t
.subckt arm a b on off vsw vss
.ends arm
"""

# three cells 20 um apart, each device 1 um inside its box; the place is in steps of 0.005 um
EXTRACTED = """
.subckt core rfa ain a0 a1 on off vsw vss
X1 rfa.x200y200t0 n1.x200y200t1 sky130_fd_pr__res_generic_po w=2 l=4
X2 n1.x4200y200t0 mid.x4200y200t1 sky130_fd_pr__res_generic_po w=2 l=4
X3 mid.x8200y200t0 ain.x8200y200t1 sky130_fd_pr__res_generic_po w=2 l=1
X4 rfa vss vss sky130_fd_pr__res_high_po_1p41 l=7.6
Rw1 rfa rfa.x200y200t0 1
Rw2 n1.x200y200t1 n1 8
Rw3 n1 n1.x4200y200t0 8
Rw4 n1.x200y200t1 n1.x4200y200t0 8
Rw5 mid.x4200y200t1 mid 1
Rw6 mid mid.x8200y200t0 1
Rw7 ain.x8200y200t1 ain 0.5
Rstrap0 strap0a n1.x200y200t1 sky130_fd_pr__res_generic_m1 w=2 l=3
Cw1 n1.x200y200t1 vss 1e-15
Cw2 n1.x200y200t1 mid.x4200y200t1 2e-16
Cw3 n1 vss 3e-15
Cw4 strap0a vss 1e-15
Cw5 a_9_9 mid.x8200y200t0 1e-16
Rfloat0 a_9_9 0 1e12
.ends core
"""

BOXES = {"xpad_a": [0, 0, 10, 10], "xpad_b": [20, 0, 30, 10], "xarm": [40, 0, 50, 10], "xbleed": [60, 0, 61, 1]}


def cut(text=EXTRACTED, boxes=BOXES):
    return cells.core_cells(cells.subcircuits(text), cells.subcircuits(SCHEMATIC), boxes)


def bodies(core):
    found, name = {}, None
    for line in core.definitions.splitlines():
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0] != ".ends":
            found[name]["lines"].append(words)
    return found


def test_each_element_goes_to_the_cell_that_holds_it():
    core = cut()
    assert [pad.name for pad in core.pads] == ["xpad_a", "xpad_b"] and [arm.name for arm in core.arms] == ["xarm"]
    found = bodies(core)
    assert found["cut_xpad_a"]["ports"] == ["a", "b", "att", "vsw", "vss"]
    names = {name: {words[0] for words in body["lines"]} for name, body in found.items()}
    assert {"x1", "rw1", "rw2", "rstrap0", "cw1", "cw4"} <= names["cut_xpad_a"]
    assert {"x2", "rw3", "rw5"} <= names["cut_xpad_b"]
    # the floating strip follows its capacitance into the arm, with its path to ground
    assert {"x3", "rw6", "rw7", "cw5", "rfloat0"} <= names["cut_xarm"]
    # the net labels become the cells' ports
    rw2 = next(words for words in found["cut_xpad_a"]["lines"] if words[0] == "rw2")
    assert rw2[1:3] == ["n1.x200y200t1", "b"]
    rw6 = next(words for words in found["cut_xarm"]["lines"] if words[0] == "rw6")
    assert rw6[1:3] == ["a", "mid.x8200y200t0"]
    assert core.pads[0].nets == {"a": "rfa", "b": "n1", "att": "a0", "vsw": "vsw", "vss": "vss"}
    assert [(bar.name, bar.width, bar.length) for bar in core.pads[0].bars] == [("x1", 2.0, 4.0)]


def test_resistor_between_cells_is_halved_at_the_label():
    found = bodies(cut())
    left = next(words for words in found["cut_xpad_a"]["lines"] if words[0] == "rw4_0")
    right = next(words for words in found["cut_xpad_b"]["lines"] if words[0] == "rw4_1")
    assert left[1:] == ["n1.x200y200t1", "b", "4"]
    assert right[1:] == ["n1.x4200y200t0", "a", "4"]


def test_capacitance_between_cells_goes_to_ground_on_each_side():
    core = cut()
    found = bodies(core)
    assert ["cw2_0", "n1.x200y200t1", "vss", "2e-16"] in found["cut_xpad_a"]["lines"]
    assert ["cw2_1", "mid.x4200y200t1", "vss", "2e-16"] in found["cut_xpad_b"]["lines"]
    assert core.coupling == pytest.approx(2e-16)


def test_elements_on_the_nets_between_cells_are_loads():
    loads = {part.name: part.nodes for part in cut().loads}
    assert loads == {"x4": ["rfa", "vss", "vss"], "cw3": ["n1", "vss"]}


def test_a_resistor_between_cells_off_the_labels_fails():
    text = EXTRACTED.replace(".ends core", "Rw9 a_5.x200y200t1 a_5.x4200y200t0 1\n.ends core")
    with pytest.raises(ValueError, match="rw9"):
        cut(text)


def test_a_device_outside_every_cell_fails():
    with pytest.raises(ValueError, match="inside 0 cells"):
        cut(boxes={**BOXES, "xarm": [40, 5, 50, 10]})


def test_a_missing_box_fails():
    with pytest.raises(ValueError, match="no box for xarm"):
        cut(boxes={name: box for name, box in BOXES.items() if name != "xarm"})


def test_schematic_core_keeps_its_cells():
    core = cells.core_cells(cells.subcircuits(SCHEMATIC))
    assert [pad.kind for pad in core.pads] == ["pad_t", "pad_t"] and core.definitions == ""
    assert [part.name for part in core.loads] == ["xbleed"]


# figures

FREQUENCY = np.array([2.2e9, 2.4e9, 2.6e9])
OMEGA = 2 * np.pi * FREQUENCY


def series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)


def test_pi_equivalent_returns_its_parts():
    network = model.shunt(1j * OMEGA * 100e-15) @ series(np.full(3, 5.0 + 0j)) @ model.shunt(1j * OMEGA * 60e-15)
    resistance, shunt_a, shunt_b = budgets.pi_equivalent(model.s_from_abcd(network), FREQUENCY)
    assert resistance == pytest.approx(5.0) and shunt_a == pytest.approx(100e-15) and shunt_b == pytest.approx(60e-15)
    # with the far end grounded, the series branch adds its own susceptance
    open_arm = model.shunt(1j * OMEGA * 80e-15) @ series(1 / (1j * OMEGA * 10e-15)) @ model.shunt(1j * OMEGA * 80e-15)
    assert budgets.driving_capacitance(model.s_from_abcd(open_arm), 0, FREQUENCY) == pytest.approx(90e-15)


def test_cascade_crosses_each_net_and_its_loads():
    thru = np.broadcast_to(np.array([[0, 1], [1, 0]], dtype=complex), (3, 2, 2))
    isolation = model.s_from_abcd(series(np.full(3, 1e12 + 0j)))
    pads = [model.Pad("xpad16", 5, ("rfa", "n16"), np.array([thru, thru])),
            model.Pad("xpad2", 2, ("n16", "mid"), np.array([thru, thru]))]
    arms = [model.Arm(name, ends, np.array([isolation, thru]))
            for name, ends in (("xarm_ai", ("mid", "ain")), ("xarm_bo", ("aout", "rfb")),
                               ("xarm_bi", ("rfb", "ain")), ("xarm_ao", ("aout", "mid")))]
    parts = model.Cells(FREQUENCY, 27.0, pads, arms, {"n16": np.full(3, 0.02 + 0j)})
    assert budgets.cascade_s21(parts, "rfa", "ain") == pytest.approx(np.full(3, 2 / 3))
    assert budgets.cascade_s21(parts, "aout", "rfb") == pytest.approx(np.ones(3))
