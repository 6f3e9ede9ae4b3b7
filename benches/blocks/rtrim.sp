rtrim block bench: trim law, switch resistance and temperature residual
.option method=gear reltol=1e-5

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
let supply = @vsupply[dc]
let rt = vector(128)
let switches = vector(2)
let drift = vector(3)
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
  let rt[code] = v(tap) / i(vsense)
  if code = 0
    let switches[0] = v(xtrim.bit0) / i(vsense)
  end
  destroy all
  let code = code + 1
end

* trim law at 27 C
let lsb = (rt[127] - rt[0]) / 127
let r_code0_ohm = rt[0]
let r_code64_ohm = rt[64]
let r_code127_ohm = rt[127]
let r_bit0_ohm = rt[1] - rt[0]
let r_bit1_ohm = rt[2] - rt[0]
let r_bit2_ohm = rt[4] - rt[0]
let r_bit3_ohm = rt[8] - rt[0]
let r_bit4_ohm = rt[16] - rt[0]
let r_bit5_ohm = rt[32] - rt[0]
let r_bit6_ohm = rt[64] - rt[0]
let lsb_ohm = lsb
let dnl_worst = 0
let step_smallest = 1e9
let code = 1
while code < 128
  let dnl = abs((rt[code] - rt[code - 1]) / lsb - 1)
  if dnl > dnl_worst
    let dnl_worst = dnl
  end
  if rt[code] - rt[code - 1] < step_smallest
    let step_smallest = rt[code] - rt[code - 1]
  end
  let code = code + 1
end
let dnl_worst_lsb = dnl_worst
let step_smallest_ohm = step_smallest
let switch_sum_ohm = switches[0]
let switch_sum_pct = 100 * switches[0] / rt[0]

* residual at code 64
alter vbit6 dc = supply
alter vbit5 dc = 0
alter vbit4 dc = 0
alter vbit3 dc = 0
alter vbit2 dc = 0
alter vbit1 dc = 0
alter vbit0 dc = 0
op
let drift[0] = v(tap) / i(vsense)
option temp=-40
op
let drift[1] = v(tap) / i(vsense)
option temp=125
op
let drift[2] = v(tap) / i(vsense)
setplot const
let residual_m40_pct = 100 * (drift[1] / drift[0] - 1)
let residual_125_pct = 100 * (drift[2] / drift[0] - 1)

echo "r_code0_ohm = $&r_code0_ohm"
echo "r_code64_ohm = $&r_code64_ohm"
echo "r_code127_ohm = $&r_code127_ohm"
echo "r_bit0_ohm = $&r_bit0_ohm"
echo "r_bit1_ohm = $&r_bit1_ohm"
echo "r_bit2_ohm = $&r_bit2_ohm"
echo "r_bit3_ohm = $&r_bit3_ohm"
echo "r_bit4_ohm = $&r_bit4_ohm"
echo "r_bit5_ohm = $&r_bit5_ohm"
echo "r_bit6_ohm = $&r_bit6_ohm"
echo "lsb_ohm = $&lsb_ohm"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "step_smallest_ohm = $&step_smallest_ohm"
echo "switch_sum_ohm = $&switch_sum_ohm"
echo "switch_sum_pct = $&switch_sum_pct"
echo "residual_m40_pct = $&residual_m40_pct"
echo "residual_125_pct = $&residual_125_pct"
.endc
.end
