# ----------------------------------------------------------------------------
# test_trim.py  production trim: sweeps, windows, minimum, search
# ----------------------------------------------------------------------------

import itertools

import numpy as np
import pytest
import skrf

from duet.trim import (CODES, MID_SCALE, SETTLE, WINDOWS, OutOfRange, TrimError,
                       parabola_minimum, read_s11, s11_minimum, search, trim_bank)

LOW_CENTRE, HIGH_CENTRE = 2.45e9, 5.25e9
UNITS = {"Hz": 1.0, "MHz": 1e6, "GHz": 1e9}


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------

def linear(band, n=201):
    """An analyser's linear sweep over the band's window (201 points: 0.16% steps)."""
    return np.linspace(*WINDOWS[band], n)


def geometric(lo, hi, ratio):
    """A sweep from lo to hi with every step `ratio` of frequency or finer."""
    n = int(np.ceil(np.log(hi / lo) / np.log1p(ratio)))
    return lo * (hi / lo) ** (np.arange(n + 1) / n)


def series_rlc(f, f0, r=70.0, l=4e-9):
    """S11 of a series RLC to ground in 50 ohm: |S11| is least exactly at f0."""
    w, c = 2 * np.pi * f, 1 / ((2 * np.pi * f0) ** 2 * l)
    z = r + 1j * (w * l - 1 / (w * c))
    return (z - 50) / (z + 50)


def parabolic(f, f0, depth=-30.0):
    """S11 whose dB magnitude is exactly a parabola with its vertex at f0."""
    return 10 ** ((depth + 0.1 * (100 * (f - f0) / f0) ** 2) / 20) * np.exp(0.3j)


def two_dips(f, deep, shallow):
    """|S11| with a -30 dB dip at `deep` and a -20 dB one at `shallow`."""
    db = np.minimum(-30 + 0.1 * (100 * (f - deep) / deep) ** 2,
                    -20 + 0.1 * (100 * (f - shallow) / shallow) ** 2)
    return 10 ** (db / 20) + 0j


def write(path, f, s11, form="ri", unit="GHz", s22=None):
    """Write S11 (and for a .s2p path, S21/S12/S22) as a Touchstone file."""
    if path.suffix == ".s2p":
        s = np.empty((len(f), 2, 2), complex)
        s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, 0.01, 3.0, s22
    else:
        s = s11.reshape(-1, 1, 1)
    net = skrf.Network(frequency=skrf.Frequency.from_f(f / UNITS[unit], unit=unit),
                       s=s, z0=50, name=path.stem)
    net.write_touchstone(path.stem, dir=path.parent, form=form)
    return path


def step(f, at):
    """The sweep step near frequency `at`."""
    i = int(np.argmin(abs(f - at)))
    return f[i + 1] - f[i]


# ----------------------------------------------------------------------------
# The parabola minimum
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band, f0", [("low", 2.4123e9), ("low", 2.7001e9),
                                      ("high", 5.1777e9), ("high", 4.9e9)])
@pytest.mark.parametrize("sweep", ["linear", "geometric"])
def test_parabola_is_exact_on_a_parabola(tmp_path, band, f0, sweep):
    f = linear(band) if sweep == "linear" else geometric(*WINDOWS[band], 0.0015)
    path = write(tmp_path / "p.s1p", f, parabolic(f, f0))
    freq, edge = s11_minimum(path, band)
    assert edge is None
    assert freq == pytest.approx(f0, abs=1e-4 * step(f, f0))


@pytest.mark.parametrize("band, f0", [("low", LOW_CENTRE), ("high", HIGH_CENTRE)])
@pytest.mark.parametrize("offset", [0.0, 0.13, 0.25, 0.5, 0.81])
def test_rlc_minimum_within_a_small_fraction_of_a_step(tmp_path, band, f0, offset):
    f = linear(band)
    f0 = f[np.searchsorted(f, f0)] + offset * step(f, f0)
    path = write(tmp_path / "rlc.s1p", f, series_rlc(f, f0))
    freq, edge = s11_minimum(path, band)
    assert edge is None
    assert abs(freq - f0) < 0.05 * step(f, f0)
    # the three lowest points alone are not the answer between two samples
    if 0.2 < offset < 0.8:
        assert np.min(abs(f - freq)) > 0.1 * step(f, f0)


def test_parabola_minimum_on_uneven_samples():
    x = np.array([1.0, 2.0, 2.5, 4.0, 7.0])
    y = (x - 2.3) ** 2
    assert parabola_minimum(x, y) == (pytest.approx(2.3, abs=1e-12), None)
    assert parabola_minimum(x, -x) == (None, "high")
    assert parabola_minimum(x, x) == (None, "low")


@pytest.mark.parametrize("band, a, b", [("low", 2.3e9, 2.7e9), ("high", 4.9e9, 5.8e9)])
@pytest.mark.parametrize("deep_first", [True, False])
def test_two_dips_of_different_depth_the_deeper_wins(tmp_path, band, a, b, deep_first):
    deep, shallow = (a, b) if deep_first else (b, a)
    f = linear(band)
    path = write(tmp_path / "two.s1p", f, two_dips(f, deep, shallow))
    freq, edge = s11_minimum(path, band)
    assert edge is None
    assert freq == pytest.approx(deep, abs=1e-3 * step(f, deep))


@pytest.mark.parametrize("form", ["ri", "ma", "db"])
@pytest.mark.parametrize("unit", ["Hz", "MHz", "GHz"])
def test_touchstone_forms_and_units(tmp_path, form, unit):
    f = linear("low")
    path = write(tmp_path / "x.s1p", f, parabolic(f, 2.5e9), form=form, unit=unit)
    assert s11_minimum(path, "low")[0] == pytest.approx(2.5e9, abs=1e-3 * step(f, 2.5e9))


def test_s2p_takes_s11(tmp_path):
    f = linear("high")
    path = write(tmp_path / "two_port.s2p", f, parabolic(f, 5.1e9),
                 s22=parabolic(f, 5.6e9, depth=-40))
    fr, s11 = read_s11(path)
    assert np.allclose(fr, f) and np.allclose(s11, parabolic(f, 5.1e9))
    assert s11_minimum(path, "high")[0] == pytest.approx(5.1e9, abs=1e-3 * step(f, 5.1e9))


