# ----------------------------------------------------------------------------
# model.py  matched frequencies and noise of the dual-resonant match
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np

from duet.trim import parabola_minimum

BOLTZMANN = 1.380649e-23
T0 = 290.0
PORT_OHMS = 50.0
REFINE_SPAN = 1.5       # ratio to the root, each side
REFINE_STEP = 0.001     # finer than the benches' 0.2%


class ModelError(ValueError):
    """Values that the model cannot use."""


# ----------------------------------------------------------------------------
# Lossless input reactance and its quartic
# ----------------------------------------------------------------------------

def check_values(k, **values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, got {value!r}")
    if k is None or not math.isfinite(k):
        raise ModelError(f"coupling k must be a number, got {k!r}")
    if abs(k) >= 1:
        raise ModelError(f"coupling |k| = {abs(k)} is not below 1: no transformer")


def reactance(w, lg, ls, cgs, l2, c2, k):
    """X(w) = w (Lg + Ls) - 1/(w Cgs) + w^3 M^2 C2 / (1 - w^2 L2 C2)."""
    check_values(k, lg=lg, ls=ls, cgs=cgs, l2=l2, c2=c2)
    w = np.asarray(w, dtype=float)
    m2 = k ** 2 * lg * l2
    return w * (lg + ls) - 1 / (w * cgs) + w ** 3 * m2 * c2 / (1 - w ** 2 * l2 * c2)


def quartic_roots(lg, ls, cgs, l2, c2, k):
    """The two matched frequencies (rad/s, low first), where X = 0.

    w^4 (1 - ke^2) - w^2 (a^2 + b^2) + a^2 b^2 = 0, with a^2 = 1/(L1 Cgs),
    b^2 = 1/(L2 C2), L1 = Lg + Ls and ke^2 = k^2 Lg / L1.
    """
    check_values(k, lg=lg, ls=ls, cgs=cgs, l2=l2, c2=c2)
    l1 = lg + ls
    a2 = 1 / (l1 * cgs)
    b2 = 1 / (l2 * c2)
    ke2 = k ** 2 * lg / l1
    p = a2 + b2
    q = 1 - ke2
    root = math.sqrt((a2 - b2) ** 2 + 4 * ke2 * a2 * b2)  # p^2 - 4 q a2 b2, never negative

    # the small root from the product of the two, to avoid cancellation
    high2 = (p + root) / (2 * q)
    low2 = a2 * b2 / (q * high2)
    return math.sqrt(low2), math.sqrt(high2)


# ----------------------------------------------------------------------------
# Lumped input network
# ----------------------------------------------------------------------------

PORTS = ["gate", "src", "out", "sec"]


@dataclass(frozen=True)
class Network:
    """Element values of the input network, one band state at one corner.

    Coils are L with Rs in series and Rp across, Rs = L rs_per_h and
    Rp = L rp_per_h. The core is G + jwC at its ports (gate, src, out, sec,
    in PORTS order), from block simulations at one frequency: the
    gate-source capacitance, gm and the Miller path from gate to out are
    all in these matrices, and the band state is in the out port's own
    capacitance. The drain noise is the core's noise current at its source
    port and enters the source from the out port.
    """
    lg: float
    ls: float
    l2: float
    k: float
    ll: float
    rs_per_h: float
    rp_per_h: float
    c_pad: float
    c_block: float
    c2: float
    c_mix: float
    r_mix: float
    c_mix_return: float
    conductance: tuple     # S, 4 x 4
    capacitance: tuple     # F, 4 x 4
    g_c2: float = 0.0
    drain_noise: float = 0.0   # A^2/Hz
    temp: float = 27.0         # C

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in ("conductance", "capacitance"):
                matrix = np.asarray(value, dtype=float) if value is not None else None
                if matrix is None or matrix.shape != (4, 4) or not np.all(np.isfinite(matrix)):
                    raise ModelError(f"{field.name} must be a finite 4 x 4 matrix of the "
                                     f"ports {', '.join(PORTS)}")
            elif value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a number, got {value!r}")
        check_values(self.k, lg=self.lg, ls=self.ls, l2=self.l2, ll=self.ll,
                     c_block=self.c_block, c2=self.c2, cgs=self.cgs, gm=self.gm,
                     rs_per_h=self.rs_per_h, rp_per_h=self.rp_per_h,
                     r_mix=self.r_mix, c_mix_return=self.c_mix_return)
        for name in ("c_pad", "c_mix", "drain_noise", "g_c2"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)!r}")

    def port(self, row, column):
        i, j = PORTS.index(row), PORTS.index(column)
        return self.conductance[i][j], self.capacitance[i][j]

    @property
    def cgs(self):
        """Gate to source: device, fixed MIM and gate-source bank."""
        return -self.port("gate", "src")[1]

    @property
    def gm(self):
        """Transconductance from gate-source voltage into the source port."""
        return self.port("gate", "src")[0] - self.port("src", "gate")[0]

    @property
    def c_sec(self):
        return self.port("sec", "sec")[1]

    @property
    def cgd(self):
        """Gate to out, the direct part of the Miller path."""
        return -self.port("gate", "out")[1]

    def roots_hz(self):
        """Quartic roots of the gate-source loop and the whole secondary.

        The gate's capacitance to ground and its Miller path to the loaded
        out node are left to the network, since they do not sit in series
        with Ls as Cgs does.
        """
        low, high = quartic_roots(self.lg, self.ls, self.cgs,
                                  self.l2, self.c2 + self.c_sec, self.k)
        return low / (2 * math.pi), high / (2 * math.pi)


