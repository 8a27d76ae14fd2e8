import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import spice  # noqa: E402
import tdc  # noqa: E402


def johnson(position):
    return (1 << position) - 1 if position <= 8 else (0xFF << (position - 8)) & 0xFF


def stop(total, slip7=0, slip3=0, phase=None, **extra):
    """Register word of a stop at T = total from the start state, each counter slipped by turns."""
    position = total % 16
    stage3 = total + tdc.STAGE3_OFFSET
    word = {"count": (total // 16 + slip7) % 32, "stage3_count": (stage3 // 16 + slip3) % 32,
            "phase": johnson(position) if phase is None else phase, "position": position}
    word.update(extra)
    return word


# AIM

def test_aim_from_the_corner_figures():
    interval, lsb = tdc.aim("tt", None, "7/8")
    assert (interval, lsb) == pytest.approx((23.5 * 11.72 - 160.1, 11.72))
    assert tdc.aim("ss", 3e-16, "15/0") == pytest.approx((31.5 * 21.99 - 335.4, 21.99))
    # half way to doubled wire loads lies half way between the figures
    assert tdc.aim("ff", 2.25e-16, "3/4")[1] == pytest.approx((8.85 + 11.83) / 2)
    for corner, cwire, edge in (("nokit", None, "7/8"), ("tt", None, "7/9"), ("tt", math.nan, "7/8"),
                                ("tt", -2e-16, "7/8")):
        with pytest.raises(ValueError):
            tdc.aim(corner, cwire, edge)


# STOP RUNS

def test_stop_sequence_is_one_fb_first_conversion():
    (conversion,), window, end = tdc.stop_sequence(181.25, 1700.0)
    assert conversion["ref"] - conversion["fb"] == pytest.approx(181.25)
    assert conversion["clear"] - conversion["ref"] == pytest.approx(1700.0)
    assert window == (conversion["fb"], conversion["clear"])
    assert end == pytest.approx(conversion["clear"] + tdc.STOP_TAIL_PS)
    for interval in (0.0, -5.0, math.nan):
        with pytest.raises(ValueError):
            tdc.stop_sequence(interval, 1700.0)


def test_stop_pwl_keeps_a_tenth_of_a_femtosecond():
    text = tdc.pwl([100.0, 281.2345678], [300.0, 300.0], 0.7, digits=6)
    assert "271.234568p 0" in text and "291.234568p 0.7" in text
    assert "281.2p" not in tdc.pwl([281.2345678], [300.0], 0.7, digits=6)


@pytest.mark.parametrize("edge, before, after", [("7/8", 23, 24), ("15/0", 31, 32), ("3/4", 19, 20),
                                                 ("11/12", 27, 28)])
def test_stop_turn_and_side_of_each_edge(edge, before, after):
    assert tdc.stop_turn(stop(before), edge) == before
    assert tdc.stop_turn(stop(after), edge) == after
    assert not tdc.after_edge(stop(before), edge)
    assert tdc.after_edge(stop(after), edge)
    # a count off by a turn does not move the stop, which the phase word alone places
    assert tdc.stop_turn(stop(after, slip7=1, slip3=-1), edge) == after


def test_stop_check_right_counts():
    for total, edge, counter in ((23, "7/8", 7), (24, "7/8", 7), (31, "15/0", 3), (32, "15/0", 3),
                                 (27, "11/12", 7), (28, "11/12", 7), (19, "3/4", 7)):
        assert tdc.stop_check(stop(total), edge) == {"counter": counter, "chosen_ok": True, "turns7": 0, "turns3": 0}


def test_stop_check_lets_the_counter_not_read_slip():
    assert tdc.stop_check(stop(32, slip7=1), "15/0") == {"counter": 3, "chosen_ok": True, "turns7": 1, "turns3": 0}
    assert tdc.stop_check(stop(31, slip7=-1), "15/0") == {"counter": 3, "chosen_ok": True, "turns7": -1,
                                                          "turns3": 0}
    assert tdc.stop_check(stop(28, slip3=1), "11/12") == {"counter": 7, "chosen_ok": True, "turns7": 0, "turns3": 1}


def test_stop_check_catches_the_counter_read():
    # a slip of stage 7 at its 7/8 step is read, since 7 and 8 lie clear of its counting edge
    assert tdc.stop_check(stop(24, slip7=1), "7/8") == {"counter": 7, "chosen_ok": False, "turns7": 1, "turns3": 0}
    assert tdc.stop_check(stop(23, slip7=-1), "7/8")["chosen_ok"] is False
    assert tdc.stop_check(stop(19, slip3=1), "3/4") == {"counter": 7, "chosen_ok": True, "turns7": 0, "turns3": 1}
    assert tdc.stop_check(stop(31, slip3=1), "15/0")["chosen_ok"] is False


def test_stop_check_reads_a_bubble_as_the_logic_does():
    # phase0 set while the copy of stage 7 has not seen the wrap: the logic reads position 14
    bubble = stop(30, phase=0b10000001)
    assert tdc.stop_turn(bubble, "15/0") == 30
    assert tdc.stop_check(bubble, "15/0")["chosen_ok"] is True


def test_stop_check_rejects_garbage():
    with pytest.raises(ValueError):
        tdc.stop_check(stop(23), "8/9")
    with pytest.raises(ValueError):
        tdc.stop_check(dict(stop(23), count=32), "7/8")
    with pytest.raises(ValueError):
        tdc.stop_check(dict(stop(23), phase=256), "7/8")
    with pytest.raises(KeyError):
        tdc.stop_check({"count": 1, "phase": 3}, "7/8")


# FINE-STOP FIGURES

def checked(total, edge, split, **slips):
    word = stop(total, **slips, bubble=False, stage7_split=split, stage3_split=split)
    return dict(word, **tdc.stop_check(word, edge), edge=edge)


def found_stops(**changes):
    found = {edge: (100.0 + index, [checked(int(turn - 0.5), edge, 0.8), checked(int(turn + 0.5), edge, 0.6)])
             for index, (edge, (_, turn)) in enumerate(tdc.EDGES.items())}
    found.update(changes)
    return found


def test_fine_figures_of_clean_stops():
    figures = tdc.fine_figures(found_stops())
    assert figures["tdc_fine_stops"] == 8
    assert (figures["tdc_fine_errors"], figures["tdc_fine_unread_slips"], figures["tdc_fine_bubbles"]) == (0, 0, 0)
    assert figures["tdc_fine_edge_7_8_ps"] == 100.0
    assert figures["tdc_fine_edge_11_12_ps"] == 103.0
    assert figures["tdc_fine_split_15_0"] == pytest.approx(0.6)


def test_fine_figures_count_errors_slips_and_the_least_split_in_either_order():
    read = [checked(24, "7/8", 0.05, slip7=1), checked(23, "7/8", -0.3)]
    unread = [checked(32, "15/0", 0.9, slip7=1), dict(checked(31, "15/0", -0.2), bubble=True)]
    for order in (1, -1):
        figures = tdc.fine_figures(found_stops(**{"7/8": (90.0, read[::order]), "15/0": (95.0, unread[::order])}))
        assert figures["tdc_fine_errors"] == 1
        assert figures["tdc_fine_unread_slips"] == 1
        assert figures["tdc_fine_bubbles"] == 1
        assert figures["tdc_fine_split_7_8"] == pytest.approx(0.05)
        assert figures["tdc_fine_split_15_0"] == pytest.approx(0.2)


def test_fine_figures_reject_missing_or_garbled_stops():
    found = found_stops()
    del found["3/4"]
    with pytest.raises(ValueError):
        tdc.fine_figures(found)
    with pytest.raises(ValueError):
        tdc.fine_figures(found_stops(**{"3/4": (100.0, [])}))
    with pytest.raises(ValueError):
        tdc.fine_figures(found_stops(**{"3/4": (math.nan, [checked(20, "3/4", 0.5)])}))
    with pytest.raises(ValueError):
        tdc.fine_figures(found_stops(**{"3/4": (100.0, [checked(20, "3/4", math.nan)])}))


# FORCED SLIPS

def test_slip_sequence_and_pulse():
    (conversions, window, end), slip_at = tdc.slip_sequence(300.0, [20.0, 40.0], 1100.0)
    assert [c["ref"] - c["fb"] for c in conversions] == pytest.approx([300.0, 20.0, 40.0])
    assert slip_at == pytest.approx(conversions[0]["clear"] + tdc.SLIP_AFTER_CLEAR_PS)
    assert conversions[0]["clear"] < slip_at
    assert slip_at + 2 * tdc.SLIP_WIDTH_PS + tdc.SLIP_GAP_PS + 5.0 < conversions[1]["fb"]
    assert window == (conversions[0]["fb"], conversions[-1]["clear"])
    assert end > conversions[-1]["clear"]
    with pytest.raises(ValueError):
        tdc.slip_sequence(300.0, [20.0, -5.0], 1100.0)
    # pulled out first, then pushed in, and zero again at the end
    points = tdc.slip_pwl(1000.0).split()
    times = [float(value[:-1]) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert times == sorted(times) and times[1] == 1000.0
    assert levels[2] == tdc.SLIP_AMPS and levels[6] == -tdc.SLIP_AMPS and levels[-1] == 0.0
    assert times[3] - times[2] == pytest.approx(tdc.SLIP_WIDTH_PS - 5.0)
    assert times[-1] == pytest.approx(1000.0 + 2 * tdc.SLIP_WIDTH_PS + tdc.SLIP_GAP_PS + 5.0)


LSB, OFFSET = 10.0, 150.0


def slip_run(totals, slip7=(0, 0, 0, 0), slip3=(0, 0, 0, 0)):
    """Words of a slip run through the bench's decode, each interval giving its advance exactly."""
    words, previous = [], 0
    for total, turns7, turns3 in zip(totals, slip7, slip3):
        word = stop(total, slip7=turns7, slip3=turns3, part="slip",
                    interval_ps=(total - previous) * LSB - OFFSET + 0.5 * LSB)
        words.append(word)
        previous = total
    return tdc.differences(words)


def test_slip_figures_of_a_slip_never_read():
    # stage 7 slips after a stop at 15, where stage 3 gives the next difference
    result = tdc.slip_figures(slip_run((31, 54, 70, 92), slip7=(0, 1, 1, 1)), LSB, OFFSET, 7)
    assert (result["errors"], result["slipped"], result["turns"], result["counters"]) == (0, True, 1, [3, 7, 7])
    result = tdc.slip_figures(slip_run((27, 54, 80, 102), slip3=(0, 1, 1, 1)), LSB, OFFSET, 3)
    assert (result["errors"], result["slipped"], result["turns"], result["counters"]) == (0, True, 1, [7, 3, 3])
    # a pulse that toggled the first flop three times
    result = tdc.slip_figures(slip_run((27, 54, 80, 102), slip3=(0, 3, 3, 3)), LSB, OFFSET, 3)
    assert (result["errors"], result["slipped"], result["turns"]) == (0, True, 3)
    result = tdc.slip_figures(slip_run((31, 54, 70, 92), slip7=(0, 2, 2, 2)), LSB, OFFSET, 7)
    assert (result["errors"], result["slipped"], result["turns"]) == (0, True, 2)


def test_slip_figures_catch_a_slip_read_or_missing():
    # the first stop lies clear of stage 7's edge, so its slip reaches the next word
    read = tdc.slip_figures(slip_run((34, 54, 70, 92), slip7=(0, 1, 1, 1)), LSB, OFFSET, 7)
    assert (read["errors"], read["slipped"]) == (1, True)
    # a pulse that left the counter as it was, or moved the other one
    assert tdc.slip_figures(slip_run((31, 54, 70, 92)), LSB, OFFSET, 7)["slipped"] is False
    assert tdc.slip_figures(slip_run((31, 54, 70, 92), slip3=(0, 1, 1, 1)), LSB, OFFSET, 7)["slipped"] is False
    assert tdc.slip_figures(slip_run((31, 54, 70, 92), slip7=(0, -1, -1, -1)), LSB, OFFSET, 7)["slipped"] is False
    assert tdc.slip_figures(slip_run((27, 54, 80, 102), slip7=(0, 1, 1, 1)), LSB, OFFSET, 3)["turns"] == 0


def test_slip_figures_reject_short_or_garbled_runs():
    words = slip_run((31, 54, 70, 92), slip7=(0, 1, 1, 1))
    with pytest.raises(spice.SpiceError):
        tdc.slip_figures(words[:2], LSB, OFFSET, 7)
    with pytest.raises(spice.SpiceError):
        tdc.slip_figures(words[:2] + [dict(words[2], position=None)] + words[3:], LSB, OFFSET, 7)
    for lsb, offset in ((0.0, OFFSET), (LSB, math.nan)):
        with pytest.raises(ValueError):
            tdc.slip_figures(words, lsb, offset, 7)