def test_bands_are_independent_of_the_order_read(tmp_path):
    lo_f, hi_f = linear("low", 201), linear("high", 301)
    low = write(tmp_path / "low.s1p", lo_f, parabolic(lo_f, 2.41e9))
    high = write(tmp_path / "high.s1p", hi_f, parabolic(hi_f, 5.31e9))
    first = [s11_minimum(high, "high"), s11_minimum(low, "low")]
    second = [s11_minimum(low, "low"), s11_minimum(high, "high")]
    assert first == second[::-1]
    assert first[0][0] == pytest.approx(5.31e9, rel=1e-7)
    assert first[1][0] == pytest.approx(2.41e9, rel=1e-7)


# ----------------------------------------------------------------------------
# Windows: edges, truncation, step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band, f0, edge", [("low", 2.0e9, "low"), ("low", 3.1e9, "high"),
                                            ("high", 4.3e9, "low"), ("high", 6.5e9, "high")])
def test_minimum_beyond_the_window_is_out_of_window(tmp_path, band, f0, edge):
    f = linear(band)
    path = write(tmp_path / "edge.s1p", f, series_rlc(f, f0))
    assert s11_minimum(path, band) == (None, edge)


@pytest.mark.parametrize("band, f0, edge", [("low", 2.10e9, "low"), ("low", 2.88e9, "high"),
                                            ("high", 4.5e9, "low"), ("high", 6.2e9, "high")])
def test_wider_sweep_is_cut_to_the_window(tmp_path, band, f0, edge):
    """The true dip lies in the sweep but outside the window: out of window."""
    lo, hi = WINDOWS[band]
    f = geometric(0.9 * lo, 1.1 * hi, 0.0018)
    path = write(tmp_path / "wide.s1p", f, parabolic(f, f0))
    assert s11_minimum(path, band) == (None, edge)
    inside = write(tmp_path / "inside.s1p", f, parabolic(f, 0.6 * lo + 0.4 * hi))
    assert s11_minimum(inside, band)[0] == pytest.approx(0.6 * lo + 0.4 * hi, rel=1e-7)


@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("cut", ["last", "first"])
@pytest.mark.parametrize("points", [1, 5])
def test_truncated_file_fails(tmp_path, band, cut, points):
    """A file missing its last (or first) points, even one on a fine sweep."""
    f = linear(band, 801)
    full = write(tmp_path / "full.s1p", f, parabolic(f, np.mean(WINDOWS[band])))
    lines = full.read_text().splitlines()
    head = [i for i, line in enumerate(lines) if line.startswith(("!", "#"))]
    data = lines[max(head) + 1:]
    data = data[:-points] if cut == "last" else data[points:]
    path = tmp_path / "truncated.s1p"
    path.write_text("\n".join(lines[:max(head) + 1] + data) + "\n")
    with pytest.raises(TrimError, match="truncated.s1p.*truncated"):
        s11_minimum(path, band)


@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("short, ok", [(0.4, True), (0.6, False)])
def test_sweep_must_reach_each_edge_within_half_a_step(tmp_path, band, short, ok):
    lo, hi = WINDOWS[band]
    d = (hi - lo) / 400
    for f in (np.arange(401) * d + lo + short * d,      # starts late
              np.arange(401) * d + lo - short * d):     # ends early
        path = write(tmp_path / "s.s1p", f, parabolic(f, np.mean(WINDOWS[band])))
        if ok:
            assert s11_minimum(path, band)[0] == pytest.approx(np.mean(WINDOWS[band]), rel=1e-7)
        else:
            with pytest.raises(TrimError, match="truncated"):
                s11_minimum(path, band)


@pytest.mark.parametrize("band", ["low", "high"])
def test_step_of_0p2_percent_passes_and_coarser_fails(tmp_path, band):
    centre = np.mean(WINDOWS[band])
    fine = geometric(*WINDOWS[band], 0.002)
    assert s11_minimum(write(tmp_path / "a.s1p", fine, parabolic(fine, centre)), band)[0] \
        == pytest.approx(centre, rel=1e-7)
    coarse = geometric(*WINDOWS[band], 0.0025)
    with pytest.raises(TrimError, match="coarser than 0.2%"):
        s11_minimum(write(tmp_path / "b.s1p", coarse, parabolic(coarse, centre)), band)
    gap = np.delete(geometric(*WINDOWS[band], 0.0015), 100)  # one point missing: 0.3%
    with pytest.raises(TrimError, match="coarser than 0.2%"):
        s11_minimum(write(tmp_path / "c.s1p", gap, parabolic(gap, centre)), band)


@pytest.mark.parametrize("band", ["low", "high"])
def test_wide_coarse_sweep_is_called_coarse_not_short(tmp_path, band):
    """1 to 10 GHz at 1 GHz steps covers both windows, too coarsely."""
    f = np.arange(1, 11) * 1e9
    path = write(tmp_path / "coarse.s1p", f, series_rlc(f, np.mean(WINDOWS[band])))
    with pytest.raises(TrimError, match=r"coarse.s1p.*covers the .* too coarsely: "
                                        r"step of 0\.[0-9]+ .*coarser than 0.2%") as caught:
        s11_minimum(path, band)
    assert "does not cover" not in str(caught.value)


@pytest.mark.parametrize("given, asked", [("low", "high"), ("high", "low")])
def test_wrong_band_is_caught(tmp_path, given, asked):
    f = linear(given)
    path = write(tmp_path / "band.s1p", f, series_rlc(f, np.mean(WINDOWS[given])))
    with pytest.raises(TrimError, match=f"band.s1p.*{asked} window"):
        s11_minimum(path, asked)


# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------

def data_lines(tmp_path):
    f = linear("low")
    lines = write(tmp_path / "good.s1p", f, parabolic(f, 2.5e9)).read_text().splitlines()
    return lines[:4], lines[4:]


@pytest.mark.parametrize("damage", ["junk", "word", "nan", "swapped", "repeated",
                                    "short line", "empty", "header only"])
