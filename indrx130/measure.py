"""Figures of the indrx130 testbenches, read from ngspice wrdata output."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from indrx130 import prbs


class MeasureError(Exception):
    """A waveform that is missing, short or garbled: no figure may be printed."""


# wrdata files

def read_wrdata(path, columns, stop_s=None, time_axis=True, rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    A transient's file must have rising time and, given stop_s, reach it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < rows + 1:
        raise MeasureError(f"{path}: fewer than {rows} data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    scale = table[:, 0]
    if time_axis and np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: time does not rise")
    if stop_s is not None and scale[-1] < stop_s * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {scale[-1]:.4g} s, before {stop_s:.4g} s")
    data = {name: table[:, names.index(name)] for name in columns}
    data["scale"] = scale
    return data


# edges

def crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) where v crosses level, linearly interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    directions = []
    for i in index:
        fraction = (level - v[i]) / (v[i + 1] - v[i])
        times.append(t[i] + fraction * (t[i + 1] - t[i]))
        directions.append(1 if above[i + 1] else -1)
    return np.array(times), np.array(directions, dtype=int)


def sample(t, v, when):
    return np.interp(when, t, v)


class Link:
    """Input bits and edges of one macro, and its output edges paired with them by bit index."""

    def __init__(self, t, differential, out, threshold, bit_s, start_s, count, min_swing=0.02):
        self.bit_s = bit_s
        self.start_s = start_s
        centres = start_s + (np.arange(count) + 0.5) * bit_s
        if centres[-1] > t[-1]:
            raise MeasureError("the waveform ends before the last bit")
        levels = sample(t, differential, centres)
        if np.any(np.abs(levels) < min_swing):
            bad = int(np.argmax(np.abs(levels) < min_swing))
            raise MeasureError(f"input not driven at bit {bad} ({levels[bad] * 1e3:.1f} mV)")
        self.bits = (levels > 0).astype(int)

        times, directions = crossings(t, differential, 0.0)
        index = np.rint((times - start_s) / bit_s).astype(int)
        kept = index < count
        times, directions, index = times[kept], directions[kept], index[kept]
        expected = np.nonzero(np.diff(self.bits))[0] + 1
        if len(index) != len(expected) or np.any(index != expected):
            raise MeasureError("input edges do not follow the input bits")
        if np.any(directions != np.where(self.bits[index] == 1, 1, -1)):
            raise MeasureError("an input edge runs the wrong way")
        self.in_times = times
        self.in_directions = directions
        self.in_bits = index
        self.in_offset = float(np.mean(times - (start_s + index * bit_s))) if len(times) else 0.0

        self.t = t
        self.out = out
        self.threshold = threshold
        self.out_times, self.out_directions = crossings(t, out, threshold)

    def latency_forward(self, first_bit=0, last_bit=None, pairs=12):
        """Median delay of the first edges after first_bit, paired in order."""
        last_bit = len(self.bits) if last_bit is None else last_bit
        inputs = [i for i, k in enumerate(self.in_bits) if first_bit <= k < last_bit]
        if not inputs:
            raise MeasureError("no input edge to take the latency from")
        begin = self.in_times[inputs[0]]
        outputs = [j for j, tout in enumerate(self.out_times) if tout > begin]
        delays = []
        for i, j in zip(inputs[:pairs], outputs[:pairs]):
            if self.in_directions[i] != self.out_directions[j]:
                break
            delays.append(self.out_times[j] - self.in_times[i])
        return float(np.median(delays)) if delays else None

    def latency_backward(self, pairs=24):
        """Median delay of the last edges, paired in order from the end."""
        delays = []
        for i, j in zip(range(len(self.in_times) - 1, -1, -1),
                        range(len(self.out_times) - 1, -1, -1)):
            if len(delays) == pairs or self.in_directions[i] != self.out_directions[j]:
                break
            delays.append(self.out_times[j] - self.in_times[i])
        return float(np.median(delays)) if delays else None

    def pair(self, latency):
        """Output edges by bit index: {bit: (delay, direction)}, and the output edges with no input edge."""
        index = np.rint((self.out_times - latency - self.in_offset - self.start_s) / self.bit_s)
        inputs = {int(k): i for i, k in enumerate(self.in_bits)}
        paired = {}
        unpaired = []
        for j, k in enumerate(index.astype(int)):
            i = inputs.get(k)
            if i is None or k in paired or self.in_directions[i] != self.out_directions[j]:
                unpaired.append(k)
                continue
            paired[k] = (self.out_times[j] - self.in_times[i], int(self.in_directions[i]))
        return paired, unpaired

    def received(self, latency, first_bit, last_bit):
        """Right or wrong for each bit, sampled at its centre after the latency."""
        k = np.arange(first_bit, last_bit)
        when = self.start_s + k * self.bit_s + self.in_offset + latency + self.bit_s / 2
        if when[-1] > self.t[-1]:
            raise MeasureError("the waveform ends before the last output bit")
        got = (sample(self.t, self.out, when) > self.threshold).astype(int)
        return got == self.bits[first_bit:last_bit]

    def errors(self, latency, first_bit, last_bit):
        """Bits sampled wrong, plus output edges missing or extra, over the bits first_bit..last_bit-1."""
        right = self.received(latency, first_bit, last_bit)
        paired, unpaired = self.pair(latency)
        wanted = [k for k in self.in_bits if first_bit <= k < last_bit]
        missing = sum(1 for k in wanted if k not in paired)
        extra = sum(1 for k in unpaired if first_bit <= k < last_bit)
        return int(np.count_nonzero(~right)) + missing + extra

    def delays(self, latency, first_bit, last_bit):
        """(rise, fall) delays of the edges of bits first_bit..last_bit-1, or None if one is unpaired."""
        paired, _ = self.pair(latency)
        rise, fall = [], []
        for k in self.in_bits:
            if not first_bit <= k < last_bit:
                continue
            if k not in paired:
                return None
            delay, direction = paired[k]
            (rise if direction > 0 else fall).append(delay)
        return np.array(rise), np.array(fall)


def timing(per_macro, bit_s):
    """tpd_max, spread, pulse-width distortion and eye width over macros {tag: (rise, fall)}."""
    if any(len(rise) == 0 or len(fall) == 0 for rise, fall in per_macro.values()):
        raise MeasureError("a macro has no rising or no falling edge")
    rise_means = [float(np.mean(rise)) for rise, _ in per_macro.values()]
    fall_means = [float(np.mean(fall)) for _, fall in per_macro.values()]
    everything = [np.concatenate([rise, fall]) for rise, fall in per_macro.values()]
    return {
        "tpd_max_ns": max(float(np.max(both)) for both in everything) * 1e9,
        "spread_ps": max(max(rise_means) - min(rise_means), max(fall_means) - min(fall_means)) * 1e12,
        "pwd_max_ps": max(abs(r - f) for r, f in zip(rise_means, fall_means)) * 1e12,
        "eye_width_ps": min(bit_s - float(np.ptp(both)) for both in everything) * 1e12,
    }


def mean_current(t, current, start_s, stop_s):
    """Mean of a current over a window, trapezoidal on the solver's points."""
    inside = (t > start_s) & (t < stop_s)
    times = np.concatenate([[start_s], t[inside], [stop_s]])
    values = np.interp(times, t, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop_s - start_s))


