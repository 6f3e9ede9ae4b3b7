integ: chopped integrator on a capbank sawtooth, in-loop offset at both rates
.param period=1u half={period/2} dead=2n reset_delay=5n t0=5u enable_at=0.1u
.param range_v=0 servo=0 vth_target=0.38

vsupply vdd 0 {vdd}
vinteg vddinteg 0 {vdd}

* enable and range through 1 kohm
venable enablesource 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
renable enablesource en 1k
vrange rangesource 0 {range_v}
rrange rangesource range 1k
vreference referencesource 0 {vref}
rreference referencesource vref 10k

* change-over edges as the latch makes them, bank A first
* one edge at each half period moves I_C, both sense switches and the pull-downs
vsteera steerasource 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {half-dead-1n} {period})
vsteerd steerdsource 0 pulse({vdd} 0 {t0-0.5n} 1n 1n {half-dead-1n} {half})
vsteerb steerbsource 0 pulse(0 {vdd} {t0+half-0.5n} 1n 1n {half-dead-1n} {period})
vsensea senseasource 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {half-1n} {period})
vsenseb sensebsource 0 pulse(0 {vdd} {t0+half-0.5n} 1n 1n {half-1n} {period})
vreseta resetasource 0 pulse({vdd} 0 {t0-dead-0.5n} 1n 1n {half+dead+reset_delay-1n} {period})
vresetb resetbsource 0 pulse({vdd} 0 {t0+half-dead-0.5n} 1n 1n {half+dead+reset_delay-1n} {period})
rsteera steerasource steera 1k
rsteerd steerdsource steerd 1k
rsteerb steerbsource steerb 1k
rsensea senseasource sensea 1k
rsenseb sensebsource senseb 1k
rreseta resetasource reseta 1k
rresetb resetbsource resetb 1k

* chopping clock: A toggles where comparator B trips, B where A trips
vchopa chopasource 0 pulse(0 {vdd} {t0+period-dead-0.5n} 1n 1n {period-1n} {2*period})
vchopan chopansource 0 pulse({vdd} 0 {t0+period-dead-0.5n} 1n 1n {period-1n} {2*period})
vchopb chopbsource 0 pulse(0 {vdd} {t0+half-dead-0.5n} 1n 1n {period-1n} {2*period})
vchopbn chopbnsource 0 pulse({vdd} 0 {t0+half-dead-0.5n} 1n 1n {period-1n} {2*period})
rchopa chopasource chopa 1k
rchopan chopansource chopan 1k
rchopb chopbsource chopb 1k
rchopbn chopbnsource chopbn 1k

* bias, V-I converter and the string at code 64
xbias vdd 0 en nbias pbias bias
xiref vdd 0 en vref nbias pbias vr ich it1 it2 it3 it4 drive iref
vstring vr stringtop 0
xrtopupper stringtop preset 0 rppd w=0.5e-6 l=98.18e-6 b=0
xrtoplower preset tapstring 0 rppd w=0.5e-6 l=147.4e-6 b=0
xrtap tapstring 0 0 rppd w=0.5e-6 l=122.8e-6 b=0

* the loop closed around TAP instead of the comparators: TAP moves in series with the string by
* a proportional and integral servo on VTH, filtered over a third of a period, so VTH settles
* at the level the comparators would hold it at and the mean of sense less TAP settles at the
* in-loop offset
bcopy vthcopy 0 v=v(vth)
rfilter vthcopy vthfilter 1meg
cfilter vthfilter 0 {period/3/1meg}
bintegral 0 servosum i={0.27*servo/period}*({vth_target} - v(vthfilter))*min(max((time - {t0})/{period}, 0), 1)
cintegral servosum 0 1
bshift tap tapmid v={servo}*({vth_target} - v(vthfilter)) + v(servosum)
vtapcurrent tapmid tapstring 0

* rtrim's own capacitor at TAP, on the string's side of the servo so that the servo's shift
* charges none of it
xctap tapstring 0 cap_cmim w=26e-6 l=26e-6 m=1

xbank vdd 0 range ich steera steerd steerb sensea senseb pulla pullb reseta resetb sna snb rangeon capbank
xinteg vddinteg 0 en nbias pbias sna snb tap preset sensea senseb pulla pullb chopa chopan chopb chopbn
+ rangeon vth it1 it2 it3 it4 vr drive range integ

* comparator input pairs as gate loads
xloadthresholda vdd vth vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
xloadthresholdb vdd vth vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
xloadsensea vdd sna vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
xloadsenseb vdd snb vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1

* estimated wire loads
cwirenbias nbias 0 20f
cwirepbias pbias 0 20f
cwirevr vr 0 10f
cwiretap tap 0 5f
cwireit1 it1 0 5f
cwireit2 it2 0 5f
cwireit3 it3 0 5f
cwireit4 it4 0 5f
cwiredrive drive 0 10f
cwiresna sna 0 4f
cwiresnb snb 0 4f
cwirevth vth 0 10f

