# ----------------------------------------------------------------------------
# test_model_blocks.py  design values that the model bench reads
# ----------------------------------------------------------------------------

import pytest

from duet import blocks
from duet.ngspice import SimulationError


@pytest.mark.parametrize("text, value", [("100f", 100e-15), ("4.1n", 4.1e-9), ("20.3u", 20.3e-6),
                                         ("2k", 2e3), ("1meg", 1e6), ("1.049578e9", 1.049578e9),
                                         ("0.6N", 0.6e-9), ("10pF", 10e-12), (".5", 0.5)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n4", "4,1n", "1..2", "{lp}"])
def test_garbled_number_fails(text):
    with pytest.raises(SimulationError):
        blocks.spice_number(text)


def test_parameter_and_instance_are_read(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param duet_ls=0.6n duet_ll=2.85n\n"
                    "Xtx     pri    gate   sec    vss    transformer lp=4.1n ls=3n k=0.6\n")
    assert blocks.parameter(deck, "duet_ll") == pytest.approx(2.85e-9)
    nodes, values = blocks.instance(deck, "Xtx")
    assert nodes[:4] == ["pri", "gate", "sec", "vss"]
    assert values == {"lp": "4.1n", "ls": "3n", "k": "0.6"}


@pytest.mark.parametrize("text", ["", ".param duet_ll=1n\n.param duet_ll=2n\n"])
def test_missing_or_twice_defined_parameter_fails(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(SimulationError, match="duet_ll"):
        blocks.parameter(deck, "duet_ll")


def test_design_values_come_from_the_circuit():
    values = blocks.design_values()
    for name in ("lg", "l2", "ls", "ll", "rs_per_h", "rp_per_h", "c_pad", "c_mix", "r_mix",
                 "c_mix_return"):
        assert values[name] > 0, name
    assert 0 < values["k"] < 1
    assert values["c_pad"] == pytest.approx(100e-15)
