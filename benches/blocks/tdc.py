import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure as waveform  # noqa: E402
import spice  # noqa: E402
from blocks import gate, runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "decks" / "tdc.sp"
DESIGN = ROOT / "spice" / "tdc.sp"

# SEQUENCE
SWEEP_PS = (20, 60, 120, 250, 450, 700, 1000, 1400, 1900)  # pin intervals, each in both orders
WRAP_CONVERSIONS = 40
WRAP_SPAN_PS = 24.0             # spread of the fb-first pin intervals in the stopping-point sweep
POWER_INTERVAL_PS = 170.0
POWER_PERIODS = 3
PERIOD_PS = 4000.0
CLK_DIG_DELAY_PS = 2000.0       # clear rises this long after fb, as clk_dig does at lock
# Bench clear after the later pin edge, at nominal and doubled wire loads. ready rises 0.66 ns
# after the later pin edge at tt, 0.96 ns at ss, 0.46 ns at ff and 1.37 ns at ss with doubled
# wire loads, and each clear leaves at least 0.33 ns beyond that. The loop's measurement keeps
# 1.1 ns, which every loop corner allows: at ss the ring's counter can take a whole turn
# wrong, and a change of the sweep's timing moved such a word into the offset (7 ps at ss).
CLEAR_AFTER_PS = 1700.0
CORNER_CLEAR_PS = {"tt": (1100.0, 1300.0), "ss": (1300.0, CLEAR_AFTER_PS), "ff": (1100.0, 1100.0)}
NOMINAL_CWIRE = 1.5e-16
LOCK_CLEAR_AFTER_PS = 1100.0
RECOVER_PS = 450.0              # clear to the next first edge
PULSE_PS = 300.0
EDGE_PS = 20.0
STEP_PS = 5.0
RETRY_STEP_PS = 2.0

GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0
LOCK_CONVERSIONS = 28           # paced fb-first conversions for the loop's offset, in their own run
LOCK_INTERVAL_PS = 25.0         # pin interval at or past the set point, feedback first (4 to 20 ps)
LOCK_SPAN_PS = 75.0             # the loop's start lies 60 ps later than lock
LOCK_SWEEP_PS = (20, 60, 250, 1400)
LOCK_SETPOINT_LSB = 15          # the loop's set point, one turn less one LSB
STAGE3_START = 22               # the counters power up unrelated, and the bench starts them so

# DRIVERS
# Two 2-fin inverters for the block bench; the loop run's drivers (the divider's fb gates,
# which also buffer the reference there) for the gain that the loop run uses.
INVERTERS = """Nref_p1 bench_vdd ref_r ref_m bench_vdd pmos_lvt l=20n nfin=2
Nref_n1 ref_m ref_r 0 0 nmos_lvt l=20n nfin=2
Nref_p2 bench_vdd ref_m ref bench_vdd pmos_lvt l=20n nfin=2
Nref_n2 ref ref_m 0 0 nmos_lvt l=20n nfin=2
Nfb_p1 bench_vdd fb_r fb_m bench_vdd pmos_lvt l=20n nfin=2
Nfb_n1 fb_m fb_r 0 0 nmos_lvt l=20n nfin=2
Nfb_p2 bench_vdd fb_m fb bench_vdd pmos_lvt l=20n nfin=2
Nfb_n2 fb fb_m 0 0 nmos_lvt l=20n nfin=2"""
LOOP_DRIVERS = """Xref_gate ref_r bench_vdd bench_vdd ref_m bench_vdd 0 div_nand3
Xref_drive ref_m ref bench_vdd 0 div_inv4
Xfb_gate fb_r bench_vdd bench_vdd fb_m bench_vdd 0 div_nand3
Xfb_drive fb_m fb bench_vdd 0 div_inv4"""


def clear_after(corner, cwire=None):
    """Bench clear after the later pin edge in ps, linear in the wire load from nominal to doubled."""
    if corner not in CORNER_CLEAR_PS:
        raise ValueError(f"no clear time for corner {corner!r}")
    nominal, doubled = CORNER_CLEAR_PS[corner]
    share = 0.0 if cwire is None else (cwire - NOMINAL_CWIRE) / NOMINAL_CWIRE
    if not (math.isfinite(share) and share > -1):
        raise ValueError(f"wire load {cwire!r}")
    return nominal + (doubled - nominal) * max(0.0, share)


def schedule(wrap=WRAP_CONVERSIONS, paced=(POWER_INTERVAL_PS,) * (POWER_PERIODS + 1), sweep=SWEEP_PS,
             clear_after=CLEAR_AFTER_PS, span=WRAP_SPAN_PS):
    """Conversions as dicts of pin edge times in ps: fb, ref, clear, and the part of the run.

    paced holds the fb-first pin intervals of the conversions paced at the reference period,
    with clear where clk_dig rises; the supply current is averaged from the second of them.
    """
    conversions = []
    time = 100.0
    conversions.append({"part": "start", "fb": time + 50.0, "ref": time + 250.0})
    conversions[-1]["clear"] = conversions[-1]["ref"] + clear_after
    time = conversions[-1]["clear"] + RECOVER_PS

    def add(part, fb_first, interval):
        nonlocal time
        first = time + 50.0
        second = first + interval
        fb, ref = (first, second) if fb_first else (second, first)
        conversions.append({"part": part, "fb": fb, "ref": ref, "clear": second + clear_after})
        time = second + clear_after + RECOVER_PS

    for interval in sweep:
        add("sweep", True, interval)
        add("sweep", False, interval)
    for index in range(wrap):
        add("wrap", True, span * ((index * GOLDEN) % 1.0))

    if len(paced) < 2:
        raise ValueError("the paced part needs two conversions or more")
    start = math.ceil(time / PERIOD_PS) * PERIOD_PS
    for index, interval in enumerate(paced):
        fb = start + index * PERIOD_PS + 100.0
        conversions.append({"part": "paced", "fb": fb, "ref": fb + interval,
                            "clear": fb + CLK_DIG_DELAY_PS})
    power_window = (start + PERIOD_PS + 100.0, start + len(paced) * PERIOD_PS + 100.0)
    stop = power_window[1] + 300.0
    return conversions, power_window, stop


def pwl(edges, width, vdd, digits=1):
    """PWL text for rising edges at the given times (ps), each held high for width."""
    points = [(0.0, 0.0)]
    for edge, high in zip(edges, width):
        rise = edge - EDGE_PS / 2.0
        fall = edge + high - EDGE_PS / 2.0
        points += [(rise, 0.0), (rise + EDGE_PS, vdd), (fall, vdd), (fall + EDGE_PS, 0.0)]
    return " ".join(f"{time:.{digits}f}p {level:g}" for time, level in points)


