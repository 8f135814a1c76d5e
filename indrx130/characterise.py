"""Model bench: characterises the blocks at one corner, builds the model from them, and holds the
model's delay to a transistor run of the whole macro at each common mode (command bench `model`)."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from indrx130 import measure, model, prbs
from indrx130.measure import MeasureError

BIT_S = 1 / 300e6
FRONTS = {f"front_{tag}": cm for tag, cm in prbs.CMSWEEP.items()}
CHAINS = {f"chain_{tag}": cm for tag, cm in prbs.CMSWEEP.items()}
NOISE_BAND = "dec 20 1k 10g"
# .noise at five of the common modes: each analysis solves its own operating point, 5 s apiece
NOISE_FRONTS = ["front_cm005", "front_cm060", "front_cm120", "front_cm190", "front_cm235"]
EYE_BITS = prbs.prbs15()
EYE_CM = 1.2


# netlist

def subckt_devices(text, cell):
    """MOS instances of one subcircuit: {name: (drain, gate, source, model, W L of all fingers in m^2)}."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    devices = {}
    body = re.sub(r"\n\+", " ", match[1])
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or "fet" not in words[5]:
            continue
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            area = float(params["w"]) * float(params["l"]) * float(params.get("m", params.get("mult", 1))) * 1e-12
        except (KeyError, ValueError):
            raise MeasureError(f"{cell}: no W or L on {words[0]}") from None
        devices[words[0].lower()] = (words[1], words[2], words[3], words[5].lower(), area)
    return devices


def find_devices(devices, kind, test):
    """Names of the devices of a kind (nfet, pfet) whose drain, gate and source pass test, in
    order; shorted dummies (every terminal on one net) are never found."""
    return sorted(name for name, (d, g, s, m, _) in devices.items()
                  if kind in m and len({d, g, s}) > 1 and test(d, g, s))


def ends(d, s):
    """A device's two diffusion nets, either of which the extraction may call the drain."""
    return {d, s}


def input_roles(devices):
    """The matched devices of the input stage, found by their nets, so that the schematic and the
    extracted netlist (with its own instance names and either diffusion as drain) serve alike."""
    def find(kind, test):
        return find_devices(devices, kind, test)

    n_pair = find("nfet", lambda d, g, s: g in ("inp", "inn") and "icn" in ends(d, s))
    p_pair = find("pfet", lambda d, g, s: g in ("inp", "inn") and "icp" in ends(d, s))
    p_drains = {(ends(devices[name][0], devices[name][2]) - {"icp"}).pop() for name in p_pair}
    roles = {
        "n_pair": n_pair,
        "p_pair": p_pair,
        "loads": find("pfet", lambda d, g, s: g in ("s1p", "s1n") and g in ends(d, s)),
        "cross": find("nfet", lambda d, g, s: {g} | ends(d, s) >= {"s1p", "s1n"}),
        "mirror": find("nfet", lambda d, g, s: g in p_drains and "vss" in ends(d, s)),
        "keepers": find("pfet", lambda d, g, s: g == "vbp" and ends(d, s) & p_drains and "vdd3" in ends(d, s)),
    }
    wanted = {"n_pair": 2, "p_pair": 2, "loads": 2, "cross": 2, "mirror": 4, "keepers": 2}
    for role, count in wanted.items():
        if len(roles[role]) != count:
            raise MeasureError(f"indrx130_input: {len(roles[role])} devices for {role}, {count} expected")
    return roles


