import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import dco  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

VDD = 0.7
HALF = VDD / 2
EDGE = 10e-12


def levels(time, changes, start=0.0):
    """Signal that steps to each (time, level) with a 10 ps ramp centred on the time."""
    value = np.full_like(time, start)
    previous = start
    for at, level in changes:
        value += np.clip((time - at) / EDGE + 0.5, 0.0, 1.0) * (level - previous)
        previous = level
    return value


def pulses(time, rises, width=300e-12):
    return levels(time, [change for rise in rises for change in ((rise, VDD), (rise + width, 0.0))])


# TDC CROSSINGS

def test_crossings_by_direction():
    time = np.arange(0.0, 2e-9, 1e-12)
    value = pulses(time, [200e-12, 1200e-12], width=400e-12)
    assert tdc.crossings(time, value, HALF) == pytest.approx([200e-12, 1200e-12], abs=1e-15)
    assert tdc.crossings(time, value, HALF, False) == pytest.approx([600e-12, 1600e-12], abs=1e-15)


def test_crossings_of_a_held_or_single_step_signal():
    time = np.arange(0.0, 1e-9, 1e-12)
    assert tdc.crossings(time, np.zeros_like(time), HALF).size == 0
    assert tdc.crossings(time, np.full_like(time, VDD), HALF, False).size == 0
    step = levels(time, [(300e-12, VDD)])
    assert tdc.crossings(time, step, HALF) == pytest.approx([300e-12], abs=1e-15)
    assert tdc.crossings(time, step, HALF, False).size == 0


def test_crossings_reject_bad_input():
    time = np.arange(0.0, 1e-9, 1e-12)
    value = pulses(time, [200e-12])
    with pytest.raises(ValueError):
        tdc.crossings([], [], HALF)
    with pytest.raises(ValueError):
        tdc.crossings(time[:-1], value, HALF)
    with pytest.raises(ValueError):
        tdc.crossings(time[::-1], value, HALF)
    broken = value.copy()
    broken[250] = np.nan
    with pytest.raises(ValueError):
        tdc.crossings(time, broken, HALF)


# TDC EDGES AND SAMPLES

def test_first_after():
    edges = np.array([1e-9, 2e-9, 3e-9])
    assert tdc.first_after(edges, 1.5e-9) == 2e-9
    assert tdc.first_after(edges, 2e-9) == 2e-9
    assert tdc.first_after(edges, 0.0, 3e-9) == 1e-9
    with pytest.raises(spice.SpiceError):
        tdc.first_after(edges, 2.1e-9, 3e-9)
    with pytest.raises(spice.SpiceError):
        tdc.first_after([], 0.0)
    with pytest.raises(ValueError):
        tdc.first_after(edges[::-1], 0.0)
    with pytest.raises(ValueError):
        tdc.first_after([1e-9, np.nan], 0.0)


def test_sample_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.7, 0.1])
    assert tdc.sample(time, value, 0.25e-9) == pytest.approx(0.175)
    assert tdc.sample(time, value, 1.5e-9) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        tdc.sample(time, value, 2.5e-9)
    with pytest.raises(ValueError):
        tdc.sample(time[::-1], value, 1e-9)
    with pytest.raises(ValueError):
        tdc.sample(time, [0.0, np.nan, 0.1], 1e-9)
    with pytest.raises(ValueError):
        tdc.sample(time[:2], value, 0.5e-9)
    with pytest.raises(ValueError):
        tdc.sample([], [], 0.0)


def test_bits_word_takes_the_first_bit_as_lsb():
    time = np.array([0.0, 1e-9])
    high, low = np.full(2, VDD), np.zeros(2)
    assert tdc.bits_word(time, [high, low, low], HALF, 0.5e-9) == 1
    assert tdc.bits_word(time, [low, low, high], HALF, 0.5e-9) == 4
    assert tdc.bits_word(time, [high] * 5, HALF, 0.5e-9) == 31


def test_settled_takes_the_last_move_of_any_bit():
    time = np.arange(0.0, 2e-9, 1e-12)
    early = levels(time, [(400e-12, VDD)])
    late = levels(time, [(700e-12, VDD), (900e-12, 0.0)], start=0.0)
    held = np.full_like(time, VDD)
    assert tdc.settled(time, [early, late, held], HALF, 0.0, 1.5e-9) == pytest.approx(900e-12, abs=1e-15)
    assert tdc.settled(time, [late, early, held], HALF, 0.0, 1.5e-9) == pytest.approx(900e-12, abs=1e-15)
    assert tdc.settled(time, [early, late], HALF, 0.0, 800e-12) == pytest.approx(700e-12, abs=1e-15)
    assert np.isnan(tdc.settled(time, [held, early], HALF, 1e-9, 1.5e-9))
    broken = early.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        tdc.settled(time, [broken], HALF, 0.0, 1.5e-9)


# TDC POSITION

@pytest.mark.parametrize("phase, expected", [
    (0b00000000, 0), (0b00000001, 1), (0b00000011, 2), (0b01111111, 7),
    (0b11111111, 8), (0b11111110, 9), (0b11111100, 10), (0b10000000, 15)])
def test_position_of_legal_codes(phase, expected):
    assert tdc.position(phase) == expected


def test_position_marks_every_bubble_and_rejects_garbage():
    legal = {phase: tdc.position(phase) for phase in range(256) if tdc.position(phase) is not None}
    assert sorted(legal.values()) == list(range(16))
    assert tdc.position(0b00000101) is None
    assert tdc.position(0b01111110) is None
    assert tdc.position(0b10000001) is None
    for garbage in (256, -1, 3.0, np.nan, None, True):
        with pytest.raises(ValueError):
            tdc.position(garbage)


# TDC TABLE

CONVERSIONS = [
    {"part": "start", "fb": 150.0, "ref": 350.0, "clear": 1450.0},
    {"part": "sweep", "fb": 2100.0, "ref": 2000.0, "clear": 3200.0},
]
WORDS = [  # count, phase, early, stage 3's count, written at valid + 270 ps
    (31, 0b11111111, 1, 5),
    (0, 0b00000011, 0, 22),
]


def tdc_table(path, columns=tdc.TABLE_COLUMNS, stop=4.5e-9, step=1e-12):
    """wrdata table of the TDC deck for CONVERSIONS, with valid 250 ps after the later edge."""
    time = np.arange(0.0, stop, step)
    ps = 1e-12
    ref = pulses(time, [c["ref"] * ps for c in CONVERSIONS])
    fb = pulses(time, [c["fb"] * ps for c in CONVERSIONS])
    clear = pulses(time, [c["clear"] * ps for c in CONVERSIONS])
    valid_up = [max(c["ref"], c["fb"]) * ps + 250e-12 for c in CONVERSIONS]
    valid = levels(time, [(t, level) for up, c in zip(valid_up, CONVERSIONS)
                          for t, level in ((up, VDD), (c["clear"] * ps + 110e-12, 0.0))])
    ready = levels(time, [(t, level) for up, c in zip(valid_up, CONVERSIONS)
                          for t, level in ((up + 400e-12, VDD), (c["clear"] * ps + 200e-12, 0.0))])
    write = [up + 270e-12 for up in valid_up]
    early = levels(time, [(at, VDD * bit) for at, (_, _, bit, _) in zip(write, WORDS)])
    count = [levels(time, [(at, VDD * ((value >> bit) & 1)) for at, (value, _, _, _) in zip(write, WORDS)])
             for bit in range(5)]
    stage3 = [levels(time, [(at, VDD * ((value >> bit) & 1)) for at, (_, _, _, value) in zip(write, WORDS)])
              for bit in range(5)]
    phase = [levels(time, [(at, VDD * ((value >> bit) & 1)) for at, (_, value, _, _) in zip(write, WORDS)])
             for bit in range(8)]
    check = levels(time, [(at, 255 - value) for at, (_, value, _, _) in zip(write, WORDS)], start=255.0)
    supply = np.full_like(time, -20e-6)
    # stage 7 held at its rails, stage 3 a little below mid-rail in the opposite sense
    stages = [np.full_like(time, VDD), np.zeros_like(time), np.full_like(time, 0.3), np.full_like(time, 0.4)]
    vectors = [ref, fb, clear, valid, ready, early] + count + stage3 + phase + [check, supply] + stages
    data = np.column_stack([array for vector in vectors[:columns] for array in (time, vector)])
    np.savetxt(path / "tdc_table.txt", data, fmt="%.12e")
    return data


def test_read_words_from_a_table(tmp_path):
    tdc_table(tmp_path)
    words = tdc.read_words(tmp_path, CONVERSIONS, VDD)
    assert [w["part"] for w in words] == ["start", "sweep"]
    first, second = words
    assert first["interval_ps"] == pytest.approx(200.0, abs=1e-6)
    assert second["interval_ps"] == pytest.approx(-100.0, abs=1e-6)
    assert (first["count"], first["phase"], first["position"], first["early"]) == (31, 255, 8, 1)
    assert (second["count"], second["phase"], second["position"], second["early"]) == (0, 3, 2, 0)
    assert (first["stage3_count"], second["stage3_count"]) == (5, 22)
    for word in words:
        assert word["stage7_split"] == pytest.approx(1.0)
        assert word["stage3_split"] == pytest.approx(-0.1 / VDD)
        assert word["complement_ok"] and word["valid"] and word["ready"]
        assert word["ready_delay_ps"] == pytest.approx(400.0, abs=1e-6)
        assert word["later_to_valid_ps"] == pytest.approx(250.0, abs=1e-6)
        assert word["word_to_ready_ps"] == pytest.approx(130.0, abs=1e-6)
        assert word["clear_to_valid_ps"] == pytest.approx(110.0, abs=1e-6)
        assert word["clear_to_ready_ps"] == pytest.approx(200.0, abs=1e-6)

    # position 8 then 2 lies clear of stage 7's edge, so its counter gives the difference
    differences = tdc.differences(words)
    assert [w["T"] for w in differences] == [504, 2]
    assert [w["word"] for w in differences] == [None, 10]
    assert [w["counter"] for w in differences] == [None, 7]


def test_read_words_rejects_a_bad_table(tmp_path):
    with pytest.raises((OSError, spice.SpiceError)):
        tdc.read_words(tmp_path, CONVERSIONS, VDD)

    tdc_table(tmp_path, columns=tdc.TABLE_COLUMNS - 1)
    with pytest.raises(spice.SpiceError):
        tdc.read_words(tmp_path, CONVERSIONS, VDD)

    data = tdc_table(tmp_path)
    data[1000, 0::2] = data[999, 0::2]
    np.savetxt(tmp_path / "tdc_table.txt", data, fmt="%.12e")
    with pytest.raises(ValueError):
        tdc.read_words(tmp_path, CONVERSIONS, VDD)

    data = tdc_table(tmp_path)
    data[2500, 2 * 16 + 1] = np.nan
    np.savetxt(tmp_path / "tdc_table.txt", data, fmt="%.12e")
    with pytest.raises(ValueError):
        tdc.read_words(tmp_path, CONVERSIONS, VDD)

    # a conversion that the table never saw
    tdc_table(tmp_path)
    late = CONVERSIONS + [{"part": "sweep", "fb": 5000.0, "ref": 5100.0, "clear": 6200.0}]
    with pytest.raises(spice.SpiceError):
        tdc.read_words(tmp_path, late, VDD)