def initial_state(vdd):
    """Ring at position 0, flags clear, the stage 7 counter at 0 and the stage 3 counter elsewhere."""
    high = {"s0n", "s1p", "s2n", "s3p", "s4n", "s5p", "s6n", "s7p", "turn_b", "clock_in", "count_clock",
            "turn3_b", "clock3_in", "count3_clock", "clock_open", "ref_flag_b", "fb_flag_b", "run_b"}
    low = {"s0p", "s1n", "s2p", "s3n", "s4p", "s5n", "s6p", "s7n", "turn", "clock_in_b", "count_clock_n",
           "count_clock_b", "turn3", "clock3_in_b", "count3_clock_n", "count3_clock_b", "clock_shut",
           "ref_flag", "fb_flag", "run"}
    for bit in range(5):
        high |= {f"c{bit}_b", f"xcount{bit}.m_b"}
        low |= {f"c{bit}", f"xcount{bit}.m"}
        one = bool(STAGE3_START >> bit & 1)
        (high if one else low).update({f"d{bit}", f"xstage3_count{bit}.m"})
        (low if one else high).update({f"d{bit}_b", f"xstage3_count{bit}.m_b"})
    nodes = [(name, vdd) for name in sorted(high)] + [(name, 0.0) for name in sorted(low)]
    return " ".join(f"v(xtdc.{name})={level:g}" for name, level in nodes)


def deck(header, netlist, folder, corner, step=None, drivers=INVERTERS, options="", sequence=None,
         slip7="0 0", slip3="0 0", digits=1, **parts):
    vdd = spice.vdd() if "SIGNOFF_HEADER" in os.environ else spice.CORNERS[corner]["vdd"]
    conversions, power_window, stop = sequence or schedule(**parts)
    # The reference keeps its 50% duty in the paced periods, while fb and clear are short pulses.
    ref_width = [PERIOD_PS / 2.0 if c["part"] == "paced" else PULSE_PS for c in conversions]
    pulse_width = [PULSE_PS] * len(conversions)
    text = Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, design=DESIGN, drivers=drivers,
        ref_pwl=pwl([c["ref"] for c in conversions], ref_width, vdd, digits),
        fb_pwl=pwl([c["fb"] for c in conversions], pulse_width, vdd, digits),
        clear_pwl=pwl([c["clear"] for c in conversions], pulse_width, vdd, digits),
        initial=initial_state(vdd), stop=f"{stop:.0f}p", slip7_pwl=slip7, slip3_pwl=slip3, step=f"{step or STEP_PS:g}p", options=options,
        vdd=f"{vdd:g}", table=Path(folder) / "tdc_table.txt",
        power_from=f"{power_window[0]:.0f}p", power_to=f"{power_window[1]:.0f}p")
    return text, conversions, vdd


# WAVEFORMS
def crossings(time, value, level, rising=True):
    """Interpolated times where value passes level in one direction, none when it never does."""
    direction = "rise" if rising else "fall"
    try:
        return waveform.crossings(time, value, level, direction)
    except ValueError as error:
        # A register bit that holds through its window has no edge there, which is an answer and not a fault.
        if not str(error).startswith("the signal never"):
            raise
        return np.empty(0)


def first_after(times, start, end=np.inf):
    """First edge in [start, end)."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("edge times must be finite and strictly increasing")
    inside = times[(times >= start) & (times < end)]
    if inside.size == 0:
        raise spice.SpiceError(f"no edge between {start * 1e12:.0f} and {end * 1e12:.0f} ps")
    return float(inside[0])


def sample(time, value, at):
    """Value at time at, linear between samples."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise ValueError("sample needs time and value of one equal length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("sample: NaN or infinity in the waveform")
    if np.any(np.diff(time) <= 0):
        raise ValueError("sample: time is not strictly increasing")
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"sample at {at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, value))


def bits_word(time, bits, level, at):
    """Binary word of the bits sampled at time at, bits[0] the LSB."""
    return sum(int(sample(time, bit, at) > level) << index for index, bit in enumerate(bits))


def settled(time, bits, level, start, stop):
    """Last crossing of level by any of the bits inside [start, stop], NaN when none moves."""
    time = np.asarray(time, dtype=float)
    window = (start <= time) & (time <= stop)
    moves = [crossings(time[window], np.asarray(bit, dtype=float)[window], level, rising)
             for bit in bits for rising in (True, False)]
    moves = np.concatenate(moves) if moves else np.empty(0)
    return float(moves.max()) if moves.size else float("nan")


def position(phase):
    """Johnson position 0..15 of phase[7:0], or None for a code with a bubble."""
    if isinstance(phase, bool) or not isinstance(phase, (int, np.integer)) or not 0 <= phase <= 255:
        raise ValueError(f"phase word {phase!r} is not an 8-bit integer")
    bits = [(phase >> bit) & 1 for bit in range(8)]
    ones = sum(bits)
    if bits[7] == 0:
        legal = bits == [1] * ones + [0] * (8 - ones)
        return ones if legal else None
    legal = bits == [0] * (8 - ones) + [1] * ones
    return (16 - ones) % 16 if legal else None


TABLE_COLUMNS = 30


def read_words(folder, conversions, vdd, decode=position):
    time, columns = spice.read_table(Path(folder) / "tdc_table.txt", TABLE_COLUMNS)
    ref, fb, clear, valid, ready, early = columns[:6]
    count, stage3_count, phase = columns[6:11], columns[11:16], columns[16:24]
    check = columns[24]
    stage7_p, stage7_n, stage3_p, stage3_n = columns[26:30]
    half = vdd / 2.0
    ref_up = crossings(time, ref, half)
    fb_up = crossings(time, fb, half)
    clear_up = crossings(time, clear, half)
    valid_up, valid_down = crossings(time, valid, half), crossings(time, valid, half, False)
    ready_up, ready_down = crossings(time, ready, half), crossings(time, ready, half, False)
    words = []
    for conversion in conversions:
        start = min(conversion["fb"], conversion["ref"]) * 1e-12 - 100e-12
        end = conversion["clear"] * 1e-12 + 100e-12
        t_ref, t_fb = first_after(ref_up, start, end), first_after(fb_up, start, end)
        t_clear = first_after(clear_up, start, end)
        t_valid = first_after(valid_up, start, t_clear)
        t_ready = first_after(ready_up, t_valid, t_clear)

        # The word has settled at the last crossing of half supply by any bit before clear.
        t_word = settled(time, count + stage3_count + phase + [early], half, t_valid, t_clear)

        code = bits_word(time, phase, half, t_clear)
        complement = int(round(sample(time, check, t_clear)))
        words.append({
            "part": conversion["part"],
            "interval_ps": (t_ref - t_fb) * 1e12,
            "count": bits_word(time, count, half, t_clear),
            "stage3_count": bits_word(time, stage3_count, half, t_clear),
            "phase": code,
            "complement_ok": complement == 255 - code,
            "position": decode(code),
            "early": int(sample(time, early, t_clear) > half),
            "valid": int(sample(time, valid, t_clear) > half),
            "ready": int(sample(time, ready, t_clear) > half),
            "ready_delay_ps": (t_ready - t_valid) * 1e12,
            "later_to_valid_ps": (t_valid - max(t_ref, t_fb)) * 1e12,
            "word_to_ready_ps": (t_ready - t_word) * 1e12,
            "clear_to_valid_ps": (first_after(valid_down, t_clear) - t_clear) * 1e12,
            "clear_to_ready_ps": (first_after(ready_down, t_clear) - t_clear) * 1e12,
            "ready_to_clear_ps": (t_clear - t_ready) * 1e12,
            # counted stages as they stand held, in supply units, once valid has risen
            "stage7_split": (sample(time, stage7_p, t_valid) - sample(time, stage7_n, t_valid)) / vdd,
            "stage3_split": (sample(time, stage3_p, t_valid) - sample(time, stage3_n, t_valid)) / vdd,
        })
    return words


