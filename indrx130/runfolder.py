"""Figures of a finished sign-off run folder, read for the datasheet and its plots."""

import csv
import json
import math
import pathlib
import re
import tomllib

import numpy as np

from indrx130 import measure


class RunError(Exception):
    """A file of the run that is missing or does not parse: nothing may be drawn from it."""


# post.log

FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")


def _figure_lines(path, messages=None):
    """{name: value} of a log whose lines are `name = value`; lines that start with `messages: ` are
    the command's own messages and are returned apart. Any other line is garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    figures, said = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if messages and line.startswith(f"{messages}: "):
            said.append(line[len(messages) + 2:])
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise RunError(f"{path}:{number}: not a 'name = value' line: {line[:60]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise RunError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise RunError(f"{path}: no figure" + (f"; the command said: {'; '.join(said)}" if said else ""))
    return figures, said


def read_figures(path):
    """{name: value} of a post.log, where every line that is not blank is `name = value`."""
    return _figure_lines(path)[0]


def bench_figures(config_folder, bench, corner):
    return read_figures(pathlib.Path(config_folder) / "spec" / bench / corner / "post.log")


def part_figures(config_folder, bench, corner, parts):
    """The figures of a bench run in parts (CORNER_part_N), merged. A name that more than one part
    prints (errors, tpd_max_ns) belongs to its part alone and is left out."""
    merged, seen = {}, set()
    for part in range(1, parts + 1):
        for name, value in bench_figures(config_folder, bench, f"{corner}_part_{part}").items():
            if name in seen:
                merged.pop(name, None)
            else:
                merged[name] = value
            seen.add(name)
    return merged


def figure(figures, name, source):
    if name not in figures:
        raise RunError(f"{source}: no figure {name}")
    return figures[name]


def _edge_pairs(figures, pattern, key, source):
    """{key(match): (tPLH, tPHL)} of the figures named by pattern, whose first group is lh or hl."""
    rises, falls = {}, {}
    for name, value in figures.items():
        match = re.fullmatch(pattern, name)
        if match:
            (rises if match[1] == "lh" else falls)[key(match)] = value
    if not rises and not falls:
        raise RunError(f"{source}: no figure matches {pattern}")
    if set(rises) != set(falls):
        odd = sorted(set(rises) ^ set(falls))
        raise RunError(f"{source}: {odd} have tPLH without tPHL or the reverse")
    return {point: (rises[point], falls[point]) for point in sorted(rises)}


def delay_by_common_mode(figures, source):
    """{common mode (V): (mean tPLH, mean tPHL) in ps}, from tplh_cmXXX_ps and tphl_cmXXX_ps."""
    return _edge_pairs(figures, r"tp(lh|hl)_cm(\d{3})_ps", lambda m: round(int(m[2]) / 100, 2), source)


def delay_by_amplitude(figures, source, common_modes=3):
    """{amplitude (mV): {common mode (V): (mean tPLH, mean tPHL) in ps}}, from tplh_aAAA_cmCCCC_ps."""
    pairs = _edge_pairs(figures, r"tp(lh|hl)_a(\d{3})_cm(\d{4})_ps",
                        lambda m: (int(m[2]), round(int(m[3]) / 1000, 4)), source)
    table = {}
    for (amplitude, common_mode), edges in pairs.items():
        table.setdefault(amplitude, {})[common_mode] = edges
    for amplitude, points in table.items():
        if len(points) != common_modes:
            raise RunError(f"{source}: ±{amplitude} mV has {len(points)} common modes, not {common_modes}")
    return table


def current_by_common_mode(figures, source):
    """{common mode (V): supply current (mA)}, from idd_cmXXX_ma."""
    currents = {}
    for name, value in figures.items():
        match = re.fullmatch(r"idd_cm(\d{3})_ma", name)
        if match:
            currents[round(int(match[1]) / 100, 2)] = value
    if not currents:
        raise RunError(f"{source}: no idd_cmXXX_ma figure")
    return dict(sorted(currents.items()))


def sample_folders(config_folder, bench, corner, count):
    """The folders CORNER_sample_1 to CORNER_sample_COUNT of a mismatch bench, every one of them."""
    root = pathlib.Path(config_folder) / "spec" / bench
    found = {}
    if root.is_dir():
        for path in root.iterdir():
            match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
            if match:
                found[int(match[1])] = path
    if sorted(found) != list(range(1, count + 1)):
        raise RunError(f"{root}: samples {sorted(found)} of {corner}, not 1 to {count}")
    return [found[n] for n in range(1, count + 1)]


def sample_figures(config_folder, bench, corner, count, names):
    """{name: array over the samples} of a mismatch bench."""
    values = {name: [] for name in names}
    for folder in sample_folders(config_folder, bench, corner, count):
        path = folder / "post.log"
        figures = read_figures(path)
        for name in names:
            values[name].append(figure(figures, name, path))
    return {name: np.array(column) for name, column in values.items()}


# model bench

# the figures of the model bench that the datasheet prints
MODEL_FIGURES = [
    "delay_error_pct", "delay_error_worst_cm_v", "block_input_ps", "block_gain_ps", "block_shift_ps",
    "model_pwd_max_ps", "chain_pwd_max_ps", "offset_sigma_cm005_estimate_mv", "offset_sigma_cm120_estimate_mv",
    "offset_sigma_cm235_estimate_mv", "rj_estimate_noise_ps", "eye_prbs15_width_ps", "eye_prbs15_width_1e12_ps",
    "log10_error_rate_estimate",
]
COMPARISON_KEYS = ["common_mode_v", "chain_tplh_s", "chain_tphl_s", "model_tplh_s", "model_tphl_s", "error_pct"]


def read_command_log(path, bench):
    """(figures, messages) of a command bench's log: its `name = value` lines, and the lines that it
    wrote as `BENCH: text`. A log with no figure is the log of a failed command."""
    return _figure_lines(path, messages=bench)


def _alike(a, b):
    """Equal to the six digits that a command prints."""
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b)) + 1e-12


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{where}: {value!r} is not a number")
    return float(value)


def _model_json(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise RunError(f"{path}: not an object")
    for key in ("corner", "comparison", "eyes", "figures"):
        if not isinstance(data.get(key), (str if key == "corner" else dict)):
            raise RunError(f"{path}: no {key}")
    return data


def _comparison(table, path):
    """{common mode: {"model": (tPLH, tPHL), "chain": (tPLH, tPHL), "error_pct": e}}, delays in ps."""
    found = {}
    for tag, entry in table.items():
        where = f"{path}: comparison {tag}"
        if not isinstance(entry, dict) or any(key not in entry for key in COMPARISON_KEYS):
            raise RunError(f"{where}: not all of {', '.join(COMPARISON_KEYS)}")
        values = {key: _number(entry[key], f"{where}, {key}") for key in COMPARISON_KEYS}
        if min(values[key] for key in COMPARISON_KEYS[1:5]) <= 0:
            raise RunError(f"{where}: a delay that is not positive")
        common_mode = round(values["common_mode_v"], 4)
        if common_mode in found:
            raise RunError(f"{where}: common mode {common_mode} V twice")
        found[common_mode] = {"model": (values["model_tplh_s"] * 1e12, values["model_tphl_s"] * 1e12),
                              "chain": (values["chain_tplh_s"] * 1e12, values["chain_tphl_s"] * 1e12),
                              "error_pct": values["error_pct"]}
    if not found:
        raise RunError(f"{path}: an empty comparison")
    return dict(sorted(found.items()))


def read_model(folder, corner):
    """One corner of the model bench: command.log's figures, held against model.json, the model's and
    the chain's mean delays by common mode, and the least half eye width over rj of the PRBS15 eyes."""
    folder = pathlib.Path(folder)
    log = folder / "command.log"
    figures, messages = read_command_log(log, "model")
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise RunError(f"{log}: no figure {', '.join(missing)}")
    path = folder / "model.json"
    data = _model_json(path)
    if data["corner"] != corner:
        raise RunError(f"{path}: corner {data['corner']}, in the folder of {corner}")
    stored = data["figures"]
    odd = sorted(set(stored) ^ set(figures))
    if odd:
        raise RunError(f"{path}: {', '.join(odd)} in only one of model.json and command.log")
    for name, value in figures.items():
        if not _alike(_number(stored[name], f"{path}: figure {name}"), value):
            raise RunError(f"{path}: {name} is {stored[name]}, in command.log {value}")

    comparison = _comparison(data["comparison"], path)
    worst = max(entry["error_pct"] for entry in comparison.values())
    if not _alike(worst, figures["delay_error_pct"]):
        raise RunError(f"{path}: largest error_pct {worst:.6g}, delay_error_pct {figures['delay_error_pct']}")
    for common_mode, entry in comparison.items():
        tag = f"cm{round(common_mode * 100):03d}"
        for who in ("model", "chain"):
            for edge, value in zip(("tplh", "tphl"), entry[who]):
                name = f"{who}_{edge}_{tag}_ps"
                if name in figures and not _alike(figures[name], value):
                    raise RunError(f"{path}: {who} {edge} at {common_mode} V is {value:.6g} ps, "
                                   f"in command.log {figures[name]}")

    margins = []
    for common_mode, eye in data["eyes"].items():
        where = f"{path}: eye at {common_mode} V"
        if not isinstance(eye, dict) or "width_s" not in eye or "rj_s" not in eye:
            raise RunError(f"{where}: no width_s or rj_s")
        width, rj = _number(eye["width_s"], where), _number(eye["rj_s"], where)
        if rj <= 0:
            raise RunError(f"{where}: rj {rj} is not positive")
        margins.append(width / 2 / rj)
    if not margins:
        raise RunError(f"{path}: no eye")
    return {"figures": figures, "messages": messages, "comparison": comparison, "rj_margin": min(margins)}