# TDC DIFFERENCES

def johnson(position):
    return (1 << position) - 1 if position <= 8 else (0xFF << (position - 8)) & 0xFF


def raw(count, position, part="sweep", stage3_count=None):
    """A word read from the register; stage 3's count follows stage 7's at the start state's
    offset unless given."""
    if stage3_count is None and position is not None:
        stage3_count = (count + tdc.STAGE3_START + (position + 4) // 16) % 32
    return {"part": part, "count": count, "position": position, "stage3_count": stage3_count or 0,
            "phase": 0b10000001 if position is None else johnson(position)}


def test_differences_modulo_a_counter_turn():
    words = tdc.differences([raw(31, 8), raw(0, 2), raw(0, 14), raw(2, 0)])
    assert [w["T"] for w in words] == [504, 2, 14, 32]
    assert [w["word"] for w in words] == [None, 10, 12, 18]
    assert [w["counter"] for w in words] == [None, 7, 7, 3]

    # one step back reads as 511
    assert tdc.differences([raw(3, 5), raw(3, 4)])[1]["word"] == 511


def test_differences_take_the_counter_clear_of_its_edge():
    # stage 7 slipped a turn at a stop on its edge, and stage 3 gives both words that touch it
    words = tdc.differences([raw(1, 5), raw(2, 15, stage3_count=24), raw(3, 4, stage3_count=24)])
    assert [w["word"] for w in words] == [None, 10, 5]
    assert [w["counter"] for w in words] == [None, 3, 3]
    # the same slip on stage 3 at its own edge is never read
    words = tdc.differences([raw(1, 5), raw(1, 12, stage3_count=25), raw(2, 4, stage3_count=25)])
    assert [w["word"] for w in words] == [None, 7, 8]
    assert [w["counter"] for w in words] == [None, 7, 7]


def test_differences_skip_a_word_across_both_edges_and_reload():
    words = tdc.differences([raw(1, 0), raw(1, 12), raw(2, 2)])
    assert [w["word"] for w in words] == [None, None, 6]
    assert [w["counter"] for w in words] == [None, None, 7]
    assert tdc.counter_use(words) == {"tdc_stage7_words": 1, "tdc_stage3_words": 0, "tdc_skipped_words": 1}
    backwards = tdc.differences([raw(2, 2), raw(1, 12), raw(1, 0), raw(1, 5)])
    assert [w["counter"] for w in backwards] == [None, 7, None, 3]
    assert tdc.counter_use(backwards) == {"tdc_stage7_words": 1, "tdc_stage3_words": 1, "tdc_skipped_words": 1}


def test_differences_after_an_illegal_code():
    words = tdc.differences([raw(1, 2), raw(1, None), raw(1, 9), raw(2, 2)])
    assert [w["word"] for w in words] == [None, None, None, 9]
    assert tdc.counter_use(words) == {"tdc_stage7_words": 1, "tdc_stage3_words": 0, "tdc_skipped_words": 0}


def test_differences_reject_garbage():
    with pytest.raises(ValueError):
        tdc.differences([raw(32, 0)])
    with pytest.raises(ValueError):
        tdc.differences([raw(-1, 0)])
    with pytest.raises(ValueError):
        tdc.differences([raw(0, 16)])
    with pytest.raises(ValueError):
        tdc.differences([raw(0, 3, stage3_count=32)])
    with pytest.raises(KeyError):
        tdc.differences([{"part": "sweep", "count": 1, "position": 3}])
    with pytest.raises(ValueError):
        tdc.counter_use([dict(raw(0, 3), counter=5), dict(raw(0, 4), counter=5)])


# TDC FIT

LSB_PS, OFFSET_FB_PS, OFFSET_REF_PS = 12.0, 160.0, -170.0


def swept(interval_ps, early, part="sweep", error=0.0):
    """A conversion whose word follows word * LSB = |interval| + offset exactly."""
    if early:
        word = (interval_ps + OFFSET_FB_PS) / LSB_PS
    else:
        word = (-interval_ps + OFFSET_REF_PS) / LSB_PS
    return {"part": part, "interval_ps": interval_ps, "early": early, "word": (word + error) % 512}


def sweep_words():
    words = [swept(interval, 1) for interval in (20, 120, 450, 1000, 1900, -20, -60, -120)]
    words += [swept(interval, 0) for interval in (-250, -450, -1000, -1900)]
    return words


def test_fit_recovers_lsb_and_both_offsets():
    lsb, offset_fb, offset_ref = tdc.fit(sweep_words())
    assert lsb == pytest.approx(LSB_PS, rel=1e-9)
    assert offset_fb == pytest.approx(OFFSET_FB_PS, abs=1e-6)
    assert offset_ref == pytest.approx(OFFSET_REF_PS, abs=1e-6)


def test_fit_ignores_outliers_other_parts_and_reads_511_back():
    words = sweep_words()
    words += [swept(700, 1, error=16.0), swept(-700, 0, error=-16.0)]
    words += [swept(-172, 1)]                            # one step back, stored as 511
    words += [dict(swept(170, 1), part="paced", word=300), dict(swept(0, 1), part="start", word=2)]
    words += [dict(swept(300, 1), word=None)]
    assert words[-4]["word"] == pytest.approx(511.0)
    assert tdc.fit(words) == pytest.approx((LSB_PS, OFFSET_FB_PS, OFFSET_REF_PS), abs=1e-6)


def test_fit_rejects_bad_sweeps():
    with pytest.raises(ValueError):
        tdc.fit([])
    with pytest.raises(ValueError):
        tdc.fit([w for w in sweep_words() if w["early"]])
    with pytest.raises(ValueError):
        tdc.fit(sweep_words() + [dict(swept(250, 1), interval_ps=np.nan)])
    falling = [dict(w, interval_ps=-w["interval_ps"]) for w in sweep_words()]
    with pytest.raises(ValueError):
        tdc.fit(falling)


def test_lsb_error_from_the_scatter_of_the_sweep():
    assert tdc.lsb_sigma(sweep_words()) == pytest.approx(0.0, abs=1e-9)
    # words a quarter LSB either way by turns: the slope's standard error grows with the scatter
    jittered = [dict(w, word=w["word"] + (0.25 if index % 2 else -0.25)) for index, w in enumerate(sweep_words())]
    doubled = [dict(w, word=w["word"] + (0.5 if index % 2 else -0.5)) for index, w in enumerate(sweep_words())]
    small, large = tdc.lsb_sigma(jittered), tdc.lsb_sigma(doubled)
    assert 0.0 < small < 0.05
    assert large == pytest.approx(2 * small, rel=0.02)
    with pytest.raises(ValueError):
        tdc.lsb_sigma(sweep_words()[:2] + sweep_words()[-1:])


def test_lock_sigma_adds_the_offset_and_the_set_point_lsb():
    assert tdc.lock_sigma(sweep_words(), 0.1, 16) == pytest.approx(0.1, rel=1e-6)
    assert tdc.lock_sigma(sweep_words(), 0.2, 16) == pytest.approx(0.2, rel=1e-6)
    jittered = [dict(w, word=w["word"] + (0.25 if index % 2 else -0.25)) for index, w in enumerate(sweep_words())]
    sigma = tdc.lsb_sigma(jittered)
    assert tdc.lock_sigma(jittered, 0.1, 16) == pytest.approx(np.hypot(0.1, 16 * sigma))
    assert tdc.lock_sigma(jittered, 0.1, 32) > tdc.lock_sigma(jittered, 0.1, 16)
    for offset_sigma in (-0.1, np.nan):
        with pytest.raises(ValueError):
            tdc.lock_sigma(sweep_words(), offset_sigma, 16)
    with pytest.raises(ValueError):
        tdc.lock_sigma(sweep_words()[:3], 0.1, 16)


# TDC OFFSET AT LOCK

def paced_words(intervals_ps, lsb=11.5, offset=158.0, start=0.3):
    """Conversions of an ideal gated ring that keeps its residue, with the previous T first."""
    phase, words, previous = start, [], None
    for interval in [0.0] + list(intervals_ps):
        phase += (interval + offset) / lsb
        total = int(np.floor(phase)) % 512
        word = None if previous is None else (total - previous) % 512
        words.append({"part": "paced", "interval_ps": interval, "early": 1, "T": total, "word": word})
        previous = total
    return words


def test_lock_offset_from_the_running_sum():
    words = paced_words(tdc.lock_intervals())
    offset, sigma, positions, turns = tdc.lock_offset(words, 11.5)
    assert offset == pytest.approx(158.0, abs=3 * sigma)
    assert 0 < sigma < 0.015 * 11.5
    assert positions >= 12
    assert turns == 0

    # a sweep before the paced part stays out, and a different offset is found as such
    other = [dict(swept(450, 1), T=40)] + paced_words(tdc.lock_intervals(), offset=140.0)
    assert tdc.lock_offset(other, 11.5)[0] == pytest.approx(140.0, abs=0.3)


def test_lock_offset_beats_the_mean_of_few_words():
    # a constant interval stops the ring at a few positions, and the mean of 16 words is off
    words = paced_words([31.0] * 16, start=0.05)
    mean = float(np.mean([w["word"] * 11.5 - w["interval_ps"] for w in words[2:]]))
    offset, _, positions, turns = tdc.lock_offset(words, 11.5)
    assert abs(mean - 158.0) > 0.3
    assert offset == pytest.approx(158.0, abs=0.1)
    assert positions < 16


def test_lock_offset_counts_and_removes_a_slipped_count():
    words = paced_words(tdc.lock_intervals(), lsb=15.9, offset=232.0)
    for slip in (16, -16):
        # one word a turn off, as a count slipped by one and then held gives it
        slipped = words[:9] + [dict(words[9], word=words[9]["word"] + slip)] + words[10:]
        offset, _, _, turns = tdc.lock_offset(slipped, 15.9)
        assert offset == pytest.approx(232.0, abs=0.4)
        assert turns == 1
    twice = [dict(w, word=w["word"] + 16) if index in (5, 17) else w for index, w in enumerate(words)]
    offset, _, _, turns = tdc.lock_offset(twice, 15.9)
    assert offset == pytest.approx(232.0, abs=0.4) and turns == 2


def test_lock_offset_error_from_a_known_scatter():
    # a running sum of 150 ps a word plus a residue of +-2 ps that is orthogonal to the ramp
    intervals = [20.0, -10.0, 5.0, -30.0, 15.0, -5.0, 0.0, 10.0]
    pattern = np.array([1, -1, -1, 1, 1, -1, -1, 1], dtype=float)
    for amplitude in (2.0, 4.0):
        running = 150.0 * np.arange(1, 9) + amplitude * pattern
        residue = np.diff(np.concatenate(([0.0], running)))
        words = [{"part": "paced", "interval_ps": 0.0, "early": 1, "T": 0, "word": 0}]
        words += [{"part": "paced", "interval_ps": interval, "early": 1, "T": index,
                   "word": (interval + step) / 10.0} for index, (interval, step) in enumerate(zip(intervals, residue))]
        offset, sigma, _, turns = tdc.lock_offset(words, 10.0)
        assert offset == pytest.approx(150.0)
        assert sigma == pytest.approx(amplitude * np.sqrt(8 / 6 / 42))
        assert turns == 0


def test_lock_offset_error_covers_the_true_offset():
    # ideal rings over the loop's paced intervals: the error is told within its own sigma and
    # stays near 0.01 LSB a word
    rng = np.random.default_rng(7)
    errors, sigmas = [], []
    for _ in range(200):
        lsb, offset, start = rng.uniform(8.5, 16.0), rng.uniform(100.0, 240.0), rng.uniform(0.0, 1.0)
        measured, sigma, _, _ = tdc.lock_offset(paced_words(tdc.lock_intervals(), lsb, offset, start), lsb)
        errors.append((measured - offset) / lsb)
        sigmas.append(sigma / lsb)
    errors, sigmas = np.array(errors), np.array(sigmas)
    assert np.sqrt(np.mean(errors ** 2)) < 0.012
    assert 0.5 < np.sqrt(np.mean(errors ** 2)) / np.mean(sigmas) < 1.5
    assert np.mean(np.abs(errors) > 3 * sigmas) < 0.02


def with_counters(words):
    """Paced words with both counters and the phase word of their T, stage 3 nine turns on."""
    for word in words:
        position = word["T"] % 16
        word.update(position=position, count=word["T"] // 16, stage3_count=((word["T"] + 4) // 16 + 9) % 32,
                    phase=(1 << position) - 1 if position <= 8 else (0xFF << (position - 8)) & 0xFF)
    return words


def test_paced_residues_bridge_a_skipped_word():
    words = with_counters(paced_words(tdc.lock_intervals()))
    whole = tdc.paced_residues(words, 11.5)
    for index in (3, 12, 26):
        skipped = [dict(w) for w in words]
        skipped[index]["word"] = None
        bridged = tdc.paced_residues(skipped, 11.5)
        kept = [k for k in range(whole.size) if k != index - 1]
        assert np.cumsum(bridged)[kept] == pytest.approx(np.cumsum(whole)[kept], abs=1e-9)
        assert bridged[index - 1] == pytest.approx(bridged[index])
        assert tdc.lock_offset(skipped, 11.5)[0] == pytest.approx(tdc.lock_offset(words, 11.5)[0], abs=0.2)
    # a skip on the last word, an illegal code beside one, or a word read reference first fail
    last = [dict(w) for w in words]
    last[-1]["word"] = None
    illegal = [dict(w) for w in words]
    illegal[5]["word"], illegal[6]["position"] = None, None
    first = [dict(w) for w in words]
    first[4]["early"] = 0
    for bad in (last, illegal, first):
        with pytest.raises(spice.SpiceError):
            tdc.paced_residues(bad, 11.5)


def test_residue_span_of_the_paced_train():
    # an ideal ring spans one LSB about its line
    lsb = 11.5
    assert tdc.residue_span(paced_words(tdc.lock_intervals(), lsb), lsb, 158.0) == pytest.approx(lsb, rel=0.1)
    assert tdc.residue_span(paced_words(tdc.lock_intervals(), lsb), lsb, 158.0) <= lsb
    # a known residue: a ring whose stops lie 0, +a, -a, 0 ... off the counted time
    pattern = np.array([0.0, 1.0, -1.0, 0.0, 1.0, -1.0, 0.0, 1.0, -1.0])
    for amplitude in (3.0, 6.0):
        steps = np.diff(np.concatenate(([0.0], amplitude * pattern)))
        words = [{"part": "paced", "interval_ps": 0.0, "early": 1, "T": 0, "word": 0}]
        words += [{"part": "paced", "interval_ps": 10.0, "early": 1, "T": 0, "word": (10.0 + 150.0 + step) / 10.0}
                  for step in steps]
        assert tdc.residue_span(words, 10.0, 150.0) == pytest.approx(2 * amplitude)
        # a wrong offset shows as a ramp, which widens the span
        assert tdc.residue_span(words, 10.0, 151.0) > 2 * amplitude
    # a slipped count is taken off
    slipped = words[:4] + [dict(words[4], word=words[4]["word"] + 16)] + words[5:]
    assert tdc.residue_span(slipped, 10.0, 150.0) == pytest.approx(12.0)
    with pytest.raises(spice.SpiceError):
        tdc.residue_span(words[:6], 10.0, 150.0)
    with pytest.raises(spice.SpiceError):
        tdc.residue_span(words[:3] + [dict(words[3], word=None)] + words[4:], 10.0, 150.0)
    with pytest.raises(ValueError):
        tdc.residue_span(words[:3] + [dict(words[3], interval_ps=np.nan)] + words[4:], 10.0, 150.0)
    for lsb, offset in ((0.0, 150.0), (10.0, np.nan)):
        with pytest.raises(ValueError):
            tdc.residue_span(words, lsb, offset)

def test_lock_figures_take_each_part_from_its_run():
    train = [dict(swept(0, 1), part="start", T=3, word=None)] + paced_words(tdc.lock_intervals(), lsb=LSB_PS)
    figures = tdc.lock_figures(sweep_words(), train)
    assert figures["lsb_ps"] == pytest.approx(LSB_PS)
    assert figures["offset_ref_ps"] == pytest.approx(OFFSET_REF_PS)
    assert figures["offset_fb_ps"] == pytest.approx(158.0, abs=3 * figures["offset_fb_sigma_ps"])
    assert figures["paced_words"] == tdc.LOCK_CONVERSIONS
    assert figures["residue_span_ps"] == pytest.approx(LSB_PS, rel=0.1)
    assert figures["lock_sigma_ps"] == pytest.approx(figures["offset_fb_sigma_ps"], rel=1e-6)
    # the sweep's paced pair never enters the offset, nor the train's start the LSB
    assert tdc.lock_figures(sweep_words() + paced_words([25.0, 20.0], offset=300.0), train) == figures
    with pytest.raises(spice.SpiceError):
        tdc.lock_figures(sweep_words(), train[:5])
    with pytest.raises(ValueError):
        tdc.lock_figures([w for w in sweep_words() if w["early"]], train)
    with pytest.raises(ValueError):
        tdc.lock_figures(sweep_words(), train[:9] + [dict(train[9], interval_ps=np.nan)] + train[10:])


def fake_part(part, folder, corner, cwire, step_ps=None, options=""):
    if part == "sweep":
        return sweep_words()
    return paced_words(tdc.lock_intervals(), lsb=LSB_PS, offset=150.0)


def test_loop_tdc_parts_run_beside_the_rest(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.tdc, "lock_sweep", lambda folder, **kw: fake_part("sweep", folder, **kw))
    monkeypatch.setattr(loop.tdc, "lock_train", lambda folder, **kw: fake_part("train", folder, **kw))
    measured, cpu, beside = loop.tdc_gain(tmp_path, "tt", None, lambda: "fit")
    assert beside == "fit"
    assert measured["lsb_ps"] == pytest.approx(LSB_PS)
    assert measured["offset_fb_ps"] == pytest.approx(150.0, abs=3 * measured["offset_fb_sigma_ps"])
    assert cpu["tdc_cpu_s"] == pytest.approx(cpu["tdc_sweep_cpu_s"] + cpu["tdc_train_cpu_s"])

    def broken(folder, **kw):
        raise spice.SpiceError("Timestep too small")

    monkeypatch.setattr(loop.tdc, "lock_train", broken)
    with pytest.raises(spice.SpiceError):
        loop.tdc_gain(tmp_path, "tt", None, lambda: "fit")


def test_loop_train_ends_with_the_former_measurement():
    # the train alone must not outlast the sweep and 24 paced conversions it replaced
    _, _, former = tdc.schedule(wrap=0, paced=tdc.lock_intervals(24), sweep=tdc.LOCK_SWEEP_PS,
                                clear_after=tdc.LOCK_CLEAR_AFTER_PS)
    _, _, train = tdc.schedule(wrap=0, paced=tdc.lock_intervals(), sweep=(), clear_after=tdc.LOCK_CLEAR_AFTER_PS)
    _, _, sweep = tdc.schedule(wrap=0, paced=tdc.lock_intervals(2), sweep=tdc.LOCK_SWEEP_PS,
                               clear_after=tdc.LOCK_CLEAR_AFTER_PS)
    assert train <= former
    assert sweep < former / 3


def test_lock_intervals_span_the_loop_start():
    intervals = tdc.lock_intervals()
    assert len(intervals) == tdc.LOCK_CONVERSIONS
    assert intervals[0] == tdc.LOCK_INTERVAL_PS
    assert min(intervals) < tdc.LOCK_INTERVAL_PS - 60.0
    assert max(intervals) <= tdc.LOCK_INTERVAL_PS


def test_lock_offset_rejects_bad_input():
    words = paced_words(tdc.lock_intervals())
    with pytest.raises(spice.SpiceError):
        tdc.lock_offset(words[:8], 11.5)
    with pytest.raises(spice.SpiceError):
        tdc.lock_offset(words[:5] + [dict(words[5], word=None)] + words[6:], 11.5)
    with pytest.raises(spice.SpiceError):
        tdc.lock_offset(words[:5] + [dict(words[5], early=0)] + words[6:], 11.5)
    with pytest.raises(ValueError):
        tdc.lock_offset(words[:5] + [dict(words[5], interval_ps=np.nan)] + words[6:], 11.5)
    for lsb in (0.0, -11.5, np.nan):
        with pytest.raises(ValueError):
            tdc.lock_offset(words, lsb)


def test_schedule_paces_the_given_intervals():
    conversions, window, _ = tdc.schedule(wrap=0, paced=[30.0, -10.0, 5.0], sweep=(20,))
    paced = [c for c in conversions if c["part"] == "paced"]
    assert [c["ref"] - c["fb"] for c in paced] == pytest.approx([30.0, -10.0, 5.0])
    assert [c["clear"] - c["fb"] for c in paced] == pytest.approx([tdc.CLK_DIG_DELAY_PS] * 3)
    assert np.diff([c["fb"] for c in paced]) == pytest.approx([tdc.PERIOD_PS] * 2)
    assert window == (paced[1]["fb"], paced[-1]["fb"] + tdc.PERIOD_PS)
    assert len([c for c in conversions if c["part"] == "sweep"]) == 2
    with pytest.raises(ValueError):
        tdc.schedule(paced=[30.0])



def test_schedule_clears_after_the_later_edge():
    for clear_after in (tdc.CLEAR_AFTER_PS, tdc.LOCK_CLEAR_AFTER_PS):
        conversions, _, _ = tdc.schedule(wrap=0, paced=[30.0, 30.0], sweep=(20, 700), clear_after=clear_after)
        swept = [c for c in conversions if c["part"] in ("start", "sweep")]
        assert [c["clear"] - max(c["fb"], c["ref"]) for c in swept] == pytest.approx([clear_after] * 5)


def test_loop_measurement_keeps_its_clear(monkeypatch):
    # the block bench's clear leaves room for ready at ss with doubled wire loads; the loop's
    # measurement keeps the timing its offsets were taken with
    assert tdc.CLEAR_AFTER_PS == 1700.0
    assert tdc.LOCK_CLEAR_AFTER_PS == 1100.0
    captured = {}

    def fake(folder, corner, cwire, step=None, **parts):
        captured.update(parts)
        raise RuntimeError("stop")

    monkeypatch.setattr(tdc, "simulate", fake)
    for part in (tdc.lock_sweep, tdc.lock_train):
        captured.clear()
        with pytest.raises(RuntimeError):
            part("unused", "tt", step_ps=2.0)
        assert captured["clear_after"] == tdc.LOCK_CLEAR_AFTER_PS
        assert captured["drivers"] == tdc.LOOP_DRIVERS


# TDC STOPPING-POINT SWEEP

def wrapped(expected, error, lsb=10.0, offset=160.0):
    return {"part": "wrap", "interval_ps": expected * lsb - offset, "word": expected + error}


def test_wrap_running_sum_peaks_either_way():
    expected = [20.0, 20.5, 19.0, 21.0]
    rising_first = [wrapped(e, d) for e, d in zip(expected, [1.0, 0.5, -2.5, 0.0])]
    falling_late = [wrapped(e, d) for e, d in zip(expected, [-1.0, -1.5, 1.0, 3.5])]
    assert tdc.wrap_figures(rising_first, 10.0, 160.0)[:2] == (0, pytest.approx(1.5))
    assert tdc.wrap_figures(falling_late, 10.0, 160.0)[:2] == (0, pytest.approx(2.5))


def test_wrap_counts_words_off_by_a_turn():
    words = [wrapped(20.0, 16.5), wrapped(20.0, -15.75), wrapped(20.0, 0.0)]
    errors, running, _ = tdc.wrap_figures(words, 10.0, 160.0)
    assert errors == 2
    assert running == pytest.approx(0.75)


def test_wrap_gap_between_stopping_points():
    even = [wrapped(20.0, 0.0) for _ in range(4)]                 # stops at 4, 8, 12 and 0
    assert tdc.wrap_figures(even, 10.0, 160.0)[2] == pytest.approx(4.0)
    uneven = [wrapped(e, 0.0) for e in (17.0, 18.0, 16.5)]        # stops at 1, 3 and 3.5
    assert tdc.wrap_figures(uneven, 10.0, 160.0)[2] == pytest.approx(13.5)

    # other parts and unusable words stay out
    noise = [dict(wrapped(20.0, 5.0), part="sweep"), dict(wrapped(20.0, 5.0), word=None)]
    assert tdc.wrap_figures(uneven + noise, 10.0, 160.0)[2] == pytest.approx(13.5)


def test_wrap_rejects_bad_input():
    words = [wrapped(20.0, 0.0) for _ in range(4)]
    with pytest.raises(ValueError):
        tdc.wrap_figures([], 10.0, 160.0)
    with pytest.raises(ValueError):
        tdc.wrap_figures([dict(w, part="sweep") for w in words], 10.0, 160.0)
    with pytest.raises(ValueError):
        tdc.wrap_figures(words, 0.0, 160.0)
    with pytest.raises(ValueError):
        tdc.wrap_figures(words, -10.0, 160.0)
    with pytest.raises(ValueError):
        tdc.wrap_figures(words + [dict(words[0], interval_ps=np.nan)], 10.0, 160.0)


# TDC TIMING AND BAD WORDS

def timed(part="sweep", ready=400.0, valid=250.0, word=130.0, clear_valid=110.0, clear_ready=200.0):
    return {"part": part, "ready_delay_ps": ready, "later_to_valid_ps": valid, "word_to_ready_ps": word,
            "clear_to_valid_ps": clear_valid, "clear_to_ready_ps": clear_ready}


def test_timing_takes_the_worst_in_either_order():
    slow = timed(ready=300.0, valid=290.0, word=60.0, clear_valid=90.0, clear_ready=150.0)
    for words in ([timed(), slow], [slow, timed()]):
        found = tdc.timing(words + [timed("start", 10.0, 900.0, 1.0, 1.0, 1.0)])
        assert found == {"tdc_ready_delay_ps": pytest.approx(350.0), "tdc_ready_delay_min_ps": 300.0,
                         "tdc_edge_to_valid_ps": 290.0, "tdc_word_to_ready_ps": 60.0,
                         "tdc_clear_to_valid_ps": 90.0, "tdc_clear_to_ready_ps": 150.0}


def test_timing_skips_words_that_never_moved():
    assert tdc.timing([timed(word=np.nan), timed(word=80.0)])["tdc_word_to_ready_ps"] == 80.0
    with pytest.raises(ValueError):
        tdc.timing([timed(word=np.nan)])
    with pytest.raises(ValueError):
        tdc.timing([timed("start")])
    with pytest.raises(ValueError):
        tdc.timing([])


def test_bad_words_counts_every_fault():
    good = {"valid": 1, "ready": 1, "complement_ok": True, "position": 4}
    faults = [dict(good, valid=0), dict(good, ready=0), dict(good, complement_ok=False), dict(good, position=None)]
    assert tdc.bad_words([good] * 3) == 0
    assert tdc.bad_words([good] + faults) == 4
    assert tdc.bad_words([dict(good, position=0)]) == 0


# DCO START FROM THE SETTLED BIAS

def settling_log(early, ibias=0.4300):
    """Figures of a settling run: ibias first, every other node at its own level."""
    found = {"start_early": early, "start_0": ibias}
    for index in range(1, len(dco.START_NODES)):
        found[f"start_{index}"] = 0.01 * index
    return found


def test_settled_levels_by_node():
    levels = dco.settled_levels(settling_log(0.43005), dco.START_NODES)
    assert list(levels) == list(dco.START_NODES)
    assert levels["ibias"] == 0.4300
    assert levels["xdco.tail"] == pytest.approx(0.01)
    assert levels[dco.START_NODES[-1]] == pytest.approx(0.01 * (len(dco.START_NODES) - 1))


@pytest.mark.parametrize("early", [0.4302, 0.4298])
def test_settled_levels_fail_while_ibias_still_moves_either_way(early):
    with pytest.raises(spice.SpiceError, match="still moved"):
        dco.settled_levels(settling_log(early), dco.START_NODES)


def test_settled_levels_reject_a_missing_level_or_a_dead_bias():
    found = settling_log(0.43)
    del found["start_3"]
    with pytest.raises(spice.SpiceError, match="start_3"):
        dco.settled_levels(found, dco.START_NODES)
    with pytest.raises(spice.SpiceError, match="start_early"):
        dco.settled_levels(dict(settling_log(0.43), start_early=np.nan), dco.START_NODES)
    with pytest.raises(spice.SpiceError, match="did not start"):
        dco.settled_levels(settling_log(0.0, ibias=0.0), dco.START_NODES)


def test_dco_decks_take_ibias_from_the_bias_block(tmp_path):
    bench = dco.DcoBench(tmp_path, "tt")
    settling = bench.deck(128, 32, 3.0, 5, 50, skip=40)
    assert "Xbias bias_en ibias vdd_bias 0 bias" in settling and "Cibias ibias 0 {cwire}" in settling
    assert "pwl(0 0 9e-12 0 2.9e-11 0.7)" in settling
    assert ".nodeset v(ibias)=0\n" in settling
    assert "Ibias" not in settling and "@" not in settling

    bench.start = {node: 0.01 * (index + 1) for index, node in enumerate(dco.START_NODES)}
    point = bench.deck(178, 32, 4.0, 5, 50, tight=True)
    assert "Vbias_en bias_en_drive 0 0.7\n" in point
    assert ".ic v(ibias)=0.01 v(xbias.pb)=0.03" in point
    assert "v(xdco.tail)=0.02" in point and "Ibias" not in point and "@" not in point


def failing_first(tmp_path, monkeypatch, message):
    """spice.run that fails the first deck with message in its log and passes the next."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            (tmp_path / f"{name}.log").write_text(message)
            raise spice.SpiceError("failed")
        return "DECK DONE"

    monkeypatch.setattr(dco.spice, "run", run)
    return decks


def test_a_lost_operating_point_runs_again_on_nodesets(tmp_path, monkeypatch):
    decks = failing_first(tmp_path, monkeypatch, "Error: The operating point could not be simulated successfully.")
    bench = dco.DcoBench(tmp_path, "tt")
    assert bench.run("* deck\n.ic v(ibias)=0.43 v(xbias.pb)=0.29\n", "point") == "DECK DONE"
    assert decks[1] == "* deck\n.nodeset v(ibias)=0.43 v(xbias.pb)=0.29\n"


@pytest.mark.parametrize("message, deck", [("Error: timestep too small", ".ic v(ibias)=0.43\n"),
                                           ("Error: The operating point could not be simulated", ".nodeset v(ibias)=0\n")])
def test_other_failures_are_not_run_again(tmp_path, monkeypatch, message, deck):
    decks = failing_first(tmp_path, monkeypatch, message)
    with pytest.raises(spice.SpiceError):
        dco.DcoBench(tmp_path, "tt").run(deck, "point")
    assert len(decks) == 1


# DCO BAND MODEL

def inverse_ghz(band):
    """1/f that grows with the capacitance switched in: 6.2 GHz at band 255, 2.2 GHz at band 0."""
    added = 255 - np.asarray(band, dtype=float)
    return 1 / 6.2 + 4.0e-4 * added + (1 / 2.2 - 1 / 6.2 - 4.0e-4 * 255) * (added / 255) ** 2


def test_band_model_reproduces_a_quadratic_in_capacitance():
    table = {(band, 0): 1 / inverse_ghz(band) for band in (255, 192, 128, 0)}
    table[(128, 63)] = 9.9
    model = dco.band_model(table)
    assert model(255) == pytest.approx(6.2, rel=1e-9)
    assert model(0) == pytest.approx(2.2, rel=1e-9)
    assert model(64) == pytest.approx(1 / inverse_ghz(64), rel=1e-9)
    assert model([100, 200]) == pytest.approx(1 / inverse_ghz([100, 200]), rel=1e-9)


def test_band_model_at_another_fine_code_and_from_two_bands():
    table = {(band, 63): 1.01 / inverse_ghz(band) for band in (255, 0)}
    table |= {(band, 0): 1 / inverse_ghz(band) for band in (255, 128, 0)}
    model = dco.band_model(table, fine=63)
    assert model(255) == pytest.approx(1.01 * 6.2, rel=1e-9)
    assert model(0) == pytest.approx(1.01 * 2.2, rel=1e-9)


def test_band_model_rejects_bad_tables():
    with pytest.raises(ValueError):
        dco.band_model({})
    with pytest.raises(ValueError):
        dco.band_model({(255, 0): 6.2, (0, 63): 2.2})
    with pytest.raises(ValueError):
        dco.band_model({(255, 0): 6.2, (0, 0): np.nan})
    with pytest.raises(ValueError):
        dco.band_model({(255, 0): 6.2, (0, 0): 0.0})


# DCO BAND RANGES AND OVERLAP

def ranges_table(ranges, first=100):
    """Table of bands first, first + 1, ... at fine 0 and 63."""
    table = {}
    for offset, (low, high) in enumerate(ranges):
        table[(first + offset, 0)] = low
        table[(first + offset, dco.FINE_TOP)] = high
    return table


def test_band_range_and_reaching_bands():
    table = ranges_table([(2.80, 2.95), (2.90, 3.00), (3.95, 4.10), (4.00, 4.12), (4.01, 4.2)])
    assert dco.band_range(table, 102) == (3.95, 4.10)
    assert dco.reaching(table, range(100, 105), 3.0, 4.0) == [101, 102, 103]
    with pytest.raises(ValueError):
        dco.band_range(table, 99)
    with pytest.raises(ValueError):
        dco.band_range({**table, (100, dco.FINE_TOP): np.nan}, 100)


def test_overlap_of_adjacent_bands():
    assert dco.overlap_pct([(3.00, 3.10), (3.08, 3.18)]) == pytest.approx(20.0)

    # the narrower range is the reference
    assert dco.overlap_pct([(3.00, 3.20), (3.10, 3.15)]) == pytest.approx(200.0)

    # a gap between bands is a negative overlap
    assert dco.overlap_pct([(3.00, 3.10), (3.12, 3.22)]) == pytest.approx(-20.0)


def test_overlap_takes_the_least_in_either_order():
    small_first = [(3.00, 3.10), (3.09, 3.19), (3.17, 3.27)]
    small_last = [(3.00, 3.10), (3.08, 3.18), (3.17, 3.27)]
    assert dco.overlap_pct(small_first) == pytest.approx(10.0)
    assert dco.overlap_pct(small_last) == pytest.approx(10.0)
    assert dco.overlap_pct(small_first[::-1]) == pytest.approx(10.0)
    assert dco.overlap_pct([small_last[2], small_last[0], small_last[1]]) == pytest.approx(10.0)


def test_overlap_rejects_bad_ranges():
    with pytest.raises(ValueError):
        dco.overlap_pct([])
    with pytest.raises(ValueError):
        dco.overlap_pct([(3.0, 3.1)])
    with pytest.raises(ValueError):
        dco.overlap_pct([(3.0, 3.1), (3.05, np.nan)])
    with pytest.raises(ValueError):
        dco.overlap_pct([(3.0, 3.1), (3.2, 3.15)])


# DCO FINE RANGE AND BAND STEPS

def test_fine_range_in_band_steps_takes_the_least():
    narrow_first = ranges_table([(3.00, 3.075), (3.05, 3.15), (3.10, 3.20)])
    narrow_last = ranges_table([(3.00, 3.10), (3.05, 3.125), (3.10, 3.20)])
    assert dco.fine_range_steps(narrow_first, [100, 101, 102]) == pytest.approx(1.5)
    assert dco.fine_range_steps(narrow_last, [100, 101, 102]) == pytest.approx(1.5)
    assert dco.fine_range_steps(narrow_last, [100, 101]) == pytest.approx(2.0)


def test_fine_range_rejects_bad_bands():
    table = ranges_table([(3.00, 3.10), (3.05, 3.15), (3.10, 3.20)])
    with pytest.raises(ValueError):
        dco.fine_range_steps(table, [100])
    with pytest.raises(ValueError):
        dco.fine_range_steps(table, [101, 102, 103])
    with pytest.raises(ValueError):
        dco.fine_range_steps(ranges_table([(3.10, 3.20), (3.00, 3.10)]), [100, 101])


def test_band_steps_in_percent():
    table = {(0, 0): 2.0, (1, 0): 2.005, (254, 0): 6.0, (255, 0): 6.03}
    steps = dco.band_steps_pct(table, [(0, 1), (254, 255)])
    assert steps == pytest.approx([0.25, 0.5])
    assert dco.band_steps_pct(table, [(1, 0)]) == pytest.approx([100 * (2.0 / 2.005 - 1)])
    with pytest.raises(ValueError):
        dco.band_steps_pct(table, [])
    with pytest.raises(ValueError):
        dco.band_steps_pct(table, [(2, 3)])


# DCO FINE LSB

def test_centre_band_nearest_to_the_target():
    nearest_last = ranges_table([(3.96, 4.08), (3.99, 4.03), (4.01, 4.07)])
    nearest_first = ranges_table([(3.97, 4.03), (3.99, 4.07), (4.01, 4.11)])
    assert dco.centre_bands(nearest_last, [100, 101, 102], 4.0) == ([100, 101], 101)
    assert dco.centre_bands(nearest_first, [100, 101, 102], 4.0) == ([100, 101], 100)
    assert dco.centre_bands(nearest_last, [100, 101, 102], 4.2) == ([], None)


def unit_points(steps_mhz, start_ghz=4.0):
    codes = range(dco.UNIT_STEPS.start, dco.UNIT_STEPS.stop + 1)
    ghz = start_ghz + 1e-3 * np.concatenate(([0.0], np.cumsum(steps_mhz)))
    return dict(zip(codes, ghz))


def test_fine_lsb_figures():
    table = ranges_table([(3.97, 3.97 + 63 * 0.6e-3), (3.99, 3.99 + 63 * 0.62e-3)])
    units = unit_points([0.60, 0.61, 0.58, 0.64, 0.60, 0.60, 0.59, 0.61])
    found = dco.fine_lsb(table, [100, 101], units)
    assert found["dco_fine_lsb_average_mhz"] == pytest.approx(0.62)
    assert found["dco_fine_lsb_largest_mhz"] == pytest.approx(0.64)
    assert found["dco_fine_lsb_smallest_mhz"] == pytest.approx(0.58)
    assert found["dco_fine_lsb_mhz"] == pytest.approx(0.64)

    # the worst is the 63-unit mean when no single step exceeds it
    found = dco.fine_lsb(table, [101, 100], unit_points([0.6] * 8))
    assert found["dco_fine_lsb_mhz"] == pytest.approx(0.62)


def test_fine_lsb_keeps_a_falling_step_negative():
    table = ranges_table([(3.97, 3.97 + 63 * 0.6e-3)])
    found = dco.fine_lsb(table, [100], unit_points([0.6, 0.6, -0.1, 0.6, 0.6, 0.6, 0.6, 0.6]))
    assert found["dco_fine_lsb_smallest_mhz"] == pytest.approx(-0.1)


def test_fine_lsb_rejects_missing_points():
    table = ranges_table([(3.97, 4.01)])
    units = unit_points([0.6] * 8)
    with pytest.raises(ValueError):
        dco.fine_lsb(table, [], units)
    with pytest.raises(ValueError):
        dco.fine_lsb(table, [100], {fine: ghz for fine, ghz in units.items() if fine != 36})
    with pytest.raises(ValueError):
        dco.fine_lsb(table, [100], {**units, 30: np.nan})
    with pytest.raises(ValueError):
        dco.fine_lsb(table, [101], units)


# DCO FRACTIONAL FINE CODE

CODES = (0, 32, 63)
CURVE = [3.98, 4.0, 4.031]          # 0.625 and 1.0 MHz per LSB


def test_fine_code_interpolates_on_the_right_segment():
    assert dco.fine_code(CODES, CURVE, 3.99) == pytest.approx(16.0)
    assert dco.fine_code(CODES, CURVE, 4.0155) == pytest.approx(47.5)
    assert dco.fine_code(CODES, CURVE, 3.98) == pytest.approx(0.0)
    assert dco.fine_code(CODES, CURVE, 4.031) == pytest.approx(63.0)
    assert dco.fine_code(CODES, CURVE, 3.97) is None
    assert dco.fine_code(CODES, CURVE, 4.04) is None

    # a curve that falls with the code holds no target
    assert dco.fine_code(CODES, CURVE[::-1], 4.0) is None


def test_fine_gain_on_the_segment_that_holds_the_code():
    assert dco.fine_gain(CODES, CURVE, 16.0) == pytest.approx(0.625e-3)
    assert dco.fine_gain(CODES, CURVE, 32.0) == pytest.approx(0.625e-3)
    assert dco.fine_gain(CODES, CURVE, 47.5) == pytest.approx(1.0e-3)


def test_fine_code_rejects_bad_points():
    with pytest.raises(ValueError):
        dco.fine_code(CODES, [3.98, np.nan, 4.031], 4.0)
    with pytest.raises(ValueError):
        dco.fine_code(CODES, CURVE[:2], 4.0)
    with pytest.raises(ValueError):
        dco.fine_code((0, 63, 32), CURVE, 4.0)
    with pytest.raises(ValueError):
        dco.fine_code((), (), 4.0)
    with pytest.raises(ValueError):
        dco.fine_code(CODES, [4.0, 4.0, 4.031], 4.0)
    with pytest.raises(ValueError):
        dco.fine_gain(CODES, CURVE[::-1], 16.0)


# LOOP PWL

def pwl_points(text):
    values = [float(field) for field in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_loop_pwl_edges_and_widths():
    points = np.array(pwl_points(loop.pwl([1e-9, 5e-9], 2e-9, VDD)))
    half_edge = loop.EDGE_S / 2
    expected = [
        (0.0, 0.0),
        (1e-9 - half_edge, 0.0), (1e-9 + half_edge, VDD), (3e-9 - half_edge, VDD), (3e-9 + half_edge, 0.0),
        (5e-9 - half_edge, 0.0), (5e-9 + half_edge, VDD), (7e-9 - half_edge, VDD), (7e-9 + half_edge, 0.0)]
    assert points == pytest.approx(np.array(expected), rel=1e-6, abs=1e-18)
    assert pwl_points(loop.pwl([], 2e-9, VDD)) == [(0.0, 0.0)]


@pytest.mark.parametrize("edges", [[5e-9, 1e-9], [1e-9, 2e-9], [1e-9, np.nan]])
def test_loop_pwl_rejects_bad_edges(edges):
    try:
        loop.pwl(edges, 2e-9, VDD)
    except ValueError:
        return
    raise AssertionError("no error for edges out of order, overlapping or NaN")


# LOOP TABLE

def loop_table(path, names, rows=None, header=None):
    time = np.arange(5) * 1e-10
    data = np.column_stack([time] + [time * (index + 1) for index in range(len(names))])
    if rows is not None:
        data = rows
    header = header or " ".join(["time"] + [f"v({name})" for name in names])
    np.savetxt(path, data, header=header, comments="", fmt="%.10e")


def test_loop_read(tmp_path):
    path = tmp_path / "loop_table.txt"
    loop_table(path, ["ck_p", "fb"])
    time, columns = loop.read(path, ["ck_p", "fb"])
    assert time == pytest.approx(np.arange(5) * 1e-10)
    assert columns["ck_p"] == pytest.approx(time)
    assert columns["fb"] == pytest.approx(2 * time)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_loop_read_rejects_bad_tables(tmp_path):
    path = tmp_path / "loop_table.txt"
    loop_table(path, ["ck_p"])
    with pytest.raises(spice.SpiceError):
        loop.read(path, ["ck_p", "fb"])
    loop_table(path, ["ck_p", "fb"], header="time v(ck_p)")
    with pytest.raises(spice.SpiceError):
        loop.read(path, ["ck_p", "fb"])
    path.write_text("time v(ck_p)\n")
    with pytest.raises(spice.SpiceError):
        loop.read(path, ["ck_p"])
    with pytest.raises(OSError):
        loop.read(tmp_path / "missing.txt", ["ck_p"])


@pytest.mark.parametrize("fault", ["nan", "time"])
def test_loop_read_rejects_garbled_values(tmp_path, fault):
    path = tmp_path / "loop_table.txt"
    rows = np.column_stack([np.arange(5) * 1e-10, np.linspace(0.0, VDD, 5)])
    if fault == "nan":
        rows[2, 1] = np.nan
    else:
        rows[3, 0] = rows[1, 0]
    loop_table(path, ["ck_p"], rows=rows)
    try:
        loop.read(path, ["ck_p"])
    except (ValueError, spice.SpiceError):
        return
    raise AssertionError(f"no error for a table with {fault}")


# LOOP TDC WORDS

def tdc_columns(samples, step=1e-9):
    """Columns that hold each (count, phase, early, valid, ready[, stage3_count]) for one step, with
    clk_dig mid-step; stage 3's count is 13 where not given."""
    time = np.arange(0.0, len(samples) * step, 10e-12)
    index = np.minimum((time / step).astype(int), len(samples) - 1)

    def hold(values):
        return np.asarray(values, dtype=float)[index]

    columns = {f"count{bit}": hold([VDD * ((s[0] >> bit) & 1) for s in samples]) for bit in range(5)}
    columns |= {f"phase{bit}": hold([VDD * ((s[1] >> bit) & 1) for s in samples]) for bit in range(8)}
    for offset, name in enumerate(("early", "valid", "ready")):
        columns[name] = hold([VDD * s[2 + offset] for s in samples])
    stage3 = [s[5] if len(s) > 5 else 13 for s in samples]
    columns |= {f"stage3_count{bit}": hold([VDD * ((count >> bit) & 1) for count in stage3]) for bit in range(5)}
    return time, columns, step * (np.arange(len(samples)) + 0.5)


def test_loop_tdc_words():
    samples = [(31, 0b11111111, 1, 1, 1), (0, 0b00000011, 1, 1, 1), (1, 0b00000001, 0, 1, 1),
               (1, 0b00000101, 1, 1, 1), (1, 0b00001111, 1, 1, 1), (2, 0b00000000, 1, 1, 0),
               (2, 0b00000011, 1, 1, 1), (3, 0b11111110, 1, 1, 1), (3, 0b11111111, 1, 1, 1),
               (3, 0b10000001, 1, 0, 0), (3, 0b10000001, 1, 1, 1)]
    time, columns, clk = tdc_columns(samples)
    words = loop.tdc_words(time, columns, clk, VDD)
    assert [w["time"] for w in words] == pytest.approx(clk)
    # bubbles count their ones as the logic does, and a step back reads as -1
    assert [w["word"] for w in words] == [None, 10, 15, 1, 2, None, None, 23, -1, None, None]
    assert [w["usable"] for w in words] == [True, True, True, True, True, False, True, True, True, False, True]
    assert [w["early"] for w in words] == [True, True, False, True, True, True, True, True, True, True, True]


def test_loop_tdc_words_decode_the_mid_edge_word():
    samples = [(3, 0b00000011, 1, 1, 1), (3, 0b10000001, 1, 1, 1), (4, 0b10000001, 1, 1, 1)]
    time, columns, clk = tdc_columns(samples)
    words = loop.tdc_words(time, columns, clk, VDD)
    assert [w["word"] for w in words] == [None, 12, 16]


def test_loop_tdc_words_take_stage_3_at_stage_7_edge_and_skip_across_both():
    # positions 2, 15 (stage 7 slipped a turn: read from stage 3), 12 (skipped), 13; the bridge
    # from 15 to 13 reads -2 from stage 3
    samples = [(3, 0b00000011, 1, 1, 1, 20), (5, 0b10000000, 1, 1, 1, 21), (5, 0b11110000, 1, 1, 1, 21),
               (5, 0b11100000, 1, 1, 1, 21)]
    time, columns, clk = tdc_columns(samples)
    words = loop.tdc_words(time, columns, clk, VDD)
    assert [w["word"] for w in words] == [None, 13, None, 1]
    assert [w["skipped"] for w in words] == [False, False, True, False]
    bridged = loop.bridge_skipped(words)
    assert [w["word"] for w in bridged] == [None, 13, None, -2]
    assert [w["folded"] for w in bridged] == [False, False, True, False]
    assert [w["conversions"] for w in bridged] == [1, 1, 1, 2]


def test_loop_bridge_skipped_spans_both_conversions():
    # stops 1 -> 12 -> 13 bridge through stage 7 as 12; stops 0 -> 12 -> 11 lie in both edge
    # zones at the outer stops, so no counter spans them
    stop = lambda count, stage3, position: (count, stage3, (1 << position) - 1 if position <= 8
                                            else (0xFF << (position - 8)) & 0xFF)
    words = [{"time": 1e-9 * k, "word": word, "early": True, "usable": True, "skipped": skipped, "stop": stop_}
             for k, (word, skipped, stop_) in enumerate([(None, False, stop(2, 9, 1)), (None, True, stop(2, 9, 12)),
                                                          (1, False, stop(2, 9, 13))])]
    bridged = loop.bridge_skipped(words)
    assert [w["word"] for w in bridged] == [None, None, 12]
    failing = [dict(w) for w in words]
    failing[0]["stop"], failing[2]["stop"] = stop(2, 9, 0), stop(2, 9, 11)
    with pytest.raises(ValueError):
        loop.bridge_skipped(failing)
    for cut in (words[1:], words[:2]):
        with pytest.raises(ValueError):
            loop.bridge_skipped(cut)


@pytest.mark.parametrize("fault", ["missing", "nan", "late"])
def test_loop_tdc_words_rejects_garbled_columns(fault):
    samples = [(0, 0b00000001, 1, 1, 1), (0, 0b00000011, 1, 1, 1)]
    time, columns, clk = tdc_columns(samples)
    if fault == "missing":
        del columns["ready"]
    elif fault == "nan":
        columns["phase1"][:] = np.nan
    else:
        clk = clk + 5e-9
    try:
        loop.tdc_words(time, columns, clk, VDD)
    except (ValueError, spice.SpiceError):
        return
    raise AssertionError(f"no error for {fault} input")


# LOOP SETUP

@pytest.mark.parametrize("n, setting", [(12, (0, 0)), (13, (0, 1)), (14, (1, 0)), (15, (1, 1)), (16, (2, 0))])
def test_divider_setting(n, setting):
    assert loop.divider_setting(n) == setting
    p_sel, s = setting
    assert 2 * (6 + p_sel) + s == n


@pytest.mark.parametrize("n", [11, 17, 16.0, True, None])
def test_divider_setting_rejects_other_ratios(n):
    with pytest.raises(ValueError):
        loop.divider_setting(n)


def test_reference_edges_put_cycle_one_at_the_step():
    lock_s = -25e-12
    edges, lead = loop.reference_edges(13.04e-9, lock_s)
    assert lead == loop.LEAD_IN
    first = 13.04e-9 - lock_s - loop.STEP_ERROR_S
    assert edges[lead] == pytest.approx(first, abs=1e-18)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, loop.T_REF), abs=1e-18)
    assert len(edges) == lead + loop.CYCLES - loop.STOPPED
    # a cycle 1 one period sooner leaves room for one lead-in edge fewer
    edges, lead = loop.reference_edges(9.04e-9, lock_s)
    assert lead == 2 and edges[0] > loop.FIRST_REFERENCE_S
    with pytest.raises(spice.SpiceError):
        loop.reference_edges(4.0e-9, lock_s)


