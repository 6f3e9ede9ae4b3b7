integ block bench: transconductor linearity over the sense span and input currents at 8 MHz
.param period=125n half={period/2} hold=2n pull=1n edge=1n enable_at=0.1u
.param start=6u vpk=0
.param burst=0 clocked=0
.param hold_a=0 hold_b=0 begin_a=0 begin_b=0 end_a=0 end_b=0 sweep_from=6u sweep_to=36u
.param servo_a=1e15 servo_b=1e15

* supplies, the integrator on its own
vsupply vdd 0 {vdd}
vinteg vddinteg 0 {vdd}

* enable, range and trim pins through 1 kohm, code 64 on the high range
venable enablesource 0 dc {vdd} pwl(0 0 {enable_at} 0 {enable_at+edge} {vdd})
renable enablesource en 1k
vrange rangesource 0 {vdd}
rrange rangesource range 1k
vtrimhigh trimhigh 0 {vdd}
rtrim6 trimhigh trim6 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vreference referencesource 0 {vref}
rreference referencesource vref 10k

* sense nodes through the 5 kohm of the sense switch
* each ramps in its own half period, holds at VPK and is pulled to 0 V as the other starts
vrampa rampa 0 pwl(0 0 {half-hold} {vpk} {half} {vpk} {half+pull} 0 {period} 0) r=0 td={start}
vrampb rampb 0 pwl(0 0 {pull} 0 {half} 0 {period-hold} {vpk} {period} {vpk} {period+pull} 0) r={pull} td={start}
* slow sweep in series, zero in the 8 MHz run
vsweepa sensesourcea rampa pwl(0 {hold_a} {sweep_from} {begin_a} {sweep_to} {end_a})
vsweepb sensesourceb rampb pwl(0 {hold_b} {sweep_from} {begin_b} {sweep_to} {end_b})
rsensea sensesourcea sna 5k
rsenseb sensesourceb snb 5k

* SENSEB, four edges before a sweep or the 8 MHz clock
vclocktrain clocktrain 0 pulse(0 {clocked*vdd} {start+half} {edge} {edge} {half-edge} {period})
vclockburst clocksource clocktrain pwl(0 0 1u 0 1.001u {burst*vdd} 1.1u {burst*vdd} 1.101u 0
+ 1.2u 0 1.201u {burst*vdd} 1.3u {burst*vdd} 1.301u 0 1.4u 0 1.401u {burst*vdd} 1.5u {burst*vdd} 1.501u 0
+ 1.6u 0 1.601u {burst*vdd} 1.7u {burst*vdd} 1.701u 0)
rclock clocksource senseb 1k

* feeding cells
xbias vdd 0 en nbias pbias bias
xiref vdd 0 en vref nbias pbias vr ich it1 it2 it3 it4 iref
xtrim vdd 0 vr tap preset trim6 trim5 trim4 trim3 trim2 trim1 trim0 rtrim
* charging output held at a mid-ramp plate voltage
vcharge ich 0 0.2

xinteg vddinteg 0 en nbias pbias sna snb tap preset senseb vth it1 it2 it3 it4 integ

* threshold load: both comparators, and their latch gates
xcompa vdd 0 en range pbias sna vth compa comp
xcompb vdd 0 en range pbias snb vth compb comp
xloada latcha compa en 0 vdd 0 sg13g2_a21oi_1
xloadb latchb compb 0 0 vdd 0 sg13g2_nor3_1

* estimated wire loads, as at the top level
cwirenbias nbias 0 20f
cwirepbias pbias 0 20f
cwirevr vr 0 10f
cwireit1 it1 0 5f
cwireit2 it2 0 5f
cwireit3 it3 0 5f
cwireit4 it4 0 5f
cwiresna sna 0 4f
cwiresnb snb 0 4f
cwirevth vth 0 10f

* sweep servo, open (1e15 ohm) in the 8 MHz run
* the integrator would rail in a plain sweep, and the idle transconductor cannot null the swept
* one from its own input without taking that sense node below 0 V. so the idle one takes a
* differential current from VTH into its two tails through 1 Mohm, which holds sumY at its
* operating point while the swept pair is read from its own device currents.
bservop servop 0 v=0.55+4*(v(vth)-0.5)
bservon servon 0 v=0.55-4*(v(vth)-0.5)
rservoa2 servop it2 {servo_a}
rservoa1 servon it1 {servo_a}
rservob4 servop it4 {servo_b}
rservob3 servon it3 {servo_b}