def test_garbled_file_fails_naming_it(tmp_path, damage):
    head, data = data_lines(tmp_path)
    if damage == "junk":
        text = "this is not a sweep\n\x00\x01 at all\n"
    elif damage == "word":
        data[50] = data[50].replace(" ", " abc ", 1)
    elif damage == "nan":
        cols = data[50].split()
        data[50] = " ".join([cols[0], "nan", cols[2]])
    elif damage == "swapped":
        data[50], data[51] = data[51], data[50]
    elif damage == "repeated":
        data.insert(50, data[50])
    elif damage == "short line":
        data[-1] = data[-1].split()[0]
    elif damage == "empty":
        text = ""
    elif damage == "header only":
        data = []
    if damage not in ("junk", "empty"):
        text = "\n".join(head + data) + "\n"
    path = tmp_path / "damaged_sweep.s1p"
    path.write_text(text)
    with pytest.raises(TrimError, match="damaged_sweep.s1p"):
        s11_minimum(path, "low")


def test_missing_file_and_wrong_kind_fail(tmp_path):
    with pytest.raises(TrimError, match="nowhere.s1p"):
        read_s11(tmp_path / "nowhere.s1p")
    f = linear("low")
    text = write(tmp_path / "good.s1p", f, parabolic(f, 2.5e9)).read_text()
    (tmp_path / "sweep.csv").write_text(text)
    with pytest.raises(TrimError, match="sweep.csv"):
        read_s11(tmp_path / "sweep.csv")
    assert issubclass(TrimError, ValueError)


# ----------------------------------------------------------------------------
# One bank
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start", range(CODES))
def test_bank_finds_the_nearest_code_in_few_sweeps(start):
    centre, per_code = 2.45e9, 37e6
    for x in np.arange(0.05, CODES - 1, 0.3):     # code at which the centre lies
        probes = []

        def minimum_at(code):
            probes.append(code)
            return centre - (code - x) * per_code, None
        assert trim_bank(minimum_at, centre, start, "bank") == round(x)
        assert len(set(probes)) <= 6


def test_bank_passes_over_out_of_window_codes():
    """Code 7 is 350 MHz above the centre, code 8 below the window: keep 7,
    although the window edge (300 MHz below) would be nearer; and mirrored."""
    table = {c: (None, "high") if c < 7 else (None, "low") for c in range(CODES)}
    table[7] = (2.80e9, None)
    assert trim_bank(table.__getitem__, 2.45e9, 8, "bank") == 7
    mirror = {c: (None, "high") if c < 8 else (None, "low") for c in range(CODES)}
    mirror[8] = (2.16e9, None)   # 290 MHz below the centre, in window: keep 8
    assert trim_bank(mirror.__getitem__, 2.45e9, 8, "bank") == 8
    table[7], table[6] = (None, "high"), (2.80e9, None)
    with pytest.raises(TrimError, match="out of window"):
        trim_bank(table.__getitem__, 2.45e9, 8, "bank")


@pytest.mark.parametrize("side, code", [("above", 15), ("below", 0)])
def test_bank_that_cannot_bracket_the_centre_fails(side, code):
    shift = 1 if side == "above" else -1

    def minimum_at(c):
        return 2.45e9 + shift * (100e6 + (15 - c) * 10e6), None
    with pytest.raises(TrimError, match=f"sec.*code {code} leaves the minimum {side}"):
        trim_bank(minimum_at, 2.45e9, 8, "sec")


# ----------------------------------------------------------------------------
# The search over a synthetic device
# ----------------------------------------------------------------------------

class Device:
    """A synthetic DUT: the notch frequency of each band as a function of the
    codes, written as a series-RLC sweep of that band; records each sweep."""

    def __init__(self, tmp_path, low, high, grids=None, swapped=False, units=None):
        self.dir, self.notch, self.calls = tmp_path, {"low": low, "high": high}, []
        self.grids = grids or {"low": linear("low"), "high": linear("high")}
        self.swapped = swapped
        self.units = units or {"low": "GHz", "high": "GHz"}

    def __call__(self, band, sec, gs):
        self.calls.append((band, sec, gs))
        grid_band = {"low": "high", "high": "low"}[band] if self.swapped else band
        f = self.grids[grid_band]
        path = self.dir / f"{band}_sec{sec}_gs{gs}.s1p"
        f0 = max(self.notch[band](sec, gs), 1e8)   # far below both windows
        return write(path, f, series_rlc(f, f0), unit=self.units[band])


def linear_device(sec_at, gs_at, d_low=50e6, d_high=100e6):
    """Minima falling linearly with the codes, each code moving the other band
    a third as much; the low centre is met at sec = sec_at when gs = gs_at,
    and the high one at gs = gs_at when sec = sec_at."""
    def low(sec, gs):
        return LOW_CENTRE - d_low * (sec - sec_at + (gs - gs_at) / 3)

    def high(sec, gs):
        return HIGH_CENTRE - d_high * (gs - gs_at + (sec - sec_at) / 3)
    return low, high


def nearest_code(f, centre, band):
    """Brute force over the bank: the in-window code nearest the centre."""
    lo, hi = WINDOWS[band]
    return min((c for c in range(CODES) if lo < f(c) < hi), key=lambda c: abs(f(c) - centre))


@pytest.mark.parametrize("sec_at, gs_at, expected", [
    (3.2, 12.2, (3, 12)),      # sec moves twice: 5 after round 1, then 3
    (12.3, 3.3, (12, 3)),      # the same mirrored
    (8.1, 7.9, (8, 8)),
    (0.2, 14.6, (0, 15)),      # at the ends of both banks
    (14.8, 0.4, (15, 0)),
])
def test_search_returns_the_right_codes(tmp_path, sec_at, gs_at, expected):
    low, high = linear_device(sec_at, gs_at)
    device = Device(tmp_path, low, high)
    trim = search(device)
    assert (trim.sec, trim.gs) == expected
    # a fixed point of the coordinate search: each code nearest for the other
    assert trim.sec == nearest_code(lambda c: low(c, trim.gs), LOW_CENTRE, "low")
    assert trim.gs == nearest_code(lambda c: high(trim.sec, c), HIGH_CENTRE, "high")
    step_low, step_high = step(linear("low"), 2.45e9), step(linear("high"), 5.25e9)
    assert abs(trim.low_minimum - low(trim.sec, trim.gs)) < 0.05 * step_low
    assert abs(trim.high_minimum - high(trim.sec, trim.gs)) < 0.05 * step_high
    # cached: no sweep taken twice; few sweeps: at most 4 rounds of 2 banks
    assert trim.sweeps == len(device.calls) == len(set(device.calls))
    assert trim.sweeps <= 24
    assert {band for band, _, _ in device.calls} == {"low", "high"}


