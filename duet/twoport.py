# ----------------------------------------------------------------------------
# twoport.py  S-parameters and Rollett K of a two-port
# ----------------------------------------------------------------------------

import numpy as np

from duet import measure
from duet.measure import MeasureError

ORDER = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")


def read_sparameters(path):
    """Frequency and (N, 2, 2) S-matrix of an ngspice wrdata file of ORDER."""
    freq, columns = measure.read_wrdata(path, len(ORDER))
    s11, s12, s21, s22 = columns
    return freq, np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def rollett_k(s):
    """Rollett K at each frequency of an (N, 2, 2) S-matrix."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] < 1:
        raise MeasureError(f"S-parameters of shape {s.shape}, expected (N, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters hold NaN or infinite values")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is not defined")
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
