* mixcore alone: switch on-resistance, and the switch-gate edge from a fixed driver
* lo0_pre is driven by a 50 ohm source with 40 ps edges, like the clock generator's last
* stage; the other three paths are held off. rf and bb0 sit at the baseband common mode.
.param tedge=40p
.csparam vsup={vdd}
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 0.6

* the driver: low at first (the gate high, for the on-resistance), then 270 ps high with 40 ps edges
vlo lo_src 0 pulse(0 {vdd} 0.1n {tedge} {tedge} 270p 1.083n)
rlo lo_src lo0_pre 50
vhi hi 0 {vdd}

* 10 mV across the switch when it is on
vrf rf cm 0.01
vbb bb0 cm 0
xmix rf bb0 bb90 bb180 bb270 lo0_pre hi hi hi vdd vss mixcore
rbb90 bb90 cm 230
rbb180 bb180 cm 230
rbb270 bb270 cm 230

.save v(xmix.x0_gate) i(vrf) i(vbb)
.tran 5p 1.3n

.control
set num_threads=1
* on-resistance: lo0_pre low holds the gate at vdd; 10 mV from rf to bb0
op
let ron = 0.01 / abs(i(vbb))
echo "ron_ohm = $&ron"
* the edges from the fixed driver: the gate falls as lo0_pre rises at 0.1 ns, and rises again
run
let lv = 0.1*vsup
let uv = 0.9*vsup
meas tran tf1 when v(xmix.x0_gate)=$&uv fall=1
meas tran tf2 when v(xmix.x0_gate)=$&lv fall=1
meas tran tr1 when v(xmix.x0_gate)=$&lv rise=1
meas tran tr2 when v(xmix.x0_gate)=$&uv rise=1
let rise = (tr2 - tr1)*1e12
let fall = (tf2 - tf1)*1e12
let edge = rise
if fall > rise
  let edge = fall
end
echo "gate_rise_ps = $&rise"
echo "gate_fall_ps = $&fall"
echo "edge_ps = $&edge"
.endc
.end
