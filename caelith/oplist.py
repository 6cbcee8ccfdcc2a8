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
IC_MAX = 0.3
VDS_MIN_UT = 4.0
VSD_MIN_MV = {"tail": 120.0}
FEED_VSD_MIN_MV = 150.0
OFF_MAX_NA = 0.2
GATE_SHARE_OF_IP = 0.005
# Diode VGS, off currents and gate currents have bars at the fast corner only.
FAST = "fast"

SCALARS = ("vref_mv", "balance_mv", "ip_na", "ut_mv", "trim_bit3", "trim_bit2", "trim_bit1",
           "trim_bit0")
GROUPS = ("gmid", "n", "ic", "vds_ut", "vgs_ut", "triode_ut", "switch_ut", "vsd_mv", "off_na")
NODES = {"a": "A (= PG)", "b": "B", "ng": "NG", "s2": "S2"}
FIGURE = re.compile(r"^(gmid|n|ic|vds_ut|vgs_ut|triode_ut|switch_ut|vsd_mv|off_na"
                    r"|ig_(a|b|ng|s2)_pa)_(\w+)$")
STACK = ("m3", "m4", "mc3", "m5", "m6", "mc5", "m7")
LINEAR = ("m4", "m6")
REQUIRED = {
    "gmid": STACK, "n": STACK, "ic": STACK,
    "vds_ut": "m3 mc3 m5 mc5 m7 mk3 mk5 m1 m2 mk mz".split(),
    "vgs_ut": "m1 ml1 mn".split(),
    "triode_ut": "m4 m6 mr mv".split(),
    "switch_ut": "in3 in2 in1 in0".split(),
    "vsd_mv": "tail mf1 mfl3 mf2 mfl5 mf3 mfl mu3 mu2 mu1 mu0".split(),
    "off_na": "ms mu mz".split(),
    "a": "mp1 mp2 mf1 mfl3 mf2 mfl5 mf3 mfl mu3 mu2 mu1 mu0 mt mi1 mc m1 mqa ms".split(),
    "b": "mp2 m2 mi2 mqb".split(),
    "ng": "m1 m2 mk ms mz ml2 mi2".split(),
    "s2": "m2 mr".split(),
}
FALLBACK = "Transient op finished"
RESET = "Reset re-loads circuit"


class OplistError(RuntimeError):
    pass


@dataclass
class Run:
    corner: str
    code: int
    scalars: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def load_run(path, corner, code):
    path = Path(path)
    if not path.is_file():
        raise OplistError(f"{corner} code {code}: no run log {path}")
    return read_run(path.read_text(errors="replace"), corner, code)


def expected(code):
    """Names that each kind of figure must hold at a trim code."""
    names = {kind: list(found) for kind, found in REQUIRED.items()}
    for bit in range(4):
        if code >> bit & 1:
            names["off_na"] += [f"sd{bit}", f"ip{bit}"]
            names["vds_ut"].append(f"sa{bit}")
        else:
            names["off_na"] += [f"sa{bit}", f"in{bit}"]
    return names


