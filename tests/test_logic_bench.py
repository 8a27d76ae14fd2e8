import json
import math
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

TT = {"f_band0_ghz": 2.192, "f_band255_ghz": 6.226, "fine_lsb_mhz": 0.607, "tdc_lsb_ps": 11.45}


def outcome(*checks, completed=True, **figures):
    return {"checks": [{"name": name, "passed": passed, "detail": ""} for name, passed in checks],
            "figures": figures, "unknown_codes": 0, "completed": completed}


# CASE LIST

def test_case_list_names_known_plants_and_kinds():
    import cases

    listed = logic.case_list()
    assert {case["kind"] for case in listed} <= set(cases.CASES)
    assert set(cases.CASES) == {case["kind"] for case in listed}
    assert {case["n"] for case in listed if case["kind"] == "cold"} == {12, 13, 14, 15, 16}
    phases = sorted(case["return_phase"] for case in listed
                    if case["kind"] == "hold_return" and "offset" not in case)
    assert phases == [k / 8 for k in range(8)]
    # one reference loss follows a phase kick, so a hold of the current code is told from the right one
    assert any(case["kind"] == "ref_lost" and case.get("kick_lsb", 0) >= 3 for case in listed)


def test_returns_after_a_frequency_step_cover_both_signs_and_four_phases():
    listed = logic.case_list()
    swept = [case for case in listed if case["kind"] == "hold_return" and "return_after_fb_ns" in case
             and case.get("return_edge", 1) == 1]
    for n in (12, 16):
        for offset in (0.001, 0.003, 0.006, -0.001, -0.003, -0.006):
            delays = sorted(case["return_after_fb_ns"] for case in swept
                            if case["n"] == n and case["offset"] == pytest.approx(offset))
            assert len(delays) == 4, (n, offset)
    # the 64th returning edge at 1.35 and 1.40 ns after fb, at tt and at ss with doubled wire loads
    late = {(case["plant"], case["n"], case["offset"], case["return_after_fb_ns"]) for case in listed
            if case.get("return_edge") == 64 and case["kind"] == "hold_return"
            and case["return_after_fb_ns"] in (1.35, 1.4)}
    assert len(late) == 16 and {plant for plant, *_ in late} == {"tt", "ss_wire2x"}


def test_second_losses_with_a_slow_dco_are_cases():
    listed = logic.case_list()
    slow = {(case["n"], case["offset"]) for case in listed
            if case["kind"] == "reacquire_loss" and case.get("offset", 0) < 0}
    for n in (12, 16):
        assert (n, -0.013) in slow and (n, -0.019) in slow
    # a case past the re-acquisition's reach drops only its third return
    for case in listed:
        if case["kind"] == "reacquire_loss" and not case.get("relock", True):
            assert case["offset"] <= -0.013, case["name"]


def test_frequency_offset_of_the_dco():
    import cases

    t_ref = 4e-9
    assert cases.frequency_offset(t_ref, 16, t_ref / 16 / 0.987) == pytest.approx(-0.013)
    assert cases.frequency_offset(t_ref, 12, t_ref / 12 / 1.026) == pytest.approx(0.026)
    assert cases.frequency_offset(t_ref, 16, t_ref / 16) == pytest.approx(0.0)
    for garbled in ((t_ref, 16, 0.0), (t_ref, 0, 2.5e-10), (math.nan, 16, 2.5e-10), (t_ref, 16, None)):
        with pytest.raises((ValueError, TypeError)):
            cases.frequency_offset(*garbled)


