#!/usr/bin/env python3
"""Build doc/datasheet.md and its curves from the last signoff run and the model."""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from limqa import bench, calmodel, measure
from limqa.spice import SimError, read_table

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
CONFIGS = {
    "limqa": ["signoff/limqa.limits.toml", "signoff/limqa.toml"],
    "limqa_negm": ["signoff/limqa_negm.limits.toml"],
    "limqa_capbank": ["signoff/limqa_capbank.limits.toml"],
    "limqa_gain": ["signoff/limqa_gain.limits.toml"],
    "limqa_buffer": ["signoff/limqa_buffer.limits.toml"],
    "limqa_detector": ["signoff/limqa_detector.limits.toml"],
    "limqa_bias": ["signoff/limqa_bias.limits.toml"],
}
LAYOUTS = ("limqa_gain", "limqa_negm", "limqa_capbank", "limqa_buffer", "limqa_detector", "limqa_bias")
VALUE_COLUMNS = ("row", "where", "value", "unit")
UNITS = {"us": "µs", "uS": "µS", "uA": "µA", "codes": "codes"}
Q_WINDOW = (40, 150)
RECALIBRATION_STEP = 5
DOC = ROOT / "doc"
RUN_FOLDER = ROOT / "build" / "datasheet"

# bench of a row's figure to the view it was simulated in
BENCH_VIEWS = {
    "system": "extracted", "narrow": "extracted", "wide": "extracted", "noise": "extracted",
    "detector": "limqa_detector extracted", "startup": "limqa_bias, limqa_detector extracted",
    "negm": "limqa_negm extracted", "capbank": "limqa_capbank extracted with resistance",
    "gain": "limqa_gain extracted with resistance", "buffer": "limqa_buffer extracted with resistance",
    "bias": "limqa_bias extracted",
    "bankstep": "extracted", "logic": "RTL", "flow": "stock flow", "model": "model",
}
ROW_VIEWS = {"model_gain": "model vs extracted", "model_cal_code": "model vs extracted",
             "model_gnet": "model vs extracted"}

PORTS = [
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
    ("in_p, in_n", "in", "RF input from the off-chip L match, DC set inside by the gain stage's bias resistors"),
    ("tank_p, tank_n", "inout", "coil terminals, DC at vdd through the coil's centre tap"),
    ("out_p, out_n", "out", "buffer outputs, DC between about 0.7 V (ss, cold, 1.62 V) and 1.1 V"),
    ("iref", "in", "10 µA reference current sunk into the core"),
    ("tail[4:0]", "in", "negative-gm code from limqa_cal"),
    ("cap[3:0]", "in", "capacitor-bank code from limqa_cal (the searched code, or cap_in passed through)"),
    ("det_en", "in", "enables the detector's comparator, from limqa_cal"),
    ("az", "in", "auto-zeroes the comparator, from limqa_cal, high only in tail-off cycles and on code a"),
    ("cmp", "in", "puts the comparator in compare mode, from limqa_cal, high only in capacitor trials"),
    ("det", "out", "comparator output to limqa_cal, high while the tank envelope is above threshold"),
    ("clk, rst_n", "in", "10 MHz clock and active-low reset of limqa_cal"),
    ("start, mode", "in", "start a calibration, select NARROW (1) or WIDE (0)"),
    ("track", "in", "searches the bank code at each calibration (1), or passes cap_in through (0); read when a "
     "calibration starts"),
    ("cap_in[3:0]", "in", "static bank code, used with track low and restored after an error"),
    ("burst", "out", "asks the source for its input burst at the start of each trial"),
    ("burst_level", "out", "asks for the capacitor trials' continuous level instead of the 60 ns negm burst"),
    ("done, error, code[4:0]", "out", "calibration finished, no valid onset found, held code"),
]

CONDITIONS = [
    ("supply (vdd to vss)", "1.62 to 1.98 V"),
    ("temperature", "−40 to 85 °C"),
    ("reference current into iref", "10 µA"),
    ("calibration clock", "10 MHz"),
    ("source", "100 Ω differential, through the off-chip L match"),
    ("tank coil", "27 nH, Q of 25 at 915 MHz, centre tap to vdd"),
    ("load on out_p, out_n", "mixer input, 0.25 pF per side"),
]

CAPACITOR_TRIALS = [
    ("3 coarse", "0 (WIDE)", "about 20 mV", "compare two codes well apart (5 and 10 first) and keep the part "
     "nearer the larger envelope, two codes shared, so the window goes from 16 codes to 9, 6 and 4"),
    ("1 ring check", "2", "negm burst", "threshold mode; a tank still ringing at the decision ends the "
     "calibration with error set"),
    ("2 fine", "2", "20 to 26 mV", "compare the middle pair of the last four codes, then the pair that won"),
]
TRACK_FIGURES = [("searched code", "cap_code", "{:.0f}"), ("best code from NARROW AC", "best_cap_code", "{:.0f}"),
                 ("centre error at the searched code", "track_fc_error_pct", "{:.3f} %"),
                 ("extra error against the best code", "track_extra_error_pct", "{:.3f} %"),
                 ("tank amplitude at the searched code, fine trials", "track_tank_mv", "{:.1f} mV")]