def bench_cells(path):
    """(extracted cells, schematic cells) of a bench's cells.spice, by the comment line above each
    cell: `* CELL`, with `* CELL, extracted by the project` before it when it is extracted."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines()]
    extracted, schematic = [], []
    for number, line in enumerate(lines):
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if not match or number == 0 or lines[number - 1] != f"* {match[1]}":
            continue
        cell = match[1]
        if number >= 2 and lines[number - 2] == f"* {cell}, extracted by the project":
            extracted.append(cell)
        else:
            schematic.append(cell)
    if not extracted and not schematic:
        raise RunError(f"{path}: no cell")
    return extracted, schematic


# waveforms

def read_wave(path, columns):
    try:
        return measure.read_wrdata(path, columns)
    except measure.MeasureError as error:
        raise RunError(str(error)) from None


def fold_eye(t, v, bit_s, skip_s=0.0, span_bits=2, points=240):
    """Traces of v, span_bits long, one starting at each bit, with v's own crossings placed at half
    a bit and one and a half bits. Returns (x in seconds, traces as rows, threshold)."""
    keep = t >= skip_s
    t, v = t[keep], v[keep]
    if len(t) < 2:
        raise RunError("no waveform after the settling time")
    threshold = (float(np.min(v)) + float(np.max(v))) / 2
    times, _ = measure.crossings(t, v, threshold)
    if len(times) < 2:
        raise RunError("the waveform does not toggle")

    # crossing phase within a bit, as a circular mean
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / bit_s)))
    phase = (angle / (2 * np.pi)) * bit_s
    origin = phase - bit_s / 2
    origin += math.ceil((times[0] - bit_s / 2 - origin) / bit_s - 1e-9) * bit_s

    count = int((t[-1] - origin) // bit_s) - span_bits + 1
    if count < 1:
        raise RunError(f"the waveform is shorter than {span_bits} bits after its first crossing")
    x = np.linspace(0.0, span_bits * bit_s, points)
    starts = origin + np.arange(count) * bit_s
    traces = np.interp(starts[:, None] + x[None, :], t, v)
    return x, traces, threshold


# configuration, report and values

def _specs(table, locked, source):
    rows = []
    for row in table.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise RunError(f"{source}: a [[spec]] without name or figure")
        rows.append(dict(row, locked=locked))
    return rows


def load_config(path, root):
    """Corners and spec rows of a configuration, its included files first; rows from a limits
    file are marked locked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such configuration")
    try:
        own = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    corners, rows = [], []
    includes = own.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = pathlib.Path(root) / name
        if not included.is_file():
            raise RunError(f"{path}: included {name} is missing")
        table = tomllib.loads(included.read_text())
        corners += table.get("corner", [])
        rows += _specs(table, included.name.endswith(".limits.toml"), included)
    corners += own.get("corner", [])
    rows += _specs(own, False, path)
    if not corners:
        raise RunError(f"{path}: no [[corner]]")
    return {"name": own.get("name", path.stem), "corners": corners, "rows": rows}