def test_search_sweeps_each_band_with_its_own_bank(tmp_path):
    low, high = linear_device(3.2, 12.2)
    device = Device(tmp_path, low, high)
    search(device)
    runs = []                   # consecutive sweeps of one band: one bank trim
    for band, sec, gs in device.calls:
        if not runs or runs[-1][0] != band:
            runs.append((band, []))
        runs[-1][1].append((sec, gs))
    assert device.calls[0] == ("low", 8, 8)
    assert [band for band, _ in runs] == ["low", "high"] * (len(runs) // 2)
    low_run, high_run = runs[0][1], runs[1][1]
    assert {gs for _, gs in low_run} == {8}           # sec trimmed, gs held
    assert {sec for sec, _ in high_run} == {5}        # gs trimmed, sec held at
    assert len(low_run) <= 6 and len(high_run) <= 6  # ... the low band's result


def test_search_passes_over_out_of_window_codes(tmp_path):
    """400 MHz a code on the low band: mid-scale and most sec codes put the
    low minimum outside its window, as do many gs codes on the high band."""
    low, high = linear_device(2.2, 13.3, d_low=400e6, d_high=500e6)
    assert low(8, 8) < WINDOWS["low"][0] and high(2, 8) > WINDOWS["high"][1]
    device = Device(tmp_path, low, high)
    trim = search(device)
    assert (trim.sec, trim.gs) == (2, 13)
    assert trim.sweeps == len(set(device.calls))


@pytest.mark.parametrize("grids", ["low coarse, high fine", "low fine, high coarse"])
def test_search_with_unequal_sweeps(tmp_path, grids):
    """Sweeps of different lengths and spacings, wider than their windows."""
    wide = {b: geometric(0.95 * WINDOWS[b][0], 1.05 * WINDOWS[b][1], 0.0019) for b in WINDOWS}
    fine = {b: linear(b, 1001) for b in WINDOWS}
    pick = {"low": wide["low"], "high": fine["high"]} if grids.startswith("low coarse") \
        else {"low": fine["low"], "high": wide["high"]}
    low, high = linear_device(5.6, 10.4)
    trim = search(Device(tmp_path, low, high, grids=pick))
    assert (trim.sec, trim.gs) == (6, 10)


@pytest.mark.parametrize("band, sec_at, gs_at, why", [
    ("low", 17.5, 8.0, "sec.*code 15 leaves the minimum above 2.45 GHz"),
    ("low", -4.0, 2.0, "sec.*code 0 leaves the minimum below 2.45 GHz"),
    ("high", 8.0, 22.0, "gs.*code 15 leaves the minimum above 5.25 GHz"),
    ("high", 8.0, -7.0, "gs.*code 0 leaves the minimum below 5.25 GHz"),
])
def test_search_fails_when_a_centre_is_out_of_reach(tmp_path, band, sec_at, gs_at, why):
    low, high = linear_device(sec_at, gs_at, d_low=20e6, d_high=40e6)
    with pytest.raises(TrimError, match=f"{band} band.*{why}"):
        search(Device(tmp_path, low, high))


@pytest.mark.parametrize("sec_at, gs_at, end", [(8.0, 22.0, 15), (8.0, -7.0, 0)])
def test_out_of_reach_names_the_nearest_pair_it_met(tmp_path, sec_at, gs_at, end):
    low, high = linear_device(sec_at, gs_at, d_low=20e6, d_high=40e6)
    device = Device(tmp_path, low, high)
    with pytest.raises(OutOfRange) as caught:
        search(device)
    best = caught.value.best
    assert best is not None and best.gs == end
    # the high minimum is still on the side that the bank could not leave
    assert (best.high_minimum > HIGH_CENTRE) == (end == 15)

    # no pair swept on both bands has a smaller worse error
    def worse(sec, gs):
        return max(abs(low(sec, gs) / LOW_CENTRE - 1), abs(high(sec, gs) / HIGH_CENTRE - 1))
    both = {(sec, gs) for band, sec, gs in device.calls if ("high", sec, gs) in device.calls
            and ("low", sec, gs) in device.calls}
    assert worse(best.sec, best.gs) == pytest.approx(min(worse(*p) for p in both), rel=1e-3)


@pytest.mark.parametrize("sec_at, gs_at, expected", [
    (-2.5, 8.0, (0, 6)),
    (8.0, 16.9, (10, 15)),
    (8.0, -1.8, (7, 0)),
])
def test_search_reaches_a_centre_beyond_its_bank_with_the_other(tmp_path, sec_at, gs_at,
                                                               expected):
    """Former out-of-reach cases: one bank runs out, and the other brings its
    band's centre within reach at the cost of the other band."""
    low, high = linear_device(sec_at, gs_at, d_low=20e6, d_high=40e6)
    device = Device(tmp_path, low, high)
    trim = search(device)
    assert (trim.sec, trim.gs) == expected
    assert trim.sweeps == len(device.calls) == len(set(device.calls))


def test_search_catches_swapped_bands(tmp_path):
    low, high = linear_device(6.2, 9.1)
    with pytest.raises(TrimError, match="low band sweep at sec=8 gs=8.*low window"):
        search(Device(tmp_path, low, high, swapped=True))


def test_search_passes_on_read_errors(tmp_path):
    def sweep(band, sec, gs):
        path = tmp_path / f"{band}_{sec}_{gs}.s1p"
        path.write_text("# GHz S RI R 50\n2.15 0.1\n")
        return path
    with pytest.raises(TrimError, match=r"low_8_8\.s1p"):
        search(sweep)


# ----------------------------------------------------------------------------
# A bank out of range, the other bank's help
# ----------------------------------------------------------------------------

# Pulls per code of (sec, gs). DRAWN follows the figures quoted for the drawn
# core, with the gs pull on the low band estimated. SAMPLE_2 is a plane fitted
# to the trim sweeps of x_ss_cap_bcs sample 2 on the extracted core.
DRAWN = {"low": (0.009, 0.001), "high": (0.0064, 0.0035)}
MIRRORED = {"low": (0.0035, 0.0064), "high": (0.001, 0.009)}
SAMPLE_2 = {"low": (0.0059, 0.0028), "high": (0.0057, 0.0031)}


def plane_device(at, low_error, high_error, per_code=DRAWN):
    """Minima falling by a fixed fraction of their centre per code of each
    bank, lying low_error and high_error (fractions) above their centres at
    the codes `at`."""
    def minimum(band, centre, error):
        per_sec, per_gs = per_code[band]
        return lambda sec, gs: centre * (1 + error - per_sec * (sec - at[0])
                                         - per_gs * (gs - at[1]))
    return minimum("low", LOW_CENTRE, low_error), minimum("high", HIGH_CENTRE, high_error)


def worse_error(trim):
    return max(abs(trim.low_minimum - LOW_CENTRE) / LOW_CENTRE,
               abs(trim.high_minimum - HIGH_CENTRE) / HIGH_CENTRE)


ONE_MORE_CODE = {
    # gs ends at 15 with the high minimum above: sec one up
    "gs at 15": ((9, 15), 0.0044, 0.0062, DRAWN, (10, 15)),
    # gs ends at 0 with the high minimum below: sec one down
    "gs at 0": ((6, 0), -0.0044, -0.0062, DRAWN, (5, 0)),
    # sec ends at 15 with the low minimum above: gs one up
    "sec at 15": ((15, 9), 0.0062, 0.0044, MIRRORED, (15, 10)),
    # sec ends at 0 with the low minimum below: gs one down
    "sec at 0": ((0, 6), -0.0062, -0.0044, MIRRORED, (0, 5)),
}


@pytest.mark.parametrize("case", ONE_MORE_CODE)
def test_one_more_code_of_the_other_bank_brings_both_within_2_percent(tmp_path, case):
    at, low_error, high_error, per_code, expected = ONE_MORE_CODE[case]
    low, high = plane_device(at, low_error, high_error, per_code)
    device = Device(tmp_path, low, high)
    trim = search(device)
    assert (trim.sec, trim.gs) == expected
    assert worse_error(trim) < 0.005
    step_low, step_high = step(linear("low"), 2.45e9), step(linear("high"), 5.25e9)
    assert abs(trim.low_minimum - low(*expected)) < 0.05 * step_low
    assert abs(trim.high_minimum - high(*expected)) < 0.05 * step_high
    assert trim.sweeps == len(device.calls) == len(set(device.calls))
    assert trim.sweeps <= 24


def test_end_code_is_kept_when_it_is_the_better_pair(tmp_path):
    """gs 15 leaves the high minimum 0.40% above its centre, and one more sec
    code would put the low one 0.7% below."""
    low, high = plane_device((9, 15), 0.001, 0.0040)
    device = Device(tmp_path, low, high)
    trim = search(device)
    assert (trim.sec, trim.gs) == (9, 15)
    assert worse_error(trim) == pytest.approx(0.0040, abs=1e-4)
    assert ("high", 10, 14) in device.calls and ("low", 10, 14) in device.calls


def test_coordinate_search_that_drifts_into_the_end_code(tmp_path):
    """With banks this alike the search moves sec down one code a round, and
    in its fourth round gs 15 leaves the high minimum 0.23% above."""
    low, high = plane_device((9, 15), -0.0006, 0.0023, SAMPLE_2)
    device = Device(tmp_path, low, high)
    trim = search(device)
    assert [gs for band, sec, gs in device.calls if band == "high" and sec == 9] == [14, 15]
    assert ("low", 9, 15) in device.calls and ("high", 10, 14) in device.calls

    def worse(sec, gs):
        return max(abs(low(sec, gs) / LOW_CENTRE - 1), abs(high(sec, gs) / HIGH_CENTRE - 1))
    best = min(((s, g) for s in range(CODES) for g in range(CODES)), key=lambda p: worse(*p))
    assert (trim.sec, trim.gs) == best == (9, 15)
    assert worse_error(trim) == pytest.approx(0.0023, abs=1e-4)
    assert trim.sweeps == len(device.calls) == len(set(device.calls)) <= 32


@pytest.mark.parametrize("band, side, at", [("high", "above", (8, 15)),
                                            ("high", "below", (8, 0)),
                                            ("low", "above", (15, 8)),
                                            ("low", "below", (0, 8))])
def test_no_pair_reaches_the_centre(tmp_path, band, side, at):
    """The other bank's whole range leaves the band on one side."""
    error = 0.06 if side == "above" else -0.06
    per_code = DRAWN if band == "high" else MIRRORED
    errors = {"low": 0.0, "high": 0.0, band: error}
    low, high = plane_device(at, errors["low"], errors["high"], per_code)
    end = 15 if side == "above" else 0
    bank, other = ("gs", "sec") if band == "high" else ("sec", "gs")
    device = Device(tmp_path, low, high)
    with pytest.raises(TrimError, match=f"{band} band: even {bank} code {end} leaves the "
                                        f"minimum {side} .* with {other} codes .* to {end}"):
        search(device)
    assert len(device.calls) == len(set(device.calls)) <= 48


@pytest.mark.parametrize("case", ["gs at 15", "sec at 15"])
@pytest.mark.parametrize("grids", ["low coarse in MHz, high fine in Hz",
                                   "low fine in Hz, high coarse in MHz"])
def test_other_bank_with_unequal_sweeps(tmp_path, case, grids):
    wide = {b: geometric(0.95 * WINDOWS[b][0], 1.05 * WINDOWS[b][1], 0.0019) for b in WINDOWS}
    fine = {b: linear(b, 1001) for b in WINDOWS}
    if grids.startswith("low coarse"):
        pick, units = {"low": wide["low"], "high": fine["high"]}, {"low": "MHz", "high": "Hz"}
    else:
        pick, units = {"low": fine["low"], "high": wide["high"]}, {"low": "Hz", "high": "MHz"}
    at, low_error, high_error, per_code, expected = ONE_MORE_CODE[case]
    low, high = plane_device(at, low_error, high_error, per_code)
    trim = search(Device(tmp_path, low, high, grids=pick, units=units))
    assert (trim.sec, trim.gs) == expected


def test_bad_sweep_met_by_the_other_bank_fails_naming_it(tmp_path):
    """The coordinate search ends at sec 0 and gs 6; the first sweep after it
    is the low band at gs 5, which is cut short."""
    low, high = plane_device(*ONE_MORE_CODE["sec at 0"][:4])
    (tmp_path / "good").mkdir()
    good = Device(tmp_path / "good", low, high)
    search(good)
    assert good.calls.index(("low", 0, 5)) > good.calls.index(("low", 0, 6))
    device = Device(tmp_path, low, high)

    def sweep(band, sec, gs):
        path = device(band, sec, gs)
        if (band, sec, gs) == ("low", 0, 5):
            path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
        return path
    with pytest.raises(TrimError, match=r"low band sweep at sec=0 gs=5: "
                                        r".*low_sec0_gs5\.s1p.*truncated"):
        search(sweep)


# ----------------------------------------------------------------------------
# Re-trims
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [-3.2, -2.2, -1.2, 1.2, 2.2, 3.2])
@pytest.mark.parametrize("given", ["no slope", "slope given"])
def test_retrim_steps_out_from_the_previous_code(shift, given):
    """The centre has moved `shift` codes from the previous code, 7.  The
    re-trim starts there and takes the neighbour towards the centre (or,
    with the shift per code given, the code it predicts), and never leaves
    the codes between the previous one and the new bracket."""
    centre, per_code, start = 2.45e9, -14.5e6, 7
    x = start + shift
    probes = []

    def minimum_at(code):
        probes.append(code)
        return centre + (code - x) * per_code, None
    slope = per_code if given == "slope given" else None
    assert trim_bank(minimum_at, centre, start, "sec", slope) == round(x)
    assert probes[0] == start
    if slope is None:
        assert probes[1] == start + np.sign(shift)
        assert len(set(probes)) <= 4
    else:
        assert probes[1] == round(x)
        assert len(set(probes)) == 3
    assert min(probes) >= min(start, np.floor(x)) and max(probes) <= max(start, np.ceil(x))


