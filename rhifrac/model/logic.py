import numpy as np

# SETTINGS
# Keys and defaults follow the co-simulation wrapper's plusargs. Each value is an int or an
# int array of one entry a lane, cut to its port's width as the wrapper does. The mirror
# reads them once, so a lane whose settings change needs a new mirror.
#   fcw                frequency word, 5 integer and 19 fractional bits
#   band               band select, 0 to 15
#   preset_code        DAC code and integrator at load, 0 to 255
#   pml_preset         phase error at load, cycles, 8-bit signed
#   dtc_gain           start of the DTC gain estimate, codes per oscillator cycle, Q8.16
#   lms_shift          first step of the gain estimate, 2^-lms_shift of the estimate a decision
#   lms_final_shift    the step halves every 2048 edges after load until it reaches this shift
#   dither_seed        xorshift32 seed of the DTC dither, 0 takes the built-in seed
#   kp_mantissa        Kp = kp_mantissa / 2^kp_shift codes per cycle in the acquisition gear
#   kp_shift
#   ki_mantissa        Ki = ki_mantissa / 2^ki_shift codes per cycle a reference cycle
#   ki_shift
#   kp_stage_shift     extra Kp shift for each of gears 1 to 3
#   ki_stage_shift     extra Ki shift for each of gears 1 to 3
#   kp_track_mantissa  Kp of the tracking gear (4), with kp_track_shift
#   kp_track_shift
#   ki_track_mantissa  Ki of the tracking gear, with ki_track_shift
#   ki_track_shift
#   hold_acq           1 holds the acquisition gear
#   fine_steps         1 steps S by 1/16 cycle in the tracking gear
DEFAULTS = {
    "fcw": 8808038,
    "band": 8,
    "preset_code": 128,
    "pml_preset": 0,
    "dtc_gain": 2621440,
    "lms_shift": 9,
    "lms_final_shift": 14,
    "dither_seed": 0,
    "kp_mantissa": 96,
    "kp_shift": 3,
    "ki_mantissa": 128,
    "ki_shift": 9,
    "kp_stage_shift": 2,
    "ki_stage_shift": 4,
    "kp_track_mantissa": 96,
    "kp_track_shift": 11,
    "ki_track_mantissa": 128,
    "ki_track_shift": 25,
    "hold_acq": 1,
    "fine_steps": 0,
}

WIDTHS = {
    "fcw": 24,
    "band": 4,
    "preset_code": 8,
    "pml_preset": 8,
    "dtc_gain": 24,
    "lms_shift": 5,
    "lms_final_shift": 5,
    "dither_seed": 32,
    "kp_mantissa": 8,
    "kp_shift": 5,
    "ki_mantissa": 8,
    "ki_shift": 5,
    "kp_stage_shift": 2,
    "ki_stage_shift": 3,
    "kp_track_mantissa": 8,
    "kp_track_shift": 5,
    "ki_track_mantissa": 8,
    "ki_track_shift": 5,
    "hold_acq": 1,
    "fine_steps": 1,
}

SIGNED = {"pml_preset"}

FRACTION_BITS = 19
FRACTION_MASK = (1 << FRACTION_BITS) - 1
SEED = 0x2545F491
OFFSET = 2 << FRACTION_BITS            # the DTC's delay above M, cycles
GAIN_MAX = (1 << 24) - 1
STEP_CYCLES = 2048
STAGE_CYCLES = 512
RUN_LIMIT = 16
TRACKING = 4
INTEGRATOR_MAX = (1 << 40) - 1
PHI_MAX = (1 << 26) - 1
PHI_MIN = -(1 << 26)
CODE_ONE = 1 << 16
CODE_HIGH = 254 << 16
CODE_TOP = 255 << 16
BLOCK = 1024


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