.option method=gear reltol=1e-4
.control
set num_threads=1
let supply = @vsupply[dc]
set supply = "$&supply"

* operating point with the preset on
op
let vtap = v(tap)
set vtap = "$&vtap"
let preset_n = 1e9*@n.xinteg.xmpn.nsg13_lv_nmos[ids]
let preset_p = 1e9*@n.xinteg.xmpp.nsg13_lv_pmos[ids]
let tail_on = 1e6*@n.xiref.xmit1.nsg13_lv_pmos[ids]
echo "preset on: tap $vtap V, preset $&v(preset) V, vth $&v(vth) V, tail $&tail_on uA"
echo "preset on: switch currents $&preset_n nA (nmos) and $&preset_p nA (pmos)"

* linearity: one transconductor swept slowly while the other nulls the summed current
set side = 0
while $side < 2
  if $side = 0
    alterparam hold_a = -0.05
    alterparam begin_a = -0.05
    alterparam end_a = 0.55
    alterparam hold_b = $vtap
    alterparam begin_b = $vtap
    alterparam end_b = $vtap
    alterparam servo_a = 1e15
    alterparam servo_b = 1meg
  else
    alterparam hold_a = $vtap
    alterparam begin_a = $vtap
    alterparam end_a = $vtap
    alterparam hold_b = -0.05
    alterparam begin_b = -0.05
    alterparam end_b = 0.55
    alterparam servo_a = 1meg
    alterparam servo_b = 1e15
  end
  alterparam burst = 1
  alterparam clocked = 0
  alterparam vpk = 0
  reset
  save v(sna) v(snb) v(tap) v(vth) v(xinteg.sumx) v(xinteg.sumy) v(xinteg.started)
  save @n.xinteg.xma1.nsg13_lv_pmos[ids] @n.xinteg.xma2.nsg13_lv_pmos[ids]
  save @n.xinteg.xmb1.nsg13_lv_pmos[ids] @n.xinteg.xmb2.nsg13_lv_pmos[ids]
  save @n.xinteg.xma1.nsg13_lv_pmos[vds] @n.xinteg.xma1.nsg13_lv_pmos[vdss]
  save @n.xinteg.xmb1.nsg13_lv_pmos[vds] @n.xinteg.xmb1.nsg13_lv_pmos[vdss]
  save @n.xiref.xmit1.nsg13_lv_pmos[vds] @n.xiref.xmit1.nsg13_lv_pmos[vdss]
  save @n.xiref.xmit3.nsg13_lv_pmos[vds] @n.xiref.xmit3.nsg13_lv_pmos[vdss]
  tran 20n 36u 0 20n
  let out_a = @n.xinteg.xma2.nsg13_lv_pmos[ids] - @n.xinteg.xma1.nsg13_lv_pmos[ids]
  let out_b = @n.xinteg.xmb2.nsg13_lv_pmos[ids] - @n.xinteg.xmb1.nsg13_lv_pmos[ids]
  if $side = 0
    let sense = v(sna)
    let out = out_a
    let input_margin = @n.xinteg.xma1.nsg13_lv_pmos[vds] - @n.xinteg.xma1.nsg13_lv_pmos[vdss]
    let tail_margin = @n.xiref.xmit1.nsg13_lv_pmos[vds] - @n.xiref.xmit1.nsg13_lv_pmos[vdss]
  else
    let sense = v(snb)
    let out = out_b
    let input_margin = @n.xinteg.xmb1.nsg13_lv_pmos[vds] - @n.xinteg.xmb1.nsg13_lv_pmos[vdss]
    let tail_margin = @n.xiref.xmit3.nsg13_lv_pmos[vds] - @n.xiref.xmit3.nsg13_lv_pmos[vdss]
  end
  let started = v(xinteg.started)
  if started[length(started)-1] < 0.5*$supply
    echo "integ: preset still on after four SENSEB edges"
    quit 1
  end
  let x = sense - v(tap)
  let live = time ge 6u
  let tap = v(tap)
  let vtap_released = tap[length(tap)-1]
  let vpk = 4*vtap_released

  * straight lines over the sense span, from 0 V to 4 V_TAP and from 0 V to 0.5 V,
  * deviation in per cent of each line's swing
  let fits = vector(3)
  let slopes = vector(3)
  let span_index = 0
  while span_index < 3
    if span_index = 0
      let window = live * ((x ge -0.1) and (x le 0.38))
      let swing = 0.48
    end
    if span_index = 1
      let window = live * ((sense ge 0) and (sense le vpk))
      let swing = vpk
    end
    if span_index = 2
      let window = live * ((sense ge 0) and (sense le 0.5))
      let swing = 0.5
    end
    let weight = integ(window)
    let total = weight[length(weight)-1]
    let sum = integ(window*x)
    let xmean = sum[length(sum)-1]/total
    let sum = integ(window*out)
    let ymean = sum[length(sum)-1]/total
    let sum = integ(window*(x-xmean)*(out-ymean))
    let covariance = sum[length(sum)-1]
    let sum = integ(window*(x-xmean)*(x-xmean))
    let line = covariance/sum[length(sum)-1]
    let residual = window*abs(out - ymean - line*(x - xmean))
    let fits[span_index] = 100*vecmax(residual)/(line*swing)
    let slopes[span_index] = line
    let span_index = span_index + 1
  end
  let slope = slopes[0]
  let nonlin = fits[0]
  let nonlin_code = fits[1]
  let nonlin_wide = fits[2]
  let window = live * ((sense ge 0) and (sense le 0.5))
  let low = vecmin(input_margin + 10*(1 - window))
  let low_tail = vecmin(tail_margin + 10*(1 - window))
  echo "sweep $side: least vds - vdsat up to 0.5 V, input $&low V, tail $&low_tail V"
  let current = @n.xinteg.xma1.nsg13_lv_pmos[ids]
  if $side = 1
    let current = @n.xinteg.xmb1.nsg13_lv_pmos[ids]
  end
  let low = vecmin(current + 1*(1 - window))
  echo "sweep $side: least sense-side input current up to 0.5 V $&low A"

  * mean current of a ramp to 4 V_TAP and a rest at 0 V, offset at TAP removed
  let window = live * ((sense ge 0) and (sense le vpk))
  let weight = integ(window)
  let sum = integ(window*out)
  let ramp_mean = sum[length(sum)-1]/weight[length(weight)-1]
  let window = live * (abs(sense) le 1m)
  let weight = integ(window)
  let sum = integ(window*out)
  let rest = sum[length(sum)-1]/weight[length(weight)-1]
  let window = live * (abs(x) le 1m)
  let weight = integ(window)
  let sum = integ(window*out)
  let zero = sum[length(sum)-1]/weight[length(weight)-1]
  let balance = ramp_mean + rest - 2*zero

  let low = vecmin(v(vth) + 10*(1 - live))
  let high = vecmax(v(vth)*live)
  let low_y = vecmin(v(xinteg.sumy) + 10*(1 - live))
  let high_y = vecmax(v(xinteg.sumy)*live)
  let sumx = v(xinteg.sumx)
  let sumx_end = sumx[length(sumx)-1]
  echo "sweep $side: vth $&low to $&high V, sumy $&low_y to $&high_y V, sumx $&sumx_end V, tap $&vtap_released V"
  echo "sweep $side: output $&zero A with the input at TAP"
  let gm = slope*1e6
  if $side = 0
    set vpk = "$&vpk"
    set vtap_released = "$&vtap_released"
    set nonlin_a = "$&nonlin"
    set code_a = "$&nonlin_code"
    set wide_a = "$&nonlin_wide"
    set gm_a = "$&gm"
    set balance_a = "$&balance"
  else
    set nonlin_b = "$&nonlin"
    set code_b = "$&nonlin_code"
    set wide_b = "$&nonlin_wide"
    set gm_b = "$&gm"
    set balance_b = "$&balance"
  end
  let next = $side + 1
  set side = "$&next"
