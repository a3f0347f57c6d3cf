#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_map.py  model's S11 minima over every trim code pair
# ----------------------------------------------------------------------------

import csv
import math
import os
import sys
from pathlib import Path

# Two corners run side by side, and OpenBLAS would otherwise start a thread
# for every core of the machine, so it is held to one before numpy loads.
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
from scipy import interpolate, optimize  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import blocks, measure, model, ngspice, trim  # noqa: E402
from duet.blocks import BlockError, band_networks, block_network  # noqa: E402
from duet.ngspice import Ngspice, SimulationError, netlist_kind  # noqa: E402

# ----------------------------------------------------------------------------
# Codes, sweeps and files
# ----------------------------------------------------------------------------

CENTRE = blocks.CENTRE
BANDS = list(CENTRE)
CODES = trim.CODES
MID_SCALE = trim.MID_SCALE

TRANSISTOR_PAIRS = [(0, 0), (0, 15), (15, 0), (15, 15), (8, 8)]       # (sec, gs)
CHECK_PAIRS      = [(0, 0), (0, 15), (15, 0), (15, 15), (4, 12), (12, 4)]
SWEEP_STEP       = 0.0019   # as the model bench's window sweeps
SWEEP_REACH      = 1.25     # ratio beyond each window edge

MAP_FILE    = "trim_map.csv"
POINTS_FILE = "transistor_points.csv"
CHECK_FILE  = "combination_check.csv"
RUN_FILE    = "run.txt"

MAP_COLUMNS   = ["sec", "gs", "low_ghz", "low_window", "high_ghz", "high_window"]
POINT_COLUMNS = ["sec", "gs", "band", "model_ghz", "transistors_ghz", "error_pct"]
CHECK_COLUMNS = ["sec", "gs", "band", "combined_ghz", "direct_ghz", "difference_pct",
                 "admittance_difference"]
SIDES = ("below", "in", "above")


class MapError(ValueError):
    """A map or points file that cannot be used."""


# ----------------------------------------------------------------------------
# Minima
# ----------------------------------------------------------------------------

def admittance(net, band):
    w = 2 * math.pi * CENTRE[band]
    return np.asarray(net.conductance) + 1j * w * np.asarray(net.capacitance)


def model_minimum(net, band, sec, gs):
    root = net.roots_hz()[BANDS.index(band)]
    try:
        return model.s11_minimum(net, root)
    except model.ModelError as error:
        raise model.ModelError(f"{band} band at sec={sec} gs={gs}: {error}") from error


def window_side(frequency, band):
    low, high = trim.WINDOWS[band]
    return "below" if frequency < low else "above" if frequency > high else "in"


def transistor_minimum(sim, vdd, workdir, band, sec, gs):
    """S11 minimum of the LNA deck, swept past the window so that a minimum
    outside it is still found."""
    ngspice.set_codes(sim, vdd, blocks.BAND_STATE[band], sec, gs)
    low, high = trim.WINDOWS[band]
    per_decade = math.ceil(math.log(10) / math.log1p(SWEEP_STEP))
    minimum, edge = blocks.lna_s11_minimum(
        sim, workdir, f"sweep_{band}_{sec}_{gs}",
        f"dec {per_decade} {low / SWEEP_REACH:.6g} {high * SWEEP_REACH:.6g}")
    if edge:
        raise SimulationError(f"{band} band at sec={sec} gs={gs}: the transistors' S11 "
                              f"minimum lies on the sweep's {edge} edge")
    return minimum


# ----------------------------------------------------------------------------
# Summaries of a map
# ----------------------------------------------------------------------------

def best_pair(minima):
    """(sec, gs) with the smallest worse error, both minima in window, as the
    trim search judges its measured pairs; None if there is none."""
    cache = {}
    for band, grid in minima.items():
        for sec in range(CODES):
            for gs in range(CODES):
                frequency = grid[sec, gs]
                side = window_side(frequency, band)
                cache[band, sec, gs] = (None, side) if side != "in" else (frequency, None)
    return trim.best_pair(cache, CENTRE)


