#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py  1 dB compression and IIP3 at the trimmed codes
# ----------------------------------------------------------------------------

import contextlib
import json
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duet import measure, ngspice, trim  # noqa: E402
from duet.blocks import BAND_STATE, CENTRE  # noqa: E402
from duet.ngspice import Ngspice, SimulationError  # noqa: E402
from duet.testfloor import trim_part  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

STEP = 2e-12              # 4 ps moves the fall at -20 dBm by 0.06 dB
SETTLED_DB = 0.01         # fundamentals, from one window to the next
PRODUCT_SETTLED_DB = 0.2  # third-order products, 0.1 dB of intercept
MIN_CORE_MA, MAX_CORE_MA = 1.0, 20.0

# single tone at the band centre, ten cycles or more a window
REFERENCE_DBM = -40.0
SWEEP_START_DBM = -24.0
SWEEP_STEP_DB = 2.0
SWEEP_STOP_DBM = 0.0
TONE_CYCLES = {"low": 10, "high": 21}
TONE_SETTLE = 16e-9       # high band at -8 dBm: within 0.002 dB after 14 ns

# Two tones 20 MHz apart put the tones and both products on exact bins of
# a 50 ns window, as in the iip3 bench. The window is measured twice, 5 ns
# apart: once settled, every 50 ns window holds the same spectrum.
SPACING = 20e6
TWO_TONE_SHIFT = 5e-9
TWO_TONE_DBM = (-45.0, -40.0, -35.0)
TWO_TONE_SETTLE = 10e-9
SLOPE_LIMITS = (2.7, 3.3)


# ----------------------------------------------------------------------------
# Deck and transient runs
# ----------------------------------------------------------------------------

def write_tone_deck(path, header, netlist, band, sec, gs):
    """The LNA in its bench surroundings, driven by two sine sources in series."""
    Path(path).write_text(
        f"* duet linearity bench, {band} band\n" + ngspice.lna_in_surroundings(header, netlist) +
        f".param band={BAND_STATE[band]} sec={sec} gs={gs} en=1 gain=1\n"
        "Vtone1  src    tone2  dc 0 sin(0 0 1e9)\n"
        "Vtone2  tone2  0      dc 0 sin(0 0 1e9)\n"
        "Rin     src    rf_in  50\n"
        ".end\n")


class Transient:
    """Tone runs of one ngspice process, each read back on an exact grid."""

    def __init__(self, deck, workdir):
        self.workdir = Path(workdir)
        self.sim = Ngspice(deck, workdir)
        self.runs = 0
        supply, = self.sim.values("op", "let idd = -i(vsup)", 'echo "values $&idd"')
        if not MIN_CORE_MA < supply * 1e3 < MAX_CORE_MA:
            raise SimulationError(f"supply current {supply * 1e3:.3f} mA: the bias did not start")
        self.supply_ma = supply * 1e3
        self.sim.run("save rf_out rf_in", "set numdgt=12")

    def run(self, tones, window, shift, settle):
        """Windows of rf_out and rf_in, the last one and one shift earlier.

        tones is a list of (frequency, level in dBm). The grid step divides
        the window exactly, so that every tone stays on its bin.
        """
        samples = round(window / STEP)
        step = window / samples
        offset = round(shift / step)
        stop = math.ceil((settle + window + shift) / step) * step
        commands = []
        for number in (1, 2):
            frequency, level = tones[number - 1] if number <= len(tones) else (1e9, None)
            amplitude = 0 if level is None else measure.available_amplitude(level)
            commands.append(f"alter @vtone{number}[sin] = [ 0 {amplitude:.9g} {frequency:.9g} ]")

        self.runs += 1
        data = self.workdir / f"tone{self.runs}.txt"
        self.sim.run(*commands,
                     f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
                     "linearize v(rf_out) v(rf_in)",
                     f"wrdata {data} v(rf_out) v(rf_in)",
                     "destroy all")
        times, (out, pin) = measure.read_wrdata(data, 2, complex_values=False)
        data.unlink()
        if times[-1] < stop - step / 2 or len(times) < samples + offset + 1:
            raise SimulationError(f"transient ends at {times[-1]:.6g} s with {len(times)} "
                                  f"points, expected {stop:.6g} s")
        last = len(times) - 1
        earlier = slice(last - samples - offset, last - offset)
        later = slice(last - samples, last)
        return [(times[part], out[part], pin[part]) for part in (earlier, later)]

    def close(self):
        self.sim.close()


def settled(first, second, limit, what, failures):
    change = float(measure.db(second / first))
    if abs(change) > limit:
        failures.append(f"{what} moves {change:+.3f} dB between windows: not settled")
    return change


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def compression(transient, band, failures):
    centre = CENTRE[band]
    window = TONE_CYCLES[band] / centre
    points = []

    def point(level):
        windows = transient.run([(centre, level)], window, window, TONE_SETTLE)
        out = [measure.tone(t, wave, centre) for t, wave, _ in windows]
        t, _, wave = windows[1]
        pin = measure.tone(t, wave, centre)
        change = settled(out[0], out[1], SETTLED_DB, f"output at {level:g} dBm", failures)
        gain = float(measure.db(out[1] / measure.available_amplitude(level)))
        points.append({"level_dbm": level, "gain_db": gain, "pin_gain_db":
                       float(measure.db(out[1] / pin)), "settling_db": change})
        return gain

    reference = point(REFERENCE_DBM)
    level = SWEEP_START_DBM
    while level <= SWEEP_STOP_DBM:
        if reference - point(level) >= 1:
            break
        level += SWEEP_STEP_DB

    result = {"reference_dbm": REFERENCE_DBM, "gain_db": reference,
              "pin_gain_db": points[0]["pin_gain_db"], "points": points}
    sweep = points[1:]
    try:
        result["p1db_dbm"] = measure.compression_point(
            [p["level_dbm"] for p in sweep], [p["gain_db"] for p in sweep], reference)
    except measure.MeasureError as error:
        failures.append(f"compression: {error}")
    return result


