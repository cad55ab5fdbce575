#!/usr/bin/env python3
"""Rewrites the generated parts of docs/datasheet.md and its curves from a sign-off run."""

import argparse
import csv
import datetime
import fnmatch
import glob
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

SCRIPTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(SCRIPTS)
sys.path.insert(0, SCRIPTS)
import ramp_measure as rm  # noqa: E402
import seq_counts  # noqa: E402

MODEL_BENCHES = {"lock", "mismatch", "logic"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CODE_COLUMNS = ["code", "sense_v", "inl_lsb", "dnl_lsb"]
TRAJECTORY_COLUMNS = ["period", "vfb_v", "f0_mhz", "end_error_mv"]
LOCK_PLOT_PERIODS = 16
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
VCO_POINT = re.compile(r"^\s*vco_point\s+(\S+)\s+(\S+)\s*$")
BLOCK = re.compile(r"<!-- generated: (\w+) -->\n.*?<!-- end: \1 -->", re.S)
MINUS = "\u2212"


class DatasheetError(RuntimeError):
    pass


# number formats

def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{max(digits - 1 - int(math.floor(math.log10(abs(value)))), 0)}f}"
    return text.replace("-", MINUS)


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


# configuration, limits and the pending list

def load_config(path, root):
    """One configuration with its includes merged; each row remembers whether it came from an included file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    merged = {"name": os.path.splitext(os.path.basename(path))[0], "corner": [], "spec": [], "bench": [],
              "cell": [], "library": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(os.path.join(root, include), root)
        for key in ("corner", "spec", "bench", "cell", "library"):
            merged[key] += [dict(entry, locked=True) if key == "spec" else entry for entry in inner[key]]
    for key in ("corner", "bench", "cell"):
        merged[key] += data.get(key, [])
    merged["spec"] += [dict(entry, locked=False) for entry in data.get("spec", [])]
    merged["library"] += data.get("library", {}).get("cells", [])
    return merged


def check_config(config, path):
    if not config["corner"]:
        raise DatasheetError(f"{path}: no corners")
    names = set()
    for spec in config["spec"]:
        name = spec.get("name")
        if not name or not isinstance(spec.get("figure"), str) or "." not in spec["figure"]:
            raise DatasheetError(f"{path}: a row without a name or a BENCH.NAME figure: {spec}")
        if name in names:
            raise DatasheetError(f"{path}: row {name} is defined twice")
        names.add(name)
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {name} has neither min nor max")
        for bound in ("min", "max"):
            if bound in spec and (isinstance(spec[bound], bool) or not isinstance(spec[bound], (int, float))):
                raise DatasheetError(f"{path}: row {name} has a {bound} that is not a number")


def read_pending(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    pending = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, config_name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config_name, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason or "listed as open"
    return None


def first_words(reason, count=12):
    clause = re.split(r"[;:,(]", reason, maxsplit=1)[0].strip()
    words = clause.split()
    return " ".join(words[:count]) + (" ..." if len(words) > count or clause != reason.strip() else "")


# values of a run

def read_csv(path, columns):
    """The lines of a CSV file under exactly these column names, each with exactly that many fields."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            lines = list(reader)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if header != columns:
        raise DatasheetError(f"{path}: header {header}, expected {columns}")
    for number_of_line, fields in enumerate(lines, start=2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number_of_line}: {len(fields)} fields, expected {len(columns)}")
    return lines


