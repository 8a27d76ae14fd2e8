from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass(frozen=True)
class Loop:
    """Loop settings in the units of the logic and the block benches."""

    alpha: float             # proportional gain, fine LSB per TDC LSB
    rho: float               # integral gain, fine LSB per TDC LSB per cycle
    t_lsb: float             # TDC LSB (s)
    k_dco: float             # DCO gain at f_dco (Hz per fine LSB)
    f_dco: float             # locked DCO frequency (Hz)
    t_ref: float             # reference period (s)
    code_delay: float = 1.5  # feedback edge to code change, in reference periods

    @property
    def n(self):
        return self.f_dco * self.t_ref

    @property
    def f_ref(self):
        return 1.0 / self.t_ref


# BLOCK RESPONSES

def dco_step_lsb(t_lsb, k_dco, f_dco, t_ref):
    """Change of the feedback time error per cycle for one fine LSB, in TDC LSB."""
    return t_ref * k_dco / f_dco / t_lsb


def z_of(f_hz, t_ref):
    return np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * t_ref)


def filter_response(z, alpha, rho):
    """PI filter y[n] = y[n-1] + (alpha + rho) e[n] - alpha e[n-1]."""
    return (alpha + rho - alpha / z) / (1.0 - 1.0 / z)


def dco_response(z, gain_lsb, code_delay=1.5):
    """Feedback time error (TDC LSB) per fine LSB of filter word, sign dropped.

    The code moves code_delay periods after the edge it was computed from. In the period where
    it moves, the next edge picks up only the remaining share of the step.
    """
    whole = np.floor(code_delay)
    share = code_delay - whole
    return gain_lsb * z ** (-(whole + 1)) * ((1.0 - share) + share / z) / (1.0 - 1.0 / z)


# LOOP TRANSFERS

def open_loop_gain(loop, f_hz):
    z = z_of(f_hz, loop.t_ref)
    gain = dco_step_lsb(loop.t_lsb, loop.k_dco, loop.f_dco, loop.t_ref)
    return filter_response(z, loop.alpha, loop.rho) * dco_response(z, gain, loop.code_delay)


def closed_loop(loop, f_hz):
    """Reference or TDC input to output phase, L / (1 + L)."""
    gain = open_loop_gain(loop, f_hz)
    return gain / (1.0 + gain)


def error_transfer(loop, f_hz):
    """DCO phase to output phase, 1 / (1 + L)."""
    return 1.0 / (1.0 + open_loop_gain(loop, f_hz))


def dac_transfer(loop, f_hz):
    """Fine-code error (fine LSB) to feedback time error (TDC LSB)."""
    z = z_of(f_hz, loop.t_ref)
    gain = dco_step_lsb(loop.t_lsb, loop.k_dco, loop.f_dco, loop.t_ref)
    return dco_response(z, gain, loop.code_delay) / (1.0 + open_loop_gain(loop, f_hz))


# FIGURES OF MERIT

def unity_gain_frequency_hz(loop):
    def excess(log_f):
        return np.abs(open_loop_gain(loop, 10.0 ** log_f)) - 1.0

    return 10.0 ** brentq(excess, 3.0, np.log10(0.45 * loop.f_ref), xtol=1e-9)


def phase_margin_deg(loop):
    f_c = unity_gain_frequency_hz(loop)
    return 180.0 + np.degrees(np.angle(open_loop_gain(loop, f_c)))


def bandwidth_3db_hz(loop):
    """Highest frequency where the closed loop falls through -3 dB."""
    grid = np.logspace(3.0, np.log10(0.45 * loop.f_ref), 4000)
    above = np.abs(closed_loop(loop, grid)) >= 1.0 / np.sqrt(2.0)
    last = np.nonzero(above)[0]
    if last.size == 0 or last[-1] == grid.size - 1:
        raise ValueError("no -3 dB point below half the reference frequency")
    low, high = grid[last[-1]], grid[last[-1] + 1]

    def excess(f_hz):
        return np.abs(closed_loop(loop, f_hz)) - 1.0 / np.sqrt(2.0)

    return brentq(excess, low, high, xtol=1.0)


def peaking_db(loop):
    grid = np.logspace(3.0, np.log10(0.45 * loop.f_ref), 4000)
    return 20.0 * np.log10(np.max(np.abs(closed_loop(loop, grid))))


# GAINS

def filter_gains(t_lsb, k_dco, f_dco, t_ref, crossover_hz=2.4e6, zero_hz=0.45e6, code_delay=1.5):
    """Return (alpha, rho) for an open-loop unity gain at crossover_hz.

    The zero of the PI filter lies at z = alpha / (alpha + rho), which is placed at
    exp(-2 pi zero_hz t_ref). With the ratio fixed the open-loop gain scales with alpha, so
    alpha follows from the gain at crossover with the latency included.
    """
    ratio = np.expm1(2.0 * np.pi * zero_hz * t_ref)
    trial = Loop(1.0, ratio, t_lsb, k_dco, f_dco, t_ref, code_delay)
    alpha = 1.0 / np.abs(open_loop_gain(trial, crossover_hz))
    return float(alpha), float(alpha * ratio)


def loop_with_gains(t_lsb, k_dco, f_dco, t_ref, crossover_hz=2.4e6, zero_hz=0.45e6, code_delay=1.5):
    alpha, rho = filter_gains(t_lsb, k_dco, f_dco, t_ref, crossover_hz, zero_hz, code_delay)
    return Loop(alpha, rho, t_lsb, k_dco, f_dco, t_ref, code_delay)
