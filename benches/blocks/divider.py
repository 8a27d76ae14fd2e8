import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
# Imported under another name because measure() below is the bench's entry point
import measure as waveform  # noqa: E402
import spice  # noqa: E402

DECK = ROOT / "benches" / "decks" / "divider.sp"
DIVIDER = ROOT / "spice" / "divider.sp"

REFERENCE_GHZ = 0.25
MODULI = (12, 13, 14, 15, 16)
SETTINGS = {12: (0, 0, 0), 13: (0, 0, 1), 14: (1, 0, 0), 15: (1, 0, 1), 16: (0, 1, 0)}  # p_sel0, p_sel1, s

# 1.1 times the DCO's top frequency, and 0.9 times its bottom
TARGET_GHZ = {"tt": 6.3, "ss": 4.5, "ff": 9.0}
LOWEST_GHZ = {"tt": 1.7, "ss": 1.2, "ff": 2.4}
SWEEP_STEPS = (1.0,)     # multiples of the target; the limit sweeps of the divider's note found the margin above it

SETTLE_PERIODS = 1
LOCK_PERIODS = 2
SWEEP_PERIODS = 2
EDGE_S = 20e-12
STEP = "2p"
RAMP = "100p"
FINE_STEP = "1p"


# STIMULUS

def schedule(points, settle, periods):
    """Segments (f_ghz, n, start, stop) for a list of (f_ghz, n), each a whole number of clk cycles."""
    segments, start = [], 0.0
    for f_ghz, n in points:
        cycles = n * (settle + periods)
        stop = start + cycles / (f_ghz * 1e9)
        segments.append({"f_ghz": f_ghz, "n": n, "start": start, "stop": stop, "settle": settle})
        start = stop
    return segments


def clock_pwl(segments):
    points = [(0.0, 0.0)]
    for segment in segments:
        period = 1 / (segment["f_ghz"] * 1e9)
        edge = period / 4
        cycles = round((segment["stop"] - segment["start"]) / period)
        for index in range(cycles):
            t = segment["start"] + index * period
            points += [(t + period / 4, 0.0), (t + period / 4 + edge, 1.0),
                       (t + 3 * period / 4, 1.0), (t + 3 * period / 4 + edge, 0.0)]
    return pwl(points)


def control_pwl(segments, bit):
    level = SETTINGS[segments[0]["n"]][bit]
    points = [(0.0, level)]
    for segment in segments[1:]:
        new = SETTINGS[segment["n"]][bit]
        if new != level:
            points += [(segment["start"], level), (segment["start"] + EDGE_S, new)]
            level = new
    return pwl(points)


