# ----------------------------------------------------------------------------
# test_model_bench.py  design values and code sensitivities of the model bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402
from duet import blocks  # noqa: E402
from duet.model import ModelError  # noqa: E402
from duet.ngspice import SimulationError  # noqa: E402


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


# ----------------------------------------------------------------------------
# Sensitivities either side of mid-scale
# ----------------------------------------------------------------------------

STEPS = {("low", "sec"): 14.7e6, ("low", "gs"): 7.35e6,      # Hz a code
         ("high", "sec"): 31.5e6, ("high", "gs"): 21e6}


def side_minima(steps):
    return {(band, bank, code): centre - steps[band, bank] * (code - 8)
            for band, centre in blocks.CENTRE.items() for bank in ("sec", "gs")
            for code in (7, 9)}


def test_sensitivities_of_known_steps():
    figures = bench.sensitivities(side_minima(STEPS))
    assert figures["sens_low_sec_pct"] == pytest.approx(0.6)
    assert figures["sens_low_gs_pct"] == pytest.approx(0.3)
    assert figures["sens_high_sec_pct"] == pytest.approx(0.6)
    assert figures["sens_high_gs_pct"] == pytest.approx(0.4)
    assert figures["ratio_low"] == pytest.approx(2.0)
    assert figures["ratio_high"] == pytest.approx(2 / 3)


def test_swapped_banks_swap_the_figures():
    swapped = {(band, "gs" if bank == "sec" else "sec"): step
               for (band, bank), step in STEPS.items()}
    figures = bench.sensitivities(side_minima(swapped))
    assert figures["sens_low_gs_pct"] == pytest.approx(0.6)
    assert figures["sens_high_sec_pct"] == pytest.approx(0.4)
    assert figures["ratio_low"] == pytest.approx(0.5)
    assert figures["ratio_high"] == pytest.approx(1.5)


@pytest.mark.parametrize("key, value", [(("low", "sec", 7), None), (("high", "gs", 9), math.nan),
                                        (("low", "gs", 9), math.inf)])
def test_missing_or_non_finite_minimum_fails(key, value):
    minima = side_minima(STEPS)
    if value is None:
        del minima[key]
    else:
        minima[key] = value
    with pytest.raises(ModelError, match=f"{key[0]} band, {key[1]} bank"):
        bench.sensitivities(minima)


def test_bank_that_does_not_move_fails():
    steps = dict(STEPS)
    steps["high", "sec"] = 0.0
    with pytest.raises(ModelError, match="high band"):
        bench.sensitivities(side_minima(steps))


# ----------------------------------------------------------------------------
# Moves between gain states
# ----------------------------------------------------------------------------

def test_gain_moves_of_known_minima():
    high = {"low": 2.45e9, "high": 5.25e9}
    low = {"low": 2.45e9 * 1.003, "high": 5.25e9 * 0.9985}
    figures = bench.gain_moves(high, low)
    assert figures["lowgain_move_low_pct"] == pytest.approx(0.3)
    assert figures["lowgain_move_high_pct"] == pytest.approx(0.15)


def test_swapped_gain_states_give_distances_from_the_other_side():
    high = {"low": 2.45e9, "high": 5.25e9}
    low = {"low": 2.45e9 * 1.003, "high": 5.25e9 * 0.9985}
    figures = bench.gain_moves(low, high)
    assert figures["lowgain_move_low_pct"] == pytest.approx(0.3 / 1.003)
    assert figures["lowgain_move_high_pct"] == pytest.approx(0.15 / 0.9985)


@pytest.mark.parametrize("band, value", [("low", None), ("high", math.nan), ("low", 0.0),
                                         ("high", -5.25e9)])
def test_missing_or_garbled_low_gain_minimum_fails(band, value):
    low = {"low": 2.451e9, "high": 5.251e9}
    if value is None:
        del low[band]
    else:
        low[band] = value
    with pytest.raises(ModelError, match=f"{band} band"):
        bench.gain_moves({"low": 2.45e9, "high": 5.25e9}, low)