def read_report(config_folder):
    path = pathlib.Path(config_folder) / "report.json"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise RunError(f"{path}: no {key}")
    if "spec" not in report["checks"]:
        raise RunError(f"{path}: no spec check")
    return report


def read_values(config_folder):
    """Rows of spec/values.csv: row, where, value, unit, netlist."""
    path = pathlib.Path(config_folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != wanted:
            raise RunError(f"{path}: header {reader.fieldnames}, not {wanted}")
        values = []
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            values.append(dict(line, value=value))
    return values


def netlists(config_folder):
    """(extracted cells, schematic cells) of a run, from its netlists folder."""
    folder = pathlib.Path(config_folder) / "netlists"
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder")
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[:-len(".schematic.spice")])
        else:
            extracted.append(path.stem)
    return extracted, schematic


BLOCKS = {
    "indrx130_bias": "bias",
    "indrx130_input": "input stage",
    "indrx130_detect": "detector",
    "indrx130_gain": "gain stage",
    "indrx130_shift": "level shifter",
    "sky130_fd_sc_hd__dfxtp_1": "load flop",
}


def words(cells):
    order = list(BLOCKS)
    cells = sorted(cells, key=lambda cell: (order.index(cell) if cell in order else len(order), cell))
    names = [BLOCKS.get(cell, cell) for cell in cells]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_label(config_folder):
    """'input stage and detector extracted, ... schematic' for a run."""
    extracted, schematic = netlists(config_folder)
    if not extracted:
        return "schematic"
    if not schematic:
        return f"{words(extracted)} extracted"
    return f"{words(extracted)} extracted, {words(schematic)} schematic"


