# ----------------------------------------------------------------------------
# test_simtable.py  table of a signoff sim run at tt
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from duet import simtable

CASES = Path(__file__).parent / "cases" / "simtable"
CONFIG = simtable.load_config(CASES / "case.toml", CASES)
PENDING = simtable.pending_rows((CASES / "pending").read_text(), CONFIG[0])


def table(case, status):
    return simtable.read((CASES / case).read_text(), status, CASES / "spec", CONFIG, PENDING)


def statuses(result):
    return {row.name: row.status for row in result.rows}


# ----------------------------------------------------------------------------
# Configuration and pending list
# ----------------------------------------------------------------------------

def test_config_reads_its_include_first():
    name, benches, rows = CONFIG
    assert name == "case"
    assert benches == ["function", "rf", "compression"]
    assert [row["name"] for row in rows][:2] == ["s11_low", "trim_low"]


def test_pending_keeps_this_configuration_s_spec_rows_only():
    assert PENDING == ["compression_step", "lowgain_*"]


# ----------------------------------------------------------------------------
# Cases with their known answers
# ----------------------------------------------------------------------------

def test_met_rows_stand():
    result = table("met.log", 0)
    assert result.failures == []
    assert statuses(result) == {"s11_low": "met", "trim_low": "not judged, 10 samples",
                                "function": "met", "nf_stretch": "met (stretch)",
                                "compression_step": "met"}
    assert result.rows[0] == simtable.Row("s11_low", "-16.6887 dB", "at most -8", "met")


def test_row_with_samples_shows_the_nominal_figure():
    row = next(row for row in table("met.log", 0).rows if row.name == "trim_low")
    assert (row.figure, row.limits) == ("0.54642 %", "at most 2")


def test_list_cut_short_is_read_from_the_command_log():
    result = table("cut_short.log", 0)
    assert result.failures == []
    assert next(row.figure for row in result.rows if row.name == "trim_low") == "0.546419 %"


def test_pending_missed_row_is_open_and_stands():
    result = table("pending_missed.log", 1)
    assert result.failures == []
    assert statuses(result)["compression_step"] == "open"


def test_pending_pattern_opens_the_row():
    result = simtable.read((CASES / "pending_missed.log").read_text(), 1, CASES / "spec", CONFIG,
                           ["compression_*"])
    assert result.failures == []
    assert statuses(result)["compression_step"] == "open"


def test_missed_stretch_row_stands():
    result = table("stretch_missed.log", 0)
    assert result.failures == []
    assert statuses(result)["nf_stretch"] == "missed (stretch)"


def test_missed_row_not_pending_fails():
    result = table("missed.log", 1)
    assert statuses(result)["function"] == "missed"
    assert result.failures == ["missed row: function, 9.5 dB (at least 10) at tt, is not on the pending list"]


def test_failed_run_fails():
    result = table("failed_run.log", 1)
    assert [failure.split(":")[0] for failure in result.failures] == ["failed run", "failed run"]
    assert "bench function at tt: ngspice: timestep too small" in result.failures[0]
    assert result.failures[1].startswith("failed run: row function, 1 of 1 runs gave no value")


def test_missing_figure_fails():
    result = table("missing_figure.log", 1)
    assert result.failures[0] == "missing figure: function.gain_min_db has no value"
    assert result.failures[1].startswith("missing figure: row function, 1 of 1 runs gave no value")
    assert len(result.failures) == 2


def test_garbled_line_fails():
    result = table("garbled.log", 0)
    assert "unread line from signoff sim: row s11_low, met: -16.6887 dB (at most" in result.failures
    assert "s11_low" not in statuses(result)
    assert len(result.failures) == 1


def test_unfinished_output_fails():
    result = table("unfinished.log", 1)
    assert result.failures[0] == "signoff sim did not finish: compression tt: p1db_step_db=6.2"
    assert "row function was not printed by signoff sim" in result.failures


def test_empty_output_fails():
    result = table_of_text("", 1)
    assert result.failures[0] == "signoff sim did not finish, no output"
    assert result.rows == [simtable.Row("trim_low", "none", "at most 2", "not judged, 10 samples")]


def test_row_printed_twice_fails():
    text = (CASES / "met.log").read_text().replace("row function,", "row s11_low, met: -16.6887 dB (at most -8) at tt\nrow function,")
    assert "row s11_low was printed twice" in table_of_text(text, 0).failures


def table_of_text(text, status):
    return simtable.read(text, status, CASES / "spec", CONFIG, PENDING)


# ----------------------------------------------------------------------------
# Exit status against the lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, status, failure", [
    ("met.log", 1, "signoff sim exited 1 and printed no missed row or failed run"),
    ("pending_missed.log", 0, "signoff sim exited 0 beside a missed row or a failed run"),
    ("met.log", 2, "signoff sim exited 2"),
])
def test_exit_status_that_disagrees_with_the_lines_fails(case, status, failure):
    assert table(case, status).failures == [failure]


def test_command_line_prints_the_table_and_the_open_rows(capsys, monkeypatch):
    monkeypatch.chdir(CASES)
    status = simtable.main(["pending_missed.log", "--status", "1", "--out", ".",
                            "--config", "case.toml", "--pending", "pending"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0].split() == ["Row", "Figure", "Limit", "Status"]
    assert lines[-1] == "5 rows at tt, open on pending: compression_step"


def test_missing_log_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(CASES)
    status = simtable.main([str(tmp_path / "tt.log"), "--status", "0", "--out", str(tmp_path),
                            "--config", str(CASES / "case.toml"), "--pending", str(CASES / "pending")])
    assert status == 1
    assert f"FAILED no log {tmp_path / 'tt.log'}" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Rows over an at table
# ----------------------------------------------------------------------------

AT_CONFIG = simtable.load_config(CASES / "at.toml", CASES)


def at_table(case, status):
    return simtable.read((CASES / case).read_text(), status, CASES / "spec", AT_CONFIG, PENDING)


def test_at_row_shows_its_worst_run():
    result = at_table("at_met.log", 0)
    assert result.failures == []
    row = next(row for row in result.rows if row.name == "pins_nf_high")
    assert (row.figure, row.status) == ("3.3576 dB, rpin=30", "met")


def test_at_row_missed_and_not_pending_fails():
    result = at_table("at_missed.log", 1)
    assert [failure for failure in result.failures if failure.startswith("missed row")] == [
        "missed row: pins_nf_high, 5.6793 dB (at most 5.5) at tt rpin=100; 2 values from "
        "5.6171 to 5.6793, 2 outside, is not on the pending list"]


def test_at_row_without_its_runs_is_unread():
    result = at_table("at_unread.log", 0)
    assert any(failure.startswith("unread line from signoff sim: row pins_nf_high")
               for failure in result.failures)


def test_at_run_of_a_bench_without_at_rows_is_unexpected():
    result = at_table("at_unexpected.log", 0)
    assert result.failures == ["unexpected run from signoff sim: compression tt rpin=30: p1db_step_db=6.2"]


def test_run_folder_names_each_parameter():
    assert simtable.run_folder("tt", " rpin=30") == "tt_rpin_30"
    assert simtable.combinations({"at": {"rpin": [30, 100], "vdd": 1.2}}) == 2
