#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  match model against the transistors, mid-scale codes
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import measure, model, ngspice, trim  # noqa: E402
from duet.ngspice import Ngspice, SimulationError  # noqa: E402

CENTRE = {"low": 2.45e9, "high": 5.25e9}
BAND_STATE = {"low": 1, "high": 0}
MID_SCALE = 8
WINDOW_POINTS = 176     # 0.19% steps at the bottom of each window
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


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


# ----------------------------------------------------------------------------
# Block simulations of the core at its ports
# ----------------------------------------------------------------------------

def write_block_deck(path, header, netlist, design):
    """The core on its supply and control pins, each RF port held by a source.

    The gate is driven through 1 F so that its bias still comes from the
    core's own feed. The match's two kit capacitors sit alone on sources of
    their own, so that their values follow the corner.
    """
    (block_w, block_l), (c2_w, c2_l) = design["block_size"], design["c2_size"]
    Path(path).write_text(
        "* duet model bench, core at its ports\n" + ngspice.corner_header(header) + "\n"
        f".include {netlist}\n"
        f".include {ROOT / 'circuit' / 'duet_lna.sp'}\n"
        f".include {ROOT / 'benches' / 'surroundings.sp'}\n"
        f".param band=1 sec={MID_SCALE} gs={MID_SCALE}\n"
        "Rport   rf_in  0      50\n"
        "Rload   rf_out 0      1k\n"
        "Vgate   gdrive 0      dc 0 ac 0\n"
        "Cgate   gdrive gate   1\n"
        "Vsrc    src    srcx   dc 0 ac 0\n"
        "Rsense  srcx   0      1m noisy=0\n"
        "Vout    out    0      dc {vdd} ac 0\n"
        "Vsec    sec    0      dc 0 ac 0\n"
        "Xcore   gate   src    out    sec    vdd    0      band   sec0   sec1   sec2   sec3\n"
        "+       gs0    gs1    gs2    gs3    duet_core\n"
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

    def network(self, band, design, temp, sec=MID_SCALE, gs=MID_SCALE):
        """The network of one band state, with the core taken at its band centre."""
        ngspice.set_codes(self.sim, self.vdd, BAND_STATE[band], sec, gs)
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
# The transistors' own minima and noise
# ----------------------------------------------------------------------------

def lna_s11_minimum(sim, workdir, name, sweep):
    """(frequency, edge) of the LNA deck's S11 minimum over one ac sweep, by
    the benches' parabola rule."""
    data = workdir / f"{name}.txt"
    sim.run(f"ac {sweep}",
            "let s11 = 2*v(rf_in)-1",   # 1 V source behind 50 ohm
            f"wrdata {data} s11")
    freq, (s11,) = measure.read_wrdata(data, 1)
    return trim.parabola_minimum(freq, measure.db(s11))


def transistor_figures(sim, vdd, workdir, band):
    ngspice.set_codes(sim, vdd, BAND_STATE[band], MID_SCALE, MID_SCALE)
    low, high = trim.WINDOWS[band]
    minimum, edge = lna_s11_minimum(sim, workdir, f"window_{band}",
                                    f"lin {WINDOW_POINTS} {low} {high}")
    if edge:
        raise SimulationError(f"{band} band: the transistors' S11 minimum lies on the "
                              f"window's {edge} edge at mid-scale codes")

    data = workdir / f"noise_{band}.txt"
    sim.run(f"noise v(rf_out) vin lin 2 {CENTRE[band]} {CENTRE[band] * 1.001}",
            "setplot previous",
            f"wrdata {data} inoise_spectrum")
    _, (noise,) = measure.read_wrdata(data, 1, complex_values=False)
    return minimum, float(measure.noise_figure_db(noise[0]))


def temperature(header):
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if len(found) != 1:
        raise SimulationError(f"{header}: {len(found)} .temp lines, expected one")
    return spice_number(found[0])


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice.write_spiceinit(workdir)
    design = design_values()
    temp = temperature(header)

    # block simulations
    deck = workdir / "block.sp"
    write_block_deck(deck, header, netlist, design)
    sim = Ngspice(deck, workdir)
    block = Block(sim, vdd)
    networks = {band: block.network(band, design, temp) for band in CENTRE}
    sim.close()

    # transistors
    deck = workdir / "lna.sp"
    ngspice.write_lna_deck(deck, header, netlist, "duet model bench, transistors")
    sim = Ngspice(deck, workdir)
    simulated = {band: transistor_figures(sim, vdd, workdir, band) for band in CENTRE}
    sim.close()

    figures = {}
    for index, band in enumerate(CENTRE):
        net = networks[band]
        root = net.roots_hz()[index]
        predicted = model.s11_minimum(net, root)
        minimum, nf = simulated[band]
        figures.update({
            f"err_{band}_pct": measure.error_pct(predicted, minimum),
            f"model_{band}_ghz": predicted / 1e9,
            f"root_{band}_ghz": root / 1e9,
            f"transistors_{band}_ghz": minimum / 1e9,
            f"nf_model_{band}_db": float(model.noise_figure_db(net, CENTRE[band])[0]),
            f"nf_transistors_{band}_db": nf,
            f"cgs_{band}_ff": net.cgs * 1e15,
            f"cgd_{band}_ff": net.cgd * 1e15,
            f"gm_{band}_ms": net.gm * 1e3,
            f"c2_{band}_ff": (net.c2 + net.c_sec) * 1e15,
        })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
