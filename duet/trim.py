# ----------------------------------------------------------------------------
# trim.py  production trim of the dual-resonant input match
# ----------------------------------------------------------------------------

import warnings
from typing import NamedTuple

import numpy as np
import skrf

WINDOWS = {"low": (2.15e9, 2.85e9), "high": (4.6e9, 6.1e9)}  # Hz
MAX_STEP = 0.002      # largest sweep step, as a fraction of frequency
CODES = 16            # each bank: codes 0..15
MID_SCALE = 8
MAX_ROUNDS = 4


class TrimError(ValueError):
    """A sweep cannot be used, or the trim cannot reach a band centre."""


class Trim(NamedTuple):
    sec: int
    gs: int
    low_minimum: float | None    # Hz, None if out of window
    high_minimum: float | None   # Hz, None if out of window
    sweeps: int                  # sweeps taken by the search


def read_s11(path):
    """Frequencies (Hz) and complex S11 of a .s1p or .s2p file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # checked below, with the file named
            net = skrf.Network(str(path))
        f, s11 = net.f, net.s[:, 0, 0]
    except Exception as e:
        raise TrimError(f"{path}: cannot read as Touchstone: {e}") from e
    if net.nports not in (1, 2):
        raise TrimError(f"{path}: {net.nports}-port file, expected .s1p or .s2p")
    if len(f) < 3:
        raise TrimError(f"{path}: {len(f)} points, too few for a sweep")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s11))):
        raise TrimError(f"{path}: NaN or infinite values")
    if np.any(np.diff(f) <= 0):
        raise TrimError(f"{path}: frequencies not strictly increasing")
    return f, s11


def band_window(f, band, path):
    """Index slice of the samples covering the band's window.

    The window runs from the sample nearest its low edge to the one nearest
    its high edge; each must lie within half a step of its edge, and no step
    inside may exceed MAX_STEP of frequency, else the sweep is truncated.
    """
    if band not in WINDOWS:
        raise TrimError(f"unknown band {band!r}, expected 'low' or 'high'")
    lo, hi = WINDOWS[band]
    i = int(np.argmin(abs(f - lo)))
    j = int(np.argmin(abs(f - hi)))
    if j - i < 2:
        if f[0] <= lo and f[-1] >= hi:
            first = int(np.flatnonzero(f <= lo)[-1])
            last = int(np.flatnonzero(f >= hi)[0])
            steps = np.diff(f[first:last + 1]) / f[first:last]
            raise TrimError(f"{path}: sweep {f[0]/1e9:.4g}-{f[-1]/1e9:.4g} GHz covers "
                            f"the {band} window {lo/1e9}-{hi/1e9} GHz too coarsely: "
                            f"step of {steps.max():.3g} of frequency, coarser than "
                            f"{MAX_STEP:.1%}")
        raise TrimError(f"{path}: sweep {f[0]/1e9:.4g}-{f[-1]/1e9:.4g} GHz "
                        f"does not cover the {band} window {lo/1e9}-{hi/1e9} GHz")
    slack = 1 + 1e-9
    if abs(f[i] - lo) > (f[i + 1] - f[i]) / 2 * slack:
        raise TrimError(f"{path}: sweep starts at {f[i]/1e9:.6g} GHz, "
                        f"truncated: the {band} window starts at {lo/1e9} GHz")
    if abs(f[j] - hi) > (f[j] - f[j - 1]) / 2 * slack:
        raise TrimError(f"{path}: sweep ends at {f[j]/1e9:.6g} GHz, "
                        f"truncated: the {band} window ends at {hi/1e9} GHz")
    fw = f[i:j + 1]
    steps = np.diff(fw) / fw[:-1]
    if steps.max() > MAX_STEP * slack:
        k = int(np.argmax(steps))
        raise TrimError(f"{path}: step of {steps[k]:.3%} at {fw[k]/1e9:.6g} GHz, "
                        f"coarser than {MAX_STEP:.1%}")
    return slice(i, j + 1)


def parabola_minimum(f, db):
    """Vertex of the parabola through the lowest sample and its two neighbours.

    Returns (frequency, None), or (None, "low"/"high") when the lowest sample
    is the first or last one: the minimum is then on that window edge.
    """
    k = int(np.argmin(db))
    if k == 0:
        return None, "low"
    if k == len(db) - 1:
        return None, "high"
    (x0, x1, x2), (y0, y1, y2) = f[k - 1:k + 2], db[k - 1:k + 2]
    # y0 > y1 <= y2 (argmin takes the first of equals), so den < 0, never 0
    num = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    den = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    return x1 - num / den / 2, None


def s11_minimum(path, band):
    """(frequency, edge) of the |S11| minimum of a sweep file in its band's window."""
    f, s11 = read_s11(path)
    w = band_window(f, band, path)
    db = 20 * np.log10(np.maximum(abs(s11[w]), 1e-15))  # a perfect 0 is -300 dB
    return parabola_minimum(f[w], db)


