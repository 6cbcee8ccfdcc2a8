# Caelith block layouts

import math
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
    "caelith_ea": {
        "ports": ["VDD", "VSS", "PG", "INP", "INN", "OUT"],
        "devices": {
            "MT": {"type": "pmos", "w": 2.0, "l": 5.0, "d": "TAIL", "g": "PG", "s": "VDD", "units": 2},
            "MI1": {"type": "pmos", "w": 10.0, "l": 0.75, "d": "D1", "g": "INP", "s": "TAIL", "b": "TAIL",
                    "units": 4},
            "MI2": {"type": "pmos", "w": 10.0, "l": 0.75, "d": "OUT", "g": "INN", "s": "TAIL", "b": "TAIL",
                    "units": 4},
            "ML1": {"type": "nmos", "w": 0.3, "l": 10.0, "d": "D1", "g": "D1", "s": "VSS",
                    "series": ["L1", "L2", "L3", "L4"]},
            "ML2": {"type": "nmos", "w": 0.3, "l": 10.0, "d": "OUT", "g": "D1", "s": "VSS",
                    "series": ["L5", "L6", "L7", "L8"]},
        },
        # The pair sits in its own n-well on TAIL, at the top, away from the tail's well on VDD.
        "rows": [
            ["MT", "MT"],
            ["ML1", "ML2", "ML1", "ML2", "ML1", "ML2"],
            ["dummy", "ML2", "dummy", "ML1", "ML2", "ML1"],
            ["MI1", "MI2", "MI2", "MI1", "MI1", "MI2", "MI2", "MI1"],
        ],
        "matched": [["MI1", "MI2"], ["ML1", "ML2"]],
        # compensation, bottom plates on VSS
        "caps": [
            {"name": "XCC_1", "top": "OUT", "bottom": "VSS", "w": 40.0, "l": 40.0},
            {"name": "XCC_2", "top": "OUT", "bottom": "VSS", "w": 40.0, "l": 40.0},
        ],
    },
    "caelith_trim": {
        # The top cell places this block flipped, so the first spines land farthest from the stack:
        # the TRIM pins' wires leave to the left edge past no other pin, and ITRIM meets the stack.
        "ports": ["TRIM3", "TRIM2", "TRIM1", "TRIM0", "VDD", "VSS", "PG", "ITRIM"],
        "devices": {
            "MU3": {"type": "pmos", "w": 1.26, "l": 3.15, "d": "U3", "g": "PG", "s": "VDD", "units": 4},
            "MU2": {"type": "pmos", "w": 1.26, "l": 3.15, "d": "U2", "g": "PG", "s": "VDD", "units": 2},
            "MU1": {"type": "pmos", "w": 1.26, "l": 3.15, "d": "U1", "g": "PG", "s": "VDD", "units": 1},
            "MU0": {"type": "pmos", "w": 1.26, "l": 3.15, "d": "U0", "g": "PG", "s": "VDD", "series": ["V0"]},
            "SA3": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "ITRIM", "g": "T3B", "s": "U3", "units": 1},
            "SD3": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "VSS", "g": "TRIM3", "s": "U3", "units": 1},
            "SA2": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "ITRIM", "g": "T2B", "s": "U2", "units": 1},
            "SD2": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "VSS", "g": "TRIM2", "s": "U2", "units": 1},
            "SA1": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "ITRIM", "g": "T1B", "s": "U1", "series": ["A1"]},
            "SD1": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "VSS", "g": "TRIM1", "s": "U1", "series": ["D1"]},
            "SA0": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "ITRIM", "g": "T0B", "s": "U0", "series": ["A0"]},
            "SD0": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "VSS", "g": "TRIM0", "s": "U0", "series": ["D0"]},
            "IP3": {"type": "pmos", "w": 0.15, "l": 1.0, "d": "T3B", "g": "TRIM3", "s": "VDD", "units": 1},
            "IP2": {"type": "pmos", "w": 0.15, "l": 1.0, "d": "T2B", "g": "TRIM2", "s": "VDD", "units": 1},
            "IP1": {"type": "pmos", "w": 0.15, "l": 1.0, "d": "T1B", "g": "TRIM1", "s": "VDD", "units": 1},
            "IP0": {"type": "pmos", "w": 0.15, "l": 1.0, "d": "T0B", "g": "TRIM0", "s": "VDD", "units": 1},
            "IN3": {"type": "nmos", "w": 0.15, "l": 10.0, "d": "T3B", "g": "TRIM3", "s": "VSS",
                    "series": ["T3S1", "T3S2", "T3S3", "T3S4", "T3S5", "T3S6", "T3S7"]},
            "IN2": {"type": "nmos", "w": 0.15, "l": 10.0, "d": "T2B", "g": "TRIM2", "s": "VSS",
                    "series": ["T2S1", "T2S2", "T2S3", "T2S4", "T2S5", "T2S6", "T2S7"]},
            "IN1": {"type": "nmos", "w": 0.15, "l": 10.0, "d": "T1B", "g": "TRIM1", "s": "VSS",
                    "series": ["T1S1", "T1S2", "T1S3", "T1S4", "T1S5", "T1S6", "T1S7"]},
            "IN0": {"type": "nmos", "w": 0.15, "l": 10.0, "d": "T0B", "g": "TRIM0", "s": "VSS",
                    "series": ["T0S1", "T0S2", "T0S3", "T0S4", "T0S5", "T0S6", "T0S7"]},
        },
        "rows": [
            # Each inverter string has a row of its own, so that its inner nodes close between
            # neighbours. Split over two rows, the middle node ran on a spine beside the TRIM
            # spines, and its coupling stopped ngspice's transient operating point at ss.
            ["IN3"] * 8, ["IN2"] * 8, ["IN1"] * 8, ["IN0"] * 8,
            ["IP3", "IP2", "IP1", "IP0"],
            ["SA3", "SD3", "SA2", "SD2"],
            ["SA1", "SA1", "SD1", "SD1"],
            ["SA0", "SA0", "SD0", "SD0"],
            ["MU3", "MU0", "MU3"],
            ["MU2", "MU1", "MU2"],
            ["MU3", "MU0", "MU3"],
        ],
        # bit 1 at the centre, bit 3 at the corners, bits 2 and 0 on the two axes
        "matched": [["MU3", "MU2", "MU1", "MU0"]],
        # Every unit row carries three source and drain tracks, so that the three rows of the array
        # have one pitch and the middle row sits halfway between the others.
        "min_tracks": 3,
    },
    "caelith_startup": {
        "ports": ["VDD", "VSS", "NG", "A", "B", "VREF"],
        "devices": {
            "MS": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "NG", "g": "D", "s": "A", "series": ["S1", "S2", "S3"]},
            "MU": {"type": "pmos", "w": 0.15, "l": 10.0, "d": "Y", "g": "D", "s": "VDD", "series": ["U1"]},
            "MC": {"type": "pmos", "w": 1.0, "l": 1.0, "d": "D", "g": "A", "s": "VDD", "units": 1},
            "MZ": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "D", "g": "Y", "s": "NG", "units": 1},
            "MV": {"type": "nmos", "w": 1.0, "l": 10.0, "d": "Y", "g": "VREF", "s": "VSS", "units": 1},
        },
        "rows": [
            ["MZ", "MV"],
            ["MC"],
            ["MS"] * 2,
            ["MS"] * 2,
            ["MU"] * 2,
        ],
        "matched": [],
        # push hold on D
        "caps": [{"name": "XCD", "top": "D", "bottom": "VSS", "w": 18.0, "l": 18.0}],
    },
}

