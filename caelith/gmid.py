# gm/ID tables for sg13_lv devices

import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff")
TEMPS_C = (0.0, 27.0, 70.0)
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 2.0
DIFFUSION_UM = 0.34

VGS_STOP_V = 1.0
VGS_STEP_V = 0.005
VDS_V = 0.6
VDS_STEP_V = 0.01
PMOS_RAIL_V = 1.2

MAX_JOBS = 3
RUN_TIMEOUT_S = 120
TABLE_NAME = "gmid.csv"
SUMMARY_NAME = "summary.txt"

COLUMNS = (
    "device", "process", "temp_c", "w_um", "l_um", "vgs_v", "id_a",
    "id_per_square_a", "gm_s", "gm_over_id", "gds_s", "gm_over_gds",
)
NUMERIC_COLUMNS = COLUMNS[2:]

SUMMARY_L_UM = 2.0
SUMMARY_CURRENTS_A = (10e-9, 30e-9, 100e-9, 170e-9, 300e-9)

# Reference figures on W/L = 2/2 at |VDS| = 0.6 V: (device, process, temp_c,
# quantity, id per square or None, value, tolerance). Leakage is in nA per
# square at VGS = 0, the rest are gate voltages in mV.
REFERENCES = (
    ("sg13_lv_nmos", "tt", 27.0, "vgs_mv", 30e-9, 136.0, 3.0),
    ("sg13_lv_nmos", "ss", 0.0, "vgs_mv", 30e-9, 206.0, 3.0),
    ("sg13_lv_nmos", "ff", 70.0, "vgs_mv", 30e-9, 49.0, 3.0),
    ("sg13_lv_nmos", "tt", 27.0, "vgs_mv", 300e-9, 217.0, 3.0),
    ("sg13_lv_nmos", "ss", 0.0, "vgs_mv", 300e-9, 280.0, 3.0),
    ("sg13_lv_nmos", "ff", 70.0, "vgs_mv", 300e-9, 142.0, 3.0),
    ("sg13_lv_pmos", "tt", 27.0, "vgs_mv", 10e-9, 266.0, 3.0),
    ("sg13_lv_pmos", "ss", 0.0, "vgs_mv", 10e-9, 337.0, 3.0),
    ("sg13_lv_pmos", "ff", 70.0, "vgs_mv", 10e-9, 173.0, 3.0),
    ("sg13_lv_nmos", "tt", 27.0, "leak_na", None, 0.42, 0.01),
    ("sg13_lv_nmos", "ss", 0.0, "leak_na", None, 0.02, 0.005),
    ("sg13_lv_nmos", "ff", 70.0, "leak_na", None, 7.8, 0.1),
)


class GmidError(RuntimeError):
    pass


# Sweep grid

def vgs_grid():
    count = int(round(VGS_STOP_V / VGS_STEP_V)) + 1
    return np.linspace(0.0, VGS_STOP_V, count)


def vds_points():
    return (VDS_V - VDS_STEP_V, VDS_V, VDS_V + VDS_STEP_V)


# Deck writing

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise GmidError(f"no ihp-sg13g2 kit under {root}")
    return Path(root)


def spiceinit_text(root):
    osdi_dir = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi_dir / name
        if not path.is_file():
            raise GmidError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def device_line(index, device, l_um, gate, rail):
    w = WIDTH_UM
    area = w * DIFFUSION_UM
    perimeter = 2.0 * (w + DIFFUSION_UM)
    return (
        f"X{index} d{index} {gate} {rail} {rail} {device} w={w:g}u l={l_um:g}u "
        f"as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u"
    )


