#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# datasheet.py: datasheet tables and plots from the sign-off runs
# ---------------------------------------------------------------------------------------------------
import argparse
import csv
import datetime
import fnmatch
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

TOP = "retreg"
BLOCKS = ("retreg_ref", "retreg_bias", "retreg_ea", "retreg_bor")
ANALOG_CELLS = ("retreg_ref", "retreg_bias", "retreg_ea", "retreg_bor", "retreg_ss", "retreg_pass")
PLOT_LOAD = {"iload": 5e-4}
PLOTS = ("psrr.png", "vout_corners.png", "wake.png", "loadstep.png")
SETTLE_BAND = 0.02
FINAL_WINDOW = 20e-6
GENERATOR = "scripts/datasheet.py"

# the model's PSRR curve, once its bench writes one into its run folder (frequency and PSRR in dB)
MODEL_BENCH = "model"
MODEL_PSRR = "model_psrr.txt"
MODEL_PSRR_PENDING = "model_psrr"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------------------------------
@dataclass
class Figure:
    row: str
    corner: str
    at: dict
    value: float
    unit: str
    netlist: str
    where: str

    @property
    def folder(self):
        return self.where.partition(",")[0].strip().replace(" ", "_").replace("=", "_")


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error.__class__.__name__}: {error})")


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not a finite number")
    return value


def parse_where(text, where):
    # "CORNER NAME=VALUE ..., a note" (the note names a statistic over samples)
    words = text.partition(",")[0].split()
    if not words:
        raise InputError(f"{where}: empty corner")
    at = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise InputError(f"{where}: {word!r} is not NAME=VALUE")
        at[name] = parse_number(value, where)
    return words[0], at


def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: header {header!r}, expected row,where,value,unit,netlist")
    figures = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected 5")
        row, where_text, value, unit, netlist = fields
        place = f"{path}:{number}"
        corner, at = parse_where(where_text, place)
        figures.append(Figure(row, corner, at, parse_number(value, place), unit, netlist, where_text))
    if not figures:
        raise InputError(f"{path}: no figures")
    return figures


