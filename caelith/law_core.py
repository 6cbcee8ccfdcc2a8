"""Caelith core law IP(VG, T)"""

import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from caelith import bench_trim, measure, ngspice, offsets

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "law_core.sp"
DATA_FILE = "law_core.dat"
COLUMNS = ("temps", "v(vg)", "ip", "ip_feed", "balance", "v(vref)", "v(xdut.pg)", "v(xdut.ng)",
           "pg_gate", "vg_gate", "startup_a")
NAMES = ("temp", "vg", "ip", "ip_feed", "balance", "vref_stack", "pg", "ng", "pg_gate", "vg_gate", "startup_a")

# What the sampled grid must cover
TEMP_RANGE_C = (0.0, 70.0)
TEMP_STEP_C = 5.0
VG_RANGE_V = (0.37, 0.50)
VG_STEP_MAX_V = 0.005

# Checks on every point
# B is held to A by the amplifier, so a point with B more than 2 mV off A has left the operating
# point. VG feeds only MR's gates, so a current of 1 nA or more from it marks a point that is not
# a settled DC solution.
# The start-up draws under 1 pA from A in the state of the trim testbench (0.96 pA at fast), and
# its push string leaks from A into NG in the second state, so 10 pA marks a point that left it.
BALANCE_LIMIT_V = 2e-3
VG_CURRENT_LIMIT_A = 1e-9
STARTUP_CURRENT_LIMIT_A = 10e-12

# Solver settings
# rshunt stays at 1e15 ohm, because a picoampere on A, B or NG moves VREF by millivolts. The walk
# keeps the header's tolerances and every fallback, as benches/seed.control does; the sweep sets its own.
OPTIONS = "rshunt=1e15 klu"
OPTRAN = "optran 1 1 1 1u 2m 0"
CONTROL = ".control"
WALK_RAW = "walk.raw"
# nodes tied to a source or to another node by an ammeter, left unseeded
FIXED_NODES = ("vg", "xdut.vddb", "xdut.vdds", "xdut.pgb", "xdut.pgs", "xdut.pgu")

# Grid of the mismatch runs about the reference's VG at the corner: VREF moves by under 1 mV
# with temperature and by 25 mV over the codes
OFFSET_VG_SPAN_V = (-0.015, 0.0, 0.015)
OFFSET_TEMPS_C = (0.0, 70.0, 17.5)
OFFSET_CELLS = (("caelith_bmc", "xdut.xbmc"), ("caelith_ea", "xdut.xea"))

# Normalization of the fit's variables
VG_CENTRE_V = 0.435
VG_HALF_SPAN_V = 0.075
TEMP_CENTRE_C = 35.0
TEMP_HALF_SPAN_C = 35.0
KELVIN = 273.15


class LawError(RuntimeError):
    pass


def circuit_text(header, netlist, vdd):
    """Corner header, cells and fixture, then the circuit of benches/law_core.sp without its control."""
    body = DECK.read_text()
    if CONTROL not in body:
        raise LawError(f"{DECK} has no control section")
    return f"""* Caelith core law
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {ROOT}/circuits/caelith_wires.spice
.include {ROOT}/benches/fixture.spice
.option {OPTIONS}
.param vdd={float(vdd):.6g}
{body[:body.index(CONTROL)]}"""


def walk_text(header, netlist, vdd, vg=None):
    # Walk from 27 C to 0 C at the first VG from the fixed seeds, and write every node
    start = "" if vg is None else f"alter vvg dc = {vg:.9g}"
    return circuit_text(header, netlist, vdd) + f"""
.include {ROOT}/benches/seed.spice
.nodeset v(xdut.ng)={{seed_ng}}
.nodeset v(xdut.xbmc.gb)={{seed_pg-0.3}} v(xdut.xstartup.d)={{vdd}} v(xdut.xstartup.y)=0
.control
{OPTRAN}
{start}
dc temp 27 0 -3
set filetype=ascii
write {WALK_RAW}
.endc
.end
"""


def sweep_text(header, netlist, vdd, seeds):
    """The sweep deck, every node seeded from the walk's last point."""
    seed_text = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in seeds.items())
    body = DECK.read_text()
    return circuit_text(header, netlist, vdd) + seed_text + "\n\n" + body[body.index(CONTROL):]


