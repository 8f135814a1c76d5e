"""PRBS patterns and the piecewise-linear leg sources of the testbenches."""

import argparse
import pathlib
import sys

EDGE_S = 150e-12
SWING_V = 0.1


def lfsr(order, tap, count, seed):
    """Bits of the PRBS x^order + x^tap + 1, the oldest bit shifted out first."""
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("a PRBS register seeded with zero never leaves zero")
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        bits.append((state >> (order - 1)) & 1)
        state = ((state << 1) | new) & mask
    return bits


def prbs7(count=127, seed=0x7F):
    """PRBS7 from x^7 + x^6 + 1."""
    return lfsr(7, 6, count, seed)


def prbs15(count=32767, seed=0x7FFF):
    """PRBS15 from x^15 + x^14 + 1."""
    return lfsr(15, 14, count, seed)


def data_wave(bits, bit_s, start_s, edge_s=EDGE_S):
    """Breakpoints of a +-1 data wave: bit k starts at start_s + k * bit_s, with linear edges."""
    level = 1.0 if bits[0] else -1.0
    points = [(0.0, level)]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        edge_start = start_s + k * bit_s
        points.append((edge_start, level))
        level = -level
        points.append((edge_start + edge_s, level))
    return points


def value_at(points, t):
    """Linear interpolation on breakpoints, held flat past both ends."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def add_waves(first, second, scale_second=1.0):
    """Sum of two piecewise-linear waves, exact on the union of their breakpoints."""
    times = sorted({t for t, _ in first} | {t for t, _ in second})
    return [(t, value_at(first, t) + scale_second * value_at(second, t)) for t in times]


def legs(data, common_mode, swing_v=SWING_V):
    """Open-circuit leg voltages of the source: common mode plus or minus swing_v times the data wave."""
    if isinstance(common_mode, (int, float)):
        common_mode = [(0.0, float(common_mode))]
    positive = add_waves(common_mode, data, swing_v)
    negative = add_waves(common_mode, data, -swing_v)
    return positive, negative


def pwl_line(name, node, points, dc=None, ac=None):
    """One ngspice PWL source to ground, eight breakpoints a line; dc and ac serve .op and .noise."""
    pairs = [f"{t * 1e9:.4f}n {v:.5f}" for t, v in points]
    small_signal = "".join(f"{key} {value} " for key, value in (("dc", dc), ("ac", ac)) if value is not None)
    lines = [f"{name} {node} 0 {small_signal}pwl("]
    for i in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[i:i + 8]))
    lines.append("+ )")
    return "\n".join(lines)


# Stimuli of the benches: bit time, first bit, settling bits, and the legs' common modes.
PRBS_SETTLE_BITS = 16
PRBS_START_S = 2e-9
COMMON_MODES = {"cm005": 0.05, "cm120": 1.2, "cm235": 2.35}
EDGES_PATTERN = [1, 0, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0]
WAKE_RELEASE_S = 20e-9
WAKE_START_S = 0.0
WAKE_PD_BITS = 6  # the data toggle from the start, through power-down, up to the release
WAKE_TOGGLE_S = 120e-9
CMSTEP_RAMPS = [(20e-9, 25e-9, 0.05, 2.35), (60e-9, 65e-9, 2.35, 0.05)]
CMSTEP_STOP_S = 100e-9
CMSTEP_FIRST_BIT = 80


CMSWEEP = {f"cm{round(v * 100):03d}": v for v in
           [0.05, 0.3, 0.6] + [round(0.9 + 0.1 * k, 2) for k in range(11)] + [2.1, 2.35]}
CMSWEEP_SETTLE_BITS = 8
CMSWEEP_BITS = 24

# Each kit device costs ngspice about 0.8 MB, so a deck of sixteen macros holds 1.5 GB: the
# sweeps run in parts of a few macros, one ngspice start a part (signoff's `at`), each macro in
# a numbered slot that the measurement maps back to its common mode.
CMSWEEP_PARTS = [list(CMSWEEP)[first:first + 4] for first in range(0, len(CMSWEEP), 4)]


def slot(number):
    return f"slot{number}"

# Differential amplitudes at the pins (V), each at the lowest, middle and highest common mode
# that keeps both legs within 0 to 2.4 V.
AMPLITUDES = [0.1, 0.2, 0.45]
LEG_RANGE_V = (0.0, 2.4)


def amplitude_groups():
    """{amplitude tag: {macro tag: (common mode, amplitude)}} for the amplitude bench."""
    groups = {}
    for amplitude in AMPLITUDES:
        low = round(LEG_RANGE_V[0] + amplitude / 2, 4)
        high = round(LEG_RANGE_V[1] - amplitude / 2, 4)
        name = f"a{round(amplitude * 1000):03d}"
        groups[name] = {f"{name}_cm{round(cm * 1000):04d}": (cm, amplitude) for cm in (low, 1.2, high)}
    return groups


def part_tags(bench, part):
    """Macro tags of one part of the cmsweep or amplitude bench (numbered from 1), slot by slot."""
    parts = CMSWEEP_PARTS if bench == "cmsweep" else [list(macros) for macros in amplitude_groups().values()]
    if not 1 <= part <= len(parts):
        raise ValueError(f"{bench} has parts 1 to {len(parts)}, not {part}")
    return parts[part - 1]


# Model bench: one short pattern for every fixture, with runs of one, two and three bits before
# each kind of edge; edges from MODEL_FIRST_BIT on are measured.
MODEL_BITS = [0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0]
MODEL_FIRST_BIT = 4
MODEL_AMPLITUDES = {"amp_a200": 0.2, "amp_a300": 0.3, "amp_a450": 0.45}
MODEL_AMPLITUDE_CM = 1.2
MODEL_SHIFT_RAMPS = {"shift_r025": 0.25e-9, "shift_r050": 0.5e-9, "shift_r100": 1.0e-9}
MODEL_SHIFT_EDGES_S = [10e-9, 20e-9, 30e-9, 40e-9]
MODEL_STOP_S = PRBS_START_S + (len(MODEL_BITS) + 0.5) / 300e6


def model_front(tag, common_mode, swing_v):
    """Source and front-end fixture (input stage, detector, gain stage, shifter as load) at a common mode."""
    data = data_wave(MODEL_BITS, 1 / 300e6, PRBS_START_S)
    positive, negative = legs(data, common_mode, swing_v)
    return "\n".join([
        f"* front end, +-{round(swing_v * 1000)} mV at common mode {common_mode} V",
        pwl_line(f"Vsrcp_{tag}", f"srcp_{tag}", positive, dc=common_mode, ac=1),
        pwl_line(f"Vsrcn_{tag}", f"srcn_{tag}", negative, dc=common_mode),
        f"Rsp_{tag} srcp_{tag} inp_{tag} 50",
        f"Rsn_{tag} srcn_{tag} inn_{tag} 50",
        f"Rterm_{tag} inp_{tag} inn_{tag} 100",
        f"X{tag} inp_{tag} inn_{tag} s1p_{tag} s1n_{tag} s2_{tag} vdd3f vdd18 0 model_front",
        f".save v(inp_{tag}) v(inn_{tag}) v(s1p_{tag}) v(s1n_{tag}) v(s2_{tag})",
    ])


def model_shift(tag, ramp_s):
    """Shifter fixture: s2 driven rail to rail by a ramp of ramp_s, rising at the first edge time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for edge in MODEL_SHIFT_EDGES_S:
        points += [(edge, level), (edge + ramp_s, 1.0 - level)]
        level = 1.0 - level
    return "\n".join([
        f"* shifter, s2 ramped over {ramp_s * 1e9:g} ns",
        pwl_line(f"Vunit_{tag}", f"unit_{tag}", points),
        f"X{tag} unit_{tag} s2_{tag} out_{tag} vdd3f vdd18 vload 0 model_shift",
        f".save v(s2_{tag}) v(out_{tag})",
    ])