# rows table

def number(value):
    return "0" if value == 0 else f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    raise RunError(f"row {row['name']} has no limit")


def describe(row):
    """The row's own words up to the first semicolon, safe in a table cell."""
    about = row.get("about", "").split(";")[0].strip()
    return about.replace("|", "\\|")


def run_text(row, rows_values, corners):
    bench = row["figure"].split(".")[0]
    wheres = [value["where"] for value in rows_values]
    if not wheres:
        return f"{bench}, no figure"
    sampled = [re.fullmatch(r"(\S+) sample (\d+)", where) for where in wheres]
    if all(sampled):
        return f"{bench}, {len(wheres)} samples at {sampled[0][1]}"
    sigma = re.fullmatch(r"(\S+), \w+ of (\d+) samples", wheres[0])
    if len(wheres) == 1 and sigma:
        return f"{bench}, {sigma[2]} samples at {sigma[1]}"
    names = [corner["name"] for corner in corners]
    if len(wheres) > 1 and sorted(wheres) == sorted(names):
        return f"{bench}, {len(wheres)} corners"
    parts = [re.fullmatch(r"(\S+) part=(\d+)", where) for where in wheres]
    if all(parts) and sorted({match[1] for match in parts}) == sorted(names):
        count = len({match[2] for match in parts})
        return f"{bench}, {len(names)} corners, {count} parts each"
    # one corner with its own settings (ss_cold part=2 temp=100), every part at the same ones
    settled = [re.fullmatch(r"(\S+) part=(\d+) (\S.*)", where) for where in wheres]
    if len(wheres) > 1 and all(settled) and len({(match[1], match[3]) for match in settled}) == 1:
        return f"{bench}, {settled[0][1]} {settled[0][3]}, {len(wheres)} parts"
    return f"{bench}, {', '.join(wheres)}"


def where_text(item, rows_values):
    if len(rows_values) > 1 and len({value["value"] for value in rows_values}) == 1:
        return f"all {len(rows_values)} alike"
    match = re.search(r"\((?:at most|at least)[^)]*\) at ([^;]+)", item.get("text", ""))
    return match[1].strip() if match else ""


