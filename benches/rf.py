#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rf.py  production trim, then match, gain, noise and supply
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import measure, ngspice, trim  # noqa: E402
from duet.ngspice import Ngspice, SimulationError  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

# Production trim runs at the test floor's supply and temperature; the part
# then keeps its codes at every supply and temperature it meets.
TRIM_VDD = 1.2
TRIM_TEMP = 27

CENTRE = {"low": 2.45e9, "high": 5.25e9}
BAND = {"low": (2.40e9, 2.50e9), "high": (5.15e9, 5.35e9)}
BAND_STATE = {"low": 1, "high": 0}
WINDOW_POINTS = 176     # 0.19% steps at the bottom of each window
BAND_POINTS = 41        # both band centres fall on the sweep
NOISE_POINTS = 11       # 2.45 GHz falls on the low band's sweep
MIN_CORE_MA = 1.0
GM_FREQUENCY = 10e6


# ----------------------------------------------------------------------------
# Bench steps
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, sim, vdd, workdir):
        self.sim, self.vdd, self.workdir = sim, vdd, workdir
        self.noise_runs = 0

    def set_codes(self, band, sec, gs):
        ngspice.set_codes(self.sim, self.vdd, BAND_STATE[band], sec, gs)

    def ac(self, name, points, low, high, *vectors):
        data = self.workdir / f"{name}.txt"
        self.sim.run(f"ac lin {points} {low} {high}",
                     "let s11 = 2*v(rf_in)-1",  # 1 V source behind 50 ohm
                     "let gain = v(rf_out)/v(rf_in)",
                     f"wrdata {data} {' '.join(vectors)}")
        return measure.read_wrdata(data, len(vectors))

    def window_sweep(self, band, sec, gs):
        """Touchstone file of S11 over the band's trim window."""
        self.set_codes(band, sec, gs)
        low, high = trim.WINDOWS[band]
        freq, (s11,) = self.ac(f"window_{band}", WINDOW_POINTS, low, high, "s11")
        path = self.workdir / f"{band}_sec{sec}_gs{gs}.s1p"
        network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                               s=s11.reshape(-1, 1, 1), z0=50)
        network.write_touchstone(str(path.with_suffix("")))
        return path

    def minimum(self, band, sec, gs):
        """Frequency of the S11 minimum in the band's window, None on an edge."""
        frequency, edge = trim.s11_minimum(self.window_sweep(band, sec, gs), band)
        return None if edge else frequency

    def noise(self, low, high):
        self.noise_runs += 1
        data = self.workdir / f"noise{self.noise_runs}.txt"
        self.sim.run(f"noise v(rf_out) vin lin {NOISE_POINTS} {low} {high}",
                     "setplot previous",
                     f"wrdata {data} inoise_spectrum")
        freq, (noise,) = measure.read_wrdata(data, 1, complex_values=False)
        return freq, measure.noise_figure_db(noise)

    def supply_gain_db(self, frequency):
        self.sim.run("alter vin acmag=0", "alter vsup acmag=1")
        freq, (out,) = self.ac("supply", 1, frequency, frequency, "v(rf_out)")
        self.sim.run("alter vin acmag=1", "alter vsup acmag=0")
        return float(measure.db(out[0]))

    def operating_point(self, mid):
        """gm, drain current and Vds of M1, taken at the core's ports.

        The current is the one in the top-level Ls, which is never extracted,
        and gm is its small-signal part over v(gate) - v(src) at a frequency
        where the gate-source capacitances carry under 0.1% of it. Device
        probes are not used, since an extracted M1 is 28 renumbered fingers.
        """
        rp, current, vds = ngspice.parse_values(self.sim.run(
            "op",
            "let op_rp = @r.xdut.xls.r2[resistance]",
            "let op_id = l.xdut.xls.l1#branch + v(xdut.src)/op_rp",
            f"let op_vds = v({mid}) - v(xdut.src)",
            'echo "values $&op_rp $&op_id $&op_vds"'))
        gm, = ngspice.parse_values(self.sim.run(
            f"ac lin 1 {GM_FREQUENCY} {GM_FREQUENCY}",
            f"let op_is = l.xdut.xls.l1#branch + v(xdut.src)/{rp}",
            "let op_gm = real(op_is/(v(xdut.gate) - v(xdut.src)))",
            'echo "values $&op_gm"'))
        return gm, current, vds


def trim_part(header, netlist, workdir, title):
    """The production trim at the test floor's supply and temperature.

    Returns the bench, still open at those conditions, the codes, and
    whether the search accepted them.
    """
    deck = workdir / "trim.sp"
    ngspice.write_lna_deck(deck, header, netlist, f"{title}, trim", vdd=TRIM_VDD, temp=TRIM_TEMP)
    bench = Bench(Ngspice(deck, workdir), TRIM_VDD, workdir)
    try:
        return bench, trim.search(bench.window_sweep), True
    except trim.OutOfRange as error:
        # the part is measured where the search left it, so that its rows
        # show how far off it is rather than no figures
        if error.best is None:
            raise
        print(f"trim search failed: {error}; measured at the nearest pair it met, "
              f"sec={error.best.sec} gs={error.best.gs}")
        return bench, error.best, False


def mid_node(netlist):
    """Name of M1's drain, which a schematic and an extraction spell apart."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+cascode\s", text, re.M | re.I):
        return "xdut.xcore.xamp.mid"
    if re.search(r"\bxamp_mid\b", text, re.I):
        return "xdut.xcore.xamp_mid"
    raise SimulationError(f"{netlist}: neither a cascode subcircuit nor a net xamp_mid")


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
               "trim_sweeps": result.sweeps, "trim_gm1_ms": trim_gm * 1e3,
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
