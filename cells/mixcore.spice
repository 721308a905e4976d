* mixcore: 4-path passive mixer and its final LO inverters
.subckt mixcore rf bb0 bb90 bb180 bb270 lo0_pre lo90_pre lo180_pre lo270_pre vdd vss
x0 rf bb0 lo0_pre vdd vss mixslice
x90 rf bb90 lo90_pre vdd vss mixslice
x180 rf bb180 lo180_pre vdd vss mixslice
x270 rf bb270 lo270_pre vdd vss mixslice
* RF bus between the four slices
crf rf vss 25f
.ends mixcore

* one path: final inverter and switch, drawn four times alike
.subckt mixslice rf bb lo_pre vdd vss
* final LO inverter
* Sized for 50 ps at ss_hot with mismatch, which leaves 10 ps of the 60 ps edge limit to the
* drawn gate wiring. wp 45 wn 14 gave 66 ps once the 45 fF LO line was on lo_pre.
xip gate lo_pre vdd vdd sky130_fd_pr__pfet_01v8 w=65 l=0.15 nf=13 ad=9.42 as=10.2 pd=68.8 ps=74.1
xin gate lo_pre vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* gate wire from inverter to switch fingers
cgate gate vss 15f

* switch
* 120 um gives 12.5 ohm at tt and 14.8 at ss with V_GS 1.2 V (60 um gave 25 ohm)
xsw rf gate bb vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=150 ps=175

* RF node bias
* While the LO is gated the RF node has no DC path but junction leakage, which left it at 0.21 V
* at ss_hot. The first LO pulses then pulled 25 pF onto the baseband and its common mode took some
* 400 ns to recover. Four 20 kohm resistors hold the node at the baseband common mode and shunt the
* port with only 5 kohm.
xrb rf bb vss sky130_fd_pr__res_high_po_0p35 l=20
* baseband wire to the TIA input
cbb bb vss 20f
.ends mixslice