def netlist_text(rows_values, extracted):
    kinds = {value["netlist"] for value in rows_values}
    if not kinds:
        return "none"
    if len(kinds) > 1:
        raise RunError(f"values of one row on several netlists: {sorted(kinds)}")
    kind = kinds.pop()
    if kind == "layout":
        return "extracted"
    return "extracted blocks" if extracted else kind


def status_text(row, item):
    stretch = " (stretch)" if row.get("stretch") else ""
    if item["status"] == "pass":
        return "met" + stretch
    if item["status"] == "fail":
        return ("pending" if item.get("pending") else "missed") + stretch
    return item["status"] + stretch


def stretch_items(notes):
    """Items of the stretch rows, which the report gives only as notes: 'stretch row NAME, met ...: text'."""
    items = {}
    for note in notes:
        match = re.fullmatch(r"stretch row (\w+), ([^:]+): (.*)", note)
        if match:
            status = "pass" if match[2].startswith("met") else "fail"
            items[match[1]] = {"name": match[1], "status": status, "text": match[3]}
    return items


def row_records(config, report, values, extracted):
    """One record a spec row, in the configuration's order, with the run's figure and status."""
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    items.update(stretch_items(spec.get("notes", [])))
    names = {row["name"] for row in config["rows"]}
    # a cell with no layout yet adds an item NAME/schematic beside the row's own item NAME
    unknown = [name for name in items if name not in names and name != "corners"
               and not (name.endswith("/schematic") and name[:-len("/schematic")] in names)]
    if unknown:
        raise RunError(f"{config['name']}: the report has rows {unknown} that the configuration lacks")
    records = []
    for row in config["rows"]:
        item = items.get(row["name"])
        if item is None:
            # a row whose bench came after the run: listed, never given a figure
            item = {"name": row["name"], "status": "not in this run", "text": ""}
        rows_values = [value for value in values if value["row"] == row["name"]]
        value = report["figures"].get(f"spec.{row['name']}")
        unit = f" {row['unit']}" if row.get("unit") else ""
        kind = "locked" if row["locked"] else "own"
        records.append({
            "name": row["name"],
            "kind": kind + (", stretch" if row.get("stretch") else ""),
            "about": describe(row),
            "limit": limit_text(row),
            "figure": "none" if value is None else number(value) + unit,
            "where": where_text(item, rows_values) if value is not None else "",
            "run": run_text(row, rows_values, config["corners"]),
            "netlist": netlist_text(rows_values, extracted),
            "status": status_text(row, item),
            "pending": item.get("pending", ""),
        })
    return records


def rows_markdown(records):
    lines = ["| Row | Kind | What | Limit | Figure | Worst at | Run | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        lines.append("| " + " | ".join([f"`{record['name']}`", record["kind"], record["about"], record["limit"],
                                         record["figure"], record["where"], record["run"], record["netlist"],
                                         record["status"]]) + " |")
    return "\n".join(lines)


def layout_checks(report):
    """(check, status, text) of the layout checks and planted faults of a drawn block's report."""
    checks = []
    for name in ("drc", "lvs", "pex", "faults"):
        check = report["checks"].get(name)
        if check is None:
            raise RunError(f"report of {report.get('name')}: no {name} check")
        for item in check["items"]:
            text = item.get("text", "")
            if name == "faults":
                text = text.split(": ")[0]
            elif name == "pex":
                text = text.split(" in ")[0]
            # a failed item that signoff/pending lists reads as pending, as a row does
            status = "pending" if item["status"] == "fail" and item.get("pending") else item["status"]
            checks.append((f"{name} {item['name']}", status, text))
    return checks


GENERATED = re.compile(r"(<!-- generated: (\S+), begin[^>]*-->\n)(.*?)(<!-- generated: \2, end -->)", re.S)


def replace_generated(text, blocks):
    """text with the body of each marked block replaced; every block named must be there once."""
    found = [match[2] for match in GENERATED.finditer(text)]
    for name in blocks:
        if found.count(name) != 1:
            raise RunError(f"the datasheet has {found.count(name)} generated blocks named {name}, not one")

    def body(match):
        if match[2] not in blocks:
            return match[0]
        return match[1] + blocks[match[2]].rstrip("\n") + "\n" + match[4]

    return GENERATED.sub(body, text)