def gain_roles(devices):
    """The matched devices of the gain stage, found by their nets as the input stage's are: the
    pair on s1p and s1n, the PMOS diodes on its drains, the PMOS mirrors from those diodes, and the
    NMOS mirror (the two devices on vss gated by one inner net that is neither vbn nor their own
    drain)."""
    def find(kind, test):
        return find_devices(devices, kind, test)

    pair = find("nfet", lambda d, g, s: g in ("s1p", "s1n"))
    tail = {net for name in pair for net in ends(devices[name][0], devices[name][2])
            if all(net in ends(devices[other][0], devices[other][2]) for other in pair)}
    drains = {net for name in pair for net in ends(devices[name][0], devices[name][2])} - tail
    roles = {
        "gain_pair": pair,
        "gain_loads": find("pfet", lambda d, g, s: g in drains and g in ends(d, s) and "vdd3" in ends(d, s)),
        "gain_mirror_p": find("pfet", lambda d, g, s: g in drains and g not in ends(d, s) and "vdd3" in ends(d, s)),
        "gain_mirror_n": find("nfet", lambda d, g, s: "vss" in ends(d, s) and g not in ("vss", "vbn")
                              and g not in ends(d, s)),
    }
    for role, names in roles.items():
        if len(names) != 2:
            raise MeasureError(f"indrx130_gain: {len(names)} devices for {role}, 2 expected")
    return roles


def probe(path, name, model_name):
    return f"@m.{path}.{name}.m{model_name}[gm]"


# deck

GROUPS = prbs.model_groups()


def vectors(tags):
    """The saved vectors of a group's fixtures, the only ones that the analysis reads."""
    out = []
    for tag in tags:
        if tag in prbs.MODEL_SHIFT_RAMPS:
            nodes = ("s2", "out")
        elif tag in CHAINS:
            nodes = ("inp", "inn", "out")
        else:
            nodes = ("inp", "inn", "s1p", "s1n", "s2")
        out += [f"v({node}_{tag})" for node in nodes]
    return out


def includes(root, header, netlist):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT not set")
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/rx/indrx130.sp"',
        f'.include "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
        f'.include "{root}/benches/model/fixtures.inc"',
        "Vvdd3f vdd3f 0 {vdd}",
        "Vvdd18 vdd18 0 {vdd18}",
        "Vload vload 0 {vdd18}",
        "Vpd pd 0 0",
    ]


def deck(root, header, netlist, group, probes, stop_s):
    """One group's fixtures in one transient, after the front ends' balance point."""
    tags, _ = GROUPS[group]
    lines = [f"* indrx130 model bench: {group}"]
    lines += includes(root, header, netlist)
    lines += [
        f'.include "{root}/benches/stim/model300_{group}.inc"',
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        # the front ends' sources carry their common mode as dc, so op is their balance point
        "op",
    ]
    for index in range(0, len(probes), 6):
        lines.append("print " + " ".join(probes[index:index + 6]))
    saved = " ".join(vectors(tags))
    lines += ["save " + saved, f"tran 20p {math.ceil(stop_s * 1e12) / 1e3:.3f}n 0 50p",
              f"wrdata model_{group}.txt " + saved, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(root, header, netlist):
    """The front ends alone at their balance points, for .noise.

    A second ngspice start: each noise analysis solves its own operating point, which the deck
    with the whole macros and the load flops did not reach in hundreds of gmin steps."""
    lines = ["* indrx130 model bench: noise of each front end at its balance point"]
    lines += includes(root, header, netlist)
    for tag in NOISE_FRONTS:
        cm = FRONTS[tag]
        lines += [f"Vsrcp_{tag} srcp_{tag} 0 dc {cm} ac 1", f"Vsrcn_{tag} srcn_{tag} 0 dc {cm}",
                  f"Rsp_{tag} srcp_{tag} inp_{tag} 50", f"Rsn_{tag} srcn_{tag} inn_{tag} 50",
                  f"Rterm_{tag} inp_{tag} inn_{tag} 100",
                  f"X{tag} inp_{tag} inn_{tag} s1p_{tag} s1n_{tag} s2_{tag} vdd3f vdd18 0 model_front"]
    lines.append(".control")
    for tag in NOISE_FRONTS:
        lines += [f"noise v(s1p_{tag}, s1n_{tag}) vsrcp_{tag} {NOISE_BAND}", f"echo noise_{tag}", "print onoise_total"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, body):
    """Run one deck in the run folder; any error in its log voids the bench."""
    (folder / f"{name}.sp").write_text(body)
    with open(folder / f"{name}.log", "w") as log:
        # without stdbuf a message on stderr can land inside a printed line
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {name}.log")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                        r"not available or has zero length", line, re.I)]
    if bad:
        raise MeasureError(f"ngspice, {name}.log: {bad[0].strip()}")
    return text


def log_values(text):
    """'name = value' lines of the ngspice log, in order; noise totals under the echo before them."""
    values = {}
    label = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("noise_front_"):
            label = line
            continue
        match = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        name = match[1].lower()
        if name == "onoise_total":
            if label is None:
                raise MeasureError("a noise total with no fixture before it")
            values[label] = value
            label = None
        else:
            values[name] = value
    return values


# measurement

def slopes_at(t, v, times):
    """|dv/dt| on the solver's segment that holds each time."""
    index = np.clip(np.searchsorted(t, times) - 1, 0, len(t) - 2)
    return np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))


