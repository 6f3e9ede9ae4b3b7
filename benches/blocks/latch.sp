latch block bench: change-over timing and skew, reset delay, chopping clock, enable and current at 8 MHz on three supplies
.option method=gear reltol=1e-4

vsupply supply 0 {vdd}

* enable and comparator outputs through 1 kohm, 1 ns edges, scaled to the supply
* four periods at 8 MHz, then comparator A held high, with one comparator B trip on top, then disabled
venablestep enablestep 0 pwl(0 0 20n 0 21n 1 850n 1 851n 0)
benable enabledrive 0 v=v(enablestep)*v(supply)
renable enabledrive en 1k
vcmpastep cmpastep 0 pwl(0 0
+ 82.5n 0 83.5n 1 87.5n 1 88.5n 0
+ 207.5n 0 208.5n 1 212.5n 1 213.5n 0
+ 332.5n 0 333.5n 1 337.5n 1 338.5n 0
+ 457.5n 0 458.5n 1 462.5n 1 463.5n 0
+ 582.5n 0 583.5n 1 800n 1 801n 0)
bcmpa cmpadrive 0 v=v(cmpastep)*v(supply)
rcmpa cmpadrive cmpa 1k
vcmpbstep cmpbstep 0 pwl(0 0
+ 145n 0 146n 1 150n 1 151n 0
+ 270n 0 271n 1 275n 1 276n 0
+ 395n 0 396n 1 400n 1 401n 0
+ 520n 0 521n 1 525n 1 526n 0
+ 700n 0 701n 1 705n 1 706n 0)
bcmpb cmpbdrive 0 v=v(cmpbstep)*v(supply)
rcmpb cmpbdrive cmpb 1k

xlatch supply 0 en cmpa cmpb steera steerd steerb sensea senseb reseta resetb
+ chopa chopan chopb chopbn enb clk_out latch

* switch gates, chopper gates, comparator enables and the clock pin
csteera steera 0 5f
csteerd steerd 0 5f
csteerb steerb 0 5f
csensea sensea 0 5f
csenseb senseb 0 5f
creseta reseta 0 5f
cresetb resetb 0 5f
cchopa chopa 0 5f
cchopan chopan 0 5f
cchopb chopb 0 5f
cchopbn chopbn 0 5f
cenb enb 0 5f
cclock clk_out 0 50f

