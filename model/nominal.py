import numpy as np

from channel import line
from model.params import (CHANNELS_DB, CTLE_CODES, DLEV_CODES, TAP_CODES, TRIM_CODES, UI_PS,
                          WAKE_NS_DEFAULT, frequencies, pack)

GENERATOR = "model.nominal: budgets of the architecture and the channel's RLGC formula, no block simulation"


def _biquad(frequency, centre, quality):
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * centre
    return s * omega / quality / (s**2 + s * omega / quality + omega**2)


def _ctle_stage(frequency, code):
    # degeneration zero falls with the switched capacitance, pole at three times the zero
    s = 2j * np.pi * frequency
    zero = 2 * np.pi * 8e9 / (1 + code * 31 / 15)
    return (1 + s / zero) / ((1 + s / (3 * zero)) * (1 + s / (2 * np.pi * 3.5e9)))


def _squarer(gain_per_volt, limit_mv):
    vin = np.linspace(-500, 500, 101)
    vout = limit_mv * (1 - np.exp(-gain_per_volt * vin**2 / 1000 / limit_mv))
    return {"vin_mv": vin.tolist(), "vout_mv": [float(f"{x:.6g}") for x in vout]}


def nominal_params(corner="tt", vdd=1.8, temp=27.0):
    frequency = frequencies()
    s = 2j * np.pi * frequency
    channels = {}
    for db in CHANNELS_DB:
        # matched 50 ohm a side at both ends, so the pads see half the open-circuit swing
        channels[str(db)] = pack(line.s21(frequency, line.length_for(db)) / 2)
    ctle = [_ctle_stage(frequency, code) ** 2 for code in range(CTLE_CODES)]
    summer = 1.2 * np.exp(-s * 20e-12) / (1 + s * 50e-12)
    trim_top = 800e6 * 1.06**8
    bandpass = [pack(_biquad(frequency, trim_top / 1.06**trim, 2.0)) for trim in range(TRIM_CODES)]
    lowpass = [pack(1 / (1 + s / (2 * np.pi * 150e6 * 1.06 ** (8 - trim)))) for trim in range(TRIM_CODES)]
    tone = [60.0 * abs(_biquad(np.array([800e6]), trim_top / 1.06**trim, 2.0)[0]) for trim in range(TRIM_CODES)]
    vin = np.logspace(-2, np.log10(400), 25)
    return {
        "generated_by": GENERATOR,
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "ui_ps": UI_PS,
        "wake_ns": WAKE_NS_DEFAULT,
        "source": {"emf_mv": 1000 * line_emf(), "edge_ps": 80.0},
        "channels": channels,
        "coupling": {"tau_us": 100e-9 * (2 * line.TERMINATION) * 1e6},
        # no detector load in these budgets, so both detector states share one table
        "ctle": {"codes": [pack(response) for response in ctle],
                 "codes_training": [pack(response) for response in ctle]},
        "summer": {"main": pack(summer), "main_training": pack(summer),
                   "tap_mv": [3.0 * code for code in range(TAP_CODES)],
                   "tap_delay_ps": 60.0, "tap_tau_ps": 50.0,
                   "tap2_mv": [2.0 * code for code in range(TAP_CODES)],
                   "tap2_mv_negative": [2.0 * code for code in range(TAP_CODES)],
                   "tap2_delay_ps": 60.0, "tap2_tau_ps": 50.0},
        "slicer": {"offset_mv": 0.0, "threshold_gain": 0.9, "clk_to_q_ps": 200.0,
                   "resolution": {"vin_mv": [float(f"{x:.6g}") for x in vin],
                                  "t_ps": [float(f"{120 + 30 * np.log(400 / x):.6g}") for x in vin]}},
        "clock": {"delay_e_ps": 110.0, "delay_o_ps": 115.0},
        "dlev": {"mv": [3.0 * code for code in range(DLEV_CODES)]},
        "detector": {"bandpass": bandpass, "lowpass": lowpass, "tone_mv": tone,
                     "squarer_bp": _squarer(10.0, 300.0), "squarer_lp": _squarer(10.0, 300.0),
                     "tau_ns": 100.0, "vidle_mv": 900.0, "vtop_mv": 1200.0,
                     "vdac_gain": 1.0, "vdac_offset_mv": 0.0, "threshold_tau_ns": 2.0,
                     "threshold_residual_codes": 0.0, "tone_switch_mv": [0.0, 0.0]},
    }


def line_emf():
    from channel import source
    return source.EMF_PEAK
