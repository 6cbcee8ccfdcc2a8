"""Stack law VREF(IP, I_trim, T)"""

import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caelith import measure, ngspice, offsets

ROOT = Path(__file__).resolve().parent.parent
DECK = "law_stack.sp"
LOG = "law_stack.log"

# sample grid
IP_LOW_A = 5e-9
IP_POINTS = 25
IP_SPAN = np.log(8.0)
TRIM_RATIOS = np.round(np.arange(0.0, 0.801, 0.05), 3)
# A load of 2% of IP drawn from VREF at three trim ratios gives the stack's output resistance,
# through which MR's gate current, drawn from VREF, lowers VREF
LOAD_FRACTION = 0.02
LOAD_RATIOS = (0, 8, 16)
TEMPS_C = np.arange(0.0, 70.1, 5.0)
# The tolerances of the trim testbench. VREF must come out to a few microvolts, because the
# law is carried into VREF three times over by the loop through MR.
TOLERANCES = "reltol=1e-5 abstol=1e-14 vntol=1e-6"
RUN_TIMEOUT_S = 900
FALLBACK_NOTE = "Transient op started"

# law form
# Every coefficient is a quartic in (T - 27 C)/70 C. A cubic left 0.11 mV at fast.
REFERENCE_C = 27.0
TEMP_SCALE_C = 70.0
REFERENCE_IP_A = 20e-9
BOLTZMANN_OVER_Q = 8.617333262e-5
TEMP_ORDER = 4
# M4 carries M3's IP/2, M5's IP/2 and M7's IP through M6 before the trim current joins
ITRIM_BRANCH_IP = 2.0
# Powers (i, j) of x = ln(IP/20 nA) and u = ln(1 + I_trim/(6 IP)) in the terms that scale with UT:
# M7's VGS against ln IP, and the ITRIM branch ratio, which moves X1 and, through the lift sinks,
# the currents of the upper devices.
DIODE_TERMS = ((1, 0), (2, 0), (3, 0), (4, 0), (5, 0))
RATIO_TERMS = ((0, 1), (0, 2), (1, 1), (2, 1), (3, 1))
DATA_NAMES = ("temp_c", "ip", "i_trim", "vref")

# PG comes from ten diode units as MP1, IP being their channel current
DIODES = "\n".join(f"XMB_{unit} pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
                    for unit in range(1, 11))
DIODE_CURRENTS = [f"@n.xmb_{unit}.nsg13_lv_pmos[ids]" for unit in range(1, 11)]
LET_IP = "let ip = " + " + ".join(DIODE_CURRENTS)

# grid of the mismatch runs
OFFSET_IP_A = (8e-9, 32e-9)
OFFSET_IP_POINTS = 5
OFFSET_RATIOS = (0.0, 0.4, 0.8)
OFFSET_TEMPS_C = (0.0, 70.0, 17.5)
OFFSET_CELL = ("caelith_stack", "xstack")


class LawError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + 273.15)


def deck_text(header, netlist, vdd):
    # Each sweep stops a tenth of a step past the grid, so that rounding keeps its last point
    step = IP_SPAN / (IP_POINTS - 1)
    sweeps = []
    for index, ratio in enumerate(TRIM_RATIOS):
        sweeps += [f"alter vratio dc = {ratio:g}",
                   f"dc vlog 0 {IP_SPAN + step / 10:.9g} {step:.9g} temp {TEMPS_C[0]:g} {TEMPS_C[-1]:g} {TEMPS_C[1] - TEMPS_C[0]:g}",
                   LET_IP,
                   f"wrdata sweep_{index:02d}.dat v(vref) v(itrim) ip i(vpg)",
                   "destroy all"]
    sweeps += [f"alter vload dc = {LOAD_FRACTION:g}"]
    for index in LOAD_RATIOS:
        sweeps += [f"alter vratio dc = {TRIM_RATIOS[index]:g}",
                   f"dc vlog 0 {IP_SPAN + step / 10:.9g} {step:.9g} temp {TEMPS_C[0]:g} {TEMPS_C[-1]:g} {TEMPS_C[1] - TEMPS_C[0]:g}",
                   f"wrdata load_{index:02d}.dat v(vref)",
                   "destroy all"]
    saves = " ".join(DIODE_CURRENTS)
    return circuit_text(header, netlist, vdd) + control_text([f"save v(vref) v(itrim) i(vpg) {saves}"] + sweeps)


