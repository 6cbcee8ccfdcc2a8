# Operating-point listing

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from caelith import measure
from caelith.ngspice import ROOT, NgspiceError, number, printed_words, read_config

CONFIG = "benches/oplist.toml"
BENCH = "oplist"
RUNS = (("slow", (0, 15)), ("fast", (0, 15)), ("tt", (8,)))
RUN_FOLDER = re.compile(r"^(\w+)_code_([0-9.]+)$")
CORES = 2
# The deck names devices as the schematics do, and the extracted netlists of the drawn blocks
# renumber them, so every block is simulated from its schematic.
NETLISTS = "schematic of every block, extracted netlists not used (signoff sim --schematic)"

# bars
VDS_MIN_UT = 4.0
VSD_MIN_MV = {"tail": 120.0}
FEED_VSD_MIN_MV = 150.0
OFF_MAX_NA = 0.2
GATE_SHARE_OF_IP = 0.005

SCALARS = ("vref_mv", "balance_mv", "ip_na", "ut_mv", "trim_bit3", "trim_bit2", "trim_bit1",
           "trim_bit0")
GROUPS = ("vds_ut", "triode_ut", "switch_ut", "vsd_mv", "off_na")
NODES = {"a": "A (= PG)", "b": "B", "ng": "NG", "s2": "S2"}
FIGURE = re.compile(r"^(vds_ut|triode_ut|switch_ut|vsd_mv|off_na|ig_(a|b|ng|s2)_pa)_(\w+)$")


class OplistError(RuntimeError):
    pass


@dataclass
class Run:
    corner: str
    code: int
    scalars: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)


def load_run(path, corner, code):
    path = Path(path)
    if not path.is_file():
        raise OplistError(f"{corner} code {code}: no run log {path}")
    return read_run(path.read_text(errors="replace"), corner, code)


def read_run(log_text, corner, code):
    """Figures of one listing run, sorted by the bar their name prefix sets."""
    if "Transient op finished" in log_text:
        raise OplistError(f"{corner} code {code}: the operating point came from ngspice's "
                          "transient fallback")
    run = Run(corner, code, groups={group: {} for group in GROUPS},
              gates={node: {} for node in NODES})
    for name, word in printed_words(log_text).items():
        value = number(name, word)
        match = FIGURE.match(name)
        if name in SCALARS:
            run.scalars[name] = value
        elif match and match.group(2):
            run.gates[match.group(2)][match.group(3)] = value
        elif match:
            run.groups[match.group(1)][match.group(3)] = value
        else:
            raise OplistError(f"{corner} code {code}: unknown figure {name}")

    # every figure kind must be there, and the pins must carry the code asked for
    missing = [name for name in SCALARS if name not in run.scalars]
    missing += [group for group in ("vds_ut", "vsd_mv", "off_na") if not run.groups[group]]
    missing += [f"ig_{node}_pa" for node in NODES if not run.gates[node]]
    if missing:
        raise OplistError(f"{corner} code {code}: no {', '.join(missing)} in the run")
    bits = sum(int(run.scalars[f"trim_bit{bit}"]) << bit for bit in range(4))
    if bits != code:
        raise OplistError(f"{corner} code {code}: the trim pins read code {bits}")
    return run


def refusal(run):
    """Why a run is not the operating point, or None."""
    vref, balance = run.scalars["vref_mv"], run.scalars["balance_mv"]
    low, high = measure.VREF_WINDOW_MV
    if not low <= vref <= high:
        return f"VREF is {vref:.1f} mV, outside {low:g} to {high:g} mV"
    if abs(balance) > measure.BALANCE_LIMIT_MV:
        return f"B and A differ by {balance:.1f} mV"
    return None


def vsd_bar(name):
    return VSD_MIN_MV.get(name, FEED_VSD_MIN_MV)


def gate_bar_pa(run):
    return GATE_SHARE_OF_IP * run.scalars["ip_na"] * 1e3


