core: charge injected at the change-over into each bank on the high range, drawn core
.param period=125n half={period/2} dead=1.5n edge=80p t0=1.5u

* the supply rises first and the bias settles before the first change-over
vdd vdd 0 pwl(0 0 10n {vdd})
venablesource enablesource 0 {vdd}
renable enablesource en 1k
vrangesource rangesource 0 {vdd}
rrange rangesource range 1k

* code 64
vtrimhigh trimhigh 0 {vdd}
rtrim6 trimhigh trim6 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* latch-like control edges, as in the capbank bench; the choppers rest in one state
vsteera steera 0 pulse(0 {vdd} {t0} {edge} {edge} {half-dead-edge} {period})
vsteerd steerd steerdstart pulse(0 {vdd} {t0+half-dead} {edge} {edge} {dead-edge} {half})
vsteerdstart steerdstart 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
vsteerb steerb 0 pulse(0 {vdd} {t0+half} {edge} {edge} {half-dead-edge} {period})
vsensea sensea 0 pulse(0 {vdd} {t0} {edge} {edge} {half-edge} {period})
vsenseb senseb 0 pulse(0 {vdd} {t0+half} {edge} {edge} {half-edge} {period})
vreseta reseta resetastart pulse(0 {vdd} {t0+half+0.5n} {edge} {edge} {half-dead-edge-0.5n} {period})
vresetastart resetastart 0 pwl(0 {vdd} {t0-dead} {vdd} {t0-dead+edge} 0)
vresetb resetb resetbstart pulse(0 {vdd} {t0+0.5n} {edge} {edge} {half-dead-edge-0.5n} {period})
vresetbstart resetbstart 0 pwl(0 {vdd} {t0+0.5n} {vdd} {t0+0.5n+edge} 0)
vchopa chopa 0 0
vchopan chopan 0 {vdd}
vchopb chopb 0 0
vchopbn chopbn 0 {vdd}

* the charging current from an ideal source, so that the slope gives C
ich 0 ich dc 3.2u

* bias lines as the bias cell and the V-I converter give them: VR at VREF, I_R in a copy of
* the converter's pass device, tails at 9/32 of it, one bias unit on each bias line
vvr vr 0 {vref}
ir drive 0 dc 3.2u
xmpass drive drive vdd vdd sg13_lv_pmos w=32u l=2u ng=4
xmit1 it1 drive vdd vdd sg13_lv_pmos w=9u l=2u ng=1
xmit2 it2 drive vdd vdd sg13_lv_pmos w=9u l=2u ng=1
xmit3 it3 drive vdd vdd sg13_lv_pmos w=9u l=2u ng=1
xmit4 it4 drive vdd vdd sg13_lv_pmos w=9u l=2u ng=1
inbias 0 nbias dc 0.25u
xmnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
ipbias pbias 0 dc 0.25u
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=1.55u l=2u ng=1

xcore vdd 0 en range nbias pbias vr ich it1 it2 it3 it4 drive
+ steera steerd steerb sensea senseb reseta resetb chopa chopan chopb chopbn
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sna snb vth tap rangeon core

* comparator input gates
csna sna 0 3f
csnb snb 0 3f

.option method=gear reltol=1e-3 trtol=1 chgtol=1e-15 abstol=1e-11 vntol=5e-5 rshunt=1e10
.control
set num_threads=1
tran 0.1n 1.75u 0 1n

* bank A from the change-over that starts the second period, bank B half a period later;
* each charge is referred to the 50 % point of its change-over edge
foreach bank a b
  let start = 1.5u + 125n + 40p
  strcmp flag $bank b
  if $flag = 0
    let start = start + 62.5n
  end
  let early = start + 13n
  let late = start + 53n
  meas tran v_early find v(sn{$bank}) at=$&early > /dev/null
  meas tran v_late find v(sn{$bank}) at=$&late > /dev/null
  let slope = (v_late - v_early)/40n
  let c_high = 3.2u/slope
  let q_high_fc = (v_early - slope*13n)*c_high*1e15
  let c_high_ff = c_high*1e15
  echo "c_high_{$bank}_ff = $&c_high_ff"
  echo "injection_{$bank}_fc = $&q_high_fc"
  let q_{$bank} = q_high_fc
end
let worst = q_a
if abs(q_b) > abs(q_a)
  let worst = q_b
end
echo "injection_fc = $&worst"
.endc
.end