TRIAL_CYCLES = [
    ("1", "trial code", "1", "1", "the source sends a 915 MHz burst of at most 60 ns through the match"),
    ("9", "trial code", "0", "1", "the tank grows or rings down while the detector settles"),
    ("2", "trial code", "0", "1", "det passes a two-flop synchroniser and decides the bit"),
    ("2", "0", "0", "1", "the tank rings down in WIDE (time constant about 7 ns) while az is high"),
]


class DatasheetError(RuntimeError):
    """An input that a section of the datasheet needs is missing or garbled."""


SIGNOFF_FIRST = ("run `make signoff` first (signoff run on every configuration in signoff/, "
                 "about 25 minutes on 8 cores), which leaves build/signoff/NAME/spec/values.csv and "
                 "build/signoff/NAME/report.json for the datasheet to read")


def missing_inputs(folder):
    """The signoff results a datasheet reads that the run folder lacks."""
    folder = Path(folder)
    wanted = [folder / config / part for config in CONFIGS for part in ("spec/values.csv", "report.json")]
    return [path for path in wanted if not path.is_file()]


def require_run(folder):
    missing = missing_inputs(folder)
    if missing:
        shown = ", ".join(str(path) for path in missing[:2]) + (" and more" if len(missing) > 2 else "")
        raise DatasheetError(f"no signoff results ({shown} missing): {SIGNOFF_FIRST}")


# signoff results

