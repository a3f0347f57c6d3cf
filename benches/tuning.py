#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning.py  stagger study of the match on the model
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import os
import sys
import tempfile
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import skrf  # noqa: E402
from scipy import optimize  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import blocks, model, ngspice, trim  # noqa: E402
from duet.tables import rst_table  # noqa: E402
from duet.ngspice import SimulationError  # noqa: E402

CENTRE = {"low": 2.45e9, "high": 5.25e9}
BAND_EDGES = {"low": (2.40e9, 2.50e9), "high": (5.15e9, 5.35e9)}
BANDS = ["low", "high"]
CODES = trim.CODES
MID = trim.MID_SCALE
NETWORK_FILE = "networks.json"

# Off-state share of each bank, from the schematic banks alone at tt and
# code 0: the gate-source bank's units hang from the gate to VSS through
# the off switches' junctions, and the secondary bank's off units are lossy.
OFF_GATE_F = 80e-15       # trim_gs, gate to VSS at code 0
OFF_SEC_F = 70e-15        # trim_sec, at code 0
OFF_SEC_Q = 4.1


# ----------------------------------------------------------------------------
# Block simulations, run by signoff at one corner
# ----------------------------------------------------------------------------

def to_dict(net):
    return {field.name: getattr(net, field.name) for field in dataclasses.fields(net)}


def record():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    block, design, temp = blocks.open_block(workdir, header, netlist, vdd)
    rows = {}
    for band in BANDS:
        rows[band] = {
            "by_sec": [to_dict(blocks.block_network(block, band, design, temp, code, MID))
                       for code in range(CODES)],
            "by_gs": [to_dict(blocks.block_network(block, band, design, temp, MID, code))
                      for code in range(CODES)]}
    block.sim.close()
    (workdir / NETWORK_FILE).write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "rows": rows}))
    print(f"networks = {2 * 2 * CODES}")


# ----------------------------------------------------------------------------
# Fast network sweeps
# ----------------------------------------------------------------------------

class Sweeper:
    """S11 of one network at many frequencies: the nodal matrix is A + jw B."""

    def __init__(self, net):
        f1, f2 = 1e9, 2e9
        m1 = model.Solver(net, f1).matrix
        m2 = model.Solver(net, f2).matrix
        w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
        self.b = (m2 - m1) / (1j * (w2 - w1))
        self.a = m1 - 1j * w1 * self.b
        self.node = model.NODES.index("in")

    def s11(self, f):
        w = 2 * math.pi * np.asarray(f, dtype=float)
        matrices = self.a[None] + 1j * w[:, None, None] * self.b[None]
        rhs = np.zeros((len(w), len(self.a), 1), dtype=complex)
        rhs[:, self.node, 0] = 1
        z = np.linalg.solve(matrices, rhs)[:, self.node, 0]
        return (z - model.PORT_OHMS) / (z + model.PORT_OHMS)


def minimum(net, band, near=None):
    """The model's S11 minimum nearest the quartic root, as model.s11_minimum."""
    root = net.roots_hz()[BANDS.index(band)] if near is None else near
    span, step = (model.REFINE_SPAN, model.REFINE_STEP) if near is None else (1.08, 0.001)
    points = int(math.ceil(2 * math.log(span) / math.log1p(step))) + 1
    f = root * span ** np.linspace(-1, 1, points)
    db = 20 * np.log10(np.maximum(np.abs(Sweeper(net).s11(f)), 1e-15))
    dips = [i for i in range(1, len(f) - 1) if db[i - 1] > db[i] <= db[i + 1]]
    if not dips:
        raise model.ModelError(f"no {band} minimum near {root / 1e9:.4g} GHz")
    nearest = min(dips, key=lambda i: abs(math.log(f[i] / root)))
    frequency, _ = trim.parabola_minimum(f[nearest - 1:nearest + 2], db[nearest - 1:nearest + 2])
    return frequency


# ----------------------------------------------------------------------------
# Candidate matches
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    lg: float = 4.1e-9
    ls: float = 0.6e-9
    c_block: float = 1.0         # scale of the DC block
    c2: float = 1.0              # scale of the fixed secondary MIM
    fixed: float = 0.0           # F added from gate to source
    gate: float = 0.0            # F added from gate to VSS (negative: removed)
    unit_gs: float = 1.0         # scale of the gate-source bank, MIMs and switches
    unit_sec: float = 1.0
    targets: tuple = None        # own steps at tt (sec on 2.45, gs on 5.25 GHz), % a code


def port_matrix(entries):
    matrix = np.zeros((4, 4))
    for (row, column), value in entries.items():
        matrix[model.PORTS.index(row), model.PORTS.index(column)] += value
    return matrix


