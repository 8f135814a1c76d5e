#!/usr/bin/env python3
"""Plots and generated tables of the datasheet, from a finished sign-off run folder.

    python3 doc/plots.py build/signoff --run "CI run of commit 7f94e0f"
"""

import argparse
import io
import math
import pathlib
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from indrx130 import prbs  # noqa: E402
from indrx130.runfolder import (  # noqa: E402
    RunError, bench_cells, bench_figures, current_by_common_mode, delay_by_amplitude, delay_by_common_mode,
    figure, fold_eye, layout_checks, load_config, netlist_label, netlists, part_figures, read_model, read_report,
    read_values, read_wave, replace_generated, row_records, rows_markdown, sample_figures, words)

TOP = "indrx130"
TYPICAL = "tt"
BIT_S = 1 / 300e6
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "fs_hot": "tab:orange",
           "sf_cold": "tab:green"}
WIDTH_IN = 9.0
DPI = 100


def corner_label(corner):
    vdd18 = corner.get("params", {}).get("vdd18")
    supplies = f"{corner['vdd']:g} V, {vdd18:g} V" if vdd18 is not None else f"{corner['vdd']:g} V"
    return f"{corner['name']} ({supplies}, {corner['temp']:g} C)"


def row_of(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return row
    raise RunError(f"{config['name']}: no row {name}")


# reading

def configurations(run):
    """{name: (config, run folder)} of every configuration in signoff/, the whole macro first."""
    names = sorted(path.stem for path in (ROOT / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if TOP not in names:
        raise RunError(f"signoff/{TOP}.toml is missing")
    names.remove(TOP)
    found = {}
    for name in [TOP] + names:
        folder = run / name
        if not folder.is_dir():
            raise RunError(f"{folder}: the run has no folder for configuration {name}")
        found[name] = (load_config(ROOT / "signoff" / f"{name}.toml", ROOT), folder)
    return found


def collect(run):
    configs = configurations(run)
    config, top = configs[TOP]
    corners = config["corners"]
    names = [corner["name"] for corner in corners]
    if TYPICAL not in names:
        raise RunError(f"{TOP}: no {TYPICAL} corner")
    label = netlist_label(top)
    data = {"configs": configs, "corners": corners, "top": top, "label": label[0].upper() + label[1:]}

    data["cmsweep"] = {}
    data["amplitude"] = {}
    data["idd"] = {}
    data["pd_ua"] = {}
    for corner in names:
        source = top / "spec" / "cmsweep" / f"{corner}_part_*" / "post.log"
        sweep = part_figures(top, "cmsweep", corner, len(prbs.CMSWEEP_PARTS))
        data["cmsweep"][corner] = delay_by_common_mode(sweep, source)
        source = top / "spec" / "amplitude" / f"{corner}_part_*" / "post.log"
        amplitudes = part_figures(top, "amplitude", corner, len(prbs.AMPLITUDES))
        data["amplitude"][corner] = delay_by_amplitude(amplitudes, source)
        source = top / "spec" / "prbs" / corner / "post.log"
        data["idd"][corner] = current_by_common_mode(bench_figures(top, "prbs", corner), source)
        source = top / "spec" / "wake" / corner / "post.log"
        data["pd_ua"][corner] = figure(bench_figures(top, "wake", corner), "pd_current_ua", source)

    # transistor eye at the typical corner, 1.2 V
    wave = read_wave(top / "spec" / "prbs" / TYPICAL / "prbs.txt", ["v(inp_cm120)", "v(inn_cm120)", "v(out_cm120)"])
    skip_s = prbs.PRBS_START_S + prbs.PRBS_SETTLE_BITS * BIT_S
    data["eye"] = fold_eye(wave["scale"], wave["v(out_cm120)"], BIT_S, skip_s)
    source = top / "spec" / "prbs" / TYPICAL / "post.log"
    data["eye_width_ps"] = figure(bench_figures(top, "prbs", TYPICAL), "eye_width_ps", source)

    # model bench, at the corners where the run has it
    data["model"] = {}
    data["rj_bench"] = {}
    cells = set()
    for corner in names:
        folder = top / "spec" / "model" / corner
        data["model"][corner] = read_model(folder, corner) if folder.exists() else None
        if folder.exists():
            extracted, schematic = bench_cells(folder / "cells.spice")
            cells.add((tuple(sorted(extracted)), tuple(sorted(schematic))))
        noise = top / "spec" / "noise" / corner
        data["rj_bench"][corner] = (figure(bench_figures(top, "noise", corner), "rj_ps", noise / "post.log")
                                    if noise.exists() else None)
    if len(cells) > 1:
        raise RunError(f"{TOP}: the model bench ran on different netlists at different corners: {sorted(cells)}")
    data["model_label"] = None
    if cells:
        extracted, schematic = cells.pop()
        label = f"{words(extracted)} extracted" if extracted else "every block schematic"
        data["model_label"] = label + (f", {words(schematic)} schematic" if extracted and schematic else "")

    # the model's PRBS15 eye at the typical corner
    data["model_eye"] = None
    if data["model"][TYPICAL] is not None:
        wave = read_wave(top / "spec" / "model" / TYPICAL / "model_eye.txt", ["v(inp)", "v(inn)", "v(out)"])
        data["model_eye"] = fold_eye(wave["scale"], wave["v(out)"], BIT_S)

    # offset samples
    data["offset"] = {}
    data["offset_rows"] = {}
    data["offset_sigma"] = {}
    report = read_report(top)
    for row in config["rows"]:
        bench, _, name = row["figure"].partition(".")
        if bench != "offset":
            continue
        corner = row.get("corners", [TYPICAL])[0]
        samples = sample_figures(top, "offset", corner, row["samples"], [name])[name]
        sigma = float(np.std(samples, ddof=1))
        reported = report["figures"].get(f"spec.{row['name']}")
        if reported is None or abs(sigma - reported) > 1e-6 * max(abs(reported), 1e-9):
            raise RunError(f"{row['name']}: sigma of the post.logs {sigma:.6g} mV, report {reported}")
        data["offset"][name] = samples
        data["offset_rows"][name] = (row, corner)
        data["offset_sigma"][name] = reported
    if len(data["offset"]) != 3:
        raise RunError(f"{TOP}: {len(data['offset'])} offset rows, not three")

    data["limits"] = {name: row_of(config, name)["max"] for name in ("supply_current", "pd_current", "delay")}
    return data


# tables

def tables(data, run_name):
    blocks = {}
    verdicts = []
    sections = []
    for name, (config, folder) in data["configs"].items():
        report = read_report(folder)
        values = read_values(folder)
        verdicts.append(f"`{name}` SIGNOFF {report['verdict']}")
        extracted, schematic = netlists(folder)
        records = row_records(config, report, values, extracted)
        for record in records:
            if record["status"] == "not in this run":
                print(f"plots: {name}: row {record['name']} is not in the run's report", file=sys.stderr)
        heading = f"**{name}**, SIGNOFF {report['verdict']}."
        if schematic and not extracted:
            heading += f" The {words(schematic)} as schematics: no cell of it is drawn yet."
        elif schematic:
            heading += (f" In this table, extracted blocks means the {words(extracted)} as extracted netlists"
                        f" with the {words(schematic)} as schematics.")
        else:
            heading += f" The {words(extracted)} alone, as its extracted netlist."
        pending = [f"- `{record['name']}`: {record['pending']}" for record in records if record["pending"]]
        section = [heading, "", rows_markdown(records)]
        if pending:
            section += ["", "Pending rows, with the reason recorded in the run:", ""] + pending
        sections.append("\n".join(section))
        if name != TOP:
            checks = layout_checks(report)
            lines = [f"| Check of `{name}` | Status | Result |", "|---|---|---|"]
            lines += [f"| {check} | {status} | {text} |" for check, status, text in checks]
            blocks.setdefault("checks", []).append("\n".join(lines))
    blocks["rows"] = "\n\n".join(sections)
    blocks["checks"] = "\n\n".join(blocks.get("checks", []))
    blocks["run"] = (f"Every figure, table and plot below is from the {run_name}: " + ", ".join(verdicts) + ".")

    blocks["model"] = model_block(data)
    return blocks


def model_block(data):
    """The model bench's figures at each corner, beside the transistor benches' where they exist."""
    config, folder = data["configs"][TOP]
    report = read_report(folder)
    values = read_values(folder)
    record = [record for record in row_records(config, report, values, netlists(folder)[0])
              if record["name"] == "model_delay"][0]
    reported = {value["where"]: value["value"] for value in values if value["row"] == "model_delay"}
    corners = [corner["name"] for corner in data["corners"]]
    models = data["model"]
    for corner, value in reported.items():
        if corner not in models or models[corner] is None:
            raise RunError(f"{TOP}: the report has model_delay at {corner}, the run no model bench folder there")
        own = models[corner]["figures"]["delay_error_pct"]
        if abs(own - value) > 1e-5 * abs(value) + 1e-12:
            raise RunError(f"{TOP}: model_delay at {corner} is {value} in values.csv, {own} in command.log")
    if all(models[corner] is None for corner in corners):
        return (f"The model bench is not in this run, at any corner. The model_delay row allows {record['limit']} "
                f"at every corner and common mode, and its status in the run is {record['status']}.")

    absent = "not in this run"
    delay = ["| Corner | delay_error_pct | Worst at | Input stage with detector | Gain stage | Shifter "
             "| pwd, model | pwd, chain |", "|---|---|---|---|---|---|---|---|"]
    rest = ["| Corner | Offset sigma, estimate | Offset sigma, offset bench | rj, estimate | rj, noise bench "
            "| PRBS15 eye width | Width at 1e-12 | log10 error rate, estimate |", "|---|---|---|---|---|---|---|---|"]
    tags = ["cm005", "cm120", "cm235"]
    for corner in corners:
        model = models[corner]
        if model is None:
            delay.append(f"| {corner} | " + " | ".join([absent] * 7) + " |")
            rest.append(f"| {corner} | " + " | ".join([absent] * 7) + " |")
            continue
        f = model["figures"]
        delay.append(f"| {corner} | {f['delay_error_pct']:.2f} % | {f['delay_error_worst_cm_v']:.2f} V "
                     f"| {f['block_input_ps']:.0f} ps | {f['block_gain_ps']:.0f} ps | {f['block_shift_ps']:.0f} ps "
                     f"| {f['model_pwd_max_ps']:.1f} ps | {f['chain_pwd_max_ps']:.1f} ps |")
        estimate = ", ".join(f"{f[f'offset_sigma_{tag}_estimate_mv']:.2f}" for tag in tags) + " mV"
        bench = [data["offset_sigma"][f"offset_{tag}_mv"] for tag in tags
                 if data["offset_rows"][f"offset_{tag}_mv"][1] == corner]
        count = len(data["offset"]["offset_cm120_mv"])
        bench = (", ".join(f"{value:.2f}" for value in bench) + f" mV ({count} samples)" if len(bench) == 3
                 else "not run at this corner")
        noise = data["rj_bench"][corner]
        rest.append(f"| {corner} | {estimate} | {bench} | {f['rj_estimate_noise_ps']:.2f} ps "
                    f"| {absent if noise is None else f'{noise:.2f} ps'} | {f['eye_prbs15_width_ps']:.0f} ps "
                    f"| {f['eye_prbs15_width_1e12_ps']:.0f} ps | {f['log10_error_rate_estimate']:.0f} |")

    present = [corner for corner in corners if models[corner] is not None]
    margin = min(models[corner]["rj_margin"] for corner in present)
    lines = ["The model bench holds the model against the whole macro on transistors in the same ngspice start "
             f"({data['model_label']}), at the 16 common modes of the cmsweep bench at ±100 mV. "
             "delay_error_pct is the larger relative error of the mean tPLH and the mean tPHL at the common mode "
             "where it is worst. The block delays are means over both edges and every common mode, and pwd is the "
             "largest over the common modes of the bench's short pattern.", "", *delay, "",
             "Offset sigma is given at 0.05, 1.2 and 2.35 V, the estimate from each device's gm and the kit's "
             "mismatch beside the offset bench's sample sigma where that bench runs. The model's rj is the largest "
             "of its five .noise common modes, beside the noise bench's whole macro at 1.2 V. The eye is the "
             "model's PRBS15 at the worst of the 16 common modes.", "", *rest, "",
             "The error rate is a dual-Dirac estimate for a sampler at the eye's centre, with every edge at the "
             "worst end of its deterministic jitter and Gaussian random jitter of the rj from .noise. "
             f"At every corner half the eye is at least {margin:.0f} rj wide, so the estimate only says that the "
             "eye is open by that many rj."]
    if record["figure"] == "none":
        lines += ["", f"The run's report has no figure for the model_delay row, whose status in the run is "
                      f"{record['status']}, so the figures above are the model bench's own. The row allows "
                      f"{record['limit']} at every corner and common mode."]
    else:
        lines += ["", f"The model_delay row allows {record['limit']} at every corner and common mode. The run's "
                      f"report gives {record['figure']}, and the row is {record['status']}."]
    return "\n".join(lines)


# plots

def caption(fig, text):
    """The run's line at the foot of a figure; returns the height it takes, as a fraction."""
    width_px, height_px = fig.get_size_inches() * DPI
    lines = textwrap.wrap(text, int(width_px / 5.3))
    fig.text(0.01, 0.012, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    return (12 * len(lines) + 6) / height_px


def save(fig, path):
    # a 64-colour palette keeps a line plot near a third of its RGBA size
    from PIL import Image
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    width, height = (fig.get_size_inches() * DPI).astype(int)
    size = path.stat().st_size
    path = path.resolve()
    print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"({width}x{height} px, {size / 1024:.0f} kB)")
    if size > 80 * 1024:
        raise RunError(f"{path} is {size / 1024:.0f} kB, over 80 kB")


def corners_text(corners):
    return f"{len(corners)} corners" if len(corners) > 1 else corners[0]["name"]


def plot_delay_cm(plt, data, out, run_name):
    fig, ax = plt.subplots(figsize=(WIDTH_IN, 4.6))
    for corner in data["corners"]:
        points = data["cmsweep"][corner["name"]]
        common = list(points)
        colour = COLOURS.get(corner["name"])
        ax.plot(common, [points[cm][0] for cm in common], "o-", color=colour, ms=3, lw=1.2,
                label=corner_label(corner))
        ax.plot(common, [points[cm][1] for cm in common], "s--", color=colour, ms=3, lw=1.0)
    ax.set_xlabel("input common mode (V)")
    ax.set_ylabel("mean delay (ps)")
    ax.set_title("Delay against common mode, ±100 mV, 300 Mb/s: tPLH solid, tPHL dashed", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="best")
    foot = caption(fig, f"{TOP}, cmsweep bench, {corners_text(data['corners'])}. {run_name}. {data['label']}.")
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, out / "delay_cm.png")
    plt.close(fig)


def plot_delay_amplitude(plt, data, out, run_name):
    fig, axes = plt.subplots(1, 3, figsize=(WIDTH_IN, 3.9), sharey=True)
    first = data["amplitude"][data["corners"][0]["name"]]
    amplitudes = sorted(first)
    places = ["lowest", "middle", "highest"]
    for place, ax in enumerate(axes):
        modes = [sorted(first[amplitude])[place] for amplitude in amplitudes]
        for corner in data["corners"]:
            table = data["amplitude"][corner["name"]]
            if sorted(table) != amplitudes:
                raise RunError(f"amplitude bench, {corner['name']}: amplitudes {sorted(table)}, not {amplitudes}")
            rises = [table[a][sorted(table[a])[place]][0] for a in amplitudes]
            falls = [table[a][sorted(table[a])[place]][1] for a in amplitudes]
            colour = COLOURS.get(corner["name"])
            ax.plot(amplitudes, rises, "o-", color=colour, ms=3, lw=1.2, label=corner_label(corner))
            ax.plot(amplitudes, falls, "s--", color=colour, ms=3, lw=1.0)
        ax.set_title(f"{places[place]} common mode\n(" + ", ".join(f"{cm:g}" for cm in modes) + " V)", fontsize=8)
        ax.set_xlabel("differential amplitude, ± (mV)")
        ax.set_xticks(amplitudes)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("mean delay (ps)")
    axes[0].legend(fontsize=6, loc="best")
    fig.suptitle("Delay against input amplitude, 300 Mb/s: tPLH solid, tPHL dashed", fontsize=10)
    foot = caption(fig, f"{TOP}, amplitude bench, {corners_text(data['corners'])}. {run_name}. {data['label']}.")
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, out / "delay_amplitude.png")
    plt.close(fig)


def draw_eye(ax, eye, collections):
    x, traces, threshold = eye
    alpha = float(np.clip(40 / len(traces), 0.02, 0.5))
    lines = collections.LineCollection([np.column_stack([x * 1e9, trace]) for trace in traces],
                                       colors="tab:blue", linewidths=0.6, alpha=alpha)
    ax.add_collection(lines)
    ax.axhline(threshold, color="0.5", lw=0.6, ls=":")
    ax.set_xlim(0, x[-1] * 1e9)
    ax.set_xlabel("time within two bits (ns)")
    ax.grid(alpha=0.3)


MAX_TRACES = 1000


def eye_subset(traces, limit=MAX_TRACES):
    """The traces to draw and a sentence on them: every trace of a short eye; of a long one, the
    traces that differ by more than 0.1 mV, and every k-th of those when there are still too many."""
    if len(traces) <= limit:
        return traces, f"{len(traces)} traces"
    distinct = np.unique(np.round(traces, 4), axis=0)
    text = f"its {len(traces)} traces fold onto {len(distinct)} that differ by more than 0.1 mV"
    if len(distinct) <= limit:
        return distinct, text + ", and those are drawn"
    step = math.ceil(len(distinct) / limit)
    return distinct[::step], text + f", of which every {step}th is drawn"


def plot_eye(plt, collections, data, out, run_name):
    model = data["model_eye"]
    panels = 2 if model is not None else 1
    fig, axes = plt.subplots(1, panels, figsize=(WIDTH_IN if panels == 2 else 7.0, 3.9), squeeze=False,
                             sharey=True)
    axes = axes[0]
    draw_eye(axes[0], data["eye"], collections)
    axes[0].set_ylabel("out (V)")
    axes[0].set_title(f"Transistors, {data['label'].split(',')[0].lower()}\n"
                      f"out at {TYPICAL}, common mode 1.2 V, ±100 mV, PRBS7", fontsize=8)
    text = f"{TOP}, prbs bench, {TYPICAL}, {len(data['eye'][1])} traces aligned on out's own crossings. "
    text += f"Bench eye_width_ps {data['eye_width_ps']:.0f} ps (worst common mode). "
    eyes = [data["eye"]]
    if model is not None:
        x, traces, threshold = model
        drawn, about = eye_subset(traces)
        draw_eye(axes[1], (x, drawn, threshold), collections)
        axes[1].set_title(f"Model (indrx130.model)\nout at {TYPICAL}, common mode 1.2 V, ±100 mV, PRBS15",
                          fontsize=8)
        text += (f"Model: model bench, {TYPICAL}, PRBS15 at 1.2 V; {about}. "
                 f"Model eye_prbs15_width_ps {data['model'][TYPICAL]['figures']['eye_prbs15_width_ps']:.0f} ps "
                 f"(worst of 16 common modes). ")
        eyes.append(model)
    low = min(float(np.min(eye[1])) for eye in eyes)
    high = max(float(np.max(eye[1])) for eye in eyes)
    axes[0].set_ylim(low - 0.08 * (high - low), high + 0.08 * (high - low))
    fig.suptitle("Eye of out at 300 Mb/s, folded at two bit times (3.333 ns a bit)", fontsize=10)
    foot = caption(fig, text + f"{run_name}. Transistors: {data['label'][0].lower() + data['label'][1:]}.")
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, out / "eye.png")
    plt.close(fig)


