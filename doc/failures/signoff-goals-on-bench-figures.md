# Goals on bench figures

Two cases of the design review (the TDC's wrap errors and the output gate's power-up pulses) were held by `[[goal]]` entries on `blocks.tdc_wrap_errors` and `blocks.outbuf_powerup_pulses`. Sign-off answered that the run measured no such figure, because its goals read only the figures of the specification's rows.

Fix: the goals were removed. The blocks bench still prints both figures (0 at every corner in CI's run), and both cases stand in `signoff/pending` as not gated.
