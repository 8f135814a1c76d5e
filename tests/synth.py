"""Synthetic waveforms with stated edges, written as ngspice wrdata files."""

import pathlib
import subprocess
import sys

import numpy as np

from indrx130 import prbs

VDD18 = 1.8
EDGE = 150e-12
OUT_EDGE = 100e-12


def input_crossings(bits, bit_s, start_s):
    """Zero crossings of the differential input: mid-edge of each bit boundary that changes."""
    times, directions = [], []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            times.append(start_s + k * bit_s + EDGE / 2)
            directions.append(1 if bits[k] else -1)
    return times, directions


def output_wave(bits, bit_s, start_s, rise_s, fall_s, held_low_until=None, flip=()):
    """Output breakpoints: each input edge moved by its rise or fall delay, 0 to VDD18."""
    sent = list(bits)
    for k in flip:
        sent[k] = 1 - sent[k]
    times, directions = input_crossings(sent, bit_s, start_s)
    level = VDD18 if sent[0] else 0.0
    points = [(0.0, level)]
    for when, direction in zip(times, directions):
        middle = when + (rise_s if direction > 0 else fall_s)
        points.append((middle - OUT_EDGE / 2, level))
        level = VDD18 if direction > 0 else 0.0
        points.append((middle + OUT_EDGE / 2, level))
    if held_low_until is not None:
        points = [(t, 0.0 if t <= held_low_until else v) for t, v in points]
        points.append((held_low_until, 0.0))
        points.sort()
    return points


def grid(stop_s, *waves, step_s=40e-12):
    times = set(np.arange(0.0, stop_s, step_s).tolist()) | {stop_s}
    for wave in waves:
        times |= {t for t, _ in wave if t <= stop_s}
    return np.unique(np.round(np.array(sorted(times)), 14))


def on_grid(wave, times):
    t, v = zip(*wave)
    return np.interp(times, t, v)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def link_columns(times, bits, bit_s, start_s, rise_s, fall_s, common_mode, suffix="", **out):
    data = prbs.data_wave(bits, bit_s, start_s, EDGE)
    differential = on_grid(data, times) * 0.1
    return {
        f"v(inp{suffix})": common_mode + differential / 2,
        f"v(inn{suffix})": common_mode - differential / 2,
        f"v(out{suffix})": on_grid(output_wave(bits, bit_s, start_s, rise_s, fall_s, **out), times),
    }


def receive_file(path, bit_s, delays, bits=None, currents=None, stop_s=None, **out):
    """A prbs-style file with three macros; delays is {tag: (rise_s, fall_s)}."""
    bits = prbs.prbs_bits() if bits is None else bits
    start_s = prbs.PRBS_START_S
    stop_s = stop_s or start_s + (len(bits) + 3) * bit_s
    times = grid(stop_s)
    columns = {"time": times}
    for tag, (rise_s, fall_s) in delays.items():
        extra = out.get(tag, {})
        columns.update(link_columns(times, bits, bit_s, start_s, rise_s, fall_s,
                                    prbs.COMMON_MODES[tag], f"_{tag}", **extra))
        vdd3_a, vdd18_a = (currents or {}).get(tag, (1e-3, 0.1e-3))
        columns[f"i(vvdd3_{tag})"] = np.full_like(times, -vdd3_a)
        columns[f"i(vvdd18_{tag})"] = np.full_like(times, -vdd18_a)
    write(path, columns)
    return bits


ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_measure_process(bench, folder, *extra, part=None):
    """Run `python3 -m indrx130.measure BENCH` on a folder, as signoff's post does: the finished process."""
    env = {"SIGNOFF_VDD18": str(VDD18), "PATH": "/usr/bin:/bin"}
    if part is not None:
        env["SIGNOFF_PART"] = str(part)
    return subprocess.run([sys.executable, "-m", "indrx130.measure", bench, "--dir", str(folder), *extra],
                          capture_output=True, text=True, env=env, cwd=str(ROOT))


def run_measure(bench, folder, *extra, part=None):
    """Run the measurement on a folder: its exit code and its figures."""
    result = run_measure_process(bench, folder, *extra, part=part)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures
