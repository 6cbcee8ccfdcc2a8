# Caelith model of VREF

import dataclasses
import json
import typing

import numpy as np

from caelith import law_core, law_stack, law_trim, measure, offsets, trim

# The core law is taken at code 8. The trim's gate switches put a current into A (PG) that
# changes with the code, and a current into A that M1 carries but M2's mirror does not moves the
# core's density ratio K = 4: d ln(IP) = dI_A / (IP ln K).
CORE_CODE = 8
DENSITY_RATIO = 4.0

# VREF lies in this window at every corner and code; the solver brackets its root here
VG_LOW_V = 0.30
VG_HIGH_V = 0.65
SOLVER_STEPS = 60

# temperatures of the trim procedure's box, as in the trim testbench
BOX_TEMPS_C = np.arange(0.0, 70.1, 5.0)
READING_C = 27.0


class ModelError(RuntimeError):
    pass


class Model:
    """VREF from the three block laws, solved together.

    core.ip(vg, temp_c)                         IP of caelith_bmc with caelith_ea, MR's gate at vg
    core.gate_current(vg, temp_c)               current that MR's gates draw from VREF
    trim.ratio(code, temp_c, ip)                I_trim / IP of caelith_trim
    trim.pg_current(code, temp_c, ip)           current that caelith_trim puts into PG
    stack.vref(ip, itrim, temp_c)               VREF of caelith_stack fed with IP and I_trim
    stack.output_resistance(ip, itrim, temp_c)  dVREF / dI drawn from VREF

    VREF sets MR's gate, so the reference sits where the stack returns the voltage that
    the core was given: VREF = stack(IP(VREF), ratio·IP(VREF)) - R_out·I_gate(VREF).

    Mismatch moves each law by the sum of its inputs times their sensitivities (offsets, one
    BlockOffsets a block): ln IP by the core's, I_trim/IP by the DAC units', and the stack's VREF
    by its own. The sensitivities are taken where the nominal reference sits, since each offset
    moves it by a few millivolts only.
    """

    def __init__(self, core, trim, stack, offsets=None):
        self.core = core
        self.trim = trim
        self.stack = stack
        self.offsets = offsets

    def ip(self, vg, code, temp_c):
        """IP at MR's gate voltage vg, with the trim's current into A at this code."""
        ip = self.core.ip(vg, temp_c)
        extra = self.trim.pg_current(code, temp_c, ip) - self.trim.pg_current(CORE_CODE, temp_c, ip)
        return ip * np.exp(extra / (ip * np.log(DENSITY_RATIO)))

    def stack_output(self, vg, code, temp_c, shifts=(0.0, 0.0, 0.0)):
        """The stack's VREF with MR's gate at vg; shifts moves ln IP, I_trim/IP and VREF."""
        log_ip, ratio, voltage = shifts
        ip = self.ip(vg, code, temp_c) * np.exp(log_ip)
        itrim = (self.trim.ratio(code, temp_c, ip) + ratio) * ip
        drop = self.stack.output_resistance(ip, itrim, temp_c) * self.core.gate_current(vg, temp_c)
        return self.stack.vref(ip, itrim, temp_c) + voltage - drop

    def vref(self, code, temp_c, draws=None):
        """VREF at one code and temperature in volts, or an array of VREF over mismatch draws.

        draws maps "core", "trim" and "stack" to arrays of shape (samples, terms) from BlockOffsets.draw.
        """
        if draws is None:
            return float(self.solve(code, temp_c, (0.0, 0.0, 0.0), 1)[0])
        shifts = self.shifts(code, temp_c, draws)
        return self.solve(code, temp_c, shifts, shifts[0].size)

    def shifts(self, code, temp_c, draws):
        """ln IP, I_trim/IP and VREF moved by each draw, from the sensitivities at the nominal reference."""
        if self.offsets is None:
            raise ModelError("the model carries no mismatch sensitivities")
        vg = self.vref(code, temp_c)
        ip = self.ip(vg, code, temp_c)
        ratio = self.trim.ratio(code, temp_c, ip)
        bits = law_trim.code_bits(code)
        dac = sum(bits[bit] * self.offsets["trim"].at(bit, np.log(ip / law_trim.REFERENCE_IP_A), temp_c)
                  for bit in range(law_trim.BITS))
        return (draws["core"] @ self.offsets["core"].at(vg, temp_c),
                draws["trim"] @ dac,
                draws["stack"] @ self.offsets["stack"].at(np.log(ip / law_stack.REFERENCE_IP_A), ratio, temp_c))

    def solve(self, code, temp_c, shifts, samples):
        def gap(vg):
            return self.stack_output(vg, code, temp_c, shifts) - vg

        # Bisect: the loop gain from MR's gate back to VREF is below one at the solution,
        # so the gap falls through zero once in the window
        low, high = np.full(samples, VG_LOW_V), np.full(samples, VG_HIGH_V)
        gap_low, gap_high = gap(low) * np.ones(samples), gap(high) * np.ones(samples)
        if not (np.all(np.isfinite(gap_low)) and np.all(np.isfinite(gap_high))) or np.any(gap_low * gap_high > 0):
            raise ModelError(f"no solution between {VG_LOW_V} and {VG_HIGH_V} V at code {code}, {temp_c} C")
        for _ in range(SOLVER_STEPS):
            middle = 0.5 * (low + high)
            gap_middle = gap(middle) * np.ones(samples)
            above = gap_middle * gap_low > 0
            low = np.where(above, middle, low)
            gap_low = np.where(above, gap_middle, gap_low)
            high = np.where(above, high, middle)
        return 0.5 * (low + high)

    def loop_gain(self, code, temp_c, step_v=1e-4):
        """d VREF_stack / d VG at the solution: the positive feedback through MR."""
        vg = self.vref(code, temp_c)
        return (self.stack_output(vg + step_v, code, temp_c)
                - self.stack_output(vg - step_v, code, temp_c)) / (2 * step_v)


