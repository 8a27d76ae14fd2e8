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


def ring_words(intervals, lsb, offset, bias, start=0.3):
    """Words of a TDC ring that carries its residue over and reads bias LSB high every word."""
    ring = start + np.cumsum((np.asarray(intervals) + offset) / lsb + bias)
    return np.diff(np.floor(np.concatenate(([start], ring))))


def test_tdc_sum_uncertainty():
    assert measure.tdc_sum_uncertainty(32, 1 / 23, 1.0) == pytest.approx(1 + 32 / 23)
    assert measure.tdc_sum_uncertainty(64, 1 / 23, 1.0) == pytest.approx(1 + 64 / 23)
    assert measure.tdc_sum_uncertainty(32, 0.0, 2.5) == pytest.approx(2.5)
    assert measure.tdc_sum_uncertainty(32, 0.01, 2.0) == pytest.approx(2.32)
    for count, sigma, span in ((0, 0.1, 1.0), (2.5, 0.1, 1.0), (True, 0.1, 1.0), (32, -0.1, 1.0),
                               (32, np.nan, 1.0), (32, 0.1, -1.0), (32, 0.1, np.nan)):
        with pytest.raises(ValueError):
            measure.tdc_sum_uncertainty(count, sigma, span)


def test_line_slope_of_a_known_scatter():
    pattern = np.array([1, -1, -1, 1, 1, -1, -1, 1], dtype=float)
    for scale in (1.0, 2.0):
        values = 3.0 + scale * (0.25 * np.arange(1, 9) + 0.5 * pattern)
        slope, sigma = measure.line_slope(values)
        assert slope == pytest.approx(scale * 0.25)
        assert sigma == pytest.approx(scale * 0.5 * np.sqrt(8 / 6 / 42))
    slope, sigma = measure.line_slope(-0.25 * np.arange(1, 9))
    assert slope == pytest.approx(-0.25) and sigma == pytest.approx(0.0, abs=1e-12)
    for values in ([], [1.0, 2.0], [1.0, np.nan, 3.0], [[1.0, 2.0, 3.0]]):
        with pytest.raises(ValueError):
            measure.line_slope(values)

def test_tdc_sum_slope_of_a_known_residue():
    # running sum of 0.1 LSB a word plus a residue of +-0.5 LSB that is orthogonal to the ramp
    lsb, offset = 10e-12, 150e-12
    intervals = np.array([10e-12, 12e-12, 11e-12, 13e-12])
    running = 0.1 * np.arange(1, 5) + 0.5 * np.array([1, -1, -1, 1])
    words = (intervals + offset) / lsb + np.diff(np.concatenate(([0.0], running)))
    slope, sigma = measure.tdc_sum_slope(words, intervals, lsb, offset)
    assert slope == pytest.approx(0.1)
    assert sigma == pytest.approx(np.sqrt(1.0 / 2 / 5))

    doubled = (intervals + offset) / lsb + np.diff(np.concatenate(([0.0], 2 * running)))
    slope, sigma = measure.tdc_sum_slope(doubled, intervals, lsb, offset)
    assert slope == pytest.approx(0.2)
    assert sigma == pytest.approx(2 * np.sqrt(1.0 / 2 / 5))
    slope, _ = measure.tdc_sum_slope(-words, -intervals, lsb, -offset)
    assert slope == pytest.approx(-0.1)


def test_tdc_sum_slope_recovers_a_bias_through_the_ring_residue():
    lsb, offset = 11.5e-12, 158e-12
    intervals = -50e-12 * ((np.arange(32) * 0.618034) % 1.0)
    for bias in (0.04, 0.08, -0.04):
        words = ring_words(intervals, lsb, offset, bias)
        slope, sigma = measure.tdc_sum_slope(words, intervals, lsb, offset)
        assert 0 < sigma < 0.01
        assert slope == pytest.approx(bias, abs=3 * sigma)
        # the largest running sum moves with the start residue, the slope does not
        assert measure.tdc_running_sum(words, intervals, lsb, offset) <= 32 * abs(bias) + 1
    slope, sigma = measure.tdc_sum_slope(ring_words(intervals, lsb, offset, 0.0), intervals, lsb, offset)
    assert slope == pytest.approx(0.0, abs=3 * sigma)