def pwl(points):
    pairs = [f"{t:.6e} {v:g}" for t, v in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "\n+ ".join(lines)


# WAVEFORM ANALYSIS

def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    return waveform.crossings(time, value, level, "rise" if rising else "fall")


def edge_times(values, name, minimum=0):
    """Edge times as an array, checked to be finite and strictly increasing."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name}: {values.size} edges found, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: contains NaN or infinity")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return values


def counted_window(segment):
    """Start and stop of the counted part of a segment, after its settling periods."""
    n, f_ghz = segment["n"], segment["f_ghz"]
    if not (isinstance(n, (int, np.integer)) and n > 0 and f_ghz > 0):
        raise ValueError(f"segment needs a positive whole N and frequency, not {n} and {f_ghz}")
    if not segment["stop"] > segment["start"]:
        raise ValueError("segment stops before it starts")
    begin = segment["start"] + segment["settle"] * n / (f_ghz * 1e9)
    return begin, segment["stop"]


def count_errors(clk_rise, fb_rise, segment):
    """fb periods of a segment whose clk count is not N, plus periods that never came."""
    n = segment["n"]
    period = 1 / (segment["f_ghz"] * 1e9)
    begin, stop = counted_window(segment)
    clk_rise = edge_times(clk_rise, "clk rising edges", 1)
    fb_rise = edge_times(fb_rise, "fb rising edges")
    edges = fb_rise[(fb_rise >= begin) & (fb_rise <= stop)]
    counts = [np.count_nonzero((clk_rise >= a) & (clk_rise < b)) for a, b in zip(edges[:-1], edges[1:])]
    expected = math.floor((stop - begin) / (n * period) + 1e-6) - 1
    wrong = sum(1 for count in counts if count != n)
    return wrong + max(0, expected - len(counts)), counts


def clk_dig_timing(fb_rise, dig_rise, dig_fall, segment):
    """Per period: clk_dig rise after fb as a share of the period, clear margin; and periods without one clean pulse."""
    begin, stop = counted_window(segment)
    fb_rise = edge_times(fb_rise, "fb rising edges")
    dig_rise = edge_times(dig_rise, "clk_dig rising edges")
    dig_fall = edge_times(dig_fall, "clk_dig falling edges")
    edges = fb_rise[(fb_rise >= begin) & (fb_rise <= stop)]
    if edges.size < 2:
        raise ValueError(f"no whole fb period from {begin:.4g} to {stop:.4g} s")
    shares, margins, bad = [], [], 0
    for a, b in zip(edges[:-1], edges[1:]):
        rises = dig_rise[(dig_rise > a) & (dig_rise < b)]
        falls = dig_fall[(dig_fall > a) & (dig_fall < b)]
        if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            bad += 1
            continue
        shares.append(100 * (rises[0] - a) / (b - a))
        margins.append(b - falls[0])
    return shares, margins, bad


# DEVICE COUNT

def device_count(netlist_text, top="divider"):
    """Transistors under one subcircuit, leaves expanded."""
    cells, current = {}, None
    for line in netlist_text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "nx":
            cells[current].append(words)

    def count(name, parents=()):
        if name not in cells:
            raise ValueError(f"no subcircuit {name} in the netlist")
        if name in parents:
            raise ValueError(f"subcircuit {name} instantiates itself")
        total = 0
        for words in cells[name]:
            if words[0][0] in "nN":
                total += 1
            else:
                cell = next(word for word in reversed(words) if "=" not in word)
                total += count(cell, parents + (name,))
        return total

    return count(top)


# RUN

def simulate(folder, name, segments, power_window, header, netlist, runner=None):
    """One transient over all segments; returns its log, waveforms and CPU seconds."""
    wave = Path(folder) / f"{name}.dat"
    stimulus = dict(
        header=header, netlist=netlist, divider=DIVIDER,
        clock=clock_pwl(segments), p_sel0=control_pwl(segments, 0),
        p_sel1=control_pwl(segments, 1), s=control_pwl(segments, 2),
        power_from=f"{power_window[0]:.6e}", power_to=f"{power_window[1]:.6e}",
        stop=f"{segments[-1]['stop']:.6e}", wave=wave.name, ramp=RAMP)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    booked = runner.cpu(name) if runner else 0.0
    run = (lambda text: runner(text, folder, name, name)) if runner else (lambda text: spice.run(text, folder, name))
    try:
        text = run(DECK.read_text().format(step=STEP, **stimulus))
    except spice.SpiceError as error:
        # BSIM-CMG stalls now and then at a clock edge; a finer step gets past it
        if "timestep too small" not in str(error).lower():
            raise
        text = run(DECK.read_text().format(step=FINE_STEP, **stimulus))
    if runner:
        cpu = runner.cpu(name) - booked
    else:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, (clk, fb, dig) = spice.read_table(wave, 3)
    return text, time, clk, fb, dig, cpu


def output_crossings(time, value, level, rising):
    """Crossings of a divider output, none when it stays on one side of level."""
    value = np.asarray(value, dtype=float)

    # A stuck output gives no edges instead of raising, because the sweep must count its periods as errors
    if value.size and (np.max(value) < level or np.min(value) > level):
        return np.empty(0)
    return crossings(time, value, level, rising)


def edges(time, clk, fb, dig, level):
    return {"clk": crossings(time, clk, level, True), "fb": output_crossings(time, fb, level, True),
            "dig_rise": output_crossings(time, dig, level, True),
            "dig_fall": output_crossings(time, dig, level, False)}


def supply(corner):
    if "SIGNOFF_VDD" in os.environ:
        return spice.vdd()
    return spice.CORNERS[corner]["vdd"]


def measure(folder, corner="tt", cwire=None, f_max_ghz=None, runner=None, pool=None):
    """Every divider figure. With a pool the lock run goes at once and the sweep when f_max_ghz,
    which may be a future, is known."""
    folder = Path(folder)
    header, netlist = spice.environment(folder, corner, cwire)
    vdd = supply(corner)
    figures = {"divider_devices": device_count(Path(netlist).read_text() + DIVIDER.read_text())}

    lock = schedule([(n * REFERENCE_GHZ, n) for n in MODULI], SETTLE_PERIODS, LOCK_PERIODS)
    last = lock[-1]
    window = (last["stop"] - 2 * last["n"] / (last["f_ghz"] * 1e9), last["stop"])

    def sweep_run():
        target = f_max_ghz.result() if hasattr(f_max_ghz, "result") else f_max_ghz
        grid = [round((target or TARGET_GHZ[corner]) * step, 2) for step in SWEEP_STEPS]
        sweep = schedule([(f, n) for f in grid for n in MODULI], SETTLE_PERIODS, SWEEP_PERIODS)
        return grid, sweep, simulate(folder, "divider_sweep", sweep, (0, sweep[0]["stop"]), header, netlist, runner)

    swept = pool.submit(sweep_run) if pool else None

    # LOCK: every N at N times the reference
    text, time, clk, fb, dig, cpu_lock = simulate(folder, "divider_lock", lock, window, header, netlist, runner)
    current = spice.figures(text).get("supply_current")
    if current is None or not math.isfinite(current) or current >= 0:
        raise spice.SpiceError("divider_lock: no valid supply current")
    figures["divider_power_mw"] = -current * vdd * 1e3

    found = edges(time, clk, fb, dig, vdd / 2)
    errors, shares, margins, bad = 0, [], [], 0
    for segment in lock:
        errors += count_errors(found["clk"], found["fb"], segment)[0]
        share, margin, missing = clk_dig_timing(found["fb"], found["dig_rise"], found["dig_fall"], segment)
        shares += share
        margins += margin
        bad += missing
        figures[f"divider_clk_dig_pct_n{segment['n']}"] = min(share, default=0.0)
        figures[f"divider_clear_margin_ns_n{segment['n']}"] = min(margin, default=0.0) * 1e9
    figures["divider_clk_dig_pct"] = min(shares, default=0.0)
    figures["divider_clear_margin_ns"] = min(margins, default=0.0) * 1e9
    figures["divider_clk_dig_errors"] = bad

    # SWEEP: the target and above it
    grid, sweep, (text, time, clk, fb, dig, cpu_sweep) = swept.result() if swept else sweep_run()
    found = edges(time, clk, fb, dig, vdd / 2)
    wrong = {f: 0 for f in grid}
    for segment in sweep:
        wrong[segment["f_ghz"]] += count_errors(found["clk"], found["fb"], segment)[0]
    errors += wrong[grid[0]]
    fmax = 0.0
    for f in grid:
        if wrong[f]:
            break
        fmax = f
    figures["divider_count_errors"] = errors
    figures["divider_fmax_ghz"] = fmax
    for f in grid:
        figures["divider_errors_at_" + f"{f:g}".replace(".", "p") + "ghz"] = wrong[f]
    figures["divider_cpu_s"] = cpu_lock + cpu_sweep
    return figures


def low_end(folder, corner="ss", cwire=None, f_ghz=None):
    """Count errors of every N near the DCO's lowest frequency, where dynamic nodes leak longest."""
    folder = Path(folder)
    header, netlist = spice.environment(folder, corner, cwire)
    f_ghz = f_ghz or LOWEST_GHZ[corner]
    segments = schedule([(f_ghz, n) for n in MODULI], SETTLE_PERIODS, SWEEP_PERIODS)
    _, time, clk, fb, dig, cpu = simulate(folder, "divider_low", segments, (0, segments[0]["stop"]),
                                          header, netlist)
    found = edges(time, clk, fb, dig, supply(corner) / 2)
    errors = sum(count_errors(found["clk"], found["fb"], segment)[0] for segment in segments)
    return {"divider_low_ghz": f_ghz, "divider_low_count_errors": errors, "divider_low_cpu_s": cpu}


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--low"]
    corner = arguments[1] if len(arguments) > 1 else "tt"
    cwire = float(arguments[2]) if len(arguments) > 2 else None
    run = low_end if "--low" in sys.argv else measure
    for key, value in run(arguments[0], corner, cwire).items():
        print(f"{key} = {value:.6g}")
