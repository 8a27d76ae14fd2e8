import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import bias  # noqa: E402
import dco  # noqa: E402
import divider  # noqa: E402
import outbuf  # noqa: E402
import spice  # noqa: E402

VDD = 0.7


def trapezoid(period, high, cycles, delay=20e-12, edge=10e-12, step=1e-12):
    """Clock whose rises cross VDD/2 at delay + k * period and stay high for high * period."""
    time = np.arange(0.0, delay + cycles * period, step)
    local = np.mod(time - delay + edge / 2, period)
    width = high * period
    value = np.clip(np.minimum(local / edge, (width + edge - local) / edge), 0.0, 1.0)
    value[time < delay - edge / 2] = 0.0
    return time, VDD * value


# DIVIDER CROSSINGS

def test_divider_crossings_by_direction():
    time, value = trapezoid(300e-12, 0.4, 5)
    rises = divider.crossings(time, value, VDD / 2, True)
    falls = divider.crossings(time, value, VDD / 2, False)
    assert rises == pytest.approx(20e-12 + 300e-12 * np.arange(5), abs=1e-15)
    assert falls == pytest.approx(140e-12 + 300e-12 * np.arange(5), abs=1e-15)


def test_divider_crossings_reject_bad_input():
    time, value = trapezoid(300e-12, 0.4, 5)
    with pytest.raises(ValueError):
        divider.crossings(time, value, 2 * VDD, True)
    with pytest.raises(ValueError):
        divider.crossings([], [], VDD / 2, True)
    with pytest.raises(ValueError):
        divider.crossings(time[::-1], value, VDD / 2, True)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        divider.crossings(time, broken, VDD / 2, False)


def test_a_dead_divider_output_has_no_edges():
    time, value = trapezoid(300e-12, 0.4, 5)
    assert divider.output_crossings(time, np.zeros_like(time), VDD / 2, True).size == 0
    assert divider.output_crossings(time, np.full_like(time, VDD), VDD / 2, False).size == 0
    assert divider.output_crossings(time, value, VDD / 2, True)[1] == pytest.approx(320e-12, abs=1e-15)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        divider.output_crossings(time, broken, VDD / 2, True)


# DIVIDER COUNTS

def count_case(n=12, f_ghz=3.0):
    """clk edges and an fb edge every n of them, over one settling and three counted periods."""
    segment = divider.schedule([(f_ghz, n)], 1, 3)[0]
    period = 1 / (f_ghz * 1e9)
    clk = (np.arange(4 * n + 2) + 0.3) * period
    fb = clk[::n][:4] + 15e-12
    return clk, fb, segment


def test_count_errors_on_a_clean_divider():
    clk, fb, segment = count_case()
    assert divider.count_errors(clk, fb, segment) == (0, [12, 12])

    # the same edges judged as N = 24 or 6 after one settling period of that N
    assert divider.count_errors(clk, fb, dict(segment, n=24)) == (1, [12])
    assert divider.count_errors(clk, fb, dict(segment, n=6)) == (6, [12, 12])


def test_count_errors_for_a_lost_edge_in_either_period():
    clk, fb, segment = count_case()
    for lost in (13, 30):
        assert divider.count_errors(np.delete(clk, lost), fb, segment)[0] == 1

    # a missing fb edge is one long period and one that never came
    assert divider.count_errors(clk, np.delete(fb, 2), segment) == (2, [24])
    assert divider.count_errors(clk, [], segment) == (2, [])


def test_count_errors_reject_bad_input():
    clk, fb, segment = count_case()
    with pytest.raises(ValueError):
        divider.count_errors([], fb, segment)
    with pytest.raises(ValueError):
        divider.count_errors(clk, np.where(np.arange(4) == 2, np.nan, fb), segment)
    with pytest.raises(ValueError):
        divider.count_errors(clk[::-1], fb, segment)
    with pytest.raises(ValueError):
        divider.count_errors(clk, fb, dict(segment, n=0))
    with pytest.raises(ValueError):
        divider.count_errors(clk, fb, dict(segment, stop=segment["start"]))


# DIVIDER CLK_DIG

