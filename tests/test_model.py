# Model solver

import numpy as np
import pytest

from caelith import bench_model, law_core, law_stack, law_trim, offsets
from caelith.model import (Model, ModelError, Share, box_slope, draw, load_model, save_model, shares,
                           slope_and_reading)


class Core:
    # IP of a triode resistor: linear in its gate voltage
    def __init__(self, slope, threshold):
        self.slope, self.threshold = slope, threshold

    def ip(self, vg, temp_c):
        return self.slope * (vg - self.threshold - 1e-4 * temp_c)

    def gate_current(self, vg, temp_c):
        return 1e-10


class Trim:
    def ratio(self, code, temp_c, ip):
        return 0.05 * code

    def pg_current(self, code, temp_c, ip):
        return 0.0


class Stack:
    # VREF of a VGS stack: logarithmic in IP
    def __init__(self, offset, swing):
        self.offset, self.swing = offset, swing

    def vref(self, ip, itrim, temp_c):
        return self.offset + self.swing * np.log(ip / 1e-8) + 0.01 * itrim / ip

    def output_resistance(self, ip, itrim, temp_c):
        return 1e6


def test_solution_satisfies_both_laws():
    model = Model(Core(1e-7, 0.2), Trim(), Stack(0.4, 0.04))
    for code in (0, 8, 15):
        vref = model.vref(code, 27.0)
        ip = model.core.ip(vref, 27.0)
        # the gate current of 100 pA through 1 Mohm lowers VREF by 0.1 mV
        assert model.stack.vref(ip, 0.05 * code * ip, 27.0) - 1e-4 == pytest.approx(vref, abs=1e-9)


def test_loop_gain_is_swing_over_overdrive():
    model = Model(Core(1e-7, 0.2), Trim(), Stack(0.4, 0.04))
    vref = model.vref(0, 0.0)
    assert model.loop_gain(0, 0.0) == pytest.approx(0.04 / (vref - 0.2), rel=1e-3)


def test_no_solution_fails():
    model = Model(Core(1e-7, 0.2), Trim(), Stack(0.9, 0.04))
    with pytest.raises(ModelError):
        model.vref(0, 27.0)


def test_current_into_a_raises_ip():
    class LeakyTrim(Trim):
        def pg_current(self, code, temp_c, ip):
            return 1e-11 * code
    model = Model(Core(1e-7, 0.2), LeakyTrim(), Stack(0.4, 0.04))
    plain = model.core.ip(0.45, 27.0)
    # 70 pA more into A at code 15 than at code 8
    assert model.ip(0.45, 15, 27.0) == pytest.approx(plain * np.exp(7e-11 / (plain * np.log(4.0))))
    assert model.ip(0.45, 8, 27.0) == pytest.approx(plain)


def constant_block(value, axes, terms=1):
    table = np.full((terms,) + tuple(len(axis) for axis in axes), float(value))
    return offsets.BlockOffsets([offsets.Term("g", "delvto", 1e-3)] * terms, axes, table)


def mismatch_model(core=0.0, trim=0.0, stack=0.0):
    # every sensitivity is a constant, so a draw of d moves its law by value * d
    blocks = {"core": constant_block(core, (np.array([0.3, 0.6]), np.array([0.0, 70.0]))),
              "trim": constant_block(trim, (np.arange(4.0), np.array([-2.0, 2.0]), np.array([0.0, 70.0]))),
              "stack": constant_block(stack, (np.array([-2.0, 2.0]), np.array([0.0, 1.0]), np.array([0.0, 70.0])))}
    return Model(Core(1e-7, 0.2), Trim(), Stack(0.4, 0.04), blocks)


def draws_of(values):
    values = np.asarray(values, dtype=float)[:, None]
    return {"core": values, "trim": values, "stack": values}


def test_zero_draws_give_the_nominal_reference():
    model = mismatch_model(core=5.0, trim=0.1, stack=1.0)
    assert model.vref(8, 27.0, draws_of([0.0, 0.0])) == pytest.approx([model.vref(8, 27.0)] * 2, abs=1e-12)


def test_stack_offset_moves_vref_through_the_loop():
    # 1 mV more from the stack comes back through MR as 1 mV / (1 - loop gain)
    model = mismatch_model(stack=1.0)
    gain = model.loop_gain(0, 27.0)
    moved = model.vref(0, 27.0, draws_of([1e-3]))[0] - model.vref(0, 27.0)
    assert moved == pytest.approx(1e-3 / (1 - gain), rel=0.02)


