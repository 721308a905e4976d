* clk2x at 2 x LO, complementary, 32 ps 10-90 % edges
* A smooth source sets no breakpoints, so the time step follows the circuit alone. It starts low
* on clk2x_p, and its first rising edge is a quarter clk2x period in.
bck_p ckp 0 v = {vdd/2}*(1 - tanh(6*cos(4*pi*lo*time)))
bck_n ckn 0 v = {vdd/2}*(1 + tanh(6*cos(4*pi*lo*time)))
rck_p ckp clk2x_p 50
rck_n ckn clk2x_n 50
