import json
import math

import numpy as np
import pytest

from indrx130 import characterise, measure, model, prbs
from indrx130.model import FALL, RISE
from tests import synth

BIT = 1 / 300e6
PS = 1e-12


def flat_front(input_rise, input_fall, gain_rise, gain_fall, ramp=0.5e-9, noise=None, slope=None, runs=(1, 2, 3)):
    """A front end whose delays do not depend on the run length."""
    input_s = {(d, r): (input_rise if d == RISE else input_fall) for d in model.DIRECTIONS for r in runs}
    gain_s = {(d, r): (gain_rise if d == RISE else gain_fall) for d in model.DIRECTIONS for r in runs}
    return model.Front(input_s, gain_s, {RISE: ramp, FALL: ramp}, noise, slope, 3.0)


def two_point_model():
    """Front ends at 0.5 and 1.5 V; the shifter at three ramps; no amplitude dependence."""
    low = flat_front(400 * PS, 450 * PS, 600 * PS, 650 * PS, noise=1e-3, slope=1e9)
    high = flat_front(500 * PS, 550 * PS, 600 * PS, 650 * PS, noise=2e-3, slope=1e9)
    return model.Model("tt", 3.3, 1.8, {0.5: low, 1.5: high}, {0.1: low, 0.45: low}, 0.5,
                       [0.25e-9, 0.5e-9, 1.0e-9], {RISE: [300 * PS, 330 * PS, 360 * PS],
                                                   FALL: [320 * PS, 370 * PS, 430 * PS]})


# equations

def test_gaussian_tail():
    assert model.log10_q(0.0) == pytest.approx(math.log10(0.5))
    assert model.log10_q(1.0) == pytest.approx(math.log10(0.158655), abs=1e-4)
    assert model.q_inverse(1e-12) == pytest.approx(7.034, abs=2e-3)
    # the series takes over from erfc at 30 with no step
    assert model.log10_q(30.0) == pytest.approx(math.log10(0.5 * math.erfc(30 / math.sqrt(2))), abs=1e-6)
    assert model.log10_q(100.0) == pytest.approx(-2173.87, abs=0.1)


def test_run_lengths():
    assert model.run_lengths([0, 1, 0, 0, 1, 1, 1, 0]) == {1: 1, 2: 1, 4: 2, 7: 3}


def test_delay_is_the_sum_of_the_blocks():
    built = two_point_model()
    # front end interpolated halfway: 450 + 600; shifter at the 0.5 ns ramp: 330 rising, 370 falling
    assert built.delay(RISE, 1.0) == pytest.approx((450 + 600 + 330) * PS)
    assert built.delay(FALL, 1.0) == pytest.approx((500 + 650 + 370) * PS)
    assert built.pwd(1.0) == pytest.approx(-140 * PS)
    # held flat past the characterised common modes
    assert built.delay(RISE, 2.35) == pytest.approx(built.delay(RISE, 1.5))


def test_shifter_follows_the_slope_of_s2():
    built = two_point_model()
    built.fronts[0.5].s2_ramp_s = {RISE: 1.0e-9, FALL: 0.25e-9}
    assert built.delay(RISE, 0.5) == pytest.approx((400 + 600 + 360) * PS)
    assert built.delay(FALL, 0.5) == pytest.approx((450 + 650 + 320) * PS)
    assert built.shift_delay(RISE, 0.75e-9) == pytest.approx(345 * PS)


def test_run_length_terms():
    built = two_point_model()
    front = built.fronts[0.5]
    front.input_s.update({(RISE, 1): 380 * PS, (RISE, 2): 390 * PS, (RISE, 3): 400 * PS})
    assert built.delay(RISE, 0.5, run=1) == pytest.approx((380 + 600 + 330) * PS)
    assert built.delay(RISE, 0.5, run=2) == pytest.approx((390 + 600 + 330) * PS)
    # longer runs hold the three-bit value
    assert built.delay(RISE, 0.5, run=9) == pytest.approx(built.delay(RISE, 0.5, run=3))
    # the falling edges are untouched
    assert built.delay(FALL, 0.5, run=1) == pytest.approx((450 + 650 + 370) * PS)


