capbank: ramp capacitance, parasitic, injected charge per change-over, reset and cascode headroom
.param period=125n half={period/2} dead=1.5n edge=80p t0=10n
.param supply={vdd} range_v={vdd}

vdd vdd 0 {supply}
vrange range 0 {range_v}
ich 0 ich dc 3.2u

* latch-like control edges, phase A first
* the dummy leg and both resets are also held on until t0, so that the operating point parks I_C
* in the dummy leg with both plates at VSS
vsteera steera 0 pulse(0 {supply} {t0} {edge} {edge} {half-dead-edge} {period})
vsteerd steerd steerdstart pulse(0 {supply} {t0+half-dead} {edge} {edge} {dead-edge} {half})
vsteerdstart steerdstart 0 pwl(0 {supply} {t0} {supply} {t0+edge} 0)
vsteerb steerb 0 pulse(0 {supply} {t0+half} {edge} {edge} {half-dead-edge} {period})
vsensea sensea 0 pulse(0 {supply} {t0} {edge} {edge} {half-edge} {period})
vsenseb senseb 0 pulse(0 {supply} {t0+half} {edge} {edge} {half-edge} {period})
vreseta reseta resetastart pulse(0 {supply} {t0+half+0.5n} {edge} {edge} {half-dead-edge-0.5n} {period})
vresetastart resetastart 0 pwl(0 {supply} {t0-dead} {supply} {t0-dead+edge} 0)
vresetb resetb resetbstart pulse(0 {supply} {t0+0.5n} {edge} {edge} {half-dead-edge-0.5n} {period})
vresetbstart resetbstart 0 pwl(0 {supply} {t0+0.5n} {supply} {t0+0.5n+edge} 0)

xbank vdd 0 range ich steera steerd steerb sensea senseb pulla pullb reseta resetb sna snb rangeon capbank

* comparator and transconductor gates on each sense node, integrator tap switch and wire on the pull lines
csna sna 0 8f
csnb snb 0 8f
cpulla pulla 0 6f
cpullb pullb 0 6f
crangeon rangeon 0 5f

* bare units charged in the measurement windows, for the parasitic
xunithigh unithigh 0 cap_cmim w=17.12e-6 l=17.12e-6 m=1
xunitlow unitlow 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
iunithigh 0 unithigh pwl(0 0 {t0+2*period} 0 {t0+2*period+edge} 3.2u {t0+2.4*period} 3.2u {t0+2.4*period+edge} 0)
iunitlow 0 unitlow pwl(0 0 {t0+2*period} 0 {t0+2*period+edge} 3.2u {t0+2.4*period} 3.2u {t0+2.4*period+edge} 0)
runithigh unithigh 0 1e12
runitlow unitlow 0 1e12

.option method=gear reltol=1e-4
.control
set num_threads=1

