.subckt outbuf ck_p ck_n en clr out vdd vss
Xsquare ck_p ck_n ck ckb vdd vss outbuf_squarer

* ENABLE SAMPLING
* Both samples are taken on the falling edge of ck_p. The second is a latch open while ck is high,
* whose slave is the gate latch.
Xsample1 en ck ckb clr sample1b vdd vss outbuf_sync
Xsample2 sample1b ck ckb clr sample2 vdd vss outbuf_master

* GATE
Xlatch sample2 ck ckb clr gate vdd vss outbuf_latch
Xdrive ck gate out vdd vss outbuf_driver

Cw1 ck vss {cwire}
Cw2 ckb vss {cwire}
Cw3 sample1b vss {cwire}
Cw4 sample2 vss {cwire}
Cw5 gate vss {cwire}
.ends
