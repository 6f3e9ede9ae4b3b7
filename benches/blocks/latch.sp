latch block bench: change-over timing, skew, reset order and supply current at 8 MHz
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* enable and comparator pulses through 1 kohm, 1 ns edges
ven ensrc 0 pwl(0 0 20n 0 21n {vdd} 480n {vdd} 481n 0)
ren ensrc en 1k
vcmpa cmpasrc 0 pulse(0 {vdd} 82.5n 1n 1n 4n 125n)
rcmpa cmpasrc cmpa 1k
vcmpb cmpbsrc 0 pulse(0 {vdd} 145n 1n 1n 4n 125n)
rcmpb cmpbsrc cmpb 1k

xlatch vdd 0 en cmpa cmpb steera steerd steerb sensea senseb pulla pullb reseta resetb clk_out latch

* switch gates and clock load
csteera steera 0 5f
csteerd steerd 0 5f
csteerb steerb 0 5f
csensea sensea 0 5f
csenseb senseb 0 5f
cpulla pulla 0 5f
cpullb pullb 0 5f
creseta reseta 0 5f
cresetb resetb 0 5f
cclock clk_out 0 50f

.control
tran 2p 520n 0 10p uic
let h = 0.5*v(vdd)[0]

* change-over from A to B after the second comparator A pulse
meas tran a_steera_fall when v(steera)=h fall=1 td=200n
meas tran a_steerd_rise when v(steerd)=h rise=1 td=200n
meas tran a_steerb_rise when v(steerb)=h rise=1 td=200n
meas tran a_senseb_rise when v(senseb)=h rise=1 td=200n
meas tran a_sensea_fall when v(sensea)=h fall=1 td=200n
meas tran a_steerd_fall when v(steerd)=h fall=1 td=200n
meas tran a_reseta_rise when v(reseta)=h rise=1 td=200n

* change-over from B to A after the following comparator B pulse
meas tran b_steerb_fall when v(steerb)=h fall=1 td=260n
meas tran b_steerd_rise when v(steerd)=h rise=1 td=260n
meas tran b_steera_rise when v(steera)=h rise=1 td=260n
meas tran b_sensea_rise when v(sensea)=h rise=1 td=260n
meas tran b_senseb_fall when v(senseb)=h fall=1 td=260n
meas tran b_steerd_fall when v(steerd)=h fall=1 td=260n
meas tran b_resetb_rise when v(resetb)=h rise=1 td=260n

let dead_ab = a_steerb_rise - a_steera_fall
let dead_ba = b_steera_rise - b_steerb_fall
let dead_time_ns = 0.5*(dead_ab + dead_ba)*1e9
let dead_time_max_ns = dead_ab*1e9
if dead_ba > dead_ab
  let dead_time_max_ns = dead_ba*1e9
end

let first_ab = a_steerb_rise
let last_ab = a_steerb_rise
if a_senseb_rise < first_ab
  let first_ab = a_senseb_rise
end
if a_sensea_fall < first_ab
  let first_ab = a_sensea_fall
end
if a_senseb_rise > last_ab
  let last_ab = a_senseb_rise
end
if a_sensea_fall > last_ab
  let last_ab = a_sensea_fall
end
let first_ba = b_steera_rise
let last_ba = b_steera_rise
if b_sensea_rise < first_ba
  let first_ba = b_sensea_rise
end
if b_senseb_fall < first_ba
  let first_ba = b_senseb_fall
end
if b_sensea_rise > last_ba
  let last_ba = b_sensea_rise
end
if b_senseb_fall > last_ba
  let last_ba = b_senseb_fall
end
let skew_ab_ps = (last_ab - first_ab)*1e12
let skew_ba_ps = (last_ba - first_ba)*1e12
let skew_ps = skew_ab_ps
if skew_ba_ps > skew_ps
  let skew_ps = skew_ba_ps
end

