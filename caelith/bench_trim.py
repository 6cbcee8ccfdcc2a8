"""Caelith trim search bench"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from caelith import measure, ngspice, trim

ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = ROOT / "caelith" / "trim_constants.json"
CODES = range(16)
# Sweep the codes in Gray order, so that each code starts from a neighbour one bit away
SWEEP_ORDER = tuple(code ^ (code >> 1) for code in CODES)
BOX_TEMPS = np.arange(0.0, 70.1, 5.0)
SWEEP_POINTS = 31
BALANCE_LIMIT_V = measure.BALANCE_LIMIT_MV * 1e-3
# Tighter tolerances than the defaults for the sweeps, with which VREF depends on
# the sweep's path by up to 0.5 mV (15 ppm/C over the box). vntol below 1e-6 stops
# Newton at single points. rshunt (1e15 ohm on every node) removes the singular
# matrices that floating gate nodes give at some points. It must stay that high: with
# 1e12 ohm the shunts put about a picoampere on every node, and at tt VREF came out
# 1.7 mV low and the best code two codes high.
TOLERANCES = "reltol=1e-5 abstol=1e-14 vntol=1e-6"
# A point where Newton fails goes straight to a transient of 2 ms from the last state,
# which the core settles in. Gmin and source stepping are left out of the sweeps: they
# took minutes a point and landed on a branch about 2 mV off, which made the TC against
# code ragged. A sweep that stops short, or leaves the operating point, is taken again
# with the stepping back in (in 1 C steps without it, the sweep at slow and code 0 stopped
# at 7 C instead of 2.5 C).
STEPPING_OFF = "gminsteps=0 srcsteps=0"
STEPPING_ON = "gminsteps=1 srcsteps=1"
OPTRAN = "optran 1 0 0 1u 2m 0"
# The retry leaves error lines of the failed sweep in the log; each code's sweep is
# checked for its points instead.
RECOVERED = ("transient op failed", "operating point could not be simulated", "simulation(s) aborted")
# KLU converges at more points than Sparse here
SOLVER = "klu"
RUN_TIMEOUT_S = 1800


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def write_spiceinit(folder, pdk_root):
    try:
        text = ngspice.spiceinit_text(Path(pdk_root))
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    (folder / ".spiceinit").write_text(text)


WALK_RAW = "walk.raw"
POWERUP_RAW = "powerup.raw"
# a start-up with the supply applied at once settles in 0.3 ms at every corner
POWERUP_S = 1e-3
# nodes that the seeds leave alone: driven by sources, or set by the code
UNSEEDED = ("supply", "vdd", "trim0", "trim1", "trim2", "trim3")
TRIM_NODES = "xdut.xtrim."
# Inner nodes of the pin inverters' NMOS strings float while their pin is low. Seeded from another
# code's state they left Newton with a singular matrix at ss once the trim was extracted, so the
# code sets them.
INVERTER_CHAIN = re.compile(r"^xdut\.xtrim\.t[0-3]s[1-7]$")


def circuit_text(header, netlist, solver, seeds):
    """The testbench netlist; seeds maps each seeded node to its starting value."""
    if seeds is None:
        # The walk starts from the fixed seeds of the AC testbenches, with GB one VSG below A
        # and the start-up latch released (D high, Y low). Without these three, the walk's first
        # point failed in 13 of 30 mismatch samples at tt.
        seed_text = (f".include {ROOT}/benches/seed.spice\n.nodeset v(xdut.ng)={{seed_ng}}\n"
                     ".nodeset v(xdut.xbmc.gb)={seed_pg-0.3} v(xdut.xstartup.d)={vdd} v(xdut.xstartup.y)=0")
    else:
        seed_text = "\n".join(f".param seed_{k}={value:.9g}\n.nodeset v({node})={{seed_{k}}}"
                              for k, (node, value) in enumerate(seeds.items()))
    return f"""* Caelith trim search
.include {header}
.include {netlist}
.include {ROOT}/circuits/caelith.spice
.include {ROOT}/circuits/caelith_wires.spice
.include {ROOT}/benches/fixture.spice
.option itl2=500 rshunt=1e15 {solver}

.param code=0

Vsupply supply 0 {{vdd}}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={{code}} vdd={{vdd}}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xwires 0 xdut.pg xdut.ng xdut.b xdut.itrim vref caelith_wires
Xload vref vdd 0 caelith_load
{seed_text}
"""


def write_powerup(folder, header, netlist, solver):
    # Start code 0 from the zero state and write the settled state, to seed the walk
    # The fixed seeds of the AC testbenches are typical values. At ss some mismatch samples failed
    # Newton from them, and the transient fallback, which starts with the latch released, let
    # the core decay to its slow state. A real start-up finds the operating point at every corner.
    # Ramp the supply in 10 us as the start-up testbench does; a step through 10 ohm stopped the
    # integrator with a time step too small at ss.
    circuit = circuit_text(header, netlist, solver, {}).replace("Vsupply supply 0 {vdd}",
                                                               "Vsupply supply 0 PWL(0 0 10u {vdd})")
    deck = circuit + f"""
