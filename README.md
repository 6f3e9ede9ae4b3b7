# dilrelaxclock

dilrelaxclock is a trimmed relaxation oscillator for microcontroller chips on IHP SG13G2. It
gives 1 MHz or 8 MHz, chosen by RANGE, from a 1.08 V to 1.32 V core supply and a 0.6 V reference.
A 7-bit code on TRIM[6:0], found once at 27 C on the 1 MHz range, serves both ranges.

The period is set by a resistor and a capacitor alone. A V-I converter forces VREF across a
resistor string whose lower part R_T (62.5 kOhm at code 64) is trimmed, and mirrors the string
current I_R into two capacitor banks that are charged in turn. Each bank's sense node reaches its
own comparator and one of two chopped transconductors of an integrating amplifier. During its own
half each transconductor compares its sense node with the tap voltage V_TAP (0.2 V) across R_T,
and during the other half both of its gates sit at VSS. The amplifier moves the comparators'
common threshold VTH until each ramp's mean over its own half equals V_TAP, so the ramp peaks at
2 V_TAP and f = 1/(4 R_T C), whatever the comparator delay, offset and dead time are. Each
transconductor's chopper toggles on the other bank's trip edge, so its offset changes sign once
per period and cancels over every pair of periods.

```
 VREF --[iref: OTA, pass PMOS, cascoded 1:1 mirror]--> I_C, integrator tails
            |
            VR (0.6 V) -- R_TOP --+-- TAP (0.2 V) -- R_T (TRIM[6:0]) -- VSS
                                  |
 I_C --[steer: A | dummy | B]     |
          |              |        |       each bank: 1 + 7 units by RANGE, own reset
       plate A        plate B     |
          | sense        | sense  |
       sense A        sense B     |
          +--------------+--------+--[integ: gm(A - TAP) + gm(B - TAP) into C_INT]--> VTH
          v              v                                                             |
       [comp A]       [comp B] <------------------------ VTH ----------------------------+
          +-- S        R --+
       [latch: SR, steer, sense and reset sequence, EN reset, buffer] --> CLK_OUT
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V core supply |
| VREF | input | 0.6 V reference, drives gates only |
| EN | input | high runs the oscillator; low stops it, resets the latch and banks, presets VTH and cuts every bias |
| RANGE | input | 0 selects 1 MHz, 1 selects 8 MHz; change it only while EN is low |
| TRIM[6:0] | input | binary trim code, 64 is nominal, a higher code lowers the frequency |
| CLK_OUT | output | rail-to-rail clock |

The top cell is `dilrelaxclock VDD VSS VREF EN RANGE TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2]
TRIM[1] TRIM[0] CLK_OUT` in spice/dilrelaxclock.spice. It needs the seven leaf cells that `make`
netlists into build/netlist/ and spice/core.spice.

## Blocks

Each leaf cell is an xschem schematic in xschem/ (comp, latch and rtrim are written by the script
beside them), and core and the top cell are SPICE in spice/. Every cell has a transistor budget,
because the CPU time of every transient follows the device count. `make count` prints the table
below from the netlists; this copy is from its run on the netlists of the commit that adds it.

| Cell | Function | Transistors | Budget |
|---|---|---|---|
| bias | beta multiplier with start-up, off while EN is low | 14 | 14 |
| iref | V-I converter, I_R into the string, I_C and the integrator tails and load | 22 | 22 |
| rtrim | R_TOP and the 7-bit trimmed R_T with its shorting switches | 21 (listed over) | 10 |
| capbank | banks A and B, steering, sense and reset switches, range switches on a shared foot | 29 | 32 |
| integ | chopped two-stage integrator, C_INT switched by RANGE, VTH preset cell held until VR is up, clamp | 60 | 60 |
| comp | continuous-time comparator, two instances | 16 each | 18 each |
| latch | SR latch, change-over sequence, chopping clock, EN reset, CLK_OUT buffer | 50 | 50 |
| dilrelaxclock | whole circuit | 228 | 280 |

No standard cell is used in the analog netlist. rtrim is over its budget because a higher code
raises R_T, so each of the seven NMOS shorting switches is driven by the inverse of its bit; it
stays in signoff/pending.

## Layout

The timing core (rtrim, capbank and integ) is drawn as one cell, core, by layout/core.tcl in
Magic, from the three blocks' netlists. Each row of devices is its own cell, and the wiring runs
on Metal2 to Metal4 in channels between the rows. The sixteen bank units sit in a 4 x 4
common-centroid array inside a ring of dummy units, the trimmed string has a dummy segment at each
end, each transconductor's input pair is a cross-coupled quad of half devices, and every row has
its substrate or well ties. `make layout` writes build/layout/core.gds; signoff/core.toml checks
it (drc, lvs, extraction and the core bench), and `make rulecheck` measures LU.b and the wide-metal
spacing rules on it. doc/core_layout.png is the layout, drawn by layout/render.py.

![core layout](doc/core_layout.png)

The drawn core passes drc and lvs, but its extraction runs the high range at about half its
frequency (doc/verification.rst, section Drawn core), so the locked rows below still run on the
schematic core and the core is listed in signoff/pending. signoff/core.toml also holds the V-I
converter's loop on the extracted core, loaded as the top cell wires it (iref_phase_margin, at
least 45 deg at each corner, at codes 0, 64 and 127 and from 1.08 V to 1.32 V). The loop keeps
53 deg with 50 fF more on VR than the 4 fF that the core puts there now, which is the most that a
new drawing of the core may add.

## Results

<!-- results table: written by scripts/results_table.py -->
Figures of the CI run of commit 401e58d (bash .ci/run on a fresh clone, 2026-12-27, 49 min 25 s on 8 cores), worst case over the corners and conditions of each row.

| Row | Limit | Worst | Unit | Where | From | Status |
|---|---|---|---|---|---|---|
| function_typical | 45 to 55 | 50.16 | % | tt | schematic | met |
| function | 45 to 55 | 50.21 | % | ss_cold | schematic | met |
| freq_low_trimmed | -0.5 to 0.5 | 0.1557 | % | ff_hot temp=27 vdd=1.2 | schematic | met |
| freq_high_trimmed | -1.5 to 1.5 | -0.6727 | % | ff_hot temp=27 vdd=1.2 | schematic | met |
| drift_low | -2.5 to 2.5 | -0.9655 | % | ss_cold temp=125 vdd=1.32 | schematic | met |
| drift_high | -3.5 to 3.5 | 1.446 | % | ss_cold temp=-40 vdd=1.32 | schematic | met |
| trim_span | at least 0 | 6.172 | % | ff_hot temp=27 vdd=1.2 | schematic | met |
| trim_span_mismatch | at least 0 | 20.25 | % | tt temp=27 vdd=1.2 sample 7 | schematic | met |
| supply_low | at most 20 | 15.09 | uA | tt | schematic | met |
| supply_high | at most 60 | 21.93 | uA | tt | schematic | met |
| startup_low | at most 50 | 17.25 | us | ss_cold | schematic | met |
| startup_high | at most 50 | 11.37 | us | ss_cold | schematic | met |
| iref_phase_margin | at least 45 | 64.03 | deg | tt | schematic | met |
| loop_phase_margin | at least 45 | 77.51 | deg | tt | schematic | met |
| bias_startup | at most 5 | 0 | us | tt ramp_us=10 | schematic | met |
| trim_search | -1 to 1 | none | code | | | no figure, pending |
| model_agreement | -0.5 to 0.5 | none | % | | | no figure, pending |
| logic_bench | 0 to 0 | none | count | | | no figure, pending |
| logic_reset | 0 to 0 | none | count | | | no figure, pending |
| flow_setup_slack | at least 0 | none | ns | | | no figure, pending |
| flow_hold_slack | at least 0 | none | ns | | | no figure, pending |
| flow_route | 0 to 0 | none | count | | | no figure, pending |
| jitter | at most 0.05 | 0.1659 | % | ff_hot | schematic | not met (stretch) |
| pushing | at most 0.5 | 0.318 | %/V | ss_cold temp=27 | schematic | met (stretch) |

The drawn core's own rows (signoff/core.toml), on its extracted netlist:

| Row | Limit | Worst | Unit | Where | From | Status |
|---|---|---|---|---|---|---|
| core_injection | -0.3 to 0.3 | -23.09 | fC | ff_hot | extracted layout | not met, pending |
| iref_phase_margin | at least 45 | 60.76 | deg | ss_cold vdd=1.32 | extracted layout | met |
<!-- end of results table -->

## Use

The project needs xschem, ngspice, Magic, KLayout with its Python module, Python 3 with NumPy and
pytest, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command of this workplace. Only a run whose verdict is
SIGNOFF PASS is signed off. Rows not met yet stand in signoff/pending with their figures.

| Command | What it does |
|---|---|
| `make run` | netlists every cell and simulates the whole oscillator at the typical corner, code 64, on both ranges, printing a line per step, the two frequencies, the alternation of successive periods and the duty cycle |
| `make test` | draws the core, runs the Python tests and the rule check, then `signoff run` on every configuration in signoff/ (core, then dilrelaxclock), and prints signoff/pending |
| `make count` | prints the transistors of every cell against its budget |
| `make layout` | draws the timing core in Magic into build/layout/core.gds |
| `make rulecheck` | measures LU.b and the wide-metal spacing rules on the drawn core |
| `make blocks` | runs every block bench at every corner, four at a time, into build/blocks/ |
| `make crossings` | runs every block bench at the crossings of the specification's ranges, and the drift conditions at the two transistor and passive crossings, into build/crossings/ |
| `make mismatch-drift` | trims and runs the drift conditions on 10 fixed-seed mismatch samples at tt, and the span on the same seeds with bcs and wcs passives, into build/mismatch/ |
| `make startup-corners` | starts both ranges with EN tied to VDD at tt, ss_cold and ff_hot, from VTH at 0 V and at VDD and with comparator offsets of +10 mV and -10 mV |
| `make heat CORNER=tt` | raises one group of blocks at a time from 27 C to 125 C through each device's trise, at any corner, to split the drift by block |

Block benches run one at a time, for example `make block BENCH=capbank CORNER=ss_cold`. The
longer sweeps outside CI are described in doc/verification.rst.