def model_groups():
    """{group: (fixture tags, include text)} of the model bench, one ngspice start a group, each
    a few macros' worth of devices (see CMSWEEP_PARTS)."""
    groups = {}
    for part, tags in enumerate(CMSWEEP_PARTS, start=1):
        fronts = {f"front_{tag}": model_front(f"front_{tag}", CMSWEEP[tag], SWING_V) for tag in tags}
        groups[f"fronts{part}"] = fronts
    amplitudes = {tag: model_front(tag, MODEL_AMPLITUDE_CM, swing) for tag, swing in MODEL_AMPLITUDES.items()}
    amplitudes.update({tag: model_shift(tag, ramp) for tag, ramp in MODEL_SHIFT_RAMPS.items()})
    groups["amplitudes"] = amplitudes
    for part, tags in enumerate(CMSWEEP_PARTS, start=1):
        groups[f"chains{part}"] = {
            f"chain_{tag}": static_macro(MODEL_BITS, f"chain_{tag}", CMSWEEP[tag],
                                         label=f"whole macro at common mode {CMSWEEP[tag]} V")
            for tag in tags}
    return {name: (list(fixtures), "\n".join(fixtures.values())) for name, fixtures in groups.items()}


def prbs_bits(settle=PRBS_SETTLE_BITS):
    """Settling bits (the end of the sequence, so the pattern runs on unbroken), then the 127 bits."""
    sequence = prbs7()
    return sequence[-settle:] + sequence