def worse_error_pct(minima, sec, gs):
    return max(measure.error_pct(minima[band][sec, gs], CENTRE[band]) for band in BANDS)


def centre_crossing(minima):
    """(sec, gs) at which both minima sit on their centres.

    The map is interpolated between codes and carried on straight past its
    edges, so a crossing outside the code range is still placed. None when
    the two centre contours do not meet.
    """
    codes = np.arange(CODES)
    surfaces = [interpolate.RegularGridInterpolator(
                    (codes, codes), minima[band] / CENTRE[band] - 1,
                    bounds_error=False, fill_value=None)
                for band in BANDS]
    worse = np.maximum(*(abs(surface((codes[:, None], codes[None, :])))
                         for surface in surfaces))
    start = np.unravel_index(np.argmin(worse), worse.shape)
    solution, _, status, _ = optimize.fsolve(
        lambda point: [float(surface(point)[0]) for surface in surfaces],
        np.array(start, dtype=float), full_output=True)
    if status != 1:
        return None
    return float(solution[0]), float(solution[1])


def steps_pct(minima):
    """Mean step of each minimum for one code of each bank, the other bank at
    mid-scale, in percent of the band centre (negative: the minimum falls)."""
    rows = {"sec": lambda grid: grid[:, MID_SCALE], "gs": lambda grid: grid[MID_SCALE, :]}
    return {(band, bank): float(np.mean(np.diff(row(minima[band])))) / CENTRE[band] * 100
            for band in BANDS for bank, row in rows.items()}