def read_values(path):
    lines = read_csv(path, VALUE_COLUMNS)
    values = []
    for number_of_line, fields in enumerate(lines, start=2):
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise DatasheetError(f"{path}:{number_of_line}: no row or no place")
        values.append({"row": row, "where": where, "unit": unit, "netlist": netlist,
                       "value": finite(text, f"{path}:{number_of_line}")})
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def place(where, corners):
    """Corner and swept parameters of a values.csv place such as 'tt vramp=0.5' or 'tt, 3sigma of 30 samples'."""
    head = where.split(",")[0].split()
    if not head or head[0] not in corners:
        raise DatasheetError(f"place '{where}' names no corner of the configuration")
    parameters = {}
    for item in head[1:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise DatasheetError(f"place '{where}' cannot be read")
        parameters[key] = finite(value, f"place '{where}'")
    return head[0], parameters


def margin(value, spec):
    """Distance to the nearer bound, positive inside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "max" in spec:
        return f"\u2264 {number(spec['max'])}"
    return f"\u2265 {number(spec['min'])}"


def expected_corners(spec, corners):
    if "corners" in spec:
        return list(spec["corners"])
    if "samples" in spec:
        return [corners[0]]
    return list(corners)


def summarise(spec, entries, corners, reason):
    """Per corner the worst value (least margin), the row's worst, its margin and its status."""
    at = spec.get("at", {})
    sweeps = [dict(zip(at, combination)) for combination in
              itertools.product(*[value if isinstance(value, list) else [value] for value in at.values()])]
    by_corner = {}
    for entry in entries:
        corner, parameters = place(entry["where"], corners)
        by_corner.setdefault(corner, []).append((entry["value"], parameters))
    missing = []
    for corner in expected_corners(spec, corners):
        found = by_corner.get(corner, [])
        if not found:
            missing.append(corner)
            continue
        for sweep in sweeps:
            if not any(all(math.isclose(parameters.get(key, math.nan), float(value)) for key, value in
                           sweep.items()) for _, parameters in found):
                missing.append(f"{corner} " + " ".join(f"{key}={value}" for key, value in sweep.items()))
    if missing and reason is None:
        raise DatasheetError(f"row {spec['name']} has no value at {', '.join(missing)}")

    cells, worst = {}, None
    for corner, found in by_corner.items():
        ranked = sorted(found, key=lambda item: margin(item[0], spec))
        if "samples" in spec and len(found) > 1:
            low, high = min(value for value, _ in found), max(value for value, _ in found)
            cells[corner] = f"{number(low)} to {number(high)}"
        else:
            cells[corner] = number(ranked[0][0])
        if worst is None or margin(ranked[0][0], spec) < margin(worst[0], spec):
            worst = (ranked[0][0], corner)

    if worst is None:
        status = "open, no value in this run"
    else:
        met = margin(worst[0], spec) >= 0
        status = "met" if met else "missed"
        if spec.get("stretch"):
            status = f"stretch, {status}"
    if reason is not None:
        status = f"open: {first_words(reason)}" + (f" ({'met' if margin(worst[0], spec) >= 0 else 'missed'} "
                                                    "in this run)" if worst else "; no value in this run")
    return {"cells": cells, "worst": worst, "margin": None if worst is None else margin(worst[0], spec),
            "status": status, "missing": missing}


# where a figure comes from

def block_files(deck, root):
    try:
        with open(os.path.join(root, deck)) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read bench deck {deck}: {error}") from error
    texts = [text]
    for include in re.findall(r"^\s*\.include\s+\$ROOT/(blocks/\S+)", text, re.M | re.I):
        try:
            with open(os.path.join(root, include)) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise DatasheetError(f"{deck} includes {include}, which cannot be read: {error}") from error
    # comments name blocks too ("same as the vi cascode"), so they go before the search
    return [re.sub(r"^\s*\*.*$|\$.*$", "", text, flags=re.M) for text in texts]


def bench_sources(config, root):
    """For each bench: 'model', 'extracted layout', 'extracted core, schematic blocks' or 'schematic'."""
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    library = drawn | set(config["library"])
    sources = {}
    for bench in config["bench"]:
        name = bench["name"]
        if name in MODEL_BENCHES:
            sources[name] = "model"
            continue
        if "deck" in bench:
            texts = block_files(bench["deck"], root)
            used = {cell for cell in library for text in texts
                    if re.search(rf"^\s*X\S*\s.*\s{re.escape(cell)}(\s|$)", text, re.M | re.I)}
        else:
            cells = bench.get("cell", [])
            used = set([cells] if isinstance(cells, str) else cells)
        if not used & drawn:
            sources[name] = "schematic"
        else:
            sources[name] = "extracted core, schematic blocks" if used - drawn else "extracted layout"
    return sources


def source_of(spec, entries, sources):
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench == "flow":
        return "OpenROAD flow"
    if entries and all(entry["netlist"] == "layout" for entry in entries):
        return "extracted layout"
    if bench not in sources:
        raise DatasheetError(f"row {spec['name']}: bench {bench} is not in the configuration")
    return sources[bench]


# the table of rows

def row_tables(configs, values, pending, root):
    """Markdown tables, one for each group of rows: the specification's, the drawn core's, the project's."""
    groups = []
    for config in configs:
        corners = [corner["name"] for corner in config["corner"]]
        sources = bench_sources(config, root)
        known = {spec["name"] for spec in config["spec"]}
        strays = sorted({entry["row"] for entry in values[config["name"]]} - known)
        if strays:
            raise DatasheetError(f"{config['name']} values.csv holds rows that the configuration lacks: "
                                 f"{', '.join(strays)}")
        locked = [spec for spec in config["spec"] if spec["locked"]]
        own = [spec for spec in config["spec"] if not spec["locked"]]
        for title, specs in ((config["title_locked"], locked), (config["title_own"], own)):
            if specs:
                groups.append((title, corners, [(config, spec, sources) for spec in specs]))

    lines, unmeasured = [], []
    for title, corners, rows in groups:
        lines += [f"**{title}**", "",
                  "| row | limit | unit | " + " | ".join(corners) + " | margin | from | status |",
                  "|---|---|---|" + "---|" * len(corners) + "---|---|---|"]
        for config, spec, sources in rows:
            entries = [entry for entry in values[config["name"]] if entry["row"] == spec["name"]]
            unit = spec.get("unit", "")
            for entry in entries:
                if entry["unit"] != unit:
                    raise DatasheetError(f"row {spec['name']}: unit '{entry['unit']}' in values.csv, "
                                         f"'{unit}' in the limits")
            reason = pending_reason(pending, config["name"], spec["name"])
            summary = summarise(spec, entries, corners, reason)
            if summary["worst"] is None:
                unmeasured.append(spec["name"])
            about = spec.get("about", spec["name"]).replace("|", "\\|")
            cells = [summary["cells"].get(corner, "") for corner in corners]
            shown_margin = "" if summary["margin"] is None else number(summary["margin"], 3)
            lines.append(f"| {about} (`{spec['name']}`) | {limit_text(spec)} | {unit} | " + " | ".join(cells) +
                         f" | {shown_margin} | {source_of(spec, entries, sources)} | {summary['status']} |")
        lines.append("")
    if unmeasured:
        lines.append("Rows with no value in this run: " + ", ".join(f"`{name}`" for name in unmeasured) + ".")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


# run folders and logs

def run_label(run_dir):
    values = os.path.join(run_dir, "spec", "values.csv")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(values), datetime.timezone.utc)
    result = subprocess.run(["git", "-C", run_dir, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = result.stdout.strip() if result.returncode == 0 else ""
    where = f"at commit {commit}, " if commit else ""
    return f"sign-off run {where}finished {stamp:%Y-%m-%d %H:%M} UTC"


def figures_in(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures, text


def figure_from(path, name):
    figures, _ = figures_in(path)
    if name not in figures or not math.isfinite(figures[name]):
        raise DatasheetError(f"{path} prints no {name}")
    return figures[name]


# curves

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=80)
    plotting().close(figure)
    return name


def vco_curve(folder, vdd):
    """f0 against VFB: the bench's vco_point lines, or else the PH1 waveforms of its sweep."""
    log = os.path.join(folder, "command.log")
    _, text = figures_in(log)
    points = [VCO_POINT.match(line) for line in text.splitlines()]
    points = [(finite(match.group(1), log), finite(match.group(2), log)) for match in points if match]
    if points:
        vfb, f0 = np.array(points).T
    else:
        import ramp
        names = [f"vco_{int(round(point * 100)):03d}" for point in ramp.SWEEP_VFB]
        try:
            vfb, f0 = ramp.sweep_curve({"dir": folder, "vdd": vdd}, names)
        except rm.WaveformError as error:
            raise DatasheetError(f"{folder}: no vco_point lines and no usable sweep: {error}") from error
    if len(vfb) < 2 or np.any(np.diff(vfb) <= 0) or np.any(f0 <= 0):
        raise DatasheetError(f"{folder}: the VCO sweep is not a rising list of VFB with positive f0")
    return vfb, f0


def read_table(path, columns, open_end=False):
    """A numeric CSV whose first column counts up by one; with open_end the last line may leave its last field empty."""
    lines = read_csv(path, columns)
    table = []
    for index, fields in enumerate(lines, start=2):
        last = open_end and index == len(lines) + 1
        table.append([math.nan if last and text == "" and column == len(columns) - 1
                      else finite(text, f"{path}:{index}") for column, text in enumerate(fields)])
    if len(table) < 2:
        raise DatasheetError(f"{path}: fewer than two lines")
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) != 1):
        raise DatasheetError(f"{path}: the first column does not count up by one")
    return table


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: expected two finite columns, frequency and density")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0 or np.any(data[:, 1] < 0):
        raise DatasheetError(f"{path}: frequencies must rise from above zero and densities be positive")
    return data[:, 0], data[:, 1]


