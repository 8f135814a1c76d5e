import importlib.util
import json
import shutil

import numpy as np
import pytest

from indrx130 import prbs
from indrx130.runfolder import (
    RunError, bench_cells, current_by_common_mode, delay_by_amplitude, delay_by_common_mode, fold_eye, run_text,
    layout_checks, load_config, read_command_log, read_figures, read_model, read_values, replace_generated, row_records,
    rows_markdown, sample_figures, status_text)
from tests import synth

CASES = pytest.root / "tests" / "cases" / "plots"
MODEL = CASES / "model"
BIT = 1 / 300e6


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", pytest.root / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# post.log

def test_known_post_log():
    figures = read_figures(CASES / "post.log")
    assert figures["errors"] == 0
    assert figures["tphl_cm120_ps"] == 1551.35
    assert figures["tpd_max_ns"] == 1.5535
    assert len(figures) == 12


@pytest.mark.parametrize("name", ["garbled.log", "not_a_number.log", "no_such.log"])
def test_bad_post_log_fails(name):
    with pytest.raises(RunError):
        read_figures(CASES / name)


def test_empty_and_doubled_post_log_fail(tmp_path):
    (tmp_path / "empty.log").write_text("\n")
    (tmp_path / "twice.log").write_text("a = 1\na = 2\n")
    for name in ("empty.log", "twice.log"):
        with pytest.raises(RunError):
            read_figures(tmp_path / name)


def test_delay_and_current_by_common_mode():
    figures = read_figures(CASES / "post.log")
    delays = delay_by_common_mode(figures, "post.log")
    assert list(delays) == [0.05, 1.2, 2.35]
    assert delays[0.05] == (1498.19, 1548.38)
    assert delays[2.35] == (1348.04, 1398.28)
    currents = current_by_common_mode(figures, "post.log")
    assert currents == {0.05: 1.85795, 1.2: 1.46559, 2.35: 1.34451}


def test_tplh_without_tphl_fails():
    figures = read_figures(CASES / "post.log")
    del figures["tphl_cm120_ps"]
    with pytest.raises(RunError):
        delay_by_common_mode(figures, "post.log")
    with pytest.raises(RunError):
        delay_by_common_mode({"errors": 0}, "post.log")


def test_delay_by_amplitude():
    table = delay_by_amplitude(read_figures(CASES / "amplitude.log"), "amplitude.log")
    assert sorted(table) == [100, 450]
    assert sorted(table[450]) == [0.225, 1.2, 2.175]
    assert table[100][2.35] == (1344.91, 1396.7)
    with pytest.raises(RunError):
        delay_by_amplitude(read_figures(CASES / "amplitude.log"), "amplitude.log", common_modes=4)


# model bench

def test_known_model_folder():
    model = read_model(MODEL, "tt")
    assert model["figures"]["delay_error_pct"] == 1.37931
    assert model["figures"]["log10_error_rate_estimate"] == -334000
    assert model["messages"] == ["rj_estimate_noise_ps and log10_error_rate_estimate are estimates from .noise"]
    assert list(model["comparison"]) == [0.05, 1.2, 2.35]
    assert model["comparison"][1.2]["model"] == pytest.approx((1470, 1500))
    assert model["comparison"][1.2]["chain"] == pytest.approx((1450, 1500))
    assert model["comparison"][2.35]["error_pct"] == pytest.approx(100 / 135)
    # the eye at 1.2 V: 3100 ps wide with 1.25 ps of rj
    assert model["rj_margin"] == pytest.approx(1240)


def test_failed_command_log_fails(tmp_path):
    (tmp_path / "command.log").write_text("model: model_tran.txt: ends at 6.033e-08 s, before 6.033e-08 s\n")
    with pytest.raises(RunError, match="ends at"):
        read_command_log(tmp_path / "command.log", "model")
    (tmp_path / "command.log").write_text("delay_error_pct = 1.2\nmeasure: something else\n")
    with pytest.raises(RunError):
        read_command_log(tmp_path / "command.log", "model")


def model_copy(tmp_path, corner="tt"):
    folder = tmp_path / "model" / corner
    shutil.copytree(MODEL, folder)
    data = json.loads((folder / "model.json").read_text())
    data["corner"] = corner
    (folder / "model.json").write_text(json.dumps(data))
    return folder


