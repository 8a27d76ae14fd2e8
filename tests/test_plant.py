import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

TT = {"f_band0_ghz": 2.192, "f_band255_ghz": 6.226, "fine_lsb_mhz": 0.607, "tdc_lsb_ps": 11.45}
TT_TIMING = {"tdc_edge_to_valid_ps": 257, "tdc_ready_delay_ps": 399, "tdc_clear_to_valid_ps": 114}


@pytest.fixture
def tt():
    return plant.from_figures(TT)


def exact(ref_delay=160e-12, **options):
    """DCO at exactly 250 ps at band 255, fine 63, with a 10 ps TDC LSB."""
    return plant.PlantParameters(t_top=250e-12, t_band=1e-12, t_fine=0.05e-12, t_lsb=10e-12,
                                 ref_delay=ref_delay, **options)


def run(parameters, codes, stop, reference=None, dco_start=1e-9, ring_start=0.5, actions=()):
    """Drive the plant with fixed logic outputs; every pin write as (time, pin, value)."""
    engine = plant.Plant(parameters, reference, dco_start=dco_start, ring_start=ring_start, n_start=16)
    writes = []
    pending = sorted(actions)
    while engine.peek() <= stop:
        t, name, payload = engine.pop()
        while pending and pending[0][0] <= t:
            pending.pop(0)[1](engine)
        for pin, value in engine.handle(t, name, payload, lambda: codes).items():
            writes.append((t, pin, value))
    return engine, writes


def times(writes, pin, value):
    return [t for t, name, level in writes if name == pin and level == value]


# DCO

def test_fit_gives_the_corner_ends(tt):
    assert tt.frequency(0, 0) == pytest.approx(2.192e9, rel=1e-9)
    assert tt.frequency(255, 63) == pytest.approx(6.226e9, rel=1e-9)


def test_fine_lsb_at_4ghz(tt):
    band = tt.target_band(16)
    step = tt.frequency(band, 33) - tt.frequency(band, 32)
    assert tt.frequency(band, 32) == pytest.approx(4e9, rel=0.003)
    assert step == pytest.approx(0.607e6, rel=0.01)


def test_period_is_linear_in_both_codes():
    parameters = exact()
    assert parameters.period(255, 63) == pytest.approx(250e-12, rel=1e-12)
    assert parameters.period(250, 60) == pytest.approx(250e-12 + 5e-12 + 0.15e-12, rel=1e-12)


def test_target_band_at_each_corner():
    # bands nearest 4.0 GHz in the DCO bench: 178 at tt, 231 at ss with doubled wire loads, 145 at ff
    plants = plant.load_plants(ROOT / "tests" / "cases" / "plants.toml")
    assert plants["tt"].target_band(16) == 178
    assert plants["ss_wire2x"].target_band(16) == 231
    assert plants["ff"].target_band(16) == 145
    assert plants["top_short"].target_band(16) is None
    assert plants["bottom_high"].target_band(12) is None


def test_target_band_is_just_below(tt):
    band = tt.target_band(14)
    assert tt.frequency(band, 32) <= 3.5e9 < tt.frequency(band + 1, 32)


def test_start_band_is_the_nearer_of_two():
    # exact plant at N = 16: 4.0 GHz is 250 ps, so band 255 fine 63 reaches it exactly
    parameters = replace(exact(), t_top=240e-12)
    # fine 32 adds 1.55 ps; band 247 at 249.55 ps is 0.45 ps fast, band 246 at 250.55 ps 0.55 ps slow
    assert parameters.target_band(16) == 246
    assert parameters.start_band(16) == 247
    assert parameters.target_fine(247, 16) == pytest.approx(32 - 0.45 / 0.05)
    assert parameters.target_fine(246, 16) == pytest.approx(32 + 0.55 / 0.05)
    # 0.3 ps shorter: band 246 at 250.25 ps is nearer than band 247 at 249.25 ps
    shifted = replace(parameters, t_top=239.7e-12)
    assert shifted.target_band(16) == 246
    assert shifted.start_band(16) == 246


def test_start_band_ends():
    assert replace(exact(), t_top=251e-12).start_band(16) is None
    top = replace(exact(), t_top=249e-12)
    assert top.target_band(16) == 255 and top.start_band(16) == 255