# benches

def threshold_18():
    value = os.environ.get("SIGNOFF_VDD18")
    if value is None:
        raise MeasureError("SIGNOFF_VDD18 is not set")
    return float(value) / 2


def link_of(data, tag, bit_s, start_s, count, threshold):
    suffix = f"_{tag}" if tag else ""
    differential = data[f"v(inp{suffix})"] - data[f"v(inn{suffix})"]
    return Link(data["scale"], differential, data[f"v(out{suffix})"], threshold, bit_s, start_s, count)


def receive(path, tags, bit_s, start_s, settle, count, threshold, currents=True):
    """prbs, prbs500 and edges: errors and timing of the macros at their common modes."""
    columns = []
    for tag in tags:
        columns += [f"v(inp_{tag})", f"v(inn_{tag})", f"v(out_{tag})"]
        if currents:
            columns += [f"i(vvdd3_{tag})", f"i(vvdd18_{tag})"]
    stop_s = start_s + (settle + count + 0.5) * bit_s
    data = read_wrdata(path, columns, stop_s)
    first, last = settle, settle + count
    figures = {"errors": 0}
    per_macro = {}
    for tag in tags:
        if currents:
            total = -(data[f"i(vvdd3_{tag})"] + data[f"i(vvdd18_{tag})"])
            window = (start_s + first * bit_s, start_s + last * bit_s)
            figures[f"idd_{tag}_ma"] = mean_current(data["scale"], total, *window) * 1e3
        link = link_of(data, tag, bit_s, start_s, last, threshold)
        latency = link.latency_forward()
        if latency is None:
            figures["errors"] += count
            continue
        figures["errors"] += link.errors(latency, first, last)
        edges = link.delays(latency, first, last)
        if edges is not None:
            per_macro[tag] = edges
            rise, fall = edges
            figures[f"tplh_{tag}_ps"] = float(np.mean(rise)) * 1e12
            figures[f"tphl_{tag}_ps"] = float(np.mean(fall)) * 1e12
    if len(per_macro) == len(tags):
        figures.update(timing(per_macro, bit_s))
    if currents:
        figures["idd_max_ma"] = max(figures[f"idd_{tag}_ma"] for tag in tags)
    return figures


def part_tags(bench):
    """Macro tags of this run's part of the cmsweep or amplitude bench, slot by slot."""
    value = os.environ.get("SIGNOFF_PART")
    if value is None:
        raise MeasureError("SIGNOFF_PART is not set")
    try:
        return prbs.part_tags(bench, int(value))
    except ValueError as error:
        raise MeasureError(f"part {value!r}: {error}") from None


def slots_named(figures, tags):
    """Figures of the macro in slot k renamed for the tag of that macro."""
    named = {}
    for name, value in figures.items():
        for number, tag in enumerate(tags, start=1):
            name = name.replace(f"_{prbs.slot(number)}_", f"_{tag}_")
        named[name] = value
    return named


def amplitude(path, groups, bit_s, start_s, settle, count, threshold):
    """Errors and largest delay over every macro, and each amplitude's spread over its common modes."""
    tags = [tag for macros in groups.values() for tag in macros]
    figures = receive(path, tags, bit_s, start_s, settle, count, threshold, currents=False)
    figures.pop("spread_ps", None)
    spreads = {}
    for name, macros in groups.items():
        rises = [figures.get(f"tplh_{tag}_ps") for tag in macros]
        falls = [figures.get(f"tphl_{tag}_ps") for tag in macros]
        if None in rises or None in falls:
            continue
        spreads[f"spread_{name}_ps"] = max(max(rises) - min(rises), max(falls) - min(falls))
    figures.update(spreads)
    if len(spreads) == len(groups):
        figures["spread_max_ps"] = max(spreads.values())
    return figures


def offset(up_path, down_path, tags, threshold):
    """Input offset: the differential input at out's mid-level crossing, mean of both sweep directions."""
    columns = []
    for tag in tags:
        columns += [f"v(inp_{tag})", f"v(inn_{tag})", f"v(out_{tag})"]
    sweeps = [read_wrdata(up_path, columns, time_axis=False),
              read_wrdata(down_path, columns, time_axis=False)]
    figures = {}
    for tag in tags:
        found = []
        for data, direction in zip(sweeps, (1, -1)):
            differential = data[f"v(inp_{tag})"] - data[f"v(inn_{tag})"]
            out = data[f"v(out_{tag})"]
            order = np.arange(len(out)) if direction > 0 else np.arange(len(out))[::-1]
            if np.any(np.diff(differential[order]) <= 0):
                raise MeasureError(f"{tag}: the sweep does not run {'up' if direction > 0 else 'down'}")
            times, ways = crossings(np.arange(len(out), dtype=float), out, threshold)
            hits = [x for x, way in zip(times, ways) if way == direction]
            if not hits:
                raise MeasureError(f"{tag}: out never crosses mid-level in the sweep")
            found.append(float(np.interp(hits[0], np.arange(len(out)), differential)))
        figures[f"offset_{tag}_mv"] = (found[0] + found[1]) / 2 * 1e3
        figures[f"hysteresis_{tag}_mv"] = (found[0] - found[1]) * 1e3
    return figures


