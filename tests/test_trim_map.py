# ----------------------------------------------------------------------------
# test_trim_map.py  code-pair combination, map files and records section
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import trim_map  # noqa: E402
import trim_map_record as record  # noqa: E402
from duet import blocks  # noqa: E402
from duet.blocks import BlockError  # noqa: E402
from trim_map import CODES, MapError  # noqa: E402

# ----------------------------------------------------------------------------
# Combination of the two rows through mid-scale
# ----------------------------------------------------------------------------


def test_known_pair_is_combined():
    codes = np.arange(CODES, dtype=float)
    by_sec = codes + 10 * 8         # Y(s, g) = s + 10 g at g = 8
    by_gs = 8 + 10 * codes          # and at s = 8
    combined = blocks.combine(by_sec, by_gs)
    assert combined[3, 5] == 53
    assert combined.shape == (CODES, CODES)


def test_banks_that_add_are_combined_exactly():
    rng = np.random.default_rng(1)
    direct = (rng.normal(size=(4, 4)) + rng.normal(size=(CODES, 1, 4, 4))
              + rng.normal(size=(1, CODES, 4, 4)))
    combined = blocks.combine(direct[:, 8], direct[8, :])
    assert np.allclose(combined, direct, rtol=0, atol=1e-12)


@pytest.mark.parametrize("by_sec, by_gs", [
    (np.zeros((CODES, 4, 4)), np.ones((CODES, 4, 4))),        # two mid-scale entries
    (np.zeros((CODES - 1, 4, 4)), np.zeros((CODES - 1, 4, 4))),
    (np.zeros((CODES, 4, 4)), np.zeros((CODES, 3, 3))),
])
def test_rows_that_do_not_fit_fail(by_sec, by_gs):
    with pytest.raises(BlockError):
        blocks.combine(by_sec, by_gs)


# ----------------------------------------------------------------------------
# Map file
# ----------------------------------------------------------------------------

def sample_map():
    codes = np.arange(CODES)
    return {"low": 2.7e9 - 0.02e9 * (codes[:, None] + codes[None, :] / 3),
            "high": 6.3e9 - 0.08e9 * (codes[None, :] + codes[:, None] / 4)}


@pytest.fixture
def map_file(tmp_path):
    path = tmp_path / trim_map.MAP_FILE
    trim_map.write_map(path, sample_map())
    return path


def test_map_is_read_back(map_file):
    minima = trim_map.read_map(map_file)
    for band, grid in sample_map().items():
        assert np.allclose(minima[band], grid, rtol=0, atol=1e3)
    lines = map_file.read_text().splitlines()
    assert lines[1] == "0,0,2.700000,in,6.300000,above"
    assert len(lines) == 1 + CODES * CODES


@pytest.mark.parametrize("old, new", [
    ("sec,gs,low_ghz", "sec,gs,low_hz"),                            # header
    ("0,0,2.700000,in,6.300000,above\n", ""),                       # pair missing
    ("0,1,", "0,0,"),                                               # pair twice
    ("0,0,2.700000,", "0,0,2.7x,"),                                 # not a number
    ("0,0,2.700000,", "0,0,nan,"),
    ("0,0,2.700000,in,6.300000,above", "0,0,2.700000,in,6.300000,in"),  # wrong mark
    ("0,0,2.700000,in,6.300000,above", "0,16,2.700000,in,6.300000,above"),
    ("0,0,2.700000,in,6.300000,above", "0,0,2.700000,in,6.300000"),
])
def test_garbled_map_fails(map_file, old, new):
    text = map_file.read_text()
    assert old in text
    map_file.write_text(text.replace(old, new, 1))
    with pytest.raises(MapError):
        trim_map.read_map(map_file)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MapError, match="cannot read"):
        trim_map.read_map(tmp_path / "none.csv")
    with pytest.raises(record.PlotError, match="cannot read"):
        record.Corner(tmp_path, "tt")


def test_points_with_an_unknown_band_fail(tmp_path):
    path = tmp_path / trim_map.POINTS_FILE
    trim_map.write_table(path, trim_map.POINT_COLUMNS, [[0, 0, "mid", 2.4, 2.41, -0.4]])
    with pytest.raises(MapError, match="band"):
        trim_map.read_points(path, trim_map.POINT_COLUMNS)


def test_summaries_of_a_map():
    minima = sample_map()
    sec, gs = trim_map.centre_crossing(minima)
    for band, grid in minima.items():
        slope = np.diff(grid, axis=0)[0, 0], np.diff(grid, axis=1)[0, 0]
        at = grid[0, 0] + slope[0] * sec + slope[1] * gs
        assert at == pytest.approx(trim_map.CENTRE[band], rel=1e-9)
    assert trim_map.inside((sec, gs))
    assert trim_map.best_pair(minima) == (round(sec), round(gs))


# ----------------------------------------------------------------------------
# Records section
# ----------------------------------------------------------------------------

OTHER = "Records\n=======\n\n1. Gain\n-------\n\nText.\n\n2. Noise\n--------\n\nMore text.\n"


def test_section_is_added_then_replaced():
    number = record.section_number(OTHER)
    assert number == 3
    first = record.replace_section(OTHER, f"{number}. Trim map\n-----------\n\nOld.\n")
    assert first.startswith(OTHER.rstrip("\n"))
    trailer = "\n\n4. Later\n--------\n\nKept.\n"
    second = record.replace_section(first + trailer, "3. Trim map\n-----------\n\nNew.\n")
    assert second.startswith(OTHER.rstrip("\n")) and second.endswith(trailer)
    assert "Old." not in second and second.count("New.") == 1
    assert record.section_number(second) == 3


def test_new_document_takes_section_three():
    assert record.section_number(record.HEAD) == 3


def test_broken_marks_fail():
    with pytest.raises(record.RecordError):
        record.replace_section(OTHER + record.BEGIN + "\n", "3. Trim map\n")
    with pytest.raises(record.RecordError):
        record.replace_section(f"{record.END}\n{record.BEGIN}\n", "3. Trim map\n")
