# ----------------------------------------------------------------------------
# test_twoport.py  Rollett K from S-parameters
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from duet import twoport
from duet.measure import MeasureError


def matrix(s11, s12, s21, s22, points=3):
    return np.tile(np.array([[s11, s12], [s21, s22]], dtype=complex), (points, 1, 1))


def write_sweep(path, freq, s):
    rows = []
    for f, point in zip(freq, s):
        row = []
        for value in (point[0, 0], point[0, 1], point[1, 0], point[1, 1]):
            row += [f, value.real, value.imag]
        rows.append(" ".join(f"{x:.10e}" for x in row))
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Known two-ports
# ----------------------------------------------------------------------------

def test_matched_attenuator_is_stable():
    # 6 dB pad: K = (1 + a^4) / (2 a^2) with a = 0.5
    k = twoport.rollett_k(matrix(0, 0.5, 0.5, 0))
    assert np.allclose(k, 2.125)


def test_reflective_amplifier_is_unstable():
    # delta = 0.81 - 1 = -0.19, K = (1 - 0.81 - 0.81 + 0.0361) / 2
    k = twoport.rollett_k(matrix(0.9, 0.5, 2, 0.9))
    assert np.allclose(k, -0.29195) and np.all(k < 1)


def test_sweep_file_gives_the_same_k(tmp_path):
    freq = np.array([1e9, 2e9, 3e9])
    s = matrix(0.2 + 0.1j, 0.05j, 4 - 1j, -0.3, points=3)
    path = tmp_path / "sp.txt"
    write_sweep(path, freq, s)
    read_freq, read_s = twoport.read_sparameters(path)
    assert np.allclose(read_freq, freq) and np.allclose(read_s, s)
    assert np.allclose(twoport.rollett_k(read_s), twoport.rollett_k(s))


# ----------------------------------------------------------------------------
# Input that cannot give K
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("s", [
    np.zeros((0, 2, 2)),
    np.zeros((3, 2)),
    matrix(np.nan, 0.5, 0.5, 0),
    matrix(0.1, 0, 3, 0.1),
])
def test_unusable_matrix_fails(s):
    with pytest.raises(MeasureError):
        twoport.rollett_k(s)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("1e9 0.1 0 1e9 0.5 0 1e9 0.5 0\n")
    with pytest.raises(MeasureError):
        twoport.read_sparameters(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        twoport.read_sparameters(tmp_path / "absent.txt")
