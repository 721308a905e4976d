tpin: test mode, wanted tone, test-pin output over core output, each pin into 10 pF; starts settled from the operating point with en high, lo_en released and the divider in reset
.include ../top/cuemix.spice
.include ../top/start_state.spice
.include clk2x.spice
.include codes.spice
.param gcode=52 pcode=0
.param lo=910e6 va=3.1623m tstop=326n

* supply and control pins
vdd vdd 0 {vdd}
ven en 0 {vdd}
vmode1 mode1 0 {vdd}
vmode0 mode0 0 {vdd}

* antenna: wanted tone, -40 dBm available
vrf emf 0 sin(0 {2*va} {lo+5e6})
rsrc emf pad 50
cpad pad 0 0.2p

xtop pad clk2x_p clk2x_n en mode1 mode0 g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0
+ ifp ifn tpp tpn vdd 0 cuemix
cifp ifp 0 2p
cifn ifn 0 2p
ctpp tpp 0 10p
ctpn tpn 0 10p

* reltol 2e-3 holds the settled output to 0.02 % and Q/I to 0.05 % and 0.01 degrees against 1e-3 at ss_hot
.option klu reltol=2e-3
.save v(ifp) v(ifn) v(tpp) v(tpn) v(xtop.ip) v(xtop.in) v(xtop.qp) v(xtop.qn) v(xtop.xmix.x0_gate)
.save @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
* Fixed time grid of a 32nd of a clk2x period, as in rx.sp: the quadrature read here needs the four
* LO phases to fall alike on the grid.
.option trtol=20
.tran {1/(2*lo)/32} {tstop}
.control
run
let out = v(ifp) - v(ifn)
let idiff = v(xtop.ip) - v(xtop.in)
let qdiff = v(xtop.qp) - v(xtop.qn)
let iref = @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let pins = v(tpp) - v(tpn)
let lo0 = v(xtop.xmix.x0_gate)
wrdata tpin.dat out idiff qdiff iref pins lo0
rusage all
.endc
.end
