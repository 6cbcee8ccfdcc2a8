# Zero-state run tests

import pytest

from caelith.ngspice import NgspiceError
from caelith.zero_state import op_path, zero_seed


def test_zero_seed_sets_every_nodeset_to_zero():
    deck = ".nodeset v(xdut.ng)={seed_ng}\n.nodeset v(vref) = 0.42\n.control\n" \
           "set seed_ng_node = xdut.ng\nop\n.endc\n"
    text, zeroed = zero_seed(deck)
    assert zeroed == 2
    assert ".nodeset v(xdut.ng)=0" in text
    assert ".nodeset v(vref) = 0" in text
    assert "seed_ng_node" not in text


def test_zero_seed_without_nodesets_raises():
    with pytest.raises(NgspiceError, match="no nodeset"):
        zero_seed("* deck\nop\n")


@pytest.mark.parametrize("log, path", [
    ("vref_op_mv = 390\n", "newton"),
    ("Note: Starting source stepping\nNote: Source stepping completed\n", "source stepping"),
    ("Warning: source stepping failed\nNote: Transient op started\n", "transient op"),
])
def test_op_path_reads_the_notes(log, path):
    assert op_path(log) == path