@pytest.mark.parametrize("start, fails", [(60.0, False), (55.2, False), (64.9, False), (54.8, True),
                                          (65.1, True), (28.6, True), (111.1, True), (-60.0, True)])
def test_start_check(start, fails):
    if fails:
        with pytest.raises(ValueError):
            loop.start_check({"start_error_ps": start})
    else:
        loop.start_check({"start_error_ps": start})


def test_start_check_fails_without_a_figure():
    for figures in ({}, {"start_error_ps": float("nan")}):
        with pytest.raises(ValueError):
            loop.start_check(figures)


def fixed_edges(f_low=4.001e9, f_high=4.0034e9, first_fb=0.8e-9, runt=245e-12, lock_cycle=4):
    """DCO, fb and lock edges of a fixed-code run: the divider's first period is a runt."""
    switch = loop.SWITCH_S
    stop = switch + loop.SWITCH_SETTLE_S + loop.SWITCHED_S
    ck = list(np.arange(0.1e-9, switch, 1 / f_low))
    ck += list(np.arange(ck[-1] + 1 / f_high, stop, 1 / f_high))
    fb = [first_fb, first_fb + runt] + [first_fb + runt + k * 16 / f_low for k in range(1, 5)]
    fb = np.array([edge for edge in fb if edge < stop])
    lock = np.array([fb[lock_cycle] + 2e-9 + 10e-12])
    ref = np.array([loop.PROBE_S + 14e-12])
    return {"ck_p": np.array(ck), "fb": fb, "clk_dig": fb + 2e-9, "lock": lock, "ref_pin": ref}