def walk_seeds(path):
    try:
        seeds = bench_trim.read_walk(path)
    except (bench_trim.BenchError, OSError) as error:
        raise LawError(str(error)) from None
    return {node: value for node, value in seeds.items() if node not in FIXED_NODES}


def read_data(path):
    """The sampled grid from the deck's data file, as arrays over temperature and VG."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"missing data file {path}")
    try:
        table = measure.read_wrdata(path, COLUMNS)
    except ValueError as error:
        raise LawError(str(error)) from None
    table = dict(zip(NAMES, (table[column] for column in COLUMNS)))

    # Shape the rows by temperature
    temps = np.unique(np.round(table["temp"], 6))
    if temps.size < 2:
        raise LawError(f"{path} holds fewer than two temperatures")
    points = table["temp"].size // temps.size
    if points * temps.size != table["temp"].size or points < 2:
        raise LawError(f"{path}: {table['temp'].size} points do not fill {temps.size} rows")
    grid = {name: values.reshape(temps.size, points) for name, values in table.items()}
    vg = grid["vg"][0]
    if not np.allclose(grid["vg"], vg, atol=1e-9, rtol=0) or not np.allclose(grid["temp"], temps[:, None]):
        raise LawError(f"{path} is not a grid of VG by temperature")
    check_coverage(temps, vg, path)

    data = {"temp": temps, "vg": vg}
    data.update({name: grid[name] for name in NAMES[2:]})
    check_points(data, path)
    return data


def check_coverage(temps, vg, where):
    steps = np.diff(temps)
    if temps[0] > TEMP_RANGE_C[0] + 1e-6 or temps[-1] < TEMP_RANGE_C[1] - 1e-6 or np.any(steps > TEMP_STEP_C + 1e-6):
        raise LawError(f"{where}: temperatures {temps[0]:g} to {temps[-1]:g} C do not cover "
                       f"{TEMP_RANGE_C[0]:g} to {TEMP_RANGE_C[1]:g} C every {TEMP_STEP_C:g} C")
    steps = np.diff(vg)
    if vg[0] > VG_RANGE_V[0] + 1e-9 or vg[-1] < VG_RANGE_V[1] - 1e-9 or np.any(steps <= 0) or np.any(steps > VG_STEP_MAX_V + 1e-9):
        raise LawError(f"{where}: VG {vg[0] * 1e3:.1f} to {vg[-1] * 1e3:.1f} mV does not cover "
                       f"{VG_RANGE_V[0] * 1e3:.0f} to {VG_RANGE_V[1] * 1e3:.0f} mV in steps of "
                       f"{VG_STEP_MAX_V * 1e3:g} mV or less")


def check_points(data, where):
    # Fail on any point off the operating point, not a DC solution, or out of order
    worst = float(np.max(np.abs(data["balance"])))
    if worst > BALANCE_LIMIT_V:
        raise LawError(f"{where}: B and A differ by up to {worst * 1e3:.2f} mV, a point left the operating point")
    worst = float(np.max(np.abs(data["vg_gate"])))
    if worst > VG_CURRENT_LIMIT_A:
        raise LawError(f"{where}: VG draws up to {worst * 1e9:.2f} nA, a point is not a settled DC solution")
    worst = float(np.max(np.abs(data["startup_a"])))
    if worst > STARTUP_CURRENT_LIMIT_A:
        raise LawError(f"{where}: the start-up draws up to {worst * 1e12:.1f} pA from A, a point left the operating point")
    if np.any(data["ip"] <= 0):
        raise LawError(f"{where}: IP is zero or negative at some points")
    if np.any(np.diff(data["ip"], axis=1) <= 0):
        raise LawError(f"{where}: IP does not rise with VG at every temperature")


def run(folder, name, text, root):
    try:
        log = ngspice.run_ngspice(folder, name, text, root)
    except ngspice.NgspiceError as error:
        raise LawError(str(error)) from None
    (folder / "ngspice.log").rename(folder / name.replace(".sp", ".log"))
    return log


def simulate(folder, header, netlist, vdd):
    """Run the core law testbench at one corner and return its grid."""
    folder = Path(folder)
    for path in (Path(header), Path(netlist), DECK):
        if not path.is_file():
            raise LawError(f"missing {path}")
    for name in (WALK_RAW, DATA_FILE):
        (folder / name).unlink(missing_ok=True)
    root = ngspice.pdk_root()

    # Walk to the first point, then sweep from its every node
    print("law_core: walking the operating point to 0 C", flush=True)
    run(folder, "walk.sp", walk_text(header, netlist, vdd), root)
    seeds = walk_seeds(folder / WALK_RAW)
    print("law_core: sweeping VG and temperature", flush=True)
    log = run(folder, "law_core.sp", sweep_text(header, netlist, vdd, seeds), root)
    if "law_core:" not in log:
        raise LawError(f"{folder}: the sweep's control section did not finish, see law_core.log")
    data = read_data(folder / DATA_FILE)

    # Count the points that came from the transient fallback
    data["transient_points"] = log.count("Transient op started")
    print(f"law_core: {data['ip'].size} points, {data['transient_points']} from the transient fallback", flush=True)
    return data


def offsets_text(header, netlist, vdd, seeds, runs, vgs):
    """The mismatch deck: the nominal grid, then the grid again with each group's parameter moved."""
    seed_text = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in seeds.items())
    low, high, step = OFFSET_TEMPS_C
    vg_step = vgs[1] - vgs[0]
    setup = ["option itl2=500 reltol=1e-5 vntol=1e-6 gminsteps=0 srcsteps=0",
             "save i(v.xdut.vstackvdd) i(v.xdut.vstackpg) i(v.xdut.vstartup)"]

    def run_lines(tag):
        return [f"dc vvg {vgs[0]:.9g} {vgs[-1] + vg_step / 10:.9g} {vg_step:.9g} temp {low:g} {high + step / 10:g} {step:g}",
                "let ip_feed = (i(v.xdut.vstackvdd) - i(v.xdut.vstackpg))/2.3",
                "let startup_a = i(v.xdut.vstartup)",
                f"wrdata offset_{tag}.dat ip_feed startup_a",
                "destroy all"]

    lines = offsets.offset_control(runs, setup, run_lines)
    return circuit_text(header, netlist, vdd) + seed_text + f"""

.control
{OPTRAN}
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
echo "law_core: mismatch runs done"
.endc
.end
"""


