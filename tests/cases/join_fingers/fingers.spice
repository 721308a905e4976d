* a made-up extraction: three fingers of one device, drawn two ways round, a dummy on
* bb held off, a dummy whose four terminals are all on vdd, a resistor and capacitors
.subckt toy rf bb g vdd vss
X0 rf g bb vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15
X1 bb g rf vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=0.15
X2 rf g bb vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=0.25 as=0.125 ps=0.0625 w=10 l=0.15
X3 bb vss vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=4 ps=11 w=10 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=40 pd=80 as=40 ps=80 w=5 l=0.15
X5 rf mid vss sky130_fd_pr__res_high_po_0p35 l=10
X6 mid bb vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 rf bb 2.1e-14
Cw1 g vss 3e-15
.ends toy