def edit_json(folder, change):
    data = json.loads((folder / "model.json").read_text())
    change(data)
    (folder / "model.json").write_text(json.dumps(data))


@pytest.mark.parametrize("fault", [
    "no command.log", "no model.json", "garbled json", "garbled log", "figure left out", "figure unlike the log",
    "other corner", "delay not a number", "worst error unlike", "chain unlike the log", "no eye", "rj zero"])
def test_bad_model_folder_fails(tmp_path, fault):
    folder = model_copy(tmp_path)
    log = folder / "command.log"
    if fault == "no command.log":
        log.unlink()
    elif fault == "no model.json":
        (folder / "model.json").unlink()
    elif fault == "garbled json":
        (folder / "model.json").write_text('{"corner": "tt", "comparison": {')
    elif fault == "garbled log":
        log.write_text(log.read_text().replace("block_gain_ps = 680.25", "block_gain_ps = 680,25"))
    elif fault == "figure left out":
        log.write_text(log.read_text().replace("block_shift_ps = 355\n", ""))
    elif fault == "figure unlike the log":
        edit_json(folder, lambda data: data["figures"].update(block_input_ps=505.5))
    elif fault == "other corner":
        edit_json(folder, lambda data: data.update(corner="ss_cold"))
    elif fault == "delay not a number":
        edit_json(folder, lambda data: data["comparison"]["cm120"].update(model_tplh_s="1.47e-9"))
    elif fault == "worst error unlike":
        edit_json(folder, lambda data: data["comparison"]["cm235"].update(error_pct=3.0))
    elif fault == "chain unlike the log":
        edit_json(folder, lambda data: data["comparison"]["cm005"].update(chain_tphl_s=1.56e-9))
    elif fault == "no eye":
        edit_json(folder, lambda data: data.update(eyes={}))
    elif fault == "rj zero":
        edit_json(folder, lambda data: data["eyes"]["1.2"].update(rj_s=0))
    with pytest.raises(RunError):
        read_model(folder, "tt")


def test_bench_cells(tmp_path):
    assert bench_cells(MODEL / "cells.spice") == (["indrx130_input"], ["indrx130_gain"])
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n.subckt lone a b\n.ends\n")
    with pytest.raises(RunError):
        bench_cells(tmp_path / "cells.spice")
    with pytest.raises(RunError):
        bench_cells(tmp_path / "none.spice")


def test_long_eye_drawn_as_its_distinct_traces():
    plots = load_plots()
    x, traces, _ = fold_eye(*square(prbs.prbs15(), BIT, 1.2e-9), BIT, points=120)
    assert len(traces) > 30000
    drawn, text = plots.eye_subset(traces)
    # edges at one delay: a trace is high, low, or has one or two edges where a bit changes
    assert 4 <= len(drawn) <= 8
    assert f"its {len(traces)} traces fold onto {len(drawn)}" in text
    few, text = plots.eye_subset(traces[:50])
    assert len(few) == 50 and text == "50 traces"
    noisy = traces + np.random.default_rng(1).normal(0, 0.01, traces.shape)
    drawn, text = plots.eye_subset(noisy, limit=1000)
    assert 500 < len(drawn) <= 1000 and "every" in text


# waveforms

