#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  tables of doc/records.rst from the record runs
# ----------------------------------------------------------------------------

import argparse
import json
import shutil
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import simlog  # noqa: E402
from duet.tables import rst_table  # noqa: E402

RUNS = ROOT / "build" / "records"
TOUCHSTONE = RUNS / "touchstone"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BAND_STATES = (1, 0)
GAIN_STATES = (1, 0)
CODES = (0, 8, 15)
TABLE_CODE = 8
CENTRES = {"2.45": 2.45e9, "5.25": 5.25e9}
LINEARITY_BANDS = {"low": ("2.45 GHz", 1), "high": ("5.25 GHz", 0)}
LINEARITY_CORNER = "tt"


def begin(part):
    return f".. begin of the part written by benches/records.py {part}"


def end(part):
    return f".. end of the part written by benches/records.py {part}"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

class Run:
    """One make target's runs: start and end stamps, logs and failures."""

    def __init__(self, part):
        self.folder = RUNS / part
        self.failures = []
        self.started = self.stamp("started")
        self.finished = self.stamp("finished")

    def stamp(self, name):
        path = self.folder / name
        if not path.is_file():
            self.failures.append(f"no {path.relative_to(ROOT)}: the target did not "
                                 f"{'start' if name == 'started' else 'finish'}")
            return {}
        lines = path.read_text().split("\n")
        return {"date": lines[0].strip(), "seconds": int(lines[1]),
                "source": lines[2].strip() if len(lines) > 2 else ""}

    def minutes(self):
        if self.started and self.finished:
            return (self.finished["seconds"] - self.started["seconds"]) / 60
        return None

    def bench_line(self, corner, bench):
        """The figures that signoff printed for a bench, or a failure if it printed none."""
        log = self.folder / f"{corner}.log"
        if not log.is_file():
            self.failures.append(f"{bench} at {corner}: no log {log.relative_to(ROOT)}")
            return {}
        lines = log.read_text().splitlines()
        for line in lines:
            if line.startswith(f"{bench} {corner}: "):
                try:
                    return simlog.bench_figures(line.split(": ", 1)[1], self.run_folder(corner, bench))
                except simlog.FigureError as error:
                    self.failures.append(f"{bench} at {corner}: {error}")
                    return {}
        self.failures.append(f"{bench} at {corner}: no figures printed"
                             + (f" ({lines[-1]})" if lines else ""))
        return {}

    def run_folder(self, corner, bench):
        return self.folder / corner / "spec" / bench / corner


def short(value, digits=3):
    return f"{value:#.{digits}g}".rstrip(".") if value is not None else "none"


def run_lines(run, what):
    lines = []
    if run.started:
        minutes = run.minutes()
        took = f", and took {minutes:.1f} minutes" if minutes is not None else ""
        lines.append(f"{what} were made on {run.started['date']} from "
                     f"{run.started['source']}{took}.")
    return lines


def failure_lines(failures):
    lines = ["", "The failures met in this run are listed below.", ""]
    return lines + ([f"- {failure}" for failure in failures] or ["- none"])


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def touchstone_name(corner, band_state, gain_state, code):
    return f"duet_lna_{corner}_band{band_state}_gain{gain_state}_code{code:02d}.s2p"


def read_touchstone(path):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        network = skrf.Network(str(path))
    if network.nports != 2:
        raise ValueError(f"{path.name}: {network.nports} ports")
    return network


def at(network, port, frequency):
    k = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[k] - frequency) > 1e-6 * frequency:
        raise ValueError(f"{frequency:.6g} Hz is not a point of the file")
    return float(20 * np.log10(abs(network.s[k, port[0], port[1]])))


def rollett(network):
    """Least K and largest |D| of a two-port over its sweep."""
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = ((1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta) ** 2)
         / (2 * abs(s[:, 0, 1] * s[:, 1, 0])))
    return float(k.min()), float(network.f[int(k.argmin())]), float(abs(delta).max())


