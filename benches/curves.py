#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py  match, gain, noise and Rollett K over frequency
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import measure, ngspice, trim, twoport  # noqa: E402
from duet.blocks import BAND_STATE  # noqa: E402
from duet.ngspice import Ngspice, SimulationError, netlist_kind  # noqa: E402
from duet.testfloor import BAND, Bench, band_sweep, trim_part  # noqa: E402

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

SWEEP_LOW = 1.5e9
SWEEP_HIGH = 7e9
SWEEP_POINTS = 551              # 10 MHz steps, every band edge on the sweep
K_SWEEP = "dec 200 0.1e9 20e9"
K_CODES = (0, 8, 15)
SUPPLY_MA = (1.0, 20.0)         # a bias outside this did not start


# ----------------------------------------------------------------------------
# Decks and checks
# ----------------------------------------------------------------------------

def check_supply(sim, what):
    """Supply current from an operating point, which must show a started bias.

    A failed operating point falls back to a transient one without an error,
    so the current is checked before any sweep is trusted.
    """
    supply_ma, = sim.values("op", "let idd = -i(vsup)*1e3", 'echo "values $&idd"')
    if not SUPPLY_MA[0] <= supply_ma <= SUPPLY_MA[1]:
        raise SimulationError(f"supply current {supply_ma:.3f} mA {what}: the bias did not start")
    return supply_ma


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.9e", delimiter=",", header=",".join(names), comments="")


# ----------------------------------------------------------------------------
# Curves at the trimmed codes
# ----------------------------------------------------------------------------

def match_curves(bench, band, sec, gs):
    """S11 and gain in the bench's gain state, with the noise figure in high gain."""
    bench.set_codes(band, sec, gs)
    check_supply(bench.sim, f"in the {band} band state and {bench.gain} gain")

    freq, (s11, gain) = bench.ac(f"curves_{band}", SWEEP_POINTS, SWEEP_LOW, SWEEP_HIGH,
                                 "s11", "gain")
    columns = {"frequency_hz": freq, "s11_db": measure.db(s11), "gain_db": measure.db(gain)}
    if bench.gain == "high":
        columns["nf_db"] = noise_curve(bench, band, freq)
    write_table(bench.file_name(f"match_{band}.csv"), columns)

    # figures under the rf bench's names, which tag low gain the same way
    prefix = "" if bench.gain == "high" else "lowgain_"
    sweep = band_sweep(freq, s11, gain, band)
    figures = {f"{prefix}s11_{band}_max_db": sweep["s11_max_db"],
               f"{prefix}gain_{band}_min_db": sweep["gain_min_db"]}
    if "nf_db" in columns:
        low, high = BAND[band]
        figures[f"nf_{band}_max_db"] = measure.band_max(freq, columns["nf_db"], low, high)[0]
    return figures, sweep["gain_centre_db"]


def noise_curve(bench, band, freq):
    data = bench.workdir / f"noise_{band}.txt"
    bench.sim.run(f"noise v(rf_out) vin lin {SWEEP_POINTS} {SWEEP_LOW} {SWEEP_HIGH}",
                  "setplot previous",
                  f"wrdata {data} inoise_spectrum")
    noise_freq, (noise,) = measure.read_wrdata(data, 1, complex_values=False)
    if not np.allclose(noise_freq, freq, rtol=1e-9):
        raise SimulationError("the noise sweep's frequencies differ from the ac sweep's")
    return measure.noise_figure_db(noise)


def gain_states(bench, sec, gs):
    """Curves of both bands in high gain, then in low gain at the same codes."""
    figures, centre = {}, {}
    for gain in ("high", "low"):
        bench.set_gain(gain)
        for band in ("low", "high"):
            band_figures, centre[gain, band] = match_curves(bench, band, sec, gs)
            figures.update(band_figures)
    for band in ("low", "high"):
        figures[f"gain_step_{band}_db"] = centre["high", band] - centre["low", band]
    return figures


# ----------------------------------------------------------------------------
# Rollett K at the code extremes and mid-scale
# ----------------------------------------------------------------------------

def stability_curves(sim, vdd, workdir, band):
    columns, worst = {}, (np.inf, None, None)
    for code in K_CODES:
        ngspice.set_codes(sim, vdd, BAND_STATE[band], code, code)
        check_supply(sim, f"in the {band} band state at code {code}")

        data = workdir / f"sp_{band}_code{code}.txt"
        sim.run(f"sp {K_SWEEP}", f"wrdata {data} {' '.join(twoport.ORDER)}")
        freq, s = twoport.read_sparameters(data)
        k = twoport.rollett_k(s)
        columns.setdefault("frequency_hz", freq)
        if not np.array_equal(columns["frequency_hz"], freq):
            raise SimulationError(f"the sp sweep at code {code} has other frequencies")
        columns[f"k_code{code}"] = k

        at = int(np.argmin(k))
        if k[at] < worst[0]:
            worst = (float(k[at]), float(freq[at]), code)

    write_table(workdir / f"stability_{band}.csv", columns)
    k_min, k_freq, k_code = worst
    return {f"k_min_{band}": k_min, f"k_min_{band}_ghz": k_freq / 1e9,
            f"k_min_{band}_code": k_code}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice.write_spiceinit(workdir)

    # trim search at the test floor's conditions
    bench, result, _ = trim_part(header, netlist, workdir, "duet curves bench")
    bench.sim.close()
    figures = {"trim_sec_code": result.sec, "trim_gs_code": result.gs}

    # match, gain and noise at the corner, low gain with no second trim
    corner_deck = workdir / "corner.sp"
    ngspice.write_lna_deck(corner_deck, header, netlist, "duet curves bench, corner")
    sim = Ngspice(corner_deck, workdir)
    figures.update(gain_states(Bench(sim, vdd, workdir), result.sec, result.gs))
    sim.close()

    # two-port sweeps at the corner
    port_deck = workdir / "ports.sp"
    ngspice.write_two_port_deck(port_deck, header, netlist, "duet curves bench, two-port")
    sim = Ngspice(port_deck, workdir)
    for band in ("low", "high"):
        figures.update(stability_curves(sim, vdd, workdir, band))
    sim.close()

    (workdir / "run.txt").write_text(
        "# written by benches/curves.py\n"
        f"corner = {os.environ.get('SIGNOFF_CORNER', '')}\n"
        f"netlist = {netlist_kind(netlist)}\n"
        f"trim_sec_code = {result.sec}\n"
        f"trim_gs_code = {result.gs}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"curves bench failed: {error}", file=sys.stderr)
        sys.exit(1)
