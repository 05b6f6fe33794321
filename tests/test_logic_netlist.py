import pathlib

import pytest

from baftrack import logic_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "logic_netlist"


def finish(raw, tmp_path, ports=("a", "b", "y")):
    out = tmp_path / "top.spice"
    logic_netlist.finish(str(CASES / raw), str(CASES / "design.json"), str(CASES / "kit.spice"),
                         str(out), "top", list(ports), ["vddd", "vss"])
    return out.read_text().splitlines()


def test_good_netlist_gets_supplies_and_header(tmp_path):
    lines = finish("good.spice", tmp_path)
    assert ".subckt top a b y vddd vss" in lines
    assert "X0 1 a b vddd vss cell_nand" in lines
    assert "X1 y 1 vddd vss cell_inv" in lines


def test_swapped_pins_fail(tmp_path):
    with pytest.raises(logic_netlist.NetlistError, match="X1"):
        finish("swapped.spice", tmp_path)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(logic_netlist.NetlistError, match="unexpected line"):
        finish("garbled.spice", tmp_path)


def test_unknown_port_fails(tmp_path):
    with pytest.raises(logic_netlist.NetlistError, match="not ports"):
        finish("good.spice", tmp_path, ports=("a", "b", "z"))


def test_missing_file_fails(tmp_path):
    assert logic_netlist.main(["finish", str(tmp_path / "none.spice"), str(CASES / "design.json"),
                               str(CASES / "kit.spice"), str(tmp_path / "out.spice"),
                               "--top", "top", "--ports", "a b y"]) == 1


def test_stubs_keep_kit_order(tmp_path):
    out = tmp_path / "stubs.v"
    logic_netlist.write_stubs(logic_netlist.read_kit_ports(str(CASES / "kit.spice")), str(out))
    text = out.read_text()
    assert "module cell_nand (Y, A, B);" in text
    assert "VDD" not in text
