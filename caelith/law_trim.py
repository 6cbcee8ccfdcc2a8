"""Trim law I_trim(code)/IP"""

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caelith import offsets
from caelith.law_stack import (DIODE_CURRENTS, DIODES, LET_IP, LawError, check_data, control_text, prepare,
                               read_grid_sweep, read_offset_grid, run_deck, run_offsets)

ROOT = Path(__file__).resolve().parent.parent
DECK = "law_trim.sp"
LOG = "law_trim.log"

# sample grid
CODES = np.arange(16)
IP_LOW_A = 7e-9
IP_POINTS = 5
IP_SPAN = np.log(5.0)
TEMPS_C = np.arange(0.0, 70.1, 5.0)
TOLERANCES = "reltol=1e-5 abstol=1e-14 vntol=1e-6"
ITRIM_V = 0.125

# law form
REFERENCE_C = 27.0
TEMP_SCALE_C = 70.0
TEMP_ORDER = 3
REFERENCE_IP_A = 15e-9
BITS = 4
DATA_NAMES = ("temp_c", "code", "ip", "i_dac", "pg_current")

# grid of the mismatch runs: each bit alone, since the units of one bit do not see the others'
OFFSET_IP_A = (8e-9, 32e-9)
OFFSET_IP_POINTS = 3
OFFSET_TEMPS_C = (0.0, 70.0, 17.5)
OFFSET_CELL = ("caelith_trim", "xtrim")
OFFSET_GATE = "pg"


def sweep_name(code):
    return f"sweep_{code:02d}.dat"


def deck_text(header, netlist, vdd):
    # Each sweep stops a tenth of a step past the grid, so that rounding keeps its last point.
    # The save list is given again after each reset, which clears it, or the device currents
    # come back as one operating-point value.
    step = IP_SPAN / (IP_POINTS - 1)
    saves = "v(itrim) i(vdac) i(vpgt) " + " ".join(DIODE_CURRENTS)
    sweeps = []
    for code in CODES:
        sweeps += [f"alterparam code = {code}", "reset", f"save {saves}",
                   f"dc vlog 0 {IP_SPAN + step / 10:.9g} {step:.9g} temp {TEMPS_C[0]:g} {TEMPS_C[-1]:g} {TEMPS_C[1] - TEMPS_C[0]:g}",
                   LET_IP,
                   "let i_dac = i(vdac)",
                   "let pg_current = -i(vpgt)",
                   f"wrdata {sweep_name(code)} ip i_dac pg_current v(itrim)",
                   "destroy all"]
    return circuit_text(header, netlist, vdd) + control_text(sweeps)


def circuit_text(header, netlist, vdd):
    return f"""* Caelith trim law
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
.option klu rshunt=1e15 itl1=500 itl2=500 {TOLERANCES}
.param vdd={vdd:.9g} code=0

* supply through 10 ohm, trim pins from the code
Vsupply supply 0 {{vdd}}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={{code}} vdd={{vdd}}

* IP on a log grid from the sweep of v(lnip)
Vlog lnip 0 0
Bbias pg 0 I = {IP_LOW_A:.9g}*exp(v(lnip))

* PG from ten diode units as MP1, IP being their channel current
{DIODES}

* trim with ammeters in its PG and ITRIM pins, ITRIM held at the drain voltage of M4
* The steering switches hold the units' drains one VSG up whichever way they steer, so the 30 mV
* that ITRIM moves over the corners, codes and temperatures does not reach the units.
Vpgt pg pgt 0
Vdac itrimt itrim 0
Vitrim itrim 0 {ITRIM_V}
Xtrim vdd 0 pgt trim3 trim2 trim1 trim0 itrimt caelith_trim
.nodeset v(pg)={{vdd-0.25}} v(pgt)={{vdd-0.25}}
"""


def offset_grid():
    """Bits, ln(IP/15 nA) and temperatures of the mismatch runs."""
    low, high, step = OFFSET_TEMPS_C
    x = np.linspace(np.log(OFFSET_IP_A[0] / REFERENCE_IP_A), np.log(OFFSET_IP_A[1] / REFERENCE_IP_A), OFFSET_IP_POINTS)
    return np.arange(BITS, dtype=float), x, np.arange(low, high + step / 10, step)