def test_fixed_figures_from_settled_edges():
    edges = fixed_edges()
    figures = loop.fixed_figures(edges, loop.FINE_STEP, 16)
    assert figures["f_low"] == pytest.approx(4.001e9, rel=1e-9)
    assert figures["slope"] == pytest.approx(2.4e6 / loop.FINE_STEP, rel=1e-3)
    assert figures["cycle_one"] == pytest.approx(edges["fb"][4])
    assert figures["ref_delay"] == pytest.approx(14e-12, abs=1e-16)


def test_fixed_figures_reject_unsettled_or_late_edges():
    # LOCKED right after the runt: the period ending on cycle 1 is the divider's first
    with pytest.raises(spice.SpiceError):
        loop.fixed_figures(fixed_edges(lock_cycle=1), loop.FINE_STEP, 16)
    # cycle 1 after the fine step
    with pytest.raises(spice.SpiceError):
        loop.fixed_figures(fixed_edges(first_fb=2.5e-9), loop.FINE_STEP, 16)
    # another N than the run's
    with pytest.raises(spice.SpiceError):
        loop.fixed_figures(fixed_edges(), loop.FINE_STEP, 15)
    edges = fixed_edges()
    edges["lock"] = np.empty(0)
    with pytest.raises(spice.SpiceError):
        loop.fixed_figures(edges, loop.FINE_STEP, 16)
    # the reference probe lost, doubled or far late
    for probe in ([], [loop.PROBE_S + 14e-12, loop.PROBE_S + 2e-9], [loop.PROBE_S + 1e-9]):
        with pytest.raises(spice.SpiceError):
            loop.fixed_figures(fixed_edges() | {"ref_pin": np.array(probe)}, loop.FINE_STEP, 16)


