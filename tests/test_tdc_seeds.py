import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import spice  # noqa: E402
import tdc  # noqa: E402

LSB = 10.0
OFFSET = 120.0
STAGE3_START = 22


def johnson(position):
    return (1 << position) - 1 if position <= 8 else (0xFF << (position - 8)) & 0xFF


def ideal_words(intervals, lsb=LSB, offset=OFFSET, residue=0.3):
    """Words of an ideal ring that keeps its residue, both counters counting as designed."""
    words, phase_time = [], residue * lsb
    for interval in intervals:
        phase_time += interval + offset
        total = math.floor(phase_time / lsb)
        position = total % 16
        words.append({"interval_ps": interval, "count": (total // 16) % 32,
                      "stage3_count": ((total + 4) // 16 + STAGE3_START) % 32,
                      "phase": johnson(position), "usable": True,
                      "ready_after_edge_ps": 600.0 + interval / 10.0})
    return words


def sweep(count=12):
    return [24.0 * ((index * 0.618034) % 1.0) for index in range(count)] + [170.0, 700.0]


# ONE SEED

def test_an_ideal_ring_gives_its_lsb_and_offset():
    found = tdc.seed_figures(ideal_words(sweep()))
    assert found["lsb_ps"] == pytest.approx(LSB, rel=0.02)
    assert found["offset_fb_ps"] == pytest.approx(OFFSET, abs=LSB)
    assert found["wrap_errors"] == 0
    assert found["bad_words"] == 0
    assert found["sum_error_lsb"] < 1.5
    assert found["ready_after_edge_ps"] == pytest.approx(670.0)


def test_a_slower_ring_reads_its_own_lsb():
    found = tdc.seed_figures(ideal_words(sweep(), lsb=2 * LSB, offset=2 * OFFSET))
    assert found["lsb_ps"] == pytest.approx(2 * LSB, rel=0.02)
    assert found["offset_fb_ps"] == pytest.approx(2 * OFFSET, abs=2 * LSB)


@pytest.mark.parametrize("counter", ["count", "stage3_count"])
def test_a_count_left_unwritten_is_a_wrap_error_and_a_bad_word(counter):
    words = ideal_words(sweep())
    # the register kept the count of the conversion before
    target = next(index for index in range(3, 10)
                  if words[index][counter] != words[index - 1][counter]
                  and tdc.position(words[index]["phase"]) not in (11, 12, 15, 0))
    words[target][counter] = words[target - 1][counter]
    found = tdc.seed_figures(words)
    assert found["wrap_errors"] == 2
    assert found["bad_words"] == 1


def test_an_illegal_or_unready_word_is_bad():
    words = ideal_words(sweep())
    words[4]["phase"] ^= 0x10 if words[4]["phase"] not in (0x0F, 0xF0) else 0x01
    words[6]["usable"] = False
    found = tdc.seed_figures(words)
    assert found["bad_words"] == 2


def test_a_stop_on_the_stage_7_edge_reads_stage_3():
    words = ideal_words(sweep())
    # a slip of the stage 7 counter at its own edge is not read, but the two counters disagree
    at_edge = [index for index, word in enumerate(words) if tdc.position(word["phase"]) in (15, 0)]
    if not at_edge:
        words = ideal_words(sweep(), residue=0.0)
        at_edge = [index for index, word in enumerate(words) if tdc.position(word["phase"]) in (15, 0)]
    index = at_edge[0]
    words[index]["count"] = (words[index]["count"] + 1) % 32
    found = tdc.seed_figures(words)
    assert found["bad_words"] == 1


def test_seed_line_known_answer_and_rejects():
    pairs = [(0.0, 12.0), (10.0, 13.0), (100.0, 22.0), (50.0, 17.0)]
    lsb, offset = tdc.seed_line(pairs)
    assert lsb == pytest.approx(10.0)
    assert offset == pytest.approx(120.0)
    # words a turn or more off are left out of the line, even when they are a third of them
    lsb, offset = tdc.seed_line(pairs + [(30.0, 31.0), (40.0, 0.0), (20.0, 46.0)])
    assert lsb == pytest.approx(10.0)
    assert offset == pytest.approx(120.0)
    with pytest.raises(ValueError):
        tdc.seed_line([(0.0, 12.0), (10.0, 11.0), (100.0, 2.0)])
    with pytest.raises(ValueError):
        tdc.seed_line(pairs[:2])
    with pytest.raises(ValueError):
        tdc.seed_line([(5.0, 12.0)] * 4)
    with pytest.raises(ValueError):
        tdc.seed_line(pairs + [(np.nan, 3.0)])


def test_seed_figures_rejects_garbage():
    good = ideal_words(sweep())
    with pytest.raises(ValueError):
        tdc.seed_figures(good[:3])
    for key, value in (("interval_ps", np.nan), ("count", 32), ("stage3_count", -1), ("phase", 256)):
        words = ideal_words(sweep())
        words[5][key] = value
        with pytest.raises(ValueError):
            tdc.seed_figures(words)
    words = ideal_words(sweep())
    for word in words:
        word["ready_after_edge_ps"] = np.nan
    with pytest.raises(ValueError):
        tdc.seed_figures(words)
    words = ideal_words(sweep())
    del words[2]["phase"]
    with pytest.raises(KeyError):
        tdc.seed_figures(words)


# OVER SEEDS

def test_summary_takes_the_worst_seed_in_either_order():
    first = {"lsb_ps": 9.0, "offset_fb_ps": 110.0, "wrap_errors": 0, "bad_words": 3, "sum_error_lsb": 1.2,
             "ready_after_edge_ps": 470.0}
    second = {"lsb_ps": 9.4, "offset_fb_ps": 115.0, "wrap_errors": 2, "bad_words": 1, "sum_error_lsb": 0.7,
              "ready_after_edge_ps": 455.0}
    clean = {"lsb_ps": 9.2, "offset_fb_ps": 112.0, "wrap_errors": 0, "bad_words": 0, "sum_error_lsb": 0.5,
             "ready_after_edge_ps": 460.0}
    for found in ({1: first, 2: second, 3: clean}, {3: clean, 2: second, 1: first}):
        summary = tdc.seed_summary(found)
        assert summary["tdc_seed_wrap_errors"] == 2
        assert summary["tdc_seed_bad_words"] == 3
        assert summary["tdc_seed_failing"] == 2
        assert summary["tdc_seed_lsb_min_ps"] == 9.0
        assert summary["tdc_seed_lsb_max_ps"] == 9.4
        assert summary["tdc_seed_sum_error_lsb"] == 1.2
        assert summary["tdc_seed_ready_after_edge_ps"] == 470.0
        assert summary["tdc_seeds"] == 3
        assert summary["tdc_seed_sigma_mv"] == pytest.approx(15.0)
    with pytest.raises(ValueError):
        tdc.seed_summary({})


def test_seeds_run_only_at_ss_and_ff_with_nominal_wire(tmp_path):
    assert tdc.seed_measure(tmp_path, "tt") == {}
    assert tdc.seed_measure(tmp_path, "ff", cwire=3.0e-16) == {}
    assert not any(tmp_path.iterdir())


def test_a_garbled_seed_table_fails(tmp_path):
    np.savetxt(tmp_path / "tdc_table.txt", np.zeros((5, 2 * (tdc.SEED_COLUMNS - 1))))
    with pytest.raises(spice.SpiceError):
        tdc.seed_words(tmp_path, [{"fb": 100.0, "ref": 150.0, "clear": 1300.0}], 0.7)
    with pytest.raises(OSError):
        tdc.seed_words(tmp_path / "missing", [{"fb": 100.0, "ref": 150.0, "clear": 1300.0}], 0.7)


def edge(time, at, vdd=0.7):
    return np.clip((time - at) / 20e-12 + 0.5, 0.0, 1.0) * vdd


def test_seed_words_read_each_column(tmp_path):
    vdd = 0.7
    time = np.arange(0.0, 2e-9, 1e-12)
    high, low = np.full_like(time, vdd), np.zeros_like(time)
    count, stage3_count, phase = 5, 22, johnson(3)
    columns = [edge(time, 200e-12), edge(time, 150e-12), edge(time, 1500e-12), edge(time, 400e-12),
               edge(time, 800e-12), high]
    columns += [high if count >> bit & 1 else low for bit in range(5)]
    columns += [high if stage3_count >> bit & 1 else low for bit in range(5)]
    columns += [high if phase >> bit & 1 else low for bit in range(8)]
    columns += [np.full_like(time, 255 - phase), low] + [high, low, high, low]
    assert len(columns) == tdc.SEED_COLUMNS
    np.savetxt(tmp_path / "tdc_table.txt", np.column_stack([part for column in columns for part in (time, column)]))
    conversion = {"fb": 150.0, "ref": 200.0, "clear": 1500.0}
    (word,) = tdc.seed_words(tmp_path, [conversion], vdd)
    assert word["interval_ps"] == pytest.approx(50.0, abs=0.1)
    assert word["ready_after_edge_ps"] == pytest.approx(600.0, abs=0.1)
    assert (word["count"], word["stage3_count"], word["phase"]) == (5, 22, 7)
    assert word["usable"]

    # a time printed twice is read once, and time running back fails
    data = np.loadtxt(tmp_path / "tdc_table.txt")
    np.savetxt(tmp_path / "tdc_table.txt", np.insert(data, 700, data[700], axis=0))
    assert tdc.seed_words(tmp_path, [conversion], vdd) == [word]
    data[700, 0::2] = data[650, 0::2]
    np.savetxt(tmp_path / "tdc_table.txt", data)
    with pytest.raises(ValueError):
        tdc.seed_words(tmp_path, [conversion], vdd)
    np.savetxt(tmp_path / "tdc_table.txt", np.column_stack([part for column in columns for part in (time, column)]))

    # the reference first, or a complement that does not match, is not usable
    swapped = {"fb": 200.0, "ref": 150.0, "clear": 1500.0}
    columns[0], columns[1] = columns[1], columns[0]
    columns[5] = low
    np.savetxt(tmp_path / "tdc_table.txt", np.column_stack([part for column in columns for part in (time, column)]))
    (word,) = tdc.seed_words(tmp_path, [swapped], vdd)
    assert word["interval_ps"] == pytest.approx(-50.0, abs=0.1)
    assert not word["usable"]
