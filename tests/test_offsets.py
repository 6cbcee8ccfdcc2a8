# Mismatch offset tests

from pathlib import Path

import numpy as np
import pytest

from caelith import offsets

CASES = Path(__file__).resolve().parent / "cases" / "offsets"


def read_groups(name, cell="pair"):
    return offsets.groups((CASES / name).read_text(), cell)


def test_groups_of_schematic():
    found = {group.name: group for group in read_groups("schematic.spice")}
    assert sorted(found) == ["pair:nmos:g:out-vss", "pair:pmos:pg:out-vdd", "pair:pmos:pg:pg-vdd"]
    assert found["pair:pmos:pg:pg-vdd"].units == ("xmd_1", "xmd_2", "xmd_3")
    assert len(found["pair:pmos:pg:out-vdd"].units) == 4
    assert found["pair:nmos:g:out-vss"].w == pytest.approx(0.15e-6)
    assert found["pair:nmos:g:out-vss"].l == pytest.approx(5e-6)


def test_extracted_netlist_gives_the_same_groups():
    # Other names, swapped terminals, dummies and wire capacitors change nothing
    schematic = [(group.name, len(group.units)) for group in read_groups("schematic.spice")]
    extracted = [(group.name, len(group.units)) for group in read_groups("extracted.spice")]
    assert extracted == schematic


def test_dummies_are_left_out():
    units = {unit for group in read_groups("extracted.spice") for unit in group.units}
    assert "x0" not in units and "x7" not in units
    assert len(units) == 9


def test_units_meeting_at_one_net_fail():
    with pytest.raises(offsets.OffsetError, match="do not form one string"):
        read_groups("branched.spice", "branched")


def test_missing_cell_fails():
    with pytest.raises(offsets.OffsetError, match="no subcircuit"):
        read_groups("schematic.spice", "nocell")


def test_device_without_size_fails():
    text = ".subckt one A G VSS\nXM A G VSS VSS sg13_lv_nmos w=1u\n.ends one\n"
    with pytest.raises(offsets.OffsetError, match="no W or L"):
        offsets.groups(text, "one")


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.15u", 0.15e-6), ("10", 10.0), ("1.5meg", 1.5e6),
                                         ("2e-9", 2e-9), ("3.4p", 3.4e-12)])
def test_spice_number(text, value):
    assert offsets.spice_number(text) == pytest.approx(value)


def test_spice_number_fails_on_garbage():
    with pytest.raises(offsets.OffsetError, match="cannot read"):
        offsets.spice_number("4x")


def kit_root(tmp_path, text=None):
    path = tmp_path / offsets.MISMATCH_LIB
    path.parent.mkdir(parents=True)
    path.write_text(text if text is not None else (CASES / "mismatch.lib").read_text())
    return tmp_path


def test_kit_sigmas_read_the_library(tmp_path):
    values = offsets.kit_sigmas(kit_root(tmp_path))
    assert values["nmos", "delvto"] == pytest.approx(0.0039)
    assert values["pmos", "factuo"] == pytest.approx(0.0033)
    assert values["pmos", "w"] == pytest.approx(4e-9)
    assert values["nmos", "l"] == pytest.approx(2e-9)


def test_kit_sigmas_fail_without_library(tmp_path):
    with pytest.raises(offsets.OffsetError, match="missing"):
        offsets.kit_sigmas(tmp_path)


def test_kit_sigmas_fail_on_missing_parameter(tmp_path):
    text = "\n".join(line for line in (CASES / "mismatch.lib").read_text().splitlines() if "pmos_dl" not in line)
    with pytest.raises(offsets.OffsetError, match="pmos l"):
        offsets.kit_sigmas(kit_root(tmp_path, text))


def test_unit_sigma_scales_with_area():
    coefficients = {("nmos", "delvto"): 0.0039, ("nmos", "w"): 4e-9}
    # 1/10 um: 10 um^2
    assert offsets.unit_sigma(coefficients, "nmos", "delvto", 1e-6, 10e-6) == pytest.approx(0.0039 / np.sqrt(10))
    assert offsets.unit_sigma(coefficients, "nmos", "w", 1e-6, 10e-6) == pytest.approx(4e-9)