def macro_and_load(tag):
    """Termination, supplies, macro, load and saved vectors of one macro whose legs are srcp/srcn_TAG."""
    return [
        f"Rsp_{tag} srcp_{tag} inp_{tag} 50",
        f"Rsn_{tag} srcn_{tag} inn_{tag} 50",
        f"Rterm_{tag} inp_{tag} inn_{tag} 100",
        f"Vvdd3_{tag} vdd3_{tag} 0 {{vdd}}",
        f"Iref_{tag} vdd3_{tag} iref_{tag} 20u",
        f"Xrx_{tag} inp_{tag} inn_{tag} out_{tag} pd iref_{tag} vdd3_{tag} vdd18 0 indrx130",
        f"Xflop_{tag} 0 out_{tag} 0 0 vload vload q_{tag} sky130_fd_sc_hd__dfxtp_1",
        f"Cwire_{tag} out_{tag} 0 4f",
        f".save v(inp_{tag}) v(inn_{tag}) v(out_{tag})",
    ]


def static_macro(bits, tag, common_mode, swing_v=SWING_V, label=None):
    """Source, macro, load and saved vectors of one macro at a static common mode."""
    data = data_wave(bits, 1 / 300e6, PRBS_START_S)
    positive, negative = legs(data, common_mode, swing_v)
    return "\n".join([
        f"* {label or f'common mode {common_mode} V'}",
        pwl_line(f"Vsrcp_{tag}", f"srcp_{tag}", positive),
        pwl_line(f"Vsrcn_{tag}", f"srcn_{tag}", negative),
    ] + macro_and_load(tag))


def parted_macros(bits, parts):
    """Macros of a bench run in parts, parts[p][k] = (common mode, amplitude) of slot k in part p + 1.
    Each slot's legs are its common mode plus or minus its amplitude times one unit data wave, both
    chosen by run_part, which the deck sets from signoff's part."""
    def choice(values):
        cases = " : ".join(f"run_part == {part} ? {value:g}" for part, value in enumerate(values[:-1], start=1))
        return f"{{{cases} : {values[-1]:g}}}"

    lines = ["* unit data wave", pwl_line("Vdata", "data", data_wave(bits, 1 / 300e6, PRBS_START_S))]
    for number in range(1, len(parts[0]) + 1):
        tag = slot(number)
        lines += [
            f"* {tag}: " + ", ".join(f"part {part} +-{macros[number - 1][1] * 1000:g} mV at {macros[number - 1][0]:g} V"
                                     for part, macros in enumerate(parts, start=1)),
            f".param cm_{tag} = {choice([macros[number - 1][0] for macros in parts])}",
            f".param swing_{tag} = {choice([macros[number - 1][1] for macros in parts])}",
            f"Vcm_{tag} cm_{tag} 0 {{cm_{tag}}}",
            f"Esrcp_{tag} srcp_{tag} cm_{tag} data 0 {{swing_{tag}}}",
            f"Esrcn_{tag} srcn_{tag} cm_{tag} data 0 {{-swing_{tag}}}",
        ] + macro_and_load(tag)
    return "\n".join(lines)


# Shifter bench: s2's source carries PRBS7 with 0.5 ns edges, and hold, with pd3 or alone, rises
# for 30 ns and falls again with 100 ps edges four times, each edge in the middle of a bit: both
# together once while s2 is high and once while it is low, then hold alone the same.
SHIFT_EDGE_S = 0.5e-9
SHIFT_HOLD_EDGE_S = 100e-12
SHIFT_HOLD_BITS = 9
SHIFT_PULSES = [(25, True), (45, True), (73, False), (98, False)]  # first bit, pd3 raised too
SHIFT_STOP_S = PRBS_START_S + 127 / 300e6


