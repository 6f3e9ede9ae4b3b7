Verification
============

The oscillator is verified on the schematic netlists of its seven leaf cells, with junction areas
computed by the kit's device subcircuits and estimated wire loads on the nets between blocks. The
timing core is also drawn, checked and extracted on its own (section Drawn core). Every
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
17.52 um to 17.12 um, which moves C_high and the ratio but not the other figures), except the
integ figures, which come from runs on the netlists of commit 20ab44a with the bench's string
carrying rtrim's 1 pF at TAP. They are not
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
     - +1.10 / +8.45
     - +0.44 / +6.74
     - +0.44 / +6.74
     - +2.86 / +10.44
     - +2.86 / +10.44
   * - integ
     - largest change of that offset at the corner's temperature, 1.08 V or 1.32 V (mV)
     - -0.08 / -0.09
     - -0.71 / -1.78
     - +0.56 / +0.45
     - -1.02 / +1.44
     - +2.90 / +0.18
   * - integ
     - current drawn from TAP at 8 MHz, fraction of I_R, 1.08 V / 1.32 V (%)
     - 0.94 / 1.49
     - 0.73 / 0.98
     - 0.91 / 1.29
     - 1.17 / 1.92
     - 1.90 / 2.96
   * - integ
     - least tail VDS above VDSsat over the ramp, both rates and supplies (mV)
     - 96
     - 59
     - 70
     - 142
     - 155
   * - integ
     - sense-side input device over its tail share during its own ramp, 8 MHz
     - 0.43 to 1.04
     - 0.44 to 1.03
     - 0.45 to 1.04
     - 0.39 to 1.05
     - 0.40 to 1.05

The rtrim corners share their process, resistor and capacitor corner in pairs (ss_cold with
ss_hot, ff_cold with ff_hot), and the deck sweeps temperature itself, so each pair reads the same.
The integrator bench holds VTH at 0.38 V with a servo on TAP and takes the offset as the mean of
SNA + SNB - TAP over two pairs of periods. Its two rates differ by +4.7 mV to +9.5 mV against the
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

``make startup-corners`` runs ``make startup-extra`` at tt, ss_cold and ff_hot. Each run ramps
VDD over 10 us with EN tied to VDD through 1 kohm, with VTH forced by ``.ic`` to 0 V or to VDD,
and from VTH at 0 V once more with both comparators' inputs offset by +10 mV and by -10 mV (a
source in series with the VTH-side input device in the run's own copy of the comparator
netlist). Each record runs 52 us, past the 50 us limit, and must end in two windows of whole
periods that agree within 0.1 %. Time counts from the start of the ramp, and the shortest half
period is given during the ramp and after it, against the final one. From
build/variants/startup-extra-CORNER.txt of a run on commit dfc10b6 with the 52 us records,
before the hold switch on C_INT's switched section (design notes):

.. list-table::
   :header-rows: 1

   * - Corner, start
     - Low range
     - High range
   * - tt, VTH at 0 V
     - 14.35 us; 1.132 / 0.999
     - 7.66 us; 0.930 / 0.997
   * - tt, VTH at VDD
     - 14.35 us; 1.131 / 0.999
     - 20.93 us; 1.022 / 0.997
   * - tt, VTH at 0 V, offset +10 mV / -10 mV
     - 14.45 / 14.25 us; 1.141, 1.122 / 0.999
     - 7.86 / 7.58 us; 0.945, 0.917 / 0.997
   * - ss_cold, VTH at 0 V
     - 15.99 us; no clock / 0.999
     - 9.78 us; 1.003 / 0.996
   * - ss_cold, VTH at VDD
     - 17.54 us; no clock / 0.999
     - 23.41 us; 1.203 / 0.996
   * - ss_cold, VTH at 0 V, offset +10 mV / -10 mV
     - 16.10 / 15.89 us; no clock / 0.999
     - 9.99 / 9.72 us; 1.005, 1.002 / 0.996
   * - ff_hot, VTH at 0 V
     - 10.76 us; 1.020 / 0.999
     - 7.17 us; 0.699 / 0.995
   * - ff_hot, VTH at VDD
     - 10.97 us; 0.667 / 0.986
     - 7.13 us; 0.002 / 0.996
   * - ff_hot, VTH at 0 V, offset +10 mV / -10 mV
     - 10.86 / 10.67 us; 1.023, 1.018 / 0.999
     - 7.26 / 7.17 us; 0.730, 0.662 / 0.995

