* Reset state of ctrl and the clock divider at time zero, for decks that start from the
* operating point with en high. Held during the operating point and released at time zero
* (no uic), so lo_en rises after the synchroniser and the start-up counter as in use.

* ctrl: slave latch of every flip-flop cleared (q low)
.ic v(xtop.xctrl.sync1)=0 v(xtop.xctrl.xs1.a_1108_47#)=0 v(xtop.xctrl.xs1.a_1283_21#)={vdd}
.ic v(xtop.xctrl.run_req)=0 v(xtop.xctrl.xs2.a_1108_47#)=0 v(xtop.xctrl.xs2.a_1283_21#)={vdd}
.ic v(xtop.xctrl.c0)=0 v(xtop.xctrl.xc0.a_1108_47#)=0 v(xtop.xctrl.xc0.a_1283_21#)={vdd}
.ic v(xtop.xctrl.c1)=0 v(xtop.xctrl.xc1.a_1108_47#)=0 v(xtop.xctrl.xc1.a_1283_21#)={vdd}
.ic v(xtop.lo_en)=0 v(xtop.xctrl.xc2.a_1108_47#)=0 v(xtop.xctrl.xc2.a_1283_21#)={vdd}

* clkgen: slave s low (master open, m high), enable latches low, divide-by-8 at zero
.ic v(xtop.xclk.s)=0 v(xtop.xclk.xslave.x)={vdd}
.ic v(xtop.xclk.en0)=0 v(xtop.xclk.xen0.x)={vdd} v(xtop.xclk.ens)=0 v(xtop.xclk.xens.x)={vdd}
.ic v(xtop.xclk.q1)=0 v(xtop.xclk.q2)=0 v(xtop.xclk.q3)=0
