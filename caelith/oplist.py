# Operating-point listings

import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from caelith import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "caelith.toml"
TOP_CELL = "caelith"
TOP_FILE = ROOT / "circuits" / "caelith.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
SEED = ROOT / "benches" / "seed.spice"
SEED_CONTROL = ROOT / "benches" / "seed.control"

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PASSIVES = ("cap_cmim", "cparasitic")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RUN_TIMEOUT_S = 300
BOLTZMANN_OVER_Q = 8.617333262e-5

# runs of the listing: corner and code
RUNS = (("slow", 0), ("slow", 15), ("fast", 0), ("fast", 15), ("tt", 8))

# bars
VDS_MIN_UT = 4.0
TAIL_VSD_MIN_V = 0.120
FEED_VSD_MIN_V = 0.150
OFF_CURRENT_MAX_A = 0.2e-9

# bench nets and probes
DUT = "xdut"
DUT_NETS = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "TRIM3": "trim3", "TRIM2": "trim2",
            "TRIM1": "trim1", "TRIM0": "trim0"}
SUPPLY_NET = "vdd"
VREF_NET = "vref"
A_NET = "xdut.pg"
B_NET = "xdut.b"
TAIL_NET = "xdut.xea.tail"
IP_DEVICE = "xdut.xbmc.xm1"
FEED_PREFIX = "xdut.xstack.xmf"

# devices that sit in triode by design: (cell, local name)
TRIODE_BY_DESIGN = (
    ("caelith_bmc", re.compile(r"xmr_\d+$")),
    ("caelith_ea", re.compile(r"xmz_\d+$")),
)

# logic switches of the trim gates
SWITCHES = (("caelith_trim", re.compile(r"x(in|ip|sp|su)\d$")),)

# devices meant to be off: (cell, local name with the trim bit, bit value that turns it off)
# A rule without a bit holds at every code.
OFF_RULES = (
    ("caelith_trim", re.compile(r"xmu(\d)_\d+$"), 0),
    ("caelith_trim", re.compile(r"xsp(\d)$"), 0),
    ("caelith_trim", re.compile(r"xin(\d)$"), 0),
    ("caelith_trim", re.compile(r"xsu(\d)$"), 1),
    ("caelith_trim", re.compile(r"xip(\d)$"), 1),
    ("caelith_startup", re.compile(r"x(ms\d*|mb)$"), None),
)


class OplistError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    cap: str


@dataclass
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    cell: str
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    stack: str = None

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def current_probe(self):
        return f"@n.{self.path}.n{self.model}[ids]"


@dataclass
class Stack:
    path: str
    members: list
    drain: str
    source: str
    polarity: str


# Netlist parsing

