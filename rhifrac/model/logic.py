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


class Constants(dict):
    """0-d arrays of integers, made on first use.

    NumPy takes a Python int operand on a small array through a slower path than a 0-d
    array, and the edge loops run about fifty operations an edge.
    """

    def __missing__(self, value):
        array = self[value] = np.array(value, dtype=np.int64)
        return array


C = Constants()

# Carry of S into the ratio for an up and a down step, the change of (S + 15) >> 4 over the
# step, by S mod 16 in fine steps (0 to 15) and in whole steps (16 to 31)
CARRY_UP = np.array([((j + 15) % 16 + 1) >> 4 for j in range(16)] + [1] * 16, dtype=np.int64)
CARRY_DOWN = np.array([((j + 15) % 16 - 1) >> 4 for j in range(16)] + [-1] * 16, dtype=np.int64)
# the DTC's fraction of S, S rounded up to whole cycles less S, Q.19 by S mod 16
FRACTIONS = np.array([(-j & 15) << 15 for j in range(16)], dtype=np.int64)
STEPS = np.array([-1, 1], dtype=np.int64)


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
    if np.ndim(state):
        for _ in range(length):
            state = np.where(state == 0, seed, xorshift(state))
            states.append(state)
    else:
        state, seed = int(state), int(seed)
        for _ in range(length):
            state = seed if state == 0 else xorshift(state)
            states.append(state)
    return np.array(states, dtype=np.int64)


# DAC SIGMA-DELTA
def sigma_delta(level, error1, error2):
    """Code and error of one step, level in codes Q8.16 from 0 to 255.

    Second-order error feedback, first order within one code of either end, so the
    quantizer never saturates.
    """
    second_order = (level - C[CODE_ONE]).view(np.uint64) < C[CODE_HIGH - CODE_ONE]
    shaped = level + error1 + second_order * (error1 - error2)
    return shaped >> C[16], shaped & C[0xFFFF]


class ScaledState:
    """The logic's registers in cycles and codes, from their raw values."""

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

    def edge_index(self):
        """This edge's place in the modulator's block, or None while the core is held in reset.

        The core's registers stay in reset for two falling edges after rst_n rises.
        """
        if self.reset_count < 2:
            self.reset_count += 1
            return None
        if self.index == BLOCK:
            self.next_block()
        k = self.index
        self.index = k + 1
        return k