def listing(run, corner):
    """Text of one run and the bars it misses."""
    title = f"{run.corner} code {run.code}"
    s = run.scalars
    out = [f"== {title} ({corner.process}, {corner.vdd:g} V, {corner.temp_c:g} C), "
           f"UT {s['ut_mv']:.2f} mV",
           f"VREF {s['vref_mv']:.2f} mV, B-A {s['balance_mv']:+.3f} mV, IP {s['ip_na']:.3f} nA"]
    missed = []

    def judge(ok, label, text):
        if not ok:
            missed.append(f"{title}: {label} {text}")
        return "ok" if ok else "MISSED"

    # NMOS, stacks and exempt devices
    out.append(f"NMOS and series stacks, VDS/UT from top drain to bottom source, bar {VDS_MIN_UT:g}")
    for name, value in sorted(run.groups["vds_ut"].items()):
        verdict = judge(value >= VDS_MIN_UT, name, f"VDS/UT {value:.3f}")
        out.append(f"  {name:<10}{value:9.3f}  {verdict}")
    for group, label in (("triode_ut", "triode by design"), ("switch_ut", "switch")):
        for name, value in sorted(run.groups[group].items()):
            out.append(f"  {name:<10}{value:9.2f}  {label}, no bar")

    # amplifier tail and stack feeds
    out.append(f"PMOS VSD, bar {VSD_MIN_MV['tail']:g} mV for the tail and "
               f"{FEED_VSD_MIN_MV:g} mV for the feeds")
    for name, value in sorted(run.groups["vsd_mv"].items()):
        verdict = judge(value >= vsd_bar(name), name, f"VSD {value:.1f} mV")
        out.append(f"  {name:<10}{value:9.1f} mV  {verdict}")

    # devices meant to be off
    out.append(f"devices meant to be off, current at the drain terminal, bar {OFF_MAX_NA:g} nA")
    for name, value in sorted(run.groups["off_na"].items()):
        verdict = judge(value <= OFF_MAX_NA, name, f"off current {value:.3f} nA")
        out.append(f"  {name:<10}{value:9.4f} nA  {verdict}")

    # gate current into each node
    bar = gate_bar_pa(run)
    for node, label in NODES.items():
        contributors = run.gates[node]
        total = sum(contributors.values())
        out.append(f"gate current into {label}, pA, positive into the node, "
                   f"bar {bar:.1f} pA (0.5% of IP)")
        for name, value in sorted(contributors.items(), key=lambda item: -abs(item[1])):
            out.append(f"  {name:<10}{value:10.2f}")
        verdict = judge(abs(total) <= bar, f"gate current into {label}", f"{total:.1f} pA")
        out.append(f"  {'total':<10}{total:10.2f}  {verdict}")
    return "\n".join(out) + "\n", missed


def simulate(outdir, corner, codes):
    """Run, or the error that voids it, of each code at one corner, through signoff sim."""
    folder = outdir / "signoff" / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--schematic",
               "--at", "code=" + ",".join(str(code) for code in codes),
               "-j", str(CORES), "--out", str(folder)]
    print("oplist: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    (outdir / f"signoff_{corner}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise OplistError(f"signoff sim exited with {result.returncode} at {corner}, "
                          f"see {outdir / f'signoff_{corner}.log'}")

    runs = []
    for run_folder in sorted((folder / "spec" / BENCH).glob(f"{corner}_code_*")):
        match = RUN_FOLDER.match(run_folder.name)
        if not match:
            raise OplistError(f"unexpected run folder {run_folder}")
        code = int(float(match.group(2)))
        try:
            runs.append((code, load_run(run_folder / "run.log", corner, code)))
        except (OplistError, NgspiceError) as error:
            runs.append((code, error))
    if sorted(code for code, _ in runs) != sorted(codes):
        raise OplistError(f"{corner}: runs for codes {sorted(code for code, _ in runs)}, "
                          f"expected {sorted(codes)}")
    return runs


def generate(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    corners = read_config()[0]

    # run and list each corner and code
    texts, missed, refused = [f"netlists: {NETLISTS}\n"], [], []
    for corner_name, codes in RUNS:
        if corner_name not in corners:
            raise OplistError(f"no corner {corner_name} in the project's corners")
        for code, run in simulate(outdir, corner_name, codes):
            if isinstance(run, Exception):
                refused.append(f"{corner_name} code {code}: run failed: {run}")
                texts.append(f"== {corner_name} code {code}\nFAILED: {run}\n")
                continue
            text, run_missed = listing(run, corners[corner_name])
            reason = refusal(run)
            if reason:
                refused.append(f"{corner_name} code {run.code}: {reason}, not the operating point")
                text += f"REFUSED: {reason}\n"
            texts.append(text)
            missed += run_missed

    # write the listing with the bars missed
    summary = ["== bars missed"] + (missed or ["none"])
    if refused:
        summary += ["== refused or failed"] + refused
    report = "\n".join(texts) + "\n" + "\n".join(summary) + "\n"
    (outdir / "oplist.txt").write_text(report)
    print(report, end="")
    print(f"oplist: wrote {outdir / 'oplist.txt'}", flush=True)
    return missed, refused


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m caelith.oplist OUTDIR", file=sys.stderr)
        return 2
    try:
        _, refused = generate(argv[1])
    except (OplistError, NgspiceError) as error:
        print(f"oplist: error: {error}", file=sys.stderr)
        return 1
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
