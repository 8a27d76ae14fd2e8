import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402

ROOT = spice.ROOT


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "characterise"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cwire():
    value = os.environ.get("SIGNOFF_CWIRE")
    return float(value) if value else None


def report(values):
    """Print figures as sign-off reads them, one 'name = number' a line."""
    for name, value in values.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}", flush=True)


def blocks():
    import resource
    import time
    from concurrent.futures import Future, ThreadPoolExecutor

    from blocks import bias, calibration, dco, divider, outbuf, runs, tdc

    # The loop run is the longest bench of a sign-off run and this one is not, so its ngspice
    # runs yield the cores to the loop's.
    os.nice(10)
    corner, folder = spice.corner_name(), run_folder()
    runner = runs.Runner()
    started = time.monotonic()

    # BLOCK PARTS
    # Every part runs in its own thread and the runner holds the ngspice runs to its limit. The
    # TDC's single run is the longest, so it is asked for first.
    top = Future()

    def tuning():
        try:
            return dco.measure(folder / "dco", corner=corner, cwire=cwire(), runner=runner,
                               top_ready=lambda ghz: top.set_result(1.1 * ghz))
        finally:
            # the divider must count right up to 1.1 times the DCO's own top frequency
            if not top.done():
                top.set_exception(RuntimeError("the DCO part stopped before its top frequency"))

    with ThreadPoolExecutor(max_workers=8) as pool:
        parts = {
            "tdc": pool.submit(tdc.measure, folder / "tdc", corner=corner, cwire=cwire(), runner=runner),
            "dco": pool.submit(tuning),
            "divider": pool.submit(divider.measure, folder / "divider", corner=corner, cwire=cwire(),
                                   f_max_ghz=top, runner=runner, pool=pool),
            "bias": pool.submit(bias.measure, folder / "bias", corner=corner, cwire=cwire(), runner=runner),
            "outbuf": pool.submit(outbuf.measure, folder / "outbuf", corner=corner, cwire=cwire(),
                                  runner=runner, pool=pool),
        }
        try:
            found = {name: part.result() for name, part in parts.items()}
        finally:
            runner.write(folder / "runs.csv")
    for name in ("dco", "divider", "tdc", "bias", "outbuf"):
        report(found[name])
    spice_wall = time.monotonic() - started

    # COLD START AND LOOP AFTER NORMALISATION
    # The RTL starts around the plant fitted to this corner's figures, and the factor that its
    # calibration sets is applied to the loop gain of the measured DCO table and TDC LSB.
    import logic as logic_bench

    values, tdc_values = found["dco"], found["tdc"]
    plant = calibration.plant_figures(values, tdc_values)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    sign = calibration.fine_sign(values)
    report(calibration.measure(
        values, tdc_values,
        lambda figures, n: calibration.cold_start(logic_bench, figures, n, folder / f"cold_n{n}", sign),
        plant, *calibration.register_gains()))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    report({
        "blocks_spice_cpu_s": runner.cpu(*{record["part"] for record in runner.records}),
        "blocks_spice_runs": len(runner.records),
        "blocks_spice_wall_s": spice_wall,
        "blocks_cold_start_cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
        "blocks_python_cpu_s": sum(resource.getrusage(resource.RUSAGE_SELF)[:2]),
        "blocks_wall_s": time.monotonic() - started,
        "blocks_jobs": runner.limit,
    })


def loop(n=None):
    import loop as loop_run

    if n is None:
        n = int(os.environ.get("SIGNOFF_N", loop_run.N_DEFAULT))
    values = loop_run.run(run_folder(), corner=spice.corner_name(), cwire=cwire(), n=n)
    report(values)
    loop_run.start_check(values)


def logic(rtl=None):
    import logic as logic_bench

    # The loop runs keep the cores first, but the logic bench must end within its time-out while
    # the six block points share what is left, so it stands between the two.
    os.nice(5)
    logic_bench.run(run_folder() / "logic", rtl=rtl)


def gate():
    from blocks import gate as gate_bench

    gate_bench.main()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop", "logic", "gate"])
    parser.add_argument("--n", type=int, help="division ratio of the loop run, 12 to 16 (default SIGNOFF_N or 16)")
    parser.add_argument("--rtl", type=Path, help="folder of the RTL that the logic bench runs (default rtl/)")
    arguments = parser.parse_args()
    if arguments.n is not None and arguments.bench != "loop":
        parser.error("--n applies to the loop bench only")
    if arguments.rtl is not None and arguments.bench != "logic":
        parser.error("--rtl applies to the logic bench only")
    try:
        if arguments.bench == "loop":
            loop(arguments.n)
        elif arguments.bench == "logic":
            logic(arguments.rtl)
        elif arguments.bench == "gate":
            gate()
        else:
            blocks()
    except spice.SpiceError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"logic bench stopped: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
