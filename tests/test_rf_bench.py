# ----------------------------------------------------------------------------
# test_rf_bench.py  code setting and operating point of the rf bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rf  # noqa: E402
from duet import ngspice, testfloor  # noqa: E402
from duet.measure import MeasureError  # noqa: E402
from duet.ngspice import SimulationError  # noqa: E402
from duet.trim import Trim  # noqa: E402


class Recorder:
    def __init__(self):
        self.commands = []

    def run(self, *commands):
        self.commands += commands
        return []


def test_codes_drive_their_own_bits():
    recorder = Recorder()
    testfloor.Bench(recorder, 1.2, Path(".")).set_codes("high", 5, 12)
    levels = dict(command.split()[1:3] for command in recorder.commands)
    assert levels["vband"] == "dc=0.0"
    # sec 5 = 0101, gs 12 = 1100, bit 0 first
    assert [levels[f"vsec{bit}"] for bit in range(4)] == ["dc=1.2", "dc=0.0", "dc=1.2", "dc=0.0"]
    assert [levels[f"vgs{bit}"] for bit in range(4)] == ["dc=0.0", "dc=0.0", "dc=1.2", "dc=1.2"]


def test_low_band_is_swept_with_band_high():
    recorder = Recorder()
    testfloor.Bench(recorder, 1.08, Path(".")).set_codes("low", 0, 15)
    levels = dict(command.split()[1:3] for command in recorder.commands)
    assert levels["vband"] == "dc=1.08"
    assert all(levels[f"vsec{bit}"] == "dc=0.0" for bit in range(4))
    assert all(levels[f"vgs{bit}"] == "dc=1.08" for bit in range(4))


# ----------------------------------------------------------------------------
# Operating point at the ports
# ----------------------------------------------------------------------------

class Canned(Recorder):
    """Answers each run with the next of a list of printed lines."""

    def __init__(self, answers):
        super().__init__()
        self.answers = list(answers)

    def run(self, *commands):
        super().run(*commands)
        return self.answers.pop(0)


def test_operating_point_reads_gm_current_and_vds_in_order():
    sim = Canned([["values 241.9 0.0061 0.466\n"], ["note\n", "values 0.0586\n"]])
    gm, current, vds = testfloor.Bench(sim, 1.2, Path(".")).operating_point("xdut.xcore.xamp.mid")
    assert (gm, current, vds) == (0.0586, 0.0061, 0.466)
    assert any("v(xdut.xcore.xamp.mid)" in command for command in sim.commands)
    assert any("/241.9" in command for command in sim.commands)


@pytest.mark.parametrize("answer", [[], ["values\n"], ["values 1 2\n", "values 3\n"],
                                    ["values 1 nan-ish 3\n"], ["values 1 nan 3\n"]])
def test_operating_point_without_one_clean_line_fails(answer):
    sim = Canned([answer, ["values 0.05\n"]])
    with pytest.raises(SimulationError):
        values = testfloor.Bench(sim, 1.2, Path(".")).operating_point("mid")
        assert len(values) == 3