# MODULATOR
def modulator_block(registers, frac, length):
    """Outputs of the MASH 1-1-1 over its next falling edges, with its registers after them.

    registers holds acc1, acc2, acc3, acc3_d, acc3_dd, carry2_d, carry3_d, carry3_dd before
    the first edge. Returns y after each edge, M from the registers before each edge (Q.19)
    and the registers after the last edge.
    """
    acc1, acc2, acc3, acc3_d, acc3_dd, carry2_d, carry3_d, carry3_dd = registers
    steps = np.arange(1, length + 1, dtype=np.int64)[:, None]

    # Each stage's carries are the steps of its running total divided by 2^19.
    total1 = acc1 + steps * frac
    total2 = acc2 + np.cumsum(total1 & FRACTION_MASK, axis=0)
    total3 = acc3 + np.cumsum(total2 & FRACTION_MASK, axis=0)
    zero = np.zeros((1, frac.shape[0]), dtype=np.int64)
    carry1 = np.diff(total1 >> FRACTION_BITS, axis=0, prepend=zero)
    carry2 = np.diff(total2 >> FRACTION_BITS, axis=0, prepend=zero)
    carry3 = np.diff(total3 >> FRACTION_BITS, axis=0, prepend=zero)

    carry2_before = np.vstack([carry2_d[None], carry2])[:-1]
    carries3 = np.vstack([carry3_dd[None], carry3_d[None], carry3])
    y = carry1 + carry2 - carry2_before + carry3 - 2 * carries3[1:-1] + carries3[:-2]

    third = np.vstack([acc3_dd[None], acc3_d[None], acc3[None], total3 & FRACTION_MASK])
    m = -(third[2:-1] - 2 * third[1:-2] + third[:-3])

    after = (total1[-1] & FRACTION_MASK, total2[-1] & FRACTION_MASK, third[-1], third[-2], third[-3],
             carry2[-1], carries3[-1], carries3[-2])
    return y, m, after


def xorshift(state):
    state = state ^ ((state << 13) & 0xFFFFFFFF)
    state = state ^ (state >> 17)
    return state ^ ((state << 5) & 0xFFFFFFFF)


def dither_block(state, seed, length):
    """States of the dither generator after each of the next falling edges."""
    states = []
    for _ in range(length):
        if np.ndim(state):
            state = np.where(state == 0, seed, xorshift(state))
        else:
            state = seed if state == 0 else xorshift(state)
        states.append(state)
    return np.array(states, dtype=np.int64)


# DAC SIGMA-DELTA
def sigma_delta(level, error1, error2):
    """Code and error of one step, level in codes Q8.16 from 0 to 255.

    Second-order error feedback, first order within one code of either end, so the
    quantizer never saturates.
    """
    second_order = (level - CODE_ONE).view(np.uint64) < CODE_HIGH - CODE_ONE
    shaped = level + error1 + second_order * (error1 - error2)
    return shaped >> 16, shaped & 0xFFFF