def is_above(minimum, centre):
    """True if a minimum (frequency, edge) is above the centre: its code is too low."""
    freq, edge = minimum
    return edge == "high" if edge else freq > centre


def describe(minimum):
    """A minimum (frequency, edge) in words, for error messages."""
    freq, edge = minimum
    return f"on the window's {edge} edge" if edge else f"at {freq/1e9:.4f} GHz"


def trim_bank(minimum_at, centre, start, what):
    """Code of one bank whose minimum is nearest the centre.

    minimum_at(code) gives (frequency, edge).  The minimum falls as the code
    rises, so search for the first code whose minimum is not above the
    centre: measure the start code, then its neighbour towards the centre,
    then bisect what is left.  Of the two codes bracketing the centre keep
    the nearer, passing over one that is out of window.
    """
    lo, hi = 0, CODES   # codes below lo are above the centre; from hi on, not
    code = start
    while lo < hi:
        if is_above(minimum_at(code), centre):
            lo = code + 1
        else:
            hi = code
        # after the start code its neighbour towards the centre, then bisect
        code = (lo if lo > code else hi - 1) if code == start else (lo + hi) // 2
    if hi == 0:
        raise TrimError(f"{what}: even code 0 leaves the minimum below "
                        f"{centre/1e9} GHz ({describe(minimum_at(0))})")
    if hi == CODES:
        raise TrimError(f"{what}: even code {CODES - 1} leaves the minimum above "
                        f"{centre/1e9} GHz ({describe(minimum_at(CODES - 1))})")
    (f_above, _), (f_below, _) = minimum_at(hi - 1), minimum_at(hi)
    if f_above is None and f_below is None:
        raise TrimError(f"{what}: codes {hi - 1} and {hi} both leave the "
                        f"minimum out of window, none is near {centre/1e9} GHz")
    if f_above is None:
        return hi
    if f_below is None:
        return hi - 1
    return hi if abs(f_below - centre) < abs(f_above - centre) else hi - 1


def search(sweep, low_centre=2.45e9, high_centre=5.25e9):
    """Trim codes (sec, gs) putting the S11 minima nearest the band centres.

    sweep(band, sec, gs) returns the path of a Touchstone file: band "low"
    is measured with BAND=1 over the low window, "high" with BAND=0 over the
    high window.  Coordinate search from mid-scale: trim sec on the low band
    with gs held, then gs on the high band with sec held, and repeat until
    neither code changes (at most MAX_ROUNDS rounds).
    """
    cache = {}

    def measure(band, sec, gs):
        if (band, sec, gs) not in cache:
            try:
                cache[band, sec, gs] = s11_minimum(sweep(band, sec, gs), band)
            except TrimError as e:
                raise TrimError(f"{band} band sweep at sec={sec} gs={gs}: {e}") from e
        return cache[band, sec, gs]

    sec, gs = MID_SCALE, MID_SCALE
    for _ in range(MAX_ROUNDS):
        new_sec = trim_bank(lambda c: measure("low", c, gs), low_centre, sec,
                            f"low band, sec bank (gs={gs})")
        new_gs = trim_bank(lambda c: measure("high", new_sec, c), high_centre, gs,
                           f"high band, gs bank (sec={new_sec})")
        changed = (new_sec, new_gs) != (sec, gs)
        sec, gs = new_sec, new_gs
        if not changed:
            break
    return Trim(sec, gs, measure("low", sec, gs)[0], measure("high", sec, gs)[0],
                len(cache))
