# ----------------------------------------------------------------------------
# test_ngspice.py  bench decks and printed values
# ----------------------------------------------------------------------------

import pytest

from duet import blocks, ngspice

HEADER = """* ss_cold
.lib models.lib mos_ss
.option seed=3
.temp -40
.param vdd=1.08
"""


def test_trim_deck_moves_to_the_test_floor(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = tmp_path / "trim.sp"
    ngspice.write_lna_deck(deck, header, tmp_path / "cells.spice", "trim", vdd=1.2, temp=27)
    text = deck.read_text()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp -40" not in text and "vdd=1.08" not in text
    assert ".option seed=3" in text and "mos_ss" in text


def test_corner_deck_keeps_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = tmp_path / "corner.sp"
    ngspice.write_lna_deck(deck, header, tmp_path / "cells.spice", "corner")
    text = deck.read_text()
    assert ".temp -40\n" in text and ".param vdd=1.08\n" in text


@pytest.mark.parametrize("missing", [".temp -40\n", ".param vdd=1.08\n"])
def test_header_without_temperature_or_supply_fails(tmp_path, missing):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(missing, ""))
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_lna_deck(tmp_path / "trim.sp", header, tmp_path / "cells.spice", "trim",
                               vdd=1.2, temp=27)


def test_values_are_read_from_their_own_line():
    lines = ["note: values below\n", "values 1.5 -2e-3 7\n"]
    assert ngspice.parse_values(lines) == [1.5, -2e-3, 7.0]


@pytest.mark.parametrize("lines", [[], ["values\n"], ["values 1 2\n", "values 3\n"],
                                   ["values 1 nan-ish\n"], ["values inf 1\n"]])
def test_values_without_one_clean_line_fail(lines):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_values(lines)


def test_pin_drive_of_the_header_follows_the_surroundings(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER + ".param rpin=30\n")
    deck = tmp_path / "corner.sp"
    ngspice.write_lna_deck(deck, header, tmp_path / "cells.spice", "corner")
    text = deck.read_text()
    assert text.index("fixture.sp") < text.rindex(".param rpin=30\n")


def test_no_pin_drive_leaves_the_surroundings_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = tmp_path / "corner.sp"
    ngspice.write_lna_deck(deck, header, tmp_path / "cells.spice", "corner")
    assert "rpin" not in deck.read_text()


def test_pin_drive_set_twice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER + ".param rpin=30\n.param rpin=100\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_lna_deck(tmp_path / "corner.sp", header, tmp_path / "cells.spice", "corner")


def test_block_deck_keeps_the_header_s_pin_drive(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER + ".param rpin=100\n")
    deck = tmp_path / "block.sp"
    blocks.write_block_deck(deck, header, tmp_path / "cells.spice", blocks.design_values())
    text = deck.read_text()
    assert text.index("surroundings.sp") < text.rindex(".param rpin=100\n")
