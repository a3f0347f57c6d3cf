# ----------------------------------------------------------------------------
# test_crossings.py  crossing logs, the rf gain step and the mode benches
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402

LOG = """signoff sim at x_ss_cap_bcs
rf x_ss_cap_bcs: vds1_v=0.291, gain_step_low_db=9.1, lowgain_move_low_pct=0.12
row vds1, missed: 0.291 V (at least 0.3) at x_ss_cap_bcs
powerdown x_ss_cap_bcs: off_ua=4.2, wake_us=0.8, off_early_low_ua=5.1
SIGNOFF ERROR: there is no bench compression; there are: rf, powerdown
"""

COMPRESSION = "compression x_ss_cap_bcs: p1db_high_gain_dbm=-14.2, p1db_step_db=7.5\n"


def read(tmp_path, text):
    log = tmp_path / "x_ss_cap_bcs.log"
    log.write_text(text)
    crossing = crossings.Crossing("x_ss_cap_bcs")
    crossing.read(log)
    return crossing


def test_gain_step_and_mode_figures_are_read(tmp_path):
    crossing = read(tmp_path, LOG)
    assert crossing.figures["rf.gain_step_low_db"] == "9.1"
    assert crossing.figures["rf.lowgain_move_low_pct"] == "0.12"
    assert crossing.figures["powerdown.off_ua"] == "4.2"
    assert crossing.rows["vds1"] == ("missed", "0.291 V (at least 0.3)")
    assert "rf" not in crossing.failures and "powerdown" not in crossing.failures


def test_missing_bench_fails_with_the_error_that_names_it(tmp_path):
    crossing = read(tmp_path, LOG)
    assert crossing.failures["compression"].startswith("there is no bench compression")
    assert crossing.failures["startup"] == "no figures printed"


def test_garbled_mode_line_fails(tmp_path):
    crossing = read(tmp_path, LOG.replace("wake_us=0.8", "wake_us 0.8"))
    assert crossing.failures["powerdown"] == "off_ua=4.2, wake_us 0.8, off_early_low_ua=5.1"
    assert not crossing.bench_figures("powerdown")


def test_missing_log_fails_every_bench(tmp_path):
    crossing = crossings.Crossing("x_ss_cap_bcs")
    crossing.read(tmp_path / "absent.log")
    assert set(crossing.failures) == set(crossings.BENCHES)


def test_mode_figures_are_tabled_and_rf_gain_step_rows_are_listed(tmp_path):
    crossing = read(tmp_path, LOG + COMPRESSION)
    assert "compression" not in crossing.failures
    lines = crossings.generated_part([crossing])
    text = "\n".join(lines)
    off = [line for line in lines if line.startswith("supply current with EN = 0, most")]
    assert len(off) == 1 and off[0].split()[-1] == "4.20"
    assert "powerdown.off_early_low_ua" in text
    p1db = [line for line in lines if line.startswith("input P1dB, low gain less high gain")]
    assert len(p1db) == 1 and p1db[0].split()[-1] == "7.50"
    unprinted = [line for line in lines if line.startswith("small-signal gain step")]
    assert unprinted[0].split()[-1] == "none"
    step = [line for line in lines if line.startswith("gain step at 2.45 GHz")]
    assert len(step) == 1 and step[0].split()[-1] == "9.10"


def test_rf_figures_cut_short_are_read_from_the_run_folder(tmp_path):
    run = tmp_path / "x_ss_cap_bcs" / "spec" / "rf" / "x_ss_cap_bcs"
    run.mkdir(parents=True)
    (run / "command.log").write_text("vds1_v = 0.291\ngain_step_low_db = 9.1\n"
                                     "lowgain_move_low_pct = 0.12\nlowgain_move_high_pct = 3.9\n")
    crossing = read(tmp_path, LOG.replace("lowgain_move_low_pct=0.12", "lowgain_move_low_pct=0.12 and 1 more"))
    assert crossing.figures["rf.lowgain_move_high_pct"] == "3.9"
    assert "rf" not in crossing.failures
