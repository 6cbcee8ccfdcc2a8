# Trim calibration on the model

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from caelith import model as model_module
from caelith import trim

CONSTANTS = Path(__file__).resolve().parent / "trim_constants.json"
GENERATOR = "caelith/calibrate.py"
SAMPLES = 1000
# numpy seed of each corner's draws, the corner's index added. The model's draws share nothing
# with the seeds that signoff gives ngspice, the 30 counted samples among them.
SEED = 7000
REGRET_MAX_PPM = 20.0
BIN_PPM = 2.0


class CalibrationError(RuntimeError):
    pass


def corner_name(path):
    # signoff writes each corner's run into spec/model/CORNER
    return Path(path).parent.name


def corner_points(path, samples, seed):
    """Box TCs and readings of the nominal model and its mismatch samples at one corner."""
    model = model_module.load_model(path)
    if model.offsets is None:
        raise CalibrationError(f"{path} carries no mismatch sensitivities")
    draws = model_module.draw(model, samples, seed)
    for name in draws:
        draws[name] = np.vstack([np.zeros((1, draws[name].shape[1])), draws[name]])
    return model_module.code_tcs(model, draws)


def histogram(regret):
    edges = np.arange(0.0, max(float(np.max(regret)), 0.0) + BIN_PPM, BIN_PPM)
    counts, _ = np.histogram(regret, bins=np.append(edges, edges[-1] + BIN_PPM))
    return counts


def report(name, tcs, readings, constants):
    """Lines on one corner's spread under the procedure, the nominal model first."""
    outcome = model_module.trim_outcome(tcs, readings, constants)
    regret, best = outcome["regret_ppm"][1:], outcome["best_code_fine"][1:]
    codes = np.bincount(outcome["code"][1:].astype(int), minlength=trim.CODES)
    return [f"{name}: nominal model: reading {readings[0]:.2f} mV, best code {outcome['best_code_fine'][0]:.2f}, "
            f"code {outcome['code'][0]}, TC {outcome['tc_ppm'][0]:.1f} ppm/C, regret {outcome['regret_ppm'][0]:.1f} ppm/C",
            f"{name}: {regret.size} samples: reading σ {np.std(readings[1:]):.2f} mV, best code mean "
            f"{np.mean(best):.2f}, σ {np.std(best):.2f}, range {np.min(best):.2f} to {np.max(best):.2f}, "
            f"correlation with the reading {np.corrcoef(readings[1:], best)[0, 1]:.3f}",
            f"{name}: regret mean {np.mean(regret):.1f}, largest {np.max(regret):.1f} ppm/C, "
            f"{np.count_nonzero(regret > REGRET_MAX_PPM)} over {REGRET_MAX_PPM:g} ppm/C; "
            f"TC largest {np.max(outcome['tc_ppm'][1:]):.1f} ppm/C",
            f"{name}: regret histogram, {BIN_PPM:g} ppm/C bins from 0: "
            + " ".join(str(count) for count in histogram(regret)),
            f"{name}: codes chosen, 0 to 15: " + " ".join(str(count) for count in codes)]


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m caelith.calibrate MODEL_JSON...", file=sys.stderr)
        return 2
    paths = [Path(path) for path in argv[1:]]
    try:
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise CalibrationError(f"missing {', '.join(missing)}; did every corner of the model testbench run?")

        # Box TCs of every corner, a process each
        print(f"calibrate: {SAMPLES} mismatch samples of the model at each of "
              f"{', '.join(corner_name(path) for path in paths)}", flush=True)
        with ProcessPoolExecutor(max_workers=len(paths)) as pool:
            results = list(pool.map(corner_points, paths, [SAMPLES] * len(paths),
                                    [SEED + index for index in range(len(paths))]))

        # Fit the procedure to the best code of every sample
        readings = np.concatenate([reading for _, reading in results])
        codes = np.concatenate([[trim.best_code_continuous(row) for row in tcs] for tcs, _ in results])
        constants = trim.calibrate(readings, codes)
        trim.save_constants(constants, CONSTANTS, {"generator": GENERATOR, "points": list(zip(readings, codes))})
    except (CalibrationError, model_module.ModelError, OSError, ValueError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1

    print(f"calibrate: offset {constants.offset:.3f}, slope {constants.slope:.4f} per mV, "
          f"centre {constants.center_mv:.2f} mV from {readings.size} points; wrote {CONSTANTS}")
    for path, (tcs, reading) in zip(paths, results):
        for line in report(corner_name(path), tcs, reading, constants):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
