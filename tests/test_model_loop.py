import numpy as np
import pytest

from rhifrac.model import loop, plant as plant_module
from rhifrac.model.logic import LaneLogic, LoopLogic


class OpenLogic:
    """A stand-in logic: fixed ratio, DTC code and DAC codes set from outside, decisions kept."""

    def __init__(self, lanes, ratio=17, codes=None, dtc=0, band=8):
        self.code = np.full(lanes, 100)
        self.band = np.full(lanes, band)
        self.dtc = np.full(lanes, dtc)
        self.phi = np.zeros(lanes)
        self.fixed = ratio
        self.codes = list(codes or [])
        self.decisions = []

    def rise(self):
        pass

    def ratio(self, decision):
        return np.where(decision, self.fixed + 1, self.fixed - 1)

    def fall(self, decision):
        self.decisions.append(decision.copy())
        if self.codes:
            self.code = np.full(self.code.shape, self.codes.pop(0))


class LaneOpen(OpenLogic):
    """The stand-in logic for one lane in Python numbers, which simulate() steps on its own path."""

    scalar = True

    def __init__(self, ratio=17, dtc=0, band=8):
        super().__init__(1, ratio=ratio, dtc=dtc, band=band)
        self.code, self.band, self.dtc = 100, band, dtc

    def ratio(self, decision):
        return self.fixed + 1 if decision else self.fixed - 1

    def fall(self, decision):
        self.decisions.append(decision)


def word(cycles_per_period):
    return round(cycles_per_period * 2**19)


def test_phase_follows_the_frequency_in_force(plant):
    rate = plant.cycles_table()[8, 100]
    fcw = word(17.0)
    logic = OpenLogic(1, codes=[120, 120, 120])
    record = loop.simulate(plant, logic, np.array([fcw]), 3, record=("phase",), start_input=0.5)
    steps = np.diff(record["phase"][:, 0])
    ideal = fcw / 2**19
    rate_120 = plant.cycles_table()[8, 120]
    # the code that the first decision sets lands at the second reference edge
    assert steps[0] == pytest.approx(rate - ideal, abs=1e-12)
    assert steps[1] == pytest.approx(rate_120 - ideal, abs=1e-12)


def test_divider_and_latch_input(plant):
    # At 16.8 cycles a period against a ratio of 16 + 1, the latch input falls 0.2 a period.
    rate = plant.cycles_table()[8, 100]
    fcw = round(rate * 2**19)
    logic = OpenLogic(1, ratio=16)
    record = loop.simulate(plant, logic, np.array([fcw]), 6, record=("latch_input", "decision"), start_input=3.0)
    x = record["latch_input"][:, 0]
    assert x[0] == pytest.approx(3.0)
    assert np.diff(x) == pytest.approx(np.full(5, rate - 17), abs=1e-9)
    assert record["decision"][:, 0].all()


def test_window_misreads_and_counts_slips(plant):
    high = plant.div_high_cycles
    logic = OpenLogic(2)
    fcw = round(plant.cycles_table()[8, 100] * 2**19)
    starts = np.array([high - 0.3, high + 0.3])
    record = loop.simulate(plant, logic, np.array([fcw, fcw]), 1, record=("decision", "slip"), start_input=starts)
    assert record["decision"][0].tolist() == [True, False]
    assert record["slip"][0].tolist() == [False, True]


def test_edge_before_div_reads_low_unless_still_high(plant):
    logic = OpenLogic(2)
    fcw = round(plant.cycles_table()[8, 100] * 2**19)
    # 16 cycles after the previous edge div is low again, so -1 reads late; -12 is 4 cycles after
    # the previous edge, while div is still high, and reads early: a slip.
    record = loop.simulate(plant, logic, np.array([fcw, fcw]), 1, record=("decision", "slip"),
                           start_input=np.array([-1.0, -12.0]))
    assert record["decision"][0].tolist() == [False, True]
    assert record["slip"][0].tolist() == [False, True]


def test_latch_offset_and_sense(plant):
    fcw = round(plant.cycles_table()[8, 100] * 2**19)
    rate = plant.cycles_table()[8, 100] / plant_module.REFERENCE_PERIOD
    shifted = plant.replace(latch_offset_s=0.2 / rate)
    record = loop.simulate(shifted, OpenLogic(2), np.array([fcw, fcw]), 1, record=("decision",),
                           start_input=np.array([0.1, 0.3]))
    assert record["decision"][0].tolist() == [False, True]
    swapped = plant.replace(latch_sense=-1)
    record = loop.simulate(swapped, OpenLogic(2), np.array([fcw, fcw]), 1, record=("decision",),
                           start_input=np.array([0.1, -1.0]))
    assert record["decision"][0].tolist() == [False, True]


def test_late_decision_leaves_the_previous_one(plant):
    plant = plant.replace(div_high_cycles=7.0)
    rate = plant.cycles_table()[8, 100]
    fcw = round(rate * 2**19)
    latch_delay = plant.latch_delay_s / plant_module.REFERENCE_PERIOD * rate
    late = plant.read_cycles - latch_delay + 0.05
    record = loop.simulate(plant, OpenLogic(2), np.array([fcw, fcw]), 2, record=("latch_input", "late"),
                           start_input=np.array([late - 0.1, late]))
    assert record["late"][0].tolist() == [False, True]
    # the late lane used the reset decision (low, ratio 16) for its first cycle, not 18
    x = record["latch_input"][:, 0]
    y = record["latch_input"][:, 1]
    assert x[1] - x[0] == pytest.approx(rate - 18, abs=1e-9)
    assert y[1] - y[0] == pytest.approx(rate - 16, abs=1e-9)


