"""Behavioural model of the indrx130 receiver at one corner.

The delay of an edge is the sum of three block delays, each measured on its own fixture at the same
corner: the front end (input stage with the detector, pins to the s1p - s1n crossing), the gain
stage (that crossing to s2 at vdd3/2) and the shifter (s2 at vdd3/2 to out at vdd18/2). The first
two depend on the common mode, on the input amplitude and on how many bits the input sat still
before the edge; the shifter depends on how fast s2 moves. Offset and random jitter are small-signal
estimates. From these the model predicts the output edges of any bit pattern, the eye of a long
PRBS, and an error rate for a sampler at the eye's centre.
"""

import bisect
import json
import math
from dataclasses import dataclass, field

import numpy as np

RISE, FALL = 1, -1
DIRECTIONS = (RISE, FALL)

# threshold mismatch of one g5v0d10v5 device, sigma = A / sqrt(W L), from the kit
A_VT_N = 8.2e-3 * 1e-6   # V m
A_VT_P = 12e-3 * 1e-6    # V m (the kit marks it an estimate)

# the front end's memory is held at its three-bit value for longer runs
LONGEST_RUN = 3


def interpolate(x, points, values):
    """Piecewise-linear interpolation, held flat past both ends."""
    return float(np.interp(x, points, values))


def run_lengths(bits):
    """For each bit k that changes, the number of bits since the previous change (1 for 0101...)."""
    runs = {}
    last = 0
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            runs[k] = k - last
            last = k
    return runs


def log10_q(x):
    """log10 of the Gaussian tail Q(x) = P(N(0,1) > x), also where Q underflows a float."""
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    # asymptotic series: Q(x) = phi(x) / x * (1 - 1/x^2 + 3/x^4)
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x ** 2 + 3 / x ** 4)) / math.log(10)


