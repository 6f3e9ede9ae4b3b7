# dilrelaxclock

dilrelaxclock is a trimmed relaxation oscillator for microcontroller chips on IHP SG13G2. It
gives 1 MHz or 8 MHz, chosen by RANGE, from a 1.08 V to 1.32 V core supply and a 0.6 V reference.
A 7-bit code on TRIM[6:0], found once at 27 C on the 1 MHz range, serves both ranges.

The period is set by a resistor and a capacitor alone. A V-I converter forces VREF across a
resistor string whose lower part R_T is trimmed, and mirrors the string current into two
capacitor banks that are charged in turn. Each bank's sense node reaches its own comparator and
one of two transconductors of an integrating amplifier, which compares the sense nodes with the
tap voltage across R_T and moves the comparators' common threshold VTH until the mean of the
sawtooth equals twice the tap voltage. The half period is then 4 R_T C, whatever the comparator
delay, offset and dead time are.

```
 VREF --[iref: OTA, pass PMOS, cascoded 1:1 mirror]--> I_C, integrator tails
            |
            VR (0.6 V) -- R_TOP --+-- TAP (0.1 V) -- R_T (TRIM[6:0]) -- VSS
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

## Results

<!-- results table: written by scripts/results_table.py -->
The table is written by scripts/results_table.py from the values of a signoff run. It has not
been written from a complete CI run yet; the figures of the CI run of commit 778b890, all from
the schematic netlists, are in doc/verification.rst.
<!-- end of results table -->

## Use

The project needs xschem, ngspice, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff`, the sign-off command of this workplace. Only a run whose verdict is
SIGNOFF PASS is signed off. Rows not met yet stand in signoff/pending with their figures.

| Command | What it does |
|---|---|
| `make run` | netlists every cell and simulates the whole oscillator at the typical corner, code 64, on both ranges, printing the two frequencies and the duty cycle |
| `make test` | runs the Python tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

Block benches run one at a time, for example `make block BENCH=capbank CORNER=ss_cold`. The
longer sweeps outside CI are described in doc/verification.rst.
