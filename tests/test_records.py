# ----------------------------------------------------------------------------
# test_records.py  S-parameter record in both gain states
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import records  # noqa: E402
import sparams  # noqa: E402


def test_bench_and_record_name_the_files_alike():
    for band_state in records.BAND_STATES:
        for gain, gain_state in zip(sparams.GAINS, records.GAIN_STATES):
            for code in records.CODES:
                assert sparams.file_name("ss_hot", band_state, gain, code) == \
                    records.touchstone_name("ss_hot", band_state, gain_state, code)
    assert records.touchstone_name("tt", 0, 0, 8) == "duet_lna_tt_band0_gain0_code08.s2p"


def two_port(path, s21):
    """A matched amplifier of gain s21 with S12 of 0.01, on the bench's sweep."""
    freq = skrf.Frequency(sparams.START, sparams.STOP, sparams.POINTS, unit="hz")
    s = np.zeros((sparams.POINTS, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    s[:, 0, 1], s[:, 1, 0] = 0.01, s21
    skrf.Network(frequency=freq, s=s, z0=50).write_touchstone(str(path.with_suffix("")))


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RUNS", tmp_path / "records")
    monkeypatch.setattr(records, "TOUCHSTONE", tmp_path / "records" / "touchstone")
    monkeypatch.setattr(records, "ROOT", tmp_path)
    folder = tmp_path / "records" / "sparams"
    files = folder / "tt" / "spec" / "sparams" / "tt"
    files.mkdir(parents=True)
    (folder / "started").write_text("2026-01-01 00:00 UTC\n0\ncommit 0\n")
    (folder / "finished").write_text("2026-01-01 00:02 UTC\n120\ncommit 0\n")
    (folder / "tt.log").write_text("sparams tt: files=12\n")
    for band_state in records.BAND_STATES:
        for gain_state in records.GAIN_STATES:
            for code in records.CODES:
                s21 = 10.0 if gain_state else 3.0
                two_port(files / records.touchstone_name("tt", band_state, gain_state, code), s21)
    return files


def test_both_gain_states_are_tabled(run):
    result, lines = records.sparams(["tt"])
    assert result.failures == []
    rows = [line.split() for line in lines if line.startswith("tt ")]
    assert [row[:3] for row in rows[:4]] == [["tt", "1", "1"], ["tt", "1", "0"],
                                            ["tt", "0", "1"], ["tt", "0", "0"]]
    assert [row[4] for row in rows[:4]] == ["20.0", "9.5", "20.0", "9.5"]
    assert "12 of 12 files were written" in "\n".join(lines)


def test_missing_low_gain_file_fails(run):
    (run / "duet_lna_tt_band0_gain0_code15.s2p").unlink()
    result, lines = records.sparams(["tt"])
    assert result.failures == ["sparams at tt: no duet_lna_tt_band0_gain0_code15.s2p"]
    assert "11 of 12 files were written" in "\n".join(lines)


def test_garbled_file_fails(run):
    (run / "duet_lna_tt_band1_gain0_code08.s2p").write_text("# Hz S RI R 50\n1e9 0.1\n")
    result, _ = records.sparams(["tt"])
    assert len(result.failures) == 1
    assert result.failures[0].startswith("sparams at tt: duet_lna_tt_band1_gain0_code08.s2p")
