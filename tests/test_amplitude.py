import pytest

from indrx130 import prbs
from tests import synth
from tests.test_measure import run_cli

BIT = 1 / 300e6
GROUPS = prbs.amplitude_groups()


def amplitude_file(path, delays, stop_s=None):
    """An amplitude-bench file; delays is {macro tag: (rise_s, fall_s)}, common modes from the bench."""
    bits = prbs.prbs_bits()
    stop_s = stop_s or prbs.PRBS_START_S + (len(bits) + 3) * BIT
    times = synth.grid(stop_s)
    columns = {"time": times}
    for macros in GROUPS.values():
        for tag, (common_mode, _) in macros.items():
            rise_s, fall_s = delays[tag]
            columns.update(synth.link_columns(times, bits, BIT, prbs.PRBS_START_S, rise_s, fall_s,
                                              common_mode, f"_{tag}"))
    synth.write(path, columns)


def uniform(rise_s=1.0e-9, fall_s=1.0e-9):
    return {tag: (rise_s, fall_s) for macros in GROUPS.values() for tag in macros}


def test_groups_keep_legs_in_range():
    for macros in GROUPS.values():
        for common_mode, amplitude in macros.values():
            assert common_mode - amplitude / 2 >= -1e-9
            assert common_mode + amplitude / 2 <= 2.4 + 1e-9
    assert [round(a, 3) for a in prbs.AMPLITUDES] == [0.1, 0.2, 0.45]
    assert list(GROUPS["a450"].values())[0] == (0.225, 0.45)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_taken_within_each_amplitude(tmp_path, order):
    delays = uniform()
    # +-450 mV: tPHL moves 250 ps across its common modes; +-200 mV: tPLH moves 100 ps
    for tag, fall in zip(GROUPS["a450"], [1.0e-9, 1.25e-9, 1.1e-9][::order]):
        delays[tag] = (1.0e-9, fall)
    for tag, rise in zip(GROUPS["a200"], [1.1e-9, 1.0e-9, 1.05e-9][::order]):
        delays[tag] = (rise, 1.0e-9)
    amplitude_file(tmp_path / "amplitude.txt", delays)
    code, figures = run_cli("amplitude", tmp_path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["spread_a100_ps"] == pytest.approx(0, abs=1)
    assert figures["spread_a200_ps"] == pytest.approx(100, abs=1)
    assert figures["spread_a450_ps"] == pytest.approx(250, abs=1)
    assert figures["spread_max_ps"] == pytest.approx(250, abs=1)
    assert figures["tpd_max_ns"] == pytest.approx(1.25, abs=1e-3)
    assert "spread_ps" not in figures


def test_slow_amplitude_alone_sets_the_delay(tmp_path):
    delays = uniform()
    # the same 300 ps shift at every common mode of one amplitude is delay, not spread
    for tag in GROUPS["a450"]:
        delays[tag] = (1.3e-9, 1.3e-9)
    amplitude_file(tmp_path / "amplitude.txt", delays)
    code, figures = run_cli("amplitude", tmp_path)
    assert code == 0
    assert figures["tpd_max_ns"] == pytest.approx(1.3, abs=1e-3)
    assert figures["spread_max_ps"] == pytest.approx(0, abs=1)


def test_missing_amplitude_file_fails(tmp_path):
    code, figures = run_cli("amplitude", tmp_path)
    assert code != 0 and figures == {}


def test_truncated_amplitude_file_fails(tmp_path):
    amplitude_file(tmp_path / "amplitude.txt", uniform(), stop_s=300e-9)
    code, figures = run_cli("amplitude", tmp_path)
    assert code != 0 and figures == {}
