# ----------------------------------------------------------------------------
# blocks.py  core at its ports, for the match model
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from duet import measure, model, ngspice, trim
from duet.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

CENTRE        = {"low": 2.45e9, "high": 5.25e9}
BAND_STATE    = {"low": 1, "high": 0}
GAIN_STATE    = {"high": 1, "low": 0}
MID_SCALE     = trim.MID_SCALE
WINDOW_POINTS = 176     # 0.19% steps at the bottom of each window
SUFFIXES      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                 "k": 1e3, "meg": 1e6, "g": 1e9}


class BlockError(ValueError):
    """Rows of core matrices that cannot be combined."""


# ----------------------------------------------------------------------------
# Design values, read from the circuit
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SimulationError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameter(path, name):
    """Value of a .param in a SPICE file."""
    found = re.findall(rf"^\.param\b.*?\b{name}\s*=\s*(\S+)", Path(path).read_text(),
                       re.M | re.I)
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} definitions of {name}, expected one")
    return spice_number(found[0])


def instance(path, name):
    """Nodes and keyword values of one instance line in a SPICE file."""
    lines = [line for line in Path(path).read_text().splitlines()
             if re.match(rf"{name}\s", line, re.I)]
    if len(lines) != 1:
        raise SimulationError(f"{path}: {len(lines)} instances named {name}, expected one")
    words = lines[0].split()[1:]
    values = {key.lower(): value for key, value in
              (word.split("=", 1) for word in words if "=" in word)}
    return [word for word in words if "=" not in word], values


def design_values():
    """Coils, transformer, MIM sizes and pad as the benches build them."""
    circuit = ROOT / "circuit"
    _, transformer = instance(circuit / "match.sp", "Xtx")
    _, block = instance(circuit / "match.sp", "XCdc")
    _, c2 = instance(circuit / "match.sp", "XC2")
    surroundings = ROOT / "benches" / "surroundings.sp"
    mixer = {name: spice_number(instance(surroundings, name)[0][-1])
             for name in ("Cpad", "Cmix", "Rmix", "Cmixret")}
    return {
        "lg": spice_number(transformer["lp"]),
        "l2": spice_number(transformer["ls"]),
        "k": spice_number(transformer["k"]),
        "ls": parameter(circuit / "duet_lna.sp", "duet_ls"),
        "ll": parameter(circuit / "duet_lna.sp", "duet_ll"),
        "rs_per_h": parameter(circuit / "coil.sp", "coil_rs_per_h"),
        "rp_per_h": parameter(circuit / "coil.sp", "coil_rp_per_h"),
        "c_pad": mixer["Cpad"],
        "c_mix": mixer["Cmix"],
        "r_mix": mixer["Rmix"],
        "c_mix_return": mixer["Cmixret"],
        "block_size": (block["w"], block["l"]),
        "c2_size": (c2["w"], c2["l"]),
    }


def temperature(header):
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if len(found) != 1:
        raise SimulationError(f"{header}: {len(found)} .temp lines, expected one")
    return spice_number(found[0])


# ----------------------------------------------------------------------------
# Block simulations of the core at its ports
# ----------------------------------------------------------------------------

def set_gain(sim, vdd, gain):
    """Drive the gain pin of a deck built on the bench surroundings."""
    if gain not in GAIN_STATE:
        raise SimulationError(f"gain state {gain!r}, expected one of {', '.join(GAIN_STATE)}")
    sim.run(f"alter vgain dc={vdd * GAIN_STATE[gain]}")


def write_block_deck(path, header, netlist, design):
    """The core on its supply and control pins, each RF port held by a source.

    The gate is driven through 1 F so that its bias still comes from the
    core's own feed. The match's two kit capacitors sit alone on sources of
    their own, so that their values follow the corner.
    """
    (block_w, block_l), (c2_w, c2_l) = design["block_size"], design["c2_size"]
    Path(path).write_text(
        "* duet model bench, core at its ports\n"
        + ngspice.lna_in_surroundings(header, netlist, surroundings="surroundings.sp") +
        f".param band=1 sec={MID_SCALE} gs={MID_SCALE} en=1 gain=1\n"
        # The op of a code change once fell into the bias loop's dead state at
        # ss, -40 C with bcs passives (M1 off, gm -0.2 mS); a node set on vbias
        # starts every op near the working point.
        ".nodeset v(xcore.vbias)={0.45*vdd}\n"
        "Rport   rf_in  0      50\n"
        "Rload   rf_out 0      1k\n"
        "Vgate   gdrive 0      dc 0 ac 0\n"
        "Cgate   gdrive gate   1\n"
        "Vsrc    src    srcx   dc 0 ac 0\n"
        "Rsense  srcx   0      1m noisy=0\n"
        "Vout    out    0      dc {vdd} ac 0\n"
        "Vsec    sec    0      dc 0 ac 0\n"
        "Xcore   gate   src    out    sec    vdd    0      band   sec0   sec1   sec2   sec3\n"
        "+       gs0    gs1    gs2    gs3    en     gain   duet_core\n"
        "Vblock  pblock 0      dc 0 ac 0\n"
        f"XCblock pblock 0      cap_cmim w={block_w} l={block_l}\n"
        "Vc2     pc2    0      dc 0 ac 0\n"
        f"XC2     pc2    0      cap_cmim w={c2_w} l={c2_l}\n"
        ".end\n")


class Block:
    SOURCES = {"gate": "vgate", "src": "vsrc", "out": "vout", "sec": "vsec",
               "block": "vblock", "c2": "vc2"}

    def __init__(self, sim, vdd):
        self.sim, self.vdd = sim, vdd

    def currents(self, frequency, driven):
        """Current into each port for 1 V on the driven ones, the rest held at 0."""
        commands = [f"alter {source} acmag={1 if name in driven else 0}"
                    for name, source in self.SOURCES.items()]
        commands.append(f"ac lin 1 {frequency} {frequency}")
        for name, source in self.SOURCES.items():
            commands += [f"let y_{name}_re = -real(i({source}))",
                         f"let y_{name}_im = -imag(i({source}))"]
        printed = " ".join(f"$&y_{name}_re $&y_{name}_im" for name in self.SOURCES)
        values = self.sim.values(*commands, f'echo "values {printed}"')
        return {name: complex(values[2 * k], values[2 * k + 1])
                for k, name in enumerate(self.SOURCES)}

    def drain_noise(self, frequency):
        """Noise current of the core at its source port, every RF port held."""
        values = self.sim.values(
            "alter vgate acmag=1",
            f"noise v(srcx) vgate lin 2 {frequency} {frequency * 1.001}",
            "setplot previous",
            "let noise_a = onoise_spectrum[0]/1e-3",
            'echo "values $&noise_a"')
        return values[0] ** 2

    def network(self, band, design, temp, sec=MID_SCALE, gs=MID_SCALE, gain="high"):
        """The network of one band and gain state, with the core taken at its band centre."""
        ngspice.set_codes(self.sim, self.vdd, BAND_STATE[band], sec, gs)
        set_gain(self.sim, self.vdd, gain)
        frequency = CENTRE[band]
        w = 2 * math.pi * frequency
        admittance = np.zeros((4, 4), dtype=complex)
        for j, port in enumerate(model.PORTS):
            currents = self.currents(frequency, {port})
            for i, row in enumerate(model.PORTS):
                admittance[i, j] = currents[row]
        passive = self.currents(frequency, {"block", "c2"})
        values = {key: value for key, value in design.items() if not key.endswith("_size")}
        return model.Network(
            **values,
            c_block=passive["block"].imag / w,
            c2=passive["c2"].imag / w, g_c2=passive["c2"].real,
            conductance=tuple(map(tuple, admittance.real)),
            capacitance=tuple(map(tuple, admittance.imag / w)),
            drain_noise=self.drain_noise(frequency), temp=temp)


# ----------------------------------------------------------------------------
# Core matrices at every code pair
# ----------------------------------------------------------------------------


def open_block(workdir, header, netlist, vdd):
    """The core's block deck in one ngspice process: (Block, design values, temperature)."""
    ngspice.write_spiceinit(workdir)
    design = design_values()
    deck = Path(workdir) / "block.sp"
    write_block_deck(deck, header, netlist, design)
    return Block(ngspice.Ngspice(deck, workdir), vdd), design, temperature(header)

def combine(by_sec, by_gs):
    """Core matrices at every (sec, gs) from the two rows through mid-scale.

    by_sec[s] is taken at (s, 8) and by_gs[g] at (8, g), and both hold the
    same (8, 8) entry. The banks sit on separate nodes, so each bank's change
    from mid-scale adds on its own: Y(s, g) = Y(8, g) + Y(s, 8) - Y(8, 8).
    """
    by_sec, by_gs = np.asarray(by_sec), np.asarray(by_gs)
    if by_sec.shape != by_gs.shape or by_sec.shape[0] != trim.CODES:
        raise BlockError(f"rows of {by_sec.shape} and {by_gs.shape}, expected {trim.CODES} "
                         "matrices of one shape in each")
    mid = by_sec[MID_SCALE]
    if not np.array_equal(mid, by_gs[MID_SCALE]):
        raise BlockError("the two rows differ at mid-scale, expected one measurement")
    return by_sec[:, None] + by_gs[None, :] - mid


def block_network(block, band, design, temp, sec, gs, gain="high"):
    """The network of one band and gain state at one code pair.

    Every plot is destroyed afterwards, because ngspice slows down as they
    pile up (from 2 s to 6 s a network after 20 networks).
    """
    net = block.network(band, design, temp, sec, gs, gain)
    block.sim.run("destroy all")
    return net


def band_networks(block, design, temp, band):
    """Model network of one band state at every (sec, gs), indexed [sec][gs]."""
    codes = trim.CODES
    pairs = [(sec, MID_SCALE) for sec in range(codes)]
    pairs += [(MID_SCALE, gs) for gs in range(codes) if gs != MID_SCALE]
    measured = {pair: block_network(block, band, design, temp, *pair) for pair in pairs}
    rows = {"by_sec": [measured[sec, MID_SCALE] for sec in range(codes)],
            "by_gs": [measured[MID_SCALE, gs] for gs in range(codes)]}

    matrices = {name: combine([getattr(net, name) for net in rows["by_sec"]],
                              [getattr(net, name) for net in rows["by_gs"]])
                for name in ("conductance", "capacitance")}
    mid = measured[MID_SCALE, MID_SCALE]
    return [[dataclasses.replace(mid, **{name: tuple(map(tuple, matrix[sec, gs]))
                                         for name, matrix in matrices.items()})
             for gs in range(codes)] for sec in range(codes)]


# ----------------------------------------------------------------------------
# The transistors' own minima
# ----------------------------------------------------------------------------

def lna_s11_minimum(sim, workdir, name, sweep):
    """(frequency, edge) of the LNA deck's S11 minimum over one ac sweep, by
    the benches' parabola rule."""
    data = Path(workdir) / f"{name}.txt"
    sim.run(f"ac {sweep}",
            "let s11 = 2*v(rf_in)-1",   # 1 V source behind 50 ohm
            f"wrdata {data} s11")
    freq, (s11,) = measure.read_wrdata(data, 1)
    return trim.parabola_minimum(freq, measure.db(s11))
