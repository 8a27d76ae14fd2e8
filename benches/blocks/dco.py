import argparse
import csv
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "decks" / "dco.sp"
STEP_DECK = ROOT / "benches" / "decks" / "dco_band_step.sp"
DCO = ROOT / "spice" / "dco.sp"
BIAS = ROOT / "spice" / "bias.sp"
OUTBUF = ROOT / "spice" / "outbuf.sp"

SOURCE_OHMS = 2000      # control drivers of the logic
BANDS = 256
FINE_TOP = 63
SKIP = 2                # cycles dropped while the ring leaves its .ic state
SETTLE_CYCLES = 40      # 11 to 15 ns at the middle band, ten or more time constants of the bias line
SETTLE_GUESS_GHZ = 2.6  # below the middle band at every corner, so the settling run never runs short
SETTLED_MV = 0.1        # drift of ibias over the last ten settling cycles that still counts as settled
BIAS_ENABLE_S = 9e-12   # bias_en leaves the logic's bridge as the 10 ps power-on pulse ends
BIAS_EDGE_S = 20e-12
# every node of the bias block and the DCO's bias line, started at its settled level
START_NODES = ("ibias", "xdco.tail", "xbias.pb", "xbias.xcore.nb", "xbias.xcore.ns", "xbias.xcore.enb",
               "xbias.xcore.stack", "xbias.xcore.kick")
CYCLES = 5              # cycles measured
WINDOW_SKIP = 1         # the bench's loop-window points, the bulk of its runs
WINDOW_CYCLES = 3
UNIT_CYCLES = 10        # single-unit points, at twice the steps a cycle
STEPS_PER_CYCLE = 50    # the time step follows the guess, and points that are compared share a guess
TIGHT = 0.97            # slowest ring against its guess that a tight run still measures
LOOP_RANGE_GHZ = (3.0, 4.0)
CENTRE_GHZ = 4.0
UNIT_STEPS = range(28, 36)  # eight single-unit steps, one on each ring node
STEP_PAIRS = ((127, 128), (95, 96))  # every line switches, and N = 13 at ff
STEP_FINE = 32
STEP_EDGE = 20e-12      # s, the logic's bridges
STEP_PS = 1.0
STEP_TIMES = (4.3, 9.7)  # periods after the start, up and back, at two phases of the ring
STEP_TAIL = 3.5         # periods run after the second step
STEP_WINDOW = 3         # periods either side of a step that the half cycles are judged in


