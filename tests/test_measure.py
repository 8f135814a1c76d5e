import numpy as np
import pytest

from indrx130 import measure, prbs
from tests import synth

BIT = 1 / 300e6
TAGS = list(prbs.COMMON_MODES)
THRESHOLD = synth.VDD18 / 2


def run_cli(bench, folder, *extra):
    return synth.run_measure(bench, folder, *extra)


def figures_of(tmp_path, delays, bit_s=BIT, name="prbs", **kwargs):
    synth.receive_file(tmp_path / f"{name}.txt", bit_s, delays, **kwargs)
    code, figures = run_cli(name, tmp_path)
    assert code == 0
    return figures


def test_known_delays(tmp_path):
    delays = {tag: (1.0e-9, 1.2e-9) for tag in TAGS}
    figures = figures_of(tmp_path, delays)
    assert figures["errors"] == 0
    assert figures["tpd_max_ns"] == pytest.approx(1.2, abs=1e-3)
    assert figures["pwd_max_ps"] == pytest.approx(200, abs=1)
    assert figures["spread_ps"] == pytest.approx(0, abs=1)
    assert figures["tplh_cm120_ps"] == pytest.approx(1000, abs=1)
    assert figures["tphl_cm120_ps"] == pytest.approx(1200, abs=1)
    assert figures["eye_width_ps"] == pytest.approx(BIT * 1e12 - 200, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_opposite_edge_shifts_read_as_spread(tmp_path, order):
    rises = [1.0e-9, 1.1e-9, 1.2e-9][::order]
    falls = [1.2e-9, 1.1e-9, 1.0e-9][::order]
    figures = figures_of(tmp_path, dict(zip(TAGS, zip(rises, falls))))
    assert figures["spread_ps"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_common_mode_picked(tmp_path, order):
    pairs = [(1.00e-9, 1.05e-9), (1.3e-9, 1.3e-9), (1.10e-9, 1.25e-9)][::order]
    figures = figures_of(tmp_path, dict(zip(TAGS, pairs)))
    assert figures["pwd_max_ps"] == pytest.approx(150, abs=1)
    assert figures["tpd_max_ns"] == pytest.approx(1.3, abs=1e-3)
    assert figures["spread_ps"] == pytest.approx(300, abs=1)


def test_swapped_output_fails_reception(tmp_path):
    delays = {tag: (1.0e-9, 1.0e-9) for tag in TAGS}
    bits = prbs.prbs_bits()
    inverted = [1 - b for b in bits]
    path = tmp_path / "prbs.txt"
    synth.receive_file(path, BIT, delays, bits=bits)
    text = path.read_text().splitlines()
    # rewrite the outputs as those of the inverted bits
    other = tmp_path / "inverted"
    other.mkdir()
    synth.receive_file(other / "prbs.txt", BIT, delays, bits=inverted)
    header = text[0].split()
    inverted_rows = (other / "prbs.txt").read_text().splitlines()
    rows = []
    for plain, flipped in zip(text[1:], inverted_rows[1:]):
        a, b = plain.split(), flipped.split()
        rows.append(" ".join(b[i] if name.startswith("v(out") else a[i] for i, name in enumerate(header)))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    code, figures = run_cli("prbs", tmp_path)
    assert code == 0
    assert figures["errors"] >= 3 * 127
    assert "tpd_max_ns" not in figures


def test_one_wrong_bit_counts(tmp_path):
    bits = prbs.prbs_bits()
    run_of_ones = next(k for k in range(prbs.PRBS_SETTLE_BITS + 1, len(bits) - 1)
                       if bits[k - 1] == bits[k] == bits[k + 1] == 1)
    delays = {tag: (1.0e-9, 1.0e-9) for tag in TAGS}
    figures = figures_of(tmp_path, delays, cm120={"flip": [run_of_ones]})
    # one bit sampled wrong, and the two output edges that have no input edge
    assert figures["errors"] == 3
    assert figures["tpd_max_ns"] == pytest.approx(1.0, abs=1e-3)


def test_delay_longer_than_a_bit(tmp_path):
    bit_s = 1 / 500e6
    delays = {tag: (2.5e-9, 2.3e-9) for tag in TAGS}
    figures = figures_of(tmp_path, delays, bit_s=bit_s, name="prbs500")
    assert figures["errors"] == 0
    assert figures["tpd_max_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["pwd_max_ps"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_current_worst_macro(tmp_path, order):
    currents = dict(zip(TAGS, [(1.0e-3, 0.2e-3), (1.5e-3, 0.3e-3), (0.5e-3, 0.1e-3)][::order]))
    delays = {tag: (1.0e-9, 1.0e-9) for tag in TAGS}
    figures = figures_of(tmp_path, delays, currents=currents)
    assert figures["idd_max_ma"] == pytest.approx(1.8, rel=1e-6)


def test_missing_file_fails(tmp_path):
    code, figures = run_cli("prbs", tmp_path)
    assert code != 0 and figures == {}


def test_truncated_waveform_fails(tmp_path):
    delays = {tag: (1.0e-9, 1.0e-9) for tag in TAGS}
    bits = prbs.prbs_bits()
    synth.receive_file(tmp_path / "prbs.txt", BIT, delays,
                       stop_s=prbs.PRBS_START_S + (len(bits) - 10) * BIT)
    code, figures = run_cli("prbs", tmp_path)
    assert code != 0 and figures == {}


def test_garbled_waveform_fails(tmp_path):
    delays = {tag: (1.0e-9, 1.0e-9) for tag in TAGS}
    path = tmp_path / "prbs.txt"
    synth.receive_file(path, BIT, delays)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_cli("prbs", tmp_path)
    assert code != 0 and figures == {}


def test_cut_line_fails(tmp_path):
    delays = {tag: (1.0e-9, 1.0e-9) for tag in TAGS}
    path = tmp_path / "prbs.txt"
    synth.receive_file(path, BIT, delays)
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_cli("prbs", tmp_path)
    assert code != 0 and figures == {}


def test_case_files_fail():
    for case in ["empty", "header_only", "missing_column"]:
        code, figures = run_cli("prbs", pytest.root / "tests" / "cases" / case)
        assert code != 0 and figures == {}, case


# offset

def sweep_file(path, offsets_v, direction, hysteresis_v=0.0):
    d = np.linspace(-0.04, 0.04, 801)[::direction]
    columns = {"v-sweep": d}
    for tag, offset_v in offsets_v.items():
        trip = offset_v + direction * hysteresis_v / 2
        cm = prbs.COMMON_MODES[tag]
        columns[f"v(inp_{tag})"] = cm + d / 2
        columns[f"v(inn_{tag})"] = cm - d / 2
        columns[f"v(out_{tag})"] = synth.VDD18 / (1 + np.exp(-(d - trip) / 0.2e-3))
    synth.write(path, columns)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_both_directions(tmp_path, sign):
    offsets = {"cm005": sign * 3e-3, "cm120": -sign * 1e-3, "cm235": sign * 7.5e-3}
    sweep_file(tmp_path / "offset_up.txt", offsets, 1, hysteresis_v=2e-3)
    sweep_file(tmp_path / "offset_down.txt", offsets, -1, hysteresis_v=2e-3)
    code, figures = run_cli("offset", tmp_path)
    assert code == 0
    assert figures["offset_cm005_mv"] == pytest.approx(sign * 3.0, abs=0.05)
    assert figures["offset_cm120_mv"] == pytest.approx(-sign * 1.0, abs=0.05)
    assert figures["offset_cm235_mv"] == pytest.approx(sign * 7.5, abs=0.05)
    assert figures["hysteresis_cm120_mv"] == pytest.approx(2.0, abs=0.05)


def test_offset_without_crossing_fails(tmp_path):
    offsets = {tag: 0.1 for tag in TAGS}
    sweep_file(tmp_path / "offset_up.txt", offsets, 1)
    sweep_file(tmp_path / "offset_down.txt", offsets, -1)
    code, figures = run_cli("offset", tmp_path)
    assert code != 0 and figures == {}


# wake

LINE_TAU = {"xrx.vbni": 2e-9, "xrx.vbnd": 1e-9, "xrx.vbng": 3e-9}
LINE_RAMP = {"xrx.vbpi": 8e-9, "xrx.vbpd": 4e-9}


def wake_file(path, bits, release_s, start_s=0.0, **out):
    """Data from start_s, pd falling at release_s; N lines rise as exponentials, P lines fall linearly."""
    stop_s = start_s + (len(bits) + 2) * BIT
    times = synth.grid(stop_s)
    columns = {"time": times}
    columns.update(synth.link_columns(times, bits, BIT, start_s, 1.0e-9, 1.0e-9, 1.2, **out))
    columns["v(pd)"] = np.interp(times, [0, release_s - 50e-12, release_s + 50e-12, stop_s],
                                 [synth.VDD18, synth.VDD18, 0.0, 0.0])
    columns["v(iref)"] = np.full_like(times, 1.1)
    columns["i(vvdd3)"] = np.where(times < release_s, -21e-6, -1.5e-3)
    columns["i(vvdd18)"] = np.full_like(times, -0.1e-6)
    after = np.clip(times - release_s, 0.0, None)
    for line, tau in LINE_TAU.items():
        columns[f"v({line})"] = 0.9 * (1 - np.exp(-after / tau))
    for line, ramp in LINE_RAMP.items():
        columns[f"v({line})"] = 3.3 - 1.1 * np.clip(after / ramp, 0.0, 1.0)
    synth.write(path, columns)


def toggling_bits():
    toggles = prbs.WAKE_PD_BITS + int(round(prbs.WAKE_TOGGLE_S * 300e6))
    return [1 - (k % 2) for k in range(toggles)] + prbs.prbs7() + [0, 1]


def test_wake_after_zero_run(tmp_path):
    # out held low until 110 ns after the release; the six bits before that are zeros, so they read right
    asleep = 3
    bits = [1 - (k % 2) for k in range(asleep + 27)] + [0] * 6 + prbs.prbs7() + [0, 1]
    assert bits[asleep + 33] == 1
    release = asleep * BIT
    wake_file(tmp_path / "wake.txt", bits, release, held_low_until=release + 110e-9 + 0.5e-9)
    figures = measure.wake(tmp_path / "wake.txt", BIT, 0.0, len(bits), THRESHOLD)
    assert figures["wake_ns"] == pytest.approx(110.0, abs=0.1)


def test_wake_bench_figures(tmp_path):
    bits = toggling_bits()
    release = prbs.WAKE_RELEASE_S
    held = release + 40e-9
    wake_file(tmp_path / "wake.txt", bits, release, held_low_until=held)
    code, figures = run_cli("wake", tmp_path)
    assert code == 0
    first_edge = next(k for k in range(1, len(bits))
                      if bits[k] != bits[k - 1] and k * BIT + 1e-9 > held and bits[k] == 1)
    assert figures["wake_ns"] == pytest.approx(first_edge * BIT * 1e9 - release * 1e9, abs=0.1)
    assert figures["pd_current_ua"] == pytest.approx(21.1, abs=0.01)
    assert figures["iref_pd_v"] == pytest.approx(1.1, abs=1e-6)


def test_wake_bias_lines_read_their_95_percent_time(tmp_path):
    wake_file(tmp_path / "wake.txt", toggling_bits(), prbs.WAKE_RELEASE_S,
              held_low_until=prbs.WAKE_RELEASE_S + 40e-9)
    code, figures = run_cli("wake", tmp_path)
    assert code == 0
    # exponential: ln(20) time constants; linear fall: 95 % of the ramp
    assert figures["wake_vbni_ns"] == pytest.approx(2.0 * np.log(20), abs=0.02)
    assert figures["wake_vbnd_ns"] == pytest.approx(1.0 * np.log(20), abs=0.02)
    assert figures["wake_vbng_ns"] == pytest.approx(3.0 * np.log(20), abs=0.02)
    assert figures["wake_vbpi_ns"] == pytest.approx(7.6, abs=0.02)
    assert figures["wake_vbpd_ns"] == pytest.approx(3.8, abs=0.02)


def test_wake_fails_when_pd_is_ignored(tmp_path):
    # out follows the data from the start, through power-down
    wake_file(tmp_path / "wake.txt", toggling_bits(), prbs.WAKE_RELEASE_S)
    code, figures = run_cli("wake", tmp_path)
    assert code != 0 and figures == {}


def test_wake_fails_on_data_held_through_power_down(tmp_path):
    bits = toggling_bits()
    bits[:prbs.WAKE_PD_BITS] = [1] * prbs.WAKE_PD_BITS
    bits[prbs.WAKE_PD_BITS] = 0
    wake_file(tmp_path / "wake.txt", bits, prbs.WAKE_RELEASE_S, held_low_until=prbs.WAKE_RELEASE_S + 40e-9)
    code, figures = run_cli("wake", tmp_path)
    assert code != 0 and figures == {}


def test_never_waking_fails(tmp_path):
    wake_file(tmp_path / "wake.txt", toggling_bits(), prbs.WAKE_RELEASE_S, held_low_until=1.0)
    code, figures = run_cli("wake", tmp_path)
    assert code != 0 and figures == {}


# cmstep

def cmstep_file(path, rise_s, fall_s, late_s=0.0, late_window_s=6e-9):
    """A cmstep.txt whose rising and falling edges come rise_s and fall_s after the input,
    late_s later still for edges within late_window_s after the first ramp ends; the times of
    the late input edges."""
    bit_s = BIT
    count = int(prbs.CMSTEP_STOP_S * 300e6)
    bits = prbs.prbs7()[prbs.CMSTEP_FIRST_BIT:prbs.CMSTEP_FIRST_BIT + count]
    stop_s = (count + 2) * bit_s
    times = synth.grid(stop_s)
    data = prbs.data_wave(bits, bit_s, 0.0)
    differential = synth.on_grid(data, times) * 0.1
    ramp_end = prbs.CMSTEP_RAMPS[0][1]
    crossing_times, directions = synth.input_crossings(bits, bit_s, 0.0)
    level = synth.VDD18 if bits[0] else 0.0
    wave = [(0.0, level)]
    late = []
    for when, direction in zip(crossing_times, directions):
        delay = rise_s if direction > 0 else fall_s
        if late_s and ramp_end <= when < ramp_end + late_window_s:
            delay += late_s
            late.append(when)
        wave.append((when + delay - 50e-12, level))
        level = synth.VDD18 if direction > 0 else 0.0
        wave.append((when + delay + 50e-12, level))
    synth.write(path, {
        "time": times, "v(inp)": 1.2 + differential / 2, "v(inn)": 1.2 - differential / 2,
        "v(out)": synth.on_grid(wave, times)})
    return late


def test_cmstep_errors_and_settling(tmp_path):
    # delays 1.0 ns, but 1.4 ns for edges within 6 ns after the first ramp ends
    late = cmstep_file(tmp_path / "cmstep.txt", 1.0e-9, 1.0e-9, late_s=0.4e-9)
    assert late
    code, figures = run_cli("cmstep", tmp_path)
    assert code == 0
    assert figures["errors"] == 0
    ramp_end = prbs.CMSTEP_RAMPS[0][1]
    last_late_bit = int(round((late[-1] - 75e-12) / BIT))
    assert figures["settle_ns"] == pytest.approx(((last_late_bit + 1) * BIT - ramp_end) * 1e9, abs=1e-3)


@pytest.mark.parametrize("rise_s, fall_s", [(1.0e-9, 1.15e-9), (1.15e-9, 1.0e-9)])
def test_cmstep_pulse_width_distortion_is_not_settling(tmp_path, rise_s, fall_s):
    # steady delays 150 ps apart by edge direction, with nothing to settle
    cmstep_file(tmp_path / "cmstep.txt", rise_s, fall_s)
    code, figures = run_cli("cmstep", tmp_path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["settle_ns"] == 0


@pytest.mark.parametrize("rise_s, fall_s", [(1.0e-9, 1.15e-9), (1.15e-9, 1.0e-9)])
def test_cmstep_settling_under_pulse_width_distortion(tmp_path, rise_s, fall_s):
    late = cmstep_file(tmp_path / "cmstep.txt", rise_s, fall_s, late_s=0.4e-9)
    code, figures = run_cli("cmstep", tmp_path)
    assert code == 0
    ramp_end = prbs.CMSTEP_RAMPS[0][1]
    last_late_bit = int(round((late[-1] - 75e-12) / BIT))
    assert figures["settle_ns"] == pytest.approx(((last_late_bit + 1) * BIT - ramp_end) * 1e9, abs=1e-3)


def test_cmstep_missing_file_fails(tmp_path):
    code, figures = run_cli("cmstep", tmp_path)
    assert code != 0
    assert not figures


# stress

def stress_file(path, extra_points):
    times = np.arange(500) * 10e-12
    high = np.full_like(times, 1.98)
    for start, width, over in extra_points:
        inside = (times >= start - 1e-15) & (times <= start + width + 1e-15)
        high = np.where(inside, 1.98 + over, high)
    synth.write(path, {"time": times, "v(a)": high, "v(b)": np.zeros_like(times),
                       "v(c)": np.full_like(times, 0.9)})


def run_stress(folder, *extra):
    return synth.run_measure_process("stress", folder, *extra)


def test_plateau_caught_by_core_vmax(tmp_path):
    stress_file(tmp_path / "stress.txt", [(1e-9, 150e-12, 0.02)])
    code, figures = run_cli("stress", tmp_path, "--nodes", "a,b,c")
    assert code == 0
    assert figures["core_vmax"] == pytest.approx(2.0, abs=1e-3)
    assert figures["core_vpeak"] == pytest.approx(2.0, abs=1e-6)


def test_spike_caught_by_core_vpeak_only(tmp_path):
    stress_file(tmp_path / "stress.txt", [(1e-9, 30e-12, 0.02)])
    code, figures = run_cli("stress", tmp_path, "--nodes", "a,b,c")
    assert code == 0
    assert figures["core_vmax"] == pytest.approx(1.98, abs=1e-3)
    assert figures["core_vpeak"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_plateau_and_peak_named_at_their_own_times(tmp_path, order):
    # a 300 ps plateau 20 mV over and a 30 ps spike 200 mV over, in either order in time
    plateau, spike = (1.0e-9, 3.0e-9)[::order]
    stress_file(tmp_path / "stress.txt", [(plateau, 300e-12, 0.02), (spike, 30e-12, 0.2)])
    result = run_stress(tmp_path, "--nodes", "a,b")
    assert result.returncode == 0
    held = [line for line in result.stderr.splitlines() if " held " in line and line.startswith("stress:")]
    peaks = [line for line in result.stderr.splitlines() if " peak " in line]
    assert held == [f"stress: v(a) to v(b) held 2.0000 V from {plateau * 1e9:.3f} "
                    f"to {(plateau + 300e-12) * 1e9:.3f} ns"]
    assert peaks == [f"stress: v(a) to v(b) peak 2.1800 V at {spike * 1e9:.3f} ns"]
    assert f"held from {plateau * 1e9:.3f}" in result.stderr.splitlines()[-1]


def test_every_held_stretch_listed(tmp_path):
    stress_file(tmp_path / "stress.txt", [(1.0e-9, 200e-12, 0.03), (3.0e-9, 150e-12, 0.01)])
    result = run_stress(tmp_path, "--nodes", "a,b")
    held = [line for line in result.stderr.splitlines() if " held " in line and line.startswith("stress:")]
    assert held == ["stress: v(a) to v(b) held 2.0100 V from 1.000 to 1.200 ns",
                    "stress: v(a) to v(b) held 1.9900 V from 3.000 to 3.150 ns"]


def test_pair_under_the_limit_not_listed(tmp_path):
    stress_file(tmp_path / "stress.txt", [])
    result = run_stress(tmp_path, "--nodes", "a,b,c")
    assert result.returncode == 0
    assert not any(line.startswith("stress: ") for line in result.stderr.splitlines())


@pytest.mark.parametrize("nodes", ["a,b,c", "c,b,a"])
def test_stress_pair_order(tmp_path, nodes):
    stress_file(tmp_path / "stress.txt", [(1e-9, 300e-12, 0.05), (3e-9, 150e-12, 0.02)])
    code, figures = run_cli("stress", tmp_path, "--nodes", nodes)
    assert code == 0
    assert figures["core_vmax"] == pytest.approx(2.03, abs=1e-3)


def test_stress_missing_node_fails(tmp_path):
    stress_file(tmp_path / "stress.txt", [])
    code, figures = run_cli("stress", tmp_path, "--nodes", "a,b,nowhere")
    assert code != 0 and figures == {}


def test_stress_pairs_only_within_a_macro(tmp_path):
    times = np.arange(0, 2e-9, 10e-12)
    synth.write(tmp_path / "stress.txt", {"time": times, "v(a)": np.full_like(times, 1.9),
                                          "v(b)": np.full_like(times, 0.1),
                                          "v(c)": np.full_like(times, -0.2)})
    code, figures = run_cli("stress", tmp_path, "--nodes", "a,b;c,0")
    assert code == 0
    assert figures["core_vmax"] == pytest.approx(1.8, abs=1e-6)
    assert figures["core_vpeak"] == pytest.approx(1.8, abs=1e-6)


def supply_file(path, out_high):
    """vdd18 up from 1 ns, vdd3 ramping 0 to 3.3 V over 10 to 20 ns; out high over the given (start, stop)s."""
    times = np.arange(0, 30e-9, 10e-12)
    vdd18 = np.interp(times, [0, 1e-9, 2e-9, 30e-9], [0, 0, synth.VDD18, synth.VDD18])
    vdd3 = np.interp(times, [0, 10e-9, 20e-9, 30e-9], [0, 0, 3.3, 3.3])
    out = np.zeros_like(times)
    for start, stop in out_high:
        out = np.where((times >= start) & (times <= stop), vdd18, out)
    synth.write(path, {"time": times, "v(core)": vdd18 / 2, "v(out)": out, "v(vdd18)": vdd18,
                       "v(vdd3)": vdd3})


@pytest.mark.parametrize("windows, longest_ns", [
    ([], 0.0),
    ([(4e-9, 6e-9)], 2.02),                   # vdd3 at 0, vdd18 up
    ([(12e-9, 16e-9)], 3.77),                 # vdd3 crosses 1.9 V at 15.76 ns
    ([(4e-9, 5e-9), (12e-9, 16e-9)], 3.77),   # the longer of two
    ([(12e-9, 16e-9), (24e-9, 25e-9)], 3.77), # vdd3 in range: not counted
    ([(0.2e-9, 0.6e-9)], 0.0),                # vdd18 still down
])
def test_out_high_while_vdd3_low(tmp_path, windows, longest_ns):
    supply_file(tmp_path / "stress.txt", windows)
    code, figures = run_cli("stress", tmp_path, "--nodes", "core,out,vdd18,0", "--watch", "out,vdd3,vdd18",
                            "--vdd3-low", "1.9")
    assert code == 0
    assert figures["out_high_vdd3_low_ns"] == pytest.approx(longest_ns, abs=0.03)


def test_out_watch_needs_its_level(tmp_path):
    supply_file(tmp_path / "stress.txt", [])
    code, figures = run_cli("stress", tmp_path, "--nodes", "core,out", "--watch", "out,vdd3,vdd18")
    assert code != 0 and figures == {}


def test_out_watch_missing_node_fails(tmp_path):
    supply_file(tmp_path / "stress.txt", [])
    code, figures = run_cli("stress", tmp_path, "--nodes", "core,out", "--watch", "out,nowhere,vdd18",
                            "--vdd3-low", "1.9")
    assert code != 0 and figures == {}


# noise

@pytest.mark.parametrize("slope", [1e9, -2e9])
def test_jitter_is_noise_over_slope(tmp_path, slope):
    times = np.linspace(0, 3e-9, 301)
    differential = np.clip(slope * (times - 1.5e-9), -0.4, 0.4)
    synth.write(tmp_path / "noise_tran.txt", {"time": times, "v(xrx.s1p)": differential / 2,
                                              "v(xrx.s1n)": -differential / 2})
    (tmp_path / "noise_total.txt").write_text(" onoise_total onoise_total\n 1.0e-03 1.0e-03\n")
    code, figures = run_cli("noise", tmp_path)
    assert code == 0
    assert figures["rj_ps"] == pytest.approx(1e-3 / abs(slope) * 1e12, rel=1e-6)


@pytest.mark.parametrize("value", ["nan", "-1.0e-03"])
def test_jitter_refuses_bad_noise(tmp_path, value):
    times = np.linspace(0, 3e-9, 301)
    differential = np.clip(1e9 * (times - 1.5e-9), -0.4, 0.4)
    synth.write(tmp_path / "noise_tran.txt", {"time": times, "v(xrx.s1p)": differential / 2,
                                              "v(xrx.s1n)": -differential / 2})
    (tmp_path / "noise_total.txt").write_text(f" onoise_total\n {value}\n")
    code, figures = run_cli("noise", tmp_path)
    assert code != 0 and figures == {}
