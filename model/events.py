import json
import math
from dataclasses import dataclass

import numpy as np

BAND_CODES = 64
GM_CODES = 16
RAIL_LOW_V = 0.0
RAIL_HIGH_V = 2.5


class ParameterError(ValueError):
    pass


# TUNING CURVE

def tuning_coefficients(parameters, code):
    """Quadratic frequency against vtune for one band, highest power first.

    A band without measured points takes the quadratic through its three table points. A band measured on
    the ring fed by the bias cell (tuning_points) takes a least-squares quadratic through four points or
    more, and through two or three it keeps the table's curvature and fits slope and level. Either way a
    pair of points 0.1 V apart on a quadratic gives its chord as the slope at its middle.
    """
    tunes = (parameters.vtune_low, parameters.vtune_mid, parameters.vtune_high)
    freqs = (parameters.band_low_hz[code], parameters.band_mid_hz[code], parameters.band_high_hz[code])
    curve = np.polyfit(np.asarray(tunes, dtype=float), np.asarray(freqs, dtype=float), 2)
    measured = [(vtune, hz) for band, vtune, hz in parameters.tuning_points if int(band) == code]
    if len(measured) >= 2:
        tunes, freqs = (np.asarray(values, dtype=float) for values in zip(*measured))
        if len(measured) >= 4:
            return np.polyfit(tunes, freqs, 2)
        curve[1:] = np.polyfit(tunes, freqs - curve[0] * tunes ** 2, 1)
    return curve


def pulse_width_s(parameters, ring_hz):
    """One d4 period: the measured width scaled from the ring rate at which it was measured."""
    return parameters.pulse_s * parameters.ref_hz * parameters.ratio / ring_hz


# PARAMETER FILE

