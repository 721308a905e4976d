rx: whole receiver, image 905 MHz then wanted 915 MHz, codes by hand; starts settled from the operating point with en high, lo_en released and the divider in reset
.include ../top/cuemix.spice
.include ../top/start_state.spice
.include clk2x.spice
.include codes.spice
.param gcode=54 pcode=0
.param lo=910e6 va=3.1623m tswitch=384n tstop=726n

* supply and control pins
vdd vdd 0 {vdd}
ven en 0 {vdd}
vmode1 mode1 0 0
vmode0 mode0 0 0

* antenna: -40 dBm available, image until tswitch, then wanted
* Each tone rises and falls over tramp with a raised-cosine envelope, the first after the LO has
* started: an abrupt start or change kicks the C branch's DC-isolation node, whose microsecond
* tail leaks into the 5 MHz DFT.
.param ton=14n tramp=60n
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
brf emf 0 v = 2*va*rise((time-ton)/tramp)*((1 - rise((time-tswitch)/tramp))*sin(2*pi*(lo-5e6)*time)
+ + rise((time-tswitch)/tramp)*sin(2*pi*(lo+5e6)*time))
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
.save v(ifp) v(ifn) v(xtop.ip) v(xtop.in) v(xtop.qp) v(xtop.qn) v(xtop.xmix.x0_gate) i(vdd)
.save @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
* Fixed time grid: the step is a 32nd of a clk2x period (17.17 ps) and trtol 20 keeps the
* truncation-error control from cutting it, so every clock and LO edge falls at the same place on
* the grid in every cycle and in all four LO phases (a quarter LO period is 16 steps). The
* numerical error then repeats each cycle and adds nothing near 5 MHz. Where the step follows the
* edges (a 33rd with the default trtol) the error differs from cycle to cycle and from phase to
* phase: at ff_cold the image window wandered by up to 213 uV and Q/I read 0.984 at -90.6 degrees
* with no mismatch; on the grid Q/I reads 0.9999 at -89.98 degrees, windows 25 ns apart agree to
* 1 uV, and the TIA output and the image lie within 0.6 % and 1.6 degrees of a 96th-period step.
.option trtol=20
.tran {1/(2*lo)/32} {tstop}
.control
run
let out = v(ifp) - v(ifn)
let idiff = v(xtop.ip) - v(xtop.in)
let qdiff = v(xtop.qp) - v(xtop.qn)
let iref = @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let isup = -i(vdd)
let lo0 = v(xtop.xmix.x0_gate)
wrdata rx.dat out idiff qdiff iref isup lo0
rusage all
.endc
.end