Each entry gives the time to within 1 % of the final frequency, then the shortest half period
during the supply ramp and after it, as fractions of the final one. Every start came up, none
locked, and every record ended settled. The high range from VTH at VDD ended
0.35 % (tt) and 0.33 % (ss_cold) below the start from VTH at 0 V, the leak of C_INT's floating
section that the hold switch now removes. During the supply ramp, below the 1.08 V of the
operating range, the clock can run fast with EN tied (0.002 of the final half period at ff_hot
from VTH at VDD, a glitch while VDD is still low); from the end of the ramp no half period is
shorter than 0.986 of the final one. The startup bench, which raises EN at the end of the ramp,
ends settled at every corner.

``make crossings`` ran every block bench at ss_cold, ff_hot_low (ff, bcs passives, 125 C,
1.08 V), ss_bcs_cold (ss, bcs passives, -40 C, 1.08 V) and ff_wcs_hot (ff, wcs passives, 125 C,
1.32 V) on commit 4f36d71, into build/crossings/. Every deck ran without a stall. The integrator
tails keep 45 mV over VDSsat at ss_bcs_cold (low rate, 1.08 V), below the 50 mV asked; the other
figures stay within the ranges of the block table above. The drift conditions at the two
transistor and passive crossings were stopped when the last CI run began, after their trim at
27 C: ss_bcs_cold trims to code 111 with the high range at +0.13 %, and ff_wcs_hot to code 28
with the high range at -1.03 %. The conditions at -40 C and 125 C did not run on this commit.

After the CI run of 8f6b88d the drift conditions at the two crossings and on mismatch seeds 1 and 2
at tt ran on commit 9d7f41c (the circuit of 4f36d71) with ``python3 -m benches.drift``, the
command that the two make targets run, into build/crossings/ and build/mismatch/. ss_bcs_cold
(code 111) stays within +1.22 % on both ranges. ff_wcs_hot (code 28) reads -2.84 % on the low
range and -3.86 % on the high range at 125 C, 1.32 V, beyond the drift limits, and stays on the
pending list. Seeds 1 and 2 (codes 62 and 60) stay within +1.27 %.

``make mismatch-drift JOBS=8`` then ran whole on commit f4fa1f0 (36 min 26 s, 30 runs, every one
exit 0, into build/mismatch/). Every seed's drift conditions stay within the rows' limits, and the
span with either passive corner covers every process spread.

.. list-table:: make mismatch-drift on commit f4fa1f0, tt with fixed-seed mismatch
   :header-rows: 1

   * - Seed
     - Code at 27 C
     - Error at 27 C, 1.2 V, low; high (%)
     - Drift over -40 C to 125 C and 1.08 V to 1.32 V, low; high (%)
     - Span cover, bcs; wcs passives (%)
   * - 1
     - 62
     - +0.20; +0.38
     - -0.36 to +0.25; -0.21 to +1.28
     - 6.64; 17.50
   * - 2
     - 60
     - +0.04; -0.27
     - -0.43 to -0.25; -0.96 to +0.30
     - 7.83; 15.31
   * - 3
     - 65
     - -0.04; +0.21
     - -0.87 to +0.22; -0.85 to +1.42
     - 5.40; 18.97
   * - 4
     - 65
     - +0.09; +0.02
     - -0.73 to +0.34; -0.78 to +1.12
     - 5.49; 18.28
   * - 5
     - 61
     - +0.02; -0.52
     - -0.90 to -0.04; -1.42 to +0.24
     - 7.32; 15.01
   * - 6
     - 64
     - -0.07; -0.12
     - -0.92 to +0.09; -1.21 to +0.97
     - 6.06; 17.44
   * - 7
     - 67
     - -0.21; -0.69
     - -1.55 to +0.12; -2.27 to +0.61
     - 5.27; 18.08
   * - 8
     - 64
     - -0.05; +0.07
     - -0.93 to +0.15; -1.00 to +1.21
     - 5.75; 18.07
   * - 9
     - 63
     - -0.13; -0.21
     - -0.84 to -0.08; -0.92 to +0.70
     - 6.40; 17.11
   * - 10
     - 63
     - -0.20; +0.21
     - -0.45 to -0.31; +0.75 to +0.99
     - 6.15; 17.59

