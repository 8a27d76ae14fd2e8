import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import periodogram, welch

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402

T_REF = 4e-9
F_DCO = 4e9
T_LSB = 12e-12
K_DCO = 1e6
LOCK_CODE = 31.37


@pytest.fixture
def loop():
    return model.loop_with_gains(T_LSB, K_DCO, F_DCO, T_REF)


def slope_db_per_decade(f_hz, psd):
    return np.polyfit(np.log10(f_hz), 10 * np.log10(psd), 1)[0]


# GAINS

@pytest.mark.parametrize("t_lsb, k_dco, f_dco", [(12e-12, 1e6, 4e9), (8e-12, 0.4e6, 3e9), (10e-12, 0.8e6, 3.5e9)])
def test_gains_give_the_planned_loop(t_lsb, k_dco, f_dco):
    alpha, rho = model.filter_gains(t_lsb, k_dco, f_dco, T_REF)
    loop = model.Loop(alpha, rho, t_lsb, k_dco, f_dco, T_REF)
    assert model.unity_gain_frequency_hz(loop) == pytest.approx(2.4e6, rel=0.02)
    assert model.phase_margin_deg(loop) == pytest.approx(72.0, abs=1.5)
    assert model.bandwidth_3db_hz(loop) == pytest.approx(3.2e6, rel=0.05)
    assert np.log(1 + rho / alpha) / (2 * np.pi * T_REF) == pytest.approx(0.45e6, rel=1e-6)


def test_gains_over_the_normalisation_spread(loop):
    for scale in (0.9, 1.1):
        spread = model.Loop(loop.alpha * scale, loop.rho * scale, T_LSB, K_DCO, F_DCO, T_REF)
        assert 2.1e6 < model.unity_gain_frequency_hz(spread) < 2.7e6
        assert model.phase_margin_deg(spread) > 70.0
        assert 2.0e6 < model.bandwidth_3db_hz(spread) < 4.0e6


def test_more_latency_costs_margin(loop):
    late = model.Loop(loop.alpha, loop.rho, T_LSB, K_DCO, F_DCO, T_REF, code_delay=2.5)
    assert model.phase_margin_deg(loop) - model.phase_margin_deg(late) == pytest.approx(
        360 * 2.4e6 * T_REF, rel=0.1)


# CLOSED-FORM CASES

def test_unshaped_tdc_floor_in_band(loop):
    closed_form = (2 * np.pi) ** 2 / 12 * (T_LSB / (1 / F_DCO)) ** 2 / (1 / T_REF)
    f_hz = np.array([10e3, 20e3, 40e3])
    psd = model.tdc_quantisation_psd(loop, f_hz, shaped=False)
    assert 10 * np.log10(psd / closed_form) == pytest.approx(np.zeros(3), abs=0.05)
    assert np.all(model.tdc_quantisation_psd(loop, f_hz) < closed_form / 100)


def test_unshaped_tdc_floor_in_the_cycle_loop(loop):
    run = model.cycle_loop(loop, 2 ** 18 + 1000, LOCK_CODE, start_error_s=0.0, tdc="white",
                           integer_code=False, first_word_reloads=False, seed=3)
    phase = 2 * np.pi * F_DCO * run.phase_error_s[1000:]
    f_hz, one_sided = periodogram(phase, fs=1 / T_REF, detrend="constant")
    band = (f_hz > 10e3) & (f_hz < 100e3)
    closed_form = (2 * np.pi) ** 2 / 12 * (T_LSB * F_DCO) ** 2 * T_REF
    assert 10 * np.log10(np.mean(one_sided[band] / 2) / closed_form) == pytest.approx(0.0, abs=1.0)


def test_unlocked_ring_falls_20_db_per_decade():
    f_hz = np.logspace(5, 8, 31)
    free = model.dco_noise_psd(None, f_hz, -90.0)
    assert slope_db_per_decade(f_hz, free) == pytest.approx(-20.0, abs=0.01)
    assert 10 * np.log10(model.dco_noise_psd(None, 1e6, -90.0)) == pytest.approx(-90.0, abs=0.01)


def test_unlocked_ring_from_its_edges():
    f_osc = 4e9
    sigma = model.period_jitter_s(-90.0, f_osc)
    rng = np.random.default_rng(7)
    drift = np.cumsum(rng.normal(0.0, sigma, 2 ** 20))
    f_hz, one_sided = welch(2 * np.pi * f_osc * drift, fs=f_osc, nperseg=2 ** 14, detrend="linear")
    band = (f_hz > 1e6) & (f_hz < 20e6)
    measured = one_sided[band] / 2
    assert slope_db_per_decade(f_hz[band], measured) == pytest.approx(-20.0, abs=1.0)
    expected = model.ring_phase_noise_psd(f_hz[band], f_osc, sigma)
    assert 10 * np.log10(np.mean(measured / expected)) == pytest.approx(0.0, abs=1.0)


def test_locked_ring_is_high_passed(loop):
    assert model.dco_noise_psd(loop, 10e3, -90.0) < model.dco_noise_psd(None, 10e3, -90.0) / 1e4
    assert model.dco_noise_psd(loop, 50e6, -90.0) == pytest.approx(
        model.dco_noise_psd(None, 50e6, -90.0), rel=0.05)


# JITTER

def test_integrated_jitter_of_a_flat_psd():
    f_hz = np.linspace(10e3, 100e6, 101)
    psd = np.full(f_hz.size, 1e-12)
    expected = np.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * np.pi * F_DCO)
    assert model.integrated_jitter_s(f_hz, psd, F_DCO) == pytest.approx(expected, rel=1e-9)


