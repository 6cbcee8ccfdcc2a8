# Model testbench: block laws against the whole circuit

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from caelith import bench_trim, law_core, law_stack, law_trim, model as model_module, offsets, trim
from caelith.bench_trim import BenchError, environment
from caelith.model import Model, ModelError

CODES = (0, 8, 15)
TEMPS = (0.0, 27.0, 70.0)
SOLVER = "klu"
MODEL_FILE = "model.json"
# Mismatch samples of the model drawn by the testbench, from numpy's generator. They share no
# draw with the samples that signoff gives ngspice.
MISMATCH_SAMPLES = 100
MISMATCH_SEED = 1
REGRET_MAX_PPM = 20.0
# Samples of the slope and reading spread at code 8, from a seed of their own
BUDGET_SAMPLES = 1000
BUDGET_SEED = 2
BUDGET_CODE = 8


def circuit_vref(folder, header, netlist, vdd):
    """VREF of the transistor circuit at CODES and TEMPS, from seeded sweeps as in the trim testbench."""
    seeds = bench_trim.walk_from_powerup(folder, header, netlist, SOLVER)
    deck = bench_trim.write_deck(folder, header, netlist, vdd, SOLVER, seeds, codes=CODES, name="circuit.sp")
    bench_trim.simulate(folder, deck, log_name="circuit.log")

    vref = {}
    for code in CODES:
        temps, values = bench_trim.read_sweep(folder, code)
        near = (temps >= 20.0) & (temps <= 35.0)
        for temp in TEMPS:
            if temp == 27.0:
                vref[code, temp] = float(np.polyval(np.polyfit(temps[near], values[near], 3), 27.0))
            else:
                vref[code, temp] = float(values[np.argmin(abs(temps - temp))])
    return vref