def read_run(log_text, corner, code):
    """Figures of one listing run, sorted by the bar their name prefix sets."""
    title = f"{corner} code {code}"

    # take the operating point after the walk's last reset
    walk, _, listed = log_text.rpartition(RESET)
    if FALLBACK in listed:
        raise OplistError(f"{title}: the operating point came from ngspice's transient fallback")
    run = Run(corner, code, groups={group: {} for group in GROUPS},
              gates={node: {} for node in NODES})
    if FALLBACK in walk:
        run.notes.append("the temperature walk started from ngspice's transient fallback")

    # sort the printed figures
    for name, word in printed_words(listed).items():
        value = number(name, word)
        match = FIGURE.match(name)
        if name in SCALARS:
            run.scalars[name] = value
        elif match and match.group(2):
            run.gates[match.group(2)][match.group(3)] = value
        elif match:
            run.groups[match.group(1)][match.group(3)] = value
        else:
            raise OplistError(f"{title}: unknown figure {name}")

    # check the code on the pins and every expected figure
    missing = [name for name in SCALARS if name not in run.scalars]
    if not missing:
        bits = sum(int(run.scalars[f"trim_bit{bit}"]) << bit for bit in range(4))
        if bits != code:
            raise OplistError(f"{title}: the trim pins read code {bits}")
    for kind, names in expected(code).items():
        found = run.gates[kind] if kind in NODES else run.groups[kind]
        prefix = f"ig_{kind}_pa" if kind in NODES else kind
        missing += [f"{prefix}_{name}" for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (" ..." if len(missing) > 4 else "")
        raise OplistError(f"{title}: no {shown} in the run")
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
    fast = run.corner == FAST
    s = run.scalars
    out = [f"== {title} ({corner.process}, {corner.vdd:g} V, {corner.temp_c:g} C), "
           f"UT {s['ut_mv']:.2f} mV",
           f"VREF {s['vref_mv']:.2f} mV, B-A {s['balance_mv']:+.3f} mV, IP {s['ip_na']:.3f} nA"]
    out += [f"note: {note}" for note in run.notes]
    missed = []

    def judge(ok, label, text, applies=True):
        if not applies:
            return "-"
        if not ok:
            missed.append(f"{title}: {label} {text}")
        return "ok" if ok else "MISSED"

    # list the stack's inversion coefficients
    groups = run.groups
    out.append(f"stack NMOS, IC from gm/ID with n from the weak-inversion plateau, bar {IC_MAX:g}")
    out.append(f"  {'':<10}{'gm/ID 1/V':>10}{'n':>8}{'IC':>9}")
    for name in STACK:
        ic = round(groups["ic"][name], 3) + 0.0
        verdict = judge(ic <= IC_MAX, name, f"IC {ic:.3f}")
        note = "  linear region by design" if name in LINEAR else ""
        out.append(f"  {name:<10}{groups['gmid'][name]:10.2f}{groups['n'][name]:8.3f}"
                   f"{ic:9.3f}  {verdict}{note}")

    # list headroom, diodes and exempt devices
    out.append(f"VDS/UT from top drain to bottom source, bar {VDS_MIN_UT:g}")
    for name, value in sorted(groups["vds_ut"].items()):
        verdict = judge(value >= VDS_MIN_UT, name, f"VDS/UT {value:.3f}")
        out.append(f"  {name:<10}{value:9.3f}  {verdict}")
    out.append(f"VGS/UT of diodes and gate nodes, bar {VDS_MIN_UT:g} at fast")
    for name, value in sorted(groups["vgs_ut"].items()):
        verdict = judge(value >= VDS_MIN_UT, name, f"VGS/UT {value:.3f}", fast)
        out.append(f"  {name:<10}{value:9.3f}  {verdict}")
    for group, label in (("triode_ut", "linear region by design"), ("switch_ut", "switch")):
        out.append(f"VDS/UT, {label}, no bar")
        for name, value in sorted(groups[group].items()):
            out.append(f"  {name:<10}{value:9.3f}")

    # list the amplifier tail and feeds
    out.append(f"PMOS VSD, bar {VSD_MIN_MV['tail']:g} mV for the tail and "
               f"{FEED_VSD_MIN_MV:g} mV for the feeds")
    for name, value in sorted(groups["vsd_mv"].items()):
        verdict = judge(value >= vsd_bar(name), name, f"VSD {value:.1f} mV")
        out.append(f"  {name:<10}{value:9.1f} mV  {verdict}")

    # list devices meant to be off
    out.append(f"devices meant to be off, current at the drain terminal, "
               f"bar {OFF_MAX_NA:g} nA at fast")
    for name, value in sorted(groups["off_na"].items()):
        verdict = judge(value <= OFF_MAX_NA, name, f"off current {value:.4f} nA", fast)
        out.append(f"  {name:<10}{value:9.4f} nA  {verdict}")

    # judge A and B by their difference, NG and S2 by their totals
    bar = gate_bar_pa(run)
    bar_text = f"bar {bar:.1f} pA at fast (0.5% of IP)"
    totals = {}
    for node, label in NODES.items():
        contributors = run.gates[node]
        totals[node] = total = sum(contributors.values())
        out.append(f"gate current into {label}, pA, positive into the node")
        for name, value in sorted(contributors.items(), key=lambda item: -abs(item[1])):
            out.append(f"  {name:<10}{value:10.2f}")
        if node in ("a", "b"):
            out.append(f"  {'total':<10}{total:10.2f}")
        else:
            verdict = judge(abs(total) <= bar, f"gate current into {label}", f"{total:.1f} pA",
                            fast)
            out.append(f"  {'total':<10}{total:10.2f}  {verdict}, {bar_text}")
        if node == "b":
            difference = totals["a"] - totals["b"]
            verdict = judge(abs(difference) <= bar, "gate current A - B", f"{difference:.1f} pA",
                            fast)
            out.append(f"gate current A - B {difference:.2f} pA  {verdict}, {bar_text}")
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
    texts, missed, refused, notes = [f"netlists: {NETLISTS}\n"], [], [], []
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
            notes += [f"{corner_name} code {run.code}: {note}" for note in run.notes]

    # write the listing with the bars missed
    summary = ["== bars missed"] + (missed or ["none"])
    if refused:
        summary += ["== refused or failed"] + refused
    if notes:
        summary += ["== notes"] + notes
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
