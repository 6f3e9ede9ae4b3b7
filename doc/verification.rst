Verification
============

The oscillator is verified on the schematic netlists of its seven leaf cells, with junction areas
computed by the kit's device subcircuits and estimated wire loads on the nets between blocks. Every
locked row of the specification is simulated by ``signoff run`` in CI. Runs outside the rows are
make targets, and their results are recorded below with the commit and command that made them.

Simulator settings
------------------

Every whole-oscillator transient includes benches/options.spice: gear integration, reltol 1e-3,
``trtol=1``, ``chgtol=1e-15`` and ``rshunt=1e10``, with a maximum step of 2 ns. The design notes
give the reasons (a NaN from a transistor model at a large Newton step stops the run on
'timestep too small'). A stall fails its run; nothing is rerun.

.. list-table:: Transient settings on the high range, code 64, tt, 13 us from power-up
   :header-rows: 1

   * - Settings (besides gear or trap and reltol)
     - f_high over 7.8 us to 13 us
     - CPU time
     - Time points
   * - reltol 1e-4, trtol 1, chgtol 1e-16, maximum step 0.5 ns (reference)
     - 7.82920 MHz
     - 1671 s
     - 285,122
   * - reltol 1e-3, trtol 1, chgtol 1e-15, rshunt 1e11 (the settings until this run)
     - 7.82839 MHz
     - 566 s
     - 87,073
   * - gear, default trtol, maximum step 1 ns
     - 7.83538 MHz
     - 400 s
     - 42,333
   * - gear, default trtol, maximum step 2 ns
     - 7.84195 MHz
     - 315 s
     - 33,664
   * - trap, default trtol, maximum step 1 ns
     - 7.83963 MHz
     - 252 s
     - 25,720
   * - gear or trap, trtol 2, 3 or 7, no maximum step (several tolerances)
     - stopped between 0.7 us and 6.3 us on 'timestep too small'
     -
     -

.. list-table:: Starts at tt, -40 C, 1.08 V, low range, EN edge at 0.2 us, 0.5 us runs
   :header-rows: 1

   * - Settings
     - Codes 50, 52, ... 70 and 61 (12 starts)
     - Stopped on 'timestep too small'
   * - trtol 1, chgtol 1e-15, rshunt 1e11
     - 12
     - 8
   * - trtol 1, chgtol 1e-15, rshunt 1e10
     - 12
     - 0
   * - trtol 1, chgtol 1e-15, rshunt 1e10, maximum step 5 ns
     - 12 (and 20 high- and low-range starts of 3 us at ss_cold, ff_hot and tt)
     - 0

These runs are transients of dilrelax.oscillator.Bench at commit 8782008 with the option line
replaced, made on 2026-12-25 with scripts that are not kept. The rows of both tables were each
run once. The frequencies are not settled values: they compare settings on one record.

Block benches
-------------

