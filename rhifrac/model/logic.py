import numpy as np

# SETTINGS
# Keys and defaults follow the co-simulation wrapper's plusargs. Each value is an int or an
# int array of one entry a lane, cut to its port's width as the wrapper does. The mirror
# reads them once, so a lane whose settings change needs a new mirror.
#   fcw                frequency word, 5 integer and 19 fractional bits
#   band               band select, 0 to 15
#   preset_code        DAC code until the first edge out of reset, and the integrator's load then
#   pml_preset         phase error at load, cycles, 8-bit signed
#   dtc_gain           start of the DTC gain estimate, codes per oscillator cycle, Q8.16, taken at reset
#   lms_shift          first step of the gain estimate, 2^-lms_shift of the estimate a decision
#   lms_final_shift    the step halves every 2048 learning edges until it reaches this shift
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
#   hold_acq           1 holds the acquisition gear (the control's level from reset on)
#   fine_steps         1 steps S by 1/16 cycle in the tracking gear (fine_enable's level)
#   setup_edges        edges of the wrapper's set-up clock with the loop enabled before the
#                      reference's first edge, 0 for a start on the reference itself
#   idle_edges         edges of the set-up clock with the core out of reset before the
#                      sequencer's preset, which the wrapper reports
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
    "setup_edges": 0,
    "idle_edges": 0,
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
    "setup_edges": 8,
    "idle_edges": 8,
}

SIGNED = {"pml_preset"}

# CONTROLS
# The sequencer's controls of the core, with their widths. A control given to control() is
# sampled by the next fall(), the update of the next rising edge of ref_direct; pulses last
# for that edge and levels hold until changed.
CONTROLS = {
    "loop_enable": 1,
    "realign": 1,
    "clear_s": 1,
    "integrator_load": 1,
    "load_code": 8,
    "integrator_add": 1,
    "add_codes": 18,
    "restage": 1,
    "hold_acq": 1,
    "fine_enable": 1,
    "ratio_override": 1,
    "ratio_value": 5,
}
PULSES = ("realign", "clear_s", "integrator_load", "integrator_add", "restage")
SIGNED_CONTROLS = {"add_codes"}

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
S_MAX = (1 << 19) - 16                 # whole cycles, so a raise stays inside
S_MIN = -(1 << 19)
FALLBACK_PHI = 8 << FRACTION_BITS
DTC_TOP_CYCLES = 11 << (FRACTION_BITS - 1)    # 5.5 cycles, where the code stops
WORD_OPEN, WORD_ALIGN, WORD_RUN, WORD_FORCED = 0, 1, 2, 3
SEARCH_RATIO = 16                      # the sequencer's ratio until it starts the loop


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


def cut(name, value, bits, signed):
    return wrap(value, bits) if signed else value & ((1 << bits) - 1)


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
        arrays[name] = cut(name, value, WIDTHS[name], name in SIGNED)
    return arrays


