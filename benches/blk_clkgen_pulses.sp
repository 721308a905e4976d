* clkgen into mixcore: switch-gate pulse widths, spacing, runts, edges, gating, power-down and power
.param fclk=1.846g tedge=40p
.param ton=4.3n toff=18.2n tstop=32n
.csparam fclk={fclk} ton={ton} toff={toff} tstop={tstop} vsup={vdd}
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

* en from the pin, out of reset at 1 ns; it falls 0.2 ns before lo_en, as ctrl clears lo_en
ven en 0 pwl(0 0 1n 0 1.1n {vdd} {toff-0.2n} {vdd} {toff-0.1n} 0)

* lo_en from a logic output
vlen len_src 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {toff} {vdd} {toff+100p} 0)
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

.save v(xmix.x0_gate) v(xmix.x90_gate) v(xmix.x180_gate) v(xmix.x270_gate) v(clk_ctl) i(vdd)
.save v(xclk.run) v(xclk.cp) v(xclk.cn) v(xclk.m) v(xclk.s) v(xclk.q3)
.tran 10p {tstop}

.control
run
let hv = 0.5*vsup
let lv = 0.1*vsup
let uv = 0.9*vsup
let tlo = 2/fclk
let nper = 8
let t0 = 9n

* widths and centres over nper LO periods, each phase from its first pulse after t0
let start = t0
let width = vector(4)
let centre = vector(4)
let edge = 0
let runt = 0
let p = 0
foreach g xmix.x0_gate xmix.x90_gate xmix.x180_gate xmix.x270_gate
  meas tran ta when v($g)=$&hv rise=1 td=$&start
  let tfirst = ta
  let wsum = 0
  let csum = 0
  let k = 1
  while k <= nper
    meas tran tr when v($g)=$&hv rise=$&k td=$&start
    meas tran tf when v($g)=$&hv fall=$&k td=$&tfirst
    let wsum = wsum + tf - tr
    let csum = csum + 0.5*(tr + tf)
    meas tran tn when v($g)=$&hv rise=1 td=$&tf
    let ra = tf + 50p
    let rb = tn - 50p
    meas tran vr max v($g) from=$&ra to=$&rb
    if vr > runt
      let runt = vr
    end
    let k = k + 1
  end
  let width[p] = wsum/nper/tlo*100
  let centre[p] = csum/nper
  let ea = tfirst - 100p
  meas tran trise trig v($g) val=$&lv rise=1 td=$&ea targ v($g) val=$&uv rise=1 td=$&ea
  meas tran tfall trig v($g) val=$&uv fall=1 td=$&tfirst targ v($g) val=$&lv fall=1 td=$&tfirst
  if trise > edge
    let edge = trise
  end
  if tfall > edge
    let edge = tfall
  end
  let start = tfirst
  let p = p + 1
end

* centre spacing in degrees, the last one wraps to the next lo0 pulse
let space = vector(4)
let space[0] = (centre[1] - centre[0])/tlo*360
let space[1] = (centre[2] - centre[1])/tlo*360
let space[2] = (centre[3] - centre[2])/tlo*360
let space[3] = (centre[0] + tlo - centre[3])/tlo*360
let dev = vecmax(abs(space - 90))
let edgeps = edge/1p

* gating: nothing before the first pulse or after the last, both full width, lo0 first and lo270 last
let gated = 0
let first = 100
let last = 100
let order = 1
let fprev = 0
let lprev = 0
foreach g xmix.x0_gate xmix.x90_gate xmix.x180_gate xmix.x270_gate
  meas tran fr when v($g)=$&hv rise=1 td=$&ton
  meas tran ff when v($g)=$&hv fall=1 td=$&fr
  meas tran lr when v($g)=$&hv rise=last
  meas tran lf when v($g)=$&hv fall=last
  let ga = 2n
  let gb = fr - 50p
  meas tran vbefore max v($g) from=$&ga to=$&gb
  let ga = lf + 50p
  meas tran vafter max v($g) from=$&ga to=$&tstop
  if vbefore > gated
    let gated = vbefore
  end
  if vafter > gated
    let gated = vafter
  end
  let fw = (ff - fr)/tlo*100
  if fw < first
    let first = fw
  end
  let lw = (lf - lr)/tlo*100
  if lw < last
    let last = lw
  end
  if fprev > 0
    if fr < fprev
      let order = 0
    end
    if lf < lprev
      let order = 0
    end
  else
    let fzero = fr
    let lzero = lf
  end
  let fprev = fr
  let lprev = lf
end
if fprev - fzero > tlo
  let order = 0
end
if lprev - lzero > tlo
  let order = 0
end

* power-down: the reset acts after the last pulse, and leaves the clocks parked and the divider cleared
let ta = toff - 0.2n
meas tran trun when v(xclk.run)=$&hv fall=1 td=$&ta
let resetns = (trun - ta)/1n
let parked = 0
let tb = tstop - 0.5n
meas tran cpend max v(xclk.cp) from=$&tb to=$&tstop
meas tran cnend max v(xclk.cn) from=$&tb to=$&tstop
meas tran mend min v(xclk.m) from=$&tb to=$&tstop
meas tran send max v(xclk.s) from=$&tb to=$&tstop
meas tran qend max v(xclk.q3) from=$&tb to=$&tstop
if cpend < lv
  if cnend < lv
    if mend > uv
      if send < lv
        if qend < lv
          let parked = 1
        end
      end
    end
  end
end

* control clock and supply power
meas tran c1 when v(clk_ctl)=$&hv rise=1 td=1n
meas tran c2 when v(clk_ctl)=$&hv rise=2 td=1n
let clkctl = (c2 - c1)/1n
let pa = t0
let pb = t0 + nper*tlo
meas tran iavg avg i(vdd) from=$&pa to=$&pb
let power = -iavg*vsup/1m

let w0 = width[0]
let w90 = width[1]
let w180 = width[2]
let w270 = width[3]
let s0 = space[0]
let s90 = space[1]
let s180 = space[2]
let s270 = space[3]
echo "width0_pct = $&w0"
echo "width90_pct = $&w90"
echo "width180_pct = $&w180"
echo "width270_pct = $&w270"
echo "space_deg = $&dev"
echo "space_0_90_deg = $&s0"
echo "space_90_180_deg = $&s90"
echo "space_180_270_deg = $&s180"
echo "space_270_0_deg = $&s270"
echo "runt_v = $&runt"
echo "edge_ps = $&edgeps"
echo "gated_v = $&gated"
echo "first_width_pct = $&first"
echo "last_width_pct = $&last"
echo "gate_order_ok = $&order"
echo "reset_ns = $&resetns"
echo "parked_ok = $&parked"
echo "clkctl_ns = $&clkctl"
echo "power_mw = $&power"
rusage all
.endc
.end
