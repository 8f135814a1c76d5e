import numpy as np
import pytest

from indrx130 import prbs
from tests import synth

BIT = 1 / 300e6
START = prbs.PRBS_START_S
SETTLE = prbs.PRBS_SETTLE_BITS
S1_DELAY = 0.6e-9
S1_SWING = 0.3
S1_COMMON = 1.6


def s2_wave(bits, vdd3, rise_s, fall_s, ramp_s=200e-12, late=None, flip=(), glitch=None):
    """s2 from 0 to vdd3: each s1 edge moved by its delay, vdd3/2 crossed mid-ramp.

    late is {bit: delay} for single edges; flip sends bits inverted; glitch is a bit at whose
    centre s2 dips to the other rail for 200 ps."""
    sent = list(bits)
    for k in flip:
        sent[k] = 1 - sent[k]
    times, directions = synth.input_crossings(sent, BIT, START)
    level = vdd3 if sent[0] else 0.0
    points = [(0.0, level)]
    for k, (when, direction) in zip([k for k in range(1, len(sent)) if sent[k] != sent[k - 1]],
                                    zip(times, directions)):
        delay = (late or {}).get(k, rise_s if direction > 0 else fall_s)
        middle = when + S1_DELAY + delay
        points.append((middle - ramp_s / 2, level))
        level = vdd3 if direction > 0 else 0.0
        points.append((middle + ramp_s / 2, level))
    if glitch is not None:
        centre = START + (glitch + 0.5) * BIT + S1_DELAY + rise_s
        held = vdd3 if sent[glitch] else 0.0
        points += [(centre - 150e-12, held), (centre - 50e-12, vdd3 - held),
                   (centre + 50e-12, vdd3 - held), (centre + 150e-12, held)]
        points.sort()
    return points


def write_gain(path, rise_s=0.6e-9, fall_s=0.8e-9, vdd3=3.3, bits=None, s1_bits=None, stop_s=None,
               invert=False, supply=None, drop=(), **s2):
    bits = prbs.prbs_bits() if bits is None else bits
    s1_bits = bits if s1_bits is None else s1_bits
    stop_s = stop_s or START + (len(bits) + 0.5) * BIT + 1e-9
    s1 = [(t + S1_DELAY, v) for t, v in prbs.data_wave(s1_bits, BIT, START, synth.EDGE)]
    out = s2_wave(bits, vdd3, rise_s, fall_s, **s2)
    times = synth.grid(stop_s, s1, out, step_s=20e-12)
    differential = synth.on_grid(s1, times) * S1_SWING / 2
    s2 = synth.on_grid(out, times)
    columns = {"time": times, "v(s1p)": S1_COMMON + differential / 2, "v(s1n)": S1_COMMON - differential / 2,
               "v(s2)": vdd3 - s2 if invert else s2,
               "v(vdd3)": synth.on_grid(supply, times) if supply else np.full_like(times, vdd3)}
    for name in drop:
        columns.pop(name)
    synth.write(path, columns)


def run_cli(folder):
    return synth.run_measure("gain", folder)


def test_known_delays(tmp_path):
    write_gain(tmp_path / "gain.txt")
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["tpd_max_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["tplh_ps"] == pytest.approx(600, abs=1)
    assert figures["tphl_ps"] == pytest.approx(800, abs=1)
    assert figures["pwd_ps"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("vdd3", [3.0, 3.6])
def test_threshold_is_half_of_vdd3(tmp_path, vdd3):
    # s2 ramps over 1 ns: its vdd3/2 crossing is mid-ramp, a vdd18/2 crossing would read 0.25 to 0.3 ns early
    write_gain(tmp_path / "gain.txt", rise_s=0.7e-9, fall_s=0.7e-9, vdd3=vdd3, ramp_s=1e-9)
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["tpd_max_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["tplh_ps"] == pytest.approx(700, abs=1)


def edge_bits(bits, direction):
    """Measured bits whose edge runs the given way."""
    return [k for k in range(SETTLE, len(bits)) if bits[k] != bits[k - 1] and bits[k] == (direction > 0)]


# one late edge, rising or falling, over ordinary edges that are the other way round
@pytest.mark.parametrize("direction", [1, -1])
def test_largest_single_edge(tmp_path, direction):
    bits = prbs.prbs_bits()
    late = {edge_bits(bits, direction)[5]: 1.1e-9}
    rise, fall = (0.5e-9, 0.7e-9) if direction > 0 else (0.7e-9, 0.5e-9)
    write_gain(tmp_path / "gain.txt", rise_s=rise, fall_s=fall, late=late)
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["tpd_max_ns"] == pytest.approx(1.1, abs=1e-3)


def test_settling_bits_are_not_measured(tmp_path):
    bits = prbs.prbs_bits()
    early = next(k for k in range(2, SETTLE) if bits[k] != bits[k - 1])
    write_gain(tmp_path / "gain.txt", late={early: 1.5e-9})
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["tpd_max_ns"] == pytest.approx(0.8, abs=1e-3)


def test_inverted_output_fails(tmp_path):
    write_gain(tmp_path / "gain.txt", invert=True)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def isolated_bit(bits):
    return next(k for k in range(SETTLE + 4, len(bits) - 1) if bits[k - 1] != bits[k] != bits[k + 1])


def run_bit(bits):
    return next(k for k in range(SETTLE + 4, len(bits) - 1) if bits[k - 1] == bits[k] == bits[k + 1])


@pytest.mark.parametrize("where", [isolated_bit, run_bit])
def test_wrong_bit_fails(tmp_path, where):
    # an isolated bit sent inverted loses both its edges; a bit inside a run gains two
    write_gain(tmp_path / "gain.txt", flip=[where(prbs.prbs_bits())])
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_glitch_fails(tmp_path):
    write_gain(tmp_path / "gain.txt", glitch=run_bit(prbs.prbs_bits()))
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_output_before_input_fails(tmp_path):
    write_gain(tmp_path / "gain.txt", rise_s=-0.3e-9, fall_s=-0.3e-9)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_s1_not_the_pattern_fails(tmp_path):
    bits = prbs.prbs_bits()
    write_gain(tmp_path / "gain.txt", bits=bits, s1_bits=[1 - b for b in bits], invert=True)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_unsteady_vdd3_fails(tmp_path):
    write_gain(tmp_path / "gain.txt", supply=[(0.0, 3.3), (200e-9, 3.3), (201e-9, 3.0), (1e-6, 3.0)])
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("column", ["v(vdd3)", "v(s2)"])
def test_missing_column_fails(tmp_path, column):
    write_gain(tmp_path / "gain.txt", drop=[column])
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_short_waveform_fails(tmp_path):
    write_gain(tmp_path / "gain.txt", stop_s=300e-9)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_garbled_line_fails(tmp_path):
    write_gain(tmp_path / "gain.txt")
    lines = (tmp_path / "gain.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e-", "x-", 1)
    (tmp_path / "gain.txt").write_text("\n".join(lines) + "\n")
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures
