import pytest

from tests import synth

NS = 1e-9
VDD3 = 3.3
FINAL = 2.1
STEP = VDD3 - FINAL  # 1.2 V: the band is 12 mV
RELEASE = 10 * NS
PULSES = {"vbpi": (60 * NS, 62.1 * NS), "vbpd": (100 * NS, 102.1 * NS)}
STOP = 140 * NS
SENSE = {"vbpi": "zpi", "vbpd": "zpd"}
TAGS = ["cm005", "cm235"]
REST = 3.26

# a monotone wake, 2 ns to the final value, and a pulse that lifts the line by 0.4 V and comes back in 4 ns
PLAIN_WAKE = [(0, STEP), (2, 0)]
PLAIN_PULSE = [(0, 0.4), (4, 0)]


def line_wave(line, wake=PLAIN_WAKE, pulse=PLAIN_PULSE, stop=STOP):
    """The line at vdd3 until pd falls, then the wake breakpoints (ns after the fall, volts from the
    final value); its pulse lifts it linearly to the first pulse breakpoint at the pulse's end."""
    points = [(0.0, VDD3)] + [(RELEASE + dt * NS, FINAL + dv) for dt, dv in wake]
    start, end = PULSES[line]
    points += [(start, FINAL)] + [(end + dt * NS, FINAL + dv) for dt, dv in pulse]
    return [p for p in points if p[0] <= stop] + [(stop, points[-1][1])]


def sense_wave(line, dip=0.6, stop=STOP):
    start, end = PULSES[line]
    return [(0.0, VDD3), (RELEASE, VDD3), (RELEASE + 1 * NS, REST), (start + 1 * NS, REST),
            (start + 1.5 * NS, REST - dip), (end + 2 * NS, REST - dip), (end + 3 * NS, REST), (stop, REST)]


def write_booster(path, waves=None, dips=None, stop=STOP, pd=None):
    """A booster.txt; waves is {(tag, line): dict of line_wave arguments}, dips {(tag, line): volts}."""
    waves, dips = waves or {}, dips or {}
    pd = pd or [(0.0, synth.VDD18), (RELEASE - 0.05 * NS, synth.VDD18), (RELEASE + 0.05 * NS, 0.0), (stop, 0.0)]
    shapes = {"v(pd)": pd}
    for tag in TAGS:
        for line in SENSE:
            shapes[f"v({line}_{tag})"] = line_wave(line, stop=stop, **waves.get((tag, line), {}))
            shapes[f"v(xbias_{tag}.{SENSE[line]})"] = sense_wave(line, dips.get((tag, line), 0.6), stop)
    times = synth.grid(stop, *shapes.values(), step_s=20e-12)
    columns = {"time": times}
    columns.update({name: synth.on_grid(shape, times) for name, shape in shapes.items()})
    synth.write(path, columns)


def run_cli(folder):
    return synth.run_measure("booster", folder)


def test_known_settle_overshoot_and_crossings(tmp_path):
    # vbpi of the first cell undershoots by a fifth of its step and comes back over 4 ns;
    # vbpd's pulse overshoots by a fifth of its 0.4 V lift
    write_booster(tmp_path / "booster.txt", {
        ("cm005", "vbpi"): {"wake": [(0, STEP), (2, -0.24), (6, 0)]},
        ("cm235", "vbpd"): {"pulse": [(0, 0.4), (1, -0.08), (3, 0)]},
    })
    code, figures = run_cli(tmp_path)
    assert code == 0
    # back into the band at 12 mV under the final value: 2 + 4 * 228 / 240 ns
    assert figures["wake_vbpi_cm005_settle_ns"] == pytest.approx(5.8, abs=0.01)
    assert figures["wake_vbpi_cm005_overshoot_pct"] == pytest.approx(20, abs=0.05)
    assert figures["wake_vbpi_cm005_crossings"] == 1
    # a monotone wake enters the band 0.99 of the way along its 2 ns
    assert figures["wake_vbpd_cm005_settle_ns"] == pytest.approx(1.98, abs=0.01)
    assert figures["wake_vbpd_cm005_overshoot_pct"] == 0
    assert figures["wake_vbpd_cm005_crossings"] == 0
    # pulses are timed from their end: 4 * 388 / 400 ns, and 1 + 2 * 68 / 80 ns
    assert figures["pulse_vbpi_cm235_settle_ns"] == pytest.approx(3.88, abs=0.01)
    assert figures["pulse_vbpd_cm235_settle_ns"] == pytest.approx(2.7, abs=0.01)
    assert figures["pulse_vbpd_cm235_overshoot_pct"] == pytest.approx(20, abs=0.05)
    assert figures["pulse_vbpd_cm235_crossings"] == 1
    assert figures["pulse_vbpi_cm005_trip_v"] == pytest.approx(0.6, abs=0.001)
    assert figures["settle_max_ns"] == pytest.approx(5.8, abs=0.01)
    assert figures["overshoot_max_pct"] == pytest.approx(20, abs=0.05)
    assert figures["crossings_max"] == 1


def test_ringing_line_counts_each_pass(tmp_path):
    # out of the band below, above, below and above again, then inside
    ringing = [(0, STEP), (2, -0.12), (3, 0.06), (4, -0.03), (5, 0.015), (6, -0.006), (7, 0)]
    write_booster(tmp_path / "booster.txt", {("cm235", "vbpi"): {"wake": ringing}})
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["wake_vbpi_cm235_crossings"] == 4
    assert figures["crossings_max"] == 4
    # leaves +12 mV for the last time on the way from +15 to -6 mV: 5 + 3 / 21 ns
    assert figures["wake_vbpi_cm235_settle_ns"] == pytest.approx(5 + 3 / 21, abs=0.01)
    assert figures["wake_vbpi_cm235_overshoot_pct"] == pytest.approx(10, abs=0.05)


def test_excursion_on_the_starting_side_is_no_overshoot(tmp_path):
    # the wake comes down into the band, bumps 50 mV back up, and settles
    write_booster(tmp_path / "booster.txt", {("cm005", "vbpd"): {"wake": [(0, STEP), (2, 0.006), (3, 0.05), (5, 0)]}})
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["wake_vbpd_cm005_overshoot_pct"] == 0
    assert figures["wake_vbpd_cm005_crossings"] == 0
    assert figures["wake_vbpd_cm005_settle_ns"] == pytest.approx(3 + 2 * 38 / 50, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cell_and_line(tmp_path, order):
    slow, overshooting = [("cm005", "vbpi"), ("cm235", "vbpd")][::order]
    write_booster(tmp_path / "booster.txt", {
        # settles at 8 * 0.99 ns with no overshoot
        slow: {"wake": [(0, STEP), (8, 0)]},
        # overshoots 30 % and settles at 1 + 1 * 348 / 360 ns
        overshooting: {"wake": [(0, STEP), (1, -0.36), (2, 0)]},
    })
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["settle_max_ns"] == pytest.approx(7.92, abs=0.01)
    assert figures["overshoot_max_pct"] == pytest.approx(30, abs=0.05)
    assert figures[f"wake_{slow[1]}_{slow[0]}_settle_ns"] == pytest.approx(7.92, abs=0.01)
    assert figures[f"wake_{overshooting[1]}_{overshooting[0]}_overshoot_pct"] == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_wake_and_pulse(tmp_path, order):
    short, long = 3, 6
    if order < 0:
        short, long = long, short
    wake, pulse = [(0, STEP), (short, 0)], [(0, 0.4), (long, 0)]
    write_booster(tmp_path / "booster.txt", {("cm235", "vbpi"): {"wake": wake, "pulse": pulse}})
    code, figures = run_cli(tmp_path)
    assert code == 0
    # 6 ns segments: the wake enters its band 0.99 of the way, the 0.4 V pulse 0.97 of the way
    expected = 6 * 0.97 if order == 1 else 6 * 0.99
    assert figures["settle_max_ns"] == pytest.approx(expected, abs=0.01)


def test_missing_file_fails(tmp_path):
    code, figures = run_cli(tmp_path)
    assert code != 0
    assert figures == {}


def test_truncated_file_fails(tmp_path):
    write_booster(tmp_path / "booster.txt", stop=120 * NS)
    code, figures = run_cli(tmp_path)
    assert code != 0
    assert figures == {}


def test_pulse_that_does_not_trip_the_booster_fails(tmp_path):
    write_booster(tmp_path / "booster.txt", dips={("cm235", "vbpd"): 0.1})
    code, figures = run_cli(tmp_path)
    assert code != 0
    assert figures == {}


def test_line_that_does_not_come_back_fails(tmp_path):
    # after its pulse the line stays 50 mV above where it had settled
    write_booster(tmp_path / "booster.txt", {("cm005", "vbpi"): {"pulse": [(0, 0.4), (4, 0.05)]}})
    code, figures = run_cli(tmp_path)
    assert code != 0
    assert figures == {}


def test_line_still_ringing_fails(tmp_path):
    # ±30 mV each nanosecond up to the first pulse
    ringing = [(0, STEP), (2, 0)] + [(2 + k, 0.03 if k % 2 else -0.03) for k in range(1, 48)]
    write_booster(tmp_path / "booster.txt", {("cm235", "vbpd"): {"wake": ringing}})
    code, figures = run_cli(tmp_path)
    assert code != 0
    assert figures == {}


def test_pd_that_never_falls_fails(tmp_path):
    write_booster(tmp_path / "booster.txt", pd=[(0.0, 0.0), (RELEASE - 0.05 * NS, 0.0),
                                                (RELEASE + 0.05 * NS, synth.VDD18), (STOP, synth.VDD18)])
    code, figures = run_cli(tmp_path)
    assert code != 0
    assert figures == {}