def integrated(frequency, density):
    return math.sqrt(float(np.sum(0.5 * (density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency))))


def lock_runs(spec_dir, corners):
    """Lock trajectories by (corner, f0_start_pct), from folder names such as tt_f0_start_pct_-25."""
    runs = {}
    for path in sorted(glob.glob(os.path.join(spec_dir, "lock", "*", "trajectory.csv"))):
        folder = os.path.basename(os.path.dirname(path))
        for corner in corners:
            match = re.fullmatch(rf"{re.escape(corner)}_f0_start_pct_([-+]?[0-9.]+)", folder)
            if match:
                runs[(corner, finite(match.group(1), path))] = path
    return runs


def sequence_levels(counts, cycle):
    """Levels of the sequencer's outputs during one clock cycle after reset, decoded as seq.sv decodes them."""
    signals = {}
    if cycle < counts["N_POWERUP"]:
        signals.update(PRE=int(cycle != counts["N_POWERUP"] - 1), RST=1, WIDE=1, ARM=0, AZ=1, TRK=1, RUN=0, XFR=0,
                       CODE0=0, FINE=0, READY=0)
        return signals
    elapsed = cycle - counts["N_POWERUP"]
    count = elapsed % counts["PERIOD"]
    signals.update(PRE=0, RST=int(count < counts["N_RESET"]), WIDE=int(count < counts["WIDE_OFF"]),
                   ARM=int(counts["ARM_ON"] <= count < counts["SAMPLE"]), AZ=int(count < counts["SAMPLE"]),
                   TRK=int(count < counts["TRK_OFF"]),
                   RUN=int(counts["RUN_ON"] <= count < counts["SAMPLE"]),
                   XFR=int(counts["XFR_ON"] <= count < counts["XFR_OFF"]),
                   CODE0=int(count == counts["CODE0"]),
                   FINE=int(elapsed >= counts["N_ACQ"] * counts["PERIOD"] + counts["FINE_ON"]),
                   READY=int(elapsed >= counts["N_READY"] * counts["PERIOD"]))
    return signals