def test_logic_netlist_hands_stepped_lines_to_sources():
    text = loop.logic_netlist(Path("/nowhere/adpll.vvp"), VDD, ["fine37", "fine38"], 14.5e-9)
    lines = text.splitlines()
    assert "Rfine37 fine37_step fine37 2000" in lines
    assert "Rfine36 fine36_drive fine36 2000" in lines
    assert not any(line.startswith("Rfine37 fine37_drive") for line in lines)
    step = next(line for line in lines if line.startswith("Vfine38_step"))
    assert "1.45e-08 0" in step and step.endswith(f"{VDD:g})")
    assert "Rfine39 fine39_drive fine39 2000" in lines


# LOOP ANALYSIS ON A SYNTHETIC RUN

def ramps(time, rises, falls, vdd=VDD, edge=10e-12):
    """Logic level rising at rises and falling at falls, each a ramp of edge centred on its time."""
    points = [(time[0], 0.0)]
    for at, level in sorted([(rise, vdd) for rise in rises] + [(fall, 0.0) for fall in falls]):
        points += [(at - edge / 2, vdd - level), (at + edge / 2, level)]
    at, level = zip(*points)
    return np.interp(time, at, level)


def held(time, changes, vdd=VDD):
    """Bit that takes each (time, 0 or 1) from its time on."""
    rises, falls, previous = [], [], 0
    for at, bit in changes:
        if bit and not previous:
            rises.append(at)
        elif previous and not bit:
            falls.append(at)
        previous = bit
    return ramps(time, rises, falls, vdd)


