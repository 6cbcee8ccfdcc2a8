# Zero-state runs of the AC benches

import re
import sys
import time
from pathlib import Path

from caelith.ngspice import (
    ROOT,
    NgspiceError,
    header_lines,
    parse_printed,
    pdk_root,
    read_config,
    read_text,
    run_ngspice,
)

DECKS = (("loop", "benches/loop.sp"), ("psrr", "benches/psrr.sp"), ("noise", "benches/noise.sp"))
DEFAULT_CORNER = "tt"
CODE = 0
SEED_WALK = "benches/seed.control"
SEED_FILE = "benches/seed.spice"
FIGURE = "vref_op_mv"
WINDOW_MV = (350.0, 600.0)
MATCH_MV = 1.0

INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.I)
NODESET = re.compile(r"^(\s*\.nodeset\s+v\([^)]+\)\s*=\s*)\S+\s*$", re.I)
SEED_NODE = re.compile(r"^\s*set\s+seed_ng_node\b", re.I)


def inline(path, drop=(), seen=()):
    """Deck text with its .include files inlined, paths taken from the project root."""
    path = Path(path)
    if path in seen:
        raise NgspiceError(f"{path} includes itself")
    lines = []
    dropped = []
    for line in read_text(ROOT / path).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = match.group(1)
        if target in drop:
            dropped.append(target)
            continue
        text, inner = inline(target, drop, (*seen, path))
        lines.append(text)
        dropped += inner
    return "\n".join(lines), dropped


def zero_seed(text):
    """Deck text with every nodeset at 0 V and the seed node variable removed."""
    lines = []
    zeroed = 0
    for line in text.splitlines():
        if SEED_NODE.match(line):
            continue
        match = NODESET.match(line)
        if match:
            line = match.group(1) + "0"
            zeroed += 1
        lines.append(line)
    if zeroed == 0:
        raise NgspiceError("the deck sets no nodeset to replace")
    return "\n".join(lines), zeroed


def run_deck(deck_path, zero_state, root, corner, cell_files, options, folder):
    # inline the deck, without the seed walk for the zero state
    drop = (SEED_WALK,) if zero_state else ()
    body, dropped = inline(deck_path, drop)
    if SEED_FILE not in read_text(ROOT / deck_path):
        raise NgspiceError(f"{deck_path} does not include {SEED_FILE}")
    if zero_state:
        if dropped != [SEED_WALK]:
            raise NgspiceError(f"{deck_path} does not include {SEED_WALK} once")
        body, zeroed = zero_seed(body)
        print(f"zero_state: {deck_path}: {zeroed} nodesets at 0 V, seed walk removed", flush=True)

    # put the models and cells after the title, the corner's parameters last
    title, _, rest = body.partition("\n")
    lines = [title, *header_lines(root, corner, options)]
    lines += [read_text(path) for path in cell_files]
    lines.append(re.sub(r"^\s*\.end\s*$", "", rest, flags=re.M | re.I).rstrip())
    lines += [f".param vdd={corner.vdd:g}", f".param code={CODE}", ".end"]

    # A zero-state run may fail its later measures; only the operating point is read.
    log = run_ngspice(folder, "run.sp", "\n".join(lines) + "\n", root, strict=not zero_state)
    return parse_printed(log, [FIGURE])[FIGURE], op_path(log)


def op_path(log):
    """The last resort ngspice needed for an operating point, from its notes."""
    text = log.lower()
    if "transient op started" in text:
        return "transient op"
    if "source stepping completed" in text:
        return "source stepping"
    if "gmin stepping completed" in text:
        return "gmin stepping"
    return "newton"


def inside(value_mv):
    return WINDOW_MV[0] <= value_mv <= WINDOW_MV[1]


def verdict(seeded, zero):
    if not inside(seeded):
        return "seeded run outside the window"
    if not inside(zero):
        return "caught: the zero state falls outside the window"
    if abs(zero - seeded) <= MATCH_MV:
        return "not caught: the circuit climbs out of the zero state by itself"
    return "not caught: a different point inside the window"


def generate(outdir, corner_name):
    root = pdk_root()
    outdir = Path(outdir)
    corners, cell_files, options = read_config()
    if corner_name not in corners:
        raise NgspiceError(f"no corner {corner_name} in the project's corners")
    corner = corners[corner_name]
    print(f"zero_state: {len(DECKS)} benches at {corner_name} code {CODE}, seeded and zero "
          f"state, into {outdir}", flush=True)

    # run each deck as written and from the zero state
    rows = []
    for bench, deck in DECKS:
        results = {}
        for zero_state in (False, True):
            kind = "zero" if zero_state else "seeded"
            start = time.monotonic()
            value, path = run_deck(deck, zero_state, root, corner, cell_files, options,
                                   outdir / corner_name / bench / kind)
            print(f"zero_state: {bench} {kind}: {FIGURE} = {value:.2f}, op by {path} "
                  f"({time.monotonic() - start:.1f} s)", flush=True)
            results[kind] = (value, path)
        rows.append((bench, results["seeded"][0], *results["zero"]))

    # print the table
    low, high = WINDOW_MV
    out = [f"zero-state runs at {corner_name} code {CODE}, row {low:g} to {high:g} mV",
           f"{'bench':<8}{'seeded mV':>11}{'zero state mV':>15}  {'zero-state op by':<18}verdict"]
    for bench, seeded, zero, path in rows:
        out.append(f"{bench:<8}{seeded:11.2f}{zero:15.2f}  {path:<18}{verdict(seeded, zero)}")
    table = "\n".join(out) + "\n"
    (outdir / corner_name / "zero_state.txt").write_text(table)
    print(table, end="", flush=True)
    return rows


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m caelith.zero_state OUTDIR [CORNER]", file=sys.stderr)
        return 2
    try:
        generate(argv[1], argv[2] if len(argv) == 3 else DEFAULT_CORNER)
    except NgspiceError as error:
        print(f"zero_state: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