def paired_delays(t, differential, out, threshold, count):
    """{bit: (delay, direction)} of out's edges paired with the input's from MODEL_FIRST_BIT on."""
    link = measure.Link(t, differential, out, threshold, BIT_S, prbs.PRBS_START_S, count)
    latency = link.latency_forward()
    if latency is None:
        raise MeasureError("no output edge follows the input")
    paired, _ = link.pair(latency)
    wanted = [k for k in link.in_bits if k >= prbs.MODEL_FIRST_BIT]
    missing = [k for k in wanted if k not in paired]
    if missing:
        raise MeasureError(f"no output edge for input bit {missing[0]}")
    return {k: paired[k] for k in wanted}, link


def front(data, tag, vdd):
    """Front-end and gain-stage delays of one fixture, by direction and run length, and its s1 slope and gain."""
    t = data["scale"]
    pins = data[f"v(inp_{tag})"] - data[f"v(inn_{tag})"]
    s1 = data[f"v(s1p_{tag})"] - data[f"v(s1n_{tag})"]
    s2 = data[f"v(s2_{tag})"]
    count = len(prbs.MODEL_BITS)
    first, link = paired_delays(t, pins, s1, 0.0, count)
    both, _ = paired_delays(t, pins, s2, vdd / 2, count)
    runs = model.run_lengths(prbs.MODEL_BITS)
    input_s, gain_s, ramps = {}, {}, {model.RISE: [], model.FALL: []}
    for k, (delay, direction) in first.items():
        input_s.setdefault((direction, runs[k]), []).append(delay)
        gain_s.setdefault((direction, runs[k]), []).append(both[k][0] - delay)
        crossing = link.in_times[list(link.in_bits).index(k)] + both[k][0]
        ramps[direction].append(vdd / slopes_at(t, s2, [crossing])[0])
    if min(both[k][0] - first[k][0] for k in first) <= 0:
        raise MeasureError(f"{tag}: s2 crosses before s1")
    s1_crossings = np.array([link.in_times[list(link.in_bits).index(k)] + d for k, (d, _) in first.items()])
    # first-stage gain over the last bits of the three-bit runs (bits 11 and 14)
    centres = prbs.PRBS_START_S + (np.array([11, 14]) + 0.5) * BIT_S
    a1 = abs(np.diff(measure.sample(t, s1, centres))[0] / np.diff(measure.sample(t, pins, centres))[0])
    return model.Front({key: float(np.mean(v)) for key, v in input_s.items()},
                       {key: float(np.mean(v)) for key, v in gain_s.items()},
                       {d: float(np.mean(v)) for d, v in ramps.items()},
                       slope_v_per_s=float(np.mean(slopes_at(t, s1, s1_crossings))), a1=float(a1))


