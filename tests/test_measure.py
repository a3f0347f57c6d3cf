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


# ----------------------------------------------------------------------------
# Tones, compression and intercept
# ----------------------------------------------------------------------------

STEP = 2e-12
WINDOW = 50e-9          # bins every 20 MHz
GAIN, CUBIC = 10.0, -2.0


def window_times():
    return np.arange(round(WINDOW / STEP)) * STEP


def cubic(wave):
    return GAIN * wave + CUBIC * wave ** 3


def test_tone_on_a_bin_ignores_its_neighbours():
    t = window_times()
    wave = (0.3 + 0.5 * np.cos(2 * np.pi * 2.44e9 * t + 0.4)
            + 0.02 * np.sin(2 * np.pi * 2.46e9 * t) + 0.1 * np.cos(2 * np.pi * 4.88e9 * t))
    assert measure.tone(t, wave, 2.44e9) == pytest.approx(0.5, rel=1e-9)
    assert measure.tone(t, wave, 2.46e9) == pytest.approx(0.02, rel=1e-9)
    assert measure.tone(t, wave, 2.42e9) < 1e-9


@pytest.mark.parametrize("case", ["off_bin", "nan", "uneven", "short"])
def test_tone_of_an_unusable_window_fails(case):
    t, frequency = window_times(), 2.44e9
    wave = np.cos(2 * np.pi * frequency * t)
    if case == "off_bin":
        frequency = 2.445e9
    elif case == "nan":
        wave[100] = np.nan
    elif case == "uneven":
        t[100] += STEP / 2
    else:
        wave = wave[:-1]
    with pytest.raises(MeasureError):
        measure.tone(t, wave, frequency)


def test_intercept_of_a_cubic_two_tone_response():
    t, amplitude = window_times(), 0.01
    out = cubic(amplitude * (np.cos(2 * np.pi * 2.44e9 * t) + np.cos(2 * np.pi * 2.46e9 * t)))
    level = 20 * np.log10(amplitude)
    intercept = measure.input_intercept(level, measure.tone(t, out, 2.44e9),
                                        measure.tone(t, out, 2.42e9))
    # A_IP3 = sqrt(4/3 |a1/a3|), in the same dB as the level
    assert intercept == pytest.approx(10 * np.log10(4 / 3 * GAIN / -CUBIC), abs=0.01)


def test_compression_point_of_a_cubic_response():
    t = window_times()
    levels = np.arange(-20.0, 10.0, 0.5)
    gains = []
    for level in levels:
        amplitude = 10 ** (level / 20)
        out = cubic(amplitude * np.cos(2 * np.pi * 2.44e9 * t))
        gains.append(measure.db(measure.tone(t, out, 2.44e9) / amplitude))
    point = measure.compression_point(levels, gains, measure.db(GAIN))
    # A_1dB^2 = (1 - 10^(-1/20)) 4/3 |a1/a3|, 9.64 dB under the intercept
    expected = 10 * np.log10((1 - 10 ** -0.05) * 4 / 3 * GAIN / -CUBIC)
    assert point == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("levels, gains", [
    ([-30, -20, -10], [20.0, 19.8, 19.5]),          # never 1 dB down
    ([-30, -20, -10], [18.5, 18.0, 17.0]),          # already down at the start
    ([-30, -10, -20], [20.0, 19.0, 18.0]),          # levels out of order
    ([-30, -20, -10], [20.0, np.nan, 18.0]),
    ([-30, -20], [20.0, 19.0, 18.0]),
])
def test_compression_sweep_that_cannot_give_a_point_fails(levels, gains):
    with pytest.raises(MeasureError):
        measure.compression_point(levels, gains, 20.0)


@pytest.mark.parametrize("fundamental, product", [(1.0, 0.0), (1.0, 2.0), (np.nan, 0.1)])
def test_intercept_of_a_garbled_pair_fails(fundamental, product):
    with pytest.raises(MeasureError):
        measure.input_intercept(-30.0, fundamental, product)


def test_slope_of_third_order_products():
    assert measure.slope([-40, -35, -30], [-100, -85, -70]) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.slope([-40, -40], [-100, -85])


def test_available_amplitude_of_a_50_ohm_source():
    # 0 dBm into a matched 50 ohm load is 0.316 V peak, so 0.632 V open-circuit
    assert measure.available_amplitude(0) == pytest.approx(0.63246, rel=1e-4)
    assert measure.available_amplitude(-20) == pytest.approx(0.063246, rel=1e-4)
