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
FRACTION_BITS = 19


def dtc_gain(plant, frequency_hz):
    """The logic's DTC gain word, oscillator cycles a code in Q0.19, from the plant's mean step."""
    step = (plant.dtc_delay_s[-1] - plant.dtc_delay_s[0]) / (plant.dtc_codes - 1)
    return np.round(step * np.asarray(frequency_hz) * 2**FRACTION_BITS).astype(np.int64)


def loop_settings(plant, fcw, hold_acquisition, stage_shifts=None, code_offset=0, pml_preset=0):
    """Logic settings a lane for the words fcw, each in the band that reaches it nearest mid-scale."""
    fcw = np.asarray(fcw, dtype=np.int64)
    frequency = output_frequency_hz(fcw)
    band = np.array([plant.band_for(value) for value in frequency])
    code = np.array([float(plant.code_for(int(b), value)) for b, value in zip(band, frequency)])
    scale = NOMINAL_KDCO / plant.k_dco_hz_per_lsb
    shifts = dict(STAGE_SHIFTS if stage_shifts is None else stage_shifts)
    return {
        "fcw": fcw, "band": band, "preset_code": np.clip(np.round(code).astype(np.int64) + code_offset, 0, 255),
        "pml_preset": pml_preset, "dtc_gain": dtc_gain(plant, frequency),
        "kp_mantissa": int(min(255, round(KP[0] * scale))), "kp_shift": KP[1],
        "ki_mantissa": int(min(255, round(KI[0] * scale))), "ki_shift": KI[1],
        "kp_stage_shift": np.asarray(shifts["kp_stage_shift"]), "ki_stage_shift": np.asarray(shifts["ki_stage_shift"]),
        "hold_acq": np.asarray(1 if hold_acquisition else 0),
    }


def _one(settings, name):
    values = np.unique(np.asarray(settings[name]))
    if values.size != 1:
        raise ValueError(f"lanes differ in {name}, so they have no single loop gain")
    return int(values[0])


def gains(settings, gear):
    """Kp and Ki of a gear as the logic forms them (mantissa over a power of two)."""
    kp_total = _one(settings, "kp_shift") + gear * _one(settings, "kp_stage_shift")
    ki_total = _one(settings, "ki_shift") + gear * _one(settings, "ki_stage_shift")
    return jitter.Gains(kp=_one(settings, "kp_mantissa") / 2**kp_total, ki=_one(settings, "ki_mantissa") / 2**ki_total)


def tracking_choices(settings):
    """Every stage-shift pair that the logic takes, with its tracking-gear gains."""
    choices = []
    for kp_shift in range(4):
        for ki_shift in range(8):
            trial = dict(settings, kp_stage_shift=np.asarray(kp_shift), ki_stage_shift=np.asarray(ki_shift))
            choices.append(({"kp_stage_shift": kp_shift, "ki_stage_shift": ki_shift}, gains(trial, STAGES)))
    return choices
