# ----------------------------------------------------------------------------
# test_simlog.py  figures of a bench line that signoff sim printed
# ----------------------------------------------------------------------------

import pytest

from duet.simlog import FigureError, bench_figures

LOGGED = "trim_accepted = 1\ntrim_sec_code = 8\nvds1_v = 0.487153\ngain_step_low_db = 8.27886\n"


def test_whole_list_is_read_as_printed(tmp_path):
    assert bench_figures("off_ua=4.2, wake_us=0.8", tmp_path) == {"off_ua": "4.2", "wake_us": "0.8"}


def test_list_cut_short_is_read_from_the_command_log(tmp_path):
    (tmp_path / "command.log").write_text(LOGGED)
    figures = bench_figures("trim_accepted=1, trim_sec_code=8 and 2 more", tmp_path)
    assert figures["gain_step_low_db"] == "8.27886"
    assert figures["vds1_v"] == "0.487153"
    assert len(figures) == 4


def test_list_cut_short_without_a_command_log_fails(tmp_path):
    with pytest.raises(FigureError, match="cut short and no"):
        bench_figures("trim_accepted=1, trim_sec_code=8 and 2 more", tmp_path)


@pytest.mark.parametrize("text", ["trim_accepted=1, trim_sec_code=8 and 3 more",
                                  "trim_accepted=1, other=8 and 2 more"])
def test_command_log_that_disagrees_with_the_printed_list_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(LOGGED)
    with pytest.raises(FigureError, match="holds 4 figures"):
        bench_figures(text, tmp_path)


def test_garbled_list_is_the_error(tmp_path):
    with pytest.raises(FigureError) as error:
        bench_figures("off_ua=4.2, wake_us 0.8", tmp_path)
    assert str(error.value) == "off_ua=4.2, wake_us 0.8"
