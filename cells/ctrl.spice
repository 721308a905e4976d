* ctrl: en synchroniser, start-up counter for lo_en, mode decode (sky130_fd_sc_hd cells, 210 transistors)
.subckt ctrl clk_ctl en mode1 mode0 lo_en i_en q_en tbuf_en vdd vss
* en synchroniser, cleared at once by en low
xs1 clk_ctl vdd en vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1
xs2 clk_ctl sync1 en vss vss vdd vdd run_req sky130_fd_sc_hd__dfrtp_1

* start-up counter, counts four clk_ctl cycles and holds at 4; its top bit is lo_en
xrun lo_en run_req vss vss vdd vdd run sky130_fd_sc_hd__and2b_1
xn0 c0 run vss vss vdd vdd n0 sky130_fd_sc_hd__xor2_1
xcy c0 run vss vss vdd vdd carry sky130_fd_sc_hd__and2_1
xn1 c1 carry vss vss vdd vdd n1 sky130_fd_sc_hd__xor2_1
xn2 c1 carry lo_en vss vss vdd vdd n2 sky130_fd_sc_hd__a21o_1
xc0 clk_ctl n0 en vss vss vdd vdd c0 sky130_fd_sc_hd__dfrtp_1
xc1 clk_ctl n1 en vss vss vdd vdd c1 sky130_fd_sc_hd__dfrtp_1
xc2 clk_ctl n2 en vss vss vdd vdd lo_en sky130_fd_sc_hd__dfrtp_1

* mode decode: 00 normal, 01 I-only, 10 Q-only, 11 test
* Decoded without registers to stay near 200 transistors; mode pins are static in use.
* en gates every enable, so en low turns the vector modulator and the test buffer off.
xm0b mode0 vss vss vdd vdd mode0_b sky130_fd_sc_hd__inv_1
xm1b mode1 vss vss vdd vdd mode1_b sky130_fd_sc_hd__inv_1
xie mode0 mode1_b en vss vss vdd vdd i_en sky130_fd_sc_hd__o21a_1
xqe mode1 mode0_b en vss vss vdd vdd q_en sky130_fd_sc_hd__o21a_1
xte mode1 mode0 en vss vss vdd vdd tbuf_en sky130_fd_sc_hd__o21a_1

* clk_ctl wire to five clock pins
cclk clk_ctl vss 15f
.ends ctrl
