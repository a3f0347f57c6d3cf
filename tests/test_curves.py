# ----------------------------------------------------------------------------
# test_curves.py  curves bench's gain states and the datasheet plots
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import curves  # noqa: E402
import rf  # noqa: E402
from duet.testfloor import Bench  # noqa: E402

VDD = 1.2
S11 = 0.1
GAIN = {"high": 10.0, "low": 3.5}       # by the level on the gain pin
PLOTS = ROOT / "doc" / "plots" / "datasheet_plots.py"

# ----------------------------------------------------------------------------
# Stand-in for ngspice
# ----------------------------------------------------------------------------


class Simulator:
    """Flat S11, a gain set by the gain pin and a flat noise, on any sweep."""

    def __init__(self):
        self.levels = {"vgain": VDD}
        self.sweeps = []
        self.freq = None

    def run(self, *commands):
        for command in commands:
            words = command.split()
            if words[0] == "alter":
                self.levels[words[1]] = float(words[2].removeprefix("dc="))
            elif words[0] in ("ac", "noise"):
                points, low, high = (float(word) for word in words[-3:])
                self.freq = np.linspace(low, high, int(points))
                if words[0] == "ac":
                    self.sweeps.append(dict(self.levels))
            elif words[0] == "wrdata":
                self.write(Path(words[1]), words[2:])
        return []

    def values(self, *commands):
        self.run(*commands)
        return [5.0]

    def write(self, path, vectors):
        columns = []
        for vector in vectors:
            if vector == "inoise_spectrum":
                columns += [self.freq, np.full_like(self.freq, 1e-9)]
                continue
            gain_state = "high" if self.levels["vgain"] > VDD / 2 else "low"
            value = S11 if vector == "s11" else GAIN[gain_state]
            columns += [self.freq, np.full_like(self.freq, value), np.zeros_like(self.freq)]
        np.savetxt(path, np.column_stack(columns))


def run_states(workdir, sec=9, gs=2):
    sim = Simulator()
    return sim, curves.gain_states(Bench(sim, VDD, workdir), sec, gs)


# ----------------------------------------------------------------------------
# Gain states of the curves bench
# ----------------------------------------------------------------------------


def test_low_gain_figures_carry_the_rf_bench_names(tmp_path):
    _, figures = run_states(tmp_path)
    sweep = {"s11_max_db": -20.0, "gain_min_db": 15.0, "gain_centre_db": 16.0}
    state = {"id1": 6e-3, "low": (None, sweep), "high": (None, sweep)}
    names = {name for name in rf.gain_step(state, state)
             if name.startswith(("lowgain_s11", "lowgain_gain", "gain_step"))}
    assert len(names) == 6
    assert names <= set(figures)
    assert {"s11_low_max_db", "gain_high_min_db", "nf_low_max_db"} <= set(figures)
    assert not any(name.startswith("lowgain_nf") for name in figures)


def test_gain_step_is_the_centre_difference(tmp_path):
    _, figures = run_states(tmp_path)
    step = 20 * np.log10(GAIN["high"] / GAIN["low"])
    for band in ("low", "high"):
        assert figures[f"gain_step_{band}_db"] == pytest.approx(step)
        assert figures[f"lowgain_gain_{band}_min_db"] == pytest.approx(20 * np.log10(GAIN["low"]))
        assert figures[f"lowgain_s11_{band}_max_db"] == pytest.approx(20 * np.log10(S11))


def test_low_gain_is_swept_at_the_same_codes_in_each_band_state(tmp_path):
    sim, _ = run_states(tmp_path, sec=9, gs=2)
    assert len(sim.sweeps) == 4
    high_gain, low_gain = sim.sweeps[:2], sim.sweeps[2:]
    assert all(levels["vgain"] == VDD for levels in high_gain)
    assert all(levels["vgain"] == 0 for levels in low_gain)
    for first, second in zip(high_gain, low_gain):
        assert {**first, "vgain": 0} == second
    assert [levels["vband"] for levels in low_gain] == [VDD, 0]
    # sec 9 = 1001, gs 2 = 0010, bit 0 first
    assert [low_gain[0][f"vsec{bit}"] for bit in range(4)] == [VDD, 0, 0, VDD]
    assert [low_gain[0][f"vgs{bit}"] for bit in range(4)] == [0, VDD, 0, 0]


def test_tables_of_both_gain_states(tmp_path):
    run_states(tmp_path)
    for band in ("low", "high"):
        high = (tmp_path / f"match_{band}.csv").read_text().splitlines()
        low = (tmp_path / f"lowgain_match_{band}.csv").read_text().splitlines()
        assert high[0] == "frequency_hz,s11_db,gain_db,nf_db"
        assert low[0] == "frequency_hz,s11_db,gain_db"
        assert len(low) == len(high) == curves.SWEEP_POINTS + 1


# ----------------------------------------------------------------------------
# Datasheet plots from a run folder
# ----------------------------------------------------------------------------


def write_run(run, corner="tt"):
    folder = run / "spec" / "curves" / corner
    folder.mkdir(parents=True)
    run_states(folder)
    freq = np.geomspace(0.1e9, 20e9, 50)
    for band in ("low", "high"):
        curves.write_table(folder / f"stability_{band}.csv",
                           {"frequency_hz": freq, "k_code0": freq / 1e9 + 2,
                            "k_code8": freq / 1e9 + 3, "k_code15": freq / 1e9 + 4})
    (folder / "run.txt").write_text(f"corner = {corner}\nnetlist = schematic\n"
                                    "trim_sec_code = 9\ntrim_gs_code = 2\n")


def plot(run, out, *options):
    return subprocess.run([sys.executable, str(PLOTS), str(run), "--command", "signoff sim",
                           "--out", str(out), *options],
                          capture_output=True, text=True, check=False)


def test_plots_of_one_corner(tmp_path):
    write_run(tmp_path / "run")
    result = plot(tmp_path / "run", tmp_path, "--corners", "tt")
    assert result.returncode == 0, result.stderr
    for name in ("s11", "gain", "noise", "rollett_k"):
        assert (tmp_path / f"{name}.png").stat().st_size < 200_000


def test_missing_low_gain_table_fails(tmp_path):
    write_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "curves" / "tt" / "lowgain_match_high.csv").unlink()
    result = plot(tmp_path / "run", tmp_path, "--corners", "tt")
    assert result.returncode == 1
    assert "lowgain_match_high.csv" in result.stderr


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path / "run")
    result = plot(tmp_path / "run", tmp_path)
    assert result.returncode == 1
    assert "ss_hot" in result.stderr


def test_layout_picture_of_a_schematic_run_fails(tmp_path):
    write_run(tmp_path / "run")
    result = plot(tmp_path / "run", tmp_path, "--corners", "tt", "--layout", "layout.png")
    assert result.returncode == 1
    assert "schematic" in result.stderr
    assert not (tmp_path / "s11.png").exists()