# FIGURES
def differences(words):
    """Word of each conversion as the logic decodes it from both counters, (T difference) mod 512,
    with the stage whose counter gave it. The first word only loads T, a skipped word reloads it,
    and an illegal code leaves the next word without a T to start from."""
    previous = None
    for word in words:
        for name in ("count", "stage3_count"):
            if not 0 <= word[name] <= 31:
                raise ValueError(f"{name} {word[name]} does not fit five bits")
        if word["position"] is not None and not 0 <= word["position"] <= 15:
            raise ValueError(f"position {word['position']} lies outside one turn")
        current = None if word["position"] is None else (word["count"], word["stage3_count"], word["phase"])
        word["T"] = None if current is None else 16 * word["count"] + word["position"]
        word["counter"] = None if current is None or previous is None else waveform.tdc_counter(previous, current)
        step = None if word["counter"] is None else waveform.tdc_step(previous, current)
        word["word"] = None if step is None else step % 512
        previous = current
    return words


def counter_use(words):
    """Words each counter gave and words skipped between two legal codes."""
    use = {"tdc_stage7_words": 0, "tdc_stage3_words": 0, "tdc_skipped_words": 0}
    previous = None
    for word in words:
        if word["position"] is not None and previous is not None:
            keys = {7: "tdc_stage7_words", 3: "tdc_stage3_words", None: "tdc_skipped_words"}
            if word.get("counter", 0) not in keys:
                raise ValueError(f"counter {word.get('counter')!r} is neither stage 7, stage 3 nor none")
            use[keys[word["counter"]]] += 1
        previous = word["position"]
    return use


def sweep_fit(words):
    """Least-squares solution of word * LSB = |interval| + offset over the sweep words, with
    the design rows, the words and the rows kept."""
    usable = [w for w in words if w["word"] is not None and w["part"] in ("sweep", "wrap")]
    if not usable:
        raise ValueError("no usable sweep word to fit")
    rows, target = [], []
    for word in usable:
        magnitude = word["interval_ps"] if word["early"] else -word["interval_ps"]
        rows.append([magnitude, 1.0 if word["early"] else 0.0, 0.0 if word["early"] else 1.0])
        # A ring that hardly ran can read one step back, which the modulo turns into 511.
        target.append(word["word"] - 512 if word["word"] >= 384 else word["word"])
    rows, target = np.array(rows), np.array(target, dtype=float)
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(target))):
        raise ValueError("NaN or infinity among the sweep words")
    keep = np.ones(len(target), bool)
    for _ in range(3):
        if np.count_nonzero(keep) < 3 or not (rows[keep, 1].any() and rows[keep, 2].any()):
            raise ValueError("the fit needs words of both edge orders")
        solution, *_ = np.linalg.lstsq(rows[keep], target[keep], rcond=None)
        residual = target - rows @ solution
        keep = np.abs(residual) < 8.0
    if not solution[0] > 0:
        raise ValueError(f"the words fall as the interval grows (slope {solution[0]:.4g} per ps)")
    return solution, rows, target, keep


def fit(words):
    """LSB and the intercept of each edge order from word * LSB = |interval| + offset."""
    (slope, fb_intercept, ref_intercept), *_ = sweep_fit(words)
    return 1.0 / slope, fb_intercept / slope, ref_intercept / slope


def lsb_sigma(words):
    """Standard error of the LSB (ps) from the scatter of the sweep words about their line."""
    solution, rows, target, keep = sweep_fit(words)
    rows, target = rows[keep], target[keep]
    if len(target) <= 3:
        raise ValueError("the LSB's error needs more than three sweep words")
    scatter = np.sum((target - rows @ solution) ** 2) / (len(target) - 3)
    slope_variance = scatter * np.linalg.inv(rows.T @ rows)[0, 0]
    return float(np.sqrt(slope_variance) / solution[0] ** 2)


def wrap_figures(words, lsb, offset_fb):
    """Stopping-point sweep: words off by a turn, largest running sum of the error and the widest gap
    between stopping points over one turn, both in LSB. One wrong T spoils two successive words."""
    if not (np.isfinite(lsb) and lsb > 0 and np.isfinite(offset_fb)):
        raise ValueError(f"LSB {lsb} and offset {offset_fb} must be finite, the LSB positive")
    sweep = [w for w in words if w["part"] == "wrap" and w["word"] is not None]
    if not sweep:
        raise ValueError("no usable word in the stopping-point sweep")
    running, worst, errors, stop, phases = 0.0, 0.0, 0, 0.0, []
    for word in sweep:
        expected = (word["interval_ps"] + offset_fb) / lsb
        error = word["word"] - expected
        if not np.isfinite(error):
            raise ValueError("NaN or infinity in the stopping-point sweep")
        if abs(error) > 8.0:
            errors += 1
            error -= 16.0 * round(error / 16.0)
        running += error
        worst = max(worst, abs(running))
        stop += expected
        phases.append(stop % 16.0)
    ordered = np.sort(np.array(phases))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 16.0]]))
    return errors, worst, float(gaps.max())


def bad_words(words):
    """Conversions not valid and ready at clear, with a mismatched complement or an illegal code."""
    return len([w for w in words
                if not (w["valid"] and w["ready"] and w["complement_ok"]) or w["position"] is None])


def timing(words):
    """Timing figures in ps over every conversion after the first, the worst of each."""
    timed = [w for w in words if w["part"] != "start"]
    if not timed:
        raise ValueError("no timed conversion")
    settling = [w["word_to_ready_ps"] for w in timed if not math.isnan(w["word_to_ready_ps"])]
    if not settling:
        raise ValueError("no word bit moved in any conversion")
    return {
        "tdc_ready_delay_ps": float(np.mean([w["ready_delay_ps"] for w in timed])),
        "tdc_ready_delay_min_ps": min(w["ready_delay_ps"] for w in timed),
        "tdc_edge_to_valid_ps": max(w["later_to_valid_ps"] for w in timed),
        "tdc_word_to_ready_ps": min(settling),
        "tdc_clear_to_valid_ps": min(w["clear_to_valid_ps"] for w in timed),
        "tdc_clear_to_ready_ps": min(w["clear_to_ready_ps"] for w in timed),
    }


def ready_margin(words):
    """Least time in ps from ready rising to clear over the swept conversions, the bench's own timing."""
    swept = [w["ready_to_clear_ps"] for w in words if w["part"] in ("sweep", "wrap")]
    if not swept or not np.all(np.isfinite(swept)):
        raise ValueError("no finite ready-to-clear time among the swept conversions")
    return min(swept)


def device_count():
    """Transistors in one tdc, leaf cells expanded."""
    cells = {}
    for path in sorted((ROOT / "build" / "xschem").glob("tdc_*.spice")):
        lines = path.read_text().splitlines()
        cells[path.stem] = sum(1 for line in lines if line[:1].upper() == "N")
    total = 0
    for line in DESIGN.read_text().splitlines():
        if line[:1].upper() == "X":
            cell = line.split(";")[0].split()[-1]
            if cell not in cells:
                raise spice.SpiceError(f"leaf {cell} has no netlist in build/xschem")
            total += cells[cell]
    return total