def control_text(lines):
    """A control section that writes named columns on one scale."""
    return "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\n.endc\n.end\n"


def circuit_text(header, netlist, vdd):
    return f"""* Caelith stack law
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
.option klu rshunt=1e15 {TOLERANCES}
.param vdd={vdd:.9g}

* supply through 10 ohm
Vsupply supply 0 {{vdd}}
Rsupply supply vdd 10

* IP and the trim current, both following exp(v(lnip)) so one sweep covers the log grid
Vlog lnip 0 0
Vratio ratio 0 0
Bbias pg 0 I = {IP_LOW_A:.9g}*exp(v(lnip))
Btrim vdd itrim I = v(ratio)*{IP_LOW_A:.9g}*exp(v(lnip))
Vload load 0 0
Bload vref 0 I = v(load)*{IP_LOW_A:.9g}*exp(v(lnip))

* PG from ten diode units as MP1, IP being their channel current
{DIODES}

* stack with an ammeter in its PG pin, next stage on VREF
Vpg pg pgs 0
Xstack vdd 0 pgs itrim vref caelith_stack
Xload vref vdd 0 caelith_load

* the start-up's VREF detector, an M1 unit with its gate on VREF and its channel at VSS once released
XMV 0 vref 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.nodeset v(pg)={{vdd-0.25}} v(pgs)={{vdd-0.25}} v(itrim)=0.13 v(vref)=0.45
"""


def offset_grid():
    """ln(IP/20 nA), trim ratios and temperatures of the mismatch runs."""
    low, high, step = OFFSET_TEMPS_C
    x = np.linspace(np.log(OFFSET_IP_A[0] / REFERENCE_IP_A), np.log(OFFSET_IP_A[1] / REFERENCE_IP_A), OFFSET_IP_POINTS)
    return x, np.array(OFFSET_RATIOS), np.arange(low, high + step / 10, step)


def offsets_text(header, netlist, vdd, runs):
    """The mismatch deck: the nominal grid, then the grid again with each group's parameter moved."""
    x, ratios, temps = offset_grid()
    start = x[0] + np.log(REFERENCE_IP_A / IP_LOW_A)
    step = x[1] - x[0]
    setup = [f"option {TOLERANCES}", "save v(vref)"]

    def run_lines(tag):
        lines = []
        for index, ratio in enumerate(ratios):
            lines += [f"alter vratio dc = {ratio:g}",
                      f"dc vlog {start:.9g} {start + (x.size - 1) * step + step / 10:.9g} {step:.9g} "
                      f"temp {temps[0]:g} {temps[-1] + 1:g} {temps[1] - temps[0]:g}",
                      f"wrdata offset_{tag}_{index}.dat v(vref)",
                      "destroy all"]
        return lines

    lines = offsets.offset_control(runs, setup, run_lines)
    return circuit_text(header, netlist, vdd) + control_text(lines + ['echo "law_stack: mismatch runs done"'])


def read_offset_grid(path, column, currents, temps):
    """One column of a mismatch sweep, current inside and temperature outside, shape (currents, temperatures)."""
    try:
        values = measure.read_wrdata(path, [column])[column]
    except ValueError as error:
        raise LawError(str(error)) from None
    if values.size != currents * temps:
        raise LawError(f"{path}: {values.size} points, not a grid of {currents} by {temps}")
    return values.reshape(temps, currents).T


def read_offset_run(folder, tag):
    """VREF of one mismatch run, shape (currents, ratios, temperatures)."""
    x, ratios, temps = offset_grid()
    return np.stack([read_offset_grid(Path(folder) / f"offset_{tag}_{index}.dat", "v(vref)", x.size, temps.size)
                     for index in range(ratios.size)], axis=1)