def test_the_reviews_failing_returns_are_cases():
    listed = logic.case_list()
    returns = {(case["plant"], case["n"], case["offset"], case["return_after_fb_ns"]) for case in listed
               if case["kind"] == "hold_return" and case.get("return_edge") == 64}
    # a crossing with the filter running, and walks that need nearly a whole turn of added cycles
    assert {("ss_wire2x", 12, 0.008, 2.4), ("ss_wire2x", 12, 0.008, 2.5), ("ss_wire2x", 16, 0.008, 0.2)} <= returns
    assert {delay for plant, n, offset, delay in returns if (plant, n, offset) == ("tt", 16, 0.003)} >= \
        {1.35, 1.4, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5}
    assert any(n == 16 and offset == 0.01 for _, n, offset, _ in returns)
    # a single word 16 LSB high in LOCKED
    assert any(case["kind"] == "slip" and case["slip_lsb"] == 16 for case in listed)


def test_band_search_phases_are_finer_than_the_dead_zone():
    plants = logic.plant_table()
    listed = logic.case_list()
    for plant in ("ss_wire2x", "ff"):
        start, stop = logic.from_figures(plants[plant]).dead_zone()
        for n in (12, 16):
            phases = sorted(case["ref_phase"] for case in listed
                            if case["kind"] == "search" and case["plant"] == plant and case["n"] == n)
            assert len(phases) >= 16
            steps = [b - a for a, b in zip(phases, phases[1:] + [phases[0] + 1])]
            assert max(steps) * 4e-9 < stop - start


def test_every_bench_plant_carries_its_dead_zone(tmp_path):
    table = tmp_path / "plants.toml"
    table.write_text("[tt]\n" + "".join(f"{key} = {value}\n" for key, value in TT.items()))
    with pytest.raises(ValueError):
        logic.plant_table(table)


def test_garbled_case_lists_fail(tmp_path):
    twice = tmp_path / "twice.toml"
    twice.write_text('[[case]]\nname = "a"\nkind = "cold"\nplant = "tt"\nn = 12\n' * 2)
    with pytest.raises(ValueError):
        logic.case_list(twice)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text('[[case]]\nname = "a"\nkind = "cold"\nplant = "nokit"\nn = 12\n')
    with pytest.raises(ValueError):
        logic.case_list(unknown)


@pytest.mark.parametrize("figures", [
    {key: value for key, value in TT.items() if key != "tdc_lsb_ps"},
    dict(TT, band_step_mhz=10.0),
    dict(TT, f_band0_ghz=7.0),
    dict(TT, fine_lsb_mhz=-0.6),
    dict(TT, tdc_ready_delay_ps=399),
])
def test_cold_start_refuses_garbled_figures(figures, tmp_path):
    with pytest.raises(ValueError):
        logic.cold_start(figures, 16, folder=tmp_path)


# RUNNER

def test_missing_rtl_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.Simulator(tmp_path / "run", rtl=tmp_path)


def test_broken_rtl_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "adpll_logic.sv").write_text("module adpll_logic (input logic clk_dig;\nendmodule\n")
    simulator = logic.Simulator(tmp_path / "run", rtl=rtl)
    with pytest.raises(logic.BenchError):
        simulator.build(16)


def fake_run(outcomes):
    def run(self, case, plant_figures):
        return outcomes[case["name"]]
    return run


CASES = [{"name": "reset", "kind": "reset", "plant": "tt", "n": 16},
         {"name": "cold", "kind": "cold", "plant": "tt", "n": 12}]


def test_failures_are_counted_and_named(monkeypatch, tmp_path):
    outcomes = {"reset": outcome(reset_unknowns=3),
                "cold": outcome(("cold.lock_in_10us", False), ("cold.band", True), ("cold.phase", False),
                                cold_start_us=11.5, factor=1.1, product=0.05)}
    monkeypatch.setattr(logic.Simulator, "run", fake_run(outcomes))
    lines = []
    failed = logic.run(tmp_path, rtl=ROOT / "rtl", cases=CASES, misses={}, out=lines.append)
    assert [check["name"] for check in failed] == ["cold.lock_in_10us", "cold.phase"]
    assert "failures = 2" in lines and "reset_unknowns = 3" in lines and "listed_misses = 0" in lines
    assert "cold_cold_start_us = 11.5" in lines
    assert any(line.startswith("# failed cold.phase") for line in lines)


