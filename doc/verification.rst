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
8309b20; those two cells have not changed since. The V-I loop margins come from
``benches/run_block.sh benches/iref_loop.sp CORNER`` on the netlists of commit f627d23, with the
schematic core loading iref as the top cell wires it. The rtrim, capbank and integ figures come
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
     - V-I loop phase margin, worst of codes 0, 64 and 127, benches/iref_loop.sp (deg)
     - 64.0
     - 64.3
     - 65.3
     - 62.6
     - 64.1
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
it writes build/layout/core.gds (129 um by 550 um, 71,251 um2 in the CI run of commit 401e58d).
Its own configuration, signoff/core.toml (kind analog), holds drc, lvs and pex on core alone, the
core bench at the three corners, the V-I converter's loop on the extraction, and the wrong-bank
fault. ``make rulecheck`` measures LU.b and
the wide-metal spacing rules with scripts/rulecheck.py, whose tests (tests/test_rulecheck.py)
draw a passing and a failing case of each rule at run time.

The figures below are from runs on the working tree of the landing that adds the layout, on
2026-12-26: ``signoff run signoff/core.toml``, ``make rulecheck``, ``signoff sim
signoff/core.toml core --corner CORNER`` with and without ``--schematic``, and the function
bench run as ``DILRELAX_CORE=build/extracted/core.spice python3 -m benches.function`` at each
corner (netlist from ``signoff extract signoff/core.toml core``). With the hold switch on
C_INT's switched section and the ready detector beside the string (CI run of commit 401e58d),
drc, lvs, pex, the rule check and the wrong-bank fault pass on a core of 71,251 um2, and the core
bench reads -21.8 fC to -23.1 fC with 719 fF to 816 fF of high-range bank. The function bench
was not rerun on these extractions.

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

The iref_loop bench of the core configuration (benches/iref_core.sp) holds bias and iref with
core in the dead time: I_C in the dummy leg, both banks in reset, sense B on, the choppers at
rest and VTH held at 0.4 V. iref's outputs load core as the top cell wires them, with the top
cell's wire loads on iref's nets, which make copies from spice/dilrelaxclock.spice. The loop is
broken at the OTA's feedback gate, in a copy of iref whose MI1 gate is a port of its own
(benches/loop_break.py), and a series voltage and a shunt current injected there give the loop
gain by Middlebrook's combination, T = (T_v T_i - 1)/(T_v + T_i + 2). The deck runs codes 0, 64
and 127 and prints the worst, and the row runs it at 1.08 V, 1.2 V and 1.32 V at each corner, so
fast transistors at 125 C and 1.08 V are one of its points. benches/iref_loop.sp runs the same
control section on the schematic core for the locked row of the models configuration. The
section is tested on a known two-pole loop of controlled sources, which it returns within 0.2 deg,
and on positive feedback, which must fail (tests/test_loop_gain.py). The deck sets rshunt 1e10,
because an operating point on the extraction otherwise fell back to gmin stepping at a floating
plate and took about 2 minutes instead of 7 s.

.. list-table:: V-I loop phase margin (deg), worst of codes 0, 64 and 127, CI run of commit 401e58d
   :header-rows: 1

   * - Corner
     - Extracted core, 1.08 V
     - Extracted core, 1.2 V
     - Extracted core, 1.32 V
     - Schematic core, corner supply
   * - tt
     - 61.0
     - 61.0
     - 60.9
     - 64.0
   * - ss_cold
     - 60.8
     - 60.8
     - 60.8
     - 64.3
   * - ff_hot
     - 61.2
     - 61.2
     - 61.1
     - 64.1

The loop crosses unity at 2.4 MHz to 3.7 MHz over the corners and crossings. With 50 fF added on
VR the extracted loop keeps 53.4 deg at worst, so a new drawing of the core may add at most 50 fF
to the 4 fF of wiring that VR carries now (design notes, V-I loop margin on the drawn core).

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

The run is ``bash .ci/run`` on a fresh clone of commit 401e58d with an empty HOME, on 8 cores,
made on 2026-12-27. It took 49 min 25 s and ended 'SIGNOFF OPEN' for both configurations: core
with drc, lvs, pex, lock and the wrong-bank fault passed, iref_phase_margin met and
core_injection open; dilrelaxclock with spec 15 of 22 items passed in 2857 s, every other item
on the pending list, and faults and lock passed. The tables list what each bench printed in its
run folder (build/signoff/dilrelaxclock/spec/BENCH/RUN/ of that clone). Every figure of the
dilrelaxclock configuration comes from the schematic netlists. The run of commit f627d23, which
differs only in the iref loop deck and its test, printed the same figures in every run folder, in
46 min 2 s and 18,049 s of bench CPU time.

