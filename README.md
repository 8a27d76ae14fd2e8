# ans7-sampling-clock

An integer-N all-digital PLL that clocks the sample-and-hold of a high-speed ADC. A 250 MHz reference is multiplied by N = 12 to 16, giving 3.0 to 4.0 GHz in 250 MHz steps, on the ASAP7 predictive FinFET models at 0.7 V. The phase detector is a gated-ring-oscillator TDC whose ring keeps its state between conversions, so its quantisation error is shaped to first order. A proportional-integral filter in SystemVerilog drives a four-stage pseudo-differential ring DCO through a binary band bank and a thermometer fine bank, a pulse-swallow divider closes the loop, and a glitch-free gate and CMOS buffer drive the 40 fF sampler.

```
            +-----------+ count, phase, flags   +-----------------------------+ band[7:0]   +-----+ ck_p/ck_n +-----------+
 ref ------>|  GRO TDC  |----------------------->|  logic on clk_dig           |------------>| DCO |---------->| gate and  |--> out
       +--->|           |<---- clear (clk_dig)   |  decode, PI filter, hold,   | fine[63:0]  +-----+     |     | buffer    |   40 fF
       | fb +-----------+                        |  reference monitor, preset  |-------------^   ^       |     +-----------+
       |                                         |                             |  gate_en, gate_clr -----|---------^
       |    +------------------------+  clk_dig  |                             |                 | ibias |
       +----| divider 2/3, P, S      |---------->|                             |              +------+ |
            | N = 2P + S             |<---------- p_sel, s ---------------------|              | bias | |
            +------------------------+<--------------------------------------------------------------+--+ ck_p
```

## Results

RESULTS_TABLE

Figures marked *schematic* come from ngspice on the xschem leaf cells and the hand-written block netlists with estimated wire loads (no layout: ASAP7 analog blocks are never drawn here). Figures marked *model* come from the Python loop model. Every figure names the run that made it; the whole list of rows, met and open, is printed by `signoff run`.

## Set-up

Two commands do all the set-up on a fresh machine of this kind, from the repository's root:

```
make sim BENCH=loop CORNER=tt     # the main job: the 40-cycle transistor loop run at typical
make test                         # netlists, RTL lint and every test
```

`.ci/run` installs what it uses (numpy, scipy, matplotlib and pytest from PyPI, and make, patch and rsync from Debian when missing), builds everything from source, runs `make test`, then `signoff run signoff/sampling_clock.toml` whole, and prints `signoff/pending`.

## Tools

The project needs ngspice 45 with its XSPICE code models and Icarus bridge (`ivlng`), xschem, Icarus Verilog, Verilator, Python 3 with numpy, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| `cells/leaf/` | xschem leaf cells, one block's cells under its prefix (`dco_`, `tdc_`, `div_`, `bias_`, `outbuf_`) |
| `cells/asap7/` | device symbols for the kit's BSIM-CMG FinFETs and the wire-load capacitor |
| `spice/` | the hand-written level of each block above its leaf cells; `spice/behavioural/` holds the fitted DCO and divider of the settling run |
| `rtl/` | the loop logic and its d_cosim wrapper |
| `benches/` | `characterise.py` (benches `blocks` and `loop`), one module a block under `blocks/`, the decks under `decks/`, and the waveform measurements in `measure.py` |
| `model/` | the Python loop model: z-domain loop, cycle-based loop with both quantisers, noise budget |
| `tests/` | pytest tests of the measurements, the model and the RTL (Icarus benches in `tests/rtl/`) |
| `doc/` | datasheet, block notes, the design review table and the design failures met |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
