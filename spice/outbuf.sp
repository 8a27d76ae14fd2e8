.subckt outbuf ck_p ck_n en clr out vdd vss
Xsquare ck_p ck_n ck ckb vdd vss outbuf_squarer

* ENABLE SAMPLING
* Both flops are clocked by ckb, so they sample on the falling edge of ck_p.
Xsample1 en ckb clr sample1 vdd vss outbuf_flop
Xsample2 sample1 ckb clr sample2 vdd vss outbuf_flop

* GATE
Xlatch sample2 ck ckb clr gate vdd vss outbuf_latch
Xdrive ck gate out vdd vss outbuf_driver

Cw1 ck vss {cwire}
Cw2 ckb vss {cwire}
Cw3 sample1 vss {cwire}
Cw4 sample2 vss {cwire}
Cw5 gate vss {cwire}
.ends
