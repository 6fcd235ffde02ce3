import copy
import json
from pathlib import Path

import pytest

from snostep import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


@pytest.fixture
def design():
    return json.loads((CASES / "pair.json").read_text())


@pytest.fixture
def kit():
    return netlist.read_kit(CASES / "cells.spice")


def lines(text):
    return text.splitlines()


def test_pins_follow_the_kit_order_not_the_yosys_order(design, kit):
    text = lines(netlist.convert(design, kit, "pair_cells"))
    assert text[0] == ".subckt pair_cells code0 code1 low high vdd vss"
    assert text[1] == "x0 code0 code1 vss vss vdd vdd both sky130_fd_sc_hd__nand2_1"
    assert text[2] == "x1 both vss vss vdd vdd low sky130_fd_sc_hd__inv_1"
    assert text[3] == "x2 both vdd vss vss vdd vdd high sky130_fd_sc_hd__nand2_1"
    assert text[4] == ".ends pair_cells"


def test_only_the_cells_used_are_copied_with_junctions_in_microns(design, kit):
    text = netlist.convert(design, kit, "pair_cells")
    assert ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y" in text
    assert ".subckt sky130_fd_sc_hd__inv_1 " in text
    assert "buf_1" not in text
    assert ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
            in lines(text))
    assert ("X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
            in lines(text))


def test_a_bus_written_high_bit_first_keeps_its_indices(design, kit):
    design["modules"]["pair"]["ports"]["code"].update({"upto": 1, "offset": 4})
    assert lines(netlist.convert(design, kit, "pair_cells"))[0] == ".subckt pair_cells code5 code4 low high vdd vss"


def test_two_ports_on_one_net_fail(design, kit):
    design["modules"]["pair"]["ports"]["high"]["bits"] = [4]
    with pytest.raises(netlist.NetlistError, match="one net"):
        netlist.convert(design, kit, "pair_cells")


def test_a_pin_unknown_to_the_kit_fails(design, kit):
    design["modules"]["pair"]["cells"]["_1_"]["connections"]["Z"] = [4]
    with pytest.raises(netlist.NetlistError, match="no pin Z"):
        netlist.convert(design, kit, "pair_cells")


def test_an_unconnected_signal_pin_fails(design, kit):
    del design["modules"]["pair"]["cells"]["_0_"]["connections"]["B"]
    with pytest.raises(netlist.NetlistError, match="pin B"):
        netlist.convert(design, kit, "pair_cells")


def test_a_cell_missing_from_the_kit_fails(design, kit):
    design["modules"]["pair"]["cells"]["_1_"]["type"] = "sky130_fd_sc_hd__inv_2"
    with pytest.raises(netlist.NetlistError, match="inv_2"):
        netlist.convert(design, kit, "pair_cells")


def test_an_unknown_bit_fails(design, kit):
    design["modules"]["pair"]["cells"]["_2_"]["connections"]["B"] = "x"
    with pytest.raises(netlist.NetlistError, match="is x"):
        netlist.convert(design, kit, "pair_cells")


def test_a_truncated_kit_file_fails(tmp_path):
    text = (CASES / "cells.spice").read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text[:text.rindex(".ends")])
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read_kit(cut)


def test_the_command_writes_the_file_and_fails_on_a_garbled_netlist(tmp_path):
    out = tmp_path / "pair.spice"
    assert netlist.main([str(CASES / "pair.json"), "--kit", str(CASES / "cells.spice"), "--name", "pair_cells",
                         "--out", str(out)]) == 0
    assert ".subckt pair_cells " in out.read_text()
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "pair.json").read_text()[:200])
    assert netlist.main([str(garbled), "--kit", str(CASES / "cells.spice"), "--name", "pair_cells",
                         "--out", str(tmp_path / "garbled.spice")]) == 1