Each leaf cell has a deck in benches/blocks/, run with ``make block BENCH=NAME CORNER=CORNER``
into build/blocks/NAME/CORNER, and ``make blocks`` runs every deck at the seven corners of
benches/models/. The comp, integ and latch decks sweep the supply (1.08 V, 1.2 V, 1.32 V) inside
the deck. The comp and latch figures below come from the ``make blocks`` run on the netlists of commit
8309b20; those two cells have not changed since. The rtrim, capbank, integ and iref figures come
from ``benches/run_block.sh`` runs at the seven block corners on the netlists of commit 4f36d71,
made while those cells were redrawn (the capbank runs before its high-range unit went from
17.52 um to 17.12 um, which moves C_high and the ratio but not the other figures). They are not
rows of the specification, and none of them gates CI. Every deck ran at every corner and at
both supply ends without a stall.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - iref
     - V-I loop phase margin, benches/iref_loop.sp (deg)
     - 55.6
     - 54.6
     - 46.4
     - 52.7
     - 56.0
   * - rtrim
     - worst DNL over -40, 27 and 125 C, 1.08 V and 1.32 V (LSB)
     - 0.109
     - 0.109
     - 0.109
     - 0.196
     - 0.196
   * - rtrim
     - resistor drift, worst of bcs, typical and wcs (%)
     - 0.378
     - 0.381
     - 0.381
     - 0.395
     - 0.395
   * - rtrim
     - worst bit temperature coefficient against the fixed part (ppm/K)
     - -18.8
     - -12.8
     - -12.8
     - -37.0
     - -37.0
   * - capbank
     - high-range parasitic, 1.08 V / 1.32 V (fF)
     - 21.44 / 21.27
     - 21.88 / 21.55
     - 21.74 / 21.55
     - 21.38 / 21.22
     - 21.72 / 21.62
   * - capbank
     - charge per change-over at 1.08 V, high range, and low range with its range-switch part (fC)
     - -0.03, +0.68 (+0.70)
     - -0.04, +0.70 (+0.74)
     - -0.04, +0.86 (+0.90)
     - -0.02, +0.55 (+0.57)
     - -0.01, +0.89 (+0.74)
   * - comp
     - delay, worst over supply and VTH, low and high range (ns)
     - 23.4, 7.59
     - 25.0, 7.97
     - 22.3, 7.79
     - 23.9, 7.48
     - 16.2, 6.56
   * - latch
     - dead time (ns), skew of the one change-over edge (ps), worst over supply
     - 1.27, 14.1
     - 1.56, 18.3
     - 1.55, 15.5
     - 1.02, 14.8
     - 1.02, 14.9
   * - latch
     - plate reset after the change-over (ns), supply current at 8 MHz, 1.32 V (uA)
     - 2.28, 3.93
     - 3.33, 3.79
     - 2.24, 3.87
     - 2.00, 4.18
     - 1.35, 4.61
   * - integ
     - in-loop offset at 1 MHz / 8 MHz, at 27 C and 1.2 V on the corner's process (mV)
     - +1.17 / +8.98
     - +0.51 / +7.18
     - +0.51 / +7.18
     - +2.95 / +11.15
     - +2.95 / +11.15
   * - integ
     - largest change of that offset at the corner's temperature, 1.08 V or 1.32 V (mV)
     - -0.08 / -0.12
     - -0.69 / -1.62
     - +0.53 / +0.56
     - -1.00 / +1.46
     - +2.83 / +0.07
   * - integ
     - current drawn from TAP at 8 MHz, fraction of I_R, 1.08 V / 1.32 V (%)
     - 0.83 / 1.14
     - 0.67 / 0.85
     - 0.79 / 1.05
     - 1.02 / 1.39
     - 1.54 / 1.90
   * - integ
     - least tail VDS above VDSsat over the ramp, both rates and supplies (mV)
     - 96
     - 59
     - 70
     - 142
     - 154
   * - integ
     - sense-side input device over its tail share during its own ramp, 8 MHz
     - 0.44 to 1.12
     - 0.45 to 1.15
     - 0.46 to 1.14
     - 0.41 to 1.12
     - 0.42 to 1.11

The rtrim corners share their process, resistor and capacitor corner in pairs (ss_cold with
ss_hot, ff_cold with ff_hot), and the deck sweeps temperature itself, so each pair reads the same.
The integrator bench holds VTH at 0.38 V with a servo on TAP and takes the offset as the mean of
SNA + SNB - TAP over two pairs of periods. Its two rates differ by +5.4 mV to +10.2 mV against the
0.1 mV of design review finding 17, the current drawn from TAP spreads by more than the chopper
row of the error budget allows, the sense-side device falls below half its share, and the low
range's charge per change-over is over 0.3 fC; these stand on the pending list with the attempts
in the design notes.

Sensitivity runs
----------------

