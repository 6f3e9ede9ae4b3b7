jitter: rms period jitter on the low range, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate from .noise at operating points that
* stand for the moments that set the period: plate A at mid-ramp, comparator
* A at its trip and the integrator balanced with VTH at the ramp peak.
.csparam period=1u record=10m

* supply and pins
vdd vdd 0 {vdd}
venable enablesource 0 {vdd}
renable enablesource en 1k
vrange rangesource 0 0
rrange rangesource range 1k

* the reference's own noise is not the IP's, so its 10 kohm is noiseless
vreference referencesource 0 {vref}
rreference referencesource vref 10k noisy=0

* code 64
vtrimhigh trimhigh 0 {vdd}
rtrim6 trimhigh trim6 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* bias chain, string and integrator
xbias vdd 0 en nbias pbias bias
xiref vdd 0 en vref nbias pbias vr ich it1 it2 it3 it4 drive iref
xrtrim vdd 0 vr tap preset trim6 trim5 trim4 trim3 trim2 trim1 trim0 rtrim
xinteg vdd 0 en nbias pbias sna platenb tap preset sensea senseb pulla pullb chopa chopan chopb chopbn
+ rangeon vth it1 it2 it3 it4 vr drive range integ

* bank A charging, bank B in reset, so transconductor B idles with both gates at VSS
vhigh high 0 {vdd}
rsteera high steera 1k
rsteerd steerd 0 1k
rsteerb steerb 0 1k
rsensea high sensea 1k
rsenseb senseb 0 1k
rreseta reseta 0 1k
rresetb high resetb 1k
xcapbank vdd 0 range ich steera steerd steerb sensea senseb pulla pullb reseta resetb
+ plate platenb rangeon capbank

* choppers held in one state
rchopa chopa 0 1k
rchopan high chopan 1k
rchopb chopb 0 1k
rchopbn high chopbn 1k
renableb enb 0 1k

* a bank cannot set a DC point, so plate A is held at mid-ramp through its
* sense switch, and the noiseless 1 kohm reads the charging current noise
vmid midsource 0 dc 0.2 ac 1
rcharge plate midsource 1k noisy=0

* sense A at its mean through 5 kohm for its sense switch; sense B stays on
* bank B's pull-down
vsense sensesource 0 dc 0.1 ac 1
rsna sensesource sna 5k

* comparator A at its trip, INM through a noiseless 10 kohm because VTH
* noise is taken from the integrator
vinp inpsource 0 dc 0.4 ac 1
rinp inpsource inp 5k
vinm inmsource 0 0.4
rinm inmsource inm 10k noisy=0
xcomp vdd 0 en enb range rangeon pbias inp inm out comp
* latch input gate
cload out 0 3f

* estimated wire loads
cwire_nbias nbias 0 20f
cwire_pbias pbias 0 20f
cwire_vr vr 0 10f
cwire_ich ich 0 8f
cwire_it1 it1 0 5f
cwire_it2 it2 0 5f
cwire_it3 it3 0 5f
cwire_it4 it4 0 5f
cwire_drive drive 0 10f
cwire_sna sna 0 4f
cwire_snb platenb 0 4f
cwire_vth vth 0 10f
cwire_inp inp 0 4f
cwire_inm inm 0 10f
cwire_out out 0 5f

* kit resistor noise check, apart from the circuit
vcheck checksource 0 dc 0.1 ac 1
rcheckfeed checksource checkppd 1g noisy=0
xcheckppd checkppd 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
rcheckfeed2 checksource checksil 1g noisy=0
xchecksil checksil 0 0 rsil w=0.5e-6 l=14.14e-6 m=1 b=0
rcheckideal checksource checkideal 1g noisy=0
rideal checkideal 0 10k

* The integrator's preset cell must hold released high, because the preset
* state ties VTH to the string. With EN high and sense B low the cell keeps
* either state, and nodesets are lost in gmin stepping, so a noiseless
* 1 kohm picks the state and the run checks that it carries only leakage.
vstart startsource 0 {vdd}
rstart startsource xinteg.released 1k noisy=0

.option reltol=1e-5
.control
set num_threads=1
let boltzmann = 1.380649e-23
let supply = @vdd[dc]