def shifter(data, tag, vdd, vdd18):
    """Rise and fall delay of the shifter fixture, s2 at vdd3/2 to out at vdd18/2."""
    t = data["scale"]
    inputs, in_directions = measure.crossings(t, data[f"v(s2_{tag})"], vdd / 2)
    outputs, out_directions = measure.crossings(t, data[f"v(out_{tag})"], vdd18 / 2)
    expected = len(prbs.MODEL_SHIFT_EDGES_S)
    if len(inputs) != expected or len(outputs) != expected:
        raise MeasureError(f"{tag}: {len(inputs)} s2 and {len(outputs)} out edges, {expected} expected")
    if np.any(in_directions != out_directions) or np.any(outputs <= inputs) or np.any(outputs[:-1] >= inputs[1:]):
        raise MeasureError(f"{tag}: out does not follow s2 edge by edge")
    delays = outputs - inputs
    return {model.RISE: float(np.mean(delays[in_directions > 0])),
            model.FALL: float(np.mean(delays[in_directions < 0]))}


def chain(data, tag, vdd18):
    t = data["scale"]
    pins = data[f"v(inp_{tag})"] - data[f"v(inn_{tag})"]
    paired, _ = paired_delays(t, pins, data[f"v(out_{tag})"], vdd18 / 2, len(prbs.MODEL_BITS))
    rise = [d for d, direction in paired.values() if direction > 0]
    fall = [d for d, direction in paired.values() if direction < 0]
    return float(np.mean(rise)), float(np.mean(fall)), max(d for d, _ in paired.values())


def offsets(values, roles, areas):
    """Offset terms of each front end at its balance point, from the printed transconductances."""
    found = {}
    for tag, cm in FRONTS.items():
        terms = {}
        for role, (names, kind) in roles.items():
            gms = []
            for path, name, model_name in names:
                key = probe(f"x{tag}.{path}", name, model_name).lower()
                if key not in values:
                    raise MeasureError(f"the log has no {key}")
                gms.append(abs(values[key]))
            terms[role] = model.Device(float(np.mean(gms)), areas[role], kind)
        found[cm] = terms
    return found


def eye_check(built, folder, vdd18):
    """The model's PRBS15 at 1.2 V written as a waveform and read back by the eye measurement."""
    path = folder / "model_eye.txt"
    model.write_waveform(path, built, EYE_BITS, EYE_CM, BIT_S, prbs.PRBS_START_S)
    data = measure.read_wrdata(path, ["v(inp)", "v(inn)", "v(out)"])
    link = measure.link_of(data, "", BIT_S, prbs.PRBS_START_S, len(EYE_BITS), vdd18 / 2)
    latency = link.latency_forward()
    if latency is None:
        raise MeasureError("the model's waveform has no output edge")
    errors = link.errors(latency, 1, len(EYE_BITS) - 1)
    edges = link.delays(latency, 1, len(EYE_BITS) - 1)
    if edges is None:
        raise MeasureError("an edge of the model's waveform is unpaired")
    return errors, measure.timing({"model": edges}, BIT_S)["eye_width_ps"]


def probes_of(text):
    """Roles, gate areas and the gm probes of the matched devices, from the netlist's text."""
    input_devices = subckt_devices(text, "indrx130_input")
    gain_devices = subckt_devices(text, "indrx130_gain")
    roles, areas = {}, {}
    for role, names in input_roles(input_devices).items():
        kind = "n" if "nfet" in input_devices[names[0]][3] else "p"
        roles[role] = ([("xinput", name, input_devices[name][3]) for name in names], kind)
        areas[role] = input_devices[names[0]][4]
    for role, names in gain_roles(gain_devices).items():
        kind = "n" if "nfet" in gain_devices[names[0]][3] else "p"
        roles[role] = ([("xgain", name, gain_devices[name][3]) for name in names], kind)
        areas[role] = gain_devices[names[0]][4]
    probes = [probe(f"x{tag}.{path}", name, model_name)
              for tag in FRONTS for names, _ in roles.values() for path, name, model_name in names]
    return roles, areas, probes


