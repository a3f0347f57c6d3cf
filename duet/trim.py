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
JOINT_STEPS = 2       # pairs the joint step may sweep before it settles
SETTLE = 1e-4         # worse relative error by which a swept pair may miss the
                      # best pair predicted and still be kept
MAX_GUESSES = 4       # predicted codes a bank trim tries before it bisects
PRIOR_STEPS = 6       # pairs swept after the step from mid-scale
PRIOR_WEIGHT = 0.01   # weight of the prior's slopes in a plane fit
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


def crossing(freqs, centre, lo, hi, slope=None):
    """Fractional code at which a bank's minimum is predicted to meet the
    centre, or None when the minima measured cannot tell.

    freqs holds the in-window minima measured, by code; codes below lo are
    above the centre and codes from hi on are not.  The prediction follows
    the line through the nearest measured code on each side of the centre,
    else through the two nearest on one side, else from a single code along
    slope (the minimum's shift per code, Hz), when given.
    """
    above = sorted((c for c in freqs if c < lo), reverse=True)
    below = sorted(c for c in freqs if c >= hi)
    if above and below:
        codes = above[0], below[0]
    elif len(above) >= 2 or len(below) >= 2:
        codes = tuple((above or below)[:2])
    elif slope is not None and slope < 0 and (above or below):
        code = (above or below)[0]
        return code + (centre - freqs[code]) / slope
    else:
        return None
    a, b = codes
    per_code = (freqs[b] - freqs[a]) / (b - a)
    if not per_code < 0:      # a minimum that does not fall with the code
        return None
    return a + (centre - freqs[a]) / per_code


def bank_code(minimum_at, centre, start, what, slope=None):
    """(code, side) of one bank: the code whose minimum is nearest the centre.

    minimum_at(code) gives (frequency, edge).  The minimum falls as the code
    rises, so search for the first code whose minimum is not above the
    centre, from the start code.  Each next code is the one nearest where
    the minima measured so far put the centre (see crossing; slope, the
    minimum's shift per code in Hz, if known, sets the first step).  When
    they cannot tell, the neighbour towards the centre comes first, then
    steps of 2, 4 and 8 codes until the centre is passed, then bisection of
    what is left.  Of the two codes bracketing the centre keep the nearer,
    passing over one that is out of window, and side is None.  When no code
    brackets the centre, the end code is returned with side "above" (code 15
    still above) or "below" (code 0 still below).
    """
    lo, hi = 0, CODES   # codes below lo are above the centre; from hi on, not
    freqs, sides = {}, set()
    code, stride, guesses = start, 1, 0
    while True:
        minimum = minimum_at(code)
        above = is_above(minimum, centre)
        sides.add(above)
        if minimum[0] is not None:
            freqs[code] = minimum[0]
        if above:
            lo = code + 1
        else:
            hi = code
        if lo >= hi:
            break
        x = crossing(freqs, centre, lo, hi, slope) if guesses < MAX_GUESSES else None
        if x is not None:
            guesses += 1
            code = int(np.floor(x + 0.5))
        elif len(sides) == 2:
            code = (lo + hi) // 2
        else:
            code = code + stride if above else code - stride
            stride *= 2
        code = min(max(code, lo), hi - 1)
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


def trim_bank(minimum_at, centre, start, what, slope=None):
    """Code of one bank whose minimum is nearest the centre, as bank_code,
    failing when the bank cannot bracket the centre."""
    code, side = bank_code(minimum_at, centre, start, what, slope)
    if side:
        raise TrimError(f"{what}: even code {code} leaves the minimum {side} "
                        f"{centre/1e9} GHz ({describe(minimum_at(code))})")
    return code


def pair(band, own, held):
    """(sec, gs) from the code of the band's own bank and of the other bank."""
    return (own, held) if band == "low" else (held, own)


def plane(minima, at, slopes=None):
    """(frequency, per sec code, per gs code) of a plane fitted to the
    minima {(sec, gs): Hz} at the pair `at`, each weighted by its nearness
    to `at`; None unless the pairs span both codes.

    Given slopes, the prior shift per (sec, gs) code in Hz, minima that do
    not span both codes are enough: the plane then takes its slope across
    the line of the pairs (or in both directions, from a single pair) from
    the prior.
    """
    if not minima:
        return None
    codes = np.array(list(minima), float) - at
    x = np.column_stack([np.ones(len(codes)), codes])
    y = np.array(list(minima.values()))
    w = 1 / (1 + np.sum(codes ** 2, axis=1))
    x, y = x * w[:, None], y * w
    if np.linalg.matrix_rank(x) < 3:
        if not slopes:
            return None
        x = np.vstack([x, [[0, PRIOR_WEIGHT, 0], [0, 0, PRIOR_WEIGHT]]])
        y = np.append(y, np.array(slopes) * PRIOR_WEIGHT)
    fit, *_ = np.linalg.lstsq(x, y, rcond=None)
    return tuple(fit)