def q_inverse(probability):
    """x with Q(x) = probability, by bisection on log10_q."""
    target = math.log10(probability)
    low, high = 0.0, 60.0
    for _ in range(200):
        middle = (low + high) / 2
        if log10_q(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass
class Device:
    """One half of a matched pair: its transconductance and its total gate area."""
    gm: float
    area: float          # W L of all its fingers, m^2
    kind: str            # "n" or "p"

    def sigma_vt(self):
        return (A_VT_N if self.kind == "n" else A_VT_P) / math.sqrt(self.area)


@dataclass
class Offset:
    """Small-signal gains at one common mode, for the input-referred offset.

    Each term is a current error at the first stage's outputs, gm times the threshold difference of
    the two matched devices, referred to the input by the stage's transconductance gm_n + gm_p. The
    gain stage's own offset is referred back through the first stage's gain a1.
    """
    n_pair: Device
    p_pair: Device
    loads: Device
    cross: Device
    mirror: Device       # the NMOS mirrors of the P pair; two of them, one a side
    keepers: Device
    gain_pair: Device
    gain_loads: Device       # the PMOS diode loads of the gain stage
    gain_mirror_p: Device    # their copies onto s2 and into the NMOS mirror
    gain_mirror_n: Device    # the NMOS mirror's devices
    a1: float

    def input_sigma(self):
        pair_difference = math.sqrt(2)
        currents = [
            self.n_pair.gm * pair_difference * self.n_pair.sigma_vt(),
            self.p_pair.gm * pair_difference * self.p_pair.sigma_vt(),
            self.loads.gm * pair_difference * self.loads.sigma_vt(),
            self.cross.gm * pair_difference * self.cross.sigma_vt(),
            # one mirror a side, each with its own diode and output
            self.mirror.gm * pair_difference * self.mirror.sigma_vt() * math.sqrt(2),
            self.keepers.gm * pair_difference * self.keepers.sigma_vt(),
        ]
        return math.hypot(*currents) / (self.n_pair.gm + self.p_pair.gm)

    def gain_sigma(self):
        """The gain stage's offset at its own input: its pair, then the current errors at s2 of the
        two PMOS copies (each against its diode load) and of the NMOS mirror, over k gm of the pair."""
        k = self.gain_mirror_p.gm / self.gain_loads.gm
        copy = self.gain_mirror_p.gm * math.hypot(self.gain_mirror_p.sigma_vt(), self.gain_loads.sigma_vt())
        mirror = self.gain_mirror_n.gm * math.sqrt(2) * self.gain_mirror_n.sigma_vt()
        currents = math.hypot(copy, copy, mirror)
        return math.hypot(math.sqrt(2) * self.gain_pair.sigma_vt(), currents / (k * self.gain_pair.gm))

    def sigma(self):
        return math.hypot(self.input_sigma(), self.gain_sigma() / self.a1)


@dataclass
class Front:
    """Front-end and gain-stage delays of one fixture, by edge direction and run length."""
    input_s: dict          # {(direction, run): seconds}
    gain_s: dict
    s2_ramp_s: dict        # {direction: vdd3 over the slope of s2 at vdd3/2}
    noise_v: float = None  # rms of s1p - s1n, integrated, at the balance point
    slope_v_per_s: float = None  # mean |d(s1p - s1n)/dt| at its crossings
    a1: float = None

    def delay(self, table, direction, run):
        run = min(max(run, 1), LONGEST_RUN)
        known = sorted(r for d, r in table if d == direction)
        if not known:
            raise ValueError(f"no {'rising' if direction == RISE else 'falling'} edge characterised")
        # nearest characterised run at or under this one, else the shortest
        index = bisect.bisect_right(known, run) - 1
        return table[(direction, known[max(index, 0)])]

    def mean(self, table, direction):
        return float(np.mean([v for (d, _), v in table.items() if d == direction]))


@dataclass
class Model:
    corner: str
    vdd: float
    vdd18: float
    fronts: dict                 # {common mode: Front}, +-100 mV
    amplitudes: dict             # {amplitude: Front} at amplitude_cm
    amplitude_cm: float
    shift_ramps_s: list          # ramp times of the shifter fixture
    shift_s: dict                # {direction: [delay at each ramp]}
    offsets: dict = field(default_factory=dict)   # {common mode: Offset}

    # delay

    def common_modes(self):
        return sorted(self.fronts)

    def front_delay(self, direction, common_mode, run):
        """Front end plus gain stage, interpolated in common mode."""
        modes = self.common_modes()
        values = [self.fronts[cm].delay(self.fronts[cm].input_s, direction, run)
                  + self.fronts[cm].delay(self.fronts[cm].gain_s, direction, run) for cm in modes]
        return interpolate(common_mode, modes, values)

    def amplitude_shift(self, direction, amplitude):
        """Front-end delay change from +-100 mV to this amplitude, taken at amplitude_cm."""
        levels = sorted(self.amplitudes)
        means = [self.amplitudes[a].mean(self.amplitudes[a].input_s, direction)
                 + self.amplitudes[a].mean(self.amplitudes[a].gain_s, direction) for a in levels]
        reference = interpolate(0.1, levels, means)
        return interpolate(amplitude, levels, means) - reference

    def s2_ramp(self, direction, common_mode):
        modes = self.common_modes()
        return interpolate(common_mode, modes, [self.fronts[cm].s2_ramp_s[direction] for cm in modes])

    def shift_delay(self, direction, ramp_s):
        return interpolate(ramp_s, self.shift_ramps_s, self.shift_s[direction])

    def delay(self, direction, common_mode, amplitude=0.1, run=LONGEST_RUN):
        """tpd of one edge: front end + gain stage + amplitude term + shifter at the s2 slope."""
        return (self.front_delay(direction, common_mode, run)
                + self.amplitude_shift(direction, amplitude)
                + self.shift_delay(direction, self.s2_ramp(direction, common_mode)))

    def edge_delays(self, bits, common_mode, amplitude=0.1, first_bit=1):
        """{bit index: (direction, delay)} for every edge of a pattern from first_bit on."""
        delays = {}
        known = {}
        for k, run in run_lengths(bits).items():
            if k < first_bit:
                continue
            direction = RISE if bits[k] else FALL
            key = (direction, min(run, LONGEST_RUN))
            if key not in known:
                known[key] = self.delay(direction, common_mode, amplitude, run)
            delays[k] = (direction, known[key])
        return delays

    def mean_delays(self, bits, common_mode, amplitude=0.1, first_bit=1):
        """Mean tPLH and tPHL over the edges of a pattern."""
        edges = self.edge_delays(bits, common_mode, amplitude, first_bit).values()
        rise = [d for direction, d in edges if direction == RISE]
        fall = [d for direction, d in edges if direction == FALL]
        return float(np.mean(rise)), float(np.mean(fall))

    def pwd(self, common_mode, amplitude=0.1, bits=None):
        """Pulse-width distortion: mean tPLH - mean tPHL (a long-run pattern when bits is None)."""
        if bits is None:
            return self.delay(RISE, common_mode, amplitude) - self.delay(FALL, common_mode, amplitude)
        rise, fall = self.mean_delays(bits, common_mode, amplitude)
        return rise - fall

    # offset and jitter

    def offset_sigma(self, common_mode):
        modes = sorted(self.offsets)
        return interpolate(common_mode, modes, [self.offsets[cm].sigma() for cm in modes])

    def jitter_rms(self, common_mode):
        """Random jitter, estimated from .noise: rms noise of s1p - s1n over its slope at the crossing."""
        modes = [cm for cm in self.common_modes() if self.fronts[cm].noise_v is not None]
        if not modes:
            raise ValueError("no noise characterised")
        return interpolate(common_mode, modes,
                           [self.fronts[cm].noise_v / self.fronts[cm].slope_v_per_s for cm in modes])

    # eye and error rate

    def eye(self, bits, common_mode, bit_s, amplitude=0.1, ber=1e-12):
        """Eye of a pattern: deterministic jitter (every edge's delay, both directions), its width, and
        the width left at an error rate from Gaussian random jitter (dual-Dirac)."""
        delays = [d for _, d in self.edge_delays(bits, common_mode, amplitude).values()]
        deterministic = max(delays) - min(delays)
        sigma = self.jitter_rms(common_mode)
        total = deterministic + 2 * q_inverse(ber) * sigma
        return {
            "deterministic_s": deterministic,
            "width_s": bit_s - deterministic,
            "rj_s": sigma,
            "total_jitter_s": total,
            "width_at_ber_s": bit_s - total,
        }

    def log10_error_rate(self, bits, common_mode, bit_s, amplitude=0.1):
        """Error rate of a sampler at the eye's centre, log10.

        Every edge is put at the worst end of the deterministic jitter on its side (dual-Dirac), so
        that an edge crosses the sampling instant with probability Q(half width / rj); a bit is
        wrong when the edge before it comes late or the edge after it comes early, each as often as
        the pattern has transitions. Offset and amplitude noise are left out: at +-100 mV the input
        noise is some 0.1 mV rms."""
        eye = self.eye(bits, common_mode, bit_s, amplitude)
        transitions = len(run_lengths(bits)) / (len(bits) - 1)
        half = eye["width_s"] / 2
        if half <= 0:
            return 0.0
        return math.log10(2 * transitions) + log10_q(half / eye["rj_s"])

    def output_edges(self, bits, common_mode, bit_s, start_s, edge_s, amplitude=0.1):
        """Out's vdd18/2 crossings: (time, direction) for each input edge from the mid-point of its ramp."""
        edges = []
        for k, (direction, delay) in sorted(self.edge_delays(bits, common_mode, amplitude).items()):
            edges.append((start_s + k * bit_s + edge_s / 2 + delay, direction))
        return edges

    # storage

    def to_json(self):
        def front(f):
            return {"input_s": [[d, r, v] for (d, r), v in f.input_s.items()],
                    "gain_s": [[d, r, v] for (d, r), v in f.gain_s.items()],
                    "s2_ramp_s": {str(d): v for d, v in f.s2_ramp_s.items()},
                    "noise_v": f.noise_v, "slope_v_per_s": f.slope_v_per_s, "a1": f.a1}
        return {
            "corner": self.corner, "vdd": self.vdd, "vdd18": self.vdd18,
            "fronts": {str(cm): front(f) for cm, f in self.fronts.items()},
            "amplitudes": {str(a): front(f) for a, f in self.amplitudes.items()},
            "amplitude_cm": self.amplitude_cm,
            "shift_ramps_s": self.shift_ramps_s,
            "shift_s": {str(d): v for d, v in self.shift_s.items()},
            "offsets": {str(cm): {name: (vars(value) if isinstance(value, Device) else value)
                                  for name, value in vars(o).items()} for cm, o in self.offsets.items()},
        }

    @classmethod
    def from_json(cls, data):
        def front(f):
            return Front({(d, r): v for d, r, v in f["input_s"]}, {(d, r): v for d, r, v in f["gain_s"]},
                         {int(d): v for d, v in f["s2_ramp_s"].items()}, f["noise_v"], f["slope_v_per_s"], f["a1"])

        def offset(o):
            return Offset(**{name: (Device(**value) if isinstance(value, dict) else value)
                             for name, value in o.items()})
        return cls(data["corner"], data["vdd"], data["vdd18"],
                   {float(cm): front(f) for cm, f in data["fronts"].items()},
                   {float(a): front(f) for a, f in data["amplitudes"].items()},
                   data["amplitude_cm"], data["shift_ramps_s"],
                   {int(d): v for d, v in data["shift_s"].items()},
                   {float(cm): offset(o) for cm, o in data.get("offsets", {}).items()})


def write_waveform(path, model, bits, common_mode, bit_s, start_s, amplitude=0.1, edge_s=150e-12, out_edge_s=100e-12):
    """The model's pins and out for a bit pattern, as a wrdata file (time v(inp) v(inn) v(out)).

    The legs carry +-amplitude/2 about the common mode with linear edges of edge_s; out ramps
    linearly over out_edge_s between 0 and vdd18, centred on the model's crossing of each edge."""
    level = 1.0 if bits[0] else -1.0
    data_t, data_v = [0.0], [level]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            begin = start_s + k * bit_s
            data_t += [begin, begin + edge_s]
            level = -level
            data_v += [-level, level]
    out_t, out_v = [0.0], [model.vdd18 if bits[0] else 0.0]
    for when, direction in model.output_edges(bits, common_mode, bit_s, start_s, edge_s, amplitude):
        new = model.vdd18 if direction == RISE else 0.0
        out_t += [when - out_edge_s / 2, when + out_edge_s / 2]
        out_v += [model.vdd18 - new, new]
    stop = start_s + (len(bits) + 1) * bit_s + max(d for _, d in model.edge_delays(bits, common_mode, amplitude).values())
    times = np.unique(np.concatenate([data_t, out_t, [stop]]))
    data = np.interp(times, data_t, data_v)
    out = np.interp(times, out_t, out_v)
    table = np.column_stack([times, common_mode + amplitude / 2 * data, common_mode - amplitude / 2 * data, out])
    with open(path, "w") as handle:
        handle.write(" time v(inp) v(inn) v(out)\n")
        np.savetxt(handle, table, fmt="%.9e")


def load(path):
    with open(path) as handle:
        return Model.from_json(json.load(handle)["model"])