def test_injected_phase_adds_up(plant):
    fcw = round(plant.cycles_table()[8, 100] * 2**19)
    drift = plant.cycles_table()[8, 100] - fcw / 2**19
    noise = np.full((5, 1), 0.01)
    record = loop.simulate(plant, OpenLogic(1), np.array([fcw]), 5, record=("phase",), phase_noise=noise)
    assert record["phase"][-1, 0] - record["phase"][0, 0] == pytest.approx(4 * (0.01 + drift), abs=1e-12)
    with pytest.raises(loop.LoopError):
        loop.simulate(plant, OpenLogic(1), np.array([fcw]), 5, phase_noise=np.zeros((4, 1)))


def test_band_off_the_grid_fails(plant):
    with pytest.raises(loop.LoopError):
        loop.simulate(plant, OpenLogic(1, band=2), np.array([word(17.0)]), 3)


def test_unknown_record_name(plant):
    with pytest.raises(loop.LoopError):
        loop.simulate(plant, OpenLogic(1), np.array([word(17.0)]), 3, record=("nonsense",))


def test_landed_logic_locks_at_4p2_ghz(plant):
    fcw = word(16.8)
    code = int(round(float(plant.code_for(8, loop.output_frequency_hz(fcw)))))
    settings = {"fcw": fcw, "band": 8, "preset_code": code + 10, "dtc_gain": 4300,
                "kp_mantissa": 60, "ki_mantissa": 79}
    record = loop.simulate(plant, LoopLogic(settings, 1), np.array([fcw]), 3000, record=("phase", "code"))
    late = record["phase"][1000:, 0]
    assert abs(np.polyfit(np.arange(late.size), late, 1)[0]) < 1e-4
    assert np.ptp(late) < 4
    assert record.slips[0] == 0


def test_code_firing_too_late_for_the_precharge_fails(plant):
    # pd_q comes latch_delay_s after the delayed edge and must leave the DTC 0.7 ns before
    # the next reference edge.
    latest = 4e-9 - 0.7e-9 - plant.latch_delay_s
    for margin, passes in ((-10e-12, True), (10e-12, False)):
        delay = np.linspace(0.1e-9, 3.9e-9, 256)
        late = plant.replace(dtc_delay_s=delay + latest + margin - delay[100])
        if passes:
            record = loop.simulate(late, OpenLogic(1, dtc=100), np.array([word(17.0)]), 4)
            assert record.slips.shape == (1,)
            lane = loop.simulate(late, LaneOpen(dtc=100), np.array([word(17.0)]), 4)
            assert lane.slips.shape == (1,)
        else:
            with pytest.raises(loop.LoopError, match="precharge"):
                loop.simulate(late, OpenLogic(1, dtc=100), np.array([word(17.0)]), 4)
            with pytest.raises(loop.LoopError, match="precharge"):
                loop.simulate(late, LaneOpen(dtc=100), np.array([word(17.0)]), 4)


def test_start_at_4p8_ghz_loads_near_the_divided_edge(plant):
    # With the ratio reset to 16 the sum loaded at FCW 19.2 with the latch input 8.9 cycles out.
    from rhifrac.model import settings as settings_module
    fcw = np.array([word(19.2)])
    values = settings_module.loop_settings(plant, fcw, hold_acquisition=True)
    record = loop.simulate(plant, LoopLogic(values, 1), fcw, 3000, record=("phase", "latch_input", "running"))
    load = int(record["running"][:, 0].astype(bool).argmax())
    assert 0 < load < 32
    assert np.max(np.abs(record["latch_input"][load - 1:load + 1, 0])) < 1.5
    assert np.max(np.abs(record["latch_input"][load:load + 16, 0])) < 2
    late = record["phase"][1500:, 0]
    index = np.arange(late.size)
    slope = np.polyfit(index, late, 1)[0]
    assert abs(slope) / loop.channel_cycles(fcw[0]) * 1e6 < 50
    assert np.ptp(late - slope * index) < 4
    assert record.slips[0] == 0


@pytest.mark.parametrize("options", [{}, {"latch_noise": 0.3, "seed": 4}, {"noise": 0.05}, {"start_input": 6.0},
                                     {"sense": -1}])
def test_one_lane_logic_runs_the_same_loop(plant, options):
    from rhifrac.model import settings as settings_module
    options = dict(options)
    fcw = np.array([word(16.8)])
    if "noise" in options:
        options["phase_noise"] = np.random.default_rng(2).standard_normal((3000, 1)) * options.pop("noise")
    if "sense" in options:
        plant = plant.replace(latch_sense=options.pop("sense"))
    values = settings_module.loop_settings(plant, fcw, hold_acquisition=False, fine_steps=1)
    names = ("phase", "phi", "latch_input", "decision", "slip", "late", "code", "integrator", "fine", "dtc")
    array = loop.simulate(plant, LoopLogic(values, 1), fcw, 3000, record=names, **options)
    lane = loop.simulate(plant, LaneLogic(values), fcw, 3000, record=names, **options)
    for name in names:
        assert array[name].dtype == lane[name].dtype and array[name].tobytes() == lane[name].tobytes(), name
    assert array.slips.tolist() == lane.slips.tolist() and array.late.tolist() == lane.late.tolist()
    if options.get("start_input") or plant.latch_sense < 0:
        assert lane.slips[0] > 0 and lane.late[0] > 0
    else:
        assert 0 < lane["fine"].mean() < 1


def test_one_lane_logic_refuses_more_lanes():
    with pytest.raises(ValueError):
        LaneLogic({}, 2)
