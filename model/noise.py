import numpy as np
from scipy.signal import periodogram

from .loop import closed_loop, dac_transfer, error_transfer, z_of


def dbc(psd):
    return 10.0 * np.log10(psd)


# SOURCES

def reference_source_psd(f_hz, l_10khz_dbc=-140.0, floor_dbc=-155.0, slope_db_per_decade=20.0):
    """Reference L(f) in rad^2/Hz, l_10khz_dbc at 10 kHz falling to floor_dbc."""
    f_hz = np.asarray(f_hz, dtype=float)
    floor = 10.0 ** (floor_dbc / 10.0)
    close = 10.0 ** (l_10khz_dbc / 10.0) - floor
    return floor + close * (1e4 / f_hz) ** (slope_db_per_decade / 10.0)


def ring_phase_noise_psd(f_hz, f_osc_hz, period_jitter_s, flicker_corner_hz=0.0):
    """Free-running L(f) of an oscillator whose periods jitter independently.

    White period jitter makes the phase a random walk, L(f) = f_osc^3 sigma^2 / f^2, and
    flicker raises it by (1 + f_corner / f) below the corner.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    white = f_osc_hz ** 3 * period_jitter_s ** 2 / f_hz ** 2
    return white * (1.0 + flicker_corner_hz / f_hz)


def period_jitter_s(l_1mhz_dbc, f_osc_hz):
    """Per-period jitter of the white part that gives l_1mhz_dbc at 1 MHz."""
    return np.sqrt(10.0 ** (l_1mhz_dbc / 10.0) * 1e12 / f_osc_hz ** 3)


# CONTRIBUTIONS AT THE OUTPUT

def reference_noise_psd(loop, f_hz, **source):
    return loop.n ** 2 * reference_source_psd(f_hz, **source) * np.abs(closed_loop(loop, f_hz)) ** 2


def tdc_quantisation_psd(loop, f_hz, shaped=True):
    """TDC quantisation at the output, white over the reference band, L(f) in rad^2/Hz.

    The gated ring keeps its residue, so its error is differenced once (1 - z^-1) while the
    feedback edge stays first. An unshaped TDC gives the flat in-band floor
    (2 pi)^2 / 12 * (t_lsb f_dco)^2 / f_ref.
    """
    floor = (2.0 * np.pi) ** 2 / 12.0 * (loop.t_lsb * loop.f_dco) ** 2 * loop.t_ref
    shaping = np.abs(1.0 - 1.0 / z_of(f_hz, loop.t_ref)) ** 2 if shaped else 1.0
    return floor * shaping * np.abs(closed_loop(loop, f_hz)) ** 2


def dac_quantisation_psd(loop, f_hz):
    """Integer fine-code error taken as white, 1/12 fine LSB^2 per reference sample.

    The fine code and the TDC quantiser are not independent near lock, so the jitter figure
    uses the cycle-based loop for both quantisers together and this term only for reading.
    """
    scale = (2.0 * np.pi * loop.t_lsb * loop.f_dco) ** 2
    return scale * np.abs(dac_transfer(loop, f_hz)) ** 2 * loop.t_ref / 12.0


def dco_noise_psd(loop, f_hz, l_1mhz_dbc, flicker_corner_hz=0.0):
    """Free-running DCO noise high-passed by the loop; loop=None leaves the ring unlocked."""
    free = ring_phase_noise_psd(f_hz, loop.f_dco if loop else 1.0,
                                period_jitter_s(l_1mhz_dbc, loop.f_dco if loop else 1.0),
                                flicker_corner_hz)
    if loop is None:
        return free
    return free * np.abs(error_transfer(loop, f_hz)) ** 2


# JITTER

def band_grid(f_low_hz=10e3, f_high_hz=100e6, points=2000):
    return np.logspace(np.log10(f_low_hz), np.log10(f_high_hz), points)


def integrated_jitter_s(f_hz, psd, f_osc_hz):
    """RMS jitter estimate from L(f) in rad^2/Hz over the span of f_hz, both sidebands.

    Every figure from this budget is an estimate, because ngspice transients are noiseless:
    the DCO term comes from simulated sensitivities and device noise, the reference term from
    an assumed profile, and the quantisers from a white model or the cycle-based loop.
    """
    variance = 2.0 * np.trapezoid(psd, f_hz)
    return float(np.sqrt(variance) / (2.0 * np.pi * f_osc_hz))


def cycle_jitter_s(phase_error_s, t_ref, f_low_hz=10e3, f_high_hz=100e6):
    """RMS jitter estimate in band from a cycle-based run's phase error sequence.

    The run holds the deterministic pattern of both quantisers; the start transient must be
    cut off before the call.
    """
    f_hz, density = periodogram(np.asarray(phase_error_s, dtype=float), fs=1.0 / t_ref,
                                detrend="constant", scaling="density")
    band = (f_hz >= f_low_hz) & (f_hz <= f_high_hz)
    return float(np.sqrt(np.sum(density[band]) * (f_hz[1] - f_hz[0])))


def noise_budget(loop, l_1mhz_dbc, flicker_corner_hz=0.0, quantiser_jitter_s=None,
                 f_low_hz=10e3, f_high_hz=100e6, **reference):
    """Jitter estimates (s) of each source and their total, 10 kHz to 100 MHz by default.

    With quantiser_jitter_s from the cycle-based loop, the total adds it in place of the two
    linear quantiser terms, which are still listed.
    """
    f_hz = band_grid(f_low_hz, f_high_hz)
    terms = {
        "reference": integrated_jitter_s(f_hz, reference_noise_psd(loop, f_hz, **reference), loop.f_dco),
        "tdc": integrated_jitter_s(f_hz, tdc_quantisation_psd(loop, f_hz), loop.f_dco),
        "dac": integrated_jitter_s(f_hz, dac_quantisation_psd(loop, f_hz), loop.f_dco),
        "dco": integrated_jitter_s(f_hz, dco_noise_psd(loop, f_hz, l_1mhz_dbc, flicker_corner_hz),
                                   loop.f_dco),
    }
    if quantiser_jitter_s is None:
        random = ["reference", "tdc", "dac", "dco"]
        extra = 0.0
    else:
        terms["quantisers"] = quantiser_jitter_s
        random = ["reference", "dco"]
        extra = quantiser_jitter_s ** 2
    terms["total"] = float(np.sqrt(sum(terms[name] ** 2 for name in random) + extra))
    return terms
