# Antenna check with the PDK's KLayout deck
import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

RUN_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
TIMEOUT = 600

# Rules that the deck reports even when they pass. A report without one of them comes from a
# run that stopped early and is not taken as clean.
EXPECTED_RULES = ["Ant.a", "Ant.c", "Ant.b_Metal1", "Ant.b_TopMetal2", "Ant.d_Via1", "Ant.d_TopVia2",
                  "Ant.e_Metal1", "Ant.f_Via1", "Ant.g", "Ant.h", "Ant.i"]


class Unrunnable(Exception):
    pass


def top_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise Unrunnable(f"cannot read {path}: {error}")
    if name:
        if not layout.has_cell(name):
            raise Unrunnable(f"no cell {name} in {path}")
        return name
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unrunnable(f"{path} has {len(tops)} top cells, name one")
    return tops[0].name


def read_report(path, cell):
    if not path.is_file():
        raise Unrunnable(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Unrunnable(f"cannot parse {path}: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise Unrunnable(f"{path} is not a KLayout report database")
    reported = (root.findtext("top-cell") or "").strip()
    if reported != cell:
        raise Unrunnable(f"{path} reports on cell '{reported}', not {cell}")

    # Check that every rule ran
    rules = {(category.findtext("name") or "").strip() for category in root.iterfind("categories/category")}
    missing = [rule for rule in EXPECTED_RULES if rule not in rules]
    if missing:
        raise Unrunnable(f"{path} lacks rules {', '.join(missing)}")

    # Count the items of each rule and the gates they mark. The database quotes the category
    # names of items, and a gate over the bar on Metal1 is listed again for every metal above.
    counts = {}
    gates = set()
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
        shapes = [value.text for value in item.iterfind("values/value") if (value.text or "").startswith("polygon")]
        gates.add((item.findtext("cell"), tuple(shapes)))
    return counts, len(gates)


def check(gds, cell, folder):
    if not gds.is_file():
        raise Unrunnable(f"no GDS {gds}")
    cell = top_cell(gds, cell)
    run_folder = folder / gds.stem
    shutil.rmtree(run_folder, ignore_errors=True)
    run_folder.mkdir(parents=True)
    report = run_folder / f"{gds.stem}_{cell}_antenna.lyrdb"

    # Run the deck on one thread. The deck takes its thread count from --density_thr, which
    # defaults to every core, and --mp alone leaves that as it is.
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(RUN_DRC), f"--path={gds.resolve()}", f"--topcell={cell}", "--antenna_only",
               "--mp=1", "--density_thr=1", f"--run_dir={run_folder.resolve()}"]
    log = run_folder / "run_drc.log"
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Unrunnable(f"deck did not finish in {TIMEOUT} s, see {log}")
    except OSError as error:
        raise Unrunnable(f"cannot start the deck: {error}")
    seconds = time.monotonic() - start

    # Trust the report, not the exit code, for the count. The runner exits 1 on violations too,
    # so any other code means it failed.
    if result.returncode not in (0, 1):
        raise Unrunnable(f"deck exited with {result.returncode}, see {log}")
    counts, gates = read_report(report, cell)
    if result.returncode == 1 and not counts:
        raise Unrunnable(f"deck exited with 1 and reported no violation, see {log}")
    return cell, counts, gates, seconds, report


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the PDK's antenna deck on GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/antenna"), help="run folder (default build/antenna)")
    parser.add_argument("--top", help="top cell, for a GDS with more than one")
    options = parser.parse_args(arguments)

    failed = False
    for gds in options.gds:
        try:
            cell, counts, gates, seconds, report = check(gds, options.top, options.out)
        except Unrunnable as error:
            print(f"antenna {gds}: FAIL, {error}", flush=True)
            failed = True
            continue
        total = sum(counts.values())
        print(f"antenna {cell}: {total} violations ({seconds:.1f} s)", flush=True)
        if total:
            for rule in sorted(counts):
                print(f"  {rule}: {counts[rule]}")
            print(f"  places marked: {gates}, report {report}")
            failed = True

    print(f"antenna: {'FAIL' if failed else 'PASS'}, {len(options.gds)} files")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