def square(bits, bit_s, delay_s, edge_s=100e-12):
    points = [(0.0, 1.8 * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            middle = k * bit_s + delay_s
            points += [(middle - edge_s / 2, 1.8 * bits[k - 1]), (middle + edge_s / 2, 1.8 * bits[k])]
    points.append((len(bits) * bit_s, points[-1][1]))
    t, v = (np.array(column) for column in zip(*points))
    return t, v


@pytest.mark.parametrize("delay_s", [0.3e-9, 1.7e-9, 2.9e-9])
def test_eye_crossings_at_half_bits(delay_s):
    bits = prbs.prbs7()
    t, v = square(bits, BIT, delay_s)
    x, traces, threshold = fold_eye(t, v, BIT, points=801)
    assert threshold == pytest.approx(0.9)
    assert x[-1] == pytest.approx(2 * BIT)
    # traces start half a bit before the first edge, after the leading run of seven ones
    assert len(bits) - 10 <= len(traces) <= len(bits) - 7
    # every trace crosses mid-level only at half a bit and one and a half bits
    for trace in traces:
        above = trace > threshold
        where = x[1:][above[1:] != above[:-1]]
        assert all(min(abs(w - BIT / 2), abs(w - 1.5 * BIT)) < 60e-12 for w in where)


def test_eye_of_a_flat_wave_fails():
    t = np.linspace(0, 100e-9, 1000)
    with pytest.raises(RunError):
        fold_eye(t, np.zeros_like(t), BIT)
    with pytest.raises(RunError):
        fold_eye(t, np.zeros_like(t), BIT, skip_s=200e-9)


# datasheet blocks

def test_generated_block_replaced():
    text = ("intro\n<!-- generated: rows, begin (make plots) -->\nold\n<!-- generated: rows, end -->\n"
            "<!-- generated: model, begin -->\nkept\n<!-- generated: model, end -->\n")
    out = replace_generated(text, {"rows": "new table\n"})
    assert "new table\n<!-- generated: rows, end -->" in out
    assert "old" not in out and "kept" in out and out.startswith("intro\n")


def test_missing_generated_block_fails():
    with pytest.raises(RunError):
        replace_generated("no markers here\n", {"rows": "table"})


# a whole run folder, written from the project's own configurations

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
MODEL_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold"]


def write_figures(path, figures):
    path.mkdir(parents=True, exist_ok=True)
    (path / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def write_values(folder, rows):
    lines = ["row,where,value,unit,netlist"] + [",".join(map(str, row)) for row in rows]
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def fake_config_folder(folder, name, netlist, pending=()):
    """report.json and values.csv of a configuration, every row met at every corner but those pending."""
    config = load_config(pytest.root / "signoff" / f"{name}.toml", pytest.root)
    items, notes, figures, values = [], [], {}, []
    for row in config["rows"]:
        value = row.get("max", row.get("min", 0)) * 0.5
        figures[f"spec.{row['name']}"] = value
        values += [(row["name"], corner, value, row.get("unit", ""), netlist) for corner in CORNERS]
        if row.get("stretch"):
            notes.append(f"stretch row {row['name']}, met on the schematic: {value} (at most 1) at tt")
            continue
        item = {"name": row["name"], "status": "pass", "text": f"{value} (at most 1) at fs_hot; 5 values"}
        if row["name"] in pending:
            item.update(status="fail", pending="not met yet")
        items.append(item)
    checks = {"spec": {"status": "pass", "items": items, "notes": notes}}
    for check in ("drc", "lvs", "pex", "faults"):
        checks[check] = {"status": "pass", "items": [{"name": name, "status": "pass", "text": "fine: detail"}]}
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    (folder / "netlists" / "indrx130_input.spice").write_text("")
    (folder / "netlists" / "indrx130_gain.schematic.spice").write_text("")
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "PASS", "figures": figures,
                                                    "checks": checks}))
    write_values(folder, values)
    return figures