LISTED = {"cold.phase": "the plant's phase is too coarse", "cold.band": "the band search ends high"}


def test_listed_misses_are_printed_and_not_counted(monkeypatch, tmp_path):
    outcomes = {"reset": outcome(reset_unknowns=0),
                "cold": outcome(("cold.lock_in_10us", False), ("cold.band", True), ("cold.phase", False))}
    monkeypatch.setattr(logic.Simulator, "run", fake_run(outcomes))
    lines = []
    failed = logic.run(tmp_path, rtl=ROOT / "rtl", cases=CASES, misses=LISTED, out=lines.append)
    assert [check["name"] for check in failed] == ["cold.lock_in_10us"]
    assert "failures = 1" in lines and "listed_misses = 1" in lines
    assert any(line.startswith("# listed cold.phase misses") and "too coarse" in line for line in lines)
    assert any(line.startswith("# listed cold.band passes") for line in lines)


def test_a_listed_name_that_no_case_makes_fails(monkeypatch, tmp_path):
    outcomes = {"reset": outcome(reset_unknowns=0), "cold": outcome(("cold.band", True))}
    monkeypatch.setattr(logic.Simulator, "run", fake_run(outcomes))
    lines = []
    failed = logic.run(tmp_path, rtl=ROOT / "rtl", cases=CASES, misses=LISTED, out=lines.append)
    assert [check["name"] for check in failed] == ["cold.phase"]
    assert "failures = 1" in lines and "listed_misses = 0" in lines