def offset_temps():
    low, high, step = OFFSET_TEMPS_C
    return np.arange(low, high + step / 10, step)


def read_offset_run(path):
    """IP and the start-up's current into A of one mismatch run, each of shape (VG points, temperatures)."""
    temps, points = offset_temps(), len(OFFSET_VG_SPAN_V)
    try:
        table = measure.read_wrdata(path, ["ip_feed", "startup_a"])
    except ValueError as error:
        raise LawError(str(error)) from None
    if table["ip_feed"].size != points * temps.size or np.any(table["ip_feed"] <= 0):
        raise LawError(f"{path}: {table['ip_feed'].size} points, not a positive grid of {points} by {temps.size}")
    return [table[name].reshape(temps.size, points).T for name in ("ip_feed", "startup_a")]


def second_state(startup):
    """Points where a run sits in the second DC state, from the start-up's current into A.

    startup holds every run's current, shape (runs, VG points, temperatures). At a few points a
    sweep hops to a second solution in which the start-up draws about 2 pA more from A and IP is
    0.5% lower. Most runs sit in the first state at every point, so the median marks it.
    """
    return np.abs(startup - np.median(startup, axis=0)) > OFFSET_STARTUP_SHIFT_A


def check_offset_state(startup, tags, where):
    """Fail where a mismatch run left the first DC state; startup has one grid of currents a run."""
    bad = second_state(startup)
    if np.any(bad):
        runs = ", ".join(tag for tag, flags in zip(tags, bad) if np.any(flags))
        raise LawError(f"{where}: mismatch runs {runs} sit in the start-up's second DC state at "
                       f"{np.count_nonzero(bad)} points")