end

* period shift to first order: the mean current of a sense node moves by gm/4 per volt of VPK
let period_nonlin_pct = -2e8*($balance_a + $balance_b)/(($gm_a + $gm_b)*$vpk)
echo "nonlin_a_pct = $nonlin_a"
echo "nonlin_b_pct = $nonlin_b"
echo "nonlin_a_vpk4tap_pct = $code_a"
echo "nonlin_b_vpk4tap_pct = $code_b"
echo "nonlin_a_vpk500_pct = $wide_a"
echo "nonlin_b_vpk500_pct = $wide_b"
echo "gm_a_us = $gm_a"
echo "gm_b_us = $gm_b"
echo "period_nonlin_pct = $&period_nonlin_pct"

* 8 MHz sense ramps to 4 V_TAP, preset ended by the fourth SENSEB edge
alterparam hold_a = 0
alterparam begin_a = 0
alterparam end_a = 0
alterparam hold_b = 0
alterparam begin_b = 0
alterparam end_b = 0
alterparam servo_a = 1e15
alterparam servo_b = 1e15
alterparam burst = 0
alterparam clocked = 1
alterparam vpk = $vpk
reset
save v(sna) v(snb) v(tap) v(vth) v(xinteg.sumx) v(xinteg.sumy) v(xinteg.started) i(vinteg)
save @n.xinteg.xma1.nsg13_lv_pmos[ids] @n.xinteg.xma2.nsg13_lv_pmos[ids]
save @n.xinteg.xmb1.nsg13_lv_pmos[ids] @n.xinteg.xmb2.nsg13_lv_pmos[ids] @n.xinteg.xmn2.nsg13_lv_nmos[ids]
save @n.xiref.xmit1.nsg13_lv_pmos[ids] @n.xiref.xmit2.nsg13_lv_pmos[ids]
save @n.xiref.xmit3.nsg13_lv_pmos[ids] @n.xiref.xmit4.nsg13_lv_pmos[ids]
save @n.xiref.xmit1.nsg13_lv_pmos[vds] @n.xiref.xmit1.nsg13_lv_pmos[vdss]
save @n.xiref.xmit3.nsg13_lv_pmos[vds] @n.xiref.xmit3.nsg13_lv_pmos[vdss]
save @n.xinteg.xma1.nsg13_lv_pmos[vds] @n.xinteg.xma1.nsg13_lv_pmos[vdss]
save @n.xinteg.xma2.nsg13_lv_pmos[vds] @n.xinteg.xma2.nsg13_lv_pmos[vdss]
save @n.xinteg.xmn1.nsg13_lv_nmos[vds] @n.xinteg.xmn1.nsg13_lv_nmos[vdss]
tran 0.25n 9.45u
let started = v(xinteg.started)
if started[length(started)-1] < 0.5*$supply
  echo "integ: preset still on after the fourth SENSEB edge"
  quit 1