.. list-table:: Trim bench, error from the target (%) and offset_mv
   :header-rows: 1

   * - Process corner, condition
     - Code found at 27 C
     - Low range
     - High range
     - offset_mv
   * - tt, 27 C, 1.2 V
     - 65
     - +0.04
     - -0.29
     - +0.97
   * - tt, -40 C, 1.08 V / 1.32 V
     - 65
     - +0.13 / +0.05
     - +0.36 / +0.67
     - +0.28 / +0.53
   * - tt, 125 C, 1.08 V / 1.32 V
     - 65
     - -0.88 / -0.86
     - -1.39 / -1.22
     - +2.45 / +2.38
   * - ss_cold, 27 C, 1.2 V
     - 31
     - +0.12
     - +0.29
     - +0.83
   * - ss_cold, -40 C, 1.08 V / 1.32 V
     - 31
     - +0.37 / +0.23
     - +1.30 / +1.45
     - +0.12 / +0.41
   * - ss_cold, 125 C, 1.08 V / 1.32 V
     - 31
     - -0.92 / -0.97
     - -1.34 / -1.29
     - +2.07 / +2.15
   * - ff_hot, 27 C, 1.2 V
     - 109
     - +0.16
     - -0.67
     - +1.47
   * - ff_hot, -40 C, 1.08 V / 1.32 V
     - 109
     - -0.03 / +0.07
     - -0.85 / +0.04
     - +1.07 / +0.82
   * - ff_hot, 125 C, 1.08 V / 1.32 V
     - 109
     - -0.13 / +0.01
     - -1.38 / -1.06
     - +2.25 / +1.82

drift_low is met with -0.97 % at its worst (ss_cold, 125 C, 1.32 V) against +-2.5 %, and
drift_high with +1.45 % (ss_cold, -40 C, 1.32 V) against +-3.5 %. offset_mv still moves by about
2 mV between -40 C and 125 C at each corner, against the +-0.4 mV asked of it, and stays on the
pending list.

.. list-table:: Other benches
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - function, duty (%); alternation of successive periods, worst range (%)
     - 50.16; 0.016
     - 50.21; 0.017
     - 50.15; 0.006
   * - function, f_high over f_low at code 64
     - 7.973
     - 8.161
     - 7.883
   * - span, cover (%)
     - 20.9; 20.25 to 22.38 over the 10 mismatch samples
     - 19.3
     - 6.2
   * - startup, within 1 % of final, low and high range (us)
     - 17.20, 11.30
     - 17.25, 11.37
     - 16.11, 11.12
   * - startup, shortest half period after EN over the final one: power-up low, power-up high,
       restart into low after RANGE, restart into high after RANGE, EN toggle on the high range
     - 0.9995, 0.9967, 1.0006, 0.9967, 0.9968
     - 0.9994, 0.9957, 1.0007, 0.9957, 0.9957
     - 0.9995, 0.9962, 0.9999, 0.9944, 0.9960
   * - pushing, low range (%/V, stretch)
     - 0.146
     - 0.318
     - 0.189
   * - error_loop, phase margin (deg)
     - 77.5
     - 77.9
     - 78.1
   * - iref_loop, phase margin on the schematic core (deg)
     - 64.0
     - 64.3
     - 64.1
   * - jitter, estimate (% rms, stretch)
     - 0.143
     - 0.154
     - 0.166
   * - supply, low and high range (uA)
     - 15.09, 21.93
     -
     -

The jitter estimate treats the chopped first stage as free of flicker noise below the chopping
frequency (half the clock rate): there its input noise is taken at its density at the chopping
frequency. The bench takes that floor for the whole noise referred to the input, so the second
stage's and the bias cell's noise, which are not chopped, are referred through the first stage's
small gain at 500 kHz and overstated below it.

.. list-table:: CPU time per bench in the run of 401e58d, beside the estimate from its run lengths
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
     - 2
     - decks
     -
   * - error_loop
     - 3
     - 673
     - 234
     - 70 / 16
     - 773
   * - function
     - 3
     - 615
     - 208
     - 58 / 12
     - 603
   * - iref_loop
     - 3
     - 12
     - 4
     - decks
     -
   * - jitter
     - 3
     - 50
     - 18
     - decks
     -
   * - pushing
     - 3
     - 501
     - 177
     - 116 / 0
     - 615
   * - span
     - 13
     - 4860
     - 429
     - 475 / 87
     - 4658
   * - startup
     - 3
     - 4684
     - 1670
     - 192 / 195
     - 5834
   * - supply
     - 1
     - 178
     - 178
     - 19 / 4
     - 196
   * - trim
     - 15
     - 7835
     - 641
     - 1306 / 78
     - 8860

The estimate is 5.3 s of CPU per simulated microsecond on the low range and 24.7 s on the high
range (scripts/cpu_times.py). The benches used 19,417 s against an estimate of 21,539 s for the
command benches, and the run took 49 min 25 s, over the 45 minutes of the plan and the 30-minute aim.