def test_amplitude_term():
    built = two_point_model()
    built.amplitudes[0.45] = flat_front(460 * PS, 450 * PS, 600 * PS, 650 * PS)
    assert built.amplitude_shift(RISE, 0.45) == pytest.approx(60 * PS)
    assert built.amplitude_shift(RISE, 0.275) == pytest.approx(30 * PS)
    assert built.amplitude_shift(FALL, 0.45) == pytest.approx(0)
    assert built.delay(RISE, 0.5, amplitude=0.45) - built.delay(RISE, 0.5) == pytest.approx(60 * PS)


def test_offset_of_the_pairs_alone():
    def device(gm, area_um2, kind):
        return model.Device(gm, area_um2 * 1e-12, kind)
    assert device(1, 1, "n").sigma_vt() == pytest.approx(8.2e-3)
    assert device(1, 4, "p").sigma_vt() == pytest.approx(6e-3)
    silent = device(0.0, 1, "n")
    # gain-stage loads and copies so large that only the pairs count
    huge = 1e9
    offset = model.Offset(device(1e-3, 29, "n"), device(1e-3, 160, "p"), silent, silent, silent, silent,
                          device(1e-3, 15, "n"), device(1e-3, huge, "p"), device(1.5e-3, huge, "p"), silent, a1=3.0)
    pairs = math.hypot(math.sqrt(2) * 8.2e-3 / math.sqrt(29), math.sqrt(2) * 12e-3 / math.sqrt(160)) / 2
    assert offset.input_sigma() == pytest.approx(pairs)
    assert offset.gain_sigma() == pytest.approx(math.sqrt(2) * 8.2e-3 / math.sqrt(15))
    assert offset.sigma() == pytest.approx(math.hypot(pairs, offset.gain_sigma() / 3))


def test_offset_weighs_a_pair_by_its_share_of_gm():
    silent = model.Device(0.0, 1e-12, "n")
    huge = model.Device(1e-3, 1e-3, "p")
    n_only = model.Offset(model.Device(2e-3, 29e-12, "n"), model.Device(0.0, 160e-12, "p"), silent, silent,
                          silent, silent, model.Device(1e-3, 15e-12, "n"), huge, huge, silent, a1=3.0)
    assert n_only.input_sigma() == pytest.approx(math.sqrt(2) * 8.2e-3 / math.sqrt(29))


def test_jitter_is_noise_over_slope():
    built = two_point_model()
    assert built.jitter_rms(0.5) == pytest.approx(1 * PS)
    assert built.jitter_rms(1.0) == pytest.approx(1.5 * PS)


def test_eye_and_error_rate():
    built = two_point_model()
    bits = [0, 1] * 40
    eye = built.eye(bits, 0.5, BIT)
    # rise 1330 ps, fall 1470 ps: 140 ps of pulse-width distortion is the whole deterministic jitter
    assert eye["deterministic_s"] == pytest.approx(140 * PS)
    assert eye["width_s"] == pytest.approx(BIT - 140 * PS)
    assert eye["width_at_ber_s"] == pytest.approx(BIT - 140 * PS - 2 * model.q_inverse(1e-12) * PS)
    # a jitter of a third of the half eye: every bit an edge, two sides, Q(3)
    built.fronts[0.5].noise_v = eye["width_s"] / 6 * 1e9
    expected = math.log10(2 * 1.0 * 0.5 * math.erfc(3 / math.sqrt(2)))
    assert built.log10_error_rate(bits, 0.5, BIT) == pytest.approx(expected, abs=1e-6)


def test_json_round_trip():
    built = two_point_model()
    built.offsets[0.5] = model.Offset(*[model.Device(1e-3, 10e-12, "n")] * 10, a1=2.5)
    again = model.Model.from_json(json.loads(json.dumps(built.to_json())))
    assert again.delay(FALL, 0.8, amplitude=0.3) == pytest.approx(built.delay(FALL, 0.8, amplitude=0.3))
    assert again.offset_sigma(0.5) == pytest.approx(built.offset_sigma(0.5))


# the model's waveform through the project's eye measurement