def test_target_fine_reaches_the_target(tt):
    band = tt.start_band(16)
    fine = tt.target_fine(band, 16)
    low, high = math.floor(fine), math.ceil(fine)
    assert tt.frequency(band, low) <= 4e9 <= tt.frequency(band, high)
    reversed_bank = replace(tt, fine_sign=-1)
    assert reversed_bank.target_fine(band, 16) == pytest.approx(63 - fine)


def test_reversed_fine_bank(tt):
    reversed_bank = replace(tt, fine_sign=-1)
    assert reversed_bank.frequency(150, 63) < reversed_bank.frequency(150, 0)
    assert reversed_bank.frequency(150, 63) == pytest.approx(tt.frequency(150, 0), rel=1e-12)
    assert reversed_bank.product(14) == pytest.approx(-tt.product(14))


def test_product(tt):
    # 16 times the period step of one fine unit, in TDC LSB
    assert tt.product(16) == pytest.approx(16 * 0.607e6 / 16e18 / 11.45e-12, rel=1e-9)
    assert tt.product(16) == pytest.approx(0.0530, abs=0.0005)


def test_drift_ramps_and_stops(tt):
    drifting = replace(tt, drift_per_s=0.01 / 5e-6, drift_start=1e-6, drift_stop=6e-6)
    assert drifting.frequency(150, 32, 0.5e-6) == pytest.approx(tt.frequency(150, 32), rel=1e-12)
    assert drifting.frequency(150, 32, 3.5e-6) == pytest.approx(1.005 * tt.frequency(150, 32), rel=1e-9)
    assert drifting.frequency(150, 32, 9e-6) == pytest.approx(1.01 * tt.frequency(150, 32), rel=1e-9)


@pytest.mark.parametrize("change", [
    {"f_band0_ghz": 6.3},
    {"fine_lsb_mhz": -0.6},
    {"tdc_lsb_ps": float("nan")},
    {"f_band255_ghz": "6.2"},
    {"tdc_lsb_ps": 0.0},
])
def test_garbled_figures_fail(change):
    with pytest.raises(ValueError):
        plant.from_figures(dict(TT, **change))


def test_missing_and_unknown_figures_fail():
    with pytest.raises(ValueError):
        plant.from_figures({key: value for key, value in TT.items() if key != "fine_lsb_mhz"})
    with pytest.raises(ValueError):
        plant.from_figures(dict(TT, fine_lsb_hz=0.6e6))


def test_garbled_parameters_fail():
    with pytest.raises(ValueError):
        exact(fine_sign=2)
    with pytest.raises(ValueError):
        replace(exact(), t_lsb=-1e-12)
    with pytest.raises(ValueError):
        replace(exact(), ready_delay=0.2e-9)
    with pytest.raises(ValueError):
        exact().period(256, 0)


# TDC TIMING AND DEAD ZONE

def test_timing_figures_set_the_tdc_delays():
    # valid 257 ps after the later pin edge less the 14 LSB of reference path, 160.3 ps
    parameters = plant.from_figures(dict(TT, **TT_TIMING))
    assert parameters.valid_delay == pytest.approx(96.7e-12, abs=0.01e-12)
    assert parameters.ready_delay == pytest.approx(495.7e-12, abs=0.01e-12)
    assert parameters.valid_delay < parameters.word_delay < parameters.ready_delay
    assert parameters.clear_delay == pytest.approx(114e-12, abs=1e-15)
    start, stop = parameters.dead_zone()
    assert start == pytest.approx(-656e-12, abs=0.01e-12)
    assert stop == pytest.approx(-46.3e-12, abs=0.01e-12)


def test_figures_without_timing_keep_the_plant_delays(tt):
    assert (tt.valid_delay, tt.ready_delay, tt.clear_delay) == (0.1e-9, 0.4e-9, 30e-12)
    assert tt.dead_zone()[1] - tt.dead_zone()[0] == pytest.approx(0.43e-9, abs=1e-15)


def test_dead_zone_of_each_corner():
    plants = plant.load_plants(ROOT / "tests" / "cases" / "plants.toml")
    widths = {name: parameters.dead_zone()[1] - parameters.dead_zone()[0] for name, parameters in plants.items()}
    assert widths["tt"] == pytest.approx(0.610e-9, abs=1e-12)
    assert widths["ss_wire2x"] == pytest.approx(1.298e-9, abs=1e-12)
    assert widths["ff"] == pytest.approx(0.421e-9, abs=1e-12)
    assert plants["ss_wire2x"].dead_zone()[0] == pytest.approx(-1.373e-9, abs=1e-12)