# Top cell: a lower tier of blocks with their pins up and an upper tier turned over with its pins
# down, both onto one channel of Metal3 tracks. Block ports join the top cell's nets of the same
# name unless mapped here.
TOP = {
    # The trim is flipped left for right, so that its pins sit at its right edge beside the stack's.
    "lower": [("caelith_trim", "flipped"), ("caelith_stack", "upright"), ("caelith_ea", "upright")],
    "upper": [("caelith_bmc", "turned"), ("caelith_startup", "mirrored")],
    "nets": {
        "caelith_bmc": {"A": "PG"},
        "caelith_ea": {"INP": "PG", "INN": "B", "OUT": "NG"},
        "caelith_startup": {"A": "PG"},
    },
    # Channel tracks from the lower tier up. The trim pins' tracks carry only the stubs that leave
    # the trim block to the left edge, so no analog net runs beside them.
    "tracks": ["TRIM3", "TRIM2", "TRIM1", "TRIM0", "VSS", "ITRIM", "PG", "NG", "B", "VREF", "VDD"],
    "rails": ["VDD", "VSS"],
    # x of the upper tier's left edge. At 0 the core's turned pin edge ends near the amplifier's
    # pins, so that NG and B, the loop's high-impedance nodes, stay short.
    "upper_offset": 0.0,
    # VREF filter, beside the start-up at the right end of the upper tier
    "cap": {"name": "XCF", "top": "VREF", "bottom": "VSS", "w": 18.0, "l": 18.0},
    "left_pins": ["TRIM3", "TRIM2", "TRIM1", "TRIM0"],
    "right_pins": ["VDD", "VSS", "VREF"],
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
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
# Text that neither the kit's DRC nor Magic reads: layout/rules.py finds the matched units by it.
MARK_TEXT = (63, 1)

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
WELL_SPACE = 1.8         # between n-wells on different nets (NW.b1)
CENTROID_TOLERANCE = TRACK_PITCH / 10

# MIM capacitors, as the kit's cmim cell draws them
MIM_ENCLOSURE = 0.6      # Metal5 around MIM
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_MARGIN = 0.36       # MIM around Vmim
TOP_ENCLOSURE = 0.42     # TopMetal1 around Vmim and TopVia1
TOP_WIDTH = 1.64
STACK_LANDING = 0.42     # Metal3 and Metal4 squares of a via stack, above the minimum area
ISLAND = 1.0             # Metal5 under the TopVia1 of a top plate
CAP_GAP = 2.0            # between the Metal5 plates of two capacitors
CAP_TRACK_PITCH = 1.6
BLOCK_GAP = 4.0          # between blocks of a tier
RAIL_WIDTH = 2.0
TRACK_GAP = 0.5          # Metal3 space between channel tracks
EDGE_MARGIN = 1.0


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL1, x, y, LANDING)


