* vm: current-domain vector modulator, I' = I and Q' = g*Q + p*I
.subckt vm ip in qp qn g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0 i_en q_en ib iop ion qop qon vdd vss

* reference mirror
xnref ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10 at 20 uA
xnpb pb ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xppb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 9 at 20 uA
xpct ctail pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output common-mode reference
* The outputs settle at vdd/6, but the sense is lifted a fifth of the way to vdd, so the
* reference is the vdd/3 tap. At vdd/6 the lvt pair's gates sat below its diode loads and
* the pair dropped into triode where its |V_T| is small (fast pfet, hot).
xrv1 vdd vdiv1 vss sky130_fd_pr__res_high_po_0p35 l=40
xrv2 vdiv1 vdiv2 vss sky130_fd_pr__res_high_po_0p35 l=40
xrv3 vdiv2 vdiv3 vss sky130_fd_pr__res_high_po_0p35 l=40
xrv4 vdiv3 vref vss sky130_fd_pr__res_high_po_0p35 l=40
xrv5 vref vdiv5 vss sky130_fd_pr__res_high_po_0p35 l=40
xrv6 vdiv5 vref_b vss sky130_fd_pr__res_high_po_0p35 l=40
xnvref vref_b en_any vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cascode gate level vb, 0.24 vdd: the gate of the I and Q main cells' cascodes and the
* "on" level of the Q main cell's steering switches. The lvt cascodes sit some 0.3 to 0.45 V
* above it, clear of the outputs (0.3 to 0.4 V) and below the input pairs' sources.
xrb1 vdd vb vss sky130_fd_pr__res_high_po_0p35 l=32 $ 0.24 vdd, 7 uA with xrb2: vb settles in tens of ns
xrb2 vb vb_b vss sky130_fd_pr__res_high_po_0p35 l=10
xnvb vb_b en_any vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ en low: vb goes to vdd and every cascode is off
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds vb against the cascode gates' feedthrough

* common-mode sense
* The Q' pair gets the same sense resistors, left unused, so all four outputs see one load.
* The lift resistor is four times the sense pair in parallel, a fifth of the way to vdd.
xrs_iop iop sense vss sky130_fd_pr__res_high_po_0p35 l=100
xrs_ion ion sense vss sky130_fd_pr__res_high_po_0p35 l=100
xrs_up vdd sense vss sky130_fd_pr__res_high_po_0p35 l=200
xrs_qop qop qsense vss sky130_fd_pr__res_high_po_0p35 l=100
xrs_qon qon qsense vss sky130_fd_pr__res_high_po_0p35 l=100
xrs_qup vdd qsense vss sky130_fd_pr__res_high_po_0p35 l=200

* CMFB amplifier driving the tail gates
* The loop sets every tail so that the I' outputs sit at vdd/6; ib only biases
* this amplifier, so the cell currents follow R_L rather than the reference.
xpc1 ca sense ctail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 14 at 10 uA, lvt for the 0.6 V inputs
xpc2 cb vref ctail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnca ca ca vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps the pair out of triode
xncb cb cb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpull ptamp ca vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncx px cb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xppx px px vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xppush ptamp px vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* loop probe, 0 V and 0 A: a wire in every other run
vlp_cm ptamp pt 0
ilp_cm vss pt 0
xpoff pt en_any vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpt pt vss 20f