def control_arrays(values, lanes):
    unknown = set(values) - set(CONTROLS)
    if unknown:
        raise KeyError(f"unknown logic controls: {', '.join(sorted(unknown))}")
    arrays = {}
    for name, value in values.items():
        value = np.asarray(value, dtype=np.int64)
        if value.ndim > 1 or (value.ndim == 1 and value.shape[0] != lanes):
            raise ValueError(f"control {name} has shape {value.shape}, not ({lanes},)")
        arrays[name] = cut(name, np.broadcast_to(value, (lanes,)).copy(), CONTROLS[name], name in SIGNED_CONTROLS)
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

    # PRESET START
    def plan_start(self, preset_start):
        """The preset start's timing. On a start on the reference the core's first edge out of
        reset takes the preset. With the wrapper's set-up clock the core first runs idle_edges
        edges with the sequencer's levels from reset, then the preset, then the rest of
        setup_edges with the loop enabled, all with pd_q low."""
        counts = [self.settings[name] for name in ("setup_edges", "idle_edges")]
        if any(np.any(count != count[0]) for count in counts):
            raise ValueError("every lane must have the same set-up edges")
        self.preset_start = preset_start
        self.setup_edges, self.idle_edges = (int(count[0]) for count in counts)
        self.preset_fall = 1 + (self.idle_edges if self.setup_edges else 0)
        if preset_start and self.setup_edges:
            self.control(ratio_override=1, ratio_value=SEARCH_RATIO, hold_acq=1, fine_enable=0)

    def start_controls(self):
        """The sequencer's controls of a preset start, given before the fall that samples them."""
        settings = self.settings
        if self.falls == self.preset_fall:
            values = dict(loop_enable=1, realign=1, integrator_load=1, load_code=settings["preset_code"])
            if self.setup_edges:
                values.update(clear_s=1, ratio_override=0, hold_acq=settings["hold_acq"])
            self.control(**values)
        elif self.setup_edges and self.falls == self.preset_fall + 1:
            self.control(fine_enable=settings["fine_steps"])

    def run_setup(self, late):
        """The falls of the set-up clock; the rising edge of the last is the reference's first."""
        if self.preset_start and self.setup_edges:
            for _ in range(self.idle_edges + self.setup_edges + 2):
                self.rise()
                self.fall(late)

    def edge_index(self):
        """This edge's place in the modulator's block, or None while the core is held in reset.

        The wrapper's reset synchronizer releases the core after the rising edge that takes the
        first decision, so the first fall() leaves the registers in reset.
        """
        if self.reset_count < 1:
            self.reset_count += 1
            return None
        if self.index == BLOCK:
            self.next_block()
        k = self.index
        self.index = k + 1
        return k