@pytest.mark.parametrize("change", [
    {"tdc_ready_delay_ps": None},
    {"tdc_clear_to_valid_ps": -20},
    {"tdc_ready_delay_ps": "399"},
    {"tdc_edge_to_valid_ps": 150},
    {"tdc_ready_delay_ps": 2000},
])
def test_garbled_timing_fails(change):
    figures = {key: value for key, value in {**TT, **TT_TIMING, **change}.items() if value is not None}
    with pytest.raises(ValueError):
        plant.from_figures(figures)


def zoned():
    """Exact plant whose dead zone runs from 1.06 ns before a clk_dig rise to 10 ps before it."""
    return exact(valid_delay=0.2e-9, word_delay=0.5e-9, ready_delay=0.9e-9, clear_delay=0.15e-9)


def usable_at_rises(writes):
    level = {"valid": 0, "ready": 0}
    usable = []
    for _, pin, value in writes:
        if pin in level:
            level[pin] = value
        elif pin == "clk_dig" and value == 1:
            usable.append(bool(level["valid"] and level["ready"]))
    return usable


def test_zone_of_the_exact_plant():
    start, stop = zoned().dead_zone()
    assert start == pytest.approx(-1.06e-9, abs=1e-15)
    assert stop == pytest.approx(-0.01e-9, abs=1e-15)


@pytest.mark.parametrize("edge, usable", [(-1.065e-9, True), (-1.055e-9, False), (-0.015e-9, False),
                                          (-0.005e-9, True)])
def test_edges_at_both_ends_of_the_dead_zone(edge, usable):
    # clk_dig rises at 3 + 4k ns; the reference pin edge lies edge after it
    codes = plant.Codes(band=255, fine=63, p_sel=2, s=0)
    reference = plant.Reference(phase=(3e-9 + edge) / 4e-9)
    engine, writes = run(zoned(), codes, 40e-9, reference)
    rises = times(writes, "clk_dig", 1)
    assert rises[2] == pytest.approx(11e-9, abs=1e-15)
    assert usable_at_rises(writes)[2:9] == [usable] * 7


def test_every_plant_of_the_bench_loads():
    plants = plant.load_plants(ROOT / "tests" / "cases" / "plants.toml")
    assert {"tt", "ss_wire2x", "ff", "tt_fine_reversed", "tt_dead"} <= set(plants)
    assert not plants["tt_dead"].starts


# TDC WORD

def test_johnson_code():
    assert [plant.johnson(p) & 0xFF for p in (0, 1, 2, 8, 9, 15)] == [0x00, 0x01, 0x03, 0xFF, 0xFE, 0x80]
    for position in range(16):
        code = plant.johnson(position)
        assert code >> 8 == ~code & 0xFF
        ones = bin(code & 0xFF).count("1")
        assert (16 - ones if code & 0x80 else ones) % 16 == position


def test_word_is_t_modulo_512():
    assert plant.word_of(16 * 7 + 5) == (7, 7, plant.johnson(5))
    assert plant.word_of(525) == (0, 1, plant.johnson(13))
    assert plant.word_of(511) == (31, 0, plant.johnson(15))


def test_stage3_count_advances_at_11_to_12():
    assert [plant.word_of(16 * 2 + p)[1] for p in (10, 11, 12, 13)] == [2, 2, 3, 3]
    assert [plant.word_of(16 * 2 + p)[0] for p in (14, 15, 16, 17)] == [2, 2, 3, 3]
    assert plant.word_of(16 * 2 + 5, stage7_offset=30, stage3_offset=9) == (0, 11, plant.johnson(5))



def tdc_word(tdc):
    count, stage3_count, phase = tdc.counts()
    return count, stage3_count, phase & 0xFF


def test_slip_of_a_stop_on_each_edge():
    for ring, stage in ((16 * 5 - 0.05, 7), (16 * 5 + 0.05, 7), (16 * 5 + 12.05, 3), (16 * 5 + 11.95, 3)):
        tdc = plant.Tdc(t_lsb=10e-12, ring=ring, stage3_offset=17, slip_window=0.1)
        tdc.stop()
        assert [entry[1] for entry in tdc.slips] == [stage]
        only = plant.Tdc(t_lsb=10e-12, ring=ring, slip_window=0.1, slip_stages=(10 - stage,))
        only.stop()
        assert only.slips == []
        assert (tdc.stage7_offset, tdc.stage3_offset) == ((1, 17) if stage == 7 else (0, 18))
    tdc = plant.Tdc(t_lsb=10e-12, ring=16 * 5 + 0.15, slip_window=0.1)
    tdc.stop()
    assert tdc.slips == []