class DcoBench:
    """One corner and wire load: runs tuning points and keeps every result."""

    def __init__(self, folder, corner="tt", cwire=None, step_ps=None, runner=None, skip=SKIP, cycles=CYCLES):
        self.folder = Path(folder)
        self.skip, self.cycles = skip, cycles
        self.corner = corner
        self.cwire = cwire
        self.step_ps = step_ps
        self.runner = runner
        self.vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[corner]["vdd"]))
        self.header, self.netlist = spice.environment(self.folder, corner, cwire)
        self.points = {}
        self.lock = threading.Lock()
        self.start = None
        self.cpu_start = self.cpu()

    def cpu(self):
        if self.runner:
            return self.runner.cpu("dco", "dco_band_step")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def cpu_seconds(self):
        return self.cpu() - self.cpu_start

    def run(self, deck, name, part="dco"):
        """Run a deck. One whose operating point fails with the bias held at its settled levels
        runs again with those levels as nodesets, which BSIM-CMG's singular pivots in the band
        drivers and varactors need at some codes (band 95 at ff)."""
        def once(text):
            if self.runner:
                return self.runner(text, self.folder, name, part)
            return spice.run(text, self.folder, name)

        try:
            return once(deck)
        except spice.SpiceError:
            log = (self.folder / f"{name}.log").read_text(errors="replace")
            if ".ic v(ibias)=" not in deck or spice.NO_OPERATING_POINT not in log:
                raise
        return once(deck.replace(".ic v(ibias)=", ".nodeset v(ibias)="))

    def controls(self, band, fine):
        lines = []
        for bit in range(8):
            level = self.vdd if (band >> bit) & 1 else 0.0
            lines.append(f"Vband{bit} drive_band{bit} 0 {level}")
            lines.append(f"Rband{bit} drive_band{bit} band{bit} {SOURCE_OHMS}")
        for unit in range(FINE_TOP + 1):
            level = self.vdd if unit < fine else 0.0
            lines.append(f"Vfine{unit} drive_fine{unit} 0 {level}")
            lines.append(f"Rfine{unit} drive_fine{unit} fine{unit} {SOURCE_OHMS}")
        return "\n".join(lines)

    def nodeset(self, band):
        values = []
        for bit in range(8):
            level = self.vdd if (band >> bit) & 1 else 0.0
            chain = " ".join(f"v(xdco.xdriver{bit}.stage{stage})={level if stage % 2 == 0 else self.vdd - level:g}"
                             for stage in (1, 2, 3))
            values.append(f"v(xdco.line{bit})={level:g} {chain}")
        return "\n".join(".nodeset " + value for value in values)

    def bias_start(self):
        """Enable source of the bias block and its start: settled and enabled, or off before the settling run."""
        if self.start is None:
            enable = (f"pwl(0 0 {BIAS_ENABLE_S:.4g} 0 {BIAS_ENABLE_S + BIAS_EDGE_S:.4g} {self.vdd:g})")
            return enable, ".nodeset v(ibias)=0"
        levels = " ".join(f"v({node})={self.start[node]:.6g}" for node in START_NODES if node != "xdco.tail")
        return f"{self.vdd:g}", f".ic {levels}"

    def deck(self, band, fine, guess_ghz, cycles, steps_per_cycle, skip=None, tight=False, measures="",
             prints="", own_step=False):
        skip = self.skip if skip is None else skip
        period = 1e-9 / guess_ghz
        step = self.step_ps * 1e-12 if self.step_ps and not own_step else period / steps_per_cycle
        stop = (skip + cycles + 0.5) * period / TIGHT if tight else (skip + cycles + 1) * period / 0.85
        enable, start = self.bias_start()
        tail = self.start["xdco.tail"] if self.start else 0.06
        values = {
            "@HEADER@": str(self.header), "@NETLIST@": str(self.netlist), "@DCO@": str(DCO), "@BIAS@": str(BIAS),
            "@ENABLE@": enable, "@BIAS_START@": start,
            "@CONTROLS@": self.controls(band, fine), "@NODESET@": self.nodeset(band),
            "@STEP@": f"{step:.4g}", "@STOP@": f"{stop:.4g}", "@HALF@": f"{self.vdd / 2:.4g}",
            "@SKIP@": str(skip), "@LAST@": str(skip + cycles), "@LASTFALL@": str(skip + cycles),
            "@CYCLES@": str(cycles), "@VDD@": f"{self.vdd:.4g}", "@TAIL@": f"{tail:.4g}",
            "@MEASURES@": measures, "@PRINTS@": prints,
        }
        text = DECK.read_text()
        for key, value in values.items():
            text = text.replace(key, value)
        return text

    def settle(self):
        """Start the bias block as the loop deck does, run the middle band until ibias has settled,
        and keep the running level of every bias node for the later starts.

        Every later run holds the enable high and starts from these levels, because from the
        enable edge the bias line takes some 5 ns (20 cycles) to come within 0.01%. The run keeps
        its guess's own step even for a fit at a fixed step, since it only gives levels to start from.
        """
        early = SETTLE_CYCLES - 10
        lines = ["meas tran rise_early when v(ck_p)=@HALF@ rise=" + str(early),
                 "meas tran start_early avg v(ibias) from=$&rise_early to=$&rise_first"]
        lines += [f"meas tran start_{index} avg v({node}) from=$&rise_first to=$&rise_last"
                  for index, node in enumerate(START_NODES)]
        names = " ".join(["start_early"] + [f"start_{index}" for index in range(len(START_NODES))])
        deck = self.deck(BANDS // 2, 32, SETTLE_GUESS_GHZ, CYCLES, STEPS_PER_CYCLE, skip=SETTLE_CYCLES,
                         measures="\n".join(lines).replace("@HALF@", f"{self.vdd / 2:.4g}"), prints=f"print {names}",
                         own_step=True)
        found = spice.figures(self.run(deck, f"dco_{self.corner}_settle"))
        self.start = settled_levels(found, START_NODES)

    def simulate(self, band, fine, guess_ghz, cycles, steps_per_cycle, name, tight=False, skip=None):
        """One tuning point. A tight run stops half a cycle after the last measured edge.

        The time step is the guess's own and the run's length does not move it, so a tight run
        gives the same figures as the long one as long as the ring is no slower than TIGHT
        times its guess. A ring that is slower runs again at the long length.
        """
        if self.start is None:
            self.settle()
        lengths = [True, False] if tight else [False]
        for short in lengths:
            try:
                text = self.run(self.deck(band, fine, guess_ghz, cycles, steps_per_cycle, skip, tight=short), name)
                break
            except spice.SpiceError:
                if "out of interval" not in (self.folder / f"{name}.log").read_text(errors="replace"):
                    raise
        else:
            # a ring much slower than its guess runs out of cycles, so it is run again at twice the length
            guess_ghz *= 0.5
            text = self.run(self.deck(band, fine, guess_ghz, cycles, steps_per_cycle, skip), name)
        found = spice.figures(text)
        for figure in ("frequency_ghz", "duty_pct", "power_mw"):
            if figure not in found or not np.isfinite(found[figure]):
                raise spice.SpiceError(f"{name}: no {figure} in the log")
        if not 0.3 < found["frequency_ghz"] < 20 or not 0 < found["duty_pct"] < 100:
            raise spice.SpiceError(f"{name}: implausible result {found}")
        found["guess_ghz"] = guess_ghz
        return found

    def point(self, band, fine, guess_ghz, tight=False):
        key = (band, fine)
        if key not in self.points:
            name = f"dco_{self.corner}_b{band}_f{fine}"
            found = self.simulate(band, fine, guess_ghz, self.cycles, STEPS_PER_CYCLE, name, tight)
            with self.lock:
                self.points.setdefault(key, found)
        return self.points[key]

    def ghz(self, band, fine, guess_ghz, tight=False):
        return self.point(band, fine, guess_ghz, tight)["frequency_ghz"]

    def ghz_all(self, requests, tight=True):
        """Frequencies of (band, fine, guess) or (band, fine, guess, tight) requests, run side by
        side on the runner's slots."""
        def one(request):
            return self.ghz(*request[:3], tight=request[3] if len(request) > 3 else tight)

        if not self.runner or self.runner.limit == 1:
            return [one(request) for request in requests]
        with ThreadPoolExecutor(max_workers=self.runner.limit) as pool:
            return list(pool.map(one, requests))

    def table(self):
        """Measured frequency in GHz by (band, fine)."""
        return {key: values["frequency_ghz"] for key, values in self.points.items()}