def test_core_offset_scales_ip():
    model = mismatch_model(core=10.0)
    vref = model.vref(0, 27.0, draws_of([2e-3]))[0]
    # IP 2% higher at the solution
    ip = model.core.ip(vref, 27.0) * np.exp(0.02)
    assert model.stack.vref(ip, 0.0, 27.0) - 1e-4 == pytest.approx(vref, abs=1e-9)


def test_trim_offset_follows_the_bits():
    # the shift of each bit adds at the bits that are set: code 0 moves nothing
    model = mismatch_model(trim=10.0)
    assert model.vref(0, 27.0, draws_of([1e-3]))[0] == pytest.approx(model.vref(0, 27.0), abs=1e-12)
    assert model.vref(3, 27.0, draws_of([1e-3]))[0] > model.vref(3, 27.0)


def test_mismatch_needs_sensitivities():
    model = Model(Core(1e-7, 0.2), Trim(), Stack(0.4, 0.04))
    with pytest.raises(ModelError, match="no mismatch"):
        model.vref(0, 27.0, draws_of([0.0]))


# Mismatch budget

class FlatStack(Stack):
    # VREF does not depend on IP, so the loop gain is zero and a stack offset reaches VREF as it is
    def vref(self, ip, itrim, temp_c):
        return self.offset + 0.01 * itrim / ip


def ptat_block(terms, per_kelvin):
    # each term moves VREF by its draw times per_kelvin (T + 273.15) / 300.15, PTAT and 1 at 27 C
    axes = (np.array([-2.0, 2.0]), np.array([0.0, 1.0]), np.array([0.0, 70.0]))
    table = np.zeros((len(terms), 2, 2, 2))
    for index, value in enumerate(per_kelvin):
        table[index, ..., 0] = value * 273.15 / 300.15
        table[index, ..., 1] = value * 343.15 / 300.15
    return offsets.BlockOffsets(terms, axes, table)


def budget_model(gain_a, gain_b):
    terms = [offsets.Term("caelith_stack:nmos:a", "delvto", 2e-3),
             offsets.Term("caelith_stack:pmos:b", "factuo", 1e-2),
             offsets.Term("caelith_stack:nmos:c", "l", 1e-8)]
    blocks = mismatch_model().offsets
    blocks["stack"] = ptat_block(terms, [gain_a, gain_b, 0.0])
    return Model(Core(1e-7, 0.2), Trim(), FlatStack(0.4, 0.0), blocks)


@pytest.mark.parametrize("gain_a, gain_b, first", [(0.5, -0.2, "b"), (2.0, -0.2, "a")])
def test_shares_of_a_ptat_stack_offset(gain_a, gain_b, first):
    print(f"budget test: stack terms of {gain_a} and {gain_b} V per unit at 27 C, PTAT")
    found = shares(budget_model(gain_a, gain_b))
    by_group = {share.group.split(":")[-1]: share for share in found if share.block == "stack"}

    # one sigma moves VREF by sigma gain (T + 273.15) / 300.15
    assert by_group["a"].slope_uvk == pytest.approx(2e-3 * gain_a / 300.15 * 1e6, rel=1e-6)
    assert by_group["a"].reading_mv == pytest.approx(2e-3 * gain_a * 1e3, rel=1e-6)
    assert by_group["b"].slope_uvk == pytest.approx(1e-2 * gain_b / 300.15 * 1e6, rel=1e-6)
    assert by_group["b"].reading_mv == pytest.approx(1e-2 * gain_b * 1e3, rel=1e-6)
    assert by_group["c"].slope_uvk == pytest.approx(0.0, abs=1e-9)
    assert by_group["c"].reading_mv == pytest.approx(0.0, abs=1e-9)

    # the largest slope share leads, the terms without effect follow
    assert found[0].group.endswith(first)
    assert len(found) == 5
    assert all(share.slope_uvk == pytest.approx(0.0, abs=1e-9) for share in found[2:])
    assert {share.block for share in found[2:]} == {"core", "trim", "stack"}


def test_shares_add_as_root_sum_of_squares():
    model = budget_model(0.5, -0.2)
    found = shares(model)
    slopes, readings = slope_and_reading(model, 8, draw(model, 4000, 5))
    print(f"budget test: slope sigma {np.std(slopes):.4f} uV/K over 4000 samples")
    assert np.std(slopes) == pytest.approx(np.sqrt(sum(share.slope_uvk ** 2 for share in found)), rel=0.05)
    assert np.std(readings) == pytest.approx(np.sqrt(sum(share.reading_mv ** 2 for share in found)), rel=0.05)


