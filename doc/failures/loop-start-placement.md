# Loop run started 29 to 111 ps late

The loop run should start with the feedback 60 ps behind its locked phase, but the runs of the previous release started 28.6 ps late at tt, 29.3 ps at ss, 111.1 ps at ff and 24.6 ps at tt with doubled wire loads. At ff the first words then lay beyond the intervals over which the TDC offset is measured, and the running sum of the TDC words reached 2.17 LSB against a limit of 2.

Cause: the reference was placed on the feedback edges of a fixed-code run that started differently from the loop run, and at its source rather than at the TDC pin. Its codes came from sources, so `bias_en` rose about 21 ps later than the logic raises it after the 10 ps power-on pulse, and the output gate's clear was held where the logic releases it at the second `clk_dig` edge. Moving the enable edge alone moved the settled feedback edges by 17.7 ps at tt. The run also stepped its fine code at a fixed 13.0 ns and averaged the three feedback edges before it. At ff the fourth edge came at 13.04 ns, after the step, so the three edges included the divider's first period of 245 ps. The locked phase is defined at the TDC pins, but the edges were placed on the 20 ps source that feeds the copy of the divider's `fb` gates, whose delay (12 to 18 ps over the corners) came off the start.

Fix: the fixed-code run is now the loop deck itself, with the RTL co-simulated through the same bridges, `por` and `rst_n`, compiled with alpha and rho at zero and run without a reference, so the DCO keeps the preset code from power-on exactly as in the loop run. The cycle-1 feedback edge is taken from that run as the last feedback edge before `lock` rises. It must come before the fine step, now at 14.5 ns, and the period that ends on it must lie within 0.2% of N DCO periods. One reference edge after LOCKED in the same run gives the delay of the reference buffer, and the source leads the wanted pin edges by it. The reference edge of cycle 1 is placed on the cycle-1 feedback edge, and the bench prints `start_error_ps` and fails when it lies more than 5 ps from 60 ps.

With the new fixed-code run alone the loop runs started 41 to 48 ps late, and the fixed-code and loop runs agreed to 0.3 ps at the cycle-1 feedback edge. The buffer delay measured in the same runs accounts for the rest and puts the start at 59.8 to 59.9 ps (schematic, `benches/characterise.py loop` at tt, ss, ff and tt with doubled wire loads, reanalysed). A run with the delay in place has not finished yet.
