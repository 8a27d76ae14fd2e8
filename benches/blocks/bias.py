import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

DECK = ROOT / "benches" / "decks" / "bias.sp"
T_ENABLE = 20e-9
T_STOP = 220e-9         # settled to a part in 1e9 by 100 ns after the enable
FINAL_WINDOW = 50e-9
SETTLE_BAND = 0.01  # of the final current


def settling_time(time, current, t_start, band=SETTLE_BAND, window=FINAL_WINDOW):
    """Time after t_start from which current stays within band of its final mean."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise spice.SpiceError(f"settling: {time.shape} time points against {current.shape} currents")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise spice.SpiceError("settling: NaN or infinity in the waveform")
    if np.any(np.diff(time) <= 0):
        raise spice.SpiceError("settling: time is not strictly increasing")
    if not (band > 0 and window > 0 and time.size and time[0] <= t_start):
        raise spice.SpiceError("settling: band and window must be positive and t_start inside the run")
    if time.size < 10 or time[-1] - t_start < 2 * window:
        raise spice.SpiceError("settling: the run is too short to judge")
    final = current[time >= time[-1] - window].mean()
    if not np.isfinite(final) or final <= 0:
        raise spice.SpiceError(f"settling: no output current (final {final:g} A)")
    after = time >= t_start
    outside = after & (np.abs(current - final) > band * final)
    if not outside.any():
        return 0.0, final
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= time.size:
        raise spice.SpiceError("settling: the current is still outside the band at the end of the run")
    return time[last + 1] - t_start, final


def bias_run(folder, header, netlist, vdd, run=spice.run):
    """Enable edge into the bias with the DCO diode as its load."""
    folder = Path(folder)
    table = "bias_current.txt"
    deck = DECK.read_text()
    for key, value in {
        "@HEADER@": header, "@NETLIST@": netlist, "@ROOT@": ROOT, "@TABLE@": table,
        "@T_ENABLE@": f"{T_ENABLE:g}", "@T_OFF_FROM@": f"{T_ENABLE / 2:g}",
        "@T_FINAL_FROM@": f"{T_STOP - FINAL_WINDOW:g}", "@T_STOP@": f"{T_STOP:g}",
    }.items():
        deck = deck.replace(key, str(value))

    text = run(deck, folder, "bias")
    values = spice.figures(text)
    for name in ("off_current", "supply_current"):
        if name not in values:
            raise spice.SpiceError(f"bias deck gave no {name}")

    time, (current, _) = spice.read_table(folder / table, 2)
    settle, final = settling_time(time, current, T_ENABLE)
    return {
        "bias_ua": final * 1e6,
        "bias_settle_ns": settle * 1e9,
        "bias_power_mw": -values["supply_current"] * vdd * 1e3,
        "bias_off_na": abs(values["off_current"]) * 1e9,
    }


def supply(corner):
    return spice.vdd() if "SIGNOFF_VDD" in os.environ else spice.CORNERS[corner]["vdd"]


def measure(folder, corner="tt", cwire=None, runner=None):
    header, netlist = spice.environment(folder, corner, cwire)
    if runner:
        figures = bias_run(folder, header, netlist, supply(corner),
                           lambda deck, where, name: runner(deck, where, name, "bias"))
        figures["bias_cpu_s"] = runner.cpu("bias")
        return figures
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = bias_run(folder, header, netlist, supply(corner))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bias_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "run_bias"
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    cwire = float(sys.argv[3]) if len(sys.argv) > 3 else None
    for name, value in measure(folder, corner, cwire).items():
        print(f"{name} = {value:.4g}")
