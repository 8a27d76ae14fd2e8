# DCO band lines driven straight from the logic

## Symptom

With the band varactors tied straight to the `band[7:0]` pins, each driven through 2 kOhm as in the loop, band 191 ran at 3.819 GHz and band 192 at 3.882 GHz at tt. That step is 1.67%, against 0.45 to 0.55% for the neighbouring bands, so the fine range of 1.7 band steps could not bridge it. Bands 159 to 160 showed the same fault at a smaller size (0.68%).

## Cause

A band line is the source and drain of up to 16,384 fins of varactor. The channel charge of those fins moves on every ring edge, and the currents from the eight nodes do not cancel on the line. Through 2 kOhm the line then carries a ripple that changes the capacitance each bit presents, and the error grows with the size of the bit. With the same two bands driven through 1 Ohm the step was 0.53%, which located the fault.

## Fix

Each band bit now has its own buffer inside the DCO (`dco_driver`, an 8-fin inverter into a 128-fin inverter), so the line is held by about 30 Ohm. Right after the change, bands 191 to 192 stepped by 0.57% at tt against 0.53% for their neighbours. In the final tt run the step from band 127 to 128 is 0.43% against 0.37% below it, and at ff 0.54% against 0.44%, a residue of about a quarter of a band step that the fine range covers. The fine lines keep the 2 kOhm drive, since each carries a single 12-fin varactor and every unit sees the same loss.