# ----------------------------------------------------------------------------
# Third-order intercept
# ----------------------------------------------------------------------------

def intercept(transient, band, failures):
    centre = CENTRE[band]
    low, high = centre - SPACING / 2, centre + SPACING / 2
    products = {"low": 2 * low - high, "high": 2 * high - low}
    window = 1 / SPACING
    points = []

    for level in TWO_TONE_DBM:
        windows = transient.run([(low, level), (high, level)], window, TWO_TONE_SHIFT,
                                TWO_TONE_SETTLE)
        spectra = []
        for t, wave, _ in windows:
            spectra.append({"out_low": measure.tone(t, wave, low),
                            "out_high": measure.tone(t, wave, high),
                            "im3_low": measure.tone(t, wave, products["low"]),
                            "im3_high": measure.tone(t, wave, products["high"])})
        first, last = spectra
        for name, limit in (("out_low", SETTLED_DB), ("out_high", SETTLED_DB),
                            ("im3_low", PRODUCT_SETTLED_DB), ("im3_high", PRODUCT_SETTLED_DB)):
            settled(first[name], last[name], limit, f"{name} at {level:g} dBm", failures)

        # worse sideband
        side = "low" if last["im3_low"] / last["out_low"] > last["im3_high"] / last["out_high"] \
            else "high"
        points.append({
            "level_dbm": level, "side": side,
            "im3_low_dbc": float(measure.db(last["im3_low"] / last["out_low"])),
            "im3_high_dbc": float(measure.db(last["im3_high"] / last["out_high"])),
            "out_db": float(measure.db(last[f"out_{side}"])),
            "im3_db": float(measure.db(last[f"im3_{side}"])),
            "iip3_dbm": measure.input_intercept(level, last[f"out_{side}"],
                                                last[f"im3_{side}"])})

    levels = [p["level_dbm"] for p in points]
    result = {"tones_hz": [low, high], "products_hz": [products["low"], products["high"]],
              "points": points,
              "im3_slope": measure.slope(levels, [p["im3_db"] for p in points]),
              "fundamental_slope": measure.slope(levels, [p["out_db"] for p in points])}

    # Quoted from the lowest level, deepest in the third-order region, once
    # the slope over all levels shows that region.
    result["iip3_dbm"] = points[0]["iip3_dbm"]
    if not SLOPE_LIMITS[0] <= result["im3_slope"] <= SLOPE_LIMITS[1]:
        failures.append(f"intercept: IM3 slope {result['im3_slope']:.3f} dB/dB over "
                        f"{levels[0]:g} to {levels[-1]:g} dBm, outside "
                        f"{SLOPE_LIMITS[0]}-{SLOPE_LIMITS[1]}")
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    band = sys.argv[1] if len(sys.argv) == 2 else None
    if band not in CENTRE:
        raise SimulationError("usage: linearity.py low|high")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ngspice.write_spiceinit(workdir)
    started = time.monotonic()

    # production trim at the test floor's conditions, as in the rf bench
    bench, codes, _ = trim_part(header, netlist, workdir, "duet linearity bench")
    bench.sim.close()

    deck = workdir / "tones.sp"
    write_tone_deck(deck, header, netlist, band, codes.sec, codes.gs)
    record = {"band": band, "band_state": BAND_STATE[band], "centre_hz": CENTRE[band],
              "corner": os.environ.get("SIGNOFF_CORNER", ""), "netlist": netlist,
              "sec": codes.sec, "gs": codes.gs, "step_s": STEP,
              "settle_s": [TONE_SETTLE, TWO_TONE_SETTLE],
              "failures": []}
    failures = record["failures"]

    # each measurement in its own ngspice process
    for name, measurement in (("compression", compression), ("intercept", intercept)):
        transient = None
        try:
            transient = Transient(deck, workdir)
            record["supply_ma"] = transient.supply_ma
            record[name] = measurement(transient, band, failures)
        except (SimulationError, measure.MeasureError) as error:
            failures.append(f"{name}: {error}".strip())
        finally:
            if transient is not None:
                with contextlib.suppress(OSError):
                    transient.close()

    record["minutes"] = (time.monotonic() - started) / 60
    (workdir / "linearity.json").write_text(json.dumps(record, indent=1) + "\n")

    figures = {"trim_sec_code": codes.sec, "trim_gs_code": codes.gs,
               "supply_ma": record.get("supply_ma")}
    if "compression" in record:
        figures.update(gain_db=record["compression"]["gain_db"],
                       pin_gain_db=record["compression"]["pin_gain_db"],
                       p1db_dbm=record["compression"].get("p1db_dbm"))
    if "intercept" in record:
        figures.update(iip3_dbm=record["intercept"]["iip3_dbm"],
                       im3_slope=record["intercept"]["im3_slope"])
    figures["minutes"] = record["minutes"]
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"linearity bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