.control
set wr_singlescale
set worstdead = 0
set worstskew = 0
set worstchange = 0
set leastreset = 1000
set leastrelease = 1000
set worststart = 0
set worstidd = 0
set worststatic = 0
set allchop = 1
set allenable = 1
set allstuck = 1
set alledges = 1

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
  tran 5p 920n 0 10p

  let h = 0.5*$supplyvalue
  let low = 0.1*$supplyvalue
  let high = 0.9*$supplyvalue
  let dead = 0
  let skew = 0
  let change = 0
  let resetdelay = 1
  let release = 1
  let gap = 0

  * change-overs from A to B: the trip, then STEERB, SENSEB, SENSEA and STEERD on one edge
  foreach trip 207.5 332.5
    let ttrip = 1
    let tsteera = 1
    let tsteerb = 1
    let tsenseb = 1
    let tsensea = 1
    let tsteerdup = 1
    let tsteerd = 1
    let treset = 1
    let tfree = 0
    meas tran ttrip when v(cmpa)=h rise=1 td={$trip}n > /dev/null
    meas tran tsteera when v(steera)=h fall=1 td={$trip}n > /dev/null
    meas tran tsteerdup when v(steerd)=h rise=1 td={$trip}n > /dev/null
    meas tran tsteerb when v(steerb)=h rise=1 td={$trip}n > /dev/null
    meas tran tsenseb when v(senseb)=h rise=1 td={$trip}n > /dev/null
    meas tran tsensea when v(sensea)=h fall=1 td={$trip}n > /dev/null
    meas tran tsteerd when v(steerd)=h fall=1 td={$trip}n > /dev/null
    meas tran treset when v(reseta)=h rise=1 td={$trip}n > /dev/null
    meas tran tfree when v(resetb)=low fall=1 td={$trip}n > /dev/null
    let edge = vector(4)
    let edge[0] = tsteerb
    let edge[1] = tsenseb
    let edge[2] = tsensea
    let edge[3] = tsteerd
    let first = vecmin(edge)
    let last = vecmax(edge)
    let value = tsteerb - tsteera
    let dead = (value gt dead) ? value : dead
    let value = last - first
    let skew = (value gt skew) ? value : skew
    let value = last - ttrip
    let change = (value gt change) ? value : change
    let value = treset - tsensea
    let resetdelay = (value lt resetdelay) ? value : resetdelay
    let value = first - tfree
    let release = (value lt release) ? value : release
    let value = abs(tsteerdup - tsteera)
    let gap = (value gt gap) ? value : gap
  end

  * change-overs from B to A
  foreach trip 270 395
    let ttrip = 1
    let tsteera = 1
    let tsteerb = 1
    let tsenseb = 1
    let tsensea = 1
    let tsteerdup = 1
    let tsteerd = 1
    let treset = 1
    let tfree = 0
    meas tran ttrip when v(cmpb)=h rise=1 td={$trip}n > /dev/null
    meas tran tsteerb when v(steerb)=h fall=1 td={$trip}n > /dev/null
    meas tran tsteerdup when v(steerd)=h rise=1 td={$trip}n > /dev/null
    meas tran tsteera when v(steera)=h rise=1 td={$trip}n > /dev/null
    meas tran tsensea when v(sensea)=h rise=1 td={$trip}n > /dev/null
    meas tran tsenseb when v(senseb)=h fall=1 td={$trip}n > /dev/null
    meas tran tsteerd when v(steerd)=h fall=1 td={$trip}n > /dev/null
    meas tran treset when v(resetb)=h rise=1 td={$trip}n > /dev/null
    meas tran tfree when v(reseta)=low fall=1 td={$trip}n > /dev/null
    let edge = vector(4)
    let edge[0] = tsteera
    let edge[1] = tsensea
    let edge[2] = tsenseb
    let edge[3] = tsteerd
    let first = vecmin(edge)
    let last = vecmax(edge)
    let value = tsteera - tsteerb
    let dead = (value gt dead) ? value : dead
    let value = last - first
    let skew = (value gt skew) ? value : skew
    let value = last - ttrip
    let change = (value gt change) ? value : change
    let value = treset - tsenseb
    let resetdelay = (value lt resetdelay) ? value : resetdelay
    let value = first - tfree
    let release = (value lt release) ? value : release
    let value = abs(tsteerdup - tsteerb)
    let gap = (value gt gap) ? value : gap
  end

  * chopping clock: CHOPB toggles on every A trip, CHOPA on every B trip, complements hold
  let chop = 1
  let previousa = 0
  let previousb = 0
  let index = 0
  foreach sample 60 113.5 176 238.5 301 363.5 426 488.5 551
    meas tran sa find v(chopa) at={$sample}n > /dev/null
    meas tran san find v(chopan) at={$sample}n > /dev/null
    meas tran sb find v(chopb) at={$sample}n > /dev/null
    meas tran sbn find v(chopbn) at={$sample}n > /dev/null
    let bita = sa gt h
    let bitb = sb gt h
    let chop = chop and ((san gt h) eq (1 - bita)) and ((sbn gt h) eq (1 - bitb))
    let chop = chop and (sa lt low or sa gt high) and (san lt low or san gt high)
    let chop = chop and (sb lt low or sb gt high) and (sbn lt low or sbn gt high)
    if index > 0
      let afterbtrip = index % 2 eq 0
      let chop = chop and ((bita ne previousa) eq afterbtrip) and ((bitb ne previousb) eq (1 - afterbtrip))
    end
    let previousa = bita
    let previousb = bitb
    let index = index + 1
  end
  let tchop = 1
  let tcmp = 0
  meas tran tcmp when v(cmpa)=h rise=1 td=207.5n > /dev/null
  meas tran tchop when v(chopb)=h cross=1 td=207.5n > /dev/null
  let chopdelay = tchop - tcmp
  meas tran tcmp when v(cmpb)=h rise=1 td=270n > /dev/null
  meas tran tchop when v(chopa)=h cross=1 td=270n > /dev/null
  let value = tchop - tcmp
  let chopdelay = (value gt chopdelay) ? value : chopdelay

  * output edges while running, and none with comparator A held high
  let points = length(time)
  let later = time[1,points-1]
  let running = (later gt 60e-9) and (later lt 560e-9)
  let stuck = ((later gt 610e-9) and (later lt 695e-9)) or ((later gt 720e-9) and (later lt 795e-9))
  let quiet = 0
  let edgesok = 1
  foreach node steera steerb sensea senseb reseta resetb clk_out steerd chopa chopb
    let level = v($node) gt h
    let flips = abs(level[1,points-1] - level[0,points-2])
    let count = mean(flips*running)*(points-1)
    let quiet = quiet + mean(flips*stuck)*(points-1)
    let expected = 8
    strcmp flag $node steerd
    if $flag = 0
      let expected = 16
    end
    strcmp flag $node chopa
    if $flag = 0
      let expected = 4
    end
    strcmp flag $node chopb
    if $flag = 0
      let expected = 4
    end
    let edgesok = edgesok and (abs(count - expected) lt 0.5)
  end
  let stuckok = quiet eq 0

  * disabled before the first enable and after the last one, then the first ramp on A
  let enable = 1
  foreach at 15 910
    meas tran ra find v(reseta) at={$at}n > /dev/null
    meas tran rb find v(resetb) at={$at}n > /dev/null
    meas tran ta find v(steera) at={$at}n > /dev/null
    meas tran td find v(steerd) at={$at}n > /dev/null
    meas tran tb find v(steerb) at={$at}n > /dev/null
    meas tran xa find v(sensea) at={$at}n > /dev/null
    meas tran xb find v(senseb) at={$at}n > /dev/null
    meas tran ck find v(clk_out) at={$at}n > /dev/null
    meas tran nb find v(enb) at={$at}n > /dev/null
    let enable = enable and (ra gt high) and (rb gt high) and (ta lt low) and (td gt high) and (tb lt low)
    let enable = enable and (xa lt low) and (xb lt low) and (ck lt low) and (nb gt high)
  end
  let ten = 1
  let tstarta = 1
  let tstartx = 1
  let tstartr = 1
  meas tran ten when v(en)=h rise=1 > /dev/null
  meas tran tstarta when v(steera)=h rise=1 > /dev/null
  meas tran tstartx when v(sensea)=h rise=1 > /dev/null
  meas tran tstartr when v(reseta)=h fall=1 > /dev/null
  meas tran startsteerb max v(steerb) from=20n to=80n > /dev/null
  meas tran startsenseb max v(senseb) from=20n to=80n > /dev/null
  meas tran startresetb min v(resetb) from=20n to=80n > /dev/null
  let start = (tstarta gt tstartx) ? tstarta : tstartx
  let start = (tstartr gt start) ? tstartr : start
  let start = start - ten
  let enable = enable and (startsteerb lt low) and (startsenseb lt low) and (startresetb gt high)

  * supply current over two whole periods, and with the inputs quiet
  meas tran irun avg i(vsupply) from=207.5n to=457.5n > /dev/null
  meas tran istuck avg i(vsupply) from=640n to=690n > /dev/null
  meas tran ioff avg i(vsupply) from=880n to=915n > /dev/null
  let idd = -irun*1e6
  let idd_static = -istuck*1e9
  let idd_off = -ioff*1e9

  let dead_ns = dead*1e9
  let skew_ps = skew*1e12
  let change_ns = change*1e9
  let reset_ns = resetdelay*1e9
  let release_ns = release*1e9
  let gap_ps = gap*1e12
  let start_ns = start*1e9
  let chopdelay_ns = chopdelay*1e9
  echo "dead_time_ns_{$supplytag} = $&dead_ns"
  echo "skew_ps_{$supplytag} = $&skew_ps"
  echo "changeover_ns_{$supplytag} = $&change_ns"
  echo "reset_delay_ns_{$supplytag} = $&reset_ns"
  echo "release_margin_ns_{$supplytag} = $&release_ns"
  echo "steer_gap_ps_{$supplytag} = $&gap_ps"
  echo "chop_delay_ns_{$supplytag} = $&chopdelay_ns"
  echo "chop_ok_{$supplytag} = $&chop"
  echo "edges_ok_{$supplytag} = $&edgesok"
  echo "stuck_ok_{$supplytag} = $&stuckok"
  echo "en_reset_ok_{$supplytag} = $&enable"
  echo "startup_ns_{$supplytag} = $&start_ns"
  echo "idd_8mhz_ua_{$supplytag} = $&idd"
  echo "idd_static_na_{$supplytag} = $&idd_static"
  echo "idd_off_na_{$supplytag} = $&idd_off"

  set value = "$&dead_ns"
  if $value > $worstdead
    set worstdead = "$value"
  end
  set value = "$&skew_ps"
  if $value > $worstskew
    set worstskew = "$value"
  end
  set value = "$&change_ns"
  if $value > $worstchange
    set worstchange = "$value"
  end
  set value = "$&reset_ns"
  if $value < $leastreset
    set leastreset = "$value"
  end
  set value = "$&release_ns"
  if $value < $leastrelease
    set leastrelease = "$value"
  end
  set value = "$&start_ns"
  if $value > $worststart
    set worststart = "$value"
  end
  set value = "$&idd"
  if $value > $worstidd
    set worstidd = "$value"
  end
  set value = "$&idd_static"
  if $value > $worststatic
    set worststatic = "$value"
  end
  if chop = 0
    set allchop = 0
  end
  if enable = 0
    set allenable = 0
  end
  if stuckok = 0
    set allstuck = 0
  end
  if edgesok = 0
    set alledges = 0
  end
end

echo "dead_time_ns = $worstdead"
echo "skew_ps = $worstskew"
echo "changeover_ns = $worstchange"
echo "reset_delay_ns = $leastreset"
echo "release_margin_ns = $leastrelease"
echo "startup_ns = $worststart"
echo "chop_ok = $allchop"
echo "stuck_ok = $allstuck"
echo "edges_ok = $alledges"
echo "en_reset_ok = $allenable"
echo "idd_8mhz_ua = $worstidd"
echo "idd_static_na = $worststatic"
.endc
.end