def dig_case(rise_ns, fall_ns):
    """fb every 4 ns and one clk_dig pulse per period at the given delays after fb."""
    segment = divider.schedule([(4.0, 16)], 1, 3)[0]
    fb = 0.05e-9 + 4e-9 * np.arange(5)
    rise = np.asarray(rise_ns, dtype=float) * 1e-9
    fall = np.asarray(fall_ns, dtype=float) * 1e-9
    return fb, fb[:rise.size] + rise, fb[:fall.size] + fall, segment


def test_clk_dig_share_and_clear_margin():
    fb, rises, falls, segment = dig_case([2.011] * 5, [2.26] * 5)
    shares, margins, bad = divider.clk_dig_timing(fb, rises, falls, segment)
    assert bad == 0
    assert shares == pytest.approx([50.275, 50.275], abs=1e-9)
    assert margins == pytest.approx([1.74e-9, 1.74e-9], abs=1e-15)


def test_clk_dig_keeps_each_period_in_order():
    early_first = dig_case([1.9, 1.9, 2.4, 2.0, 2.0], [2.2, 2.2, 2.7, 2.3, 2.3])
    late_first = dig_case([2.0, 2.4, 1.9, 2.0, 2.0], [2.3, 2.7, 2.2, 2.3, 2.3])
    assert divider.clk_dig_timing(*early_first)[0] == pytest.approx([47.5, 60.0])
    assert divider.clk_dig_timing(*late_first)[0] == pytest.approx([60.0, 47.5])
    assert divider.clk_dig_timing(*late_first)[1] == pytest.approx([1.3e-9, 1.8e-9])


def test_clk_dig_flags_periods_without_one_clean_pulse():
    fb, rises, falls, segment = dig_case([2.011] * 5, [2.26] * 5)
    assert divider.clk_dig_timing(fb, falls, rises, segment) == ([], [], 2)
    assert divider.clk_dig_timing(fb, [], [], segment) == ([], [], 2)

    # a second pulse in the second period
    extra_rise = np.sort(np.append(rises, fb[2] + 3.0e-9))
    extra_fall = np.sort(np.append(falls, fb[2] + 3.2e-9))
    shares, _, bad = divider.clk_dig_timing(fb, extra_rise, extra_fall, segment)
    assert bad == 1 and shares == pytest.approx([50.275])


def test_clk_dig_rejects_bad_input():
    fb, rises, falls, segment = dig_case([2.011] * 5, [2.26] * 5)
    with pytest.raises(ValueError):
        divider.clk_dig_timing([], rises, falls, segment)
    with pytest.raises(ValueError):
        divider.clk_dig_timing(fb[:2], rises, falls, segment)
    with pytest.raises(ValueError):
        divider.clk_dig_timing(fb, np.where(np.arange(5) == 1, np.nan, rises), falls, segment)
    with pytest.raises(ValueError):
        divider.clk_dig_timing(fb[::-1], rises, falls, segment)


# DIVIDER DEVICES

