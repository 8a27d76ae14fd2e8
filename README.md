# ans7-sampling-clock

An integer-N all-digital PLL that clocks the sample-and-hold of a high-speed ADC. A 250 MHz reference is multiplied by N = 12 to 16, giving 3.0 to 4.0 GHz in 250 MHz steps, on the ASAP7 predictive FinFET models at 0.7 V. The phase detector is a gated-ring-oscillator TDC whose ring keeps its state between conversions, so its quantisation error is shaped to first order. A proportional-integral filter in SystemVerilog drives a four-stage pseudo-differential ring DCO through a binary band bank and a thermometer fine bank, a pulse-swallow divider closes the loop, and a glitch-free gate and CMOS buffer drive the 40 fF sampler.

```
            +-----------+ count, phase, flags   +-----------------------------+ band[7:0]   +-----+ ck_p/ck_n +-----------+
 ref ------>|  GRO TDC  |----------------------->|  logic on clk_dig           |------------>| DCO |---------->| gate and  |--> out
       +--->|           |<---- clear (clk_dig)   |  sequencer, band search,    | fine[63:0]  +-----+     |     | buffer    |   40 fF
       | fb +-----------+                        |  gain cal., PI filter, hold |-------------^   ^       |     +-----------+
       |                                         |                             |  gate_en, gate_clr -----|---------^
       |    +------------------------+  clk_dig  |                             |                 | ibias |
       +----| divider 2/3, P, S      |---------->|                             |              +------+ |
            | N = 2P + S             |<---------- p_sel, s ---------------------|              | bias | |
            +------------------------+<--------------------------------------------------------------+--+ ck_p
```

## Results

These are the figures of this release at typical (0.70 V, 25 C), with the slow (0.665 V, 125 C) and fast (0.735 V, -40 C) corners where they were run. All come from ngspice on the schematic netlists with estimated wire loads unless marked *model*; no figure here comes from layout.

| specification row | limit | figure | run | source |
|---|---|---|---|---|
| output range, low end | at most 3.0 GHz | 2.18 GHz at tt, 1.82 at ss, 2.39 at ff | bench `blocks` (DCO) | schematic |
| output range, high end | at least 4.0 GHz | 6.20 GHz at tt, 4.52 at ss, 4.51 at ss with doubled wire loads, 8.25 at ff | bench `blocks` (DCO) | schematic |
| band overlap | at least 5% | 50.7% at tt, 54.3% at ss, 47.4% at ff (47.4 to 54.3% over the six points) | bench `blocks` (DCO) | schematic |
| lock on transistors | at most 30 ps | 7.6 ps at tt, 7.7 ps at ss, 7.3 ps at ff, 7.7 ps at tt with doubled wire loads | bench `loop` | schematic |
| first correction sign | +1 | +1 at every corner run | bench `loop` | schematic |
| divide count | 0 | 0 at every corner run | bench `loop` | schematic |
| TDC running sum | at most 2 LSB | 1.94 LSB at tt, 1.43 at ss, 1.90 at ff, 1.01 at tt with doubled wire loads (slope -0.040, -0.041, 0.002 and -0.012 LSB a word, standard errors 0.007 to 0.011), over cycles 1 to 32, with the set point of 15 LSB and both TDC counters; the figure's own uncertainty is 2.1 to 2.4 LSB | bench `loop` | schematic |
| loss of reference flagged | within 4 periods | 1.50 periods at every corner run | bench `loop` | schematic |
| output held while the reference is lost | within 2% | 0.049% or less over the 8 stopped periods at every corner run | bench `loop` | schematic |
| power at typical | at most 30 mW | 4.39 mW at tt (2.81 at ss, 6.80 at ff) | bench `loop` | schematic |
| model against transistors | within 20% | 2.18% at tt, 2.74% at ss, 2.25% at ff, 2.29% at tt with doubled wire loads, the largest gap of the two phase tracks over the first 30 cycles as a share of the recovered phase, toward the lock point from the loop's own TDC measurement | bench `loop` | model and schematic |
| cold start | at most 10 us | 8.09 us at tt, worst of N = 12 and 16; 9.03 at ss with doubled wire loads, the worst point run | bench `blocks` (logic around the plant fitted at the corner) | model and RTL |
| bandwidth after normalisation | 2 to 4 MHz | 2.39 MHz at tt, 2.34 to 2.42 over the six points | bench `blocks` | model |
| -3 dB bandwidth after normalisation | 2 to 4 MHz | 3.30 MHz at tt, 3.20 to 3.30 over the six points | bench `blocks` | model |
| phase margin after normalisation | at least 55 degrees | 72.5 at tt, 72.4 at worst | bench `blocks` | model |
| integrated jitter | at most 5 ps rms (stretch 4) | not built: the noise bench (.noise and impulse sensitivity) is not written | | |
| reference spur | at most -32 dBc | not built: the spur bench is not written | | |
| shortest output pulse | at least 45% of a period | 46.88% at tt, 46.43% at ss, 45.06% at ff over ten mismatch seeds of 15 mV, with the DCO as transistors, enable and disable at swept phases, a band step at a binary carry and the fallback code jump with the gate open, and both `en` edges bisected onto the first flop's decision; the row is met, but each seed's bias starts from levels settled without offsets and the ring of two seeds at ff slowed through the run, so the ff figure is not yet a firm one | bench `gate` | schematic |
| logic bench around the model | 0 failed checks | 0 failed checks and no listed miss in 214 simulations, with the TDC's dead zone at each corner, both TDC counters with slips of each at its own edge and skipped words in every state, recovery from HOLD with the review's returns and 1% fast returns whose walk goes round a whole turn, second losses in a re-acquisition with the DCO up to 1.9% slow, losses after a loss of lock, a counter slip in lock, two time-outs and calibrations that cannot succeed among them | bench `logic` | RTL and model |
| TDC counter and phase register agree over the stop-position sweep | 0 disagreements | 0 at tt, ss and ff, with nominal and doubled wire loads, over the 40-stop sweep and 76 to 84 stops stepped in 0.1 ps across the edges of stages 3 and 7, with a slip forced on the counter not read (no word off); ten mismatch seeds of 15 mV at ss and ff read no word off either | bench `blocks` (TDC) | schematic |
| output pulses before the first enable | 0 | 0 at every point run | bench `blocks` (buffer) | schematic |
| reset test | 0 unknown output bits | 0 | bench `logic` | RTL |
| settling run, logic flow | | not built | | |

