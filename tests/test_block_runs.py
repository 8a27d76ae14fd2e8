import os
import stat
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import dco  # noqa: E402
import runs  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

# FAKE NGSPICE
# Prints the deck's echo lines and a statistics block, burns a little CPU, and fails on request.
FAKE = """#!/usr/bin/env python3
import sys, time
deck = open(sys.argv[-1]).read()
if "BURN" in deck:
    end = time.process_time() + 0.3
    while time.process_time() < end:
        pass
if "CRASH" in deck:
    sys.exit(3)
if "ABORT" in deck:
    print("simulation(s) aborted")
print("Transient timepoints = 480")
print("Transient iterations = 1600")
print("Transient load time = 4.5")
for line in deck.splitlines():
    if line.startswith("echo "):
        print(line[5:])
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def deck(*words):
    return "\n".join(["* test deck", *words, ".control", "echo DECK DONE", ".endc", ".end"])


# RUNNER

def test_runner_books_each_run_to_its_part(fake_ngspice):
    runner = runs.Runner(2)
    runner(deck("BURN"), fake_ngspice / "one", "first", "dco")
    runner(deck(), fake_ngspice / "one", "second", "tdc")
    assert runner.cpu("dco") >= 0.25
    assert runner.cpu("tdc") < 0.2
    assert runner.cpu("dco", "tdc") == pytest.approx(runner.cpu("dco") + runner.cpu("tdc"))
    assert runner.count("dco") == 1 and runner.count("bias") == 0
    record = runner.records[0]
    assert (record["timepoints"], record["iterations"], record["load_s"]) == (480, 1600, 4.5)
    assert "rusage all" in (fake_ngspice / "one" / "first.sp").read_text()
    runner.write(fake_ngspice / "runs.csv")
    assert (fake_ngspice / "runs.csv").read_text().splitlines()[0].startswith("part,run,cpu_s")


def test_runner_keeps_to_its_limit(fake_ngspice, monkeypatch):
    runner = runs.Runner(2)
    running, most, lock = [0], [0], threading.Lock()
    real = runner.slots

    class Counting:
        def __enter__(self):
            real.acquire()
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])

        def __exit__(self, *exc):
            with lock:
                running[0] -= 1
            real.release()

    runner.slots = Counting()
    threads = [threading.Thread(target=runner, args=(deck("BURN"), fake_ngspice / "many", f"run{index}", "dco"))
               for index in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert runner.count("dco") == 5


@pytest.mark.parametrize("words, reason", [(("CRASH",), "exit code 3"), (("ABORT",), "aborted")])
def test_runner_fails_a_run_that_did_not_finish(fake_ngspice, words, reason):
    runner = runs.Runner(1)
    with pytest.raises(spice.SpiceError, match=reason):
        runner(deck(*words), fake_ngspice / "bad", "bad", "dco")
    assert runner.count("dco") == 1


def test_runner_fails_a_deck_without_its_end_marker(fake_ngspice):
    with pytest.raises(spice.SpiceError, match="end marker"):
        runs.Runner(1)("* test deck\n.end\n", fake_ngspice / "bad", "short", "dco")


@pytest.mark.parametrize("value", ["0", "4", "two", "-1"])
def test_job_count_outside_one_to_three_fails(monkeypatch, value):
    monkeypatch.setenv("BLOCKS_JOBS", value)
    with pytest.raises(ValueError):
        runs.jobs()


def test_job_count_defaults_to_three(monkeypatch):
    monkeypatch.delenv("BLOCKS_JOBS", raising=False)
    assert runs.jobs() == 3
    monkeypatch.setenv("BLOCKS_JOBS", "1")
    assert runs.jobs() == 1


# DCO FINE POLARITY

def ends(bands):
    table = {}
    for band, (low, high) in bands.items():
        table[(band, 0)], table[(band, dco.FINE_TOP)] = low, high
    return table


def test_band_range_is_low_to_high_in_either_polarity():
    assert dco.band_range(ends({5: (3.0, 3.06)}), 5) == (3.0, 3.06)
    assert dco.band_range(ends({5: (3.06, 3.0)}), 5) == (3.0, 3.06)


def test_fine_sign_of_a_forward_and_a_reversed_bank():
    forward = ends({5: (3.0, 3.06), 6: (3.01, 3.07)})
    reversed_bank = ends({5: (3.06, 3.0), 6: (3.07, 3.01)})
    assert dco.fine_sign(forward, [5, 6]) == 1
    assert dco.fine_sign(reversed_bank, [6, 5]) == -1


def test_fine_sign_refuses_mixed_flat_or_missing_bands():
    with pytest.raises(ValueError):
        dco.fine_sign(ends({5: (3.0, 3.06), 6: (3.07, 3.01)}), [5, 6])
    with pytest.raises(ValueError):
        dco.fine_sign(ends({5: (3.0, 3.0)}), [5])
    with pytest.raises(ValueError):
        dco.fine_sign(ends({5: (3.0, 3.06)}), [5, 6])
    with pytest.raises(ValueError):
        dco.fine_sign(ends({5: (3.0, 3.06)}), [])
    with pytest.raises(ValueError):
        dco.fine_sign(ends({5: (3.0, np.nan)}), [5])


def test_range_figures_of_a_reversed_bank_match_the_forward_one():
    forward = ends({5: (3.0, 3.06), 6: (3.03, 3.09)})
    reversed_bank = ends({5: (3.06, 3.0), 6: (3.09, 3.03)})
    for figure in (dco.overlap_pct, ):
        assert figure([dco.band_range(reversed_bank, band) for band in (5, 6)]) == pytest.approx(
            figure([dco.band_range(forward, band) for band in (5, 6)]))
    assert dco.fine_range_steps(forward, [5, 6]) == pytest.approx(2.0)
    assert dco.fine_range_steps(reversed_bank, [5, 6]) == pytest.approx(2.0)


# TDC CLEAR

def test_clear_follows_the_corner_and_the_wire_load():
    assert tdc.clear_after("tt") == 1100.0
    assert tdc.clear_after("ss") == 1300.0
    assert tdc.clear_after("ss", 3.0e-16) == pytest.approx(tdc.CLEAR_AFTER_PS)
    assert tdc.clear_after("ss", 2.25e-16) == pytest.approx(1500.0)
    assert tdc.clear_after("tt", 3.0e-16) == pytest.approx(1300.0)
    assert tdc.clear_after("ff", 3.0e-16) == 1100.0
    assert tdc.clear_after("tt", 1.0e-16) == 1100.0


@pytest.mark.parametrize("corner, cwire", [("nokit", None), ("tt", float("nan")), ("tt", -2e-16)])
def test_clear_refuses_an_unknown_corner_or_load(corner, cwire):
    with pytest.raises(ValueError):
        tdc.clear_after(corner, cwire)


def test_every_clear_leaves_room_for_ready():
    # ready rises this long after the later pin edge at each corner, with 0.33 ns beyond it
    ready_ps = {("tt", None): 656, ("ss", None): 956, ("ff", None): 461, ("ss", 3.0e-16): 1370}
    for (corner, cwire), ready in ready_ps.items():
        assert tdc.clear_after(corner, cwire) >= ready + 330


def test_ready_margin_is_the_least_over_swept_conversions():
    words = [{"part": "sweep", "ready_to_clear_ps": 700.0}, {"part": "wrap", "ready_to_clear_ps": 450.0},
             {"part": "paced", "ready_to_clear_ps": 100.0}, {"part": "start", "ready_to_clear_ps": 50.0}]
    assert tdc.ready_margin(words) == 450.0
    assert tdc.ready_margin(list(reversed(words))) == 450.0
    with pytest.raises(ValueError):
        tdc.ready_margin(words[2:])
    with pytest.raises(ValueError):
        tdc.ready_margin([dict(words[0], ready_to_clear_ps=np.nan)] + words[1:])
