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
from blocks.divider import device_count  # noqa: E402

DECKS = ROOT / "benches" / "decks"
EDGE = 20e-12
FAST = 1 / 4.0e9
SLOW = 1 / 3.0e9
PERIODS_PER_TOGGLE = 6 + 1 / 16  # en edges walk through the clock period in sixteenths

# BISECTION
# en switches near the falling ck_p edge at BISECT_EDGE periods, inside a bracket given in periods
# about that edge. 26 halvings narrow the bracket of 187.5 ps to 2.8 as, inside the window in which a
# first flop without regeneration leaves a runt at the output.
BISECT_EDGE = 4
BISECT_BRACKET = (-0.3, 0.45)
BISECT_HALVINGS = 26
BISECT_CLEAR = 0.3e-9


# STIMULUS

def clock_edges(segments, start=0.0, level=0):
    """Edges (time, new level) of ck_p for segments of (period, half cycles)."""
    edges = []
    time = start
    for period, halves in segments:
        for _ in range(halves):
            time += period / 2
            level ^= 1
            edges.append((time, level))
    return edges


def halves(edges):
    """Half cycles (start, end, level) between successive clock edges."""
    return [(edges[index][0], edges[index + 1][0], edges[index][1]) for index in range(len(edges) - 1)]


def pwl(edges, initial, high="{vdd}", low="0", invert=False, digits=6):
    """PWL points for a signal that starts at initial and switches at edges, with EDGE ramps."""
    def value(level):
        return high if bool(level) != invert else low

    points = [f"0 {value(initial)}"]
    level = initial
    for time, new in edges:
        points.append(f"{time - EDGE / 2:.{digits}e} {value(level)}")
        points.append(f"{time + EDGE / 2:.{digits}e} {value(new)}")
        level = new
    return "\n+ ".join(" ".join(points[index:index + 4]) for index in range(0, len(points), 4))


def fill(template, values):
    for key, value in values.items():
        template = template.replace(f"@{key}@", str(value))
    return template


# WAVEFORM ANALYSIS

def crossings(time, value, level):
    """Rising and falling crossing times of level, interpolated."""
    return waveform.rising(time, value, level), waveform.falling(time, value, level)


