# ngspice runs outside signoff

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "caelith.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RUN_TIMEOUT_S = 300

ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation interrupted|no simulations run", re.I)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NgspiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    cap: str


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        raise NgspiceError(f"no ihp-sg13g2 kit under {root}")
    return Path(root)


def spiceinit_text(root):
    osdi_dir = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = osdi_dir / name
        if not path.is_file():
            raise NgspiceError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"missing {path}")
    return path.read_text()


def read_config():
    """Corners, cell files and spice options of the models configuration."""
    try:
        config = tomllib.loads(read_text(CONFIG))
        limits = tomllib.loads(read_text(ROOT / config.get("include", "")))
        corners = {}
        for entry in limits.get("corner", []):
            corners[entry["name"]] = Corner(entry["name"], entry["process"],
                                            float(entry["vdd"]), float(entry["temp"]),
                                            entry.get("cap", "typ"))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise NgspiceError(f"unreadable corners in the configuration: {error}") from None
    library = config.get("library", {})
    cells = library.get("cells", [])
    pattern = library.get("schematic")
    if not cells or not pattern:
        raise NgspiceError(f"{CONFIG}: no [library] cells or schematic")
    options = config.get("spice", {}).get("options", "")
    return corners, [ROOT / pattern.format(cell=cell) for cell in cells], options


def header_lines(root, corner, options):
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOSlv.lib", "cornerCAP.lib"):
        if not (models / name).is_file():
            raise NgspiceError(f"missing model library {models / name}")
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".temp {corner.temp_c:g}",
    ]
    if options:
        lines.append(f".option {options}")
    return lines


def run_ngspice(folder, deck_name, deck_text, root, strict=True):
    """Log of one ngspice batch run in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(root))
    (folder / deck_name).write_text(deck_text)

    # run in the folder so that ngspice reads the local spiceinit
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder}: ngspice timed out after {RUN_TIMEOUT_S} s") from None
    log = result.stdout
    (folder / "ngspice.log").write_text(log)

    # fail on a non-zero exit or any error line in the log
    if result.returncode != 0:
        raise NgspiceError(f"{folder}: ngspice exited with {result.returncode}, see ngspice.log")
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if strict and errors:
        raise NgspiceError(f"{folder}: ngspice reported: {errors[0].strip()}")
    return log


def printed_words(text):
    """Every 'name = word' line of a log, names in lower case; a later line wins."""
    words = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            words[match.group(1).lower()] = match.group(2)
    return words


def number(name, word):
    try:
        value = float(word)
    except ValueError:
        raise NgspiceError(f"{name} printed as '{word}', not a number") from None
    if not math.isfinite(value):
        raise NgspiceError(f"{name} is {value}")
    return value


def parse_printed(text, names):
    """Values printed as 'name = number' for each requested name."""
    found = printed_words(text)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:3]) + (" ..." if len(missing) > 3 else "")
        raise NgspiceError(f"{len(missing)} values missing from the run: {shown}")
    return {name: number(name, found[name.lower()]) for name in names}
