iref block bench: string current, charging mirror, integrator tails
.option method=gear reltol=1e-5

Vsupply vdd 0 {vdd}
Vbiassupply vddbias 0 {vdd}
Venable drive 0 {vdd}
Renable drive en 1k
Vreference vrefsource 0 {vref}
Rreference vrefsource vref 10k

Xbias vddbias 0 en nbias pbias bias
Xiref vdd 0 en vref nbias pbias vr ich it1 it2 it3 it4 mirrorgate iref
Vstring vr vrload 0
Xtrim vdd 0 vrload tap preset trim6 trim5 trim4 trim3 trim2 trim1 trim0 rtrim
Vtrimhigh trimhigh 0 {vdd}
Rtrim6 trimhigh trim6 1k
Rtrim5 trim5 0 1k
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

Vcharge ich 0 0.25
Vtail1 it1 0 0.4
Vtail2 it2 0 0.6
Vtail3 it3 0 0.8
Vtail4 it4 0 {vdd-0.2}

.control
let supply = @vsupply[dc]

* operating point
op
let ir_ua = 1e6 * i(vstring)
let ratio_ich_025 = i(vcharge) / i(vstring)
let it1_ua = 1e6 * i(vtail1)
let it2_ua = 1e6 * i(vtail2)
let it3_ua = 1e6 * i(vtail3)
let it4_ua = 1e6 * i(vtail4)
let vr_error_mv = 1e3 * (v(vr) - v(vref))
let supply_ua = -1e6 * i(vsupply)
let overhead_ua = supply_ua - ir_ua - 1e6 * (i(vcharge) + i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4))
let headroom_v = supply - v(vr)
echo "ir_ua = $&ir_ua"
echo "ratio_ich_025 = $&ratio_ich_025"
echo "it1_ua = $&it1_ua"
echo "it2_ua = $&it2_ua"
echo "it3_ua = $&it3_ua"
echo "it4_ua = $&it4_ua"
echo "vr_error_mv = $&vr_error_mv"
echo "supply_ua = $&supply_ua"
echo "overhead_ua = $&overhead_ua"
echo "headroom_v = $&headroom_v"

* charging mirror over the plate swing
dc vcharge 0 0.8 0.01
let ratio = i(vcharge) / i(vstring)
meas dc ratio_ich_0 find ratio at=0
meas dc ratio_ich_05 find ratio at=0.5
let top = supply - 0.58
meas dc ratio_ich_top find ratio at=$&top
echo "ratio_ich_000 = $&ratio_ich_0"
echo "ratio_ich_050 = $&ratio_ich_05"
echo "ratio_ich_vdd_058 = $&ratio_ich_top"

* one tail over 0.4 V to VDD - 0.2 V, against a quarter of the string current
let tailtop = supply - 0.2
dc vtail1 0.4 $&tailtop 0.01
let share = 4 * i(vtail1) / i(vstring)
let it_ratio_min = minimum(share)
let it_ratio_max = maximum(share)
echo "it_ratio_min = $&it_ratio_min"
echo "it_ratio_max = $&it_ratio_max"

* disabled
alter venable dc = 0
op
let off_supply_ua = -1e6 * i(vsupply)
let off_charge_ua = 1e6 * i(vcharge)
let off_tail_ua = 1e6 * (i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4))
echo "off_supply_ua = $&off_supply_ua"
echo "off_charge_ua = $&off_charge_ua"
echo "off_tail_ua = $&off_tail_ua"
.endc
.end
