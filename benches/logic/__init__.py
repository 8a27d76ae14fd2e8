import json
import math
import os
import resource
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PLANTS = ROOT / "tests" / "cases" / "plants.toml"
CASE_LIST = ROOT / "tests" / "cases" / "logic_cases.toml"
MISS_LIST = ROOT / "tests" / "cases" / "logic_misses.toml"
JOBS = 4  # simulations at once, unless LOGIC_JOBS says otherwise
MOST_JOBS = 8

# The runner hands this path to the simulator's Python, which imports the cases from here. The
# plant is imported on its own, since the model package would load scipy into every simulation.
sys.path[:0] = [str(HERE), str(ROOT / "model")]
from plant import FIGURE_KEYS, TIMING_KEYS, from_figures  # noqa: E402


class BenchError(RuntimeError):
    """The simulator or a case stopped before its checks were made."""


def plant_table(path=PLANTS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for name, figures in table.items():
        # every plant of the bench carries its corner's dead zone
        if not TIMING_KEYS <= set(figures):
            raise ValueError(f"plant {name} has no TDC timing ({', '.join(sorted(TIMING_KEYS))})")
        from_figures(figures)
    return table


def case_list(path=CASE_LIST, plants=None):
    plants = plants if plants is not None else plant_table()
    with open(path, "rb") as handle:
        cases = tomllib.load(handle)["case"]
    names = set()
    for case in cases:
        if case["name"] in names:
            raise ValueError(f"case {case['name']} is listed twice")
        names.add(case["name"])
        if case["plant"] not in plants:
            raise ValueError(f"case {case['name']}: no plant {case['plant']!r}")
    return cases


def miss_list(path=MISS_LIST):
    """Listed misses: the name of each check that fails and stays in the bench, with its reason."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if set(table) - {"miss"}:
        raise ValueError(f"{path}: unknown tables {sorted(set(table) - {'miss'})}")
    misses = {}
    for entry in table.get("miss", []):
        if set(entry) != {"check", "reason"}:
            raise ValueError(f"{path}: a miss needs exactly check and reason, not {sorted(entry)}")
        check, reason = entry["check"], entry["reason"]
        if not (isinstance(check, str) and check.strip() and isinstance(reason, str) and reason.strip()):
            raise ValueError(f"{path}: a miss needs a check name and a written reason, not {entry}")
        if check in misses:
            raise ValueError(f"{path}: {check} is listed twice")
        misses[check] = reason
    return misses


# SIMULATION

class Simulator:
    """Icarus builds of adpll_logic, one for each reset divide value, made on first use."""

    def __init__(self, folder, rtl=None):
        from cocotb_tools.runner import get_runner

        # the simulator runs each case from its own folder, so a relative path would move
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.sources = sorted((Path(rtl) if rtl else ROOT / "rtl").glob("*.sv"))
        if not self.sources:
            raise BenchError("no RTL sources")
        self.get_runner = get_runner
        self.built = {}
        self.lock = threading.Lock()

    def build(self, n):
        # Cases on other workers wait here for their build. A failed build is kept, so every case
        # of that N fails on it without building again.
        with self.lock:
            if n not in self.built:
                build_dir, log = self.folder / f"build_n{n}", self.folder / f"build_n{n}.log"
                try:
                    self.get_runner("icarus").build(
                        sources=self.sources, hdl_toplevel="adpll_logic", build_dir=build_dir,
                        parameters={"RESET_N": n}, timescale=("1ps", "1ps"), always=True, log_file=log)
                    self.built[n] = build_dir
                except (Exception, SystemExit) as error:
                    self.built[n] = BenchError(f"Icarus build for N = {n} failed ({error}), see {log}")
            built = self.built[n]
        if isinstance(built, BenchError):
            raise built
        return built

    def run(self, case, plant_figures):
        build_dir = self.build(case["n"])
        case_dir = self.folder / case["name"]
        case_dir.mkdir(parents=True, exist_ok=True)
        result = case_dir / "result.json"
        result.unlink(missing_ok=True)
        environment = {
            "LOGIC_CASE": json.dumps(dict(case, plant=plant_figures)),
            "LOGIC_RESULT": str(result),
        }
        # The runner keeps each run's settings on itself, so every run takes a runner of its own.
        # It ends a failed simulation with SystemExit, which is caught with the rest.
        try:
            self.get_runner("icarus").test(
                test_module="cases", hdl_toplevel="adpll_logic", hdl_toplevel_lang="verilog",
                build_dir=build_dir, test_dir=case_dir, extra_env=environment, seed=1, timescale=("1ps", "1ps"),
                results_xml=str(case_dir / "results.xml"), log_file=case_dir / "sim.log")
        except (Exception, SystemExit) as error:
            raise BenchError(f"case {case['name']}: simulator failed ({error})") from error
        if not result.exists():
            raise BenchError(f"case {case['name']}: no result, see {case_dir / 'sim.log'}")
        outcome = json.loads(result.read_text())
        if not outcome["completed"]:
            raise BenchError(f"case {case['name']}: stopped before its checks, see {case_dir / 'sim.log'}")
        return outcome


def cold_start(plant_figures, n, folder=None, rtl=None):
    """One cold start of adpll_logic around a plant fitted to a corner's figures."""
    unknown = set(plant_figures) - FIGURE_KEYS - TIMING_KEYS - {"ref_delay_lsb"}
    if unknown or not FIGURE_KEYS <= set(plant_figures):
        raise ValueError(f"plant figures need exactly {sorted(FIGURE_KEYS)}, and may add {sorted(TIMING_KEYS)}")
    from_figures(plant_figures)
    folder = Path(folder or ROOT / "build" / "dev" / "logic_cold")
    case = {"name": f"cold_n{n}", "kind": "cold", "plant": "fitted", "n": n}
    outcome = Simulator(folder, rtl).run(case, plant_figures)
    figures = outcome["figures"]
    failed = [check["name"] for check in outcome["checks"] if not check["passed"]]
    return {
        "cold_start_us": figures.get("cold_start_us", math.nan),
        "factor": figures.get("factor", math.nan),
        "product": figures.get("product", math.nan),
        "plant_product": figures.get("plant_product", math.nan),
        "band": figures.get("band"),
        "fine": figures.get("fine"),
        "failed": failed,
    }


# BENCH

def jobs():
    """Simulations run at once, from LOGIC_JOBS, 1 to 8."""
    value = os.environ.get("LOGIC_JOBS", str(JOBS))
    if not value.isdigit() or not 1 <= int(value) <= MOST_JOBS:
        raise ValueError(f"LOGIC_JOBS must be a whole number from 1 to {MOST_JOBS}, not {value!r}")
    return int(value)


def outcomes(cases, simulate, workers):
    """Yield each case with its outcome, or the exception that stopped it, in the order of the cases.

    Each outcome is taken as soon as it and every earlier one are done, so nothing depends on
    the order in which the workers finish.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, case) for case in cases]
        try:
            for case, future in zip(cases, futures):
                try:
                    outcome = future.result()
                except (Exception, SystemExit) as error:
                    outcome = error
                yield case, outcome
        finally:
            # a caller that stops early must not wait for the cases not yet started
            for future in futures:
                future.cancel()


def run(folder, rtl=None, cases=None, misses=None, out=print, workers=None):
    """Run every case, print the figures, and return the failed checks that are not listed misses.

    A case that cannot run is counted as a failed check named after it, and once every figure
    is printed the bench raises BenchError for it.
    """
    plants = plant_table()
    cases = cases if cases is not None else case_list(plants=plants)
    misses = misses if misses is not None else miss_list()
    workers = workers or jobs()
    if not any(case["kind"] == "reset" for case in cases):
        raise BenchError("no reset case in the list")
    simulator = Simulator(folder, rtl)
    failed, listed, made, reset_unknowns, errors, stopped = [], [], set(), None, [], []
    started, cpu_before = time.monotonic(), cpu_seconds()
    for case, outcome in outcomes(cases, lambda case: simulator.run(case, plants[case["plant"]]), workers):
        if isinstance(outcome, BaseException):
            stopped.append(case["name"])
            failed.append({"name": f"{case['name']}.ran", "passed": False,
                           "detail": f"{type(outcome).__name__}: {outcome}"})
            out(f"# {case['name']}: did not run")
            continue
        figures = outcome["figures"]
        for check in outcome["checks"]:
            made.add(check["name"])
            if check["name"] in misses:
                listed.append(check)
            elif not check["passed"]:
                failed.append(check)
        if case["kind"] == "reset":
            reset_unknowns = figures["reset_unknowns"]
            for name, value in figures.items():
                if name != "reset_unknowns":
                    out(f"{name} = {value}")
        if "cold_start_us" in figures:
            for key in ("cold_start_us", "factor", "product"):
                if key in figures:
                    out(f"{case['name']}_{key} = {figures[key]:.6g}")
        if "recovery_freq_error_pct" in figures:
            errors.append(figures["recovery_freq_error_pct"])
        passed = sum(check["passed"] for check in outcome["checks"])
        notes = [f"{key} {figures[key]:.4g}" for key in ("lor_periods", "second_lor_periods", "relock_us",
                                                         "recovery_freq_error_pct", "search_us")
                 if isinstance(figures.get(key), (int, float))]
        out(f"# {case['name']}: {passed} of {len(outcome['checks'])} checks passed"
            + (f" ({', '.join(notes)})" if notes else ""))

    # LISTED MISSES
    # A listed name that no case made fails the bench, so the list cannot outlive its checks.
    for check in listed:
        state = "passes" if check["passed"] else "misses"
        out(f"# listed {check['name']} {state}: {check['detail']} ({misses[check['name']]})")
    stale = [{"name": name, "passed": False, "detail": "listed as a miss, but no case made this check"}
             for name in misses if name not in made]
    failed += stale
    for check in failed:
        out(f"# failed {check['name']}: {check['detail']}")
    if reset_unknowns is not None:
        out(f"reset_unknowns = {reset_unknowns}")
    if errors:
        worst = max(errors, key=lambda value: -1.0 if math.isnan(value) else value)
        out(f"recovery_freq_error_pct = {worst:.4g}")
    out(f"listed_misses = {sum(not check['passed'] for check in listed)}")
    out(f"failures = {len(failed)}")
    out(f"# {len(cases)} simulations on {workers} workers, {cpu_seconds() - cpu_before:.0f} s of CPU, "
        f"{(time.monotonic() - started) / 60:.1f} minutes")
    if stopped:
        raise BenchError(f"{len(stopped)} cases did not run: {', '.join(stopped)}")
    return failed


def cpu_seconds():
    """CPU of this process and of the simulators it has waited for (s)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