GATE_SOURCE = port_matrix({("gate", "gate"): 1, ("src", "src"): 1,
                           ("gate", "src"): -1, ("src", "gate"): -1})
GATE_GROUND = port_matrix({("gate", "gate"): 1})
SEC_GROUND = port_matrix({("sec", "sec"): 1})


class Corner:
    """Rows of block networks at one corner, and the grid they form."""

    def __init__(self, path):
        data = json.loads(Path(path).read_text())
        self.name = data["corner"]
        self.rows = {}
        for band in BANDS:
            self.rows[band] = {key: [model.Network(**{name: (tuple(map(tuple, value))
                                                              if name in ("conductance", "capacitance")
                                                              else value)
                                                       for name, value in net.items()})
                                     for net in nets]
                               for key, nets in data["rows"][band].items()}

    def network(self, candidate, band, sec, gs):
        """The candidate's network at one code pair, from the recorded rows."""
        by_sec, by_gs = self.rows[band]["by_sec"], self.rows[band]["by_gs"]
        mid = by_sec[MID]
        w = 2 * math.pi * CENTRE[band]
        g = np.asarray(by_sec[sec].conductance) + np.asarray(by_gs[gs].conductance) \
            - np.asarray(mid.conductance)
        c = np.asarray(by_sec[sec].capacitance) + np.asarray(by_gs[gs].capacitance) \
            - np.asarray(mid.capacitance)

        # banks scaled about their own contribution, the off state included
        zero_gs, zero_sec = by_gs[0], by_sec[0]
        bank_gs_c = (np.asarray(by_gs[gs].capacitance) - np.asarray(zero_gs.capacitance)
                     + OFF_GATE_F * GATE_GROUND)
        bank_gs_g = np.asarray(by_gs[gs].conductance) - np.asarray(zero_gs.conductance)
        bank_sec_c = (np.asarray(by_sec[sec].capacitance) - np.asarray(zero_sec.capacitance)
                      + OFF_SEC_F * SEC_GROUND)
        bank_sec_g = (np.asarray(by_sec[sec].conductance) - np.asarray(zero_sec.conductance)
                      + w * OFF_SEC_F / OFF_SEC_Q * SEC_GROUND)
        c = c + (candidate.unit_gs - 1) * bank_gs_c + (candidate.unit_sec - 1) * bank_sec_c
        g = g + (candidate.unit_gs - 1) * bank_gs_g + (candidate.unit_sec - 1) * bank_sec_g
        c = c + candidate.fixed * GATE_SOURCE + candidate.gate * GATE_GROUND

        return dataclasses.replace(
            mid, lg=candidate.lg, ls=candidate.ls, c_block=mid.c_block * candidate.c_block,
            c2=mid.c2 * candidate.c2, g_c2=mid.g_c2 * candidate.c2,
            conductance=tuple(map(tuple, g)), capacitance=tuple(map(tuple, c)))

    def minimum(self, candidate, band, sec, gs, near=None):
        return minimum(self.network(candidate, band, sec, gs), band, near)


def errors_at(corner, candidate, sec=MID, gs=MID):
    return {band: corner.minimum(candidate, band, sec, gs) / CENTRE[band] - 1 for band in BANDS}


def crossing_code(minima, centre):
    """Fractional code at which a falling row of minima meets the centre,
    carried on straight past either end."""
    minima = np.asarray(minima)
    for code in range(len(minima) - 1):
        if minima[code] >= centre >= minima[code + 1]:
            return code + (minima[code] - centre) / (minima[code] - minima[code + 1])
    end = 0 if centre > minima[0] else len(minima) - 1
    step = minima[1] - minima[0] if end == 0 else minima[-1] - minima[-2]
    return end + (centre - minima[end]) / step


def needed_codes(corners, candidate):
    """Each corner's own-bank code that centres its band, the other bank at
    mid-scale, by band."""
    codes = {band: [] for band in BANDS}
    for corner in corners:
        for band, row in (("low", lambda code: (code, MID)), ("high", lambda code: (MID, code))):
            minima = [corner.minimum(candidate, band, *row(code)) for code in range(CODES)]
            codes[band].append(crossing_code(minima, CENTRE[band]))
    return codes


