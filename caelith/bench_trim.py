"""Caelith trim search bench"""

import os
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
BALANCE_LIMIT_V = measure.BALANCE_LIMIT_MV * 1e-3
# Tighter tolerances than the defaults for the sweeps, with which VREF depends on
# the sweep's path by up to 0.5 mV (15 ppm/C over the box). Down and up sweeps
# agree within 12 uV with these. Newton often fails from the fixed seed with them,
# so the walk to 75 C runs with the defaults. rshunt (1 Tohm on every node)
# removes the singular matrices that floating gate nodes give at some points.
TOLERANCES = "reltol=1e-5 abstol=1e-14 vntol=1e-7"
# Where Newton fails, ngspice's own fallback steps gmin and the sources, which takes minutes
# here and can land in the latched state. optran makes it go straight to a transient of
# 2 ms from the last state instead, which the core settles in (start-up is under 0.4 ms),
# and the sweep goes on from there. KLU converges at more points than Sparse; Sparse is
# kept for a sample where KLU meets a singular matrix, and KLU is given up at the first
# sign of one.
OPTRAN = "optran 1 0 0 1u 2m 0"
SOLVERS = ("klu", "sparse")
FALLBACK_SIGNS = ("singular matrix",)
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


SEED_NODES = {"ng": "xdut.ng", "pg": "xdut.pg", "b": "xdut.b", "vref": "vref", "xbmc_s2": "xdut.xbmc.s2", "xbmc_gb": "xdut.xbmc.gb",
              "itrim": "xdut.itrim", "xstack_g4": "xdut.xstack.g4", "xstack_g6": "xdut.xstack.g6",
              "xstack_s5": "xdut.xstack.s5", "xea_tail": "xdut.xea.tail", "xstartup_d": "xdut.xstartup.d",
              "xstartup_y": "xdut.xstartup.y", "xea_d1": "xdut.xea.d1"}


def seed_lines(code, vdd, index):
    # Seed the analogue nodes from one point of the last sweep and the trim gates from the code
    lines = []
    for name, node in SEED_NODES.items():
        lines.append(f"let seed_value = v({node})[{index}]")
        lines.append(f"alterparam seed_{name} = $&seed_value")
    lines.append(f"let seed_value = v(xdut.pg)[{index}]")
    for bit in range(4):
        on = (code >> bit) & 1
        lines.append(f"alterparam seed_xtrim_g{bit} = " + ("$&seed_value" if on else f"{vdd}"))
        lines.append(f"alterparam seed_xtrim_t{bit}b = " + ("0" if on else f"{vdd}"))
    return lines


def write_deck(folder, header, netlist, vdd, solver):
    # Walk code 0 from 27 C to 77 C, then sweep every code from 75 C down to 0 C,
    # each seeded from the last sweep's 75 C point, because Newton fails from a
    # fixed guess at some corners. The 75 C point is dropped, so every point of
    # the box is a continuation point, reached downward like the others.
    steps = ["dc temp 27 77 5"]
    steps.extend(seed_lines(0, vdd, index="length(v(vref))-1"))
    for code in SWEEP_ORDER:
        if code:
            steps.extend(seed_lines(code, vdd, index="0"))
        steps.extend(["destroy all", f"alterparam code = {code}", "reset", f"option {TOLERANCES}", "dc temp 75 0 -2.5",
                      "let balance = v(xdut.b) - v(xdut.pg)",
                      # A 5 C step can fail Newton and fall back to a full operating point
                      # that lands in the latched state; sweep again from the same seed in
                      # 1 C steps, which follows the branch
                      f"if vecmax(abs(balance)) > {BALANCE_LIMIT_V}",
                      f"echo trim: code {code} left the operating point, sweeping again in 1 C steps",
                      "dc temp 75 0 -1",
                      "let balance = v(xdut.b) - v(xdut.pg)",
                      "end",
                      f"wrdata sweep_{code:02d}.dat v(vref) balance"])
    deck = f"""* Caelith trim search
.include {header}
.include {netlist}
.include {ROOT}/circuits/caelith.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/seed.spice
.option itl2=500 rshunt=1e12 {solver}

.param code=0

Vsupply supply 0 {{vdd}}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={{code}} vdd={{vdd}}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xload vref vdd 0 caelith_load
.nodeset v(xdut.ng)={{seed_ng}}

.control
{OPTRAN}
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    path = folder / "trim.sp"
    path.write_text(deck)
    return path


def simulate(folder, deck, give_up_on_fallback):
    """Run the deck; False if it was given up at ngspice's first fallback."""
    log_path = folder / "trim.log"
    for old in folder.glob("sweep_*.dat"):
        old.unlink()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        start = time.monotonic()
        while process.poll() is None:
            time.sleep(0.5)
            if give_up_on_fallback and any(sign in log_path.read_text(errors="replace")
                                           for sign in FALLBACK_SIGNS):
                process.kill()
                process.wait()
                return False
            if time.monotonic() - start > RUN_TIMEOUT_S:
                process.kill()
                process.wait()
                raise BenchError(f"ngspice ran past {RUN_TIMEOUT_S} s, see {log_path}")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log_path}")
    check_log(log_path.read_text(errors="replace"), log_path)
    return True


def check_log(text, where):
    """Fail on any ngspice error line; batch mode exits 0 after a failed analysis."""
    # A transient operating point that stops with a time step too small leaves the seed
    # walk empty, and the sweeps would then start from the fixed guess.
    errors = [line.strip() for line in text.splitlines() if ngspice.ERROR_LINE.search(line)]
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
    # Keep the 5 C points below 75 C; a sweep taken again in 1 C steps has the others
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
        for solver in SOLVERS:
            deck = write_deck(folder, header, netlist, vdd, solver)
            if simulate(folder, deck, give_up_on_fallback=solver != SOLVERS[-1]):
                break
            print(f"trim: Newton failed with {solver}, running again with the next solver", flush=True)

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
    print(f"transient_op_points = {fallback_count(folder / 'trim.log')}")

    # Print B against A over 0 to 70 C, each code and the worst of all
    print(f"balance_worst_mv = {max(balances) * 1e3:.6g}")
    for code in CODES:
        print(f"tc_code{code:02d}_ppm = {tcs[code]:.6g}")
        print(f"vref27_code{code:02d}_mv = {vref27[code] * 1e3:.6g}")
        print(f"balance_code{code:02d}_mv = {balances[code] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
