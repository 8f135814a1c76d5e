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


def read_figures(path):
    """{name: value} of a post.log, where every line that is not blank is `name = value`."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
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
        raise RunError(f"{path}: no figure")
    return figures


def bench_figures(config_folder, bench, corner):
    return read_figures(pathlib.Path(config_folder) / "spec" / bench / corner / "post.log")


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
    unknown = [name for name in items if name not in names and name != "corners"]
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
            checks.append((f"{name} {item['name']}", item["status"], text))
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
