bias start-up from a supply ramp
.option method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 rshunt=1e11

Vsupply vdd 0 pwl(0 0 {ramp_us*1e-6} {vdd})
Renable vdd en 1k
Xbias vdd 0 en nbias pbias bias

* four unit loads on each line, held 0.6 V from their own rail, and the rest of the gate load
Vnload nload 0 0.6
Vpload vdd pload 0.6
XMn1 nload nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMn2 nload nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMn3 nload nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMn4 nload nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMp1 pload pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMp2 pload pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMp3 pload pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMp4 pload pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Cnbias nbias 0 300f
Cpbias pbias vdd 300f

.tran {ramp_us*1e-9} {ramp_us*1e-6+25e-6} 0 {ramp_us*5e-10}

.control
run
let sink = -i(vnload) / 4
let source = -i(vpload) / 4
let last = length(sink) - 1
let sink_final = sink[last]
let source_final = source[last]
let sink_error = abs(sink / sink_final - 1)
let source_error = abs(source / source_final - 1)
let supply_final = v(vdd)[last]
meas tran t90 when v(vdd)=$&supply_final*0.9 cross=1
let leave = t90
meas tran sink_leave when sink_error=0.05 cross=last
meas tran source_leave when source_error=0.05 cross=last
if sink_leave > leave
  let leave = sink_leave
end
if source_leave > leave
  let leave = source_leave
end
let settle_us = 1e6 * (leave - t90)
let sink_final_ua = 1e6 * sink_final
let source_final_ua = 1e6 * source_final
echo "settle_us = $&settle_us"
echo "sink_final_ua = $&sink_final_ua"
echo "source_final_ua = $&source_final_ua"
.endc
.end
