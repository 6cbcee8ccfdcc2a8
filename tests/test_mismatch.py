# Mismatch spread tests

import shutil
from pathlib import Path

import pytest

from caelith import mismatch, trim
from caelith.mismatch import MismatchError

CASE = Path(__file__).parent / "cases" / "mismatch"


@pytest.fixture
def samples():
    return mismatch.collect(CASE, 4)


def test_every_sample_is_read_and_the_nominal_run_left_out(samples):
    assert [sample.seed for sample in samples] == [110001, 110002, 110003, 110004]
    assert samples[1].figures["regret_ppm"] == pytest.approx(3.5)
    assert samples[1].figures["best_code"] == 10


def test_failed_sample_is_kept_with_its_reason(samples):
    failed = samples[3]
    assert failed.figures is None
    assert failed.failure == "code 4: B and A differ by 201.33 mV, the sweep left the operating point"


def test_report_known_answers(samples):
    text = mismatch.report(samples, 8)
    assert "4 mismatch samples, seeds 110001 to 110004: 3 ran, 1 failed" in text
    assert "      0 to 2        1  #\n      2 to 4        1  #\n      4 to 6        0" in text
    assert "     22 to 24       1  #\n" in text
    assert "  best_code      10.00    1.00   9.00  11.00" in text
    assert "  best_code_fine 10.00    1.15   9.10  11.30" in text
    assert "centred code 8: b +2.00 codes (mean best_code_fine less the centred code), best code σ 1.15 codes" in text
    assert "samples over 20 ppm/C regret or 150 ppm/C TC: 1\n" in text
    assert "  110003             160.00            23.80" in text
    assert "failed samples: 1\n  110004  code 4: B and A differ" in text


@pytest.mark.parametrize("centre, offset", [(8, "+2.00"), (11, "-1.00"), (10, "+0.00")])
def test_report_offset_of_the_centred_code_both_signs(samples, centre, offset):
    # best_code_fine of the three samples that ran: 9.1, 9.6 and 11.3, mean 10
    assert f"centred code {centre}: b {offset} codes" in mismatch.report(samples, centre)


@pytest.mark.parametrize("bests, centre, offset, sigma", [
    ([9.0, 11.0], 8, 2.0, 2 ** 0.5),
    ([11.0, 9.0], 12, -2.0, 2 ** 0.5),
    ([6.0, 6.0, 9.0], 7, 0.0, 3 ** 0.5),
    ([9.0, 6.0, 6.0], 5, 2.0, 3 ** 0.5),
    ([7.25], 7, 0.25, 0.0),
])
def test_centre_offset_known_answers(bests, centre, offset, sigma):
    assert mismatch.centre_offset(bests, centre) == (pytest.approx(offset, abs=1e-12), pytest.approx(sigma, rel=1e-12))


def test_centre_offset_without_samples_fails():
    with pytest.raises(MismatchError, match="no sample"):
        mismatch.centre_offset([], 8)


def test_histogram_edges_cover_the_largest_regret():
    edges, counts = mismatch.histogram([0.0, 1.9, 2.0, 5.1], 2.0)
    assert list(edges) == [0.0, 2.0, 4.0, 6.0]
    assert list(counts) == [2, 1, 1]


def test_wrong_sample_count_fails():
    with pytest.raises(MismatchError, match="holds 4 samples, expected 100"):
        mismatch.collect(CASE, 100)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.collect(tmp_path / "trim", 4)


def test_garbled_figure_fails(tmp_path):
    folder = tmp_path / "trim"
    shutil.copytree(CASE, folder)
    log = folder / "tt_sample_110002" / "command.log"
    log.write_text(log.read_text().replace("regret_ppm = 3.5", "regret_ppm = 3.5.1"))
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.collect(folder, 4)


def test_sample_without_log_is_failed(tmp_path):
    folder = tmp_path / "trim"
    shutil.copytree(CASE, folder)
    (folder / "tt_sample_110001" / "command.log").unlink()
    assert mismatch.collect(folder, 4)[0].failure == "no command.log"


def test_main_exits_non_zero_on_a_failed_sample(tmp_path):
    assert mismatch.main(["mismatch", str(CASE), "4", str(tmp_path)]) == 1
    assert (tmp_path / "mismatch.txt").is_file()


def constants_with_centre(path, centre):
    trim.save_constants(trim.TrimConstants(centre, 431.0, 15.0, 4.8, -0.0123), path,
                        {"generator": "test", "centre_source": "test", "points": [(420.0, 5.0)]})


def test_main_takes_the_centred_code_from_the_constants(tmp_path, monkeypatch):
    constants = tmp_path / "trim_constants.json"
    constants_with_centre(constants, 12)
    monkeypatch.setattr(mismatch, "CONSTANTS", constants)
    mismatch.main(["mismatch", str(CASE), "4", str(tmp_path)])
    assert "centred code 12: b -2.00 codes" in (tmp_path / "mismatch.txt").read_text()


def test_main_with_garbled_constants_fails(tmp_path, monkeypatch, capsys):
    constants = tmp_path / "trim_constants.json"
    constants.write_text('{"generator": "test", "centre_code": 8}')
    monkeypatch.setattr(mismatch, "CONSTANTS", constants)
    assert mismatch.main(["mismatch", str(CASE), "4", str(tmp_path / "out")]) == 1
    assert "mismatch: error:" in capsys.readouterr().err
    assert not (tmp_path / "out" / "mismatch.txt").exists()