def read_values(path):
    """Rows of a signoff values.csv as {row: [(where, value, unit)]}, in file order."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: {SIGNOFF_FIRST}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    index = {name: header.index(name) for name in VALUE_COLUMNS}
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields for {len(header)} columns")
        name, where, text, unit = (fields[index[column]].strip() for column in VALUE_COLUMNS)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise DatasheetError(f"{path} line {number}: incomplete row")
        rows.setdefault(name, []).append((where, value, unit))
    return rows


def corner_of(where):
    """'tt sample 5' is a mismatch sample at tt."""
    return where.split()[0]


def by_corner(entries):
    """Values of one row grouped by corner."""
    grouped = {}
    for where, value, _ in entries:
        grouped.setdefault(corner_of(where), []).append(value)
    return grouped


def value_range(values):
    if not values:
        raise DatasheetError("no values to take a range of")
    return min(values), max(values)


def number(value):
    """Three significant figures and at least one decimal, integers as integers."""
    if value == round(value) and abs(value) < 1e4:
        text = f"{int(round(value))}"
    elif abs(value) >= 1000:
        text = f"{value:.0f}"
    else:
        text = f"{value:.{max(1, 2 - int(math.floor(math.log10(abs(value)))))}f}"
    return text.replace("-", "−")


def celsius(value):
    return f"{value:g} °C".replace("-", "−")


def range_text(values):
    low, high = value_range(values)
    low_text, high_text = number(low), number(high)
    return low_text if low_text == high_text else f"{low_text} to {high_text}"


def read_report(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: {SIGNOFF_FIRST}")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"].get("notes", [])
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no spec check: {error}") from None
    return {"verdict": verdict, "items": {item["name"]: item for item in items}, "notes": notes}


def read_status_table(path):
    """signoff's own table.md status per row description, for rows the report leaves to its notes."""
    statuses = {}
    if not Path(path).exists():
        return statuses
    for line in Path(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            statuses.setdefault(cells[0], []).append(cells[7])
    return statuses


def read_rows(config):
    rows = []
    for name in CONFIGS[config]:
        path = ROOT / name
        if not path.exists():
            raise DatasheetError(f"{path} is missing")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        corners = [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            rows.append(dict(spec, config=config, file_corners=corners))
    return rows


def row_corners(row):
    if row.get("samples"):
        return ["tt"]
    return row.get("corners") or row.get("file_corners") or list(CORNERS)


def row_view(row):
    if row["name"] in ROW_VIEWS:
        return ROW_VIEWS[row["name"]]
    return BENCH_VIEWS.get(row["figure"].split(".")[0], "")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}".replace("-", "−")
    if high is not None:
        return f"≤ {high:g}"
    return ""


def status_word(text):
    text = text.lower()
    if text.startswith("not measured"):
        return "not measured"
    if text.startswith("met"):
        return "met"
    if text.startswith("missed"):
        return "missed"
    return None


def row_status(row, report, table, measured):
    name = row["name"]
    item = report["items"].get(name)
    if item is not None:
        if item["status"] == "pass":
            word = "met"
        elif item.get("pending"):
            word = f"pending: {item['pending']}"
        else:
            word = "missed" if measured else "not measured"
    elif not measured:
        word = "not measured"
    else:
        # stretch rows may appear only in the notes, and table.md keys its rows by description
        note = next((note for note in report["notes"] if note.startswith(f"stretch row {name}, ")), None)
        words = {status_word(text) for text in table.get(row.get("about", ""), [])} - {"not measured"}
        if len(words) == 1 and None not in words:
            word = words.pop()
        elif note is not None and status_word(note.split(", ", 1)[1]):
            word = status_word(note.split(", ", 1)[1])
        else:
            word = "not judged in this run"
    return f"{word} (stretch)" if row.get("stretch") else word


def scope_text(row):
    """Where a row holds, to tell apart rows that share a description."""
    corners = row.get("corners")
    if row.get("samples"):
        return f"over {row['samples']} mismatch samples at tt"
    if corners == ["tt"]:
        return "typical-corner proof, at tt alone"
    if corners:
        return f"at {' and '.join(corners)} only"
    return "at every corner"


def figure_texts(rows):
    """Figure column of each row, in order."""
    abouts = [row.get("about", row["name"]) for row in rows]
    return [figure_text(row, abouts.count(about) > 1) for row, about in zip(rows, abouts)]


def figure_text(row, shared=False):
    """The row's description and unit; a row sharing its description with another also says where it holds."""
    text = row.get("about", row["name"])
    if shared:
        text = f"{text}, {scope_text(row)}"
    unit = row.get("unit")
    return f"{text} ({UNITS.get(unit, unit)})" if unit else text


class Run:
    """One signoff run: its values, reports and bench folders."""

    def __init__(self, folder):
        self.folder = Path(folder)
        require_run(self.folder)
        self.values, self.reports, self.tables = {}, {}, {}
        for config in CONFIGS:
            spec = self.folder / config / "spec"
            self.values[config] = read_values(spec / "values.csv")
            self.reports[config] = read_report(self.folder / config / "report.json")
            self.tables[config] = read_status_table(spec / "table.md")

    def row_values(self, config, name):
        return by_corner(self.values[config].get(name, []))

    def rows(self):
        """Every row of every configuration with its figure text and its values by corner."""
        for config in CONFIGS:
            rows = read_rows(config)
            for row, text in zip(rows, figure_texts(rows)):
                yield config, row, text, self.row_values(config, row["name"])

    def results(self):
        """One line per row: figure, view, limit, tt, ss, ff, status."""
        lines = []
        for config, row, text, values in self.rows():
            cells = []
            for corner in CORNERS:
                if corner in values:
                    cells.append(range_text(values[corner]))
                elif corner in row_corners(row):
                    cells.append("not measured")
                else:
                    cells.append("")
            status = row_status(row, self.reports[config], self.tables[config], bool(values))
            lines.append([text, row_view(row), limit_text(row), *cells, status])
        return lines

    def bench_folder(self, bench_name, corner):
        folder = self.folder / "limqa" / "spec" / bench_name / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing, and the curves need it")
        return folder

    def printed(self, bench_name, corner, log="command.log"):
        """Figures a bench printed as 'name = value' lines."""
        path = self.bench_folder(bench_name, corner) / log
        if not path.exists():
            raise DatasheetError(f"{path} is missing")
        figures = {}
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    pass
        return figures

    def narrow(self, corner):
        """Capacitor code, held code and the AC responses of the narrow bench at a corner."""
        figures = self.printed("narrow", corner)
        for name in ("cap_code", "cal_code", "onset_code"):
            if name not in figures:
                raise DatasheetError(f"narrow at {corner} printed no {name}")
        cap, held = int(figures["cap_code"]), int(figures["cal_code"])
        folder = self.bench_folder("narrow", corner)
        responses = {}
        for tail in bench.TAIL_CODES:
            try:
                table = read_table(folder / f"ac_t{tail:02d}_c{cap:02d}.dat")
            except SimError as error:
                raise DatasheetError(f"narrow at {corner}: {error}") from None
            responses[tail] = (table["frequency"].real, table["h"])
        return {"cap": cap, "held": held, "figures": figures, "responses": responses}


# model

def fit_model(corner):
    from limqa.model import Model, drift
    return Model.fit(corner, RUN_FOLDER / f"model_{corner}", temperatures=drift.TEMPERATURES)


def fit_models():
    print("datasheet: fitting the model at tt, ss and ff (about 30 s a corner)", file=sys.stderr, flush=True)
    # two corners at a time, since each fit runs ngspice one deck after another
    with ThreadPoolExecutor(max_workers=2) as pool:
        fits = dict(zip(CORNERS, pool.map(fit_model, CORNERS)))
    return fits


def drift_results(models):
    from limqa.model import drift
    from limqa.model.tank import COPPER_TC
    results = {}
    for corner, model in models.items():
        for coil, options in (("spec", {}), ("copper", {"r_coil_tc": COPPER_TC})):
            _, worst = drift.interval(model, **options)
            results[(corner, coil)] = {"worst": worst, "ends": drift.end_to_end(model, **options)}
    return results


# curves

def save(figure, name, run_name, view):
    path = DOC / f"datasheet-{name}.png"
    figure.savefig(path, dpi=100, metadata={
        "Software": "tools/datasheet.py",
        "Description": f"generated by tools/datasheet.py from {run_name}; view {view}"})
    plt.close(figure)
    return path.name


def new_axes():
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def plot_responses(narrow, pick, name, run_name):
    figure, axes = new_axes()
    for corner in CORNERS:
        tail = pick(narrow[corner])
        freq, response = narrow[corner]["responses"][tail]
        label = f"{corner}, tail {tail}, cap {narrow[corner]['cap']}"
        axes.plot(freq / 1e6, 20 * np.log10(np.abs(response)), color=COLOURS[corner], label=label)
    axes.axvline(915, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain, input pins to buffer output (dB)")
    axes.legend()
    figure.tight_layout()
    return save(figure, name, run_name, "extracted")


def pole_fits(responses):
    fits = {}
    for tail, (freq, response) in responses.items():
        try:
            fits[tail] = bench.fit_near_peak(freq, response)
        except measure.MeasureError as failure:
            print(f"datasheet: no pole fit at tail {tail}: {failure}", file=sys.stderr)
    return fits


def plot_q(narrow, points, run_name):
    figure, axes = new_axes()
    onsets = {}
    for corner in CORNERS:
        cap = narrow[corner]["cap"]
        fits = pole_fits(narrow[corner]["responses"])
        onset = measure.onset_code(fits)
        onsets[corner] = onset
        stable = [tail for tail in sorted(fits) if onset is None or tail < onset]
        axes.plot(stable, [fits[tail].q for tail in stable], "o-", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, transistors, onset {onset}")
        if onset is not None:
            axes.axvline(onset, color=COLOURS[corner], linestyle=":", linewidth=1)
        point = points[corner]
        model_onset = point.onset(cap)
        tails = [tail for tail in bench.TAIL_CODES if model_onset is None or tail < model_onset]
        axes.plot(tails, [point.q(tail, cap) for tail in tails], "--", color=COLOURS[corner],
                  label=f"{corner}, model, onset {model_onset}")
    axes.axhspan(*Q_WINDOW, color="grey", alpha=0.12)
    axes.set_yscale("log")
    axes.set_xlim(-0.5, max(onset or 0 for onset in onsets.values()) + 2.5)
    axes.set_xlabel("tail code")
    axes.set_ylabel("loaded Q from the pole fit")
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    return save(figure, "q", run_name, "extracted, model dashed"), onsets


def wide_noise_spot(run):
    """WIDE spot noise figure at tt and the frequency the noise deck took it at."""
    text = (run.bench_folder("noise", "tt") / "run.log").read_text(errors="replace")
    centre = re.findall(r"^f_noise_mhz\s*=\s*(\S+)", text, re.MULTILINE)
    values = run.row_values("limqa", "wide_nf").get("tt")
    if len(centre) != 1 or not values:
        raise DatasheetError("the noise bench at tt printed no single f_noise_mhz or no nf_db")
    return float(centre[0]) * 1e6, values[0]


def plot_noise(point, narrow_tt, run, run_name, view):
    cal = point.calibrate()
    cap, held = cal["cap"], cal["held"]
    centre = point.f0(held, cap)
    freq = np.linspace(centre * 0.94, centre * 1.06, 241)
    figure, axes = new_axes()
    axes.plot(freq / 1e6, point.noise_figure_db(0, cap, freq), color="tab:blue", label=f"model, WIDE, cap {cap}")
    axes.plot(freq / 1e6, point.noise_figure_db(held, cap, freq), color="tab:orange",
              label=f"model, NARROW, tail {held}, cap {cap}")
    wide_spot = wide_noise_spot(run)
    if wide_spot is not None:
        axes.plot(wide_spot[0] / 1e6, wide_spot[1], "s", color="tab:blue", label="transistors, WIDE .noise")
    narrow_nf = narrow_tt["figures"].get("nf_narrow_db")
    if narrow_nf is not None:
        freq_held, response = narrow_tt["responses"][narrow_tt["held"]]
        f_peak, _ = measure.peak(freq_held, np.abs(response))
        axes.plot(f_peak / 1e6, narrow_nf, "D", color="tab:orange", label="transistors, NARROW .noise")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise figure, 100 Ω source at 290 K (dB)")
    axes.legend()
    figure.tight_layout()
    return save(figure, "noise", run_name, f"model ({view}), transistor spots extracted"), (wide_spot, narrow_nf)


def calibration_trace(point):
    """Envelope against time over a whole calibration on the model, and the trials."""
    cal = point.calibrate()
    tank = calmodel.Tank.from_point(point, cal["cap"])
    trial = calmodel.Trial(tank, calmodel.BURST_TUNED, calmodel.Detector())
    codes, largest_stable = trial.search()
    period = calmodel.CLOCK_PERIOD
    times, levels, trials = [], [], []
    for index, code in enumerate(codes):
        start = (calmodel.ZERO_CYCLES + index * calmodel.TRIAL_CYCLES) * period
        tail_off = 12 * period
        span = np.linspace(0, tail_off, 241)
        ring = [calmodel.envelope(calmodel.BURST_TUNED, tank.gnet[code], tank.capacitance[code],
                                  tank.ring_limit[code], t) for t in span]
        down = np.linspace(0, 2 * period, 41)[1:]
        decay = [calmodel.envelope(ring[-1], tank.gnet[0], tank.capacitance[0], tank.ring_limit[0], t)
                 for t in down]
        times += list(start + span) + list(start + tail_off + down)
        levels += ring + decay
        trials.append((start, code, trial.decide(code)))
    end = (calmodel.ZERO_CYCLES + len(codes) * calmodel.TRIAL_CYCLES) * period
    return {"cap": cal["cap"], "held": cal["held"], "codes": codes, "largest_stable": largest_stable,
            "times": np.array(times), "levels": np.array(levels), "trials": trials, "end": end}


def plot_calibration(trace, run_name, view):
    figure, axes = new_axes()
    floor = 0.1
    levels = np.maximum(trace["levels"] * 1e3, floor)
    axes.plot(trace["times"] * 1e6, levels, color="tab:blue", linewidth=1)
    axes.axhline(calmodel.THRESHOLD * 1e3, color="tab:red", linestyle="--", linewidth=1,
                 label=f"detector threshold {calmodel.THRESHOLD * 1e3:g} mV")
    top = levels.max() * 3
    decision = calmodel.DECISION_CYCLE * calmodel.CLOCK_PERIOD
    for start, code, grows in trace["trials"]:
        axes.axvline((start + decision) * 1e6, color="grey", linestyle=":", linewidth=1)
        axes.text((start + 0.2 * calmodel.CLOCK_PERIOD) * 1e6, top / 1.6,
                  f"{code}\n{'grows' if grows else 'decays'}", fontsize=8, va="top")
    axes.axvline(trace["end"] * 1e6, color="black", linewidth=1)
    axes.text(trace["end"] * 1e6 - 0.05, floor * 20, f"done, held {trace['held']}", fontsize=8, ha="right")
    axes.set_yscale("log")
    axes.set_ylim(floor, top)
    axes.set_xlim(0, trace["end"] * 1e6 + 0.2)
    axes.set_xlabel("time from the start pulse (µs)")
    axes.set_ylabel("tank envelope, differential (mV)")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    return save(figure, "calibration", run_name, f"model ({view})")


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def unwrap(text):
    """One line per paragraph, leaving tables, code, headings and pictures alone."""
    out, paragraph, fenced = [], [], False

    def flush():
        if paragraph:
            out.append(" ".join(paragraph))
            paragraph.clear()

    for line in text.splitlines():
        if line.startswith("```"):
            flush()
            fenced = not fenced
            out.append(line)
        elif fenced or not line.strip() or line.startswith(("|", "#", "!", "- ")):
            flush()
            out.append(line)
        else:
            paragraph.append(line.strip())
    flush()
    return "\n".join(out) + "\n"


def block_diagram():
    readme = ROOT / "README.md"
    if not readme.exists():
        raise DatasheetError(f"{readme} is missing, and the block diagram comes from it")
    match = re.search(r"^```\n(.*?)^```", readme.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("README.md holds no block diagram")
    return "```\n" + match[1] + "```"


def kelvin(value):
    return "beyond the range" if value is None else f"{number(value)} K"


def recalibration_text(drifts, models):
    rows = []
    for coil, coil_name in (("spec", "specification's coil"), ("copper", "copper coil")):
        for corner in CORNERS:
            worst = drifts[(corner, coil)]["worst"]
            rows.append([coil_name, corner, kelvin(worst["q"]), kelvin(worst["margin"])])
    interval_table = table(["coil", "corner", "Q leaves 40 to 150 after", "margin below two codes after"], rows)

    end_rows = []
    for coil, coil_name in (("spec", "specification's coil"), ("copper", "copper coil")):
        for corner in CORNERS:
            for (cal_temp, other), result in drifts[(corner, coil)]["ends"].items():
                q = result["q"]
                q_text = number(q) if q > 0 else "grows"
                margin = "none" if result["margin"] is None else str(result["margin"])
                end_rows.append([coil_name, corner, celsius(cal_temp), celsius(other),
                                 f"{result['held']} / {result['cap']}", q_text, margin.replace("-", "−")])
    end_table = table(["coil", "corner", "calibrated at", "used at", "held / cap code", "Q there",
                       "code margin there"], end_rows)

    spec_q = [drifts[(corner, "spec")]["worst"]["q"] for corner in CORNERS]
    spec_margin = [drifts[(corner, "spec")]["worst"]["margin"] for corner in CORNERS]
    copper_q = [drifts[(corner, "copper")]["worst"]["q"] for corner in CORNERS]
    known = [value for value in spec_q if value is not None]
    if known:
        interval = int(min(known) // RECALIBRATION_STEP * RECALIBRATION_STEP)
        rule = (f"NARROW must be recalibrated whenever the die temperature has moved by {interval} K "
                f"since the last calibration, in either direction. This is the smallest Q-window interval "
                f"over the three corners ({kelvin(min(known))}), rounded down to {RECALIBRATION_STEP} K.")
    else:
        rule = ("The Q window holds over the whole temperature range at every corner on the model, so "
                "NARROW needs no recalibration for temperature alone.")
    known_copper = [value for value in copper_q if value is not None]
    if known_copper:
        rule += (f" With a copper coil, whose resistance rises with temperature, the interval shrinks to "
                 f"{kelvin(min(known_copper))}, so a board with such a coil must recalibrate that much sooner.")
    known_margin = [value for value in spec_margin if value is not None]
    margin_text = ""
    if known_margin:
        margin_text = (f"The two-code margin is a different matter. When a calibration sits right at an onset "
                       f"step, the margin can fall to one code after a change of only {kelvin(min(known_margin))}. "
                       f"The held code itself stays stable then, because its Q is still inside the window, so "
                       f"the tank does not oscillate and only the safety margin is reduced.")

    recorded = DOC / "recalibration_run.txt"
    if recorded.exists():
        run_text = ("The transistor run of the same question (calibrate at one end of the range, then "
                    "measure at the other) is recorded below.\n\n```\n" + recorded.read_text().rstrip("\n") +
                    "\n```")
    else:
        run_text = "The transistor run of the recalibration interval is not recorded yet."

    view = next(iter(models.values())).setup.view
    return f"""## Recalibration interval

The slices' gmn moves with temperature at a fixed code, so a calibration only holds while the die
temperature stays near the temperature it was made at. We find the interval on the model, fitted at
each corner over {', '.join(celsius(t) for t in next(iter(models.values())).temperatures)} at the
corner's supply ({view}). For every calibration temperature in 1 K steps, the held and capacitor codes
are kept and the temperature is moved until Q at the held code leaves 40 to 150, or until the code above
the held one starts to oscillate (code margin below two). The table gives the smallest change over all
calibration temperatures. The specification gives the coil as a fixed Q of 25, so the coil's
resistance is held constant in the first rows. The copper rows add a temperature coefficient of
0.393%/K to the coil's resistance.

{interval_table}

Calibrating at one end of the range and using the part at the other end gives:

{end_table}

{rule}

{margin_text}

{run_text}
"""


def corner_text(config, name):
    """A corner of a configuration's own file in words, such as 'ff, 1.98 V, 85 °C, passives high'."""
    path = ROOT / "signoff" / f"{config}.toml"
    with open(path, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise DatasheetError(f"{path} has no corner {name}")
    corner = corners[name]
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C, passives {passives}"


def crossing_rows(run):
    """Rows that a block's configuration also holds at corners beyond tt, ss and ff."""
    lines = []
    for config, row, text, values in run.rows():
        for corner in sorted(name for name in values if name not in CORNERS):
            lines.append([text, row_view(row), limit_text(row), corner_text(config, corner),
                          range_text(values[corner])])
    return lines


def current_text(run):
    values = run.row_values("limqa", "idd_narrow"), run.row_values("limqa", "idd_wide")
    detector = run.row_values("limqa", "detector_current")

    def cell(grouped, corner, scale=1.0):
        return range_text([value * scale for value in grouped[corner]]) if corner in grouped else "not measured"

    rows = [["NARROW, at the held code (mA)", cell(values[0], "tt"), "", ""],
            ["WIDE (mA)", cell(values[1], "tt"), "", ""],
            ["detector, det_en high (mA)", *(cell(detector, corner, 1e-3) for corner in CORNERS)]]
    return f"""## Supply current

The supply current is taken from the whole-circuit transient after calibration, with the calibration
logic in the loop, on the extracted core at tt. The detector's own current is from its bench on its
extraction with det_en high. Its preamplifier and rectifier stay biased in every mode, so most of it
is part of both the NARROW and the WIDE current.

{table(["current", "tt", "ss", "ff"], rows)}
"""


def tracking_rows(run, run_name):
    """The system bench's tracking figures at each corner, one row a figure."""
    printed = {corner: run.printed("system", corner) for corner in CORNERS}
    rows = []
    for label, name, form in TRACK_FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in printed[corner]:
                raise DatasheetError(f"system at {corner} printed no {name}")
            cells.append(form.format(printed[corner][name]))
        rows.append([label, *cells])
    return table(["figure (system bench, extracted)", *CORNERS], rows)


def tracking_text(run, run_name):
    return f"""### Centre-frequency tracking

With track high, every calibration starts with a search of the bank code. Six trials of eight cycles
(4.8 µs) run ahead of the negm search, and a calibration takes 122 cycles, 12.2 µs. In a capacitor trial
the source runs for six cycles. The bank sits on code a for three cycles while the comparator
auto-zeroes on the rectified envelope, then steps to code b, and three cycles later the comparator in
compare mode says whether the envelope at b exceeds the one held at a.

{table(["trials", "tail", "tank level", "what happens"], CAPACITOR_TRIALS)}

cap holds the last searched code (cap_in after reset) until a new search ends, and any error restores
cap_in. With track low the bank follows cap_in and a calibration is as above. The whole circuit ran the
search at each corner in the system bench of the {run_name}:

{tracking_rows(run, run_name)}
"""


def calibration_text(trace, run, run_name):
    codes = ", ".join(str(code) for code in trace["codes"])
    return f"""## Calibration

limqa_cal runs a successive-approximation search of five trials on the tail code after reset and on
every start pulse. It first auto-zeroes the comparator for two cycles, and each trial then takes 14
cycles of the 10 MHz clock:

{table(["cycles", "tail", "burst", "det_en", "what happens"], TRIAL_CYCLES)}

With track low a calibration is therefore 2 + 5 × 14 = 72 cycles, which is 7.2 µs at 10 MHz, and done is high within
7.5 µs of the start. A trial calls its code oscillating when the synchronised det is high at the end of
the wait. The search ends with c, the largest code found not to oscillate, so the onset is c + 1 and the
held code is c − 1, two below the onset. On the model at tt the trials are codes {codes} and the held
code is {trace["held"]} (capacitor code {trace["cap"]}).

If the onset is 2 or less, or no trial oscillates, the held code is 0 and error is asserted. With the
held code at 0 the tank runs at its own Q in either mode, as in WIDE.

Trial codes drive the tail whatever the mode pin says. Once done is high, mode selects the held code
(NARROW, mode high) or forces the tail to 0 (WIDE, mode low), and it can be changed at any time
without a new calibration. A mode change during a calibration has no effect. A start pulse during a
calibration restarts it from the auto-zero cycles, and det_en is low outside calibration.

{tracking_text(run, run_name)}"""


def write_datasheet(run, run_name, results, models, narrow, drifts, curves, trace):
    view = models["tt"].setup.view
    ports = table(["pin", "dir", "function"], PORTS)
    conditions = table(["condition", "value"], CONDITIONS)
    verdict = run.reports["limqa"]["verdict"]
    crossing_lines = crossing_rows(run)
    crossings = ""
    if crossing_lines:
        crossings = ("Some block configurations also hold their rows at crossings of the process, supply, "
                     "temperature and passive ranges, on the block's full extraction:\n\n"
                     + table(["figure", "view", "limit", "crossing", "value"], crossing_lines) + "\n\n")
    onsets = curves["onsets"]
    narrow_caption = ", ".join(f"{corner} tail {narrow[corner]['held']} cap {narrow[corner]['cap']}"
                               for corner in CORNERS)
    wide_spot, narrow_nf = curves["noise_spots"]
    spots = []
    if wide_spot is not None:
        spots.append("the WIDE spot figure of the noise bench (square)")
    if narrow_nf is not None:
        spots.append("the NARROW spot figure at the held code from the narrow bench (diamond)")
    spot_text = (f"The markers are {' and '.join(spots)}, extracted, from the {run_name}."
                 if spots else "No transistor spot figure was found in the run.")

    text = f"""# LIMQA datasheet

<!-- Generated by tools/datasheet.py (make datasheet) from the {run_name}. Edit the generator, not this file. -->

LIMQA is a 915 MHz Q-enhanced tuned amplifier for the sub-GHz receiver of a wireless microcontroller,
on SKY130 at 1.8 V. A cascoded gain stage drives an LC tank on an off-core 27 nH coil. In NARROW mode
cross-coupled NMOS slices add a negative conductance across the tank, and the loaded Q rises from the
coil's own value of about 20 to a calibrated 40 to 150 with at least 21 dB of gain. An on-chip state
machine (limqa_cal) finds the tail code at which the tank starts to oscillate and holds the code two
below it. In WIDE mode the slices are off, and the tank runs at its own Q for acquisition. A 4-bit capacitor bank centres the tank on 915 MHz. limqa_cal drives its code, cap[3:0], from cap_in with
track low, or from its own search with track high.

{block_diagram()}

## Results

Each line is a row of the specification or one of our own rows, at the corners tt (1.8 V, 27 °C),
ss (1.62 V, −40 °C, resistors and capacitors high) and ff (1.98 V, 85 °C, resistors and capacitors
low). The view says what was simulated. "extracted" means every block from its extraction, as the
lighter copy that `make pex` writes, the bank with its resistance network and the gain stage and
buffer with one effective series resistor on each RF net, joined by the core's estimated route and
wire loads. A block's own rows come from its full extraction, and "model" is the Python model
fitted from block simulations. A row with several values at a corner (code steps,
mismatch samples at tt) shows their range. Stretch rows gate nothing.

{table(["figure", "view", "limit", "tt", "ss", "ff", "status"], results)}

{crossings}The figures are from the {run_name}, whose verdict was {verdict}.

## Pins

{ports}

## Operating conditions

{conditions}

The tank centre is set by cap[3:0], which limqa_cal drives from cap_in with track low, or from its own
search with track high. The best capacitor code at each corner of the run was
{", ".join(f"{narrow[corner]['cap']} at {corner}" for corner in CORNERS)}.

{calibration_text(trace, run, run_name)}
{recalibration_text(drifts, models)}
{current_text(run)}
## Curves

![NARROW response at the held code]({curves["narrow"]})

NARROW gain from the core input pins to the buffer output at the calibrated (held) code, at each
corner ({narrow_caption}). Extracted, from the fine AC sweep of the narrow bench in the {run_name}.

![Q and onset against tail code]({curves["q"]})

Loaded Q against tail code from the pole fit of each code's AC response (solid, extracted, from the
{run_name}) and from the model (dashed, {view}), at each corner's capacitor code. The dotted lines mark
the transistor onsets ({", ".join(f"{onsets[corner]} at {corner}" for corner in CORNERS)}), the first
code whose poles lie in the right half plane. Codes from the onset up grow and are not plotted. The
grey band is the 40 to 150 window.

![WIDE response]({curves["wide"]})

WIDE gain at tail code 0 (slices off) and each corner's capacitor code. Extracted, from the AC sweep of
the narrow bench in the {run_name}.

![Noise figure]({curves["noise"]})

Noise figure against frequency on the model at tt ({view}), in WIDE and at the model's held code in
NARROW. {spot_text}

![Calibration transient]({curves["calibration"]})

Tank envelope over a whole calibration at tt, computed on the model ({view}) from the net tank
conductance, capacitance and ring limit at each trial code. The transistor transients of the benches
are too long to keep, so this is the model's envelope. Each trial is labelled with its code and
whether the envelope grows. The dotted lines mark the decision edges, and the solid line the end of
the calibration.

### Layout

Every block is drawn in Magic Tcl from the PDK's device generators, one script a block, and rendered
here from its GDS. The core joins them as the floorplan note sketches.

![limqa_gain layout](limqa_gain-layout.png)

limqa_gain, with the input pair and the cascodes each in one common-centroid row pair between dummy
fingers, the tank buses on metal 4 along the top edge and the bias MIMs on either side.

![limqa_negm layout](limqa_negm-layout.png)

limqa_negm, with the cross-coupled pair as one common-centroid array between dummy rows inside a vss
tap ring, and the tail rows point-symmetric about the reference diode.

![limqa_capbank layout](limqa_capbank-layout.png)

limqa_capbank, with its MIM units in a common-centroid arrangement, switches of two half-width devices
contacted along the whole strip, and the tank buses on metal 4 and 5 fed from the middle.

![limqa_buffer layout](limqa_buffer-layout.png)

limqa_buffer, with the two followers mirrored about the axis between the tank pads and the tail
mirror rows centred on its diode.

![limqa_detector layout](limqa_detector-layout.png)

limqa_detector, with the preamplifier pairs and the comparator input common-centroid between dummies,
the threshold capacitors side by side, and the bias resistors beside the preamplifier.

![limqa_bias layout](limqa_bias-layout.png)

limqa_bias, with the NMOS reference and turn-around cross-coupled in a tap ring and the PMOS diode and
its four outputs in one common-centroid row in one n-well.
"""
    (DOC / "datasheet.md").write_text(unwrap(text))


def default_run_name(folder):
    report = Path(folder) / "limqa" / "report.json"
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date()
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse failed: {error}") from None
    return f"signoff run of {date.isoformat()} on commit {commit}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="the signoff run folder")
    parser.add_argument("--run", help="name of the run, for the captions")
    args = parser.parse_args()

    require_run(args.signoff)
    run = Run(args.signoff)
    run_name = args.run or default_run_name(args.signoff)
    for picture in (f"{cell}-layout.png" for cell in LAYOUTS):
        if not (DOC / picture).exists():
            raise DatasheetError(f"doc/{picture} is missing (make layout_png renders it)")
    results = run.results()
    narrow = {corner: run.narrow(corner) for corner in CORNERS}

    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    models = fit_models()
    points = {corner: model.at() for corner, model in models.items()}
    view = models["tt"].setup.view
    print("datasheet: recalibration interval on the model", file=sys.stderr, flush=True)
    drifts = drift_results(models)

    print("datasheet: curves", file=sys.stderr, flush=True)
    curves = {
        "narrow": plot_responses(narrow, lambda data: data["held"], "narrow", run_name),
        "wide": plot_responses(narrow, lambda data: 0, "wide", run_name),
    }
    curves["q"], curves["onsets"] = plot_q(narrow, points, run_name)
    curves["noise"], curves["noise_spots"] = plot_noise(points["tt"], narrow["tt"], run, run_name, view)
    trace = calibration_trace(points["tt"])
    curves["calibration"] = plot_calibration(trace, run_name, view)

    write_datasheet(run, run_name, results, models, narrow, drifts, curves, trace)
    print("datasheet: wrote doc/datasheet.md and its curves", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, SimError, measure.MeasureError, ValueError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        sys.exit(1)
