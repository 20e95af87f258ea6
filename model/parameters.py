import json
import math
from dataclasses import dataclass, field, fields

BAND_CODES = 64
GM_CODES = 16


class ParameterError(ValueError):
    """A parameter or noise figure that is missing, of the wrong shape or not a usable number."""


def _number(source, key, positive=True):
    if key not in source:
        raise ParameterError(f"{key} is missing")
    value = source[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{key} is not finite: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{key} must be positive: {value!r}")
    return value


def _numbers(source, key, count):
    if key not in source:
        raise ParameterError(f"{key} is missing")
    values = source[key]
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParameterError(f"{key} must hold {count} numbers")
    return [_number({key: value}, key) for value in values]


def _window(source, key):
    if key not in source:
        raise ParameterError(f"{key} is missing")
    edges = source[key]
    if not isinstance(edges, (list, tuple)) or len(edges) != 2:
        raise ParameterError(f"{key} must hold two edges")
    low = _number({key: edges[0]}, key, positive=False)
    high = _number({key: edges[1]}, key, positive=False)
    if not low < 0 < high:
        raise ParameterError(f"{key} must straddle the null: {edges!r}")
    return [low, high]


def _tuning_points(source):
    points = source.get("tuning_points", [])
    if not isinstance(points, (list, tuple)):
        raise ParameterError("tuning_points must be a list of (band, vtune, hz)")
    checked = []
    for point in points:
        if not isinstance(point, (list, tuple)) or len(point) != 3:
            raise ParameterError(f"tuning_points holds {point!r}, not (band, vtune, hz)")
        band = _number({"tuning_points band": point[0]}, "tuning_points band", positive=False)
        if band != int(band) or not 0 <= band < BAND_CODES:
            raise ParameterError(f"tuning_points names band {point[0]!r}")
        checked.append([int(band), _number({"tuning_points vtune": point[1]}, "tuning_points vtune"),
                        _number({"tuning_points hz": point[2]}, "tuning_points hz")])
    return checked


# LOOP PARAMETERS

@dataclass
class LoopParameters:
    corner: str = "tt"
    ref_hz: float = 100e6
    ratio: int = 32
    vtune_low: float = 0.6
    vtune_mid: float = 1.25
    vtune_high: float = 1.9
    band_low_hz: list = field(default_factory=list)
    band_mid_hz: list = field(default_factory=list)
    band_high_hz: list = field(default_factory=list)
    sampler_gain_v_per_rad: float = 0.31
    gm_a_per_v: list = field(default_factory=lambda: [50e-6 * 1.08 ** code for code in range(GM_CODES)])
    clamp_a: float = 30e-6
    pulse_s: float = 1.25e-9
    fcp_a: float = 0.45e-3
    r1_ohm: float = 4.0e3
    c1_f: float = 36e-12
    c2_f: float = 1.8e-12
    window_acq_t: list = field(default_factory=lambda: [-0.3, 0.3])
    window_lock_t: list = field(default_factory=lambda: [-0.75, 0.75])
    ssok_deg: float = 60.0
    pulse_delay_s: float = 1.0e-9
    cal_threshold_v: float = 0.25                          # window comparator threshold with cal high
    count_gain_v_per_rad: float = 0.0                      # the hold's gain as the comparator latches it, 0 for the pulse's
    sweep_current_a: float = 8.5e-6                        # each of the FLL pump's sweep sources
    tuning_points: list = field(default_factory=list)      # (band, vtune, hz) on the ring fed by the bias cell

    def __post_init__(self):
        if not self.band_mid_hz:
            self.band_low_hz, self.band_mid_hz, self.band_high_hz = first_cut_bands()
        checked = from_dict(self.to_dict())
        for item in fields(self):
            setattr(self, item.name, getattr(checked, item.name))

    @property
    def ring_hz(self):
        return self.ref_hz * self.ratio

    @property
    def ref_period_s(self):
        return 1.0 / self.ref_hz

    def to_dict(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}

    @property
    def counted_gain_v_per_rad(self):
        """The sampler's gain as the calibration's count reads it."""
        return self.count_gain_v_per_rad or self.sampler_gain_v_per_rad


def first_cut_bands():
    """Band tables that stand in until the ring bench fills them (tt first-cut figures).

    Code 33 gives 3.2 GHz at 1.21 V, code 0 4.97 GHz and code 63 2.31 GHz at mid vtune, and Kvco is about
    190 MHz/V at 3.2 GHz, growing as f squared. The tuning curve flattens towards the top of vtune.
    """
    low, mid, high = [], [], []
    for code in range(BAND_CODES):
        if code <= 33:
            centre = 4.97e9 * (3.2e9 / 4.97e9) ** (code / 33)
        else:
            centre = 3.2e9 * (2.31e9 / 3.2e9) ** ((code - 33) / 30)
        slope = 190e6 * (centre / 3.2e9) ** 2
        centre += slope * 0.04
        low.append(centre - slope * 0.65 * 1.05)
        mid.append(centre)
        high.append(centre + slope * 0.65 * 0.95)
    return low, mid, high


def from_dict(source):
    """LoopParameters from a parsed parameter file, checking every key."""
    if not isinstance(source, dict):
        raise ParameterError("the parameter file must hold one object")
    corner = source.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"corner is missing or not a name: {corner!r}")
    ratio = _number(source, "ratio")
    if ratio != int(ratio):
        raise ParameterError(f"ratio must be a whole number: {ratio!r}")
    values = {
        "corner": corner,
        "ref_hz": _number(source, "ref_hz"),
        "ratio": int(ratio),
        "vtune_low": _number(source, "vtune_low"),
        "vtune_mid": _number(source, "vtune_mid"),
        "vtune_high": _number(source, "vtune_high"),
        "band_low_hz": _numbers(source, "band_low_hz", BAND_CODES),
        "band_mid_hz": _numbers(source, "band_mid_hz", BAND_CODES),
        "band_high_hz": _numbers(source, "band_high_hz", BAND_CODES),
        "sampler_gain_v_per_rad": _number(source, "sampler_gain_v_per_rad"),
        "gm_a_per_v": _numbers(source, "gm_a_per_v", GM_CODES),
        "clamp_a": _number(source, "clamp_a"),
        "pulse_s": _number(source, "pulse_s"),
        "fcp_a": _number(source, "fcp_a"),
        "r1_ohm": _number(source, "r1_ohm"),
        "c1_f": _number(source, "c1_f"),
        "c2_f": _number(source, "c2_f"),
        "window_acq_t": _window(source, "window_acq_t"),
        "window_lock_t": _window(source, "window_lock_t"),
        "ssok_deg": _number(source, "ssok_deg"),
        "pulse_delay_s": _number(source, "pulse_delay_s", positive=False),
        "cal_threshold_v": _number(source, "cal_threshold_v"),
        "count_gain_v_per_rad": _number(source, "count_gain_v_per_rad", positive=False) if "count_gain_v_per_rad" in source else 0.0,
        "sweep_current_a": _number(source, "sweep_current_a"),
        "tuning_points": _tuning_points(source),
    }
    if values["count_gain_v_per_rad"] < 0:
        raise ParameterError(f"count_gain_v_per_rad must not be negative: {values['count_gain_v_per_rad']!r}")
    if not values["vtune_low"] < values["vtune_mid"] < values["vtune_high"]:
        raise ParameterError("vtune_low, vtune_mid and vtune_high must rise in that order")
    for code in range(BAND_CODES):
        if not values["band_low_hz"][code] < values["band_mid_hz"][code] < values["band_high_hz"][code]:
            raise ParameterError(f"band {code} does not tune upward with vtune")
    if values["pulse_delay_s"] < 0 or values["pulse_delay_s"] + values["pulse_s"] >= 1.0 / values["ref_hz"]:
        raise ParameterError("pulse_delay_s and pulse_s must end the pulse inside the reference period")
    parameters = LoopParameters.__new__(LoopParameters)
    for name, value in values.items():
        setattr(parameters, name, value)
    return parameters


def load(path):
    try:
        with open(path) as handle:
            source = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return from_dict(source)


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(parameters.to_dict(), handle, indent=1)
        handle.write("\n")


# NOISE FIGURES

NOISE_KEYS = ("ring_s2_rad2hz", "ring_s3_rad2hz2", "ring_floor_rad2hz", "buffer_floor_rad2hz", "sampler_vn2_v2",
              "sstx_in2_a2hz", "bias_in2_a2hz", "r1_ohm", "isf_rms", "qmax_c")


@dataclass
class NoiseFigures:
    ring_s2_rad2hz: float
    ring_s3_rad2hz2: float
    ring_floor_rad2hz: float
    buffer_floor_rad2hz: float
    sampler_vn2_v2: float
    sstx_in2_a2hz: float
    bias_in2_a2hz: float
    r1_ohm: float
    isf_rms: float
    qmax_c: float


def noise_from_dict(source):
    if not isinstance(source, dict):
        raise ParameterError("the noise figures must be one object")
    return NoiseFigures(**{key: _number(source, key) for key in NOISE_KEYS})
