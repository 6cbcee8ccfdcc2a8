# Model testbench: block laws against the whole circuit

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


def circuit_vref(folder, header, netlist, vdd):
    """VREF of the transistor circuit at CODES and TEMPS, from seeded sweeps as in the trim testbench."""
    bench_trim.simulate(folder, bench_trim.write_walk(folder, header, netlist, SOLVER), log_name="walk.log")
    seeds = bench_trim.read_walk(folder / bench_trim.WALK_RAW)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