def test_jump_lands_across_both_edges():
    for start, landing in ((16 * 3 + 15.2, 12), (16 * 3 + 0.2, 12), (16 * 3 + 11.2, 0), (16 * 3 + 12.2, 0)):
        tdc = plant.Tdc(t_lsb=10e-12, ring=start)
        tdc.stop()
        before = tdc_word(tdc)
        tdc.jump_pending = True
        tdc.ring += 5.0
        tdc.stop()
        assert math.floor(tdc.ring) % 16 == landing and not tdc.jump_pending
        assert measure.tdc_step(before, tdc_word(tdc)) is None
    # a jump waits while the last stop lies clear of both edges
    tdc = plant.Tdc(t_lsb=10e-12, ring=16 * 3 + 5.5)
    tdc.stop()
    tdc.jump_pending = True
    tdc.ring += 2.0
    tdc.stop()
    assert tdc.jump_pending and tdc.jumps == [] and math.floor(tdc.ring) == 16 * 3 + 7


def test_tdc_step_of_the_plant_words_is_the_ring_advance():
    # stops land anywhere, with a wide slip window, so both counters slip often and the words
    # still read the true advance whenever a counter qualifies
    import random

    generator = random.Random(5)
    tdc = plant.Tdc(t_lsb=10e-12, ring=3.3, stage3_offset=23, slip_window=0.4)
    previous, previous_ring = tdc_word(tdc), math.floor(tdc.ring)
    steps = skips = 0
    for _ in range(3000):
        tdc.ring += generator.uniform(0.0, 40.0)
        tdc.stop()
        word = tdc_word(tdc)
        step = measure.tdc_step(previous, word)
        if step is None:
            skips += 1
        else:
            assert step == math.floor(tdc.ring) - previous_ring
            steps += 1
        previous, previous_ring = word, math.floor(tdc.ring)
    slipped = {stage for _, stage in tdc.slips}
    assert slipped == {3, 7} and len(tdc.slips) > 100
    assert steps > 2500 and 30 < skips < 200


@pytest.mark.parametrize("first, second, early", [("fb", "ref", True), ("ref", "fb", False)])
def test_conversion_in_both_orders(first, second, early):
    tdc = plant.Tdc(t_lsb=10e-12, ring=0.5)
    assert tdc.edge(first, 1e-9) is None
    assert tdc.edge(second, 1e-9 + 123e-12) == pytest.approx(1e-9 + 123e-12)
    assert math.floor(tdc.ring) == 12
    assert tdc.early is early


def test_ring_keeps_its_position_and_stops_at_clear():
    tdc = plant.Tdc(t_lsb=10e-12, ring=505.5)
    tdc.edge("fb", 0.0)
    tdc.edge("ref", 70e-12)
    assert plant.word_of(math.floor(tdc.ring)) == (0, 0, plant.johnson(0))
    tdc.clear(1e-9)
    tdc.edge("ref", 2e-9)
    tdc.clear(2.25e-9)
    assert tdc.ring == pytest.approx(512.5 + 25.0)
    assert tdc.edge("ref", 3e-9) is None and tdc.edge("ref", 3.1e-9) is None


# DIVIDER, TDC AND REFERENCE TOGETHER

def test_divider_timing_and_modulus():
    codes = plant.Codes(band=255, fine=63, p_sel=0, s=1)          # N = 13
    engine, writes = run(exact(), codes, 30e-9)
    fb = engine.fb_times
    assert engine.n == 13
    assert fb[2] - fb[1] == pytest.approx(13 * 250e-12, abs=1e-15)
    rises = times(writes, "clk_dig", 1)
    falls = times(writes, "clk_dig", 0)
    assert rises[1] - fb[1] == pytest.approx(7 * 250e-12, abs=1e-15)
    assert falls[1] - rises[1] == pytest.approx(250e-12, abs=1e-15)


def test_divider_takes_its_setting_at_the_fb_edge():
    codes = plant.Codes(band=255, fine=63, p_sel=2, s=0)          # N = 16
    switched = plant.Codes(band=255, fine=63, p_sel=0, s=0)       # N = 12
    engine = plant.Plant(exact(), dco_start=1e-9, n_start=16)
    current = codes
    while engine.peek() <= 20e-9:
        t, name, payload = engine.pop()
        if t > 6e-9:
            current = switched
        engine.handle(t, name, payload, lambda: current)
    periods = [b - a for a, b in zip(engine.fb_times, engine.fb_times[1:])]
    assert periods[0] == pytest.approx(4e-9, abs=1e-15)
    assert periods[-1] == pytest.approx(3e-9, abs=1e-15)
    assert 4e-9 in [pytest.approx(p, abs=1e-15) for p in periods[:2]]