def draw(model, samples, seed):
    """Mismatch draws of every block for a number of samples, from numpy's generator at seed."""
    generator = np.random.default_rng(seed)
    return {name: model.offsets[name].draw(samples, generator) for name in ("core", "trim", "stack")}


def code_tcs(model, draws):
    """Box TC of every code and VREF at 27 C with code 8 (mV), one row a sample."""
    samples = draws["core"].shape[0]
    tcs = np.zeros((samples, trim.CODES))
    reading = None
    for code in range(trim.CODES):
        vref = np.array([model.vref(code, temp, draws) for temp in BOX_TEMPS_C]).T
        at_reading = model.vref(code, READING_C, draws)
        tcs[:, code] = [measure.box_tc_ppm(BOX_TEMPS_C, row, vref27_v=value) for row, value in zip(vref, at_reading)]
        if code == trim.UNTRIMMED_CODE:
            reading = at_reading * 1e3
    return tcs, reading


def trim_outcome(tcs, readings, constants):
    """The trim procedure's figures for each sample, as arrays by name."""
    figures = [trim.trim_figures(row, value, constants) for row, value in zip(tcs, readings)]
    outcome = {name: np.array([figure[name] for figure in figures]) for name in figures[0]}
    outcome["best_code_fine"] = np.array([trim.best_code_continuous(row) for row in tcs])
    return outcome


# Mismatch budget
BLOCKS = ("core", "trim", "stack")


@dataclasses.dataclass(frozen=True)
class Share:
    """What a one-sigma move of one mismatch term alone does to the box slope and the reading."""
    block: str
    group: str
    parameter: str
    sigma: float
    slope_uvk: float
    reading_mv: float


def box_slope(vref):
    """Least-squares slope of VREF over BOX_TEMPS_C, along the last axis, per kelvin."""
    temps = BOX_TEMPS_C - BOX_TEMPS_C.mean()
    vref = np.asarray(vref, dtype=float)
    return (vref - vref.mean(axis=-1, keepdims=True)) @ temps / (temps @ temps)


def slope_and_reading(model, code, draws):
    """Box slope (µV/K) and VREF at 27 C (mV) of every draw at one code."""
    vref = np.array([model.vref(code, temp, draws) for temp in BOX_TEMPS_C]).T
    return box_slope(vref) * 1e6, model.vref(code, READING_C, draws) * 1e3


def shares(model, code=trim.UNTRIMMED_CODE):
    """Each mismatch term's share of the slope and the reading at one code, largest slope share first.

    Terms are independent, so the root sum of squares of the shares gives the sigma of each.
    """
    if model.offsets is None:
        raise ModelError("the model carries no mismatch sensitivities")
    terms = [(name, term) for name in BLOCKS for term in model.offsets[name].terms]

    # Draw one row a term, that term at one sigma and every other at zero, after a nominal row
    draws, row = {}, 1
    for name in BLOCKS:
        sigmas = [term.sigma for term in model.offsets[name].terms]
        draws[name] = np.zeros((len(terms) + 1, len(sigmas)))
        draws[name][row + np.arange(len(sigmas)), np.arange(len(sigmas))] = sigmas
        row += len(sigmas)

    slope, reading = slope_and_reading(model, code, draws)
    found = [Share(name, term.group, term.parameter, term.sigma, float(slope[index + 1] - slope[0]),
                   float(reading[index + 1] - reading[0]))
             for index, (name, term) in enumerate(terms)]
    return sorted(found, key=lambda share: -abs(share.slope_uvk))


# Saving a fitted model
LAWS = {"core": law_core.CoreLaw, "trim": law_trim.TrimLaw, "stack": law_stack.StackLaw}


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (tuple, list)):
        return [plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def restore(value, kind):
    if value is None:
        return None
    if kind is tuple:
        return tuple(restore(item, tuple) if isinstance(item, list) else item for item in value)
    if kind is float:
        return float(value)
    return np.array(value, dtype=float)


def save_model(model, path, source):
    """Write the fitted laws and mismatch sensitivities to JSON; source names the run."""
    data = {"source": source}
    for name, law in (("core", model.core), ("trim", model.trim), ("stack", model.stack)):
        data[name] = {field.name: plain(getattr(law, field.name)) for field in dataclasses.fields(law)}
    if model.offsets is not None:
        data["offsets"] = {name: {"terms": [dataclasses.asdict(term) for term in block.terms],
                                  "axes": plain(list(block.axes)), "table": plain(block.table)}
                           for name, block in model.offsets.items()}
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(data, handle, allow_nan=False)


def load_model(path):
    """A Model from a file written by save_model."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
        laws = {}
        for name, kind in LAWS.items():
            hints = typing.get_type_hints(kind)
            fields = {field.name: restore(data[name][field.name], hints[field.name])
                      for field in dataclasses.fields(kind)}
            laws[name] = kind(**fields)
        blocks = None
        if "offsets" in data:
            blocks = {name: offsets.BlockOffsets([offsets.Term(**term) for term in block["terms"]],
                                                 tuple(np.array(axis, dtype=float) for axis in block["axes"]),
                                                 np.array(block["table"], dtype=float))
                      for name, block in data["offsets"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"cannot read a model from {path}: {error}") from None
    return Model(laws["core"], laws["trim"], laws["stack"], blocks)
