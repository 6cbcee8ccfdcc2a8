# Crossings report tests

from caelith import crossings


def test_labels_follow_corners_and_parameters():
    labels = crossings.labels("startup", {"code": (0, 15), "ramp_us": (10,)})
    assert labels[:2] == ["fast_low code=0 ramp_us=10", "fast_low code=15 ramp_us=10"]
    assert len(labels) == 2 * len(crossings.CORNERS)
    assert crossings.labels("trim", {}) == list(crossings.CORNERS)


def test_folder_names_match_signoff():
    assert crossings.folder_name("fast_low code=0 ramp_us=10") == "fast_low_code_0.0_ramp_us_10.0"
    assert crossings.folder_name("slow_bcs code=15") == "slow_bcs_code_15.0"
    assert crossings.folder_name("fast_wcs") == "fast_wcs"


def test_figures_are_read_from_every_log(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 70.0 and TNOM = 27.0\n"
                                      "vref_op_mv = 402.76\npsrr_db             =  3.7e+01\n")
    (tmp_path / "post.log").write_text("settle_us = 120\n")
    (tmp_path / "run.log.cmd").write_text("cd x && ngspice -b run.sp\n")
    assert crossings.read_figures(tmp_path) == {"vref_op_mv": 402.76, "psrr_db": 37.0,
                                                 "settle_us": 120.0}


def test_table_keeps_failed_runs():
    runs = {"fast_low code=0": {"psrr_db": 37.482}, "slow_high code=0": "FAILED: ngspice: Error"}
    text = crossings.table("psrr", runs)
    assert "psrr_db" in text and "37.482" in text and "failed" in text
    assert text.rstrip().endswith("slow_high code=0: FAILED: ngspice: Error")
