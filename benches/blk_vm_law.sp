* blk_vm_law: VM code law, mode leakage, DC shift between modes and power
vdd vdd 0 {vdd}
vddvm vddvm 0 {vdd}

* bias block outputs, 20 uA into each ib pin
iibv vdd ibv 20u
iibv2 vdd ibv2 20u
iibs vdd ibs 20u

* controls, changed by alter below
ven en 0 {vdd}
vie i_en 0 {vdd}
vqe q_en 0 {vdd}
vg6 g6 0 {vdd}
vg5 g5 0 0
vg4 g4 0 0
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
vp6 p6 0 0
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0

* TIA outputs: 0.6 V common mode, 50 ohm closed-loop output impedance
vip ipx 0 dc 0.6 ac 0.5
vin inx 0 dc 0.6 ac -0.5
vqp qpx 0 dc 0.6 ac 0
vqn qnx 0 dc 0.6 ac 0
rip ipx ip 50
rin inx in 50
rqp qpx qp 50
rqn qnx qn 50
rip2 ipx ip2 50
rin2 inx in2 50
rqp2 qpx qp2 50
rqn2 qnx qn2 50

* VM under test into the summing TIA, on its own supply for the power figure
xvm ip in qp qn g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0 i_en q_en ibv iop ion qop qon vddvm 0 vm
xsum iop ion qop qon ibs en ifp ifn vdd 0 sumtia
cifp ifp 0 2.1p
cifn ifn 0 2.1p

* A second copy with its outputs shorted at 5 MHz gives the law as output current
* ratios, so the different R and C branch loads do not enter g and p.
xlaw ip2 in2 qp2 qn2 g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0 i_en q_en ibv2 lip lin lqp lqn vdd 0 vm
cs1 lip sip 1
cs2 lin sin 1
cs3 lqp sqp 1
cs4 lqn sqn 1
vs1 sip 0 0
vs2 sin 0 0
vs3 sqp 0 0
vs4 sqn 0 0

.save v(ifp) v(ifn) v(iop) v(ion) v(qop) v(qon) v(xsum.sum_p) v(xsum.mid_p) i(vddvm) i(vs1) i(vs2) i(vs3) i(vs4) i(vip) v(ip) v(in)

.control
let vdc = @vdd[dc]
set vh = "$&vdc"

* DC levels in normal, I-only and Q-only modes
op
set p0 = $curplot
let pw = -i(vddvm) * $vh * 1000
echo "power_mw = $&pw"
let icm0 = (v(iop) + v(ion)) / 2
let qcm0 = (v(qop) + v(qon)) / 2
let sum0 = v(xsum.sum_p)
let cap0 = v(xsum.mid_p) - v(xsum.sum_p)
echo "vm_i_cm_v = $&icm0"
echo "vm_q_cm_v = $&qcm0"
alter @vqe[dc] = 0
op
set p1 = $curplot
let di1 = abs((v(iop) + v(ion)) / 2 - {$p0}.icm0)
let dq1 = abs((v(qop) + v(qon)) / 2 - {$p0}.qcm0)
let ds1 = abs(v(xsum.sum_p) - {$p0}.sum0)
let dc1 = abs(v(xsum.mid_p) - v(xsum.sum_p) - {$p0}.cap0)
alter @vqe[dc] = $vh
alter @vie[dc] = 0
op
set p2 = $curplot
let di2 = abs((v(iop) + v(ion)) / 2 - {$p0}.icm0)
let dq2 = abs((v(qop) + v(qon)) / 2 - {$p0}.qcm0)
let ds2 = abs(v(xsum.sum_p) - {$p0}.sum0)
let dc2 = abs(v(xsum.mid_p) - v(xsum.sum_p) - {$p0}.cap0)
alter @vie[dc] = $vh
let shift = 1000 * max(max({$p1}.di1, {$p1}.dq1), max({$p2}.di2, {$p2}.dq2))
let sshift = 1000 * max({$p1}.ds1, {$p2}.ds2)
let cshift = 1000 * max({$p1}.dc1, {$p2}.dc2)
echo "dc_shift_mv = $&shift"
echo "sum_shift_mv = $&sshift"
echo "ccap_shift_mv = $&cshift"