* operating point
op
set run = $curplot
setplot const
let tapv = {$run}.tap
let charge = ({$run}.plate - {$run}.midsource)/1k
let half = supply/2
let started = {$run}.xinteg.released
let force_na = 1e9*abs({$run}.vstart#branch)
if started < 0.9*supply or force_na > 100
  echo "error: jitter bench, integrator preset cell not released"
  quit 1
end

* bank capacitance from the plate admittance, and the ramp peak for 1 MHz
noise v(plate, midsource) vmid lin 2 100k 200k
setplot previous
set run = $curplot
setplot const
let bank = {$run}.onoise_spectrum[0]/{$run}.inoise_spectrum[0]/(1k*2*pi*100k)
let bank_pf = 1e12*bank
let vpk = charge*period/(2*bank)
let mid = vpk/2
echo "tap $&tapv V, bank $&bank_pf pF, ramp peak at 1 MHz $&vpk V, state force $&force_na nA"

alter vsense dc = $&tapv
alter vinm dc = $&vpk
alter vmid dc = $&mid

* kit resistors against an ideal resistor of the same value at 1 MHz
op
set run = $curplot
setplot const
let rppd_ohm = 1g*{$run}.checkppd/(0.1 - {$run}.checkppd)
let rsil_ohm = 1g*{$run}.checksil/(0.1 - {$run}.checksil)
noise v(checkppd) vcheck lin 2 1meg 2meg
setplot previous
set run = $curplot
setplot const
let ppd_density = {$run}.onoise_spectrum[0]
noise v(checksil) vcheck lin 2 1meg 2meg
setplot previous
set run = $curplot
setplot const
let sil_density = {$run}.onoise_spectrum[0]
alter rideal resistance = $&rppd_ohm
noise v(checkideal) vcheck lin 2 1meg 2meg
setplot previous
set run = $curplot
setplot const
let ppd_ratio = ppd_density/{$run}.onoise_spectrum[0]
let kelvin = {$run}.onoise_spectrum[0]^2/(4*boltzmann*rppd_ohm)
alter rideal resistance = $&rsil_ohm
noise v(checkideal) vcheck lin 2 1meg 2meg
setplot previous
set run = $curplot
setplot const
let sil_ratio = sil_density/{$run}.onoise_spectrum[0]
echo "thermal noise of rppd $&ppd_ratio and rsil $&sil_ratio times 4kTR, $&kelvin K"
if abs(ppd_ratio - 1) > 0.1 or abs(sil_ratio - 1) > 0.1
  echo "error: jitter bench, kit resistors make no thermal noise"
  quit 1
end

* integrator balanced with VTH at the ramp peak
let low = tapv - 20m
let high = tapv + 80m
let step = 0.5m
dc vsense $&low $&high $&step
let y = v(vth) - vpk
let n = length(y)
let k = 0
while k < n - 2 and y[k]*y[k+1] > 0
  let k = k + 1
end
if y[k]*y[k+1] > 0
  echo "error: jitter bench, VTH never reaches the ramp peak"
  quit 1
end
let found = low + step*(k + y[k]/(y[k] - y[k+1]))
set run = $curplot
setplot const
let balance = {$run}.found
let low = balance - 1m
let high = balance + 1m
let step = 5u
dc vsense $&low $&high $&step
let y = v(vth) - vpk
let n = length(y)
let k = 0
while k < n - 2 and y[k]*y[k+1] > 0
  let k = k + 1
end
if y[k]*y[k+1] > 0
  echo "error: jitter bench, integrator balance not found"
  quit 1
end
let found = low + step*(k + y[k]/(y[k] - y[k+1]))
set run = $curplot
setplot const
let balance = {$run}.found
alter vsense dc = $&balance

* comparator output at its switching point
let low = vpk - 5m
let high = vpk + 5m
let step = 20u
dc vinp $&low $&high $&step
let y = v(xcomp.second) - half
let n = length(y)
let k = 0
while k < n - 2 and y[k]*y[k+1] > 0
  let k = k + 1
end
if y[k]*y[k+1] > 0
  echo "error: jitter bench, comparator never switches"
  quit 1
end
let found = low + step*(k + y[k]/(y[k] - y[k+1]))
set run = $curplot
setplot const
let trip = {$run}.found
let low = trip - 40u
let high = trip + 40u
let step = 0.2u
dc vinp $&low $&high $&step
let y = v(xcomp.second) - half
let n = length(y)
let k = 0
while k < n - 2 and y[k]*y[k+1] > 0
  let k = k + 1
end
if y[k]*y[k+1] > 0
  echo "error: jitter bench, comparator trip not found"
  quit 1
end
let found = low + step*(k + y[k]/(y[k] - y[k+1]))
set run = $curplot
setplot const
let trip = {$run}.found
alter vinp dc = $&trip

op
set run = $curplot
setplot const
let charge = ({$run}.plate - {$run}.midsource)/1k
let vth = {$run}.vth
let second = {$run}.xcomp.second
let started = {$run}.xinteg.released
let force_na = 1e9*abs({$run}.vstart#branch)
let offset_mv = 1e3*(balance - tapv)
let trip_mv = 1e3*(trip - vpk)
echo "I_C $&charge A, VTH $&vth V, SECOND $&second V"
echo "integrator input offset $&offset_mv mV, comparator trip $&trip_mv mV"
if abs(vth - vpk) > 0.05 or abs(second - half) > 0.2*supply
  echo "error: jitter bench, integrator or comparator not at its operating point"
  quit 1
end
if started < 0.9*supply or force_na > 100
  echo "error: jitter bench, integrator preset cell not released"
  quit 1
end

* noise runs on one grid from the record's lowest frequency
let fstart = 1/record
noise v(xcomp.second) vinp dec 20 $&fstart 1g
setplot previous
set comparator = $curplot
noise v(xcomp.first) vinp dec 20 $&fstart 1g
setplot previous
set first = $curplot
noise v(plate, midsource) vmid dec 20 $&fstart 1g
setplot previous
set current = $curplot
noise v(vth) vsense dec 20 $&fstart 1g
setplot previous
set threshold = $curplot

* The comparator's input noise is weighted by its first stage and by the
* loop, which cancels slow offsets, and the two trips add as independent.
* The charging current is averaged over a whole period. VTH noise moves both
* trips of a period and the loop passes it below crossover, so it counts in
* full down to the record's lowest frequency (10^4 periods). The reset of a
* plate adds the bank's kT/C once per half period.
*
* The operating point has transconductor A sensing and B idle, which is the
* state of every half period. Each chopper toggles once per period, so the
* first stage's input noise below the chopping frequency (half the clock) is
* moved up to it and its odd harmonics, where the loop and the pair average
* of the trips reject it. Below the chopping frequency the input noise of
* the integrator is therefore taken at its density at the chopping
* frequency, its white floor, and the flicker part is dropped. This treats
* the chopper as ideal: the residue of its switch charge is a fixed offset,
* not noise. One transconductor at a time integrates the ramp against TAP
* over a period, so the loop gain is half the transfer from the sense node.
setplot $threshold
let f = real(frequency)
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let loop = onoise_spectrum/inoise_spectrum/2
let k = 0
while f[k] < 0.5/period and k < n - 1
  let k = k + 1
end
let whitefloor = inoise_spectrum[k]
let chopped = inoise_spectrum
let j = 0
while j < k
  if inoise_spectrum[j] > whitefloor
    let chopped[j] = whitefloor
  end
  let j = j + 1
end
let highpass = 1/(1 + loop^2)
let gain = {$first}.onoise_spectrum/{$first}.inoise_spectrum
let stage = (gain/gain[0])^2
let x = pi*f*period
let window = (sin(x)/x)^2
let pair = cos(x/2)^2

* comparator at the trip, two independent trips per period
let y = {$comparator}.inoise_spectrum^2*stage*highpass
let comparator_v = sqrt(mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1))

* charging current over one period
let y = ({$current}.onoise_spectrum/1k)^2*window
let current_a = sqrt(mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1))