def sequence_windows(counts):
    """Power-up, the first period, and the starts of the periods in which FINE and READY rise."""
    start = counts["N_POWERUP"]
    fine_period = start + counts["N_ACQ"] * counts["PERIOD"]
    ready_period = start + counts["N_READY"] * counts["PERIOD"]
    return [(0, start, "power-up"), (start, start + counts["PERIOD"], "period 1"),
            (fine_period, fine_period + counts["RUN_ON"], f"period {counts['N_ACQ'] + 1}"),
            (ready_period, ready_period + counts["RUN_ON"], f"period {counts['N_READY'] + 1}")]


def draw_sequence(counts, folder):
    plt = plotting()
    windows = sequence_windows(counts)
    names = list(sequence_levels(counts, 0))
    edges = []
    for begin, end, _ in windows:
        points = {begin, end}
        previous = sequence_levels(counts, begin)
        for cycle in range(begin + 1, end):
            levels = sequence_levels(counts, cycle)
            if levels != previous:
                points.add(cycle)
            previous = levels
        edges.append(sorted(points))

    # Each span between edges gets a width that grows with the log of its length, so one-cycle gaps
    # stay visible beside the 1024 codes.
    position, mapping, gap = 0.0, [], 1.5
    for points in edges:
        xs = [position]
        for left, right in zip(points, points[1:]):
            xs.append(xs[-1] + 1 + math.log2(right - left))
        mapping.append(xs)
        position = xs[-1] + gap

    figure, axis = plt.subplots(figsize=(9.5, 5))
    for row, name in enumerate(names):
        base = (len(names) - 1 - row) * 1.5
        axis.text(-0.5, base + 0.4, name, ha="right", va="center", fontsize=8)
        for points, xs in zip(edges, mapping):
            trace_x, trace_y = [], []
            for index, (left, right) in enumerate(zip(points, points[1:])):
                level = sequence_levels(counts, left)[name]
                trace_x += [xs[index], xs[index + 1]]
                trace_y += [base + 0.8 * level] * 2
            axis.plot(trace_x, trace_y, color="tab:blue", linewidth=1.2)
    top = len(names) * 1.5
    for (begin, end, label), points, xs in zip(windows, edges, mapping):
        axis.text((xs[0] + xs[-1]) / 2, top + 0.6, label, ha="center", fontsize=8, weight="bold")
        for index, (left, right) in enumerate(zip(points, points[1:])):
            axis.text((xs[index] + xs[index + 1]) / 2, top - 0.1, str(right - left), ha="center", fontsize=6,
                      rotation=90 if right - left < 10 else 0)
        for x in xs:
            axis.axvline(x, color="0.85", linewidth=0.5, zorder=0)
    phases = [("reset", 0, counts["N_RESET"]), ("hold", counts["N_RESET"], counts["RUN_ON"]),
              ("pre-roll", counts["RUN_ON"], counts["CODE0"]), ("codes 0 to 1023", counts["CODE0"], counts["SAMPLE"]),
              ("calibrate", counts["SAMPLE"], counts["PERIOD"])]
    for (begin, end, _), points, xs in list(zip(windows, edges, mapping))[1:]:
        for label, left, right in phases:
            if begin + left >= end:
                continue
            x_left, x_right = np.interp([begin + left, min(begin + right, end)], points, xs)
            axis.annotate("", (x_left, -0.35), (x_right, -0.35),
                          arrowprops=dict(arrowstyle="<->", linewidth=0.6, shrinkA=0, shrinkB=0))
            axis.text((x_left + x_right) / 2, -0.75, label, ha="center", va="top", fontsize=7)
    for xs, following in zip(mapping, mapping[1:]):
        axis.text((xs[-1] + following[0]) / 2, top / 2, "\u2248", ha="center", va="center", fontsize=14)
    axis.set_xlim(-3.5, position)
    axis.set_ylim(-1.3, top + 1.3)
    axis.axis("off")
    axis.set_title("Sequencer outputs, cycles of the 125 MHz clock (from rtl/seq_pkg.sv, not to scale)",
                   fontsize=9)
    return save(figure, folder, "sequence.png")


