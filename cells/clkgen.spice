* clkgen: four-phase 25 % LO from clk2x, gated, with clk_ctl = clk2x/16
.subckt clkgen clk2x_p clk2x_n en lo_en lo0_pre lo90_pre lo180_pre lo270_pre clk_ctl vdd vss

* power-down delay
* When en falls, ctrl drops lo_en at once and the enable latches gate the LO within three LO periods.
* The clocks stop and every dynamic node is reset only when run falls some ns later, so the last pulses
* are whole. run rises within a few gate delays of en, so ctrl gets clk_ctl about 1 ns after en.
xdlyp hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak long pull-up sets the delay
xdlyn hold en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ fast release on en rising
xdlyc vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ MOS capacitor, inverted while hold is low
xrun hold run vdd vss clkgen_inv wp=1 wn=0.42
xrst run rst vdd vss clkgen_inv wp=1 wn=0.42 $ drives eight minimum reset gates

* input buffers
* Both sides are built and loaded alike, so the pulse centres stay a quarter period apart. The
* latches get their own clock buffers because a latch loads its clock differently with each data value.
xbufp1 clk2x_p run cpb vdd vss clkgen_nand2 $ switching point near vdd/2 keeps the width insensitive to the input edge
xbufp2 cpb cp vdd vss clkgen_inv wp=6 wn=3.4 nf=2 $ FO2 into two gate clock inputs and 10 fF
xbufp3 cpb cpl vdd vss clkgen_inv wp=3 wn=1.7 $ FO2 into two latch clock inputs
xbufn1 clk2x_n run cnb vdd vss clkgen_nand2
xbufn2 cnb cn vdd vss clkgen_inv wp=6 wn=3.4 nf=2
xbufn3 cnb cnl vdd vss clkgen_inv wp=3 wn=1.7
* clock wires
ccp cp vss 10f
ccn cn vss 10f
ccpl cpl vss 5f
ccnl cnl vss 5f

* divide by 2
* Master m is open while cnl is high, slave s while cpl is high, so m moves only after cp falls and
* s only after cp rises. With run low all four clocks park low and the reset holds m high and s low.
xmaster sb cnl m rst vdd vss clkgen_latch_set
xslave m cpl s rst run vdd vss clkgen_latch
xmbar m mb vdd vss clkgen_inv wp=4 wn=1.7 $ mb and sb must settle within half a clk2x period at ss_hot
xsbar s sb vdd vss clkgen_inv wp=4 wn=1.7

* enable retiming
* en0 follows lo_en while s is high, so it is still from the fall of s until s rises again. enm may
* move only while cnl and sb are both high, the window in which m rises, and ens only while cpl and m
* are high. So lo0 is the first pulse after enabling and lo270 the last before gating.
xen0 lo_en s en0 rst run vdd vss clkgen_latch
xenm en0 cnl sb enm rst run vdd vss clkgen_window
xens enm cpl m ens rst run vdd vss clkgen_window

* phase gates
xg0 cp m enm g0 vdd vss clkgen_nand3
xg180 cp mb enm g180 vdd vss clkgen_nand3
xg90 cn s ens g90 vdd vss clkgen_nand3
xg270 cn sb ens g270 vdd vss clkgen_nand3

* pre-drivers, active low
xd0 g0 lo0_pre vdd vss clkgen_driver
xd90 g90 lo90_pre vdd vss clkgen_driver
xd180 g180 lo180_pre vdd vss clkgen_driver
xd270 g270 lo270_pre vdd vss clkgen_driver
* route to the mixer slices
clo0 lo0_pre vss 20f
clo90 lo90_pre vss 20f
clo180 lo180_pre vss 20f
clo270 lo270_pre vss 20f

* control clock, mb divided by 8
* The reset clears q1 to q3 while mb is parked low, so clk_ctl rises on the first mb edge after en.
xdiv1 mb q1 rst vdd vss clkgen_toggle
xdiv2 q1 q2 rst vdd vss clkgen_toggle
xdiv3 q2 q3 rst vdd vss clkgen_toggle
xctl1 q3 ctlb vdd vss clkgen_inv wp=1 wn=0.42
xctl2 ctlb clk_ctl vdd vss clkgen_inv wp=4 wn=1.7 $ FO4 into a flip-flop clock pin and 20 fF
.ends clkgen