The worst drift is seed 7: -1.55 % on the low range and -2.27 % on the high range, against +-2.5 %
and +-3.5 %. The narrowest span is 5.27 % (seed 7, bcs passives).

Drawn core
----------

``make layout`` runs layout/core.tcl in Magic and adds the rppd EXTBlock (layout/extblock.py);
it writes build/layout/core.gds (130 um by 550 um; signoff gives 71,636 um2). Its
own configuration, signoff/core.toml (kind analog), holds drc, lvs and pex on core alone, the
core bench at the three corners, and the wrong-bank fault. ``make rulecheck`` measures LU.b and
the wide-metal spacing rules with scripts/rulecheck.py, whose tests (tests/test_rulecheck.py)
draw a passing and a failing case of each rule at run time.

The figures below are from runs on the working tree of the landing that adds the layout, on
2026-12-26: ``signoff run signoff/core.toml``, ``make rulecheck``, ``signoff sim
signoff/core.toml core --corner CORNER`` with and without ``--schematic``, and the function
bench run as ``DILRELAX_CORE=build/extracted/core.spice python3 -m benches.function`` at each
corner (netlist from ``signoff extract signoff/core.toml core``). With the hold switch on
C_INT's switched section (commit bdf0a6c) the CI run passed drc, lvs, pex, the rule check and the
wrong-bank fault again on a core of 71,701 um2, and the core bench read -21.9 fC to -23.2 fC with
719 fF to 817 fF of high-range bank; the function bench on that extraction was not rerun.

.. list-table:: Drawn core
   :header-rows: 1

   * - Check
     - Result
   * - drc (kit's KLayout deck), lvs (Magic and netgen)
     - pass, pass
   * - rulecheck: LU.b, Metal1 to Metal5 wide-metal spacing, TopMetal2
     - 0 violations each; no TopMetal2 drawn
   * - wrong-bank fault (one bank A unit on plate B)
     - caught by lvs
   * - extracted netlist
     - 163 MOS devices (fingers apart), 179 resistor segments, 3,212 capacitors, 3.5 pF of wiring

.. list-table:: Core and function benches, schematic against extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - core bench, high-range bank A (fF), schematic; extracted
     - 465; 763
     - 510; 808
     - 423; 719
   * - core bench, injection at the change-over, worse bank (fC), schematic; extracted
     - -0.37; -22.8
     - -0.30; -21.8
     - -0.13; -23.0
   * - function, f_high at code 64 (MHz), schematic; extracted
     - 8.015; 4.073
     - 6.933; 3.849
     - 9.366; 4.501
   * - function, f_low at code 64 (MHz), schematic; extracted
     - 1.0043; 0.9701
     - 0.8485; 0.8293
     - 1.1880; 1.1302

scripts/rulecheck.py derives N+ and the ties as the kit's DRC deck does (N+ is Activ under
neither pSD nor nSD:block, outside NWell and PWell:block), and asks of a tie a contact under Metal1
as well. It checks every part of an N+ area against a round 20 um reach, where the kit's LU.b only
flags an area that no grown tie touches at all; with 25 um fingers on the string's switches it
found five places that the kit's deck passed (design notes). Its wide-metal checks run unshielded,
because the kit's shielded check misses two wide lines facing each other: two 1 um Metal1 lines
0.20 um apart over 2 um gave no M1.e marker in ``klayout -b`` (flat and deep), while a narrow
neighbour at the same space gave one. The tests pass (19 of them, ``python3 -m pytest -q
tests/test_rulecheck.py``).