def run_offsets(folder, name, deck, runs, read_run):
    """Run a law's mismatch deck and return the derivative of its output for each run."""
    start = time.monotonic()
    (folder / "offsets.sp").write_text(deck)
    log = run_deck(folder, "offsets.sp", "offsets.log")
    if f"{name}: mismatch runs done" not in log:
        raise LawError(f"{folder}: the mismatch runs did not finish, see offsets.log")
    nominal = read_run(folder, "nominal")
    perturbed = [read_run(folder, tag) for tag in offsets.run_tags(len(runs))]
    print(f"{name}: mismatch runs in {time.monotonic() - start:.1f} s", flush=True)
    return offsets.derivatives(nominal, perturbed)


def simulate_offsets(folder, header, netlist, vdd):
    """Sensitivities of VREF to every mismatch input of the stack, from perturbed runs."""
    folder, header, netlist = prepare(folder, header, netlist, ("offset_*.dat",))
    cell, prefix = OFFSET_CELL
    block_groups = offsets.groups(netlist.read_text(), cell)
    runs = offsets.perturbations(prefix, block_groups)
    terms = offsets.terms(block_groups, offsets.kit_sigmas())

    # Run the nominal grid and one grid a term
    print(f"law_stack: {len(runs)} mismatch runs over {len(block_groups)} groups", flush=True)
    deck = offsets_text(header, netlist, float(vdd), runs)
    return offsets.BlockOffsets(terms, offset_grid(), run_offsets(folder, "law_stack", deck, runs, read_offset_run))


def run_deck(folder, deck, log_name, timeout_s=RUN_TIMEOUT_S):
    """Run one deck in its folder, failing on a time-out, a non-zero exit or an error line."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(ngspice.spiceinit_text(ngspice.pdk_root()))
    log_path = folder / log_name
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError:
        raise LawError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LawError(f"ngspice ran past {timeout_s} s, see {log_path}") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise LawError(f"ngspice exited with {result.returncode}, see {log_path}")
    check_log(text, log_path)
    return text


def check_log(text, where):
    """Fail on an error line, an aborted sweep or a point that Newton did not solve."""
    # A DC sweep that fails at one point stops there and batch mode still exits 0
    for line in text.splitlines():
        if ngspice.ERROR_LINE.search(line) or "aborted" in line.lower():
            raise LawError(f"ngspice reported {line.strip()!r}, see {where}")

    # Refuse points that Newton did not solve. ngspice's transient fallback ends after 10 us,
    # far from settled at nanoamperes, and in the trim sweeps at fast it gave DAC currents up to
    # 80% off. Lengthened to 2 ms it took the trim sweeps past 15 minutes.
    fallbacks = text.count(FALLBACK_NOTE)
    if fallbacks:
        raise LawError(f"{fallbacks} points fell back to a transient operating point, see {where}")


def read_grid_sweep(path, names, log_grid):
    """One sweep file's columns, checked to hold every point of the log grid, temperature outermost."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"missing {path}")
    try:
        sweep = measure.read_wrdata(path, ["v-sweep", *names])
    except ValueError as error:
        raise LawError(str(error)) from None
    if sweep["v-sweep"].size != log_grid.size or not np.allclose(sweep["v-sweep"], log_grid, atol=1e-6):
        raise LawError(f"{path} holds {sweep['v-sweep'].size} points, not the {log_grid.size} of the grid")
    if "ip" in sweep and np.any(sweep["ip"] <= 0):
        raise LawError(f"{path}: the diode units carry no current")
    return sweep


