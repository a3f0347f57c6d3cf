# ----------------------------------------------------------------------------
# testfloor.py  production trim at 1.2 V and 27 C
# ----------------------------------------------------------------------------

import skrf

from duet import measure, ngspice, trim
from duet.blocks import BAND_STATE, CENTRE, WINDOW_POINTS, set_gain
from duet.ngspice import Ngspice

# Production trim runs at the test floor's supply and temperature; the part
# then keeps its codes at every supply and temperature it meets.
TRIM_VDD  = 1.2
TRIM_TEMP = 27

BAND         = {"low": (2.40e9, 2.50e9), "high": (5.15e9, 5.35e9)}
NOISE_POINTS = 11       # 2.45 GHz falls on the low band's sweep
GM_FREQUENCY = 10e6
NODES        = {"schematic": "xdut.xcore.xamp.mid", "extracted layout": "xdut.xcore.xamp_mid"}

# Datasheet shift of each S11 minimum per code of (sec, gs), as a fraction of
# its band centre: the model's mid-scale figures on the extracted core at tt.
# The trim search takes its first step from mid-scale with them.
SENSITIVITY  = {"low": (0.0085, 0.0042), "high": (0.0062, 0.0120)}


# ----------------------------------------------------------------------------
# Bench steps
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, sim, vdd, workdir):
        self.sim, self.vdd, self.workdir = sim, vdd, workdir
        self.noise_runs = 0
        self.gain = "high"

    def set_codes(self, band, sec, gs):
        ngspice.set_codes(self.sim, self.vdd, BAND_STATE[band], sec, gs)

    def set_gain(self, gain):
        set_gain(self.sim, self.vdd, gain)
        self.gain = gain

    def file_name(self, name):
        """A file of the bench, tagged in low gain so that both states' files are kept."""
        return self.workdir / (name if self.gain == "high" else f"lowgain_{name}")

    def ac(self, name, points, low, high, *vectors):
        data = self.file_name(f"{name}.txt")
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
        path = self.file_name(f"{band}_sec{sec}_gs{gs}.s1p")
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


# ----------------------------------------------------------------------------
# Figures of one band's sweep, shared by the rf and curves benches
# ----------------------------------------------------------------------------

def band_sweep(freq, s11, gain, band):
    """Worst S11, least gain and the gain at the centre (dB) of one band's sweep."""
    low, high = BAND[band]
    s11_db, gain_db = measure.db(s11), measure.db(gain)
    return {"s11_max_db": measure.band_max(freq, s11_db, low, high)[0],
            "gain_min_db": measure.band_min(freq, gain_db, low, high)[0],
            "gain_centre_db": float(measure.at_frequency(freq, gain_db, CENTRE[band]))}


# ----------------------------------------------------------------------------
# Trim and netlist
# ----------------------------------------------------------------------------

def trim_part(header, netlist, workdir, title):
    """The production trim at the test floor's supply and temperature.

    Returns the bench, still open at those conditions, the codes, and
    whether the search accepted them.
    """
    deck = workdir / "trim.sp"
    ngspice.write_lna_deck(deck, header, netlist, f"{title}, trim", vdd=TRIM_VDD, temp=TRIM_TEMP)
    bench = Bench(Ngspice(deck, workdir), TRIM_VDD, workdir)
    try:
        return bench, trim.search(bench.window_sweep, prior=SENSITIVITY), True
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
    return NODES[ngspice.netlist_kind(netlist)]