SETUP = {"vdd": VDD, "n": 16, "t_lsb": 11.5e-12, "offset_fb": 158.0e-12, "offset_ref": -170e-12, "offset_sigma": 0.115e-12, "residue_span": 11.5e-12,
         "alpha": 1.1, "rho": 0.0125, "k_dco": 0.617e6, "fine": 37.8, "word": 37.8}


def model_phase(start, gain=1.0, code_delay=1.5, ring_position=None):
    """Phase from lock of the cycle model for SETUP, with its loop gain and latency changed as
    a faulty run would have them."""
    loop_model = model.Loop(SETUP["alpha"], SETUP["rho"], SETUP["t_lsb"], gain * SETUP["k_dco"], 16 * loop.F_REF,
                            loop.T_REF, code_delay)
    response = model.cycle_loop(loop_model, loop.CYCLES - loop.STOPPED, SETUP["fine"],
                                start_error_s=start, start_word=SETUP["word"],
                                setpoint_lsb=loop.SETPOINT_LSB, tdc_offset_s=SETUP["offset_fb"],
                                first_word_reloads=False, ring_position=ring_position)
    return response.phase_error_s - response.lock_s


def synthetic_loop(tmp_path, track=None, lead=3, unready=(), bias=0.0):
    """Loop table with the fb edge 60 ps late at cycle 1, recovering along track (the cycle model's
    own response by default), and words that read the pin interval plus the offset, and bias LSB
    more, with the ring's residue carried over. The conversions numbered in unready (0 the first
    lead-in) are never ready."""
    n, period, lsb, offset = 16, loop.T_REF, SETUP["t_lsb"], SETUP["offset_fb"]
    lock_s = offset - 16 * lsb
    # the ring's residue is 0.01 LSB at cycle 1, as the model's nearly is
    lead_in = lead * (-lock_s - 60e-12 + offset) / lsb
    ring = 0.01 - lead_in % 1.0 + 1.0
    track = model_phase(60e-12, ring_position=int(np.floor(ring + lead_in)) % 16) if track is None else np.asarray(track)
    present = loop.CYCLES - loop.STOPPED
    ref = 1e-9 + period * np.arange(lead + present)
    lag = np.concatenate((np.full(lead, 60e-12), track))
    fb = list(ref + lock_s + lag)
    fb += [fb[-1] + period * k for k in range(1, loop.STOPPED + 1)]
    fb = np.array(fb)
    stop = ref[lead] + loop.CYCLES * period
    time = np.arange(0.0, stop, 5e-12)

    ck = np.concatenate([fb[k] + (fb[k + 1] - fb[k]) * np.arange(n) / n for k in range(fb.size - 1)])
    clk = fb + 2e-9
    columns = {"ck_p": ramps(time, ck, ck + 60e-12), "out": ramps(time, ck, ck + 60e-12),
               "fb": ramps(time, fb, fb + 300e-12), "ref_pin": ramps(time, ref, ref + period / 2),
               "clk_dig": ramps(time, clk[clk < stop], clk[clk < stop] + 1e-9)}

    # TDC
    changes = {name: [] for name in ["count%d" % b for b in range(5)] + ["phase%d" % b for b in range(8)]
                          + ["stage3_count%d" % b for b in range(5)]}
    ready = []
    for k in range(ref.size):
        ring += (ref[k] - fb[k] + offset) / lsb + bias
        total = int(np.floor(ring)) % 512
        count, position = divmod(total, 16)
        stage3_count = ((int(np.floor(ring)) + 4) // 16 + 19) % 32     # powered up 19 turns apart
        phase = (1 << position) - 1 if position <= 8 else (0xFF << (position - 8)) & 0xFF
        written = fb[k] + 0.7e-9
        for bit in range(5):
            changes[f"count{bit}"].append((written, (count >> bit) & 1))
            changes[f"stage3_count{bit}"].append((written, (stage3_count >> bit) & 1))
        for bit in range(8):
            changes[f"phase{bit}"].append((written, (phase >> bit) & 1))
        ready.append((written, clk[k] + 0.15e-9))
    columns |= {name: held(time, values) for name, values in changes.items()}
    columns["valid"] = ramps(time, [r for r, _ in ready], [f for _, f in ready])
    kept = [pulse for index, pulse in enumerate(ready) if index not in unready]
    columns["ready"] = ramps(time, [r for r, _ in kept], [f for _, f in kept])
    columns["early"] = np.full(time.size, VDD)

    # LOGIC
    locked = clk[lead] + 10e-12
    code = [(0.0, 37), (clk[lead + 1] + 10e-12, 38), (clk[lead + 6] + 10e-12, 37)]
    for bit in range(6):
        columns[f"code{bit}"] = held(time, [(at, (value >> bit) & 1) for at, value in code])
    columns["lock"] = ramps(time, [locked], [])
    lost = ref[-1] + period + 1.5 * period
    columns["lor"] = ramps(time, [lost], [])
    columns["hold"] = ramps(time, [lost + 10e-12], [])
    for supply in loop.BLOCK_SUPPLIES:
        columns[supply] = np.full(time.size, -1e-3)

    names = loop.NODES + list(loop.BLOCK_SUPPLIES)
    table = tmp_path / "loop_table.txt"
    np.savetxt(table, np.column_stack([time] + [columns[name] for name in names]), fmt="%.9e",
               header=" ".join(["time"] + names), comments="")
    setup = SETUP | {"lock_s": lock_s, "lock_sigma": 0.4e-12, "references": ref.size, "lead_in": lead}
    return table, setup, lag[lead:]


def test_loop_analysis_of_a_known_run(tmp_path):
    table, setup, phase = synthetic_loop(tmp_path)
    figures = loop.analyse(table, setup, tmp_path)
    expected = phase * 1e12
    assert figures["start_error_ps"] == pytest.approx(60.0, abs=0.05)
    assert figures["residual_phase_ps"] == pytest.approx(abs(np.mean(expected[27:32])), abs=0.05)
    assert figures["recovered_ps"] == pytest.approx(expected[0] - expected[30], abs=0.05)
    assert figures["model_recovered_ps"] == pytest.approx(figures["recovered_ps"], abs=0.3)
    assert figures["model_error_pct"] < 1.0
    assert figures["model_track_rms_ps"] < 0.2
    assert figures["lock_point_sigma_ps"] == pytest.approx(0.4)
    assert figures["lead_in_cycles"] == 3
    assert figures["correction_sign"] == 1
    assert figures["divide_error"] == 0
    assert figures["tdc_sum_error_lsb"] < 1.0
    assert figures["tdc_sum_uncertainty_lsb"] == pytest.approx(1 + 32 * 0.01)
    assert figures["tdc_sum_slope_lsb_per_word"] == pytest.approx(0.0, abs=3 * figures["tdc_sum_slope_sigma_lsb_per_word"])
    assert 0 < figures["tdc_sum_slope_sigma_lsb_per_word"] < 0.02
    assert figures["tdc_words_used"] == loop.CYCLES - loop.STOPPED
    # the start's 5 LSB steps carry the stop from 12 to 0 twice, and those words are bridged
    assert figures["tdc_words_skipped"] == figures["model_words_skipped"] == 2
    assert figures["sign_flips"] == 0
    assert figures["lor_flag_periods"] == pytest.approx(1.5, abs=0.01)
    assert figures["hold_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(5 * 0.7, rel=1e-6)
    loop.start_check(figures)
    saved = np.loadtxt(tmp_path / "phase_error_ps.txt")
    assert saved.shape == (32, 3)
    assert saved[:, 1] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("bias", [0.08, 0.16, -0.08])
def test_loop_tdc_slope_reads_a_bias_of_every_word(tmp_path, bias):
    table, setup, _ = synthetic_loop(tmp_path, bias=bias)
    figures = loop.analyse(table, setup, tmp_path)
    sigma = figures["tdc_sum_slope_sigma_lsb_per_word"]
    assert figures["tdc_sum_slope_lsb_per_word"] == pytest.approx(bias, abs=3 * sigma)
    assert sigma < 0.02


def test_model_agreement_is_taken_toward_the_measured_lock_point(tmp_path):
    # a run that settles 4 ps beyond the lock point recovers about 4 ps more than the model,
    # which the row must see rather than fit away
    table, setup, phase = synthetic_loop(tmp_path, track=model_phase(64e-12) - 4e-12)
    figures = loop.analyse(table, setup, tmp_path)
    assert figures["recovered_ps"] == pytest.approx((phase[0] - phase[30]) * 1e12, abs=0.05)
    assert figures["recovered_ps"] - figures["model_recovered_ps"] > 3.0


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_model_agreement_fails_a_slower_or_faster_loop(tmp_path, gain):
    # 41% and 31% of the 38 and 61 ps recovered
    table, setup, _ = synthetic_loop(tmp_path, track=model_phase(60e-12, gain))
    assert loop.analyse(table, setup, tmp_path)["model_error_pct"] > 20


def test_model_agreement_fails_a_loop_of_reversed_sign(tmp_path):
    table, setup, _ = synthetic_loop(tmp_path, track=model_phase(60e-12, -1.0))
    with pytest.raises(ValueError, match="not a positive phase"):
        loop.analyse(table, setup, tmp_path)
    assert (tmp_path / "phase_error_ps.txt").exists()


# A loop with a cycle more of latency recovers the same 51 ps as the model by cycle 31 and
# its track lies at most 4.0 ps from the model's, 7.8% of the recovery. The RMS difference of
# the tracks printed beside the row (2.5 ps) shows it.
@pytest.mark.xfail(strict=True, reason="model_error_pct reads 7.8% for a loop with one more cycle of latency")
def test_model_agreement_fails_a_later_loop(tmp_path):
    table, setup, _ = synthetic_loop(tmp_path, track=model_phase(60e-12, 1.0, 2.5))
    assert loop.analyse(table, setup, tmp_path)["model_error_pct"] > 20


@pytest.mark.parametrize("gain, code_delay", [(2.0, 1.5), (1.0, 2.5)])
def test_track_difference_shows_a_faster_or_later_loop(tmp_path, gain, code_delay):
    table, setup, _ = synthetic_loop(tmp_path, track=model_phase(60e-12, gain, code_delay))
    assert loop.analyse(table, setup, tmp_path)["model_track_rms_ps"] > 2.0


def test_loop_analysis_fails_on_a_conversion_not_ready(tmp_path):
    lead = 3
    for conversion in (lead, lead + 10):
        table, setup, _ = synthetic_loop(tmp_path, lead=lead, unready=(conversion,))
        with pytest.raises(spice.SpiceError, match="not usable"):
            loop.analyse(table, setup, tmp_path)
    # a lead-in conversion before the one that cycle 1 is taken from is not covered by the row
    table, setup, _ = synthetic_loop(tmp_path, lead=lead, unready=(0,))
    assert loop.analyse(table, setup, tmp_path)["tdc_words_used"] == loop.CYCLES - loop.STOPPED


def test_loop_analysis_fails_on_a_late_lock_or_a_lost_edge(tmp_path):
    table, setup, _ = synthetic_loop(tmp_path)
    with pytest.raises(spice.SpiceError):
        loop.analyse(table, setup | {"lead_in": 2}, tmp_path)
    with pytest.raises(spice.SpiceError):
        loop.analyse(table, setup | {"references": setup["references"] + 1}, tmp_path)
    with pytest.raises(OSError):
        loop.analyse(tmp_path / "missing.txt", setup, tmp_path)
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:-1] + [lines[-1].replace("e", "x", 1)]) + "\n")
    with pytest.raises((ValueError, spice.SpiceError)):
        loop.analyse(table, setup, tmp_path)