def test_retrim_widens_its_steps_while_minima_are_out_of_window():
    """From code 12 every code down to 6 leaves the minimum below the
    window: the neighbour first, then steps of 2 and 4."""
    table = {c: (None, "high") if c < 4 else (None, "low") for c in range(CODES)}
    table[4], table[5] = (2.60e9, None), (2.40e9, None)
    probes = []

    def minimum_at(code):
        probes.append(code)
        return table[code]
    assert trim_bank(minimum_at, 2.45e9, 12, "sec") == 5
    assert probes[:4] == [12, 11, 9, 5]


# ----------------------------------------------------------------------------
# Sweeps a part, over a grid of parts on linear bank models
# ----------------------------------------------------------------------------

# Shift of each minimum per code of (sec, gs), as a fraction of its band
# centre.  MEASURED is the current design's.  STAGGERED is a design whose
# banks act on their own band 2.3 (2.45 GHz) and 2.1 times (5.25 GHz) as
# much as on the other, and RATIO_1P5 one with 1.5 times in both bands.
MEASURED = {"low": (0.0059, 0.0030), "high": (0.0057, 0.0041)}
STAGGERED = {"low": (0.0070, 0.0030), "high": (0.0040, 0.0085)}
RATIO_1P5 = {"low": (0.0070, 0.00467), "high": (0.00567, 0.0085)}
SENSITIVITIES = {"measured": MEASURED, "staggered": STAGGERED, "ratio 1.5": RATIO_1P5}
MAX_SWEEPS = 16
# the pair that centres both minima, on a 13 by 13 grid over codes 2 to 13:
# steps of 11/12 of a code, so that its fractions spread over the code
IDEAL_CODES = np.linspace(2, 13, 13)
# worst and mean sweeps a part over the grid, by set, as quoted
SWEEP_FIGURES = {"measured": (15, 10.13), "staggered": (13, 10.43), "ratio 1.5": (13, 10.67)}


