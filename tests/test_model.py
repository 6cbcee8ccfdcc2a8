# Model solver

import numpy as np
import pytest

from caelith import law_core, law_stack, law_trim, offsets
from caelith.model import Model, ModelError, load_model, save_model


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