def plot_model_delay(plt, data, out, run_name):
    """Mean tPLH and tPHL of the model over the chain's, against common mode, and the error."""
    corners = [corner for corner in data["corners"] if data["model"][corner["name"]] is not None]
    if not corners:
        print("plots: the run has no model bench; model_delay.png is not drawn", file=sys.stderr)
        return
    fig, axes = plt.subplots(1, 3, figsize=(WIDTH_IN, 3.9), gridspec_kw={"width_ratios": [2, 2, 1.3]})
    for corner in corners:
        comparison = data["model"][corner["name"]]["comparison"]
        common = list(comparison)
        colour = COLOURS.get(corner["name"])
        for edge, ax in enumerate(axes[:2]):
            ax.plot(common, [comparison[cm]["chain"][edge] for cm in common], "-", color=colour, lw=1.2,
                    label=corner_label(corner))
            ax.plot(common, [comparison[cm]["model"][edge] for cm in common], "o", color=colour, ms=3.5,
                    mfc="none", mew=0.9)
        axes[2].plot(common, [comparison[cm]["error_pct"] for cm in common], "o-", color=colour, ms=2.5, lw=0.9)
    for ax, title in zip(axes[:2], ("mean tPLH", "mean tPHL")):
        ax.set_title(f"{title}: transistors (lines), model (circles)", fontsize=8)
        ax.set_xlabel("input common mode (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("mean delay (ps)")
    axes[0].legend(fontsize=6, loc="lower left")
    axes[2].set_title("delay_error_pct (at most 15 %)", fontsize=8)
    axes[2].set_xlabel("input common mode (V)")
    axes[2].set_ylabel("larger of the two errors (%)")
    axes[2].set_ylim(bottom=0)
    axes[2].grid(alpha=0.3)
    fig.suptitle("Model delay against the transistors, ±100 mV, 300 Mb/s", fontsize=10)
    foot = caption(fig, f"{TOP}, model bench, {corners_text(corners)}. Model (indrx130.model, built from its block "
                        f"fixtures) against the whole macro on transistors in the same ngspice start, "
                        f"{data['model_label']}, over the bench's 17-bit pattern. {run_name}.")
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, out / "model_delay.png")
    plt.close(fig)


