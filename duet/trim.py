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
BANK = {"low": "sec", "high": "gs"}     # each band's own bank
OTHER = {"low": "high", "high": "low"}


class TrimError(ValueError):
    """A sweep cannot be used, or the trim cannot reach a band centre."""


class OutOfRange(TrimError):
    """No code pair brackets a centre. best is the Trim of the measured pair
    with the smallest worse error (both minima in window), or None; a tester
    logs the part's residual error there before rejecting it."""

    def __init__(self, message, best):
        super().__init__(message)
        self.best = best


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


def bank_code(minimum_at, centre, start, what):
    """(code, side) of one bank: the code whose minimum is nearest the centre.

    minimum_at(code) gives (frequency, edge).  The minimum falls as the code
    rises, so search for the first code whose minimum is not above the
    centre: measure the start code, then its neighbour towards the centre,
    then bisect what is left.  Of the two codes bracketing the centre keep
    the nearer, passing over one that is out of window, and side is None.
    When no code brackets the centre, the end code is returned with side
    "above" (code 15 still above) or "below" (code 0 still below).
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
        return 0, "below"
    if hi == CODES:
        return CODES - 1, "above"
    (f_above, _), (f_below, _) = minimum_at(hi - 1), minimum_at(hi)
    if f_above is None and f_below is None:
        raise TrimError(f"{what}: codes {hi - 1} and {hi} both leave the "
                        f"minimum out of window, none is near {centre/1e9} GHz")
    if f_above is None:
        return hi, None
    if f_below is None:
        return hi - 1, None
    return (hi if abs(f_below - centre) < abs(f_above - centre) else hi - 1), None


def trim_bank(minimum_at, centre, start, what):
    """Code of one bank whose minimum is nearest the centre, as bank_code,
    failing when the bank cannot bracket the centre."""
    code, side = bank_code(minimum_at, centre, start, what)
    if side:
        raise TrimError(f"{what}: even code {code} leaves the minimum {side} "
                        f"{centre/1e9} GHz ({describe(minimum_at(code))})")
    return code


def pair(band, own, held):
    """(sec, gs) from the code of the band's own bank and of the other bank."""
    return (own, held) if band == "low" else (held, own)


def search(sweep, low_centre=2.45e9, high_centre=5.25e9):
    """Trim codes (sec, gs) putting the S11 minima nearest the band centres.

    sweep(band, sec, gs) returns the path of a Touchstone file: band "low"
    is measured with BAND=1 over the low window, "high" with BAND=0 over the
    high window.  Coordinate search from mid-scale: trim sec on the low band
    with gs held, then gs on the high band with sec held, and repeat until
    neither code changes (at most MAX_ROUNDS rounds).

    A bank that runs out of range stays at its end code.  If its band is
    still on one side of the centre when the coordinate search ends, the
    other bank is stepped one code at a time towards that centre, with the
    first bank re-trimmed on its band at each step, until the band is
    bracketed and the other band stops approaching its own centre, or the
    other bank runs out (at most CODES - 1 steps).  Of the pairs measured on
    both bands with both minima in window, the one with the smallest worse
    relative error is returned.
    """
    centres = {"low": low_centre, "high": high_centre}
    cache = {}

    def measure(band, sec, gs):
        if (band, sec, gs) not in cache:
            try:
                cache[band, sec, gs] = s11_minimum(sweep(band, sec, gs), band)
            except TrimError as e:
                raise TrimError(f"{band} band sweep at sec={sec} gs={gs}: {e}") from e
        return cache[band, sec, gs]

    def retrim(band, own, held):
        """(code, side) of the band's own bank with the other bank's code held."""
        other = BANK[OTHER[band]]
        return bank_code(lambda c: measure(band, *pair(band, c, held)), centres[band],
                         own, f"{band} band, {BANK[band]} bank ({other}={held})")

    def walk(band, side, sec, gs):
        """Step the other bank towards the band's centre, re-trimming the
        band's own bank each time, until the band is bracketed and the other
        band stops approaching its centre; fail if the other bank runs out."""
        other = OTHER[band]
        direction = 1 if side == "above" else -1   # every minimum falls as a code rises
        own, held = (sec, gs) if band == "low" else (gs, sec)
        first = held
        measure(other, sec, gs)
        bracketed = False
        for held in range(held + direction, CODES if direction > 0 else -1, direction):
            own, own_side = retrim(band, own, held)
            other_minimum = measure(other, *pair(band, own, held))
            if own_side is None:
                bracketed = True
                if is_above(other_minimum, centres[other]) != (direction > 0):
                    break
            elif bracketed:
                break
        if not bracketed:
            held_codes = f"codes {first} to {held}" if held != first else f"code {held}"
            minimum = measure(band, *pair(band, own, held))
            raise OutOfRange(f"{band} band: even {BANK[band]} code {own} leaves the "
                             f"minimum {side} {centres[band]/1e9} GHz with {BANK[other]} "
                             f"{held_codes} ({describe(minimum)} at {BANK[other]}={held})",
                             nearest())

    def nearest():
        best = best_pair(cache, centres)
        if best is None:
            return None
        sec, gs = best
        return Trim(sec, gs, cache["low", sec, gs][0], cache["high", sec, gs][0], len(cache))

    # coordinate search
    sec, gs = MID_SCALE, MID_SCALE
    for _ in range(MAX_ROUNDS):
        new_sec, low_side = retrim("low", sec, gs)
        new_gs, high_side = retrim("high", gs, new_sec)
        changed = (new_sec, new_gs) != (sec, gs)
        sec, gs = new_sec, new_gs
        if not changed:
            break
    sides = {"low": low_side, "high": high_side}
    if not any(sides.values()):
        return Trim(sec, gs, measure("low", sec, gs)[0], measure("high", sec, gs)[0],
                    len(cache))

    # a band out of its own bank's range
    for band, side in sides.items():
        if side:
            walk(band, side, sec, gs)
    result = nearest()
    if result is None:
        raise TrimError("no code pair measured puts both minima in window")
    return result


def relative_error(minimum, centre):
    freq, edge = minimum
    return None if edge else abs(freq - centre) / centre


def best_pair(cache, centres):
    """The (sec, gs) measured on both bands, both in window, whose worse
    relative error is smallest; None if there is none."""
    errors = {}
    for (band, sec, gs), minimum in cache.items():
        if band == "low" and ("high", sec, gs) in cache:
            low = relative_error(minimum, centres["low"])
            high = relative_error(cache["high", sec, gs], centres["high"])
            if low is not None and high is not None:
                errors[sec, gs] = max(low, high)
    return min(errors, key=errors.get) if errors else None