def test_model_waveform_passes_the_eye_measurement(tmp_path):
    built = two_point_model()
    built.fronts[0.5].input_s.update({(FALL, 1): 420 * PS, (FALL, 2): 440 * PS})
    bits = prbs.prbs7(127 * 2)
    path = tmp_path / "model_eye.txt"
    model.write_waveform(path, built, bits, 0.5, BIT, prbs.PRBS_START_S)
    data = measure.read_wrdata(path, ["v(inp)", "v(inn)", "v(out)"])
    link = measure.link_of(data, "", BIT, prbs.PRBS_START_S, len(bits), 0.9)
    latency = link.latency_forward()
    assert link.errors(latency, 1, len(bits) - 1) == 0
    rise, fall = link.delays(latency, 1, len(bits) - 1)
    assert np.mean(rise) == pytest.approx(built.delay(RISE, 0.5), abs=0.5 * PS)
    assert min(fall) == pytest.approx(built.delay(FALL, 0.5, run=1), abs=0.5 * PS)
    assert max(fall) == pytest.approx(built.delay(FALL, 0.5, run=3), abs=0.5 * PS)
    width = measure.timing({"model": (rise, fall)}, BIT)["eye_width_ps"]
    assert width == pytest.approx(built.eye(bits, 0.5, BIT)["width_s"] / PS, abs=0.5)
    # the legs swing +-50 mV about the common mode for +-100 mV at the pins
    assert np.max(data["v(inp)"]) == pytest.approx(0.55)


# the bench's netlist reading and measurements

SCHEMATIC_INPUT = (synth.ROOT / "rx" / "indrx130_input.sp").read_text()


def test_input_roles_of_the_schematic():
    roles = characterise.input_roles(characterise.subckt_devices(SCHEMATIC_INPUT, "indrx130_input"))
    assert roles["n_pair"] == ["xn1", "xn2"]
    assert roles["p_pair"] == ["xp1", "xp2"]
    assert roles["loads"] == ["xl1", "xl2"]
    assert roles["cross"] == ["xx1", "xx2"]
    assert roles["mirror"] == ["xd1", "xd2", "xm1", "xm2"]
    assert roles["keepers"] == ["xk1", "xk2"]
    devices = characterise.subckt_devices(SCHEMATIC_INPUT, "indrx130_input")
    assert devices["xn1"][4] == pytest.approx(48 * 0.6e-12)


def test_input_roles_with_extracted_names_and_swapped_diffusions():
    text = SCHEMATIC_INPUT.replace("xn1 s1n inp icn vss", "XM7 icn inp s1n vss").replace(
        "xp1 dp1 inp icp vdd3", "XM3 icp inp m1_11_22# vdd3").replace(" dp1 ", " m1_11_22# ")
    text = text.replace("xd1 md1 m1_11_22# vss vss", "XM9 vss m1_11_22# md1 vss")
    roles = characterise.input_roles(characterise.subckt_devices(text, "indrx130_input"))
    assert roles["n_pair"] == ["xm7", "xn2"]
    assert "xm3" in roles["p_pair"]
    assert "xm9" in roles["mirror"] and len(roles["mirror"]) == 4


def test_missing_device_fails():
    text = SCHEMATIC_INPUT.replace("xk2 dp2 vbp vdd3 vdd3", "xk2 dp2 vbn vdd3 vdd3")
    with pytest.raises(measure.MeasureError):
        characterise.input_roles(characterise.subckt_devices(text, "indrx130_input"))
    with pytest.raises(measure.MeasureError):
        characterise.subckt_devices(SCHEMATIC_INPUT, "indrx130_nokit")


SCHEMATIC_GAIN = (synth.ROOT / "rx" / "indrx130_gain.sp").read_text()


def test_gain_roles_of_the_schematic():
    roles = characterise.gain_roles(characterise.subckt_devices(SCHEMATIC_GAIN, "indrx130_gain"))
    assert roles == {"gain_pair": ["xinn", "xinp"], "gain_loads": ["xldn", "xldp"],
                     "gain_mirror_p": ["xpmr", "xpup"], "gain_mirror_n": ["xnmd", "xnpd"]}


