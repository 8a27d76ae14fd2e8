import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12


def square(period=PERIOD, high=0.4, cycles=10, delay=30e-12, edge=10e-12, step=1e-12):
    """Trapezoid clock: rises start at delay + k * period, high for high * period at mid-edge."""
    time = np.arange(0.0, delay + cycles * period + step / 2, step)
    phase = time - delay
    local = np.mod(phase, period)
    width = high * period
    value = np.where(local < edge, local / edge,
                     np.where(local < width, 1.0,
                              np.where(local < width + edge, 1.0 - (local - width) / edge, 0.0)))
    value[phase < 0] = 0.0
    return time, VDD * value


def pulse_train(edges_high, stop, step=1e-12, edge=4e-12):
    """Signal that is high between each (rise, fall) pair given at mid-edge."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in edges_high:
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / edge + 0.5, 0.0, 1.0)
        value += up - down
    return time, VDD * value


# EDGES

def test_rising_and_falling_edges():
    time, value = square()
    rises = measure.rising(time, value, VDD / 2)
    falls = measure.falling(time, value, VDD / 2)
    assert rises.size == 10 and falls.size == 10
    assert rises[0] == pytest.approx(35e-12, abs=1e-15)
    assert falls[0] == pytest.approx(135e-12, abs=1e-15)
    assert np.allclose(np.diff(rises), PERIOD, atol=1e-15)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.rising(time, value, 0.25)[0] == pytest.approx(1.25e-9)
    assert measure.falling(time, 1.0 - value, 0.25)[0] == pytest.approx(1.75e-9)


def test_crossing_rejects_bad_input():
    time, value = square()
    with pytest.raises(ValueError):
        measure.rising(time, value, 2 * VDD)
    with pytest.raises(ValueError):
        measure.rising(time[:-1], value, VDD / 2)
    with pytest.raises(ValueError):
        measure.rising([], [], VDD / 2)
    broken = value.copy()
    broken[20] = np.nan
    with pytest.raises(ValueError):
        measure.falling(time, broken, VDD / 2)
    with pytest.raises(ValueError):
        measure.rising(time[::-1], value, VDD / 2)
    with pytest.raises(ValueError):
        measure.crossings(time, value, VDD / 2, "up")


# PERIOD AND DUTY

def test_period_and_frequency():
    time, value = square(period=300e-12)
    rises = measure.rising(time, value, VDD / 2)
    assert np.allclose(measure.periods(rises), 300e-12, atol=1e-15)
    assert measure.frequency_hz(rises) == pytest.approx(1 / 300e-12, rel=1e-6)
    with pytest.raises(ValueError):
        measure.frequency_hz(rises[:1])
    with pytest.raises(ValueError):
        measure.periods([1e-9, 1e-9])


def test_duty_is_the_high_share():
    time, value = square(high=0.4)
    assert measure.duty(time, value, VDD / 2) == pytest.approx(0.4, abs=1e-4)
    assert measure.duty(time, VDD - value, VDD / 2) == pytest.approx(0.6, abs=1e-4)
    with pytest.raises(ValueError):
        measure.duty(*square(cycles=1), VDD / 2)


# PHASE ERROR

def test_phase_error_sign_and_pairing():
    reference = 4e-9 * np.arange(6)
    feedback = reference + np.array([60e-12, -30e-12, 10e-12, 0.0, -160e-12, 1.5e-9])
    errors = measure.phase_errors(reference, feedback)
    assert errors[:5] == pytest.approx([60e-12, -30e-12, 10e-12, 0.0, -160e-12], abs=1e-16)
    assert errors[5] == pytest.approx(1.5e-9, abs=1e-16)


def test_phase_error_after_the_reference_stops():
    reference = 4e-9 * np.arange(4)
    feedback = 4e-9 * np.arange(7) + 50e-12
    errors = measure.phase_errors(reference, feedback)
    assert errors[:4] == pytest.approx([50e-12] * 4, abs=1e-16)
    assert np.all(np.isnan(errors[5:]))
    with pytest.raises(ValueError):
        measure.phase_errors(reference[:1], feedback)
    with pytest.raises(ValueError):
        measure.phase_errors(reference, [])


def test_correction_sign():
    cycle = 4e-9 * np.arange(8)
    lagging = np.full(8, 60e-12)
    code_times = cycle + 2e-9
    rising_code = np.array([31, 31, 31, 32, 32, 32, 33, 33])
    falling_code = rising_code[::-1].copy()
    assert measure.correction_sign(cycle, lagging, code_times, rising_code) == 1
    assert measure.correction_sign(cycle, lagging, code_times, falling_code) == -1
    assert measure.correction_sign(cycle, -lagging, code_times, falling_code) == 1
    assert measure.correction_sign(cycle, -lagging, code_times, rising_code) == -1

    # the set point moves the zero of the error
    early = np.full(8, -100e-12)
    assert measure.correction_sign(cycle, early, code_times, rising_code, target=-160e-12) == 1


def test_correction_sign_rejects_bad_input():
    cycle = 4e-9 * np.arange(8)
    with pytest.raises(ValueError):
        measure.correction_sign(cycle, np.full(8, 60e-12), cycle, np.full(8, 31.0))
    with pytest.raises(ValueError):
        measure.correction_sign(cycle, np.zeros(8), cycle, np.arange(8.0))
    with pytest.raises(ValueError):
        measure.correction_sign(cycle + 1e-6, np.full(8, 1e-12), cycle, np.arange(8.0))
    with pytest.raises(ValueError):
        measure.correction_sign(cycle, np.full(7, 1e-12), cycle, np.arange(8.0))


# DIVIDER

def test_divide_counts():
    dco = 250e-12 * np.arange(-1, 80) + 10e-12
    feedback = np.array([0.0, 4e-9, 7.75e-9, 12e-9, 16e-9])
    assert list(measure.divide_counts(dco, feedback)) == [16, 15, 17, 16]
    assert measure.divide_error(dco, feedback, 16) == 1
    assert measure.divide_error(dco, feedback, 12) == 5
    assert measure.divide_error(dco, feedback, 20) == 5


def test_divide_error_picks_the_worst_in_either_order():
    dco = 250e-12 * np.arange(-1, 80) + 10e-12
    short_first = np.array([0.0, 3e-9, 7e-9, 12e-9])
    short_last = np.array([0.0, 5e-9, 9e-9, 12e-9])
    assert list(measure.divide_counts(dco, short_first)) == [12, 16, 20]
    assert measure.divide_error(dco, short_first, 16) == 4
    assert list(measure.divide_counts(dco, short_last)) == [20, 16, 12]
    assert measure.divide_error(dco, short_last, 16) == 4
    with pytest.raises(ValueError):
        measure.divide_counts(dco, [0.0])
    with pytest.raises(ValueError):
        measure.divide_counts(dco[5:], short_first)


# TDC

def test_tdc_running_sum():
    lsb = 10e-12
    intervals = np.array([160e-12, 163e-12, 158e-12, 161e-12])
    exact = intervals / lsb
    assert measure.tdc_running_sum(exact, intervals, lsb, 0.0) == pytest.approx(0.0, abs=1e-9)

    # words one LSB high in two cycles and low in one
    words = exact + np.array([1, 0, 1, -1])
    assert measure.tdc_running_sum(words, intervals, lsb, 0.0) == pytest.approx(2.0)
    assert measure.tdc_running_sum(-words, -intervals, lsb, 0.0) == pytest.approx(2.0)

    # a static offset of 3 ps per conversion is removed
    assert measure.tdc_running_sum(exact + 0.3, intervals, lsb, 3e-12) == pytest.approx(0.0, abs=1e-9)
    assert measure.tdc_running_sum(exact + 0.3, intervals, lsb, 0.0) == pytest.approx(1.2)


def test_tdc_running_sum_skips_missing_reference():
    lsb = 10e-12
    intervals = np.array([160e-12, 160e-12, 0.0, 160e-12])
    words = np.array([16.0, 16.0, 200.0, 17.0])
    present = np.array([True, True, False, True])
    assert measure.tdc_running_sum(words, intervals, lsb, 0.0, present) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        measure.tdc_running_sum(words, intervals, lsb, 0.0, np.zeros(4, dtype=bool))
    with pytest.raises(ValueError):
        measure.tdc_running_sum(words[:3], intervals, lsb, 0.0)
    with pytest.raises(ValueError):
        measure.tdc_running_sum(words, intervals, 0.0, 0.0)
    with pytest.raises(ValueError):
        measure.tdc_running_sum([16.0, np.nan], [1e-10, 1e-10], lsb, 0.0)


# POWER

def test_mean_power():
    time = np.linspace(0.0, 10e-9, 1001)
    current = -np.where(time < 5e-9, 10e-3, 30e-3)
    voltage = np.full_like(time, 0.7)
    assert measure.mean_power(time, current, voltage, 0.0, 10e-9) == pytest.approx(14e-3, rel=1e-3)
    assert measure.mean_power(time, current, voltage, 6e-9, 8e-9) == pytest.approx(21e-3, rel=1e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, -current, voltage, 0.0, 10e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, voltage, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, voltage[:-1], 0.0, 10e-9)


# PULSES

def test_shortest_pulse_of_a_steady_clock():
    time, value = square(high=0.4)
    assert measure.shortest_pulse(time, value, VDD / 2) == pytest.approx(0.4, abs=1e-3)
    assert measure.shortest_pulse(time, VDD - value, VDD / 2) == pytest.approx(0.4, abs=1e-3)


def test_shortest_pulse_finds_a_runt_in_either_position():
    clean = [(k * PERIOD + 50e-12, k * PERIOD + 175e-12) for k in range(10)]
    high_runt = clean[:5] + [(5 * PERIOD + 50e-12, 5 * PERIOD + 80e-12)] + clean[6:]
    low_runt = clean[:5] + [(5 * PERIOD + 50e-12, 5 * PERIOD + 280e-12)] + clean[6:]
    stop = 10 * PERIOD + 100e-12
    assert measure.shortest_pulse(*pulse_train(high_runt, stop), VDD / 2) == pytest.approx(0.12, abs=2e-3)
    assert measure.shortest_pulse(*pulse_train(low_runt, stop), VDD / 2) == pytest.approx(0.08, abs=2e-3)


def test_shortest_pulse_across_a_gated_stop():
    pulses = [(k * PERIOD + 50e-12, k * PERIOD + 175e-12) for k in range(4)]
    pulses += [(k * PERIOD + 50e-12, k * PERIOD + 175e-12) for k in range(9, 14)]
    time, value = pulse_train(pulses, 14 * PERIOD + 100e-12)
    assert measure.shortest_pulse(time, value, VDD / 2) == pytest.approx(0.5, abs=2e-3)
    with pytest.raises(ValueError):
        measure.shortest_pulse(*pulse_train([(50e-12, 175e-12)], 1e-9), VDD / 2)


# LOSS OF REFERENCE

def test_lor_delay_after_the_reference_stops():
    reference = 4e-9 * np.arange(10)
    assert measure.lor_delay(reference, [1e-9, 46e-9]) == pytest.approx(1.5)
    assert measure.lor_delay(reference, [40e-9 + 6e-9 + 8e-9]) == pytest.approx(3.5)


def test_lor_delay_with_a_gap():
    reference = np.concatenate((4e-9 * np.arange(6), 4e-9 * np.arange(10, 14)))
    assert measure.lor_delay(reference, [30e-9]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        measure.lor_delay(reference, [])
    with pytest.raises(ValueError):
        measure.lor_delay(reference, [10e-9])
    with pytest.raises(ValueError):
        measure.lor_delay(reference[:2], [30e-9])