def budget_lines(found):
    """The mismatch budget as a text block, in the order given.

    No line holds an equals sign, since signoff reads every 'name = number' line as a figure.
    """
    slope_rss = math.sqrt(sum(share.slope_uvk ** 2 for share in found))
    reading_rss = math.sqrt(sum(share.reading_mv ** 2 for share in found))
    width = max([len("group")] + [len(share.group) for share in found])
    lines = [f"model: mismatch budget at code {BUDGET_CODE}, each term alone at one sigma",
             f"  {'block':<7}{'group':<{width}}  {'parameter':<10}{'sigma':>10}{'slope uV/K':>12}"
             f"{'reading mV':>12}{'slope var %':>13}"]
    for share in found:
        part = 100.0 * share.slope_uvk ** 2 / slope_rss ** 2 if slope_rss > 0 else 0.0
        lines.append(f"  {share.block:<7}{share.group:<{width}}  {share.parameter:<10}{share.sigma:10.3g}"
                     f"{share.slope_uvk:+12.4f}{share.reading_mv:+12.4f}{part:13.1f}")
    lines.append(f"  {'root sum of squares':<{width + 29}}{slope_rss:12.4f}{reading_rss:12.4f}")
    return lines


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        bench_trim.write_spiceinit(folder, environment("PDK_ROOT"))

        # Fit the three block laws
        laws = {}
        for name, module in (("core", law_core), ("trim", law_trim), ("stack", law_stack)):
            print(f"model: simulating and fitting the {name} law", flush=True)
            block = folder / name
            block.mkdir(exist_ok=True)
            bench_trim.write_spiceinit(block, environment("PDK_ROOT"))
            data = module.simulate(block, header, netlist, vdd)
            if name == "core":
                core_data = data
            laws[name] = module.fit(data)
        model = Model(laws["core"], laws["trim"], laws["stack"])

        # Take the mismatch sensitivities of each block about the nominal reference
        print("model: simulating the mismatch of each block", flush=True)
        model.offsets = {
            "core": law_core.simulate_offsets(folder / "core_offsets", header, netlist, vdd,
                                              model.vref(8, 27.0), core_data),
            "trim": law_trim.simulate_offsets(folder / "trim", header, netlist, vdd),
            "stack": law_stack.simulate_offsets(folder / "stack", header, netlist, vdd)}
        model_module.save_model(model, folder / MODEL_FILE, {"header": header, "netlist": netlist})

        # Trim the model's own mismatch samples
        print(f"model: trimming {MISMATCH_SAMPLES} mismatch samples of the model", flush=True)
        tcs, readings = model_module.code_tcs(model, model_module.draw(model, MISMATCH_SAMPLES, MISMATCH_SEED))
        spread = model_module.trim_outcome(tcs, readings, trim.load_constants(bench_trim.CONSTANTS))

        # Share each mismatch term of the slope and reading spread
        print(f"model: mismatch budget from {BUDGET_SAMPLES} samples of the model", flush=True)
        budget = model_module.shares(model, BUDGET_CODE)
        slopes, budget_readings = model_module.slope_and_reading(
            model, BUDGET_CODE, model_module.draw(model, BUDGET_SAMPLES, BUDGET_SEED))

        # Simulate the whole circuit
        print("model: simulating the circuit at codes 0, 8 and 15", flush=True)
        circuit = circuit_vref(folder, header, netlist, vdd)

        # Compare
        errors = {}
        for code in CODES:
            for temp in TEMPS:
                errors[code, temp] = model.vref(code, temp) - circuit[code, temp]
                print(f"model: code {code}, {temp:g} C: circuit {circuit[code, temp] * 1e3:.2f} mV, "
                      f"model {(circuit[code, temp] + errors[code, temp]) * 1e3:.2f} mV", flush=True)
        gain = model.loop_gain(8, 27.0)
    except (BenchError, ModelError, law_core.LawError, law_stack.LawError, offsets.OffsetError, ValueError,
            OSError, subprocess.TimeoutExpired) as error:
        print(f"model: error: {error}".replace("=", "-"), file=sys.stderr)
        return 1

    print(f"error_mv = {max(abs(value) for value in errors.values()) * 1e3:.6g}")
    for code in CODES:
        worst = max(abs(errors[code, temp]) for temp in TEMPS)
        print(f"error_code{code:02d}_mv = {worst * 1e3:.6g}")
    # Trim law at IP of the solved reference, code 8 and 27 C
    ip = laws["core"].ip(model.vref(8, 27.0), 27.0)
    print(f"itrim_ratio_code08 = {laws['trim'].ratio(8, 27.0, ip):.6g}")
    print(f"itrim_ratio_code15 = {laws['trim'].ratio(15, 27.0, ip):.6g}")
    print(f"loop_gain = {gain:.6g}")
    for name in ("core", "trim", "stack"):
        print(f"residual_{name} = {laws[name].residual:.6g}")

    # The model's mismatch samples under the trim procedure
    print(f"mismatch_best_code_sigma = {np.std(spread['best_code_fine']):.6g}")
    print(f"mismatch_vref27_sigma_mv = {np.std(readings):.6g}")
    print(f"mismatch_regret_misses = {int(np.count_nonzero(spread['regret_ppm'] > REGRET_MAX_PPM))}")
    print(f"mismatch_regret_max_ppm = {np.max(spread['regret_ppm']):.6g}")
    print(f"mismatch_tc_max_ppm = {np.max(spread['tc_ppm']):.6g}")

    # Mismatch budget of the slope and the reading at code 8
    for line in budget_lines(budget):
        print(line)
    print(f"slope_sigma_uvk = {np.std(slopes):.6g}")
    print(f"reading_sigma_mv = {np.std(budget_readings):.6g}")
    print(f"reading_slope_correlation = {np.corrcoef(budget_readings, slopes)[0, 1]:.6g}")
    print(f"slope_sigma_rss_uvk = {math.sqrt(sum(share.slope_uvk ** 2 for share in budget)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