def offsets_text(header, netlist, vdd, runs):
    """The mismatch deck: each bit alone, nominal and then with each group's parameter moved."""
    bits, x, temps = offset_grid()
    start = x[0] + np.log(REFERENCE_IP_A / IP_LOW_A)
    step = x[1] - x[0]
    saves = "save i(vdac) " + " ".join(DIODE_CURRENTS)
    lines = []
    for bit in bits.astype(int):
        # alterparam takes effect at reset, which every run starts with
        setup = [f"option itl1=500 itl2=500 {TOLERANCES}", saves]

        def run_lines(tag):
            return [f"dc vlog {start:.9g} {start + (x.size - 1) * step + step / 10:.9g} {step:.9g} "
                    f"temp {temps[0]:g} {temps[-1] + 1:g} {temps[1] - temps[0]:g}",
                    LET_IP,
                    "let ratio = i(vdac)/ip",
                    f"wrdata offset_{tag}_bit{bit}.dat ratio",
                    "destroy all"]

        lines += [f"alterparam code = {1 << bit}", "reset"] + offsets.offset_control(runs, setup, run_lines)
    return circuit_text(header, netlist, vdd) + control_text(lines + ['echo "law_trim: mismatch runs done"'])


def read_offset_run(folder, tag):
    """I_trim/IP of one mismatch run, shape (bits, currents, temperatures)."""
    bits, x, temps = offset_grid()
    return np.stack([read_offset_grid(Path(folder) / f"offset_{tag}_bit{bit}.dat", "ratio", x.size, temps.size)
                     for bit in bits.astype(int)])


def simulate_offsets(folder, header, netlist, vdd):
    """Sensitivities of I_trim/IP to the mismatch of the DAC units, from perturbed runs.

    Only the units with their gates on PG are taken. The saturated steering switches pass the
    units' current whatever their own mismatch, and the inverters carry none of it.
    """
    folder, header, netlist = prepare(folder, header, netlist, ("offset_*.dat",))
    cell, prefix = OFFSET_CELL
    block_groups = [group for group in offsets.groups(netlist.read_text(), cell) if group.gate == OFFSET_GATE]
    runs = offsets.perturbations(prefix, block_groups)
    terms = offsets.terms(block_groups, offsets.kit_sigmas())

    # Run each bit alone, nominal and perturbed
    print(f"law_trim: {len(runs)} mismatch runs over {len(block_groups)} groups at each bit", flush=True)
    deck = offsets_text(header, netlist, float(vdd), runs)
    return offsets.BlockOffsets(terms, offset_grid(), run_offsets(folder, "law_trim", deck, runs, read_offset_run))


def read_sweeps(folder):
    """Samples of every code's sweep as flat arrays: temp_c, code, ip, i_dac, pg_current, v_itrim."""
    folder = Path(folder)
    names = ("temp_c", "code", "ip", "i_dac", "pg_current", "v_itrim")
    columns = {name: [] for name in names}
    step = IP_SPAN / (IP_POINTS - 1)
    log_grid = np.tile(np.arange(IP_POINTS) * step, TEMPS_C.size)
    for code in CODES:
        sweep = read_grid_sweep(folder / sweep_name(code), ["ip", "i_dac", "pg_current", "v(itrim)"], log_grid)
        columns["temp_c"].append(np.repeat(TEMPS_C, IP_POINTS))
        columns["code"].append(np.full(log_grid.size, float(code)))
        columns["ip"].append(sweep["ip"])
        columns["i_dac"].append(sweep["i_dac"])
        columns["pg_current"].append(sweep["pg_current"])
        columns["v_itrim"].append(sweep["v(itrim)"])
    return {name: np.concatenate(values) for name, values in columns.items()}


def simulate(folder, header, netlist, vdd):
    """Trim samples over code, IP and temperature, as flat numpy arrays."""
    folder, header, netlist = prepare(folder, header, netlist, ("sweep_*.dat",))

    # Sweep IP and temperature at each code
    start = time.monotonic()
    print(f"law_trim: sweeping {CODES.size} codes, {IP_POINTS} currents and {TEMPS_C.size} temperatures",
          flush=True)
    (folder / DECK).write_text(deck_text(header, netlist, float(vdd)))
    run_deck(folder, DECK, LOG)
    data = read_sweeps(folder)
    print(f"law_trim: {data['ip'].size} points in {time.monotonic() - start:.1f} s", flush=True)
    return data


def code_bits(code):
    """Bits of each code, bit 0 first, as an array of 0 and 1 with the bit on the first axis."""
    code = np.asarray(code)
    if np.any(code != np.round(code)) or np.any(code < 0) or np.any(code > 15):
        raise ValueError("codes run from 0 to 15")
    code = np.round(code).astype(int)
    return np.array([(code >> bit) & 1 for bit in range(BITS)], dtype=float)


def temp_powers(temp_c, order=TEMP_ORDER):
    tau = (np.asarray(temp_c, dtype=float) - REFERENCE_C) / TEMP_SCALE_C
    return np.array([tau ** k for k in range(order + 1)])