def test_tdc_sum_slope_error_is_optimistic_on_a_loop_track():
    # words that follow a decaying phase track carry correlated residues, so the slope scatters
    # further than its standard error says
    rng = np.random.default_rng(11)
    errors, sigmas = [], []
    for _ in range(300):
        lsb, offset = rng.uniform(8.5e-12, 16e-12), rng.uniform(100e-12, 240e-12)
        cycle = np.arange(32)
        track = rng.uniform(40e-12, 80e-12) * np.exp(-cycle / rng.uniform(4, 8)) * np.cos(cycle / 5)
        intervals = 15 * lsb - offset + track
        words = ring_words(intervals, lsb, offset, 0.0, start=rng.uniform(0, 1))
        slope, sigma = measure.tdc_sum_slope(words, intervals, lsb, offset)
        errors.append(slope)
        sigmas.append(sigma)
    ratio = np.sqrt(np.mean(np.square(errors))) / np.mean(sigmas)
    assert 1.5 < ratio < 3.0

def test_tdc_sum_slope_rejects_bad_input():
    lsb, intervals = 10e-12, np.full(8, 160e-12)
    words = np.full(8, 16.0)
    present = np.ones(8, dtype=bool)
    present[2:] = False
    for args in ((words[:7], intervals, lsb, 0.0), (words, intervals, 0.0, 0.0),
                 (words, intervals, lsb, np.nan), (np.append(words[:7], np.nan), intervals, lsb, 0.0),
                 ([], [], lsb, 0.0), (words, intervals, lsb, 0.0, present)):
        with pytest.raises(ValueError):
            measure.tdc_sum_slope(*args)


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


# TDC WORD AS THE LOGIC READS IT

@pytest.mark.parametrize("phase, expected", [
    (0b00000000, 0), (0b00000001, 1), (0b00000011, 2), (0b01111111, 7),
    (0b11111111, 8), (0b11111110, 9), (0b11111100, 10), (0b10000000, 15)])
def test_johnson_position_of_legal_codes(phase, expected):
    assert measure.johnson_position(phase) == expected


def test_johnson_position_counts_ones_in_a_bubble():
    # phase7 from the sense latch, phase0 from the ring: a stop in mid-edge
    assert measure.johnson_position(0b10000001) == 14
    assert measure.johnson_position(0b00000101) == 2
    assert measure.johnson_position(0b01111110) == 6
    assert measure.johnson_position(0b11110111) == 9


def test_johnson_position_matches_the_logic_for_every_word():
    for phase in range(256):
        ones = bin(phase).count("1")
        expected = (16 - ones) & 15 if phase & 0x80 else ones
        assert measure.johnson_position(phase) == expected


def test_johnson_position_rejects_garbage():
    for garbage in (256, -1, 3.0, np.nan, None, True):
        with pytest.raises(ValueError):
            measure.johnson_position(garbage)


def test_word_difference_wraps_and_reads_back_steps():
    assert measure.word_difference(2, 504) == 10
    assert measure.word_difference(200, 16) == 184
    assert measure.word_difference(16, 200) == 328
    assert measure.word_difference(56, 57) == -1
    assert measure.word_difference(0, 32) == -32
    assert measure.word_difference(0, 33) == 479
    for total, previous in ((512, 0), (0, -1), (1.0, 0), (None, 0)):
        with pytest.raises(ValueError):
            measure.word_difference(total, previous)


def johnson(position):
    return (1 << position) - 1 if position <= 8 else (0xFF << (position - 8)) & 0xFF


def test_tdc_step_takes_stage_7_clear_of_its_edge_whatever_stage_3_reads():
    # stage 3's count is unrelated and slipped between the words, and is not read
    assert measure.tdc_step((3, 9, johnson(5)), (4, 30, johnson(2))) == 13
    assert measure.tdc_step((4, 30, johnson(2)), (3, 9, johnson(5))) == -13
    assert measure.tdc_step((31, 0, johnson(14)), (0, 0, johnson(1))) == 3


def test_tdc_step_takes_stage_3_at_stage_7_edge():
    # stage 7 slipped by one at a stop on its edge; stage 3 passes its own wrap at 12
    assert measure.tdc_step((3, 7, johnson(10)), (4, 8, johnson(15))) == 5
    assert measure.tdc_step((4, 8, johnson(15)), (3, 7, johnson(10))) == -5
    assert measure.tdc_step((9, 20, johnson(0)), (9, 21, johnson(14))) == 14
    assert measure.tdc_step((9, 21, johnson(14)), (2, 22, johnson(0))) == 18


def test_tdc_step_skips_a_word_across_both_edges():
    assert measure.tdc_step((1, 1, johnson(0)), (1, 1, johnson(12))) is None
    assert measure.tdc_step((1, 1, johnson(11)), (1, 1, johnson(15))) is None