def plot_supply(plt, data, out, run_name):
    fig, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.9), gridspec_kw={"width_ratios": [2, 1]})
    for corner in data["corners"]:
        points = data["idd"][corner["name"]]
        left.plot(list(points), list(points.values()), "o-", color=COLOURS.get(corner["name"]), ms=3,
                  label=corner_label(corner))
    left.axhline(data["limits"]["supply_current"], color="0.4", ls=":", lw=1)
    left.text(1.2, data["limits"]["supply_current"], "limit at tt", fontsize=7, va="bottom", ha="center")
    left.set_xlabel("input common mode (V)")
    left.set_ylabel("vdd3 + vdd18 current (mA)")
    left.set_title("At 300 Mb/s, PRBS7, ±100 mV (prbs bench)", fontsize=9)
    left.set_ylim(0, data["limits"]["supply_current"] * 1.15)
    left.grid(alpha=0.3)
    left.legend(fontsize=6, loc="lower left")

    names = [corner["name"] for corner in data["corners"]]
    right.bar(names, [data["pd_ua"][name] for name in names], color=[COLOURS.get(name) for name in names])
    right.axhline(data["limits"]["pd_current"], color="0.4", ls=":", lw=1)
    right.set_ylabel("current, iref included (uA)")
    right.set_title("Power-down (wake bench)", fontsize=9)
    right.set_ylim(0, data["limits"]["pd_current"] * 1.15)
    right.tick_params(axis="x", labelsize=7, rotation=30)
    right.grid(alpha=0.3, axis="y")
    fig.suptitle("Supply current, both supplies", fontsize=10)
    foot = caption(fig, f"{TOP}, prbs and wake benches, {corners_text(data['corners'])}. {run_name}. {data['label']}.")
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, out / "supply_current.png")
    plt.close(fig)