def test_gain_roles_with_extracted_names_swapped_diffusions_and_dummies():
    text = SCHEMATIC_GAIN.replace("XINP dp s1p tail vss", "XM0 tail s1p m1_5_6# vss").replace(
        "XLDP dp dp vdd3 vdd3", "XM8 vdd3 m1_5_6# m1_5_6# vdd3").replace(" dp ", " m1_5_6# ")
    text = text.replace("XNPD ob mr vss vss", "XM12 vss mr ob vss")
    text = text.replace(".ends", "XM13 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 m=2\n.ends")
    roles = characterise.gain_roles(characterise.subckt_devices(text, "indrx130_gain"))
    assert roles["gain_pair"] == ["xinn", "xm0"]
    assert roles["gain_loads"] == ["xldn", "xm8"]
    assert roles["gain_mirror_p"] == ["xpmr", "xpup"]
    assert roles["gain_mirror_n"] == ["xm12", "xnmd"]


def test_gain_missing_device_fails():
    text = SCHEMATIC_GAIN.replace("XPMR pm dn vdd3 vdd3", "XPMR pm vcp vdd3 vdd3")
    with pytest.raises(measure.MeasureError):
        characterise.gain_roles(characterise.subckt_devices(text, "indrx130_gain"))


def test_log_values():
    text = "\n".join(["@m.x1.xa.mnfet[gm] = 1.5e-03", "noise_front_cm005", "onoise_total = 5e-04", "x = junk"])
    values = characterise.log_values(text)
    assert values["@m.x1.xa.mnfet[gm]"] == pytest.approx(1.5e-3)
    assert values["noise_front_cm005"] == pytest.approx(5e-4)
    with pytest.raises(measure.MeasureError):
        characterise.log_values("onoise_total = 5e-04")


def shifter_data(rise_s, fall_s, vdd=3.3, vdd18=1.8, drop=None):
    times = np.arange(0, 50e-9, 5e-12)
    unit = [(0.0, 0.0)]
    out = [(0.0, 0.0)]
    level = 0.0
    for k, edge in enumerate(prbs.MODEL_SHIFT_EDGES_S):
        unit += [(edge, level), (edge + 0.5e-9, 1 - level)]
        middle = edge + 0.25e-9 + (rise_s if level == 0 else fall_s)
        if drop is None or k < drop:
            out += [(middle - 50e-12, level * vdd18), (middle + 50e-12, (1 - level) * vdd18)]
        level = 1 - level
    return {"scale": times, "v(s2_t)": synth.on_grid(unit, times) * vdd, "v(out_t)": synth.on_grid(out, times)}


def test_shifter_delays_both_ways():
    delays = characterise.shifter(shifter_data(300e-12, 420e-12), "t", 3.3, 1.8)
    assert delays[RISE] == pytest.approx(300e-12, abs=1e-13)
    assert delays[FALL] == pytest.approx(420e-12, abs=1e-13)
    delays = characterise.shifter(shifter_data(420e-12, 300e-12), "t", 3.3, 1.8)
    assert delays[RISE] == pytest.approx(420e-12, abs=1e-13)


def test_shifter_with_a_missing_edge_fails():
    with pytest.raises(measure.MeasureError):
        characterise.shifter(shifter_data(300e-12, 420e-12, drop=2), "t", 3.3, 1.8)


def chain_data(rise_s, fall_s, stop_s=prbs.MODEL_STOP_S):
    times = synth.grid(stop_s)
    columns = synth.link_columns(times, prbs.MODEL_BITS, BIT, prbs.PRBS_START_S, rise_s, fall_s, 1.2, "_chain")
    columns["scale"] = times
    return columns


def test_chain_delays():
    rise, fall, worst = characterise.chain(chain_data(1.4e-9, 1.5e-9), "chain", 1.8)
    assert rise == pytest.approx(1.4e-9, abs=1e-12)
    assert fall == pytest.approx(1.5e-9, abs=1e-12)
    assert worst == pytest.approx(1.5e-9, abs=1e-12)


def test_chain_cut_short_fails():
    data = chain_data(1.4e-9, 1.5e-9)
    keep = data["scale"] < 40e-9
    with pytest.raises(measure.MeasureError):
        characterise.chain({name: values[keep] for name, values in data.items()}, "chain", 1.8)


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert characterise.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
