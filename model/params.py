import json
from pathlib import Path

import numpy as np

UI_PS = 625.0
FREQUENCY_STEP = 25e6
FREQUENCY_POINTS = 513
# the first point of every response holds its value at this frequency, above the coupling corner
LOW_FREQUENCY = 1e6
CHANNELS_DB = (6, 8, 10, 12, 14, 16)
CTLE_CODES = 16
TAP_CODES = 32
# the second tap is signed: a sign bit and a magnitude of the same width as the first tap
TAP2_LIMIT = TAP_CODES - 1
TAP2_KEYS = ("tap2_mv", "tap2_mv_negative", "tap2_delay_ps", "tap2_tau_ps")
DLEV_CODES = 64
TRIM_CODES = 16
WAKE_NS_DEFAULT = 200.0

# the CTLE is characterised with the detector asleep (det_pd high, the data state) and awake (training)
DATA = "data"
TRAINING = "training"
STATES = (DATA, TRAINING)
CTLE_TABLES = {DATA: "codes", TRAINING: "codes_training"}
SUMMER_MAIN = {DATA: "main", TRAINING: "main_training"}


class ParamsError(ValueError):
    pass


def frequencies():
    grid = np.arange(FREQUENCY_POINTS) * FREQUENCY_STEP
    grid[0] = LOW_FREQUENCY
    return grid


def pack(response):
    response = np.asarray(response, dtype=complex)
    return {"re": [float(f"{x:.6g}") for x in response.real],
            "im": [float(f"{x:.6g}") for x in response.imag]}