.option method=gear reltol=1e-4 rshunt=1e10
.control
set num_threads=1
* first change-over, as t0 above
set t0 = 5e-6
* the corner's own temperature at both supply ends, then 27 C and 1.2 V on the same process;
* reset brings back the deck's .temp, so the last pass sets 27 C again after every reset
foreach supply 1.08 1.32 1.2
  alterparam vdd = $supply
  if $supply < 1.1
    set tag = "1v08"
  end
  if $supply > 1.3
    set tag = "1v32"
  end
  if $supply = 1.2
    set tag = "27c_1v20"
  end

  foreach rate 0 1
    if $rate = 0
      set name = low
      alterparam range_v = 0
      set nominal = 1e-6
      set maxstep = 5e-9
    else
      set name = high
      alterparam range_v = $supply
      set nominal = 125e-9
      set maxstep = 1e-9
    end

    * ramp mean at the nominal period, servo open
    alterparam period = $nominal
    alterparam servo = 0
    reset
    if $supply = 1.2
      option temp=27
    end
    save v(sna) v(snb) v(tap)
    let window_start = $t0 + 2*$nominal
    let window_end = $t0 + 4*$nominal
    tran 1n $&window_end 0 $maxstep
    let sense_sum = v(sna) + v(snb)
    meas tran sense_mean avg sense_sum from=$&window_start to=$&window_end
    meas tran tap_mean avg v(tap) from=$&window_start to=$&window_end

    * the loop's own period puts the ramp mean on TAP, then the servo settles for 16 periods
    let period = $nominal*tap_mean/sense_mean
    set period = "$&period"
    alterparam period = $period
    alterparam servo = 1.5
    let run_end = $t0 + 20*$period
    reset
    if $supply = 1.2
      option temp=27
    end
    save v(sna) v(snb) v(tap) v(vth) v(xinteg.sum) v(xinteg.mirrora) v(xinteg.mirrorb)
    + i(vtapcurrent) i(vstring) v(chopa) v(chopb) v(steera) v(steerb)
    + @n.xiref.xmit1.nsg13_lv_pmos[ids] @n.xiref.xmit2.nsg13_lv_pmos[ids]
    + @n.xiref.xmit3.nsg13_lv_pmos[ids] @n.xiref.xmit4.nsg13_lv_pmos[ids]
    + @n.xiref.xmit1.nsg13_lv_pmos[vds] @n.xiref.xmit1.nsg13_lv_pmos[vdss]
    + @n.xiref.xmit2.nsg13_lv_pmos[vds] @n.xiref.xmit2.nsg13_lv_pmos[vdss]
    + @n.xiref.xmit3.nsg13_lv_pmos[vds] @n.xiref.xmit3.nsg13_lv_pmos[vdss]
    + @n.xiref.xmit4.nsg13_lv_pmos[vds] @n.xiref.xmit4.nsg13_lv_pmos[vdss]
    + @n.xinteg.xmpa1.nsg13_lv_pmos[ids] @n.xinteg.xmpa2.nsg13_lv_pmos[ids]
    + @n.xinteg.xmpb1.nsg13_lv_pmos[ids] @n.xinteg.xmpb2.nsg13_lv_pmos[ids]
    tran 1n $&run_end 0 $maxstep
    let period = $period
    let t0 = $t0
    let dead = 2e-9

    * offset over the last two pairs of periods, and what VTH still drifts between them
    let w1 = t0 + 16*period
    let w2 = w1 + 2*period
    let w3 = w2 + 2*period
    let input = v(sna) + v(snb) - v(tap)
    meas tran offset avg input from=$&w1 to=$&w3
    meas tran vth_first avg v(vth) from=$&w1 to=$&w2
    meas tran vth_second avg v(vth) from=$&w2 to=$&w3
    let offset_mv = 1e3*offset
    let vth_drift_mv = 1e3*(vth_second - vth_first)/2
    let period_ns = 1e9*period
    echo offset_{$name}_mv_{$tag} = $&offset_mv
    set kept_{$name}_{$tag} = "$&offset_mv"
    echo vth_drift_{$name}_mv_per_period_{$tag} = $&vth_drift_mv
    echo vth_{$name}_{$tag} = $&vth_second
    echo period_{$name}_ns_{$tag} = $&period_ns
    if $rate = 0
      set offset_low = "$&offset_mv"
    else
      let difference_mv = offset_mv - $offset_low
      echo offset_difference_mv_{$tag} = $&difference_mv
    end

    * first stage's output against the diode at each toggle edge
    let toggle_a = t0 + 17*period - dead - 1n
    let toggle_b = t0 + 17.5*period - dead - 1n
    meas tran sum_at_a find v(xinteg.sum) at=$&toggle_a
    meas tran diode_at_a find v(xinteg.mirrora) at=$&toggle_a
    meas tran sum_at_b find v(xinteg.sum) at=$&toggle_b
    meas tran diode_at_b find v(xinteg.mirrorb) at=$&toggle_b
    let toggle_step_a_mv = 1e3*(sum_at_a - diode_at_a)
    let toggle_step_b_mv = 1e3*(sum_at_b - diode_at_b)
    echo toggle_step_{$name}_mv_{$tag} = $&toggle_step_a_mv $&toggle_step_b_mv

    * mean current drawn from TAP against I_R
    meas tran tap_current avg i(vtapcurrent) from=$&w1 to=$&w3
    meas tran string_current avg i(vstring) from=$&w1 to=$&w3
    let tap_frac = -tap_current/string_current
    echo tap_current_frac_{$name}_{$tag} = $&tap_frac

    * each pair's own ramp, I_C in its bank, from the window on
    let live = time ge w1
    let own_a = live*(v(steera) gt 0.5*$supply)
    let own_b = live*(v(steerb) gt 0.5*$supply)

    * tail headroom over the ramp
    let margin1 = abs(@n.xiref.xmit1.nsg13_lv_pmos[vds]) - abs(@n.xiref.xmit1.nsg13_lv_pmos[vdss])
    let margin2 = abs(@n.xiref.xmit2.nsg13_lv_pmos[vds]) - abs(@n.xiref.xmit2.nsg13_lv_pmos[vdss])
    let margin3 = abs(@n.xiref.xmit3.nsg13_lv_pmos[vds]) - abs(@n.xiref.xmit3.nsg13_lv_pmos[vdss])
    let margin4 = abs(@n.xiref.xmit4.nsg13_lv_pmos[vds]) - abs(@n.xiref.xmit4.nsg13_lv_pmos[vdss])
    let tail1_mv = 1e3*vecmin(own_a*margin1 + 10*(1 - own_a))
    let tail2_mv = 1e3*vecmin(own_a*margin2 + 10*(1 - own_a))
    let tail3_mv = 1e3*vecmin(own_b*margin3 + 10*(1 - own_b))
    let tail4_mv = 1e3*vecmin(own_b*margin4 + 10*(1 - own_b))
    echo tail_margin_{$name}_mv_{$tag} = $&tail1_mv $&tail2_mv $&tail3_mv $&tail4_mv
    meas tran sense_peak max v(sna) from=$&w1 to=$&w3
    echo sense_peak_{$name}_{$tag} = $&sense_peak

    * sense-side device against its own tail, during its own ramp
    let chop_a = v(chopa) gt 0.5*$supply
    let chop_b = v(chopb) gt 0.5*$supply
    let share_a1 = @n.xinteg.xmpa1.nsg13_lv_pmos[ids]/@n.xiref.xmit1.nsg13_lv_pmos[ids]
    let share_a2 = @n.xinteg.xmpa2.nsg13_lv_pmos[ids]/@n.xiref.xmit2.nsg13_lv_pmos[ids]
    let share_b1 = @n.xinteg.xmpb1.nsg13_lv_pmos[ids]/@n.xiref.xmit3.nsg13_lv_pmos[ids]
    let share_b2 = @n.xinteg.xmpb2.nsg13_lv_pmos[ids]/@n.xiref.xmit4.nsg13_lv_pmos[ids]
    let share_a = (1 - chop_a)*share_a1 + chop_a*share_a2
    let share_b = (1 - chop_b)*share_b1 + chop_b*share_b2
    let share_a_own = own_a*share_a + (1 - own_a)
    let share_a_min = vecmin(share_a_own)
    let share_a_max = vecmax(share_a_own)
    let share_b_own = own_b*share_b + (1 - own_b)
    let share_b_min = vecmin(share_b_own)
    let share_b_max = vecmax(share_b_own)
    echo share_a_{$name}_{$tag} = $&share_a_min $&share_a_max
    echo share_b_{$name}_{$tag} = $&share_b_min $&share_b_max
  end
end

* change of each rate's offset from 27 C and 1.2 V, the larger of the two supply ends
let change = vector(2)
let change[0] = $kept_low_1v08 - $kept_low_27c_1v20
let change[1] = $kept_low_1v32 - $kept_low_27c_1v20
let worst = change[0]
if abs(change[1]) > abs(change[0])
  let worst = change[1]
end
echo offset_change_low_mv = $&worst
let change[0] = $kept_high_1v08 - $kept_high_27c_1v20
let change[1] = $kept_high_1v32 - $kept_high_27c_1v20
let worst = change[0]
if abs(change[1]) > abs(change[0])
  let worst = change[1]
end
echo offset_change_high_mv = $&worst
.endc
.end