def test_mid_node_of_schematic_and_extraction(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt cascode gate src out vbias vdd vss\nXM1 mid gate src vss\n")
    assert testfloor.mid_node(schematic) == "xdut.xcore.xamp.mid"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt duet_core gate src out\nXM1 xamp_mid gate src vss\n")
    assert testfloor.mid_node(extracted) == "xdut.xcore.xamp_mid"
    other = tmp_path / "other.spice"
    other.write_text(".subckt duet_core gate src out\nXM1 n17 gate src vss\n")
    with pytest.raises(SimulationError, match="xamp_mid"):
        testfloor.mid_node(other)


def test_netlist_kind(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".SUBCKT cascode gate src out vbias vdd vss\n")
    assert ngspice.netlist_kind(schematic) == "schematic"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("XM1 xamp_mid gate src vss\n")
    assert ngspice.netlist_kind(extracted) == "extracted layout"
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(SimulationError):
        ngspice.netlist_kind(empty)



@pytest.mark.parametrize("sec, gs, margin", [(8, 4, 4), (8, 8, 7), (0, 8, 0), (3, 15, 0), (14, 6, 1)])
def test_code_margin_is_the_nearer_end_of_either_bank(sec, gs, margin):
    assert rf.code_margin(Trim(sec, gs, 2.45e9, 5.25e9, 20)) == margin


# ----------------------------------------------------------------------------
# Gain states
# ----------------------------------------------------------------------------

def test_gain_states_drive_the_gain_pin():
    recorder = Recorder()
    bench = testfloor.Bench(recorder, 1.08, Path("."))
    bench.set_gain("low")
    bench.set_gain("high")
    assert recorder.commands == ["alter vgain dc=0.0", "alter vgain dc=1.08"]
    assert bench.gain == "high"


@pytest.mark.parametrize("gain", ["0", 0, "off", None])
def test_unknown_gain_state_fails(gain):
    with pytest.raises(SimulationError, match="gain state"):
        testfloor.Bench(Recorder(), 1.2, Path(".")).set_gain(gain)


def test_low_gain_files_are_kept_apart():
    bench = testfloor.Bench(Recorder(), 1.2, Path("run"))
    assert bench.file_name("band_low.txt") == Path("run/band_low.txt")
    bench.set_gain("low")
    assert bench.file_name("band_low.txt") == Path("run/lowgain_band_low.txt")


def band_trace(band, worst_at, least_at):
    """S11 of -20 dB and gain of 20 dB over the band's sweep, with a worse
    S11 of -9 dB at one point and a lower gain of 14 dB at another."""
    low, high = testfloor.BAND[band]
    freq = np.linspace(low, high, rf.BAND_POINTS)
    s11 = np.full(len(freq), 0.1, dtype=complex)
    gain = np.full(len(freq), -10.0 + 0j)
    s11[worst_at] = 10 ** (-9 / 20) * 1j
    gain[least_at] = 10 ** (14 / 20)
    return freq, s11, gain


@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("worst_at, least_at", [(0, -1), (-1, 0), (5, 30)])
def test_band_sweep_finds_the_worst_s11_and_least_gain(band, worst_at, least_at):
    sweep = testfloor.band_sweep(*band_trace(band, worst_at, least_at), band)
    assert sweep["s11_max_db"] == pytest.approx(-9)
    assert sweep["gain_min_db"] == pytest.approx(14)
    assert sweep["gain_centre_db"] == pytest.approx(20)


def test_band_sweep_reads_the_centre_gain():
    freq, s11, gain = band_trace("low", 0, 0)
    gain[rf.BAND_POINTS // 2] = 3.0
    assert testfloor.band_sweep(freq, s11, gain, "low")["gain_centre_db"] == pytest.approx(9.5424, abs=1e-4)


def test_band_sweep_of_the_other_band_fails():
    with pytest.raises(MeasureError, match="does not span"):
        testfloor.band_sweep(*band_trace("low", 0, 0), "high")


def test_band_sweep_without_the_centre_fails():
    freq, s11, gain = band_trace("high", 0, 0)
    keep = np.arange(len(freq)) != rf.BAND_POINTS // 2
    with pytest.raises(MeasureError, match="not a point"):
        testfloor.band_sweep(freq[keep], s11[keep], gain[keep], "high")


def gain_state(id1, low_minimum, high_minimum, low_db, high_db):
    return {"id1": id1,
            "low": (low_minimum, {"s11_max_db": -15.0 + low_db / 100, "gain_min_db": low_db - 1,
                                  "gain_centre_db": low_db}),
            "high": (high_minimum, {"s11_max_db": -18.0 + high_db / 100,
                                    "gain_min_db": high_db - 1, "gain_centre_db": high_db})}


def test_gain_step_of_known_states():
    high = gain_state(6.0e-3, 2.450e9, 5.250e9, 21.0, 25.0)
    low = gain_state(6.06e-3, 2.4549e9, 5.2395e9, 12.0, 16.5)
    figures = rf.gain_step(high, low)
    assert figures["gain_step_low_db"] == pytest.approx(9.0)
    assert figures["gain_step_high_db"] == pytest.approx(8.5)
    assert figures["lowgain_move_low_pct"] == pytest.approx(0.2)
    assert figures["lowgain_move_high_pct"] == pytest.approx(0.2)
    assert figures["lowgain_id1_change_pct"] == pytest.approx(1.0)
    assert figures["lowgain_gain_low_min_db"] == 11.0
    assert figures["lowgain_gain_high_min_db"] == 15.5
    assert figures["lowgain_s11_low_max_db"] == pytest.approx(-14.88)
    assert figures["lowgain_s11_high_max_db"] == pytest.approx(-17.835)


def test_swapped_states_turn_the_step_and_keep_the_distances():
    high = gain_state(6.0e-3, 2.450e9, 5.250e9, 21.0, 25.0)
    low = gain_state(5.94e-3, 2.4451e9, 5.2605e9, 12.0, 16.5)
    figures = rf.gain_step(low, high)
    assert figures["gain_step_low_db"] == pytest.approx(-9.0)
    assert figures["gain_step_high_db"] == pytest.approx(-8.5)
    assert figures["lowgain_move_low_pct"] == pytest.approx(0.2 / 0.998, rel=1e-9)
    assert figures["lowgain_move_high_pct"] == pytest.approx(0.2 / 1.002, rel=1e-9)
    assert figures["lowgain_id1_change_pct"] == pytest.approx(1 / 0.99, rel=1e-9)


def test_minimum_on_an_edge_leaves_its_move_out():
    high = gain_state(6.0e-3, 2.450e9, 5.250e9, 21.0, 25.0)
    low = gain_state(6.0e-3, None, 5.251e9, 12.0, 16.5)
    figures = rf.gain_step(high, low)
    assert "lowgain_move_low_pct" not in figures
    assert figures["lowgain_move_high_pct"] == pytest.approx(0.1 / 5.25)


@pytest.mark.parametrize("key", ["id1", "low", "high"])
def test_state_without_a_part_fails(key):
    high = gain_state(6.0e-3, 2.450e9, 5.250e9, 21.0, 25.0)
    low = gain_state(6.0e-3, 2.451e9, 5.251e9, 12.0, 16.5)
    del low[key]
    with pytest.raises(MeasureError, match=f"low gain: no {key}"):
        rf.gain_step(high, low)


@pytest.mark.parametrize("id1, low_db", [(0.0, 12.0), (-6e-3, 12.0), (math.nan, 12.0),
                                         (6e-3, math.nan), (6e-3, -math.inf)])
def test_garbled_state_fails(id1, low_db):
    high = gain_state(6.0e-3, 2.450e9, 5.250e9, 21.0, 25.0)
    low = gain_state(id1, 2.451e9, 5.251e9, low_db, 16.5)
    with pytest.raises(MeasureError):
        rf.gain_step(high, low)
