# Top cell wire load tests
import pytest

from caelith import wireloads

TOP = """* caelith, extracted
.subckt caelith VDD VSS VREF
X0 a b c VSS sg13_lv_nmos w=1u l=1u
C0 pg VSS 10e-15
C1 pg ng 2e-15
C2 VREF VSS 5e-15
C3 ng VSS 1e-15
.ends caelith
"""

BLOCK = """* block, extracted
.subckt blk VSS PG A NG
C0 PG VSS 3e-15
C1 A VSS 1e-15
C2 PG A 4e-15
C3 NG INNER 0.5e-15
.ends blk
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Subtract each block's ports from the whole net, ignoring capacitance between two ports on one net
def test_known_loads(tmp_path):
    top = wireloads.read_capacitors(write(tmp_path, "top.spice", TOP))
    block = wireloads.read_capacitors(write(tmp_path, "blk.spice", BLOCK))
    loads = wireloads.wire_loads(top, [(block, {"PG": {"PG", "A"}, "NG": {"NG"}})])
    assert loads["PG"] == pytest.approx(12e-15 - 4e-15)
    assert loads["NG"] == pytest.approx(3e-15 - 0.5e-15)
    assert loads["VREF"] == pytest.approx(5e-15)
    assert loads["B"] == 0.0


# A block that carries more than the whole net points at a wrong map, and fails
def test_block_larger_than_top_fails(tmp_path):
    top = wireloads.read_capacitors(write(tmp_path, "top.spice", TOP))
    block = wireloads.read_capacitors(write(tmp_path, "blk.spice", BLOCK.replace(" 3e-15", " 30e-15")))
    with pytest.raises(wireloads.WireLoadError):
        wireloads.wire_loads(top, [(block, {"PG": {"PG", "A"}})])


# Garbled and missing netlists fail
@pytest.mark.parametrize("text", ["C0 pg VSS\n.subckt x\n", "C0 pg VSS ten\n.subckt x\n", "not a netlist\n"])
def test_garbled(tmp_path, text):
    with pytest.raises(wireloads.WireLoadError):
        wireloads.read_capacitors(write(tmp_path, "bad.spice", text))


def test_missing(tmp_path):
    with pytest.raises(wireloads.WireLoadError):
        wireloads.read_capacitors(tmp_path / "none.spice")
