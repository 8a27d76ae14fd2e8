import json
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PLANTS = ROOT / "tests" / "cases" / "plants.toml"
CASE_LIST = ROOT / "tests" / "cases" / "logic_cases.toml"

# The runner hands this path to the simulator's Python, which imports the cases from here. The
# plant is imported on its own, since the model package would load scipy into every simulation.
sys.path[:0] = [str(HERE), str(ROOT / "model")]
from plant import FIGURE_KEYS, from_figures  # noqa: E402


class BenchError(RuntimeError):
    """The simulator or a case stopped before its checks were made."""


def plant_table(path=PLANTS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for name, figures in table.items():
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
        self.runner = get_runner("icarus")
        self.built = set()

    def build(self, n):
        build_dir = self.folder / f"build_n{n}"
        if n not in self.built:
            log = self.folder / f"build_n{n}.log"
            try:
                self.runner.build(sources=self.sources, hdl_toplevel="adpll_logic", build_dir=build_dir,
                                  parameters={"RESET_N": n}, timescale=("1ps", "1ps"), always=True,
                                  log_file=log)
            except Exception as error:
                raise BenchError(f"Icarus build for N = {n} failed ({error}), see {log}") from error
            self.built.add(n)
        return build_dir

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
        try:
            self.runner.test(test_module="cases", hdl_toplevel="adpll_logic", build_dir=build_dir,
                             test_dir=case_dir, extra_env=environment, seed=1, timescale=("1ps", "1ps"),
                             results_xml=str(case_dir / "results.xml"), log_file=case_dir / "sim.log")
        except Exception as error:
            raise BenchError(f"case {case['name']}: simulator failed ({error})") from error
        if not result.exists():
            raise BenchError(f"case {case['name']}: no result, see {case_dir / 'sim.log'}")
        outcome = json.loads(result.read_text())
        if not outcome["completed"]:
            raise BenchError(f"case {case['name']}: stopped before its checks, see {case_dir / 'sim.log'}")
        return outcome


def cold_start(plant_figures, n, folder=None, rtl=None):
    """One cold start of adpll_logic around a plant fitted to a corner's figures."""
    unknown = set(plant_figures) - FIGURE_KEYS - {"ref_delay_lsb"}
    if unknown or not FIGURE_KEYS <= set(plant_figures):
        raise ValueError(f"plant figures need exactly {sorted(FIGURE_KEYS)}")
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

def run(folder, rtl=None, cases=None, out=print):
    """Run every case, print the figures, and return the failed checks by name."""
    plants = plant_table()
    cases = cases if cases is not None else case_list(plants=plants)
    simulator = Simulator(folder, rtl)
    failed, reset_unknowns = [], None
    for case in cases:
        outcome = simulator.run(case, plants[case["plant"]])
        figures = outcome["figures"]
        failed += [check for check in outcome["checks"] if not check["passed"]]
        if case["kind"] == "reset":
            reset_unknowns = figures["reset_unknowns"]
            for name, value in figures.items():
                if name != "reset_unknowns":
                    out(f"{name} = {value}")
        if "cold_start_us" in figures:
            for key in ("cold_start_us", "factor", "product"):
                if key in figures:
                    out(f"{case['name']}_{key} = {figures[key]:.6g}")
        passed = sum(check["passed"] for check in outcome["checks"])
        out(f"# {case['name']}: {passed} of {len(outcome['checks'])} checks passed")
    if reset_unknowns is None:
        raise BenchError("no reset case in the list")
    for check in failed:
        out(f"# failed {check['name']}: {check['detail']}")
    out(f"reset_unknowns = {reset_unknowns}")
    out(f"failures = {len(failed)}")
    return failed
