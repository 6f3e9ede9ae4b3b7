capbank: ramp capacitance and injected charge per change-over
.param period=125n half={period/2} dead=1.5n edge=80p t0=10n
.param range_v=vdd

vdd vdd 0 {vdd}
vrange range 0 {range_v}
ich 0 ich dc 3.2u

* latch-like control edges, phase A first
vsteera steera 0 pulse(0 {vdd} {t0} {edge} {edge} {half-dead-edge} {period})
vsteerd steerd 0 pulse(0 {vdd} {t0+half-dead} {edge} {edge} {dead-edge} {half})
vsteerb steerb 0 pulse(0 {vdd} {t0+half} {edge} {edge} {half-dead-edge} {period})
vsensea sensea 0 pulse(0 {vdd} {t0} {edge} {edge} {half-edge} {period})
vsenseb senseb 0 pulse(0 {vdd} {t0+half} {edge} {edge} {half-edge} {period})
vreseta reseta 0 pulse(0 {vdd} {t0+half+0.5n} {edge} {edge} {half-dead-edge-0.5n} {period})
vresetb resetb 0 pulse({vdd} 0 {t0-dead} {edge} {edge} {half+dead-edge} {period})

xbank vdd 0 range ich steera steerd steerb sensea senseb pulla pullb reseta resetb sna snb rangeon capbank

* comparator and transconductor gates on each sense node, integrator switches on the pull lines
csna sna 0 8f
csnb snb 0 8f
cpulla pulla 0 3f
cpullb pullb 0 3f
crangeon rangeon 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1

* high range: four periods
alterparam range_v = {vdd}
reset
tran 20p 520n
let tstart = 10n + 2*125n
meas tran v_early find v(sna) at=263n
meas tran v_late find v(sna) at=303n
let slope = (v_late - v_early)/40n
let c_high = 3.2u/slope
let pedestal = v_early - slope*(263n - tstart)
let q_high = pedestal*c_high
meas tran vpk_high max v(sna) from=260n to=330n
let c_high_ff = c_high*1e15
let q_high_fc = q_high*1e15
print c_high_ff q_high_fc vpk_high
set c_high_value = $&c_high_ff

* low range: the same edges eight times slower
alterparam range_v = 0
alterparam period = 1u
reset
tran 100p 4.1u
meas tran v_early find v(sna) at=2.06u
meas tran v_late find v(sna) at=2.30u
let slope = (v_late - v_early)/0.24u
let c_low = 3.2u/slope
let pedestal = v_early - slope*(2.06u - 2.01u)
let q_low = pedestal*c_low
let c_low_ff = c_low*1e15
let q_low_fc = q_low*1e15
let ratio = c_low_ff/$c_high_value
print c_low_ff q_low_fc ratio
.endc
.end