NODES = ["in", "pri", "pm", "gate", "sec", "sm", "src", "sm_s", "out", "lm", "mix"]
INDUCTORS = ["lg", "l2", "ls", "ll"]


class Solver:
    """Nodal equations of the network at one frequency."""

    def __init__(self, net, f, port=False):
        w = 2 * math.pi * f
        size = len(NODES) + len(INDUCTORS)
        self.net, self.w = net, w
        self.matrix = np.zeros((size, size), dtype=complex)
        self.noise = []   # (into a, out of b, current PSD)
        kelvin = net.temp + 273.15

        def resistor(a, b, g):
            self.admittance(a, b, g)
            if g > 0:
                self.noise.append((a, b, 4 * BOLTZMANN * kelvin * g))

        # port, pad and DC block
        if port:
            self.admittance("in", None, 1 / PORT_OHMS)
        self.admittance("in", None, 1j * w * net.c_pad)
        self.admittance("in", "pri", 1j * w * net.c_block)

        # coils
        m = net.k * math.sqrt(net.lg * net.l2)
        for coil, a, b, inner, value in (("lg", "pri", "gate", "pm", net.lg),
                                         ("l2", "sec", None, "sm", net.l2),
                                         ("ls", "src", None, "sm_s", net.ls),
                                         ("ll", "out", None, "lm", net.ll)):
            self.inductor(coil, a, inner, value)
            resistor(inner, b, 1 / (value * net.rs_per_h))
            resistor(a, b, 1 / (value * net.rp_per_h))
        self.mutual("lg", "l2", m)

        # secondary capacitor and mixer
        self.admittance("sec", None, 1j * w * net.c2)
        resistor("sec", None, net.g_c2)
        self.admittance("out", None, 1j * w * net.c_mix)
        resistor("out", "mix", 1 / net.r_mix)
        self.admittance("mix", None, 1j * w * net.c_mix_return)

        # core at its ports
        for i, row in enumerate(PORTS):
            for j, column in enumerate(PORTS):
                self.matrix[self.index(row), self.index(column)] += (
                    net.conductance[i][j] + 1j * w * net.capacitance[i][j])
        if net.drain_noise > 0:
            self.noise.append(("src", "out", net.drain_noise))

    @staticmethod
    def index(node):
        return NODES.index(node)

    def admittance(self, a, b, y):
        for node in (a, b):
            if node is None:
                continue
            i = self.index(node)
            self.matrix[i, i] += y
            for other in (a, b):
                if other is not None and other != node:
                    self.matrix[i, self.index(other)] -= y

    def inductor(self, name, a, b, value):
        branch = len(NODES) + INDUCTORS.index(name)
        self.matrix[self.index(a), branch] += 1
        self.matrix[self.index(b), branch] -= 1
        self.matrix[branch, self.index(a)] += 1
        self.matrix[branch, self.index(b)] -= 1
        self.matrix[branch, branch] -= 1j * self.w * value

    def mutual(self, first, second, m):
        i = len(NODES) + INDUCTORS.index(first)
        j = len(NODES) + INDUCTORS.index(second)
        self.matrix[i, j] -= 1j * self.w * m
        self.matrix[j, i] -= 1j * self.w * m

    def solve(self, injections):
        """Node voltages for unit currents injected into a and out of b."""
        rhs = np.zeros((len(self.matrix), len(injections)), dtype=complex)
        for column, (a, b) in enumerate(injections):
            rhs[self.index(a), column] += 1
            if b is not None:
                rhs[self.index(b), column] -= 1
        return np.linalg.solve(self.matrix, rhs)


