rtrim block bench: trim law, dnl, bit tc, switch resistance and drift over the resistor corners
.option method=gear reltol=1e-6 abstol=1e-14

Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Vsense reference vr 0
Xtrim vdd 0 vr tap preset trim6 trim5 trim4 trim3 trim2 trim1 trim0 rtrim

Vbit6 drive6 0 0
Vbit5 drive5 0 0
Vbit4 drive4 0 0
Vbit3 drive3 0 0
Vbit2 drive2 0 0
Vbit1 drive1 0 0
Vbit0 drive0 0 0
Rbit6 drive6 trim6 1k
Rbit5 drive5 trim5 1k
Rbit4 drive4 trim4 1k
Rbit3 drive3 trim3 1k
Rbit2 drive2 trim2 1k
Rbit1 drive1 trim1 1k
Rbit0 drive0 trim0 1k

.control
set num_threads=1
let supply = @vsupply[dc]
let temps = vector(3)
let temps[0] = 27
let temps[1] = -40
let temps[2] = 125
let rt = vector(384)
let switch_ohm = vector(3)
let bits = vector(24)

* every code at 27, -40 and 125 C
let pass = 0
while pass < 3
  let temperature = temps[pass]
  option temp=$&temperature
  let code = 0
  while code < 128
    let rest = code
    let weight = 64
    let bit = 6
    while bit >= 0
      let high = floor(rest / weight)
      let rest = rest - high * weight
      let level = high * supply
      if bit = 6
        alter vbit6 dc = level
      end
      if bit = 5
        alter vbit5 dc = level
      end
      if bit = 4
        alter vbit4 dc = level
      end
      if bit = 3
        alter vbit3 dc = level
      end
      if bit = 2
        alter vbit2 dc = level
      end
      if bit = 1
        alter vbit1 dc = level
      end
      if bit = 0
        alter vbit0 dc = level
      end
      let weight = weight / 2
      let bit = bit - 1
    end
    op
    let current = i(vsense)
    let rt[128 * pass + code] = v(tap) / current
    if code = 0
      let switch_ohm[pass] = (v(tap) - v(xtrim.bit4_low) + v(xtrim.fixed_low)) / current
    end
    * string from TAP: bits 6, 5, 4, fixed part, bits 3, 2, 1, 0
    if code = 127
      let bits[8 * pass] = (v(xtrim.bit4_low) - v(xtrim.fixed_low)) / current
      let bits[8 * pass + 1] = v(xtrim.bit1_low) / current
      let bits[8 * pass + 2] = (v(xtrim.bit2_low) - v(xtrim.bit1_low)) / current
      let bits[8 * pass + 3] = (v(xtrim.bit3_low) - v(xtrim.bit2_low)) / current
      let bits[8 * pass + 4] = (v(xtrim.fixed_low) - v(xtrim.bit3_low)) / current
      let bits[8 * pass + 5] = (v(xtrim.bit5_low) - v(xtrim.bit4_low)) / current
      let bits[8 * pass + 6] = (v(xtrim.bit6_low) - v(xtrim.bit5_low)) / current
      let bits[8 * pass + 7] = (v(tap) - v(xtrim.bit6_low)) / current
    end
    destroy all
    let code = code + 1
  end
  let pass = pass + 1
end

* trim law at 27 C
let r_code0_ohm = rt[0]
let r_code64_ohm = rt[64]
let r_code127_ohm = rt[127]
let span_low_pct = 100 * (rt[0] / rt[64] - 1)
let span_high_pct = 100 * (rt[127] / rt[64] - 1)

* dnl at each temperature, every step against that temperature's mean step
let dnl_worst = 0
let step_smallest = 1e9
let pass = 0
while pass < 3
  let base = 128 * pass
  let lsb = (rt[base + 127] - rt[base]) / 127
  let code = 1
  while code < 128
    let step = rt[base + code] - rt[base + code - 1]
    let dnl = abs(step / lsb - 1)
    if dnl > dnl_worst
      let dnl_worst = dnl
    end
    if step / lsb < step_smallest
      let step_smallest = step / lsb
    end
    let code = code + 1
  end
  let pass = pass + 1
end
let dnl_lsb = dnl_worst
let step_smallest_lsb = step_smallest
let lsb_ohm = (rt[127] - rt[0]) / 127

* shorted bits at code 0, against r_t there
let switch_sum_pct = 100 * switch_ohm[0] / rt[0]
let switch_sum_m40_pct = 100 * switch_ohm[1] / rt[128]
let switch_sum_125_pct = 100 * switch_ohm[2] / rt[256]