def sequence_table(counts):
    phases = [("power-up, once", "N_POWERUP", "PRE connects VPRE to VFB and opens one cycle before the end; "
               "RST, AZ and TRK closed"),
              ("reset and auto-zero", "N_RESET", f"RST shorts C1; AZ and TRK closed; the offset store settles "
               f"through its wide path (WIDE) for the first {counts['WIDE_OFF']} cycles and through its narrow "
               f"one for the last {counts['N_QUIET']}"),
              ("hold", "N_HOLD", f"RST open; AZ and TRK closed; ARM moves the store's plate to VH and drops the "
               f"start lift {counts['N_ARM']} cycles in, so the ramp rests at its start level before RUN"),
              ("pre-roll", "N_PRE", "RUN on, so the far end of the ladder reaches the ramp's full slope"),
              ("ramp", "N_CODES", "codes 0 to 1023, CODE0 high during code 0; AZ opens and RUN stops at the "
               "code-1024 edge, TRK one cycle later"),
              ("calibrate", "N_CAL", f"XFR for {counts['N_XFR']} cycles from the second cycle; AZ closes "
               "again at the next period")]
    lines = ["| phase | cycles | count | what happens |", "|---|---|---|---|"]
    lines += [f"| {phase} | {counts[key]} | `{key}` | {what} |" for phase, key, what in phases]
    lines += ["", f"One period is {counts['PERIOD']} cycles ({number(counts['PERIOD'] * 8e-3, 4)} \u00b5s at "
              f"125 MHz). FINE rises {counts['FINE_ON']} cycles into period {counts['N_ACQ'] + 1}, once the loop "
              f"has acquired, and joins C4x beside C4 for the tracking loop gain; READY rises "
              f"{counts['N_READY']} periods after power-up. ARM and WIDE repeat every period; FINE and READY "
              "stay high until reset."]
    return "\n".join(lines) + "\n"


# layout

def gds_size(path, cell):
    """Width and height in um of a cell's bounding box, read with KLayout's Python module."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no GDS at {path}: run make layout first")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "cell = layout.cell(sys.argv[2])\n"
              "box = cell.dbbox() if cell else None\n"
              "print(box.width(), box.height()) if box and not box.empty() else sys.exit('no such cell')\n")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    for interpreter in dict.fromkeys([sys.executable, python]):
        result = subprocess.run([interpreter, "-c", script, path, cell], capture_output=True, text=True)
        if result.returncode == 0:
            width, height = (finite(text, path) for text in result.stdout.split())
            return width, height
    raise DatasheetError(f"cannot read {cell} from {path} with KLayout: {result.stderr.strip()[-300:]}")


# the whole datasheet

class Run:
    def __init__(self, run_dir, draft):
        self.draft = draft
        self.spec = os.path.join(run_dir, "spec")
        self.label = run_label(run_dir)
        self.missing = []

    def lack(self, what, error):
        """A curve's missing input fails, except in a draft, where the datasheet says what is missing."""
        if not self.draft:
            raise error
        self.missing.append(what)
        return f"*Not in this run:* {what} ({error}).\n"


