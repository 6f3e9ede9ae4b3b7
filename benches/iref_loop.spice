* V-I converter loop gain, broken at the OTA's feedback gate and loaded by the timing core as the
* top cell wires it; the including deck supplies bias, iref_probe and core
* rshunt=1e10 settles the floating plates of the extracted banks, without which each operating point
* falls back to gmin stepping and takes minutes
.option reltol=1e-5 rshunt=1e10

Vsupply vdd 0 {vdd}
Venable enablesource 0 {vdd}
Renable enablesource en 1k
Vreference vrefsource 0 {vref}
Rreference vrefsource vref 10k
Vrange rangesource 0 0
Rrange rangesource range 1k

Xbias vdd 0 en nbias pbias bias
Xiref vdd 0 en vref nbias pbias vr ich it1 it2 it3 it4 drive vrsense iref_probe

* injection at the break: a series voltage, then a current into VR
Vinject vrsense vr dc 0 ac 0
Iinject 0 vr dc 0 ac 0

* core held in the dead time: I_C into the dummy leg, both banks in reset, sense B on so that
* the preset cell stays released, choppers at rest, VTH where C_INT holds it
Vhigh high 0 {vdd}
Rsteera steera 0 1k
Rsteerd high steerd 1k
Rsteerb steerb 0 1k
Rsensea sensea 0 1k
Rsenseb high senseb 1k
Rreseta high reseta 1k
Rresetb high resetb 1k
Rchopa chopa 0 1k
Rchopan high chopan 1k
Rchopb chopb 0 1k
Rchopbn high chopbn 1k
Vthreshold vth 0 0.4

Vtrim6 trimsource6 0 {vdd}
Vtrim5 trimsource5 0 0
Vtrim4 trimsource4 0 0
Vtrim3 trimsource3 0 0
Vtrim2 trimsource2 0 0
Vtrim1 trimsource1 0 0
Vtrim0 trimsource0 0 0
Rtrim6 trimsource6 trim6 1k
Rtrim5 trimsource5 trim5 1k
Rtrim4 trimsource4 trim4 1k
Rtrim3 trimsource3 trim3 1k
Rtrim2 trimsource2 trim2 1k
Rtrim1 trimsource1 trim1 1k
Rtrim0 trimsource0 trim0 1k

Xcore vdd 0 en range nbias pbias vr ich it1 it2 it3 it4 drive
+ steera steerd steerb sensea senseb reseta resetb chopa chopan chopb chopbn
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sna snb vth tap rangeon core

* comparator inputs
Csna sna 0 3f
Csnb snb 0 3f

.control
set num_threads=1
let worst = 180
let worst_unity = 0
foreach code 0 64 127
  let bits = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    let level = 0
    if bits >= weight
      let level = @vsupply[dc]
      let bits = bits - weight
    end
    alter vtrim$bit dc = $&level
  end

  * voltage injection, then current injection; Middlebrook's combination of the two
  alter iinject ac = 0
  alter vinject ac = 1
  ac dec 40 100 1g
  let tv = -v(vr) / v(vrsense)
  set voltage_plot = $curplot
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 100 1g
  let into_gate = -i(vinject)
  let ti = -(into_gate - 1) / into_gate
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)

  if real(loop[0]) < 0
    echo "error: positive feedback at DC, code $code"
    quit 1
  end
  let magnitude = abs(loop)
  let phase = 180 / pi * cph(loop)
  meas ac unity_hz when magnitude=1 cross=1
  meas ac phase_unity find phase when magnitude=1 cross=1
  let margin = 180 + phase_unity
  let dc_gain_db = 20 * log10(magnitude[0])
  echo "phase_margin_code{$code}_deg = $&margin"
  echo "unity_gain_code{$code}_hz = $&unity_hz"
  echo "dc_gain_code{$code}_db = $&dc_gain_db"
  if margin < worst
    let worst = margin
    let worst_unity = unity_hz
  end
end
echo "phase_margin_deg = $&worst"
echo "unity_gain_hz = $&worst_unity"
.endc