def centred(corners, candidate, reference):
    """The candidate with C2, the fixed MIM and both bank units set so that
    the corners' own-bank codes lie about 7.5 (the middle of 2 to 13) and the
    own steps at the reference corner are the candidate's targets.

    Each corner's code is estimated from its untrimmed error and its own
    step at mid-scale.
    """
    if candidate.targets is None:
        return candidate
    knobs = ("c2", "fixed", "unit_gs", "unit_sec")
    scale = np.array([1.0, 1e-15, 1.0, 1.0])

    def trial(values):
        return dataclasses.replace(candidate, **dict(zip(knobs, values * scale)))

    def estimated(corners, candidate):
        codes = {band: [] for band in BANDS}
        for corner in corners:
            errors, steps = errors_at(corner, candidate), sensitivities(corner, candidate)
            codes["low"].append(MID + errors["low"] * 100 / steps["low", "sec"])
            codes["high"].append(MID + errors["high"] * 100 / steps["high", "gs"])
        return codes

    def residual(values, codes_of):
        try:
            codes = codes_of(corners, trial(values))
            steps = sensitivities(reference, trial(values))
        except model.ModelError:
            return np.full(4, 50.0)
        return np.array([(max(codes[band]) + min(codes[band])) / 2 - 7.5 for band in BANDS] +
                        [5 * (steps["low", "sec"] - candidate.targets[0]),
                         5 * (steps["high", "gs"] - candidate.targets[1])])

    values = np.array([getattr(candidate, knob) for knob in knobs]) / scale
    for codes_of in (estimated,):
        fit = optimize.least_squares(residual, values, args=(codes_of,), diff_step=1e-3,
                                     x_scale=[0.05, 20.0, 0.1, 0.1])
        values = fit.x
    if max(abs(fit.fun)) > 0.3:
        raise model.ModelError(f"{candidate.name}: cannot centre, residual {fit.fun}")
    return trial(values)


def resonances(corner, candidate):
    """Gate loop (DC block, Lg + Ls and the gate-source total in series) and
    secondary (L2 with C2 and its bank), Hz, at mid-scale in the low band state."""
    net = corner.network(candidate, "low", MID, MID)
    series = net.cgs * net.c_block / (net.cgs + net.c_block)
    gate = 1 / (2 * math.pi * math.sqrt((net.lg + net.ls) * series))
    secondary = 1 / (2 * math.pi * math.sqrt(net.l2 * (net.c2 + net.c_sec)))
    return gate, secondary


def sensitivities(corner, candidate):
    """Per-code moves of each minimum at mid-scale, percent of its centre."""
    result = {}
    for band in BANDS:
        near = corner.minimum(candidate, band, MID, MID)
        for bank in ("sec", "gs"):
            pairs = [(MID - 1, MID), (MID + 1, MID)] if bank == "sec" else \
                    [(MID, MID - 1), (MID, MID + 1)]
            below, above = (corner.minimum(candidate, band, *pair, near=near) for pair in pairs)
            result[band, bank] = (below - above) / 2 / CENTRE[band] * 100
    result["ratio_low"] = result["low", "sec"] / result["low", "gs"]
    result["ratio_high"] = result["high", "gs"] / result["high", "sec"]
    return result


def trimmed(corner, candidate, workdir):
    """Codes and sweeps of the production search, driven from the model."""
    def sweep(band, sec, gs):
        low, high = trim.WINDOWS[band]
        f = np.linspace(low, high, 176)
        s11 = Sweeper(corner.network(candidate, band, sec, gs)).s11(f)
        path = Path(workdir) / f"{corner.name}_{band}_{sec}_{gs}"
        skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s11.reshape(-1, 1, 1),
                     z0=50).write_touchstone(str(path))
        return path.with_suffix(".s1p")
    try:
        return trim.search(sweep), True
    except trim.OutOfRange as error:
        return error.best, False


def band_figures(corner, candidate, sec, gs):
    figures = {}
    for band in BANDS:
        low, high = BAND_EDGES[band]
        net = corner.network(candidate, band, sec, gs)
        f = np.linspace(low, high, 11)
        figures[f"s11_{band}"] = float(np.max(20 * np.log10(np.abs(Sweeper(net).s11(f)))))
        figures[f"nf_{band}"] = float(np.max(model.noise_figure_db(net, f)))
    return figures


def first_guess(reference, candidate):
    """C2 and the fixed MIM that put both mid-scale minima on their centres
    at the reference corner, the bank units held."""
    def residual(values):
        trial = dataclasses.replace(candidate, c2=values[0], fixed=values[1] * 1e-15)
        return [error * 100 for error in errors_at(reference, trial).values()]
    solution = optimize.fsolve(residual, [candidate.c2, candidate.fixed * 1e15], epsfcn=1e-6)
    return dataclasses.replace(candidate, c2=solution[0], fixed=solution[1] * 1e-15)


