# ngspice helper tests

import pytest

from caelith.ngspice import NgspiceError, parse_printed

LOG = """Doing analysis at TEMP = 27.000000
v(xdut.ng) = 1.5871070372e-01
@n.xdut.xbmc.xm1.nsg13_lv_nmos[ids] = 1.4061227993e-08
vref_op_mv = 390.766
"""


def test_parse_printed_reads_each_name():
    values = parse_printed(LOG, ["v(xdut.ng)", "@n.xdut.xbmc.xm1.nsg13_lv_nmos[ids]"])
    assert values["v(xdut.ng)"] == pytest.approx(0.15871070372)
    assert values["@n.xdut.xbmc.xm1.nsg13_lv_nmos[ids]"] == pytest.approx(1.4061227993e-8)


@pytest.mark.parametrize("text, words", [
    (LOG, "missing"),
    (LOG + "v(vref) = nan\n", "nan"),
    (LOG + "v(vref) = 4.1e-01x\n", "not a number"),
    ("", "missing"),
])
def test_parse_printed_rejects_missing_or_garbled_values(text, words):
    with pytest.raises(NgspiceError, match=words):
        parse_printed(text, ["v(vref)"])