def unpack(entry, where):
    try:
        response = np.asarray(entry["re"], dtype=float) + 1j * np.asarray(entry["im"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ParamsError(f"{where}: expected a response with re and im lists ({error})") from None
    if response.shape != (FREQUENCY_POINTS,):
        raise ParamsError(f"{where}: {response.size} points, expected {FREQUENCY_POINTS}")
    if not np.all(np.isfinite(response)):
        raise ParamsError(f"{where}: holds a value that is not finite")
    return response


def check_state(state):
    if state not in STATES:
        raise ValueError(f"unknown detector state {state!r}, expected one of {', '.join(STATES)}")
    return state


def ctle_responses(params, state=DATA):
    """CTLE response at every code with the detector in the given state."""
    name = CTLE_TABLES[check_state(state)]
    ctle = params.get("ctle") if isinstance(params, dict) else None
    codes = ctle.get(name) if isinstance(ctle, dict) else None
    if not isinstance(codes, list) or len(codes) != CTLE_CODES:
        raise ParamsError(f"params: ctle.{name} must hold {CTLE_CODES} responses")
    return [unpack(entry, f"ctle.{name}[{code}]") for code, entry in enumerate(codes)]


def summer_response(params, state=DATA):
    """Summer output over CTLE output, read with the CTLE table of the same state."""
    name = SUMMER_MAIN[check_state(state)]
    summer = params.get("summer") if isinstance(params, dict) else None
    if not isinstance(summer, dict):
        raise ParamsError("params: missing summer")
    return unpack(summer.get(name), f"summer.{name}")


def _number(params, path):
    value = params
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParamsError(f"params: missing {path}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ParamsError(f"params: {path} is not a finite number")
    return float(value)


def _table(params, path, length=None):
    value = params
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParamsError(f"params: missing {path}")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"params: {path} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or (length is not None and array.size != length):
        raise ParamsError(f"params: {path} has {array.size} entries, expected {length or 'some'}")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"params: {path} holds a value that is not finite")
    return array


def validate(params):
    if not isinstance(params, dict):
        raise ParamsError("params: the file does not hold an object")
    for key in ("generated_by", "corner"):
        if not isinstance(params.get(key), str):
            raise ParamsError(f"params: missing {key}")
    for path in ("ui_ps", "vdd", "wake_ns", "source.emf_mv", "source.edge_ps", "coupling.tau_us",
                 "summer.tap_delay_ps", "summer.tap_tau_ps", "slicer.offset_mv", "slicer.threshold_gain",
                 "slicer.clk_to_q_ps", "clock.delay_e_ps", "clock.delay_o_ps", "detector.tau_ns",
                 "detector.vidle_mv", "detector.vtop_mv", "detector.vdac_gain", "detector.vdac_offset_mv",
                 "detector.threshold_tau_ns"):
        _number(params, path)
    if _number(params, "ui_ps") != UI_PS:
        raise ParamsError(f"params: ui_ps must be {UI_PS}")
    channels = params.get("channels")
    if not isinstance(channels, dict) or not channels:
        raise ParamsError("params: missing channels")
    for db, entry in channels.items():
        unpack(entry, f"channels.{db}")
    for state in STATES:
        ctle_responses(params, state)
        summer_response(params, state)
    _table(params, "summer.tap_mv", TAP_CODES)
    if any(key in params["summer"] for key in TAP2_KEYS):
        check_tap2(params)
    _table(params, "dlev.mv", DLEV_CODES)
    _table(params, "detector.tone_switch_mv")
    if "compression" in params["summer"]:
        linear = _table(params, "summer.compression.linear_mv")
        _table(params, "summer.compression.actual_mv", linear.size)
        if np.any(np.diff(linear) <= 0):
            raise ParamsError("params: summer.compression.linear_mv must be rising")
    resolution_in = _table(params, "slicer.resolution.vin_mv")
    resolution_t = _table(params, "slicer.resolution.t_ps", resolution_in.size)
    if np.any(np.diff(resolution_in) <= 0) or np.any(resolution_in <= 0):
        raise ParamsError("params: slicer.resolution.vin_mv must be positive and rising")
    if np.any(resolution_t <= 0):
        raise ParamsError("params: slicer.resolution.t_ps must be positive")
    detector = params["detector"]
    for name in ("bandpass", "lowpass"):
        entries = detector.get(name)
        if not isinstance(entries, list) or len(entries) != TRIM_CODES:
            raise ParamsError(f"params: detector.{name} must hold {TRIM_CODES} responses")
        for trim, entry in enumerate(entries):
            unpack(entry, f"detector.{name}[{trim}]")
    _table(params, "detector.tone_mv", TRIM_CODES)
    for name in ("squarer_bp", "squarer_lp"):
        vin = _table(params, f"detector.{name}.vin_mv")
        _table(params, f"detector.{name}.vout_mv", vin.size)
        if np.any(np.diff(vin) <= 0):
            raise ParamsError(f"params: detector.{name}.vin_mv must be rising")
    if _number(params, "detector.tau_ns") <= 0 or _number(params, "coupling.tau_us") <= 0:
        raise ParamsError("params: time constants must be positive")
    if "noise" in params:
        check_noise(params)
    return params


def has_tap2(params):
    summer = params.get("summer") if isinstance(params, dict) else None
    return isinstance(summer, dict) and any(key in summer for key in TAP2_KEYS)


def check_tap2(params):
    """The second tap's weight at every magnitude for each sign, both positive, and its timing."""
    if not has_tap2(params):
        raise ParamsError("params: missing summer.tap2_mv (characterise the summer with its second tap)")
    for name in ("tap2_mv", "tap2_mv_negative"):
        if np.any(_table(params, f"summer.{name}", TAP_CODES) < 0):
            raise ParamsError(f"params: summer.{name} holds a negative weight")
    _number(params, "summer.tap2_delay_ps")
    if _number(params, "summer.tap2_tau_ps") <= 0:
        raise ParamsError("params: summer.tap2_tau_ps must be positive")


def check_noise(params):
    """The noise and jitter that characterisation adds, each a positive rms figure."""
    if not isinstance(params.get("noise"), dict):
        raise ParamsError("params: missing noise (characterise with noise and jitter)")
    summer = _table(params, "noise.summer_mv", CTLE_CODES)
    figures = [_number(params, f"noise.{name}") for name in ("slicer_mv", "jitter_e_ps", "jitter_o_ps")]
    if np.any(summer <= 0) or figures[0] <= 0 or min(figures[1:]) < 0:
        raise ParamsError("params: noise figures must be positive and jitter not negative")


def noise_at(params, ctle):
    """Noise at the summer output at one CTLE code, the slicer's input-referred noise, both in mV rms, and the
    jitter of ck_e and ck_o in ps rms."""
    check_noise(params)
    noise = params["noise"]
    return {"summer_mv": float(noise["summer_mv"][ctle]), "slicer_mv": float(noise["slicer_mv"]),
            "jitter_ps": (float(noise["jitter_e_ps"]), float(noise["jitter_o_ps"]))}


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"params file {path} not found")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamsError(f"params file {path} is not valid JSON: {error}") from None
    try:
        return validate(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None


def save_params(params, path):
    validate(params)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1) + "\n")
    return path