NETLIST = """\
* leaf cells
.subckt inv a y vdd vss
Nmp1 y a vdd vdd pmos_lvt l=20n nfin=2
Nmn1 y a vss vss nmos_lvt l=20n nfin=2
.ends
.subckt buffer a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv ; second stage
Cw1 m vss 0.15f
.ends
.subckt divider clk fb vdd vss
Xb clk x vdd vss buffer
xi3 x fb vdd vss inv
Nmn9 fb clk vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_device_count_expands_every_level():
    assert divider.device_count(NETLIST) == 7
    assert divider.device_count(NETLIST, "buffer") == 4
    assert divider.device_count(NETLIST, "inv") == 2


def test_device_count_rejects_a_broken_netlist():
    with pytest.raises(ValueError):
        divider.device_count("")
    with pytest.raises(ValueError):
        divider.device_count(NETLIST.replace("xi3 x fb vdd vss inv", "xi3 x fb vdd vss nand"))
    with pytest.raises(ValueError):
        divider.device_count(NETLIST.replace("Xi2 m y vdd vss inv", "Xi2 m y vdd vss buffer"))


# BIAS SETTLING

def bias_current(deviation, t_start=20e-9, stop=1020e-9, step=10e-12):
    """20 uA that starts at t_start, plus deviation(t - t_start) after it."""
    time = np.arange(0.0, stop + step / 2, step)
    after = np.clip(time - t_start, 0.0, None)
    return time, np.where(time < t_start, 0.0, 20e-6 + deviation(after))


def test_settling_from_below_and_above():
    tau = 1e-9
    rising = bias_current(lambda t: -20e-6 * np.exp(-t / tau))
    falling = bias_current(lambda t: 20e-6 * np.exp(-t / tau))
    for time, current in (rising, falling):
        settle, final = bias.settling_time(time, current, 20e-9)
        assert settle == pytest.approx(tau * np.log(100), abs=10e-12)
        assert final == pytest.approx(20e-6, rel=1e-6)
    settle, _ = bias.settling_time(*rising, 20e-9, band=0.05)
    assert settle == pytest.approx(tau * np.log(20), abs=10e-12)


def test_settling_ends_after_the_last_excursion_in_either_order():
    def glitches(first, second):
        return lambda t: (first * ((t > 10e-9) & (t < 11e-9)) + second * ((t > 30e-9) & (t < 31e-9)))

    for first, second in ((2e-6, 0.3e-6), (0.3e-6, 2e-6), (-2e-6, 0.3e-6)):
        time, current = bias_current(glitches(first, second))
        assert bias.settling_time(time, current, 20e-9)[0] == pytest.approx(31e-9, abs=10e-12)
    time, current = bias_current(glitches(2e-6, 0.1e-6))
    assert bias.settling_time(time, current, 20e-9)[0] == pytest.approx(11e-9, abs=10e-12)


def test_settling_rejects_bad_input():
    time, current = bias_current(lambda t: -20e-6 * np.exp(-t / 1e-9))
    with pytest.raises(spice.SpiceError):
        bias.settling_time([], [], 20e-9)
    with pytest.raises(spice.SpiceError):
        bias.settling_time(time, -current, 20e-9)
    with pytest.raises(spice.SpiceError):
        bias.settling_time(time, current[:-1], 20e-9)
    with pytest.raises(spice.SpiceError):
        bias.settling_time(time[::-1], current, 20e-9)
    broken = current.copy()
    broken[5000] = np.nan
    with pytest.raises(spice.SpiceError):
        bias.settling_time(time, broken, 20e-9)
    with pytest.raises(spice.SpiceError):
        bias.settling_time(time, current, 990e-9)

    # still ramping at the end of the run
    with pytest.raises(spice.SpiceError):
        bias.settling_time(time, 20e-6 * time / time[-1], 20e-9)


# OUTBUF EDGES AND PULSES

def test_outbuf_crossings_split_rises_and_falls():
    time, value = trapezoid(250e-12, 0.4, 4)
    rises, falls = outbuf.crossings(time, value, VDD / 2)
    assert rises == pytest.approx(20e-12 + 250e-12 * np.arange(4), abs=1e-15)
    assert falls == pytest.approx(120e-12 + 250e-12 * np.arange(4), abs=1e-15)
    with pytest.raises(ValueError):
        outbuf.crossings(time, np.zeros_like(time), VDD / 2)
    with pytest.raises(ValueError):
        outbuf.crossings(time[:-1], value, VDD / 2)


def test_pulses_alternate_with_their_levels():
    assert outbuf.pulses([1.0, 3.0, 5.0], [2.0, 4.5]) == [
        (1.0, 2.0, 1), (2.0, 3.0, 0), (3.0, 4.5, 1), (4.5, 5.0, 0)]
    assert outbuf.pulses([2.0], [1.0]) == [(1.0, 2.0, 0)]


def test_pulses_reject_bad_input():
    with pytest.raises(spice.SpiceError):
        outbuf.pulses([1.0, 2.0], [3.0])
    with pytest.raises(spice.SpiceError):
        outbuf.pulses([], [])
    with pytest.raises(spice.SpiceError):
        outbuf.pulses([1.0], [])
    with pytest.raises(spice.SpiceError):
        outbuf.pulses([1.0, np.nan], [1.5])
    with pytest.raises(spice.SpiceError):
        outbuf.pulses([3.0, 1.0], [2.0])


# OUTBUF DUTY

def edges_of(period, high, cycles, start=0.0):
    rises = start + period * np.arange(cycles)
    return rises, rises + high * period


def test_duty_of_a_steady_window():
    rises, falls = edges_of(250e-12, 0.4, 10)
    assert outbuf.duty_pct(rises, falls, 0.0, 3e-9) == pytest.approx(40.0)
    assert outbuf.duty_pct(falls, rises[1:], 0.0, 3e-9) == pytest.approx(60.0)


def test_duty_ignores_cycles_outside_the_window():
    early_rises, early_falls = edges_of(250e-12, 0.3, 10)
    late_rises, late_falls = edges_of(250e-12, 0.45, 10, start=2.5e-9)
    rises = np.concatenate((early_rises, late_rises))
    falls = np.concatenate((early_falls, late_falls))
    assert outbuf.duty_pct(rises, falls, 0.0, 2.3e-9) == pytest.approx(30.0)
    assert outbuf.duty_pct(rises, falls, 2.5e-9, 5e-9) == pytest.approx(45.0)


def test_duty_rejects_bad_input():
    rises, falls = edges_of(250e-12, 0.4, 10)
    with pytest.raises(spice.SpiceError):
        outbuf.duty_pct(rises[:2], falls, 0.0, 3e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.duty_pct(rises, [], 0.0, 3e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.duty_pct(rises, np.sort(np.append(falls, 160e-12)), 0.0, 3e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.duty_pct(np.where(np.arange(10) == 4, np.nan, rises), falls, 0.0, 3e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.duty_pct(rises[::-1], falls, 0.0, 3e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.duty_pct(rises, falls, 3e-9, 0.0)


# OUTBUF LATENCY

def test_latency_from_the_rising_source_edge():
    source = outbuf.clock_edges([(250e-12, 40)])
    source_rises = np.array([time for time, level in source if level == 1])
    output = source_rises + 70e-12
    output[7] += 100e-12
    assert outbuf.latency(output, source, 0.0, 5e-9) == pytest.approx(70e-12, abs=1e-16)
    assert outbuf.latency(output, source, 3e-9, 5e-9) == pytest.approx(70e-12, abs=1e-16)


def test_latency_rejects_bad_input():
    source = outbuf.clock_edges([(250e-12, 40)])
    output = np.array([time for time, level in source if level == 1]) + 70e-12
    with pytest.raises(spice.SpiceError):
        outbuf.latency(output, source, 6e-9, 7e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.latency([], source, 0.0, 5e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.latency(output, [], 0.0, 5e-9)
    with pytest.raises(spice.SpiceError):
        outbuf.latency(np.where(np.arange(output.size) == 3, np.nan, output), source, 0.0, 5e-9)


# OUTBUF SHORTEST PULSE

def skewed_halves(period=250e-12, high=100e-12, cycles=12):
    """Source half cycles with the high half shorter than the low half."""
    found = []
    for index in range(cycles):
        start = index * period
        found += [(start, start + high, 1), (start + high, start + period, 0)]
    return found


def delayed(halves, delay):
    return [(start + delay, end + delay, level) for start, end, level in halves]


def test_shortest_pulse_of_a_clean_copy():
    source = skewed_halves()
    assert outbuf.shortest_pulse_pct(delayed(source, 70e-12), source, 70e-12) == pytest.approx(50.0)


def test_shortest_pulse_across_a_frequency_jump():
    source = outbuf.halves(outbuf.clock_edges([(1 / 4.0e9, 20), (1 / 3.0e9, 20), (1 / 4.0e9, 20)]))
    assert outbuf.shortest_pulse_pct(delayed(source, 80e-12), source, 80e-12) == pytest.approx(50.0)


def test_shortest_pulse_finds_the_worst_in_either_order():
    source = skewed_halves()
    output = delayed(source, 70e-12)
    for first, second in ((3, 15), (15, 3)):
        cut = list(output)
        start, _, level = cut[first]
        cut[first] = (start, start + 30e-12, level)
        start, _, level = cut[second]
        cut[second] = (start, start + 60e-12, level)
        assert outbuf.shortest_pulse_pct(cut, source, 70e-12) == pytest.approx(10.0)


def test_shortest_pulse_rejects_bad_input():
    source = skewed_halves()
    output = delayed(source, 70e-12)
    with pytest.raises(spice.SpiceError):
        outbuf.shortest_pulse_pct([], source, 70e-12)
    with pytest.raises(spice.SpiceError):
        outbuf.shortest_pulse_pct(output, [], 70e-12)
    with pytest.raises(spice.SpiceError):
        outbuf.shortest_pulse_pct(output, source, np.nan)
    with pytest.raises(spice.SpiceError):
        outbuf.shortest_pulse_pct(output[:3] + [(1e-9, 1e-9, 1)], source, 70e-12)
    with pytest.raises(spice.SpiceError):
        outbuf.shortest_pulse_pct(output, [half for half in source if half[2] == 0], 70e-12)


# OUTBUF BISECTION

PERIOD = 250e-12


def flop_case(delay=37e-12):
    """ckb high 40% of each 250 ps period from 30 ps; the flop output falls delay after the fourth rise."""
    time, clock = trapezoid(PERIOD, 0.4, 8, delay=30e-12)
    edge = 30e-12 + 3 * PERIOD
    output = np.where(time < edge + delay, VDD, 0.0)
    return time, clock, output, edge


def test_flop_took_the_edge_it_shows_before_the_next_clock():
    # the flop output falls after the decision edge, late in the period, or one period later
    time, clock, output, edge = flop_case()
    assert outbuf.flop_took(time, clock, output, VDD / 2, edge - 10e-12, rising=True)
    time, clock, output, edge = flop_case(delay=200e-12)
    assert outbuf.flop_took(time, clock, output, VDD / 2, edge - 10e-12, rising=True)
    time, clock, output, edge = flop_case(delay=PERIOD + 37e-12)
    assert not outbuf.flop_took(time, clock, output, VDD / 2, edge - 10e-12, rising=True)


def test_flop_took_a_falling_en_by_a_rising_output():
    time, clock, output, edge = flop_case()
    assert outbuf.flop_took(time, clock, VDD - output, VDD / 2, edge - 10e-12, rising=False)
    time, clock, output, edge = flop_case(delay=PERIOD + 37e-12)
    assert not outbuf.flop_took(time, clock, VDD - output, VDD / 2, edge - 10e-12, rising=False)

    # an output that moved the other way had taken the edge before the decision
    time, clock, output, edge = flop_case()
    with pytest.raises(spice.SpiceError):
        outbuf.flop_took(time, clock, output, VDD / 2, edge - 10e-12, rising=False)
    with pytest.raises(spice.SpiceError):
        outbuf.flop_took(time, clock, output, VDD / 2, edge + 10e-12, rising=True)


def test_flop_took_rejects_bad_input():
    time, clock, output, edge = flop_case()
    broken = output.copy()
    broken[50] = np.nan
    with pytest.raises(spice.SpiceError):
        outbuf.flop_took(time, clock, broken, VDD / 2, edge - 10e-12, rising=True)
    with pytest.raises(spice.SpiceError):
        outbuf.flop_took(time[:-1], clock, output, VDD / 2, edge - 10e-12, rising=True)
    with pytest.raises(spice.SpiceError):
        outbuf.flop_took(time, clock, output, VDD / 2, time[-1] - PERIOD, rising=True)
    with pytest.raises(spice.SpiceError):
        outbuf.flop_took(time, np.zeros_like(clock), output, VDD / 2, edge - 10e-12, rising=True)


def test_resolve_time_from_the_rising_clock_edge():
    time, clock, output, edge = flop_case()
    assert outbuf.resolve_time(time, clock, output, VDD / 2, edge - 10e-12, rising=False) == \
        pytest.approx(37e-12, abs=1.5e-12)
    time, clock, output, edge = flop_case(delay=74e-12)
    assert outbuf.resolve_time(time, clock, output, VDD / 2, edge - 10e-12, rising=False) == \
        pytest.approx(74e-12, abs=1.5e-12)


def test_resolve_time_takes_the_output_direction_asked_for():
    # the clock falls 100 ps after its rise, so timing from the wrong clock edge gives another answer
    time, clock, output, edge = flop_case()
    pulse = np.where((time > edge + 20e-12) & (time < edge + 60e-12), VDD, 0.0)
    assert outbuf.resolve_time(time, clock, pulse, VDD / 2, edge - 10e-12, rising=True) == \
        pytest.approx(20e-12, abs=1.5e-12)
    assert outbuf.resolve_time(time, clock, pulse, VDD / 2, edge - 10e-12, rising=False) == \
        pytest.approx(60e-12, abs=1.5e-12)
    with pytest.raises(spice.SpiceError):
        outbuf.resolve_time(time, clock, output, VDD / 2, edge - 10e-12, rising=True)


def test_resolve_time_rejects_bad_input():
    time, clock, output, edge = flop_case()
    with pytest.raises(spice.SpiceError):
        outbuf.resolve_time(time, clock, output, VDD / 2, time[-1], rising=False)
    with pytest.raises(spice.SpiceError):
        outbuf.resolve_time(time, clock, output, VDD / 2, edge + 10e-12, rising=False)
    broken = output.copy()
    broken[50] = np.nan
    with pytest.raises(spice.SpiceError):
        outbuf.resolve_time(time, clock, broken, VDD / 2, edge - 10e-12, rising=False)
    with pytest.raises(spice.SpiceError):
        outbuf.resolve_time(time, np.zeros_like(clock), output, VDD / 2, edge - 10e-12, rising=False)
    with pytest.raises(spice.SpiceError):
        outbuf.resolve_time(time[:-1], clock, output, VDD / 2, edge - 10e-12, rising=False)


def test_bisect_closes_on_the_change():
    tried = []

    def is_early(time):
        tried.append(time)
        return time < 0.3

    early, late = outbuf.bisect(is_early, 0.0, 1.0, 10)
    assert early < 0.3 <= late
    assert late - early == pytest.approx(1 / 1024)
    assert len(tried) == 12 and tried[:2] == [0.0, 1.0]


def test_bisect_fails_on_a_judge_of_the_wrong_sense():
    with pytest.raises(spice.SpiceError):
        outbuf.bisect(lambda time: time > 0.3, 0.0, 1.0, 10)
    with pytest.raises(spice.SpiceError):
        outbuf.bisect(lambda time: True, 0.0, 1.0, 10)


@pytest.mark.parametrize("early, late, halvings", [(1.0, 0.0, 10), (0.0, np.nan, 10), (0.0, 1.0, 0),
                                                   (0.0, 1.0, 2.5), (0.0, 1.0, True)])
def test_bisect_rejects_bad_input(early, late, halvings):
    with pytest.raises(spice.SpiceError):
        outbuf.bisect(lambda time: time < 0.3, early, late, halvings)


def fake_trial(point, pulses):
    """A trial whose decision lies at point (s) after the decision edge, with the shortest pulse at
    each try taken in turn from pulses, and a resolve time that grows as the edge nears the point."""
    tries = iter(pulses)

    def trial(folder, header, netlist, vdd, rising, edge_time, name, run):
        early = edge_time < outbuf.BISECT_EDGE * outbuf.FAST + point
        resolve = 20e-12 + 3e-12 * np.log(1e-9 / abs(edge_time - outbuf.BISECT_EDGE * outbuf.FAST - point))
        return {"edge_s": edge_time, "early": early, "min_pulse": next(tries),
                "resolve_s": resolve if early else np.nan}
    return trial


@pytest.mark.parametrize("worst_at", [0, -1])
def test_bisect_run_keeps_the_worst_pulse_and_the_resolve_time_at_the_decision(tmp_path, worst_at):
    runs = outbuf.BISECT_HALVINGS + 2
    pulses = [49.9] * runs
    pulses[worst_at] = 47.5
    pulses[runs // 2] = 48.5
    found = outbuf.bisect_run(tmp_path, "header", "netlist", VDD, True, trial=fake_trial(31e-12, pulses))
    assert found["min_pulse"] == pytest.approx(47.5)
    assert found["runs"] == runs
    assert found["point_ps"] == pytest.approx(31.0, abs=1e-3)
    assert found["window_fs"] == pytest.approx(0.75 * outbuf.FAST / 2 ** outbuf.BISECT_HALVINGS * 1e15)

    # the resolve time comes from the early trial nearest the decision, the longest of them
    closest = 20e-12 + 3e-12 * np.log(1e-9 / (31e-12 - found["point_ps"] * 1e-12))
    assert found["resolve_ps"] == pytest.approx(closest * 1e12, rel=1e-6)
    assert found["resolve_ps"] > 60.0
    assert (tmp_path / "outbuf_bisect_rise.csv").read_text().count("\n") == runs + 1


def test_bisect_run_fails_without_a_resolve_time(tmp_path):
    trial = fake_trial(31e-12, [49.9] * 40)

    def blind(*arguments):
        found = trial(*arguments)
        return dict(found, resolve_s=np.nan)

    with pytest.raises(spice.SpiceError):
        outbuf.bisect_run(tmp_path, "header", "netlist", VDD, False, trial=blind)


# DCO BAND STEP

def clock_from_edges(edges, stop, first_level=0, edge=20e-12, step=1e-12):
    """Clock that starts at first_level and crosses VDD/2 at each of edges, with linear ramps."""
    time = np.arange(0.0, stop, step)
    value = np.full(time.size, float(first_level))
    level = first_level
    for crossing in edges:
        level ^= 1
        ramp = np.clip((time - crossing) / edge + 0.5, 0.0, 1.0)
        value = value + (ramp if level else -ramp)
    return time, VDD * value


def steady_edges(period=300e-12, count=40, start=100e-12):
    return list(start + 0.5 * period * np.arange(count))


def test_band_step_of_a_steady_clock_is_half_a_period():
    time, value = clock_from_edges(steady_edges(), 6.2e-9)
    assert dco.band_step_half_cycle_pct(time, value, VDD / 2, [2.0e-9]) == pytest.approx(50.0, abs=0.05)
    time, value = clock_from_edges(steady_edges(period=250e-12, count=48), 6.2e-9)
    assert dco.band_step_half_cycle_pct(time, value, VDD / 2, [2.0e-9]) == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("first_level", [0, 1])
@pytest.mark.parametrize("moved", ["start", "end"])
def test_band_step_finds_a_short_half_cycle(first_level, moved):
    edges = steady_edges()
    # the half cycle from edges[12] to edges[13] is cut to 120 ps of 300 ps
    if moved == "end":
        edges[13] -= 30e-12
    else:
        edges[12] += 30e-12
    time, value = clock_from_edges(edges, 6.2e-9, first_level)
    assert dco.band_step_half_cycle_pct(time, value, VDD / 2, [1.9e-9]) == pytest.approx(40.0, abs=0.05)


def test_band_step_ignores_half_cycles_before_the_step_or_past_the_window():
    edges = steady_edges()
    edges[5] -= 30e-12
    edges[30] -= 45e-12
    time, value = clock_from_edges(edges, 6.2e-9)
    assert dco.band_step_half_cycle_pct(time, value, VDD / 2, [2.0e-9]) == pytest.approx(50.0, abs=0.05)


def test_band_step_keeps_the_worst_step_in_either_order():
    for first, second in ((30e-12, 15e-12), (15e-12, 30e-12)):
        edges = steady_edges(count=60)
        edges[13] -= first
        edges[33] -= second
        time, value = clock_from_edges(edges, 9.2e-9)
        found = dco.band_step_half_cycle_pct(time, value, VDD / 2, [1.9e-9, 4.9e-9])
        assert found == pytest.approx(40.0, abs=0.05)


def test_band_step_rejects_bad_input():
    time, value = clock_from_edges(steady_edges(), 6.2e-9)
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time, np.zeros_like(time), VDD / 2, [2.0e-9])
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time, value, VDD / 2, [])
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time, value, VDD / 2, [np.nan])
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time, value, VDD / 2, [5.8e-9])
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time, value, VDD / 2, [0.3e-9])
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time[:-1], value, VDD / 2, [2.0e-9])
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time[::-1], value, VDD / 2, [2.0e-9])
    broken = value.copy()
    broken[2000] = np.nan
    with pytest.raises(ValueError):
        dco.band_step_half_cycle_pct(time, broken, VDD / 2, [2.0e-9])


def test_line_delay_in_both_directions():
    time = np.arange(0.0, 400e-12, 0.5e-12)
    rising = VDD * np.clip((time - 150e-12) / 20e-12, 0.0, 1.0)
    assert dco.line_delays(time, rising, VDD / 2, 100e-12, True) == pytest.approx(60e-12, abs=0.6e-12)
    assert dco.line_delays(time, VDD - rising, VDD / 2, 100e-12, False) == pytest.approx(60e-12, abs=0.6e-12)
    with pytest.raises(ValueError):
        dco.line_delays(time, rising, VDD / 2, 100e-12, False)
    with pytest.raises(ValueError):
        dco.line_delays(time, VDD - rising, VDD / 2, 300e-12, False)