* enables
xp_ien_b ien_b i_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_ien_b ien_b i_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qen_b qen_b q_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qen_b qen_b q_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnor1 nor_m i_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpnor2 en_none q_en nor_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnnor1 en_none i_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnor2 en_none q_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpany en_any en_none vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnany en_any en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state
* With both groups disabled the bias lines, pair sources and cascode nodes are tied to a rail,
* or the en-low point floats on leakage and does not converge at gmin 1e-15 at -40 C. Each
* degeneration resistor carries the tie to the b side of its pair. The gain bits' gate nodes
* may float: the point converges without their ties at all four corners.
xtoff_ib ib en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_ctail ctail en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_ca ca en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_cb cb en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_si_a si_a en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_ci_a ci_a en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_ci_b ci_b en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_sqm_a sqm_a en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_cqf_a cqf_a en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_cqf_b cqf_b en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_qa4 qa4 en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_qb4 qb4 en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_qa5 qa5 en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_qb5 qb5 en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_qa6 qa6 en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_qb6 qb6 en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_sql_a sql_a en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_spm_a spm_a en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_spl_a spl_a en_none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_pb pb en_any vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoff_px px en_any vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code bit inverters; bits 4 to 6 of the gain code swing between vdd and vb, in both
* polarities, because they drive the cascode switches of the Q main cell
xpinv_g0 g0_b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_g0 g0_b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_g1 g1_b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_g1 g1_b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_g2 g2_b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_g2 g2_b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_g3 g3_b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_g3 g3_b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_g4 g4_b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_g4 g4_b g4 vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbuf_g4 g4_l g4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbuf_g4 g4_l g4_b vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_g5 g5_b g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_g5 g5_b g5 vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbuf_g5 g5_l g5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbuf_g5 g5_l g5_b vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_g6 g6_b g6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_g6 g6_b g6 vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbuf_g6 g6_l g6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbuf_g6 g6_l g6_b vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_p0 p0_b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_p0 p0_b p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_p1 p1_b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_p1 p1_b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_p2 p2_b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_p2 p2_b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_p3 p3_b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_p3 p3_b p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_p4 p4_b p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_p4 p4_b p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_p5 p5_b p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_p5 p5_b p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_p6 p6_b p6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv_p6 p6_b p6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input buses
* A disabled group has both gates on the input common mode, so its cells keep their
* DC currents and no output level moves between modes.
xrcm_ip ip vcmi vss sky130_fd_pr__res_high_po_0p35 l=100
xrcm_in in vcmi vss sky130_fd_pr__res_high_po_0p35 l=100
xson_ip bip i_en ip vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 ohm into the bus gate load
xson_in bin i_en in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsoff_ip bip ien_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoff_in bin ien_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbip bip vss 20f
cbin bin vss 20f
xrcm_qp qp vcmq vss sky130_fd_pr__res_high_po_0p35 l=100
xrcm_qn qn vcmq vss sky130_fd_pr__res_high_po_0p35 l=100
xson_qp bqp q_en qp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 ohm into the bus gate load
xson_qn bqn q_en qn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsoff_qp bqp qen_b vcmq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoff_qn bqn qen_b vcmq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbqp bqp vss 20f
cbqn bqn vss 20f

* I cell, weight 1: 127 fingers
xti_a si_a pt vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=13 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ 200 uA, gm/ID 8
xti_b si_b pt vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=13 ad=16.24 as=16.24 pd=116.06 ps=116.06
xrdi si_a si_b vss sky130_fd_pr__res_high_po_1p41 l=14.8
xmi_a ci_a bip si_a vdd sky130_fd_pr__pfet_01v8_lvt w=228.6 l=0.35 nf=127 ad=33.408 as=33.408 pd=267.52 ps=267.52 $ gm/ID 12, lvt for the 0.6 V inputs
xmi_b ci_b bin si_b vdd sky130_fd_pr__pfet_01v8_lvt w=228.6 l=0.35 nf=127 ad=33.408 as=33.408 pd=267.52 ps=267.52
csi_a si_a vss 10f
csi_b si_b vss 10f
* The I and Q main cells carry 450 uA between them and their pairs' output conductance
* (about 0.4/V of their current, from the output resistance read) sat across the 1.5 k loads: as the gain code moved segments
* between the outputs, the output resistance moved with it (1.19 to 1.35 k over the codes).
* Each of their outputs now reaches its node through an lvt pfet common-gate stage (an
* always-on one here, the steering switches in the Q main cell), at one current density,
* 1.11 uA/um, so all of their pairs see one drain voltage. Their pairs' bodies go to vdd:
* the body effect lifts their sources by some 0.1 V, the room the cascode needs. The Q LSB
* and phase cells carry 27 uA together, too little to matter, and keep their switches.
xci_a ion vb ci_a ci_a sky130_fd_pr__pfet_01v8_lvt w=181.44 l=0.35 nf=32 ad=27.9531 as=27.9531 pd=202.64 ps=202.64 $ 200 uA at 1.11 uA/um
xci_b iop vb ci_b ci_b sky130_fd_pr__pfet_01v8_lvt w=181.44 l=0.35 nf=32 ad=27.9531 as=27.9531 pd=202.64 ps=202.64