def test_cycle_jitter_of_a_tone():
    n = np.arange(2 ** 14)
    tone = 3e-12 * np.sqrt(2) * np.sin(2 * np.pi * 512 * n / n.size)
    assert model.cycle_jitter_s(tone, T_REF) == pytest.approx(3e-12, rel=1e-3)
    assert model.cycle_jitter_s(tone, T_REF, f_high_hz=1e6) == pytest.approx(0.0, abs=1e-15)


def test_budget_adds_the_cycle_loop_in_place_of_the_quantisers(loop):
    linear = model.noise_budget(loop, -90.0)
    combined = model.noise_budget(loop, -90.0, quantiser_jitter_s=2e-12)
    assert combined["total"] ** 2 == pytest.approx(
        combined["reference"] ** 2 + combined["dco"] ** 2 + 4e-24, rel=1e-9)
    assert linear["total"] ** 2 == pytest.approx(
        sum(linear[name] ** 2 for name in ("reference", "tdc", "dac", "dco")), rel=1e-9)


# CYCLE LOOP

@pytest.mark.parametrize("step_s", [60e-12, -60e-12])
def test_cycle_loop_recovers_a_step(loop, step_s):
    run = model.cycle_loop(loop, 600, LOCK_CODE, start_error_s=step_s)
    first = np.nonzero(np.diff(run.code) != 0)[0][0] + 1
    assert np.sign(run.code[first] - run.code[first - 1]) == np.sign(step_s)
    recovered = model.phase_recovered_s(run.phase_error_s, run.lock_s)
    assert 0.6 * abs(step_s) < recovered < 1.2 * abs(step_s)
    assert abs(np.mean(run.phase_error_s[400:]) - run.lock_s) < T_LSB / 2


def test_cycle_loop_without_quantisers_follows_the_z_domain(loop):
    run = model.cycle_loop(loop, 4096, LOCK_CODE, start_error_s=1e-12, tdc="ideal",
                           integer_code=False, fraction_bits=40, gain_fraction_bits=40,
                           first_word_reloads=False)
    step = (run.phase_error_s - run.lock_s) / 1e-12
    impulse = np.diff(np.concatenate(([0.0], step)))
    for f_hz in (0.3e6, 2.4e6, 8e6):
        z = np.exp(2j * np.pi * f_hz * T_REF)
        measured = np.sum(impulse * z ** -np.arange(impulse.size))
        assert measured == pytest.approx(model.error_transfer(loop, f_hz), rel=1e-3, abs=1e-6)


def test_phase_recovered_rejects_short_or_flat_runs():
    with pytest.raises(ValueError):
        model.phase_recovered_s(np.zeros(20), -0.1e-9)
    with pytest.raises(ValueError):
        model.phase_recovered_s(np.full(40, -0.1e-9), -0.1e-9)


@pytest.mark.parametrize("step_s", [60e-12, -60e-12])
def test_cycle_loop_takes_the_sign_behind_the_reference_delay(step_s):
    # With the built-in reference delay the feedback stays first at the ring although it
    # lags at the pins, so a lagging start must still raise the code at once.
    loop = model.loop_with_gains(11.7e-12, 0.64e6, 4.0e9, 4e-9)
    run = model.cycle_loop(loop, 32, 33.25, start_error_s=step_s, setpoint_lsb=15,
                           tdc_offset_s=160e-12, first_word_reloads=False)
    assert np.all(run.error_lsb[:3] * np.sign(step_s) > 0)
    assert run.error_lsb[0] == pytest.approx(step_s / 11.7e-12, abs=1.0)
    recovered = model.phase_recovered_s(run.phase_error_s, run.lock_s, 30)
    assert 0.6 * abs(step_s) < recovered < 1.1 * abs(step_s)


# SKIPPED WORDS

@pytest.mark.parametrize("then, now, skipped", [
    (0, 12, True), (12, 0, True), (15, 11, True), (11, 15, True),
    (2, 5, False), (0, 5, False), (5, 0, False), (11, 3, False), (15, 0, False), (11, 12, False)])
def test_word_skipped_where_both_counters_sit_at_their_edges(then, now, skipped):
    assert model.word_skipped(then, now) is skipped


def test_cycle_loop_leaves_a_skipped_word_out_of_the_filter():
    # feedback 61 ps ahead of its lock point with 11.7 ps steps: the first word reads 20, so
    # the stop moves from 12 by four positions to 0 and that word is skipped
    loop = model.loop_with_gains(11.7e-12, 0.64e6, 4.0e9, 4e-9)
    settings = dict(start_error_s=-61e-12, setpoint_lsb=15, tdc_offset_s=160e-12, first_word_reloads=False)
    kept = model.cycle_loop(loop, 32, 33.25, **settings)
    run = model.cycle_loop(loop, 32, 33.25, ring_position=12, **settings)
    assert kept.error_lsb[0] == -5
    assert np.isnan(run.error_lsb[0])
    assert run.word[0] == pytest.approx(33.25, abs=1e-3)
    assert kept.word[0] < run.word[0] - 1.0
    assert run.error_lsb[1] == kept.error_lsb[1] == -5
    recovered = model.phase_recovered_s(run.phase_error_s, run.lock_s, 30)
    assert 0.6 * 61e-12 < recovered < 1.1 * 61e-12
    # the same start from a stop clear of both zones skips nothing
    clear = model.cycle_loop(loop, 32, 33.25, ring_position=5, **settings)
    assert not np.any(np.isnan(clear.error_lsb))