* reference: I drive, normal mode
ac lin 1 5e6 5e6
set pref = $curplot
let iref = i(vs1) - i(vs2)
let vi_norm = v(iop) - v(ion)
let cin = imag(-i(vip) / v(ip)) / (2 * pi * 5e6) * 1e15
echo "vm_cin_ff = $&cin"
let vmgain = db(vi_norm / (v(ip) - v(in)))
echo "vm_gain_db = $&vmgain"

* Q-only mode: what is left of the I input
alter @vie[dc] = 0
ac lin 1 5e6 5e6
let leak = db((v(iop) - v(ion)) / {$pref}.vi_norm)
echo "leak_qonly_db = $&leak"
let leakp = db((i(vs3) - i(vs4)) / {$pref}.iref)
echo "leak_qonly_p_db = $&leakp"
alter @vie[dc] = $vh

* Q drive, normal mode, then I-only mode
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vqp[acmag] = 0.5
alter @vqn[acmag] = -0.5
ac lin 1 5e6 5e6
let vq_norm = v(qop) - v(qon)
set pq = $curplot
alter @vqe[dc] = 0
ac lin 1 5e6 5e6
let leak = db((v(qop) - v(qon)) / {$pq}.vq_norm)
echo "leak_ionly_db = $&leak"
alter @vqe[dc] = $vh

* g at gcode 0, 64, 127
set gerr = 0
alter @vg6[dc] = 0
ac lin 1 5e6 5e6
let g = mag((i(vs3) - i(vs4)) / {$pref}.iref)
let e = 100 * abs(g / 0.75 - 1)
echo "g0 = $&g"
let w = max(e, $gerr)
set gerr = "$&w"
alter @vg6[dc] = $vh
ac lin 1 5e6 5e6
let g = mag((i(vs3) - i(vs4)) / {$pref}.iref)
let e = 100 * abs(g / (0.75 + 64 / 254) - 1)
echo "g64 = $&g"
let w = max(e, $gerr)
set gerr = "$&w"
alter @vg5[dc] = $vh
alter @vg4[dc] = $vh
alter @vg3[dc] = $vh
alter @vg2[dc] = $vh
alter @vg1[dc] = $vh
alter @vg0[dc] = $vh
ac lin 1 5e6 5e6
let g = mag((i(vs3) - i(vs4)) / {$pref}.iref)
let e = 100 * abs(g / 1.25 - 1)
echo "g127 = $&g"
let w = max(e, $gerr)
set gerr = "$&w"
echo "g_err_pct = $gerr"

