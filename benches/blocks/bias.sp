bias block bench: unit currents and supply current
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Venable drive 0 {vdd}
Renable drive en 1k
Xbias vdd 0 en nbias pbias bias

* unit loads held 0.6 V from their own rail
Vnload nload 0 0.6
Vpload vdd pload 0.6
XMnload nload nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMpload pload pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Cnbias nbias 0 300f
Cpbias pbias vdd 300f

.control
op
let nbias_unit_ua = -1e6 * i(vnload)
let pbias_unit_ua = -1e6 * i(vpload)
let supply_on_ua = -1e6 * i(vsupply)
let nbias_v = v(nbias)
let pbias_v = v(pbias)
echo "nbias_unit_ua = $&nbias_unit_ua"
echo "pbias_unit_ua = $&pbias_unit_ua"
echo "supply_on_ua = $&supply_on_ua"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
alter venable dc = 0
op
let supply_off_ua = -1e6 * i(vsupply)
let nbias_off_ua = -1e6 * i(vnload)
let pbias_off_ua = -1e6 * i(vpload)
echo "supply_off_ua = $&supply_off_ua"
echo "nbias_off_ua = $&nbias_off_ua"
echo "pbias_off_ua = $&pbias_off_ua"
.endc
.end