def edge_times(values, name):
    """Edge times as an array, checked to be finite and strictly increasing."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise spice.SpiceError(f"{name}: expected a list of times")
    if not np.all(np.isfinite(values)):
        raise spice.SpiceError(f"{name}: NaN or infinity among the edges")
    if np.any(np.diff(values) <= 0):
        raise spice.SpiceError(f"{name}: edges not strictly increasing")
    return values


def pulses(rises, falls):
    """Complete pulses (start, end, level) between successive crossings."""
    rises = edge_times(rises, "pulses, rising")
    falls = edge_times(falls, "pulses, falling")
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    found = []
    for (start, level), (end, following) in zip(events, events[1:]):
        if following == level:
            raise spice.SpiceError("two crossings in the same direction: the waveform is garbled")
        found.append((start, end, level))
    if not found:
        raise spice.SpiceError(f"pulses: {len(events)} crossings make no complete pulse")
    return found


def duty_pct(rises, falls, t_from, t_to):
    """Mean high time over mean period of the complete cycles between t_from and t_to."""
    if not t_from < t_to:
        raise spice.SpiceError(f"duty: window from {t_from:g} to {t_to:g} s is empty")
    rises = edge_times(rises, "duty, rising")
    falls = edge_times(falls, "duty, falling")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size < 3:
        raise spice.SpiceError(f"duty: fewer than three rising edges from {t_from:g} to {t_to:g} s")
    highs = []
    for start, end in zip(rises, rises[1:]):
        within = falls[(falls > start) & (falls < end)]
        if within.size != 1:
            raise spice.SpiceError(f"duty: cycle at {start:g} s has {within.size} falling edges")
        highs.append(within[0] - start)
    return 100 * np.mean(highs) / np.mean(np.diff(rises))


def latency(rises, edges, t_from, t_to):
    """Median delay from a rising ck_p edge to the next rising edge at out."""
    rises = edge_times(rises, "latency, output")
    sources = edge_times([time for time, level in edges if level == 1], "latency, source")
    delays = []
    for rise in rises:
        if t_from <= rise <= t_to:
            earlier = sources[sources <= rise]
            if earlier.size:
                delays.append(rise - earlier[-1])
    if not delays:
        raise spice.SpiceError("latency: no output edges in the steady window")
    return float(np.median(delays))


def shortest_pulse_pct(found, source_halves, delay):
    """Shortest output pulse as a share of twice the source half cycle that made it.

    Each pulse is matched to the source half cycle of the same level whose start lies
    nearest to the pulse start less the latency, so a clean frequency jump scores 50%.
    """
    if not found:
        raise spice.SpiceError("no output pulses to judge")
    if not source_halves:
        raise spice.SpiceError("no source half cycles to judge against")
    if not np.isfinite(delay):
        raise spice.SpiceError(f"latency {delay} is not a number")
    starts = np.asarray([start for start, _, _ in source_halves], dtype=float)
    levels = np.asarray([level for _, _, level in source_halves])
    widths = np.asarray([end - start for start, end, _ in source_halves], dtype=float)
    if not (np.all(np.isfinite(widths)) and np.all(widths > 0)):
        raise spice.SpiceError("a source half cycle has no positive width")
    worst = np.inf
    for start, end, level in found:
        if not end - start > 0:
            raise spice.SpiceError(f"output pulse at {start:g} s has no positive width")
        candidates = np.flatnonzero(levels == level)
        if candidates.size == 0:
            raise spice.SpiceError(f"no source half cycle at level {level}")
        nearest = candidates[np.argmin(np.abs(starts[candidates] - (start - delay)))]
        worst = min(worst, 100 * (end - start) / (2 * widths[nearest]))
    return float(worst)


# BISECTION ONTO THE FIRST FLOP'S DECISION

def flop_took(time, clock, output, level, after, rising):
    """Whether the first rising clock crossing after `after` took an en edge into the first flop.

    The flop's output is inverted, so it falls when it takes a rising en. It must hold its old
    level at that clock edge and show the new one at the next, which a late en reaches only then.
    The output gate does not enter the judgement, so a fault behind the flop cannot move it.
    """
    time, clock, output = (np.asarray(trace, dtype=float) for trace in (time, clock, output))
    if not (time.shape == clock.shape == output.shape and time.ndim == 1 and time.size > 1):
        raise spice.SpiceError("flop took: time, clock and output must be one trace of equal length")
    if not (np.all(np.isfinite(output)) and np.isfinite(level) and np.isfinite(after)):
        raise spice.SpiceError("flop took: the output, the level and the time must be finite")
    try:
        clock_rises = waveform.rising(time, clock, level)
    except ValueError as error:
        raise spice.SpiceError(f"flop took: {error}") from error
    later = clock_rises[clock_rises > after]
    if later.size < 2:
        raise spice.SpiceError(f"flop took: fewer than two rising clock edges after {after:g} s")

    old, new = (np.interp(edge, time, output) for edge in later[:2])
    held_high = not rising
    if (old > level) == held_high:
        raise spice.SpiceError(f"flop took: the output had already taken the edge at {later[0]:g} s")
    return bool((new > level) == held_high)


def resolve_time(time, clock, output, level, after, rising):
    """Delay from the first rising clock crossing after `after` to the output's next crossing of level.

    rising gives the direction the output must cross in, so an output that kept its old value has
    no crossing to find.
    """
    try:
        clock_rises = waveform.rising(time, clock, level)
        crossings = waveform.rising(time, output, level) if rising else waveform.falling(time, output, level)
    except ValueError as error:
        raise spice.SpiceError(f"resolve: {error}") from error
    later = clock_rises[clock_rises > after]
    if later.size == 0:
        raise spice.SpiceError(f"resolve: no rising clock edge after {after:g} s")
    following = crossings[crossings > later[0]]
    if following.size == 0:
        raise spice.SpiceError(f"resolve: the output never crosses after the clock edge at {later[0]:g} s")
    return float(following[0] - later[0])


def bisect(is_early, early, late, halvings):
    """Bracket (early, late) halved onto the time where is_early turns from true to false.

    Both ends are tried first, so a bracket that does not hold the change fails.
    """
    if not (np.isfinite(early) and np.isfinite(late) and early < late):
        raise spice.SpiceError(f"bisect: bracket {early!r} to {late!r} is not an interval")
    if isinstance(halvings, bool) or not isinstance(halvings, int) or halvings < 1:
        raise spice.SpiceError(f"bisect: {halvings!r} halvings")
    if not is_early(early):
        raise spice.SpiceError(f"bisect: the early end {early:g} s is already late")
    if is_early(late):
        raise spice.SpiceError(f"bisect: the late end {late:g} s is still early")
    for _ in range(halvings):
        middle = 0.5 * (early + late)
        if is_early(middle):
            early = middle
        else:
            late = middle
    return early, late


def bisect_trial(folder, header, netlist, vdd, rising, edge_time, name, run=spice.run):
    """One en edge at edge_time: whether the decision edge took it, the shortest pulse and, if it did,
    the first flop's resolve time."""
    period = FAST
    decision = BISECT_EDGE * period
    edges = clock_edges([(period, 2 * BISECT_EDGE + 8)])
    t_stop = decision + 4 * period

    # the enable edge is written to 15 digits, since the last halvings move it by attoseconds
    table = f"{name}_wave.txt"
    deck = fill((DECKS / "outbuf_bisect.sp").read_text(), {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "TABLE": table,
        "DRIVE_P": pwl(edges, 0, invert=True), "DRIVE_N": pwl(edges, 0),
        "ENABLE": pwl([(edge_time, int(rising))], int(not rising), digits=15),
        "CLEAR": pwl([(BISECT_CLEAR, 0)], 1), "T_STOP": f"{t_stop:.6e}",
    })
    run(deck, folder, name)

    time, (out, ckb, sample) = spice.read_table(Path(folder) / table, 3)
    rises, falls = crossings(time, out, vdd / 2)

    early = flop_took(time, ckb, sample, vdd / 2, decision, rising)
    delay = latency(rises, edges, 0.0, t_stop)
    trial = {"edge_s": edge_time, "early": early, "resolve_s": np.nan,
             "min_pulse": shortest_pulse_pct(pulses(rises, falls), halves(edges), delay)}
    if early:
        # the first flop's output is inverted, so it falls when it takes a rising en
        trial["resolve_s"] = resolve_time(time, ckb, sample, vdd / 2, decision, not rising)
    return trial


