# ----------------------------------------------------------------------------
# measure.py  RF figures from ngspice sweep data
# ----------------------------------------------------------------------------

import warnings

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0


class MeasureError(ValueError):
    """Sweep data that cannot give the figure asked for."""


def read_wrdata(path, vectors, complex_values=True):
    """Frequency and value columns of an ngspice wrdata file.

    wrdata writes, for each vector, the scale followed by the value: real and
    imaginary parts for an AC result, one column for a real one.
    """
    width = 3 if complex_values else 2
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty file is reported below
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from error
    if data.shape[1] != width * vectors or data.shape[0] < 1:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"expected {width * vectors} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies not strictly increasing")
    if complex_values:
        return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return freq, [data[:, 2 * k + 1] for k in range(vectors)]


def in_band(freq, low, high):
    """Mask of the samples of a band, which the sweep must span end to end."""
    tolerance = 1e-6 * high
    if freq[0] > low + tolerance or freq[-1] < high - tolerance:
        raise MeasureError(f"sweep {freq[0]:.6g}-{freq[-1]:.6g} Hz does not span "
                           f"the band {low:.6g}-{high:.6g} Hz")
    mask = (freq >= low - tolerance) & (freq <= high + tolerance)
    if mask.sum() < 2:
        raise MeasureError(f"fewer than two samples in {low:.6g}-{high:.6g} Hz")
    return mask


def db(values):
    return 20 * np.log10(np.abs(values))


def band_max(freq, values, low, high):
    """Largest value over a band, with the frequency where it occurs."""
    mask = in_band(freq, low, high)
    k = int(np.argmax(np.where(mask, values, -np.inf)))
    return float(values[k]), float(freq[k])


def band_min(freq, values, low, high):
    """Least value over a band, with the frequency where it occurs."""
    value, at = band_max(freq, -np.asarray(values), low, high)
    return -value, at


def at_frequency(freq, values, target):
    """Value at a swept frequency, which the sweep must contain."""
    k = int(np.argmin(np.abs(freq - target)))
    if abs(freq[k] - target) > 1e-6 * target:
        raise MeasureError(f"{target:.6g} Hz is not a point of the sweep")
    return values[k]


def noise_figure_db(input_noise):
    """Noise figure of input-referred noise (V/rtHz) from a noiseless 50 ohm source."""
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS
    return 10 * np.log10(1 + np.abs(np.asarray(input_noise)) ** 2 / source)


def drift_pct(value, reference):
    """Signed change of a value from a reference, in percent of the reference."""
    return (value / reference - 1) * 100


def error_pct(frequency, centre):
    """Distance of a frequency from a centre, in percent of the centre."""
    return abs(drift_pct(frequency, centre))


# ----------------------------------------------------------------------------
# Tones of a transient
# ----------------------------------------------------------------------------

def available_amplitude(level_dbm):
    """Open-circuit amplitude (V) of a 50 ohm source with this available power."""
    return float(np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10)))


def tone(time, wave, frequency):
    """Peak amplitude of one tone in a uniformly sampled window.

    The window holds N samples, its last one a step short of the next cycle,
    and must span a whole number of the tone's cycles, so that every tone on
    the window's bins is rejected exactly.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 4:
        raise MeasureError(f"{time.shape} times against {wave.shape} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("NaN or infinite samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasureError("samples not uniformly spaced")
    if 2 * frequency * step >= 1:
        raise MeasureError(f"{frequency:.6g} Hz lies above half the sample rate")
    cycles = frequency * step * len(time)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{frequency:.6g} Hz makes {cycles:.6f} cycles in the window, "
                           "not a whole number")
    phase = 2 * np.pi * frequency * (time - time[0])
    return float(2 * abs(np.mean(wave * np.exp(-1j * phase))))


# ----------------------------------------------------------------------------
# Compression and intercept
# ----------------------------------------------------------------------------

def slope(levels, values):
    """Least-squares slope of output levels against input levels, both in dB."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    if levels.shape != values.shape or len(np.unique(levels)) < 2:
        raise MeasureError("a slope needs two or more distinct levels, each with a value")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasureError("NaN or infinite levels")
    return float(np.polyfit(levels, values, 1)[0])


def compression_point(levels, gains, reference, compression=1.0):
    """Input level (dBm) at which the gain has fallen a given number of dB.

    The gains (dB) are taken against the small-signal gain, reference, and
    the level is interpolated linearly between the two sweep points on either
    side of the first fall of that size.
    """
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 1:
        raise MeasureError(f"{levels.shape} levels against {gains.shape} gains")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))
            and np.isfinite(reference)):
        raise MeasureError("NaN or infinite levels or gains")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels not strictly increasing")

    fall = reference - gains
    beyond = np.flatnonzero(fall >= compression)
    if len(beyond) == 0:
        raise MeasureError(f"the gain falls at most {fall.max():.3g} dB up to "
                           f"{levels[-1]:.4g} dBm, never {compression:g} dB")
    k = int(beyond[0])
    if k == 0:
        raise MeasureError(f"the gain is already {fall[0]:.3g} dB down at the lowest "
                           f"level, {levels[0]:.4g} dBm")
    share = (compression - fall[k - 1]) / (fall[k] - fall[k - 1])
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def input_intercept(level, fundamental, product):
    """Input intercept (dBm) of a third-order product at one two-tone level.

    level is the input power of each tone (dBm); fundamental and product are
    output amplitudes, in any one unit.
    """
    if not (np.isfinite(level) and np.isfinite(fundamental) and np.isfinite(product)):
        raise MeasureError("NaN or infinite level or amplitude")
    if not 0 < product < fundamental:
        raise MeasureError(f"product {product:.4g} against fundamental {fundamental:.4g}: "
                           "the product must be positive and below the fundamental")
    return float(level + (db(fundamental) - db(product)) / 2)
