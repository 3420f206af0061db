import numpy as np
import pytest

from rhifrac.model import agreement, settings as settings_module

FCW = round(16.8 * 2**19)


@pytest.fixture(scope="module")
def step_settings(plant):
    values = settings_module.loop_settings(plant, np.array([FCW]), hold_acquisition=True,
                                           code_offset=agreement.step_codes(plant.k_dco_hz_per_lsb))
    values["kp_shift"] = values["kp_shift"] + agreement.SLOW_STAGES * int(values["kp_stage_shift"])
    values["ki_shift"] = values["ki_shift"] + agreement.SLOW_STAGES * int(values["ki_stage_shift"])
    return {name: np.asarray(value).reshape(-1)[0] for name, value in values.items()}


# THE METRIC

def test_known_slope():
    cycles = np.arange(40, dtype=float)
    assert agreement.slope(0.2 * cycles + 3.0) == pytest.approx(0.2)
    staircase = np.floor(0.25 * cycles)
    assert agreement.slope(staircase) == pytest.approx(0.25, abs=0.01)
    assert agreement.slope(-0.4 * cycles) == pytest.approx(-0.4)


def test_known_error_in_both_orders():
    cycles = np.arange(32, dtype=float)
    reference, model = 0.2 * cycles, 0.26 * cycles
    assert agreement.error_pct(model, reference) == pytest.approx(30)
    assert agreement.error_pct(reference, model) == pytest.approx(100 * (1 - 0.2 / 0.26))
    assert agreement.error_pct(2 * reference, reference) == pytest.approx(100)


def test_an_offset_leaves_the_slope():
    cycles = np.arange(32, dtype=float)
    assert agreement.error_pct(0.2 * cycles + 0.05, 0.2 * cycles) == pytest.approx(0, abs=1e-9)


def test_a_ramp_of_the_wrong_sign_scores_over_100():
    cycles = np.arange(32, dtype=float)
    assert agreement.error_pct(-0.2 * cycles, 0.2 * cycles) == pytest.approx(200)


@pytest.mark.parametrize("reference", [np.arange(31) * 0.2, np.zeros(32), np.full(32, np.nan),
                                       np.arange(32) * 0.02])
def test_short_still_or_garbled_reference_fails(reference):
    with pytest.raises(ValueError):
        agreement.error_pct(np.arange(reference.size) * 0.2, reference)