``make deadtime CORNER=tt`` scales the dead-time resistor RDEAD by 0.5 and 2. The frequencies
at code 64, from build/variants/deadtime-tt.txt of a run on the reworked integrator (before the
last resize of the high-range unit):

.. list-table::
   :header-rows: 1

   * - Variant
     - Low range (Hz)
     - High range (Hz)
   * - nominal
     - 984309
     - 7680655
   * - dead time halved
     - 984468 (+0.016 %)
     - 7690700 (+0.13 %)
   * - dead time doubled
     - 983993 (-0.032 %)
     - 7653882 (-0.35 %)

``make reset-delay CORNER=tt`` scales the late-reset resistors RLATEA and RLATEB by 2.7 (about
1 ns later) and by 0.05 (about 0.55 ns earlier, the most that this latch allows without a new
gate). From build/variants/reset-delay-tt.txt, on the netlists of the commit that adds this
section:

.. list-table::
   :header-rows: 1

   * - Variant
     - Low range (Hz)
     - High range (Hz)
   * - nominal
     - 986979
     - 7845697
   * - reset about 1 ns later
     - 986966 (-0.001 %)
     - 7845464 (-0.003 %)
   * - reset about 0.55 ns earlier
     - 986944 (-0.004 %)
     - 7844558 (-0.015 %)

``make startup-extra CORNER=tt`` ramps VDD over 10 us with EN tied to VDD through 1 kohm, so that
neither the reset nor the preset acts, once from the circuit's own state and once each with VTH
forced by ``.ic`` to 0 V and to VDD. Time counts from the start of the ramp. From
build/variants/startup-extra-tt.txt:

.. list-table::
   :header-rows: 1

   * - Start
     - Low range, within 1 % (us)
     - High range, within 1 % (us)
   * - EN tied to VDD
     - 16.19
     - 13.37
   * - EN tied to VDD, VTH at 0 V
     - 16.19
     - 13.37
   * - EN tied to VDD, VTH at VDD
     - 14.69
     - see below

These runs cover the typical corner only, with no comparator offset added. The other corners and
offsets of either sign are not run yet and stand on the pending list.

Figures of the CI run
---------------------

The run is ``bash .ci/run`` on a fresh clone of commit 2df366c with an empty HOME, on 8 cores,
made on 2026-12-26. It took 38 min 13 s of wall time and ended 'SIGNOFF FAIL': the spec section
passed 12 of 22 items in 2180 s, and loop_phase_margin read 0 deg at ss_cold, so the planted
swap fault could not be judged. Both were then put on the pending list (commit 8309b20) with
the reason in the design notes, and ``bash .ci/run`` on a fresh clone of commit 8309b20 then
passed in 28 min 16 s with 'SIGNOFF OPEN' (spec 12 of 22 items passed, every other item on the
pending list). The tables list the figures each bench printed in its run folder
(build/signoff/dilrelaxclock/spec/BENCH/RUN/ of that clone). Every figure comes from the
schematic netlists.

.. list-table:: Trim bench, error from the target (%) and offset_mv
   :header-rows: 1

   * - Process corner, condition
     - Code found at 27 C
     - Low range
     - High range
     - offset_mv
   * - tt, 27 C, 1.2 V
     - 67
     - +0.13
     - -0.02
     - -2.46
   * - tt, -40 C, 1.08 V / 1.32 V
     - 67
     - +0.44 / +0.19
     - +1.70 / +1.50
     - -3.41 / -3.03
   * - tt, 125 C, 1.08 V / 1.32 V
     - 67
     - -0.19 / -1.46
     - -2.45 / -4.32
     - -1.86 / -0.18
   * - ss_cold, 27 C, 1.2 V
     - 33
     - -0.22
     - -0.41
     - -1.80
   * - ss_cold, -40 C, 1.08 V / 1.32 V
     - 33
     - +0.34 / +0.11
     - +933 (clock of unreset plates) / +1.50
     - -3.00 / -2.56
   * - ss_cold, 125 C, 1.08 V / 1.32 V
     - 33
     - -1.77 / -2.51
     - -4.66 / -5.92
     - +0.50 / +1.48
   * - ff_hot, 27 C, 1.2 V
     - 113
     - +0.14
     - +0.19
     - -3.93
   * - ff_hot, -40 C, 1.08 V / 1.32 V
     - 113
     - +0.12 / -0.40
     - +1.34 / +0.77
     - -4.25 / -3.63
   * - ff_hot, 125 C, 1.08 V / 1.32 V
     - 113
     - +1.13 / -1.50
     - -1.62 / -5.22
     - -5.39 / -1.64

