import numpy as np

from rhifrac.model import jitter
from rhifrac.model.loop import output_frequency_hz

# ACQUISITION GEAR
# Kp 12 codes a cycle and Ki 1/4 give the 5 MHz gear at 1.8 MHz a code; the mantissas
# scale inversely with the oscillator gain at the corner, as in the loop bench.
NOMINAL_KDCO = 1.8e6
KP = (96, 3)
KI = (128, 9)
STAGES = 4
STAGE_SHIFTS = {"kp_stage_shift": 2, "ki_stage_shift": 4}

# TRACKING GEAR
# Kp scales with the bandwidth and Ki with its square, so the zero keeps its place
# against the crossover; ZERO_RATIOS are Ki scales against the acquisition gear's ratio.
ACQUISITION_HZ = 5e6
TRACKING_HZ = 100e3
TRACKING_TARGETS = np.geomspace(10e3, 1e6, 17)
ZERO_RATIOS = (0.25, 0.5, 1.0)
TRACKING_KEYS = ("kp_track_mantissa", "kp_track_shift", "ki_track_mantissa", "ki_track_shift")
MANTISSA_MAX = 255
SHIFT_MAX = 31

DTC_CODES = 256
FINE_STEPS = 1               # the step size that the logic runs in tracking
LMS = {"lms_shift": 9, "lms_final_shift": 14}


def dtc_gain(plant, frequency_hz):
    """The logic's DTC gain start, codes per oscillator cycle in Q8.16, from the plant's mean step."""
    step = (plant.dtc_delay_s[-1] - plant.dtc_delay_s[0]) / (plant.dtc_codes - 1)
    return np.round(2**16 / (step * np.asarray(frequency_hz))).astype(np.int64)


def word(value):
    """Mantissa and shift of the nearest value mantissa / 2^shift, the mantissa as large as fits."""
    if not value > 0:
        raise ValueError(f"a gain must be positive, not {value}")
    shift = int(np.clip(np.floor(np.log2(MANTISSA_MAX / value)), 0, SHIFT_MAX))
    mantissa = int(round(value * 2**shift))
    if mantissa > MANTISSA_MAX:
        shift -= 1
        mantissa = int(round(value * 2**shift))
    if mantissa < 1 or mantissa > MANTISSA_MAX:
        raise ValueError(f"gain {value} does not fit an 8-bit mantissa and a shift of 0 to {SHIFT_MAX}")
    return mantissa, shift


def tracking_gains(plant, bandwidth_hz, zero_ratio=1.0):
    """Tracking-gear words for about bandwidth_hz, scaled from the acquisition gear."""
    scale = bandwidth_hz / ACQUISITION_HZ
    kp = KP[0] / 2**KP[1] * NOMINAL_KDCO / plant.k_dco_hz_per_lsb * scale
    ki = KI[0] / 2**KI[1] * NOMINAL_KDCO / plant.k_dco_hz_per_lsb * scale**2 * zero_ratio
    kp_mantissa, kp_shift = word(kp)
    ki_mantissa, ki_shift = word(ki)
    return {"kp_track_mantissa": kp_mantissa, "kp_track_shift": kp_shift,
            "ki_track_mantissa": ki_mantissa, "ki_track_shift": ki_shift}


def loop_settings(plant, fcw, hold_acquisition, tracking=None, code_offset=0, pml_preset=0, fine_steps=0):
    """Logic settings a lane for the words fcw, each in the band that reaches it nearest mid-scale."""
    if plant.dtc_codes != DTC_CODES:
        raise ValueError(f"the plant's DTC has {plant.dtc_codes} codes, and the logic drives {DTC_CODES}")
    fcw = np.asarray(fcw, dtype=np.int64)
    frequency = output_frequency_hz(fcw)
    band = np.array([plant.band_for(value) for value in frequency])
    code = np.array([float(plant.code_for(int(b), value)) for b, value in zip(band, frequency)])
    scale = NOMINAL_KDCO / plant.k_dco_hz_per_lsb
    tracking = tracking_gains(plant, TRACKING_HZ) if tracking is None else tracking
    return {
        "fcw": fcw, "band": band, "preset_code": np.clip(np.round(code).astype(np.int64) + code_offset, 0, 255),
        "pml_preset": pml_preset, "dtc_gain": dtc_gain(plant, frequency), **LMS,
        "kp_mantissa": int(min(255, round(KP[0] * scale))), "kp_shift": KP[1],
        "ki_mantissa": int(min(255, round(KI[0] * scale))), "ki_shift": KI[1],
        **STAGE_SHIFTS, **{name: np.asarray(tracking[name]) for name in TRACKING_KEYS},
        "hold_acq": np.asarray(1 if hold_acquisition else 0), "fine_steps": np.asarray(fine_steps),
    }


def _one(settings, name):
    values = np.unique(np.asarray(settings[name]))
    if values.size != 1:
        raise ValueError(f"lanes differ in {name}, so they have no single loop gain")
    return int(values[0])


def gains(settings, gear):
    """Kp and Ki of a gear as the logic forms them (mantissa over a power of two)."""
    if gear == STAGES:
        return jitter.Gains(kp=_one(settings, "kp_track_mantissa") / 2**_one(settings, "kp_track_shift"),
                            ki=_one(settings, "ki_track_mantissa") / 2**_one(settings, "ki_track_shift"))
    kp_total = _one(settings, "kp_shift") + gear * _one(settings, "kp_stage_shift")
    ki_total = _one(settings, "ki_shift") + gear * _one(settings, "ki_stage_shift")
    return jitter.Gains(kp=_one(settings, "kp_mantissa") / 2**kp_total, ki=_one(settings, "ki_mantissa") / 2**ki_total)


def tracking_choices(plant):
    """Tracking-gear words over the bandwidth targets and zero places, with their gains."""
    choices = []
    for target in TRACKING_TARGETS:
        for ratio in ZERO_RATIOS:
            tracking = tracking_gains(plant, target, ratio)
            if any(tracking == known for known, _ in choices):
                continue
            choices.append((tracking, gains(tracking, STAGES)))
    return choices