def simulate(root, folder, header, netlist):
    _, _, probes = probes_of(pathlib.Path(netlist).read_text())
    values = {}
    for group, (tags, _) in GROUPS.items():
        own = [line for line in probes if any(line.startswith(f"@m.x{tag}.") for tag in tags)]
        text = ngspice(folder, f"model_{group}", deck(root, header, netlist, group, own, prbs.MODEL_STOP_S))
        values.update(log_values(text))
    values.update(log_values(ngspice(folder, "noise", noise_deck(root, header, netlist))))
    return values


def analyse(folder, values, text, corner, vdd, vdd18):
    """The model from the fixtures' waveforms and the log's values, and its figures against the chains."""
    roles, areas, _ = probes_of(text)
    waves = {}
    for group, (tags, _) in GROUPS.items():
        data = measure.read_wrdata(folder / f"model_{group}.txt", vectors(tags), prbs.MODEL_STOP_S * (1 - 1e-5))
        waves.update(dict.fromkeys(tags, data))
    fronts = {}
    for tag, cm in FRONTS.items():
        fronts[cm] = front(waves[tag], tag, vdd)
        if tag in NOISE_FRONTS:
            noise = values.get(f"noise_{tag}")
            if noise is None or not noise > 0:
                raise MeasureError(f"{tag}: no positive noise total in the log")
            fronts[cm].noise_v = noise
    amplitudes = {0.1: fronts[prbs.MODEL_AMPLITUDE_CM]}
    amplitudes.update({swing: front(waves[tag], tag, vdd) for tag, swing in prbs.MODEL_AMPLITUDES.items()})
    ramps = list(prbs.MODEL_SHIFT_RAMPS.values())
    shift = {model.RISE: [], model.FALL: []}
    for tag in prbs.MODEL_SHIFT_RAMPS:
        for direction, delay in shifter(waves[tag], tag, vdd, vdd18).items():
            shift[direction].append(delay)
    built = model.Model(corner, vdd, vdd18, fronts, amplitudes, prbs.MODEL_AMPLITUDE_CM, ramps, shift)
    for cm, terms in offsets(values, roles, areas).items():
        built.offsets[cm] = model.Offset(a1=fronts[cm].a1, **terms)

    # the model against the whole macro
    comparison = {}
    for tag, cm in CHAINS.items():
        chain_rise, chain_fall, chain_max = chain(waves[tag], tag, vdd18)
        model_rise, model_fall = built.mean_delays(prbs.MODEL_BITS, cm, first_bit=prbs.MODEL_FIRST_BIT)
        comparison[tag[len("chain_"):]] = {
            "common_mode_v": cm, "chain_tplh_s": chain_rise, "chain_tphl_s": chain_fall, "chain_tpd_max_s": chain_max,
            "model_tplh_s": model_rise, "model_tphl_s": model_fall,
            "error_pct": 100 * max(abs(model_rise - chain_rise) / chain_rise, abs(model_fall - chain_fall) / chain_fall),
        }

    figures = {"delay_error_pct": max(c["error_pct"] for c in comparison.values())}
    worst = max(comparison.values(), key=lambda c: c["error_pct"])
    figures["delay_error_worst_cm_v"] = worst["common_mode_v"]
    for tag, c in comparison.items():
        figures[f"model_tplh_{tag}_ps"] = c["model_tplh_s"] * 1e12
        figures[f"model_tphl_{tag}_ps"] = c["model_tphl_s"] * 1e12
        figures[f"chain_tplh_{tag}_ps"] = c["chain_tplh_s"] * 1e12
        figures[f"chain_tphl_{tag}_ps"] = c["chain_tphl_s"] * 1e12
    figures["model_pwd_max_ps"] = max(abs(c["model_tplh_s"] - c["model_tphl_s"]) for c in comparison.values()) * 1e12
    figures["chain_pwd_max_ps"] = max(abs(c["chain_tplh_s"] - c["chain_tphl_s"]) for c in comparison.values()) * 1e12
    figures["chain_tpd_max_ns"] = max(c["chain_tpd_max_s"] for c in comparison.values()) * 1e9

    # block delays, mean of both directions and every run
    inputs = [f.mean(f.input_s, d) for f in fronts.values() for d in model.DIRECTIONS]
    gains = [f.mean(f.gain_s, d) for f in fronts.values() for d in model.DIRECTIONS]
    shifts = [built.shift_delay(d, built.s2_ramp(d, cm)) for cm in fronts for d in model.DIRECTIONS]
    figures.update({"block_input_ps": np.mean(inputs) * 1e12, "block_input_max_ps": max(inputs) * 1e12,
                    "block_gain_ps": np.mean(gains) * 1e12, "block_gain_max_ps": max(gains) * 1e12,
                    "block_shift_ps": np.mean(shifts) * 1e12, "block_shift_max_ps": max(shifts) * 1e12})
    for direction, name in ((model.RISE, "rise"), (model.FALL, "fall")):
        for ramp, delay in zip(ramps, shift[direction]):
            figures[f"shift_{name}_r{round(ramp * 1e11):03d}_ps"] = delay * 1e12
    for swing in sorted(amplitudes):
        figures[f"model_amplitude_shift_a{round(swing * 1000):03d}_ps"] = max(
            abs(built.amplitude_shift(d, swing)) for d in model.DIRECTIONS) * 1e12

    # offset and jitter, small-signal estimates
    for tag, cm in prbs.COMMON_MODES.items():
        figures[f"offset_sigma_{tag}_estimate_mv"] = built.offset_sigma(cm) * 1e3
    figures["rj_estimate_noise_ps"] = max(built.jitter_rms(cm) for cm in fronts) * 1e12

    # PRBS15 eye and error rate at each common mode
    eyes = {cm: built.eye(EYE_BITS, cm, BIT_S) for cm in fronts}
    figures["eye_prbs15_width_ps"] = min(e["width_s"] for e in eyes.values()) * 1e12
    figures["eye_prbs15_width_1e12_ps"] = min(e["width_at_ber_s"] for e in eyes.values()) * 1e12
    figures["log10_error_rate_estimate"] = max(built.log10_error_rate(EYE_BITS, cm, BIT_S) for cm in fronts)
    errors, width = eye_check(built, folder, vdd18)
    figures["eye_waveform_errors"] = errors
    figures["eye_waveform_width_ps"] = width
    own = eyes[EYE_CM]["width_s"] * 1e12
    if abs(width - own) > 1.0:
        raise MeasureError(f"the eye measurement reads {width:.1f} ps of the model's waveform, the model {own:.1f} ps")

    (folder / "model.json").write_text(json.dumps({
        "corner": corner, "model": built.to_json(), "comparison": comparison,
        "eyes": {str(cm): e for cm, e in eyes.items()}, "figures": figures,
        "notes": ["rj and the error rate are estimates from .noise; ngspice's devices are silent in a transient"],
    }, indent=1))
    return figures


def main(argv=None):
    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VDD18")}
        missing = [name for name, value in environment.items() if not value]
        if missing:
            raise MeasureError("SIGNOFF_" + ", SIGNOFF_".join(missing) + " not set")
        folder = pathlib.Path(environment["DIR"])
        values = simulate(pathlib.Path.cwd(), folder, environment["HEADER"], environment["NETLIST"])
        figures = analyse(folder, values, pathlib.Path(environment["NETLIST"]).read_text(),
                          environment["CORNER"], float(environment["VDD"]), float(environment["VDD18"]))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("model: rj_estimate_noise_ps and log10_error_rate_estimate are estimates from .noise", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