def test_cycle_log(tmp_path):
    path = tmp_path / "cycles.log"
    path.write_text("cycle d s m phi integrator code ratio dtc gear\n"
                    "0 1 1 0.200000 0.150000 116.000000 116 17 12 0\n"
                    "1 -1 0 -0.300000 -0.700000 115.990000 115 15 40 0\n")
    log = agreement.read_cycle_log(path)
    assert log["integrator"].tolist() == [116.0, 115.99]
    assert log["phi"].tolist() == [0.15, -0.7]

    path.write_text("cycle d s m phi integrator code ratio dtc\n0 1 1 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        agreement.read_cycle_log(path)
    path.write_text("cycle d s m phi integrator code ratio dtc gear\n0 1 1 0 x 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        agreement.read_cycle_log(path)


# THE MODEL FROM THE SAME START

def test_the_model_run_reproduces_its_own_start(plant, step_settings):
    phi, _ = agreement.phi_after_load(plant, step_settings, FCW, agreement.LEAST_CYCLES, 0.3)
    found = agreement.model_error_pct(plant, step_settings, {"phi": phi[:, 0]}, 0.3)
    assert found.model_error_pct == 0
    assert found.cycles == agreement.LEAST_CYCLES
    # phi ramps at about K_dco times the step over f_ref
    expected = plant.k_dco_hz_per_lsb * agreement.step_codes(plant.k_dco_hz_per_lsb) / 250e6
    assert found.slope_transistors == pytest.approx(expected, rel=0.3)


def test_a_gain_error_moves_the_figure(plant, step_settings):
    phi, _ = agreement.phi_after_load(plant, step_settings, FCW, 48, 0.3)
    wrong = agreement.scaled_gain(plant, step_settings, 1.3)
    assert agreement.model_error_pct(wrong, step_settings, {"phi": phi[:, 0]}, 0.3).model_error_pct > 10


def test_too_few_cycles(plant, step_settings):
    with pytest.raises(ValueError):
        agreement.model_error_pct(plant, step_settings, {"phi": np.arange(31) * 0.2}, 0.3)


def test_step_is_sized_for_the_ramp():
    assert agreement.step_codes(2.485e6) == 30
    assert agreement.step_codes(2.9e6) == 26
    assert agreement.step_codes(1.97e6) == 32
    assert agreement.step_codes(5e6) == 16
    with pytest.raises(ValueError):
        agreement.step_codes(0.0)


def test_transistor_run_covers_the_window():
    assert agreement.transistor_cycles(8) == pytest.approx(8 + agreement.LEAST_CYCLES + 0.6)


# SELF-TESTS OF THE METRIC
# The shares and the starts that miss are printed with the test run.

@pytest.fixture(scope="module")
def self_test(plant, step_settings):
    return agreement.self_test(plant, step_settings)


def test_print_the_shares(plant, self_test, capsys):
    found = self_test
    step = agreement.step_codes(plant.k_dco_hz_per_lsb)
    lines = [f"agreement self-test, {len(found.starts)} starts, {step}-code step, "
             f"{found.cycles} cycles (model against model, test plant):"]
    for case in found.scores:
        misses = ", ".join(f"({start:+.3f}, {seed:#x})" for start, seed in found.misses(case)) or "none"
        lines.append(f"  {case}: share {found.share(case):.3f}, median {np.median(found.scores[case]):.1f}%, "
                     f"range {found.scores[case].min():.1f} to {found.scores[case].max():.1f}%, misses {misses}")
    with capsys.disabled():
        print("\n" + "\n".join(lines))


def test_self_test_covers_64_starts(self_test):
    assert len(self_test.starts) >= 64
    assert len(set(self_test.starts)) == len(self_test.starts)


# Listed miss, measured on the test plant: one decision more or fewer moves phi by a cycle,
# which a 32-cycle window cannot always tell from a 0.05-cycle offset.
OFFSET_MISS = pytest.mark.xfail(strict=True, reason="listed miss: a 0.05-cycle latch offset scores under 5% at 62 "
                                                    "of 64 starts (share 0.969)")


@pytest.mark.parametrize("case", ["kdco_high", "kdco_low", pytest.param("offset", marks=OFFSET_MISS)])
def test_every_start_is_told_right(self_test, case):
    assert self_test.share(case) == 1, f"misses at {self_test.misses(case)}"


# LOOP BENCH

def test_loop_bench_figures_on_a_log_of_the_model_itself(plant, step_settings):
    import functools
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop as bench_loop

    phi, first = agreement.phi_after_load(plant, step_settings, FCW, agreement.LEAST_CYCLES, 0.25)
    logged = functools.partial(bench_loop.LoggedFrom, first=int(first[0]))
    figures, found, tests = agreement.loop_bench_figures(plant, step_settings, {"phi": phi[:, 0]}, 0.25, logged)
    assert figures["model_error_pct"] == 0
    assert figures["agreement_cycles"] == agreement.LEAST_CYCLES
    assert figures["model_phi_slope"] == figures["transistor_phi_slope"] == found.slope_model
    assert {"selftest_kdco_high_share", "selftest_kdco_low_share", "selftest_offset_share"} <= set(figures)
    assert 0 <= figures["selftest_offset_share"] <= 1
    assert len(tests.starts) >= 64

    # the same log one fall late is another trajectory
    late = functools.partial(bench_loop.LoggedFrom, first=int(first[0]) + 1)
    shifted = agreement.loop_bench_figures(plant, step_settings, {"phi": phi[:, 0]}, 0.25, late)[0]
    assert shifted["model_error_pct"] > 0