def settled_levels(found, nodes, drift_mv=SETTLED_MV):
    """Node levels start_0, start_1 ... of the settling run by node name, checked against the
    earlier window's ibias (start_early) for drift."""
    names = ["start_early"] + [f"start_{index}" for index in range(len(nodes))]
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise spice.SpiceError(f"settling run gave no {', '.join(missing)}")
    levels = {node: found[f"start_{index}"] for index, node in enumerate(nodes)}
    if not 0 < levels["ibias"] < 1.0:
        raise spice.SpiceError(f"settling run: ibias at {levels['ibias']:.4g} V, the bias did not start")
    drift = 1e3 * abs(levels["ibias"] - found["start_early"])
    if drift > drift_mv:
        raise spice.SpiceError(f"settling run: ibias still moved {drift:.3f} mV over its last cycles")
    return levels


def lookup(table, band, fine):
    """Measured GHz of one tuning point, checked."""
    if (band, fine) not in table:
        raise ValueError(f"band {band} at fine {fine} was not measured")
    ghz = table[(band, fine)]
    if not (np.isfinite(ghz) and ghz > 0):
        raise ValueError(f"band {band} at fine {fine}: {ghz} GHz")
    return ghz


def band_model(table, fine=0):
    """Fit 1/f against the capacitance left switched in, from the measured points at one fine code."""
    codes = sorted(band for band, code in table if code == fine)
    if len(codes) < 2:
        raise ValueError(f"{len(codes)} bands measured at fine {fine}, the band model needs two")
    inverse = [1 / lookup(table, band, fine) for band in codes]
    added = [BANDS - 1 - band for band in codes]
    degree = min(2, len(codes) - 1)
    polynomial = np.polyfit(added, inverse, degree)
    return lambda band: 1 / np.polyval(polynomial, BANDS - 1 - np.asarray(band, dtype=float))


def anchors(bench, codes, tight=False):
    """Measure the given bands at fine 0, the top band first, each guess from those before it."""
    top = bench.ghz(BANDS - 1, 0, 7.0)
    for band in sorted(codes, reverse=True):
        if (band, 0) in bench.points:
            continue
        known = [code for code, fine in bench.points if fine == 0]
        if len(known) >= 2:
            guess = float(band_model(bench.table())(band))
        else:
            guess = top / (1 + 2.2 * (BANDS - 1 - band) / (BANDS - 1))
        bench.ghz(band, 0, guess, tight)


def fine_ratio(bench, band, guess_ghz):
    return bench.ghz(band, FINE_TOP, guess_ghz) / bench.ghz(band, 0, guess_ghz) - 1


