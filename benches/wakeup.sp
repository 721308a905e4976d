wakeup: power-up of the whole receiver from en low, wanted tone; en-low operating point and supply current, time to a settled IF output
.include ../top/cuemix.spice
.include codes.spice
.param gcode=52 pcode=0
.param lo=910e6 va=3.1623m tclk={5/lo} ten=20n
.csparam tstep={1/(2*lo)/32}

* clk2x as in clk2x.spice, held low until tclk so the first few ns show the static current
bck_p ckp 0 v = {vdd/2}*(1 - tanh(6*(time < tclk ? 1 : cos(4*pi*lo*time))))
bck_n ckn 0 v = {vdd/2}*(1 + tanh(6*(time < tclk ? 1 : cos(4*pi*lo*time))))
rck_p ckp clk2x_p 50
rck_n ckn clk2x_n 50

* supply and control pins
vdd vdd 0 {vdd}
bcelsius celsius 0 v = temper
ven en 0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 0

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
.option klu reltol=2e-3 gmin=1e-12
* Fixed time grid of a 32nd of a clk2x period, as in rx.sp: with a 25 ps step the edges fall
* between steps and the IF amplitude wandered by 0.1 to 0.3 % from window to window after settling.
.option trtol=20
.control
* en-low operating point, no .ic
* A floating node moves with gmin, so the point is solved again at 1e-15 and both are compared.
* Where that solve converges only by ngspice's transient continuation, its result is no DC point,
* so tools/post_wakeup.py makes no comparison and the comparison's rows fail.
set filetype=ascii
op
write op_gmin.raw
echo "wakeup: en-low point at gmin 1e-15"
option gmin=1e-15
op
write op_low_gmin.raw
option gmin=1e-12
echo "wakeup: transient"

* run length at each corner, from its measured settling: 40 ns past the first length whose end
* counts as settled. The supply and temperature tell the corners apart. Any other pair gets the
* longest run, and a run whose end has not settled prints no wake time.
let tstop = 540e-9
let supply = v(vdd)
let celsius = v(celsius)
if abs(supply - 1.8) < 1e-3
  if abs(celsius - 27) < 0.5
    let tstop = 440e-9
  end
end
if abs(supply - 1.71) < 1e-3
  if abs(celsius - 85) < 0.5
    let tstop = 460e-9
  end
  if abs(celsius + 40) < 0.5
    let tstop = 540e-9
  end
end
if abs(supply - 1.89) < 1e-3
  if abs(celsius + 40) < 0.5
    let tstop = 420e-9
  end
end

save v(ifp) v(ifn) v(xtop.xmix.x0_gate) i(vdd) v(xtop.rf) v(xtop.xsum.vr06) v(xtop.xsum.mid_p)
save v(xtop.xtiai.vref) v(xtop.ip) v(xtop.in) @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
tran $&tstep $&tstop
let out = v(ifp) - v(ifn)
let isup = -i(vdd)
let lo0 = v(xtop.xmix.x0_gate)
let iref = @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let rf_cm = v(xtop.rf)
let sum_ref = v(xtop.xsum.vr06)
let c_bias = v(xtop.xsum.mid_p)
let tia_ref = v(xtop.xtiai.vref)
let tia_cm = (v(xtop.ip) + v(xtop.in))/2
wrdata wakeup.dat out isup lo0 iref rf_cm sum_ref c_bias tia_ref tia_cm
rusage all
.endc
.end