def _number(source, key, positive=True):
    if key not in source:
        raise ParameterError(f"loop parameter {key} is missing")
    value = source[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"loop parameter {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"loop parameter {key} must be positive: {value!r}")
    return float(value)


def _numbers(source, key, count, positive=True):
    if key not in source:
        raise ParameterError(f"loop parameter {key} is missing")
    values = source[key]
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParameterError(f"loop parameter {key} must hold {count} numbers")
    return np.array([_number({key: value}, key, positive) for value in values])


def _tuning_points(source):
    points = source.get("tuning_points", [])
    if not isinstance(points, (list, tuple)):
        raise ParameterError("loop parameter tuning_points must be a list of (band, vtune, hz)")
    checked = []
    for point in points:
        if not isinstance(point, (list, tuple)) or len(point) != 3:
            raise ParameterError(f"loop parameter tuning_points holds {point!r}, not (band, vtune, hz)")
        band = _number({"tuning_points band": point[0]}, "tuning_points band", positive=False)
        if band != int(band) or not 0 <= band < BAND_CODES:
            raise ParameterError(f"loop parameter tuning_points names band {point[0]!r}")
        checked.append((int(band), _number({"tuning_points vtune": point[1]}, "tuning_points vtune"),
                        _number({"tuning_points hz": point[2]}, "tuning_points hz")))
    return tuple(checked)


@dataclass(frozen=True)
class LoopParameters:
    corner: str
    ref_hz: float
    ratio: int
    vtune_low: float
    vtune_mid: float
    vtune_high: float
    band_low_hz: np.ndarray
    band_mid_hz: np.ndarray
    band_high_hz: np.ndarray
    sampler_gain_v_per_rad: float
    gm_a_per_v: np.ndarray
    clamp_a: float
    pulse_s: float
    fcp_a: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    window_acq_t: tuple
    window_lock_t: tuple
    ssok_deg: float
    cal_threshold_v: float              # the sampler's comparator threshold with cal high
    sweep_current_a: float              # each of the FLL pump block's sweep sources
    pulse_delay_s: float = 0.0          # reference edge to the start of the pulse
    count_gain_v_per_rad: float = 0.0   # the hold's gain as the comparator latches it, 0 for the pulse's
    tuning_points: tuple = ()           # (band, vtune, hz) measured on the ring fed by the bias cell

    @classmethod
    def from_dict(cls, source):
        if not isinstance(source, dict):
            raise ParameterError("the loop parameters must be one JSON object")
        corner = source.get("corner")
        if not isinstance(corner, str) or not corner:
            raise ParameterError(f"loop parameter corner is missing or not a name: {corner!r}")
        ratio = _number(source, "ratio")
        if ratio != int(ratio):
            raise ParameterError(f"loop parameter ratio must be a whole number: {ratio!r}")
        windows = {}
        for key in ("window_acq_t", "window_lock_t"):
            low, high = _numbers(source, key, 2, positive=False)
            if not low < 0 < high:
                raise ParameterError(f"loop parameter {key} must straddle the null: {source[key]!r}")
            windows[key] = (low, high)
        parameters = cls(
            corner=corner,
            ref_hz=_number(source, "ref_hz"),
            ratio=int(ratio),
            vtune_low=_number(source, "vtune_low"),
            vtune_mid=_number(source, "vtune_mid"),
            vtune_high=_number(source, "vtune_high"),
            band_low_hz=_numbers(source, "band_low_hz", BAND_CODES),
            band_mid_hz=_numbers(source, "band_mid_hz", BAND_CODES),
            band_high_hz=_numbers(source, "band_high_hz", BAND_CODES),
            sampler_gain_v_per_rad=_number(source, "sampler_gain_v_per_rad"),
            gm_a_per_v=_numbers(source, "gm_a_per_v", GM_CODES),
            clamp_a=_number(source, "clamp_a"),
            pulse_s=_number(source, "pulse_s"),
            fcp_a=_number(source, "fcp_a"),
            r1_ohm=_number(source, "r1_ohm"),
            c1_f=_number(source, "c1_f"),
            c2_f=_number(source, "c2_f"),
            window_acq_t=windows["window_acq_t"],
            window_lock_t=windows["window_lock_t"],
            ssok_deg=_number(source, "ssok_deg"),
            cal_threshold_v=_number(source, "cal_threshold_v"),
            sweep_current_a=_number(source, "sweep_current_a"),
            pulse_delay_s=_number(source, "pulse_delay_s", positive=False),
            count_gain_v_per_rad=(_number(source, "count_gain_v_per_rad", positive=False)
                                  if "count_gain_v_per_rad" in source else 0.0),
            tuning_points=_tuning_points(source),
        )
        if not parameters.vtune_low < parameters.vtune_mid < parameters.vtune_high:
            raise ParameterError("loop parameters vtune_low, vtune_mid and vtune_high must rise in that order")
        if not np.all((parameters.band_low_hz < parameters.band_mid_hz)
                      & (parameters.band_mid_hz < parameters.band_high_hz)):
            raise ParameterError("every band must tune upward from vtune_low to vtune_high")
        if parameters.pulse_delay_s < 0 or parameters.pulse_delay_s + parameters.pulse_s >= 1.0 / parameters.ref_hz:
            raise ParameterError("loop parameters pulse_delay_s and pulse_s must end the pulse inside the reference period")
        return parameters

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                source = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        return cls.from_dict(source)

    def to_dict(self):
        result = {}
        for name in self.__dataclass_fields__:
            value = getattr(self, name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            elif name == "tuning_points":
                value = [list(point) for point in value]
            elif isinstance(value, tuple):
                value = list(value)
            result[name] = value
        return result


# LOOP

class Loop:
    """The loop at the reference rate. Ring phase is counted in ring periods, with the
    sampler's stable nulls on whole numbers and the divider's edges on multiples of the ratio."""

    def __init__(self, parameters, vtune=None, phase=0.0):
        p = parameters
        self.p = p
        self.t = 0.0
        self.vtune = p.vtune_mid if vtune is None else vtune
        self.vc1 = self.vtune
        self.phase = phase
        self.last_boundary = phase
        self.scale = 1.0                # ring frequency multiplier, for drift past a band
        self.c_total = p.c1_f + p.c2_f
        self.tau = p.r1_ohm * p.c1_f * p.c2_f / self.c_total

        # controls from the logic
        self.band = 32
        self.gm = 3
        self.vt_pre = True
        self.fcp_en = False
        self.pfd_en = False
        self.ss_en = False
        self.wide = False
        self.cal = False
        self.sweep_up = False
        self.sweep_dn = False
        self.sweep_clashes = 0          # controls with both sweep sources on, which the logic must never set

        # detectors
        self.pfd = 0                    # +1 up (ref first), -1 down (div first)
        self.far = False
        self.ssok = False
        self.pulse_current = 0.0
        self.pulse_start = -1.0
        self.pulse_end = -1.0
        self.curves = {}
        self.pumped = 0.0               # FLL charge delivered, magnitude
        self.swept = 0.0                # sweep charge delivered, signed
        self.sample_v = 0.0
        self.ref_position = 0.0         # ring periods from the nearest divider edge at the last ref edge

    # ring
    def frequency(self, vtune=None):
        # The varactor runs out beyond the usable range, so the curve holds its end values there.
        v = min(max(self.vtune if vtune is None else vtune, self.p.vtune_low), self.p.vtune_high)
        if self.band not in self.curves:
            self.curves[self.band] = tuple(float(c) for c in tuning_coefficients(self.p, self.band))
        a, b, c = self.curves[self.band]
        return self.scale * ((a * v + b) * v + c)

    def window(self):
        return self.p.window_lock_t if self.wide else self.p.window_acq_t

    def _position(self):
        # ring periods from the nearest divider edge, in [-ratio/2, ratio/2)
        ratio = self.p.ratio
        return (self.phase + ratio / 2) % ratio - ratio / 2

    def _pump_current(self):
        # Charge flows while the PFD holds up or down and the ring is outside the window
        # around a divider edge. A missing reference leaves down set across divider edges.
        if not self.pfd_en or self.pfd == 0:
            return 0.0
        low, high = self.window()
        x = self._position() + 1e-6
        if low <= x <= high:
            return 0.0
        return self.p.fcp_a if self.pfd > 0 else -self.p.fcp_a

    # filter
    def _filter(self, current, dt):
        """vtune, vc1 and the mean vtune after dt of constant current, solved exactly."""
        p = self.p
        if self.vt_pre:
            # vtune is held, and C1 follows through R1
            decay = math.exp(-dt / (p.r1_ohm * p.c1_f))
            vc1 = p.vtune_mid + (self.vc1 - p.vtune_mid) * decay
            return p.vtune_mid, vc1, p.vtune_mid

        # The charge on C1 and C2 grows with the current, and the voltage across R1
        # settles towards current * tau / C2 with tau = R1 C1 C2 / (C1 + C2).
        charge = p.c1_f * self.vc1 + p.c2_f * self.vtune
        across = self.vtune - self.vc1
        settled = current * self.tau / p.c2_f
        decay = math.exp(-dt / self.tau)
        across_end = settled + (across - settled) * decay
        vtune = (charge + current * dt + p.c1_f * across_end) / self.c_total
        if dt > 0:
            across_mean = settled + (across - settled) * self.tau * (1.0 - decay) / dt
            mean = (charge + current * dt / 2 + p.c1_f * across_mean) / self.c_total
        else:
            mean = vtune
        return vtune, vtune - across_end, mean

    def _sweep_current(self):
        # Both sources on at once is a logic fault, counted in set_controls. They would cancel.
        if self.sweep_up == self.sweep_dn:
            return 0.0
        return self.p.sweep_current_a if self.sweep_up else -self.p.sweep_current_a

    def _current(self):
        pump = self._pump_current()
        pulse = self.pulse_current if self.pulse_start <= self.t < self.pulse_end else 0.0
        delivered = pump if self.fcp_en else 0.0
        return pump, delivered, delivered + pulse + self._sweep_current()

    def _step(self, dt):
        pump, delivered, current = self._current()
        if pump != 0.0:
            self.far = True
        vtune, vc1, mean = self._filter(current, dt)
        self.phase += self.frequency(mean) * dt
        self.vtune = min(max(vtune, RAIL_LOW_V), RAIL_HIGH_V)
        self.vc1 = min(max(vc1, RAIL_LOW_V), RAIL_HIGH_V)
        self.pumped += abs(delivered) * dt
        if not self.vt_pre:
            self.swept += self._sweep_current() * dt
        self.t += dt

    def time_to_phase(self, target):
        """Time from now until the ring phase reaches target, holding the present currents."""
        current = self._current()[2]
        needed = target - self.phase
        if needed <= 0:
            return 0.0
        dt = needed / self.frequency()
        for _ in range(3):
            mean = self._filter(current, dt)[2]
            dt = needed / self.frequency(mean)
        return dt

    def _next_boundary(self):
        # The next window or divider edge after the last one handled. Edges are tracked by
        # value, because in lock the divider edge lands within 1e-9 periods of the ref edge.
        ratio = self.p.ratio
        low, high = self.window()
        after = max(self.last_boundary, self.phase - ratio)
        base = math.floor(after / ratio) * ratio
        edges = [base + k * ratio + offset for k in (0, 1, 2) for offset in (low, 0.0, high)]
        return min(edge for edge in edges if edge > after)

    def advance(self, t_end):
        """Run the loop to t_end, through divider edges, window edges and the pulse end."""
        ratio = self.p.ratio
        while self.t < t_end - 1e-15:
            boundary = self._next_boundary()
            t_boundary = self.t + self.time_to_phase(boundary)
            t_next = min(t_end, t_boundary)
            for moment in (self.pulse_start, self.pulse_end):
                if self.t < moment < t_next:
                    t_next = moment
            hit = t_next == t_boundary
            self._step(t_next - self.t)
            if hit:
                self.phase = max(self.phase, boundary)
                self.last_boundary = boundary
                if abs(boundary / ratio - round(boundary / ratio)) < 1e-9:
                    self._divider_edge()

    # events
    def _divider_edge(self):
        if not self.pfd_en:
            self.pfd = 0
        elif self.pfd > 0:
            self.pfd = 0
        else:
            self.pfd = -1

    def reference_edge(self):
        """Sampler, transconductor and PFD at a rising reference edge at the present time."""
        # The held sample is the gain times the sine of the ring phase, with its stable null on
        # the falling crossing of phase 0 (whole periods here) and the unstable point between.
        p = self.p
        error = self.phase - round(self.phase)
        self.ref_position = self._position()
        self.sample_v = p.sampler_gain_v_per_rad * math.sin(2 * math.pi * error)
        if self.cal:
            # the comparator's flop latches the hold late in the cycle, where it has grown
            counted = (p.count_gain_v_per_rad or p.sampler_gain_v_per_rad) * math.sin(2 * math.pi * error)
            self.ssok = abs(counted) < p.cal_threshold_v
        else:
            self.ssok = abs(error) * 360.0 < p.ssok_deg
        if self.ss_en:
            drive = p.gm_a_per_v[self.gm] * self.sample_v
            self.pulse_current = -min(max(drive, -p.clamp_a), p.clamp_a)
            self.pulse_start = self.t + p.pulse_delay_s
            self.pulse_end = self.pulse_start + pulse_width_s(p, self.frequency())
        if not self.pfd_en:
            self.pfd = 0
        elif self.pfd < 0:
            self.pfd = 0
        else:
            self.pfd = 1

    def set_controls(self, band, gm, vt_pre, fcp_en, pfd_en, ss_en, wide, pfd_clr, cal=False, sweep_up=False,
                     sweep_dn=False):
        self.band = int(band)
        self.gm = int(gm)
        self.vt_pre = bool(vt_pre)
        self.fcp_en = bool(fcp_en)
        self.pfd_en = bool(pfd_en)
        self.ss_en = bool(ss_en)
        self.wide = bool(wide)
        self.cal = bool(cal)
        self.sweep_up = bool(sweep_up)
        self.sweep_dn = bool(sweep_dn)
        if self.sweep_up and self.sweep_dn:
            self.sweep_clashes += 1
        if not self.pfd_en:
            self.pfd = 0
            self.far = False
        elif pfd_clr and self._pump_current() == 0.0:
            self.far = False
        if self.vt_pre:
            self.vtune = self.p.vtune_mid