.control
option method=gear
tran 1u {POWERUP_S} {POWERUP_S - 10e-6:.9g} 0.25u
set filetype=ascii
write {POWERUP_RAW}
.endc
.end
"""
    path = folder / "powerup.sp"
    path.write_text(deck)
    return path


def write_walk(folder, header, netlist, solver, seeds=None):
    # Walk code 0 from 27 C to 77 C and write every node, to seed the sweeps
    deck = circuit_text(header, netlist, solver, seeds) + f"""
.control
{OPTRAN}
dc temp 27 77 5
set filetype=ascii
write {WALK_RAW}
.endc
.end
"""
    path = folder / "walk.sp"
    path.write_text(deck)
    return path


def walk_from_powerup(folder, header, netlist, solver):
    """Seeds from a start-up transient, then from the walk to 77 C; returns the walk's seeds."""
    simulate(folder, write_powerup(folder, header, netlist, solver), log_name="powerup.log")
    start = read_walk(folder / POWERUP_RAW)
    simulate(folder, write_walk(folder, header, netlist, solver, start), log_name="walk.log")
    return read_walk(folder / WALK_RAW)


def read_walk(path):
    """Every circuit node and its value at the walk's last point, from an ASCII raw file."""
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = [float(field) for line in lines[values_at:] for field in line.split()[-1:]]
    if points < 1 or len(numbers) != points * count:
        raise BenchError(f"{path} holds {len(numbers)} values, not {points} points of {count}")
    last = numbers[-count:]
    seeds = {}
    for name, value in zip(names, last):
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node in UNSEEDED or node.startswith("n.") or node.startswith("xpins.") or INVERTER_CHAIN.match(node):
            continue
        seeds[node] = value
    for node in ("vref", "xdut.pg", "xdut.b", "xdut.ng"):
        if node not in seeds:
            raise BenchError(f"{path} has no node {node}")
    return seeds


def seed_lines(seeds, code, vdd, index):
    # Seed every node from one point of the last sweep, and the trim pins' inverted lines from the code
    lines = []
    for k, node in enumerate(seeds):
        line = node[len(TRIM_NODES):] if node.startswith(TRIM_NODES) else ""
        if line in ("t0b", "t1b", "t2b", "t3b"):
            lines.append(f"alterparam seed_{k} = " + ("0" if (code >> int(line[1])) & 1 else f"{vdd}"))
        else:
            lines.append(f"let seed_value = v({node})[{index}]")
            lines.append(f"alterparam seed_{k} = $&seed_value")
    return lines


def write_deck(folder, header, netlist, vdd, solver, seeds, codes=SWEEP_ORDER, name="trim.sp"):
    # Sweep every code from 75 C down to 0 C, each seeded at every node from the
    # last sweep's 75 C point, one bit away, because Newton fails from a partial
    # guess. The 75 C point is dropped, so every point of the box is a
    # continuation point, reached downward like the others.
    steps = []
    for code in codes:
        if code != codes[0]:
            steps.extend(seed_lines(seeds, code, vdd, index="0"))
        steps.extend(["destroy all", f"alterparam code = {code}", "reset",
                      f"option {TOLERANCES} {STEPPING_OFF}", "dc temp 75 0 -2.5",
                      "let balance = v(xdut.b) - v(xdut.pg)",
                      f"let sweep_short = length(v(vref)) lt {SWEEP_POINTS}",
                      f"let sweep_left = vecmax(abs(balance)) gt {BALANCE_LIMIT_V}",
                      "if sweep_short + sweep_left gt 0",
                      f"echo trim: code {code} stopped short or left the operating point, sweeping again with gmin and source stepping",
                      f"option {STEPPING_ON}",
                      "dc temp 75 0 -2.5",
                      "let balance = v(xdut.b) - v(xdut.pg)",
                      "end",
                      f"wrdata sweep_{code:02d}.dat v(vref) balance"])
    deck = circuit_text(header, netlist, solver, seeds) + f"""
.control
{OPTRAN}
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    path = folder / name
    path.write_text(deck)
    return path


def simulate(folder, deck, log_name="trim.log"):
    """Run the deck, failing on a time-out, a non-zero exit or an error line."""
    log_path = folder / log_name
    for old in folder.glob("sweep_*.dat"):
        old.unlink()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        start = time.monotonic()
        while process.poll() is None:
            time.sleep(0.5)
            if time.monotonic() - start > RUN_TIMEOUT_S:
                process.kill()
                process.wait()
                raise BenchError(f"ngspice ran past {RUN_TIMEOUT_S} s, see {log_path}")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log_path}")
    check_log(log_path.read_text(errors="replace"), log_path, recovered=log_name not in ("walk.log", "powerup.log"))


def check_log(text, where, recovered=False):
    """Fail on any ngspice error line; batch mode exits 0 after a failed analysis."""
    # A transient operating point that stops with a time step too small leaves the seed
    # walk empty, and the sweeps would then start from the fixed guess.
    errors = [line.strip() for line in text.splitlines() if ngspice.ERROR_LINE.search(line)
              and not (recovered and any(sign in line.lower() for sign in RECOVERED))]
    if errors:
        raise BenchError(f"ngspice reported {errors[0]!r}, see {where}")


def fallback_count(log_path):
    return log_path.read_text(errors="replace").count("Transient op started")


def read_sweep(folder, code):
    sweep = measure.read_wrdata(folder / f"sweep_{code:02d}.dat", ["temp-sweep", "v(vref)", "balance"])
    if sweep["temp-sweep"].size == 0 or abs(sweep["temp-sweep"][0] - 75.0) > 1e-6:
        raise BenchError(f"code {code}: the sweep does not start at 75 C")
    worst = float(np.max(abs(sweep["balance"])))
    if worst > BALANCE_LIMIT_V:
        raise BenchError(f"code {code}: B and A differ by {worst * 1e3:.2f} mV, the sweep left the operating point")
    # Keep the 5 C points below 75 C
    temps = sweep["temp-sweep"]
    keep = (temps < 72.5) & (abs(temps / 5.0 - np.round(temps / 5.0)) < 1e-6)
    sweep = {name: values[keep] for name, values in sweep.items()}
    temps = sweep["temp-sweep"][::-1]
    if temps.size != BOX_TEMPS.size or not np.allclose(temps, BOX_TEMPS):
        raise BenchError(f"code {code}: the sweep does not cover 0 to 70 C in 5 C steps")
    return temps, sweep["v(vref)"][::-1]


def box_balance(folder, code):
    """Largest |B - A| of one code's sweep from 0 to 70 C, every point taken."""
    sweep = measure.read_wrdata(folder / f"sweep_{code:02d}.dat", ["temp-sweep", "balance"])
    box = sweep["temp-sweep"] <= BOX_TEMPS[-1] + 1e-6
    return float(np.max(abs(sweep["balance"][box])))