.. list-table:: Other benches
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - function, duty (%); alternation of successive periods, worst range (%)
     - 50.16; 0.0035
     - 49.90; 3.78 (high range not settled)
     - 50.15; 0.0034
   * - function, f_high over f_low at code 64
     - 7.991
     - 7.560
     - 7.790
   * - span, cover (%)
     - 21.3; 21.0 to 23.3 over the 10 mismatch samples
     - 22.0
     - 4.6
   * - startup, within 1 % of final, low and high range (us)
     - 15.97, 11.61
     - 19.15, 13.43
     - 13.78, 11.54
   * - startup, shortest half period after EN over the final one, low and high range
     - 0.156, 0.997
     - 0.071, 0.196
     - 0.768, 0.997
   * - pushing, low range (%/V, stretch)
     - 1.88
     - 0.57
     - 4.95
   * - error_loop, phase margin, low and high range (deg)
     - 74.2, 69.7
     - 72.5, none (VTH at 0.133 V)
     - 74.0, 70.1
   * - iref_loop, phase margin (deg)
     - 55.1
     - 53.4
     - 56.5
   * - jitter, estimate (% rms, stretch)
     - 0.144
     - 0.159
     - 0.161
   * - supply, low and high range (uA)
     - 14.81, 21.94
     -
     -

The jitter estimate treats the chopped first stage as free of flicker noise below the chopping
frequency (half the clock rate): there its input noise is taken at its density at the chopping
frequency. The figure above is from that treatment.

.. list-table:: CPU time per bench in that run, beside the estimate from its run lengths
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time (s)
     - Longest run (s)
     - Simulated us, low / high range
     - Estimate (s)
   * - bias_start
     - 6
     - 5
     - 1
     - decks
     -
   * - error_loop
     - 3
     - 409
     - 154
     - 70 / 13
     - 699
   * - function
     - 3
     - 536
     - 207
     - 58 / 12
     - 608
   * - iref_loop
     - 3
     - 1
     - 0
     - decks
     -
   * - jitter
     - 3
     - 31
     - 13
     - decks
     -
   * - pushing
     - 3
     - 327
     - 120
     - 113 / 0
     - 597
   * - span
     - 13
     - 3087
     - 254
     - 475 / 87
     - 4662
   * - startup
     - 3
     - 1578
     - 552
     - 156 / 102
     - 3346
   * - supply
     - 1
     - 119
     - 119
     - 19 / 4
     - 196
   * - trim
     - 15
     - 7518
     - 991
     - 1212 / 78
     - 8364

The estimate is 5.3 s of CPU per simulated microsecond on the low range and 24.7 s on the high
range, from one function transient of each range at tt and code 64 with the 2 ns maximum step
(18.8 us and 3.9 us, 99 s and 97 s, run side by side while other runs shared the machine). The
benches used 13,600 s against an estimate of 18,500 s. The difference was not analysed; the
calibration runs shared the machine with other runs. Before the 2 ns step, the same
transients cost 2.2 s and 11.7 s per microsecond (5 ns step), and the first CI attempt of the
new circuit (commit ef6e5f0, stopped at 51 min) spent most of its time in one high-range
start-up run at ss_cold that held a 12 ns clock (design notes).
