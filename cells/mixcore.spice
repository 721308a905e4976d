* mixcore: 4-path passive mixer and its final LO inverters
.subckt mixcore rf bb0 bb90 bb180 bb270 lo0_pre lo90_pre lo180_pre lo270_pre vdd vss
* each switch gate is a net of this level (x0_gate ...), named as in the extracted layout,
* so that the benches probe it alike in both
x0 rf bb0 lo0_pre x0_gate vdd vss mixslice
x90 rf bb90 lo90_pre x90_gate vdd vss mixslice
x180 rf bb180 lo180_pre x180_gate vdd vss mixslice
x270 rf bb270 lo270_pre x270_gate vdd vss mixslice
* drawn in layout/mixcore.py; every bench simulates the extracted layout, so the estimated
* wire loads that stood here (25 fF on the RF bus, 15 fF on each gate wire, 20 fF on each
* baseband wire) are gone
.ends mixcore

* one path: final inverter and switch, drawn four times alike
.subckt mixslice rf bb lo_pre gate vdd vss
* final LO inverter
* Sized for 50 ps at ss_hot with mismatch, which leaves 10 ps of the 60 ps edge limit to the
* drawn gate wiring. wp 45 wn 14 gave 66 ps once the 45 fF LO line was on lo_pre.
xip gate lo_pre vdd vdd sky130_fd_pr__pfet_01v8 w=65 l=0.15 nf=13 ad=9.42 as=10.2 pd=68.8 ps=74.1
xin gate lo_pre vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* switch
* 120 um gives 12.5 ohm at tt and 14.8 at ss with V_GS 1.2 V (60 um gave 25 ohm)
xsw rf gate bb vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=150 ps=175

* dummy fingers at the row ends, held off: the switch's two end fingers see the same
* neighbours as the inner ones; one more at the inverter pfet's drain end (the dummies on
* a supply at the other row ends have all their terminals on it, and are not listed)
xdsw bb vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=21.3 ps=26.2
xdip gate vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=0.83 as=1.55 pd=5.33 ps=10.6

* RF node bias
* While the LO is gated the RF node has no DC path but junction leakage, which left it at 0.21 V
* at ss_hot. The first LO pulses then pulled 25 pF onto the baseband and its common mode took some
* 400 ns to recover. Four 20 kohm resistors hold the node at the baseband common mode and shunt the
* port with only 5 kohm.
xrb rf bb vss sky130_fd_pr__res_high_po_0p35 l=20
* (drawn folded as two 10 um halves in series)
.ends mixslice