def fake_run(root):
    run = root / "signoff"
    top = run / "indrx130"
    figures = fake_config_folder(top, "indrx130", "schematic", pending=("core_stress",))
    blocks = sorted(path.stem for path in (pytest.root / "signoff").glob("indrx130_*.toml")
                    if not path.name.endswith(".limits.toml"))
    for name in blocks:
        fake_config_folder(run / name, name, "layout")
    spec = top / "spec"
    for n, corner in enumerate(CORNERS):
        for part, tags in enumerate(prbs.CMSWEEP_PARTS, start=1):
            sweep = {"errors": 0, "tpd_max_ns": 1.6}
            for tag in tags:
                sweep[f"tplh_{tag}_ps"] = 1500 + n
                sweep[f"tphl_{tag}_ps"] = 1550 + n
            write_figures(spec / "cmsweep" / f"{corner}_part_{part}", sweep)
        for part, macros in enumerate(prbs.amplitude_groups().values(), start=1):
            amplitude = {"errors": 0}
            for tag in macros:
                amplitude[f"tplh_{tag}_ps"] = 1400 + n
                amplitude[f"tphl_{tag}_ps"] = 1450 + n
            write_figures(spec / "amplitude" / f"{corner}_part_{part}", amplitude)
        write_figures(spec / "prbs" / corner, {"errors": 0, "idd_cm005_ma": 1.8, "idd_cm120_ma": 1.4,
                                               "idd_cm235_ma": 1.3, "eye_width_ps": 3200})
        write_figures(spec / "wake" / corner, {"wake_ns": 10, "pd_current_ua": 20 + n})
    synth.receive_file(spec / "prbs" / "tt" / "prbs.txt", BIT, {tag: (1.5e-9, 1.55e-9) for tag in prbs.COMMON_MODES})

    # offsets whose sigma the report must carry
    rng = np.random.default_rng(7)
    samples = {tag: rng.normal(0, 4, 30) for tag in prbs.COMMON_MODES}
    for k in range(30):
        write_figures(spec / "offset" / f"tt_sample_{k + 1}",
                      {f"offset_{tag}_mv": float(f"{samples[tag][k]:.6g}") for tag in samples})
    report = json.loads((top / "report.json").read_text())
    for tag in samples:
        values = [read_figures(spec / "offset" / f"tt_sample_{k + 1}" / "post.log")[f"offset_{tag}_mv"]
                  for k in range(30)]
        report["figures"][f"spec.offset_{tag}"] = float(np.std(values, ddof=1))
    (top / "report.json").write_text(json.dumps(report))

    # the model bench at four corners, none at fs_hot; the noise bench at tt alone
    values = [line for line in (spec / "values.csv").read_text().splitlines() if not line.startswith("model_delay,")]
    for corner in MODEL_CORNERS:
        model_copy(spec, corner)
        values.append(f"model_delay,{corner},1.37931,%,schematic")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    t, v = square(prbs.prbs7(254), BIT, 1.2e-9)
    synth.write(spec / "model" / "tt" / "model_eye.txt", {"time": t, "v(inp)": np.full_like(t, 1.25),
                                                         "v(inn)": np.full_like(t, 1.15), "v(out)": v})
    write_figures(spec / "noise" / "tt", {"s1_noise_uv": 500, "s1_slope_v_per_ns": 0.5, "rj_ps": 1.0})
    return run, figures


def test_offset_samples_read_in_order(tmp_path):
    run, _ = fake_run(tmp_path)
    values = sample_figures(run / "indrx130", "offset", "tt", 30, ["offset_cm120_mv"])["offset_cm120_mv"]
    assert len(values) == 30
    assert values[4] == read_figures(run / "indrx130/spec/offset/tt_sample_5/post.log")["offset_cm120_mv"]
    shutil.rmtree(run / "indrx130/spec/offset/tt_sample_17")
    with pytest.raises(RunError):
        sample_figures(run / "indrx130", "offset", "tt", 30, ["offset_cm120_mv"])


def test_collect_reads_a_whole_run(tmp_path):
    run, _ = fake_run(tmp_path)
    data = load_plots().collect(run)
    assert list(data["cmsweep"]["ff_hot"])[:2] == [0.05, 0.3]
    assert data["cmsweep"]["ff_hot"][1.2] == (1502, 1552)
    assert sorted(data["amplitude"]["tt"]) == [100, 200, 450]
    assert data["pd_ua"]["sf_cold"] == 24
    assert len(data["offset"]["offset_cm235_mv"]) == 30
    assert data["label"].startswith("Input stage extracted")
    assert data["model"]["fs_hot"] is None
    assert data["model"]["ff_hot"]["comparison"][0.05]["chain"] == pytest.approx((1500, 1550))
    assert data["model_label"] == "input stage extracted, gain stage schematic"
    assert len(data["model_eye"][1]) > 240
    assert data["rj_bench"] == {"tt": 1.0, "ss_cold": None, "ff_hot": None, "fs_hot": None, "sf_cold": None}


def test_model_table(tmp_path):
    run, _ = fake_run(tmp_path)
    plots = load_plots()
    data = plots.collect(run)
    lines = plots.model_block(data).splitlines()
    delay = [line for line in lines if line.startswith("| tt |") and " % |" in line][0]
    assert delay == "| tt | 1.38 % | 1.20 V | 496 ps | 680 ps | 355 ps | 50.0 ps | 50.0 ps |"
    rest = [line for line in lines if line.startswith("| tt |") and " mV" in line][0]
    sigmas = ", ".join(f"{data['offset_sigma'][f'offset_{tag}_mv']:.2f}"
                       for tag in ("cm005", "cm120", "cm235"))
    assert rest == (f"| tt | 5.20, 3.65, 3.94 mV | {sigmas} mV (30 samples) | 1.25 ps | 1.00 ps | 3100 ps "
                    "| 3082 ps | -334000 |")
    assert "| ss_cold | 5.20, 3.65, 3.94 mV | not run at this corner | 1.25 ps | not in this run |" in "\n".join(lines)
    assert "| fs_hot | " + " | ".join(["not in this run"] * 7) + " |" in lines
    assert "at least 1240 rj wide" in lines[-3]