end

* from the fourth SENSEB edge, 24 whole periods
* the loop is open here, so a run much longer than this can let VTH reach a rail
let first = 6u + 62.5n + 3*125n
let last = first + 24*125n
let window = (time ge first) and (time le last)
let phase = time - 6u - 125n*floor((time - 6u)/125n)
let ramp_a = window * (phase le 62.5n)
let ramp_b = window * (phase gt 62.5n)
let weight = integ(window)
let span = weight[length(weight)-1]
let swing = 0
let swing_ramp = 0
let tails = 0
let device = 0
while device < 4
  if device = 0
    let current = @n.xinteg.xma1.nsg13_lv_pmos[ids]
    let tail = @n.xiref.xmit1.nsg13_lv_pmos[ids]
    let own = ramp_a
  end
  if device = 1
    let current = @n.xinteg.xma2.nsg13_lv_pmos[ids]
    let tail = @n.xiref.xmit2.nsg13_lv_pmos[ids]
    let own = ramp_a
  end
  if device = 2
    let current = @n.xinteg.xmb1.nsg13_lv_pmos[ids]
    let tail = @n.xiref.xmit3.nsg13_lv_pmos[ids]
    let own = ramp_b
  end
  if device = 3
    let current = @n.xinteg.xmb2.nsg13_lv_pmos[ids]
    let tail = @n.xiref.xmit4.nsg13_lv_pmos[ids]
    let own = ramp_b
  end
  let sum = integ(window*tail)
  let share = sum[length(sum)-1]/span
  let tails = tails + share
  let ratio = current/share - 1
  let high = vecmax(window*ratio)
  let low = vecmin(window*ratio)
  let high_ramp = vecmax(own*ratio)
  let low_ramp = vecmin(own*ratio)
  echo "device $&device: share $&share A, current $&low to $&high off it, $&low_ramp to $&high_ramp during its own ramp and hold"
  if high > swing
    let swing = high
  end
  if -low > swing
    let swing = -low
  end
  if high_ramp > swing_ramp
    let swing_ramp = high_ramp
  end
  if -low_ramp > swing_ramp
    let swing_ramp = -low_ramp
  end
  let device = device + 1
end
let tail_swing_max_pct = 100*swing
let tail_swing_ramp_pct = 100*swing_ramp
echo "tail_swing_max_pct = $&tail_swing_max_pct"
echo "tail_swing_ramp_pct = $&tail_swing_ramp_pct"
if swing_ramp le 0.5
  echo "every input device stays within 50 % of its tail share during its ramp and hold"
