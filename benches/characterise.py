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
    from blocks import bias, calibration, dco, divider, outbuf, tdc

    corner, folder = spice.corner_name(), run_folder()
    values = dco.measure(folder / "dco", corner=corner, cwire=cwire())
    report(values)

    # the divider must count right up to 1.1 times the DCO's own top frequency
    top = 1.1 * values["dco_high_ghz"]
    report(divider.measure(folder / "divider", corner=corner, cwire=cwire(), f_max_ghz=top))
    tdc_values = tdc.measure(folder / "tdc", corner=corner, cwire=cwire())
    report(tdc_values)
    for module, name in ((bias, "bias"), (outbuf, "outbuf")):
        report(module.measure(folder / name, corner=corner, cwire=cwire()))

    # COLD START AND LOOP AFTER NORMALISATION
    # The RTL starts around the plant fitted to this corner's figures, and the factor that its
    # calibration sets is applied to the loop gain of the measured DCO table and TDC LSB.
    import logic as logic_bench

    plant = calibration.plant_figures(values, tdc_values)
    report(calibration.measure(values, tdc_values,
                               lambda figures, n: logic_bench.cold_start(figures, n, folder / f"cold_n{n}"),
                               plant, *calibration.register_gains()))


def loop(n=None):
    import loop as loop_run

    if n is None:
        n = int(os.environ.get("SIGNOFF_N", loop_run.N_DEFAULT))
    values = loop_run.run(run_folder(), corner=spice.corner_name(), cwire=cwire(), n=n)
    report(values)
    loop_run.start_check(values)


def logic():
    import logic as logic_bench

    logic_bench.run(run_folder() / "logic")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop", "logic"])
    parser.add_argument("--n", type=int, help="division ratio of the loop run, 12 to 16 (default SIGNOFF_N or 16)")
    arguments = parser.parse_args()
    if arguments.n is not None and arguments.bench != "loop":
        parser.error("--n applies to the loop bench only")
    try:
        if arguments.bench == "loop":
            loop(arguments.n)
        else:
            {"blocks": blocks, "logic": logic}[arguments.bench]()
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
