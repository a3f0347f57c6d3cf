#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  match model against the transistors, mid-scale codes
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import measure, model, ngspice, trim  # noqa: E402
from duet.blocks import (BAND_STATE, CENTRE, MID_SCALE, WINDOW_POINTS,  # noqa: E402
                         block_network, lna_s11_minimum, open_block)
from duet.ngspice import Ngspice, SimulationError  # noqa: E402

BANKS = ("sec", "gs")
SIDE_CODES = (MID_SCALE - 1, MID_SCALE + 1)


# ----------------------------------------------------------------------------
# The transistors' own minima and noise
# ----------------------------------------------------------------------------

def transistor_figures(sim, vdd, workdir, band):
    ngspice.set_codes(sim, vdd, BAND_STATE[band], MID_SCALE, MID_SCALE)
    low, high = trim.WINDOWS[band]
    minimum, edge = lna_s11_minimum(sim, workdir, f"window_{band}",
                                    f"lin {WINDOW_POINTS} {low} {high}")
    if edge:
        raise SimulationError(f"{band} band: the transistors' S11 minimum lies on the "
                              f"window's {edge} edge at mid-scale codes")

    data = workdir / f"noise_{band}.txt"
    sim.run(f"noise v(rf_out) vin lin 2 {CENTRE[band]} {CENTRE[band] * 1.001}",
            "setplot previous",
            f"wrdata {data} inoise_spectrum")
    _, (noise,) = measure.read_wrdata(data, 1, complex_values=False)
    return minimum, float(measure.noise_figure_db(noise[0]))


# ----------------------------------------------------------------------------
# Per-code sensitivity of the model's minima
# ----------------------------------------------------------------------------

def codes(bank, code):
    """(sec, gs) with one bank at code and the other at mid-scale."""
    return (code, MID_SCALE) if bank == "sec" else (MID_SCALE, code)


def sensitivities(minima):
    """Step of each minimum for one code of each bank, in percent of the band
    centre, and the ratio of each band's own bank to the other.

    minima[band, bank, code] holds the model's minimum (Hz) with that bank at
    code and the other at mid-scale, for the codes either side of it. A
    higher code lowers the minimum, so a step is positive.
    """
    figures = {}
    for band in CENTRE:
        for bank in BANKS:
            below, above = (minima.get((band, bank, code)) for code in SIDE_CODES)
            if not all(value is not None and math.isfinite(value) for value in (below, above)):
                raise model.ModelError(f"{band} band, {bank} bank: minima {below} and {above} "
                                       f"at codes {SIDE_CODES}, expected two numbers")
            figures[f"sens_{band}_{bank}_pct"] = (below - above) / 2 / CENTRE[band] * 100

    for band in CENTRE:
        own = figures[f"sens_{band}_{trim.BANK[band]}_pct"]
        other = figures[f"sens_{band}_{trim.BANK[trim.OTHER[band]]}_pct"]
        if other == 0:
            raise model.ModelError(f"{band} band: the other bank does not move the minimum")
        figures[f"ratio_{band}"] = own / other
    return figures


# ----------------------------------------------------------------------------
# Moves of the model's minima between gain states
# ----------------------------------------------------------------------------

def gain_moves(high, low):
    """Distance of each band's minimum in low gain from its high-gain one, in percent.

    high and low map each band to the model's minimum (Hz) in that gain state.
    """
    figures = {}
    for band in CENTRE:
        pair = high.get(band), low.get(band)
        if not all(value is not None and math.isfinite(value) and value > 0 for value in pair):
            raise model.ModelError(f"{band} band: minima {pair[0]} and {pair[1]} in high and "
                                   "low gain, expected two frequencies")
        figures[f"lowgain_move_{band}_pct"] = measure.error_pct(pair[1], pair[0])
    return figures


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block simulations
    block, design, temp = open_block(workdir, header, netlist, vdd)
    networks = {band: block.network(band, design, temp) for band in CENTRE}
    side_minima = {}
    for index, band in enumerate(CENTRE):
        for bank in BANKS:
            for code in SIDE_CODES:
                net = block_network(block, band, design, temp, *codes(bank, code))
                side_minima[band, bank, code] = model.s11_minimum(net, net.roots_hz()[index])
    low_gain = {band: block_network(block, band, design, temp, MID_SCALE, MID_SCALE, "low")
                for band in CENTRE}
    block.sim.close()

    # transistors
    deck = workdir / "lna.sp"
    ngspice.write_lna_deck(deck, header, netlist, "duet model bench, transistors")
    sim = Ngspice(deck, workdir)
    simulated = {band: transistor_figures(sim, vdd, workdir, band) for band in CENTRE}
    sim.close()

    figures, high_minima, low_minima = {}, {}, {}
    for index, band in enumerate(CENTRE):
        net = networks[band]
        root = net.roots_hz()[index]
        predicted = model.s11_minimum(net, root)
        high_minima[band] = predicted
        low_minima[band] = model.s11_minimum(low_gain[band], low_gain[band].roots_hz()[index])
        minimum, nf = simulated[band]
        figures.update({
            f"err_{band}_pct": measure.error_pct(predicted, minimum),
            f"model_{band}_ghz": predicted / 1e9,
            f"root_{band}_ghz": root / 1e9,
            f"transistors_{band}_ghz": minimum / 1e9,
            f"nf_model_{band}_db": float(model.noise_figure_db(net, CENTRE[band])[0]),
            f"nf_transistors_{band}_db": nf,
            f"cgs_{band}_ff": net.cgs * 1e15,
            f"cgd_{band}_ff": net.cgd * 1e15,
            f"gm_{band}_ms": net.gm * 1e3,
            f"c2_{band}_ff": (net.c2 + net.c_sec) * 1e15,
        })
    figures.update(sensitivities(side_minima))
    figures.update(gain_moves(high_minima, low_minima))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