def loop_window(bench, low_ghz, high_ghz, margin=2):
    """Bands whose fine range reaches low_ghz to high_ghz, each measured at both fine ends."""
    model = band_model(bench.table())
    predicted = model(np.arange(BANDS))
    near = int(np.argmin(abs(predicted - high_ghz)))
    guess = float(predicted[near])
    low_end, high_end = bench.ghz_all([(near, 0, guess), (near, FINE_TOP, guess)])
    ratio = high_end / low_end - 1
    reach = np.where((predicted * (1 + ratio) >= low_ghz) & (predicted <= high_ghz))[0]
    first = max(0, int(reach.min()) - margin)
    last = min(BANDS - 1, int(reach.max()) + margin)

    def both_ends(band):
        guess = float(model(band))
        return sorted(bench.ghz_all([(band, 0, guess), (band, FINE_TOP, guess)]))

    bench.ghz_all([(band, fine, float(model(band))) for band in range(first, last + 1) for fine in (0, FINE_TOP)])

    # widen until a measured band lies wholly outside the range at each end
    while last < BANDS - 1 and both_ends(last)[0] <= high_ghz:
        last += 1
        both_ends(last)
    while first > 0 and both_ends(first)[1] >= low_ghz:
        first -= 1
        both_ends(first)
    return list(range(first, last + 1))


def band_range(table, band):
    """Lowest and highest frequency of a band over its fine range, in either polarity of the bank."""
    return tuple(sorted((lookup(table, band, 0), lookup(table, band, FINE_TOP))))


def fine_sign(table, bands):
    """+1 when every band runs faster at fine 63 than at fine 0, -1 when every one runs slower."""
    if not bands:
        raise ValueError("the fine polarity needs a band measured at both fine ends")
    signs = {int(np.sign(lookup(table, band, FINE_TOP) - lookup(table, band, 0))) for band in bands}
    if len(signs) != 1 or 0 in signs:
        raise ValueError(f"the fine code moves the bands {bands[0]} to {bands[-1]} different ways")
    return signs.pop()


def reaching(table, bands, low_ghz, high_ghz):
    """Bands whose fine range meets low_ghz to high_ghz."""
    return [band for band in bands
            if band_range(table, band)[1] >= low_ghz and band_range(table, band)[0] <= high_ghz]


def overlap_pct(ranges):
    """Least overlap of two bands adjacent in frequency, as a share of the narrower fine range."""
    ordered = sorted(ranges, key=lambda pair: pair[0])
    if len(ordered) < 2:
        raise ValueError("overlap needs at least two bands")
    if not np.all(np.isfinite(np.array(ordered, dtype=float))):
        raise ValueError("NaN or infinity among the band ranges")
    worst = None
    for (low_start, low_end), (high_start, high_end) in zip(ordered, ordered[1:]):
        narrower = min(low_end - low_start, high_end - high_start)
        if narrower <= 0:
            raise ValueError("a band with no fine range")
        share = 100 * (low_end - high_start) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def fine_range_steps(table, bands):
    """Least fine range in band steps, each band against the band above it."""
    if len(bands) < 2:
        raise ValueError("the fine range in band steps needs two adjacent bands")
    least = None
    for band in bands[:-1]:
        start, end = band_range(table, band)
        step = lookup(table, band + 1, 0) - lookup(table, band, 0)
        if not step > 0:
            raise ValueError(f"band {band + 1} is not above band {band}")
        ratio = (end - start) / step
        least = ratio if least is None else min(least, ratio)
    return least


def band_steps_pct(table, pairs):
    """Frequency step in % at fine 0 from the lower to the upper band of each pair."""
    if not pairs:
        raise ValueError("no band pair")
    return [100 * (lookup(table, upper, 0) / lookup(table, lower, 0) - 1) for lower, upper in pairs]


def centre_bands(table, bands, ghz):
    """Bands whose fine range holds ghz, and of them the one centred nearest to it."""
    centre = [band for band in bands if band_range(table, band)[0] <= ghz <= band_range(table, band)[1]]
    if not centre:
        return [], None
    home = min(centre, key=lambda band: abs(sum(band_range(table, band)) / 2 - ghz))
    return centre, home


