# ----------------------------------------------------------------------------
# test_rf_bench.py  code setting and operating point of the rf bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rf  # noqa: E402
from duet import ngspice, testfloor  # noqa: E402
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