def check_offset_nominal(nominal, data, vgs, where):
    """Fail where the nominal mismatch run left the operating point of the law's own sweep."""
    for column, temp in enumerate(offset_temps()):
        row = np.flatnonzero(np.isclose(data["temp"], temp))
        if row.size:
            law = np.interp(vgs, data["vg"], np.log(data["ip_feed"][row[0]]))
            worst = float(np.max(np.abs(np.log(nominal[:, column]) - law)))
            if worst > OFFSET_MATCH:
                raise LawError(f"{where}: the nominal mismatch run differs from the law's sweep by "
                               f"{worst * 100:.3f}% at {temp:g} C")


# The nominal mismatch run and the law's own sweep agree to this share of IP, and the second DC
# state moves the start-up's current into A by more than this
OFFSET_MATCH = 5e-4
OFFSET_STARTUP_SHIFT_A = 0.5e-12


def simulate_offsets(folder, header, netlist, vdd, vg_centre, data):
    """Sensitivities of ln(IP) to every mismatch input of the core, from perturbed runs about vg_centre.

    data is the law's own sweep from simulate(), against which the nominal run is checked.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vgs = float(vg_centre) + np.array(OFFSET_VG_SPAN_V)
    text = Path(netlist).read_text()
    block_groups = {cell: offsets.groups(text, cell) for cell, _ in OFFSET_CELLS}
    runs = [lines for cell, prefix in OFFSET_CELLS for lines in offsets.perturbations(prefix, block_groups[cell])]
    coefficients = offsets.kit_sigmas()
    terms = [term for cell, _ in OFFSET_CELLS for term in offsets.terms(block_groups[cell], coefficients)]

    # Walk to the first point, then run the nominal and perturbed grids from its every node
    for old in folder.glob("offset_*.dat"):
        old.unlink()
    root = ngspice.pdk_root()
    (folder / WALK_RAW).unlink(missing_ok=True)
    run(folder, "walk.sp", walk_text(header, netlist, vdd, vgs[0]), root)
    seeds = walk_seeds(folder / WALK_RAW)
    print(f"law_core: {len(runs)} mismatch runs over {sum(len(g) for g in block_groups.values())} groups", flush=True)
    log = run(folder, "offsets.sp", offsets_text(header, netlist, vdd, seeds, runs, vgs), root)
    if "law_core: mismatch runs done" not in log:
        raise LawError(f"{folder}: the mismatch runs did not finish, see offsets.log")

    # Check that every run stayed in the first DC state, then take the derivatives
    tags = ["nominal"] + offsets.run_tags(len(runs))
    tables = [read_offset_run(folder / f"offset_{tag}.dat") for tag in tags]
    check_offset_state(np.array([table[1] for table in tables]), tags, folder)
    check_offset_nominal(tables[0][0], data, vgs, folder)
    log_ip = [np.log(table[0]) for table in tables]
    return offsets.BlockOffsets(terms, (vgs, offset_temps()), offsets.derivatives(log_ip[0], log_ip[1:]))


# Correction terms: powers of normalized VG and temperature up to degree 4, on top of the triode law
# (whose temperature exponent takes the linear term in temperature)
# Degree 3 left 0.106% at fast, at the corners of the grid (70 C with VG 360 mV).
CORRECTION_TERMS = tuple((i, j) for i in range(5) for j in range(5) if 0 < i + j <= 4 and (i, j) != (0, 1))
# Terms of ln(MR's gate current) in normalized VG and temperature
GATE_TERMS = tuple((i, j) for i in range(3) for j in range(3) if i + j <= 2)

# Search box of the threshold fit: V0 at 35 C and its fall per kelvin
THRESHOLD_RANGE_V = (0.0, 0.34)
THRESHOLD_TC_RANGE_V_PER_K = (-1e-3, 4e-3)
SEARCH_POINTS = 21
SEARCH_ROUNDS = 8
MIN_OVERDRIVE_V = 0.01


@dataclass
class CoreLaw:
    """IP(VG, T) of the core: MR in triode with a small polynomial correction."""
    log_scale: float
    mobility_exponent: float
    threshold_v: float
    threshold_tc_v_per_k: float
    correction: np.ndarray
    residual: float = 0.0
    gate: np.ndarray = field(default_factory=lambda: np.zeros(len(GATE_TERMS)))
    gate_residual: float = 0.0
    vg_range_v: tuple = VG_RANGE_V
    temp_range_c: tuple = TEMP_RANGE_C
    terms: tuple = field(default=CORRECTION_TERMS)

    def threshold(self, temp):
        """MR's effective threshold, falling linearly with temperature."""
        return self.threshold_v - self.threshold_tc_v_per_k * (np.asarray(temp, dtype=float) - TEMP_CENTRE_C)

    def log_ip(self, vg, temp):
        # MR in triode: IP = beta(T) * VDS * (VG - VT(T)), with VDS = n UT ln K from M1 and M2
        # and beta * VDS following a power of absolute temperature
        temp = np.asarray(temp, dtype=float)
        overdrive = np.asarray(vg, dtype=float) - self.threshold(temp)
        if np.any(overdrive <= 0):
            raise ValueError("VG at or below MR's threshold, outside the law")
        kelvin = (temp + KELVIN) / (TEMP_CENTRE_C + KELVIN)
        return (self.log_scale + self.mobility_exponent * np.log(kelvin) + np.log(overdrive)
                + correction_value(self.correction, self.terms, vg, temp))

    def ip(self, vg, temp):
        """IP in amperes: the current of MP1 less its gate currents."""
        return np.exp(self.log_ip(vg, temp))

    def gate_current(self, vg, temp):
        """Current that MR's gates draw from VREF, in amperes: tunnelling, a smooth log law."""
        return np.exp(correction_value(self.gate, GATE_TERMS, vg, temp))

    def gain(self, vg, temp):
        """d ln(IP)/dVG in 1/V, the core's share of the loop gain through MR."""
        overdrive = np.asarray(vg, dtype=float) - self.threshold(temp)
        return 1.0 / overdrive + correction_slope(self.correction, self.terms, vg, temp)


