import numpy as np

# SETTINGS
# Keys and defaults follow the co-simulation wrapper's plusargs. Each value is an int or an
# int array of one entry a lane, cut to its port's width as the wrapper does.
#   fcw             frequency word, 5 integer and 19 fractional bits
#   band            band select, 0 to 15
#   preset_code     DAC code and integrator at load, 0 to 255
#   pml_preset      S at load, cycles, 8-bit signed
#   dtc_gain        oscillator cycles per DTC code, Q0.19
#   kp_mantissa     Kp = kp_mantissa / 2^kp_shift codes per cycle, 8 bits
#   kp_shift        5 bits
#   ki_mantissa     Ki = ki_mantissa / 2^ki_shift codes per cycle per reference cycle, 8 bits
#   ki_shift        5 bits
#   kp_stage_shift  extra Kp shift a gear stage, 2 bits
#   ki_stage_shift  extra Ki shift a gear stage, 3 bits
#   hold_acq        1 holds the acquisition gear
DEFAULTS = {
    "fcw": 8808038,
    "band": 8,
    "preset_code": 128,
    "pml_preset": 0,
    "dtc_gain": 6554,
    "kp_mantissa": 96,
    "kp_shift": 3,
    "ki_mantissa": 128,
    "ki_shift": 9,
    "kp_stage_shift": 2,
    "ki_stage_shift": 4,
    "hold_acq": 1,
}

WIDTHS = {
    "fcw": 24,
    "band": 4,
    "preset_code": 8,
    "pml_preset": 8,
    "dtc_gain": 19,
    "kp_mantissa": 8,
    "kp_shift": 5,
    "ki_mantissa": 8,
    "ki_shift": 5,
    "kp_stage_shift": 2,
    "ki_stage_shift": 3,
    "hold_acq": 1,
}

SIGNED = {"pml_preset"}

FRACTION_BITS = 19
SEED = 0x2545F491
STAGE_CYCLES = 512
STAGES = 4
INTEGRATOR_MAX = (1 << 40) - 1
PHI_MAX = (1 << 26) - 1
PHI_MIN = -(1 << 26)


def wrap(value, bits):
    """Two's complement value of the low bits."""
    half = 1 << (bits - 1)
    return ((value + half) & ((1 << bits) - 1)) - half


def settings_arrays(settings, lanes):
    unknown = set(settings) - set(DEFAULTS)
    if unknown:
        raise KeyError(f"unknown logic settings: {', '.join(sorted(unknown))}")
    arrays = {}
    for name, default in DEFAULTS.items():
        value = np.asarray(settings.get(name, default), dtype=np.int64)
        if value.ndim > 1 or (value.ndim == 1 and value.shape[0] != lanes):
            raise ValueError(f"setting {name} has shape {value.shape}, not ({lanes},)")
        value = np.broadcast_to(value, (lanes,)).copy()
        bits = WIDTHS[name]
        arrays[name] = wrap(value, bits) if name in SIGNED else value & ((1 << bits) - 1)
    return arrays


