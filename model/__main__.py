import argparse

import numpy as np

from . import (bandwidth_3db_hz, cycle_jitter_s, cycle_loop, loop_with_gains, noise_budget, peaking_db,
               phase_margin_deg, phase_recovered_s, unity_gain_frequency_hz)

parser = argparse.ArgumentParser(prog="python3 -m model")
parser.add_argument("--t-lsb", type=float, default=12e-12, help="TDC LSB (s)")
parser.add_argument("--k-dco", type=float, default=1.0e6, help="DCO gain (Hz per fine LSB)")
parser.add_argument("--f-dco", type=float, default=4.0e9, help="locked DCO frequency (Hz)")
parser.add_argument("--t-ref", type=float, default=4e-9, help="reference period (s)")
parser.add_argument("--lock-code", type=float, default=31.37, help="fractional fine code at lock")
parser.add_argument("--l-1mhz", type=float, default=-90.0, help="free-running DCO L(1 MHz) (dBc/Hz)")
parser.add_argument("--flicker-corner", type=float, default=1e6, help="DCO flicker corner (Hz)")
parser.add_argument("--step", type=float, default=60e-12, help="phase step (s)")
parser.add_argument("--cycles", type=int, default=2 ** 15, help="cycles of the jitter run")
args = parser.parse_args()

# LOOP
loop = loop_with_gains(args.t_lsb, args.k_dco, args.f_dco, args.t_ref)
print(f"alpha = {loop.alpha:.6f}")
print(f"rho = {loop.rho:.6f}")
print(f"model_unity_gain_mhz = {unity_gain_frequency_hz(loop) / 1e6:.4f}")
print(f"model_phase_margin_deg = {phase_margin_deg(loop):.2f}")
print(f"model_bandwidth_3db_mhz = {bandwidth_3db_hz(loop) / 1e6:.4f}")
print(f"model_peaking_db = {peaking_db(loop):.3f}")

# STEP
step = cycle_loop(loop, 60, args.lock_code, start_error_s=args.step)
print(f"model_recovered_30_ps = {phase_recovered_s(step.phase_error_s, step.lock_s) * 1e12:.2f}")

# JITTER ESTIMATES
# The limit cycle depends on where the lock code falls between two integer codes, which
# the loop does not choose, so the worst of eight fractions is kept.
settle = 2000
quantisers = 0.0
for fraction in np.arange(8) / 8 + 1 / 16:
    steady = cycle_loop(loop, args.cycles + settle, np.floor(args.lock_code) + fraction, start_error_s=0.0)
    quantisers = max(quantisers, cycle_jitter_s(steady.phase_error_s[settle:], loop.t_ref))
budget = noise_budget(loop, args.l_1mhz, args.flicker_corner, quantiser_jitter_s=quantisers)
for name, value in budget.items():
    print(f"model_jitter_{name}_ps = {value * 1e12:.3f}")
