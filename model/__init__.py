from .cycle import CycleRun, cycle_loop, phase_recovered_s, quantise, word_skipped
from .loop import (Loop, bandwidth_3db_hz, closed_loop, dac_transfer, dco_step_lsb, error_transfer,
                   filter_gains, loop_with_gains, open_loop_gain, peaking_db, phase_margin_deg,
                   unity_gain_frequency_hz)
from .noise import (cycle_jitter_s, dac_quantisation_psd, dco_noise_psd, integrated_jitter_s,
                    noise_budget, period_jitter_s, reference_noise_psd, reference_source_psd,
                    ring_phase_noise_psd, tdc_quantisation_psd)