def input_impedance(net, f):
    """Impedance at RF_IN, pad included, at each frequency (Hz)."""
    return np.array([Solver(net, x).solve([("in", None)])[0, 0]
                     for x in np.atleast_1d(f)])


def s11(net, f):
    z = input_impedance(net, f)
    return (z - PORT_OHMS) / (z + PORT_OHMS)


def s11_minimum(net, root_hz, span=REFINE_SPAN, step=REFINE_STEP):
    """The |S11| minimum nearest a quartic root, by the benches' parabola rule.

    The network is swept in steps of `step` of frequency from root / span to
    root * span; of its local minima the one nearest the root (in ratio)
    is taken, and the parabola through it and its two neighbours gives the
    frequency.
    """
    points = int(math.ceil(2 * math.log(span) / math.log1p(step))) + 1
    f = root_hz * span ** np.linspace(-1, 1, points)
    db = 20 * np.log10(np.maximum(np.abs(s11(net, f)), 1e-15))
    dips = [i for i in range(1, len(f) - 1) if db[i - 1] > db[i] <= db[i + 1]]
    if not dips:
        raise ModelError(f"|S11| has no minimum within {f[0] / 1e9:.4g}-{f[-1] / 1e9:.4g} GHz "
                         f"around the root at {root_hz / 1e9:.4g} GHz")
    nearest = min(dips, key=lambda i: abs(math.log(f[i] / root_hz)))
    frequency, _ = parabola_minimum(f[nearest - 1:nearest + 2], db[nearest - 1:nearest + 2])
    return frequency


def matched_frequencies(net):
    """Quartic roots and the S11 minima refined from them, in Hz."""
    roots = net.roots_hz()
    return roots, tuple(s11_minimum(net, root) for root in roots)


def noise_figure_db(net, f):
    """Noise figure at RF_IN from a 50 ohm port, taken at the out node.

    Each resistor is at the network's temperature and the source at T0.
    The core's noise is its drain noise alone, so the cascode and the bias
    are left out.
    """
    figures = []
    for x in np.atleast_1d(f):
        solver = Solver(net, x, port=True)
        pairs = [("in", None)] + [(a, b) for a, b, _ in solver.noise]
        gains = solver.solve(pairs)[solver.index("out")]
        source = 4 * BOLTZMANN * T0 / PORT_OHMS * abs(gains[0]) ** 2
        added = sum(psd * abs(gain) ** 2 for (_, _, psd), gain in zip(solver.noise, gains[1:]))
        figures.append(10 * math.log10(1 + added / source))
    return np.array(figures)