let reset_ab = a_reseta_rise - a_sensea_fall
let reset_ba = b_resetb_rise - b_senseb_fall
let reset_delay_ns = reset_ab*1e9
if reset_ba < reset_ab
  let reset_delay_ns = reset_ba*1e9
end

* open time between a bank switch falling and the next one rising
let gap = 0
let g1 = a_steerd_rise - a_steera_fall
let g2 = a_steerb_rise - a_steerd_fall
let g3 = b_steerd_rise - b_steerb_fall
let g4 = b_steera_rise - b_steerd_fall
if g1 > gap
  let gap = g1
end
if g2 > gap
  let gap = g2
end
if g3 > gap
  let gap = g3
end
if g4 > gap
  let gap = g4
end
let gap_ps = gap*1e12

meas tran clock_rise1 when v(clk_out)=h rise=2
meas tran clock_fall1 when v(clk_out)=h fall=2
meas tran clock_rise2 when v(clk_out)=h rise=3
meas tran clock_rise3 when v(clk_out)=h rise=4
let clk_duty_pct = 100*(clock_fall1 - clock_rise1)/(clock_rise2 - clock_rise1)
meas tran isupply avg i(vsupply) from=clock_rise1 to=clock_rise3
let idd_high_ua = -isupply*1e6

meas tran ioff_start avg i(vsupply) from=5n to=18n
meas tran ioff_end avg i(vsupply) from=495n to=520n
let idd_off_na = -ioff_start*1e9
let idd_off_after_na = -ioff_end*1e9

* start-up and disabled state
meas tran startup_resetb_min min v(resetb) from=20n to=60n
meas tran startup_senseb_max max v(senseb) from=20n to=60n
meas tran startup_steerb_max max v(steerb) from=20n to=60n
meas tran startup_reseta_fall when v(reseta)=h fall=1
meas tran startup_sensea_rise when v(sensea)=h rise=1
meas tran startup_steerd_fall when v(steerd)=h fall=1
let startup_reseta_ns = (startup_reseta_fall - 20.5e-9)*1e9
let startup_sensea_ns = (startup_sensea_rise - 20.5e-9)*1e9
meas tran off_steera find v(steera) at=515n
meas tran off_steerd find v(steerd) at=515n
meas tran off_steerb find v(steerb) at=515n
meas tran off_sensea find v(sensea) at=515n
meas tran off_senseb find v(senseb) at=515n
meas tran off_pulla find v(pulla) at=515n
meas tran off_pullb find v(pullb) at=515n
meas tran off_reseta find v(reseta) at=515n
meas tran off_resetb find v(resetb) at=515n
meas tran off_clock find v(clk_out) at=515n
let off_state_errors = (off_steera gt h) + (off_steerd lt h) + (off_steerb gt h) + (off_sensea gt h) + (off_senseb gt h) + (off_pulla lt h) + (off_pullb lt h) + (off_reseta lt h) + (off_resetb lt h) + (off_clock gt h)

echo "dead_time_ns = $&dead_time_ns"
echo "dead_time_max_ns = $&dead_time_max_ns"
echo "skew_ps = $&skew_ps"
echo "skew_ab_ps = $&skew_ab_ps"
echo "skew_ba_ps = $&skew_ba_ps"
echo "reset_delay_ns = $&reset_delay_ns"
echo "gap_ps = $&gap_ps"
echo "clk_duty_pct = $&clk_duty_pct"
echo "idd_high_ua = $&idd_high_ua"
echo "idd_off_na = $&idd_off_na"
echo "idd_off_after_na = $&idd_off_after_na"
echo "startup_reseta_ns = $&startup_reseta_ns"
echo "startup_sensea_ns = $&startup_sensea_ns"
echo "startup_resetb_min_v = $&startup_resetb_min"
echo "startup_senseb_max_v = $&startup_senseb_max"
echo "startup_steerb_max_v = $&startup_steerb_max"
echo "off_state_errors = $&off_state_errors"
.endc
.end