Every figure of a bench in this table comes from one whole sign-off run of this release: `.ci/run` on a fresh clone with an empty HOME, 63 minutes on eight cores, ending in SIGNOFF OPEN with both faults caught. In that run bench `blocks` ran `benches/characterise.py blocks` at tt, ss and ff, each with nominal and with doubled wire loads, at the lower priority that it takes beside the loop runs (22 to 47 minutes of one core a point, ff the longest with the TDC's mismatch seeds, and 47 to 55 minutes of wall time); bench `loop` ran `benches/characterise.py loop` at every corner, four runs at once with the TDC measured at the loop's own 2 ps step (46 to 54 minutes of one core a corner); bench `gate` ran at tt, ss and ff with nominal wire loads (646 to 760 s of CPU); and bench `logic` ran its 214 simulations on four workers (420 s of CPU, 10.4 minutes). The loop figures are the same to the last digit as those of the bench's runs alone at each corner, and the loop note under `doc/blocks/` gives every figure of them. The logic bench note gives every case. Block figures at typical from bench `blocks`: fine LSB 0.63 MHz at 4 GHz (0.72 at ss), TDC LSB 11.95 ps at the bench's 5 ps step (22.2 at ss with doubled wire loads, 9.05 at ff; 11.75 ps at tt at the loop's 2 ps step), buffer duty 50.1%. The blocks' own notes under `doc/blocks/` give every corner.

The rows that are not met or not built stand in `signoff/pending` with their reasons; `signoff run` prints every row. ASAP7 analog blocks are never drawn here, so the rows with doubled wire loads stand in for layout.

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
| `rtl/` | the logic (sequencer, band search, gain calibration, TDC decode, loop filter, lock and reference monitors, code hold, register bus) and its d_cosim wrapper |
| `benches/` | `characterise.py` (benches `blocks`, `loop`, `logic` and `gate`), one module a block under `blocks/`, the cocotb cases of the logic bench under `logic/`, the decks under `decks/`, and the waveform measurements in `measure.py` |
| `model/` | the Python loop model: z-domain loop, cycle-based loop with both quantisers, noise budget, and the event-level plant of the logic bench |
| `tests/` | pytest tests of the measurements, the model and the RTL (Icarus benches in `tests/rtl/`) |
| `doc/` | datasheet, block notes, the design review table and the design failures met |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
