import numpy as np


# INPUT CHECKS

def _array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return values


def _waveform(time, value):
    time = _array(time, "time")
    value = _array(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples and value {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _edges(edges, minimum, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{name}: {edges.size} found, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: contains NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return edges


# EDGES

def crossings(time, value, level, direction):
    """Times where value crosses level, by linear interpolation; direction is "rise" or "fall"."""
    time, value = _waveform(time, value)
    if direction == "rise":
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    elif direction == "fall":
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if index.size == 0:
        raise ValueError(f"the signal never {direction}s through {level}")
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def rising(time, value, level):
    return crossings(time, value, level, "rise")


def falling(time, value, level):
    return crossings(time, value, level, "fall")


# PERIOD AND DUTY

def periods(edges):
    """Intervals between successive edges of one kind (s)."""
    return np.diff(_edges(edges, 2))


def frequency_hz(edges):
    """Mean frequency over whole periods from the first to the last edge."""
    edges = _edges(edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level):
    """Mean high time as a fraction of the period, over every whole rise-to-rise period."""
    rises = rising(time, value, level)
    falls = falling(time, value, level)
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {start:.4g} s")
        shares.append((inside[0] - start) / (end - start))
    if not shares:
        raise ValueError("duty needs two rising edges")
    return float(np.mean(shares))


# PHASE ERROR

def phase_errors(reference_edges, feedback_edges):
    """Phase error t_fb - t_ref for every feedback edge (s), positive when the feedback lags.

    Each feedback edge is paired with the nearest reference edge. An edge with no reference
    edge within half a reference period (the reference has stopped) gets NaN, so the result
    keeps one entry for every feedback edge.
    """
    reference = _edges(reference_edges, 2, "reference edges")
    feedback = _edges(feedback_edges, 1, "feedback edges")
    half_period = 0.5 * np.median(np.diff(reference))

    after = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    before = after - 1
    nearest = np.where(np.abs(feedback - reference[before]) <= np.abs(reference[after] - feedback),
                       before, after)
    errors = feedback - reference[nearest]
    errors[np.abs(errors) > half_period] = np.nan
    return errors


def correction_sign(error_times, errors, code_times, codes, target=0.0):
    """+1 when the first change of the DCO code drives the phase error toward target, else -1.

    A code rise raises the DCO frequency and so pulls the feedback edge earlier. The error that
    the change answers is the mean of the errors seen before it; at least one must exist.
    """
    error_times, errors = _waveform(error_times, errors)
    code_times, codes = _waveform(code_times, codes)
    steps = np.nonzero(np.diff(codes) != 0)[0]
    if steps.size == 0:
        raise ValueError("the DCO code never changes")
    change = steps[0] + 1
    seen = errors[error_times < code_times[change]]
    if seen.size == 0:
        raise ValueError("no phase error before the first code change")
    offset = np.mean(seen) - target
    if offset == 0:
        raise ValueError("the phase error before the code change equals the target")
    direction = np.sign(codes[change] - codes[change - 1])
    return 1 if direction == np.sign(offset) else -1


# DIVIDER

def divide_counts(dco_edges, feedback_edges):
    """DCO rising edges in each feedback period [fb[i], fb[i+1])."""
    dco = _edges(dco_edges, 1, "DCO edges")
    feedback = _edges(feedback_edges, 2, "feedback edges")
    if dco[0] > feedback[0] or dco[-1] < feedback[-1]:
        raise ValueError("the DCO edges do not cover every feedback period")
    positions = np.searchsorted(dco, feedback, side="left")
    return np.diff(positions)


def divide_error(dco_edges, feedback_edges, n):
    """Worst |count - N| over the feedback periods."""
    return int(np.max(np.abs(divide_counts(dco_edges, feedback_edges) - n)))


# TDC

def _tdc_residue(words, intervals_s, lsb_s, offset_s, present):
    words = _array(words, "words")
    intervals = _array(intervals_s, "intervals")
    if words.size != intervals.size:
        raise ValueError(f"{words.size} words against {intervals.size} intervals")
    if not lsb_s > 0:
        raise ValueError("the LSB must be positive")
    if not np.isfinite(offset_s):
        raise ValueError("the offset is not finite")
    if present is None:
        present = np.ones(words.size, dtype=bool)
    present = np.asarray(present, dtype=bool)
    if present.shape != words.shape:
        raise ValueError("present must have one entry for every word")
    if not np.any(present):
        raise ValueError("no cycle with the reference present")
    return (words[present] * lsb_s - intervals[present] - offset_s) / lsb_s


def tdc_running_sum(words, intervals_s, lsb_s, offset_s, present=None):
    """Largest magnitude of the running sum of word * LSB - interval - offset, in LSB.

    words are signed conversions in LSB, intervals_s the analog intervals at the TDC pins with
    the same sign convention. Only cycles where present is true enter the sum.
    """
    residue = _tdc_residue(words, intervals_s, lsb_s, offset_s, present)
    return float(np.max(np.abs(np.cumsum(residue))))


def tdc_sum_uncertainty(count, offset_sigma_lsb, residue_lsb):
    """Uncertainty of tdc_running_sum over count words, in LSB.

    The sum of words telescopes to the difference of two ring residues, at most residue_lsb
    apart, and every word carries the error of the offset it is compared against.
    """
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"{count} words: a whole number of at least one needed")
    if not (np.isfinite(offset_sigma_lsb) and offset_sigma_lsb >= 0):
        raise ValueError("the offset's uncertainty must be finite and not negative")
    if not (np.isfinite(residue_lsb) and residue_lsb >= 0):
        raise ValueError("the residue span must be finite and not negative")
    return float(residue_lsb + count * offset_sigma_lsb)


def line_slope(values):
    """Least-squares slope of values against their index and its standard error from the
    scatter about the line, both per index step."""
    values = _array(values, "values")
    if values.size < 3:
        raise ValueError(f"{values.size} values, 3 needed for a slope and its error")
    index = np.arange(1, values.size + 1, dtype=float)
    centred = index - index.mean()
    spread = np.sum(centred ** 2)
    slope = np.sum(centred * values) / spread
    residual = values - values.mean() - slope * centred
    sigma = np.sqrt(np.sum(residual ** 2) / (values.size - 2) / spread)
    return float(slope), float(sigma)


def tdc_sum_slope(words, intervals_s, lsb_s, offset_s, present=None):
    """Least-squares slope of the running sum of (word * LSB - interval - offset) / LSB against
    the word's index and its standard error from the fit's residuals, both in LSB a word.

    The ring residues at the two ends of the sum stay bounded, so they fall out of the slope,
    which is the bias a word carries against the offset.
    """
    return line_slope(np.cumsum(_tdc_residue(words, intervals_s, lsb_s, offset_s, present)))


# POWER

def mean_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply over [start, stop] (W).

    current is the branch current of the supply source as ngspice reports it, negative while the
    source delivers power. A window that draws net power from the circuit raises, because it
    means the current was given with the wrong sign.
    """
    time, current = _waveform(time, current)
    _, voltage = _waveform(time, voltage)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, current) * np.interp(grid, time, voltage)
    mean = np.trapezoid(power, grid) / (stop - start)
    if mean < 0:
        raise ValueError("negative mean power: the current sign is reversed")
    return float(mean)


# PULSES

def shortest_pulse(time, value, level, span=3):
    """Shortest high or low pulse as a fraction of the local period.

    The local period is the median of the rise-to-rise and fall-to-fall intervals within span
    edges either side, so one runt or one stop in the clock does not set its own reference.
    Levels before the first edge and after the last are not pulses.
    """
    rises = rising(time, value, level)
    falls = falling(time, value, level)
    edges = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    if edges.size < 3:
        raise ValueError("a pulse and its period need at least three edges")
    whole = np.concatenate((np.diff(rises), np.diff(falls)))
    whole_at = np.concatenate((rises[:-1], falls[:-1]))
    if whole.size == 0:
        raise ValueError("no whole period to compare the pulses with")

    shortest = np.inf
    for index in range(edges.size - 1):
        width = edges[index + 1] - edges[index]
        low = edges[max(index - span, 0)]
        high = edges[min(index + span + 1, edges.size - 1)]
        near = whole[(whole_at >= low) & (whole_at <= high)]
        local = np.median(near) if near.size else np.median(whole)
        shortest = min(shortest, width / local)
    return float(shortest)


# LOSS OF REFERENCE

def lor_delay(reference_edges, flag_edges):
    """Delay from the first missing reference edge to the flag's rise, in reference periods.

    The missing edge is expected one median period after the last edge before the first gap
    longer than 1.5 periods, or after the last edge when the reference simply stops.
    """
    reference = _edges(reference_edges, 3, "reference edges")
    flags = np.asarray(flag_edges, dtype=float)
    if flags.ndim != 1 or not np.all(np.isfinite(flags)):
        raise ValueError("flag edges: expected finite times")
    period = np.median(np.diff(reference))
    gaps = np.nonzero(np.diff(reference) > 1.5 * period)[0]
    last = reference[gaps[0]] if gaps.size else reference[-1]
    later = flags[flags > last]
    if later.size == 0:
        raise ValueError("the flag never rises after the reference stops")
    return float((later[0] - (last + period)) / period)


# TDC WORD AS THE LOGIC READS IT

def johnson_position(phase):
    """Ring position 0 to 15 of phase[7:0]: the count of ones, or 16 less it when bit 7 is set.

    A stop in mid-edge can leave a bubble (phase7 from the sense latch, the rest from the ring),
    and counting ones reads it as the nearby position, exactly as the logic does.
    """
    if isinstance(phase, bool) or not isinstance(phase, (int, np.integer)) or not 0 <= phase <= 255:
        raise ValueError(f"phase word {phase!r} is not an 8-bit integer")
    ones = bin(int(phase)).count("1")
    return (16 - ones) % 16 if phase & 0x80 else ones


def word_difference(total, previous):
    """(T - T_previous) mod 512, with a difference of 480 or more read as the small negative it is."""
    for value in (total, previous):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 512:
            raise ValueError(f"T {value!r} does not fit nine bits")
    difference = (int(total) - int(previous)) % 512
    return difference - 512 if difference >= 480 else difference


# Positions within one LSB of each counter's counting edge: stage 7 advances from 15 to 0,
# stage 3 from 11 to 12.
STAGE7_EDGE = (15, 0)
STAGE3_EDGE = (11, 12)


EDGE_ZONES = {7: STAGE7_EDGE, 3: STAGE3_EDGE}


def tdc_totals(word):
    """Ring position and each counter's running phase T of a word (count, stage3_count, phase[7:0]):
    {7: 16 count + position, 3: 16 stage3_count + (position + 4) mod 16}."""
    if not isinstance(word, tuple) or len(word) != 3:
        raise ValueError(f"TDC word {word!r} is not (count, stage3_count, phase)")
    count, stage3_count, phase = word
    for value in (count, stage3_count):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 32:
            raise ValueError(f"count {value!r} does not fit five bits")
    position = johnson_position(phase)
    return position, {7: 16 * int(count) + position, 3: 16 * int(stage3_count) + (position + 4) % 16}


def counter_clear(stage, position_then, position_now):
    """True when stage's counter stopped clear of its counting edge at both positions."""
    return position_then not in EDGE_ZONES[stage] and position_now not in EDGE_ZONES[stage]


def _chosen(position_then, position_now):
    return next((stage for stage in (7, 3) if counter_clear(stage, position_then, position_now)), None)


def tdc_counter(previous, current):
    """Stage (7 or 3) whose counter gives the T difference between two words, or None when the
    word is skipped: stage 7 when the ring stopped clear of its edge at both words, else stage 3
    when clear of its own edge at both. Each word is (count, stage3_count, phase[7:0])."""
    return _chosen(tdc_totals(previous)[0], tdc_totals(current)[0])


def tdc_step(previous, current):
    """T difference between two usable words from the counter tdc_counter chooses, as the logic
    takes it, or None when the word is skipped."""
    (position_then, then), (position_now, now) = tdc_totals(previous), tdc_totals(current)
    counter = _chosen(position_then, position_now)
    return None if counter is None else word_difference(now[counter], then[counter])


# LOOP RUN

def paired_phase(reference_edges, feedback_edges):
    """t_fb - t_ref for every reference edge, with the nearest feedback edge (s).

    Every reference edge must find a feedback edge within half a reference period, and no
    feedback edge may serve two reference edges.
    """
    reference = _edges(reference_edges, 2, "reference edges")
    feedback = _edges(feedback_edges, 1, "feedback edges")
    half_period = 0.5 * np.median(np.diff(reference))
    nearest = np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)
    errors = feedback[nearest] - reference
    lost = np.nonzero(np.abs(errors) > half_period)[0]
    if lost.size:
        raise ValueError(f"no feedback edge within half a period of the reference edge at {reference[lost[0]]:.4g} s")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("one feedback edge is nearest to two reference edges")
    return errors


def window_mean(values, first, last):
    """Mean of values over cycles first to last, counted from 1 and both included."""
    values = _array(values, "values")
    if not 1 <= first <= last <= values.size:
        raise ValueError(f"cycles {first} to {last} do not lie within the {values.size} given")
    return float(np.mean(values[first - 1:last]))


def recovered_phase(phase, settled, cycles):
    """Phase recovered toward settled from the first cycle over the next cycles (s).

    Positive when the error shrinks toward settled, whichever side it started on.
    """
    phase = _array(phase, "phase")
    if not np.isfinite(settled):
        raise ValueError("the settled phase is not finite")
    if cycles < 1 or phase.size <= cycles:
        raise ValueError(f"{cycles} cycles of recovery need {cycles + 1} phase errors, {phase.size} given")
    offset = phase[0] - settled
    if offset == 0.0:
        raise ValueError("the run starts at the settled phase")
    return float(np.sign(offset) * (phase[0] - phase[cycles]))


def track_gap_share_pct(model, transistors, cycles):
    """Largest gap between the model's phase track and the transistors' over the start and the
    next cycles, as a share of the phase the transistors recovered over them (%).

    Both tracks are taken from the lock point, where phase reads 0. A run that did not recover
    a positive phase raises, because a loop of reversed sign would read a negative share.
    """
    model, transistors = _array(model, "model track"), _array(transistors, "transistor track")
    if model.shape != transistors.shape:
        raise ValueError(f"tracks of {model.size} and {transistors.size} cycles")
    recovered = recovered_phase(transistors, 0.0, cycles)
    if not recovered > 0:
        raise ValueError(f"the transistors recovered {recovered * 1e12:.2f} ps over {cycles} cycles, "
                         "not a positive phase, so the model cannot be compared")
    gap = np.max(np.abs(transistors[:cycles + 1] - model[:cycles + 1]))
    return float(gap / recovered * 100.0)


def hold_error_pct(output_edges, start, period):
    """Largest deviation of an output period from period after start, in percent of period."""
    edges = _edges(output_edges, 1, "output edges")
    if not (np.isfinite(start) and np.isfinite(period) and period > 0):
        raise ValueError("start and period must be finite, the period positive")
    held = edges[edges > start]
    if held.size < 3:
        raise ValueError(f"{held.size} output edges after {start:.4g} s, 3 needed")
    return float(np.max(np.abs(np.diff(held) / period - 1.0)) * 100.0)


def track_rms(first, second, cycles):
    """RMS difference of two phase tracks over their first cycles (s)."""
    first, second = _array(first, "first track"), _array(second, "second track")
    if first.shape != second.shape:
        raise ValueError(f"tracks of {first.size} and {second.size} cycles")
    if not 1 <= cycles <= first.size:
        raise ValueError(f"{cycles} cycles asked of a track of {first.size}")
    return float(np.sqrt(np.mean((first[:cycles] - second[:cycles]) ** 2)))