def bisect_run(folder, header, netlist, vdd, rising, run=spice.run, trial=bisect_trial, halvings=BISECT_HALVINGS):
    """One en edge bisected onto the first flop's decision.

    Gives the shortest pulse over every trial, the resolve time of the early trial nearest the
    decision, where the decision lies after the falling ck_p edge, and the last bracket.
    """
    kind = "rise" if rising else "fall"
    trials = []

    def is_early(edge_time):
        name = f"outbuf_bisect_{kind}_{len(trials):02d}"
        trials.append(trial(folder, header, netlist, vdd, rising, edge_time, name, run))
        return trials[-1]["early"]

    decision = BISECT_EDGE * FAST
    early, late = bisect(is_early, decision + BISECT_BRACKET[0] * FAST, decision + BISECT_BRACKET[1] * FAST,
                         halvings)
    closest = [record for record in trials if record["edge_s"] == early][-1]
    if not np.isfinite(closest["resolve_s"]):
        raise spice.SpiceError(f"bisection of the {kind}: no resolve time at the decision")

    with open(Path(folder) / f"outbuf_bisect_{kind}.csv", "w") as stream:
        stream.write("edge_ps,early,min_pulse_pct,resolve_ps\n")
        for record in trials:
            stream.write(f"{(record['edge_s'] - decision) * 1e12:.9f},{int(record['early'])},"
                         f"{record['min_pulse']:.4f},{record['resolve_s'] * 1e12:.3f}\n")
    return {
        "min_pulse": min(record["min_pulse"] for record in trials),
        "resolve_ps": closest["resolve_s"] * 1e12,
        "point_ps": (early - decision) * 1e12,
        "window_fs": (late - early) * 1e15,
        "runs": len(trials),
    }