def test_run_without_the_model_bench(tmp_path):
    run, _ = fake_run(tmp_path)
    spec = run / "indrx130" / "spec"
    shutil.rmtree(spec / "model")
    values = spec / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("model_delay,")))
    plots = load_plots()
    data = plots.collect(run)
    assert data["model_eye"] is None and data["model_label"] is None
    assert plots.model_block(data).startswith("The model bench is not in this run, at any corner.")


def test_model_on_other_netlists_fails(tmp_path):
    run, _ = fake_run(tmp_path)
    cells = run / "indrx130" / "spec" / "model" / "ff_hot" / "cells.spice"
    cells.write_text(cells.read_text().replace("* indrx130_input, extracted by the project\n", ""))
    with pytest.raises(RunError):
        load_plots().collect(run)


def test_model_row_unlike_the_bench_fails(tmp_path):
    run, _ = fake_run(tmp_path)
    values = run / "indrx130" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("model_delay,ff_hot,1.37931", "model_delay,ff_hot,1.5"))
    plots = load_plots()
    with pytest.raises(RunError):
        plots.model_block(plots.collect(run))
    values.write_text(values.read_text() + "model_delay,fs_hot,1.0,%,schematic\n")
    with pytest.raises(RunError):
        plots.model_block(plots.collect(run))


@pytest.mark.parametrize("missing", ["cmsweep/fs_hot_part_3/post.log", "amplitude/tt_part_2/post.log", "prbs/tt/prbs.txt", "wake/ss_cold/post.log",
                                     "offset/tt_sample_30/post.log", "values.csv", "model/ff_hot/command.log",
                                     "model/tt/model_eye.txt", "model/sf_cold/cells.spice", "noise/tt/post.log"])
def test_collect_fails_on_a_missing_file(tmp_path, missing):
    run, _ = fake_run(tmp_path)
    (run / "indrx130" / "spec" / missing).unlink()
    plots = load_plots()
    with pytest.raises(RunError):
        plots.tables(plots.collect(run), "check run")


def test_offset_sigma_against_report(tmp_path):
    run, _ = fake_run(tmp_path)
    write_figures(run / "indrx130/spec/offset/tt_sample_3", {f"offset_{tag}_mv": 40.0 for tag in prbs.COMMON_MODES})
    with pytest.raises(RunError):
        load_plots().collect(run)


def test_rows_table_status(tmp_path):
    run, figures = fake_run(tmp_path)
    folder = run / "indrx130"
    config = load_config(pytest.root / "signoff" / "indrx130.toml", pytest.root)
    report = json.loads((folder / "report.json").read_text())
    records = {record["name"]: record for record in row_records(config, report, read_values(folder),
                                                                  ["indrx130_input"])}
    assert records["core_stress"]["status"] == "pending"
    assert records["delay"]["status"] == "met"
    assert records["delay"]["limit"] == "at most 2.2 ns"
    assert records["delay"]["figure"] == "1.1 ns"
    assert records["delay"]["where"] == "all 5 alike"
    assert records["delay"]["run"] == "prbs, 5 corners"
    assert records["receive_500"]["status"] == "met (stretch)"
    assert records["offset_cm120"]["kind"] == "locked"
    assert records["pd_current"]["kind"] == "own"
    table = rows_markdown(records.values())
    assert table.count("\n") == len(records) + 1
    assert "\\|mean tPLH - mean tPHL\\|" in table

    # a row whose bench came after the run is listed as such; a row that the configuration lacks fails
    dropped = report["checks"]["spec"]["items"].pop(2)
    records = {record["name"]: record for record in row_records(config, report, read_values(folder), [])}
    assert records[dropped["name"]]["status"] == "not in this run"
    # the schematic item that a cell with no layout adds beside its row is the row's own
    kept = report["checks"]["spec"]["items"][0]
    report["checks"]["spec"]["items"].append({"name": f"{kept['name']}/schematic", "status": "fail", "text": ""})
    records = {record["name"]: record for record in row_records(config, report, read_values(folder), [])}
    assert records[kept["name"]]["status"] == status_text({}, kept)
    report["checks"]["spec"]["items"].append({"name": "no_such_row/schematic", "status": "pass", "text": ""})
    with pytest.raises(RunError):
        row_records(config, report, read_values(folder), [])
    report["checks"]["spec"]["items"].pop()
    report["checks"]["spec"]["items"].append({"name": "no_such_row", "status": "pass", "text": ""})
    with pytest.raises(RunError):
        row_records(config, report, read_values(folder), [])


