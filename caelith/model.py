# Caelith model of VREF

import numpy as np

# The core law is taken at code 8. The trim's gate switches put a current into A (PG) that
# changes with the code, and a current into A that M1 carries but M2's mirror does not moves the
# core's density ratio K = 4: d ln(IP) = dI_A / (IP ln K).
CORE_CODE = 8
DENSITY_RATIO = 4.0

# VREF lies in this window at every corner and code; the solver brackets its root here
VG_LOW_V = 0.30
VG_HIGH_V = 0.65
SOLVER_STEPS = 60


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
    """

    def __init__(self, core, trim, stack):
        self.core = core
        self.trim = trim
        self.stack = stack

    def ip(self, vg, code, temp_c):
        """IP at MR's gate voltage vg, with the trim's current into A at this code."""
        ip = self.core.ip(vg, temp_c)
        extra = self.trim.pg_current(code, temp_c, ip) - self.trim.pg_current(CORE_CODE, temp_c, ip)
        return ip * np.exp(extra / (ip * np.log(DENSITY_RATIO)))

    def stack_output(self, vg, code, temp_c):
        ip = self.ip(vg, code, temp_c)
        itrim = self.trim.ratio(code, temp_c, ip) * ip
        drop = self.stack.output_resistance(ip, itrim, temp_c) * self.core.gate_current(vg, temp_c)
        return self.stack.vref(ip, itrim, temp_c) - drop

    def vref(self, code, temp_c):
        """VREF at one code and temperature, in volts."""
        def gap(vg):
            return self.stack_output(vg, code, temp_c) - vg

        # Bisect: the loop gain from MR's gate back to VREF is below one at the solution,
        # so the gap falls through zero once in the window
        low, high = VG_LOW_V, VG_HIGH_V
        gap_low, gap_high = gap(low), gap(high)
        if not (np.isfinite(gap_low) and np.isfinite(gap_high)) or gap_low * gap_high > 0:
            raise ModelError(f"no solution between {low} and {high} V at code {code}, {temp_c} C")
        for _ in range(SOLVER_STEPS):
            middle = 0.5 * (low + high)
            gap_middle = gap(middle)
            if gap_middle * gap_low > 0:
                low, gap_low = middle, gap_middle
            else:
                high = middle
        return 0.5 * (low + high)

    def loop_gain(self, code, temp_c, step_v=1e-4):
        """d VREF_stack / d VG at the solution: the positive feedback through MR."""
        vg = self.vref(code, temp_c)
        return (self.stack_output(vg + step_v, code, temp_c)
                - self.stack_output(vg - step_v, code, temp_c)) / (2 * step_v)