def centred_at(ideal, per_code):
    """A part with linear banks whose minima meet both centres at the
    fractional pair `ideal`: its errors at mid-scale solved from that pair."""
    errors = {band: per_sec * (ideal[0] - MID_SCALE) + per_gs * (ideal[1] - MID_SCALE)
              for band, (per_sec, per_gs) in per_code.items()}
    return plane_device((MID_SCALE, MID_SCALE), errors["low"], errors["high"], per_code)


@pytest.fixture(scope="module")
def grid_of_parts(tmp_path_factory):
    """The search over every part of the grid, once a set: by set name,
    {ideal pair: (Trim, sweeps asked for)}."""
    runs = {}

    def run(name):
        if name not in runs:
            folder = tmp_path_factory.mktemp(name.replace(" ", "_"))
            runs[name] = {}
            for ideal in itertools.product(IDEAL_CODES, IDEAL_CODES):
                device = Device(folder, *centred_at(ideal, SENSITIVITIES[name]))
                runs[name][ideal] = search(device), device.calls
        return runs[name]
    return run


@pytest.mark.parametrize("name", SENSITIVITIES)
def test_every_part_ends_within_one_code_of_its_ideal_pair(grid_of_parts, name):
    for ideal, (trim, calls) in grid_of_parts(name).items():
        assert abs(trim.sec - ideal[0]) <= 1 and abs(trim.gs - ideal[1]) <= 1, ideal
        assert worse_error(trim) < 0.02, ideal
        assert trim.sweeps == len(calls) == len(set(calls)), ideal


