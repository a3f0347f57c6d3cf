# ----------------------------------------------------------------------------
# test_model.py  quartic roots, refinement and noise of the match model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from duet import model
from duet.model import ModelError, quartic_roots, reactance

# (Lg, Ls, Cgs, L2, C2, k): the design's neighbourhood, the gate loop below
# the secondary and above it, and a weak and a strong transformer
VALUE_SETS = [
    (4.1e-9, 0.6e-9, 0.60e-12, 3.0e-9, 0.90e-12, 0.6),
    (3.3e-9, 0.5e-9, 0.65e-12, 3.0e-9, 1.13e-12, 0.6),
    (2.0e-9, 0.4e-9, 1.50e-12, 1.0e-9, 0.30e-12, 0.3),
    (1.0e-9, 0.4e-9, 0.30e-12, 2.0e-9, 1.50e-12, 0.9),
    (5.0e-9, 1.0e-9, 0.20e-12, 5.0e-9, 0.20e-12, -0.5),
]


# ----------------------------------------------------------------------------
# Roots
# ----------------------------------------------------------------------------

def numeric_roots(lg, ls, cgs, l2, c2, k):
    """Zeros of X on a fine grid by sign change and bisection, skipping the
    secondary's pole, where X also changes sign."""
    pole = 1 / math.sqrt(l2 * c2)
    w = np.geomspace(1e8, 1e12, 200001)
    x = reactance(w, lg, ls, cgs, l2, c2, k)
    found = []
    for i in np.flatnonzero(np.sign(x[:-1]) != np.sign(x[1:])):
        lo, hi = w[i], w[i + 1]
        if lo <= pole <= hi:
            continue
        for _ in range(200):
            mid = (lo + hi) / 2
            if np.sign(reactance(mid, lg, ls, cgs, l2, c2, k)) == np.sign(
                    reactance(lo, lg, ls, cgs, l2, c2, k)):
                lo = mid
            else:
                hi = mid
        found.append((lo + hi) / 2)
    return found


@pytest.mark.parametrize("values", VALUE_SETS)
def test_roots_agree_with_a_direct_search(values):
    expected = numeric_roots(*values)
    assert len(expected) == 2
    assert quartic_roots(*values) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("values", VALUE_SETS)
def test_reactance_vanishes_at_both_roots(values):
    lg, ls, cgs, l2, c2, k = values
    for w in quartic_roots(*values):
        scale = w * (lg + ls)
        assert abs(reactance(w, *values)) < 1e-9 * scale


def test_gate_loop_and_secondary_swapped_give_the_same_roots():
    # a^2 = 1/(L1 Cgs) and b^2 = 1/(L2 C2) enter the quartic symmetrically
    # when ke = 0, whichever of the two is the lower
    lg, ls = 3e-9, 1e-9
    first = quartic_roots(lg, ls, 0.5e-12, 4e-9, 1.0e-12, 0.0)
    second = quartic_roots(lg, ls, 1.0e-12, 4e-9, 0.5e-12, 0.0)
    assert first == pytest.approx(second, rel=1e-12)


@pytest.mark.parametrize("cgs, c2", [(0.5e-12, 1.2e-12), (1.2e-12, 0.5e-12)])
def test_uncoupled_roots_are_the_two_loops_exactly(cgs, c2):
    lg, ls, l2 = 3.3e-9, 0.5e-9, 3e-9
    a = 1 / math.sqrt((lg + ls) * cgs)
    b = 1 / math.sqrt(l2 * c2)
    low, high = quartic_roots(lg, ls, cgs, l2, c2, 0.0)
    assert (low, high) == pytest.approx(sorted([a, b]), rel=1e-12)


def test_coupling_splits_the_roots_apart():
    values = dict(lg=3.3e-9, ls=0.5e-9, cgs=0.6e-12, l2=3e-9, c2=1.13e-12)
    weak = quartic_roots(**values, k=0.2)
    strong = quartic_roots(**values, k=0.6)
    assert strong[0] < weak[0] and strong[1] > weak[1]


@pytest.mark.parametrize("k", [1.0, -1.0, 1.2])
def test_coupling_of_one_or_more_is_rejected(k):
    with pytest.raises(ModelError, match="not below 1"):
        quartic_roots(3.3e-9, 0.5e-9, 0.6e-12, 3e-9, 1.13e-12, k)


@pytest.mark.parametrize("name, value", [("cgs", -0.6e-12), ("cgs", None), ("cgs", 0.0),
                                         ("c2", -1e-12), ("c2", None), ("c2", float("nan"))])
def test_negative_or_missing_capacitance_fails(name, value):
    values = dict(lg=3.3e-9, ls=0.5e-9, cgs=0.6e-12, l2=3e-9, c2=1.13e-12, k=0.6)
    values[name] = value
    with pytest.raises(ModelError, match=name):
        quartic_roots(**values)