class LoopLogic:
    """Bit-true mirror of loop_logic, one lane a column, stepped edge by edge of ref_direct."""

    def __init__(self, settings, lanes):
        self.lanes = lanes
        self.settings = settings_arrays(settings, lanes)
        settings = self.settings
        zeros = np.zeros(lanes, dtype=np.int64)

        # fixed derived settings
        self.fcw_integer = settings["fcw"] >> FRACTION_BITS
        self.frac = settings["fcw"] & FRACTION_MASK
        self.preset_s = (settings["pml_preset"] + 2) << 4
        self.preset_integrator = settings["preset_code"] << 32
        self.staging = settings["hold_acq"] == 0
        self.fine_steps = (settings["fine_steps"] == 1) & self.staging
        self.any_fine_steps = bool(self.fine_steps.any())
        seeds = np.where(settings["dither_seed"] == 0, SEED, settings["dither_seed"])
        self.seed = int(seeds[0]) if np.all(seeds == seeds[0]) else seeds

        # reset and start
        self.reset_count = 0
        self.decided = False
        self.previous = np.zeros(lanes, dtype=bool)
        self.running = np.zeros(lanes, dtype=bool)
        self.all_running = False

        # modulator and dither, a block of edges ahead
        self.registers = (zeros,) * 8
        self.dither_state = 0 if np.ndim(self.seed) == 0 else zeros.copy()
        self.index = BLOCK
        self.y = zeros.copy()
        self.ratio_up = (self.fcw_integer + 1) & 31
        self.ratio_down = (self.fcw_integer - 1) & 31

        # accumulator
        self.s_raw = zeros.copy()
        self.m_raw = zeros.copy()
        self.delta_raw = zeros.copy()
        self.phi_raw = zeros.copy()
        self.dither_now = 0
        self.dtc = zeros.copy()
        self.gain_raw = zeros.copy()
        self.m_sign = zeros.copy()
        self.step_shift = zeros.copy()
        self.step_count = zeros.copy()
        self.steps_settled = False
        self.fine = np.zeros(lanes, dtype=bool)
        self.any_fine = False
        self.run = zeros.copy()
        self.set_step_size(self.fine)

        # filter
        self.integrator_raw = zeros.copy()
        self.error1, self.error2 = zeros.copy(), zeros.copy()
        self.filter_code = zeros.copy()
        self.gear = zeros.copy()
        self.stage_count = zeros.copy()
        self.gains_of_gear()

    # OUTPUTS
    @property
    def code(self):
        if self.all_running:
            return self.filter_code
        return np.where(self.running, self.filter_code, self.settings["preset_code"])

    @property
    def band(self):
        return self.settings["band"]

    @property
    def phi(self):
        return self.phi_raw / 2.0**FRACTION_BITS

    @property
    def integrator(self):
        return self.integrator_raw / 2.0**32

    @property
    def s(self):
        return self.s_raw / 16.0

    @property
    def m(self):
        return self.m_raw / 2.0**FRACTION_BITS

    @property
    def delta(self):
        """Delay asked of the DTC for the next edge, oscillator cycles."""
        return self.delta_raw / 2.0**FRACTION_BITS

    @property
    def gain(self):
        """DTC gain in use, codes per oscillator cycle."""
        gain = self.gain_raw if self.all_running else np.where(self.running, self.gain_raw,
                                                                self.settings["dtc_gain"])
        return gain / 2.0**16

    def gains_of_gear(self):
        settings, gear = self.settings, self.gear
        tracking = gear == TRACKING
        self.kp = np.where(tracking, settings["kp_track_mantissa"], settings["kp_mantissa"])
        self.ki = np.where(tracking, settings["ki_track_mantissa"], settings["ki_mantissa"]) << 13
        self.kp_total = np.where(tracking, settings["kp_track_shift"],
                                 settings["kp_shift"] + gear * settings["kp_stage_shift"])
        self.ki_total = np.where(tracking, settings["ki_track_shift"],
                                 settings["ki_shift"] + gear * settings["ki_stage_shift"])
        # Held lanes stay in acquisition, so the stages need no more steps once every other
        # lane tracks.
        self.settled = bool(np.all(self.running & np.where(self.staging, tracking, gear == 0)))
        self.fine_allowed = self.fine_steps & tracking & self.running

    def set_step_size(self, fine):
        self.fine = fine
        self.any_fine = bool(fine.any())
        self.step_size = np.where(fine, 1, 16)
        self.dither_shift = 3 * fine.astype(np.int64)

    def next_block(self):
        self.block_y, block_m, self.registers = modulator_block(self.registers, self.frac, BLOCK)
        states = dither_block(self.dither_state, self.seed, BLOCK)
        self.dither_state = states[-1]
        dither = states >> 13
        if dither.ndim == 1:
            dither = dither[:, None]
        self.block_m = block_m
        self.block_sign = np.sign(block_m)
        self.block_delta = block_m + OFFSET + dither
        self.block_dither = dither
        self.index = 0

    # RISING EDGE
    # The word for either decision, with the carry of S for fine steps
    def rise(self):
        base = self.fcw_integer + self.y
        if self.any_fine:
            raised = self.s_raw + 15
            base = base - (raised >> 4)
            self.ratio_up = (base + ((raised + self.step_size) >> 4)) & 31
            self.ratio_down = (base + ((raised - self.step_size) >> 4)) & 31
        else:
            self.ratio_up = (base + 1) & 31
            self.ratio_down = (base - 1) & 31

    def ratio(self, decision):
        return np.where(decision, self.ratio_up, self.ratio_down)

    # FALLING EDGE
    def fall(self, decision):
        decision = np.asarray(decision, dtype=bool)
        step = 2 * decision.astype(np.int64) - 1

        # phase error of this edge, D + M - delta, in which M and D cancel
        if self.any_fine:
            phi = (self.s_raw << 15) - OFFSET - (self.dither_now >> self.dither_shift)
        else:
            phi = (self.s_raw << 15) - (OFFSET + self.dither_now)
        self.phi_raw = phi

        # The core's registers stay in reset for two falling edges after rst_n rises.
        if self.reset_count < 2:
            self.reset_count += 1
            return
        if self.index == BLOCK:
            self.next_block()
        k = self.index
        self.index = k + 1
        settings = self.settings
        running = self.running

        # modulator
        self.y = self.block_y[k]
        self.m_raw = self.block_m[k]

        # S, and the return from fine steps after a run of one sign
        fine_before = self.any_fine
        if fine_before:
            s_next = self.s_raw + step * self.step_size
            run = self.fine * (1 + (decision == self.previous) * self.run)
            leave = run == RUN_LIMIT
            leaving = bool(leave.any())
            if leaving:
                s_next = np.where(leave, (s_next + 15) & ~15, s_next)
            s_next = wrap(s_next, 20)
        else:
            s_next = wrap(self.s_raw + 16 * step, 20)
            run = 0
            leave = False
            leaving = False

        # step size for the next edge
        if not self.any_fine_steps:
            fine_next = self.fine
        elif self.settled:
            fine_next = self.fine_allowed & ~leave if leaving else self.fine_allowed
        else:
            gear, done = self.gear, self.stage_count == STAGE_CYCLES - 1
            tracking_next = running & ((gear == TRACKING) | ((gear == TRACKING - 1) & done))
            fine_next = self.fine_steps & tracking_next & ~leave
        changing = fine_next is not self.fine and not np.array_equal(fine_next, self.fine)
        if changing:
            self.set_step_size(fine_next)
        dither_shift = self.dither_shift

        # DTC code for the next edge, with the gain before this edge's update
        if fine_before or self.any_fine:
            fraction = ((s_next + 15) & ~15) - s_next
            delta = self.block_m[k] + OFFSET + (fraction << 15) + (self.block_dither[k] >> dither_shift)
        else:
            delta = self.block_delta[k]
        self.delta_raw = delta
        gain = self.gain_raw if self.all_running else np.where(running, self.gain_raw, settings["dtc_gain"])
        self.dtc = np.minimum((delta * gain) >> 35, 255)

        # gain estimate
        gain_next = np.minimum(self.gain_raw - self.m_sign * step * (self.gain_raw >> self.step_shift), GAIN_MAX)
        self.m_sign = self.block_sign[k]
        dither_row = self.block_dither[k]
        self.dither_now = dither_row[0] if dither_row.shape[0] == 1 else dither_row

        # filter
        phi_limited = np.minimum(np.maximum(phi, PHI_MIN), PHI_MAX)
        kp_term = (phi_limited * self.kp) >> self.kp_total
        ki_term = (phi_limited * self.ki) >> self.ki_total
        integrator_next = np.minimum(np.maximum(self.integrator_raw - ki_term, 0), INTEGRATOR_MAX)
        level = np.minimum(np.maximum(((integrator_next >> 13) - kp_term) >> 3, 0), CODE_TOP)
        code_next, error_next = sigma_delta(level, self.error1, self.error2)

        # register updates
        if self.all_running:
            self.s_raw, self.gain_raw = s_next, gain_next
            self.integrator_raw, self.filter_code = integrator_next, code_next
            self.error1, self.error2 = error_next, self.error1
        else:
            load = ~running & (decision != self.previous) if self.decided else np.zeros(self.lanes, dtype=bool)
            self.s_raw = np.where(load, self.preset_s, np.where(running, s_next, self.s_raw))
            self.gain_raw = np.where(running, gain_next, settings["dtc_gain"])
            self.integrator_raw = np.where(load, self.preset_integrator,
                                           np.where(running, integrator_next, self.integrator_raw))
            self.filter_code = np.where(load, settings["preset_code"],
                                        np.where(running, code_next, self.filter_code))
            self.error1, self.error2 = (np.where(running, error_next, 0),
                                        np.where(running, self.error1, 0))
            self.decided = True
            self.running = running | load
            self.all_running = bool(self.running.all())
        self.previous = decision
        self.run = run

        # gain estimate step
        if not self.steps_settled:
            final = settings["lms_final_shift"]
            shift_next = self.step_shift + (self.step_count == STEP_CYCLES - 1) * (self.step_shift < final)
            self.step_shift = np.where(running, shift_next, settings["lms_shift"])
            self.step_count = np.where(running, (self.step_count + 1) & (STEP_CYCLES - 1), 0)
            self.steps_settled = self.all_running and bool(np.all(self.step_shift >= final))

        # gear stages, restarted on leaving fine steps
        if leaving:
            self.step_gears(self.staging & running & ~leave)
        elif not self.settled:
            self.step_gears(self.staging & running)

    def step_gears(self, staging):
        gear = self.gear
        advancing = gear != TRACKING
        gear_next = staging * (gear + advancing * (self.stage_count == STAGE_CYCLES - 1))
        self.stage_count = staging * ((self.stage_count + advancing) & (STAGE_CYCLES - 1))
        changed = not np.array_equal(gear_next, gear)
        self.gear = gear_next
        if changed or not self.all_running:
            self.gains_of_gear()