class LoopLogic(ScaledState):
    """Bit-true mirror of loop_logic, one lane a column, stepped edge by edge of ref_direct.

    rise() is delayed edge k, where the ratio word for either decision is launched, and
    fall(decision) takes decision k: the DTC code of edge k+1 launched on falling edge k and
    the update of every register on rising edge k+1. With preset_start the mirror drives its
    own controls as the co-simulation wrapper does: the integrator loads preset_code, the
    loop is enabled and realigns on the first edge out of reset.
    """

    def __init__(self, settings, lanes, preset_start=True):
        self.lanes = lanes
        self.settings = settings_arrays(settings, lanes)
        settings = self.settings
        zeros = np.zeros(lanes, dtype=np.int64)
        self.no_lanes = np.zeros(lanes, dtype=bool)

        # fixed derived settings
        self.fcw_integer = settings["fcw"] >> FRACTION_BITS
        self.frac = settings["fcw"] & FRACTION_MASK
        self.preset_s = (settings["pml_preset"] + 2) << 4
        seeds = np.where(settings["dither_seed"] == 0, SEED, settings["dither_seed"])
        self.seed = int(seeds[0]) if np.all(seeds == seeds[0]) else seeds
        # The modulator keeps y within -3 to 4 and S adds at most one, so words of 4 to 26
        # never wrap the 5-bit ratio.
        self.ratio_wraps = bool(np.any((self.fcw_integer < 4) | (self.fcw_integer > 26)))
        self.run_limit = C[RUN_LIMIT]

        # controls
        self.falls = 0
        self.levels = control_arrays({name: 0 for name in CONTROLS}, lanes)
        self.levels["hold_acq"] = settings["hold_acq"].copy()
        self.levels["fine_enable"] = settings["fine_steps"].copy()
        self.pending = False
        self.levels_changed()

        # reset and start
        self.reset_count = 0
        self.started = False
        self.decided = np.zeros(lanes, dtype=bool)
        self.previous = np.zeros(lanes, dtype=bool)
        self.running = np.zeros(lanes, dtype=bool)
        self.all_running = False
        self.fallback = self.no_lanes

        # modulator and dither, a block of edges ahead
        self.registers = (zeros,) * 8
        self.dither_state = 0 if np.ndim(self.seed) == 0 else zeros.copy()
        self.index = BLOCK
        self.y = zeros.copy()
        self.word_mode = np.full(lanes, WORD_OPEN)
        self.words_running = False
        self.ratio_up = self.fcw_integer.copy()
        self.ratio_down = self.fcw_integer.copy()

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

        self.plan_start(preset_start)
        self.word_value = self.levels["ratio_value"]
        self.run_setup(self.no_lanes)

    # CONTROLS
    def control(self, **values):
        """Controls for the next fall(), each an int or an array of one value a lane."""
        arrays = control_arrays(values, self.lanes)
        self.levels.update(arrays)
        self.pending = self.pending or any(name in PULSES for name in arrays)
        self.levels_changed()

    def levels_changed(self):
        levels = self.levels
        self.staging = levels["hold_acq"] == 0
        self.fine_steps = (levels["fine_enable"] == 1) & self.staging
        self.any_fine_steps = bool(self.fine_steps.any())
        # every lane enabled and none overridden, so that only the start can hold a lane
        self.steady = bool(np.all(levels["loop_enable"] == 1) and not np.any(levels["ratio_override"]))
        if hasattr(self, "gear"):
            self.gains_of_gear()

    # OUTPUTS
    @property
    def code(self):
        """The DAC code: the filter's while running, else the integrator's, and preset_code
        before the first edge out of reset of a preset start, as the wrapper drives it."""
        if self.all_running:
            return self.filter_code
        if self.preset_start and not self.started:
            return self.settings["preset_code"].copy()
        return np.where(self.running, self.filter_code, self.integrator_raw >> 32)

    @property
    def integrator_code(self):
        return self.integrator_raw >> 32

    @property
    def band(self):
        return self.settings["band"]

    @property
    def gain(self):
        """DTC gain in use, codes per oscillator cycle."""
        gain = self.gain_raw if self.started else self.settings["dtc_gain"]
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
        self.settled = bool(np.all(self.running & np.where(self.staging, tracking,
                                                           (gear == 0) & (self.stage_count == 0))))
        self.fine_allowed = self.fine_steps & tracking & self.running
        self.staged = bool(np.any(gear != 0))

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

        # A block in which S cannot reach its limits, nor the gain estimate its top, needs
        # neither check, nor the limits of the DTC code when the largest delay at the largest
        # gain stays under code 256 and under 5.5 cycles. S moves by 31 at most an edge, and
        # the gain by one step of the largest step left.
        self.plain_block = self.dtc_inside = False
        if self.all_running:
            gain_top = float(self.gain_raw.max())
            learnable = self.fine_steps | self.fine
            if learnable.any():
                growth = (1 + 2.0**-int(self.step_shift[learnable].min()))**BLOCK
                gain_top = max(gain_top, float(self.gain_raw[learnable].max()) * growth)
            gain_top *= 1 + 1e-9
            self.plain_block = int(np.abs(self.s_raw).max()) + 31 * BLOCK < S_MAX and gain_top < GAIN_MAX
            # whole steps take the whole dither, fine steps an eighth of it and a fraction of S
            top_dither = int(self.block_dither.max())
            delta_top = OFFSET + max(int((self.block_m + self.block_dither).max()),
                                     int(self.block_m.max()) + (top_dither >> 3) + (15 << 15))
            self.dtc_inside = (self.plain_block and delta_top <= DTC_TOP_CYCLES
                               and delta_top * gain_top < 256 * 2.0**35 * (1 - 1e-9))

    def shift_block(self):
        """OFFSET plus the dither at the step size in force, the part of phi beside S, and
        the same with M added, the DTC delay less the fraction of S."""
        if self.block_dither is not None:
            self.block_offset = OFFSET + (self.block_dither >> self.dither_shift)
            self.block_delta = self.block_m + self.block_offset

    # DELAYED EDGE
    # The word for either decision, with the carry of S for fine steps
    def rise(self):
        base = self.fcw_integer + self.y
        if self.words_running and not self.any_fine:
            up, down = base + C[1], base - C[1]
        elif self.words_running:
            column = self.s_low | self.carry_select
            up = base + CARRY_UP.take(column)
            down = base + CARRY_DOWN.take(column)
        else:
            mode = self.word_mode
            column = self.s_low | self.carry_select
            step_up = np.where(mode == WORD_RUN, CARRY_UP.take(column), (mode == WORD_ALIGN).astype(np.int64))
            step_down = np.where(mode == WORD_RUN, CARRY_DOWN.take(column), -(mode == WORD_ALIGN).astype(np.int64))
            forced = mode == WORD_FORCED
            value = self.word_value
            up = np.where(forced, value, base + step_up)
            down = np.where(forced, value, base + step_down)
        if self.ratio_wraps or not self.words_running:
            up, down = up & C[31], down & C[31]
        self.ratio_up, self.ratio_down = up, down

    def ratio(self, decision):
        return np.where(decision, self.ratio_up, self.ratio_down)

    # FALLING EDGE AND THE NEXT RISING EDGE
    def fall(self, decision):
        decision = np.asarray(decision, dtype=bool)
        if self.preset_start:
            self.start_controls()
        self.falls += 1
        if self.all_running and self.steady and not self.pending:
            self.fall_running(decision)
            return
        self.fall_general(decision)

    def fall_general(self, decision):
        """Any edge: reset, start, controls and lanes not running, with every register's rule."""
        step = 2 * decision.astype(np.int64) - 1
        levels = self.levels
        self.word_value = levels["ratio_value"]

        # phase error of this edge, D + M - delta, in which M and D cancel
        phi = (self.s_raw << C[15]) - self.phi_offset
        self.phi_raw = phi

        # start
        running = self.running
        enabled = (levels["loop_enable"] == 1) & (levels["ratio_override"] == 0)
        realign = levels["realign"] == 1
        load = enabled & ~realign & ~running & self.decided & (decision != self.previous)
        running_next = enabled & ~realign & (running | load)
        self.word_mode = np.where(levels["ratio_override"] == 1, WORD_FORCED,
                                  np.where(levels["loop_enable"] == 0, WORD_OPEN,
                                           np.where(running_next, WORD_RUN, WORD_ALIGN)))

        k = self.edge_index()
        if k is None:
            self.words_running = False
            self.end_pulses()
            return
        settings = self.settings

        # modulator
        self.y = self.block_y[k]
        self.m_raw = self.block_m[k]

        # gears before the step
        gear, done = self.gear, self.stage_count == STAGE_CYCLES - 1
        hold_gear = ~running | (levels["hold_acq"] == 1) | (levels["restage"] == 1) | realign | ~enabled
        far = (phi > FALLBACK_PHI) | (phi < -FALLBACK_PHI)
        fallback_now = running & (gear != 0) & far
        tracking_next = ~hold_gear & ~fallback_now & ((gear == TRACKING) | ((gear == TRACKING - 1) & done))
        fine_allowed = (levels["fine_enable"] == 1) & tracking_next

        # S, and the return from fine steps after a run of one sign
        fine = self.fine
        run = self.fine_count * (1 + (decision == self.previous) * self.run)
        leave = run == RUN_LIMIT
        fine_next = fine_allowed & ~leave
        stepped = self.s_raw + running * step * self.step_size
        whole = np.where(fine_next, stepped, (stepped + 15) & ~15)
        s_next = np.minimum(np.maximum(whole, S_MIN), S_MAX)
        s_next = np.where(load | (levels["clear_s"] == 1), self.preset_s, s_next)
        if not np.array_equal(fine_next, fine):
            self.set_step_size(fine_next)

        # DTC code for the next edge, with the gain before this edge's update
        delta = self.block_delta[k] + ((-s_next & 15) << 15)
        self.delta_raw = delta
        gain = self.gain_raw if self.started else settings["dtc_gain"]
        limit = np.minimum((gain * 11) >> 17, 255)
        self.dtc = np.minimum((delta * gain) >> 35, limit)
        self.phi_offset = self.block_offset[k]

        # gain estimate, learning in fine steps
        learn = running & fine
        if not self.started:
            gain_next = settings["dtc_gain"].copy()
            self.step_shift = settings["lms_shift"].copy()
            self.step_count = np.zeros(self.lanes, dtype=np.int64)
        else:
            gain_next = np.where(learn, np.minimum(self.gain_raw - self.m_sign * step * (self.gain_raw >> self.step_shift),
                                                   GAIN_MAX), self.gain_raw)
            final = settings["lms_final_shift"]
            self.step_shift = self.step_shift + (learn & (self.step_count == STEP_CYCLES - 1)
                                                 & (self.step_shift < final))
            self.step_count = (self.step_count + learn) & (STEP_CYCLES - 1)
        self.gain_raw = gain_next
        self.m_sign = self.block_sign[k]

        # filter
        clamped = (phi > PHI_MAX) | (phi < PHI_MIN)
        limited = np.minimum(np.maximum(phi, PHI_MIN), PHI_MAX)
        kp_term = (limited * self.kp) >> self.kp_total
        ki_term = (limited * self.ki) >> self.ki_total
        add = np.where(levels["integrator_add"] == 1, levels["add_codes"] << 24, 0)
        integrator_next = np.minimum(np.maximum(self.integrator_raw - (running & ~clamped) * ki_term + add, 0),
                                     INTEGRATOR_MAX)
        level = np.minimum(np.maximum(((integrator_next >> 13) - kp_term) >> 3, 0), CODE_TOP)
        code_next, error_next = sigma_delta(level, self.error1, self.error2)
        integrator_load = levels["integrator_load"] == 1
        self.integrator_raw = np.where(integrator_load, levels["load_code"] << 32, integrator_next)
        restart = integrator_load | (~running & load)
        self.filter_code = np.where(integrator_load, levels["load_code"],
                                    np.where(running, code_next,
                                             np.where(load, integrator_next >> 32, self.filter_code)))
        error1 = np.where(restart, 0, np.where(running, error_next, self.error1))
        error2 = np.where(restart, 0, np.where(running, self.error1, self.error2))
        self.error1, self.error2 = error1, error2

        # registers
        self.s_raw = s_next
        self.s_low = s_next & 15
        self.run = np.where(fine, run, 0) * self.fine_count
        self.started = True
        self.decided = enabled
        self.previous = decision
        self.running = running_next
        self.all_running = bool(running_next.all())
        self.fallback = fallback_now
        self.words_running = bool(np.all(self.word_mode == WORD_RUN))
        self.steps_settled = bool(np.all(self.step_shift >= settings["lms_final_shift"]))

        # gear stages
        back = hold_gear | fallback_now | leave
        self.stage_count = np.where(back, 0, (self.stage_count + (gear != TRACKING)) & (STAGE_CYCLES - 1))
        self.gear = np.where(back, 0, gear + ((gear != TRACKING) & done))
        self.gains_of_gear()
        self.end_pulses()

    def end_pulses(self):
        if self.pending:
            for name in PULSES:
                self.levels[name] = np.zeros(self.lanes, dtype=np.int64)
            self.pending = False

    def fall_running(self, decision):
        """The edge once every lane runs with the loop enabled and no pulse, in fewer array
        operations, because the edge loops spend their time in NumPy's fixed cost a call."""
        phi = (self.s_raw << C[15]) - self.phi_offset
        self.phi_raw = phi
        if self.index == BLOCK:
            self.next_block()
        k = self.index
        self.index = k + 1
        step = STEPS.take(decision)
        plain = self.plain_block
        learning = self.fine_count

        # S moves by 31 at most an edge, so from |S| of 1007 or less phi stays inside its
        # limits for the next 32 edges.
        if not k & 31:
            self.phi_inside = int(np.abs(self.s_raw).max()) <= 1007

        # modulator
        self.y = self.block_y[k]
        self.m_raw = self.block_m[k]

        # lanes above acquisition whose phase error passed 8 cycles
        falling_back = False
        if self.staged:
            far = (phi + C[FALLBACK_PHI]).view(np.uint64) > C[2 * FALLBACK_PHI]
            fallback_now = far & (self.gear != C[0])
            falling_back = np.count_nonzero(fallback_now) != 0
        self.fallback = fallback_now if falling_back else self.no_lanes

        # S, and the return from fine steps after a run of one sign
        fine_before = self.any_fine
        leaving = False
        if fine_before:
            s_next = self.s_raw + step * self.step_size
            self.run = run = (decision == self.previous) * self.run + self.fine_count
            leave = run == self.run_limit
            leaving = np.count_nonzero(leave) != 0
        else:
            s_next = self.s_raw + (step << C[4])
            self.run = 0
        back = (leave | fallback_now) if leaving and falling_back else leave if leaving else (
            fallback_now if falling_back else None)

        # step size for the next edge
        if self.any_fine_steps or fine_before:
            if self.settled:
                fine_next = self.fine_allowed
            else:
                gear, done = self.gear, self.stage_count == C[STAGE_CYCLES - 1]
                tracking_next = (gear == C[TRACKING]) | ((gear == C[TRACKING - 1]) & done)
                fine_next = self.fine_steps & tracking_next
            if back is not None:
                fine_next = fine_next & ~back
            if fine_next is not self.fine and not np.array_equal(fine_next, self.fine):
                # lanes leaving fine steps round S up to whole cycles
                if fine_before:
                    s_next = np.where(self.fine & ~fine_next, (s_next + C[15]) & C[~15], s_next)
                self.set_step_size(fine_next)
        if not plain:
            s_next = np.minimum(np.maximum(s_next, C[S_MIN]), C[S_MAX])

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
        self.dtc = dtc if self.dtc_inside else np.minimum(dtc, np.minimum((gain * C[11]) >> C[17], C[255]))

        # gain estimate, learning in fine steps
        if fine_before:
            gain_next = gain - learning * self.m_sign * step * (gain >> self.step_shift)
            self.gain_raw = gain_next if plain else np.minimum(gain_next, C[GAIN_MAX])
            if not self.steps_settled:
                final = self.settings["lms_final_shift"]
                shift = self.step_shift
                self.step_shift = shift + learning * (self.step_count == C[STEP_CYCLES - 1]) * (shift < final)
                self.step_count = (self.step_count + learning) & C[STEP_CYCLES - 1]
                self.steps_settled = bool(np.all(self.step_shift >= final))
        self.m_sign = self.block_sign[k]

        # filter
        self.integrator_raw, self.filter_code, error = self.loop_filter(phi)
        self.error1, self.error2 = error, self.error1
        self.s_raw = s_next
        self.previous = decision

        # gear stages, restarted on leaving fine steps or falling back
        if back is not None:
            self.step_gears(self.staging & ~back)
        elif not self.settled:
            self.step_gears(self.staging)

    def loop_filter(self, phi):
        """Integrator, DAC code and sigma-delta error after an edge with phase error phi."""
        if self.phi_inside:
            terms = (phi * self.filter_gains) >> self.filter_shifts
            kp_term, ki_term = terms[0], terms[1]
        else:
            limited = np.minimum(np.maximum(phi, C[PHI_MIN]), C[PHI_MAX])
            # rows taken by index, since unpacking an array ends on a raised IndexError
            terms = (limited * self.filter_gains) >> self.filter_shifts
            kp_term, ki_term = terms[0], terms[1] * (limited == phi)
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
        if changed:
            self.gains_of_gear()


