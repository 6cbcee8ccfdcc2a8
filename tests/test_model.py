# Model solver

import numpy as np
import pytest

from caelith.model import Model, ModelError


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