@dataclass
class TrimLaw:
    """DAC current into ITRIM over IP, and the trim's current into PG, each a sum over the bits."""
    weight: np.ndarray
    on_offset: np.ndarray
    leak: np.ndarray
    pg_base: np.ndarray
    pg_base_slope: np.ndarray
    pg_step: np.ndarray
    pg_step_slope: np.ndarray
    residual: float
    pg_residual: float

    def ratio(self, code, temp_c, ip):
        """I_trim/IP, without the MF4 base, for IP in amperes."""
        bits = code_bits(code)
        ip = np.asarray(ip, dtype=float)
        powers = temp_powers(temp_c)

        # Leakage of every unit at zero VSG, code 0
        total = np.dot(self.leak, powers) / ip

        # Each bit that turns on adds its copy of IP and a fixed current: its own units' leakage
        # given up, and the gate switch's leakage that lifts the units' gates off PG
        for bit in range(BITS):
            total = total + bits[bit] * (np.dot(self.weight[bit], powers)
                                         + np.dot(self.on_offset[bit], powers) / ip)
        return total

    def pg_current(self, code, temp_c, ip):
        """Current in amperes that the trim delivers into PG, the gate line of the mirror."""
        bits = code_bits(code)
        x = np.log(np.asarray(ip, dtype=float) / REFERENCE_IP_A)
        powers = temp_powers(temp_c)
        slope_powers = temp_powers(temp_c, 1)

        # Leakage of the off gate switches and the on units' gate current, bit by bit
        total = np.dot(self.pg_base, powers) + np.dot(self.pg_base_slope, powers) * x
        for bit in range(BITS):
            step = np.dot(self.pg_step[bit], powers) + np.dot(self.pg_step_slope[bit], slope_powers) * x
            total = total + bits[bit] * step
        return total


def ratio_matrix(code, temp_c, ip):
    bits = code_bits(code)
    powers = temp_powers(temp_c)
    # The fixed-current columns go as IP_ref/IP, so that every column is near unity
    relative = REFERENCE_IP_A / ip
    columns = [power * relative for power in powers]
    for bit in range(BITS):
        columns.extend(bits[bit] * power for power in powers)
        columns.extend(bits[bit] * power * relative for power in powers)
    return np.array(columns).T


def pg_matrix(code, temp_c, ip):
    bits = code_bits(code)
    x = np.log(ip / REFERENCE_IP_A)
    powers = temp_powers(temp_c)
    slope_powers = temp_powers(temp_c, 1)
    columns = list(powers) + [x * power for power in powers]
    for bit in range(BITS):
        columns.extend(bits[bit] * power for power in powers)
        columns.extend(bits[bit] * x * power for power in slope_powers)
    return np.array(columns).T


def fit(data):
    """Least-squares trim law over every sample, with its worst errors (ratio, and amperes into PG)."""
    arrays = check_data(data, DATA_NAMES)
    if np.any(arrays["ip"] <= 0):
        raise LawError("IP must be positive")
    try:
        bits = code_bits(arrays["code"])
    except ValueError as error:
        raise LawError(str(error)) from None
    if np.any(bits.min(axis=1) == bits.max(axis=1)):
        raise LawError("every bit must be sampled both on and off")
    code, temp_c, ip = arrays["code"], arrays["temp_c"], arrays["ip"]
    ratio = arrays["i_dac"] / ip

    # DAC current over IP
    matrix = ratio_matrix(code, temp_c, ip)
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise LawError(f"{matrix.shape[0]} samples are too few for {matrix.shape[1]} coefficients")
    solution, *_ = np.linalg.lstsq(matrix, ratio, rcond=None)
    width = TEMP_ORDER + 1
    blocks = solution[width:].reshape(BITS, 2, width)

    # Current into PG
    pg_solution, *_ = np.linalg.lstsq(pg_matrix(code, temp_c, ip), arrays["pg_current"], rcond=None)
    steps = pg_solution[2 * width:].reshape(BITS, width + 2)

    law = TrimLaw(weight=blocks[:, 0], on_offset=blocks[:, 1] * REFERENCE_IP_A, leak=solution[:width] * REFERENCE_IP_A,
                  pg_base=pg_solution[:width], pg_base_slope=pg_solution[width:2 * width],
                  pg_step=steps[:, :width], pg_step_slope=steps[:, width:],
                  residual=0.0, pg_residual=0.0)
    law.residual = float(np.max(np.abs(law.ratio(code, temp_c, ip) - ratio)))
    law.pg_residual = float(np.max(np.abs(law.pg_current(code, temp_c, ip) - arrays["pg_current"])))
    return law