def read_table(path):
    # the sign-off's spec/table.md: its Status column, by the row's words
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise InputError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise InputError(f"{path}: header {header!r} has no Row and Status")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise InputError(f"{path}: {len(cells)} cells in {line!r}, expected {len(header)}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def read_pending(path):
    rows = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise InputError(f"{path}:{number}: {key} has no reason")
        rows[key] = reason.strip()
    return rows


def pending_reason(pending, key):
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")


def read_config(path, root):
    config = read_toml(path)
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_toml(Path(root) / name)
        for key, value in other.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    if not config.get("corner"):
        raise InputError(f"{path}: no [[corner]]")
    return config


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except ValueError as error:
        raise InputError(f"{path}: {error}")
    if not isinstance(report, dict) or "checks" not in report or "verdict" not in report:
        raise InputError(f"{path}: not a sign-off report (no verdict or checks)")
    return report


def read_prints(path):
    # every "name = number" that a run printed, echo and state lines alike; the last one holds
    prints = {}
    for line in read_text(path).splitlines():
        for name, value in re.findall(rf"\b([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", line):
            prints[name] = float(value)
    return prints


def read_columns(path, columns, least_rows=10, names=None):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        # wrdata with wr_vecnames heads the columns with the vectors' names
        if names is not None and not rows and words == names:
            continue
        if len(words) != columns:
            raise InputError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        rows.append([parse_number(word, f"{path}:{number}") for word in words])
    if len(rows) < least_rows:
        raise InputError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    return np.array(rows)


def read_wave(path, signals):
    # ngspice's wrdata writes a time column before each signal
    data = read_columns(path, 2 * signals)
    time = data[:, 0]
    for k in range(1, signals):
        if not np.array_equal(data[:, 2 * k], time):
            raise InputError(f"{path}: time column {2 * k + 1} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(signals)]


def read_curve(path):
    data = read_columns(path, 2, names=["frequency", "psrr"])
    frequency, psrr = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequency is not positive and increasing")
    return frequency, psrr


def file_time(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)


def stamp(moment):
    return moment.strftime("%Y-%m-%d %H:%M UTC")


# ---------------------------------------------------------------------------------------------------
# Measuring
# ---------------------------------------------------------------------------------------------------
def crossing(time, signal, level, rising=True, after=None):
    above = signal >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise InputError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    i = edges[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise InputError(f"fewer than two points from {start:g} to {stop:g} s")
    return trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def settled_time(time, signal, target, band, start):
    # first time after start from which the signal stays within band of target
    outside = (np.abs(signal - target) > band * abs(target)) & (time >= start)
    if not outside.any():
        return start
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= time.size:
        raise InputError("the signal does not settle before the end of the run")
    return time[last + 1]


def wake_measures(time, vout, ready, pd, vdd):
    half = 0.5 * vdd
    t_pd = crossing(time, pd, half, rising=False)
    t_ready = crossing(time, ready, half, rising=True, after=t_pd)
    vfinal = window_mean(time, vout, time[-1] - FINAL_WINDOW, time[-1])
    after = time >= t_pd
    return {
        "t_pd_us": t_pd * 1e6,
        "t_ready_us": t_ready * 1e6,
        "wake_us": (t_ready - t_pd) * 1e6,
        "settled_us": (settled_time(time, vout, vfinal, SETTLE_BAND, t_pd) - t_pd) * 1e6,
        "vfinal_v": vfinal,
        "overshoot_pct": max(100 * (vout[after].max() - vfinal) / vfinal, 0.0),
        "ready_error_pct": 100 * abs(np.interp(t_ready, time, vout) - vfinal) / vfinal,
    }


def loadstep_measures(time, vout, step):
    # windows end where each edge starts, so the other edge's response stays out of them
    t_up = crossing(time, step, 0.5, rising=True)
    t_down = crossing(time, step, 0.5, rising=False, after=t_up)
    start_up = crossing(time, step, 0.01, rising=True)
    start_down = crossing(time, step, 0.99, rising=False, after=t_up)
    before = window_mean(time, vout, start_up - 10e-6, start_up)
    loaded = window_mean(time, vout, start_down - FINAL_WINDOW, start_down)
    end = window_mean(time, vout, time[-1] - FINAL_WINDOW, time[-1])
    during = (time >= start_up) & (time <= start_down)
    after_up = time >= start_up
    outside = during & (np.abs(vout - loaded) > SETTLE_BAND * loaded)
    recovery = time[np.flatnonzero(outside)[-1]] - start_up if outside.any() else 0.0
    return {
        "t_up_us": t_up * 1e6,
        "t_down_us": t_down * 1e6,
        "vout_before_v": before,
        "vout_loaded_v": loaded,
        "vout_min_v": vout[after_up].min(),
        "vout_max_v": vout[after_up].max(),
        "droop_mv": (before - vout[after_up].min()) * 1e3,
        "peak_mv": (vout[time >= start_down].max() - end) * 1e3,
        "recovery_us": recovery * 1e6,
    }


def psrr_at(frequency, psrr, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise InputError(f"{at:g} Hz lies outside the curve ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(math.log10(at), np.log10(frequency), psrr))


# ---------------------------------------------------------------------------------------------------
# Rows and limits
# ---------------------------------------------------------------------------------------------------
def margin(value, low=None, high=None):
    # positive when the figure meets its limit, in the row's unit
    if low is None and high is None:
        raise InputError("a row with no limit")
    candidates = []
    if low is not None:
        candidates.append(value - low)
    if high is not None:
        candidates.append(high - value)
    return min(candidates)


def worst(figures, low=None, high=None):
    if not figures:
        raise InputError("no figure to pick the worst of")
    return min(figures, key=lambda figure: margin(figure.value, low, high))


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return f"at most {high:g} {unit}"


def condition_text(at):
    words = []
    for name, value in at.items():
        if name == "iload":
            words.append(f"{value * 1e6:g} uA")
        elif name == "temp":
            words.append(f"{value:g} C")
        elif name == "vdd":
            words.append(f"VDD {value:g} V")
        else:
            words.append(f"{name} {value:g}")
    return ", ".join(words)


def number_text(value, digits=4):
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.{digits - 1}e}"


def frequency_text(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def signed_text(value, digits=3):
    return ("+" if value >= 0 else "-") + number_text(abs(value), digits)


def expand(spec, corners):
    at = spec.get("at", {})
    keys = list(at)
    choices = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    if "corners" in spec:
        corners = spec["corners"]
    cases = []
    for corner in corners:
        for combination in itertools.product(*choices):
            cases.append((corner, dict(zip(keys, (float(value) for value in combination)))))
    return cases


def same_at(one, other):
    return one.keys() == other.keys() and all(math.isclose(one[k], other[k], rel_tol=1e-9) for k in one)


def cell_sources(cells_path):
    # the run's own cell file names each cell and whether Magic extracted it
    extracted, schematic = set(), set()
    for line in read_text(cells_path).splitlines():
        match = re.match(r"^\* (\w+)(, extracted by Magic)?\s*$", line)
        if match and match.group(1) in ANALOG_CELLS:
            (extracted if match.group(2) else schematic).add(match.group(1))
    return extracted, schematic


# benches whose figure is not a transistor netlist's, whatever cells their run holds
BENCH_SOURCES = {
    "model":    "model against the extracted core",
    "seqcheck": "RTL with the model",
    "seqreset": "RTL",
    "seqflow":  "routed layout",
}


def source_text(run_folder, netlist, bench=None):
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if netlist == "model":
        return "model"
    cells_path = Path(run_folder) / "cells.spice"
    if not cells_path.exists():
        return {"layout": "extracted", "schematic": "schematic"}.get(netlist, netlist)
    extracted, schematic = cell_sources(cells_path)
    if not extracted and not schematic:
        return {"layout": "extracted", "schematic": "schematic"}.get(netlist, netlist)
    if not schematic:
        return "extracted"
    if not extracted:
        return "schematic"
    if extracted == set(BLOCKS):
        return "extracted core"
    return "extracted " + ", ".join(sorted(extracted))


@dataclass
class Line:
    row: str
    corner: str
    at: dict
    limit: str
    figure: Figure | None = None
    margin: float | None = None
    source: str = ""
    run: str = ""
    missing: str = ""


def spec_lines(config, figures, pending, report, spec_dir, name=TOP):
    corner_names = [corner["name"] for corner in config["corner"]]
    # mismatch runs at the typical corner alone
    typical = [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"]
    benches = {bench["name"] for bench in config.get("bench", [])}
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    lines = []
    for spec in config.get("spec", []):
        row = spec["name"]
        low, high = spec.get("min"), spec.get("max")
        limit = limit_text(low, high, spec.get("unit", ""))
        own = [figure for figure in figures if figure.row == row]
        for corner, at in expand(spec, typical if spec.get("samples") else corner_names):
            line = Line(row, corner, at, limit)
            found = [figure for figure in own if figure.corner == corner and same_at(figure.at, at)]
            if len(found) > 1:
                raise InputError(f"values.csv: {len(found)} figures of {row} at {corner} {at}")
            if found:
                figure = found[0]
                bench = spec["figure"].split(".")[0]
                runs = [Path(spec_dir) / bench / figure.folder]
                label = f"{bench}/{figure.folder}"
                if spec.get("samples"):
                    # one folder a mismatch sample, FOLDER_sample_N
                    runs = [runs[0].with_name(f"{figure.folder}_sample_{n}") for n in range(1, spec["samples"] + 1)]
                    label = f"{bench}/{figure.folder}_sample_1 to _{spec['samples']}"
                for run in runs:
                    # a deck's run writes run.log, a command bench's command.log
                    if not ((run / "run.log").exists() or (run / "command.log").exists()):
                        raise InputError(f"{run}/run.log is missing (a run of {row} at {figure.where})")
                line.figure = figure
                line.margin = margin(figure.value, low, high)
                line.source = source_text(runs[0], figure.netlist, bench)
                line.run = label
            else:
                reason = pending_reason(pending, f"{name}:spec:{row}")
                bench = spec["figure"].split(".")[0]
                if reason is not None:
                    kind = "not built" if bench not in benches else "no figure"
                    line.missing = f"{kind}: {reason}"
                elif row in items and items[row].get("status") in ("fail", "error"):
                    line.missing = f"no figure: {items[row].get('text', '').strip()}"
                else:
                    raise InputError(f"{row} has no figure at {corner} {at}, and neither signoff/pending "
                                     f"nor the report says why")
            lines.append(line)
    return lines


# ---------------------------------------------------------------------------------------------------
# Markdown
# ---------------------------------------------------------------------------------------------------
def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    for row in rows:
        if len(row) != len(header):
            raise InputError(f"table row {row!r} has {len(row)} cells, expected {len(header)}")
        out.append("| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |")
    return "\n".join(out)


def row_title(spec):
    title = spec["name"]
    return f"{title} (stretch)" if spec.get("stretch") else title


def full_table(config, lines):
    titles = {spec["name"]: row_title(spec) for spec in config.get("spec", [])}
    rows = []
    for line in lines:
        if line.figure is None:
            figure, margin_cell, source, run = line.missing, "", "", ""
        else:
            figure = f"{number_text(line.figure.value, 5)} {line.figure.unit}"
            margin_cell = signed_text(line.margin)
            source, run = line.source, f"`{line.run}`"
        rows.append([titles[line.row], line.corner, condition_text(line.at), line.limit, figure, margin_cell,
                     source, run])
    return table(["Row", "Corner", "Condition", "Limit", "Figure", "Margin", "Netlist", "Run"], rows)


def summary_table(config, lines, status):
    rows = []
    for spec in config.get("spec", []):
        own = [line for line in lines if line.row == spec["name"]]
        measured = [line for line in own if line.figure is not None]
        missing = [line for line in own if line.figure is None]
        limit = own[0].limit
        if measured:
            bad = worst([line.figure for line in measured], spec.get("min"), spec.get("max"))
            line = next(line for line in measured if line.figure is bad)
            figure = f"{number_text(bad.value, 5)} {bad.unit}"
            where = ", ".join(word for word in (bad.corner, condition_text(bad.at)) if word)
            margin_cell = signed_text(line.margin)
            state = status.get(spec.get("about", ""), "")
            if not state:
                raise InputError(f"table.md has no status for {spec['name']} ({spec.get('about', '')!r})")
            if missing:
                state += f"; {len(missing)} of {len(own)} cases without figure"
        else:
            figure, where, margin_cell = "none", "", ""
            state = missing[0].missing
        rows.append([row_title(spec), limit, figure, where, margin_cell, state])
    return table(["Row", "Limit", "Worst figure", "Where", "Margin", "Status"], rows)


def block_table(blocks):
    rows = []
    for block in blocks:
        checks = block["report"]["checks"]
        for line in block["lines"]:
            if line.figure is None:
                figure, margin_cell = line.missing, ""
            else:
                figure = f"{number_text(line.figure.value, 5)} {line.figure.unit}"
                margin_cell = signed_text(line.margin)
            rows.append([block["name"], line.row, line.corner, line.limit, figure, margin_cell, line.source,
                         checks.get("drc", {}).get("status", "not run"),
                         checks.get("lvs", {}).get("status", "not run"),
                         number_text(block["report"].get("figures", {}).get(f"{block['name']}.area_um2", math.nan))])
    return table(["Block", "Row", "Corner", "Limit", "Figure", "Margin", "Netlist", "DRC", "LVS", "Area (um2)"],
                 rows)


# ---------------------------------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------------------------------
@dataclass
class Source:
    spec_dir: Path
    name: str
    command: str = ""
    single: bool = False


@dataclass
class Run:
    folder: Path
    source: Source
    bench: str
    corner: str
    at: dict

    @property
    def label(self):
        if self.source.single:
            return f"{self.source.name}/spec/{self.bench}/{self.folder.name}"
        return f"{self.bench}/{self.folder.name}"

    @property
    def time(self):
        return file_time(self.folder / "run.log")

    @property
    def command(self):
        if not self.source.single:
            return self.source.command
        at = ",".join(f"{key}={value:g}" for key, value in self.at.items())
        option = f" --at {at}" if at else ""
        return (f"signoff sim signoff/retreg.toml {self.bench} --corner {self.corner}{option} "
                f"--out {self.source.name}")


def folder_at(name, corner):
    # BENCH/CORNER_NAME_VALUE...: the run folder of one corner and one set of parameters
    if name != corner and not name.startswith(corner + "_"):
        return None
    words = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(words) % 2:
        return None
    at = {}
    for key, value in zip(words[::2], words[1::2]):
        try:
            at[key] = float(value)
        except ValueError:
            return None
    return at


def find_run(sources, bench, corner, at, needs="run.log"):
    for source in sources:
        base = source.spec_dir / bench
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            found = folder_at(folder.name, corner)
            if found is not None and same_at(found, at) and (folder / needs).exists():
                if not (folder / "run.log").exists():
                    raise InputError(f"{folder}/run.log is missing beside {needs}")
                return Run(folder, source, bench, corner, at)
    places = ", ".join(str(source.spec_dir / bench) for source in sources)
    raise InputError(f"no {bench} run at {corner} {condition_text(at)} with {needs} (looked in {places})")


def model_curve(sources, corner):
    # the model bench is a command, so its curve may lie in a folder of its own below the run's
    for source in sources:
        base = source.spec_dir / MODEL_BENCH
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            if folder.is_dir() and folder_at(folder.name, corner) == {}:
                found = sorted(folder.rglob(MODEL_PSRR))
                if found:
                    return found[0], found[0].relative_to(source.spec_dir).as_posix()
    return None, None


def single_sources(folders):
    sources = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise InputError(f"{folder} is missing")
        for run in sorted(folder.iterdir()):
            if (run / "spec").is_dir():
                sources.append(Source(run / "spec", str(run), single=True))
    return sources


def prints_table(sources, bench, names, columns, cases, required=()):
    rows = []
    for corner, at in cases:
        run = find_run(sources, bench, corner, at)
        prints = read_prints(run.folder / "run.log")
        for name in required:
            if name not in prints:
                raise InputError(f"{run.folder}/run.log: no {name}")
        cells = [corner, condition_text(at)]
        cells += [number_text(prints[name]) if name in prints else "no figure" for name in names]
        rows.append(cells + [f"`{run.label}`"])
    return table(["Corner", "Condition"] + columns + ["Run"], rows)


# ---------------------------------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------------------------------
COLOURS = {"tt_1v80_27c": "tab:blue", "ss_1v62_0c": "tab:orange", "ff_1v98_70c": "tab:red"}


def figure_axes(rows=1, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
    return pyplot, figure, [axis for (axis,) in axes]


def save(pyplot, figure, path, title):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Title": title, "Software": f"{GENERATOR} (make datasheet)"})
    pyplot.close(figure)


def plot_psrr(curves, model_curves, path):
    pyplot, figure, (axis,) = figure_axes()
    for corner, (frequency, psrr) in curves.items():
        axis.semilogx(frequency, psrr, color=COLOURS.get(corner), label=f"{corner}, transistors")
    for corner, (frequency, psrr) in model_curves.items():
        axis.semilogx(frequency, psrr, color=COLOURS.get(corner), linestyle="--", label=f"{corner}, model")
    axis.axhline(30, color="grey", linewidth=0.8, linestyle=":")
    axis.axvline(1e4, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(pyplot, figure, path, "PSRR at 500 uA")


def plot_wake(waves, path):
    pyplot, figure, (top, bottom) = figure_axes(2, 4.2)
    for corner, (time, vout, ready, pd) in waves.items():
        top.plot(time * 1e6, vout, color=COLOURS.get(corner), label=corner)
        bottom.plot(time * 1e6, ready, color=COLOURS.get(corner))
        bottom.plot(time * 1e6, pd, color=COLOURS.get(corner), linestyle=":", linewidth=0.8)
    top.set_xlim(0, 260)
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("READY, PD (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    save(pyplot, figure, path, "Wake-up at 500 uA")


def plot_loadstep(waves, path):
    pyplot, figure, (top, bottom) = figure_axes(2, 4.2)
    for corner, (time, vout, ready, step) in waves.items():
        top.plot(time * 1e6, vout, color=COLOURS.get(corner), label=corner)
        bottom.plot(time * 1e6, step * 500, color=COLOURS.get(corner))
    for level in (0.9, 1.1):
        top.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    top.set_xlim(240, 420)
    top.set_ylim(0.7, 1.3)
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("load (uA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    save(pyplot, figure, path, "Load step 0 to 500 uA after READY")


def plot_vout(lines, path):
    pyplot, figure, (axis,) = figure_axes()
    corners = sorted({line.corner for line in lines}, key=list(COLOURS).index)
    for corner in corners:
        own = sorted((line for line in lines if line.corner == corner), key=lambda line: line.at["iload"])
        axis.plot([line.at["iload"] * 1e6 for line in own], [line.figure.value for line in own], marker="o",
                  color=COLOURS.get(corner), label=corner)
    for level in (0.9, 1.1):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("VOUT (V)")
    axis.set_ylim(0.88, 1.12)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(pyplot, figure, path, "VOUT over corners and load")


# ---------------------------------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------------------------------
def signed_figure(lines, row, corner, at):
    found = [line for line in lines if line.row == row and line.corner == corner and same_at(line.at, at)
             and line.figure is not None]
    return f"{number_text(found[0].figure.value, 5)} {found[0].figure.unit}" if found else "no figure"


def run_note(run, signoff_time):
    if not run.source.single:
        return "the sign-off run"
    when = stamp(run.time)
    relation = "older than" if run.time < signoff_time else "after"
    return f"a single run of {when}, {relation} the sign-off run"


def fill(template, fragments):
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    unknown = used - fragments.keys()
    if unknown:
        raise InputError(f"the template asks for {', '.join(sorted(unknown))}, which the generator does not make")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: fragments[match.group(1)], template)


def build(root, signoff_dir, single_dirs, template_path, out_path, fig_dir, about=""):
    root = Path(root)
    signoff_dir = Path(signoff_dir)
    top_dir = signoff_dir / TOP
    spec_dir = top_dir / "spec"
    config = read_config(root / "signoff" / f"{TOP}.toml", root)
    report = read_report(top_dir / "report.json")
    figures = read_values(spec_dir / "values.csv")
    status = read_table(spec_dir / "table.md")
    pending = read_pending(root / "signoff" / "pending")
    template = read_text(template_path)
    signoff_time = file_time(top_dir / "report.json")

    signoff_source = Source(spec_dir, str(top_dir), f"signoff run signoff/{TOP}.toml")
    sources = [signoff_source] + single_sources(single_dirs)
    corner_names = [corner["name"] for corner in config["corner"]]
    vdd = {corner["name"]: corner["vdd"] for corner in config["corner"]}
    lines = spec_lines(config, figures, pending, report, spec_dir)

    # drawn blocks
    blocks = []
    for name in BLOCKS:
        block_config = read_config(root / "signoff" / f"{name}.toml", root)
        block_dir = signoff_dir / name
        block_report = read_report(block_dir / "report.json")
        block_figures = read_values(block_dir / "spec" / "values.csv")
        block_lines = spec_lines(block_config, block_figures, pending, block_report, block_dir / "spec", name)
        blocks.append({"name": name, "report": block_report, "lines": block_lines,
                       "time": file_time(block_dir / "report.json")})

    # plots, beside the pictures made elsewhere (make layout-png)
    fig_dir = Path(fig_dir)
    for name in sorted(set(re.findall(r"\]\(fig/([\w.-]+)\)", template)) - set(PLOTS)):
        if not (fig_dir / name).exists():
            raise InputError(f"{fig_dir / name} is missing, and the template shows it")
    plot_runs = []

    curves, model_curves, model_files, psrr_rows = {}, {}, [], []
    for corner in corner_names:
        run = find_run(sources, "psrr", corner, PLOT_LOAD, "psrr_curve.txt")
        frequency, psrr = read_curve(run.folder / "psrr_curve.txt")
        curves[corner] = (frequency, psrr)
        model_path, model_label = model_curve(sources, corner)
        if model_path is not None:
            model_curves[corner] = read_curve(model_path)
            model_files.append(f"`{model_label}`")
        low = int(np.argmin(psrr))
        psrr_rows.append([corner, f"{psrr_at(frequency, psrr, 1e4):.2f} dB",
                          signed_figure(lines, "psrr_10k", corner, PLOT_LOAD),
                          f"{psrr_at(frequency, psrr, 10.0):.2f} dB",
                          f"{psrr[low]:.2f} dB at {frequency_text(frequency[low])}", f"`{run.label}`",
                          run_note(run, signoff_time)])
        plot_runs.append(("psrr.png", run))
    if model_curves:
        model_text = (f"The dashed curves are the model's at {', '.join(model_curves)}, written by its bench "
                      f"({', '.join(model_files)}).")
    else:
        reason = pending_reason(pending, MODEL_PSRR_PENDING) or "no model curve has been written"
        model_text = (f"The model's curve, from 10 Hz to 10 MHz, is not drawn yet: {reason} "
                      f"(signoff/pending, {MODEL_PSRR_PENDING}). Once the model bench writes {MODEL_PSRR} "
                      f"into its run folders, `make datasheet` draws it dashed on the same axes.")

    waves, wake_rows = {}, []
    for corner in corner_names:
        run = find_run(sources, "wake", corner, PLOT_LOAD, "wake_wave.txt")
        time, (vout, ready, pd) = read_wave(run.folder / "wake_wave.txt", 3)
        try:
            measures = wake_measures(time, vout, ready, pd, vdd[corner])
        except InputError as error:
            raise InputError(f"{run.folder}/wake_wave.txt: {error}")
        waves[corner] = (time, vout, ready, pd)
        wake_rows.append([corner, f"{measures['wake_us']:.1f} us", signed_figure(lines, "wake", corner, PLOT_LOAD),
                          f"{measures['settled_us']:.1f} us",
                          f"{measures['vfinal_v']:.4f} V", f"{measures['ready_error_pct']:.2f} %",
                          f"{measures['overshoot_pct']:.3f} %", f"`{run.label}`", run_note(run, signoff_time)])
        plot_runs.append(("wake.png", run))

    steps, step_rows = {}, []
    for corner in corner_names:
        run = find_run(sources, "loadstep", corner, PLOT_LOAD, "loadstep_wave.txt")
        time, (vout, ready, step) = read_wave(run.folder / "loadstep_wave.txt", 3)
        try:
            measures = loadstep_measures(time, vout, step)
        except InputError as error:
            raise InputError(f"{run.folder}/loadstep_wave.txt: {error}")
        steps[corner] = (time, vout, ready, step)
        step_rows.append([corner, f"{measures['vout_before_v']:.4f} V", f"{measures['droop_mv']:.1f} mV",
                          f"{measures['peak_mv']:.1f} mV", f"{measures['vout_min_v']:.4f} V",
                          signed_figure(lines, "loadstep_vout_min", corner, PLOT_LOAD),
                          f"{measures['vout_max_v']:.4f} V",
                          signed_figure(lines, "loadstep_vout_max", corner, PLOT_LOAD),
                          f"{measures['recovery_us']:.1f} us",
                          f"`{run.label}`", run_note(run, signoff_time)])
        plot_runs.append(("loadstep.png", run))

    vout_lines = [line for line in lines if line.row == "vout" and line.figure is not None]
    if not vout_lines:
        raise InputError(f"{spec_dir}/values.csv: no figure of vout")

    singles = sorted({(run.source.name, run.command, stamp(run.time)) for _, run in plot_runs
                      if run.source.single})
    single_rows = [[f"`{name}`", f"`{command}`", when] for name, command, when in singles]

    wake_cases = [(corner, at) for corner, at in expand(next(spec for spec in config["spec"]
                                                               if spec["name"] == "wake"), corner_names)]
    fragments = {
        "SIGNOFF_RUN": (f"`signoff run signoff/{TOP}.toml` (signoff {report.get('version', '?')}), verdict "
                        f"{report['verdict']}, report written {stamp(signoff_time)}"
                        + (f", {about}" if about else "")),
        "BLOCK_RUNS": "; ".join(f"{block['name']} {block['report']['verdict']} ({stamp(block['time'])})"
                                for block in blocks),
        "SUMMARY_TABLE": summary_table(config, lines, status),
        "SPEC_TABLE": full_table(config, lines),
        "BLOCK_TABLE": block_table(blocks),
        "POWERUP_TABLE": prints_table(sources[:1], "powerup", ["ready_ramp_max", "vref_at_pd", "vrefh_at_ready",
                                                                "vout_at_ready", "vfinal", "first_wake_us",
                                                                "ready_err_pct"],
                                      ["READY during ramp (V)", "VREF at PD release (V)", "VREFH at READY (V)",
                                       "VOUT at READY (V)", "VOUT final (V)", "first_wake_us", "ready_err_pct"],
                                      [(corner, PLOT_LOAD) for corner in corner_names]),
        "SEQUENCE_TABLE": prints_table(sources[:1], "wake", ["bias_us", "settle_us", "wake_us", "vfinal",
                                                              "overshoot_pct"],
                                       ["BIAS (us)", "HANDOFF to READY (us)", "wake_us", "VOUT final (V)",
                                        "overshoot (%)"], wake_cases),
        "LOADSTEP_PRINTS": prints_table(sources[:1], "loadstep", ["droop_mv", "peak_mv", "recovery_us",
                                                                   "vout_min_v", "vout_max_v"],
                                        ["droop (mV)", "peak (mV)", "recovery (us)", "VOUT min (V)",
                                         "VOUT max (V)"], [(corner, PLOT_LOAD) for corner in corner_names]),
        "PSRR_TABLE": table(["Corner", "At 10 kHz (curve)", "psrr_10k (sign-off)", "At 10 Hz", "Lowest",
                             "Run", "Made by"], psrr_rows),
        "MODEL_PSRR": model_text,
        "WAKE_TABLE": table(["Corner", "PD to READY", "wake (sign-off)", "VOUT within 2 %", "VOUT final",
                             "VOUT error at READY",
                             "Overshoot", "Run", "Made by"], wake_rows),
        "LOADSTEP_TABLE": table(["Corner", "VOUT before", "Droop", "Peak", "VOUT min",
                                 "loadstep_vout_min (sign-off)", "VOUT max", "loadstep_vout_max (sign-off)",
                                 "Recovery", "Run", "Made by"], step_rows),
        "SINGLE_RUNS": table(["Folder", "Command", "Run log written"], single_rows) if single_rows
        else "Every waveform is from the sign-off run itself.",
        "PENDING_PARTS": "\n".join(f"- {key}: {reason}" for key, reason in pending.items() if ":" not in key)
        or "None.",
    }
    header = (f"<!-- Generated by {GENERATOR} (make datasheet) from {Path(template_path).as_posix()} and the "
              f"sign-off runs in {signoff_dir.as_posix()}. Edit the template, not this file. -->\n")
    text = header + fill(template, fragments)

    # outputs, once every input has been read
    fig_dir.mkdir(parents=True, exist_ok=True)
    plot_psrr(curves, model_curves, fig_dir / "psrr.png")
    plot_wake(waves, fig_dir / "wake.png")
    plot_loadstep(steps, fig_dir / "loadstep.png")
    plot_vout(vout_lines, fig_dir / "vout_corners.png")
    Path(out_path).write_text(text)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from the sign-off runs.")
    parser.add_argument("--root", default=".")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--runs", action="append", default=[],
                        help="a folder of single `signoff sim` runs that hold waveforms")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--fig", default="doc/fig")
    parser.add_argument("--about", default="", help="words on how the sign-off run was made")
    args = parser.parse_args(argv[1:])
    try:
        build(args.root, args.signoff, args.runs, args.template, args.out, args.fig, args.about)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except (KeyError, StopIteration) as error:
        print(f"datasheet: missing entry {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
