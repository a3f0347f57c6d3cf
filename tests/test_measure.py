# ----------------------------------------------------------------------------
# test_measure.py  RF figures from sweep data
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from duet import measure
from duet.measure import MeasureError


def write_columns(path, freq, *vectors):
    rows = []
    for k, f in enumerate(freq):
        row = []
        for vector in vectors:
            value = complex(vector[k])
            row += [f, value.real, value.imag]
        rows.append(" ".join(f"{x:.10e}" for x in row))
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_reads_two_complex_vectors(tmp_path):
    freq = np.linspace(2.4e9, 2.5e9, 11)
    first, second = freq * 1e-9 + 1j, -2j * np.ones(11)
    path = tmp_path / "two.txt"
    write_columns(path, freq, first, second)
    read_freq, (a, b) = measure.read_wrdata(path, 2)
    assert np.allclose(read_freq, freq)
    assert np.allclose(a, first) and np.allclose(b, second)


def test_reads_a_real_vector(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("2.4e9 1e-9\n2.5e9 2e-9\n")
    freq, (noise,) = measure.read_wrdata(path, 1, complex_values=False)
    assert list(freq) == [2.4e9, 2.5e9] and list(noise) == [1e-9, 2e-9]


@pytest.mark.parametrize("text", [
    "",
    "2.4e9 1 0\n2.5e9 nan 0\n",
    "2.4e9 1 0\n2.5e9 1\n",
    "2.5e9 1 0\n2.4e9 1 0\n",
    "2.4e9 1 0\nfrequency real imaginary\n",
])
def test_garbled_data_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

def test_band_extremes_stay_inside_the_band():
    freq = np.linspace(2.3e9, 2.6e9, 31)
    values = np.where((freq >= 2.4e9) & (freq <= 2.5e9), 1.0, 5.0)
    values[freq == 2.42e9] = 3.0
    values[freq == 2.47e9] = -3.0
    assert measure.band_max(freq, values, 2.4e9, 2.5e9) == (3.0, 2.42e9)
    assert measure.band_min(freq, values, 2.4e9, 2.5e9) == (-3.0, 2.47e9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_is_found_in_either_order(order):
    freq = np.linspace(5.15e9, 5.35e9, 5)
    values = np.array([-20.0, -12.0, -20.0, -9.0, -20.0])[::order]
    assert measure.band_max(freq, values, 5.15e9, 5.35e9)[0] == -9.0
    assert measure.band_min(freq, -values, 5.15e9, 5.35e9)[0] == 9.0


def test_sweep_short_of_the_band_fails():
    freq = np.linspace(2.4e9, 2.49e9, 10)
    with pytest.raises(MeasureError):
        measure.band_max(freq, np.zeros(10), 2.4e9, 2.5e9)


def test_value_at_a_swept_frequency():
    freq = np.linspace(2.4e9, 2.5e9, 11)
    assert measure.at_frequency(freq, freq / 1e9, 2.45e9) == pytest.approx(2.45)
    with pytest.raises(MeasureError):
        measure.at_frequency(freq, freq, 2.455e9)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def test_noise_figure_of_known_noise():
    source = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    # as much input-referred noise as the source: 3.01 dB
    assert measure.noise_figure_db(source) == pytest.approx(3.0103, abs=1e-4)
    # three times the source's noise power: 6.02 dB, not twice or half
    assert measure.noise_figure_db(np.sqrt(3) * source) == pytest.approx(6.0206, abs=1e-4)
    assert measure.noise_figure_db(0.0) == 0.0


def test_decibels_of_a_voltage_ratio():
    assert measure.db(10.0) == pytest.approx(20.0)
    assert measure.db(-0.1j) == pytest.approx(-20.0)


def test_frequency_error_in_percent():
    assert measure.error_pct(2.499e9, 2.45e9) == pytest.approx(2.0)
    assert measure.error_pct(2.401e9, 2.45e9) == pytest.approx(2.0)
    assert measure.error_pct(5.25e9, 5.25e9) == 0.0


def test_drift_is_signed_and_taken_against_the_reference():
    assert measure.drift_pct(5.2e9, 5.25e9) == pytest.approx(-0.952381, rel=1e-5)
    assert measure.drift_pct(5.25e9, 5.2e9) == pytest.approx(0.961538, rel=1e-5)
    assert measure.drift_pct(2.5e9, 2.45e9) == pytest.approx(2.040816, rel=1e-5)