def read_sweeps(folder):
    """Samples of every sweep file as flat arrays: temp_c, ip, i_trim, vref, v_itrim, pg_pin."""
    folder = Path(folder)
    columns = {name: [] for name in ("temp_c", "ip", "i_trim", "vref", "v_itrim", "pg_pin")}
    step = IP_SPAN / (IP_POINTS - 1)
    log_grid = np.tile(np.arange(IP_POINTS) * step, TEMPS_C.size)
    temps = np.repeat(TEMPS_C, IP_POINTS)
    for index, ratio in enumerate(TRIM_RATIOS):
        sweep = read_grid_sweep(folder / f"sweep_{index:02d}.dat", ["v(vref)", "v(itrim)", "ip", "i(vpg)"], log_grid)
        columns["temp_c"].append(temps)
        columns["ip"].append(sweep["ip"])
        columns["i_trim"].append(ratio * IP_LOW_A * np.exp(log_grid))
        columns["vref"].append(sweep["v(vref)"])
        columns["v_itrim"].append(sweep["v(itrim)"])
        columns["pg_pin"].append(sweep["i(vpg)"])
    data = {name: np.concatenate(values) for name, values in columns.items()}

    # Output resistance from the loaded sweeps
    resistance = {"temp_c": [], "ip": [], "i_trim": [], "r_out": []}
    size = log_grid.size
    for index in LOAD_RATIOS:
        path = folder / f"load_{index:02d}.dat"
        loaded = read_grid_sweep(path, ["v(vref)"], log_grid)
        unloaded = slice(index * size, (index + 1) * size)
        drop = data["vref"][unloaded] - loaded["v(vref)"]
        load = LOAD_FRACTION * IP_LOW_A * np.exp(log_grid)
        if np.any(drop <= 0):
            raise LawError(f"{path}: VREF does not fall under load at every point")
        resistance["temp_c"].append(temps)
        resistance["ip"].append(data["ip"][unloaded])
        resistance["i_trim"].append(data["i_trim"][unloaded])
        resistance["r_out"].append(drop / load)
    data.update({f"load_{name}": np.concatenate(values) for name, values in resistance.items()})
    return data


