# Trim calibration

import dataclasses
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from caelith import mismatch
from caelith import model as model_module
from caelith import trim

CONSTANTS = trim.CONSTANTS_FILE
GENERATOR = "caelith/calibrate.py"
SAMPLES = 1000
# numpy seed of each corner's draws, the corner's index added. The model's draws share nothing
# with the seeds that signoff gives ngspice, the 30 counted samples among them.
SEED = 7000
TYPICAL_CORNER = "tt"
HALF_WIDTH_MV = 15.0
REGRET_MAX_PPM = 20.0
BIN_PPM = 2.0
BEST_CODE = re.compile(r"^best_code_fine = (\S+)$")
USAGE = ("usage: python3 -m caelith.calibrate [--centre CODE] MODEL_JSON...\n"
         "       python3 -m caelith.calibrate --centre-from TT_COMMAND_LOG TRIM_RUNS SAMPLES")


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


def fit(names, results, centre_code):
    """Constants from each corner's (box TCs, readings), the nominal model first in each.

    The band is centred on the nominal model's reading at tt. Returns the constants, every
    reading and every best code.
    """
    if TYPICAL_CORNER not in names:
        raise CalibrationError(f"no {TYPICAL_CORNER} corner among {', '.join(names)} to centre the band on")
    typical_mv = float(results[names.index(TYPICAL_CORNER)][1][0])
    readings = np.concatenate([reading for _, reading in results])
    codes = np.concatenate([[trim.best_code_continuous(row) for row in tcs] for tcs, _ in results])
    return trim.calibrate(readings, codes, centre_code, typical_mv, HALF_WIDTH_MV), readings, codes


def histogram(regret):
    edges = np.arange(0.0, max(float(np.max(regret)), 0.0) + BIN_PPM, BIN_PPM)
    counts, _ = np.histogram(regret, bins=np.append(edges, edges[-1] + BIN_PPM))
    return counts


def report(name, tcs, readings, constants):
    """Lines on one corner's spread under the procedure, the nominal model first."""
    outcome = model_module.trim_outcome(tcs, readings, constants)
    regret, best = outcome["regret_ppm"][1:], outcome["best_code_fine"][1:]
    codes = np.bincount(outcome["code"][1:].astype(int), minlength=trim.CODES)
    inside = np.count_nonzero(~trim.outside_band(readings[1:], constants.typical_mv, constants.half_width_mv))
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
            f"{name}: codes chosen, 0 to 15: " + " ".join(str(count) for count in codes),
            f"{name}: {inside} of {regret.size} samples read inside the band"]


