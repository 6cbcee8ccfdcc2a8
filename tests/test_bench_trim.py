# Trim testbench seed tests

from pathlib import Path

import pytest

from caelith import bench_trim

CASES = Path(__file__).resolve().parent / "cases"


def test_walk_seeds_take_the_last_point():
    seeds = bench_trim.read_walk(CASES / "walk_small.txt")
    assert seeds == pytest.approx({"vref": 0.46, "xdut.pg": 0.91, "xdut.b": 0.9102, "xdut.ng": 0.21})


def test_walk_seeds_skip_device_nodes():
    seeds = bench_trim.read_walk(CASES / "walk_small.txt")
    assert not any("#" in node or node.startswith("n.") for node in seeds)


def test_seed_lines_follow_the_code_on_inverted_pins():
    seeds = {"xdut.pg": 0.9, "xdut.xtrim.t3b": 0.0, "xdut.xtrim.t0b": 1.2, "xdut.xtrim.u0": 0.48}
    lines = bench_trim.seed_lines(seeds, code=1, vdd=1.2, index="0")

    # bit 3 off: its inverted line high; bit 0 on: low
    assert "alterparam seed_1 = 1.2" in lines
    assert "alterparam seed_2 = 0" in lines

    # every other node from the sweep
    assert "let seed_value = v(xdut.xtrim.u0)[0]" in lines
    assert lines[-1] == "alterparam seed_3 = $&seed_value"


def test_missing_walk_fails(tmp_path):
    with pytest.raises(OSError):
        bench_trim.read_walk(tmp_path / "walk.raw")


def test_garbled_walk_fails(tmp_path):
    path = tmp_path / "walk.raw"
    path.write_text("not a raw file\n")
    with pytest.raises(bench_trim.BenchError):
        bench_trim.read_walk(path)


def test_short_walk_fails(tmp_path):
    text = (CASES / "walk_small.txt").read_text().splitlines()
    path = tmp_path / "walk.raw"
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(bench_trim.BenchError):
        bench_trim.read_walk(path)


def test_walk_without_vref_fails(tmp_path):
    text = (CASES / "walk_small.txt").read_text().replace("v(vref)", "v(vout)")
    path = tmp_path / "walk.raw"
    path.write_text(text)
    with pytest.raises(bench_trim.BenchError):
        bench_trim.read_walk(path)
