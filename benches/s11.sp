s11: input reflection at the antenna port, receiver up to the vector modulator, LO at f_rf - 5 MHz; starts settled from the operating point with en high and the divider in reset
.include ../cells/rfin.spice
.include clk2x.spice
.param f_rf=915e6
.param lo={f_rf-5e6} va=3.1623m tstop=152n

* supply and control pins
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
* lo_en from a logic output 5 ns in; this bench leaves ctrl out to save CPU time
vloen loen_src 0 pwl(0 0 5n 0 5.1n {vdd})
rloen loen_src lo_en 2k

* antenna, -40 dBm available
vrf emf 0 sin(0 {2*va} {f_rf})
rsrc emf pad 50
cpad pad 0 0.2p

* the receiver as far as the vector modulator, wires as in the top level
xrfin pad rf 0 rfin
xmix rf bb0 bb90 bb180 bb270 lo0_pre lo90_pre lo180_pre lo270_pre vdd 0 mixcore
xclk clk2x_p clk2x_n en lo_en lo0_pre lo90_pre lo180_pre lo270_pre clk_ctl vdd 0 clkgen
cclkctl clk_ctl 0 20f
xbias en ib_tia_i ib_tia_q ib_vm ib_sum ib_tbuf vdd 0 bias
xtiai bb0 bb180 ip in ib_tia_i en vdd 0 tia
xtiaq bb90 bb270 qp qn ib_tia_q en vdd 0 tia
xvm ip in qp qn high low low low low low low low low low low low low low high high ib_vm iop ion qop qon vdd 0 vm
* the other blocks' bias outputs, as block inputs
xdsum ib_sum ib_sum 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtbuf ib_tbuf ib_tbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_bb0 bb0 0 15f
cw_bb90 bb90 0 15f
cw_bb180 bb180 0 15f
cw_bb270 bb270 0 15f
cw_ip ip 0 30f
cw_in in 0 30f
cw_qp qp 0 30f
cw_qn qn 0 30f
cw_iop iop 0 15f
cw_ion ion 0 15f
cw_qop qop 0 15f
cw_qon qon 0 15f
cw_lo0 lo0_pre 0 45f
cw_lo90 lo90_pre 0 45f
cw_lo180 lo180_pre 0 45f
cw_lo270 lo270_pre 0 45f

* divider in its reset state at time zero
.ic v(xclk.s)=0 v(xclk.xslave.x)={vdd}
.ic v(xclk.en0)=0 v(xclk.xen0.x)={vdd} v(xclk.ens)=0 v(xclk.xens.x)={vdd}
.ic v(xclk.q1)=0 v(xclk.q2)=0 v(xclk.q3)=0

* reltol 2e-3 holds the settled output to 0.02 % and Q/I to 0.05 % and 0.01 degrees against 1e-3 at ss_hot
.option klu reltol=2e-3
.save v(pad) v(emf) v(xmix.x0_gate) @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
* Fixed time grid of a 32nd of a clk2x period, as in rx.sp: with a 25 ps step the reflection
* read 0.2 to 1.3 dB apart between runs of nearly the same circuit, and at ff_cold, 902 MHz its
* window moved 0.023 against 25 ns earlier.
.option trtol=20
.tran {1/(2*lo)/32} {tstop}
.control
run
let port = v(pad)
let source = v(emf)
let iref = @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let lo0 = v(xmix.x0_gate)
wrdata s11.dat port source iref lo0
rusage all
.endc
.end
