#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rf.py  production trim, then match, gain, noise and supply
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import measure, ngspice, trim  # noqa: E402
from duet.blocks import CENTRE  # noqa: E402
from duet.ngspice import Ngspice, SimulationError  # noqa: E402
from duet.testfloor import BAND, Bench, mid_node, trim_part  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

BAND_POINTS = 41        # both band centres fall on the sweep
MIN_CORE_MA = 1.0


# ----------------------------------------------------------------------------
# Figures of one band
# ----------------------------------------------------------------------------

def after_trim(bench, band, sec, gs, trimmed_minimum):
    """Figures of one band in its own band state, at the trimmed codes."""
    figures = {}
    low, high = BAND[band]
    minimum = bench.minimum(band, sec, gs)
    if minimum is not None:
        figures[f"trim_err_{band}_pct"] = measure.error_pct(minimum, CENTRE[band])
        if trimmed_minimum is not None:
            figures[f"drift_{band}_pct"] = measure.drift_pct(minimum, trimmed_minimum)

    freq, (s11, gain) = bench.ac(f"band_{band}", BAND_POINTS, low, high, "s11", "gain")
    figures[f"s11_{band}_max_db"] = measure.band_max(freq, measure.db(s11), low, high)[0]
    figures[f"gain_{band}_min_db"] = measure.band_min(freq, measure.db(gain), low, high)[0]
    centre_gain_db = float(measure.db(measure.at_frequency(freq, gain, CENTRE[band])))

    freq, nf = bench.noise(low, high)
    figures[f"nf_{band}_max_db"] = measure.band_max(freq, nf, low, high)[0]
    if band == "low":
        figures["nf_245_db"] = float(measure.at_frequency(freq, nf, CENTRE["low"]))

    figures[f"supply_{band}_db"] = centre_gain_db - bench.supply_gain_db(CENTRE[band])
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

    for band in ("low", "high"):
        untrimmed = bench.minimum(band, 8, 8)
        if untrimmed is not None:
            figures[f"untrimmed_err_{band}_pct"] = measure.error_pct(untrimmed, CENTRE[band])
        figures.update(after_trim(bench, band, result.sec, result.gs, trimmed_minimum[band]))
    sim.close()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for band in ("low", "high"):
        for kind in ("trim", "untrimmed"):
            if f"{kind}_err_{band}_pct" not in figures:
                print(f"{kind}_err_{band}_pct: the S11 minimum lies on a window edge")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