# BENCHES

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main_run(folder, header, netlist, vdd, run=spice.run):
    """Enable at 4 GHz, sixteen asynchronous en edges, a jump to 3 GHz and back."""
    settle_halves, steady_halves = 20, 60
    toggles = 16
    toggle_halves = int(np.ceil(toggles * PERIODS_PER_TOGGLE * 2)) + 16
    segments = [(FAST, settle_halves + steady_halves + toggle_halves), (SLOW, 60), (FAST, 24)]
    edges = clock_edges(segments)

    t_clear = 1.0e-9
    t_enable = settle_halves * FAST / 2 + 0.37 * FAST
    t_steady = (settle_halves + steady_halves) * FAST / 2
    enable_edges = [(t_enable, 1)]
    for index in range(toggles):
        enable_edges.append((t_steady + (index + 0.5) * PERIODS_PER_TOGGLE * FAST, index % 2))
    t_slow = sum(count * period / 2 for period, count in segments[:1])
    t_stop = edges[-1][0] + FAST / 2

    table = "outbuf_wave.txt"
    deck = fill((DECKS / "outbuf.sp").read_text(), {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "TABLE": table,
        "DRIVE_P": pwl(edges, 0, invert=True), "DRIVE_N": pwl(edges, 0),
        "ENABLE": pwl(enable_edges, 0), "CLEAR": pwl([(t_clear, 0)], 1),
        "T_POWER_FROM": f"{t_enable + 10 * FAST:.6e}", "T_POWER_TO": f"{t_steady:.6e}",
        "T_STOP": f"{t_stop:.6e}",
    })
    text = run(deck, folder, "outbuf")
    values = spice.figures(text)
    if "supply_current" not in values:
        raise spice.SpiceError("outbuf deck gave no supply_current")

    time, (out, _, _) = spice.read_table(Path(folder) / table, 3)
    rises, falls = crossings(time, out, vdd / 2)
    delay = latency(rises, edges, t_enable + 10 * FAST, t_steady)
    duty_fast = duty_pct(rises, falls, t_enable + 10 * FAST, t_steady)
    duty_slow = duty_pct(rises, falls, t_slow + 10 * SLOW, t_slow + 29 * SLOW)
    shortest = shortest_pulse_pct(pulses(rises, falls), halves(edges), delay)
    enabled_pulses = sum(1 for rise in rises if rise > t_enable)
    if enabled_pulses < 100:
        raise spice.SpiceError(f"only {enabled_pulses} pulses reached out after enable")
    return {
        "duty_4g": duty_fast, "duty_3g": duty_slow, "min_pulse": shortest,
        "power_mw": -values["supply_current"] * vdd * 1e3, "latency_ps": delay * 1e12,
    }


def powerup_run(folder, header, netlist, vdd, run=spice.run):
    """Flops and latch start holding 1 under clr with ck_p stopped high; en stays low."""
    t_start, t_clear, t_enable = 2.0e-9, 4.1e-9, 7.0e-9
    edges = clock_edges([(FAST, 2 * 40)], start=t_start - FAST / 2, level=1)
    t_stop = edges[-1][0] + FAST / 2

    table = "outbuf_powerup_wave.txt"
    deck = fill((DECKS / "outbuf_powerup.sp").read_text(), {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "TABLE": table,
        "DRIVE_P": pwl(edges, 1, invert=True), "DRIVE_N": pwl(edges, 1),
        "ENABLE": pwl([(t_enable, 1)], 0), "CLEAR": pwl([(t_clear, 0)], 1),
        "T_STOP": f"{t_stop:.6e}", "T_ENABLE": f"{t_enable:.6e}", "VDD": vdd,
    })
    values = spice.figures(run(deck, folder, "outbuf_powerup"))
    if "peak_before_enable" not in values:
        raise spice.SpiceError("power-up deck gave no peak_before_enable")
    time, (out, _, _) = spice.read_table(Path(folder) / table, 3)
    rises, _ = crossings(time, out, vdd / 2)
    early = int(np.sum(rises < t_enable))
    if out[0] > vdd / 2:
        early += 1
    if np.sum(rises > t_enable) < 10:
        raise spice.SpiceError("power-up run: the gate did not open after clr fell and en rose")
    return {"powerup_pulses": early, "powerup_peak_v": values["peak_before_enable"]}


