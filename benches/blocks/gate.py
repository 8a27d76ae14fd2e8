import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
from blocks import dco, outbuf  # noqa: E402

DECK = ROOT / "benches" / "decks" / "gate.sp"
SEEDS = tuple(range(1, 11))
SIGMA_V = 0.015
HALVINGS = 12
STEP_PS = 1.0
FINE = 32
FALLBACK_FINE = 20      # held code that the fallback jumps to, 12 units below the running one
STEPS = {"tt": (127, 128), "ss": (127, 128), "ff": (95, 96)}
GUESS_GHZ = {"tt": 3.3, "ss": 2.9, "ff": 3.3}
JOBS = 2

# TIMELINE
# In periods of the guess. The enable and disable phases are swept over a whole period across
# the seeds. At ff a second enable is followed by a reset while running, which drops en at once
# and leaves clr low, since the logic raises clr at power-on only.
T_CLEAR = 0.3e-9
T_ENABLE = 1.0
T_STEP = 3.6
T_FALLBACK = 5.9
T_DISABLE = 8.0
T_ENABLE_AGAIN = 10.5
T_RESET = 15.5
TAIL = 2.5


# MISMATCH

def mismatched(text, sigma=SIGMA_V):
    """Netlist with a threshold offset drawn for every kit device; each subcircuit instance draws its own."""
    if not sigma > 0:
        raise spice.SpiceError(f"mismatch sigma {sigma!r} V is not positive")
    lines, count = [], 0
    for line in text.splitlines():
        if re.match(r"^N\S*\s", line, re.IGNORECASE) and re.search(r"\b[np]mos_\w+", line):
            if "delvtrand" in line.lower():
                raise spice.SpiceError(f"device already has an offset: {line}")
            line = f"{line} delvtrand={{agauss(0,{sigma:g},1)}}"
            count += 1
        lines.append(line)
    if count == 0:
        raise spice.SpiceError("mismatch: the netlist has no kit devices")
    return "\n".join(lines) + "\n", count


