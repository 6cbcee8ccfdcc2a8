# Caelith block layouts

import pathlib
import sys

import gdstk

# Device tables: unit W and L in um, drain, gate and source nets, and either a count of parallel
# units or the inner nodes of a series string. PMOS bulks are on VDD, NMOS bulks on VSS.
# Rows run from the bottom of the block up, one device name a slot; dummies are added at both ends,
# and "dummy" places one inside a row. A matched group joins parallel devices with "+".
BLOCKS = {
    "caelith_bmc": {
        "ports": ["VDD", "VSS", "PG", "NG", "A", "B", "VREF"],
        "devices": {
            "MP1": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "A", "g": "PG", "s": "VDD", "units": 10},
            "MP2": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "B", "g": "PG", "s": "VDD", "units": 10},
            "MQA": {"type": "pmos", "w": 4.0, "l": 10.0, "d": "GB", "g": "GB", "s": "A", "units": 1},
            "MQB": {"type": "pmos", "w": 4.0, "l": 10.0, "d": "GB", "g": "GB", "s": "B", "units": 1},
            "M1": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "A", "g": "NG", "s": "VSS", "series": ["M1S"]},
            "M2_1": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "B", "g": "NG", "s": "S2", "series": ["M2S1"]},
            "M2_2": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "B", "g": "NG", "s": "S2", "series": ["M2S2"]},
            "M2_3": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "B", "g": "NG", "s": "S2", "series": ["M2S3"]},
            "M2_4": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "B", "g": "NG", "s": "S2", "series": ["M2S4"]},
            "MK": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "GB", "g": "NG", "s": "VSS",
                   "series": ["K1", "K2", "K3"]},
            "MR": {"type": "nmos", "w": 0.5, "l": 8.0, "d": "S2", "g": "VREF", "s": "VSS",
                   "series": ["R1", "R2", "R3", "R4", "R5", "R6"]},
        },
        "rows": [
            ["MR"] * 7,
            ["MK", "MK", "M2_1", "M2_2", "M2_3", "M2_4", "M1", "M1", "M2_4", "M2_3", "M2_2", "M2_1", "MK", "MK"],
            ["MP1", "MP2"] * 5,
            ["MP2", "MP1"] * 5,
            ["MQA", "MQB"],
        ],
        "matched": [["MP1", "MP2"], ["M1", "M2_1", "M2_2", "M2_3", "M2_4"]],
    },
    "caelith_stack": {
        "ports": ["VDD", "VSS", "PG", "ITRIM", "VREF"],
        "devices": {
            "MF1": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "D3", "g": "PG", "s": "VDD", "units": 5},
            "MFL3": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "D3", "g": "PG", "s": "VDD", "units": 1},
            "MF2": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "D5", "g": "PG", "s": "VDD", "units": 5},
            "MFL5": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "D5", "g": "PG", "s": "VDD", "units": 1},
            "MF3": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "VREF", "g": "PG", "s": "VDD", "units": 10},
            "MFL": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "DN", "g": "PG", "s": "VDD", "units": 1},
            "M3": {"type": "nmos", "w": 1.0, "l": 1.0, "d": "E3", "g": "G4", "s": "ITRIM", "units": 16},
            "M4": {"type": "nmos", "w": 1.0, "l": 1.0, "d": "ITRIM", "g": "G4", "s": "VSS", "units": 1},
            "MC3": {"type": "nmos", "w": 1.0, "l": 1.0, "d": "D3", "g": "G6", "s": "E3", "units": 16},
            "M5": {"type": "nmos", "w": 1.0, "l": 1.0, "d": "E5", "g": "G6", "s": "S5", "units": 16},
            "M6": {"type": "nmos", "w": 1.0, "l": 1.0, "d": "S5", "g": "G6", "s": "ITRIM", "units": 1},
            "MC5": {"type": "nmos", "w": 1.0, "l": 1.0, "d": "D5", "g": "VREF", "s": "E5", "units": 40},
            "ML3": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "G4", "g": "G4", "s": "D3",
                    "series": ["L3A", "L3B"]},
            "ML5": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "G6", "g": "G6", "s": "D5", "series": ["L5A"]},
            "MN": {"type": "nmos", "w": 0.15, "l": 10.0, "d": "DN", "g": "DN", "s": "VSS", "series": ["N1", "N2", "N3"]},
            "MK3": {"type": "nmos", "w": 0.15, "l": 10.0, "d": "G4", "g": "DN", "s": "VSS",
                    "series": ["K3A", "K3B", "K3C"]},
            "MK5": {"type": "nmos", "w": 0.15, "l": 10.0, "d": "G6", "g": "DN", "s": "VSS",
                    "series": ["K5A", "K5B", "K5C"]},
            "M7": {"type": "nmos", "w": 0.5, "l": 8.0, "d": "VREF", "g": "VREF", "s": "S5", "units": 5},
        },
        "rows": [
            ["M7"] * 5,
            ["MK5"] * 4,
            ["MN"] * 4,
            ["MK3"] * 4,
            ["MC5"] * 20,
            ["M5"] * 8 + ["M6"] + ["M5"] * 8,
            ["MC5"] * 20,
            ["M3"] * 8 + ["M4"] + ["M3"] * 8,
            ["MC3"] * 16,
            ["ML5"] * 2,
            ["ML3"] * 3,
            # feeds about MFL at the centre, with MFL3 and MFL5 beside it and two inner dummies
            ["MF3", "MF2", "MF3", "MF1", "dummy"],
            ["MF1", "MF3", "MF2", "MF3", "MF2"],
            ["MF3", "MFL3", "MFL", "MF1", "MF3"],
            ["MF2", "MF3", "MFL5", "MF3", "MF1"],
            ["dummy", "MF1", "MF3", "MF2", "MF3"],
        ],
        "matched": [["MF1+MFL3", "MF2+MFL5", "MF3", "MFL"], ["M3", "M4"], ["M5", "M6"], ["MK3+MK5", "MN"]],
    },
}

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)