def read_best_code(log):
    """best_code_fine of one trim testbench run from its command.log."""
    log = Path(log)
    if not log.is_file():
        raise CalibrationError(f"missing {log}")
    values = [match.group(1) for match in map(BEST_CODE.match, log.read_text(errors="replace").splitlines())
              if match]
    if len(values) != 1:
        raise CalibrationError(f"{log} prints best_code_fine {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise CalibrationError(f"{log}: cannot read best_code_fine = {values[0]}") from None
    return value


def centre_code(typical_best, sample_bests):
    """Centred code: the mean best code of the typical run and the samples, half steps up."""
    values = np.append(float(typical_best), np.asarray(sample_bests, dtype=float))
    if values.size < 2:
        raise CalibrationError("the centred code needs at least one mismatch sample")
    if not np.all(np.isfinite(values)) or np.any((values < 0) | (values > trim.CODE_MAX)):
        raise CalibrationError(f"a best code is not a number from 0 to {trim.CODE_MAX}")
    mean = float(values.mean())
    print(f"calibrate: mean best code {mean:.3f} over the typical run and {values.size - 1} samples", flush=True)
    return int(math.floor(mean + 0.5))


def set_centre(tt_log, runs, expected):
    """Rewrite the constants file with the centred code of the typical run and its mismatch samples."""
    typical = read_best_code(tt_log)
    samples = mismatch.collect(runs, expected)

    # Check that every sample ran; a missing one would move the mean
    failed = [str(sample.seed) for sample in samples if not sample.figures]
    if failed:
        raise CalibrationError(f"samples {', '.join(failed)} failed; the centred code needs every sample")

    bests = [sample.figures["best_code_fine"] for sample in samples]
    code = centre_code(typical, bests)
    constants, source = trim.read_constants(CONSTANTS)
    source["centre_source"] = (f"mean best_code_fine {np.mean([typical] + bests):.3f} of the typical trim run "
                               f"and {len(samples)} mismatch samples, seeds {samples[0].seed} to "
                               f"{samples[-1].seed}, rounded half up")
    trim.save_constants(dataclasses.replace(constants, centre_code=code), CONSTANTS, source)
    print(f"calibrate: centred code {code} (was {constants.centre_code}); wrote {CONSTANTS}")
    return code


def kept_centre():
    """Centred code and its source from the present constants file."""
    try:
        constants, source = trim.read_constants(CONSTANTS)
    except ValueError as error:
        raise CalibrationError(f"cannot keep the centred code ({error}); give --centre CODE") from None
    return constants.centre_code, source["centre_source"]


def calibrate_model(paths, centre=None):
    """Fit the band and the outside line to the model at each corner and write the constants."""
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise CalibrationError(f"missing {', '.join(missing)}; did every corner of the model testbench run?")
    if centre is None:
        centre, centre_source = kept_centre()
    else:
        centre_source = f"set to {centre} on the command line of {GENERATOR}"

    # Box TCs of every corner, a process each
    names = [corner_name(path) for path in paths]
    print(f"calibrate: {SAMPLES} mismatch samples of the model at each of {', '.join(names)}", flush=True)
    with ProcessPoolExecutor(max_workers=len(paths)) as pool:
        results = list(pool.map(corner_points, paths, [SAMPLES] * len(paths),
                                [SEED + index for index in range(len(paths))]))

    # Fit the procedure to the best code of every sample
    constants, readings, codes = fit(names, results, centre)
    trim.save_constants(constants, CONSTANTS, {"generator": GENERATOR, "centre_source": centre_source,
                                               "points": list(zip(readings, codes))})
    chosen = np.count_nonzero(trim.line_points(readings, constants.typical_mv, constants.half_width_mv))
    outside = np.count_nonzero(trim.outside_band(readings, constants.typical_mv, constants.half_width_mv))
    fitted = (f"the {outside} points outside the band" if chosen == outside
              else f"all {readings.size} points, too few outside the band")
    print(f"calibrate: centred code {constants.centre_code} inside {constants.typical_mv - constants.half_width_mv:.2f} "
          f"to {constants.typical_mv + constants.half_width_mv:.2f} mV; outside, offset {constants.offset:.3f} at "
          f"{constants.typical_mv:.2f} mV and slope {constants.slope:.4f} per mV from {fitted}; wrote {CONSTANTS}")
    for name, (tcs, reading) in zip(names, results):
        for line in report(name, tcs, reading, constants):
            print(line)


def main(argv):
    arguments = list(argv[1:])
    try:
        # Centred code from the transistor runs
        if arguments[:1] == ["--centre-from"]:
            if len(arguments) != 4:
                print(USAGE, file=sys.stderr)
                return 2
            set_centre(arguments[1], arguments[2], int(arguments[3]))
            return 0

        # Band and outside line from the model
        centre = None
        if arguments[:1] == ["--centre"]:
            if len(arguments) < 2:
                print(USAGE, file=sys.stderr)
                return 2
            centre = int(arguments[1])
            if not 0 <= centre <= trim.CODE_MAX:
                raise CalibrationError(f"centred code {centre} is not a code from 0 to {trim.CODE_MAX}")
            arguments = arguments[2:]
        if not arguments or arguments[0].startswith("-"):
            print(USAGE, file=sys.stderr)
            return 2
        calibrate_model([Path(path) for path in arguments], centre)
    except (CalibrationError, mismatch.MismatchError, model_module.ModelError, OSError, ValueError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