def fake_deck(monkeypatch, hz_at, refits):
    """fixed_run and dco.fit on a DCO whose frequency is hz_at(band, fine) in the deck."""
    runs = []

    def fixed_run(folder, header, netlist, band, fine, vdd, n):
        runs.append((band, fine))
        low, high = hz_at(band, fine), hz_at(band, fine + loop.FINE_STEP)
        return fixed_edges(f_low=low, f_high=high, first_fb=0.8e-9, runt=245e-12) | {
            "fb": 0.8e-9 + np.array([0.0, 245e-12] + [245e-12 + k * n / low for k in range(1, 5)])}

    def fit(folder, corner, target_ghz, cwire, step_ps):
        refits.append(target_ghz)
        return {"band": 150, "fine": 30.0, "points": {0: 4.2, 63: 3.8}}

    monkeypatch.setattr(loop, "fixed_run", fixed_run)
    monkeypatch.setattr(loop.dco, "fit", fit)
    return runs


def test_deck_fit_takes_one_run_within_reach(monkeypatch):
    refits = []
    runs = fake_deck(monkeypatch, lambda band, fine: 4.0e9 + (20.0 - fine) * 0.6e6, refits)
    coarse = {"band": 178, "fine": 18.4, "points": {0: 4.01, 32: 3.99, 63: 3.97}}
    result = loop.deck_fit(Path("/nowhere"), "", "", coarse, 16, "tt", None, VDD)
    assert runs == [(178, 18)] and not refits
    # the gain falls with the code here, so the slope is negative and the preset at 20
    assert result["k_dco"] == pytest.approx(-0.6e6, rel=1e-3)
    assert result["preset"] == pytest.approx(20.0, abs=0.02)
    assert result["fixed_runs"] == 1