The extracted core's high range runs at about half its frequency because the switched units'
bottom plates float on that range (design notes), so the locked rows stay on the schematic core
and the core is listed as pending. The extracted function runs took 366 s to 378 s of CPU against
201 s to 217 s on the schematic.

Figures of the CI run
---------------------

The runs are ``bash .ci/run`` on fresh clones with an empty HOME, on 8 cores, made on
2026-12-26. The run of commit 4f36d71 (52 min 45 s, with make crossings, make startup-corners
and, for its first 23 minutes, make mismatch-drift running beside it at nice 19) ended 'SIGNOFF
FAIL': 8 of the 10 mismatch runs of the span bench exited with signal 15, because the command
that stopped make mismatch-drift matched every process running the span bench, the CI's own
included. In that run the drift rows were met, so they could no longer stand on the pending
list, where a row with nothing failing under it is itself a failure; commit 8f6b88d took them
off and changed nothing else that a bench reads. Its run took 41 min 50 s and ended 'SIGNOFF
OPEN' (spec 15 of 22 items passed in 2470 s, every other item on the pending list; faults and
lock passed). The figures in the tables are those of the run of 4f36d71; the run of 8f6b88d
printed the same figures in every run folder of trim, function, startup, supply, error_loop,
iref_loop, jitter and pushing (compared line by line), and its span runs are the ones given.
The run of commit f4fa1f0, which adds the drawn core (42 min 39 s, empty HOME), ended 'SIGNOFF
OPEN' for both configurations: core with drc, lvs, pex, lock and the wrong-bank fault passed and
core_injection open, and dilrelaxclock with spec 15 of 22 items passed in 2488 s, faults and lock
passed. Its rows moved by at most 0.015 % from the run of 8f6b88d, through the string's widths on
a 10 nm grid and CINTLOW in two units: freq_low_trimmed +0.137 %, freq_high_trimmed -0.569 %,
drift_low -0.994 %, drift_high +1.501 %, trim_span_mismatch 20.50 %, loop phase margin 77.5 deg,
with the same codes (65, 31 and 109). The run of commit bdf0a6c, which adds the hold switch on
C_INT's switched section (54 min 58 s, empty HOME), ended 'SIGNOFF OPEN' for both configurations
in the same way (core_injection -21.9 fC to -23.2 fC on the new layout, spec 15 of 22 items
passed in 3188 s). Its rows moved by at most 0.01 % from the run of f4fa1f0: freq_low_trimmed
+0.136 %, freq_high_trimmed -0.562 %, drift_low -0.995 %, drift_high +1.499 %, trim_span 6.19 %,
loop phase margin 77.4 deg, with the same codes, and the trim bench's offset_mv read within
0.03 mV of the table below. The tables list what each bench printed in its run folder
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
     - 65
     - +0.01
     - -0.23
     - +0.88
   * - tt, -40 C, 1.08 V / 1.32 V
     - 65
     - +0.08 / +0.01
     - +0.45 / +0.76
     - +0.19 / +0.43
   * - tt, 125 C, 1.08 V / 1.32 V
     - 65
     - -0.73 / -0.86
     - -1.23 / -1.20
     - +2.32 / +2.23
   * - ss_cold, 27 C, 1.2 V
     - 31
     - +0.09
     - +0.33
     - +0.76
   * - ss_cold, -40 C, 1.08 V / 1.32 V
     - 31
     - +0.32 / +0.20
     - +1.35 / +1.51
     - +0.06 / +0.34
   * - ss_cold, 125 C, 1.08 V / 1.32 V
     - 31
     - -0.79 / -0.98
     - -1.22 / -1.28
     - +1.99 / +2.06
   * - ff_hot, 27 C, 1.2 V
     - 109
     - +0.13
     - -0.58
     - +1.29
   * - ff_hot, -40 C, 1.08 V / 1.32 V
     - 109
     - -0.06 / +0.03
     - -0.63 / +0.19
     - +0.85 / +0.65
   * - ff_hot, 125 C, 1.08 V / 1.32 V
     - 109
     - +0.12 / +0.04
     - -1.01 / -1.02
     - +2.03 / +1.53

