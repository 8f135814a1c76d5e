import numpy as np
import pytest

from indrx130 import measure
from tests import synth

UA = 1e-6
NS = 1e-9
(UP_START, UP_END, LOW, HIGH), (DOWN_START, DOWN_END, _, _) = measure.DETECT_RAMPS
STOP = measure.DETECT_STOP_S


def run_cli(folder):
    return synth.run_measure("detect", folder)


def write_detect(path, compn, compp, stop=STOP, common=None):
    """A detect.txt with the bench's common mode and the given N-side and P-side currents (A)."""
    common = common or [(0.0, LOW), (UP_START, LOW), (UP_END, HIGH), (DOWN_START, HIGH), (DOWN_END, LOW),
                        (STOP, LOW)]
    times = synth.grid(stop, compn, compp, common, step_s=20e-12)
    cm = synth.on_grid(common, times)
    n = synth.on_grid(compn, times)
    p = synth.on_grid(compp, times)
    synth.write(path, {"time": times, "v(inp)": cm + 0.05, "v(inn)": cm - 0.05,
                       "i(vicn)": -n, "i(vicp)": p, "i(vvdd3)": -(100 * UA + p)})


def typical(n_on=(1, 5), p_off=(-3, 0), n_off=(-3, 0), p_on=(0.5, 2.5), n_full=250 * UA, p_full=300 * UA):
    """N-side current on after the upward ramp and off after the downward one; P side the reverse.

    Each pair of numbers is the start and end of a linear move, in ns from its ramp's end."""
    compn = [(0.0, 0.0), (UP_END + n_on[0] * NS, 0.0), (UP_END + n_on[1] * NS, n_full),
             (DOWN_END + n_off[0] * NS, n_full), (DOWN_END + n_off[1] * NS, 0.0), (STOP, 0.0)]
    compp = [(0.0, p_full), (UP_END + p_off[0] * NS, p_full), (UP_END + p_off[1] * NS, 0.0),
             (DOWN_END + p_on[0] * NS, 0.0), (DOWN_END + p_on[1] * NS, p_full), (STOP, p_full)]
    return compn, compp


def test_known_settling(tmp_path):
    write_detect(tmp_path / "detect.txt", *typical())
    code, figures = run_cli(tmp_path)
    assert code == 0
    # N side enters the band (250 - 30 uA) at 1 + 4 * 220 / 250 ns after the ramp
    assert figures["settle_ns"] == pytest.approx(1 + 4 * 220 / 250, abs=0.01)
    assert figures["full_ua"] == pytest.approx(300, abs=0.1)
    assert figures["compn_top_ua"] == pytest.approx(250, abs=0.1)
    assert figures["compp_bottom_ua"] == pytest.approx(300, abs=0.1)
    assert figures["compp_top_ua"] == pytest.approx(0, abs=0.1)
    assert figures["idd_top_ua"] == pytest.approx(100, abs=0.1)


# each ramp and each current in turn is the slow one, settling 6 ns after its ramp
@pytest.mark.parametrize("slow", ["n_on", "p_off", "n_off", "p_on"])
def test_worst_ramp_and_current(tmp_path, slow):
    moves = {"n_on": (0.5, 2.0), "p_off": (0.0, 1.0), "n_off": (0.0, 1.0), "p_on": (0.5, 2.0)}
    # a linear move enters the band 0.9 of the way along
    moves[slow] = (4.2, 6.2)
    write_detect(tmp_path / "detect.txt", *typical(**moves, n_full=300 * UA))
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_full_current_is_the_larger_end(tmp_path, order):
    n_full, p_full = [100 * UA, 300 * UA][::order]
    # the smaller current rises over 10 ns: 7 ns to within 30 uA, 9 ns to within 10 uA
    if order == 1:
        compn, compp = typical(n_on=(0, 10), n_full=n_full, p_full=p_full)
    else:
        compn, compp = typical(p_on=(0, 10), n_full=n_full, p_full=p_full)
    write_detect(tmp_path / "detect.txt", compn, compp)
    code, figures = run_cli(tmp_path)
    assert code == 0
    assert figures["full_ua"] == pytest.approx(300, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(7.0, abs=0.01)


def test_no_full_current_fails(tmp_path):
    write_detect(tmp_path / "detect.txt", *typical(n_full=0.0, p_full=0.0))
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_current_that_never_settles_fails(tmp_path):
    compn, _ = typical()
    # the P-side current is still climbing when the run ends
    compp = [(0.0, 300 * UA), (UP_END - 3 * NS, 300 * UA), (UP_END, 0.0), (DOWN_END, 0.0), (STOP, 300 * UA)]
    write_detect(tmp_path / "detect.txt", compn, compp)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_truncated_waveform_fails(tmp_path):
    compn, compp = typical()
    write_detect(tmp_path / "detect.txt", compn, compp, stop=70 * NS)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_garbled_line_fails(tmp_path):
    write_detect(tmp_path / "detect.txt", *typical())
    lines = (tmp_path / "detect.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "detect.txt").write_text("\n".join(lines) + "\n")
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures


def test_ramp_out_of_place_fails(tmp_path):
    late = [(0.0, LOW), (UP_START + 2 * NS, LOW), (UP_END + 2 * NS, HIGH), (DOWN_START, HIGH),
            (DOWN_END, LOW), (STOP, LOW)]
    write_detect(tmp_path / "detect.txt", *typical(), common=late)
    code, figures = run_cli(tmp_path)
    assert code != 0 and not figures