* VTH in closed loop, sampled by both trips
let y = (onoise_spectrum*chopped/inoise_spectrum)^2*highpass*pair*stage
let threshold_v = sqrt(mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1))

* loop crossover
let k = 0
while loop[k] > 1 and k < n - 1
  let k = k + 1
end
let crossover = f[k]

setplot const
let comparator_v = {$threshold}.comparator_v
let current_a = {$threshold}.current_a
let threshold_v = {$threshold}.threshold_v
let crossover = {$threshold}.crossover
let reset_v = sqrt(boltzmann*kelvin/bank)
let a_pct = 100*comparator_v/(sqrt(2)*vpk)
let b_pct = 100*current_a/charge
let c_pct = 100*threshold_v/vpk
let d_pct = 100*reset_v/(sqrt(2)*vpk)
echo "comparator $&comparator_v V rms, $&a_pct %"
echo "charging current $&current_a A rms, $&b_pct %"
echo "threshold $&threshold_v V rms, $&c_pct %"
echo "plate reset $&reset_v V rms, $&d_pct %"
echo "loop crossover near $&crossover Hz"
let period_jitter_pct = -1
let period_jitter_pct = sqrt(a_pct^2 + b_pct^2 + c_pct^2 + d_pct^2)
if period_jitter_pct > 0 and period_jitter_pct < 100
  echo "period_jitter_pct = $&period_jitter_pct"
else
  echo "error: jitter bench, no figure from the noise runs"
  quit 1
end
.endc
.end
