#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  summary of the crossing runs of signoff sim
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import simlog  # noqa: E402
from duet.tables import rst_table  # noqa: E402

LOGS = ROOT / "build" / "crossings"
CONFIGS = [ROOT / "signoff" / "duet.limits.toml", ROOT / "signoff" / "duet.toml"]
BENCHES = ["startup", "power", "function", "stability", "bias_loop", "bias_states", "rf",
           "powerdown", "compression"]
MODE_BENCHES = ["powerdown", "compression"]
BEGIN = ".. begin of the part written by benches/crossings.py"
END = ".. end of the part written by benches/crossings.py"

MAIN_FIGURES = [
    ("startup.core_ma",       "core current after both ramps, least", "mA"),
    ("startup.settle_us",     "start-up time, longer ramp",           "us"),
    ("power.power_mw",        "supply power",                         "mW"),
    ("function.gain_min_db",  "transient gain, least",                "dB"),
    ("stability.k_min_low",   "Rollett K, 2.45 GHz state, least",     ""),
    ("stability.k_min_high",  "Rollett K, 5.25 GHz state, least",     ""),
    ("bias_loop.loop_pm_deg", "bias loop phase margin",               "deg"),
    ("bias_states.states",    "bias loop equilibria",                 ""),
    ("rf.gm1_ms",             "M1 gm",                                "mS"),
    ("rf.trim_gm1_ms",        "M1 gm at the trim point",              "mS"),
    ("rf.gm1_drift_pct",      "M1 gm from the trim point",            "%"),
    ("rf.id1_ma",             "M1 drain current",                     "mA"),
    ("rf.vds1_v",             "M1 drain-source voltage",              "V"),
    ("rf.trim_sec_code",      "secondary trim code",                  ""),
    ("rf.trim_gs_code",       "gate-source trim code",                ""),
    ("rf.trim_err_low_pct",   "S11 minimum from 2.45 GHz after trim", "%"),
    ("rf.trim_err_high_pct",  "S11 minimum from 5.25 GHz after trim", "%"),
    ("rf.s11_low_max_db",     "S11, 2.40-2.50 GHz, worst",            "dB"),
    ("rf.s11_high_max_db",    "S11, 5.15-5.35 GHz, worst",            "dB"),
    ("rf.gain_low_min_db",    "gain, 2.40-2.50 GHz, least",           "dB"),
    ("rf.gain_high_min_db",   "gain, 5.15-5.35 GHz, least",           "dB"),
    ("rf.nf_low_max_db",      "noise figure, 2.40-2.50 GHz, worst",   "dB"),
    ("rf.nf_high_max_db",     "noise figure, 5.15-5.35 GHz, worst",   "dB"),
]

GAIN_STEP_FIGURES = [
    ("rf.lowgain_s11_low_max_db",   "S11, 2.40-2.50 GHz, worst, low gain",         "dB"),
    ("rf.lowgain_s11_high_max_db",  "S11, 5.15-5.35 GHz, worst, low gain",         "dB"),
    ("rf.lowgain_gain_low_min_db",  "gain, 2.40-2.50 GHz, least, low gain",        "dB"),
    ("rf.lowgain_gain_high_min_db", "gain, 5.15-5.35 GHz, least, low gain",        "dB"),
    ("rf.gain_step_low_db",         "gain step at 2.45 GHz",                       "dB"),
    ("rf.gain_step_high_db",        "gain step at 5.25 GHz",                       "dB"),
    ("rf.lowgain_move_low_pct",     "move of the 2.45 GHz minimum between states", "%"),
    ("rf.lowgain_move_high_pct",    "move of the 5.25 GHz minimum between states", "%"),
    ("rf.lowgain_id1_change_pct",   "M1 current change between states",            "%"),
]

STARTUP_FIGURES = [
    ("startup.core_fast_ma",   "core current, 10 ns ramp",   "mA"),
    ("startup.settle_fast_us", "start-up time, 10 ns ramp",  "us"),
    ("startup.core_slow_ma",   "core current, 100 us ramp",  "mA"),
    ("startup.settle_slow_us", "start-up time, 100 us ramp", "us"),
]