def test_tdc_totals_of_both_counters():
    assert measure.tdc_totals((3, 9, johnson(5))) == (5, {7: 53, 3: 153})
    # stage 3's position wraps four LSB ahead of stage 7's
    assert measure.tdc_totals((3, 9, johnson(12))) == (12, {7: 60, 3: 144})
    for garbage in ((32, 2, 3), (1, 2, 256), (1, 2), None):
        with pytest.raises(ValueError):
            measure.tdc_totals(garbage)


def test_counter_clear_of_its_own_edge_in_either_order():
    assert measure.counter_clear(7, 2, 5) and measure.counter_clear(7, 5, 2)
    assert not measure.counter_clear(7, 15, 5) and not measure.counter_clear(7, 5, 0)
    assert measure.counter_clear(3, 15, 0)
    assert not measure.counter_clear(3, 11, 5) and not measure.counter_clear(3, 5, 12)


def test_tdc_step_rejects_garbage():
    good = (1, 2, johnson(3))
    for garbage in ((32, 2, 3), (1, -1, 3), (1, 2, 256), (True, 2, 3), (1, 2), [1, 2, 3], None):
        with pytest.raises(ValueError):
            measure.tdc_step(good, garbage)
        with pytest.raises(ValueError):
            measure.tdc_step(garbage, good)


# LOOP RUN

def test_paired_phase_per_reference_edge():
    reference = 1e-9 + 4e-9 * np.arange(5)
    lags = np.array([60e-12, -25e-12, 1.9e-9, -1.9e-9, 0.0])
    feedback = np.sort(np.concatenate(([0.2e-9], reference + lags, [30e-9])))
    assert measure.paired_phase(reference, feedback) == pytest.approx(lags, abs=1e-16)


def test_paired_phase_fails_on_a_missing_or_shared_edge():
    reference = 4e-9 * np.arange(1, 6)
    feedback = reference + 50e-12
    with pytest.raises(ValueError):
        measure.paired_phase(reference, np.delete(feedback, 2) + np.array([0, 0, 2.1e-9, 0]))
    with pytest.raises(ValueError):
        measure.paired_phase(reference, [reference[0] + 10e-12])
    with pytest.raises(ValueError):
        measure.paired_phase(reference, feedback[::-1])
    with pytest.raises(ValueError):
        measure.paired_phase(reference[:1], feedback)
    with pytest.raises(ValueError):
        measure.paired_phase(reference, [])
    with pytest.raises(ValueError):
        measure.paired_phase(np.append(reference, np.nan), feedback)


def test_window_mean_counts_from_one_with_both_ends():
    values = np.arange(1.0, 41.0)
    assert measure.window_mean(values, 28, 32) == pytest.approx(30.0)
    assert measure.window_mean(values, 1, 1) == pytest.approx(1.0)
    for first, last in ((0, 3), (5, 4), (38, 41)):
        with pytest.raises(ValueError):
            measure.window_mean(values, first, last)
    with pytest.raises(ValueError):
        measure.window_mean([1.0, np.nan, 3.0], 1, 3)


def test_recovered_phase_toward_the_settled_phase_from_either_side():
    decay = 60e-12 * 0.9 ** np.arange(40)
    settled = 5e-12
    assert measure.recovered_phase(decay + settled, settled, 30) == pytest.approx(60e-12 * (1 - 0.9 ** 30))
    assert measure.recovered_phase(settled - decay, settled, 30) == pytest.approx(60e-12 * (1 - 0.9 ** 30))
    # the settled phase, not zero, is what the recovery is taken toward
    assert measure.recovered_phase(decay + settled, 0.0, 30) == pytest.approx(60e-12 * (1 - 0.9 ** 30))
    overshoot = np.concatenate(([60e-12], np.full(39, -90e-12)))
    assert measure.recovered_phase(overshoot, 0.0, 30) == pytest.approx(150e-12)


def test_recovered_phase_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.recovered_phase(np.zeros(40), 0.0, 30)
    with pytest.raises(ValueError):
        measure.recovered_phase(np.ones(30), 0.0, 30)
    with pytest.raises(ValueError):
        measure.recovered_phase(np.ones(40), np.nan, 30)
    with pytest.raises(ValueError):
        measure.recovered_phase(np.append(np.ones(39), np.nan), 0.0, 30)