@pytest.mark.parametrize("lead, early, interval_lsb", [(0.2e-9, 1, 36), (-0.5e-9, 0, 34)])
def test_words_for_a_known_interval(lead, early, interval_lsb):
    # fb at 1 + 4k ns; ref pin lead ns after fb, seen 160 ps later inside the TDC
    codes = plant.Codes(band=255, fine=63, p_sel=2, s=0)
    reference = plant.Reference(phase=(1e-9 + lead) / 4e-9)
    engine, writes = run(exact(), codes, 40e-9, reference)
    steps = [(b[1] - a[1]) % 512 for a, b in zip(engine.words[1:], engine.words[2:])]
    assert steps and set(steps) == {interval_lsb}
    assert {flag for _, _, flag in engine.words[1:]} == {bool(early)}
    assert times(writes, "early", early)


@pytest.mark.parametrize("lead, ready", [(1.3e-9, True), (1.5e-9, False)])
def test_ready_needs_the_later_edge_early_enough(lead, ready):
    # clk_dig rises 2 ns after fb; the later edge is the reference, 160 ps after its pin
    codes = plant.Codes(band=255, fine=63, p_sel=2, s=0)
    reference = plant.Reference(phase=(1e-9 + lead) / 4e-9)
    engine, writes = run(exact(), codes, 30e-9, reference)
    rises = times(writes, "clk_dig", 1)[2:6]
    for rise in rises:
        valid = [t for t in times(writes, "valid", 1) if rise - 1e-9 < t < rise]
        ready_edges = [t for t in times(writes, "ready", 1) if rise - 1e-9 < t < rise]
        assert valid
        assert bool(ready_edges) is ready
        if ready:
            assert rise - ready_edges[0] == pytest.approx(2e-9 - lead - 160e-12 - 0.4e-9, abs=1e-15)


def test_missing_reference_gives_valid_low():
    codes = plant.Codes(band=255, fine=63, p_sel=2, s=0)
    reference = plant.Reference(phase=1.2e-9 / 4e-9)
    stop = [(10e-9, lambda engine: engine.stop_reference(10e-9))]
    engine, writes = run(exact(), codes, 30e-9, reference, actions=stop)
    assert not [t for t in times(writes, "valid", 1) if t > 12e-9]
    assert not [t for t in times(writes, "ref", 1) if t > 10e-9]
    # the ring runs from each fb edge to the clear, 2.03 ns, and keeps the count
    before = engine.tdc.ring
    engine2, _ = run(exact(), codes, 34e-9, reference, actions=stop)
    assert engine2.tdc.ring - before == pytest.approx(203.0, abs=1e-6)


def test_reference_restarts_at_a_phase():
    reference = plant.Reference(phase=0.0)
    assert reference.next_edge(1e-9) == pytest.approx(4e-9)
    reference.stop(10e-9)
    assert reference.next_edge(9e-9) is None
    reference.restart(22e-9, 0.25)
    assert reference.next_edge(22e-9) == pytest.approx(25e-9)
    assert reference.next_edge(25.5e-9) == pytest.approx(29e-9)


def test_dead_dco_gives_no_clock():
    engine, writes = run(exact(starts=False), plant.Codes(255, 63, 2, 0), 50e-9)
    assert not times(writes, "clk_dig", 1)
    assert len(times(writes, "ref", 1)) == 13


@pytest.mark.parametrize("lead, error", [(30e-12, -4.0), (-50e-12, 4.0)])
def test_phase_error_against_the_set_point(lead, error):
    # at the set point the feedback leads the delayed reference by 15 LSB, so a reference pin
    # edge 30 ps after fb (190 ps inside the TDC) puts the feedback 4 LSB early
    codes = plant.Codes(band=255, fine=63, p_sel=2, s=0)
    reference = plant.Reference(phase=(1e-9 + lead) / 4e-9)
    engine, _ = run(exact(), codes, 20e-9, reference)
    assert engine.phase_error_lsb(engine.fb_times[2]) == pytest.approx(error, abs=1e-6)