def test_deck_fit_moves_nearer_then_refits_out_of_range(monkeypatch):
    refits = []
    runs = fake_deck(monkeypatch, lambda band, fine: 4.0e9 + (30.0 - fine) * 0.6e6, refits)
    coarse = {"band": 178, "fine": 12.0, "points": {0: 4.01, 32: 3.99, 63: 3.97}}
    result = loop.deck_fit(Path("/nowhere"), "", "", coarse, 16, "tt", None, VDD)
    assert runs == [(178, 12), (178, 29)] and not refits
    assert result["preset"] == pytest.approx(30.0, abs=0.02)

    refits.clear()
    runs = fake_deck(monkeypatch, lambda band, fine: (4.0e9 + (80.0 - fine) * 0.6e6 if band == 178
                                                       else 4.0e9 + (30.0 - fine) * 0.6e6), refits)
    result = loop.deck_fit(Path("/nowhere"), "", "", coarse, 16, "tt", None, VDD)
    assert runs == [(178, 12), (150, 30)] and len(refits) == 1
    assert result["band"] == 150 and result["preset"] == pytest.approx(30.0, abs=0.02)


def test_deck_fit_fails_when_no_code_reaches(monkeypatch):
    refits = []
    fake_deck(monkeypatch, lambda band, fine: 4.2e9 - fine * 0.6e6, refits)
    coarse = {"band": 178, "fine": 18.4, "points": {0: 4.01, 32: 3.99, 63: 3.97}}
    with pytest.raises(spice.SpiceError):
        loop.deck_fit(Path("/nowhere"), "", "", coarse, 16, "tt", None, VDD)


def test_band_seeds_hold_every_pin_low():
    seeds = dict(item.split("=") for item in loop.band_seeds(VDD).split())
    assert len(seeds) == 32
    assert all(float(seeds[f"v(xdco.line{bit})"]) == 0.0 for bit in range(8))
    # stage 1 inverts the low pin, stage 2 inverts again
    assert float(seeds["v(xdco.xdriver0.stage1)"]) == VDD and float(seeds["v(xdco.xdriver0.stage2)"]) == 0.0
    assert float(seeds["v(xdco.xdriver7.stage3)"]) == VDD


def fake_runs(monkeypatch, failures, message):
    """spice.run that fails its first runs with message in the log, and records each deck."""
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) <= failures:
            (Path(folder) / f"{name}.log").write_text(f"Error: The {message}.\n")
            raise spice.SpiceError("Error; see log")
        return "DECK DONE"

    monkeypatch.setattr(loop.spice, "run", run)
    return decks


def test_run_deck_tries_the_next_way_only_without_an_operating_point(monkeypatch, tmp_path):
    def make(attempt, bleed):
        return repr((attempt, bleed))

    decks = fake_runs(monkeypatch, 2, "operating point could not be simulated successfully")
    assert loop.run_deck(make, tmp_path, "loop") == (2, False)
    assert decks == [make(attempt, False) for attempt in loop.START_ATTEMPTS[:3]]

    decks = fake_runs(monkeypatch, 1, "singular matrix at 3 ns")
    with pytest.raises(spice.SpiceError):
        loop.run_deck(make, tmp_path, "loop")
    assert len(decks) == 1

    fake_runs(monkeypatch, len(loop.START_ATTEMPTS), "operating point could not be simulated successfully")
    with pytest.raises(spice.SpiceError, match="no operating point"):
        loop.run_deck(make, tmp_path, "loop")


def test_run_deck_goes_again_with_the_bleed_once_after_a_stall(monkeypatch, tmp_path):
    def make(attempt, bleed):
        return repr((attempt, bleed))

    decks = fake_runs(monkeypatch, 1, "TRAN:  Timestep too small; time = 1.749e-08")
    assert loop.run_deck(make, tmp_path, "loop") == (0, True)
    assert decks == [make(loop.START_ATTEMPTS[0], False), make(loop.START_ATTEMPTS[0], True)]

    # a stall with the bleed in place stops the run
    decks = fake_runs(monkeypatch, 2, "TRAN:  Timestep too small; time = 1.749e-08")
    with pytest.raises(spice.SpiceError):
        loop.run_deck(make, tmp_path, "loop")
    assert len(decks) == 2


def test_deck_has_the_bleed_only_when_asked():
    def supply_lines(bleed):
        text = loop.deck("h.spice", "n.spice", "* logic", [1e-9], 2e-9, Path("/nowhere/t.txt"), VDD, ["v(ck_p)"],
                         bleed=bleed)
        return [line for line in text.splitlines() if line.startswith(("Rbleed", "Vbench"))]

    assert supply_lines(False) == ["Vbench vdd_bench 0 {vdd}"]
    assert supply_lines(True) == ["Vbench vdd_bench 0 {vdd}", "Rbleed vdd_bench 0 10000"]


def test_deck_carries_the_way_to_the_operating_point():
    text = loop.deck("h.spice", "n.spice", "* logic", [1e-9], 2e-9, Path("/nowhere/t.txt"), VDD, ["v(ck_p)"],
                     ("klu", 0.45))
    assert ".option method=trap rshunt=1e10 klu" in text
    assert ".nodeset v(ibias)=0.45 v(xdco.xdriver0.stage1)=0.7" in text
    first = loop.deck("h.spice", "n.spice", "* logic", [1e-9], 2e-9, Path("/nowhere/t.txt"), VDD, ["v(ck_p)"])
    assert ".option method=trap rshunt=1e10\n" in first and ".nodeset v(ibias)=0 v(" in first