def fine_lsb(table, centre, unit_ghz):
    """Fine LSB figures in MHz from the full ranges of the centre bands and single-unit steps."""
    if not centre:
        raise ValueError("no centre band")
    for fine in range(UNIT_STEPS.start, UNIT_STEPS.stop + 1):
        if fine not in unit_ghz or not (np.isfinite(unit_ghz[fine]) and unit_ghz[fine] > 0):
            raise ValueError(f"no usable single-unit point at fine {fine}")
    average = max((band_range(table, band)[1] - band_range(table, band)[0]) / FINE_TOP for band in centre)
    steps = [unit_ghz[fine + 1] - unit_ghz[fine] for fine in UNIT_STEPS]
    return {
        "dco_fine_lsb_mhz": 1e3 * max(average, max(steps)),
        "dco_fine_lsb_average_mhz": 1e3 * average,
        "dco_fine_lsb_largest_mhz": 1e3 * max(steps),
        "dco_fine_lsb_smallest_mhz": 1e3 * min(steps),
    }


# BAND STEP WHILE RUNNING

def half_cycles(time, value, level):
    """Crossing times of level in order, and the half cycles (start, end) between them."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("a waveform needs time and value of one equal length, at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("NaN or infinity in the waveform")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    above = value >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if index.size < 3:
        raise ValueError(f"{index.size} crossings of {level:g} V, too few for a whole cycle")
    share = (level - value[index]) / (value[index + 1] - value[index])
    edges = time[index] + share * (time[index + 1] - time[index])
    return edges, np.column_stack((edges[:-1], edges[1:]))


def band_step_half_cycle_pct(time, value, level, steps, window=STEP_WINDOW):
    """Shortest half cycle, high or low, after each band step as a share of the period around it.

    A half cycle counts when it ends after a step and starts within window periods of it. The
    period around a step is the median of the rise-to-rise and fall-to-fall intervals within
    window periods either side, so a single disturbed cycle does not set it.
    """
    edges, halves = half_cycles(time, value, level)
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("no band step times")
    nominal = float(np.median(edges[2:] - edges[:-2]))
    worst = np.inf
    for step in steps:
        start, stop = step - window * nominal, step + window * nominal
        if not edges[0] <= start or not stop <= edges[-1]:
            raise ValueError(f"the waveform does not cover {window} periods either side of the step at {step:g} s")
        periods = [later - earlier for earlier, later in zip(edges[:-2], edges[2:]) if start <= earlier and later <= stop]
        if len(periods) < 2 * window:
            raise ValueError(f"only {len(periods)} whole periods around the step at {step:g} s")
        local = float(np.median(periods))
        judged = halves[(halves[:, 1] > step) & (halves[:, 0] < stop)]
        worst = min(worst, 100 * float(np.min(judged[:, 1] - judged[:, 0])) / local)
    return worst


def line_delays(time, value, level, step, rising):
    """Delay from the band step to the line's first crossing of level in its new direction."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ValueError("a line needs finite values, one for every time point")
    sign = 1 if rising else -1
    after = np.flatnonzero(time >= step)
    if after.size < 2 or sign * (value[after[0]] - level) >= 0:
        raise ValueError(f"the line is not below {level:g} V (rising) or above it (falling) at the step")
    crossed = after[sign * (value[after] - level) >= 0]
    if crossed.size == 0:
        raise ValueError(f"the line never crosses {level:g} V after the step at {step:g} s")
    index = crossed[0]
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]) - step)


def band_timeline(codes, times, vdd):
    """Band sources through the logic's 2 kOhm, each bit ramping over STEP_EDGE at every code change."""
    lines = []
    for bit in range(8):
        points = [f"0 {vdd * ((codes[0] >> bit) & 1):g}"]
        for time, before, after in zip(times, codes, codes[1:]):
            points.append(f"{time - STEP_EDGE / 2:.6e} {vdd * ((before >> bit) & 1):g}")
            points.append(f"{time + STEP_EDGE / 2:.6e} {vdd * ((after >> bit) & 1):g}")
        lines.append(f"Vband{bit} drive_band{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rband{bit} drive_band{bit} band{bit} {SOURCE_OHMS}")
    for unit in range(FINE_TOP + 1):
        lines.append(f"Vfine{unit} drive_fine{unit} 0 {vdd if unit < STEP_FINE else 0.0}")
        lines.append(f"Rfine{unit} drive_fine{unit} fine{unit} {SOURCE_OHMS}")
    return "\n".join(lines)