def search(sweep, low_centre=2.45e9, high_centre=5.25e9, prior=None):
    """Trim codes (sec, gs) putting the S11 minima nearest the band centres.

    sweep(band, sec, gs) returns the path of a Touchstone file: band "low"
    is measured with BAND=1 over the low window, "high" with BAND=0 over the
    high window.

    Given a prior, the shift of each band's minimum per (sec, gs) code at
    mid-scale as a fraction of its centre ({"low": (sec, gs), "high": (sec,
    gs)}), both bands are swept at mid-scale first, and the search goes
    straight to the pair that the prior says centres both minima (rounded,
    held within the codes).  There both bands are swept, and the planes,
    fitted to the sweeps with the prior standing in for any direction they
    do not span, pick the pair predicted best within one code of where they
    meet their centres, as in the joint step below.  Once the pair swept is
    the one they predict best (within SETTLE), a neighbour off the line of
    the pairs swept is swept too if the planes still lean on the prior, and
    then the best pair swept is returned; so it is after PRIOR_STEPS pairs
    that do not settle.  When a minimum leaves its window or the centres'
    pair lies out of range, the coordinate search below takes over from the
    last pair swept, with the prior's shift per code as the first step of a
    bank that lacks a measured one.

    Without a prior it starts as a coordinate search from mid-scale: trim
    sec on the low band with gs held, then gs on the high band with sec held.

    Then the joint step.  The low band is swept at the new gs (a neighbour
    if gs did not move), at the sec code just found and then at the one its
    shift per code asks for, and the high band at that sec code, so that
    each band's minimum is known as a plane in both codes (fitted to its
    sweeps, the nearest weighted most).  Of the pairs within one code of
    where both planes meet their centres, the one whose worse relative
    error the planes predict smallest is swept on both bands, and kept once
    the planes, refitted there, still put it best (within SETTLE; at most
    JOINT_STEPS pairs, and if they do not settle, the best pair swept).

    If the centres' pair lies out of range, or the planes cannot be fitted, the
    coordinate search goes on: each bank re-trimmed from its last code,
    its first step from the minimum's measured shift per code, until
    neither code changes (at most MAX_ROUNDS rounds).  A bank that runs out
    of range stays at its end code.  If its band is still on one side of
    the centre when the coordinate search ends, the other bank is stepped
    one code at a time towards that centre, with the first bank re-trimmed
    on its band at each step, until the band is bracketed and the other band
    stops approaching its own centre, or the other bank runs out (at most
    CODES - 1 steps).  Of the pairs measured on both bands with both minima
    in window, the one with the smallest worse relative error is returned.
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

    def minima(band):
        """The band's in-window minima, by (sec, gs)."""
        return {(sec, gs): freq for (b, sec, gs), (freq, _) in cache.items()
                if b == band and freq is not None}

    def own_slope(band, own, held):
        """The band's shift per code of its own bank (Hz) near (own, held),
        from the sweeps taken, or None."""
        fit = plane(minima(band), pair(band, own, held))
        if fit is not None:
            return fit[1] if band == "low" else fit[2]
        lines = {}
        for (sec, gs), freq in minima(band).items():
            code, line = (sec, gs) if band == "low" else (gs, sec)
            lines.setdefault(line, {})[code] = freq
        lines = {line: codes for line, codes in lines.items() if len(codes) >= 2}
        if not lines:
            return slopes[band][0 if band == "low" else 1] if prior else None
        codes = lines[min(lines, key=lambda line: abs(line - held))]
        a, b = sorted(codes, key=lambda code: abs(code - own))[:2]
        return (codes[b] - codes[a]) / (b - a)

    def retrim(band, own, held):
        """(code, side) of the band's own bank with the other bank's code held."""
        other = BANK[OTHER[band]]
        return bank_code(lambda c: measure(band, *pair(band, c, held)), centres[band],
                         own, f"{band} band, {BANK[band]} bank ({other}={held})",
                         own_slope(band, own, held))

    def aim(at, with_prior=False):
        """(codes, worse) from both bands' planes fitted near `at`: codes, the
        fractional (sec, gs) where both meet their centres, and worse(pair),
        the worse relative error they predict there.  None if a plane is
        unknown or codes lie out of range."""
        fits = tuple(plane(minima(band), at, slopes[band] if with_prior else None)
                     for band in ("low", "high"))
        if None in fits:
            return None
        (low, low_sec, low_gs), (high, high_sec, high_gs) = fits
        det = low_sec * high_gs - low_gs * high_sec
        if not (low_sec < 0 and high_gs < 0 and det > 0):
            return None
        shift = np.linalg.solve([[low_sec, low_gs], [high_sec, high_gs]],
                                [low_centre - low, high_centre - high])
        codes = np.array(at) + shift
        if not np.all((codes >= -0.5) & (codes < CODES - 0.5)):
            return None

        def worse(sec, gs):
            d_sec, d_gs = sec - at[0], gs - at[1]
            return max(abs(low + low_sec * d_sec + low_gs * d_gs - low_centre) / low_centre,
                       abs(high + high_sec * d_sec + high_gs * d_gs - high_centre) / high_centre)
        return codes, worse

    def joint(sec, gs):
        """The joint step from the coordinate search's first round at (sec,
        gs): a Trim, or None to let the coordinate search go on."""
        # the low band at the new gs, from the sec code of the first round
        held = gs
        if ("low", sec, gs) in cache:       # gs did not move: its neighbour
            held = gs + 1 if is_above(measure("high", sec, gs), high_centre) else gs - 1
            held = min(max(held, 0), CODES - 1)
        measure("low", sec, held)
        fit = plane(minima("low"), (sec, gs))
        if fit is None or not fit[1] < 0:
            return None
        # ... then at the sec code that its plane asks for, and the high band there
        to = sec + (low_centre - fit[0]) / fit[1]
        moved = int(np.floor(min(max(to, 0), CODES - 1) + 0.5))
        if moved != sec:
            measure("low", moved, gs)
        elif plane(minima("high"), (sec, gs)) is None:
            moved = sec + 1 if to > sec else sec - 1   # a sec code the high band lacks
            moved = moved if 0 <= moved < CODES else 2 * sec - moved
        measure("high", moved, gs)
        at = (sec, gs)
        for _ in range(JOINT_STEPS + 1):
            aimed = aim(at)
            if aimed is None:
                return None
            codes, worse = aimed
            # of the pairs within one code of it, the one predicted best
            box = sorted((sec, gs) for sec in {int(np.floor(codes[0])), int(np.ceil(codes[0]))}
                         for gs in {int(np.floor(codes[1])), int(np.ceil(codes[1]))}
                         if 0 <= sec < CODES and 0 <= gs < CODES)
            best = min(box, key=lambda p: worse(*p))
            if at in box and ("low", *at) in cache and ("high", *at) in cache:
                error = [relative_error(cache[band, *at], centres[band]) for band in centres]
                if None in error:
                    return None
                if max(error) <= worse(*best) + SETTLE:
                    return Trim(*at, cache["low", *at][0], cache["high", *at][0], len(cache))
            at = best
            for band in ("low", "high"):
                measure(band, *at)
        return nearest()

    def from_prior():
        """(Trim, None) from the step that the prior asks for and the planes
        after it, or (None, pair) to hand the coordinate search the pair
        to start from."""
        at = (MID_SCALE, MID_SCALE)
        errors = []
        for band in ("low", "high"):
            freq, _ = measure(band, *at)
            if freq is None:
                return None, at
            errors.append(freq / centres[band] - 1)
        shift = np.linalg.solve([prior["low"], prior["high"]], errors)
        at = tuple(int(np.clip(np.floor(MID_SCALE + code + 0.5), 0, CODES - 1))
                   for code in shift)
        for _ in range(PRIOR_STEPS):
            error = [relative_error(measure(band, *at), centres[band]) for band in centres]
            if None in error:
                return None, at
            aimed = aim(at, with_prior=True)
            if aimed is None:
                return None, at
            codes, worse = aimed
            box = sorted((sec, gs) for sec in {int(np.floor(codes[0])), int(np.ceil(codes[0]))}
                         for gs in {int(np.floor(codes[1])), int(np.ceil(codes[1]))}
                         if 0 <= sec < CODES and 0 <= gs < CODES)
            best = min(box, key=lambda p: worse(*p))
            if at in box and max(error) <= worse(*best) + SETTLE:
                # Return the best pair swept rather than `at`, because across
                # a carry the planes can pass over a better pair swept before.
                if all(plane(minima(band), at) is not None for band in centres):
                    return nearest(), None
                # The pairs swept lie on a line, and the planes take the
                # prior across it. Sweep the neighbour off that line that
                # they predict best before anything is kept.
                swept = [p for p in minima("low") if p in minima("high")]
                off = [p for p in neighbours(at) if rank(swept + [p]) > rank(swept)]
                if not off:
                    return nearest(), None
                for band in centres:
                    measure(band, *min(off, key=lambda p: worse(*p)))
                continue
            at = best
        return nearest(), None

    def rank(pairs):
        return np.linalg.matrix_rank(np.column_stack([np.ones(len(pairs)), pairs]))

    def neighbours(at):
        return [(at[0] + d_sec, at[1] + d_gs) for d_sec in (-1, 0, 1) for d_gs in (-1, 0, 1)
                if (d_sec or d_gs) and 0 <= at[0] + d_sec < CODES and 0 <= at[1] + d_gs < CODES]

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

    sec, gs = MID_SCALE, MID_SCALE
    if prior:
        slopes = {band: tuple(-per_code * centres[band] for per_code in prior[band])
                  for band in centres}
        trim, start = from_prior()
        if trim is not None:
            return trim
        sec, gs = start

    # coordinate search, with the joint step after its first round
    for round_ in range(MAX_ROUNDS):
        new_sec, low_side = retrim("low", sec, gs)
        new_gs, high_side = retrim("high", gs, new_sec)
        changed = (new_sec, new_gs) != (sec, gs)
        sec, gs = new_sec, new_gs
        if round_ == 0:
            trim = joint(sec, gs)
            if trim is not None:
                return trim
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