# present match, three DC blocks at today's coils, and a shorter primary
CANDIDATES = [
    Candidate("present"),
    Candidate("block 5 pF", c_block=0.5, unit_gs=1.3, targets=(0.70, 1.20)),
    Candidate("block 4 pF", c_block=0.4, unit_gs=1.3, targets=(0.70, 1.20)),
    Candidate("block 3 pF", c_block=0.3, unit_gs=1.3, targets=(0.70, 1.20)),
    Candidate("Lg 3.6 nH, block 5 pF", lg=3.6e-9, c_block=0.5, unit_gs=1.3, targets=(0.70, 1.20)),
    Candidate("built", c_block=0.22, c2=1.025, fixed=-5e-15, unit_gs=2.088, unit_sec=1.25),
]


def study(folder, candidates, out):
    paths = sorted(Path(folder).glob(f"spec/tuning/*/{NETWORK_FILE}"))
    if not paths:
        raise SimulationError(f"{folder}: no {NETWORK_FILE} under spec/tuning/")
    corners = [Corner(path) for path in paths]
    reference = next(corner for corner in corners if corner.name == "tt")
    rows = []
    with tempfile.TemporaryDirectory() as workdir:
        for candidate in candidates:
            fitted = candidate
            if candidate.targets is not None:
                fitted = centred(corners, first_guess(reference, candidate), reference)
            mid = reference.network(fitted, "low", MID, MID)
            gate, secondary = resonances(reference, fitted)
            codes = needed_codes(corners, fitted)
            row = {"candidate": dataclasses.asdict(fitted),
                   "c_block_pf": mid.c_block * 1e12, "c2_total_ff": (mid.c2 + mid.c_sec) * 1e15,
                   "cgs_ff": mid.cgs * 1e15, "gate_ghz": gate / 1e9, "secondary_ghz": secondary / 1e9,
                   "corners": {}}
            for corner in corners:
                steps = sensitivities(corner, fitted)
                figures = {"untrimmed_pct": {band: error * 100 for band, error
                                             in errors_at(corner, fitted).items()},
                           "steps_pct": {f"{band}_{bank}": steps[band, bank]
                                         for band in BANDS for bank in ("sec", "gs")},
                           "ratio_low": steps["ratio_low"], "ratio_high": steps["ratio_high"]}
                result, accepted = trimmed(corner, fitted, workdir)
                figures["needed"] = {band: codes[band][corners.index(corner)] for band in BANDS}
                figures.update(sec=result.sec, gs=result.gs, sweeps=result.sweeps,
                               accepted=accepted)
                figures.update(band_figures(corner, fitted, result.sec, result.gs))
                row["corners"][corner.name] = figures
                print(candidate.name, corner.name, json.dumps(figures), flush=True)
            rows.append(row)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(rows, indent=1))


def table(rows):
    """Lines of the study's table: one row a candidate, worst over corners."""
    header = ["Match", "DC block", "Gate loop", "Secondary", "Steps at tt (%)",
              "Ratios", "sec codes", "gs codes", "Sweeps", "NF (dB)", "S11 (dB)"]
    body = []
    for row in rows:
        corners = row["corners"].values()
        steps = row["corners"]["tt"]["steps_pct"]
        body.append([
            row["candidate"]["name"], f"{row['c_block_pf']:.1f} pF",
            f"{row['gate_ghz']:.2f} GHz", f"{row['secondary_ghz']:.2f} GHz",
            " / ".join(f"{steps[key]:.2f}" for key in ("low_sec", "low_gs", "high_gs", "high_sec")),
            f"{min(f['ratio_low'] for f in corners):.2f} / {min(f['ratio_high'] for f in corners):.2f}",
            f"{min(f['sec'] for f in corners)}-{max(f['sec'] for f in corners)}",
            f"{min(f['gs'] for f in corners)}-{max(f['gs'] for f in corners)}",
            f"{max(f['sweeps'] for f in corners)}",
            f"{max(f['nf_low'] for f in corners):.2f} / {max(f['nf_high'] for f in corners):.2f}",
            f"{max(f['s11_low'] for f in corners):.1f} / {max(f['s11_high'] for f in corners):.1f}"])
    return rst_table(header, body)


if __name__ == "__main__":
    if len(sys.argv) == 1:
        try:
            record()
        except (SimulationError, blocks.BlockError, model.ModelError) as error:
            print(f"tuning bench failed: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        parser = argparse.ArgumentParser()
        parser.add_argument("folder")
        parser.add_argument("--out", default="build/tuning/study.json")
        parser.add_argument("--only", nargs="*", help="candidate names")
        args = parser.parse_args()
        chosen = [c for c in CANDIDATES if not args.only or c.name in args.only]
        study(args.folder, chosen, args.out)
        print("\n".join(table(json.loads(Path(args.out).read_text()))))