def normalized(vg, temp):
    return ((np.asarray(vg, dtype=float) - VG_CENTRE_V) / VG_HALF_SPAN_V,
            (np.asarray(temp, dtype=float) - TEMP_CENTRE_C) / TEMP_HALF_SPAN_C)


def correction_columns(terms, vg, temp):
    u, t = normalized(vg, temp)
    return np.stack([u ** i * t ** j for i, j in terms], axis=-1)


def correction_value(coefficients, terms, vg, temp):
    return correction_columns(terms, vg, temp) @ np.asarray(coefficients, dtype=float)


def correction_slope(coefficients, terms, vg, temp):
    u, t = normalized(vg, temp)
    columns = np.stack([i * u ** max(i - 1, 0) * t ** j for i, j in terms], axis=-1)
    return columns @ np.asarray(coefficients, dtype=float) / VG_HALF_SPAN_V


def linear_fit(vg, temp, log_ip, threshold_v, threshold_tc):
    """Scale, exponent and correction for a given threshold line, and the RMS error."""
    overdrive = vg - threshold_v + threshold_tc * (temp - TEMP_CENTRE_C)
    if np.any(overdrive <= MIN_OVERDRIVE_V):
        return None, np.inf
    kelvin = (temp + KELVIN) / (TEMP_CENTRE_C + KELVIN)
    matrix = np.column_stack([np.ones_like(vg), np.log(kelvin), correction_columns(CORRECTION_TERMS, vg, temp)])
    target = log_ip - np.log(overdrive)
    coefficients = np.linalg.lstsq(matrix, target, rcond=None)[0]
    return coefficients, float(np.sqrt(np.mean((matrix @ coefficients - target) ** 2)))