# A set whose worst part takes more than MAX_SWEEPS stays listed here as a
# miss, marked pytest.mark.xfail(strict=True) with its count in the reason.
SWEEP_CASES = [pytest.param(name, id=name) for name in SENSITIVITIES]


@pytest.mark.parametrize("name", SWEEP_CASES)
def test_every_part_takes_at_most_16_sweeps(grid_of_parts, name):
    worst = max(trim.sweeps for trim, _ in grid_of_parts(name).values())
    assert worst <= MAX_SWEEPS


def test_sweeps_a_part_summary(grid_of_parts):
    """The figures quoted for the search: worst and mean sweeps a part over
    the grid, by set (printed with pytest -s)."""
    figures = {}
    for name in SENSITIVITIES:
        counts = [trim.sweeps for trim, _ in grid_of_parts(name).values()]
        figures[name] = max(counts), round(float(np.mean(counts)), 2)
        print(f"{name}: worst {max(counts)}, mean {np.mean(counts):.2f} sweeps a part "
              f"over {len(counts)} parts")
    assert figures == SWEEP_FIGURES


def test_retrim_when_the_secondary_code_moves_by_one(tmp_path):
    """Staggered banks, both centres met at sec 5.8 and gs 10.4: the first
    round ends at sec 7 and gs 10.  At gs 10 the low band takes sec 7, then
    6, the code one below, and the high band only sec 6, where both minima
    are within half a code: 9 sweeps."""
    device = Device(tmp_path, *centred_at((5.8, 10.4), STAGGERED))
    trim = search(device)
    assert (trim.sec, trim.gs) == (6, 10)
    assert device.calls == [("low", 8, 8), ("low", 7, 8), ("low", 6, 8),
                            ("high", 7, 8), ("high", 7, 9), ("high", 7, 10),
                            ("low", 7, 10), ("low", 6, 10), ("high", 6, 10)]
    assert trim.sweeps == 9


# ----------------------------------------------------------------------------
# The search given the datasheet sensitivities
# ----------------------------------------------------------------------------

# Shift of each minimum per code of (sec, gs) at mid-scale, as a fraction of
# its band centre: the datasheet figures that the test floor passes.
DATASHEET = {"low": (0.0085, 0.0045), "high": (0.0064, 0.0109)}
# worst and mean sweeps a part over the grid with the prior, by set, as quoted
PRIOR_SWEEP_FIGURES = {"measured": (10, 8.05), "staggered": (8, 6.53), "ratio 1.5": (8, 6.53)}


@pytest.fixture(scope="module")
def grid_with_prior(tmp_path_factory):
    """The search given the datasheet prior over every part of a linear
    set's grid: by set name, {ideal pair: (Trim, sweeps asked for)}."""
    runs = {}

    def run(name):
        if name not in runs:
            folder = tmp_path_factory.mktemp(name.replace(" ", "_") + "_prior")
            parts = {}
            for ideal in itertools.product(IDEAL_CODES, IDEAL_CODES):
                device = Device(folder, *centred_at(ideal, SENSITIVITIES[name]))
                parts[ideal] = search(device, prior=DATASHEET), device.calls
            runs[name] = parts
        return runs[name]
    return run


@pytest.mark.parametrize("name", SENSITIVITIES)
def test_with_prior_every_part_ends_at_least_as_near_as_its_ideal_pairs_neighbours(
        grid_with_prior, name):
    """The pair kept is the best one swept, within SETTLE of the best the
    planes predict. On banks as alike as the measured ones it can lie two
    codes from the ideal pair and still have the smaller worse error."""
    for ideal, (trim, calls) in grid_with_prior(name).items():
        low, high = centred_at(ideal, SENSITIVITIES[name])
        near = min(max(abs(low(sec, gs) / LOW_CENTRE - 1), abs(high(sec, gs) / HIGH_CENTRE - 1))
                   for sec in range(int(np.floor(ideal[0])), int(np.ceil(ideal[0])) + 1)
                   for gs in range(int(np.floor(ideal[1])), int(np.ceil(ideal[1])) + 1))
        assert worse_error(trim) <= near + SETTLE, ideal
        assert trim.sweeps == len(calls) == len(set(calls)), ideal
        assert calls[:2] == [("low", MID_SCALE, MID_SCALE), ("high", MID_SCALE, MID_SCALE)]


@pytest.mark.parametrize("name", SWEEP_CASES)
def test_with_prior_every_part_takes_at_most_16_sweeps(grid_with_prior, name):
    worst = max(trim.sweeps for trim, _ in grid_with_prior(name).values())
    assert worst <= MAX_SWEEPS


def test_with_prior_sweeps_a_part_summary(grid_with_prior):
    figures = {}
    for name in SENSITIVITIES:
        counts = [trim.sweeps for trim, _ in grid_with_prior(name).values()]
        figures[name] = max(counts), round(float(np.mean(counts)), 2)
        print(f"{name}, prior: worst {max(counts)}, mean {np.mean(counts):.2f} sweeps a part")
    assert figures == PRIOR_SWEEP_FIGURES


def test_prior_that_is_exact_goes_to_the_pair_in_one_step(tmp_path):
    """Linear banks with the datasheet sensitivities themselves: the step
    from mid-scale lands on the rounded centring pair. The pairs swept are
    then on a line, so one neighbour off it is swept before the pair is kept."""
    device = Device(tmp_path, *centred_at((3.3, 4.8), DATASHEET))
    trim = search(device, prior=DATASHEET)
    assert (trim.sec, trim.gs) == (3, 5)
    assert device.calls == [("low", 8, 8), ("high", 8, 8), ("low", 3, 5), ("high", 3, 5),
                            ("low", 4, 4), ("high", 4, 4)]
    assert trim.sweeps == 6


@pytest.mark.parametrize("sec_at, gs_at, end", [(8.0, 22.0, 15), (8.0, -7.0, 0)])
def test_with_prior_out_of_reach_still_names_the_nearest_pair(tmp_path, sec_at, gs_at, end):
    low, high = linear_device(sec_at, gs_at, d_low=20e6, d_high=40e6)
    with pytest.raises(OutOfRange) as caught:
        search(Device(tmp_path, low, high), prior=DATASHEET)
    assert caught.value.best is not None and caught.value.best.gs == end