def test_missing_coupling_fails():
    with pytest.raises(ModelError, match="coupling"):
        quartic_roots(3.3e-9, 0.5e-9, 0.6e-12, 3e-9, 1.13e-12, None)


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

def ideal_network(cgs=0.5e-12, lg=3.6e-9, ls=0.5e-9, gm=None, **changes):
    """A gate-source loop alone: no coupling, pad or losses, gm Ls / Cgs = 50 ohm
    unless gm is given, so the input is 50 ohm at 1/sqrt((Lg + Ls) Cgs)."""
    gm = 50 * cgs / ls if gm is None else gm
    zero = [0.0] * 4
    values = dict(
        lg=lg, ls=ls, l2=3e-9, k=0.0, ll=2.85e-9, rs_per_h=1e-6, rp_per_h=1e20,
        c_pad=0.0, c_block=1e-6, c2=1e-12, c_mix=150e-15, r_mix=1e15, c_mix_return=1e-11,
        conductance=(zero, (-gm, gm, 0.0, 0.0), (gm, -gm, 0.0, 0.0), zero),
        capacitance=((cgs, -cgs, 0.0, 0.0), (-cgs, cgs, 0.0, 0.0), zero, zero),
        temp=model.T0 - 273.15)
    values.update(changes)
    return model.Network(**values)


def test_input_is_gm_ls_over_cgs_at_resonance():
    net = ideal_network()
    f0 = 1 / (2 * math.pi * math.sqrt((net.lg + net.ls) * net.cgs))
    z = model.input_impedance(net, f0)[0]
    assert z.real == pytest.approx(50, rel=1e-6)
    assert abs(z.imag) < 1e-3   # the 1 uF block


@pytest.mark.parametrize("cgs", [0.4e-12, 0.7e-12])
def test_refinement_finds_a_known_minimum(cgs):
    # 70 ohm, so that the dip is smooth: |S11| is least exactly at resonance
    net = ideal_network(cgs=cgs, gm=70 * cgs / 0.5e-9)
    f0 = 1 / (2 * math.pi * math.sqrt((net.lg + net.ls) * cgs))
    # start away from the minimum, as a root off by 10% would be
    assert model.s11_minimum(net, 1.1 * f0) == pytest.approx(f0, rel=2e-5)
    assert model.s11_minimum(net, 0.9 * f0) == pytest.approx(f0, rel=2e-5)


def test_refinement_takes_the_minimum_nearest_the_root():
    # the ideal loop at 4 GHz plus a secondary at about 2 GHz: two dips
    net = ideal_network(k=0.3, c2=2.1e-12)
    low, high = net.roots_hz()
    low_minimum, high_minimum = (model.s11_minimum(net, root) for root in (low, high))
    assert low_minimum < 0.8 * high_minimum
    assert low_minimum == pytest.approx(low, rel=0.1)
    assert high_minimum == pytest.approx(high, rel=0.1)


def test_refinement_without_a_minimum_fails():
    # the loop resonates near 3.5 GHz, more than 1.5 times above the root given
    with pytest.raises(ModelError, match="no minimum"):
        model.s11_minimum(ideal_network(), 3.5e9 / 2)


def test_core_gm_and_cgs_are_read_from_the_matrices():
    net = ideal_network(cgs=0.6e-12, gm=0.058)
    assert net.cgs == pytest.approx(0.6e-12)
    assert net.gm == pytest.approx(0.058)


@pytest.mark.parametrize("name, value", [("c2", -1e-12), ("c2", None), ("c_pad", -1e-13),
                                         ("capacitance", ((0.0,) * 3,) * 3)])
def test_network_with_a_bad_value_fails(name, value):
    with pytest.raises(ModelError, match=name):
        ideal_network(**{name: value})


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noiseless_network_has_no_noise_figure():
    net = ideal_network()
    assert model.noise_figure_db(net, [2e9, 3.5e9]) == pytest.approx([0, 0], abs=1e-6)


@pytest.mark.parametrize("gamma", [2 / 3, 2.0])
def test_matched_degenerated_stage_gives_the_textbook_figure(gamma):
    # F = 1 + gamma Rs w0^2 Cgs^2 / gm for drain noise 4 k T0 gamma gm,
    # matched at resonance
    base = ideal_network()
    net = ideal_network(drain_noise=4 * model.BOLTZMANN * model.T0 * gamma * base.gm)
    w0 = 1 / math.sqrt((net.lg + net.ls) * net.cgs)
    expected = 10 * math.log10(1 + gamma * 50 * w0 ** 2 * net.cgs ** 2 / net.gm)
    assert model.noise_figure_db(net, w0 / (2 * math.pi))[0] == pytest.approx(expected, abs=1e-4)


def test_coil_losses_add_noise():
    lossless = model.noise_figure_db(ideal_network(), 3.5e9)[0]
    lossy = model.noise_figure_db(ideal_network(rs_per_h=1.05e9), 3.5e9)[0]
    assert lossy > lossless + 0.1
