iref loop gain from the closed-loop response of VR to VREF
.option method=gear reltol=1e-5

Vsupply vdd 0 {vdd}
Venable drive 0 {vdd}
Renable drive en 1k
Vreference vrefsource 0 dc {vref} ac 1
Rreference vrefsource vref 10k

Xbias vdd 0 en nbias pbias bias
Xiref vdd 0 en vref nbias pbias vr ich it1 it2 it3 it4 mirrorgate iref
Xtrim vdd 0 vr tap preset trim6 trim5 trim4 trim3 trim2 trim1 trim0 rtrim

* code 64
Rtrim6 vdd trim6 1k
Rtrim5 trim5 0 1k
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* steering switch and plate stand-in, ICH near 0.2 V
XMsteer ich vdd plate 0 sg13_lv_nmos w=1u l=0.13u ng=1
XRplate plate 0 0 rppd w=0.5e-6 l=120e-6 m=1 b=0

* integrator tail stand-ins, two diodes each, near 0.8 V
XMtail1a it1 it1 tail1 0 sg13_lv_nmos w=0.5u l=4u ng=1
XMtail1b tail1 tail1 0 0 sg13_lv_nmos w=0.5u l=4u ng=1
XMtail2a it2 it2 tail2 0 sg13_lv_nmos w=0.5u l=4u ng=1
XMtail2b tail2 tail2 0 0 sg13_lv_nmos w=0.5u l=4u ng=1
XMtail3a it3 it3 tail3 0 sg13_lv_nmos w=0.5u l=4u ng=1
XMtail3b tail3 tail3 0 0 sg13_lv_nmos w=0.5u l=4u ng=1
XMtail4a it4 it4 tail4 0 sg13_lv_nmos w=0.5u l=4u ng=1
XMtail4b tail4 tail4 0 0 sg13_lv_nmos w=0.5u l=4u ng=1

* integrator second-stage load on the mirror gate, its drain near 0.4 V
XMload load mirrorgate vdd vdd sg13_lv_pmos w=12u l=2u ng=1
XMloaddiode load load 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
ac dec 20 1 1e9

* the OTA input and VR are one net inside iref, so no wire outside the cell carries the loop;
* with unity feedback VR/VREF = T/(1 + T), which gives T back exactly apart from common-mode gain
let follow = v(vr) / v(vref)
let loop = follow / (1 - follow)
let magnitude = abs(loop)
let phase = 180 / pi * cph(loop)
let phase = phase - phase[0]
let dc_gain_db = 20 * log10(magnitude[0])
echo "dc_gain_db = $&dc_gain_db"
if real(loop[0]) < 0
  echo "error: positive feedback at DC"
  quit 1
end
meas ac unity_gain_hz when magnitude=1 cross=1
meas ac phase_unity find phase when magnitude=1 cross=1
let phase_margin_deg = 180 + phase_unity
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_hz = $&unity_gain_hz"
.endc
.end