def seeded(header, seed):
    """Header with its own seed in place of any other, since ngspice keeps the first seed it reads."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise spice.SpiceError(f"seed {seed!r} must be a positive whole number")
    text = re.sub(r"(?im)^\s*\.options?\s+seed\s*=\s*\d+\s*$\n?", "", header)
    text = re.sub(r"(?i)\bseed\s*=\s*\d+", "", text)
    return f".option seed={seed}\n{text}"


# STIMULUS

def phases(seed):
    """Enable and disable phases of a seed, as shares of a period, spread over a whole period."""
    index = SEEDS.index(seed)
    return index / len(SEEDS), ((index + len(SEEDS) // 2) % len(SEEDS) + 0.5) / len(SEEDS)


def controls(lower, upper, times, vdd):
    """Band and fine sources through the logic's 2 kOhm: lower, upper with the gate open, then lower
    with the held fine code."""
    step, fallback = times
    edge = dco.STEP_EDGE
    lines = []
    for bit in range(8):
        levels = [vdd * ((code >> bit) & 1) for code in (lower, upper, lower)]
        points = [f"0 {levels[0]:g}"]
        for time, before, after in ((step, levels[0], levels[1]), (fallback, levels[1], levels[2])):
            points.append(f"{time - edge / 2:.6e} {before:g} {time + edge / 2:.6e} {after:g}")
        lines.append(f"Vband{bit} drive_band{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rband{bit} drive_band{bit} band{bit} {dco.SOURCE_OHMS}")
    for unit in range(dco.FINE_TOP + 1):
        before, after = vdd * (unit < FINE), vdd * (unit < FALLBACK_FINE)
        if before == after:
            lines.append(f"Vfine{unit} drive_fine{unit} 0 {before:g}")
        else:
            lines.append(f"Vfine{unit} drive_fine{unit} 0 pwl(0 {before:g} {fallback - edge / 2:.6e} {before:g} "
                         f"{fallback + edge / 2:.6e} {after:g})")
        lines.append(f"Rfine{unit} drive_fine{unit} fine{unit} {dco.SOURCE_OHMS}")
    return "\n".join(lines)


def schedule(corner, seed):
    """Times of the enable edges, the clear edges, the two code steps and the stop."""
    period = 1e-9 / GUESS_GHZ[corner]
    enable, disable = phases(seed)
    en = [((T_ENABLE + enable) * period, 1), ((T_DISABLE + disable) * period, 0)]
    clear = [(T_CLEAR, 0)]
    stop = T_DISABLE + 1 + TAIL
    if corner == "ff":
        en += [((T_ENABLE_AGAIN + enable) * period, 1), ((T_RESET + disable) * period, 0)]
        stop = T_RESET + 1 + TAIL
    return {"en": en, "clr": clear, "codes": (T_STEP * period, T_FALLBACK * period), "stop": stop * period}


# ANALYSIS

def clock_halves(time, ck_p, level):
    try:
        rises, falls = outbuf.crossings(time, ck_p, level)
    except ValueError as error:
        raise spice.SpiceError(f"ck_p: {error}") from error
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    if len(edges) < 8:
        raise spice.SpiceError(f"ck_p has {len(edges)} edges: the ring did not run")
    return edges, outbuf.halves(edges)


def judge(time, ck_p, out, vdd, plan):
    """Shortest output pulse against the ring's own half cycles, and checks that the gate opened,
    closed and cleared when told."""
    edges, source = clock_halves(time, ck_p, vdd / 2)
    try:
        rises, falls = outbuf.crossings(time, out, vdd / 2)
    except ValueError as error:
        raise spice.SpiceError(f"out: {error}") from error
    found = outbuf.pulses(rises, falls)
    delay = outbuf.latency(rises, edges, time[0], time[-1])
    period = float(np.median(np.diff([t for t, level in edges if level == 1])))

    # every enable, and a clear's end with en high, must pass pulses; every disable and clear must
    # stop them within two periods until the gate is told to open again
    en = sorted(plan["en"])
    clears = plan["clr"][1:]
    opened = [t for t, level in en if level == 1]
    closed = []
    for t, level in en:
        if level == 0:
            closed.append((t, min([later for later in opened if later > t] + [time[-1]])))
    for (rise, _), (fall, _) in zip(clears[::2], clears[1::2]):
        closed.append((rise, fall))
        before = [level for t, level in en if t < fall]
        if before and before[-1] == 1:
            opened.append(fall)
    for start in opened:
        if np.sum((rises > start) & (rises < start + 3 * period)) < 1:
            raise spice.SpiceError(f"no output pulse within three periods of the opening at {start:g} s")
    for start, end in closed:
        if np.any((rises > start + 2 * period) & (rises < end)):
            raise spice.SpiceError(f"output still pulses two periods after the closing at {start:g} s")
    return outbuf.shortest_pulse_pct(found, source, delay), period


# RUNS

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_run(bench, folder, header, netlist, seed, run=spice.run):
    corner = bench.corner
    lower, upper = STEPS[corner]
    plan = schedule(corner, seed)
    enable, start = bench.bias_start()
    name = f"gate_seed{seed:02d}"
    table = f"{name}.txt"
    values = {
        "HEADER": header, "NETLIST": netlist, "DCO": dco.DCO, "BIAS": dco.BIAS, "OUTBUF": dco.OUTBUF,
        "ENABLE": enable, "BIAS_START": start, "CONTROLS": controls(lower, upper, plan["codes"], bench.vdd),
        "NODESET": bench.nodeset(lower), "TAIL": f"{bench.start['xdco.tail']:.4g}",
        "EN": outbuf.pwl(plan["en"], 0), "CLR": outbuf.pwl(plan["clr"], 1),
        "STEP": f"{STEP_PS}p", "STOP": f"{plan['stop']:.4e}", "TABLE": table,
    }
    deck = outbuf.fill(DECK.read_text(), values)
    try:
        run(deck, folder, name)
    except spice.SpiceError:
        log = (Path(folder) / f"{name}.log").read_text(errors="replace")
        if spice.NO_OPERATING_POINT not in log:
            raise
        run(deck.replace(".ic v(ibias)=", ".nodeset v(ibias)="), folder, name)

    data = np.loadtxt(Path(folder) / table)
    if data.ndim != 2 or data.shape[1] != 5:
        raise spice.SpiceError(f"{table}: expected 5 columns, found {data.shape}")
    shortest, period = judge(data[:, 0], data[:, 1], data[:, 2], bench.vdd, plan)
    return {"ring_pct": shortest, "period_ps": period * 1e12}


def seed_run(bench, folder, header_text, netlist_text, seed):
    folder = Path(folder) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(seeded(header_text, seed))
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)

    found = ring_run(bench, folder, header, netlist, seed)
    for rising in (True, False):
        kind = "rise" if rising else "fall"
        bisected = outbuf.bisect_run(folder, header, netlist, bench.vdd, rising, halvings=HALVINGS)
        found[f"{kind}_pct"] = bisected["min_pulse"]
        found[f"{kind}_resolve_ps"] = bisected["resolve_ps"]
    return found


def measure(folder, corner="tt", cwire=None, jobs=JOBS):
    folder = Path(folder)
    started = cpu_seconds()
    bench = dco.DcoBench(folder / "settle", corner=corner, cwire=cwire)
    bench.settle()
    netlist_text, devices = mismatched(Path(bench.netlist).read_text())
    header_text = Path(bench.header).read_text()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda seed: seed_run(bench, folder, header_text, netlist_text, seed), SEEDS))

    with open(folder / "gate_seeds.csv", "w") as stream:
        stream.write("seed,ring_pct,period_ps,rise_pct,fall_pct,rise_resolve_ps,fall_resolve_ps\n")
        for seed, found in zip(SEEDS, runs):
            stream.write(f"{seed},{found['ring_pct']:.4f},{found['period_ps']:.2f},{found['rise_pct']:.4f},"
                         f"{found['fall_pct']:.4f},{found['rise_resolve_ps']:.2f},{found['fall_resolve_ps']:.2f}\n")
    ring = min(found["ring_pct"] for found in runs)
    bisected = min(min(found["rise_pct"], found["fall_pct"]) for found in runs)
    return {
        "min_pulse_pct": min(ring, bisected),
        "ring_min_pulse_pct": ring,
        "bisect_min_pulse_pct": bisected,
        "resolve_max_ps": max(max(found["rise_resolve_ps"], found["fall_resolve_ps"]) for found in runs),
        "resolve_min_ps": min(min(found["rise_resolve_ps"], found["fall_resolve_ps"]) for found in runs),
        "mismatch_sigma_mv": SIGMA_V * 1e3,
        "seeds": len(runs),
        "devices_with_offset": devices,
        "halvings": HALVINGS,
        "cpu_s": cpu_seconds() - started,
    }


def main():
    # Below the loop runs, but above the block runs, which share the spare cores with it for the
    # whole of a sign-off run and would hold it past its time-out at their own priority.
    os.nice(5)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "gate"))
    cwire = os.environ.get("SIGNOFF_CWIRE")
    jobs = int(os.environ.get("GATE_JOBS", JOBS))
    values = measure(folder, spice.corner_name(), float(cwire) if cwire else None, jobs)
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
