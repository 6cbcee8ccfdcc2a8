# Antenna check tests
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "antenna.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# Gate of 0.4 um2 (GatPoly 0.4 um wide across Activ 1 um tall) under a Metal1 wire 0.5 um wide,
# so the Metal1 ratio is 200 (the Ant.b bar) at a wire length of 160 um
GATE_AREA = 0.4
WIRE_WIDTH = 0.5


def antenna_module():
    spec = importlib.util.spec_from_file_location("antenna", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_gate(path, ratio, diode=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gate")

    def draw(layer, *box):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    # Draw the transistor with its drain and source left open
    draw(ACTIV, 0, 0, 1, 1)
    draw(GATPOLY, 0.3, -0.2, 0.7, 2.0)
    draw(CONT, 0.42, 1.5, 0.58, 1.66)
    length = ratio * GATE_AREA / WIRE_WIDTH
    draw(METAL1, 0.3, 1.4, 0.3 + length, 1.4 + WIRE_WIDTH)

    # Tie an N+ diode of 1 um2 to the wire
    if diode:
        draw(ACTIV, 2, 1, 3, 2)
        draw(CONT, 2.42, 1.5, 2.58, 1.66)
    layout.write(str(path))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


# Flag a long wire on a small gate with no diode
def test_long_wire(tmp_path):
    result = run(write_gate(tmp_path / "long.gds", 210), "--out", tmp_path / "run")
    assert result.returncode == 1
    assert "antenna gate: 7 violations" in result.stdout
    assert "  Ant.b_Metal1: 1" in result.stdout
    assert "places marked: 1" in result.stdout
    assert "Ant.e_" not in result.stdout


# Pass a wire under the bar, and a long wire with a diode
@pytest.mark.parametrize("ratio, diode", [(190, False), (210, True)])
def test_clean(tmp_path, ratio, diode):
    result = run(write_gate(tmp_path / "gate.gds", ratio, diode), "--out", tmp_path / "run")
    assert result.returncode == 0
    assert "antenna gate: 0 violations" in result.stdout
    assert "antenna: PASS, 1 files" in result.stdout


# Fail on a missing or garbled GDS without running the deck
def test_bad_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    result = run(tmp_path / "missing.gds", garbled, "--out", tmp_path / "run")
    assert result.returncode == 1
    assert f"antenna {tmp_path / 'missing.gds'}: FAIL, no GDS" in result.stdout
    assert f"antenna {garbled}: FAIL, cannot read" in result.stdout
    assert "antenna: FAIL, 2 files" in result.stdout


# Fail when the GDS has two top cells and none is named
def test_two_tops(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    result = run(tmp_path / "two.gds", "--out", tmp_path / "run")
    assert result.returncode == 1
    assert "has 2 top cells" in result.stdout


def report_text(rules, top="gate"):
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><top-cell>{top}</top-cell>'
            f"<categories>{categories}</categories><cells/><items/></report-database>\n")


def run_fake(tmp_path, monkeypatch, capsys, report, exit_code):
    deck = tmp_path / "fake_drc.py"
    lines = ["import sys", "from pathlib import Path",
             "folder = Path([a for a in sys.argv if a.startswith('--run_dir=')][0].split('=', 1)[1])"]
    if report is not None:
        lines.append(f"(folder / 'gate_gate_antenna.lyrdb').write_text({report!r})")
    lines.append(f"sys.exit({exit_code})")
    deck.write_text("\n".join(lines) + "\n")

    antenna = antenna_module()
    monkeypatch.setattr(antenna, "RUN_DRC", deck)
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    code = antenna.main([str(write_gate(tmp_path / "gate.gds", 10)), "--out", str(tmp_path / "run")])
    output = capsys.readouterr().out
    print(output)
    return code, output


# Pass a stand-in deck that writes a clean report, so the failures below are the report's
def test_fake_clean(tmp_path, monkeypatch, capsys):
    report = report_text(antenna_module().EXPECTED_RULES)
    code, output = run_fake(tmp_path, monkeypatch, capsys, report, 0)
    assert code == 0
    assert "antenna gate: 0 violations" in output


# Fail on a report that is missing, unreadable, cut short or for another cell, or on a deck that
# exits with an error
@pytest.mark.parametrize("report, exit_code, message", [
    (None, 0, "no report"),
    ("<report-database><categories>", 0, "cannot parse"),
    (report_text(["Ant.a"]), 0, "lacks rules Ant.c"),
    (report_text(antenna_module().EXPECTED_RULES, top="other"), 0, "reports on cell 'other'"),
    (report_text(antenna_module().EXPECTED_RULES), 1, "reported no violation"),
    (report_text(antenna_module().EXPECTED_RULES), 3, "deck exited with 3"),
])
def test_bad_report(tmp_path, monkeypatch, capsys, report, exit_code, message):
    code, output = run_fake(tmp_path, monkeypatch, capsys, report, exit_code)
    assert code == 1
    assert "FAIL" in output
    assert message in output
    assert "violations" not in output