def simulate(folder, corner, cwire, step=None, decode=position, runner=None, part="tdc", **parts):
    """Run the conversion schedule and return the words and the log's figures.

    With no step given the bench's own step is tried first and the short one after a stall;
    a given step is the only one tried, since a caller that names it compares at that step.
    """
    folder = Path(folder)
    header, netlist = spice.environment(folder, corner, cwire)
    run = (lambda text: runner(text, folder, "tdc", part)) if runner else (lambda text: spice.run(text, folder, "tdc"))
    try:
        text, conversions, vdd = deck(header, netlist, folder, corner, step, **parts)
        log = run(text)
    except spice.SpiceError as error:
        # BSIM-CMG can stall at an input edge with the long step; the short step gets through.
        if step is not None or "Timestep too small" not in str(error):
            raise
        text, conversions, vdd = deck(header, netlist, folder, corner, RETRY_STEP_PS, **parts)
        log = run(text)
    found = spice.figures(log)
    if "supply_current" not in found:
        raise spice.SpiceError("tdc deck gave no supply current")
    return differences(read_words(folder, conversions, vdd, decode)), found, vdd


# FINE STOPS
# Counted edges as the ring's advance in LSB from its start at position 0, all in the second
# turn so that every edge is reached with the feedback first at every corner.
EDGES = {"7/8": (7, 23.5), "15/0": (7, 31.5), "3/4": (3, 19.5), "11/12": (3, 27.5)}
# LSB and fb-first offset (ps) at nominal and doubled wire loads from the note's table. They only
# aim the first two stops of each edge; the stops then bisect onto the edge from the phase word.
CORNER_AIM_PS = {"tt": ((11.72, 160.1), (15.65, 220.1)), "ss": ((15.86, 232.3), (21.99, 335.4)),
                 "ff": ((8.85, 112.3), (11.83, 147.9))}
STOP_START_PS = 100.0
STOP_TAIL_PS = 450.0            # clear to the end of a stop run, past the fall of ready
LOCATE_PS = 0.2                 # bracket of the edge before the fine steps
FINE_STEP_PS = 0.1
FINE_HALF_SPAN_PS = 0.5
AIM_TRIES = 6
STAGE3_OFFSET = 16 * STAGE3_START + 4     # T3 - T7 at the start state


def aim(corner, cwire, edge):
    """First guess of the fb-first pin interval (ps) that stops the ring on edge, and the LSB."""
    if corner not in CORNER_AIM_PS or edge not in EDGES:
        raise ValueError(f"no aim for corner {corner!r} and edge {edge!r}")
    share = 0.0 if cwire is None else (cwire - NOMINAL_CWIRE) / NOMINAL_CWIRE
    if not (math.isfinite(share) and share > -1):
        raise ValueError(f"wire load {cwire!r}")
    (lsb, offset), (lsb_doubled, offset_doubled) = CORNER_AIM_PS[corner]
    share = max(0.0, share)
    lsb += (lsb_doubled - lsb) * share
    offset += (offset_doubled - offset) * share
    return EDGES[edge][1] * lsb - offset, lsb


def stop_sequence(interval_ps, clear_after):
    """One fb-first conversion from the start state, as schedule gives its conversions."""
    if not (math.isfinite(interval_ps) and interval_ps > 0):
        raise ValueError(f"a stop needs a positive fb-first interval, not {interval_ps!r}")
    fb = STOP_START_PS
    ref = fb + interval_ps
    conversion = {"part": "stop", "fb": fb, "ref": ref, "clear": ref + clear_after}
    return [conversion], (fb, conversion["clear"]), conversion["clear"] + STOP_TAIL_PS


def stop_turn(word, edge):
    """T of a stop word as its phase word places it beside edge, the number nearest the edge
    whose position the logic reads from the phase word."""
    base = math.floor(EDGES[edge][1]) - 7
    return base + (waveform.johnson_position(word["phase"]) - base) % 16


def stop_check(word, edge):
    """Counter chosen for a stop and the error of each counter in turns against its phase word.

    The difference is taken from a word at position 5 with the start state's counts, which lies
    clear of both edges, so the stop alone decides the counter as the logic would.
    """
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}")
    expected = stop_turn(word, edge)
    reference = (0, STAGE3_START, 0b00011111)
    current = (word["count"], word["stage3_count"], word["phase"])
    counter = waveform.tdc_counter(reference, current)
    step = waveform.tdc_step(reference, current)
    _, totals = waveform.tdc_totals(current)
    stage7, stage3 = totals[7], totals[3]
    turns7 = ((stage7 - expected + 256) % 512 - 256) / 16
    turns3 = ((stage3 - STAGE3_OFFSET - expected + 256) % 512 - 256) / 16
    return {"counter": counter, "chosen_ok": step == expected - 5, "turns7": turns7, "turns3": turns3}


def stop_word(folder, corner, cwire, interval_ps, runner=None, step=None):
    """Word of one conversion from the start state with the given fb-first pin interval (ps)."""
    sequence = stop_sequence(interval_ps, clear_after(corner, cwire))
    words, _, _ = simulate(folder, corner, cwire, step=step, runner=runner, part="tdc_stops",
                           sequence=sequence, digits=6)
    word = dict(words[0], aim_ps=interval_ps)
    word["bubble"] = word["position"] is None
    return word


def after_edge(word, edge):
    """True when the stop lies past edge as the phase word reads it."""
    return stop_turn(word, edge) > EDGES[edge][1]


def locate(folder, corner, cwire, edge, runner=None, resolution_ps=LOCATE_PS, step=None):
    """Bracket of fb-first pin intervals (ps) around edge, at most resolution_ps wide, with the
    words of every stop run on the way. The first two stops are aimed from the corner's figures
    one LSB apart and moved by an LSB until they straddle the edge."""
    guess, lsb = aim(corner, cwire, edge)
    folder = Path(folder)
    words = []

    def run(interval):
        word = stop_word(folder / f"stop{len(words):02d}", corner, cwire, interval, runner, step)
        words.append(word)
        return word

    low, high = guess - lsb / 2.0, guess + lsb / 2.0
    for _ in range(AIM_TRIES):
        low_after, high_after = after_edge(run(low), edge), after_edge(run(high), edge)
        if not low_after and high_after:
            break
        shift = -lsb if low_after else lsb
        low, high = low + shift, high + shift
    else:
        raise spice.SpiceError(f"the stops found no bracket of edge {edge} in {AIM_TRIES} tries")
    while high - low > resolution_ps:
        middle = (low + high) / 2.0
        if after_edge(run(middle), edge):
            high = middle
        else:
            low = middle
    return low, high, words


def fine_stops(folder, corner, cwire, edge, runner=None, step=None):
    """Stops bisected onto edge from the phase word and then stepped across it by FINE_STEP_PS,
    each a run of its own from the start state, with the pin interval of the edge (ps)."""
    low, high, words = locate(folder, corner, cwire, edge, runner, step=step)
    middle = (low + high) / 2.0
    steps = round(FINE_HALF_SPAN_PS / FINE_STEP_PS)
    for index in range(-steps, steps + 1):
        interval = middle + index * FINE_STEP_PS
        words.append(stop_word(Path(folder) / f"fine{index + steps:02d}", corner, cwire, interval, runner, step))
    for word in words:
        word.update(stop_check(word, edge), edge=edge)
    return middle, words