drift_low is met with -0.98 % at its worst (ss_cold, 125 C, 1.32 V) against +-2.5 %, and
drift_high with +1.51 % (ss_cold, -40 C, 1.32 V) against +-3.5 %. offset_mv still moves by about
2 mV between -40 C and 125 C at each corner, against the +-0.4 mV asked of it, and stays on the
pending list.

.. list-table:: Other benches
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - function, duty (%); alternation of successive periods, worst range (%)
     - 50.16; 0.015
     - 50.21; 0.017
     - 50.15; 0.006
   * - function, f_high over f_low at code 64
     - 7.980
     - 8.171
     - 7.883
   * - span, cover (%)
     - 20.8; 20.46 to 22.69 over the 10 mismatch samples (run of 8f6b88d)
     - 19.4
     - 6.2
   * - startup, within 1 % of final, low and high range (us)
     - 17.09, 11.36
     - 17.10, 11.41
     - 16.04, 11.20
   * - startup, shortest half period after EN over the final one: power-up low, power-up high,
       restart into low after RANGE, restart into high after RANGE, EN toggle on the high range
     - 0.9995, 0.9968, 1.0006, 0.9968, 0.9968
     - 0.9994, 0.9957, 1.0006, 0.9958, 0.9958
     - 0.9995, 0.9962, 0.9997, 0.9947, 0.9960
   * - pushing, low range (%/V, stretch)
     - 0.147
     - 0.314
     - 0.140
   * - error_loop, phase margin (deg)
     - 77.4
     - 77.8
     - 78.4
   * - iref_loop, phase margin (deg)
     - 57.0
     - 56.2
     - 57.3
   * - jitter, estimate (% rms, stretch)
     - 0.140
     - 0.152
     - 0.164
   * - supply, low and high range (uA)
     - 15.00, 21.84
     -
     -

The jitter estimate treats the chopped first stage as free of flicker noise below the chopping
frequency (half the clock rate): there its input noise is taken at its density at the chopping
frequency. The bench takes that floor for the whole noise referred to the input, so the second
stage's and the bias cell's noise, which are not chopped, are referred through the first stage's
small gain at 500 kHz and overstated below it. Pushing is now under its 0.5 %/V stretch limit at
all three corners.

.. list-table:: CPU time per bench in the run of bdf0a6c, beside the estimate from its run lengths
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time (s)
     - Longest run (s)
     - Simulated us, low / high range
     - Estimate (s)
   * - bias_start
     - 6
     - 9
     - 3
     - decks
     - 
   * - error_loop
     - 3
     - 760
     - 288
     - 70 / 16
     - 773
   * - function
     - 3
     - 633
     - 220
     - 58 / 12
     - 598
   * - iref_loop
     - 3
     - 2
     - 1
     - decks
     - 
   * - jitter
     - 3
     - 46
     - 17
     - decks
     - 
   * - pushing
     - 3
     - 564
     - 201
     - 116 / 0
     - 615
   * - span
     - 13
     - 4722
     - 426
     - 475 / 87
     - 4662
   * - startup
     - 3
     - 5516
     - 1985
     - 192 / 195
     - 5834
   * - supply
     - 1
     - 177
     - 177
     - 19 / 4
     - 196
   * - trim
     - 15
     - 8058
     - 674
     - 1218 / 78
     - 8395

The estimate is 5.3 s of CPU per simulated microsecond on the low range and 24.7 s on the high
range (scripts/cpu_times.py). The benches used 20,487 s against an estimate of 21,073 s, and the
run took 54 min 58 s, over the 45 minutes of the plan. The host ran slower than in the earlier runs
of this landing's day: after the run the function bench at tt took 222.0 s of CPU on the netlists
of commit dfc10b6 and 223.5 s on those of bdf0a6c, the two side by side on an otherwise idle
host, where the CI run of dfc10b6 spent 413 s on its three corners (36 min 32 s for the whole run,
14,530 s of CPU). The two netlists cost the same, so the hold switch is not the cause, and every
bench grew by a similar factor. The startup bench's
longest run (1,985 s, a high-range record with its restart into the low range) ended last, about
54 minutes into the run (design notes, CI time with the longer start-up records).
