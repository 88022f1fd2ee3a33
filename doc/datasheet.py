"""Writes doc/datasheet.md and its plots from the sign-off run and the make datasheet runs."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# the corners of the crossing configuration, whose runs the loop table reads too
CROSSING_CORNERS = ["sb_hot", "fw_cold", "fw_hot", "ss_cold_hv", "ff_hot_lv"]
DRAWN = ["bias_gen", "ripple_amp", "refbuf", "error_amp"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$")
MISSING = "not measured"


class DatasheetError(ValueError):
    pass


# sign-off values

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return self.where.split()[0]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(row)} columns, {len(VALUE_COLUMNS)} expected")
        try:
            value = float(row[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {row[2]!r} is not a number") from None
        if not math.isfinite(value) or not row[0] or not row[1].strip():
            raise DatasheetError(f"{path}:{number}: empty or non-finite entry")
        values.append(Value(row[0], row[1], value, row[3]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


@dataclass
class Summary:
    least: float
    least_where: str
    typical: float | None
    greatest: float
    greatest_where: str
    count: int


def summarize(pairs):
    """Least, median at tt, greatest of (value, where) pairs; None when there are none."""
    pairs = [(value, where) for value, where in pairs if value is not None]
    if not pairs:
        return None
    least = min(pairs, key=lambda pair: pair[0])
    greatest = max(pairs, key=lambda pair: pair[0])
    typical = [value for value, where in pairs if where.split()[0] == "tt"]
    return Summary(least[0], least[1], statistics.median(typical) if typical else None,
                   greatest[0], greatest[1], len(pairs))


def summarize_row(values, row):
    return summarize((value.value, value.where) for value in values if value.row == row)


# datasheet runs, read from each run's log because values.csv holds rows only

@dataclass
class Run:
    bench: str
    corner: str
    params: dict
    figures: dict
    folder: Path
    source: str

    @property
    def where(self):
        words = [self.corner] + [f"{name}={value}" for name, value in sorted(self.params.items())]
        return " ".join(words)


def corner_of(folder_name):
    found = [corner for corner in CORNERS + CROSSING_CORNERS
             if folder_name == corner or folder_name.startswith(corner + "_")]
    if not found:
        raise DatasheetError(f"{folder_name}: run folder names no known corner")
    return max(found, key=len)


def read_figures(log):
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_params(deck):
    """The parameters signoff set for this run: its .param lines of one name, the last of each."""
    params = {}
    for line in Path(deck).read_text(errors="replace").splitlines():
        match = PARAM_LINE.match(line.strip())
        if match and not match.group(1).startswith("signoff_"):
            params[match.group(1)] = match.group(2)
    return params


def netlist_source(cells):
    """Layout when every drawn block came from its extraction, schematic when none did."""
    if not Path(cells).is_file():
        return "unknown"
    text = Path(cells).read_text(errors="replace")
    extracted = {cell for cell in DRAWN if f"* {cell}, extracted" in text}
    if extracted == set(DRAWN):
        return "layout"
    if not extracted:
        return "schematic"
    return "extracted layout of " + ", ".join(sorted(extracted))


def read_runs(folder, bench):
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        return []
    runs = []
    for run in sorted(root.iterdir()):
        # a deck leaves run.sp and run.log, a command bench header.spice and command.log
        log = run / "run.log" if (run / "run.log").is_file() else run / "command.log"
        if not run.is_dir() or "_sample_" in run.name or not log.is_file():
            continue
        deck = run / "run.sp" if (run / "run.sp").is_file() else run / "header.spice"
        params = read_params(deck) if deck.is_file() else {}
        figures = read_figures(log)
        # a bench with a post step (the loop benches) prints its figures to post.log
        if (run / "post.log").is_file():
            for name, values in read_figures(run / "post.log").items():
                figures.setdefault(name, []).extend(values)
        runs.append(Run(bench, corner_of(run.name), params, figures, run, netlist_source(run / "cells.spice")))
    return runs


def matching(runs, **wanted):
    chosen = []
    for run in runs:
        if all(float(run.params.get(name, "nan")) == float(value) for name, value in wanted.items()):
            chosen.append(run)
    return chosen


def summarize_figure(runs, figure):
    """Summary over the runs and the corners whose runs printed no value for the figure."""
    pairs = []
    silent = []
    for run in runs:
        printed = run.figures.get(figure)
        if printed:
            pairs.append((printed[-1], run.where))
        else:
            silent.append(run.corner)
    return summarize(pairs), silent


# text

def number(value, digits=3):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def load_text(load):
    return f"{load * 1e6:.0f} uA" if load < 1e-3 else f"{load * 1e3:g} mA"


def corner_note(where):
    return where.split()[0]


def cells(summary, digits=3):
    if summary is None:
        return [MISSING, MISSING, MISSING]
    return [f"{number(summary.least, digits)} ({corner_note(summary.least_where)})",
            number(summary.typical, digits),
            f"{number(summary.greatest, digits)} ({corner_note(summary.greatest_where)})"]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"min {spec['min']}")
    if "max" in spec:
        parts.append(f"max {spec['max']}")
    return ", ".join(parts)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def read_specs(config):
    """Every [[spec]] of the configuration, those of its included files first, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    include = data.get("include", [])
    specs = {}
    for name in [include] if isinstance(include, str) else include:
        specs.update(read_specs(name))
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    return specs


# what the datasheet runs measure: label, folder, bench, figure, unit, conditions, parameters that pick the runs