* Q main cell, weight 155/127: a copy of the I cell plus bits 4 to 6
* A block is 4 fingers and weighs 16/508 here. Every segment is sign-switched, so
* g = 0.75 + gcode/254 and each output carries the same DC current at any code.
xtqm_a sqm_a pt vdd vdd sky130_fd_pr__pfet_01v8 w=126.9 l=1 nf=16 ad=18.4005 as=20.7006 pd=131.54 ps=147.9825 $ 244 uA, scaled 155/127 from the I cell
xtqm_b sqm_b pt vdd vdd sky130_fd_pr__pfet_01v8 w=126.9 l=1 nf=16 ad=18.4005 as=20.7006 pd=131.54 ps=147.9825
xrdqm sqm_a sqm_b vss sky130_fd_pr__res_high_po_1p41 l=11.83
xmqf_a cqf_a bqp sqm_a vdd sky130_fd_pr__pfet_01v8_lvt w=228.6 l=0.35 nf=127 ad=33.408 as=33.408 pd=267.52 ps=267.52
xmqf_b cqf_b bqn sqm_b vdd sky130_fd_pr__pfet_01v8_lvt w=228.6 l=0.35 nf=127 ad=33.408 as=33.408 pd=267.52 ps=267.52
xmg4_a qa4 bqp sqm_a vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmg4_b qb4 bqn sqm_b vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmg5_a qa5 bqp sqm_a vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmg5_b qb5 bqn sqm_b vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmg6_a qa6 bqp sqm_a vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=0.35 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
xmg6_b qb6 bqn sqm_b vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=0.35 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
csqm_a sqm_a vss 10f
csqm_b sqm_b vss 10f
xcqf_a qon vb cqf_a cqf_a sky130_fd_pr__pfet_01v8_lvt w=181.44 l=0.35 nf=32 ad=27.9531 as=27.9531 pd=202.64 ps=202.64 $ 200 uA, as the I cell's
xcqf_b qop vb cqf_b cqf_b sky130_fd_pr__pfet_01v8_lvt w=181.44 l=0.35 nf=32 ad=27.9531 as=27.9531 pd=202.64 ps=202.64

* Q LSB cell, bits 0 to 3: the same blocks at 1/508 each
* Keep every segment at 4 fingers or more, because narrower devices fall into
* other model bins and their current density differs by tens of percent.
* Its pairs, and the phase cells' pairs, are 1 um long: at 0.35 um their weak-inversion
* current moved with the drain voltage (output conductance and DIBL) enough to set the
* LSB weights 3 % apart and to make the weights follow the output swing.
xtql_a sql_a pt vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ 7 uA, twice the first cut, whose sparse blocks sat 0.1 V below their gates at fs, 85 C
xtql_b sql_b pt vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
xrdql sql_a sql_b vss sky130_fd_pr__res_high_po_0p35 l=177.4 $ sets the cell's weight (segment weights measured into a short at tt)
xmg0_a qa0 bqp sql_a sql_a sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmg0_b qb0 bqn sql_b sql_b sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmg1_a qa1 bqp sql_a sql_a sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmg1_b qb1 bqn sql_b sql_b sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmg2_a qa2 bqp sql_a sql_a sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
xmg2_b qb2 bqn sql_b sql_b sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
xmg3_a qa3 bqp sql_a sql_a sky130_fd_pr__pfet_01v8_lvt w=57.6 l=1 nf=32 ad=8.352 as=8.874 pd=66.88 ps=71.06
xmg3_b qb3 bqn sql_b sql_b sky130_fd_pr__pfet_01v8_lvt w=57.6 l=1 nf=32 ad=8.352 as=8.874 pd=66.88 ps=71.06
csql_a sql_a vss 5f
csql_b sql_b vss 5f