# Unit and routing dimensions in um
UNIT_GAP = 0.6           # Activ space between units of a row
SD_LENGTH = 0.34         # source or drain Activ beyond the gate, one contact column
PAD = 0.3                # Activ pad of a unit narrower than a contact (dogbone)
CONTACT = 0.16
CONTACT_PITCH = 0.34
VIA = 0.19
LANDING = 0.29           # Metal1 square under each Via1
TRACK_WIDTH = 0.3        # Metal2 tracks and Metal1 spines
TRACK_PITCH = 0.6
TIE_WIDTH = 0.4          # Activ of the substrate and n-well tie strips
TIE_CONTACT_PITCH = 1.0
ROW_SPACE = 0.6
SPINE_OFFSET = 1.2       # first spine left of the rows


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL1, x, y, LANDING)


def unit_terminals(device, index):
    """Left, gate and right nets of unit index; a series string runs left to right."""
    nodes = [device["d"]] + device.get("series", []) + [device["s"]]
    if "series" in device:
        return nodes[index], device["g"], nodes[index + 1]
    return device["d"], device["g"], device["s"]


def unit_count(device):
    return len(device["series"]) + 1 if "series" in device else device["units"]


def place_rows(block):
    """Slots of every row, dummies included: (device name, type, w, l, left, gate, right)."""
    devices = block["devices"]
    used = {name: 0 for name in devices}
    rows = []
    for names in block["rows"]:
        kinds = {(devices[name]["type"], devices[name]["w"], devices[name]["l"])
                 for name in names if name != "dummy"}
        if len(kinds) != 1:
            sys.exit(f"row {names} mixes unit sizes {sorted(kinds)}")
        kind, width, length = kinds.pop()
        rail = "VDD" if kind == "pmos" else "VSS"
        dummy = ("dummy", kind, width, length, rail, rail, rail)
        slots = [dummy]
        for name in names:
            if name == "dummy":
                slots.append(dummy)
                continue
            device = devices[name]
            left, gate, right = unit_terminals(device, used[name])
            used[name] += 1
            slots.append((name, device["type"], device["w"], device["l"], left, gate, right))
        rows.append(slots + [dummy])

    # check the counts against the table
    for name, device in devices.items():
        if used[name] != unit_count(device):
            sys.exit(f"{name}: {used[name]} units placed, table gives {unit_count(device)}")
    return rows