def via_stack(cell, x, y, top):
    """Vias from Metal2 up to Metal3, Metal4 or Metal5 at one point, with landings between."""
    layers = [METAL2, METAL3, METAL4, METAL5]
    vias = [VIA2, VIA3, VIA4]
    for level in range(layers.index(top)):
        square(cell, vias[level], x, y, VIA)
        if 0 < level + 1 < len(layers) - 1 and layers[level + 1] != top:
            square(cell, layers[level + 1], x, y, STACK_LANDING)
    square(cell, METAL2, x, y, STACK_LANDING)


def draw_cap(cell, x, y, width, length):
    """cap_cmim with the lower left MIM corner at (x, y): MIM, Metal5 bottom plate, Vmim array, TopMetal1."""
    rect(cell, MIM, x, y, x + width, y + length)
    rect(cell, METAL5, x - MIM_ENCLOSURE, y - MIM_ENCLOSURE, x + width + MIM_ENCLOSURE, y + length + MIM_ENCLOSURE)
    pitch = VMIM_SIZE + VMIM_SPACE
    firsts = []
    for size in (width, length):
        count = int((size - 2 * VMIM_MARGIN + VMIM_SPACE) / pitch + 1e-9)
        used = count * pitch - VMIM_SPACE + 2 * VMIM_MARGIN
        firsts.append((count, round((size - used) / 2 / 0.005) * 0.005 + VMIM_MARGIN))
    (count_x, first_x), (count_y, first_y) = firsts
    for i in range(count_x):
        for j in range(count_y):
            vx = x + first_x + i * pitch
            vy = y + first_y + j * pitch
            rect(cell, VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)
    top = (x + first_x - TOP_ENCLOSURE, y + first_y - TOP_ENCLOSURE,
           x + first_x + (count_x - 1) * pitch + VMIM_SIZE + TOP_ENCLOSURE,
           y + first_y + (count_y - 1) * pitch + VMIM_SIZE + TOP_ENCLOSURE)
    rect(cell, TOPMETAL1, *top)
    return top