foreach supplytag 1v08 1v20 1v32
  set supplyvalue = 1.08
  strcmp flag $supplytag 1v20
  if $flag = 0
    set supplyvalue = 1.2
  end
  strcmp flag $supplytag 1v32
  if $flag = 0
    set supplyvalue = 1.32
  end

  * high range: the change-over into A that starts the third period
  alterparam supply = $supplyvalue
  alterparam range_v = $supplyvalue
  alterparam period = 125n
  reset
  tran 20p 340n

  * the charge is referred to the 50 % point of the change-over edge, and the cascode headroom
  * to a 0.4 V ramp top plus the steering drop
  let tstart = 10n + 2*125n + 40p
  meas tran v_early find v(sna) at=263n > /dev/null
  meas tran v_late find v(sna) at=303n > /dev/null
  let slope = (v_late - v_early)/40n
  let c_high = 3.2u/slope
  let q_high = (v_early - slope*(263n - tstart))*c_high
  meas tran u_early find v(unithigh) at=263n > /dev/null
  meas tran u_late find v(unithigh) at=303n > /dev/null
  let c_unit_high = 3.2u*40n/(u_late - u_early)
  meas tran vpk_high max v(sna) from=260n to=330n > /dev/null
  meas tran ich_high max v(ich) from=260n to=320n > /dev/null
  meas tran reset_high find v(xbank.plateA) at=228.5n > /dev/null
  meas tran bottom_high find v(xbank.bottomA) at=258n > /dev/null
  let c_high_ff = c_high*1e15
  let parasitic_high_ff = (c_high - c_unit_high)*1e15
  let q_high_fc = q_high*1e15
  let reset_high_uv = reset_high*1e6
  let headroom_high_v = $supplyvalue - 0.4 - (ich_high - vpk_high)
  echo "c_high_{$supplytag}_ff = $&c_high_ff"
  echo "parasitic_high_{$supplytag}_ff = $&parasitic_high_ff"
  echo "q_high_{$supplytag}_fc = $&q_high_fc"
  echo "vpk_high_{$supplytag}_v = $&vpk_high"
  echo "reset_high_30ns_{$supplytag}_uv = $&reset_high_uv"
  echo "headroom_high_{$supplytag}_v = $&headroom_high_v"
  echo "bottom_high_{$supplytag}_v = $&bottom_high"

  * what the ramp's mean over the half period sees beyond its pedestal and slope, as a charge
  let tend = 10n + 2*125n + 62.5n - 1.5n
  let shape_high = v(sna) - (q_high/c_high + slope*(time - tstart))
  meas tran shape_high_integral integ shape_high from=$&tstart to=$&tend > /dev/null
  let q_high_shape_fc = shape_high_integral/(tend - tstart)*c_high*1e15
  echo "q_high_shape_{$supplytag}_fc = $&q_high_shape_fc"
  set c_high_value = $&c_high_ff

  * low range: the same edges eight times slower
  alterparam range_v = 0
  alterparam period = 1u
  reset
  tran 100p 2.52u
  let tstart = 10n + 2*1u + 40p
  meas tran v_early find v(sna) at=2.06u > /dev/null
  meas tran v_late find v(sna) at=2.30u > /dev/null
  let slope = (v_late - v_early)/0.24u
  let c_low = 3.2u/slope
  let q_low = (v_early - slope*(2.06u - tstart))*c_low
  meas tran u_early find v(unithigh) at=2.06u > /dev/null
  meas tran u_late find v(unithigh) at=2.30u > /dev/null
  let c_unit_high = 3.2u*0.24u/(u_late - u_early)
  meas tran w_early find v(unitlow) at=2.06u > /dev/null
  meas tran w_late find v(unitlow) at=2.30u > /dev/null
  let c_unit_low = 3.2u*0.24u/(w_late - w_early)
  meas tran bottom_low find v(xbank.bottomA) at=2.06u > /dev/null
  meas tran bottom_reset_low find v(xbank.bottomA) at=2.008u > /dev/null
  meas tran ich_low max v(ich) from=2.01u to=2.505u > /dev/null
  meas tran vpk_low max v(sna) from=2.01u to=2.505u > /dev/null
  meas tran reset_low find v(xbank.plateA) at=2.0075u > /dev/null
  let c_low_ff = c_low*1e15
  let parasitic_low_ff = (c_low - c_unit_high - 7*c_unit_low)*1e15
  let q_low_fc = q_low*1e15
  * the shared foot also carries bank B's current while plate A is reset, and that part cancels
  let q_low_range_switch_fc = 7*c_unit_low*(bottom_low - bottom_reset_low)*1e15
  let reset_low_uv = reset_low*1e6
  let headroom_low_v = $supplyvalue - 0.4 - (ich_low - vpk_low)
  let ratio = c_low_ff/$c_high_value
  echo "c_low_{$supplytag}_ff = $&c_low_ff"
  echo "parasitic_low_{$supplytag}_ff = $&parasitic_low_ff"
  echo "q_low_{$supplytag}_fc = $&q_low_fc"
  echo "q_low_range_switch_{$supplytag}_fc = $&q_low_range_switch_fc"
  echo "reset_low_{$supplytag}_uv = $&reset_low_uv"
  echo "headroom_low_{$supplytag}_v = $&headroom_low_v"

  * bank B's reset current dips the shared foot early in the ramp
  let tend = 10n + 2*1u + 500n - 1.5n
  let shape_low = v(sna) - (q_low/c_low + slope*(time - tstart))
  meas tran shape_low_integral integ shape_low from=$&tstart to=$&tend > /dev/null
  let q_low_shape_fc = shape_low_integral/(tend - tstart)*c_low*1e15
  echo "q_low_shape_{$supplytag}_fc = $&q_low_shape_fc"
  echo "ratio_{$supplytag} = $&ratio"
end
.endc
.end
