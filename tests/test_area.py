import pathlib

import pytest

from baftrack import area

CASES = pathlib.Path(__file__).parent / "cases" / "area"


def blocks():
    return area.read_subcircuits((CASES / "blocks.sp").read_text())


def test_nested_blocks_add_up():
    devices, instances = blocks()
    assert area.block_area("inner", devices, instances) == pytest.approx((0.0, 6.0 + 5.0))
    capacitors, others = area.block_area("outer", devices, instances)
    assert capacitors == pytest.approx(200.0)
    assert others == pytest.approx(4.0 + 2 * 11.0)


def test_lengths_and_units():
    assert area.length("25.5u") == pytest.approx(25.5)
    assert area.length("150n") == pytest.approx(0.15)
    assert area.length("2") == pytest.approx(2.0)
    with pytest.raises(area.AreaError, match="unreadable"):
        area.length("2.5x")


def test_missing_size_fails():
    devices, instances = area.read_subcircuits(".subckt bad a b\nxc1 a b cap_cmim w=10u\n.ends bad\n")
    with pytest.raises(area.AreaError, match="no l"):
        area.block_area("bad", devices, instances)


def test_unknown_block_fails():
    devices, instances = blocks()
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.block_area("missing", devices, instances)


def test_command_reports_a_missing_file(tmp_path, capsys):
    assert area.main([str(tmp_path / "none.sp"), "--", "outer"]) == 1
    assert "area:" in capsys.readouterr().err