* tc of each bit against the fixed part, secant from -40 to 125 C
let tc = vector(8)
let index = 0
while index < 8
  let tc[index] = 1e6 * (bits[16 + index] - bits[8 + index]) / (bits[index] * 165)
  let index = index + 1
end
let tc_fixed_ppm = tc[0]
let tc_bit0_ppm = tc[1] - tc[0]
let tc_bit1_ppm = tc[2] - tc[0]
let tc_bit2_ppm = tc[3] - tc[0]
let tc_bit3_ppm = tc[4] - tc[0]
let tc_bit4_ppm = tc[5] - tc[0]
let tc_bit5_ppm = tc[6] - tc[0]
let tc_bit6_ppm = tc[7] - tc[0]
let tc_bit_worst_ppm = 0
let index = 1
while index < 8
  if abs(tc[index] - tc[0]) > abs(tc_bit_worst_ppm)
    let tc_bit_worst_ppm = tc[index] - tc[0]
  end
  let index = index + 1
end

echo "r_code0_ohm = $&r_code0_ohm"
echo "r_code64_ohm = $&r_code64_ohm"
echo "r_code127_ohm = $&r_code127_ohm"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "lsb_ohm = $&lsb_ohm"
echo "dnl_lsb = $&dnl_lsb"
echo "step_smallest_lsb = $&step_smallest_lsb"
echo "switch_sum_pct = $&switch_sum_pct"
echo "switch_sum_m40_pct = $&switch_sum_m40_pct"
echo "switch_sum_125_pct = $&switch_sum_125_pct"
echo "tc_fixed_ppm = $&tc_fixed_ppm"
echo "tc_bit0_ppm = $&tc_bit0_ppm"
echo "tc_bit1_ppm = $&tc_bit1_ppm"
echo "tc_bit2_ppm = $&tc_bit2_ppm"
echo "tc_bit3_ppm = $&tc_bit3_ppm"
echo "tc_bit4_ppm = $&tc_bit4_ppm"
echo "tc_bit5_ppm = $&tc_bit5_ppm"
echo "tc_bit6_ppm = $&tc_bit6_ppm"
echo "tc_bit_worst_ppm = $&tc_bit_worst_ppm"

* drift at code 64 over the bcs, typical and wcs resistor corners
* The sheet values are the kit's res_bcs, res_typ and res_wcs; alterparam needs a reset, which
* also drops the source values, so the code is set again after it.
let sheet_rppd = vector(3)
let sheet_rsil = vector(3)
let sheet_rppd[0] = 234
let sheet_rppd[1] = 260
let sheet_rppd[2] = 286
let sheet_rsil[0] = 6.02
let sheet_rsil[1] = 7.0
let sheet_rsil[2] = 7.98
let sweep = vector(8)
let sweep[0] = 27
let sweep[1] = -40
let sweep[2] = -20
let sweep[3] = 0
let sweep[4] = 50
let sweep[5] = 75
let sweep[6] = 100
let sweep[7] = 125
let drift = vector(3)
let drift_worst = 0
let corner = 0
while corner < 3
  let value = sheet_rppd[corner]
  alterparam rsh_rppd = $&value
  let value = sheet_rsil[corner]
  alterparam rsh_rsil = $&value
  reset
  alter vbit6 dc = supply
  alter vbit5 dc = 0
  alter vbit4 dc = 0
  alter vbit3 dc = 0
  alter vbit2 dc = 0
  alter vbit1 dc = 0
  alter vbit0 dc = 0
  let worst = 0
  let point = 0
  while point < 8
    let temperature = sweep[point]
    option temp=$&temperature
    op
    let value = v(tap) / i(vsense)
    destroy all
    if point = 0
      let reference = value
    end
    let change = 100 * (value / reference - 1)
    if abs(change) > abs(worst)
      let worst = change
    end
    let point = point + 1
  end
  let drift[corner] = worst
  if abs(worst) > abs(drift_worst)
    let drift_worst = worst
  end
  let corner = corner + 1
end
let drift_bcs_pct = drift[0]
let drift_typ_pct = drift[1]
let drift_wcs_pct = drift[2]
let drift_worst_pct = drift_worst
echo "drift_bcs_pct = $&drift_bcs_pct"
echo "drift_typ_pct = $&drift_typ_pct"
echo "drift_wcs_pct = $&drift_wcs_pct"
echo "drift_worst_pct = $&drift_worst_pct"
.endc
.end