@pytest.mark.parametrize("text", [
    '[[miss]]\ncheck = "a.b"\n',
    '[[miss]]\ncheck = "a.b"\nreason = ""\n',
    '[[miss]]\ncheck = "a.b"\nreason = "x"\n[[miss]]\ncheck = "a.b"\nreason = "y"\n',
    '[[miss]]\ncheck = "a.b"\nreason = "x"\nseverity = 2\n',
    '[[mis]]\ncheck = "a.b"\nreason = "x"\n',
    '[[miss]]\ncheck = 3\nreason = "x"\n',
])
def test_garbled_miss_lists_fail(text, tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.miss_list(path)


def test_miss_list_of_the_bench_loads():
    misses = logic.miss_list()
    assert all(name.count(".") >= 1 for name in misses)


def test_recovery_frequency_error_is_the_largest_of_the_cases(monkeypatch, tmp_path):
    cases = CASES + [{"name": "back", "kind": "hold_return", "plant": "tt", "n": 16}]
    for first, second in ((0.8, 1.7), (1.7, 0.8)):
        outcomes = {"reset": outcome(reset_unknowns=0), "cold": outcome(recovery_freq_error_pct=first),
                    "back": outcome(recovery_freq_error_pct=second)}
        monkeypatch.setattr(logic.Simulator, "run", fake_run(outcomes))
        lines = []
        logic.run(tmp_path, rtl=ROOT / "rtl", cases=cases, misses={}, out=lines.append)
        assert "recovery_freq_error_pct = 1.7" in lines


def test_recovery_frequency_error_ignores_an_unmeasured_case(monkeypatch, tmp_path):
    outcomes = {"reset": outcome(reset_unknowns=0), "cold": outcome(recovery_freq_error_pct=math.nan)}
    monkeypatch.setattr(logic.Simulator, "run", fake_run(outcomes))
    lines = []
    logic.run(tmp_path, rtl=ROOT / "rtl", cases=CASES, misses={}, out=lines.append)
    assert "recovery_freq_error_pct = nan" in lines


def test_a_case_that_stops_fails_the_bench(monkeypatch, tmp_path):
    outcomes = {"reset": outcome(reset_unknowns=0), "cold": outcome(completed=False)}

    def run(self, case, plant_figures):
        if not outcomes[case["name"]]["completed"]:
            raise logic.BenchError("stopped")
        return outcomes[case["name"]]

    monkeypatch.setattr(logic.Simulator, "run", run)
    lines = []
    with pytest.raises(logic.BenchError):
        logic.run(tmp_path, rtl=ROOT / "rtl", cases=CASES, misses={}, out=lines.append)
    assert "failures = 1" in lines and "reset_unknowns = 0" in lines
    assert any(line.startswith("# failed cold.ran: BenchError: stopped") for line in lines)


def test_outcomes_come_in_case_order_whatever_the_finish_order():
    # every case waits for the one after it, so the workers finish in reverse order
    names = [f"case{index}" for index in range(6)]
    done = {name: threading.Event() for name in names}
    finished = []

    def simulate(case):
        index = names.index(case["name"])
        if index + 1 < len(names):
            assert done[names[index + 1]].wait(timeout=10)
        finished.append(case["name"])
        done[case["name"]].set()
        return {"name": case["name"]}

    given = list(logic.outcomes([{"name": name} for name in names], simulate, len(names)))
    assert finished == names[::-1]
    assert [case["name"] for case, _ in given] == names
    assert [outcome["name"] for _, outcome in given] == names


@pytest.mark.parametrize("error", [RuntimeError("worker lost"), SystemExit(3)])
def test_a_worker_exception_is_a_failure(error, monkeypatch, tmp_path):
    cases = CASES + [{"name": "late", "kind": "cold", "plant": "tt", "n": 16}]
    outcomes = {"reset": outcome(reset_unknowns=0), "late": outcome(("late.band", True))}

    def run(self, case, plant_figures):
        if case["name"] == "cold":
            raise error
        return outcomes[case["name"]]

    monkeypatch.setattr(logic.Simulator, "run", run)
    lines = []
    with pytest.raises(logic.BenchError, match="cold"):
        logic.run(tmp_path, rtl=ROOT / "rtl", cases=cases, misses={}, out=lines.append, workers=3)
    assert [line for line in lines if line.startswith("# ") and ": " in line][:3] == [
        "# reset: 0 of 0 checks passed", "# cold: did not run", "# late: 1 of 1 checks passed"]
    assert "failures = 1" in lines
    assert any(line.startswith(f"# failed cold.ran: {type(error).__name__}") for line in lines)


@pytest.mark.parametrize("value", ["0", "9", "two", ""])
def test_garbled_worker_counts_fail(value, monkeypatch):
    monkeypatch.setenv("LOGIC_JOBS", value)
    with pytest.raises(ValueError):
        logic.jobs()


def test_worker_count_defaults_and_reads_its_variable(monkeypatch):
    monkeypatch.delenv("LOGIC_JOBS", raising=False)
    assert logic.jobs() == logic.JOBS == 4
    monkeypatch.setenv("LOGIC_JOBS", "2")
    assert logic.jobs() == 2


def test_no_reset_case_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.Simulator, "run", fake_run({"cold": outcome(cold_start_us=5.0)}))
    with pytest.raises(logic.BenchError):
        logic.run(tmp_path, rtl=ROOT / "rtl", cases=CASES[1:], misses={}, out=lambda line: None)


# THE PROJECT RTL

def run_case(tmp_path, name):
    case = next(case for case in logic.case_list() if case["name"] == name)
    return logic.Simulator(tmp_path).run(case, logic.plant_table()[case["plant"]])


def test_reset_leaves_no_unknown_output(tmp_path):
    result = run_case(tmp_path, "reset")
    assert result["figures"]["reset_unknowns"] == 0
    assert json.loads((tmp_path / "reset" / "result.json").read_text())["completed"]


def test_dead_dco_is_caught_by_the_watchdog(tmp_path):
    result = run_case(tmp_path, "dco_dead")
    assert [check["name"] for check in result["checks"] if not check["passed"]] == []


def test_cold_start_locks_at_tt(tmp_path):
    result = logic.cold_start(TT, 14, folder=tmp_path)
    assert result["failed"] == []
    assert 0 < result["cold_start_us"] <= 10.0
    assert result["product"] == pytest.approx(result["plant_product"], rel=0.15)
    assert result["band"] in (147, 148)
