import math

import numpy as np
import pytest

from indrx130 import measure
from tests import synth

NS = 1e-9
VDD3 = 3.3
RELEASE = 250 * NS
STOP = measure.BIAS_STOP_S
N_FINAL = 1.0
P_FINAL = 2.1
LINES = [line for line, _ in measure.BIAS_LINES]
P_LINES = {line for line, rail in measure.BIAS_LINES if rail == "vdd3"}
# a first-order line is within 2 % of its final value ln(50) time constants after the release
SETTLE_TAUS = math.log(50)


def exponential(start, final, tau_s, release=RELEASE, stop=STOP, step_s=0.1 * NS):
    """A line held at start, then settling to final with time constant tau_s."""
    times = np.arange(release, stop, step_s)
    return [(0.0, start)] + [(t, final + (start - final) * math.exp(-(t - release) / tau_s)) for t in times] \
        + [(stop, final)]


def line_wave(line, tau_s):
    return exponential(VDD3, P_FINAL, tau_s) if line in P_LINES else exponential(0.0, N_FINAL, tau_s)


def write_bias(path, waves=None, pd=None, stop=STOP, drop=()):
    """A bias.txt: pd high until RELEASE, falling in 100 ps; every line settling with a 1 ns time
    constant unless waves gives its breakpoints."""
    pd = pd or [(0.0, synth.VDD18), (RELEASE - 0.05 * NS, synth.VDD18), (RELEASE + 0.05 * NS, 0.0), (stop, 0.0)]
    waves = {line: line_wave(line, 1 * NS) for line in LINES} | (waves or {})
    times = synth.grid(stop, pd, *waves.values(), step_s=0.5 * NS)
    columns = {"time": times, "v(pd)": synth.on_grid(pd, times), "v(vdd3)": np.full_like(times, VDD3)}
    columns.update({f"v({line})": synth.on_grid(wave, times) for line, wave in waves.items()})
    for name in drop:
        columns.pop(name)
    synth.write(path, columns)


def run_cli(folder):
    return synth.run_measure("bias", folder)


def test_known_wake(tmp_path):
    write_bias(tmp_path / "bias.txt", {"vbnd": line_wave("vbnd", 2 * NS)})
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(2 * SETTLE_TAUS, abs=0.02)
    assert figures["wake_vbnd_ns"] == pytest.approx(2 * SETTLE_TAUS, abs=0.02)
    assert figures["wake_vbni_ns"] == pytest.approx(SETTLE_TAUS, abs=0.02)
    assert figures["vbnd_v"] == pytest.approx(N_FINAL, abs=1e-3)
    assert figures["vbpd_v"] == pytest.approx(P_FINAL, abs=1e-3)


def test_p_line_band_is_measured_from_vdd3(tmp_path):
    # 2 % of 1.2 V from vdd3, not of the 2.1 V node voltage, which would read 1.7 ns early
    write_bias(tmp_path / "bias.txt", {"vbpi": line_wave("vbpi", 3 * NS)})
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(3 * SETTLE_TAUS, abs=0.02)


# each line in turn is the slowest, and the others settle in unequal times
@pytest.mark.parametrize("slow", LINES)
def test_slowest_line_picked(tmp_path, slow):
    taus = {line: (0.5 + 0.3 * k) * NS for k, line in enumerate(LINES)}
    taus[slow] = 4 * NS
    write_bias(tmp_path / "bias.txt", {line: line_wave(line, tau) for line, tau in taus.items()})
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(4 * SETTLE_TAUS, abs=0.02)


def test_overshoot_counts_until_it_returns(tmp_path):
    # 10 % over the final value at 5 ns, back linearly by 15 ns: inside 2 % from 13 ns
    wave = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + 5 * NS, 1.1), (RELEASE + 15 * NS, 1.0), (STOP, 1.0)]
    write_bias(tmp_path / "bias.txt", {"vbng": wave})
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(13.0, abs=0.02)


def test_line_that_ignores_pd_fails(tmp_path):
    write_bias(tmp_path / "bias.txt", {"vbpd": [(0.0, P_FINAL), (STOP, P_FINAL)]})
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_line_still_moving_fails(tmp_path):
    creep = exponential(0.0, N_FINAL, 1 * NS)
    creep = [(t, v - 0.05 * (STOP - t) / (STOP - RELEASE) if t > RELEASE else v) for t, v in creep]
    write_bias(tmp_path / "bias.txt", {"vbni": creep})
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_short_power_down_fails(tmp_path):
    release = 150 * NS
    pd = [(0.0, synth.VDD18), (release - 0.05 * NS, synth.VDD18), (release + 0.05 * NS, 0.0), (STOP, 0.0)]
    waves = {line: exponential(3.3 if line in P_LINES else 0.0, P_FINAL if line in P_LINES else N_FINAL,
                               1 * NS, release=release) for line in LINES}
    write_bias(tmp_path / "bias.txt", waves, pd=pd)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("pd", [
    [(0.0, synth.VDD18), (STOP, synth.VDD18)],
    [(0.0, 0.0), (STOP, 0.0)],
    [(0.0, synth.VDD18), (RELEASE, synth.VDD18), (RELEASE + 0.1 * NS, 0.0), (RELEASE + 5 * NS, 0.0),
     (RELEASE + 5.1 * NS, synth.VDD18), (RELEASE + 10 * NS, synth.VDD18), (RELEASE + 10.1 * NS, 0.0), (STOP, 0.0)],
], ids=["never_falls", "never_high", "toggles"])
def test_pd_not_one_release_fails(tmp_path, pd):
    write_bias(tmp_path / "bias.txt", pd=pd)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_missing_column_fails(tmp_path):
    write_bias(tmp_path / "bias.txt", drop=["v(vbpi)"])
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_short_waveform_fails(tmp_path):
    write_bias(tmp_path / "bias.txt", stop=400 * NS)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_garbled_line_fails(tmp_path):
    write_bias(tmp_path / "bias.txt")
    lines = (tmp_path / "bias.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e", "#", 1)
    (tmp_path / "bias.txt").write_text("\n".join(lines) + "\n")
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures
