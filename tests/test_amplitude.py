import pytest

from indrx130 import prbs
from tests import synth

BIT = 1 / 300e6
GROUPS = prbs.amplitude_groups()


def part_file(path, bench, part, delays, bits, stop_s=None):
    """One part's file: the macro in slot k carries the delays of the part's k-th tag."""
    stop_s = stop_s or prbs.PRBS_START_S + (len(bits) + 3) * BIT
    times = synth.grid(stop_s)
    columns = {"time": times}
    for number, tag in enumerate(prbs.part_tags(bench, part), start=1):
        rise_s, fall_s = delays[tag]
        common_mode = prbs.CMSWEEP[tag] if bench == "cmsweep" else next(
            macros[tag][0] for macros in GROUPS.values() if tag in macros)
        columns.update(synth.link_columns(times, bits, BIT, prbs.PRBS_START_S, rise_s, fall_s,
                                          common_mode, f"_{prbs.slot(number)}"))
    synth.write(path, columns)


def amplitude_run(tmp_path, part, delays, stop_s=None):
    part_file(tmp_path / "amplitude.txt", "amplitude", part, delays, prbs.prbs_bits(), stop_s)
    return synth.run_measure("amplitude", tmp_path, part=part)


def cmsweep_bits():
    return prbs.prbs_bits(prbs.CMSWEEP_SETTLE_BITS)[:prbs.CMSWEEP_SETTLE_BITS + prbs.CMSWEEP_BITS]


def uniform(rise_s=1.0e-9, fall_s=1.0e-9):
    tags = [tag for macros in GROUPS.values() for tag in macros] + list(prbs.CMSWEEP)
    return {tag: (rise_s, fall_s) for tag in tags}


def test_groups_keep_legs_in_range():
    for macros in GROUPS.values():
        for common_mode, amplitude in macros.values():
            assert common_mode - amplitude / 2 >= -1e-9
            assert common_mode + amplitude / 2 <= 2.4 + 1e-9
    assert [round(a, 3) for a in prbs.AMPLITUDES] == [0.1, 0.2, 0.45]
    assert list(GROUPS["a450"].values())[0] == (0.225, 0.45)


def test_parts_hold_every_macro_once():
    sweep = [tag for part in range(1, 5) for tag in prbs.part_tags("cmsweep", part)]
    assert sweep == list(prbs.CMSWEEP)
    assert [prbs.part_tags("amplitude", part) for part in (1, 2, 3)] == [list(m) for m in GROUPS.values()]
    with pytest.raises(ValueError):
        prbs.part_tags("cmsweep", 5)
    with pytest.raises(ValueError):
        prbs.part_tags("amplitude", 0)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_taken_within_the_part_amplitude(tmp_path, order):
    delays = uniform()
    # +-450 mV, part 3: tPHL moves 250 ps across its common modes
    for tag, fall in zip(GROUPS["a450"], [1.0e-9, 1.25e-9, 1.1e-9][::order]):
        delays[tag] = (1.0e-9, fall)
    code, figures = amplitude_run(tmp_path, 3, delays)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["spread_a450_ps"] == pytest.approx(250, abs=1)
    assert figures["spread_max_ps"] == pytest.approx(250, abs=1)
    assert figures["tpd_max_ns"] == pytest.approx(1.25, abs=1e-3)
    assert "spread_ps" not in figures and "spread_a200_ps" not in figures


def test_slots_named_for_their_macros(tmp_path):
    delays = uniform()
    # +-200 mV, part 2: tPLH 1.1, 1.0 and 1.05 ns at its low, middle and high common mode
    for tag, rise in zip(GROUPS["a200"], [1.1e-9, 1.0e-9, 1.05e-9]):
        delays[tag] = (rise, 1.0e-9)
    code, figures = amplitude_run(tmp_path, 2, delays)
    assert code == 0
    low, middle, high = GROUPS["a200"]
    assert figures[f"tplh_{low}_ps"] == pytest.approx(1100, abs=1)
    assert figures[f"tplh_{middle}_ps"] == pytest.approx(1000, abs=1)
    assert figures[f"tplh_{high}_ps"] == pytest.approx(1050, abs=1)
    assert figures["spread_a200_ps"] == pytest.approx(100, abs=1)
    assert not any("slot" in name for name in figures)


def test_cmsweep_part_known_delays(tmp_path):
    delays = uniform()
    # part 3 holds 1.4 to 1.7 V: 1.6 V is 400 ps slower on its falling edges
    delays["cm160"] = (1.0e-9, 1.4e-9)
    part_file(tmp_path / "cmsweep.txt", "cmsweep", 3, delays, cmsweep_bits())
    code, figures = synth.run_measure("cmsweep", tmp_path, part=3)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["tphl_cm160_ps"] == pytest.approx(1400, abs=1)
    assert figures["tphl_cm140_ps"] == pytest.approx(1000, abs=1)
    assert figures["tpd_max_ns"] == pytest.approx(1.4, abs=1e-3)
    assert "tphl_cm005_ps" not in figures


@pytest.mark.parametrize("part", [None, "0", "5", "two"])
def test_cmsweep_without_a_valid_part_fails(tmp_path, part):
    part_file(tmp_path / "cmsweep.txt", "cmsweep", 1, uniform(), cmsweep_bits())
    code, figures = synth.run_measure("cmsweep", tmp_path, part=part)
    assert code != 0 and figures == {}


def test_missing_amplitude_file_fails(tmp_path):
    code, figures = synth.run_measure("amplitude", tmp_path, part=1)
    assert code != 0 and figures == {}


def test_truncated_amplitude_file_fails(tmp_path):
    code, figures = amplitude_run(tmp_path, 1, uniform(), stop_s=300e-9)
    assert code != 0 and figures == {}