def test_track_gap_share_of_known_tracks():
    transistors = np.array([60, 40, 20, 10, 5]) * 1e-12
    model = np.array([60, 45, 28, 12, -40]) * 1e-12
    # gaps 0, 5, 8 and 2 ps over the start and three cycles, the transistors recovered 50 ps
    assert measure.track_gap_share_pct(model, transistors, 3) == pytest.approx(16.0)
    # the share is of the transistors' recovery, 48 ps in the other order
    assert measure.track_gap_share_pct(transistors, model, 3) == pytest.approx(50.0 / 3.0)
    assert measure.track_gap_share_pct(-model, -transistors, 3) == pytest.approx(16.0)
    assert measure.track_gap_share_pct(model, transistors, 4) == pytest.approx(45.0 / 55.0 * 100.0)


def test_track_gap_share_fails_a_run_that_did_not_recover():
    model = np.array([60, 45, 28, 12, 0]) * 1e-12
    for transistors in ([60, 70, 80, 90, 100], [60, 50, 40, 60, 70], [-60, -70, -80, -90, -100]):
        with pytest.raises(ValueError, match="not a positive phase"):
            measure.track_gap_share_pct(model, np.array(transistors) * 1e-12, 3)


def test_track_gap_share_rejects_bad_input():
    track = np.array([60, 40, 20, 10, 5]) * 1e-12
    for model, transistors, cycles in ((track[:4], track, 3), (track, track, 5), (track, track, 0),
                                       (track, np.append(track[:4], np.nan), 3), ([], [], 3),
                                       (track, np.zeros(5), 3)):
        with pytest.raises(ValueError):
            measure.track_gap_share_pct(model, transistors, cycles)


def test_hold_error_takes_the_worst_period_either_way():
    period = 250e-12
    steps = np.full(12, period)
    long_first, short_first = steps.copy(), steps.copy()
    long_first[3], long_first[8] = 1.02 * period, 0.99 * period
    short_first[3], short_first[8] = 0.98 * period, 1.01 * period
    for steps_in in (long_first, short_first, long_first[::-1], short_first[::-1]):
        edges = 10e-9 + np.cumsum(steps_in)
        assert measure.hold_error_pct(np.concatenate(([1e-9, 5e-9], edges)), 9e-9, period) == pytest.approx(2.0)


def test_hold_error_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.hold_error_pct([1e-9, 2e-9, 10e-9, 10.25e-9], 9e-9, 250e-12)
    with pytest.raises(ValueError):
        measure.hold_error_pct([10e-9, 10.25e-9, 10.5e-9], 9e-9, 0.0)
    with pytest.raises(ValueError):
        measure.hold_error_pct([10e-9, 10.5e-9, 10.25e-9], 9e-9, 250e-12)


def test_track_rms_of_known_tracks():
    first = np.zeros(32)
    second = np.concatenate((np.full(15, 3e-12), np.full(17, 50e-12)))
    assert measure.track_rms(first, second, 15) == pytest.approx(3e-12)
    assert measure.track_rms(second, first, 15) == pytest.approx(3e-12)
    assert measure.track_rms(first, second, 16) == pytest.approx(np.sqrt((14 * 9 + 2500) / 16) * 1e-12)


def test_track_rms_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.track_rms(np.zeros(32), np.zeros(31), 15)
    with pytest.raises(ValueError):
        measure.track_rms(np.zeros(32), np.zeros(32), 0)
    with pytest.raises(ValueError):
        measure.track_rms(np.zeros(10), np.zeros(10), 15)
    with pytest.raises(ValueError):
        measure.track_rms(np.append(np.zeros(31), np.nan), np.zeros(32), 15)


def test_tdc_counter_names_the_counter_read():
    assert measure.tdc_counter((3, 9, johnson(5)), (4, 30, johnson(2))) == 7
    assert measure.tdc_counter((3, 9, johnson(15)), (4, 30, johnson(2))) == 3
    assert measure.tdc_counter((4, 30, johnson(2)), (3, 9, johnson(0))) == 3
    assert measure.tdc_counter((1, 1, johnson(0)), (1, 1, johnson(12))) is None
    assert measure.tdc_counter((1, 1, johnson(11)), (1, 1, johnson(15))) is None
    assert measure.tdc_counter((1, 1, johnson(12)), (1, 1, johnson(14))) == 7
    with pytest.raises(ValueError):
        measure.tdc_counter((1, 2, johnson(3)), (1, 32, johnson(3)))
    with pytest.raises(ValueError):
        measure.tdc_counter((1, 2), (1, 2, johnson(3)))