def settle_time(t, v, release_s, fraction=0.05, tail_s=10e-9, reference=None):
    """Time from release_s until v stays within fraction of its step of its final value, or
    within fraction of its final value measured from reference, when that is given.

    The final value is the mean over the last tail_s; the step runs from the value at release_s."""
    tail = t >= t[-1] - tail_s
    final = float(np.mean(v[tail]))
    step = final - float(sample(t, v, release_s))
    if abs(step) < 1e-3:
        raise MeasureError(f"no step after release ({step * 1e3:.2f} mV)")
    band = fraction * abs(step if reference is None else final - reference)
    outside = np.nonzero((t > release_s) & (np.abs(v - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("still outside the band at the end of the run")
    # band edge crossed between the last sample outside and the next
    edge = final + np.sign(v[last] - final) * band
    crossing = t[last] + (edge - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last])
    return float(crossing - release_s)


def wake(path, bit_s, start_s, count, threshold, run=127, lines=()):
    """Wake time from pd's fall, power-down current, the iref pin in power-down, and each bias
    line's settling time. Out must stay low while pd is high and the data toggle."""
    columns = ["v(inp)", "v(inn)", "v(out)", "v(pd)", "v(iref)", "i(vvdd3)", "i(vvdd18)"]
    columns += [f"v({line})" for line in lines]
    data = read_wrdata(path, columns, start_s + (count + 0.5) * bit_s)
    t = data["scale"]
    falls = [x for x, way in zip(*crossings(t, data["v(pd)"], threshold)) if way < 0]
    if not falls:
        raise MeasureError("pd never falls")
    release = falls[0]
    asleep = data["v(pd)"] > threshold
    if not np.any(asleep):
        raise MeasureError("pd is never high")
    if np.any(data["v(out)"][asleep] > threshold):
        first = t[asleep][int(np.argmax(data["v(out)"][asleep] > threshold))]
        raise MeasureError(f"out is high at {first * 1e9:.3f} ns while pd is high")
    link = link_of(data, "", bit_s, start_s, count, threshold)
    asleep_bits = link.bits[:int((release - start_s) // bit_s)]
    if np.count_nonzero(np.diff(asleep_bits)) == 0:
        raise MeasureError("the data do not toggle while pd is high")
    latency = link.latency_backward()
    if latency is None:
        raise MeasureError("out has no edge that follows the input")
    right = link.received(latency, 0, count)
    paired, _ = link.pair(latency)
    first_awake = int(math.ceil((release - start_s) / bit_s))
    awake = None
    for k in range(first_awake, count - run + 1):
        if k in paired and paired[k][0] > 0 and np.all(right[k:k + run]):
            awake = k
            break
    if awake is None:
        raise MeasureError(f"no {run} bits in a row received after an output edge")
    down = (0.2 * release, 0.9 * release)
    supply = -(data["i(vvdd3)"] + data["i(vvdd18)"])
    iref_inside = (t > down[0]) & (t < down[1])
    figures = {
        "wake_ns": (start_s + awake * bit_s + link.in_offset - release) * 1e9,
        "pd_current_ua": mean_current(t, supply, *down) * 1e6,
        "iref_pd_v": float(np.mean(data["v(iref)"][iref_inside])),
    }
    for line in lines:
        try:
            settle = settle_time(t, data[f"v({line})"], release)
        except MeasureError as error:
            raise MeasureError(f"{line}: {error}") from None
        figures[f"wake_{line.split('.')[-1]}_ns"] = settle * 1e9
    return figures


def cmstep(path, bit_s, start_s, count, threshold, ramps, guard_s=10e-9, tolerance_s=100e-12):
    """Errors in the bits that start guard_s or more after a ramp, and the delay's settling time:
    from a ramp's end to the end of the last bit whose edge is more than tolerance_s off the
    final delay of its own direction (that of the plateau's last edge of it)."""
    data = read_wrdata(path, ["v(inp)", "v(inn)", "v(out)"], start_s + count * bit_s)
    link = link_of(data, "", bit_s, start_s, count, threshold)
    first_ramp = int((ramps[0][0] - start_s) // bit_s)
    latency = link.latency_forward(0, first_ramp)
    if latency is None:
        raise MeasureError("out does not follow the input before the first ramp")
    paired, _ = link.pair(latency)
    ends = [stop for _, stop in ramps]
    starts = [start for start, _ in ramps[1:]] + [start_s + count * bit_s]
    errors = 0
    settle = 0.0
    for end, following in zip(ends, starts):
        first = int(math.ceil((end + guard_s - start_s) / bit_s - 1e-9))
        last = int((following - start_s) // bit_s)
        if last <= first:
            raise MeasureError("a plateau is shorter than the guard time")
        errors += link.errors(latency, first, last)
        plateau = [k for k in link.in_bits if end <= start_s + k * bit_s < following]
        # rising and falling edges settle to their own delays, which differ by the pulse-width
        # distortion, so each edge is held against the final delay of its direction: that of
        # the plateau's last edge of it (a plateau holds only five to seven edges)
        targets = {}
        for direction in (1, -1):
            edges = [k for k in plateau if k in paired and paired[k][1] == direction]
            if edges:
                targets[direction] = paired[edges[-1]][0]
        if len(targets) < 2:
            settle = max(settle, following - end)
            continue
        late = [k for k in plateau if k not in paired or abs(paired[k][0] - targets[paired[k][1]]) > tolerance_s]
        if late:
            settle = max(settle, start_s + (late[-1] + 1) * bit_s - end)
    return {"errors": errors, "settle_ns": settle * 1e9}


# detector alone: 0.05 -> 2.35 V in 5 ns, then back (benches/detect.sp)
DETECT_RAMPS = [(10e-9, 15e-9, 0.05, 2.35), (50e-9, 55e-9, 2.35, 0.05)]
DETECT_STOP_S = 90e-9


def detect(path, ramps, stop_s, fraction=0.1, final_s=2e-9, quiet_s=10e-9, common_tolerance=0.02):
    """Settling of both compensating currents after each common-mode ramp.

    A current has settled once it stays within fraction of the full current of its final value,
    the mean of the plateau's last final_s. The full current is the larger of the N-side current
    at the top of the range and the P-side current at the bottom."""
    data = read_wrdata(path, ["v(inp)", "v(inn)", "i(vicn)", "i(vicp)", "i(vvdd3)"], stop_s)
    t = data["scale"]
    common = (data["v(inp)"] + data["v(inn)"]) / 2
    for start, stop, low, high in ramps:
        for when, level in ((start, low), (stop, high)):
            if abs(sample(t, common, when) - level) > common_tolerance:
                raise MeasureError(f"common mode at {when * 1e9:.1f} ns is not {level} V")
    currents = {"compn": -data["i(vicn)"], "compp": data["i(vicp)"]}
    supply = -data["i(vvdd3)"]

    ends = [stop for _, stop, _, _ in ramps]
    plateaus = list(zip(ends, [start for start, _, _, _ in ramps[1:]] + [stop_s]))
    top = max(range(len(ramps)), key=lambda k: ramps[k][3])
    bottom = min(range(len(ramps)), key=lambda k: ramps[k][3])

    finals = {}
    for k, (_, stop) in enumerate(plateaus):
        for name, current in currents.items():
            finals[k, name] = mean_current(t, current, stop - final_s, stop)
    full = max(abs(finals[top, "compn"]), abs(finals[bottom, "compp"]))
    if full < 1e-6:
        raise MeasureError(f"full compensating current is {full * 1e6:.3g} uA")

    band = fraction * full
    settle = 0.0
    for k, (end, stop) in enumerate(plateaus):
        inside = (t >= end) & (t <= stop)
        times = t[inside]
        for name, current in currents.items():
            error = np.abs(current[inside] - finals[k, name])
            out = np.nonzero(error > band)[0]
            if len(out) == 0:
                continue
            i = out[-1]
            if i + 1 >= len(times):
                raise MeasureError(f"{name} never settles after the ramp ending at {end * 1e9:.1f} ns")
            when = times[i] + (error[i] - band) / (error[i] - error[i + 1]) * (times[i + 1] - times[i])
            if when > stop - quiet_s:
                raise MeasureError(f"{name} never settles after the ramp ending at {end * 1e9:.1f} ns")
            settle = max(settle, when - end)

    own = [mean_current(t, supply - currents["compp"], stop - final_s, stop) for _, stop in plateaus]
    return {
        "settle_ns": settle * 1e9,
        "full_ua": full * 1e6,
        "compn_top_ua": finals[top, "compn"] * 1e6,
        "compp_top_ua": finals[top, "compp"] * 1e6,
        "compn_bottom_ua": finals[bottom, "compn"] * 1e6,
        "compp_bottom_ua": finals[bottom, "compp"] * 1e6,
        "idd_top_ua": own[top] * 1e6,
        "idd_bottom_ua": own[bottom] * 1e6,
    }


def steady_supply(data, column, tolerance=1e-3):
    """The level of a supply saved beside the signals, which must hold still through the run."""
    v = data[column]
    level = float(np.mean(v))
    if level <= 0 or np.ptp(v) > tolerance * level:
        raise MeasureError(f"{column} is not a steady supply ({np.min(v):.4g} to {np.max(v):.4g} V)")
    return level


def gain(path, bit_s, start_s, settle, count):
    """Gain stage alone (benches/gain.sp): delay from the crossing of s1p and s1n to s2 crossing
    vdd3/2, edges paired by bit index. s1 must carry the PRBS7 bits, and every output edge of the
    measured bits must be there, once, the right way, with every bit received."""
    data = read_wrdata(path, ["v(s1p)", "v(s1n)", "v(s2)", "v(vdd3)"], start_s + (settle + count + 0.5) * bit_s)
    threshold = steady_supply(data, "v(vdd3)") / 2
    first, last = settle, settle + count
    link = Link(data["scale"], data["v(s1p)"] - data["v(s1n)"], data["v(s2)"], threshold, bit_s, start_s, last)
    if list(link.bits) != prbs.prbs_bits(settle)[:last]:
        raise MeasureError("s1p - s1n does not carry the PRBS7 bits")
    latency = link.latency_forward()
    if latency is None:
        raise MeasureError("s2 has no edge that follows s1")
    paired, unpaired = link.pair(latency)
    missing = [int(k) for k in link.in_bits if first <= k < last and k not in paired]
    extra = [int(k) for k in unpaired if first <= k < last]
    if missing or extra:
        raise MeasureError(f"s2 edges missing at bits {missing[:5]}, extra or the wrong way at bits {extra[:5]}")
    right = link.received(latency, first, last)
    if not np.all(right):
        raise MeasureError(f"s2 wrong at bit {first + int(np.argmin(right))}")
    rise, fall = link.delays(latency, first, last)
    if len(rise) == 0 or len(fall) == 0 or min(np.min(rise), np.min(fall)) <= 0:
        raise MeasureError("an edge of s2 comes before its edge of s1, or one direction has none")
    return {
        "tpd_max_ns": max(float(np.max(rise)), float(np.max(fall))) * 1e9,
        "tplh_ps": float(np.mean(rise)) * 1e12,
        "tphl_ps": float(np.mean(fall)) * 1e12,
        "pwd_ps": abs(float(np.mean(rise)) - float(np.mean(fall))) * 1e12,
    }


# bias cell alone (benches/bias.sp): each line and the rail that its load capacitor returns to
BIAS_LINES = [("vbni", "vss"), ("vbpi", "vdd3"), ("vbnd", "vss"), ("vbpd", "vdd3"), ("vbng", "vss")]
BIAS_STOP_S = 650e-9


def bias(path, lines, threshold, stop_s, fraction=0.02, asleep_s=200e-9, tail_s=20e-9, steady_s=100e-9,
         least_step=0.2):
    """Wake of the bias cell: from pd's fall until each line stays within fraction of its final
    value, measured from its own rail (vss for an N line, vdd3 for a P line), the largest of the
    lines. pd must be high from the start for asleep_s or longer and fall once; each line's final
    value is its mean over the last tail_s, and over the last steady_s it must hold within a
    quarter of its band; each line must move at wake by least_step of its final value or more."""
    data = read_wrdata(path, ["v(pd)", "v(vdd3)"] + [f"v({line})" for line, _ in lines], stop_s)
    t = data["scale"]
    vdd3 = steady_supply(data, "v(vdd3)")
    times, directions = crossings(t, data["v(pd)"], threshold)
    if data["v(pd)"][0] <= threshold or len(times) != 1 or directions[0] > 0:
        raise MeasureError("pd is not high from the start and falling once")
    release = float(times[0])
    if release - t[0] < asleep_s:
        raise MeasureError(f"power-down lasts only {(release - t[0]) * 1e9:.1f} ns")
    tail = t >= t[-1] - tail_s
    steady = t >= t[-1] - steady_s
    figures = {}
    for line, rail in lines:
        v = data[f"v({line})"]
        reference = vdd3 if rail == "vdd3" else 0.0
        final = float(np.mean(v[tail]))
        band = fraction * abs(final - reference)
        if band < 1e-3:
            raise MeasureError(f"{line} sits at its rail ({final:.4g} V)")
        if np.ptp(v[steady]) > band / 4:
            raise MeasureError(f"{line} still moves {np.ptp(v[steady]) * 1e3:.2f} mV at the end of the run")
        if abs(final - float(sample(t, v, release))) < least_step * abs(final - reference):
            raise MeasureError(f"{line} hardly moves at wake")
        try:
            settle = settle_time(t, v, release, fraction, tail_s, reference=reference)
        except MeasureError as error:
            raise MeasureError(f"{line}: {error}") from None
        figures[f"wake_{line}_ns"] = settle * 1e9
        figures[f"{line}_v"] = final
    worst = max(lines, key=lambda pair: figures[f"wake_{pair[0]}_ns"])[0]
    print(f"bias: slowest line {worst}", file=sys.stderr)
    figures["wake_ns"] = figures[f"wake_{worst}_ns"]
    return figures


def held_level(t, v, hold_s):
    """Largest level that v stays at or above for hold_s or longer, exact for piecewise-linear v."""
    if t[-1] - t[0] < hold_s:
        raise MeasureError("the waveform is shorter than the hold time")
    low, high = float(np.min(v)), float(np.max(v))
    for _ in range(40):
        level = (low + high) / 2
        if longest_above(t, v, level) >= hold_s:
            low = level
        else:
            high = level
    return low


def intervals_above(t, v, level):
    """(start, end) of each interval over which v >= level, linearly interpolated."""
    above = v >= level
    if not np.any(above):
        return []
    i = np.nonzero(above[1:] != above[:-1])[0]
    at = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    starts = at[above[i + 1]]
    ends = at[~above[i + 1]]
    if above[0]:
        starts = np.concatenate([[t[0]], starts])
    if above[-1]:
        ends = np.concatenate([ends, [t[-1]]])
    return list(zip(starts.tolist(), ends.tolist()))


def longest_interval_above(t, v, level):
    """(start, end) of the longest interval over which v >= level."""
    return max(intervals_above(t, v, level), key=lambda pair: pair[1] - pair[0])


def longest_above(t, v, level):
    """Longest interval over which v >= level."""
    return max((end - start for start, end in intervals_above(t, v, level)), default=0.0)


def held_events(t, v, hold_s, limit):
    """Each stretch of v held over limit for hold_s or longer: (level held, start, end).

    The start and end are those of the level's own hold_s window inside the stretch."""
    events = []
    for start, end in intervals_above(t, v, np.nextafter(limit, np.inf)):
        if end - start < hold_s:
            continue
        inside = (t >= start) & (t <= end)
        times = np.concatenate([[start], t[inside], [end]])
        values = np.interp(times, t, v)
        level = held_level(times, values, hold_s)
        window = longest_interval_above(times, values, level)
        events.append((level, window[0], window[1]))
    return events


def longest_true(t, flags):
    """Longest run of true samples, out to the neighbouring false samples, so that one true sample counts."""
    longest = 0.0
    index = np.nonzero(flags)[0]
    if len(index) == 0:
        return 0.0
    breaks = np.nonzero(np.diff(index) > 1)[0]
    for first, last in zip(np.concatenate([[index[0]], index[breaks + 1]]),
                           np.concatenate([index[breaks], [index[-1]]])):
        before, after = max(first - 1, 0), min(last + 1, len(t) - 1)
        longest = max(longest, float(t[after] - t[before]))
    return longest


def stress(path, groups, watches=(), hold_s=100e-12, limit=1.98, vdd3_low=None, vdd18=None):
    """core_vmax (held hold_s or longer) and core_vpeak over every pair of nodes within a group, and
    the longest time out is high while vdd3 is under vdd3_low with vdd18 up.

    A group holds the nodes of one macro's core devices; node 0 is ground. A watch is the
    macro's out, vdd3 and vdd18, and optionally its hold flag. Each pair held over the limit is
    printed to stderr with the window of each held stretch, and its peak with the peak's time."""
    columns = {f"v({node})" for group in groups for node in group if node != "0"}
    columns |= {f"v({node})" for watch in watches for node in watch}
    data = read_wrdata(path, sorted(columns))
    t = data["scale"]
    data["v(0)"] = np.zeros_like(t)
    held, peak, worst = 0.0, 0.0, ""
    for group in groups:
        names = [f"v({node})" for node in group]
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                across = np.abs(data[first] - data[second])
                level = held_level(t, across, hold_s)
                top = int(np.argmax(across))
                peak = max(peak, float(across[top]))
                pair = f"{first} to {second}"
                if level > limit:
                    for event_level, start, end in held_events(t, across, hold_s, limit):
                        print(f"stress: {pair} held {event_level:.4f} V from {start * 1e9:.3f} "
                              f"to {end * 1e9:.3f} ns", file=sys.stderr)
                    print(f"stress: {pair} peak {across[top]:.4f} V at {t[top] * 1e9:.3f} ns", file=sys.stderr)
                if level > held:
                    held = level
                    window = longest_interval_above(t, across, level)
                    worst = f"{pair}, held from {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns"
    print(f"core_vmax across {worst}", file=sys.stderr)
    figures = {"core_vmax": held, "core_vpeak": peak}
    if watches:
        if vdd3_low is None or vdd18 is None:
            raise MeasureError("the out-low check needs the vdd3 level and vdd18")
        longest = 0.0
        for watch in watches:
            out, supply3, supply18 = (data[f"v({node})"] for node in watch[:3])
            flags = (supply3 < vdd3_low) & (supply18 > 0.9 * vdd18) & (out > supply18 / 2)
            longest = max(longest, longest_true(t, flags))
            if len(watch) > 3:
                flag = data[f"v({watch[3]})"]
                times, directions = crossings(t, flag - supply18 / 2, 0.0)
                for when, direction in zip(times, directions):
                    if sample(t, supply18, when) < 0.9 * vdd18:
                        continue
                    print(f"stress: {watch[3]} {'rises' if direction > 0 else 'falls'} at {when * 1e9:.3f} ns, "
                          f"vdd3 {sample(t, supply3, when):.3f} V", file=sys.stderr)
        figures["out_high_vdd3_low_ns"] = longest * 1e9
    return figures


def jitter(tran_path, noise_path, start_s):
    """Random jitter: rms noise of s1p - s1n at the balance point over the slope of its crossing."""
    noise = read_wrdata(noise_path, ["onoise_total"], time_axis=False, rows=1)["onoise_total"][0]
    if not noise > 0:
        raise MeasureError(f"integrated noise is {noise}, not a positive number")
    data = read_wrdata(tran_path, ["v(xrx.s1p)", "v(xrx.s1n)"])
    t = data["scale"]
    differential = data["v(xrx.s1p)"] - data["v(xrx.s1n)"]
    times, _ = crossings(t, differential, 0.0)
    times = times[times > start_s]
    if len(times) == 0:
        raise MeasureError("s1p - s1n does not cross zero after the edge")
    i = int(np.searchsorted(t, times[0])) - 1
    slope = (differential[i + 1] - differential[i]) / (t[i + 1] - t[i])
    return {"s1_noise_uv": noise * 1e6, "s1_slope_v_per_ns": abs(slope) * 1e-9,
            "rj_ps": noise / abs(slope) * 1e12}


def booster(path, tags, threshold, lines=(("vbpi", "zpi"), ("vbpd", "zpd")),
            pulses=(("vbpi", 60e-9, 62.1e-9), ("vbpd", 100e-9, 102.1e-9)), stop_s=140e-9,
            fraction=0.01, tail_s=2e-9, trip_v=0.2):
    """Settling of each P bias line of each bias cell after its wake step (pd falling) and after a
    current pulse into the settled line (benches/booster.sp).

    Each line's final value is its mean over the last tail_s before the first pulse, and its band
    is fraction of its wake step around it. For each step the line settles when it stays in the
    band (from pd's fall, or from the pulse's end); the overshoot is its largest excursion past
    the final value, away from where the step started, in percent of the step; crossings counts
    its passes through the band from one side to the other. A pulse must turn the line's booster
    on (its sense node falls by trip_v or more) and the line must come back to its final value."""
    columns = ["v(pd)"]
    for tag in tags:
        for line, sense in lines:
            columns += [f"v({line}_{tag})", f"v(xbias_{tag}.{sense})"]
    data = read_wrdata(path, columns, stop_s)
    t = data["scale"]
    falls = [x for x, way in zip(*crossings(t, data["v(pd)"], threshold)) if way < 0]
    if not falls:
        raise MeasureError("pd never falls")
    starts = sorted(start for _, start, _ in pulses)
    if falls[0] >= starts[0]:
        raise MeasureError(f"pd falls at {falls[0] * 1e9:.2f} ns, after the first pulse")
    figures, worst = {}, {}
    for tag in tags:
        for line, sense in lines:
            v = data[f"v({line}_{tag})"]
            z = data[f"v(xbias_{tag}.{sense})"]
            rest = (t >= starts[0] - tail_s) & (t <= starts[0])
            final = float(np.mean(v[rest]))
            wake_step = float(sample(t, v, falls[0])) - final
            if abs(wake_step) < 0.1:
                raise MeasureError(f"{line}_{tag}: wake step of {wake_step * 1e3:.1f} mV")
            band = fraction * abs(wake_step)
            events = [("wake", falls[0], starts[0])]
            for pulsed, start, end in pulses:
                if pulsed == line:
                    following = [s for s in starts if s > start] + [stop_s]
                    events.append(("pulse", end, following[0]))
                    inside = (t >= start) & (t <= following[0])
                    dip = float(np.mean(z[rest])) - float(np.min(z[inside]))
                    if dip < trip_v:
                        raise MeasureError(f"{line}_{tag}: the pulse did not trip the booster "
                                           f"({sense} fell {dip:.3f} V)")
                    figures[f"pulse_{line}_{tag}_trip_v"] = dip
            for event, begin, end in events:
                key = f"{event}_{line}_{tag}"
                inside = (t >= begin) & (t <= end)
                times, error = t[inside], v[inside] - final
                step = float(sample(t, v, begin)) - final
                if abs(step) < 5 * band:
                    raise MeasureError(f"{key}: a step of {step * 1e3:.1f} mV")
                if np.ptp(error[times >= end - tail_s]) > band:
                    raise MeasureError(f"{key}: not settled at {end * 1e9:.1f} ns")
                side = np.where(error > band, 1, np.where(error < -band, -1, 0))
                outside = np.nonzero(side)[0]
                settle = 0.0
                if len(outside):
                    last = outside[-1]
                    if last == len(times) - 1:
                        raise MeasureError(f"{key}: outside the band at {end * 1e9:.1f} ns")
                    # band edge crossed between the last sample outside and the next
                    fraction_in = (side[last] * band - error[last]) / (error[last + 1] - error[last])
                    settle = times[last] + fraction_in * (times[last + 1] - times[last]) - begin
                past = max(0.0, float(np.max(-error * np.sign(step))))
                found = {"settle_max_ns": settle * 1e9, "overshoot_max_pct": past / abs(step) * 100,
                         "crossings_max": int(np.count_nonzero(np.diff(side[outside])))}
                for name, value in found.items():
                    figures[f"{key}_{name.replace('_max', '')}"] = value
                    if value >= worst.get(name, (-1.0, ""))[0]:
                        worst[name] = (value, key)
    for name, (value, key) in worst.items():
        print(f"booster: {name} {value:.6g} in {key}", file=sys.stderr)
        figures[name] = value
    return figures


NOISE_EDGE_S = 1e-9
WAKE_LINES = ["xrx.vbni", "xrx.vbpi", "xrx.vbnd", "xrx.vbpd", "xrx.vbng"]

# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["prbs", "prbs500", "edges", "cmsweep", "amplitude", "offset", "wake",
                                          "cmstep", "stress", "noise", "detect", "booster", "gain", "bias"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--nodes", default="", help="stress: node names, comma-separated, groups split by ;")
    parser.add_argument("--watch", default="",
                        help="stress: out,vdd3,vdd18[,hold] of each macro, groups split by ;")
    parser.add_argument("--vdd3-low", type=float, default=None,
                        help="stress: vdd3 under which out must stay low while vdd18 is up")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    tags = list(prbs.COMMON_MODES)
    try:
        threshold = threshold_18()
        if args.bench in ("prbs", "prbs500"):
            bit_s = 1 / (300e6 if args.bench == "prbs" else 500e6)
            figures = receive(folder / f"{args.bench}.txt", tags, bit_s, prbs.PRBS_START_S,
                              prbs.PRBS_SETTLE_BITS, 127, threshold)
        elif args.bench == "edges":
            figures = receive(folder / "edges.txt", tags, 1 / 300e6, prbs.PRBS_START_S, 4,
                              len(prbs.EDGES_PATTERN), threshold, currents=False)
            figures.pop("errors")
        elif args.bench == "cmsweep":
            tags = part_tags("cmsweep")
            slots = [prbs.slot(number) for number in range(1, len(tags) + 1)]
            figures = slots_named(receive(folder / "cmsweep.txt", slots, 1 / 300e6, prbs.PRBS_START_S,
                                          prbs.CMSWEEP_SETTLE_BITS, prbs.CMSWEEP_BITS, threshold,
                                          currents=False), tags)
        elif args.bench == "amplitude":
            tags = part_tags("amplitude")
            name = next(name for name, macros in prbs.amplitude_groups().items() if tags[0] in macros)
            slots = {prbs.slot(number): None for number in range(1, len(tags) + 1)}
            figures = slots_named(amplitude(folder / "amplitude.txt", {name: slots}, 1 / 300e6, prbs.PRBS_START_S,
                                            prbs.PRBS_SETTLE_BITS, 127, threshold), tags)
        elif args.bench == "offset":
            figures = offset(folder / "offset_up.txt", folder / "offset_down.txt", tags, threshold)
        elif args.bench == "wake":
            count = prbs.WAKE_PD_BITS + int(round(prbs.WAKE_TOGGLE_S * 300e6)) + 127 + 2
            figures = wake(folder / "wake.txt", 1 / 300e6, prbs.WAKE_START_S, count, threshold,
                           lines=WAKE_LINES)
        elif args.bench == "cmstep":
            ramps = [(start, stop) for start, stop, _, _ in prbs.CMSTEP_RAMPS]
            figures = cmstep(folder / "cmstep.txt", 1 / 300e6, 0.0,
                             int(prbs.CMSTEP_STOP_S * 300e6), threshold, ramps)
        elif args.bench == "noise":
            figures = jitter(folder / "noise_tran.txt", folder / "noise_total.txt", NOISE_EDGE_S)
        elif args.bench == "detect":
            figures = detect(folder / "detect.txt", DETECT_RAMPS, DETECT_STOP_S)
        elif args.bench == "booster":
            figures = booster(folder / "booster.txt", ["cm005", "cm235"], threshold)
        elif args.bench == "gain":
            figures = gain(folder / "gain.txt", 1 / 300e6, prbs.PRBS_START_S, prbs.PRBS_SETTLE_BITS, 127)
        elif args.bench == "bias":
            figures = bias(folder / "bias.txt", BIAS_LINES, threshold, BIAS_STOP_S)
        else:
            groups = [[node for node in group.split(",") if node] for group in args.nodes.split(";")]
            if not groups or any(len(group) < 2 for group in groups):
                raise MeasureError("stress needs groups of two or more nodes")
            watches = [[node for node in watch.split(",") if node] for watch in args.watch.split(";") if watch]
            if any(len(watch) not in (3, 4) for watch in watches):
                raise MeasureError("a watch is out,vdd3,vdd18 with an optional hold flag")
            figures = stress(folder / "stress.txt", groups, watches, vdd3_low=args.vdd3_low,
                             vdd18=threshold * 2)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