# ----------------------------------------------------------------------------
# Sweeps a part on binary banks with uneven steps
# ----------------------------------------------------------------------------

# Every bit of a bank falls short of its binary weight by a fixed deficit, in
# units of the LSB, so the carries into bit 3 are the largest steps. The
# shift per unit also falls by a third from code 0 to code 15.
DEFICIT = {"sec": 0.10, "gs": 0.35}
FALL = 1 / 3


def bank_units(code, deficit):
    """Units of a bank at a code, fractional codes taken on the straight
    line between the codes either side."""
    def units(c):
        return c - deficit * bin(c).count("1")
    lower = min(int(np.floor(code)), CODES - 2)
    return units(lower) + (code - lower) * (units(lower + 1) - units(lower))


def bank_pull(code, deficit):
    """Shift of a minimum at a code, per unit at code 0."""
    units, top = bank_units(code, deficit), bank_units(CODES - 1, deficit)
    return units - FALL * units ** 2 / (2 * top)


def nonlinear_scale(datasheet):
    """Shift per unit of pull, per band and bank, that gives the datasheet's
    central differences over codes 7 and 9."""
    scale = {}
    for band, moves in datasheet.items():
        scale[band] = tuple(move * 2 / (bank_pull(9, DEFICIT[bank]) - bank_pull(7, DEFICIT[bank]))
                            for move, bank in zip(moves, ("sec", "gs")))
    return scale


def nonlinear_part(ideal, datasheet=DATASHEET):
    """(low, high) minima of a part on uneven banks, meeting both centres at
    the fractional pair `ideal`."""
    scale = nonlinear_scale(datasheet)

    def minimum(band, centre):
        per_sec, per_gs = scale[band]

        def pull(sec, gs):
            return per_sec * bank_pull(sec, DEFICIT["sec"]) + per_gs * bank_pull(gs, DEFICIT["gs"])
        error = pull(*ideal)
        return lambda sec, gs: centre * (1 + error - pull(sec, gs))
    return minimum("low", LOW_CENTRE), minimum("high", HIGH_CENTRE)


def largest_step(datasheet=DATASHEET):
    """The largest shift of either minimum by one code of either bank."""
    scale = nonlinear_scale(datasheet)
    return max(per_unit * abs(bank_pull(code + 1, DEFICIT[bank]) - bank_pull(code, DEFICIT[bank]))
               for band in scale for per_unit, bank in zip(scale[band], ("sec", "gs"))
               for code in range(CODES - 1))


# Parts at corners: the datasheet figures are the typical ones, and the slow
# set has its sensitivities scaled as a corner part may have them.
NONLINEAR_SETS = {"typical": DATASHEET,
                  "skewed": {"low": (0.0070, 0.0050), "high": (0.0075, 0.0090)}}


@pytest.fixture(scope="module")
def uneven_parts(tmp_path_factory):
    """The search over a grid of parts on uneven banks, by (set, prior):
    {ideal pair: (Trim, worse error of the best pair)}."""
    runs = {}

    def run(name, prior):
        if (name, prior) not in runs:
            folder = tmp_path_factory.mktemp(f"uneven_{name}_{prior}")
            parts = {}
            for ideal in itertools.product(IDEAL_CODES, IDEAL_CODES):
                low, high = nonlinear_part(ideal, NONLINEAR_SETS[name])

                def worse(sec, gs):
                    return max(abs(low(sec, gs) / LOW_CENTRE - 1),
                               abs(high(sec, gs) / HIGH_CENTRE - 1))
                best = min(worse(sec, gs) for sec in range(CODES) for gs in range(CODES))
                device = Device(folder, low, high)
                trim = search(device, prior=DATASHEET) if prior == "prior" else search(device)
                parts[ideal] = trim, best
            runs[name, prior] = parts
        return runs[name, prior]
    return run


UNEVEN_CASES = [pytest.param(name, prior, id=f"{name}-{prior}")
                for name in NONLINEAR_SETS for prior in ("prior", "no prior")]

# Without the prior the coordinate search pays for the uneven steps. These
# sets stay listed as misses, with their worst part.
UNEVEN_MISSES = {("typical", "no prior"): 18, ("skewed", "no prior"): 24}
UNEVEN_SWEEP_CASES = [
    pytest.param(name, prior, id=f"{name}-{prior}", marks=pytest.mark.xfail(
        strict=True, reason=f"{UNEVEN_MISSES[name, prior]} sweeps, more than 16"))
    if (name, prior) in UNEVEN_MISSES else pytest.param(name, prior, id=f"{name}-{prior}")
    for name in NONLINEAR_SETS for prior in ("prior", "no prior")]


def test_uneven_banks_have_the_steps_quoted():
    """gs on the high band: the 7 to 8 step is the largest, several times
    the 0 to 1 and 8 to 9 steps, and every step of a bank is smaller near
    code 15 than its own bits near code 0."""
    def move(code):
        return bank_pull(code + 1, DEFICIT["gs"]) - bank_pull(code, DEFICIT["gs"])
    assert move(7) == max(move(code) for code in range(CODES - 1))
    assert move(7) > 2 * move(0) and move(7) > 2.5 * move(8)
    assert move(14) < move(0)


@pytest.mark.parametrize("name, prior", UNEVEN_CASES)
def test_uneven_banks_every_part_ends_near_its_best_pair(uneven_parts, name, prior):
    slack = largest_step(NONLINEAR_SETS[name]) / 2
    for ideal, (trim, best) in uneven_parts(name, prior).items():
        assert worse_error(trim) <= best + slack, ideal


@pytest.mark.parametrize("name, prior", UNEVEN_SWEEP_CASES)
def test_uneven_banks_every_part_takes_at_most_16_sweeps(uneven_parts, name, prior):
    counts = [trim.sweeps for trim, _ in uneven_parts(name, prior).values()]
    print(f"{name}, {prior}: worst {max(counts)}, mean {np.mean(counts):.2f} sweeps a part")
    assert max(counts) <= MAX_SWEEPS