def fit(data):
    """Fit the core law to a grid from simulate() or read_data()."""
    try:
        temps = np.asarray(data["temp"], dtype=float)
        vgs = np.asarray(data["vg"], dtype=float)
        ip = np.asarray(data["ip"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LawError(f"the data lack temp, vg or ip: {error}") from None
    if ip.shape != (temps.size, vgs.size) or not np.all(np.isfinite(ip)) or np.any(ip <= 0):
        raise LawError(f"IP of shape {ip.shape} is not a positive grid of {temps.size} by {vgs.size}")
    vg, temp = (grid.ravel() for grid in np.meshgrid(vgs, temps))
    log_ip = np.log(ip.ravel())

    # Search the threshold line on a grid that closes in on the best point
    lows = np.array([THRESHOLD_RANGE_V[0], THRESHOLD_TC_RANGE_V_PER_K[0]])
    highs = np.array([THRESHOLD_RANGE_V[1], THRESHOLD_TC_RANGE_V_PER_K[1]])
    best = (np.inf, None, None)
    for _ in range(SEARCH_ROUNDS):
        for threshold_v in np.linspace(lows[0], highs[0], SEARCH_POINTS):
            for threshold_tc in np.linspace(lows[1], highs[1], SEARCH_POINTS):
                coefficients, error = linear_fit(vg, temp, log_ip, threshold_v, threshold_tc)
                if error < best[0]:
                    best = (error, (threshold_v, threshold_tc), coefficients)
        if best[1] is None:
            raise LawError("no threshold line leaves MR above threshold over the grid")
        spans = (highs - lows) * 2.0 / (SEARCH_POINTS - 1)
        lows, highs = np.array(best[1]) - spans, np.array(best[1]) + spans

    (threshold_v, threshold_tc), coefficients = best[1], best[2]
    law = CoreLaw(log_scale=float(coefficients[0]), mobility_exponent=float(coefficients[1]),
                  threshold_v=float(threshold_v), threshold_tc_v_per_k=float(threshold_tc),
                  correction=np.array(coefficients[2:]), terms=CORRECTION_TERMS,
                  vg_range_v=(float(vgs[0]), float(vgs[-1])), temp_range_c=(float(temps[0]), float(temps[-1])))
    law.residual = float(np.max(np.abs(law.ip(vg, temp) / ip.ravel() - 1.0)))

    # Fit MR's gate current where the data carry it
    if "vg_gate" in data:
        gate = np.asarray(data["vg_gate"], dtype=float).ravel()
        if gate.shape != vg.shape or np.any(gate <= 0):
            raise LawError("MR's gate current is not positive at every point")
        columns = correction_columns(GATE_TERMS, vg, temp)
        law.gate = np.linalg.lstsq(columns, np.log(gate), rcond=None)[0]
        law.gate_residual = float(np.max(np.abs(law.gate_current(vg, temp) / gate - 1.0)))
    return law


def report(data, law):
    """Print the fit and the law's gain at the operating points."""
    print(f"law_core: IP {data['ip'].min() * 1e9:.2f} to {data['ip'].max() * 1e9:.2f} nA, "
          f"worst fit error {law.residual * 100:.4f}%")
    print(f"law_core: MR gate current {data['vg_gate'].min() * 1e12:.1f} to {data['vg_gate'].max() * 1e12:.1f} pA, "
          f"worst fit error {law.gate_residual * 100:.2f}%")
    print(f"law_core: VT(35 C) {law.threshold_v * 1e3:.1f} mV, falling {law.threshold_tc_v_per_k * 1e3:.3f} mV/K, "
          f"temperature exponent {law.mobility_exponent:.3f}")
    for temp in (0.0, 27.0, 70.0):
        gains = ", ".join(f"{law.gain(vg, temp):.2f}" for vg in (0.40, 0.45, 0.50))
        print(f"law_core: d ln(IP)/dVG at {temp:g} C and VG 400, 450, 500 mV: {gains} 1/V")


def main(argv):
    """Simulate and fit at one corner from a header and netlist made by signoff sim."""
    if len(argv) != 5:
        print("usage: python -m caelith.law_core FOLDER HEADER NETLIST VDD", file=sys.stderr)
        return 2
    folder, header, netlist, vdd = argv[1:]
    start = time.monotonic()
    try:
        Path(folder).mkdir(parents=True, exist_ok=True)
        data = simulate(folder, header, netlist, float(vdd))
        print(f"law_core: simulated in {time.monotonic() - start:.1f} s", flush=True)
        law = fit(data)
    except (LawError, ValueError, OSError) as error:
        print(f"law_core: error: {error}", file=sys.stderr)
        return 1
    report(data, law)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
