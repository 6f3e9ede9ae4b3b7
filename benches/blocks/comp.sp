comp block bench: delay, supply current and offset on both ranges at three supplies
.option method=gear reltol=1e-4

* one supply and a meter per instance
vsupply supply 0 {vdd}
vmeterlow supply vddlow 0
vmeterhigh supply vddhigh 0
vmeterstatic supply vddstatic 0
vmeterbias supply vddbias 0

* the real bias cell, always on, with the pbias wire of the top level
xbias vddbias 0 vddbias nbias pbias bias
cwirepbias pbias 0 20f

* digital inputs through 1 kohm, scaled to the supply
vstep step 0 pwl(0 0 20n 0 21n 1)
benable enabledrive 0 v=v(step)*v(supply)
renable enabledrive en 1k
benableb enablebdrive 0 v=(1-v(step))*v(supply)
renableb enablebdrive enb 1k
rhigh supply high 1k
rlow 0 low 1k

* threshold and sense ramps, 5 kohm for the sense switch
vinm inmsrc 0 0.4
rinm inmsrc inm 10k
cwireinm inm 0 10f
vramplow ramplow 0 pwl(0 0 200n 0 950n 0.6 960n 0.6 965n 0)
rsenselow ramplow inplow 5k
cwireinplow inplow 0 4f
vramphigh ramphigh 0 pwl(0 0 200n 0 293.75n 0.6 960n 0.6 965n 0)
rsensehigh ramphigh inphigh 5k
cwireinphigh inphigh 0 4f
vinpstatic inpstatic 0 0.4
vinmstatic inmstatic 0 0.4

xlow vddlow 0 en enb low high pbias inplow inm outlow comp
xhigh vddhigh 0 en enb high low pbias inphigh inm outhigh comp
xstatic vddstatic 0 high low low high pbias inpstatic inmstatic outstatic comp

* latch gate and wire
cloadlow outlow 0 8f
cloadhigh outhigh 0 8f
cloadstatic outstatic 0 8f

.control
set wr_singlescale
* comp_delay_low_ns and comp_delay_high_ns are the worst over every supply and threshold
set worstlow = 0
set worsthigh = 0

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
  alter vsupply dc = $supplyvalue

  foreach inmtag inm250 inm400 inm500
    set inmvalue = 0.4
    strcmp flag $inmtag inm250
    if $flag = 0
      set inmvalue = 0.25
    end
    strcmp flag $inmtag inm500
    if $flag = 0
      set inmvalue = 0.5
    end
    alter vinm dc = $inmvalue
    tran 0.05n 1000n

    * a failed measurement reads as a delay of about a second
    let trip = 0.5*$supplyvalue
    let toutlow = 1
    let touthigh = 1
    meas tran tinlow when v(inplow)=v(inm) rise=1
    meas tran toutlow when v(outlow)=trip rise=1 td=150n
    meas tran tinhigh when v(inphigh)=v(inm) rise=1
    meas tran touthigh when v(outhigh)=trip rise=1 td=150n
    let delaylow = (toutlow - tinlow)*1e9
    let delayhigh = (touthigh - tinhigh)*1e9
    echo "comp_delay_low_{$inmtag}_{$supplytag}_ns = $&delaylow"
    echo "comp_delay_high_{$inmtag}_{$supplytag}_ns = $&delayhigh"
    set delay = "$&delaylow"
    if $delay > $worstlow
      set worstlow = "$delay"
    end
    set delay = "$&delayhigh"
    if $delay > $worsthigh
      set worsthigh = "$delay"
    end

    * currents off, idle before the trip and tripped after it
    strcmp flag $inmtag inm400
    if $flag = 0
      let tresetlow = 1
      let tresethigh = 1
      meas tran ioff_low avg i(vmeterlow) from=5n to=15n
      meas tran ioff_high avg i(vmeterhigh) from=5n to=15n
      meas tran outoff_low max v(outlow) from=5n to=19n
      meas tran outoff_high max v(outhigh) from=5n to=19n
      meas tran iidle_low avg i(vmeterlow) from=100n to=190n
      meas tran iidle_high avg i(vmeterhigh) from=100n to=190n
      meas tran itrip_low avg i(vmeterlow) from=880n to=945n
      meas tran itrip_high avg i(vmeterhigh) from=880n to=945n
      meas tran tresetlow when v(outlow)=trip fall=1 td=960n
      meas tran tresethigh when v(outhigh)=trip fall=1 td=960n
      meas tran pbias_v avg v(pbias) from=100n to=190n
      let idd_low = iidle_low*1e6
      let idd_high = iidle_high*1e6
      let idd_trip_low = itrip_low*1e6
      let idd_trip_high = itrip_high*1e6
      let idd_off = (ioff_low + ioff_high)*0.5e9
      let out_off = max(outoff_low, outoff_high)
      let releaselow = (tresetlow - 960e-9)*1e9
      let releasehigh = (tresethigh - 960e-9)*1e9
      echo "comp_idd_low_{$supplytag}_ua = $&idd_low"
      echo "comp_idd_high_{$supplytag}_ua = $&idd_high"
      echo "comp_idd_low_tripped_{$supplytag}_ua = $&idd_trip_low"
      echo "comp_idd_high_tripped_{$supplytag}_ua = $&idd_trip_high"
      echo "comp_idd_off_{$supplytag}_na = $&idd_off"
      echo "comp_out_off_{$supplytag}_v = $&out_off"
      echo "comp_release_low_{$supplytag}_ns = $&releaselow"
      echo "comp_release_high_{$supplytag}_ns = $&releasehigh"
      echo "pbias_{$supplytag}_v = $&pbias_v"
    end
  end

  * systematic offset of the static instance, low range
  dc vinpstatic 0.39 0.41 0.1m
  let trip = 0.5*$supplyvalue
  meas dc vtrip when v(outstatic)=trip cross=1
  let offset = (vtrip - 0.4)*1e3
  echo "comp_offset_{$supplytag}_mv = $&offset"
end

echo "comp_delay_low_ns = $worstlow"
echo "comp_delay_high_ns = $worsthigh"
.endc
.end