def band_step(bench, lower, upper, guess_ghz):
    """Step lower to upper and back while running: shortest half cycles at ck_p and out, line delays.

    Every switching line is timed at half supply from the step: the latest fall, the least lag of
    the first rising line behind the last falling one, and the widest spread among lines that
    move the same way.
    """
    if bench.start is None:
        bench.settle()
    cpu_start = bench.cpu_seconds()
    period = 1e-9 / guess_ghz
    times = [period * share for share in STEP_TIMES]
    stop = times[-1] + STEP_TAIL * period
    name = f"dco_{bench.corner}_step{lower}"
    enable, start = bench.bias_start()
    table = f"{name}.txt"
    values = {
        "@HEADER@": str(bench.header), "@NETLIST@": str(bench.netlist), "@DCO@": str(DCO),
        "@OUTBUF@": str(OUTBUF), "@BIAS@": str(BIAS), "@ENABLE@": enable, "@BIAS_START@": start,
        "@CONTROLS@": band_timeline([lower, upper, lower], times, bench.vdd),
        "@NODESET@": bench.nodeset(lower), "@TAIL@": f"{bench.start['xdco.tail']:.4g}",
        "@STEP@": f"{STEP_PS}p", "@STOP@": f"{stop:.4e}", "@TABLE@": table,
        "@LINES@": " ".join(f"v(xdco.line{bit})" for bit in range(8)),
    }
    text = STEP_DECK.read_text()
    for key, value in values.items():
        text = text.replace(key, value)
    bench.run(text, name, "dco_band_step")

    data = np.loadtxt(bench.folder / table)
    if data.ndim != 2 or data.shape[1] != 11:
        raise spice.SpiceError(f"{table}: expected 11 columns, found {data.shape}")
    time, ck_p, out, lines = data[:, 0], data[:, 1], data[:, 2], data[:, 3:]
    half = bench.vdd / 2
    rises, falls = [], []
    for step, before, after in zip(times, [lower, upper], [upper, lower]):
        changed = [bit for bit in range(8) if ((before ^ after) >> bit) & 1]
        rises.append([line_delays(time, lines[:, bit], half, step, True) for bit in changed if (after >> bit) & 1])
        falls.append([line_delays(time, lines[:, bit], half, step, False) for bit in changed if not (after >> bit) & 1])
    both_ways = [(up, down) for up, down in zip(rises, falls) if up and down]
    if not both_ways:
        raise ValueError(f"no step from {lower} to {upper} moves lines both ways")
    return {
        "out_pct": band_step_half_cycle_pct(time, out, half, times),
        "ck_pct": band_step_half_cycle_pct(time, ck_p, half, times),
        "fall_ps": 1e12 * max(max(delays) for delays in falls),
        "rise_lag_ps": 1e12 * min(min(up) - max(down) for up, down in both_ways),
        "spread_ps": 1e12 * max(max(delays) - min(delays) for delays in rises + falls if delays),
        "cpu_s": bench.cpu_seconds() - cpu_start,
    }