def prepare(folder, header, netlist, patterns):
    """The run folder, emptied of old sweeps, and the checked header and netlist paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for name in (header, netlist):
        if not name.is_file():
            raise LawError(f"missing {name}")
    for pattern in patterns:
        for old in folder.glob(pattern):
            old.unlink()
    return folder, header, netlist


def simulate(folder, header, netlist, vdd):
    """Stack samples over IP, the trim ratio and temperature, as flat numpy arrays."""
    folder, header, netlist = prepare(folder, header, netlist, ("sweep_*.dat", "load_*.dat"))

    # Sweep IP and temperature at each trim ratio
    start = time.monotonic()
    print(f"law_stack: sweeping {IP_POINTS} currents, {TRIM_RATIOS.size} trim ratios and "
          f"{TEMPS_C.size} temperatures", flush=True)
    (folder / DECK).write_text(deck_text(header, netlist, float(vdd)))
    run_deck(folder, DECK, LOG)
    data = read_sweeps(folder)
    print(f"law_stack: {data['vref'].size} points in {time.monotonic() - start:.1f} s", flush=True)
    return data


@dataclass
class StackLaw:
    """VREF = V0(T) + UT(T) * (diode terms in x + ratio terms in u and x), each coefficient a polynomial in T."""
    offset: np.ndarray
    diode: np.ndarray
    ratio: np.ndarray
    residual: float
    resistance: np.ndarray = None
    resistance_residual: float = 0.0

    def vref(self, ip, i_trim, temp_c):
        """VREF in volts for IP and I_trim in amperes at temp_c."""
        ip = np.asarray(ip, dtype=float)
        if np.any(ip <= 0):
            raise ValueError("IP must be positive")
        x = np.log(ip / REFERENCE_IP_A)
        u = np.log1p(np.asarray(i_trim, dtype=float) / (ITRIM_BRANCH_IP * ip))
        powers = temp_powers(temp_c)

        # Gate-source sum against ln IP
        diode = sum(np.dot(coefficients, powers) * x ** i
                    for (i, _), coefficients in zip(DIODE_TERMS, self.diode))

        # ITRIM branch ratio
        ratio = sum(np.dot(coefficients, powers) * x ** i * u ** j
                    for (i, j), coefficients in zip(RATIO_TERMS, self.ratio))
        return np.dot(self.offset, powers) + thermal_voltage(temp_c) * (diode + ratio)


    def output_resistance(self, ip, i_trim, temp_c):
        """dVREF/dI drawn from VREF, in ohms: about n UT over IP, from M7 and the stack below it."""
        return np.exp(resistance_columns(ip, i_trim, temp_c) @ self.resistance)


def resistance_columns(ip, i_trim, temp_c):
    x = np.log(np.asarray(ip, dtype=float) / REFERENCE_IP_A)
    u = np.log1p(np.asarray(i_trim, dtype=float) / (ITRIM_BRANCH_IP * np.asarray(ip, dtype=float)))
    tau = (np.asarray(temp_c, dtype=float) - REFERENCE_C) / TEMP_SCALE_C
    x, u, tau = np.broadcast_arrays(x, u, tau)
    return np.stack([np.ones_like(x), x, x ** 2, tau, tau ** 2, x * tau, u, u * x], axis=-1)


def temp_powers(temp_c):
    tau = (np.asarray(temp_c, dtype=float) - REFERENCE_C) / TEMP_SCALE_C
    return np.array([tau ** k for k in range(TEMP_ORDER + 1)])


def design_matrix(ip, i_trim, temp_c):
    x = np.log(ip / REFERENCE_IP_A)
    u = np.log1p(i_trim / (ITRIM_BRANCH_IP * ip))
    powers = temp_powers(temp_c)
    thermal = thermal_voltage(temp_c)
    columns = list(powers)
    for i, j in DIODE_TERMS + RATIO_TERMS:
        columns.extend(thermal * x ** i * u ** j * power for power in powers)
    return np.array(columns).T


def check_data(data, names):
    """The named arrays of data, finite and of one length."""
    missing = [name for name in names if name not in data]
    if missing:
        raise LawError(f"the data has no {', '.join(missing)}")
    arrays = {name: np.asarray(data[name], dtype=float) for name in names}
    sizes = {array.size for array in arrays.values()}
    if len(sizes) != 1 or any(array.ndim != 1 for array in arrays.values()):
        raise LawError("the data arrays differ in shape")
    if not all(np.all(np.isfinite(array)) for array in arrays.values()):
        raise LawError("the data holds NaN or inf")
    return arrays


def fit(data):
    """Least-squares stack law over every sample, with its worst error in volts."""
    arrays = check_data(data, DATA_NAMES)
    if np.any(arrays["ip"] <= 0) or np.any(arrays["i_trim"] < 0):
        raise LawError("IP must be positive and I_trim not negative")
    matrix = design_matrix(arrays["ip"], arrays["i_trim"], arrays["temp_c"])
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise LawError(f"{matrix.shape[0]} samples are too few for {matrix.shape[1]} coefficients")
    solution, *_ = np.linalg.lstsq(matrix, arrays["vref"], rcond=None)

    # Split the coefficients into the offset and the two groups of terms
    width = TEMP_ORDER + 1
    blocks = solution.reshape(-1, width)
    law = StackLaw(offset=blocks[0], diode=blocks[1:1 + len(DIODE_TERMS)],
                   ratio=blocks[1 + len(DIODE_TERMS):], residual=0.0)
    law.residual = float(np.max(np.abs(law.vref(arrays["ip"], arrays["i_trim"], arrays["temp_c"])
                                       - arrays["vref"])))

    # Output resistance, where the data carry the loaded sweeps
    if "load_r_out" in data:
        load = check_data({name: data[f"load_{name}"] for name in ("temp_c", "ip", "i_trim", "r_out")},
                          ("temp_c", "ip", "i_trim", "r_out"))
        if np.any(load["r_out"] <= 0):
            raise LawError("the output resistance is not positive at every point")
        columns = resistance_columns(load["ip"], load["i_trim"], load["temp_c"])
        law.resistance = np.linalg.lstsq(columns, np.log(load["r_out"]), rcond=None)[0]
        law.resistance_residual = float(np.max(np.abs(
            law.output_resistance(load["ip"], load["i_trim"], load["temp_c"]) / load["r_out"] - 1.0)))
    return law
