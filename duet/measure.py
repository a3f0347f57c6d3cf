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
