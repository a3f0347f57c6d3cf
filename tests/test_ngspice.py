# ----------------------------------------------------------------------------
# test_ngspice.py  bench decks and printed values
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from duet import blocks, ngspice

ROOT = Path(__file__).resolve().parent.parent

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


WRITERS = {
    "lna": lambda deck, header, cells: ngspice.write_lna_deck(deck, header, cells, "corner"),
    "two-port": lambda deck, header, cells: ngspice.write_two_port_deck(deck, header, cells, "port"),
    "block": lambda deck, header, cells: blocks.write_block_deck(deck, header, cells, blocks.design_values()),
}


@pytest.mark.parametrize("writer", WRITERS)
def test_pin_drive_of_the_header_follows_the_surroundings(tmp_path, writer):
    header = tmp_path / "header.spice"
    header.write_text(HEADER + ".param rpin=30\n")
    deck = tmp_path / "deck.sp"
    WRITERS[writer](deck, header, tmp_path / "cells.spice")
    text = deck.read_text()
    assert text.index("surroundings.sp" if writer == "block" else "fixture.sp") < text.rindex(".param rpin=30\n")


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


def configuration(path):
    """Benches by name and spec rows of a configuration, with its includes."""
    data = tomllib.loads(path.read_text())
    benches, rows = {}, list(data.get("spec", []))
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        more_benches, more_rows = configuration(ROOT / child)
        benches.update(more_benches)
        rows += more_rows
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return benches, rows


@pytest.mark.parametrize("path", sorted([*ROOT.glob("signoff/*.toml"), *ROOT.glob("benches/*.toml")]),
                         ids=lambda path: path.name)
def test_rows_that_drive_the_pins_run_on_command_benches(path):
    # signoff puts its header before a plain deck's text, so the surroundings'
    # own rpin would override an at table's and the row would run at 1 kohm.
    # A command bench's decks restate it (ngspice.lna_in_surroundings).
    benches, rows = configuration(path)
    for row in rows:
        if "rpin" in row.get("at", {}):
            bench = benches[row["figure"].split(".", 1)[0]]
            assert "command" in bench, f"row {row['name']} sets rpin on the plain deck {bench['deck']}"