class LoopLogic:
    """Bit-true mirror of loop_logic, one lane a column, stepped edge by edge of its clock."""

    def __init__(self, settings, lanes):
        self.lanes = lanes
        self.settings = settings_arrays(settings, lanes)
        zeros = np.zeros(lanes, dtype=np.int64)

        # reset synchronizer and start, common to every lane
        self.reset_count = 0
        self.running = False

        # modulator
        self.acc1, self.acc2, self.acc3 = zeros.copy(), zeros.copy(), zeros.copy()
        self.carry2_d, self.carry3_d, self.carry3_dd = zeros.copy(), zeros.copy(), zeros.copy()
        self.y = zeros.copy()

        # accumulator
        self.base = np.full(lanes, 16, dtype=np.int64)
        self.limit, self.search = zeros.copy(), zeros.copy()
        self.bit_index = 6
        self.dither_state = SEED
        self.s_acc, self.m_acc = zeros.copy(), zeros.copy()
        self.dtc = zeros.copy()
        self.phi_raw = zeros.copy()

        # filter
        self.integrator_raw, self.residue = zeros.copy(), zeros.copy()
        self.filter_code = zeros.copy()
        self.gear = zeros.copy()
        self.stage_count = zeros.copy()
        self.fine = np.zeros(lanes, dtype=bool)

    # OUTPUTS
    @property
    def core_running(self):
        return self.reset_count >= 2

    @property
    def code(self):
        return self.filter_code if self.running else self.settings["preset_code"].copy()

    @property
    def band(self):
        return self.settings["band"].copy()

    @property
    def phi(self):
        return self.phi_raw / 2.0**FRACTION_BITS

    @property
    def integrator(self):
        return self.integrator_raw / 2.0**32

    @property
    def s(self):
        return self.s_acc.astype(float)

    @property
    def m(self):
        return self.m_acc / 2.0**FRACTION_BITS

    # RISING EDGE
    def rise(self):
        if self.core_running:
            self.base = ((self.settings["fcw"] >> FRACTION_BITS) + self.y) & 31

    def ratio(self, decision):
        return (self.base + np.where(decision, 1, -1)) & 31

    # FALLING EDGE
    def fall(self, decision):
        settings = self.settings
        mask = (1 << FRACTION_BITS) - 1
        frac = settings["fcw"] & mask
        gain = settings["dtc_gain"]

        # dither and DTC code
        # Every lane starts from the same seed, so the generator runs once for all.
        state = self.dither_state
        shifted = state ^ ((state << 13) & 0xFFFFFFFF)
        shifted ^= shifted >> 17
        dither_next = shifted ^ ((shifted << 5) & 0xFFFFFFFF)
        dtc_next = ((self.limit + 1) * (state >> 22)) >> 10
        delta = dtc_next * gain

        # phase error
        s_next = wrap(self.s_acc + 2 * decision - 1, 16)
        m_next = wrap(self.m_acc + (self.y << FRACTION_BITS) - frac, 24)
        phi = (s_next << FRACTION_BITS) + m_next - delta
        self.phi_raw = phi

        # The core's registers stay in reset for two falling edges after rst_n rises.
        if not self.core_running:
            self.reset_count += 1
            return
        load = not self.running

        # modulator
        sum1 = self.acc1 + frac
        sum2 = self.acc2 + (sum1 & mask)
        sum3 = self.acc3 + (sum2 & mask)
        carry1, carry2, carry3 = sum1 >> FRACTION_BITS, sum2 >> FRACTION_BITS, sum3 >> FRACTION_BITS
        y_next = carry1 + carry2 - self.carry2_d + carry3 - 2 * self.carry3_d + self.carry3_dd

        # DTC limit, one bit of the binary search an edge
        trial = self.search | (1 << self.bit_index)
        fits = trial * gain <= 1 << FRACTION_BITS
        if self.bit_index == 0:
            limit = np.where(gain == 0, 0, np.where(fits, trial, self.search))
            search = np.zeros_like(trial)
            bit_index = 6
        else:
            limit = self.limit
            search = self.search | (fits << self.bit_index)
            bit_index = self.bit_index - 1

        # filter
        gear = self.gear
        kp_total = settings["kp_shift"] + gear * settings["kp_stage_shift"]
        ki_total = settings["ki_shift"] + gear * settings["ki_stage_shift"]
        phi_limited = np.minimum(np.maximum(phi, PHI_MIN), PHI_MAX)
        kp_term = (phi_limited * settings["kp_mantissa"]) >> kp_total
        ki_term = ((phi_limited * settings["ki_mantissa"]) << 13) >> ki_total
        integrator_next = np.minimum(np.maximum(self.integrator_raw - ki_term, 0), INTEGRATOR_MAX)
        dithered = (((integrator_next >> 13) - kp_term) >> 3) + self.residue
        clamped = np.minimum(np.maximum(dithered, 0), (1 << 24) - 1)
        code_next = clamped >> 16
        residue_next = (dithered & 0xFFFF) * (clamped == dithered)

        # gear stages
        staging = (1 - settings["hold_acq"]) if self.running else 0
        advancing = staging * (gear != STAGES)
        gear_next = staging * (gear + advancing * (self.stage_count == STAGE_CYCLES - 1))
        stage_next = staging * ((self.stage_count + advancing) & (STAGE_CYCLES - 1))

        # register updates
        self.acc1, self.acc2, self.acc3 = sum1 & mask, sum2 & mask, sum3 & mask
        self.carry2_d, self.carry3_d, self.carry3_dd = carry2, carry3, self.carry3_d
        self.y = y_next
        self.limit, self.search, self.bit_index = limit, search, bit_index
        self.dither_state = dither_next
        self.dtc = dtc_next
        if load:
            self.s_acc = np.broadcast_to(settings["pml_preset"], (self.lanes,)).copy()
            self.m_acc = np.zeros(self.lanes, dtype=np.int64)
            self.integrator_raw = settings["preset_code"] << 32
            self.residue = np.zeros(self.lanes, dtype=np.int64)
            self.filter_code = settings["preset_code"].copy()
        else:
            self.s_acc, self.m_acc = s_next, m_next
            self.integrator_raw, self.residue, self.filter_code = integrator_next, residue_next, code_next
        self.gear, self.stage_count = gear_next, stage_next
        self.running = True
