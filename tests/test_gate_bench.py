import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402
from blocks import gate  # noqa: E402

VDD = 0.7
PERIOD = 300e-12
STEP = 1e-12


def square(time, period, high=0.5, delay=0.0):
    """Ideal clock of the given duty, rising at delay + k * period."""
    return np.where(np.mod(time - delay, period) < high * period, VDD, 0.0)


def gated(time, clock, windows, delay):
    """Output copy of clock, delayed, passing only inside the windows."""
    shifted = np.interp(time - delay, time, clock, left=0.0)
    passing = np.zeros_like(time, dtype=bool)
    for start, end in windows:
        passing |= (time >= start) & (time < end)
    return np.where(passing, shifted, 0.0)


def plan(opened, closed, stop):
    return {"en": [(opened, 1), (closed, 0)], "clr": [(0.3e-9, 0)], "codes": (0, 0), "stop": stop}


# MISMATCH

def test_every_kit_device_gets_its_own_offset():
    text = ("* cell\n.subckt inv a y vdd vss\nN1 y a vss vss nmos_lvt l=20n nfin=1\n"
            "N2 y a vdd vdd pmos_sram l=60n nfin=1\nC1 y vss 1f\n.ends\n")
    changed, count = gate.mismatched(text, 0.015)
    assert count == 2
    assert changed.count("delvtrand={agauss(0,0.015,1)}") == 2
    assert "C1 y vss 1f\n" in changed


def test_mismatch_rejects_bad_input():
    with pytest.raises(spice.SpiceError):
        gate.mismatched("* nothing\nC1 a b 1f\n")
    with pytest.raises(spice.SpiceError):
        gate.mismatched("N1 y a 0 0 nmos_lvt nfin=1 delvtrand=0.01\n")
    with pytest.raises(spice.SpiceError):
        gate.mismatched("N1 y a 0 0 nmos_lvt nfin=1\n", 0.0)


def test_the_seed_replaces_the_header_seed():
    header = "* tt\n.include models.pm\n.option seed=1\n.temp 25\n"
    text = gate.seeded(header, 7)
    assert re.findall(r"seed\s*=\s*(\d+)", text) == ["7"]
    assert text.startswith(".option seed=7")
    for bad in (0, -3, 1.5, True, "2"):
        with pytest.raises(spice.SpiceError):
            gate.seeded(header, bad)


def test_phases_cover_a_period_once_per_seed():
    enables = sorted(gate.phases(seed)[0] for seed in gate.SEEDS)
    disables = sorted(gate.phases(seed)[1] for seed in gate.SEEDS)
    assert enables == pytest.approx(np.arange(10) / 10)
    assert disables == pytest.approx((np.arange(10) + 0.5) / 10)


# JUDGING A RUN

def test_a_clean_gated_copy_scores_half_a_period():
    time = np.arange(0.0, 6e-9, STEP)
    clock = square(time, PERIOD, delay=0.1e-9)
    out = gated(time, clock, [(1.29e-9, 4.05e-9)], 80e-12)
    shortest, period = gate.judge(time, clock, out, VDD, plan(1.0e-9, 3.9e-9, 6e-9))
    assert shortest == pytest.approx(50, abs=0.5)
    assert period == pytest.approx(PERIOD, rel=1e-3)


@pytest.mark.parametrize("cut_first", [True, False])
def test_a_runt_at_either_end_is_the_figure(cut_first):
    time = np.arange(0.0, 6e-9, STEP)
    clock = square(time, PERIOD, delay=0.1e-9)
    # 0.3 of a high half cut from a pulse at the opening or at the closing
    opened, closed = 1.29e-9, 4.05e-9
    if cut_first:
        opened = 0.1e-9 + 3 * PERIOD + 80e-12 + 0.7 * PERIOD / 2
    else:
        closed = 0.1e-9 + 13 * PERIOD + 80e-12 + 0.3 * PERIOD / 2
    out = gated(time, clock, [(opened, closed)], 80e-12)
    shortest, _ = gate.judge(time, clock, out, VDD, plan(0.9e-9, 3.9e-9, 6e-9))
    assert shortest == pytest.approx(15, abs=1.0)


def test_a_gate_that_never_opens_or_never_closes_fails():
    time = np.arange(0.0, 6e-9, STEP)
    clock = square(time, PERIOD, delay=0.1e-9)
    with pytest.raises(spice.SpiceError):
        gate.judge(time, clock, gated(time, clock, [(5.0e-9, 6e-9)], 80e-12), VDD, plan(1.0e-9, 3.9e-9, 6e-9))
    with pytest.raises(spice.SpiceError):
        gate.judge(time, clock, gated(time, clock, [(1.1e-9, 6e-9)], 80e-12), VDD, plan(1.0e-9, 3.9e-9, 6e-9))


def test_a_dead_ring_or_garbled_output_fails():
    time = np.arange(0.0, 6e-9, STEP)
    clock = square(time, PERIOD, delay=0.1e-9)
    out = gated(time, clock, [(1.29e-9, 4.05e-9)], 80e-12)
    with pytest.raises(spice.SpiceError):
        gate.judge(time, np.zeros_like(time), out, VDD, plan(1.0e-9, 3.9e-9, 6e-9))
    broken = out.copy()
    broken[2000] = np.nan
    with pytest.raises((spice.SpiceError, ValueError)):
        gate.judge(time, clock, broken, VDD, plan(1.0e-9, 3.9e-9, 6e-9))


def test_the_schedule_adds_a_reset_while_running_at_ff_only():
    typical, fast = gate.schedule("tt", 1), gate.schedule("ff", 1)
    assert len(typical["clr"]) == 1 and [level for _, level in typical["en"]] == [1, 0]
    assert len(fast["clr"]) == 1 and [level for _, level in fast["en"]] == [1, 0, 1, 0]
    assert fast["stop"] > fast["en"][-1][0] + 2 / gate.GUESS_GHZ["ff"] * 1e-9
    with pytest.raises(KeyError):
        gate.schedule("nokit", 1)


def test_a_clear_while_running_must_stop_and_release_the_gate():
    time = np.arange(0.0, 8e-9, STEP)
    clock = square(time, PERIOD, delay=0.1e-9)
    run = {"en": [(1.0e-9, 1)], "clr": [(0.3e-9, 0), (3.9e-9, 1), (5.1e-9, 0)], "codes": (0, 0), "stop": 8e-9}
    released = gated(time, clock, [(1.29e-9, 4.05e-9), (5.49e-9, 7.85e-9)], 80e-12)
    assert gate.judge(time, clock, released, VDD, run)[0] == pytest.approx(50, abs=0.5)
    with pytest.raises(spice.SpiceError):
        gate.judge(time, clock, gated(time, clock, [(1.29e-9, 8e-9)], 80e-12), VDD, run)
    with pytest.raises(spice.SpiceError):
        gate.judge(time, clock, gated(time, clock, [(1.29e-9, 4.05e-9)], 80e-12), VDD, run)