def cap_tabs(cell, x, y, width, length, top_x, top_y, bottom_x, bottom_y):
    """Draw one capacitor and take its plates to Metal2 at (top_x, top_y) and (bottom_x, bottom_y).

    Both points lie above the capacitor. The top plate rises on TopMetal1 to a Metal5 island and the
    bottom plate on a Metal5 strip, each then down a via stack.
    """
    top = draw_cap(cell, x, y, width, length)
    rect(cell, TOPMETAL1, top_x - TOP_WIDTH / 2, top[3] - TOP_WIDTH, top_x + TOP_WIDTH / 2,
         top_y + VIA / 2 + TOP_ENCLOSURE + 0.2)
    square(cell, TOPVIA1, top_x, top_y, 0.42)
    square(cell, METAL5, top_x, top_y, ISLAND)
    via_stack(cell, top_x, top_y, METAL5)
    plate_top = y + length + MIM_ENCLOSURE
    rect(cell, METAL5, bottom_x - ISLAND / 2, plate_top - 0.1, bottom_x + ISLAND / 2, bottom_y + ISLAND / 2)
    via_stack(cell, bottom_x, bottom_y, METAL5)


def unit_terminals(device, index):
    """Left, gate and right nets of unit index; a series string runs left to right."""
    nodes = [device["d"]] + device.get("series", []) + [device["s"]]
    if "series" in device:
        return nodes[index], device["g"], nodes[index + 1]
    return device["d"], device["g"], device["s"]


def unit_count(device):
    return len(device["series"]) + 1 if "series" in device else device["units"]