class LaneLogic(ScaledState):
    """The same mirror for a single lane in Python integers.

    A one-lane run spends its time in NumPy's cost a call, which plain integers do not pay,
    so long one-lane runs step this class about ten times faster. Its outputs are Python
    ints, bools and floats, and fall() takes a bool or a one-element array.
    """

    scalar = True

    def __init__(self, settings, lanes=1, preset_start=True):
        if lanes != 1:
            raise ValueError(f"LaneLogic runs one lane, not {lanes}")
        self.lanes = 1
        self.settings = settings_arrays(settings, 1)
        self.value = value = {name: int(array[0]) for name, array in self.settings.items()}

        # fixed derived settings
        self.fcw_integer = value["fcw"] >> FRACTION_BITS
        self.frac = self.settings["fcw"] & FRACTION_MASK
        self.preset_s = (value["pml_preset"] + 2) << 4
        self.seed = value["dither_seed"] or SEED

        # controls
        self.falls = 0
        self.levels = {name: 0 for name in CONTROLS}
        self.levels["hold_acq"] = value["hold_acq"]
        self.levels["fine_enable"] = value["fine_steps"]
        self.pending = False

        # reset and start
        self.reset_count = 0
        self.started = False
        self.decided = False
        self.previous = False
        self.running = False
        self.fallback = False

        # modulator and dither, a block of edges ahead
        self.registers = (np.zeros(1, dtype=np.int64),) * 8
        self.dither_state = 0
        self.index = BLOCK
        self.y = 0
        self.word_mode = WORD_OPEN
        self.ratio_value = 0
        self.ratio_up = self.ratio_down = self.fcw_integer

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
        self.run = 0
        self.fine = False

        # filter
        self.integrator_raw = 0
        self.error1 = self.error2 = 0
        self.filter_code = 0
        self.gear = 0
        self.stage_count = 0
        self.gains_of_gear()

        self.plan_start(preset_start)
        self.run_setup(False)

    # CONTROLS
    def control(self, **values):
        arrays = control_arrays(values, 1)
        for name, array in arrays.items():
            self.levels[name] = int(array[0])
        self.pending = self.pending or any(name in PULSES for name in arrays)

    # OUTPUTS
    @property
    def all_running(self):
        return self.running

    @property
    def code(self):
        if self.running:
            return self.filter_code
        if self.preset_start and not self.started:
            return self.value["preset_code"]
        return self.integrator_raw >> 32

    @property
    def integrator_code(self):
        return self.integrator_raw >> 32

    @property
    def band(self):
        return self.value["band"]

    @property
    def gain(self):
        return (self.gain_raw if self.started else self.value["dtc_gain"]) / 2.0**16

    def gains_of_gear(self):
        value, gear = self.value, self.gear
        if gear == TRACKING:
            self.kp, self.kp_total = value["kp_track_mantissa"], value["kp_track_shift"]
            self.ki, self.ki_total = value["ki_track_mantissa"] << 13, value["ki_track_shift"]
        else:
            self.kp, self.kp_total = value["kp_mantissa"], value["kp_shift"] + gear * value["kp_stage_shift"]
            self.ki = value["ki_mantissa"] << 13
            self.ki_total = value["ki_shift"] + gear * value["ki_stage_shift"]

    def next_block(self):
        block_y, block_m, self.registers = modulator_block(self.registers, self.frac, BLOCK)
        states = dither_block(self.dither_state, self.seed, BLOCK)
        self.dither_state = int(states[-1])
        self.block_y = block_y[:, 0].tolist()
        self.block_m = block_m[:, 0].tolist()
        self.block_sign = np.sign(block_m[:, 0]).tolist()
        self.block_dither = (states >> 13).tolist()
        self.index = 0

    # DELAYED EDGE
    def rise(self):
        base = self.fcw_integer + self.y
        mode = self.word_mode
        if mode == WORD_RUN:
            if self.fine:
                raised = self.s_raw + 15
                base -= raised >> 4
                self.ratio_up = (base + ((raised + 1) >> 4)) & 31
                self.ratio_down = (base + ((raised - 1) >> 4)) & 31
            else:
                self.ratio_up = (base + 1) & 31
                self.ratio_down = (base - 1) & 31
        elif mode == WORD_ALIGN:
            self.ratio_up = (base + 1) & 31
            self.ratio_down = (base - 1) & 31
        elif mode == WORD_OPEN:
            self.ratio_up = self.ratio_down = base & 31
        else:
            self.ratio_up = self.ratio_down = self.ratio_value

    def ratio(self, decision):
        return self.ratio_up if decision else self.ratio_down

    # FALLING EDGE AND THE NEXT RISING EDGE
    def fall(self, decision):
        decision = bool(decision)
        step = 1 if decision else -1
        if self.preset_start:
            self.start_controls()
        self.falls += 1
        levels = self.levels
        fine = self.fine

        # phase error of this edge
        phi = (self.s_raw << 15) - OFFSET - (self.dither_now >> (3 if fine else 0))
        self.phi_raw = phi

        # start
        running = self.running
        enabled = levels["loop_enable"] == 1 and levels["ratio_override"] == 0
        realign = levels["realign"] == 1
        load = enabled and not realign and not running and self.decided and decision != self.previous
        running_next = enabled and not realign and (running or load)
        if levels["ratio_override"]:
            self.word_mode = WORD_FORCED
        elif not levels["loop_enable"]:
            self.word_mode = WORD_OPEN
        else:
            self.word_mode = WORD_RUN if running_next else WORD_ALIGN
        self.ratio_value = levels["ratio_value"]

        k = self.edge_index()
        if k is None:
            self.end_pulses()
            return
        value = self.value

        # modulator
        self.y = self.block_y[k]
        m = self.m_raw = self.block_m[k]

        # gears before the step
        gear = self.gear
        done = self.stage_count == STAGE_CYCLES - 1
        hold_gear = not running or levels["hold_acq"] or levels["restage"] or realign or not enabled
        fallback_now = running and gear != 0 and (phi > FALLBACK_PHI or phi < -FALLBACK_PHI)
        tracking_next = (not hold_gear and not fallback_now
                         and (gear == TRACKING or (gear == TRACKING - 1 and done)))
        fine_allowed = levels["fine_enable"] == 1 and tracking_next

        # S, and the return from fine steps after a run of one sign
        if fine:
            run = self.run + 1 if decision == self.previous and self.run else 1
        else:
            run = 0
        leave = run == RUN_LIMIT
        fine_next = fine_allowed and not leave
        s_next = self.s_raw + (step if fine else 16 * step) if running else self.s_raw
        if not fine_next:
            s_next = (s_next + 15) & ~15
        s_next = min(max(s_next, S_MIN), S_MAX)
        if load or levels["clear_s"]:
            s_next = self.preset_s

        # DTC code for the next edge, with the gain before this edge's update
        dither = self.block_dither[k]
        delta = m + OFFSET + (dither >> (3 if fine_next else 0)) + ((-s_next & 15) << 15)
        self.delta_raw = delta
        gain = self.gain_raw if self.started else value["dtc_gain"]
        self.dtc = min((delta * gain) >> 35, (gain * 11) >> 17, 255)

        # gain estimate, learning in fine steps
        if not self.started:
            self.gain_raw = value["dtc_gain"]
            self.step_shift, self.step_count = value["lms_shift"], 0
        elif running and fine:
            gain_raw = self.gain_raw
            self.gain_raw = min(gain_raw - self.m_sign * step * (gain_raw >> self.step_shift), GAIN_MAX)
            self.step_shift += self.step_count == STEP_CYCLES - 1 and self.step_shift < value["lms_final_shift"]
            self.step_count = (self.step_count + 1) & (STEP_CYCLES - 1)
        self.m_sign = self.block_sign[k]
        self.dither_now = dither

        # filter
        limited = min(max(phi, PHI_MIN), PHI_MAX)
        integrator = self.integrator_raw
        if running and limited == phi:
            integrator -= (limited * self.ki) >> self.ki_total
        if levels["integrator_add"]:
            integrator += levels["add_codes"] << 24
        integrator = min(max(integrator, 0), INTEGRATOR_MAX)
        if levels["integrator_load"]:
            self.integrator_raw = levels["load_code"] << 32
            self.filter_code = levels["load_code"]
            self.error1 = self.error2 = 0
        else:
            self.integrator_raw = integrator
            if running:
                level = min(max(((integrator >> 13) - ((limited * self.kp) >> self.kp_total)) >> 3, 0), CODE_TOP)
                error1 = self.error1
                shaped = level + error1 + (error1 - self.error2 if CODE_ONE <= level < CODE_HIGH else 0)
                self.filter_code = shaped >> 16
                self.error1, self.error2 = shaped & 0xFFFF, error1
            elif load:
                self.filter_code = integrator >> 32
                self.error1 = self.error2 = 0

        # registers
        self.s_raw = s_next
        self.run = run
        self.fine = fine_next
        self.started = True
        self.decided = enabled
        self.previous = decision
        self.running = running_next
        self.fallback = fallback_now

        # gear stages
        if hold_gear or fallback_now or leave:
            self.gear = self.stage_count = 0
        elif gear != TRACKING:
            self.gear = gear + done
            self.stage_count = (self.stage_count + 1) & (STAGE_CYCLES - 1)
        if self.gear != gear:
            self.gains_of_gear()
        self.end_pulses()

    def end_pulses(self):
        if self.pending:
            for name in PULSES:
                self.levels[name] = 0
            self.pending = False