class LoopLogic(ScaledState):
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
        # The modulator keeps y within -3 to 4 and S adds at most one, so words of 4 to 26
        # never wrap the 5-bit ratio.
        self.ratio_wraps = bool(np.any((self.fcw_integer < 4) | (self.fcw_integer > 26)))
        self.run_limit = C[RUN_LIMIT]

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
        self.s_low = zeros.copy()                  # S mod 16, for the next rising edge
        self.m_raw = zeros.copy()
        self.delta_raw = zeros.copy()
        self.phi_raw = zeros.copy()
        self.phi_offset = np.full(lanes, OFFSET)
        self.dtc = zeros.copy()
        self.gain_raw = zeros.copy()
        self.m_sign = zeros.copy()
        self.step_shift = zeros.copy()
        self.step_count = zeros.copy()
        self.steps_settled = False
        self.fine = np.zeros(lanes, dtype=bool)
        self.any_fine = False
        self.run = zeros.copy()
        self.block_dither = None
        self.plain_block = self.dtc_inside = self.phi_inside = False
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
        # Kp and Ki side by side, so one product and one shift give both terms
        self.filter_gains = np.stack([self.kp, self.ki])
        self.filter_shifts = np.stack([self.kp_total, self.ki_total])
        # Held lanes stay in acquisition, so the stages need no more steps once every other
        # lane tracks.
        self.settled = bool(np.all(self.running & np.where(self.staging, tracking, gear == 0)))
        self.fine_allowed = self.fine_steps & tracking & self.running

    def set_step_size(self, fine):
        self.fine = fine
        self.any_fine = bool(fine.any())
        self.fine_count = fine.astype(np.int64)
        self.step_size = np.where(fine, 1, 16)
        self.carry_select = np.where(fine, 0, 16)
        self.dither_shift = 3 * self.fine_count
        # The run of one sign is zero in whole steps, so that the edge loop counts it
        # without the step size.
        self.run = self.run * self.fine_count
        self.shift_block()

    def next_block(self):
        self.block_y, self.block_m, self.registers = modulator_block(self.registers, self.frac, BLOCK)
        states = dither_block(self.dither_state, self.seed, BLOCK)
        self.dither_state = states[-1]
        dither = states >> 13
        self.block_dither = dither[:, None] if dither.ndim == 1 else dither
        self.block_sign = np.sign(self.block_m)
        self.shift_block()
        self.index = 0

        # A block in which S cannot reach its wrap, nor the gain estimate its top, needs
        # neither check, nor the clamp of the DTC code when the largest delay at the largest
        # gain stays under code 256. S moves by 31 at most an edge, and the gain by one step.
        self.plain_block = self.dtc_inside = False
        if self.all_running and self.steps_settled:
            gain_top = float(self.gain_raw.max()) * (1 + 2.0**-int(self.step_shift.min()))**BLOCK * (1 + 1e-9)
            self.plain_block = int(np.abs(self.s_raw).max()) + 31 * BLOCK < 1 << 19 and gain_top < GAIN_MAX
            delta_top = int((self.block_m + self.block_dither).max()) + OFFSET + (15 << 15)
            self.dtc_inside = self.plain_block and delta_top * gain_top < 256 * 2.0**35 * (1 - 1e-9)

    def shift_block(self):
        """OFFSET plus the dither at the step size in force, the part of phi beside S, and
        the same with M added, the DTC delay less the fraction of S."""
        if self.block_dither is not None:
            self.block_offset = OFFSET + (self.block_dither >> self.dither_shift)
            self.block_delta = self.block_m + self.block_offset

    # RISING EDGE
    # The word for either decision, with the carry of S for fine steps
    def rise(self):
        base = self.fcw_integer + self.y
        if self.any_fine:
            column = self.s_low | self.carry_select
            up = base + CARRY_UP.take(column)
            down = base + CARRY_DOWN.take(column)
        else:
            up = base + C[1]
            down = base - C[1]
        if self.ratio_wraps:
            up, down = up & C[31], down & C[31]
        self.ratio_up, self.ratio_down = up, down

    def ratio(self, decision):
        return np.where(decision, self.ratio_up, self.ratio_down)

    # FALLING EDGE
    def fall(self, decision):
        decision = np.asarray(decision, dtype=bool)
        if self.all_running:
            self.fall_running(decision)
            return
        step = 2 * decision.astype(np.int64) - 1

        # phase error of this edge, D + M - delta, in which M and D cancel
        phi = (self.s_raw << C[15]) - self.phi_offset
        self.phi_raw = phi

        k = self.edge_index()
        if k is None:
            return
        settings = self.settings
        running = self.running

        # modulator
        self.y = self.block_y[k]
        self.m_raw = self.block_m[k]

        # S, and the return from fine steps after a run of one sign
        fine_before = self.any_fine
        if fine_before:
            s_next = self.s_raw + step * self.step_size
            self.run = run = self.fine * (1 + (decision == self.previous) * self.run)
            leave = run == self.run_limit
            leaving = bool(leave.any())
            if leaving:
                s_next = np.where(leave, (s_next + 15) & ~15, s_next)
            s_next = wrap(s_next, 20)
        else:
            s_next = wrap(self.s_raw + 16 * step, 20)
            self.run = 0
            leave = False
            leaving = False

        # step size for the next edge
        if not self.any_fine_steps:
            fine_next = self.fine
        else:
            gear, done = self.gear, self.stage_count == STAGE_CYCLES - 1
            tracking_next = running & ((gear == TRACKING) | ((gear == TRACKING - 1) & done))
            fine_next = self.fine_steps & tracking_next & ~leave
        if not np.array_equal(fine_next, self.fine):
            self.set_step_size(fine_next)

        # DTC code for the next edge, with the gain before this edge's update
        if fine_before or self.any_fine:
            delta = self.block_delta[k] + ((-s_next & 15) << 15)
        else:
            delta = self.block_delta[k]
        self.delta_raw = delta
        gain = np.where(running, self.gain_raw, settings["dtc_gain"])
        self.dtc = np.minimum((delta * gain) >> 35, 255)

        # gain estimate
        gain_next = np.minimum(self.gain_raw - self.m_sign * step * (self.gain_raw >> self.step_shift), GAIN_MAX)
        self.m_sign = self.block_sign[k]
        self.phi_offset = self.block_offset[k]

        # filter
        integrator_next, code_next, error_next = self.loop_filter(phi)

        # register updates
        load = ~running & (decision != self.previous) if self.decided else np.zeros(self.lanes, dtype=bool)
        self.s_raw = np.where(load, self.preset_s, np.where(running, s_next, self.s_raw))
        self.s_low = self.s_raw & 15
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

    def fall_running(self, decision):
        """The falling edge once every lane has left reset and loaded its presets.

        The same update as the start-up edges with every lane running, in fewer array
        operations, because the edge loops spend their time in NumPy's fixed cost a call.
        """
        phi = (self.s_raw << C[15]) - self.phi_offset
        self.phi_raw = phi
        if self.index == BLOCK:
            self.next_block()
        k = self.index
        self.index = k + 1
        step = STEPS.take(decision)
        plain = self.plain_block

        # S moves by 31 at most an edge, so from |S| of 1007 or less phi stays inside its
        # limits for the next 32 edges.
        if not k & 31:
            self.phi_inside = int(np.abs(self.s_raw).max()) <= 1007

        # modulator
        self.y = self.block_y[k]
        self.m_raw = self.block_m[k]

        # S, and the return from fine steps after a run of one sign
        fine_before = self.any_fine
        leaving = False
        if fine_before:
            s_next = self.s_raw + step * self.step_size
            self.run = run = (decision == self.previous) * self.run + self.fine_count
            leave = run == self.run_limit
            leaving = np.count_nonzero(leave) != 0
            if leaving:
                s_next = np.where(leave, (s_next + C[15]) & C[~15], s_next)
        else:
            s_next = self.s_raw + (step << C[4])
            self.run = 0
        if not plain:
            s_next = ((s_next + C[1 << 19]) & C[(1 << 20) - 1]) - C[1 << 19]

        # step size for the next edge
        if self.any_fine_steps:
            if self.settled:
                fine_next = self.fine_allowed & ~leave if leaving else self.fine_allowed
            else:
                gear, done = self.gear, self.stage_count == C[STAGE_CYCLES - 1]
                tracking_next = (gear == C[TRACKING]) | ((gear == C[TRACKING - 1]) & done)
                fine_next = self.fine_steps & tracking_next & ~leave if leaving else self.fine_steps & tracking_next
            if fine_next is not self.fine and not np.array_equal(fine_next, self.fine):
                self.set_step_size(fine_next)

        # DTC code for the next edge, with the gain before this edge's update
        if fine_before or self.any_fine:
            self.s_low = s_next & C[15]
            delta = self.block_delta[k] + FRACTIONS.take(self.s_low)
        else:
            delta = self.block_delta[k]
        self.delta_raw = delta
        self.phi_offset = self.block_offset[k]
        gain = self.gain_raw
        dtc = (delta * gain) >> C[35]
        self.dtc = dtc if self.dtc_inside else np.minimum(dtc, C[255])

        # gain estimate
        gain_next = gain - self.m_sign * step * (gain >> self.step_shift)
        self.gain_raw = gain_next if plain else np.minimum(gain_next, C[GAIN_MAX])
        self.m_sign = self.block_sign[k]

        # filter
        self.integrator_raw, self.filter_code, error = self.loop_filter(phi)
        self.error1, self.error2 = error, self.error1
        self.s_raw = s_next
        self.previous = decision

        # gain estimate step
        if not self.steps_settled:
            final = self.settings["lms_final_shift"]
            shift = self.step_shift
            self.step_shift = shift + (self.step_count == C[STEP_CYCLES - 1]) * (shift < final)
            self.step_count = (self.step_count + C[1]) & C[STEP_CYCLES - 1]
            self.steps_settled = bool(np.all(self.step_shift >= final))

        # gear stages, restarted on leaving fine steps
        if leaving:
            self.step_gears(self.staging & ~leave)
        elif not self.settled:
            self.step_gears(self.staging)

    def loop_filter(self, phi):
        """Integrator, DAC code and sigma-delta error after an edge with phase error phi."""
        limited = phi if self.phi_inside else np.minimum(np.maximum(phi, C[PHI_MIN]), C[PHI_MAX])
        # rows taken by index, since unpacking an array ends on a raised IndexError
        terms = (limited * self.filter_gains) >> self.filter_shifts
        kp_term, ki_term = terms[0], terms[1]
        integrator = np.minimum(np.maximum(self.integrator_raw - ki_term, C[0]), C[INTEGRATOR_MAX])
        level = ((integrator >> C[13]) - kp_term) >> C[3]

        # A level at least one code from either end needs no clamp, and the sigma-delta runs
        # second order in every lane.
        error1 = self.error1
        inside = (level - C[CODE_ONE]).view(np.uint64) < C[CODE_HIGH - CODE_ONE]
        if np.count_nonzero(inside) == self.lanes:
            shaped = level + error1 + (error1 - self.error2)
            return integrator, shaped >> C[16], shaped & C[0xFFFF]
        code, error = sigma_delta(np.minimum(np.maximum(level, C[0]), C[CODE_TOP]), error1, self.error2)
        return integrator, code, error

    def step_gears(self, staging):
        gear = self.gear
        advancing = gear != TRACKING
        gear_next = staging * (gear + advancing * (self.stage_count == STAGE_CYCLES - 1))
        self.stage_count = staging * ((self.stage_count + advancing) & (STAGE_CYCLES - 1))
        changed = not np.array_equal(gear_next, gear)
        self.gear = gear_next
        if changed or not self.all_running:
            self.gains_of_gear()


