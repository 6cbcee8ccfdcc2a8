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


def write_gds(path, shapes, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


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