* Q steering; bits 4 to 6 are lvt pfet switches with their gates at vb when on, so each
* works as a cascode (widths at 1.11 uA/um: 6.3 to 25 uA); bits 0 to 3 stay nfet switches
xsg0_1 qon g0 qa0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg0_2 qop g0_b qa0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg0_3 qop g0 qb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg0_4 qon g0_b qb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg1_1 qon g1 qa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg1_2 qop g1_b qa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg1_3 qop g1 qb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg1_4 qon g1_b qb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg2_1 qon g2 qa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg2_2 qop g2_b qa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg2_3 qop g2 qb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg2_4 qon g2_b qb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg3_1 qon g3 qa3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg3_2 qop g3_b qa3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg3_3 qop g3 qb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg3_4 qon g3_b qb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg4_1 qon g4_b qa4 qa4 sky130_fd_pr__pfet_01v8_lvt w=5.67 l=0.35 ad=1.6443 as=1.6443 pd=11.92 ps=11.92
xsg4_2 qop g4_l qa4 qa4 sky130_fd_pr__pfet_01v8_lvt w=5.67 l=0.35 ad=1.6443 as=1.6443 pd=11.92 ps=11.92
xsg4_3 qop g4_b qb4 qb4 sky130_fd_pr__pfet_01v8_lvt w=5.67 l=0.35 ad=1.6443 as=1.6443 pd=11.92 ps=11.92
xsg4_4 qon g4_l qb4 qb4 sky130_fd_pr__pfet_01v8_lvt w=5.67 l=0.35 ad=1.6443 as=1.6443 pd=11.92 ps=11.92
xsg5_1 qon g5_b qa5 qa5 sky130_fd_pr__pfet_01v8_lvt w=11.34 l=0.35 nf=2 ad=3.2886 as=3.2886 pd=23.84 ps=23.84
xsg5_2 qop g5_l qa5 qa5 sky130_fd_pr__pfet_01v8_lvt w=11.34 l=0.35 nf=2 ad=3.2886 as=3.2886 pd=23.84 ps=23.84
xsg5_3 qop g5_b qb5 qb5 sky130_fd_pr__pfet_01v8_lvt w=11.34 l=0.35 nf=2 ad=3.2886 as=3.2886 pd=23.84 ps=23.84
xsg5_4 qon g5_l qb5 qb5 sky130_fd_pr__pfet_01v8_lvt w=11.34 l=0.35 nf=2 ad=3.2886 as=3.2886 pd=23.84 ps=23.84
xsg6_1 qon g6_b qa6 qa6 sky130_fd_pr__pfet_01v8_lvt w=22.68 l=0.35 nf=4 ad=4.9329 as=4.9329 pd=35.76 ps=35.76
xsg6_2 qop g6_l qa6 qa6 sky130_fd_pr__pfet_01v8_lvt w=22.68 l=0.35 nf=4 ad=4.9329 as=4.9329 pd=35.76 ps=35.76
xsg6_3 qop g6_b qb6 qb6 sky130_fd_pr__pfet_01v8_lvt w=22.68 l=0.35 nf=4 ad=4.9329 as=4.9329 pd=35.76 ps=35.76
xsg6_4 qon g6_l qb6 qb6 sky130_fd_pr__pfet_01v8_lvt w=22.68 l=0.35 nf=4 ad=4.9329 as=4.9329 pd=35.76 ps=35.76

