* cuemix: mixer-first low-IF receiver, top level
.subckt cuemix rfin clk2x_p clk2x_n en mode1 mode0 g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0
+ ifp ifn tpp tpn vdd vss
* RF input and mixer
xrfin rfin rf vss rfin
xmix rf bb0 bb90 bb180 bb270 lo0_pre lo90_pre lo180_pre lo270_pre vdd vss mixcore

* LO and control
xclk clk2x_p clk2x_n en lo_en lo0_pre lo90_pre lo180_pre lo270_pre clk_ctl vdd vss clkgen
xctrl clk_ctl en mode1 mode0 lo_en i_en q_en tbuf_en vdd vss ctrl
xbias en ib_tia_i ib_tia_q ib_vm ib_sum ib_tbuf vdd vss bias

* baseband
xtiai bb0 bb180 ip in ib_tia_i en vdd vss tia
xtiaq bb90 bb270 qp qn ib_tia_q en vdd vss tia
xvm ip in qp qn g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0 i_en q_en ib_vm iop ion qop qon vdd vss vm
xsum iop ion qop qon ib_sum en ifp ifn vdd vss sumtia
xtbuf ifp ifn ib_tbuf tbuf_en tpp tpn vdd vss tbuf

* wires between blocks (estimates)
* 100 um from each mixer path to its TIA
cw_bb0 bb0 vss 15f
cw_bb90 bb90 vss 15f
cw_bb180 bb180 vss 15f
cw_bb270 bb270 vss 15f
* 200 um from the TIAs to the vector modulator
cw_ip ip vss 30f
cw_in in vss 30f
cw_qp qp vss 30f
cw_qn qn vss 30f
* 100 um from the vector modulator to the summing TIA
cw_iop iop vss 15f
cw_ion ion vss 15f
cw_qop qop vss 15f
cw_qon qon vss 15f
* IF lines to the output pins and the test buffer
cw_ifp ifp vss 40f
cw_ifn ifn vss 40f
* 300 um of LO pre-driver lines from clkgen to the mixer
cw_lo0 lo0_pre vss 45f
cw_lo90 lo90_pre vss 45f
cw_lo180 lo180_pre vss 45f
cw_lo270 lo270_pre vss 45f
.ends cuemix
