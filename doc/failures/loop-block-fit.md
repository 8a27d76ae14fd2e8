# Preset from the block fit outside the fine range

At typical the DCO fit of the block bench gave band 190 for 4.0 GHz, but in the loop deck that band ran 0.7% slow at the fitted fine code, 28 MHz or about 40 fine LSB below 4.0 GHz, so no fine code of the band reached the target.

Cause: the block bench feeds the DCO an ideal 20 uA and loads `ck_p` and `ck_n` with plain inverters, while the loop deck has the bias block (19.2 uA into the DCO's diode) and the real divider and buffer. At 24 MHz per uA the current alone accounts for most of the shift.

Fix: the loop bench makes its own fit at the deck's step and loads. A fixed-code run gives the frequency at the block fit's code; when the target lies outside the band's fine range, the block fit is repeated with its target scaled by the measured ratio, and the fixed-code run is made again in the new band.

The first fix still cost every loop corner a second fit and a second fixed-code run, because the block fit ran about 4,800 ppm fast at tt. The DCO bench, its band-step deck and the fit now take `ibias` from the bias block with the loop deck's load on it, so the loop deck runs 59 ppm above 4.0 GHz at tt and 117 ppm above it at ss at the fit's integer code, within one fine LSB.