else
  echo "an input device leaves 50 % of its tail share during its ramp and hold"
end
if swing le 0.5
  echo "every input device stays within 50 % of its tail share over whole periods"
else
  echo "an input device leaves 50 % of its tail share over whole periods"
end

* headroom of the A side and of the tail sources, least vds - vdsat in the window
let margin = window*(@n.xinteg.xma1.nsg13_lv_pmos[vds] - @n.xinteg.xma1.nsg13_lv_pmos[vdss]) + (1 - window)
let low = vecmin(margin)
let margin = window*(@n.xinteg.xma2.nsg13_lv_pmos[vds] - @n.xinteg.xma2.nsg13_lv_pmos[vdss]) + (1 - window)
let low_partner = vecmin(margin)
let margin = window*(@n.xiref.xmit1.nsg13_lv_pmos[vds] - @n.xiref.xmit1.nsg13_lv_pmos[vdss]) + (1 - window)
let low_tail = vecmin(margin)
let margin = window*(@n.xiref.xmit3.nsg13_lv_pmos[vds] - @n.xiref.xmit3.nsg13_lv_pmos[vdss]) + (1 - window)
let low_tail_b = vecmin(margin)
echo "least vds - vdsat: xma1 $&low V, xma2 $&low_partner V, xmit1 $&low_tail V, xmit3 $&low_tail_b V"

let margin = window*(@n.xinteg.xmn1.nsg13_lv_nmos[vds] - @n.xinteg.xmn1.nsg13_lv_nmos[vdss]) + 10*(1 - window)
let low = vecmin(margin)
echo "summing-mirror diode xmn1: least vds - vdsat $&low V"

* threshold over the window
let low = vecmin(v(vth) + 10*(1 - window))
let high = vecmax(v(vth)*window)
echo "vth $&low to $&high V in the window"
if (low lt 0.15) or (high gt $supply - 0.15)
  echo "integ: vth reached a rail in the open-loop window"
  quit 1
end

* summing-node offset: the mirror output's excess over the sense-side currents, input-referred to
* both transconductors. VTH drifts in this open-loop run, so the offset is read in an early and a
* late group of 8 periods and interpolated to VTH = 4 V_TAP, which also gives the dc gain.
let excess = (@n.xinteg.xmn2.nsg13_lv_nmos[ids] - @n.xinteg.xma1.nsg13_lv_pmos[ids] - @n.xinteg.xmb1.nsg13_lv_pmos[ids])/(1e-6*($gm_a + $gm_b))
let early = (time ge first + 4*125n) and (time le first + 12*125n)
let late = (time ge last - 8*125n) and (time le last)
let weight = integ(early)
let sum = integ(early*excess)
let offset_early = sum[length(sum)-1]/weight[length(weight)-1]
let sum = integ(early*v(vth))
let vth_early = sum[length(sum)-1]/weight[length(weight)-1]
let weight = integ(late)
let sum = integ(late*excess)
let offset_late = sum[length(sum)-1]/weight[length(weight)-1]
let sum = integ(late*v(vth))
let vth_late = sum[length(sum)-1]/weight[length(weight)-1]
let drift = 1e-3*(vth_late - vth_early)/(last - first - 12*125n)
echo "vth drift $&drift mV/us with VPK held at 4 V_TAP"
if abs(vth_late - vth_early) gt 0.01
  let slope = (offset_late - offset_early)/(vth_late - vth_early)
  let offset = offset_early + slope*($vpk - vth_early)
  let gain = -1/slope
  echo "dc gain $&gain from the offset's change with vth"
else
  let offset = 0.5*(offset_early + offset_late)
  echo "dc gain not measured, vth moved less than 10 mV"
end
let offset_mv = 1e3*offset
let period_offset_pct = 100*offset/$vtap_released
let sumy = v(xinteg.sumy)
let sumx = v(xinteg.sumx)
let sum = integ(window*(sumy - sumx))
let step = 1e3*sum[length(sum)-1]/span
let sumx_end = sumx[length(sumx)-1]
echo "sumy sits $&step mV above sumx, sumx at $&sumx_end V"
echo "offset_mv = $&offset_mv"
echo "period_offset_pct = $&period_offset_pct"

* supply current of the integrator over whole periods, and the four tails it takes from iref
let sum = integ(window*i(vinteg))
let idd_ua = -1e6*sum[length(sum)-1]/span
let tail_ua = 1e6*tails
echo "idd_ua = $&idd_ua"
echo "tail_ua = $&tail_ua"
.endc
.end
