comp block bench: delay, supply current and offset on both ranges
.option method=gear reltol=1e-4

* supplies, one per instance so each current is seen alone
vlow vddlow 0 {vdd}
vhigh vddhigh 0 {vdd}
vstatic vddstatic 0 {vdd}
vbias vddbias 0 {vdd}

* bias stand-in, one diode unit per bench supply
xdiode pbias pbias vddbias vddbias sg13_lv_pmos w=2u l=2u ng=1 m=1
ibias pbias 0 0.25u

* digital inputs through 1 kohm
ven enable 0 pwl(0 0 20n 0 21n {vdd})
ren enable en 1k
venstatic enstatic 0 {vdd}
vrangelow rangelowsrc 0 0
rrangelow rangelowsrc rangelow 1k
vrangehigh rangehighsrc 0 {vdd}
rrangehigh rangehighsrc rangehigh 1k

* threshold and sense ramps, 5 kohm for the sense switch
vinm inmsrc 0 0.4
rinm inmsrc inm 10k
vramplow ramplow 0 pwl(0 0 200n 0 950n 0.6 960n 0.6 965n 0)
rsenselow ramplow inplow 5k
vramphigh ramphigh 0 pwl(0 0 200n 0 293.75n 0.6 960n 0.6 965n 0)
rsensehigh ramphigh inphigh 5k
vinpstatic inpstatic 0 0.4

xlow vddlow 0 en rangelow pbias inplow inm outlow comp
xhigh vddhigh 0 en rangehigh pbias inphigh inm outhigh comp
xstatic vddstatic 0 enstatic rangelow pbias inpstatic inm outstatic comp

* next stage, one latch gate input each
xloadlow spare1 outlow 0 vddlow 0 sg13g2_nor2_1
xloadhigh spare2 outhigh 0 vddhigh 0 sg13g2_nor2_1
xloadstatic spare3 outstatic 0 vddstatic 0 sg13g2_nor2_1

.control
set wr_singlescale

tran 0.05n 1000n
let trip = 0.5*v(vddlow)[0]
meas tran tinlow when v(inplow)=0.4 rise=1
meas tran toutlow when v(outlow)=trip rise=1
meas tran tinhigh when v(inphigh)=0.4 rise=1
meas tran touthigh when v(outhigh)=trip rise=1
meas tran ioff_low avg i(vlow) from=5n to=15n
meas tran ioff_high avg i(vhigh) from=5n to=15n
meas tran iidle_low avg i(vlow) from=100n to=190n
meas tran iidle_high avg i(vhigh) from=100n to=190n
meas tran itrip_low avg i(vlow) from=880n to=945n
meas tran itrip_high avg i(vhigh) from=880n to=945n
meas tran tresetlow when v(outlow)=trip fall=1 td=950n
meas tran tresethigh when v(outhigh)=trip fall=1 td=950n
let delay_low_ns = (toutlow - tinlow)*1e9
let delay_high_ns = (touthigh - tinhigh)*1e9
let idd_low_ua = -itrip_low*1e6
let idd_high_ua = -itrip_high*1e6
let idd_low_idle_ua = -iidle_low*1e6
let idd_high_idle_ua = -iidle_high*1e6
let idd_off_na = -(ioff_low + ioff_high)*0.5e9
let release_low_ns = (tresetlow - 960e-9)*1e9
let release_high_ns = (tresethigh - 960e-9)*1e9
echo "delay_low_ns = $&delay_low_ns"
echo "delay_high_ns = $&delay_high_ns"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"
echo "idd_low_idle_ua = $&idd_low_idle_ua"
echo "idd_high_idle_ua = $&idd_high_idle_ua"
echo "idd_off_na = $&idd_off_na"
echo "release_low_ns = $&release_low_ns"
echo "release_high_ns = $&release_high_ns"

alter vinm dc = 0.25
tran 0.05n 1000n
let trip = 0.5*v(vddlow)[0]
meas tran tinlow when v(inplow)=0.25 rise=1
meas tran toutlow when v(outlow)=trip rise=1
meas tran tinhigh when v(inphigh)=0.25 rise=1
meas tran touthigh when v(outhigh)=trip rise=1
let delay_low_inm250_ns = (toutlow - tinlow)*1e9
let delay_high_inm250_ns = (touthigh - tinhigh)*1e9
echo "delay_low_inm250_ns = $&delay_low_inm250_ns"
echo "delay_high_inm250_ns = $&delay_high_inm250_ns"

alter vinm dc = 0.5
tran 0.05n 1000n
let trip = 0.5*v(vddlow)[0]
meas tran tinlow when v(inplow)=0.5 rise=1
meas tran toutlow when v(outlow)=trip rise=1
meas tran tinhigh when v(inphigh)=0.5 rise=1
meas tran touthigh when v(outhigh)=trip rise=1
let delay_low_inm500_ns = (toutlow - tinlow)*1e9
let delay_high_inm500_ns = (touthigh - tinhigh)*1e9
echo "delay_low_inm500_ns = $&delay_low_inm500_ns"
echo "delay_high_inm500_ns = $&delay_high_inm500_ns"

* systematic offset from a slow DC sweep of the static instance
alter vinm dc = 0.4
dc vinpstatic 0.38 0.42 0.05m
let trip = 0.5*v(vddstatic)[0]
meas dc vtrip when v(outstatic)=trip cross=1
let offset_mv = (vtrip - 0.4)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