INLINE_COMMENT = re.compile(r"\s\$\s|;|//")


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.split(raw, 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OplistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """Subcircuits of a netlist, with their MOS devices and instances."""
    cells = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise OplistError(f"nested .subckt {tokens[1:2]} inside {current.name}")
            if len(tokens) < 2:
                raise OplistError(".subckt without a name")
            ports = [t.upper() for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise OplistError(".ends without .subckt")
            if current.name in cells:
                raise OplistError(f"subcircuit {current.name} defined twice")
            cells[current.name] = current
            current = None
        elif keyword.startswith("x") and current is not None:
            nodes = [t for t in tokens[1:] if "=" not in t]
            if len(nodes) < 2:
                raise OplistError(f"{current.name}: instance line without nodes: {line}")
            cell = nodes[-1].lower()
            nodes = [n.upper() for n in nodes[:-1]]
            if cell in MODELS:
                if len(nodes) != 4:
                    raise OplistError(
                        f"{current.name}: {tokens[0]} has {len(nodes)} nodes, a MOS needs 4")
                current.devices.append(Mos(keyword, cell, *nodes))
            else:
                current.instances.append((keyword, cell, nodes))
    if current is not None:
        raise OplistError(f"subcircuit {current.name} has no .ends")
    return cells


def find_stacks(cell, cells):
    """Series chains of same-gate MOS units joined through nodes of their own."""
    ports = set(cell.ports)
    channel = {}
    gates = set()
    for device in cell.devices:
        channel.setdefault(device.drain, []).append(device)
        channel.setdefault(device.source, []).append(device)
        gates.add(device.gate)
    for _, child, nodes in cell.instances:
        if child in cells:
            gates.update(nodes)

    # find the links between two units
    links = {}
    for node, devices in channel.items():
        if node in ports or node in gates or node == "0" or len(devices) != 2:
            continue
        above, below = devices
        if above.drain == node and below.source == node:
            above, below = below, above
        if above.source != node or below.drain != node:
            continue
        if above.model != below.model or above.gate != below.gate:
            continue
        links[above.name] = below.name

    # walk each chain from its top unit
    by_name = {d.name: d for d in cell.devices}
    stacks = []
    for top in [name for name in links if name not in links.values()]:
        members = [top]
        while members[-1] in links:
            members.append(links[members[-1]])
        name = stack_name(members)
        stacks.append((name, members, by_name[members[0]].drain, by_name[members[-1]].source,
                       MODELS[by_name[top].model]))
    return stacks


def stack_name(members):
    stems = {m.rsplit("_", 1)[0] for m in members}
    if len(stems) == 1 and all("_" in m for m in members):
        return stems.pop()
    return members[0]


def flatten(cells, cell_name, path, nets):
    """Devices and stacks under one instance, their nodes named as ngspice names them."""
    if cell_name not in cells:
        raise OplistError(f"no subcircuit {cell_name}")
    cell = cells[cell_name]
    missing = [port for port in cell.ports if port not in nets]
    if missing:
        raise OplistError(f"{path}: ports {missing} of {cell_name} are not connected")

    def net(node):
        if node == "0":
            return "0"
        if node in nets:
            return nets[node]
        return f"{path}.{node.lower()}"

    # add the stacks and the units of this cell
    stacks = []
    member_of = {}
    for name, members, drain, source, polarity in find_stacks(cell, cells):
        stack = Stack(f"{path}.{name}", [f"{path}.{m}" for m in members], net(drain),
                      net(source), polarity)
        stacks.append(stack)
        member_of.update({m: stack.path for m in members})
    devices = [
        Device(f"{path}.{d.name}", cell_name, d.name, d.model, net(d.drain), net(d.gate),
               net(d.source), net(d.bulk), member_of.get(d.name))
        for d in cell.devices
    ]

    # descend into the instances
    for name, child, nodes in cell.instances:
        if child in PASSIVES:
            continue
        if child not in cells:
            raise OplistError(f"{path}.{name}: no subcircuit {child}")
        ports = cells[child].ports
        if len(nodes) != len(ports):
            raise OplistError(
                f"{path}.{name}: {len(nodes)} nodes for the {len(ports)} ports of {child}")
        child_devices, child_stacks = flatten(
            cells, child, f"{path}.{name}", {p: net(n) for p, n in zip(ports, nodes)})
        devices += child_devices
        stacks += child_stacks
    return devices, stacks


# Classification

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def matches(rules, device):
    return any(cell == device.cell and pattern.match(device.name) for cell, pattern in rules)


def code_bit(code, bit):
    return (code >> bit) & 1


def is_off(device, code):
    for cell, pattern, off_value in OFF_RULES:
        found = pattern.match(device.name)
        if cell != device.cell or not found:
            continue
        if off_value is None:
            return True
        return code_bit(code, int(found.group(1))) == off_value
    return False


def off_devices(devices, code):
    selected = [d for d in devices if is_off(d, code)]

    # Fail when a rule finds no device at all; a renamed device would drop out of the list.
    for cell, pattern, _ in OFF_RULES:
        if not any(d.cell == cell and pattern.match(d.name) for d in devices):
            raise OplistError(f"no device of {cell} matches the off rule {pattern.pattern}")
    return selected


def drain_source_v(device, volts):
    drain = volts[device.drain]
    source = volts[device.source]
    return drain - source if device.polarity == "nmos" else source - drain


def vds_status(vds_ut, device, code, stack_ut=None):
    """Status of a unit's VDS/UT against the bar, with the reason a unit is exempt."""
    if matches(TRIODE_BY_DESIGN, device):
        return "triode by design"
    if matches(SWITCHES, device):
        return "switch, off" if is_off(device, code) else "switch, on"
    if device.polarity != "nmos":
        return "not judged"
    if device.stack is not None:
        low = stack_ut < VDS_MIN_UT
        return f"series unit of {device.stack}" + (", stack LOW" if low else "")
    return "LOW" if vds_ut < VDS_MIN_UT else "ok"


# Deck writing

def read_config():
    if not CONFIG.is_file():
        raise OplistError(f"missing {CONFIG}")
    try:
        config = tomllib.loads(CONFIG.read_text())
        limits_path = ROOT / config.get("include", "")
        if not limits_path.is_file():
            raise OplistError(f"missing corner file {limits_path}")
        limits = tomllib.loads(limits_path.read_text())
        corners = {}
        for entry in limits.get("corner", []):
            corners[entry["name"]] = Corner(entry["name"], entry["process"],
                                            float(entry["vdd"]), float(entry["temp"]),
                                            entry.get("cap", "typ"))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise OplistError(f"unreadable corners in the configuration: {error}") from None
    library = config.get("library", {})
    cells = library.get("cells", [])
    pattern = library.get("schematic")
    if not cells or not pattern:
        raise OplistError(f"{CONFIG}: no [library] cells or schematic")
    options = config.get("spice", {}).get("options", "")
    return corners, [ROOT / pattern.format(cell=cell) for cell in cells], options


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OplistError("PDK_ROOT is not set")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        raise OplistError(f"no ihp-sg13g2 kit under {root}")
    return Path(root)


def spiceinit_text(root):
    osdi_dir = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = osdi_dir / name
        if not path.is_file():
            raise OplistError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def header_lines(root, corner, options):
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOSlv.lib", "cornerCAP.lib"):
        if not (models / name).is_file():
            raise OplistError(f"missing model library {models / name}")
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".temp {corner.temp_c:g}",
    ]
    if options:
        lines.append(f".option {options}")
    return lines


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise OplistError(f"missing {path}")
    return path.read_text()


def op_deck(root, corner, code, cell_files, options, nodes, probes):
    lines = [f"* Caelith operating point, {corner.name} code {code}"]
    lines += header_lines(root, corner, options)
    lines.append(f".param vdd={corner.vdd:g} code={code}")
    for path in [*cell_files, TOP_FILE, FIXTURE, SEED]:
        lines.append(read_text(path))
    lines += [
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 10",
        "Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}",
        "Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith",
        "Xload vref vdd 0 caelith_load",
        ".nodeset v(xdut.ng)={seed_ng}",
        ".control",
        "set seed_ng_node = xdut.ng",
        read_text(SEED_CONTROL),
        "op",
    ]
    lines += [f"print v({node})" for node in nodes]
    lines += [f"print {probe}" for probe in probes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Simulation

ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation interrupted|no simulations run", re.I)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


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
        raise OplistError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise OplistError(f"{folder}: ngspice timed out after {RUN_TIMEOUT_S} s") from None
    log = result.stdout
    (folder / "ngspice.log").write_text(log)

    # fail on a non-zero exit or any error line in the log
    if result.returncode != 0:
        raise OplistError(f"{folder}: ngspice exited with {result.returncode}, see ngspice.log")
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if strict and errors:
        raise OplistError(f"{folder}: ngspice reported: {errors[0].strip()}")
    return log


def parse_printed(text, names):
    """Values printed as 'name = number' for each requested name."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    missing = []
    for name in names:
        key = name.lower()
        if key not in found:
            missing.append(name)
            continue
        try:
            value = float(found[key])
        except ValueError:
            raise OplistError(f"{name} printed as '{found[key]}', not a number") from None
        if not math.isfinite(value):
            raise OplistError(f"{name} is {value}")
        values[name] = value
    if missing:
        shown = ", ".join(missing[:3]) + (" ..." if len(missing) > 3 else "")
        raise OplistError(f"{len(missing)} values missing from the run: {shown}")
    return values


# Listing

@dataclass
class Run:
    corner: Corner
    code: int
    ut_v: float
    volts: dict
    currents: dict


def listed_point_fell_back(log):
    """True if the seeded operating point, after the last reset, came from the transient op.

    Its end point need not be a DC solution, and it takes the trim pins at their time-zero
    value. The walk before the seeded point may use it.
    """
    if "reset re-loads circuit" not in log.lower():
        raise OplistError("the log shows no reset before the listed operating point")
    listed = log.lower().rsplit("reset re-loads circuit", 1)[-1]
    return "transient op started" in listed


def simulate(root, outdir, corner, code, cell_files, options, devices):
    nodes = sorted({n for d in devices for n in (d.drain, d.gate, d.source, d.bulk)} - {"0"}
                   | {SUPPLY_NET, VREF_NET, TAIL_NET, A_NET, B_NET})
    probes = [d.current_probe for d in devices]
    deck = op_deck(root, corner, code, cell_files, options, nodes, probes)
    folder = outdir / "runs" / f"{corner.name}_code_{code}"
    log = run_ngspice(folder, "op.sp", deck, root)

    if listed_point_fell_back(log):
        raise OplistError(f"{folder}: the operating point came from ngspice's transient op")
    values = parse_printed(log, [f"v({n})" for n in nodes] + probes)
    volts = {n: values[f"v({n})"] for n in nodes}
    volts["0"] = 0.0
    check_operating_point(volts, folder)
    currents = {d.path: values[d.current_probe] for d in devices}
    return Run(corner, code, thermal_voltage(corner.temp_c), volts, currents)


def check_operating_point(volts, where):
    """Refuse a listing of the zero or the latched state."""
    vref_mv = volts[VREF_NET] * 1e3
    if not measure.VREF_WINDOW_MV[0] <= vref_mv <= measure.VREF_WINDOW_MV[1]:
        raise OplistError(f"{where}: VREF is {vref_mv:.1f} mV, outside {measure.VREF_WINDOW_MV[0]:g} to "
                          f"{measure.VREF_WINDOW_MV[1]:g} mV, so this is not the operating point")
    balance_mv = (volts[B_NET] - volts[A_NET]) * 1e3
    if abs(balance_mv) > measure.BALANCE_LIMIT_MV:
        raise OplistError(f"{where}: B and A differ by {balance_mv:.1f} mV, so this is not the "
                          "operating point")


def run_title(run):
    c = run.corner
    return f"{c.name} code {run.code} ({c.process}, {c.vdd:g} V, {c.temp_c:g} C)"


def device_rows(run, devices, stacks):
    stack_ut = {s.path: stack_vds(run, s) / run.ut_v for s in stacks}
    rows = []
    for device in devices:
        vds = drain_source_v(device, run.volts)
        vds_ut = vds / run.ut_v
        status = vds_status(vds_ut, device, run.code, stack_ut.get(device.stack))
        rows.append((device, vds, vds_ut, run.currents[device.path], status))
    return rows


def stack_vds(run, stack):
    drain = run.volts[stack.drain]
    source = run.volts[stack.source]
    return drain - source if stack.polarity == "nmos" else source - drain


def listing(run, devices, stacks):
    """Text of one run's listing and its summary figures."""
    out = [f"== {run_title(run)}, UT {run.ut_v * 1e3:.2f} mV"]
    rows = device_rows(run, devices, stacks)
    vref = run.volts[VREF_NET]
    ip = run.currents[IP_DEVICE]
    out.append(f"VREF {vref * 1e3:.2f} mV, IP {ip * 1e9:.3f} nA")
    flags = []

    # tail
    tail_vsd = run.volts[SUPPLY_NET] - run.volts[TAIL_NET]
    tail_ok = tail_vsd >= TAIL_VSD_MIN_V
    out.append(f"amplifier tail VSD {tail_vsd * 1e3:.1f} mV, bar {TAIL_VSD_MIN_V * 1e3:g} mV: "
               + ("ok" if tail_ok else "LOW"))
    if not tail_ok:
        flags.append(f"tail VSD {tail_vsd * 1e3:.1f} mV")

    # stack feeds, one line per drain net
    out.append(f"stack feeds VSD, bar {FEED_VSD_MIN_V * 1e3:g} mV")
    groups = {}
    for device, vds, _, current, _ in rows:
        if device.path.startswith(FEED_PREFIX):
            groups.setdefault(device.drain, []).append((device, vds, current))
    if not groups:
        raise OplistError(f"no stack feed under {FEED_PREFIX}")
    feed_min = min(vds for units in groups.values() for _, vds, _ in units)
    for drain, units in groups.items():
        vsd = min(vds for _, vds, _ in units)
        current = sum(c for _, _, c in units)
        stem = units[0][0].path.rsplit("_", 1)[0]
        ok = vsd >= FEED_VSD_MIN_V
        out.append(f"  {stem + '_*':<22}{len(units):>3} units  drain {drain:<16}"
                   f"VSD {vsd * 1e3:7.1f} mV  ID {current * 1e9:8.3f} nA  "
                   + ("ok" if ok else "LOW"))
        if not ok:
            flags.append(f"feed {stem} VSD {vsd * 1e3:.1f} mV")

    # NMOS and triode-by-design devices
    out.append(f"NMOS and triode-by-design devices, VDS/UT (VSD for PMOS), bar {VDS_MIN_UT:g}")
    out.append(f"  {'device':<26}{'ID nA':>10}{'VDS mV':>10}{'VDS/UT':>9}  status")
    judged = []
    for device, vds, vds_ut, current, status in rows:
        if device.polarity != "nmos" and not matches(TRIODE_BY_DESIGN, device):
            continue
        out.append(f"  {device.path:<26}{current * 1e9:10.3f}{vds * 1e3:10.2f}{vds_ut:9.2f}"
                   f"  {status}")
        if device.polarity == "nmos" and status in ("ok", "LOW"):
            judged.append((vds_ut, device.path))
        if status == "LOW":
            flags.append(f"{device.path} VDS/UT {vds_ut:.2f}")

    # series stacks
    out.append(f"series stacks, VDS/UT of the whole stack, bar {VDS_MIN_UT:g}")
    for stack in stacks:
        vds = stack_vds(run, stack)
        vds_ut = vds / run.ut_v
        first = next(d for d in devices if d.path == stack.members[0])
        if matches(TRIODE_BY_DESIGN, first):
            status = "triode by design"
        else:
            status = "ok" if vds_ut >= VDS_MIN_UT else "LOW"
            if stack.polarity == "nmos":
                judged.append((vds_ut, stack.path))
            if status == "LOW":
                flags.append(f"{stack.path} VDS/UT {vds_ut:.2f}")
        out.append(f"  {stack.path:<26}{len(stack.members):>3} units {stack.polarity}  "
                   f"VDS {vds * 1e3:8.2f} mV  VDS/UT {vds_ut:7.2f}  {status}")

    # devices meant to be off
    out.append(f"devices meant to be off, |ID| bar {OFF_CURRENT_MAX_A * 1e9:g} nA")
    leakage = []
    for device in off_devices(devices, run.code):
        current = abs(run.currents[device.path])
        ok = current <= OFF_CURRENT_MAX_A
        leakage.append((current, device.path))
        out.append(f"  {device.path:<26}{current * 1e9:10.4f} nA  " + ("ok" if ok else "HIGH"))
        if not ok:
            flags.append(f"{device.path} off current {current * 1e9:.3f} nA")

    worst_nmos = min(judged)
    summary = {
        "run": f"{run.corner.name} code {run.code}",
        "vref_mv": vref * 1e3,
        "ip_na": ip * 1e9,
        "worst_nmos": worst_nmos,
        "tail_vsd_mv": tail_vsd * 1e3,
        "feed_vsd_min_mv": feed_min * 1e3,
        "worst_off": max(leakage),
        "flags": flags,
    }
    if flags:
        out.append("outside the bars: " + "; ".join(flags))
    else:
        out.append("all bars met")
    return "\n".join(out) + "\n", summary, rows


def summary_text(summaries):
    out = ["== summary",
           f"{'run':<14}{'VREF mV':>9}{'IP nA':>9}{'tail VSD':>10}{'feed VSD':>10}"
           f"{'worst NMOS VDS/UT':>19}  {'worst off current'}"]
    for s in summaries:
        ut, where = s["worst_nmos"]
        current, device = s["worst_off"]
        out.append(f"{s['run']:<14}{s['vref_mv']:9.2f}{s['ip_na']:9.3f}{s['tail_vsd_mv']:10.1f}"
                   f"{s['feed_vsd_min_mv']:10.1f}{ut:9.2f} {where:<22}"
                   f"{current * 1e9:8.4f} nA {device}")
    total = sum(len(s["flags"]) for s in summaries)
    out.append(f"{total} items outside their bars" if total else "every bar met")
    return "\n".join(out) + "\n"


def write_csv(path, run, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "drain", "gate", "source", "bulk", "vd_v", "vg_v",
                         "vs_v", "vb_v", "id_a", "vds_v", "vds_over_ut", "status"])
        for device, vds, vds_ut, current, status in rows:
            volts = [run.volts[n] for n in (device.drain, device.gate, device.source,
                                            device.bulk)]
            writer.writerow([device.path, device.model, device.drain, device.gate,
                             device.source, device.bulk, *[f"{v:.6g}" for v in volts],
                             f"{current:.6e}", f"{vds:.6g}", f"{vds_ut:.4g}", status])


def load_design(cell_files):
    text = "\n".join(read_text(path) for path in [*cell_files, TOP_FILE])
    cells = parse_subckts(text)
    devices, stacks = flatten(cells, TOP_CELL, DUT, DUT_NETS)
    if not devices:
        raise OplistError(f"no MOS device under {TOP_CELL}")
    if not any(d.path == IP_DEVICE for d in devices):
        raise OplistError(f"no device {IP_DEVICE}")
    return devices, stacks


def generate(outdir):
    root = pdk_root()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    corners, cell_files, options = read_config()
    devices, stacks = load_design(cell_files)
    print(f"oplist: {len(devices)} devices, {len(stacks)} series stacks, {len(RUNS)} runs "
          f"into {outdir}", flush=True)

    # run and list each corner and code
    texts = []
    summaries = []
    for corner_name, code in RUNS:
        if corner_name not in corners:
            raise OplistError(f"no corner {corner_name} in the project's corners")
        corner = corners[corner_name]
        start = time.monotonic()
        run = simulate(root, outdir, corner, code, cell_files, options, devices)
        text, summary, rows = listing(run, devices, stacks)
        write_csv(outdir / f"{corner.name}_code_{code}.csv", run, rows)
        print(f"oplist: {run_title(run)} done in {time.monotonic() - start:.1f} s", flush=True)
        texts.append(text)
        summaries.append(summary)

    # write the listing
    report = "\n".join(texts) + "\n" + summary_text(summaries)
    (outdir / "oplist.txt").write_text(report)
    print(report, end="")
    print(f"oplist: wrote {outdir / 'oplist.txt'}", flush=True)
    return summaries


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m caelith.oplist OUTDIR", file=sys.stderr)
        return 2
    try:
        generate(argv[1])
    except OplistError as error:
        print(f"oplist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
