* a top level with one latch block and one analog block, for the en-low node list
.subckt chip clk d en q vdd vss
xclk d clk q en vdd vss latch
xamp q out vdd vss amp
.ends chip

* TSPC latch: x and q hold the state, a and b lie inside stacks
.subckt latch d clk q en vdd vss
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xn1 x clk a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xn2 a d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xp2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xn3 q clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xn4 b x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xr q en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbuf q vss vss vdd vdd qb inv
.ends latch

* a kit-style inverter, supplies last
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* an analog block, not checked
.subckt amp in out vdd vss
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
r1 out vdd 10k
.ends amp