def code_tc(temps, vref, code):
    # Take VREF at 27 C from a cubic through 20 to 35 C, which is within a few microvolts of the
    # simulated value, rather than run a second sweep for one temperature.
    near = (temps >= 20.0) & (temps <= 35.0)
    vref27 = float(np.polyval(np.polyfit(temps[near], vref[near], 3), 27.0))
    if not measure.VREF_WINDOW_MV[0] <= vref27 * 1e3 <= measure.VREF_WINDOW_MV[1]:
        raise BenchError(f"code {code}: VREF at 27 C is {vref27 * 1e3:.1f} mV, not an operating point")
    return measure.box_tc_ppm(temps, vref, vref27_v=vref27), vref27


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        pdk_root = environment("PDK_ROOT")
        constants = trim.load_constants(CONSTANTS)

        # Simulate the 16 codes in one run, so a mismatch sample stays the same
        print("trim: simulating 16 codes from 0 to 70 C", flush=True)
        write_spiceinit(folder, pdk_root)
        vdd = float(environment("SIGNOFF_VDD"))
        seeds = walk_from_powerup(folder, header, netlist, SOLVER)
        simulate(folder, write_deck(folder, header, netlist, vdd, SOLVER, seeds))

        # Box TC of each code
        # A failed code fails the run, but every code that worked is reported as a note,
        # without '=', so that a corner that fails still shows its figures.
        tcs, vref27, balances, failures = [], [], [], []
        for code in CODES:
            try:
                temps, vref = read_sweep(folder, code)
                tc, v27 = code_tc(temps, vref, code)
                balance = box_balance(folder, code)
            except BenchError as error:
                failures.append(error)
                tcs.append(None)
                vref27.append(None)
                balances.append(None)
                continue
            tcs.append(tc)
            vref27.append(v27)
            balances.append(balance)
        if failures:
            for code in CODES:
                if tcs[code] is not None:
                    print(f"trim: code {code}: TC {tcs[code]:.1f} ppm/C, VREF at 27 C "
                          f"{vref27[code] * 1e3:.2f} mV", flush=True)
            raise BenchError("; ".join(str(error) for error in failures))

        # Trim procedure on the tester's reading at code 8
        figures = trim.trim_figures(tcs, vref27[8] * 1e3, constants)
        figures["best_code_fine"] = trim.best_code_continuous(tcs)
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: error: {error}".replace("=", "-"), file=sys.stderr)
        return 1

    for name in ("tc_ppm", "tc_pass", "regret_ppm", "code", "tc_untrimmed_ppm", "vref27_mv",
                 "largest_step_ppm", "best_code", "best_code_fine"):
        print(f"{name} = {figures[name]:.6g}")

    # Count the points that came from the transient operating point: settled states rather
    # than Newton solutions
    print(f"transient_op_points = {fallback_count(folder / 'walk.log') + fallback_count(folder / 'trim.log')}")

    # Print B against A over 0 to 70 C, each code and the worst of all
    print(f"balance_worst_mv = {max(balances) * 1e3:.6g}")
    for code in CODES:
        print(f"tc_code{code:02d}_ppm = {tcs[code]:.6g}")
        print(f"vref27_code{code:02d}_mv = {vref27[code] * 1e3:.6g}")
        print(f"balance_code{code:02d}_mv = {balances[code] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