FURTHER = [
    ("PSR at 10 kHz", "psr_high", "psr_curve", "psr_10khz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("PSR at 100 kHz", "psr_high", "psr_curve", "psr_100khz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("PSR at 500 kHz", "psr_high", "psr_curve", "psr_500khz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("PSR at 1 MHz", "psr_high", "psr_curve", "psr_1mhz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("PSR at 2 MHz", "psr_high", "psr_curve", "psr_2mhz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("PSR at 10 MHz", "psr_high", "psr_curve", "psr_10mhz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("PSR at 100 MHz", "psr_high", "psr_curve", "psr_100mhz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("Worst PSR, 10 kHz to 100 MHz", "psr_high", "psr_curve", "psr_worst_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V", {"iload": 5e-3}),
    ("PSR at 1 MHz, injection held quiet", "psr_quiet", "psr_quiet_curve", "psr_quiet_1mhz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V, tt and ss_hot only", {}),
    ("PSR at 10 MHz, injection held quiet", "psr_quiet", "psr_quiet_curve", "psr_quiet_10mhz_db", "dB", "5 mA, high range, 200 pF, VIN 1.2 V, tt and ss_hot only", {}),
    ("Load regulation, high range", "regulation", "load_regulation", "load_regulation_mv_per_ma", "mV/mA", "50 uA to 5 mA, 200 pF (negative: VOUT falls)", {"range_high": 1}),
    ("Load regulation, low range", "regulation", "load_regulation", "load_regulation_mv_per_ma", "mV/mA", "50 uA to 1 mA, 200 pF (negative: VOUT falls)", {"range_high": 0}),
    ("Line regulation", "transient", "line_regulation", "line_regulation_mv_per_v", "mV/V",
     "VIN ramped in 1 us from the corner's supply to the far end of 1.08 to 1.32 V (1.2 to 1.32 V at tt), 5 mA", {}),
    ("Line transient, first edge", "transient", "line_step", "line_away_peak_mv", "mV",
     "VIN stepped 0.12 V in 1 us from the corner's supply into the range (up at tt and ss, down at ff), 5 mA, "
     "200 pF, peak VOUT deviation", {}),
    ("Line transient, return edge", "transient", "line_step", "line_back_peak_mv", "mV",
     "VIN stepped back to the corner's supply in 1 us, peak VOUT deviation", {}),
    ("Load step up, undershoot", "transient", "load_step_edges", "step_up_undershoot_mv", "mV", "50 uA to 5 mA in 100 ns, 20 and 200 pF, high range", {}),
    ("Load step up, overshoot after the dip", "transient", "load_step_edges", "step_up_overshoot_mv", "mV", "50 uA to 5 mA in 100 ns, 20 and 200 pF, high range", {}),
    ("Load step down, overshoot", "transient", "load_step_edges", "step_down_overshoot_mv", "mV", "5 mA to 50 uA in 100 ns, 20 and 200 pF, high range", {}),
    ("Load step down, undershoot after the peak", "transient", "load_step_edges", "step_down_undershoot_mv", "mV", "5 mA to 50 uA in 100 ns, 20 and 200 pF, high range", {}),
    ("Start-up time, VIN ramp of 1 us", "startup", "startup_time", "startup_us", "us", "from the start of the VIN ramp until VOUT stays within 0.9 V +-2%, 5 mA, 200 pF", {"ramp": 1e-6}),
    ("Start-up time, VIN ramp of 10 us", "startup", "startup_time", "startup_us", "us", "as above", {"ramp": 1e-5}),
    ("VOUT peak at start-up, VIN ramp of 1 us", "startup", "startup_time", "vout_peak", "V", "5 mA, 200 pF", {"ramp": 1e-6}),
    ("VOUT peak at start-up, VIN ramp of 10 us", "startup", "startup_time", "vout_peak", "V", "5 mA, 200 pF", {"ramp": 1e-5}),
    ("Quiescent current, high range", "quiescent", "quiescent", "iq_ua", "uA", "50 uA load, 200 pF", {"range_high": 1}),
    ("Quiescent current, low range", "quiescent", "quiescent", "iq_ua", "uA", "50 uA load, 200 pF", {"range_high": 0}),
]

# start-up and the off state at each corner, from the sign-off runs: label, bench, figure, unit, conditions,
# parameters that pick the runs; each cell is the largest value at its corner
START_OFF = [
    ("VOUT peak at start-up, VIN ramp of 1 us", "startup_time", "vout_peak", "V",
     "top of each range, both ranges, 20 and 200 pF", {"ramp": 1e-6}),
    ("Start-up time, VIN ramp of 1 us", "startup_time", "startup_us", "us",
     "until VOUT stays within 0.9 V +-2%, as above", {"ramp": 1e-6}),
    ("VOUT peak at start-up, VIN ramp of 100 us", "startup_time", "vout_peak", "V", "5 mA, 20 and 200 pF",
     {"ramp": 1e-4}),
    ("VOUT peak at the enable", "startup", "vout_peak", "V", "IBIAS 20 us after VIN, 5 mA, 20 and 200 pF",
     {"ibias_delay": 2e-5}),
    ("VOUT in the off state", "off_state", "vout_off", "mV", "IBIAS at zero, no load but the divider, both ranges",
     {}),
    ("VIN current in the off state", "off_state", "iin_off_ua", "uA", "as above", {}),
]
# figures that a bench prints in volts and the table gives in millivolts
START_OFF_SCALE = {("off_state", "vout_off"): 1e3}

# the current limit at each corner, from the sign-off runs, in the form of START_OFF
LIMIT = [
    ("Output current in a 1 ohm short, high range", "short", "short_ma", "mA",
     "20 us into the short from 5 mA, 20 and 200 pF", {"range_high": 1}),
    ("Output current in a 1 ohm short, low range", "short", "short_ma", "mA",
     "20 us into the short from 1 mA, 20 and 200 pF", {"range_high": 0}),
    ("VIN current 1 us into the short against 20 us", "short", "short_settle_pct", "%",
     "both ranges, 20 and 200 pF", {}),
    ("VOUT peak after a released short", "release", "release_peak", "V",
     "10 us short released into full load or 50 uA, both ranges, 20 and 200 pF", {}),
]
LIMIT_CURVE_CORNERS = ["tt", "ss_cold", "ff_hot"]

# model estimates of the output noise, from .noise of the whole regulator
NOISE = [
    ("Output noise density at 1 kHz", "noise_1khz_nv", "nV/rtHz"),
    ("Output noise density at 100 kHz", "noise_100khz_nv", "nV/rtHz"),
    ("Output noise, 10 Hz to 10 MHz", "noise_10hz_10mhz_uv", "uV rms"),
]

# the VOUT error from the leaves' mismatch: the model's estimate beside the spread of the sign-off samples
OFFSET_LABEL = "VOUT error from mismatch, sigma"
SPREAD_LABEL = "VOUT spread of the mismatch samples, sigma"
OFFSET_LEAVES = ["error_amp", "refbuf", "ripple_amp", "divider", "bias_gen", "pass_device"]

# loop margin by load, range and load capacitance, before and after the range-switched compensation
LOOP_TEXT = [
    "Two paths run from VOUT back to GATE. The divider and the input pair give beta gm1, about 80 uS, and Cc into "
    "the fold node gives s Cc through the output cascode. Above the zero beta gm1 / Cc the Cc path carries the loop and "
    "the phase recovers from the two integrators at GATE and VOUT, so the margin at light load is set by how far the "
    "Cc path's crossover, near gm_pass Cc / (C_L C_GATE), lies above that zero. It is least at 50 uA into 200 pF, "
    "where gm_pass is smallest, and in the high range, where five segments load GATE. At 1 to 5 mA into 20 pF the "
    "loop crosses near 100 to 150 MHz, where GATE looks like the damping resistor, and that resistor against the pass "
    "device's gate sets the last pole. At 200 uA to 1 mA into 200 pF the crossover lies at 5 to 20 MHz, where the "
    "damping zero (the resistor against 1.8 pF) gives the lead.",
    "With one Cc of 5.8 pF and one damping resistor of 3.9 kOhm the worst margin was 46.4 deg (high range, 50 uA, "
    "200 pF, ff_cold). A larger Cc or a smaller resistor mended the high range and cost the low range its margin at "
    "200 uA to 1 mA, so both now switch with the range. The high range has 8.0 pF and 2.4 kOhm, the low range 5.8 pF "
    "and 4.8 kOhm. The larger Cc lowers VOUT/VBUF by about 0.7 dB more than the native path, so the tracking "
    "capacitor of the ripple amplifier grew from 0.31 to 0.41 pF to keep the cancellation centred.",
    "The high range now trades its two ends against each other through the damping resistor. A smaller one raises "
    "the margin at the crossing near 150 MHz at 2 mA into 20 pF (50.4 deg at ss_cold_hv) and lowers the lead that "
    "the damping zero gives at 1 mA into 200 pF (51.2 deg at ff_hot), so 2.4 kOhm sits where the two meet.",
]

LOOP_SOURCE = ("Loop bench, worst over the probes at FB and GATE and over the five locked corners and the five corners "
               "of the crossing configuration, on the extracted core, corner in parentheses. Before: `signoff sim` "
               "runs at d754753. After: the CI run of 5e15992. Now: the loop runs of the sign-off and crossing "
               "folders that this datasheet reads.")

LOOP_LOAD = ("The loop bench loads VOUT with a resistor of 0.9 V over the load current, so every margin here is for a "
             "resistive load. A constant-current load adds no conductance at VOUT and leaves less margin. The loss is "
             "largest with slow transistors at 0 C and VIN 1.32 V at 2 to 5 mA into 20 pF, where the margin comes "
             "close to the specification's 45 deg and misses our own 50 deg.")

# load resistor of the loop bench's probe files at each load of LOOP_ROWS, and the load capacitances
LOOP_RESISTORS = {"50 uA": 18000, "200 uA": 4500, "1 mA": 900, "2 mA": 450, "5 mA": 180}
LOOP_CLOADS = {"20 pF": 2e-11, "200 pF": 2e-10}
LOOP_ROWS = [
    ["high", "50 uA", "20 pF", "65.3 (ff_hot)", "55.1 (ff_hot)"],
    ["high", "200 uA", "20 pF", "62.3 (ss_cold)", "55.8 (ss_cold)"],
    ["high", "1 mA", "20 pF", "50.9 (ss_cold_hv)", "51.0 (ss_cold)"],
    ["high", "2 mA", "20 pF", "49.2 (ss_cold_hv)", "50.4 (ss_cold_hv)"],
    ["high", "5 mA", "20 pF", "53.9 (ss_cold_hv)", "55.7 (ss_cold_hv)"],
    ["high", "50 uA", "200 pF", "46.4 (ff_cold)", "52.2 (ff_cold)"],
    ["high", "200 uA", "200 pF", "57.9 (ff_hot)", "52.0 (ff_hot)"],
    ["high", "1 mA", "200 pF", "62.8 (ff_hot)", "51.2 (ff_hot)"],
    ["high", "2 mA", "200 pF", "65.6 (ff_hot)", "54.1 (ff_hot)"],
    ["high", "5 mA", "200 pF", "68.8 (ss_cold_hv)", "60.9 (ff_hot)"],
    ["low", "50 uA", "20 pF", "53.7 (ff_hot)", "57.5 (ff_hot)"],
    ["low", "200 uA", "20 pF", "61.0 (ff_hot)", "66.0 (ff_hot)"],
    ["low", "1 mA", "20 pF", "76.4 (ss_cold_hv)", "71.2 (ss_cold_hv)"],
    ["low", "50 uA", "200 pF", "51.1 (ff_hot)", "52.0 (ff_hot)"],
    ["low", "200 uA", "200 pF", "52.9 (ff_hot)", "54.9 (ff_hot)"],
    ["low", "1 mA", "200 pF", "54.3 (ff_hot)", "57.7 (ff_hot)"],
]

LOADS_HIGH = [5e-5, 2e-4, 5e-4, 1e-3, 2e-3, 5e-3]
LOADS_LOW = [5e-5, 2e-4, 5e-4, 1e-3]

# PSR at 1 MHz over load in each range: range, loads, folder of the adaptive runs (psr_curve), folder of the runs
# with the buffer tail at its floor alone (psr_floor, the ISENSE port pair fed 100 uA, a bench only)
PSR_LOAD = [
    ("high", LOADS_HIGH, "psr_high", "psr_floor_high"),
    ("low", LOADS_LOW, "psr_low", "psr_floor_low"),
]
PSR_KINDS = [("adaptive", "psr_curve"), ("floor", "psr_floor")]
KIND_WORDS = {"adaptive": "adaptive bias", "floor": "floor alone"}

# PSR against frequency: label, folder, load, colour
FREQUENCY_CASES = [
    ("50 uA, high range", "psr_high", 5e-5, "tab:green"),
    ("1 mA, low range", "psr_low", 1e-3, "tab:orange"),
    ("5 mA, high range", "psr_high", 5e-3, "tab:blue"),
]

INTRO = """\
rapsrc is a capless PMOS low-dropout regulator on IHP SG13G2. It makes 0.9 V from a noisy 1.08 to 1.32 V rail for a \
clock generator that sits beside a digital fabric, and carries 50 uA to 1 mA (low range) or 50 uA to 5 mA (high range) \
into 20 to 200 pF. Its supply rejection at 1 MHz comes from supply ripple cancellation: a ripple amplifier senses VIN \
against a replica VSG (VBR) and injects a differentiated, inverted copy of the ripple into the reference buffer, so \
VBUF pre-drives the error amplifier against the ripple and the pass device's VSG stays put. The reference (0.30 V) and \
the bias current (5 uA) come from outside the block.

The design has no clocked logic, so there is no SystemVerilog, no OpenROAD flow and no logic fault."""

PINS = [
    ("VIN", "1.08 to 1.32 V", "input rail, carries the fabric's ripple"),
    ("VSS", "0 V", "ground"),
    ("VOUT", "0.9 V", "output, 50 uA to 5 mA, 20 to 200 pF off-block"),
    ("VREF", "0.30 V", "reference, drives a MOS gate only"),
    ("IBIAS", "5 uA", "bias current into an NMOS diode. The rows are shown at 5 uA, and with IBIAS 20% low the PSR "
                      "at DC row fails at ff_hot"),
    ("RANGE_HIGH", "VSS or VIN", "0 selects 50 uA to 1 mA, 1 selects 50 uA to 5 mA"),
]

CONDITIONS = [
    ("VIN", "1.08", "1.2", "1.32", "V"),
    ("Load current, low range", "0.05", "", "1", "mA"),
    ("Load current, high range", "0.05", "", "5", "mA"),
    ("Load capacitance", "20", "", "200", "pF"),
    ("Junction temperature", "0", "27", "105", "C"),
]

SOURCE_WORDS = {
    "layout": "extracted layout",
    "schematic": "schematic",
    "unknown": "not recorded",
}


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def source_of(runs):
    found = {run.source for run in runs}
    if not found:
        return SOURCE_WORDS["unknown"]
    return " and ".join(SOURCE_WORDS.get(source, source) for source in sorted(found))


def describe_signoff(folders):
    words = []
    for folder in folders:
        if (Path(folder) / "report.json").is_file():
            words.append(f"the sign-off run `signoff run signoff/rapsrc.toml` in {relative(folder)}")
        else:
            benches = sorted(path.name for path in (Path(folder) / "spec").iterdir() if path.is_dir()) \
                if (Path(folder) / "spec").is_dir() else []
            words.append(f"`signoff sim` of {', '.join(benches) or 'no bench'} at the five corners without "
                         f"mismatch samples in {relative(folder)}")
    return " and ".join(words)


@dataclass
class Sources:
    signoff: list
    datasheet: Path
    core: Path
    crossings: Path
    config: Path = Path("signoff/rapsrc.toml")
    # which run made build/signoff, in words, for example "the CI run of commit abc1234 on 2026-12-24"
    run: str = ""


def spec_rows(sources, values):
    specs = read_specs(sources.config)
    rows = []
    for name, spec in specs.items():
        bench = spec["figure"].split(".")[0]
        summary = summarize_row(values, name)
        runs = [run for folder in sources.signoff for run in read_runs(folder, bench)]
        if summary is None:
            if spec.get("samples"):
                entry = ["not in this run (no mismatch samples)"] + ["-"] * 2
                source = source_of(runs)
            else:
                entry = [MISSING] * 3
                source = source_of(runs)
        else:
            entry = cells(summary)
            source = source_of(runs)
        if bench == "model":
            source = "model, on " + source
        rows.append((name, spec, summary, [spec.get("about", name)] + entry
                     + [spec.get("unit", ""), limit_text(spec), source, f"`{bench}`"]))
    return rows


def thin_margins(rows):
    """A sentence for each row whose worst corner uses more than four fifths of the room from typical to limit."""
    sentences = []
    for name, spec, summary, _ in rows:
        if summary is None or summary.typical is None or spec.get("stretch"):
            continue
        sides = []
        if "min" in spec:
            sides.append((spec["min"], summary.least, summary.least_where))
        if "max" in spec:
            sides.append((spec["max"], summary.greatest, summary.greatest_where))
        for limit, worst, where in sides:
            room = abs(summary.typical - limit)
            if room and abs(worst - limit) < 0.2 * room:
                unit = spec.get("unit", "")
                sentences.append(f"{spec.get('about', name)} is thin: {number(worst, 4)} {unit} at {where}, "
                                 f"{number(abs(worst - limit), 2)} {unit} from the limit of {limit} {unit}, "
                                 f"while the typical value is {number(summary.typical, 4)} {unit}.")
    return sentences


def sample_spread(values, row, cload):
    """Standard deviation (mV) of a sampled row's values at each corner, for one load capacitance."""
    groups = {}
    for value in values:
        if value.row != row or f"cload={cload}" not in value.where.split() or " sample " not in value.where:
            continue
        groups.setdefault(value.where.split(" sample ")[0], []).append(value.value)
    pairs = [(1e3 * statistics.stdev(found), where) for where, found in groups.items() if len(found) > 1]
    counts = sorted({len(found) for found in groups.values()})
    return summarize(pairs), counts


def further_rows(sources, values=()):
    rows = []
    found = {}
    for label, folder, bench, figure, unit, conditions, wanted in FURTHER:
        runs = matching(read_runs(sources.datasheet / folder, bench), **wanted)
        summary, silent = summarize_figure(runs, figure)
        found[label] = summary
        entry = cells(summary)
        if summary is None:
            entry = [MISSING + (f" (no run in {relative(sources.datasheet / folder)})" if not runs else "")] + ["-"] * 2
        elif silent:
            entry[2] += f", {MISSING} at {', '.join(silent)}"
        rows.append([label, conditions] + entry + [unit, source_of(runs), f"`{bench}`"])
    # the model bench runs in the sign-off, so its noise estimate is read from those runs
    model_runs = [run for folder in sources.signoff for run in matching(read_runs(folder, "model"), cload=2e-10)]
    for label, figure, unit in NOISE:
        summary, silent = summarize_figure(model_runs, figure)
        found[label] = summary
        entry = cells(summary)
        if summary is None:
            entry = [MISSING + (" (no model run)" if not model_runs else "")] + ["-"] * 2
        elif silent:
            entry[2] += f", {MISSING} at {', '.join(silent)}"
        rows.append([label, "5 mA, high range, VIN 1.2 V, 200 pF", *entry, unit,
                     "model estimate, on " + source_of(model_runs), "`model`"])

    summary, silent = summarize_figure(model_runs, "offset_sigma_mv")
    found[OFFSET_LABEL] = summary
    entry = cells(summary, 2)
    if summary is None:
        entry = [MISSING + (" (no model run)" if not model_runs else "")] + ["-"] * 2
    elif silent:
        entry[2] += f", {MISSING} at {', '.join(silent)}"
    rows.append([OFFSET_LABEL, "VIN 1.08 V, 5 mA, high range, 200 pF", *entry, "mV",
                 "model estimate, on " + source_of(model_runs), "`model`"])

    spread, counts = sample_spread(values, "vout_mismatch", 2e-10)
    found[SPREAD_LABEL] = spread
    entry = cells(spread, 2) if spread is not None else [MISSING + " (no mismatch samples)"] + ["-"] * 2
    samples = " or ".join(str(count) for count in counts) or "no"
    rows.append([SPREAD_LABEL, f"as above, {samples} samples", *entry, "mV",
                 "sign-off samples, on " + source_of([run for folder in sources.signoff
                                                      for run in read_runs(folder, "regulation")]),
                 "`regulation`"])
    return rows, found


def load_table(sources):
    high = read_runs(sources.datasheet / "psr_high", "psr_curve")
    low = read_runs(sources.datasheet / "psr_low", "psr_curve")
    rows = []
    for load in LOADS_HIGH:
        line = [load_text(load)]
        for runs, loads in ((high, LOADS_HIGH), (low, LOADS_LOW)):
            if load not in loads:
                line += ["outside the range"] + ["-"] * 2
                continue
            summary, _ = summarize_figure(matching(runs, iload=load), "psr_1mhz_db")
            line += cells(summary)
        rows.append(line)
    return rows, source_of(high + low)


def worst_over_load(runs, loads, figure="psr_1mhz_db"):
    """(load, summary over the runs at that load) for each load; the summary is None where no run printed the figure."""
    return [(load, summarize_figure(matching(runs, iload=load), figure)[0]) for load in loads]


def read_psr_load(sources):
    """{(range, kind): [(load, summary)]} for the adaptive bias and the floor alone, with the runs read."""
    found = {}
    runs = []
    for name, loads, adaptive, floor in PSR_LOAD:
        for (kind, bench), folder in zip(PSR_KINDS, (adaptive, floor)):
            chosen = read_runs(sources.datasheet / folder, bench)
            runs += chosen
            found[(name, kind)] = worst_over_load(chosen, loads)
    return found, runs


def worst_cell(summary):
    if summary is None:
        return MISSING
    return f"{number(summary.greatest)} ({corner_note(summary.greatest_where)})"


def psr_load_rows(found):
    """One row a load: worst over the corners, adaptive and floor alone, in each range."""
    rows = []
    for load in sorted({load for points in found.values() for load, _ in points}):
        line = [load_text(load)]
        for name, _, _, _ in PSR_LOAD:
            for kind, _ in PSR_KINDS:
                summary = dict(found.get((name, kind), [])).get(load, "outside")
                line.append("outside the range" if summary == "outside" else worst_cell(summary))
        rows.append(line)
    return rows


def psr_load_sentences(found, limit=-30):
    """Where the adaptive bias gains most on the floor alone in each range, each load above the limit, the worst point."""
    sentences = []
    for name, loads, _, _ in PSR_LOAD:
        adaptive = dict(found.get((name, "adaptive"), []))
        floor = dict(found.get((name, "floor"), []))
        gains = [(floor[load].greatest - adaptive[load].greatest, load) for load in loads
                 if adaptive.get(load) is not None and floor.get(load) is not None]
        if gains:
            gain, load = max(gains)
            least, least_load = min(gains)
            if least < 0:
                end = f"the floor alone is {number(-least, 2)} dB better at {load_text(least_load)}"
            else:
                end = f"it gains least at {load_text(least_load)} ({number(least, 2)} dB)"
            sentences.append(f"In the {name} range the adaptive bias gains most on the floor alone at "
                             f"{load_text(load)} ({number(gain, 2)} dB, worst corner against worst corner), and {end}.")
        above = [f"{load_text(load)} ({number(summary.greatest)} dB at {corner_note(summary.greatest_where)})"
                 for load in loads if (summary := adaptive.get(load)) is not None and summary.greatest > limit]
        if above:
            sentences.append(f"With the adaptive bias, PSR at 1 MHz is above {limit} dB in the {name} range at "
                             + ", ".join(above) + ".")
    worst = [(summary.greatest, name, load, summary.greatest_where) for name, _, _, _ in PSR_LOAD
             for load, summary in found.get((name, "adaptive"), []) if summary is not None]
    if worst:
        value, name, load, where = max(worst)
        side = "inside" if value <= limit else "outside"
        sentences.append(f"The worst point with the adaptive bias is {number(value)} dB, at {load_text(load)} in the "
                         f"{name} range at {corner_note(where)}, {number(abs(value - limit), 2)} dB {side} the "
                         f"{limit} dB of our own rows.")
    return sentences


def core_areas(sources):
    report = Path(sources.core) / "report.json"
    if not report.is_file():
        return None
    figures = json.loads(report.read_text()).get("figures", {})
    return {cell: figures.get(f"{cell}.area_um2") for cell in DRAWN}


def crossing_rows(sources):
    path = Path(sources.crossings) / "spec" / "values.csv"
    if not path.is_file():
        return None
    values = read_values(path)
    specs = read_specs("signoff/crossings.toml")
    rows = []
    for name in dict.fromkeys(value.row for value in values):
        summary = summarize_row(values, name)
        spec = specs.get(name, {})
        rows.append([spec.get("about", name)] + cells(summary)[::2] + [spec.get("unit", ""), limit_text(spec)])
    return rows


def load_weak_points(sources):
    """Sentences on the load sweep: every load and range above -30 dB at 1 MHz, and the worst rejection at 10 kHz."""
    sentences = []
    runs = []
    short = []
    for folder, name, loads in (("psr_high", "high", LOADS_HIGH), ("psr_low", "low", LOADS_LOW)):
        found = read_runs(sources.datasheet / folder, "psr_curve")
        runs += found
        for load in loads:
            for run in matching(found, iload=load):
                value = (run.figures.get("psr_1mhz_db") or [None])[-1]
                if value is not None and value > -30:
                    short.append(f"{load_text(load)} in the {name} range at {run.corner} ({number(value)} dB)")
    if short:
        sentences.append("The -30 dB row of the specification is stated at 5 mA in the high range. At other loads "
                         "PSR at 1 MHz is poor in these cases: " + ", ".join(short) + ".")
    low = [(run.figures["psr_10khz_db"][-1], run) for run in runs if run.figures.get("psr_10khz_db")]
    if low:
        value, run = max(low, key=lambda pair: pair[0])
        if value > -50:
            range_name = "high" if float(run.params.get("range_high", 1)) > 0.5 else "low"
            sentences.append(f"Rejection at low frequency is poor there too: the weakest PSR at 10 kHz is "
                             f"{number(value)} dB, at {run.corner} with {load_text(float(run.params['iload']))} "
                             f"in the {range_name} range, against the -50 dB that the specification asks at DC at 5 mA.")
    return sentences


def weak_points(further, quiet_note, specs):
    sentences = []
    release = further.get("Load step down, overshoot")
    catch = further.get("Load step up, undershoot")
    if release is not None and catch is not None and release.greatest > catch.greatest:
        sentences.append(f"The release edge of the load step is worse than its rising edge: VOUT overshoots by "
                         f"{number(release.greatest)} mV at {corner_note(release.greatest_where)} when 5 mA falls to "
                         f"50 uA, against an undershoot of {number(catch.greatest)} mV when 50 uA rises to 5 mA. "
                         "The specification sets no limit on the overshoot.")
    iq = further.get("Quiescent current, high range")
    limit = specs.get("iq_high_range", {}).get("max")
    if iq is not None and limit is not None and iq.greatest > 0.9 * limit:
        side = "above" if iq.greatest > limit else "close to"
        sentences.append(f"Quiescent current in the high range rises to {number(iq.greatest)} uA at "
                         f"{corner_note(iq.greatest_where)}, {side} the {limit} uA that the specification "
                         "allows at tt only.")
    tenth = further.get("PSR at 10 MHz")
    if tenth is not None and tenth.greatest > -20:
        sentences.append(f"Rejection above a few MHz is poor: PSR at 10 MHz is {number(tenth.typical)} dB at tt and "
                         f"{number(tenth.greatest)} dB at {corner_note(tenth.greatest_where)}, and the worst point "
                         f"between 10 kHz and 100 MHz reaches {number(further['Worst PSR, 10 kHz to 100 MHz'].greatest)} dB. "
                         "The specification states rejection at 1 MHz and at DC only." + quiet_note)
    one, two = further.get("PSR at 1 MHz"), further.get("PSR at 2 MHz")
    if one is not None and two is not None and one.typical is not None and two.typical - one.typical > 10:
        sentences.append(f"At tt the cancellation makes a narrow notch at 1 MHz: PSR is {number(one.typical)} dB there "
                         f"but {number(two.typical)} dB at 2 MHz (worst {number(two.greatest)} dB at "
                         f"{corner_note(two.greatest_where)}), so the headline figure holds for ripple near 1 MHz "
                         "and not for a band around it.")
    hundred = further.get("PSR at 100 kHz")
    one = further.get("PSR at 1 MHz")
    if hundred is not None and one is not None and hundred.greatest > one.greatest:
        sentences.append(f"PSR at 100 kHz ({number(hundred.greatest)} dB at {corner_note(hundred.greatest_where)}) is "
                         f"worse than at 1 MHz ({number(one.greatest)} dB at {corner_note(one.greatest_where)}).")
    for ramp in ("1 us", "10 us"):
        peak = further.get(f"VOUT peak at start-up, VIN ramp of {ramp}")
        if peak is not None and peak.greatest > 0.918:
            sentences.append(f"With a VIN ramp of {ramp}, VOUT overshoots at start-up to {number(peak.greatest, 4)} V "
                             f"at {corner_note(peak.greatest_where)} before it settles.")
    noise = further.get("Output noise, 10 Hz to 10 MHz")
    spot = further.get("Output noise density at 1 kHz")
    if noise is None:
        sentences.append("Output noise is not given, because the model bench printed no noise figure in this run.")
    elif spot is not None:
        sentences.append(f"The output noise is high for a clock supply: {number(spot.typical)} nV/rtHz at 1 kHz at tt, "
                         f"mostly flicker noise, and {number(noise.greatest)} uV rms from 10 Hz to 10 MHz at "
                         f"{corner_note(noise.greatest_where)}. It is a model estimate from .noise with the testbench's "
                         "own VREF and IBIAS sources in place, and it is not yet split by block.")
    return sentences


def offset_sentences(sources, further, specs):
    """The model's offset estimate beside the sampled spread, at the corner of the mismatch rows."""
    model, spread = further.get(OFFSET_LABEL), further.get(SPREAD_LABEL)
    runs = [run for folder in sources.signoff for run in matching(read_runs(folder, "model"), cload=2e-10)
            if run.corner == "ss_cold" and run.figures.get("offset_sigma_mv")]
    row = specs.get("vout_mismatch_3sigma", {})
    if model is None or spread is None or not runs or "min" not in row or "max" not in row:
        return []
    run = runs[0]
    sigma = run.figures["offset_sigma_mv"][-1]
    leaves = [(run.figures[f"offset_{leaf}_mv"][-1], leaf) for leaf in OFFSET_LEAVES
              if run.figures.get(f"offset_{leaf}_mv")]
    leaves.sort(reverse=True)
    shares = ", ".join(f"{leaf} {number(value, 2)} mV" for value, leaf in leaves[:4])
    sampled = spread.greatest
    room = 1e3 * min(0.9 - row["min"], row["max"] - 0.9)
    return [f"VOUT accuracy rests on matching, with no trim. At ss_cold, VIN 1.08 V and 5 mA, the model estimates "
            f"{number(sigma, 2)} mV of VOUT error (one sigma) from the mismatch of the leaves ({shares}), and the "
            f"mismatch samples of the sign-off run spread by {number(sampled, 2)} mV. Three sigma is "
            f"{number(3 * sigma, 3)} mV in the model and {number(3 * sampled, 3)} mV in the samples, against "
            f"{number(room, 3)} mV from 0.9 V to the nearer limit of the mean plus and minus three sigma row."]


def start_off_rows(sources, figures=START_OFF):
    """One row a figure of START_OFF (or LIMIT): its conditions and the largest value at each of the five corners."""
    rows = []
    for label, bench, figure, unit, conditions, wanted in figures:
        runs = matching([run for folder in sources.signoff for run in read_runs(folder, bench)], **wanted)
        scale = START_OFF_SCALE.get((bench, figure), 1)
        row = [label, conditions]
        for corner in CORNERS:
            summary, _ = summarize_figure([run for run in runs if run.corner == corner], figure)
            row.append(MISSING if summary is None else number(summary.greatest * scale))
        rows.append(row + [unit, f"`{bench}`"])
    return rows


# plots

def read_columns(path):
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such curve file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: unparsed line") from None
    if data.ndim != 2 or len(data) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return {name: data[:, k] for k, name in enumerate(lines[0])}


def first_run(runs, corner, curve):
    for run in runs:
        if run.corner == corner and (run.folder / curve).is_file():
            return run
    raise DatasheetError(f"no {curve} at {corner}")


def small_figure(plt, height=2.6):
    figure, axes = plt.subplots(figsize=(5.2, height), dpi=90)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    import matplotlib.pyplot as plt

    plt.close(figure)


def plot_psr(sources, out, plt):
    on = matching(read_runs(sources.datasheet / "psr_high", "psr_curve"), iload=5e-3)
    quiet = read_runs(sources.datasheet / "psr_quiet", "psr_quiet_curve")
    figure, axes = small_figure(plt, 3.0)
    for corner, colour in (("tt", "tab:blue"), ("ss_hot", "tab:red")):
        curve = read_columns(first_run(on, corner, "psr_curve.txt").folder / "psr_curve.txt")
        axes.semilogx(curve["frequency"], curve["psr_db"], color=colour, label=f"{corner}, injection on")
        curve = read_columns(first_run(quiet, corner, "psr_quiet_curve.txt").folder / "psr_quiet_curve.txt")
        axes.semilogx(curve["frequency"], curve["psr_db"], color=colour, linestyle="--", label=f"{corner}, held quiet")
    axes.plot([0.7e6, 1.4e6], [-30, -30], color="black", linewidth=2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSR (dB)")
    axes.legend(fontsize=7)
    save(figure, out / "psr.png")


def plot_psr_load(found, out, plt):
    """PSR at 1 MHz against load in both ranges, adaptive (solid) and floor alone (dashed), worst corner and tt thin."""
    figure, axes = small_figure(plt, 3.0)
    for (name, _, _, _), colour in zip(PSR_LOAD, ("tab:blue", "tab:orange")):
        for (kind, bench), style in zip(PSR_KINDS, ("-", "--")):
            points = [(load, summary) for load, summary in found[(name, kind)] if summary is not None]
            if not points:
                raise DatasheetError(f"no {bench} run printed psr_1mhz_db in the {name} range")
            axes.semilogx([load * 1e3 for load, _ in points], [summary.greatest for _, summary in points],
                          color=colour, linestyle=style, marker="o", markersize=3,
                          label=f"{name} range, {KIND_WORDS[kind]}")
            typical = [(load, summary.typical) for load, summary in points if summary.typical is not None]
            axes.semilogx([load * 1e3 for load, _ in typical], [value for _, value in typical],
                          color=colour, linestyle=style, linewidth=0.6)
    axes.axhline(-30, color="black", linewidth=1.2)
    ticks = sorted({load * 1e3 for _, loads, _, _ in PSR_LOAD for load in loads})
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.minorticks_off()
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.45 * (top - bottom))
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("PSR at 1 MHz (dB)")
    counts = {summary.count for points in found.values() for _, summary in points if summary is not None}
    corners = "the five corners" if counts == {len(CORNERS)} else "the corners run"
    axes.set_title(f"worst of {corners} at each load; thin: tt", fontsize=8)
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    save(figure, out / "psr_load.png")


def envelope(curves):
    """Frequency and the worst (greatest) PSR at each frequency over curves taken on one frequency grid."""
    if not curves:
        raise DatasheetError("no curve to take the worst of")
    frequency = curves[0]["frequency"]
    for curve in curves[1:]:
        if len(curve["frequency"]) != len(frequency) or any(
                abs(a - b) > 1e-6 * abs(a) for a, b in zip(curve["frequency"], frequency)):
            raise DatasheetError("the curves are not on one frequency grid")
    return frequency, [max(values) for values in zip(*(curve["psr_db"] for curve in curves))]


def plot_psr_frequency(sources, out, plt):
    """PSR against frequency at 50 uA and 5 mA in the high range and 1 mA in the low range, worst corner and tt thin."""
    figure, axes = small_figure(plt, 3.0)
    for label, folder, load, colour in FREQUENCY_CASES:
        runs = [run for run in matching(read_runs(sources.datasheet / folder, "psr_curve"), iload=load)
                if (run.folder / "psr_curve.txt").is_file()]
        if not runs:
            raise DatasheetError(f"no psr_curve.txt at {load_text(load)} in {relative(sources.datasheet / folder)}")
        curves = {run.corner: read_columns(run.folder / "psr_curve.txt") for run in runs}
        frequency, worst = envelope(list(curves.values()))
        axes.semilogx(frequency, worst, color=colour, label=label if len(curves) == len(CORNERS)
                      else f"{label}, {len(curves)} corners only")
        if "tt" in curves:
            axes.semilogx(curves["tt"]["frequency"], curves["tt"]["psr_db"], color=colour, linewidth=0.6)
    axes.plot([0.7e6, 1.4e6], [-30, -30], color="black", linewidth=2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSR (dB)")
    axes.set_title("adaptive bias, worst of the five corners at each frequency; thin: tt", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, out / "psr_frequency.png")


def loop_now(sources):
    """LOOP_ROWS with the margin of the present circuit, from the loop runs in the sign-off folders."""
    folders = list(sources.signoff) + [Path(sources.crossings)]
    runs = [run for folder in folders for run in read_runs(folder, "loop")]
    if not runs:
        raise DatasheetError("no loop run in " + ", ".join(relative(folder) for folder in folders))
    rows = []
    for line in LOOP_ROWS:
        range_name, load, cload = line[:3]
        chosen = matching(runs, cload=LOOP_CLOADS[cload], range_high=1 if range_name == "high" else 0)
        margins = [(value, run.corner) for run in chosen for probe in ("fb", "gate")
                   for value in run.figures.get(f"pm_{probe}_{LOOP_RESISTORS[load]}_deg", [])]
        if margins:
            margin, corner = min(margins)
            rows.append(line + [f"{number(margin)} ({corner})"])
        else:
            rows.append(line + [MISSING])
    return rows


def plot_loop(sources, out, plt):
    import numpy as np

    from measure import loop

    runs = matching(read_runs(sources.datasheet / "loop", "loop"), cload=2e-10, range_high=1)
    run = first_run(runs, "ff_cold", "loop_gate_180.txt")
    worst = None
    for path in sorted(run.folder.glob("loop_gate_*.txt")):
        frequency, probe = loop.read_probe(path)
        gain = loop.tian_loop_gain(probe["v1"], probe["i1"], probe["v2"], probe["i2"])
        margin = loop.worst_margin(frequency, gain)
        if worst is None or margin < worst[0]:
            worst = (margin, path, frequency, gain)
    margin, path, frequency, gain = worst
    load_ma = 0.9 / float(path.stem.split("_")[-1]) * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.2, 3.6), dpi=90, sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    upper.axhline(0, color="black", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"ff_cold, 200 pF, high range, {load_text(load_ma / 1e3)}, GATE break: "
                    f"margin {margin:.1f} deg", fontsize=8)
    save(figure, out / "loop.png")
    return margin, load_ma


def plot_transient(sources, out, plt):
    runs = matching(read_runs(sources.datasheet / "transient", "load_step_edges"), cload=2e-10)
    figure, axes = small_figure(plt)
    for corner in ("tt", "ss_hot", "ff_cold"):
        curve = read_columns(first_run(runs, corner, "load_step.txt").folder / "load_step.txt")
        axes.plot(curve["time"] * 1e6, curve["v(vout)"], label=corner, linewidth=0.9)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(fontsize=7)
    save(figure, out / "load_step.png")

    runs = matching(read_runs(sources.datasheet / "startup", "startup_time"), ramp=1e-6)
    figure, axes = small_figure(plt)
    for corner in ("tt", "ss_cold", "ff_cold"):
        curve = read_columns(first_run(runs, corner, "startup.txt").folder / "startup.txt")
        line, = axes.plot(curve["time"] * 1e6, curve["v(vout)"], label=f"VOUT {corner}", linewidth=0.9)
        axes.plot(curve["time"] * 1e6, curve["v(vin)"], color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V (VIN dotted)")
    axes.set_xlim(0, 10)
    axes.legend(fontsize=7)
    save(figure, out / "startup.png")


def plot_start_ramps(sources, out, plt):
    runs = read_runs(sources.datasheet / "startup", "startup_time")
    figure, axes = small_figure(plt)
    for ramp in (1e-6, 1e-5, 1e-4):
        curve = read_columns(first_run(matching(runs, ramp=ramp), "tt", "startup.txt").folder / "startup.txt")
        line, = axes.plot(curve["time"] * 1e6, curve["v(vout)"], label=f"VOUT, {ramp * 1e6:g} us ramp", linewidth=0.9)
        axes.plot(curve["time"] * 1e6, curve["v(vin)"], color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V (VIN dotted)")
    axes.legend(fontsize=7)
    save(figure, out / "startup_ramps.png")


def plot_limit_curve(sources, out, plt):
    runs = read_runs(sources.datasheet / "limit", "limit_curve")
    figure, axes = small_figure(plt)
    for range_high, style in ((1, "-"), (0, "--")):
        for corner in LIMIT_CURVE_CORNERS:
            run = first_run(matching(runs, range_high=range_high), corner, "limit_curve.txt")
            curve = read_columns(run.folder / "limit_curve.txt")
            axes.plot(curve["iload_ma"], curve["vout_v"], linestyle=style, linewidth=0.9,
                      label=f"{corner}, {'high' if range_high else 'low'} range")
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(fontsize=7)
    save(figure, out / "limit_curve.png")


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def psr_plots(sources, out):
    """The two PSR plots over load and frequency, from the make datasheet runs alone."""
    plt = pyplot()
    plot_psr_load(read_psr_load(sources)[0], out, plt)
    plot_psr_frequency(sources, out, plt)


def plots(sources, out, over_load):
    plt = pyplot()
    plot_psr(sources, out, plt)
    plot_psr_load(over_load, out, plt)
    plot_psr_frequency(sources, out, plt)
    result = plot_loop(sources, out, plt)
    plot_transient(sources, out, plt)
    plot_start_ramps(sources, out, plt)
    plot_limit_curve(sources, out, plt)
    return result


# document

def write(sources, out, with_plots=True):
    values = [value for folder in sources.signoff for value in read_values(Path(folder) / "spec" / "values.csv")]
    rows = spec_rows(sources, values)
    further, found = further_rows(sources, values)
    loads, load_source = load_table(sources)
    over_load, over_load_runs = read_psr_load(sources)
    loop_case = plots(sources, out, over_load) if with_plots else None
    quiet = found.get("PSR at 10 MHz, injection held quiet")
    quiet_note = ""
    if quiet is not None and quiet.typical is not None:
        quiet_note = (f" At 10 MHz the injection no longer helps: with it held quiet the PSR is "
                      f"{number(quiet.typical)} dB at tt.")

    text = [
        f"<!-- Generated by doc/datasheet.py from {describe_signoff(sources.signoff)} and from the make datasheet "
        f"runs in {relative(sources.datasheet)}. Edit the script, not this file. -->",
        "",
        f"The sign-off figures here are those of {sources.run}." if sources.run else
        "The run that made the sign-off figures was not named when this file was generated.",
        "",
        "# rapsrc datasheet",
        "",
        INTRO,
        "",
        "## Pins",
        "",
        table(["Pin", "Level", "Function"], PINS),
        "",
        "## Operating conditions",
        "",
        table(["Quantity", "Min", "Typ", "Max", "Unit"], CONDITIONS),
        "",
        "The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, 0 C) and "
        "ff_hot (1.32 V, 105 C), with slow passives on the slow corners and fast passives on the fast ones. "
        "Rows that state a supply (VIN 1.2 V for the PSR rows) hold it at every corner. At VIN "
        "1.08 V and 5 mA the rejection at 1 MHz fails -30 dB at every corner, because the pass device leaves "
        "saturation.",
        "",
        "## Electrical characteristics",
        "",
        f"These tables are generated by doc/datasheet.py. The first comes from {describe_signoff(sources.signoff)}, "
        f"the others from the make datasheet runs in {relative(sources.datasheet)}, each figure read from the "
        "named bench's runs at the five corners. Min and max are taken over the corners and the row's conditions "
        "(both load capacitances, both ranges where the row names them), with the corner in parentheses. Typ is the "
        "median at tt. Extracted layout means that bias_gen, ripple_amp, refbuf and error_amp were simulated from "
        "their extracted layout (capacitance only), and the pass device and the divider from their schematics with "
        "estimated wire loads.",
        "",
        "### Specification rows",
        "",
        table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Bench"], [row[3] for row in rows]),
        "",
        "### Further characteristics",
        "",
        table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source", "Bench"], further),
        "",
        "### PSR at 1 MHz against load current",
        "",
        f"Bench `psr_curve` at VIN 1.2 V and 200 pF, at the five corners, from {load_source}. Each cell gives "
        "min, typ and max in dB.",
        "",
        table(["Load", "High min", "High typ", "High max", "Low min", "Low typ", "Low max"], loads),
        "",
        "### PSR at 1 MHz over load, adaptive bias and floor alone",
        "",
        f"Benches `psr_curve` (the adaptive buffer bias as built) and `psr_floor` (the ISENSE port pair of "
        "rapsrc_open opened: the sense slice drains into a copy of bias_gen's input diode, and bias_gen's ISENSE "
        "input is fed 100 uA from a PMOS mirror on VIN, which takes NADP to nothing, so the refbuf tail is its fixed "
        "part alone; a bench, not a mode of the product) at VIN 1.2 V and 200 pF, at the five corners, from "
        f"{source_of(over_load_runs)}, in the make datasheet runs in {relative(sources.datasheet)}. Each cell is "
        "the worst value over the corners in dB, with its corner.",
        "",
        table(["Load", "High, adaptive", "High, floor alone", "Low, adaptive", "Low, floor alone"],
              psr_load_rows(over_load)),
        "",
    ]
    for sentence in psr_load_sentences(over_load):
        text += [sentence, ""]

    crossings = crossing_rows(sources)
    text += ["### Crossings of process, passives, supply and temperature", ""]
    if crossings is None:
        text += [f"Not in this datasheet: {relative(sources.crossings)} holds no values, because "
                 "`signoff run signoff/crossings.toml` was not run before it.", ""]
    else:
        text += [table(["Row", "Min", "Max", "Unit", "Limit"], crossings), ""]

    areas = core_areas(sources)
    text += ["### Drawn core", ""]
    if areas is None:
        text += [f"The drawn areas are not in this datasheet: {relative(sources.core)} holds no report, because "
                 "`signoff run signoff/core.toml` was not run before it.", ""]
    else:
        area_rows = [[cell, number(area, 4) if area is not None else MISSING] for cell, area in areas.items()]
        if all(area is not None for area in areas.values()):
            area_rows.append(["core", number(sum(areas.values()), 4)])
        text += [table(["Block", "Area (um2)"], area_rows), "",
                 f"Areas from the drawn layout, as `signoff run signoff/core.toml` reports them in "
                 f"{relative(sources.core)}. The pass device and the divider are not drawn.", ""]

    text += ["## Current limit", "",
             "A second sense slice in the pass device carries 1/64 of each segment's current into current_limit, "
             "which compares it with a threshold of 22 uA from NBIAS, 1.4 mA a segment. Above it a PMOS clamp pulls "
             "GATE up against the error amplifier. In a short the slice reads less of the segment's current than in "
             "regulation, so the current goes on rising as VOUT falls, to the short currents below. A capacitor from VOUT into the slice's node makes the clamp "
             "hold GATE while VOUT climbs out of a released short, until the error amplifier leaves its rail.",
             "",
             f"The worst value at each corner over the named conditions, from {describe_signoff(sources.signoff)}.",
             "",
             table(["Figure", "Conditions"] + CORNERS + ["Unit", "Bench"], start_off_rows(sources, LIMIT)),
             ""]
    if loop_case is not None:
        text += ["VOUT against a load conductance swept from the top of each range to 1 ohm, at VIN 1.2 V "
                 "(`limit_curve`).",
                 "",
                 "![VOUT into the current limit](limit_curve.png)",
                 ""]

    text += ["## Start-up and the off state", "",
             "refbuf holds VBUF near 0 V until BIAS_OK and then ramps it to VREF, so VOUT rises without overshoot "
             "however fast VIN does, and again when IBIAS arrives late (the enable). With IBIAS at zero BIAS_OK stays "
             "low, GATE is held at VIN and an NMOS in error_amp holds VOUT down against the segments' leakage.",
             "",
             f"The worst value at each corner over the named conditions, from {describe_signoff(sources.signoff)}.",
             "",
             table(["Figure", "Conditions"] + CORNERS + ["Unit", "Bench"], start_off_rows(sources)),
             ""]
    if loop_case is not None:
        text += ["Start-up from VIN = 0 at ramps of 1, 10 and 100 us at tt, 5 mA, 200 pF (`startup_time`).",
                 "",
                 "![Start-up at three VIN ramps](startup_ramps.png)",
                 ""]

    text += ["## Loop stability", ""]
    for paragraph in LOOP_TEXT:
        text += [paragraph, ""]
    text += [table(["Range", "Load", "Load capacitance", "Before (deg)", "After (deg)", "Now (deg)"], loop_now(sources)),
             "", LOOP_SOURCE, "", LOOP_LOAD, ""]

    text += ["## Weak points", ""]
    specs = read_specs(sources.config)
    sentences = thin_margins(rows) + load_weak_points(sources) + weak_points(found, quiet_note, specs) \
        + offset_sentences(sources, found, specs)
    for sentence in sentences:
        text += [sentence, ""]

    text += ["## Curves", ""]
    if loop_case is None:
        text += ["The plots were not redrawn in this run.", ""]
    else:
        margin, load_ma = loop_case
        text += [
            "PSR against frequency at tt and at ss_hot, the worst PSR corner, with the injection on (`psr_curve`) and "
            "with the ripple amplifier's input held quiet (`psr_quiet_curve`), 5 mA, 200 pF, VIN 1.2 V. The black "
            "bar is the -30 dB limit at 1 MHz.",
            "",
            "![PSR against frequency](psr.png)",
            "",
            "PSR at 1 MHz against load in both ranges (`psr_curve`, solid) and with the buffer tail at its floor alone "
            "(`psr_floor`, dashed), 200 pF, VIN 1.2 V: the worst of the five corners at each load, tt thin. The black "
            "line is the -30 dB of our own rows.",
            "",
            "![PSR at 1 MHz against load](psr_load.png)",
            "",
            "PSR against frequency with the adaptive bias (`psr_curve`) at 50 uA and 5 mA in the high range and at "
            "1 mA in the low range, 200 pF, VIN 1.2 V: the worst of the five corners at each frequency, tt thin. The "
            "black bar is the -30 dB limit at 1 MHz.",
            "",
            "![PSR against frequency over load](psr_frequency.png)",
            "",
            f"Loop gain at ff_cold, 200 pF, high range, broken at GATE (`loop`), at the load with the least margin "
            f"({load_text(load_ma / 1e3)}, {margin:.1f} deg).",
            "",
            "![Loop gain](loop.png)",
            "",
            "Load step from 50 uA to 5 mA and back with 100 ns edges into 200 pF (`load_step_edges`).",
            "",
            "![Load step](load_step.png)",
            "",
            "Start-up from VIN = 0 with a 1 us ramp, 5 mA, 200 pF (`startup_time`).",
            "",
            "![Start-up](startup.png)",
            "",
            "The drawn core (bias_gen, ripple_amp, refbuf and error_amp), as `make snapshot` draws it.",
            "",
            "![The drawn core](core.png)",
            "",
        ]
    (out / "datasheet.md").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots")
    parser.add_argument("--signoff", nargs="+", default=["build/signoff/rapsrc"],
                        help="folders of rapsrc runs, each with spec/values.csv")
    parser.add_argument("--datasheet", default="build/datasheet", help="folder of the make datasheet runs")
    parser.add_argument("--core", default="build/signoff/core")
    parser.add_argument("--crossings", default="build/signoff/crossings")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--no-plots", action="store_true")
    parser.add_argument("--run", default="", help="which run made the sign-off folders, in words")
    parser.add_argument("--psr-plots", action="store_true",
                        help="draw only psr_load.png and psr_frequency.png, from the make datasheet runs alone")
    args = parser.parse_args(argv)
    sources = Sources([ROOT / folder for folder in args.signoff], ROOT / args.datasheet, ROOT / args.core,
                      ROOT / args.crossings, run=args.run)
    try:
        if args.psr_plots:
            psr_plots(sources, ROOT / args.out)
        else:
            write(sources, ROOT / args.out, not args.no_plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