def test_terms_take_the_mean_of_the_units(tmp_path):
    coefficients = offsets.kit_sigmas(kit_root(tmp_path))
    group = {group.name: group for group in read_groups("schematic.spice")}["pair:pmos:pg:out-vdd"]
    terms = offsets.terms([group], coefficients)
    assert [term.parameter for term in terms] == list(offsets.KINDS)
    # four 4/10 um units: 40 um^2 each, mean of four
    assert terms[0].sigma == pytest.approx(0.0022 / np.sqrt(40) / 2)
    assert terms[2].sigma == pytest.approx(4e-9 / 2)


def test_alter_lines_shift_from_nominal():
    group = {group.name: group for group in read_groups("schematic.spice")}["pair:pmos:pg:pg-vdd"]
    lines = offsets.alter_lines("xdut", group, "w", 4e-9)
    assert lines[0] == "alter @n.xdut.xmd_1.nsg13_lv_pmos[w] = 4.004e-06"
    assert len(lines) == 3
    assert offsets.alter_lines("xdut", group, "factuo", 0.01)[2] == "alter @n.xdut.xmd_3.nsg13_lv_pmos[factuo] = 1.01"
    assert offsets.alter_lines("xdut", group, "delvto", 0.0)[0].endswith("[delvto] = 0")


def test_perturbations_follow_the_terms():
    groups = read_groups("schematic.spice")
    runs = offsets.perturbations("x", groups)
    assert len(runs) == len(groups) * len(offsets.KINDS)
    assert runs[1][0] == f"alter @n.x.{groups[0].units[0]}.nsg13_lv_nmos[factuo] = 1.01"


def test_offset_control_resets_before_each_run():
    def run_lines(tag):
        return [f"dc {tag}"]

    lines = offsets.offset_control([["alter a"], ["alter b"]], ["option x"], run_lines)
    assert lines == ["option x", "dc nominal", "reset", "option x", "alter a", "dc 000",
                     "reset", "option x", "alter b", "dc 001"]


def test_derivatives_divide_by_each_step():
    nominal = np.array([1.0, 2.0])
    changes = [step * np.array([3.0, -1.0]) for step in offsets.STEPS.values()]
    slopes = offsets.derivatives(nominal, [nominal + change for change in changes])
    assert slopes.shape == (4, 2)
    assert np.allclose(slopes, [[3.0, -1.0]] * 4)


def test_derivatives_fail_on_a_short_list():
    with pytest.raises(offsets.OffsetError, match="do not cover"):
        offsets.derivatives(np.zeros(2), [np.zeros(2)] * 3)


def block():
    # two terms on a 2 x 3 grid: the first rises with both axes, the second is constant
    first = np.array([[0.0, 1.0, 2.0], [10.0, 11.0, 12.0]])
    table = np.stack([first, np.full((2, 3), 5.0)])
    terms = [offsets.Term("g", "delvto", 1e-3), offsets.Term("g", "factuo", 2e-3)]
    return offsets.BlockOffsets(terms, (np.array([0.0, 1.0]), np.array([0.0, 10.0, 20.0])), table)


def test_at_interpolates_on_every_axis():
    assert np.allclose(block().at(0.5, 5.0), [5.5, 5.0])
    assert np.allclose(block().at(1.0, 15.0), [11.5, 5.0])


def test_at_clamps_outside_the_grid():
    assert np.allclose(block().at(-1.0, 30.0), [2.0, 5.0])


def test_draw_has_each_terms_sigma():
    draws = block().draw(20000, np.random.default_rng(3))
    assert draws.shape == (20000, 2)
    assert np.std(draws, axis=0) == pytest.approx([1e-3, 2e-3], rel=0.03)
    assert np.allclose(block().draw(5, np.random.default_rng(3)), block().draw(5, np.random.default_rng(3)))
