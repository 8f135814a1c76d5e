import itertools

import pytest

from indrx130 import prbs


def runs(bits, value):
    return max(len(list(group)) for key, group in itertools.groupby(bits) if key == value)


def test_prbs7_sequence():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert runs(bits[:127], 1) == 7 and runs(bits[:127], 0) == 6
    # x^7 + x^6 + 1: each bit is the XOR of the bits six and seven places back
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_zero_seed_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(seed=0)


def test_legs_are_common_mode_plus_minus_swing():
    data = prbs.data_wave([0, 1, 1, 0], 1e-9, 0.0)
    positive, negative = prbs.legs(data, 0.05)
    assert prbs.value_at(positive, 0.5e-9) == pytest.approx(-0.05)
    assert prbs.value_at(negative, 0.5e-9) == pytest.approx(0.15)
    assert prbs.value_at(positive, 1.5e-9) == pytest.approx(0.15)
    # the edge is linear over 150 ps, so the legs cross at its middle
    assert prbs.value_at(positive, 1.075e-9) == pytest.approx(0.05)


def test_common_mode_ramp_adds_to_data():
    data = prbs.data_wave([1, 1], 1e-9, 0.0)
    positive, negative = prbs.legs(data, [(0.0, 0.05), (10e-9, 2.35)])
    assert prbs.value_at(positive, 5e-9) == pytest.approx(1.2 + 0.1)
    assert prbs.value_at(negative, 5e-9) == pytest.approx(1.2 - 0.1)


def test_committed_stimulus_is_current():
    assert prbs.main([str(pytest.root / "benches" / "stim"), "--check"]) == 0