def place_rows(block):
    """Slots of every row, dummies included: (device name, type, w, l, left, gate, right, bulk)."""
    devices = block["devices"]
    used = {name: 0 for name in devices}
    rows = []
    for names in block["rows"]:
        kinds = {(devices[name]["type"], devices[name]["w"], devices[name]["l"])
                 for name in names if name != "dummy"}
        if len(kinds) != 1:
            sys.exit(f"row {names} mixes unit sizes {sorted(kinds)}")
        kind, width, length = kinds.pop()
        bulks = {devices[name].get("b", "VDD" if kind == "pmos" else "VSS") for name in names if name != "dummy"}
        if len(bulks) != 1:
            sys.exit(f"row {names} mixes bulk nets {sorted(bulks)}")
        rail = bulks.pop()
        dummy = ("dummy", kind, width, length, rail, rail, rail, rail)
        slots = [dummy]
        for name in names:
            if name == "dummy":
                slots.append(dummy)
                continue
            device = devices[name]
            left, gate, right = unit_terminals(device, used[name])
            used[name] += 1
            slots.append((name, device["type"], device["w"], device["l"], left, gate, right, rail))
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
            bottom = round((first + k * step) / 0.005) * 0.005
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
    previous_well = None
    for row_index, slots in enumerate(rows):
        kind, width, length = slots[0][1:4]
        bulk = slots[0][7]

        # keep n-wells on different nets apart
        well = bulk if kind == "pmos" else None
        if well and previous_well and well != previous_well:
            y += WELL_SPACE
        previous_well = well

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
        active_y = tie_y + (max(len(sd_nets), block.get("min_tracks", 0)) + 1) * TRACK_PITCH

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
    caps = block.get("caps", [])
    cap_nets = []
    for cap in caps:
        for net in (cap["bottom"], cap["top"]):
            if net not in cap_nets:
                cap_nets.append(net)
    spine_nets = [net for net in ports] + sorted(
        net for net, places in channels.items() if net not in ports and (len(places) > 1 or net in cap_nets))
    spine_nets += [net for net in cap_nets if net not in spine_nets]
    spine_x = {net: x0 - SPINE_OFFSET - k * TRACK_PITCH for k, net in enumerate(spine_nets)}

    # capacitors below the rows, their plates joined to the spines by Metal2 tracks under the rows
    cap_track_y = {}
    if caps:
        plate_top = -1.0 - (len(cap_nets) - 1) * CAP_TRACK_PITCH - 1.2
        for k, net in enumerate(cap_nets):
            cap_track_y[net] = plate_top + 1.2 + k * CAP_TRACK_PITCH
        cap_x = min(spine_x.values())
        reach = {}
        for cap in caps:
            top_x = cap_x + cap["w"] - TOP_WIDTH
            bottom_x = cap_x + 1.0
            cap_tabs(cell, cap_x, plate_top - MIM_ENCLOSURE - cap["l"], cap["w"], cap["l"],
                     top_x, cap_track_y[cap["top"]], bottom_x, cap_track_y[cap["bottom"]])
            reach.setdefault(cap["top"], []).append(top_x)
            reach.setdefault(cap["bottom"], []).append(bottom_x)
            cap_x += cap["w"] + 2 * MIM_ENCLOSURE + CAP_GAP
        for net, ty in cap_track_y.items():
            ends = (min(reach[net] + [spine_x[net]]), max(reach[net] + [spine_x[net]]))
            via1(cell, spine_x[net], ty)
            rect(cell, METAL2, ends[0] - 0.25, ty - TRACK_WIDTH / 2, ends[1] + 0.25, ty + TRACK_WIDTH / 2)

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
    pins = {}
    for net in spine_nets:
        levels = [track_y[key] for key in spans if key[2] == net]
        if net in cap_track_y:
            levels.append(cap_track_y[net])
        sx = spine_x[net]
        if not levels:
            # a port that no device in this block uses gets its pin only
            levels = [block_top]
        bottom = min(levels) - 0.2
        top = max(levels) + 0.2
        if net in ports:
            top = block_top + 1.0
            rect(cell, METAL1_PIN, sx - TRACK_WIDTH / 2, top - 0.6, sx + TRACK_WIDTH / 2, top)
            pins[net] = (sx, top - 0.3)
            cell.add(gdstk.Label(net, (sx, top - 0.3), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
        rect(cell, METAL1, sx - TRACK_WIDTH / 2, bottom, sx + TRACK_WIDTH / 2, top)

    # label the inner nets with their schematic names
    # The testbenches seed these nodes by name in the extracted netlists.
    for net, (x, y) in anchors.items():
        if net not in ports:
            cell.add(gdstk.Label(net, (x, y), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))

    # mark every matched unit's gate for the centroid measurement of layout/rules.py
    groups = block["matched"]
    mark = {"layer": MARK_TEXT[0], "texttype": MARK_TEXT[1]}
    cell.add(gdstk.Label(f"centroid {name} tolerance={CENTROID_TOLERANCE:.3f} groups={len(groups)}",
                         (x0, 0.0), **mark))
    for index, group in enumerate(groups, 1):
        for member in group:
            for part in member.split("+"):
                for point in unit_centres[part]:
                    cell.add(gdstk.Label(f"unit {name}/{index} {member}", point, **mark))
    return cell, pins

def place(cell, pins, how, x_left, y_edge, facing_up):
    """Reference one block with its bounding box left at x_left and its pin edge at y_edge."""
    rotation, reflect = {"upright": (0, False), "mirrored": (0, True), "turned": (math.pi, False),
                         "flipped": (math.pi, True)}[how]
    probe = gdstk.Reference(cell, (0, 0), rotation=rotation, x_reflection=reflect)
    (x0, y0), (x1, y1) = probe.bounding_box()
    origin = (x_left - x0, y_edge - (y1 if facing_up else y0))
    reference = gdstk.Reference(cell, origin, rotation=rotation, x_reflection=reflect)
    placed = {}
    for net, (px, py) in pins.items():
        if reflect:
            py = -py
        if rotation:
            px, py = -px, -py
        placed[net] = (px + origin[0], py + origin[1])
    return reference, placed, x_left + (x1 - x0)


def draw_top(blocks):
    top = gdstk.Cell("caelith")

    # channel tracks, lower tier pins at y = 0
    track_y = {}
    y = 1.0
    for net in TOP["tracks"]:
        width = RAIL_WIDTH if net in TOP["rails"] else TRACK_WIDTH
        track_y[net] = y + width / 2
        y += width + TRACK_GAP
    channel_top = y + 0.5

    # tiers
    ends = {}
    x_right = 0.0
    for tier, facing_up, y_edge, x_start in (("lower", True, 0.0, 0.0),
                                             ("upper", False, channel_top, TOP["upper_offset"])):
        x = x_start
        for name, how in TOP[tier]:
            cell, pins = blocks[name]
            reference, placed, x = place(cell, pins, how, x, y_edge, facing_up)
            top.add(reference)
            for port, point in placed.items():
                net = TOP["nets"].get(name, {}).get(port, port)
                ends.setdefault(net, []).append((point, facing_up))
            x += BLOCK_GAP
        x_right = max(x_right, x - BLOCK_GAP)

    # VREF filter at the right end of the upper tier, its plates dropped onto the channel
    # The capacitor is drawn with its tabs above it, the top plate's tab at y = 0, then turned over
    # onto the channel.
    cap = TOP["cap"]
    x_cap = x + MIM_ENCLOSURE        # one block gap past the upper tier
    drawn = gdstk.Cell("cap")
    tab_bottom = track_y[cap["top"]] - track_y[cap["bottom"]]
    cap_tabs(drawn, 0.0, -1.5 - MIM_ENCLOSURE - cap["l"], cap["w"], cap["l"],
             cap["w"] - TOP_WIDTH, 0.0, 1.0, tab_bottom)
    for polygon in drawn.polygons:
        top.add(polygon.mirror((0, 0), (1, 0)).translate(x_cap, track_y[cap["top"]]))
    ends.setdefault(cap["top"], []).append(((x_cap + cap["w"] - TOP_WIDTH, track_y[cap["top"]]), None))
    ends.setdefault(cap["bottom"], []).append(((x_cap + 1.0, track_y[cap["bottom"]]), None))
    x_right = max(x_right, x_cap + cap["w"] + MIM_ENCLOSURE)

    # risers on Metal2 from each pin to its track
    risers = []
    for net, points in ends.items():
        if net not in track_y:
            sys.exit(f"caelith: no channel track for {net}")
        ty = track_y[net]
        for (px, py), facing_up in points:
            if facing_up is None:
                continue
            via1(top, px, py)
            square(top, VIA2, px, ty, VIA)
            low, high = sorted((py, ty))
            rect(top, METAL2, px - TRACK_WIDTH / 2, low - 0.2, px + TRACK_WIDTH / 2, high + 0.2)
            risers.append((px, low - 0.2, high + 0.2, net))
    for first, second in ((a, b) for a in risers for b in risers if a < b):
        if abs(first[0] - second[0]) < TRACK_WIDTH + 0.25 and first[1] < second[2] and second[1] < first[2] \
                and first[3] != second[3]:
            sys.exit(f"caelith: risers of {first[3]} and {second[3]} meet at x = {first[0]:.2f}")

    # tracks on Metal3, pins at the edges
    x_left = -EDGE_MARGIN
    x_edge = x_right + EDGE_MARGIN
    for net, points in ends.items():
        ty = track_y[net]
        xs = [point[0] for point, _ in points]
        left, right = min(xs) - 0.25, max(xs) + 0.25
        if net in TOP["left_pins"]:
            left = x_left
        if net in TOP["right_pins"]:
            right = x_edge
        width = RAIL_WIDTH if net in TOP["rails"] else TRACK_WIDTH
        rect(top, METAL3, left, ty - width / 2, right, ty + width / 2)
        print(f"caelith: {net} track {right - left:.1f} um, {len(points)} pins")
        if net in TOP["left_pins"] + TOP["right_pins"]:
            pin_x = left if net in TOP["left_pins"] else right - 1.0
            rect(top, METAL3_PIN, pin_x, ty - width / 2, pin_x + 1.0, ty + width / 2)
            top.add(gdstk.Label(net, (pin_x + 0.5, ty), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
    return top


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    blocks = {}
    for name, block in BLOCKS.items():
        cell, pins = draw_block(name, block)
        blocks[name] = (cell, pins)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        (x_min, y_min), (x_max, y_max) = cell.bounding_box()
        path = out / f"{name}.gds"
        library.write_gds(str(path))
        units = sum(len(row) + 2 for row in block["rows"])
        print(f"{name}: {len(block['rows'])} rows, {units} units with dummies, "
              f"{x_max - x_min:.2f} x {y_max - y_min:.2f} um, written to {path}")

    top = draw_top(blocks)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    (x_min, y_min), (x_max, y_max) = top.bounding_box()
    path = out / "caelith.gds"
    library.write_gds(str(path))
    print(f"caelith: {len(top.references)} blocks, {x_max - x_min:.2f} x {y_max - y_min:.2f} um, "
          f"written to {path}")


if __name__ == "__main__":
    main()