class LaneLogic(ScaledState):
    """The same mirror for a single lane in Python integers.

    A one-lane run spends its time in NumPy's cost a call, which plain integers do not pay,
    so long one-lane runs step this class about ten times faster. Its outputs are Python
    ints, bools and floats, and fall() takes a bool or a one-element array.
    """

    scalar = True

    def __init__(self, settings, lanes=1):
        if lanes != 1:
            raise ValueError(f"LaneLogic runs one lane, not {lanes}")
        self.lanes = 1
        self.settings = settings_arrays(settings, 1)
        self.value = value = {name: int(array[0]) for name, array in self.settings.items()}

        # fixed derived settings
        self.fcw_integer = value["fcw"] >> FRACTION_BITS
        self.frac = self.settings["fcw"] & FRACTION_MASK
        self.preset_s = (value["pml_preset"] + 2) << 4
        self.preset_integrator = value["preset_code"] << 32
        self.staging = value["hold_acq"] == 0
        self.fine_steps = value["fine_steps"] == 1 and self.staging
        self.seed = value["dither_seed"] or SEED
        self.run_limit = RUN_LIMIT

        # reset and start
        self.reset_count = 0
        self.decided = False
        self.previous = False
        self.running = False

        # modulator and dither, a block of edges ahead
        self.registers = (np.zeros(1, dtype=np.int64),) * 8
        self.dither_state = 0
        self.index = BLOCK
        self.y = 0
        self.ratio_up = (self.fcw_integer + 1) & 31
        self.ratio_down = (self.fcw_integer - 1) & 31

        # accumulator
        self.s_raw = 0
        self.m_raw = 0
        self.delta_raw = 0
        self.phi_raw = 0
        self.dither_now = 0
        self.dtc = 0
        self.gain_raw = 0
        self.m_sign = 0
        self.step_shift = 0
        self.step_count = 0
        self.steps_settled = False
        self.run = 0
        self.set_step_size(False)

        # filter
        self.integrator_raw = 0
        self.error1 = self.error2 = 0
        self.filter_code = 0
        self.gear = 0
        self.stage_count = 0
        self.gains_of_gear()

    # OUTPUTS
    @property
    def all_running(self):
        return self.running

    @property
    def code(self):
        return self.filter_code if self.running else self.value["preset_code"]

    @property
    def band(self):
        return self.value["band"]

    @property
    def gain(self):
        return (self.gain_raw if self.running else self.value["dtc_gain"]) / 2.0**16

    def gains_of_gear(self):
        value, gear = self.value, self.gear
        tracking = gear == TRACKING
        if tracking:
            self.kp, self.kp_total = value["kp_track_mantissa"], value["kp_track_shift"]
            self.ki, self.ki_total = value["ki_track_mantissa"] << 13, value["ki_track_shift"]
        else:
            self.kp, self.kp_total = value["kp_mantissa"], value["kp_shift"] + gear * value["kp_stage_shift"]
            self.ki = value["ki_mantissa"] << 13
            self.ki_total = value["ki_shift"] + gear * value["ki_stage_shift"]
        self.settled = self.running and (tracking if self.staging else gear == 0)
        self.fine_allowed = self.fine_steps and tracking and self.running

    def set_step_size(self, fine):
        self.fine = fine
        self.step_size = 1 if fine else 16
        self.dither_shift = 3 if fine else 0

    def next_block(self):
        block_y, block_m, self.registers = modulator_block(self.registers, self.frac, BLOCK)
        states = dither_block(self.dither_state, self.seed, BLOCK)
        self.dither_state = int(states[-1])
        self.block_y = block_y[:, 0].tolist()
        self.block_m = block_m[:, 0].tolist()
        self.block_sign = np.sign(block_m[:, 0]).tolist()
        self.block_dither = (states >> 13).tolist()
        self.index = 0

    # RISING EDGE
    def rise(self):
        base = self.fcw_integer + self.y
        if self.fine:
            raised = self.s_raw + 15
            base -= raised >> 4
            self.ratio_up = (base + ((raised + 1) >> 4)) & 31
            self.ratio_down = (base + ((raised - 1) >> 4)) & 31
        else:
            self.ratio_up = (base + 1) & 31
            self.ratio_down = (base - 1) & 31

    def ratio(self, decision):
        return self.ratio_up if decision else self.ratio_down

    # FALLING EDGE
    def fall(self, decision):
        decision = bool(decision)
        step = 1 if decision else -1

        # phase error of this edge
        phi = (self.s_raw << 15) - OFFSET - (self.dither_now >> self.dither_shift)
        self.phi_raw = phi
        k = self.edge_index()
        if k is None:
            return
        value = self.value
        running = self.running

        # modulator
        self.y = self.block_y[k]
        m = self.m_raw = self.block_m[k]

        # S, and the return from fine steps after a run of one sign
        fine_before = self.fine
        leave = False
        if fine_before:
            s_next = self.s_raw + step
            run = self.run + 1 if decision == self.previous else 1
            leave = run == self.run_limit
            if leave:
                s_next = (s_next + 15) & ~15
        else:
            s_next = self.s_raw + 16 * step
            run = 0
        s_next = ((s_next + (1 << 19)) & ((1 << 20) - 1)) - (1 << 19)

        # step size for the next edge
        if not self.fine_steps:
            fine_next = self.fine
        elif self.settled:
            fine_next = self.fine_allowed and not leave
        else:
            gear = self.gear
            tracking_next = running and (gear == TRACKING or (gear == TRACKING - 1 and
                                                              self.stage_count == STAGE_CYCLES - 1))
            fine_next = tracking_next and not leave
        if fine_next != self.fine:
            self.set_step_size(fine_next)

        # DTC code for the next edge, with the gain before this edge's update
        dither = self.block_dither[k]
        delta = m + OFFSET + (dither >> self.dither_shift)
        if fine_before or self.fine:
            delta += (((s_next + 15) & ~15) - s_next) << 15
        self.delta_raw = delta
        gain = self.gain_raw if running else value["dtc_gain"]
        self.dtc = min((delta * gain) >> 35, 255)

        # gain estimate
        gain_raw = self.gain_raw
        gain_next = min(gain_raw - self.m_sign * step * (gain_raw >> self.step_shift), GAIN_MAX)
        self.m_sign = self.block_sign[k]
        self.dither_now = dither

        # filter
        limited = min(max(phi, PHI_MIN), PHI_MAX)
        integrator = min(max(self.integrator_raw - ((limited * self.ki) >> self.ki_total), 0), INTEGRATOR_MAX)
        level = min(max(((integrator >> 13) - ((limited * self.kp) >> self.kp_total)) >> 3, 0), CODE_TOP)
        error1 = self.error1
        shaped = level + error1 + (error1 - self.error2 if CODE_ONE <= level < CODE_HIGH else 0)

        # register updates
        if running:
            self.s_raw, self.gain_raw = s_next, gain_next
            self.integrator_raw, self.filter_code = integrator, shaped >> 16
            self.error1, self.error2 = shaped & 0xFFFF, error1
        else:
            if self.decided and decision != self.previous:
                self.s_raw, self.integrator_raw = self.preset_s, self.preset_integrator
                self.filter_code = value["preset_code"]
                self.running = True
            self.gain_raw = value["dtc_gain"]
            self.error1 = self.error2 = 0
            self.decided = True
        self.previous = decision
        self.run = run

        # gain estimate step
        if not self.steps_settled:
            final = value["lms_final_shift"]
            if running:
                self.step_shift += self.step_count == STEP_CYCLES - 1 and self.step_shift < final
                self.step_count = (self.step_count + 1) & (STEP_CYCLES - 1)
            else:
                self.step_shift, self.step_count = value["lms_shift"], 0
            self.steps_settled = self.running and self.step_shift >= final

        # gear stages, restarted on leaving fine steps
        if leave:
            self.step_gears(False)
        elif not self.settled:
            self.step_gears(self.staging and running)

    def step_gears(self, staging):
        gear = self.gear
        advancing = gear != TRACKING
        if staging:
            self.gear = gear + (advancing and self.stage_count == STAGE_CYCLES - 1)
            self.stage_count = (self.stage_count + advancing) & (STAGE_CYCLES - 1)
        else:
            self.gear = self.stage_count = 0
        if self.gear != gear or not self.running:
            self.gains_of_gear()
