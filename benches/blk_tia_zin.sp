TIA input impedance, gain, blocker filtering and operating point from a 240 ohm source per side
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
iib vdd ib 20u

* mixer paths
* Each path is a Thevenin source of 1.8 V_a behind 240 ohm, DC blocked as at the mixer, and the two
* sides are driven in antiphase with ac 1. So V_a = 1/1.8 and
* gain_db = 20 log10(1.8 |v(outp) - v(outn)|), the gain from V_a to the differential output.
vsp srcp 0 dc 0 ac 1
vsn srcn 0 dc 0 ac 1 180
csp srcp cp 1u
csn srcn cn 1u
rsp cp mp 240
rsn cn mn 240
vmp mp inp 0
vmn mn inn 0

xdut inp inn outp outn ib en vdd vss tia

* vector modulator input and wire, 250 to 313 fF a side
clp outp 0 300f
cln outn 0 300f

.control
op
let vocm_v = (v(outp) + v(outn)) / 2
let power_mw = -i(vdd) * v(vdd) * 1e3
echo "vocm_v = $&vocm_v"
echo "power_mw = $&power_mw"

* headroom of every device that must stay saturated
let worst = 10
foreach d xinp.msky130_fd_pr__pfet_01v8_lvt xinn.msky130_fd_pr__pfet_01v8_lvt xtail.msky130_fd_pr__pfet_01v8 xtc.msky130_fd_pr__pfet_01v8 xlp0.msky130_fd_pr__nfet_01v8_lvt xln0.msky130_fd_pr__nfet_01v8_lvt xcsp.msky130_fd_pr__nfet_01v8_lvt xcsn.msky130_fd_pr__nfet_01v8_lvt xldp.msky130_fd_pr__pfet_01v8 xldn.msky130_fd_pr__pfet_01v8 xca.msky130_fd_pr__pfet_01v8_lvt xcb.msky130_fd_pr__pfet_01v8_lvt xct.msky130_fd_pr__pfet_01v8 xbn.msky130_fd_pr__nfet_01v8_lvt xbn2.msky130_fd_pr__nfet_01v8_lvt xbn3.msky130_fd_pr__nfet_01v8_lvt
  let margin = abs(@m.xdut.{$d}[vds]) - abs(@m.xdut.{$d}[vdsat])
  if margin < worst
    let worst = margin
  end
end
let vdsat_margin_mv = worst * 1e3
echo "vdsat_margin_mv = $&vdsat_margin_mv"

* 5 MHz and 25 MHz are points 0 and 4
ac lin 5 5meg 25meg
let zin = v(inp) / i(vmp)
let zin_ohm = abs(zin[0])
let zin_deg = 180 / pi * ph(zin[0])
let gain = db(1.8 * (v(outp) - v(outn)))
let gain_db = gain[0]
let filt25_db = gain[4] - gain[0]
echo "zin_ohm = $&zin_ohm"
echo "zin_deg = $&zin_deg"
echo "gain_db = $&gain_db"
echo "filt25_db = $&filt25_db"
rusage all
.endc
.end