* static inverter, nf 1 or even
.subckt clkgen_inv a y vdd vss wp=1 wn=0.42 nf=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf}
+ ad={0.29*wp*max(1,nf/2)/nf} as={0.29*wp*(floor(nf/2)+1)/nf}
+ pd={2*max(1,nf/2)*(wp/nf+0.29)} ps={2*(floor(nf/2)+1)*(wp/nf+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf}
+ ad={0.29*wn*max(1,nf/2)/nf} as={0.29*wn*(floor(nf/2)+1)/nf}
+ pd={2*max(1,nf/2)*(wn/nf+0.29)} ps={2*(floor(nf/2)+1)*(wn/nf+0.29)}
.ends clkgen_inv

* first input stage, gated by run
* The nfet stack pulls down like the 1.8 um nfet of a plain inverter, so the switching point stays
* near vdd/2 and the LO widths where they were.
.subckt clkgen_nand2 a en y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpe y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ only holds y high when parked
xna y a b vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.38 pd=5.8 ps=2.9 $ set by the pulse widths
xne b en vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=0.52 as=1.04 pd=3.9 ps=7.8 $ wide, as its gate is static
.ends clkgen_nand2

* TSPC latch, transparent while clk is high, q follows d; rst clears q, rst_b sets x
.subckt clkgen_latch d clk q rst rst_b vdd vss
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xn1 x clk a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.6 ps=1.9
xn2 a d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.9 ps=3.6
xp2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xn3 q clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.6 ps=2.3
xn4 b x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.6
* reset, minimum size to keep the clocked nodes light
xrx x rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrq q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends clkgen_latch

* the same latch with a set: rst pulls x low and p2 then holds q high
.subckt clkgen_latch_set d clk q rst vdd vss
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xn1 x clk a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.6 ps=1.9
xn2 a d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.9 ps=3.6
xp2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xn3 q clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.6 ps=2.3
xn4 b x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.6
xrx x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, on the divider's fast node
.ends clkgen_latch_set

* TSPC latch open only while both clocks are high; rst clears q, rst_b sets x
.subckt clkgen_window d clk1 clk2 q rst rst_b vdd vss
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xn1 x clk1 a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.6 ps=1.9
xn2 a clk2 b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.9 ps=1.9
xn3 b d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.9 ps=3.6
xp2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xn4 q clk1 c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.6 ps=2.3
xn5 c clk2 e vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.44 as=0.44 pd=3.3 ps=3.3
xn6 e x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.44 as=0.87 pd=3.3 ps=6.6
* reset, minimum size
xrx x rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrq q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends clkgen_window

* TSPC flip-flop on the rising clock edge, q = not d
.subckt clkgen_tspc d clk q vdd vss
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.6 ps=2.6
xp2 x1 clk a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.6 ps=2.6
xn1 x1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp3 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xn2 x2 x1 c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.2 ps=2.2
xn3 c clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=2.2 ps=2.2
xp4 q x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xn4 q clk e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.2 ps=2.2
xn5 e x2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=2.2 ps=2.2
.ends clkgen_tspc

* divide by 2: TSPC flip-flop with q fed back to d, cleared by rst
* With clk low x2 is precharged and x1 follows q, so clearing q sets every node of the flip-flop.
.subckt clkgen_toggle clk q rst vdd vss
xff q clk q vdd vss clkgen_tspc
xrq q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum; wins once clk is parked low
cq q vss 2f
.ends clkgen_toggle

* three-input NAND, clock input next to the output
.subckt clkgen_nand3 clk d en y vdd vss
xpc y clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ trims the pulse width to 25 % at tt
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xpe y en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xnc y clk a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.6 ps=4.3 $ from 3, takes back the width that the heavier driver input cost
xnd a d b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.3 ps=4.3
xne b en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.3 ps=8.6
.ends clkgen_nand3

* pre-driver into one mixer slice
* The taper is steeper than FO4 because the falling edge of y sets the switch gate's rising edge.
.subckt clkgen_driver a y vdd vss
xi1 a b vdd vss clkgen_inv wp=10 wn=4.5 $ FO3, up from 7/2.5 with the second stage
xi2 b y vdd vss clkgen_inv wp=28 wn=16 nf=4 $ FO3 into wp=65 wn=20 and 65 fF of line, up from 16/8 for the switch-gate edge
.ends clkgen_driver