def fine_figures(found):
    """Figures of the fine stops from {edge: (pin interval, words)}: stops whose chosen count
    disagrees with the phase word, stops where the counter not chosen is off by a turn, illegal
    codes, and for each edge its pin interval and the stop that held the counted stage nearest
    its midpoint (the least |p - n| of the stage in supply units)."""
    if set(found) != set(EDGES):
        raise ValueError(f"fine stops of edges {sorted(found)}, not {sorted(EDGES)}")
    figures = {"tdc_fine_stops": 0, "tdc_fine_errors": 0, "tdc_fine_unread_slips": 0, "tdc_fine_bubbles": 0}
    for edge, (interval, words) in found.items():
        if not words or not math.isfinite(interval):
            raise ValueError(f"no fine stop at edge {edge}")
        stage = EDGES[edge][0]
        name = edge.replace("/", "_")
        figures["tdc_fine_stops"] += len(words)
        figures["tdc_fine_errors"] += sum(1 for w in words if not w["chosen_ok"])
        unread = {7: "turns3", 3: "turns7"}
        figures["tdc_fine_unread_slips"] += sum(1 for w in words if w[unread[w["counter"]]] != 0)
        figures["tdc_fine_bubbles"] += sum(1 for w in words if w["bubble"])
        figures[f"tdc_fine_edge_{name}_ps"] = interval
        splits = [abs(w[f"stage{stage}_split"]) for w in words]
        if not np.all(np.isfinite(splits)):
            raise ValueError(f"NaN among the stage splits at edge {edge}")
        figures[f"tdc_fine_split_{name}"] = float(min(splits))
    return figures


# FORCED SLIPS
# Targets of T from the start state for a slip forced on each counter after the first word. The
# first stop is aimed at the slipped counter's own counting edge, the middle of the two positions
# where the other counter gives the next difference. A stop aimed a quarter LSB to one side
# landed on the other side at tt, because a run of several conversions takes other time steps
# than the single stop that found the edge. The later stops lie mid-way between the zones
# (T = 6 mod 16) or on the other counter's edge, so later differences come again from the
# slipped one.
SLIP_TARGETS = {7: ("15/0", (54.0, 70.0, 92.0)), 3: ("11/12", (54.0, 80.0, 102.0))}
SLIP_AMPS = 400e-6             # 100 uA for 40 ps did not overturn the open clock latch at ff
SLIP_WIDTH_PS = 80.0
SLIP_GAP_PS = 100.0
SLIP_MOST_TURNS = 4
SLIP_AFTER_CLEAR_PS = 150.0


def slip_sequence(first_ps, intervals_ps, clear_after):
    """Conversions paced as in the sweep from the start state, the first at first_ps and the rest
    at intervals_ps, all fb first, and the time (ps) of the slip after the first word."""
    conversions = []
    time = STOP_START_PS
    for interval in (first_ps, *intervals_ps):
        if not (math.isfinite(interval) and interval > 0):
            raise ValueError(f"a slip run needs positive fb-first intervals, not {interval!r}")
        conversions.append({"part": "slip", "fb": time, "ref": time + interval, "clear": time + interval + clear_after})
        time = conversions[-1]["clear"] + RECOVER_PS + 50.0
    slip_at = conversions[0]["clear"] + SLIP_AFTER_CLEAR_PS
    return (conversions, (conversions[0]["fb"], conversions[-1]["clear"]), conversions[-1]["clear"] + STOP_TAIL_PS), slip_at


def slip_pwl(at_ps):
    """Current pulled out of a clock node for SLIP_WIDTH_PS at at_ps and then pushed in for as long,
    5 ps edges. The clock rises once whichever level the stop left it at: a high clock rises
    again after the pull, a low one rises with the push."""
    points = [(0.0, 0.0)]
    for start, level in ((at_ps, SLIP_AMPS), (at_ps + SLIP_WIDTH_PS + SLIP_GAP_PS, -SLIP_AMPS)):
        points += [(start, 0.0), (start + 5.0, level), (start + SLIP_WIDTH_PS, level),
                   (start + SLIP_WIDTH_PS + 5.0, 0.0)]
    return " ".join(f"{time:.1f}p {level:g}" for time, level in points)


def forced_slip(folder, corner, cwire, counter, edge_ps, runner=None, step=None):
    """Words of a run in which counter slips while the ring is held after its first word, with
    the errors in turns of every difference against the pin intervals and the slip seen in the
    counters' offset."""
    edge, targets = SLIP_TARGETS[counter]
    _, lsb = aim(corner, cwire, edge)
    offset = EDGES[edge][1] * lsb - aim(corner, cwire, edge)[0]
    first = EDGES[edge][1]
    intervals = [(target - previous) * lsb - offset for previous, target in zip((first, *targets), targets)]
    sequence, slip_at = slip_sequence(edge_ps, intervals, clear_after(corner, cwire))
    pulses = {f"slip{counter}": slip_pwl(slip_at)}
    words, _, _ = simulate(folder, corner, cwire, step=step, decode=waveform.johnson_position, runner=runner,
                           part="tdc_slips",
                           sequence=sequence, digits=6, **pulses)
    return slip_figures(words, lsb, offset, counter)


def slip_figures(words, lsb, offset, counter):
    """Differences off by a turn after a forced slip, and the turns the slip put on the counter:
    the difference of the two counters' T moves by whole turns from the first word to the second,
    up by stage 3's and down by stage 7's."""
    if len(words) < 3 or any(w["position"] is None for w in words):
        raise spice.SpiceError("a slip run needs three legal words or more")
    if not (np.isfinite(lsb) and lsb > 0 and np.isfinite(offset)):
        raise ValueError(f"LSB {lsb} and offset {offset} must be finite, the LSB positive")
    errors = 0
    for word in words[1:]:
        if word["word"] is None:
            continue
        expected = (word["interval_ps"] + offset) / lsb
        signed = word["word"] - 512 if word["word"] >= 384 else word["word"]
        errors += abs(signed - expected) > 8.0

    def apart(word):
        _, totals = waveform.tdc_totals((word["count"], word["stage3_count"], word["phase"]))
        return (totals[3] - totals[7]) % 512

    moved = (apart(words[1]) - apart(words[0])) % 512
    turns = (moved if counter == 3 else -moved % 512) / 16
    # the pulse can toggle the first flop more than once (two or three turns at ss, doubled wire loads)
    slipped = turns == int(turns) and 1 <= turns <= SLIP_MOST_TURNS
    read = [w["counter"] for w in words[1:]]
    return {"errors": errors, "slipped": slipped, "turns": int(turns) if slipped else 0, "counters": read,
            "words": words}


def lock_intervals(count=LOCK_CONVERSIONS):
    """Pin intervals of the paced conversions: from the set point to the loop's start and a
    little beyond, stepped by the golden ratio so that the ring stops at most positions of its turn."""
    return [LOCK_INTERVAL_PS - LOCK_SPAN_PS * ((index * GOLDEN) % 1.0) for index in range(count)]