def plot_offset(plt, data, out, run_name):
    names = sorted(data["offset"])
    fig, axes = plt.subplots(1, len(names), figsize=(WIDTH_IN, 3.4), sharey=True)
    edges = np.arange(-15, 15.1, 2.0)
    for ax, name in zip(axes, names):
        samples = data["offset"][name]
        row, corner = data["offset_rows"][name]
        if np.max(np.abs(samples)) > edges[-1]:
            bound = np.ceil(np.max(np.abs(samples)) / 2) * 2
            edges = np.arange(-bound, bound + 0.1, 2.0)
        ax.hist(samples, bins=edges, color="tab:blue", edgecolor="white")
        sigma = float(np.std(samples, ddof=1))
        common_mode = int(name.split("_")[1][2:]) / 100
        ax.set_title(f"common mode {common_mode:g} V\nsigma {sigma:.2f} mV (at most {row['max']:g}), "
                     f"mean {np.mean(samples):.2f} mV", fontsize=8)
        ax.set_xlabel("input offset (mV)")
        ax.grid(alpha=0.3, axis="y")
    axes[0].set_ylabel("samples")
    count = len(data["offset"][names[0]])
    fig.suptitle(f"Input offset over {count} mismatch samples at {corner}, no trim", fontsize=10)
    foot = caption(fig, f"{TOP}, offset bench, {corner} samples 1 to {count}. {run_name}. {data['label']}.")
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, out / "offset.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=pathlib.Path, help="sign-off output folder (build/signoff)")
    parser.add_argument("--run", dest="run_name", required=True,
                        help='the run, named in every plot, e.g. "CI run of commit 7f94e0f"')
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--datasheet", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md",
                        help="datasheet whose generated blocks are refreshed")
    parser.add_argument("--print", dest="print_tables", action="store_true", help="print the generated tables")
    args = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import collections
        from matplotlib import pyplot as plt
    except ImportError:
        print("plots: needs matplotlib (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    try:
        if not args.run.is_dir():
            raise RunError(f"{args.run}: no such folder")
        data = collect(args.run)
        blocks = tables(data, args.run_name)
        if not args.datasheet.is_file():
            raise RunError(f"{args.datasheet}: no such file")
        text = replace_generated(args.datasheet.read_text(), blocks)

        args.out.mkdir(parents=True, exist_ok=True)
        plot_delay_cm(plt, data, args.out, args.run_name)
        plot_delay_amplitude(plt, data, args.out, args.run_name)
        plot_eye(plt, collections, data, args.out, args.run_name)
        plot_model_delay(plt, data, args.out, args.run_name)
        plot_supply(plt, data, args.out, args.run_name)
        plot_offset(plt, data, args.out, args.run_name)
        args.datasheet.write_text(text)
        sheet = args.datasheet.resolve()
        print(f"plots: refreshed the generated tables of {sheet.relative_to(ROOT) if sheet.is_relative_to(ROOT) else sheet}")
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if args.print_tables:
        for name, body in blocks.items():
            print(f"\n<!-- {name} -->\n{body}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