def deck_text(root, device, process, temp_c):
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    lines = [
        f"* gm/ID sweep {device} {process} {temp_c:g} C",
        f".lib {models} mos_{process}",
        f".temp {temp_c:g}",
    ]

    # bias the NMOS from ground, the PMOS from the rail
    if device.endswith("nmos"):
        rail = "0"
        lines += ["vgs g 0 0", f"vds dn 0 {VDS_V:g}"]
        sense = "vs{i} dn d{i} 0"
    else:
        rail = "rail"
        lines += [f"vdd rail 0 {PMOS_RAIL_V:g}", "vgs rail g 0", f"vds rail dn {VDS_V:g}"]
        sense = "vs{i} d{i} dn 0"

    # add one sensed device per length
    for index, l_um in enumerate(LENGTHS_UM, start=1):
        lines.append(sense.format(i=index))
        lines.append(device_line(index, device, l_um, "g", rail))

    # sweep the gate at each drain voltage
    probes = " ".join(f"i(vs{index})" for index in range(1, len(LENGTHS_UM) + 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for index, vds in enumerate(vds_points()):
        lines.append(f"alter vds dc={vds:.6g}")
        lines.append(f"dc vgs 0 {VGS_STOP_V:g} {VGS_STEP_V:g}")
        lines.append(f"wrdata sweep{index}.dat {probes}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Simulation

ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation interrupted|no simulations run", re.I)


def read_sweep(path):
    if not path.is_file():
        raise GmidError(f"ngspice wrote no {path.name} in {path.parent}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    expected = ["v-sweep"] + [f"i(vs{index})" for index in range(1, len(LENGTHS_UM) + 1)]
    if header != expected:
        raise GmidError(f"{path}: unexpected header {header}")
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise GmidError(f"{path}: unreadable number ({error})") from None
    grid = vgs_grid()
    if data.shape != (len(grid), len(expected)):
        raise GmidError(f"{path}: got shape {data.shape}, expected {(len(grid), len(expected))}")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: non-finite values")
    if np.max(np.abs(data[:, 0] - grid)) > 1e-9:
        raise GmidError(f"{path}: sweep points off the {VGS_STEP_V * 1e3:g} mV grid")
    return data[:, 1:]


def simulate(root, rundir, device, process, temp_c):
    # write the deck and spiceinit
    rundir.mkdir(parents=True, exist_ok=True)
    for stale in rundir.glob("sweep*.dat"):
        stale.unlink()
    (rundir / ".spiceinit").write_text(spiceinit_text(root))
    (rundir / "deck.cir").write_text(deck_text(root, device, process, temp_c))

    # run ngspice in the run folder so it picks up the local spiceinit
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.cir"], cwd=rundir, capture_output=True, text=True,
            timeout=RUN_TIMEOUT_S,
        )
    except FileNotFoundError:
        raise GmidError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"{rundir}: ngspice timed out after {RUN_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (rundir / "ngspice.log").write_text(log)

    # fail on a non-zero exit or any error line in the log
    if result.returncode != 0:
        raise GmidError(f"{rundir}: ngspice exited with {result.returncode}, see ngspice.log")
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise GmidError(f"{rundir}: ngspice reported: {errors[0].strip()}")

    return [read_sweep(rundir / f"sweep{index}.dat") for index in range(len(vds_points()))]


def build_rows(device, process, temp_c, sweeps):
    low, mid, high = sweeps
    vgs = vgs_grid()
    rows = []
    for column, l_um in enumerate(LENGTHS_UM):
        current = mid[:, column]
        if np.any(current <= 0.0):
            raise GmidError(f"{device} {process} {temp_c:g} C L={l_um:g}: non-positive drain current")

        # differentiate against VGS and VDS
        gm = np.gradient(current, vgs, edge_order=2)
        gds = (high[:, column] - low[:, column]) / (2.0 * VDS_STEP_V)
        per_square = current * l_um / WIDTH_UM
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = np.where(gds > 0.0, gm / gds, np.nan)
        for k in range(len(vgs)):
            rows.append((
                device, process, f"{temp_c:g}", f"{WIDTH_UM:g}", f"{l_um:g}", f"{vgs[k]:.4f}",
                f"{current[k]:.6e}", f"{per_square[k]:.6e}", f"{gm[k]:.6e}",
                f"{gm[k] / current[k]:.6e}", f"{gds[k]:.6e}", f"{gain[k]:.6e}",
            ))
    return rows


def generate(outdir):
    root = pdk_root()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    jobs = [(d, p, t) for d in DEVICES for p in PROCESSES for t in TEMPS_C]
    print(f"gmid: {len(jobs)} runs, {MAX_JOBS} at a time, into {outdir}", flush=True)

    # run the corners in parallel
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {}
        for device, process, temp_c in jobs:
            rundir = outdir / "runs" / f"{device}_{process}_{temp_c:g}c"
            futures[pool.submit(simulate, root, rundir, device, process, temp_c)] = (
                device, process, temp_c)
        for future in concurrent.futures.as_completed(futures):
            device, process, temp_c = futures[future]
            results[(device, process, temp_c)] = future.result()
            print(f"gmid: {device} {process} {temp_c:g} C done", flush=True)

    # write the long table
    table_path = outdir / TABLE_NAME
    with open(table_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for job in jobs:
            writer.writerows(build_rows(*job, results[job]))
    print(f"gmid: wrote {table_path}", flush=True)

    # reload the table so the summary and check see what was written
    table = load(table_path)
    expected = len(DEVICES) * len(PROCESSES) * len(TEMPS_C) * len(LENGTHS_UM)
    if len(table) != expected:
        raise GmidError(f"{table_path}: {len(table)} curves, expected {expected}")

    # write the summary
    summary_path = outdir / SUMMARY_NAME
    summary_path.write_text(summary_text(table))
    print(f"gmid: wrote {summary_path}", flush=True)
    return table


# Table loading

def normal_key(device, process, temp_c, l_um):
    return (device, process, round(float(temp_c), 6), round(float(l_um), 6))


def load(path):
    path = Path(path)
    if path.is_dir():
        path = path / TABLE_NAME
    if not path.is_file():
        raise GmidError(f"no gm/ID table at {path}")

    # parse rows into per-curve columns
    grouped = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(h.strip() for h in header) != COLUMNS:
            raise GmidError(f"{path}: header is not {','.join(COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            if len(row) != len(COLUMNS):
                raise GmidError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
            try:
                values = [float(x) for x in row[2:]]
            except ValueError:
                raise GmidError(f"{path}:{number}: unreadable number") from None
            key = normal_key(row[0].strip(), row[1].strip(), values[0], values[2])
            grouped.setdefault(key, []).append(values)
    if not grouped:
        raise GmidError(f"{path}: table is empty")

    # check every curve before handing it out
    table = {}
    for key, values in grouped.items():
        data = np.array(values)
        curve = {name: data[:, k] for k, name in enumerate(NUMERIC_COLUMNS)}
        check_curve(path, key, curve)
        table[key] = curve
    return table


def check_curve(path, key, curve):
    label = f"{path}: {key[0]} {key[1]} {key[2]:g} C L={key[3]:g} um"
    if len(curve["vgs_v"]) < 2:
        raise GmidError(f"{label}: fewer than two points")
    for name in ("w_um", "vgs_v", "id_a", "id_per_square_a", "gm_s", "gm_over_id", "gds_s"):
        if not np.all(np.isfinite(curve[name])):
            raise GmidError(f"{label}: non-finite {name}")
    if np.any(np.diff(curve["vgs_v"]) <= 0.0):
        raise GmidError(f"{label}: vgs_v is not strictly increasing")
    if np.any(curve["id_per_square_a"] <= 0.0) or np.any(np.diff(curve["id_per_square_a"]) <= 0.0):
        raise GmidError(f"{label}: id_per_square_a is not positive and strictly increasing")
    squares = curve["l_um"] / curve["w_um"]
    if np.max(np.abs(curve["id_a"] * squares / curve["id_per_square_a"] - 1.0)) > 1e-4:
        raise GmidError(f"{label}: id_per_square_a does not match id_a*L/W")


# Lookup

def curve_of(table, device, process, temp_c, l_um):
    key = normal_key(device, process, temp_c, l_um)
    if key not in table:
        raise GmidError(f"no curve for {device} {process} {temp_c:g} C L={l_um:g} um")
    return table[key]


def value_at(table, device, process, temp_c, l_um, id_per_square, column):
    curve = curve_of(table, device, process, temp_c, l_um)
    currents = curve["id_per_square_a"]
    if not currents[0] <= id_per_square <= currents[-1]:
        raise GmidError(
            f"{id_per_square:.3e} A per square is outside the swept range "
            f"{currents[0]:.3e}..{currents[-1]:.3e} A for {device} {process} {temp_c:g} C L={l_um:g} um"
        )
    return float(np.interp(math.log(id_per_square), np.log(currents), curve[column]))


def vgs_at(table, device, process, temp_c, l_um, id_per_square):
    return value_at(table, device, process, temp_c, l_um, id_per_square, "vgs_v")


def gm_over_id_at(table, device, process, temp_c, l_um, id_per_square):
    return value_at(table, device, process, temp_c, l_um, id_per_square, "gm_over_id")


def leakage_per_square(table, device, process, temp_c, l_um):
    curve = curve_of(table, device, process, temp_c, l_um)
    if abs(curve["vgs_v"][0]) > 1e-9:
        raise GmidError(f"curve for {device} {process} {temp_c:g} C does not start at VGS = 0")
    return float(curve["id_per_square_a"][0])


# Reports

def summary_text(table):
    lines = [
        f"gm/ID summary, W/L = {WIDTH_UM:g}/{SUMMARY_L_UM:g} um, |VDS| = {VDS_V:g} V, source and bulk at the rail",
        "Each cell: VGS in mV (VSG for the PMOS) / gm/ID in 1/V at the given drain current per square.",
        "Leakage: NMOS drain current per square at VGS = 0.",
        "",
    ]
    heads = "".join(f"{f'{c * 1e9:g} nA/sq':>15}" for c in SUMMARY_CURRENTS_A)
    lines.append(f"{'device':<14}{'proc':<6}{'temp':>6}{heads}{'leakage':>14}")
    for device in DEVICES:
        for process in PROCESSES:
            for temp_c in TEMPS_C:
                cells = ""
                for current in SUMMARY_CURRENTS_A:
                    vgs = vgs_at(table, device, process, temp_c, SUMMARY_L_UM, current)
                    gmid = gm_over_id_at(table, device, process, temp_c, SUMMARY_L_UM, current)
                    cells += f"{f'{vgs * 1e3:.1f} / {gmid:.1f}':>15}"
                leak = ""
                if device.endswith("nmos"):
                    leak = f"{leakage_per_square(table, device, process, temp_c, SUMMARY_L_UM) * 1e9:.3g} nA"
                lines.append(f"{device:<14}{process:<6}{f'{temp_c:g} C':>6}{cells}{leak:>14}")
    return "\n".join(lines) + "\n"


def reference_check(table):
    print("gmid: reference check at W/L = 2/2, |VDS| = 0.6 V", flush=True)
    print(f"  {'device':<14}{'proc':<6}{'temp':>6}  {'quantity':<20}{'known':>9}{'table':>10}{'diff':>9}", flush=True)
    failures = 0
    for device, process, temp_c, quantity, current, known, tolerance in REFERENCES:
        if quantity == "vgs_mv":
            value = vgs_at(table, device, process, temp_c, 2.0, current) * 1e3
            what = f"V{'GS' if device.endswith('nmos') else 'SG'} mV @ {current * 1e9:g} nA/sq"
        else:
            value = leakage_per_square(table, device, process, temp_c, 2.0) * 1e9
            what = "nA/sq @ VGS = 0"
        status = "ok" if abs(value - known) <= tolerance else "FAIL"
        failures += status != "ok"
        print(
            f"  {device:<14}{process:<6}{f'{temp_c:g} C':>6}  {what:<20}{known:>9g}{value:>10.3f}"
            f"{value - known:>+9.3f}  {status}",
            flush=True,
        )
    if failures:
        raise GmidError(f"{failures} reference figures out of tolerance")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m caelith.gmid OUTDIR", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        table = generate(argv[1])
        reference_check(table)
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    print(f"gmid: done in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
