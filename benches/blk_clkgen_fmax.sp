* clkgen divide-by-2 at the top clock rate: slave period and swing
.param fclk=2.2g tedge=40p
.csparam fclk={fclk} vsup={vdd}
.option klu

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 0.6

* clk2x through 50 ohm, complementary
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclkp clkp_src clk2x_p 50
rclkn clkn_src clk2x_n 50

* en from the pin, out of reset at 0.5 ns
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})

* lo_en from a logic output, enabled early
vlen len_src 0 pwl(0 0 1n 0 1.1n {vdd})
rlen len_src lo_en 1k

xclk clk2x_p clk2x_n en lo_en lo0_pre lo90_pre lo180_pre lo270_pre clk_ctl vdd vss clkgen
xmix rf bb0 bb90 bb180 bb270 lo0_pre lo90_pre lo180_pre lo270_pre vdd vss mixcore

* 300 um LO lines from clkgen to the mixer, as in the top level
cw_lo0 lo0_pre 0 45f
cw_lo90 lo90_pre 0 45f
cw_lo180 lo180_pre 0 45f
cw_lo270 lo270_pre 0 45f

* RF port and TIA inputs
rrf rf cm 50
rbb0 bb0 cm 230
rbb90 bb90 cm 230
rbb180 bb180 cm 230
rbb270 bb270 cm 230
cbb0 bb0 0 10p
cbb90 bb90 0 10p
cbb180 bb180 0 10p
cbb270 bb270 0 10p

* one kit flip-flop clock pin plus wire
cctl clk_ctl 0 22f

.save v(xclk.s) v(xmix.x0_gate)
.tran 10p 12n

.control
run
let hv = 0.5*vsup
let t0 = 3n
let nper = 8
let tlo = 2/fclk

* slave period over nper LO periods, and its swing over the same span
meas tran s1 when v(xclk.s)=$&hv rise=1 td=$&t0
meas tran sn when v(xclk.s)=$&hv rise=9 td=$&t0
let period = (sn - s1)/nper
let tb = s1 + nper*tlo
meas tran smax max v(xclk.s) from=$&s1 to=$&tb
meas tran smin min v(xclk.s) from=$&s1 to=$&tb

* lo0 pulse period over the same span
meas tran g1 when v(xmix.x0_gate)=$&hv rise=1 td=$&s1
meas tran gn when v(xmix.x0_gate)=$&hv rise=9 td=$&s1
let gperiod = (gn - g1)/nper

let ok = 0
if abs(period/tlo - 1) < 0.01
  if smax > 0.9*vsup
    if smin < 0.1*vsup
      let ok = 1
    end
  end
end
let periodns = period/1n
let swing = (smax - smin)/vsup
let gperiodns = gperiod/1n
echo "lo_period_ns = $&periodns"
echo "s_swing_frac = $&swing"
echo "lo0_period_ns = $&gperiodns"
echo "div_ok = $&ok"
rusage all
.endc
.end