def sparams(corners):
    run = Run("sparams")
    TOUCHSTONE.mkdir(parents=True, exist_ok=True)
    rows, stability, copied = [], [], 0
    for corner in corners:
        run.bench_line(corner, "sparams")
        worst = []
        for band_state in BAND_STATES:
            for gain_state in GAIN_STATES:
                for code in CODES:
                    name = touchstone_name(corner, band_state, gain_state, code)
                    path = run.run_folder(corner, "sparams") / name
                    if not path.is_file():
                        run.failures.append(f"sparams at {corner}: no {name}")
                        continue
                    try:
                        network = read_touchstone(path)
                        cells = [corner, str(band_state), str(gain_state)]
                        for centre in CENTRES.values():
                            cells += [f"{at(network, (0, 0), centre):.1f}",
                                      f"{at(network, (1, 0), centre):.1f}"]
                        worst.append(rollett(network))
                    except Exception as error:  # a garbled file is recorded, not raised
                        run.failures.append(f"sparams at {corner}: {name}: {error}")
                        continue
                    shutil.copy2(path, TOUCHSTONE / name)
                    copied += 1
                    if code == TABLE_CODE:
                        rows.append(cells)
        if worst:
            k, at_frequency, _ = min(worst)
            stability.append([corner, f"{k:.2f}", f"{at_frequency / 1e9:.2f}",
                              f"{max(item[2] for item in worst):.3f}"])

    header = ["Corner", "BAND", "GAIN"]
    for label in CENTRES:
        header += [f"S11 {label} GHz", f"S21 {label} GHz"]
    files = len(BAND_STATES) * len(GAIN_STATES) * len(CODES)
    lines = run_lines(run, "The S-parameters")
    lines += ["", f"The table below gives the magnitudes in dB at both band centres, "
              f"at codes sec = gs = {TABLE_CODE}, for each corner, band state and gain state.",
              ""]
    lines += rst_table(header, rows) if rows else ["No file was read."]
    if stability:
        lines += ["", f"The least Rollett factor K and the largest abs(D) over the {files} files "
                  "of each corner are given below, as a check of the files against the "
                  "stability bench.", ""]
        lines += rst_table(["Corner", "K, least", "at (GHz)", "abs(D), largest"], stability)
    expected = len(corners) * files
    lines += ["", f"{copied} of {expected} files were written to "
              f"``{TOUCHSTONE.relative_to(ROOT)}/``."]
    lines += failure_lines(run.failures)
    return run, lines


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def linearity():
    run = Run("linearity")
    records = {}
    for band in LINEARITY_BANDS:
        bench = f"linearity_{band}"
        run.bench_line(LINEARITY_CORNER, bench)
        path = run.run_folder(LINEARITY_CORNER, bench) / "linearity.json"
        if not path.is_file():
            run.failures.append(f"{bench}: no {path.name}")
            continue
        try:
            records[band] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            run.failures.append(f"{bench}: {path.name}: {error}")
            continue
        run.failures += [f"{bench}: {failure}" for failure in records[band]["failures"]]

    summary = []
    for band, record in records.items():
        label, _ = LINEARITY_BANDS[band]
        compression = record.get("compression", {})
        intercept = record.get("intercept", {})
        summary.append([label, str(record["band_state"]), f"{record['sec']}, {record['gs']}",
                        short(compression.get("gain_db")), short(compression.get("pin_gain_db")),
                        short(compression.get("p1db_dbm")), short(intercept.get("iip3_dbm")),
                        short(intercept.get("im3_slope"))])
    lines = run_lines(run, "The linearity figures")
    lines += ["", "The main figures of each band, in its own band state at the trimmed codes, "
              "are given in the table below. The small-signal gain at -40 dBm is given "
              "twice, from the source's open-circuit voltage and from the RF_IN pin.", ""]
    lines += rst_table(["Band", "BAND", "sec, gs", "Gain, source (dB)", "Gain, pin (dB)",
                        "P1dB (dBm)", "IIP3 (dBm)", "IM3 slope"], summary) \
        if summary else ["No record was read."]

    sweeps = {band: {point["level_dbm"]: point for point in
                     record.get("compression", {}).get("points", [])}
              for band, record in records.items()}
    levels = sorted({level for points in sweeps.values() for level in points})
    if levels:
        header, body = ["Level (dBm)"], []
        for band in sweeps:
            label = LINEARITY_BANDS[band][0]
            header += [f"Gain {label} (dB)", f"Fall {label} (dB)"]
        for level in levels:
            cells = [f"{level:g}"]
            for band, points in sweeps.items():
                reference = records[band]["compression"]["gain_db"]
                point = points.get(level)
                cells += [f"{point['gain_db']:.2f}", f"{reference - point['gain_db']:.2f}"] \
                    if point else ["", ""]
            body.append(cells)
        lines += ["", "The single-tone sweep behind the compression points is given below. "
                  "The gain is taken from the source's open-circuit voltage to RF_OUT, and "
                  "the fall is taken against the gain at the lowest level.", ""]
        lines += rst_table(header, body)

    tones = {band: record["intercept"]["points"] for band, record in records.items()
             if "intercept" in record}
    if tones:
        header, body = ["Level (dBm)"], []
        for band in tones:
            label = LINEARITY_BANDS[band][0]
            header += [f"IM3 {label} (dBc)", f"IIP3 {label} (dBm)"]
        for row in range(max(len(points) for points in tones.values())):
            cells = []
            for points in tones.values():
                point = points[row] if row < len(points) else None
                if not cells:
                    cells.append(f"{point['level_dbm']:g}" if point else "")
                worse = max(point["im3_low_dbc"], point["im3_high_dbc"]) if point else None
                cells += [f"{worse:.1f}", f"{point['iip3_dbm']:.2f}"] if point else ["", ""]
            body.append(cells)
        lines += ["", "The two-tone runs behind the intercepts are given below, with the "
                  "third-order product of the worse sideband and the intercept that each "
                  "level alone gives.", ""]
        lines += rst_table(header, body)

    lines += failure_lines(run.failures)
    return run, lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def write_rst(path, part, lines):
    text = path.read_text()
    start, stop = text.index(begin(part)), text.index(end(part)) + len(end(part))
    body = [begin(part), ""] + lines + ["", end(part)]
    path.write_text(text[:start] + "\n".join(body) + text[stop:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["sparams", "linearity"])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--rst", type=Path)
    arguments = parser.parse_args()

    if arguments.part == "sparams":
        run, lines = sparams(arguments.corners)
    else:
        run, lines = linearity()
    print("\n".join(lines))
    if arguments.rst:
        write_rst(arguments.rst, arguments.part, lines)
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