def test_garbled_values_fail(tmp_path):
    write_values(tmp_path, [("delay", "tt", "1.5x", "ns", "schematic")])
    with pytest.raises(RunError):
        read_values(tmp_path)


# drawing

def test_plots_drawn(tmp_path):
    run, _ = fake_run(tmp_path)
    sheet = tmp_path / "datasheet.md"
    shutil.copy(pytest.root / "doc" / "datasheet.md", sheet)
    out = tmp_path / "doc"
    code = load_plots().main([str(run), "--run", "check run", "--out", str(out), "--datasheet", str(sheet)])
    assert code == 0
    for name in ("delay_cm", "delay_amplitude", "eye", "model_delay", "supply_current", "offset"):
        size = (out / f"{name}.png").stat().st_size
        assert 0 < size < 80 * 1024
    text = sheet.read_text()
    assert "from the check run" in text and "`core_stress` | locked" in text
    assert "| sf_cold | 1.38 % | 1.20 V |" in text


def test_script_fails_on_a_missing_run(tmp_path):
    code = load_plots().main([str(tmp_path / "none"), "--run", "check run", "--out", str(tmp_path),
                              "--datasheet", str(tmp_path / "sheet.md")])
    assert code == 1


def test_run_text_of_a_bench_in_parts():
    corners = [{"name": corner} for corner in CORNERS]
    parted = [{"where": f"{corner} part={part}"} for corner in CORNERS for part in (1, 2, 3, 4)]
    assert run_text({"figure": "cmsweep.errors"}, parted, corners) == "cmsweep, 5 corners, 4 parts each"
    one_corner = [{"where": f"tt part={part}"} for part in (1, 2)]
    assert run_text({"figure": "cmsweep.errors"}, one_corner, corners) == "cmsweep, tt part=1, tt part=2"
    hot = [{"where": f"ss_cold part={part} temp=100"} for part in (1, 2, 3, 4)]
    assert run_text({"figure": "cmsweep.tpd_max_ns"}, hot, corners) == "cmsweep, ss_cold temp=100, 4 parts"
    mixed = hot[:3] + [{"where": "ss_cold part=4 temp=27"}]
    assert run_text({"figure": "cmsweep.tpd_max_ns"}, mixed, corners) == (
        "cmsweep, ss_cold part=1 temp=100, ss_cold part=2 temp=100, ss_cold part=3 temp=100, ss_cold part=4 temp=27")


def test_layout_checks_read_a_listed_fault_as_pending():
    def check(*items):
        return {"items": list(items)}
    report = {"name": "block", "checks": {
        "drc": check({"name": "block", "status": "pass", "text": "no violation"}),
        "lvs": check({"name": "block", "status": "pass", "text": "6 devices match"}),
        "pex": check({"name": "block", "status": "pass", "text": "10 fF in 1 s"}),
        "faults": check({"name": "listed", "status": "fail", "text": "no item went from pass to fail: see", "pending": "why"},
                        {"name": "unlisted", "status": "fail", "text": "no item went from pass to fail: see"},
                        {"name": "caught", "status": "pass", "text": "caught by spec:row: figure"})}}
    checks = layout_checks(report)
    assert checks[2] == ("pex block", "pass", "10 fF")
    assert checks[3:] == [("faults listed", "pending", "no item went from pass to fail"),
                          ("faults unlisted", "fail", "no item went from pass to fail"),
                          ("faults caught", "pass", "caught by spec:row")]
    del report["checks"]["faults"]
    with pytest.raises(RunError):
        layout_checks(report)