def measure(folder, corner="tt", cwire=None, plot=False, runner=None, top_ready=None):
    """Every DCO figure. top_ready, when given, is called with the top frequency as soon as it is known."""
    bench = DcoBench(folder, corner, cwire, runner=runner)

    # RANGE ENDS
    # Only the top band's first guess is a wild one, so every other run stops tight.
    anchors(bench, [BANDS - 1, 224, 192, 128, 64, 0], tight=True)
    low = bench.ghz(0, 0, 2.0)
    low_guess = bench.points[(0, 0)]["guess_ghz"]
    top_guess = bench.points[(BANDS - 1, 0)]["guess_ghz"]
    high_f32, high = bench.ghz_all([(BANDS - 1, 32, top_guess), (BANDS - 1, FINE_TOP, top_guess)], tight=False)
    if top_ready:
        top_ready(high)
    band0_f32 = bench.ghz(0, 32, low_guess, tight=True)

    # A reversed fine bank is measured through to the end, and band 0 then runs slowest at fine 63.
    polarity = fine_sign(bench.table(), [BANDS - 1])
    if polarity < 0:
        bench.ghz(0, FINE_TOP, low_guess, tight=True)
    table = bench.table()
    slowest = min(ghz for (band, _), ghz in table.items() if band == 0)
    fastest = max(ghz for (band, _), ghz in table.items() if band == BANDS - 1)

    # LOOP WINDOW
    # Its points run shorter. They differ from the range ends' length by up to 2 fine LSB, about
    # as much as the ring's own start moves a point at that length, and the overlap row has ten
    # times that margin.
    bench.skip, bench.cycles = WINDOW_SKIP, WINDOW_CYCLES
    window = loop_window(bench, *LOOP_RANGE_GHZ)
    bench.skip, bench.cycles = SKIP, CYCLES
    table = bench.table()
    polarity = fine_sign(table, [BANDS - 1] + window)
    overlap = overlap_pct([band_range(table, band) for band in reaching(table, window, *LOOP_RANGE_GHZ)])
    fine_steps = fine_range_steps(table, window)

    # BAND STEPS
    # measured after the window, whose guesses come from the fine-0 points before it
    bench.ghz_all([(1, 0, low_guess, True), (BANDS - 2, 0, top_guess, False)])
    pairs = [(0, 1), (BANDS - 2, BANDS - 1)] + list(zip(window, window[1:]))
    steps = band_steps_pct(bench.table(), pairs)

    # FINE BANK AT 4 GHZ
    table = bench.table()
    centre, home = centre_bands(table, window, CENTRE_GHZ)
    if not centre:
        raise spice.SpiceError(f"{corner}: no band reaches {CENTRE_GHZ} GHz")
    start, end = band_range(table, home)
    units = range(UNIT_STEPS.start, UNIT_STEPS.stop + 1)

    def unit(fine):
        name = f"dco_{corner}_b{home}_f{fine}_unit"
        return bench.simulate(home, fine, (start + end) / 2, UNIT_CYCLES, 2 * STEPS_PER_CYCLE, name, tight=True,
                              skip=SKIP)

    # BAND STEPS WHILE RUNNING
    # both runs go alongside the single-unit points
    model = band_model(bench.table())
    with ThreadPoolExecutor(max_workers=bench.runner.limit if bench.runner else 1) as pool:
        unit_runs = {fine: pool.submit(unit, fine) for fine in units}
        step_runs = {lower: pool.submit(band_step, bench, lower, upper, float(model(lower)))
                     for lower, upper in STEP_PAIRS}
        fine_points = {fine: run.result() for fine, run in unit_runs.items()}
        stepped = {lower: run.result() for lower, run in step_runs.items()}
    lsb = fine_lsb(table, centre, {fine: values["frequency_ghz"] for fine, values in fine_points.items()})
    at_centre = fine_points[32]

    figures = {
        "dco_tail_v": bench.start["xdco.tail"],
        "dco_ibias_v": bench.start["ibias"],
        "dco_low_ghz": low,
        "dco_high_ghz": high,
        "dco_band0_f32_ghz": band0_f32,
        "dco_band255_f32_ghz": high_f32,
        "dco_band0_slowest_ghz": slowest,
        "dco_band255_fastest_ghz": fastest,
        "dco_fine_sign": polarity,
        "dco_overlap_pct": overlap,
        "dco_fine_range_steps": fine_steps,
        **lsb,
        "dco_centre_band": home,
        "dco_duty_pct": at_centre["duty_pct"],
        "dco_power_mw": at_centre["power_mw"],
        "dco_band_step_min_pct": min(steps),
        "dco_band_step_max_pct": max(steps),
        "dco_band_step_half_cycle_pct": min(result["out_pct"] for result in stepped.values()),
        "dco_band_step_ck_half_cycle_pct": min(result["ck_pct"] for result in stepped.values()),
        **{f"dco_band_step_{lower}_half_cycle_pct": result["out_pct"] for lower, result in stepped.items()},
        **{f"dco_band_step_{lower}_ck_half_cycle_pct": result["ck_pct"] for lower, result in stepped.items()},
        "dco_band_step_fall_ps": max(result["fall_ps"] for result in stepped.values()),
        "dco_band_step_rise_lag_ps": min(result["rise_lag_ps"] for result in stepped.values()),
        "dco_band_step_line_spread_ps": max(result["spread_ps"] for result in stepped.values()),
        "dco_band_step_cpu_s": (runner.cpu("dco_band_step") if runner
                                else sum(result["cpu_s"] for result in stepped.values())),
        "dco_window_first_band": window[0],
        "dco_window_last_band": window[-1],
        "dco_runs": len(bench.points) + len(fine_points),
        "dco_cpu_s": bench.cpu_seconds(),
    }
    table = [{"band": band, "fine": fine, "ghz": values["frequency_ghz"]}
             for (band, fine), values in sorted(bench.points.items())]
    table += [{"band": home, "fine": fine, "ghz": values["frequency_ghz"]} for fine, values in sorted(fine_points.items())]
    with open(bench.folder / f"dco_table_{corner}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["band", "fine", "ghz"])
        writer.writeheader()
        writer.writerows(table)
    if plot:
        draw(bench, window, bench.folder / f"dco_tuning_{corner}.png")
    figures["table"] = table
    return figures


def draw(bench, window, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, detail) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    for axis, bands in ((whole, sorted({band for band, _ in bench.points})), (detail, window)):
        for fine, colour in ((0, "tab:blue"), (FINE_TOP, "tab:red")):
            codes = [band for band in bands if (band, fine) in bench.points]
            axis.plot(codes, [bench.points[(band, fine)]["frequency_ghz"] for band in codes],
                      ".-" if axis is whole and fine == 0 else ".", color=colour, markersize=3, linewidth=0.8,
                      label=f"fine {fine}")
        axis.set_xlabel("band code")
        axis.grid(alpha=0.3)
    whole.set_ylabel("frequency (GHz)")
    for limit in LOOP_RANGE_GHZ:
        detail.axhline(limit, color="grey", linewidth=0.6)
    whole.legend(fontsize=7)
    whole.set_title(title or f"{bench.corner}, all measured bands", fontsize=8)
    detail.set_title("bands reaching 3.0 to 4.0 GHz", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tuning_points(codes, ghz):
    codes, ghz = np.asarray(codes, dtype=float), np.asarray(ghz, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.shape != ghz.shape:
        raise ValueError("tuning points need codes and frequencies of one equal length, at least two")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(ghz)) and np.all(ghz > 0)):
        raise ValueError("NaN, infinity or a non-positive frequency among the tuning points")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("fine codes are not strictly increasing")
    return codes, ghz


def segment_slope(codes, ghz, segment):
    slope = (ghz[segment + 1] - ghz[segment]) / (codes[segment + 1] - codes[segment])
    if not slope > 0:
        raise ValueError(f"frequency does not rise from fine {codes[segment]:g} to {codes[segment + 1]:g}")
    return slope


def fine_code(codes, ghz, target_ghz):
    """Fractional fine code that gives target_ghz, linear between measured codes, None outside them."""
    codes, ghz = tuning_points(codes, ghz)
    if not ghz[0] <= target_ghz <= ghz[-1]:
        return None
    segment = next(index for index in range(codes.size - 1) if target_ghz <= ghz[index + 1])
    return float(codes[segment] + (target_ghz - ghz[segment]) / segment_slope(codes, ghz, segment))


def fine_gain(codes, ghz, fine):
    """GHz per fine LSB on the measured segment that holds fine."""
    codes, ghz = tuning_points(codes, ghz)
    segment = min(int(np.searchsorted(codes[1:-1], fine, side="left")), codes.size - 2)
    return float(segment_slope(codes, ghz, segment))


def fit(folder, corner, target_ghz, cwire=None, step_ps=None):
    """Band and fractional fine code that give target_ghz, linear between measured fine points."""
    bench = DcoBench(folder, corner, cwire, step_ps)
    anchors(bench, [BANDS - 1, 192, 128, 0])
    model = band_model(bench.table())
    predicted = model(np.arange(BANDS))
    ratio = fine_ratio(bench, int(np.argmin(abs(predicted - target_ghz))), target_ghz)
    codes = (0, 32, FINE_TOP)

    def solve(band):
        guess = float(model(band))
        ghz = [bench.ghz(band, fine, guess) for fine in codes]
        return fine_code(codes, ghz, target_ghz), ghz

    # walk to a band that holds the target, then try the neighbour if the code sits near an end
    band = int(np.argmin(abs(predicted * (1 + ratio / 2) - target_ghz)))
    tried = {}
    while band not in tried:
        tried[band] = solve(band)
        fine, ghz = tried[band]
        if fine is not None:
            break
        if target_ghz < ghz[0] and band > 0:
            band -= 1
        elif target_ghz > ghz[-1] and band < BANDS - 1:
            band += 1
    if tried[band][0] is None:
        raise spice.SpiceError(f"{corner}: {target_ghz} GHz lies outside every band tried")
    fine = tried[band][0]
    neighbour = band + 1 if fine > 3 * FINE_TOP / 4 else band - 1 if fine < FINE_TOP / 4 else None
    if neighbour is not None and 0 <= neighbour < BANDS:
        tried[neighbour] = solve(neighbour)
        if tried[neighbour][0] is not None and abs(tried[neighbour][0] - 32) < abs(fine - 32):
            band = neighbour
    fine, ghz = tried[band]
    return {"band": band, "fine": float(fine), "hz_per_lsb": fine_gain(codes, ghz, fine) * 1e9,
            "points": dict(zip(codes, ghz)), "cpu_s": bench.cpu_seconds()}


def main():
    parser = argparse.ArgumentParser(description="DCO tuning bench")
    parser.add_argument("folder")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--fit", type=float, metavar="GHZ")
    arguments = parser.parse_args()
    if arguments.fit:
        print(fit(arguments.folder, arguments.corner, arguments.fit, arguments.cwire))
        return
    figures = measure(arguments.folder, arguments.corner, arguments.cwire, arguments.plot)
    for name, value in figures.items():
        if name != "table":
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