def lock_sweep(folder, corner="tt", cwire=None, step_ps=None, options=""):
    """Words of the short interval sweep in both edge orders for the loop's LSB and reference-first
    offset. Two paced conversions close the run, as every schedule has them."""
    words, _, _ = simulate(folder, corner, cwire, step=step_ps, decode=waveform.johnson_position, options=options,
                           wrap=0, paced=lock_intervals(2), sweep=LOCK_SWEEP_PS, drivers=LOOP_DRIVERS,
                           clear_after=LOCK_CLEAR_AFTER_PS)
    return words


def lock_train(folder, corner="tt", cwire=None, step_ps=None, options=""):
    """Words of the conversions paced as in the loop, over the loop's own intervals, for the
    fb-first offset at lock."""
    words, _, _ = simulate(folder, corner, cwire, step=step_ps, decode=waveform.johnson_position, options=options,
                           wrap=0, paced=lock_intervals(), sweep=(), drivers=LOOP_DRIVERS,
                           clear_after=LOCK_CLEAR_AFTER_PS)
    return words


def lock_figures(sweep_words, train_words):
    """LSB, the fb-first offset at lock with its standard error and the reference-first offset,
    in ps, from the words of lock_sweep and lock_train."""
    lsb, _, offset_ref = fit(sweep_words)
    offset, sigma, positions, turns = lock_offset(train_words, lsb)
    return {"lsb_ps": lsb, "offset_fb_ps": offset, "offset_fb_sigma_ps": sigma, "offset_ref_ps": offset_ref,
            "stop_positions": positions, "paced_turns": turns,
            "paced_words": len([w for w in train_words if w["part"] == "paced"]) - 1,
            "residue_span_ps": residue_span(train_words, lsb, offset),
            "lock_sigma_ps": lock_sigma(sweep_words, sigma, LOCK_SETPOINT_LSB)}


def lock_sigma(sweep_words, offset_sigma, setpoint_lsb):
    """Uncertainty (ps) of the lock phase, setpoint_lsb LSB less the fb-first offset: the offset's
    standard error and setpoint_lsb times the LSB's standard error from the sweep."""
    if not (np.isfinite(offset_sigma) and offset_sigma >= 0):
        raise ValueError(f"the offset's error {offset_sigma!r} must be finite and not negative")
    return float(math.hypot(offset_sigma, setpoint_lsb * lsb_sigma(sweep_words)))


def paced_residues(words, lsb):
    """word * LSB - interval (ps) of each paced conversion after the first, which still spans the
    run's start.

    A skipped word (both counters near their edges at one of its stops) is bridged: the T
    difference over it and the next conversion, from a counter clear of its edge at both outer
    stops, is shared equally between the two, so the running sum is exact after the pair.
    """
    paced = [w for w in words if w["part"] == "paced"]
    if len(paced) < 9:
        raise spice.SpiceError(f"{len(paced) - 1} paced conversions after the first, 8 needed")
    if not all(w["early"] for w in paced[1:]):
        raise spice.SpiceError("a paced conversion came reference first")
    residue, index = [], 1
    while index < len(paced):
        word = paced[index]
        if word["word"] is not None:
            residue.append(word["word"] * lsb - word["interval_ps"])
            index += 1
            continue
        before, after = paced[index - 1], paced[index + 1] if index + 1 < len(paced) else None
        if word.get("position") is None or before.get("position") is None or after is None \
                or after.get("position") is None:
            raise spice.SpiceError("a paced conversion gave no usable word")
        span = waveform.tdc_step(*[(w["count"], w["stage3_count"], w["phase"]) for w in (before, after)])
        if span is None:
            raise spice.SpiceError("no counter was clear of its edge across a skipped paced word")
        share = ((span % 512) * lsb - word["interval_ps"] - after["interval_ps"]) / 2.0
        residue += [share, share]
        index += 2
    residue = np.array(residue, dtype=float)
    if not np.all(np.isfinite(residue)):
        raise ValueError("NaN or infinity among the paced conversions")
    return residue


def lock_offset(words, lsb):
    """Feedback-first offset in ps from the paced conversions with its standard error, the stop
    positions they visit and the words off by a counter turn.

    The ring carries its residue from one conversion to the next, so the running sum of
    word * LSB - interval grows by the offset each conversion and stays within one LSB of that
    line. The offset is the slope of a straight line through the running sum, which leaves out
    both end residues. Its standard error comes from the scatter of the sum about the line.
    """
    if not (np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"LSB {lsb} must be finite and positive")
    paced = [w for w in words if w["part"] == "paced"][1:]
    residue = paced_residues(words, lsb)
    # A count slipped by one puts a whole turn (16 LSB) on one word. It is counted and taken
    # off, so that it shows as a TDC fault and not as an offset spread over every loop word.
    turns = np.round((residue - np.median(residue)) / (16 * lsb))
    residue -= turns * 16 * lsb
    running = np.cumsum(residue)
    slope, sigma = waveform.line_slope(running)
    return slope, sigma, len({w["T"] % 16 for w in paced}), int(np.count_nonzero(turns))


def residue_span(words, lsb, offset):
    """Span in ps of the paced train's running sum about the line of slope offset, which is the
    widest difference of ring residues that two ends of a loop's running sum can carry.
    An ideal quantiser gives one LSB. A count slipped by a turn is taken off as in lock_offset."""
    if not (np.isfinite(lsb) and lsb > 0 and np.isfinite(offset)):
        raise ValueError(f"LSB {lsb} and offset {offset} must be finite, the LSB positive")
    residue = paced_residues(words, lsb)
    residue -= np.round((residue - np.median(residue)) / (16 * lsb)) * 16 * lsb
    about = np.cumsum(residue - offset)
    return float(np.ptp(np.concatenate(([0.0], about))))


def edge_part(folder, corner, cwire, edge, runner):
    """Fine stops of one edge, and the forced slip that starts from it where there is one."""
    folder = Path(folder) / f"edge{edge.replace('/', '_')}"
    interval, words = fine_stops(folder, corner, cwire, edge, runner)
    slips = [forced_slip(folder / f"slip{counter}", corner, cwire, counter, interval, runner)
             for counter, (start, _) in SLIP_TARGETS.items() if start == edge]
    return interval, words, slips


def stops_part(folder, corner, cwire, runner):
    """Figures of the fine stops and forced slips, every edge in a thread of its own."""
    with ThreadPoolExecutor(max_workers=len(EDGES)) as pool:
        parts = {edge: pool.submit(edge_part, folder, corner, cwire, edge, runner) for edge in EDGES}
        found = {edge: part.result() for edge, part in parts.items()}
    figures = fine_figures({edge: (interval, words) for edge, (interval, words, _) in found.items()})
    slips = [slip for _, _, edge_slips in found.values() for slip in edge_slips]
    figures["tdc_forced_slips"] = sum(1 for slip in slips if slip["slipped"])
    figures["tdc_forced_slip_turns"] = sum(slip["turns"] for slip in slips)
    # a run whose pulse left the counter as it was shows nothing, so it counts as an error
    figures["tdc_forced_slip_errors"] = sum(slip["errors"] + (not slip["slipped"]) for slip in slips)
    figures["tdc_stop_words"] = [w for _, words, _ in found.values() for w in words]
    figures["tdc_slip_runs"] = slips
    return figures