def test_shares_of_a_core_offset_pass_through_the_loop():
    # the core moves ln IP; with the logarithmic stack of the other tests it reaches VREF
    model = mismatch_model(core=10.0)
    found = shares(model)
    moved = model.vref(8, 27.0, draws_of([1e-3]))[0] - model.vref(8, 27.0)
    assert [share.block for share in found if share.reading_mv != 0.0] == ["core"]
    assert found[0].reading_mv == pytest.approx(moved * 1e3, rel=1e-6)
    assert found[0].reading_mv > 0


def test_shares_need_sensitivities():
    with pytest.raises(ModelError, match="no mismatch"):
        shares(Model(Core(1e-7, 0.2), Trim(), Stack(0.4, 0.04)))


def test_box_slope_of_a_line_and_a_parabola():
    temps = np.arange(0.0, 70.1, 5.0)
    assert box_slope(0.4 + 3e-6 * temps) == pytest.approx(3e-6, rel=1e-12)
    assert box_slope(0.4 - 3e-6 * temps) == pytest.approx(-3e-6, rel=1e-12)
    # a parabola symmetric about 35 C has no slope
    assert box_slope(1e-6 * (temps - 35.0) ** 2) == pytest.approx(0.0, abs=1e-15)


def test_budget_table_keeps_the_order_and_adds_in_squares():
    found = [Share("stack", "caelith_stack:pmos:b", "factuo", 1e-2, -4.0, -2.0),
             Share("core", "caelith_bmc:nmos:mr", "w", 4e-9, 3.0, 1.5)]
    lines = bench_model.budget_lines(found)
    assert not any("=" in line for line in lines)
    assert lines[2].split() == ["stack", "caelith_stack:pmos:b", "factuo", "0.01", "-4.0000", "-2.0000", "64.0"]
    assert lines[3].split() == ["core", "caelith_bmc:nmos:mr", "w", "4e-09", "+3.0000", "+1.5000", "36.0"]
    assert lines[4].split()[-2:] == ["5.0000", "2.5000"]
    assert bench_model.budget_lines(found[::-1])[2].split()[0] == "core"


def real_laws():
    core = law_core.CoreLaw(log_scale=np.log(2e-7), mobility_exponent=-1.0, threshold_v=0.2,
                            threshold_tc_v_per_k=1e-3, correction=np.zeros(len(law_core.CORRECTION_TERMS)))
    # 1 pA of gate current
    core.gate = np.zeros(len(law_core.GATE_TERMS))
    core.gate[0] = np.log(1e-12)
    width = law_trim.TEMP_ORDER + 1
    trim_law = law_trim.TrimLaw(weight=np.full((4, width), 0.0), on_offset=np.zeros((4, width)),
                                leak=np.zeros(width), pg_base=np.zeros(width), pg_base_slope=np.zeros(width),
                                pg_step=np.zeros((4, width)), pg_step_slope=np.zeros((4, 2)),
                                residual=0.0, pg_residual=0.0)
    trim_law.weight[:, 0] = [0.025, 0.05, 0.1, 0.2]
    width = law_stack.TEMP_ORDER + 1
    stack = law_stack.StackLaw(offset=np.array([0.44, 0.0, 0.0, 0.0, 0.0]),
                               diode=np.zeros((len(law_stack.DIODE_TERMS), width)),
                               ratio=np.zeros((len(law_stack.RATIO_TERMS), width)), residual=0.0,
                               resistance=np.array([np.log(1e6), 0, 0, 0, 0, 0, 0, 0]))
    stack.diode[0, 0], stack.ratio[0, 0] = 1.5, 3.0
    return core, trim_law, stack


def test_saved_model_reads_back(tmp_path):
    core, trim_law, stack = real_laws()
    model = Model(core, trim_law, stack, {name: block for name, block in mismatch_model(1.0, 0.1, 2.0).offsets.items()})
    save_model(model, tmp_path / "model.json", {"header": "tt"})
    again = load_model(tmp_path / "model.json")
    assert again.core.terms == core.terms
    assert again.vref(8, 27.0) == pytest.approx(model.vref(8, 27.0), abs=1e-12)
    draws = draws_of([1e-3, -2e-3])
    assert again.vref(5, 70.0, draws) == pytest.approx(model.vref(5, 70.0, draws), abs=1e-12)


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"core": {"log_scale": 1.0}}')
    with pytest.raises(ModelError, match="cannot read a model"):
        load_model(path)
    with pytest.raises(ModelError, match="cannot read a model"):
        load_model(tmp_path / "missing.json")