def inside(point):
    return point is not None and all(0 <= code <= CODES - 1 for code in point)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_table(path, columns, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(columns)
        writer.writerows(rows)


def read_rows(path, columns):
    try:
        with open(path, newline="") as file:
            rows = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MapError(f"{path}: cannot read: {error}") from error
    if not rows or rows[0] != columns:
        raise MapError(f"{path}: columns {rows[0] if rows else []}, expected {columns}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise MapError(f"{path}, line {number}: {len(row)} fields, expected {len(columns)}")
    return [dict(zip(columns, row)) for row in rows[1:]]


def code(text, path):
    try:
        value = int(text)
    except ValueError:
        raise MapError(f"{path}: code {text!r} is not a whole number") from None
    if not 0 <= value < CODES:
        raise MapError(f"{path}: code {value} outside 0..{CODES - 1}")
    return value


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise MapError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MapError(f"{path}: {text!r} is not finite")
    return value


def write_map(path, minima):
    rows = []
    for sec in range(CODES):
        for gs in range(CODES):
            row = [sec, gs]
            for band in BANDS:
                frequency = minima[band][sec, gs]
                row += [f"{frequency / 1e9:.6f}", window_side(frequency, band)]
            rows.append(row)
    write_table(path, MAP_COLUMNS, rows)


def read_map(path):
    """Minima (Hz) of both bands as CODES x CODES arrays indexed [sec, gs]."""
    minima = {band: np.full((CODES, CODES), np.nan) for band in BANDS}
    for row in read_rows(path, MAP_COLUMNS):
        sec, gs = code(row["sec"], path), code(row["gs"], path)
        for band in BANDS:
            if not np.isnan(minima[band][sec, gs]):
                raise MapError(f"{path}: sec={sec} gs={gs} given twice")
            frequency = number(row[f"{band}_ghz"], path) * 1e9
            if frequency <= 0:
                raise MapError(f"{path}: {band} minimum {frequency} Hz at sec={sec} gs={gs}")
            if row[f"{band}_window"] != window_side(frequency, band):
                raise MapError(f"{path}: sec={sec} gs={gs} marked {row[f'{band}_window']!r} "
                               f"for the {band} window, but its minimum is "
                               f"{window_side(frequency, band)}")
            minima[band][sec, gs] = frequency
    missing = int(np.isnan(minima["low"]).sum())
    if missing:
        raise MapError(f"{path}: {missing} of the {CODES * CODES} code pairs missing")
    return minima


def read_points(path, columns):
    """Rows of the points or check file, with codes and figures as numbers."""
    rows = read_rows(path, columns)
    if not rows:
        raise MapError(f"{path}: no rows")
    for row in rows:
        for name in columns:
            if name in ("sec", "gs"):
                row[name] = code(row[name], path)
            elif name == "band":
                if row[name] not in BANDS:
                    raise MapError(f"{path}: band {row[name]!r}, expected one of {BANDS}")
            else:
                row[name] = number(row[name], path)
    return rows


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # core at its ports, combined and direct
    block, design, temp = blocks.open_block(workdir, header, netlist, vdd)
    networks = {band: band_networks(block, design, temp, band) for band in BANDS}
    direct = {(band, sec, gs): block_network(block, band, design, temp, sec, gs)
              for band in BANDS for sec, gs in CHECK_PAIRS}
    block.sim.close()

    # model over the grid
    minima = {band: np.array([[model_minimum(networks[band][sec][gs], band, sec, gs)
                               for gs in range(CODES)] for sec in range(CODES)])
              for band in BANDS}

    checks = []
    for (band, sec, gs), net in direct.items():
        combined, measured = minima[band][sec, gs], model_minimum(net, band, sec, gs)
        y_combined, y_measured = admittance(networks[band][sec][gs], band), admittance(net, band)
        checks.append([sec, gs, band, f"{combined / 1e9:.6f}", f"{measured / 1e9:.6f}",
                       f"{measure.drift_pct(combined, measured):.6f}",
                       f"{abs(y_combined - y_measured).max() / abs(y_measured).max():.3e}"])

    # transistors
    deck = workdir / "lna.sp"
    ngspice.write_lna_deck(deck, header, netlist, "duet trim map bench, transistors")
    sim = Ngspice(deck, workdir)
    points = []
    for sec, gs in TRANSISTOR_PAIRS:
        for band in BANDS:
            simulated = transistor_minimum(sim, vdd, workdir, band, sec, gs)
            predicted = minima[band][sec, gs]
            points.append([sec, gs, band, f"{predicted / 1e9:.6f}", f"{simulated / 1e9:.6f}",
                           f"{measure.drift_pct(predicted, simulated):.6f}"])
    sim.close()

    write_map(workdir / MAP_FILE, minima)
    write_table(workdir / POINTS_FILE, POINT_COLUMNS, points)
    write_table(workdir / CHECK_FILE, CHECK_COLUMNS, checks)
    (workdir / RUN_FILE).write_text(
        "# written by benches/trim_map.py\n"
        f"corner = {os.environ.get('SIGNOFF_CORNER', '')}\n"
        f"netlist = {netlist_kind(netlist)}\n")

    # figures
    figures = {}
    for band in BANDS:
        grid = minima[band]
        figures[f"{band}_lowest_ghz"] = grid.min() / 1e9
        figures[f"{band}_highest_ghz"] = grid.max() / 1e9
        figures[f"{band}_outside"] = sum(window_side(f, band) != "in" for f in grid.flat)
    crossing = centre_crossing(minima)
    figures["met_together"] = int(inside(crossing))
    if crossing:
        figures["crossing_sec"], figures["crossing_gs"] = crossing
    best = best_pair(minima)
    if best:
        figures["best_sec"], figures["best_gs"] = best
        figures["best_err_pct"] = worse_error_pct(minima, *best)
    for sec, gs, band, _, _, error in points:
        figures[f"err_{band}_{sec}_{gs}_pct"] = float(error)
    figures["combination_pct"] = max(abs(float(row[5])) for row in checks)
    figures["combination_admittance"] = max(float(row[6]) for row in checks)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MapError, BlockError, model.ModelError, measure.MeasureError) as error:
        print(f"trim map bench failed: {error}", file=sys.stderr)
        sys.exit(1)
