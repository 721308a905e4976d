trim: the production trim in one session, Q-only and I-only at mid codes, then normal mode at the chosen codes, image then wanted; starts settled from the operating point with en high, lo_en released and the divider in reset
* tools/trim.py prepends the corner's header, the cells, the top level and the schedule's .param line,
* stops the run before t_codes and sets vgword and vpword to the chosen codes.
.include clk2x.spice
.include ../top/start_state.spice

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* Pins move with raised-cosine edges: a smooth source sets no breakpoint, which would shift the
* fixed grid's phase against the clock.
.param tpin=2n
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
.func bit(word, weight) {floor(word/weight) - 2*floor(word/(2*weight))}

* mode pins: Q-only, I-only from t_ionly, normal from t_codes
bmode1 mode1 0 v = {vdd}*(1 - rise((time - t_ionly)/tpin))
bmode0 mode0 0 v = {vdd}*(rise((time - t_ionly)/tpin) - rise((time - t_codes)/tpin))

* code pins: mid codes, then the words on vgword and vpword from t_codes
vgmid gmid 0 {gmid}
vgword gword 0 {gmid}
vpmid pmid 0 {pmid}
vpword pword 0 {pmid}
xg g6 g5 g4 g3 g2 g1 g0 gmid gword 0 codepins high={vdd} tchange={t_codes}
xp p6 p5 p4 p3 p2 p1 p0 pmid pword 0 codepins high={vdd} tchange={t_codes}

.subckt codepins b6 b5 b4 b3 b2 b1 b0 before after vss high=1.8 tchange=1
b6 b6 vss v = high*(bit(v(before), 64) + (bit(v(after), 64) - bit(v(before), 64))*rise((time - tchange)/tpin))
b5 b5 vss v = high*(bit(v(before), 32) + (bit(v(after), 32) - bit(v(before), 32))*rise((time - tchange)/tpin))
b4 b4 vss v = high*(bit(v(before), 16) + (bit(v(after), 16) - bit(v(before), 16))*rise((time - tchange)/tpin))
b3 b3 vss v = high*(bit(v(before), 8) + (bit(v(after), 8) - bit(v(before), 8))*rise((time - tchange)/tpin))
b2 b2 vss v = high*(bit(v(before), 4) + (bit(v(after), 4) - bit(v(before), 4))*rise((time - tchange)/tpin))
b1 b1 vss v = high*(bit(v(before), 2) + (bit(v(after), 2) - bit(v(before), 2))*rise((time - tchange)/tpin))
b0 b0 vss v = high*(bit(v(before), 1) + (bit(v(after), 1) - bit(v(before), 1))*rise((time - tchange)/tpin))
.ends codepins

* antenna: image tone until t_wanted, then the wanted, -40 dBm available
* raised-cosine onset after the LO starts and cross-fade, as in rx.sp
.param ton=14n tramp=60n
brf emf 0 v = 2*va*rise((time-ton)/tramp)*((1 - rise((time-t_wanted)/tramp))*sin(2*pi*(lo-5e6)*time)
+ + rise((time-t_wanted)/tramp)*sin(2*pi*(lo+5e6)*time))
rsrc emf pad 50
cpad pad 0 0.2p

xtop pad clk2x_p clk2x_n en mode1 mode0 g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0
+ ifp ifn tpp tpn vdd 0 cuemix
cifp ifp 0 2p
cifn ifn 0 2p
ctpp tpp 0 10p
ctpn tpn 0 10p

* reltol 2e-3 holds the settled output to 0.02 % and Q/I to 0.05 % and 0.01 degrees against 1e-3 at ss_hot.
* vntol 1e-4 saves 5 % of the session and moved nothing that the trim reads: at tt, sample 1, the
* same codes, gain_db to 1e-4 dB and ir_db by 0.005 dB against the default.
.option klu reltol=2e-3 vntol=1e-4
.save v(ifp) v(ifn) v(tpp) v(tpn) v(xtop.ip) v(xtop.in) v(xtop.qp) v(xtop.qn) v(xtop.xmix.x0_gate)
.save @m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
* Fixed time grid of a 32nd of a clk2x period, as in rx.sp and for the reasons given there.
.option trtol=20
.tran {1/(2*lo)/32} {t_stop}
.end
