trim: one run of the production trim; starts settled from the operating point with en high, ctrl and the divider in reset
* tools/trim.py prepends the corner's header, the cells, the top level and the .param line of each run.
.include clk2x.spice
.include codes.spice
.include ../top/start_state.spice

* supply and control pins
vdd vdd 0 {vdd}
ven en 0 {vdd}
vmode0 mode0 0 pwl(0 {vdd*mode0_a} {t_change} {vdd*mode0_a} {t_change+0.1n} {vdd*mode0_b})
vmode1 mode1 0 pwl(0 {vdd*mode1_a} {t_change} {vdd*mode1_a} {t_change+0.1n} {vdd*mode1_b})

* antenna: first tone until tswitch, then the second, -40 dBm available
* raised-cosine onset after the LO starts and cross-fade, as in rx.sp
.param ton=60n tramp=60n
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
brf emf 0 v = 2*va*rise((time-ton)/tramp)*((1 - rise((time-tswitch)/tramp))*sin(2*pi*f_first*time)
+ + rise((time-tswitch)/tramp)*sin(2*pi*f_second*time))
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
.save v(ifp) v(ifn) v(tpp) v(tpn) v(xtop.ip) v(xtop.in) v(xtop.qp) v(xtop.qn) v(xtop.xmix.x0.gate)
.save @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
* Fixed time grid of a 32nd of a clk2x period, as in rx.sp and for the reasons given there.
.option trtol=20
.tran {1/(2*lo)/32} {t_stop}
.control
run
let out = v(ifp) - v(ifn)
let idiff = v(xtop.ip) - v(xtop.in)
let qdiff = v(xtop.qp) - v(xtop.qn)
let iref = @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let lo0 = v(xtop.xmix.x0.gate)
let pins = v(tpp) - v(tpn)
wrdata trim.dat out idiff qdiff iref lo0 pins
rusage all
.endc
.end