* p main cell, bits 4 to 6: a block weighs 8*tan(5 deg)/64
* 1 um pairs, as the Q LSB cell's
xtpm_a spm_a pt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 11.5 uA
xtpm_b spm_b pt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrdpm spm_a spm_b vss sky130_fd_pr__res_high_po_0p35 l=60.25 $ sets the cell's weight, as xrdql
xmp4_a pa4 bip spm_a spm_a sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmp4_b pb4 bin spm_b spm_b sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmp5_a pa5 bip spm_a spm_a sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmp5_b pb5 bin spm_b spm_b sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmp6_a pa6 bip spm_a spm_a sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
xmp6_b pb6 bin spm_b spm_b sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
cspm_a spm_a vss 5f
cspm_b spm_b vss 5f

* p LSB cell, bits 0 to 3 and the fixed -1 block, so p = pcode*tan(5 deg)/64
* 1 um pairs, as the Q LSB cell's
xtpl_a spl_a pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 8 uA, six times the first cut for headroom as in the Q LSB cell
xtpl_b spl_b pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xrdpl spl_a spl_b vss sky130_fd_pr__res_high_po_0p35 l=544.5 $ sets the cell's weight, as xrdql
xmp0_a pa0 bip spl_a spl_a sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmp0_b pb0 bin spl_b spl_b sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmp1_a pa1 bip spl_a spl_a sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmp1_b pb1 bin spl_b spl_b sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
xmp2_a pa2 bip spl_a spl_a sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
xmp2_b pb2 bin spl_b spl_b sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
xmp3_a pa3 bip spl_a spl_a sky130_fd_pr__pfet_01v8_lvt w=57.6 l=1 nf=32 ad=8.352 as=8.874 pd=66.88 ps=71.06
xmp3_b pb3 bin spl_b spl_b sky130_fd_pr__pfet_01v8_lvt w=57.6 l=1 nf=32 ad=8.352 as=8.874 pd=66.88 ps=71.06
xmpf_a qop bip spl_a spl_a sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xmpf_b qon bin spl_b spl_b sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
cspl_a spl_a vss 5f
cspl_b spl_b vss 5f

* p steering: the pins are two's complement; inverting bit 6 makes them offset binary inside
xsp0_1 qon p0 pa0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0_2 qop p0_b pa0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0_3 qop p0 pb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0_4 qon p0_b pb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1_1 qon p1 pa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1_2 qop p1_b pa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1_3 qop p1 pb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1_4 qon p1_b pb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2_1 qon p2 pa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2_2 qop p2_b pa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2_3 qop p2 pb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2_4 qon p2_b pb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3_1 qon p3 pa3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3_2 qop p3_b pa3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3_3 qop p3 pb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3_4 qon p3_b pb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4_1 qon p4 pa4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsp4_2 qop p4_b pa4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsp4_3 qop p4 pb4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsp4_4 qon p4_b pb4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsp5_1 qon p5 pa5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsp5_2 qop p5_b pa5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsp5_3 qop p5 pb5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsp5_4 qon p5_b pb5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsp6_1 qon p6_b pa6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp6_2 qop p6 pa6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp6_3 qop p6_b pb6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp6_4 qon p6 pb6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output loads: R_L = 1.5 k on I', 1.35 k on Q'. The summing TIA's C/R balance follows the
* ratio of the Q' and I' output resistances; before the main cells were cascoded the Q'
* cells' larger current shunted Q' more, and with equal loads C/R rose from 1.05 to 1.14
* at tt, moving the null to gain codes 24 to 43 with mismatch. 1.35 k puts it back.
xrl_iop iop vss vss sky130_fd_pr__res_high_po_1p41 l=5.3
ciop iop vss 30f
xrl_ion ion vss vss sky130_fd_pr__res_high_po_1p41 l=5.3
cion ion vss 30f
xrl_qop qop vss vss sky130_fd_pr__res_high_po_1p41 l=4.77
cqop qop vss 30f
xrl_qon qon vss vss sky130_fd_pr__res_high_po_1p41 l=4.77
cqon qon vss 30f
.ends vm
