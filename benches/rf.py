#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rf.py  production trim, then match, gain, noise and supply
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import measure, ngspice, trim  # noqa: E402
from duet.blocks import CENTRE  # noqa: E402
from duet.ngspice import Ngspice, SimulationError  # noqa: E402
from duet.testfloor import BAND, Bench, band_sweep, mid_node, trim_part  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

BAND_POINTS = 41        # both band centres fall on the sweep
MIN_CORE_MA = 1.0


# ----------------------------------------------------------------------------
# Figures of one band
# ----------------------------------------------------------------------------

def match(bench, band, sec, gs):
    """S11 minimum (None on a window edge) and the band sweep, in the band's own state."""
    minimum = bench.minimum(band, sec, gs)
    low, high = BAND[band]
    freq, (s11, gain) = bench.ac(f"band_{band}", BAND_POINTS, low, high, "s11", "gain")
    return minimum, band_sweep(freq, s11, gain, band)


def after_trim(bench, band, sec, gs, trimmed_minimum):
    """Figures of one band in high gain at the trimmed codes, with its minimum and sweep."""
    figures = {}
    low, high = BAND[band]
    minimum, sweep = match(bench, band, sec, gs)
    if minimum is not None:
        figures[f"trim_err_{band}_pct"] = measure.error_pct(minimum, CENTRE[band])
        if trimmed_minimum is not None:
            figures[f"drift_{band}_pct"] = measure.drift_pct(minimum, trimmed_minimum)
    figures[f"s11_{band}_max_db"] = sweep["s11_max_db"]
    figures[f"gain_{band}_min_db"] = sweep["gain_min_db"]

    freq, nf = bench.noise(low, high)
    figures[f"nf_{band}_max_db"] = measure.band_max(freq, nf, low, high)[0]
    if band == "low":
        figures["nf_245_db"] = float(measure.at_frequency(freq, nf, CENTRE["low"]))

    figures[f"supply_{band}_db"] = sweep["gain_centre_db"] - bench.supply_gain_db(CENTRE[band])
    return figures, minimum, sweep


# ----------------------------------------------------------------------------
# Gain step
# ----------------------------------------------------------------------------

def gain_step(high, low):
    """Step, moves of the S11 minima and M1's current change between gain states.

    Each state is a dict of the band's (minimum, sweep) pairs under "low" and
    "high" and M1's current under "id1". A minimum on a window edge (None)
    leaves its move out, and the bench reports it.
    """
    for name, state in (("high", high), ("low", low)):
        missing = [key for key in ("id1", *BAND) if key not in state]
        if missing:
            raise measure.MeasureError(f"{name} gain: no {', '.join(missing)}")

    figures = {}
    for band in BAND:
        (high_minimum, high_sweep), (low_minimum, low_sweep) = high[band], low[band]
        step = high_sweep["gain_centre_db"] - low_sweep["gain_centre_db"]
        if not math.isfinite(step):
            raise measure.MeasureError(f"{band} band: centre gains of {high_sweep['gain_centre_db']} "
                                       f"and {low_sweep['gain_centre_db']} dB")
        figures[f"lowgain_s11_{band}_max_db"] = low_sweep["s11_max_db"]
        figures[f"lowgain_gain_{band}_min_db"] = low_sweep["gain_min_db"]
        figures[f"gain_step_{band}_db"] = step
        if high_minimum is not None and low_minimum is not None:
            figures[f"lowgain_move_{band}_pct"] = measure.error_pct(low_minimum, high_minimum)

    currents = high["id1"], low["id1"]
    if not all(math.isfinite(current) and current > 0 for current in currents):
        raise measure.MeasureError(f"M1 currents of {currents[0]} and {currents[1]} A "
                                   "in high and low gain, expected two positive numbers")
    figures["lowgain_id1_change_pct"] = measure.error_pct(low["id1"], high["id1"])
    return figures


def code_margin(codes):
    """Codes left between the trimmed pair and the nearer end of either bank."""
    top = trim.CODES - 1
    return min(codes.sec, top - codes.sec, codes.gs, top - codes.gs)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    mid = mid_node(netlist)
    ngspice.write_spiceinit(workdir)

    # trim search at the test floor's conditions
    bench, result, accepted = trim_part(header, netlist, workdir, "duet rf bench")
    bench.set_codes("low", result.sec, result.gs)
    trim_gm, trim_current, _ = bench.operating_point(mid)
    bench.sim.close()
    figures = {"trim_accepted": int(accepted),
               "trim_sec_code": result.sec, "trim_gs_code": result.gs,
               "trim_sweeps": result.sweeps, "trim_code_margin": code_margin(result),
               "trim_gm1_ms": trim_gm * 1e3,
               "trim_id1_ma": trim_current * 1e3}
    trimmed_minimum = {"low": result.low_minimum, "high": result.high_minimum}

    # the part at the corner's own supply and temperature
    corner_deck = workdir / "corner.sp"
    ngspice.write_lna_deck(corner_deck, header, netlist, "duet rf bench, corner")
    sim = Ngspice(corner_deck, workdir)
    bench = Bench(sim, vdd, workdir)

    bench.set_codes("low", result.sec, result.gs)
    gm, current, vds = bench.operating_point(mid)
    if min(current, trim_current) * 1e3 < MIN_CORE_MA:
        raise SimulationError(f"M1 carries {current * 1e3:.3f} mA at the corner and "
                              f"{trim_current * 1e3:.3f} mA at the trim point: "
                              "the bias did not start")
    figures.update(gm1_ms=gm * 1e3, id1_ma=current * 1e3, gm_over_id1=gm / current,
                   vds1_v=vds, gm1_drift_pct=measure.drift_pct(gm, trim_gm),
                   id1_drift_pct=measure.drift_pct(current, trim_current))

    high_gain = {"id1": current}
    for band in ("low", "high"):
        untrimmed = bench.minimum(band, 8, 8)
        if untrimmed is not None:
            figures[f"untrimmed_err_{band}_pct"] = measure.error_pct(untrimmed, CENTRE[band])
        band_figures, minimum, sweep = after_trim(bench, band, result.sec, result.gs,
                                                  trimmed_minimum[band])
        figures.update(band_figures)
        high_gain[band] = minimum, sweep

    # low gain at the same codes, with no second trim
    bench.set_gain("low")
    bench.set_codes("low", result.sec, result.gs)
    _, low_current, _ = bench.operating_point(mid)
    if low_current * 1e3 < MIN_CORE_MA:
        raise SimulationError(f"M1 carries {low_current * 1e3:.3f} mA in low gain: "
                              "the bias did not hold")
    low_gain = {"id1": low_current}
    for band in ("low", "high"):
        low_gain[band] = match(bench, band, result.sec, result.gs)
    figures.update(gain_step(high_gain, low_gain))
    sim.close()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for band in ("low", "high"):
        for name in (f"trim_err_{band}_pct", f"untrimmed_err_{band}_pct",
                     f"lowgain_move_{band}_pct"):
            if name not in figures:
                print(f"{name}: the S11 minimum lies on a window edge")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