def shift_stimulus():
    """Unit sources (0 to 1) of the shifter bench: data, hold, pd3; and the edges that out must make."""
    bits = prbs7()
    bit_s = 1 / 300e6
    data = [(t, (v + 1) / 2) for t, v in data_wave(bits, bit_s, PRBS_START_S, SHIFT_EDGE_S)]
    hold, pd3, windows = [(0.0, 0.0)], [(0.0, 0.0)], []
    for first, with_pd3 in SHIFT_PULSES:
        rise = PRBS_START_S + (first + 0.5) * bit_s
        fall = rise + SHIFT_HOLD_BITS * bit_s
        pulse = [(rise, 0.0), (rise + SHIFT_HOLD_EDGE_S, 1.0), (fall, 1.0), (fall + SHIFT_HOLD_EDGE_S, 0.0)]
        hold += pulse
        if with_pd3:
            pd3 += pulse
        windows.append((rise, fall))
    # out follows the data and is low while hold is up: its level at each quarter and three
    # quarters of a bit
    levels = []
    for k, bit in enumerate(bits):
        for when in (PRBS_START_S + (k + 0.25) * bit_s, PRBS_START_S + (k + 0.75) * bit_s):
            levels.append(0 if any(rise <= when <= fall for rise, fall in windows) else bit)
    edges = sum(1 for a, b in zip(levels, levels[1:]) if a != b)
    return "\n".join([
        pwl_line("Vdata", "data", data),
        pwl_line("Vholdunit", "holdunit", hold),
        pwl_line("Vpd3unit", "pd3unit", pd3),
        f".csparam out_edges={edges}",
    ])


def cmstep_wave():
    points = [(0.0, CMSTEP_RAMPS[0][2])]
    for start, stop, low, high in CMSTEP_RAMPS:
        points += [(start, low), (stop, high)]
    return points


def stimuli():
    """Every generated include file, by name."""
    files = {}

    def macro_legs(bits, bit_s, start_s, tags):
        data = data_wave(bits, bit_s, start_s)
        out = []
        for tag in tags:
            positive, negative = legs(data, COMMON_MODES[tag])
            out.append(pwl_line(f"Vsrcp_{tag}", f"srcp_{tag}", positive))
            out.append(pwl_line(f"Vsrcn_{tag}", f"srcn_{tag}", negative))
        return "\n".join(out)

    files["prbs300.inc"] = macro_legs(prbs_bits(), 1 / 300e6, PRBS_START_S, COMMON_MODES)
    files["prbs500.inc"] = macro_legs(prbs_bits(), 1 / 500e6, PRBS_START_S, COMMON_MODES)
    files["edges300.inc"] = macro_legs([0, 1, 0, 1] + EDGES_PATTERN + [0, 1], 1 / 300e6,
                                       PRBS_START_S, COMMON_MODES)

    bits = prbs_bits(CMSWEEP_SETTLE_BITS)[:CMSWEEP_SETTLE_BITS + CMSWEEP_BITS]
    files["cmsweep300.inc"] = parted_macros(bits, [[(CMSWEEP[tag], SWING_V) for tag in tags]
                                                   for tags in CMSWEEP_PARTS])
    files["amplitude300.inc"] = parted_macros(prbs_bits(), [list(macros.values())
                                                            for macros in amplitude_groups().values()])

    toggle_bits = WAKE_PD_BITS + int(round(WAKE_TOGGLE_S * 300e6))
    wake_bits = [1 - (k % 2) for k in range(toggle_bits)] + prbs7() + [0, 1]
    positive, negative = legs(data_wave(wake_bits, 1 / 300e6, WAKE_START_S), 1.2)
    files["wake300.inc"] = "\n".join([pwl_line("Vsrcp", "srcp", positive),
                                      pwl_line("Vsrcn", "srcn", negative)])

    step_bits = prbs7()[CMSTEP_FIRST_BIT:CMSTEP_FIRST_BIT + int(CMSTEP_STOP_S * 300e6)]
    positive, negative = legs(data_wave(step_bits, 1 / 300e6, 0.0), cmstep_wave())
    files["cmstep300.inc"] = "\n".join([pwl_line("Vsrcp", "srcp", positive),
                                        pwl_line("Vsrcn", "srcn", negative)])
    for group, (_, text) in model_groups().items():
        files[f"model300_{group}.inc"] = text
    files["shift300.inc"] = shift_stimulus()
    return files


HEADER = "* generated by 'python3 -m indrx130.prbs'; do not edit\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="benches/stim")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if a file in the folder differs from what would be written")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    stale = []
    for name, body in stimuli().items():
        text = HEADER + body + "\n"
        path = folder / name
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(str(path))
            continue
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    if stale:
        print("stale stimulus: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