def draw_unit(cell, x, y, kind, width, length):
    """One MOS unit with its lower left Activ corner at (x, y); returns the terminal x and y."""
    narrow = width < PAD
    sd = SD_LENGTH + (0.03 if narrow else 0.0)
    total = 2 * sd + length
    height = PAD if narrow else width
    channel_bottom = y + (height - width) / 2
    channel_top = channel_bottom + width

    # Activ, with contact pads at both ends of a narrow unit
    rect(cell, ACTIV, x, channel_bottom, x + total, channel_top)
    if narrow:
        rect(cell, ACTIV, x, y, x + PAD, y + PAD)
        rect(cell, ACTIV, x + total - PAD, y, x + total, y + PAD)

    # gate with its contact head above the channel
    contact_bottom = channel_top + 0.22
    rect(cell, GATPOLY, x + sd, channel_bottom - 0.18, x + sd + length, contact_bottom + CONTACT + 0.07)
    gate_x = x + sd + length / 2
    square(cell, CONT, gate_x, contact_bottom + CONTACT / 2, CONTACT)

    # source and drain contact columns
    count = max(1, int((height - 2 * 0.07 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    step = (height - 2 * 0.07 - CONTACT) / (count - 1) if count > 1 else 0.0
    first = y + 0.07 if count > 1 else y + (height - CONTACT) / 2
    column_left = x + 0.07 + CONTACT / 2
    column_right = x + total - 0.07 - CONTACT / 2
    for column in (column_left, column_right):
        for k in range(count):
            bottom = first + k * step
            rect(cell, CONT, column - CONTACT / 2, bottom, column + CONTACT / 2, bottom + CONTACT)
        rect(cell, METAL1, column - CONTACT / 2, y, column + CONTACT / 2, y + height)

    return {
        "left": column_left,
        "right": column_right,
        "gate": gate_x,
        "gate_bottom": contact_bottom - 0.05,
        "top": contact_bottom + CONTACT,
        "height": height,
        "channel": (channel_bottom, channel_top),
        "total": total,
    }


def draw_block(name, block):
    cell = gdstk.Cell(name)
    rows = place_rows(block)
    ports = block["ports"]

    # find the nets that need a track: ports, and nets that a bridge between neighbours does not close
    groups = {}
    for row_index, slots in enumerate(rows):
        for slot_index, slot in enumerate(slots):
            for side, net in (("left", slot[4]), ("right", slot[6])):
                groups.setdefault(net, set()).add((row_index, slot_index, side))
            groups.setdefault(slot[5], set()).add((row_index, slot_index, "gate"))
    bridged = set()
    for row_index, slots in enumerate(rows):
        for slot_index in range(len(slots) - 1):
            if slots[slot_index][6] == slots[slot_index + 1][4]:
                bridged.add((row_index, slot_index))
    tracked = set(ports)
    for net, terminals in groups.items():
        pairs = {(r, s) for r, s, side in terminals if side == "right" and (r, s) in bridged}
        closed = len(terminals) == 2 and len(pairs) == 1
        if not closed:
            tracked.add(net)

    y = 0.0
    x0 = 0.0
    track_y = {}           # (row, channel, net) -> y
    row_extent = []
    unit_centres = {}
    spans = {}             # (row, channel, net) -> x positions of its vias
    anchors = {}           # net -> a point on its Metal1
    for row_index, slots in enumerate(rows):
        kind, width, length = slots[0][1:4]
        bulk = "VDD" if kind == "pmos" else "VSS"

        # order the source and drain tracks with the bulk track at the tie strip
        sd_nets = []
        for slot in slots:
            for net in (slot[4], slot[6]):
                if net in tracked and net != bulk and net not in sd_nets:
                    sd_nets.append(net)
        gate_nets = []
        for slot in slots:
            if slot[5] not in gate_nets:
                gate_nets.append(slot[5])

        tie_y = y + TIE_WIDTH / 2 + (0.3 if kind == "pmos" else 0.1)
        track_y[(row_index, "sd", bulk)] = tie_y
        for k, net in enumerate(reversed(sd_nets)):
            track_y[(row_index, "sd", net)] = tie_y + (k + 1) * TRACK_PITCH
        active_y = tie_y + (len(sd_nets) + 1) * TRACK_PITCH

        # units
        x = x0
        terminals = []
        for slot in slots:
            terminal = draw_unit(cell, x, active_y, kind, width, length)
            terminal["slot"] = slot
            terminals.append(terminal)
            unit_centres.setdefault(slot[0], []).append((terminal["gate"], active_y + terminal["height"] / 2))
            x += terminal["total"] + UNIT_GAP
        x_end = x - UNIT_GAP
        if kind == "pmos":
            channel_bottom, channel_top = terminals[0]["channel"]
            rect(cell, PSD, x0 - 0.18, channel_bottom - 0.3, x_end + 0.18, channel_top + 0.3)
        top = max(terminal["top"] for terminal in terminals)
        for k, net in enumerate(gate_nets):
            track_y[(row_index, "gate", net)] = top + 0.5 + k * TRACK_PITCH

        # bridges between neighbours on one net
        for slot_index in range(len(terminals) - 1):
            if (row_index, slot_index) in bridged:
                rect(cell, METAL1, terminals[slot_index]["right"] - CONTACT / 2, active_y,
                     terminals[slot_index + 1]["left"] + CONTACT / 2, active_y + terminals[slot_index]["height"])

        # drop source and drain columns to their tracks, raise gates to theirs
        for terminal in terminals:
            slot = terminal["slot"]
            middle = active_y + terminal["height"] / 2
            anchors.setdefault(slot[4], (terminal["left"], middle))
            anchors.setdefault(slot[6], (terminal["right"], middle))
            anchors.setdefault(slot[5], (terminal["gate"], terminal["top"] + 0.1))
            for side, net in (("left", slot[4]), ("right", slot[6])):
                if net not in tracked:
                    continue
                ty = track_y[(row_index, "sd", net)]
                rect(cell, METAL1, terminal[side] - CONTACT / 2, ty, terminal[side] + CONTACT / 2, active_y)
                via1(cell, terminal[side], ty)
                spans.setdefault((row_index, "sd", net), []).append(terminal[side])
            ty = track_y[(row_index, "gate", slot[5])]
            rect(cell, METAL1, terminal["gate"] - LANDING / 2, terminal["gate_bottom"],
                 terminal["gate"] + LANDING / 2, ty)
            via1(cell, terminal["gate"], ty)
            spans.setdefault((row_index, "gate", slot[5]), []).append(terminal["gate"])

        # tie strip under the bulk track, with vias at the unit centres
        strip_x0 = x0 - 0.3
        strip_x1 = x_end + 0.3
        rect(cell, ACTIV, strip_x0, tie_y - TIE_WIDTH / 2, strip_x1, tie_y + TIE_WIDTH / 2)
        rect(cell, METAL1, strip_x0, tie_y - TRACK_WIDTH / 2, strip_x1, tie_y + TRACK_WIDTH / 2)
        strip_vias = [terminal["gate"] for terminal in terminals]
        for gate_x in strip_vias:
            via1(cell, gate_x, tie_y)
        spans.setdefault((row_index, "sd", bulk), []).extend(strip_vias)
        keep_out = strip_vias + [terminal["left"] for terminal in terminals if terminal["slot"][4] == bulk] \
            + [terminal["right"] for terminal in terminals if terminal["slot"][6] == bulk]
        position = strip_x0 + 0.07 + CONTACT / 2
        last = None
        while position + CONTACT / 2 <= strip_x1 - 0.07:
            clear = all(abs(position - other) > 0.3 for other in keep_out)
            if clear and (last is None or position - last >= TIE_CONTACT_PITCH):
                square(cell, CONT, position, tie_y, CONTACT)
                last = position
            position += 0.05
        if kind == "nmos":
            rect(cell, PSD, strip_x0 - 0.1, tie_y - TIE_WIDTH / 2 - 0.1, strip_x1 + 0.1, tie_y + TIE_WIDTH / 2 + 0.1)
        else:
            well_top = active_y + terminals[0]["height"] + 0.5
            rect(cell, NWELL, x0 - 0.6, tie_y - TIE_WIDTH / 2 - 0.3, x_end + 0.6, well_top)

        row_top = max(track_y[(row_index, "gate", net)] for net in gate_nets) + TRACK_WIDTH / 2
        row_extent.append((y, row_top, x_end))
        y = row_top + ROW_SPACE

    # spines on Metal1 left of the rows: one for every port and every net with tracks in two channels
    channels = {}
    for (row_index, channel, net) in spans:
        channels.setdefault(net, set()).add((row_index, channel))
    spine_nets = [net for net in ports] + sorted(
        net for net, places in channels.items() if net not in ports and len(places) > 1)
    spine_x = {net: x0 - SPINE_OFFSET - k * TRACK_PITCH for k, net in enumerate(spine_nets)}

    # Metal2 tracks, reaching the spine where the net has one
    for (row_index, channel, net), positions in spans.items():
        ty = track_y[(row_index, channel, net)]
        left = min(positions)
        right = max(positions)
        if net in spine_x:
            left = spine_x[net]
            via1(cell, left, ty)
        rect(cell, METAL2, left - 0.2, ty - TRACK_WIDTH / 2, right + 0.2, ty + TRACK_WIDTH / 2)

    # spines and port pins
    block_top = row_extent[-1][1]
    for net in spine_nets:
        levels = [track_y[key] for key in spans if key[2] == net]
        sx = spine_x[net]
        bottom = min(levels) - 0.2
        top = max(levels) + 0.2
        if net in ports:
            top = block_top + 1.0
            rect(cell, METAL1_PIN, sx - TRACK_WIDTH / 2, top - 0.6, sx + TRACK_WIDTH / 2, top)
            cell.add(gdstk.Label(net, (sx, top - 0.3), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
        rect(cell, METAL1, sx - TRACK_WIDTH / 2, bottom, sx + TRACK_WIDTH / 2, top)

    # label the inner nets with their schematic names
    # The testbenches seed these nodes by name in the extracted netlists.
    for net, (x, y) in anchors.items():
        if net not in ports:
            cell.add(gdstk.Label(net, (x, y), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))

    # check that every matched group shares one centroid
    for group in block["matched"]:
        centroids = []
        for device in group:
            points = [point for part in device.split("+") for point in unit_centres[part]]
            centroids.append((sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)))
        for device, centroid in zip(group, centroids):
            if abs(centroid[0] - centroids[0][0]) > 0.005 or abs(centroid[1] - centroids[0][1]) > 0.005:
                sys.exit(f"{name}: centroid of {device} at ({centroid[0]:.3f}, {centroid[1]:.3f}) "
                         f"differs from {group[0]} at ({centroids[0][0]:.3f}, {centroids[0][1]:.3f})")
    return cell


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for name, block in BLOCKS.items():
        cell = draw_block(name, block)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        (x_min, y_min), (x_max, y_max) = cell.bounding_box()
        path = out / f"{name}.gds"
        library.write_gds(str(path))
        units = sum(len(row) + 2 for row in block["rows"])
        print(f"{name}: {len(block['rows'])} rows, {units} units with dummies, "
              f"{x_max - x_min:.2f} x {y_max - y_min:.2f} um, written to {path}")


if __name__ == "__main__":
    main()
