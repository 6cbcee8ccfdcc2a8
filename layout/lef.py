# LEF abstract from Magic
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
TIMEOUT = 300

SCRIPT = """gds readonly true
gds read {gds}
load {cell}
lef write {cell}.lef -hide
quit -noprompt
"""


class Unrunnable(Exception):
    pass


def block(text, start, end):
    match = re.search(rf"^\s*{start}\s*$(.*?)^\s*{end}\s*$", text, re.MULTILINE | re.DOTALL)
    return match.group(1) if match else None


def read_lef(path, cell):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Unrunnable(f"cannot read {path}: {error}")
    macro = block(text, rf"MACRO {re.escape(cell)}", rf"END {re.escape(cell)}")
    if macro is None:
        raise Unrunnable(f"{path} has no MACRO {cell}")

    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro, re.MULTILINE)
    if not size or float(size.group(1)) <= 0 or float(size.group(2)) <= 0:
        raise Unrunnable(f"MACRO {cell} in {path} has no size")

    # Require a shape on every pin
    pins = re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro, re.MULTILINE | re.DOTALL)
    if not pins:
        raise Unrunnable(f"MACRO {cell} in {path} has no pins")
    bare = [name for name, body in pins if not re.search(r"^\s*(RECT|POLYGON)\b", body, re.MULTILINE)]
    if bare:
        raise Unrunnable(f"pins without a shape in {path}: {', '.join(bare)}")

    obstruction = block(macro, "OBS", "END")
    if obstruction is None or not re.search(r"^\s*RECT\b", obstruction, re.MULTILINE):
        raise Unrunnable(f"MACRO {cell} in {path} has no OBS shapes")
    return float(size.group(1)), float(size.group(2)), [name for name, _ in pins]


def check_cell(gds, cell):
    if not gds.is_file():
        raise Unrunnable(f"no GDS {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise Unrunnable(f"cannot read {gds}: {error}")
    if not layout.has_cell(cell):
        raise Unrunnable(f"no cell {cell} in {gds}")


def write_lef(gds, cell, folder):
    # Check the cell first. Magic's load makes an empty cell of a name it does not know, and
    # writes a LEF of it after a GDS that it could not read.
    check_cell(gds, cell)
    if not MAGICRC.is_file():
        raise Unrunnable(f"no magicrc {MAGICRC}")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.lef"
    target.unlink(missing_ok=True)

    # Run Magic in a scratch folder, where it leaves its own files
    with tempfile.TemporaryDirectory(prefix="lef_") as scratch:
        scratch = Path(scratch)
        script = scratch / "lef.tcl"
        script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell))
        log = folder / f"{cell}.lef.log"
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]

        # Close standard input so that a script that stops before quit cannot leave Magic
        # waiting at its prompt
        try:
            with open(log, "w") as stream:
                result = subprocess.run(command, cwd=scratch, stdin=subprocess.DEVNULL, stdout=stream,
                                        stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise Unrunnable(f"Magic did not finish in {TIMEOUT} s, see {log}")
        except OSError as error:
            raise Unrunnable(f"cannot start Magic: {error}")
        if result.returncode != 0:
            raise Unrunnable(f"Magic exited with {result.returncode}, see {log}")
        written = scratch / f"{cell}.lef"
        if not written.is_file():
            raise Unrunnable(f"Magic wrote no {cell}.lef, see {log}")
        width, height, pins = read_lef(written, cell)
        shutil.copyfile(written, target)
    return target, width, height, pins


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a cell's LEF abstract with Magic.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)

    try:
        target, width, height, pins = write_lef(options.gds, options.cell, options.folder)
    except Unrunnable as error:
        print(f"lef {options.cell}: FAIL, {error}")
        return 1
    print(f"lef {options.cell}: {width:.3f} x {height:.3f} um, {len(pins)} pins, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
