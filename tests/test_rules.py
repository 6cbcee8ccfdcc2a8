# Layout rule measurement tests
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)
CENTROID = (63, 1)


def add_shapes(layout, cell, shapes=(), labels=()):
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for string, (x, y) in labels:
        cell.shapes(layout.layer(*CENTROID)).insert(db.DText(string, x, y))


def write_gds(path, shapes, top="core", labels=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    if labels is None:
        labels = [summary(top, 0)]
    add_shapes(layout, cell, shapes, labels)
    layout.write(str(path))
    return path


def summary(cell, groups, tolerance="0.060"):
    return f"centroid {cell} tolerance={tolerance} groups={groups}", (0, 0)


def group_units(group, distance, moved_first=False, moved="MC"):
    # MA and MB are centred on (5, 0). The moved member holds a third of the units, so it is
    # shifted by 1.5 times the distance to leave it that far from the common centre.
    shift = 1.5 * distance
    centred = [("MA", 0, 0), ("MA", 10, 0), ("MB", 5, -3), ("MB", 5, 3)]
    offset = [(moved, 5 + shift, 5), (moved, 5 + shift, -5)]
    units = offset + centred if moved_first else centred + offset
    return [(f"unit {group} {member}", (x, y)) for member, x, y in units]


def tie(left, bottom, right, top, margin=0.2):
    box = (left - margin, bottom - margin, right + margin, top + margin)
    return [(ACTIV, (left, bottom, right, top)), (PSD, box)]


# N+ area 2 um wide with an abutting tie, so that LU.b runs and passes beside metal cases
CLEAN_TAP = [(ACTIV, (-100, -100, -98, -99))] + tie(-98, -100, -97, -99)


def run(path, *arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def figure(output, rule, layer=""):
    pattern = rf"^{re.escape(rule)} {re.escape(layer)}\s*worst ([0-9.]+) um.*, (\d+) violations$"
    match = re.search(pattern, output, re.MULTILINE)
    assert match, f"no {rule} {layer} figure in:\n{output}"
    return float(match.group(1)), int(match.group(2))


def group_figure(output, group):
    pattern = rf"^centroid {re.escape(group)} worst ([0-9.]+) um \((\S+)\) \(max ([0-9.]+)\)$"
    matches = re.findall(pattern, output, re.MULTILINE)
    assert matches, f"no centroid figure for {group} in:\n{output}"
    return [(float(distance), member, float(tolerance)) for distance, member, tolerance in matches]


def assert_unrunnable(result):
    assert re.search(r"^rules: FAIL, ", result.stdout, re.MULTILINE), result.stdout
    assert result.returncode == 2


def no_figure(output, rule, layer):
    match = re.search(rf"^{re.escape(rule)} {layer} no space under .*, 0 violations$", output, re.MULTILINE)
    assert match, f"{rule} {layer} reported a space in:\n{output}"


# Check LU.b with the tie at either side, written first or last
@pytest.mark.parametrize("distance, code", [(19.0, 0), (21.0, 1)])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("tie_first", [False, True])
def test_latchup_distance(tmp_path, distance, code, side, tie_first):
    nplus = [(ACTIV, (0, 0, 2, 1))]
    if side == "right":
        ties = tie(distance, 0, distance + 1, 1)
    else:
        ties = tie(2 - distance - 1, 0, 2 - distance, 1)
    shapes = ties + nplus if tie_first else nplus + ties
    result = run(write_gds(tmp_path / "lu.gds", shapes))
    worst, violations = figure(result.stdout, "LU.b")
    assert worst == pytest.approx(distance, abs=0.01)
    assert violations == (code == 1)
    assert result.returncode == code


# Measure LU.b from the far corner of the area, not from its centre
def test_latchup_far_corner(tmp_path):
    shapes = [(ACTIV, (0, 0, 15, 15))] + tie(-1, -1, 0, 0, margin=0)
    result = run(write_gds(tmp_path / "corner.gds", shapes))
    worst, violations = figure(result.stdout, "LU.b")
    assert worst == pytest.approx(15 * 2 ** 0.5, abs=0.01)
    assert violations == 1
    assert result.returncode == 1


# Ignore N+ inside NWell and ties inside NWell
def test_latchup_wells(tmp_path):
    shapes = ([(ACTIV, (0, 0, 2, 1)), (ACTIV, (40, 0, 42, 1)), (NWELL, (39, -1, 43, 2))]
              + tie(5, 0, 6, 1) + tie(-30, 0, -29, 1) + [(NWELL, (-31, -1, -28, 2))])
    result = run(write_gds(tmp_path / "wells.gds", shapes))
    worst, violations = figure(result.stdout, "LU.b")
    assert worst == pytest.approx(5.0, abs=0.01)
    assert result.returncode == 0


# Check the space beside a wide line with the narrow line on either side
@pytest.mark.parametrize("rule, layer, gap, code", [
    ("M1.e", METAL1, 0.21, 1), ("M1.e", METAL1, 0.23, 0),
    ("Mn.e", METAL2, 0.23, 1), ("Mn.e", METAL2, 0.25, 0),
])
@pytest.mark.parametrize("narrow_below", [False, True])
def test_wide_spacing(tmp_path, rule, layer, gap, code, narrow_below):
    wide = (layer, (0, 0, 20, 0.5))
    if narrow_below:
        narrow = (layer, (0, -gap - 0.2, 20, -gap))
    else:
        narrow = (layer, (0, 0.5 + gap, 20, 0.7 + gap))
    shapes = CLEAN_TAP + ([narrow, wide] if narrow_below else [wide, narrow])
    result = run(write_gds(tmp_path / "wide.gds", shapes))
    name = "Metal1" if layer == METAL1 else "Metal2"
    worst, violations = figure(result.stdout, rule, name)
    assert worst == pytest.approx(gap, abs=0.001)
    assert violations == code
    assert result.returncode == code


# Leave a narrow pair, a 0.3 um line and a short run to the minimum space rule
@pytest.mark.parametrize("shapes", [
    [(METAL1, (0, 0, 20, 0.16)), (METAL1, (0, 0.37, 20, 0.53))],
    [(METAL1, (0, 0, 20, 0.3)), (METAL1, (0, 0.51, 20, 0.67))],
    [(METAL1, (0, 0, 20, 0.5)), (METAL1, (19.1, 0.71, 30, 0.87))],
], ids=["narrow-pair", "width-0.30", "run-0.9"])
def test_not_wide(tmp_path, shapes):
    result = run(write_gds(tmp_path / "narrow.gds", CLEAN_TAP + shapes))
    no_figure(result.stdout, "M1.e", "Metal1")
    assert result.returncode == 0


# Apply the 0.6 um rule to lines and runs above 10 um
def test_wide_spacing_ten_micron(tmp_path):
    shapes = CLEAN_TAP + [(METAL1, (0, 0, 30, 12)), (METAL1, (0, 12.5, 30, 13))]
    result = run(write_gds(tmp_path / "m1f.gds", shapes))
    assert figure(result.stdout, "M1.f", "Metal1") == (pytest.approx(0.5, abs=0.001), 1)
    no_figure(result.stdout, "M1.e", "Metal1")
    assert result.returncode == 1


def test_topmetal2_spacing(tmp_path):
    shapes = CLEAN_TAP + [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
    result = run(write_gds(tmp_path / "tm2.gds", shapes))
    assert figure(result.stdout, "TM2.bR", "TopMetal2") == (pytest.approx(4.0, abs=0.001), 1)
    assert result.returncode == 1


# Fail every check that cannot run
def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert run(path).returncode == 2


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "top.gds", CLEAN_TAP)
    assert run(path, "caelith_bmc").returncode == 2


def test_no_nplus(tmp_path):
    path = write_gds(tmp_path / "metal.gds", [(METAL1, (0, 0, 20, 0.5))])
    assert run(path).returncode == 2


# Check a group with the moved member written first or last
@pytest.mark.parametrize("distance, code", [(0.058, 0), (0.062, 1)])
@pytest.mark.parametrize("moved_first", [False, True])
def test_centroid_offset(tmp_path, distance, code, moved_first):
    labels = [summary("core", 1)] + group_units("core/1", distance, moved_first)
    result = run(write_gds(tmp_path / "centroid.gds", CLEAN_TAP, labels=labels))
    assert group_figure(result.stdout, "core/1") == [(pytest.approx(distance, abs=0.0005), "MC", 0.06)]
    worst, violations = figure(result.stdout, "centroid")
    assert worst == pytest.approx(distance, abs=0.0005)
    assert violations == code
    assert result.returncode == code


# Judge every group of a cell, joined members included
def test_centroid_two_groups(tmp_path):
    labels = ([summary("core", 2)] + group_units("core/1", 0.030, moved="MF1+MFL3")
              + group_units("core/2", 0.062))
    result = run(write_gds(tmp_path / "groups.gds", CLEAN_TAP, labels=labels))
    assert group_figure(result.stdout, "core/1") == [(pytest.approx(0.030, abs=0.0005), "MF1+MFL3", 0.06)]
    assert group_figure(result.stdout, "core/2") == [(pytest.approx(0.062, abs=0.0005), "MC", 0.06)]
    assert figure(result.stdout, "centroid") == (pytest.approx(0.062, abs=0.0005), 1)
    assert result.returncode == 1


def test_centroid_no_group(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", CLEAN_TAP))
    assert re.search(r"^centroid core: no matched group$", result.stdout, re.MULTILINE)
    assert re.search(r"^centroid no matched group, 0 violations$", result.stdout, re.MULTILINE)
    assert result.returncode == 0


def write_hierarchy(path, distance, placements):
    # Split MC over two placements of a unit cell, one turned by 180 degrees, so that
    # the offset only comes out right when every level of the hierarchy is applied
    layout = db.Layout()
    layout.dbu = 0.001
    chip = layout.create_cell("chip")
    block = layout.create_cell("block")
    unit = layout.create_cell("unit_mc")
    add_shapes(layout, chip, CLEAN_TAP, [summary("chip", 0)])
    labels = [summary("block", 1)] + [label for label in group_units("block/1", distance)
                                      if not label[0].endswith("MC")]
    add_shapes(layout, block, labels=labels)
    add_shapes(layout, unit, labels=[("unit block/1 MC", (0, 5))])

    x = 5 + 1.5 * distance
    for rotation in (0, 2):
        block.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(rotation, False, x, 0)))
    for trans in placements:
        chip.insert(db.DCellInstArray(block.cell_index(), trans))
    layout.write(str(path))
    return path


# Read labels through two levels of placement, the block offset and turned by 90 degrees
@pytest.mark.parametrize("distance, code", [(0.058, 0), (0.062, 1)])
def test_centroid_hierarchy(tmp_path, distance, code):
    path = write_hierarchy(tmp_path / "chip.gds", distance, [db.DTrans(1, False, 100, 50)])
    result = run(path)
    assert group_figure(result.stdout, "block/1") == [(pytest.approx(distance, abs=0.0005), "MC", 0.06)]
    assert re.search(r"^centroid chip: no matched group$", result.stdout, re.MULTILINE)
    assert figure(result.stdout, "centroid") == (pytest.approx(distance, abs=0.0005), code)
    assert result.returncode == code


# Judge each placement of a block on its own; pooled, these two would pass at 0.044 um
def test_centroid_two_placements(tmp_path):
    placements = [db.DTrans(0, False, 0, 0), db.DTrans(1, False, 100, 50)]
    result = run(write_hierarchy(tmp_path / "chip.gds", 0.062, placements))
    figures = group_figure(result.stdout, "block/1 at (0.000, 0.000)")
    figures += group_figure(result.stdout, "block/1 at (100.000, 50.000)")
    assert figures == [(pytest.approx(0.062, abs=0.0005), "MC", 0.06)] * 2
    assert figure(result.stdout, "centroid") == (pytest.approx(0.062, abs=0.0005), 2)
    assert result.returncode == 1


# Fail a centroid check whose labels cannot be judged
@pytest.mark.parametrize("labels", [
    [summary("core", 1), ("centroid core tolerance=0.060", (0, 0))] + group_units("core/1", 0),
    [summary("core", 1), ("unit core/1", (0, 0))] + group_units("core/1", 0),
    [summary("core", 1), ("unit core/x MA", (0, 0))] + group_units("core/1", 0),
    [summary("core", 0, tolerance="0")],
    [summary("core", 0)] + group_units("block/1", 0),
    [summary("core", 2)] + group_units("core/1", 0),
    [summary("core", 1)] + group_units("core/2", 0),
    [summary("core", 0)] + group_units("core/1", 0),
    [summary("core", 1), ("unit core/1 MA", (0, 0)), ("unit core/1 MA", (1, 0))],
    [summary("core", 0), summary("core", 0)],
    group_units("core/1", 0),
    [],
], ids=["summary-garbled", "unit-garbled", "group-garbled", "zero-tolerance", "no-summary-for-cell",
        "fewer-groups", "wrong-group", "groups-0-with-units", "one-member", "two-summaries",
        "units-only", "no-labels"])
def test_centroid_unrunnable(tmp_path, labels):
    assert_unrunnable(run(write_gds(tmp_path / "labels.gds", CLEAN_TAP, labels=labels)))


def test_text_file(tmp_path):
    path = tmp_path / "caelith.gds"
    path.write_text("* caelith_bmc netlist, not a stream file\n.end\n")
    assert_unrunnable(run(path))