def measure(folder, corner="tt", cwire=None, runner=None):
    runner = runner or runs.Runner()
    clear = clear_after(corner, cwire)
    with ThreadPoolExecutor(max_workers=2) as pool:
        stops = pool.submit(stops_part, Path(folder) / "stops", corner, cwire, runner)
        seeds = pool.submit(seed_measure, folder, corner, cwire, runner)
        words, found, vdd = simulate(folder, corner, cwire, runner=runner, clear_after=clear)
        stopped = stops.result()
        seed_values = seeds.result()

    lsb, offset_fb, offset_ref = fit(words)
    errors, running, gap = wrap_figures(words, lsb, offset_fb)
    return {
        "tdc_lsb_ps": lsb,
        "tdc_ring_ghz": 1e3 / (16.0 * lsb),
        "tdc_offset_fb_first_ps": offset_fb,
        "tdc_offset_ref_first_ps": offset_ref,
        **timing(words),
        "tdc_power_mw": abs(found["supply_current"]) * vdd * 1e3,
        "tdc_wrap_errors": errors + stopped["tdc_fine_errors"],
        "tdc_sum_error_lsb": running,
        "tdc_wrap_gap_lsb": gap,
        "tdc_bad_words": bad_words(words),
        **counter_use(words),
        **stopped,
        "tdc_devices": device_count(),
        "tdc_clear_after_ps": clear,
        "tdc_ready_to_clear_ps": ready_margin(words),
        "tdc_cpu_s": runner.cpu("tdc"),
        "tdc_stops_cpu_s": runner.cpu("tdc_stops", "tdc_slips"),
        "tdc_stop_runs": runner.count("tdc_stops", "tdc_slips"),
        **seed_values,
        "tdc_words": words,
    }


# BISECTION
BISECT_EDGES = ("7/8", "15/0")
BISECT_PS = 1e-4


def bisect(folder, corner, cwire, runner):
    """Stops bisected onto stage 7's copy decision at 7/8 and 15/0 to BISECT_PS, with the words
    at both ends of each final bracket checked against their phase words."""
    folder = Path(folder)

    def one(edge):
        low, high, words = locate(folder / f"edge{edge.replace('/', '_')}", corner, cwire, edge, runner, BISECT_PS)
        ends = [next(w for w in reversed(words) if w["aim_ps"] == end) for end in (low, high)]
        return [dict(w, **stop_check(w, edge), edge=edge) for w in ends], len(words)

    with ThreadPoolExecutor(max_workers=len(BISECT_EDGES)) as pool:
        return {edge: part.result() for edge, part in zip(BISECT_EDGES, [pool.submit(one, e) for e in BISECT_EDGES])}


# MISMATCH SEEDS
# Each seed is a short run: a stopping-point sweep of about a turn and two paced conversions,
# the longer of which sets the seed's LSB. The TDC's devices each draw their own threshold
# offset, the bench's drivers none.
SEEDS = tuple(range(1, 11))
SIGMA_V = 0.015
SEED_CORNERS = ("ss", "ff")
SEED_CONVERSIONS = 10
SEED_SPAN_PS = 300.0            # over a turn at ss, so ten stops fall all round it at both corners
SEED_PACED_PS = (POWER_INTERVAL_PS, 700.0)
SEED_STEP_PS = {"ss": STEP_PS, "ff": RETRY_STEP_PS}     # ff stalls at 5 ps
SEED_COLUMNS = TABLE_COLUMNS    # the deck also writes the counted stages, which the seeds do not read
TURN_LIMIT_LSB = 8.0


def seed_words(folder, conversions, vdd):
    """Both counters, the phase word and its checks at each clear, with the pin interval."""
    time, columns = spice.read_table(Path(folder) / "tdc_table.txt", SEED_COLUMNS)
    # Steps shorter than the table's ten digits print one time twice, and the later row is kept.
    keep = np.append(np.diff(time) != 0, True)
    time, columns = time[keep], [column[keep] for column in columns]
    ref, fb, clear, valid, ready, early = columns[:6]
    count, stage3_count, phase, check = columns[6:11], columns[11:16], columns[16:24], columns[24]
    half = vdd / 2.0
    ref_up, fb_up, clear_up, ready_up = (crossings(time, signal, half) for signal in (ref, fb, clear, ready))
    words = []
    for conversion in conversions:
        start = min(conversion["fb"], conversion["ref"]) * 1e-12 - 100e-12
        end = conversion["clear"] * 1e-12 + 100e-12
        t_clear = first_after(clear_up, start, end)
        t_ref, t_fb = first_after(ref_up, start, end), first_after(fb_up, start, end)
        inside = ready_up[(ready_up > max(t_ref, t_fb)) & (ready_up < t_clear)]
        code = bits_word(time, phase, half, t_clear)
        words.append({
            "interval_ps": (t_ref - t_fb) * 1e12,
            "ready_after_edge_ps": (inside[0] - max(t_ref, t_fb)) * 1e12 if inside.size else float("nan"),
            "count": bits_word(time, count, half, t_clear),
            "stage3_count": bits_word(time, stage3_count, half, t_clear),
            "phase": code,
            "usable": (sample(time, valid, t_clear) > half and sample(time, ready, t_clear) > half
                       and sample(time, early, t_clear) > half and position(code) is not None
                       and int(round(sample(time, check, t_clear))) == 255 - code),
        })
    return words


def seed_line(pairs):
    """LSB and fb-first offset in ps from word * LSB = interval + offset, words a turn off left out."""
    if len(pairs) < 3:
        raise ValueError(f"{len(pairs)} words, the LSB needs 3 or more")
    interval, word = np.array(pairs, dtype=float).T
    if not (np.all(np.isfinite(interval)) and np.all(np.isfinite(word))):
        raise ValueError("NaN or infinity among the seed's words")
    rows = np.column_stack([interval, np.ones_like(interval)])

    # start from the line through two words that most other words lie near, since a seed whose
    # register failed can have a third of its words a turn or more off
    keep = np.zeros(len(word), bool)
    for first, second in itertools.combinations(range(len(word)), 2):
        if interval[second] == interval[first]:
            continue
        slope = (word[second] - word[first]) / (interval[second] - interval[first])
        near = np.abs(word - word[first] - slope * (interval - interval[first])) < TURN_LIMIT_LSB
        if slope > 0 and np.count_nonzero(near) > np.count_nonzero(keep):
            keep = near
    for _ in range(3):
        if np.count_nonzero(keep) < 3 or np.ptp(interval[keep]) <= 0:
            raise ValueError("the seed's words need three or more intervals of some spread")
        (slope, intercept), *_ = np.linalg.lstsq(rows[keep], word[keep], rcond=None)
        keep = np.abs(word - rows @ np.array([slope, intercept])) < TURN_LIMIT_LSB
    if not slope > 0:
        raise ValueError(f"the words fall as the interval grows (slope {slope:.4g} per ps)")
    return 1.0 / slope, intercept / slope