def supply(corner):
    return spice.vdd() if "SIGNOFF_VDD" in os.environ else spice.CORNERS[corner]["vdd"]


def measure(folder, corner="tt", cwire=None, runner=None, pool=None):
    """Every buffer figure. With a runner and a pool the power-up run and both bisections go
    alongside the main run."""
    folder = Path(folder)
    header, netlist = spice.environment(folder, corner, cwire)
    vdd = supply(corner)
    devices = device_count(Path(netlist).read_text() + (ROOT / "spice" / "outbuf.sp").read_text(), "outbuf")
    if runner:
        def booked(part):
            return lambda deck, where, name: runner(deck, where, name, part)

        powering = pool.submit(powerup_run, folder, header, netlist, vdd, booked("outbuf_powerup"))
        bisecting = {rising: pool.submit(bisect_run, folder, header, netlist, vdd, rising, booked("outbuf_bisect"))
                     for rising in (True, False)}
        main = main_run(folder, header, netlist, vdd, booked("outbuf"))
        power_up = powering.result()
        bisected = {rising: part.result() for rising, part in bisecting.items()}
        cpu = {part: runner.cpu(part) for part in ("outbuf", "outbuf_powerup", "outbuf_bisect")}
    else:
        cpu, started = {}, cpu_seconds()
        main = main_run(folder, header, netlist, vdd)
        cpu["outbuf"], started = cpu_seconds() - started, cpu_seconds()
        power_up = powerup_run(folder, header, netlist, vdd)
        cpu["outbuf_powerup"], started = cpu_seconds() - started, cpu_seconds()
        bisected = {rising: bisect_run(folder, header, netlist, vdd, rising) for rising in (True, False)}
        cpu["outbuf_bisect"] = cpu_seconds() - started
    duties = (main["duty_3g"], main["duty_4g"])
    rise, fall = bisected[True], bisected[False]
    return {
        "outbuf_duty_pct": max(duties, key=lambda duty: abs(duty - 50)),
        "outbuf_duty_low_pct": min(duties),
        "outbuf_duty_high_pct": max(duties),
        "outbuf_duty_3g_pct": main["duty_3g"],
        "outbuf_duty_4g_pct": main["duty_4g"],
        "outbuf_min_pulse_pct": main["min_pulse"],
        "outbuf_power_mw": main["power_mw"],
        "outbuf_latency_ps": main["latency_ps"],
        "outbuf_powerup_pulses": power_up["powerup_pulses"],
        "outbuf_powerup_peak_v": power_up["powerup_peak_v"],
        "outbuf_bisect_rise_min_pulse_pct": rise["min_pulse"],
        "outbuf_bisect_fall_min_pulse_pct": fall["min_pulse"],
        "outbuf_bisect_rise_resolve_ps": rise["resolve_ps"],
        "outbuf_bisect_fall_resolve_ps": fall["resolve_ps"],
        "outbuf_bisect_rise_point_ps": rise["point_ps"],
        "outbuf_bisect_fall_point_ps": fall["point_ps"],
        "outbuf_bisect_window_fs": max(rise["window_fs"], fall["window_fs"]),
        "outbuf_bisect_runs": rise["runs"] + fall["runs"],
        "outbuf_devices": devices,
        "outbuf_cpu_s": cpu["outbuf"],
        "outbuf_powerup_cpu_s": cpu["outbuf_powerup"],
        "outbuf_bisect_cpu_s": cpu["outbuf_bisect"],
    }


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "run_outbuf"
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    cwire = float(sys.argv[3]) if len(sys.argv) > 3 else None
    for name, value in measure(folder, corner, cwire).items():
        print(f"{name} = {value:.4g}")
