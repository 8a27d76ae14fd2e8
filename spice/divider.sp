.subckt divider clk p_sel0 p_sel1 s fb clk_dig vdd vss

* CLOCK INPUT
Xin1 clk ckb vdd vss div_inv2                   ; one 2-fin gate on the ring node
Xin2 ckb ck vdd vss div_inv4                    ; two prescaler flops, fanout near 2.5

* PRESCALER 2/3
* q1 is never used outside the prescaler because its flop output dips at the
* edge that swallows a cycle. q2 only ever holds high for one cycle, so it
* stays clean and serves as the output.
Xpa q1b y ck q1b vdd vss div_tspc_and
Xpb q1b ck q2 vdd vss div_tspc
Xmc cb0 c1 q2 s y vdd vss div_nand4             ; swallow in the state that starts the period

* COUNTER CLOCK
Xq2b q2 q2b vdd vss div_inv4
Xcclk q2b cclk vdd vss div_inv8                 ; four flop clock pins

* PROGRAM COUNTER
Xc0 f cclk cb0 vdd vss div_tspc
Xc1 cb0 cclk c1 vdd vss div_tspc
Xc2 c1 cclk cb2 vdd vss div_tspc
Xc3 cb2 cclk c3 vdd vss div_tspc
Xc2t cb2 c2 vdd vss div_inv2
Xsel p_sel1 a vdd vss div_inv2
Xnext c2 c3 a p_sel0 p_sel1 cb0 c1 f vdd vss div_next

* OUTPUTS
Xfbn q2b cb0 c1 fbn vdd vss div_nand3
Xfb fbn fb vdd vss div_inv4                     ; 1 fF and a 2-fin flag input
Xcd cb0 c1 q2 cdp vdd vss div_nor3
Xcd1 cdp cdn vdd vss div_inv4
Xcd2 cdn clk_dig vdd vss div_inv8               ; 10 fF of bridge and clear input

* WIRE LOADS
Cw1 ckb vss {cwire}
Cw2 ck vss {cwire}
Cw3 q1b vss {cwire}
Cw4 y vss {cwire}
Cw5 q2 vss {cwire}
Cw6 q2b vss {cwire}
Cw7 cclk vss {cwire}
Cw8 cb0 vss {cwire}
Cw9 c1 vss {cwire}
Cw10 cb2 vss {cwire}
Cw11 c3 vss {cwire}
Cw12 c2 vss {cwire}
Cw13 a vss {cwire}
Cw14 f vss {cwire}
Cw15 fbn vss {cwire}
Cw16 cdp vss {cwire}
Cw17 cdn vss {cwire}

.ends divider