def seed_figures(words):
    """Figures of one seed's conversions, each T difference against its pin interval.

    A pair of words is off by a turn when the difference that measure.tdc_step takes, or either
    counter's own difference where its stage was clear of its edge at both stops, lies more than
    half a turn from the interval's. A word is bad when it is not usable or when its two counters
    and its phase word disagree on T, which a slip or a latch left unwritten shows.
    """
    if len(words) < 4:
        raise ValueError(f"{len(words)} conversions, a seed needs 4 or more")
    totals = []
    for word in words:
        total = (word["count"], word["stage3_count"], word["phase"])
        position_now, stages = waveform.tdc_totals(total)
        totals.append((total, stages[7], stages[3], position_now))
        if not np.isfinite(word["interval_ps"]):
            raise ValueError(f"seed conversion with interval {word['interval_ps']!r} ps")

    # counters against the phase word
    agreement = [(stage7 - stage3) % 512 for _, stage7, stage3, _ in totals]
    usual = max(set(agreement), key=agreement.count)
    bad = sum(1 for word, key in zip(words, agreement)
              if not word["usable"] or position(word["phase"]) is None or key != usual)

    # differences against the pin interval
    steps = []
    for (then, stage7_then, stage3_then, at_then), (now, stage7_now, stage3_now, at_now), word in zip(
            totals, totals[1:], words[1:]):
        candidates = [waveform.tdc_step(then, now)]
        if waveform.counter_clear(7, at_then, at_now):
            candidates.append(waveform.word_difference(stage7_now, stage7_then))
        if waveform.counter_clear(3, at_then, at_now):
            candidates.append(waveform.word_difference(stage3_now, stage3_then))
        steps.append((word["interval_ps"], candidates))
    clean = [word["usable"] and position(word["phase"]) is not None for word in words]
    taken = [(interval, found[0]) for (interval, found), then, now in zip(steps, clean, clean[1:])
             if found[0] is not None and then and now]
    lsb, offset = seed_line(taken)
    wrap_errors, running, worst = 0, 0.0, 0.0
    for interval, found in steps:
        expected = (interval + offset) / lsb
        errors = [value - expected for value in found if value is not None]
        if any(abs(error) > TURN_LIMIT_LSB for error in errors):
            wrap_errors += 1
        if found[0] is not None:
            error = found[0] - expected
            running += error - 16.0 * round(error / 16.0)
            worst = max(worst, abs(running))
    ready = [word["ready_after_edge_ps"] for word in words if np.isfinite(word["ready_after_edge_ps"])]
    if not ready:
        raise ValueError("ready never rose in the seed's conversions")
    return {"lsb_ps": lsb, "offset_fb_ps": offset, "wrap_errors": wrap_errors, "bad_words": bad,
            "sum_error_lsb": worst, "ready_after_edge_ps": max(ready)}


def seed_summary(found):
    """Worst figures over the seeds, given as {seed: seed_figures}."""
    if not found:
        raise ValueError("no seed ran")
    values = list(found.values())
    return {
        "tdc_seeds": len(values),
        "tdc_seed_sigma_mv": SIGMA_V * 1e3,
        "tdc_seed_wrap_errors": max(value["wrap_errors"] for value in values),
        "tdc_seed_bad_words": max(value["bad_words"] for value in values),
        "tdc_seed_failing": sum(1 for value in values if value["wrap_errors"] or value["bad_words"]),
        "tdc_seed_lsb_min_ps": min(value["lsb_ps"] for value in values),
        "tdc_seed_lsb_max_ps": max(value["lsb_ps"] for value in values),
        "tdc_seed_sum_error_lsb": max(value["sum_error_lsb"] for value in values),
        "tdc_seed_ready_after_edge_ps": max(value["ready_after_edge_ps"] for value in values),
    }


def seed_run(folder, corner, cwire, seed, runner, header_text, netlist_text):
    folder = Path(folder) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(gate.seeded(header_text, seed))
    netlist.write_text(netlist_text)
    text, conversions, vdd = deck(header, netlist, folder, corner, SEED_STEP_PS[corner], wrap=SEED_CONVERSIONS,
                                  paced=SEED_PACED_PS, sweep=(), clear_after=clear_after(corner, cwire),
                                  span=SEED_SPAN_PS)
    runner(text, folder, "tdc", "tdc_seed")
    return seed_figures(seed_words(folder, conversions, vdd))


def seed_measure(folder, corner, cwire=None, runner=None):
    """Mismatch seeds at ss and ff with nominal wire loads; no figure elsewhere."""
    if corner not in SEED_CORNERS or (cwire is not None and cwire != NOMINAL_CWIRE):
        return {}
    folder = Path(folder) / "seeds"
    runner = runner or runs.Runner()
    header, netlist = spice.environment(folder, corner, cwire)
    netlist_text, _ = gate.mismatched(Path(netlist).read_text(), SIGMA_V)
    header_text = Path(header).read_text()
    with ThreadPoolExecutor(max_workers=runner.limit) as pool:
        found = dict(zip(SEEDS, pool.map(
            lambda seed: seed_run(folder, corner, cwire, seed, runner, header_text, netlist_text), SEEDS)))
    with open(folder / "tdc_seeds.csv", "w") as stream:
        stream.write("seed,lsb_ps,offset_fb_ps,wrap_errors,bad_words,sum_error_lsb,ready_after_edge_ps\n")
        for seed, value in found.items():
            stream.write(f"{seed},{value['lsb_ps']:.4f},{value['offset_fb_ps']:.2f},{value['wrap_errors']},"
                         f"{value['bad_words']},{value['sum_error_lsb']:.3f},{value['ready_after_edge_ps']:.1f}\n")
    return {**seed_summary(found), "tdc_seed_cpu_s": runner.cpu("tdc_seed")}


if __name__ == "__main__":
    # ngspice runs inside the folder, so the folder is made absolute for the deck's includes
    arguments = sys.argv[1:]
    if arguments[:1] == ["bisect"]:
        folder, corner = Path(arguments[1]).resolve(), arguments[2]
        cwire = float(arguments[3]) if len(arguments) > 3 else None
        runner = runs.Runner(limit=len(BISECT_EDGES))
        for edge, (ends, count) in bisect(folder, corner, cwire, runner).items():
            print(f"edge {edge}: {count} stops, bracket {ends[0]['aim_ps']:.7f} to {ends[1]['aim_ps']:.7f} ps")
            for word in ends:
                print(f"  interval {word['aim_ps']:.7f} ps  phase {word['phase']:08b}  position {word['position']}  "
                      f"count {word['count']}  stage3_count {word['stage3_count']}  stage 7 off by "
                      f"{word['turns7']:g} turns  stage 3 off by {word['turns3']:g} turns  counter read "
                      f"{word['counter']}  {'right' if word['chosen_ok'] else 'WRONG'}")
        print(f"tdc_bisect_cpu_s = {runner.cpu('tdc_stops'):.6g}")
        print(f"tdc_bisect_runs = {runner.count('tdc_stops')}")
        sys.exit(0)
    figures = measure(Path(arguments[0]).resolve(), *(arguments[1:2] or ["tt"]),
                      cwire=float(arguments[2]) if len(arguments) > 2 else None)
    for word in figures.pop("tdc_words"):
        print(word)
    for word in figures.pop("tdc_stop_words"):
        print(word)
    for slip in figures.pop("tdc_slip_runs"):
        print({key: value for key, value in slip.items() if key != "words"})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