* g under load: the summing TIA's output with Q drive, against the law, each code
* relative to code 64, over the codes that a trim reaches from mid scale. The cells'
* currents into a short (above) follow the law; this reads what reaches the C branch.
alter @vg0[dc] = 0
alter @vg1[dc] = 0
alter @vg2[dc] = 0
alter @vg3[dc] = 0
alter @vg4[dc] = 0
alter @vg5[dc] = 0
alter @vg6[dc] = $vh
ac lin 1 5e6 5e6
let lref = mag(v(ifp) - v(ifn))
set pl = $curplot
set lerr = 0
alter @vg0[dc] = 0
alter @vg1[dc] = 0
alter @vg2[dc] = 0
alter @vg3[dc] = $vh
alter @vg4[dc] = 0
alter @vg5[dc] = $vh
alter @vg6[dc] = 0
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 40 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_40 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
alter @vg0[dc] = 0
alter @vg1[dc] = 0
alter @vg2[dc] = 0
alter @vg3[dc] = 0
alter @vg4[dc] = $vh
alter @vg5[dc] = $vh
alter @vg6[dc] = 0
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 48 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_48 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
alter @vg0[dc] = 0
alter @vg1[dc] = 0
alter @vg2[dc] = 0
alter @vg3[dc] = $vh
alter @vg4[dc] = $vh
alter @vg5[dc] = $vh
alter @vg6[dc] = 0
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 56 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_56 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
alter @vg0[dc] = 0
alter @vg1[dc] = 0
alter @vg2[dc] = $vh
alter @vg3[dc] = $vh
alter @vg4[dc] = $vh
alter @vg5[dc] = $vh
alter @vg6[dc] = 0
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 60 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_60 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
alter @vg0[dc] = $vh
alter @vg1[dc] = $vh
alter @vg2[dc] = $vh
alter @vg3[dc] = $vh
alter @vg4[dc] = $vh
alter @vg5[dc] = $vh
alter @vg6[dc] = 0
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 63 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_63 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
alter @vg0[dc] = $vh
alter @vg1[dc] = 0
alter @vg2[dc] = 0
alter @vg3[dc] = 0
alter @vg4[dc] = 0
alter @vg5[dc] = 0
alter @vg6[dc] = $vh
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 65 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_65 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
alter @vg0[dc] = 0
alter @vg1[dc] = 0
alter @vg2[dc] = 0
alter @vg3[dc] = $vh
alter @vg4[dc] = 0
alter @vg5[dc] = 0
alter @vg6[dc] = $vh
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 72 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_72 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
alter @vg0[dc] = 0
alter @vg1[dc] = 0
alter @vg2[dc] = 0
alter @vg3[dc] = $vh
alter @vg4[dc] = $vh
alter @vg5[dc] = 0
alter @vg6[dc] = $vh
ac lin 1 5e6 5e6
let e = 100 * abs(mag(v(ifp) - v(ifn)) / {$pl}.lref / ((0.75 + 88 / 254) / (0.75 + 64 / 254)) - 1)
echo "g_loaded_88 = $&e"
let w = max(e, $lerr)
set lerr = "$&w"
echo "g_loaded_err_pct = $lerr"
alter @vg0[dc] = $vh
alter @vg1[dc] = $vh
alter @vg2[dc] = $vh
alter @vg3[dc] = $vh
alter @vg4[dc] = $vh
alter @vg5[dc] = $vh
alter @vg6[dc] = $vh
alter @vg5[dc] = 0
alter @vg4[dc] = 0
alter @vg3[dc] = 0
alter @vg2[dc] = 0
alter @vg1[dc] = 0
alter @vg0[dc] = 0

* p at pcode -64, 0, 63, in degrees
alter @vqp[acmag] = 0
alter @vqn[acmag] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
set perr = 0
alter @vp6[dc] = $vh
ac lin 1 5e6 5e6
let p = 180 / pi * atan(real((i(vs3) - i(vs4)) / {$pref}.iref))
let e = abs(p + 5)
echo "p_m64_deg = $&p"
let w = max(e, $perr)
set perr = "$&w"
alter @vp6[dc] = 0
ac lin 1 5e6 5e6
let p = 180 / pi * atan(real((i(vs3) - i(vs4)) / {$pref}.iref))
let e = abs(p)
echo "p_0_deg = $&p"
let w = max(e, $perr)
set perr = "$&w"
alter @vp5[dc] = $vh
alter @vp4[dc] = $vh
alter @vp3[dc] = $vh
alter @vp2[dc] = $vh
alter @vp1[dc] = $vh
alter @vp0[dc] = $vh
ac lin 1 5e6 5e6
let p = 180 / pi * atan(real((i(vs3) - i(vs4)) / {$pref}.iref))
let e = abs(p - 180 / pi * atan(63 * tan(5 * pi / 180) / 64))
echo "p_63_deg = $&p"
let w = max(e, $perr)
set perr = "$&w"
echo "p_err_deg = $perr"
rusage all
.endc
.end