MODE_FIGURES = [
    ("powerdown.off_ua",               "supply current with EN = 0, most",       "uA"),
    ("powerdown.off_us",               "off time from EN falling",               "us"),
    ("powerdown.wake_core_us",         "wake-up to the core current within 5%",  "us"),
    ("powerdown.wake_gain_us",         "wake-up to the gain within 1 dB",        "us"),
    ("powerdown.wake_us",              "wake-up time, longer of the two",        "us"),
    ("powerdown.s11_off_245_db",       "S11 at 2.45 GHz with EN = 0",            "dB"),
    ("powerdown.s11_off_525_db",       "S11 at 5.25 GHz with EN = 0",            "dB"),
    ("compression.p1db_high_gain_dbm", "input P1dB at 2.45 GHz, high gain",      "dBm"),
    ("compression.p1db_low_gain_dbm",  "input P1dB at 2.45 GHz, low gain",       "dBm"),
    ("compression.p1db_step_db",       "input P1dB, low gain less high gain",    "dB"),
    ("compression.gain_step_db",       "small-signal gain step at 2.45 GHz",     "dB"),
]

BENCH_LINE = re.compile(r"^(%s) (\S+): (.*)$" % "|".join(BENCHES))
ERROR_LINE = re.compile(r"^SIGNOFF ERROR: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


# ----------------------------------------------------------------------------
# Reading the logs
# ----------------------------------------------------------------------------

class Crossing:
    def __init__(self, name):
        self.name = name
        self.figures = {}       # bench.figure -> printed text
        self.failures = {}      # bench -> message
        self.rows = {}          # row -> (verdict, text)

    def read(self, log):
        self.folder = log.with_suffix("")      # signoff sim's --out beside its log
        if not log.is_file():
            self.failures = {bench: f"no log {log}" for bench in BENCHES}
            return
        lines = log.read_text().splitlines()
        errors = []
        for line in lines:
            bench_match = BENCH_LINE.match(line)
            row_match = ROW_LINE.match(line)
            error_match = ERROR_LINE.match(line)
            if error_match:
                errors.append(error_match.group(1))
            if bench_match:
                self.read_bench(bench_match.group(1), bench_match.group(3))
            elif row_match:
                name, verdict, text = row_match.groups()
                self.rows[name] = (verdict, text.removesuffix(f" at {self.name}"))
        # A configuration error prints no bench line, so its last line is kept.
        reason = "no figures printed"
        if not (self.figures or self.failures) and lines:
            reason = lines[-1]
        for bench in BENCHES:
            if bench not in self.failures and not self.bench_figures(bench):
                named = [error for error in errors if re.search(rf"\b{bench}\b", error)]
                self.failures[bench] = named[0] if named else reason

    def read_bench(self, bench, text):
        try:
            figures = simlog.bench_figures(text, self.folder / "spec" / bench / self.name)
        except simlog.FigureError as error:
            self.failures[bench] = str(error)
            return
        self.figures.update({f"{bench}.{name}": value for name, value in figures.items()})

    def bench_figures(self, bench):
        return {key: value for key, value in self.figures.items()
                if key.startswith(bench + ".")}


def row_benches():
    """Bench of every row, the locked ones and the project's own."""
    rows = [row for path in CONFIGS for row in tomllib.loads(path.read_text()).get("spec", [])]
    return {row["name"]: row["figure"].split(".")[0] for row in rows}


def not_met(crossings):
    """Rows with a limit that signoff did not find met."""
    return [(crossing.name, row, verdict, text)
            for crossing in crossings for row, (verdict, text) in crossing.rows.items()
            if not verdict.startswith(("met", "measured"))]


def short(text):
    if re.fullmatch(r"-?\d+", text):
        return text
    try:
        return f"{float(text):#.3g}".rstrip(".")
    except ValueError:
        return text


# ----------------------------------------------------------------------------
# Plain summary
# ----------------------------------------------------------------------------

def summary(crossings):
    benches_of_rows = row_benches()
    names = [crossing.name for crossing in crossings]
    width = max(14, *(len(name) for name in names)) + 2
    lines = ["Crossings on the schematic, no mismatch samples "
             "(signoff sim benches/crossings.toml)", ""]

    for bench in BENCHES:
        figures = sorted({key for crossing in crossings
                          for key in crossing.bench_figures(bench)})
        rows = sorted({row for crossing in crossings for row in crossing.rows
                       if benches_of_rows.get(row) == bench})
        lines.append(f"{bench:<28}" + "".join(f"{name:<{width}}" for name in names))
        for key in figures:
            cells = [crossing.figures.get(key, "-") for crossing in crossings]
            lines.append(f"  {key.split('.', 1)[1]:<26}"
                         + "".join(f"{cell:<{width}}" for cell in cells))
        for row in rows:
            cells = [crossing.rows.get(row, ("-", ""))[0].replace(" on the schematic", "")
                     for crossing in crossings]
            lines.append(f"  row {row:<22}" + "".join(f"{cell:<{width}}" for cell in cells))
        lines.append("")

    lines.append("Rows judged and not met")
    lines += [f"  {row} at {name}: {verdict}: {text}" for name, row, verdict, text
              in not_met(crossings)] or ["  none"]
    lines.append("")

    lines.append("Benches that printed no figures")
    for crossing in crossings:
        for bench, message in crossing.failures.items():
            lines.append(f"  {bench} at {crossing.name}: {message}")
    if not any(crossing.failures for crossing in crossings):
        lines.append("  none")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Tables of doc/crossings.rst
# ----------------------------------------------------------------------------

def figure_table(crossings, figures):
    header = ["Figure", "Unit"] + [crossing.name for crossing in crossings]
    body = [[about, unit] + [short(crossing.figures.get(key, "none"))
                                    for crossing in crossings]
            for key, about, unit in figures]
    return rst_table(header, body)


def mode_figure_list(crossings):
    """The mode benches' figures: the named ones, then any other printed at a crossing."""
    named = {key for key, _, _ in MODE_FIGURES}
    printed = sorted({key for crossing in crossings for bench in MODE_BENCHES
                      for key in crossing.bench_figures(bench)} - named)
    return MODE_FIGURES + [(key, key, "") for key in printed]


def generated_part(crossings):
    lines = [BEGIN, "",
             "The main figures of every crossing are given in the table below.", ""]
    lines += figure_table(crossings, MAIN_FIGURES)
    lines += ["", "The start-up bench gives the figures below for each supply ramp.", ""]
    lines += figure_table(crossings, STARTUP_FIGURES)
    lines += ["", "The rf bench gives the figures below in low gain, at the codes trimmed "
              "in high gain, and against high gain.", ""]
    lines += figure_table(crossings, GAIN_STEP_FIGURES)
    lines += ["", "The power-down and compression benches give the figures below.", ""]
    lines += figure_table(crossings, mode_figure_list(crossings))

    lines += ["", "The rows that signoff judged and did not find met are listed below.", ""]
    missed = [f"- {row} at {name}: {verdict}, {text}"
              for name, row, verdict, text in not_met(crossings)]
    lines += missed or ["- none"]

    lines += ["", "The benches that printed no figures are listed below.", ""]
    failed = [f"- {bench} at {crossing.name}: {message}"
              for crossing in crossings for bench, message in crossing.failures.items()]
    lines += failed or ["- none"]
    return lines + ["", END]


def write_rst(path, crossings):
    text = path.read_text()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    path.write_text(text[:start] + "\n".join(generated_part(crossings)) + text[stop:])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossings", nargs="+")
    parser.add_argument("--rst", type=Path)
    arguments = parser.parse_args()

    crossings = []
    for name in arguments.crossings:
        crossing = Crossing(name)
        crossing.read(LOGS / f"{name}.log")
        crossings.append(crossing)

    text = summary(crossings)
    LOGS.mkdir(parents=True, exist_ok=True)
    (LOGS / "summary.txt").write_text(text)
    print(text, end="")
    if arguments.rst:
        write_rst(arguments.rst, crossings)
    return 1 if any(crossing.failures for crossing in crossings) else 0


if __name__ == "__main__":
    sys.exit(main())