def generate(args):
    root = args.root
    configs = []
    for path, locked_title, own_title in ((args.config, "Rows of the specification",
                                           "Rows of the project, which guard findings of the design review"),
                                          (args.core_config, "Rows of the drawn core alone (extracted layout)",
                                           "Rows of the drawn core, the project's")):
        config = load_config(path, root)
        check_config(config, path)
        config.update(title_locked=locked_title, title_own=own_title)
        configs.append(config)
    main, core = configs
    pending = read_pending(args.pending)
    run = Run(args.run, args.draft)
    values = {main["name"]: read_values(os.path.join(args.run, "spec", "values.csv")),
              core["name"]: read_values(os.path.join(args.core_run, "spec", "values.csv"))}
    counts = seq_counts.read(args.package)
    corners = {corner["name"]: corner for corner in main["corner"]}
    specs = {spec["name"]: spec for spec in main["spec"]}
    for needed in ("end_error", "inl", "idd", "noise", "sampled_noise", "lock"):
        if needed not in specs:
            raise DatasheetError(f"{args.config} has no row {needed}")
    if "pm_integrator" not in {spec["name"] for spec in core["spec"]}:
        raise DatasheetError(f"{args.core_config} has no row pm_integrator")

    plt = plotting()
    folder = tempfile.mkdtemp(prefix="datasheet_")
    blocks = {}
    try:
        blocks["run"] = (f"Generated from the {run.label}. Every figure says whether it comes from the model, the "
                         "schematic or an extracted layout.\n")
        blocks["sequence"] = f"![sequence]({draw_sequence(counts, folder)})\n\n{sequence_table(counts)}"
        blocks["rows"] = row_tables(configs, values, pending, root)

        # f0 against VFB
        figure, axis = plt.subplots(figsize=(7.5, 5))
        for name in expected_corners(specs["end_error"], list(corners)):
            vfb, f0 = vco_curve(os.path.join(run.spec, "ramp", name), corners[name]["vdd"])
            axis.plot(vfb, f0 / 1e6, marker=".", label=name)
            log = os.path.join(run.spec, "ramp", name, "command.log")
            lock_figures, _ = figures_in(log)
            if "vpre_v" in lock_figures and "settled_f0_mhz" in lock_figures:
                axis.plot(lock_figures["vpre_v"], lock_figures["settled_f0_mhz"], "kx")
        axis.set_xlabel("VFB (V)")
        axis.set_ylabel("f0 (MHz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, title="x: lock point", title_fontsize=7)
        axis.set_title(f"VCO f0 against VFB, schematic (ramp bench)\n{run.label}", fontsize=9)
        save(figure, folder, "vco_f0.png")
        blocks["vco"] = (f"![f0 against VFB](vco_f0.png)\n\nf0 of the VCO alone against VFB at each corner, "
                         f"from the schematic in the `ramp` bench's sweep, {run.label}. A cross marks the lock "
                         "point that the bench presets.\n")

        # INL and DNL
        inl_entries = [entry for entry in values[main["name"]] if entry["row"] == "inl"]
        if not inl_entries:
            raise DatasheetError("values.csv has no inl row")
        worst_corner = max(inl_entries, key=lambda entry: entry["value"])["where"].split()[0]
        shown = list(dict.fromkeys(["tt" if "tt" in corners else list(corners)[0], worst_corner]))
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True)
        for name in shown:
            table = read_table(os.path.join(run.spec, "ramp", name, "ramp_codes.csv"), CODE_COLUMNS, open_end=True)
            top.plot(table[:, 0], table[:, 2], linewidth=0.8, label=name)
            bottom.plot(table[:, 0], table[:, 3], linewidth=0.6, label=name)
        top.set_ylabel("INL (LSB)")
        bottom.set_ylabel("DNL (LSB)")
        bottom.set_xlabel("code")
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
            axis.legend(fontsize=8)
        top.set_title(f"Measured ramp at the ladder end (ramp bench)\n"
                      f"extracted core and schematic blocks, {run.label}", fontsize=9)
        save(figure, folder, "ramp_linearity.png")
        blocks["linearity"] = (f"![INL and DNL](ramp_linearity.png)\n\nINL and DNL of the second ramp at the "
                               f"ladder end at {' and '.join(shown)} (the corner of the largest INL is "
                               f"{worst_corner}), whole circuit with the drawn core's extracted netlist and the "
                               f"other blocks' schematics, `ramp` bench, {run.label}.\n")

        # lock trajectory
        lock = specs["lock"]
        starts = lock.get("at", {}).get("f0_start_pct", [])
        runs = lock_runs(run.spec, list(corners))
        wanted = [("tt", float(start)) for start in starts]
        absent = [key for key in wanted if key not in runs]
        lock_reason = pending_reason(pending, main["name"], "lock")
        if not wanted:
            raise DatasheetError("the lock row sweeps no f0_start_pct")
        if absent and lock_reason is not None:
            blocks["lock"] = (f"*No lock trajectory in this run.* The `lock` row is open "
                              f"({first_words(lock_reason)}), and the {run.label} has no lock trajectories at "
                              "tt.\n")
        elif absent:
            blocks["lock"] = run.lack("the lock trajectories at tt", DatasheetError(
                "no lock/*/trajectory.csv for " + ", ".join(f"{corner} f0 {start:+g} %" for corner, start in
                                                             absent)))
        else:
            figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True)
            for key in wanted:
                # the lock row's 12 periods and a few more; the rest of the run is flat
                table = read_table(runs[key], TRAJECTORY_COLUMNS)[:LOCK_PLOT_PERIODS]
                top.plot(table[:, 0], table[:, 3], marker="o", markersize=3, label=f"f0 {key[1]:+g} %")
                bottom.plot(table[:, 0], table[:, 2], marker="o", markersize=3, label=f"f0 {key[1]:+g} %")
            top.axhspan(-2.0, 2.0, color="0.88", label="\u00b12.0 mV")
            top.set_yscale("symlog", linthresh=2.0)
            top.set_ylabel("V_end \u2212 VL (mV)")
            bottom.set_ylabel("f0 (MHz)")
            bottom.set_xlabel("ramp period")
            bottom.xaxis.get_major_locator().set_params(integer=True)
            for axis in (top, bottom):
                axis.grid(alpha=0.3)
                axis.legend(fontsize=8)
            top.set_title(f"Lock from f0 off at tt, model (lock bench)\n{run.label}", fontsize=9)
            save(figure, folder, "lock_model.png")
            blocks["lock"] = (f"![lock](lock_model.png)\n\nEnd error and f0 in the first {LOCK_PLOT_PERIODS} periods from f0 " +
                              " and ".join(f"{start:+g} %" for _, start in wanted) +
                              f" at tt, on the model fed by that corner's block runs, `lock` bench, {run.label}.\n")

        # noise density
        noise_corners = [entry["where"].split()[0] for entry in values[main["name"]] if entry["row"] == "noise"]
        spectra, absent = {}, []
        for name in noise_corners:
            path = os.path.join(run.spec, "noise", name, "noise_spectrum.txt")
            if os.path.exists(path) or not run.draft:
                spectra[name] = read_spectrum(path)
            else:
                absent.append(name)
        if not noise_corners:
            raise DatasheetError("values.csv has no noise row")
        for name, (frequency, density) in spectra.items():
            printed = next(entry["value"] for entry in values[main["name"]]
                           if entry["row"] == "noise" and entry["where"].split()[0] == name)
            if not math.isclose(integrated(frequency, density) * 1e6, printed, rel_tol=0.02):
                raise DatasheetError(f"the noise spectrum at {name} integrates to "
                                     f"{integrated(frequency, density) * 1e6:.4g} uVrms, but the run's noise row "
                                     f"reads {printed:.4g}: it is not this run's spectrum")
        if spectra:
            figure, axis = plt.subplots(figsize=(7.5, 5))
            for name, (frequency, density) in spectra.items():
                axis.loglog(frequency, density * 1e9,
                            label=f"{name}, {number(integrated(frequency, density) * 1e6, 4)} \u00b5Vrms")
            axis.set_xlabel("frequency (Hz)")
            axis.set_ylabel("output noise density (nV/\u221aHz)")
            axis.grid(alpha=0.3, which="both")
            axis.legend(fontsize=8)
            axis.set_title(f"Ramp noise at the ladder end, .noise estimate at mid-ramp\n"
                           f"extracted core and schematic blocks (noise bench), {run.label}", fontsize=9)
            save(figure, folder, "noise_density.png")
            blocks["noise"] = (f"![noise density](noise_density.png)\n\nOutput noise density at the ladder end "
                               f"at a frozen mid-ramp operating point (`noise` bench, a `.noise` estimate), "
                               f"{run.label}; the legend gives each curve integrated from 100 kHz to 50 MHz.\n")
        else:
            blocks["noise"] = ""
        if absent:
            missing = run.lack("the noise spectrum at " + " and ".join(absent),
                               DatasheetError("the noise bench of this run wrote no noise_spectrum.txt"))
            blocks["noise"] += ("\n" if blocks["noise"] else "") + missing

        # phase margin over the swing
        core_label = run_label(args.core_run)
        figure, axis = plt.subplots(figsize=(7.5, 5))
        margins = {}
        core_corners = [corner["name"] for corner in core["corner"]]
        for entry in values[core["name"]]:
            if entry["row"] == "pm_integrator":
                corner, parameters = place(entry["where"], core_corners)
                if "vramp" not in parameters:
                    raise DatasheetError(f"pm_integrator at '{entry['where']}' has no vramp")
                margins.setdefault(corner, []).append((parameters["vramp"], entry["value"]))
        if not margins:
            raise DatasheetError("the drawn core's values.csv has no pm_integrator")
        for name, points in margins.items():
            points.sort()
            axis.plot([point[0] for point in points], [point[1] for point in points], marker="o", label=name)
        pm_spec = next(spec for spec in core["spec"] if spec["name"] == "pm_integrator")
        axis.axhline(pm_spec["min"], color="tab:red", linewidth=0.8, label="limit")
        axis.set_xlabel("RAMP (V)")
        axis.set_ylabel("phase margin (deg)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
        axis.set_title(f"Integrator phase margin over the swing, extracted layout (int_ac bench)\n"
                       f"{core_label}", fontsize=9)
        save(figure, folder, "pm_integrator.png")
        swing = [number(point) for point in sorted({point for points in margins.values() for point, _ in points})]
        blocks["phase_margin"] = (f"![phase margin](pm_integrator.png)\n\nPhase margin of the integrator with "
                                  f"C1 and the column load at RAMP = {', '.join(swing[:-1])} and {swing[-1]} V, "
                                  f"on the drawn core's "
                                  f"extracted netlist alone (`int_ac` bench), {core_label}.\n")

        # noise per period, supply current and area
        def ramp_log(corner):
            return os.path.join(run.spec, "ramp", corner, "command.log")

        def err_noise_log(corner):
            return os.path.join(run.spec, "err_noise", corner, "run.log")

        lines = ["| figure | " + " | ".join(corners) + " | bench | from |",
                 "|---|" + "---|" * len(corners) + "---|---|"]
        for title, bench, name, folder_of in (
                ("steady end error from the charges each period leaves, in fine at L = 0.35, \u00b5V "
                 "(.noise estimate)", "err_noise", "sampled_noise_uv", err_noise_log),
                ("the same charges in one period, before the loop averages them, \u00b5V", "err_noise",
                 "period_charge_uv", err_noise_log),
                ("the island's voltage referred by C_tot/C2 (first estimate, no row), \u00b5V", "err_noise",
                 "sampled_island_uv", err_noise_log),
                ("supply current, mean over a period, mA", "ramp", "idd_ma", ramp_log),
                ("f0 at lock (the model's settled point), MHz", "ramp", "settled_f0_mhz", ramp_log),
                ("VFB at lock (the preset), V", "ramp", "vpre_v", ramp_log),
                ("K/f0 at lock, 1/V", "ramp", "k_over_f0_per_v", ramp_log),
                ("far end (SENSE) at code 0, V", "ramp", "code0_v", ramp_log)):
            cells = [number(figure_from(folder_of(corner), name), 6 if name == "code0_v" else 4)
                     for corner in corners]
            source = "schematic" if bench == "err_noise" else "extracted core, schematic blocks"
            lines.append(f"| {title} | " + " | ".join(cells) + f" | `{bench}` | {source} |")
        width, height = gds_size(args.gds, "integrator_core")
        blocks["operating"] = ("\n".join(lines) + "\n\n" +
                               f"The drawn integrator core measures {number(width, 4)} \u00d7 {number(height, 4)} "
                               f"\u00b5m ({width * height:,.0f} \u00b5m\u00b2), read from "
                               f"`build/gds/integrator_core.gds`. The figures above are from the {run.label}.\n")

        if run.missing:
            blocks["run"] += ("\n**Draft.** This run lacks the inputs of some curves, so this is not the "
                              "datasheet of a release. Missing: " + "; ".join(run.missing) + ".\n")

        # the markdown, rewritten only when every part was made
        path = os.path.join(args.docs, "datasheet.md")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        found = [match.group(1) for match in BLOCK.finditer(text)]
        if sorted(found) != sorted(blocks):
            raise DatasheetError(f"{path}: generated blocks {sorted(found)}, expected {sorted(blocks)}")
        if not os.path.isfile(os.path.join(args.docs, "integrator_core_layout.png")):
            raise DatasheetError(f"{args.docs} has no integrator_core_layout.png")
        text = BLOCK.sub(lambda match: f"<!-- generated: {match.group(1)} -->\n{blocks[match.group(1)]}"
                                       f"<!-- end: {match.group(1)} -->", text)
        with open(os.path.join(folder, "datasheet.md"), "w") as handle:
            handle.write(text)
        for name in sorted(os.listdir(folder)):
            shutil.copyfile(os.path.join(folder, name), os.path.join(args.docs, name + ".new"))
        for name in sorted(os.listdir(folder)):
            os.replace(os.path.join(args.docs, name + ".new"), os.path.join(args.docs, name))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
        for leftover in glob.glob(os.path.join(args.docs, "*.new")):
            os.remove(leftover)
    return run.missing


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "gabramp"),
                        help="folder of the gabramp sign-off run (default build/signoff/gabramp)")
    parser.add_argument("--core-run", help="folder of the integrator run (default: beside the gabramp run)")
    parser.add_argument("--root", default=ROOT, help="project root that the configurations' paths start from")
    parser.add_argument("--config", help="default ROOT/signoff/gabramp.toml")
    parser.add_argument("--core-config", help="default ROOT/signoff/integrator.toml")
    parser.add_argument("--pending", help="default ROOT/signoff/pending")
    parser.add_argument("--package", help="sequencer counts, default ROOT/rtl/seq_pkg.sv")
    parser.add_argument("--gds", help="default build/gds/integrator_core.gds of the checkout that made the run")
    parser.add_argument("--docs", default=os.path.join(ROOT, "docs"), help="folder of datasheet.md and its PNGs")
    parser.add_argument("--draft", action="store_true",
                        help="write a datasheet that states each curve whose input the run lacks, instead of failing")
    args = parser.parse_args(argv)
    args.run = os.path.abspath(args.run)
    args.core_run = os.path.abspath(args.core_run or os.path.join(os.path.dirname(args.run), "integrator"))
    args.config = args.config or os.path.join(args.root, "signoff", "gabramp.toml")
    args.core_config = args.core_config or os.path.join(args.root, "signoff", "integrator.toml")
    args.pending = args.pending or os.path.join(args.root, "signoff", "pending")
    args.package = args.package or os.path.join(args.root, "rtl", "seq_pkg.sv")
    if not args.gds:
        # a run under CHECKOUT/build/signoff/NAME reads that checkout's GDS
        parent = os.path.dirname(args.run)
        checkout = os.path.dirname(os.path.dirname(parent)) if os.path.basename(parent) == "signoff" else args.root
        args.gds = os.path.join(checkout, "build", "gds", "integrator_core.gds")
    for folder in (args.run, args.core_run):
        if not os.path.isfile(os.path.join(folder, "spec", "values.csv")):
            raise DatasheetError(f"{folder} has no spec/values.csv: not a finished sign-off run")
    return args


def main(argv=None):
    try:
        missing = generate(arguments(argv))
    except (DatasheetError, seq_counts.CountsError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for what in missing:
        print(f"datasheet: draft, not in this run: {what}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
