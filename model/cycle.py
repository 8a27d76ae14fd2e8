from dataclasses import dataclass

import numpy as np

from .plant import SETPOINT_LSB

# Ring positions within one LSB of each counter's counting edge
STAGE7_EDGE = (15, 0)
STAGE3_EDGE = (11, 12)


@dataclass
class CycleRun:
    phase_error_s: np.ndarray  # t_fb - t_ref at each feedback edge
    error_lsb: np.ndarray      # filter input e[n]
    word: np.ndarray           # filter word, fine LSB with its fractional bits
    code: np.ndarray           # integer fine code applied to the DCO
    lock_s: float              # phase error where the mean word equals the set point


def word_skipped(position_then, position_now):
    """True when neither counter's stage lay clear of its edge at both stops."""
    stage7_clear = position_then not in STAGE7_EDGE and position_now not in STAGE7_EDGE
    stage3_clear = position_then not in STAGE3_EDGE and position_now not in STAGE3_EDGE
    return not (stage7_clear or stage3_clear)


def quantise(value, fraction_bits):
    """Round to fraction_bits, halves upward, as the filter's add-and-shift does."""
    step = 2.0 ** -fraction_bits
    return np.floor(value / step + 0.5) * step


def cycle_loop(loop, cycles, lock_code, start_error_s=60e-12, start_word=None, ring_residue=0.0,
               setpoint_lsb=SETPOINT_LSB, tdc_offset_s=0.0, integer_bits=6, fraction_bits=10,
               gain_fraction_bits=16, first_word_reloads=True, tdc="ring", integer_code=True,
               seed=1, ring_position=None):
    """Run the loop for cycles reference periods from a phase step and return a CycleRun.

    lock_code is the fractional fine code at which the DCO runs at exactly N f_ref. The run
    starts at start_error_s from the lock point (positive when the feedback lags) with the
    filter word start_word, which defaults to lock_code at the filter's resolution, and the
    ring residue ring_residue in LSB (0 to 1).

    tdc selects the phase detector:
    - "ring": the gated ring keeps its phase between conversions and counts the magnitude
      of each interval, so its error is shaped to first order while the sign holds
    - "white": an unshaped TDC whose error is uniform over one LSB and new every conversion,
      which is the model behind the flat in-band floor
    - "ideal": no quantisation
    With integer_code False the DCO takes the whole filter word.

    With ring_position, the ring's stop (0 to 15) before the first conversion, the ring TDC
    also skips each word whose two stops lie in both counters' edge zones, and the filter
    leaves such a word out as the logic does.
    """
    rng = np.random.default_rng(seed)
    t_lsb = loop.t_lsb
    step_s = loop.t_ref * loop.k_dco / loop.f_dco

    alpha = quantise(loop.alpha, gain_fraction_bits)
    rho = quantise(loop.rho, gain_fraction_bits)
    top = 2.0 ** integer_bits - 2.0 ** -fraction_bits

    lock_s = -(setpoint_lsb * t_lsb - tdc_offset_s)
    if start_word is None:
        start_word = quantise(lock_code, fraction_bits)
    start_code = np.floor(start_word) if integer_code else start_word

    whole = int(np.floor(loop.code_delay))
    share = loop.code_delay - whole
    history = whole + 2

    phase_error = np.empty(cycles)
    error = np.empty(cycles)
    word = np.empty(cycles)
    code = np.empty(cycles)

    t_err = lock_s + start_error_s
    ring = float(ring_residue)
    position = ring_position
    y = float(start_word)
    e_last = 0.0
    applied = [start_code] * history

    for n in range(cycles):
        phase_error[n] = t_err

        # TDC
        skipped = False
        interval = -t_err + tdc_offset_s
        early = interval > 0.0                  # the feedback edge reaches the ring first
        if tdc == "ideal":
            count = abs(interval) / t_lsb
        elif tdc == "ring":
            start = ring
            ring = start + abs(interval) / t_lsb
            count = np.floor(ring) - np.floor(start)
            ring -= np.floor(start)
            if position is not None:
                then, position = position, int(position + count) % 16
                skipped = word_skipped(then, position)
        elif tdc == "white":
            count = abs(interval) / t_lsb + rng.random() - 0.5
        else:
            raise ValueError(f"unknown TDC {tdc!r}")
        e = setpoint_lsb - count if early else setpoint_lsb + count
        if n == 0 and first_word_reloads:
            e = 0.0

        # FILTER
        if skipped:
            error[n] = np.nan
        else:
            error[n] = e
            y = y + quantise((alpha + rho) * e - alpha * e_last, fraction_bits)
            y = min(max(y, 0.0), top)
            e_last = e
        word[n] = y
        code[n] = np.floor(y) if integer_code else y

        # DCO AND DIVIDER
        # applied[-k] is the code computed k - 1 edges ago; the edge that follows now sees
        # the code from whole + 1 edges back for its last share and the one before it first.
        applied = applied[1:] + [code[n]]
        newer = applied[-(whole + 1)]
        older = applied[-(whole + 2)]
        effective = (1.0 - share) * newer + share * older
        t_err -= step_s * (effective - lock_code)

    return CycleRun(phase_error, error, word, code, lock_s)


def phase_recovered_s(phase_error_s, lock_s, cycles=30):
    """Phase recovered toward the lock point over the first cycles after the step (s)."""
    phase_error_s = np.asarray(phase_error_s, dtype=float)
    if phase_error_s.size <= cycles or not np.all(np.isfinite(phase_error_s[:cycles + 1])):
        raise ValueError(f"need {cycles + 1} finite phase errors")
    offset = phase_error_s[0] - lock_s
    if offset == 0.0:
        raise ValueError("the run starts at the lock point")
    return float(np.sign(offset) * (phase_error_s[0] - phase_error_s[cycles]))
