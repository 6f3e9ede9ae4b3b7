Design notes
============

Each failure met while the circuit was built is kept here with its cause and its fix, and each
attempt at a missed limit with what was changed, the figure it gave and the run that gave it.
Runs named ``build/blocks/NAME/CORNER`` are block benches made by ``benches/run_block.sh``.

Failures and fixes
------------------

Integrator second stage starved
   The loop sign was right, but the first integrator's second stage had a current limit below the
   Miller current that the 8 MHz sawtooth asks for, so VTH slewed and the oscillator hunted. The
   limiter (MLIMIT) was given 16 bias units.

VTH ran away during start-up
   Started from an empty C_INT, VTH rose past the sense peak, one comparator stayed high and the
   clock stopped. VTH is now preset to a tap of R_TOP near 3.5 V_TAP while EN is low, the two
   first-stage outputs are shorted until the fourth SENSEB edge, and a clamp holds VTH above 0.1 V.

Delay cells stopped the transient
   The kit's dlygate4sd3 cells in the latch's dead-time path have slow internal edges, and whole
   oscillator transients stopped on 'timestep too small' at their switching points. They were
   replaced by buffers with an rppd and cap_cmim RC between them.

Transients stopped on 'timestep too small'
   Whole-oscillator runs stopped at random times, always naming the top-level VREF node. The time
   of the failure moved with every change of tolerance, step or circuit, and came sooner with a
   longer maximum step. The first fix tightened the truncation-error control (gear, reltol 1e-3,
   trtol 1, chgtol 1e-15, in benches/options.spice), and a bench that still stalled reran once
   with chgtol 1e-16. That rerun did not help under signoff (see 'Stalls that the benches rerun
   still void the run'), and runs at -40 C still stalled at the EN edge.

   Cause, found on 2026-12-25: with ``set ngdebug`` ngspice reports VREF as NaN at every retry
   from the failing step on. A NaN anywhere in the solution spreads through the matrix solve, and
   VREF is only the first node in ngspice's order that no source holds. A Newton
   iterate at a large step reaches a bias at which a transistor model returns NaN, and from then
   on every smaller step starts from the NaN state, so the step shrinks to 1e-20 s. Nodes that
   only off transistors hold (stacked standard-cell nodes, switch nodes) have almost no
   conductance to anything, so one iterate can throw them far. The same stall came back, mostly at
   the comparator trips, with trtol 2, 3 or 7 (gear, and trap with trtol 7), with KLU in place of
   Sparse 1.3, with pivrel 1e-2, with gmin 1e-10, and with the rppd resistors and the cap_cmim
   series resistors replaced by linear ones (a diagnostic copy of the kit's model files, not
   kept). A 1 ns maximum step with the default trtol ran 13 us at tt and 3 us at ss_cold without
   a stall, with gear and with trap (trap with a 2 ns step stalled), but it moved the high-range
   frequency by +0.09 % (gear) and +0.14 % (trap) from the reference run and was only 1.4 and 2.2
   times faster than trtol 1, so it was not taken further.

   Fix, in two steps. First rshunt 1e10 in place of 1e11, that is 0.1 nA/V from every node to
   ground, 0.04 % of the smallest bias unit (0.25 uA) at 1 V. Twelve low-range starts at tt,
   -40 C, 1.08 V and codes 50 to 70 stopped at the EN edge 8 times with rshunt 1e11 and never
   with 1e10. The first CI attempt with it then stopped in the function bench at ss_cold, high
   range, 1.56 us after power-up, in the smooth part of a ramp where the step had grown to the
   10 ns maximum that tstep gives. Second, the maximum step is now 5 ns (MAX_STEP in
   dilrelax/oscillator.py). That start ran through with a 2 ns and a 5 ns maximum, as did six EN
   starts with rshunt 1e11 that had stopped with 10 ns, and 32 starts of 3 us with rshunt 1e10
   and 5 ns (12 EN starts as above, and high-range starts at ss_cold, ff_hot and tt on codes 0
   to 127) all ran through. With trtol 1 kept, no bench reruns anything any more, and a stall
   fails its run. These runs are Bench transients of commit 8782008 and later with the options
   replaced, made on 2026-12-25 and not kept; the table in the verification notes has the
   figures of the settings runs.

Window bias in the duty cycle
   A fixed 5 us window on a 0.89 MHz clock holds 4.45 periods, so its high-time fraction read
   51.9 % on a clock whose halves were equal to 0.1 %. The function bench now takes the
   high-time fraction over the whole periods inside its fixed window, and over the whole window
   only when the clock has stopped (reading 0 or 100).

Threshold wobble from the cascode gate
   VR moved by 15 mV at each change-over, because the mirror cascode gate couples to the charging
   node through the steering switch. A 1 pF cap_cmim from the cascode gate to VDD (CCASCODE in iref)
   holds it.

Integrator error of 12 % from its second stage
   At code 64 the first oscillator ran 10 % slow at tt and 18 % slow at ff_hot, because the mean
   of the two sense nodes settled 24 mV (tt) above twice TAP instead of on it. With the recorded
   sense waveforms replayed into the integrator alone, it balanced at the same error, so the fault
   was in the integrator. Its DC gain from one sense node to VTH was only 45 V/V, because the
   first-stage NMOS mirror sat near its triode edge, and MGAIN's source stood on the triode drop
   of MLIMIT while the replica's source was at VSS, so sumY had to sit about 15 mV above sumX.
   With G_M at 3.7 uS the Miller current at the end of each ramp also exceeded the 0.8 uA that
   MLOAD can give, so the second stage clipped the top of every ramp.

   First fix: the degeneration was doubled to two 470 kohm halves (G_M 2 uS, as planned), the
   mirror and second stage were given 4 um channels, the second stage runs at 1.07 uA and the
   replica's source stands on a copy of MLIMIT. The tt error fell to 3.7 %, but at ff_hot the
   mirror's VGS was only 69 mV, below 4 kT/q, so the mirror left saturation and the sense mean
   sat 76 mV above twice TAP.

   Second fix: the mirror is three fingers of 6/8 um (w/l 2.25) and the second-stage devices one
   such finger, so VGS runs from 0.17 V at ff_hot to 0.32 V at ss_cold. The sense mean now sits
   +0.7 mV (tt), +5.7 mV (ff_hot) and -2.5 mV (ss_cold) from twice TAP, and the low range at code
   64 runs at 0.984 MHz, 1.154 MHz and 0.843 MHz, against 1/(8 R_T C) from the rtrim and capbank
   benches of 1.006, 1.219 and 0.846 MHz. These figures come from 16 us low-range transients with
   the function bench's stimulus that saved TAP, the sense nodes and VTH, at commit-time netlists
   of the integrator described here.

Loop time constant
   With the degeneration of the first circuit, G_M was 3.7 uS rather than the planned 2 uS, so
   C_INT of 2 pF gave tau of 1.1 us. After the degeneration was doubled, tau is 2 C_INT/G_M = 2 us
   with the same C_INT, as planned.

High-range unit for a ratio of 8
   The capbank bench puts C_low/C_high near 8.4 because it leaves out the loads that the whole
   oscillator adds and the high range's own timing terms, so the unit was sized on the whole
   oscillator at tt instead.

Chopped integrator without first-stage gain
   The first drawing of the chopped integrator read in-loop offsets of -16.0 mV (1 MHz rate) and
   -20.8 mV (8 MHz rate) at tt and 1.08 V on its block bench, and up to -40.2 mV at ff_hot. Its
   NMOS mirrors (w 4 um, l 2 um, in weak inversion at 0.23 V) had an output conductance of about
   0.8 uS against the pair's 1.2 uS, so the first stage had almost no voltage gain. Any
   difference between the sum node and the mirror's diode then drew a current that keeps its
   sign when the chopper swaps the diode and output devices, and the chopper cannot remove it.
   The sum node sat about 21 mV below the diode because the second stage, on 0.6 uA, swung
   exponentially with the first stage's output current. The mirrors were cascoded at their
   drains from a bias made inside the cell, the replica second stage gave way to a load copied
   from a tail, and the pair was narrowed to take capacitance off its sources. The offsets at tt
   fell to a few millivolts; the corners are in the attempts below.

A clock of unreset plates at ss_cold
   In the first CI attempt of the chopped circuit (commit ef6e5f0) the high range at ss_cold
   settled at 83.4 MHz instead of near 7 MHz (function bench), and the start-up record there ran
   at a sixth of the usual speed per microsecond. At -40 C the V-I converter overshoots and
   then undershoots for about a microsecond after EN, and the VTH preset, a tap of the string,
   follows it down. The preset cell released at the first change-over while TAP was near 25 mV,
   VTH went to the clamp at about 50 mV, and the clock reached a 12 ns period in which neither
   plate is reset before its sense switch closes again. A comparator then trips at once, the
   sense nodes' mean sits on TAP, and the loop is satisfied in that state. The clamp's diode went
   from l 4 um to 16 um, which raises the clamp by about 25 mV to 85 mV over the corners (a
   2 uA pull-down, DC runs of the clamp alone), and the same ss_cold run then overspeeds to a
   32 ns period and recovers to 144 ns within 3 us (``DILRELAX_CORNER=ss_cold``, high range,
   code 64, 3.9 us). The clamp still sits at 43 mV at ss_cold under the full pull-down, so the
   state is escaped, not excluded. The undershoot itself came from the V-I converter's cascode
   gate (V-I converter overshoot at enable, below), and with that mended the start after EN at
   ss_cold approaches from the slow side. With EN tied to VDD the state can still be reached
   (Start-up with EN tied to VDD, in the attempts).

Stalls at ss_cold with the new cells
   In the CI attempts of commits ef6e5f0 and 9be9d85 the low range at ss_cold stopped on
   'timestep too small' naming the VREF node, in the function bench at 15.8 us and in the trim
   bench at -40 C and 1.08 V. A 1 pF capacitor on VREF only moved the stall to 19.9 us. With the
   maximum step at 3 ns or 2 ns the same function run finished (``DILRELAX_CORNER=ss_cold``, low
   range, code 64, 18.8 us). The maximum step is now 2 ns, which costs 5.3 s of CPU per
   microsecond on the low range and 24.7 s on the high range at tt, against 2.2 s and 11.7 s
   with 5 ns.

Sense B held off its pull-down in the jitter bench
   The jitter bench drove both sense nodes from one source through 5 kohm, which overrode bank
   B's pull-down, so transconductor B's gate sat at the sense level instead of VSS and sent
   0.24 uA into the sum node. Sense B is now left on its bank's pull-down, the state of every half
   period.

Comparator disabled current through its load
   With the second-stage load sources on the switched supply, the PMOS that holds the output high
   while EN is low fed current backwards through them into the tail, 0.5 uA to 0.8 uA. The load
   sources moved to VDD, which took the current to 0.6 nA at tt.

Latch edges of one change-over apart
   The first latch of the project's own transistors took its two change-over phases from the RC
   node and a gate after it, and the four edges of the one change-over edge were up to 137 ps
   apart at tt. The phases now come from one sharp node through an inverter and a pass gate that
   switch together, one stage before each output, and the skew is 18.3 ps at worst (ss_cold,
   1.08 V).

V-I converter overshoot at enable
   After EN the cascode gate of the pass and charging mirrors came down from VDD through the
   0.25 uA of its weak diode branch into 1 pF, which took about 2 us at ss_cold. Until it had
   come down the cascodes carried nothing, the OTA drove the pass gate to VSS, and then VR
   overshot to 1.13 V at tt and fell to 0.08 V at ss_cold before it settled (whole-oscillator
   start-up, 10 us ramp, EN at 10 us, code 64). The VTH preset, a tap of the same string, followed
   VR, so the preset cell released VTH far from its value and both ranges started fast. At ss_cold
   on the high range this was the clock of unreset plates below. The cascode gate is now pulled to
   VSS while EN is low, and the diode branch is opened by a PMOS switch so that the pull-down
   draws no current (18 nA disabled at tt, iref bench). The cascodes conduct from the first
   moment, VR settles within 0.3 us of EN at tt and ss_cold, and the same runs start slow (first
   half period 1.8 times the final one at ss_cold on the high range, 1.26 at tt on the low range)
   and approach from the slow side. The NMOS switch that opened the branch at its foot went,
   because NBIAS is held at VSS while EN is low. iref keeps 22 transistors.

Gate leakage of the trim switches
   The rtrim bench read a DNL of 3.96 LSB and a drift of 1.32 % at ff_hot, at the carries into
   codes 64, 96, 32 and 112. An on lv NMOS of 80 um leaks 7.7 nA of gate current at ff, 1.32 V
   and 27 C (12.6 nA at 125 C), and all seven switches sat between TAP and the fixed part, so that
   current flowed through 40 kohm to 80 kohm to VSS and raised TAP. The string now holds bits 6,
   5 and 4, then the fixed part, then bits 3 to 0 down to VSS, where a switch's gate current
   barely moves TAP. The upper switches are 25, 50 and 75 um (1:2:3), so the leakage that changes
   at a major carry stays near that of one 25 um switch, and each bit's resistor is sized for the
   on-resistance at its own position. The segment length went from 1.35 um to 1.29 um, which
   balances the drift at -40 C and 125 C. The rtrim bench now gives DNL 0.20 LSB at worst (ff with
   1.32 V), every bit within 37 ppm/K of the fixed part, switch sum 0.38 % and drift 0.40 % at
   worst, at all seven block corners and at 1.08 V and 1.32 V. All of the rsil sits in the fixed
   part and the bits are plain rppd, which costs about -11 ppm/K of each bit's +-50 ppm/K.

Range switch leakage on the high range
   With RANGE high the bottom plates of the seven switched units floated on the off range switch
   (w 10 um). At ff and 125 C it leaks about 30 nA, which reaches the plate through 3.5 pF, so the
   capbank bench read 26.5 fF of high-range parasitic at ff_hot against 21.5 fF at ff_cold, a
   ramp 1.2 % slower and a ratio of 8.08 against 8.16. A narrower switch trades this leakage
   against the low range's resistive pedestal, and a longer one leaks more. A single foot switch
   under the two range switches did not help either: the floating network's only DC path is that
   switch, so the foot settled back at VSS within 40 us and the stack effect went (a 40 us run at
   ff_hot, against the bench's third period, which had shown a gain). The two range switches'
   sources now meet at a foot that an inverter on RANGEON holds at VSS on the low range (NMOS,
   w 80 um) and at VDD on the high range (PMOS, w 0.3 um). The off switches then have both channel
   ends well above their gate, the bottom plates rest at 0.1 V to 0.4 V, and the high-range
   parasitic reads 21.2 fF to 21.9 fF at every block corner and both supply ends. From 27 C to
   125 C it moves by +0.1 fF at tt and +0.5 fF at ff (+1.4 fF and +4.9 fF before). The reset
   dummies are driven by the other bank's inverted steering line, which rises on the same edge
   that releases the reset, so the two reset inverters went and the capbank has 29 transistors.
   After a power-up or a change from the low range the bottom plates charge up from VSS over tens
   of microseconds at ff_hot, and the high-range bank is up to 0.11 % off during that time.

Unbalanced sense pull-down
   The sense pull-down had no dummy of its own, and its turn-off charge (-0.76 fC against the
   sense switch's +0.96 fC and its dummy's -0.49 fC, high range, tt) left -0.23 fC per
   change-over at every corner but ff_hot. It went from w 0.5 um to 0.3 um. The capbank bench
   also had three faults that moved its figure: RESETB was inverted, every steering switch was
   open at time zero (the bench's current source parked ICH near 5.5 V and set the plates' start),
   and the charge was referred to the start of the 80 ps edge, which put -0.13 fC into every
   reading and made it follow the edge rate. The deck now holds the dummy leg and both resets on
   until the first edge, refers the charge to the 50 % point of the edge, and runs 1.08 V, 1.2 V
   and 1.32 V.

V-I loop margin after the trim string was reordered
   With the large trim switches moved down next to VSS, the string's capacitance near TAP fell,
   the impedance that the V-I converter's loop sees at VR stayed high up to a higher frequency,
   and the iref_loop phase margin at ss_cold fell from 53.4 deg to 43.9 deg (47.4 deg at tt),
   under the 45 deg row. The old and new rtrim netlists swapped one at a time under the same
   deck put the whole change on the string. 0.25 pF, 0.5 pF and 1 pF from TAP to VSS in a copy
   of the deck gave 46.3, 49.6 and 53.9 deg at ss_cold, so rtrim now holds a 1 pF cap_cmim from
   TAP to VSS, which also smooths the gate charge that the chopper draws from TAP. iref_loop
   reads 55.6 deg at tt, 54.6 deg at ss_cold and 56.0 deg at ff_hot (46.4 deg at ss_hot), and
   the integrator's load on the mirror gate adds about 2.5 deg.

High-range unit after the second stage moved to I_R
   The high-rate offset of about +8 mV that the new second stage leaves at 27 C slowed the high
   range: at tt, code 64, 27 C and 1.2 V the ratio of the two ranges was 7.702 (999.431 kHz and
   7.69765 MHz, settled runs of two windows). From the last resize (17.77 um to 17.24 um moved
   the ratio by 5.0 % for 5.9 % of area) the unit went from 17.52 um to 17.12 um, and the same
   runs then read 1.00468 MHz and 8.01558 MHz, a ratio of 7.978. The low range moves too,
   because the high-range unit is part of the low-range bank.

A heat split that stood still at the hot corners
   ``make heat`` raised each group by 125 C less the corner's own temperature and ran its nominal
   at that temperature, so at ff_hot, ss_hot and ff_wcs_hot, whose corner files set 125 C, it
   compared 125 C with 125 C. It also left the latch's rhigh resistors at the base temperature.
   Every run of the group now starts from 27 C and raises the named blocks' transistors and
   resistors (rhigh included) to 125 C. The split above (What moves the ratio of the two ranges)
   was made at tt, where the base was already 27 C, with the latch's rhigh left at 27 C.

Integ bench without the string's capacitor
   The integ bench built the string from bare resistors, without the 1 pF that rtrim holds at TAP,
   so TAP dipped by about 120 mV at each change-over where the whole circuit dips by a few
   millivolts, and the bench read the current drawn from TAP at 0.67 % to 2.01 % of I_R. The
   capacitor now sits on the string's side of the bench's servo (a first try on TAP itself let
   the servo's own shift charge it and read -2.3 %). With it the bench reads 0.73 % to 2.96 %,
   and the offsets at 27 C, 1.2 V read 0.07 mV to 0.66 mV lower than on the netlists of commit
   4f36d71 without it (integ bench at the seven block corners on the netlists of commit dfc10b6;
   the hold switch below moved them by 0.05 mV at most).

The switched section of C_INT floating on the high range
   On the high range MRANGE leaves the free plate of CINTLOW1 and CINTLOW2 floating, so it follows
   every move of VTH. After a start from VTH at VDD (``make startup-corners``) it sat at -0.11 V
   to -0.19 V from 5 us to 36 us (tt, high range), below VSS, and leaked into the summing node
   through MRANGE. That record ended 0.35 % below the start from VTH at 0 V (7.987 MHz against
   8.015 MHz at 52 us, ss_cold 0.33 %), although its last two windows agreed within 0.1 %. MHOLD
   (w 0.5 um, l 0.13 um, on RANGE through a new integ port) now joins that plate to VTH on the
   high range, so the section holds no charge there. In a rerun of the same record the plate
   followed VTH, and the clock ripple on the summing node over 26 us to 36 us read 8.02 MHz
   against 7.96 MHz without it (scratch decks of the tt record with extra saves). The function
   bench at tt reads 8.0161 MHz and 1.00433 MHz (8.015 MHz and 1.0043 MHz before), and integ has
   60 transistors, its whole budget.

The drawn core
--------------

layout/core.tcl draws core in Magic from the three block netlists: each row is its own cell,
every terminal drops on Metal2 to a Metal3 track in the channel above or below its row, and a
net on more than one channel climbs a Metal4 spine. The runs below are ``make layout``, ``signoff
run signoff/core.toml`` and function or core benches on the netlist that ``signoff extract``
writes (outside signoff through DILRELAX_CORE).

rppd without EXTBlock
   Magic writes rppd with no EXTBlock (111/0), and lvs then found no rppd at all. layout/extblock.py
   adds it in each resistor's own cell (the resistor poly grown by 0.18 um, Magic's own rule for
   rsil), and joins neighbours in the top cell where they come closer than 0.31 um (EXTB.b).

Resistor widths on a 5 nm grid
   The extracted netlist keeps widths to 10 nm, so the string's last segments (0.515, 0.555 and
   0.665 um) came back as 0.52, 0.56 and 0.67 um and merged in series with their neighbours, and
   lvs found 16 rppd against 17. rtrim_gen.py now rounds widths to 10 nm. The rtrim bench is
   unchanged to 0.01 % (function bench at tt, 8.01536 MHz and 1.00434 MHz against 8.01533 MHz and
   1.00441 MHz in the CI run of commit 8f6b88d).

CINTLOW wider than one MIM unit
   The kit's cap_cmim is at most 30 um on a side and CINTLOW was 34.1 um. It is now two units of
   24.11 um in parallel in the schematic too, because lvs compares area and perimeter.

Wiring on the integrator's gates
   With every spine at the right edge of the cell, each track ran the whole width of its channel:
   the transconductor gates carried about 120 fF each, the TAP-side gate drew that charge from
   TAP at every change-over, TAP sat at 0.152 V instead of 0.199 V on the high range at tt, and
   the high range ran at 9.32 MHz against 7.73 MHz on the schematic (code 64, tt). Each spine now
   stands just right of its own net's terminals, so the gates carry 9 to 16 fF.

Switching lines beside the integrator's current nodes
   SENSEB ran beside drainB1 (12 fF) and PULLB beside mirrorB (11 fF), and successive high-range
   periods differed by 11 %. Bank plates, sense nodes and the integrator's analog nodes are now
   quiet nets: a free track on each side and a VSS spine on each side of their own spine. The
   couplings to switching lines fell to 3.8 fF at most and the alternation to 1.0 % (tt, code 64),
   against 0.3 % in the plan. Most of what is left is wiring that differs between the A and B
   sides, because the router does not mirror the two halves.

Floating bottom plates on the high range
   The first extraction ran the high range at 5.03 MHz against 8.02 MHz (tt, code 64). The seven
   switched units' bottom plates float on the high range, so everything on them appears in series
   with 3.5 pF on the plate: their own Metal5 plates (4.8 fF each in Magic's extraction of one
   unit) and their wiring. In the layout as committed bottomA carries 174 fF and plateA 129 fF
   (extracted wiring and plate parasitics, most of it to VSS), and the core bench reads 719 fF to
   808 fF of high-range bank against 423 fF to 510 fF on the schematic. That is a non-MIM share
   of about 0.4 of the bank, against about 0.05 on the schematic, and every 0.1 of it spreads the
   ratio of the two ranges by 1 % over the MIM corners (+-10 %). The attempts are below (drawn
   core in the models configuration).

LU.b beyond reach of the row's ties
   With the string's shorting switches drawn as 25 um fingers, the top of each channel lay more
   than 20 um from the ties at the row's foot; scripts/rulecheck.py found five places, which the
   kit's deck passes because its LU.b only asks that an N+ area touch the grown ties somewhere.
   Every finger is now at most 12 um, as in the schematic's own finger counts.

Shoot-through between the TAP switch and its pull-down
   On the extracted core TAP fell by 45 mV at each change-over and recovered over about 60 ns:
   the TAP switch (gate SENSEA) closes before the tap pull-down (gate PULLA, through the capbank's
   inverter and the pull line's wiring) opens. Pull-line inverters of 2.4/1.2 um and tap
   pull-downs of 0.15 um cut the dip to 12 mV, and moved the extracted high range by 14 %; the
   schematic shows the same overlap at about 4 mV. Both changes were taken back with the foot
   arrangement, because each moves the ratio that the high-range unit is tuned to, and the
   overlap is listed with the integrator's TAP current.

V-I loop margin on the drawn core
   The iref_loop bench loaded VR with the schematic string alone and the other iref outputs with
   stand-ins, and read 56.2 deg at ss_cold. Both iref_loop decks now break the loop at the OTA's
   feedback gate, in a copy of iref whose MI1 gate has a port of its own (benches/loop_break.py),
   combine a voltage and a current injection there (Middlebrook), and load every iref output with
   core as the top cell wires it, with the top cell's wire loads. The deck of the core
   configuration runs on the extraction at codes 0, 64 and 127 and at 1.08 V, 1.2 V and 1.32 V.
   On the layout of commit 885cdd6 it read 31.3 to 32.6 deg at ss_cold, 36.1 to 37.2 deg at tt
   and 35.5 to 38.7 deg at ff_hot, where the deck of the models configuration reads 49.4, 51.8
   and 52.1 deg on the schematic core. The VR spine ran from the string rows up to the ready
   detector in the switch row, beside the spines of its output (27 fF) and of enableBar (21 fF),
   and carried 90 fF in all. R_TOP (125 kOhm, R_T being shunted by the 1 pF at TAP near the
   crossover) and VR's capacitance form a pole, and that pole came down to about the 5 MHz
   crossover. A second fault shows at 125 C and 1.08 V: the cascode gate of the pass device, a
   0.3/16 um PMOS diode on one bias unit, sits low enough that the cascode leaves saturation
   (V_DS 42 mV against a V_DSsat of 176 mV at ff_hot). The pass device's drain then becomes a
   high-impedance node with a pole of its own, and ff_hot reads 3.1 deg less at 1.08 V than at
   1.32 V.

   Fix, in the layout and in iref. The ready detector (MREADYN) now sits in the row of the
   string's switches, under the top of the string, so VR's spine stays within the string rows
   and the extraction puts 4 fF of wiring on VR. That alone gave 41.7 to 49.1 deg over the nine
   points of the bench, ff_hot at 1.08 V being the worst. The cascode diode MC2 went from 0.3/16
   um to 0.3/6 um, which sets 0.15 V (ff, -40 C, 1.08 V) to 0.29 V (ss, 125 C, 1.08 V) across
   the pass device and leaves the pass device and its cascode at least 34 mV above V_DSsat at
   the three corners, ss_hot and ff_cold at 1.08 V and 1.32 V, and at the two transistor and
   passive crossings at 1.08 V. With it the cold corners were the worst, at 44.0 deg (ss_cold,
   1.32 V). The OTA's load mirror went from 2/2 um to 1/1 um, which took its pole further from
   the crossover (+5.7 to +7.1 deg). Each input device of the OTA now has about 150 kOhm of rppd
   in its source (RS1 and RS2, 0.5/226 um), about 1/g_m, so the OTA's gain-bandwidth halves
   while its slew, set by the tail current and the capacitance of DRIVE, stays as it was. The
   crossover fell from 4.7 to 6.2 MHz to 2.4 to 3.7 MHz. These steps were measured in copies of
   the core configuration's iref_loop runs with the iref lines replaced, at 1.08 V and 1.32 V,
   which were not kept. ``signoff sim signoff/core.toml iref_loop`` on the committed circuit
   reads 60.8 to 61.2 deg on the extraction at every point, and the models configuration's deck
   64.0 to 64.3 deg on the schematic core. The same copies read 59.5 deg at worst at ss_hot,
   ff_cold and the four crossings, and with 50 fF and 100 fF added on VR 53.4 deg and 48.5 deg
   at worst, so a new drawing of the core may put at most 50 fF more on VR than the 4 fF it has
   now.

   The first mend had a 1 pF cap_cmim from DRIVE to VDD in place of the two resistors. It gave
   59.2 to 60.2 deg on the extraction, but it slowed the OTA's slew as much as its bandwidth.
   After an EN step VR then came within 1 % of VREF in 2.24 us at ss_cold, against 0.85 us
   before (schematic core, scratch copies of the models configuration's deck with EN stepped).
   In the CI run of commit 17c048e the error_loop bench's high range at ss_cold found VTH still
   near its preset, with 10 clock edges in 5 us, when its code step was due at 2.45 us, and
   printed 0 deg, so loop_phase_margin failed and the swapped-input fault had nothing to catch.
   With the resistors VR comes within 1 % in 0.61 us at tt, 0.94 us at ss_cold and 0.43 us at
   ff_hot, and overshoots by 3.4 % at most against 6.9 % to 9.5 % before, and error_loop reads
   77.9 deg at ss_cold (``signoff sim``).

   With less V_DS on the pass device, the integrator's tails and MLOAD, which share its gate but
   have no cascode, carry 1.5 % more than before (iref bench at tt: 0.928 uA against 0.914 uA on
   IT1). The ratio of the two ranges at tt reads 7.973 (``make run``: 8.01096 MHz over 1.00478 MHz)
   against 7.980 in the CI run of commit bdf0a6c.

What moves the ratio of the two ranges
--------------------------------------

Every term that the two ranges share cancels in f_high/f_low: R_T, the mirror ratio k and the
capacitor model's own temperature coefficient. What is left is charge per change-over or delay
per half period, which counts eight times more on the high range, and the integrator's offset at
each rate. The terms, from the block benches at the block corners on the netlists of commit
4f36d71 (the integ bench before it carried rtrim's 1 pF at TAP):

.. list-table::
   :header-rows: 1

   * - Term
     - Block bench figure
     - Ratio change over -40 C to 125 C and supply
   * - integrator offset at 8 MHz less that at 1 MHz, 0.5 % per mV
     - largest change from 27 C, 1.2 V: 1.62 mV (8 MHz, ss_cold), 2.83 mV (1 MHz, ff_hot)
     - up to about 1.4 % (was 3 % to 4 %)
   * - gate charge drawn from TAP, V_TAP lower by two thirds of its fraction of I_R
     - 0.67 % to 1.90 % of I_R at 8 MHz
     - up to about 0.8 % between corners, less within one
   * - delay per half period, T0 + t_d^2/T0 with t_d the comparator delay and dead time
     - 6.6 ns to 8.0 ns and 1.0 ns to 1.6 ns
     - about 0.3 % (1.6 % to 2.4 % in all)
   * - high-range parasitic
     - 21.2 fF to 21.9 fF, +0.1 fF (tt) and +0.5 fF (ff) from 27 C to 125 C
     - under 0.02 %
   * - charge per change-over
     - -0.04 fC to +0.01 fC on the high range
     - under 0.05 %
   * - low range's range-switch pedestal
     - +0.44 fC to +0.90 fC
     - under 0.07 % (low range only)

A second split came from the whole oscillator itself: ``make heat CORNER=tt`` raises one group of
blocks at a time to 125 C through each device's trise while the rest stays at 27 C, at code 64
and 1.2 V. On commit 9c352f4 (the integrator before its second stage moved to I_R; the latch
runs with the 1 pF at TAP) it gave, against the nominal 1.011643 MHz and 8.021467 MHz:

.. list-table::
   :header-rows: 1

   * - Blocks at 125 C
     - Low range
     - High range
     - Ratio
   * - all
     - -0.29 %
     - -1.53 %
     - -1.24 %
   * - integ with iref and bias (the tails and second stage take their currents from them)
     - -0.03 %
     - -1.24 %
     - -1.22 %
   * - rtrim
     - -0.20 %
     - -0.27 %
     - -0.07 %
   * - capbank
     - -0.01 %
     - +0.10 %
     - +0.11 %
   * - comp
     - 0.00 %
     - -0.24 %
     - -0.24 %
   * - latch
     - +0.05 %
     - +0.37 %
     - +0.32 %

The parts add to -1.09 % against -1.24 % for all blocks at once. The integrator group was the
largest term, and the second stage's move to I_R took its high-rate offset change from 27 C to
125 C from several millivolts to under 1 mV at tt (attempts 37 to 46 below). The comparator
group (-0.24 %, high range only) is the t_d^2/T0 term of its slower trip at 125 C. The latch
group moves the high range the other way (+0.37 %); its two runs are the only ones made with the
1 pF at TAP already in rtrim, and their cause was not separated further. At the transistor and
passive crossings t_d/T0 moves further: at slow
transistors with bcs passives the comparator is slow and the period short, and the high range
sat 2.3 % low at 27 C, 1.2 V; at fast transistors with wcs passives it sat 2.0 % high
(``make crossings`` on netlists before the second stage moved to I_R). A faster comparator on
the high range, within the 60 uA row, is the lever left for that term.

Attempts at missed limits
-------------------------

freq_high_trimmed (+-1.5 % at the low-range code, met after the second attempt)
   1. CA0 and CB0 from 17.77 um to 17.24 um: the tt ratio of f_high to f_low went from 7.57 to
      7.95 (function-stimulus runs at code 64 before the integrator was reworked).
   2. After the integrator rework the tt ratio was 7.81 (7.6926 MHz over 0.98461 MHz, startup
      bench at tt), so the unit went to 17.03 um. The trim bench at tt then gave error_low +0.16 %
      and error_high -0.43 % at code 61. The row is met at the three corners, where it is taken at
      27 C and 1.2 V. At code 64 and the corners' own temperatures the function bench gives
      ratios of 8.20 at ss_cold (6.931 MHz over 0.8452 MHz) and 7.69 at ff_hot (8.901 MHz over
      1.1570 MHz), which lands in drift_high. Part of that spread is second order in the
      change-over delay: with a flat top of t_d per half period the half period is
      T0 + t_d^2/T0, which is 2 % on the high range with about 9 ns of comparator delay and dead
      time, and the delay moves with temperature.

drift_low and drift_high
   1. The integrator rework above, which took the systematic offset from 24 mV to a few mV at tt.
      In the CI run of commit 778b890 drift_low is worst at -3.93 % and drift_high at -4.96 %,
      both at ss_cold, 125 C and 1.32 V, against +-2.5 % and +-3.5 %. At -40 C the error moves by
      about 1.8 % between 1.08 V and 1.32 V, so the supply dependence is the next term to take on.
   2. The chopped integrator with cascoded mirrors, C_INT switched by RANGE and V_TAP at 0.2 V
      (this circuit). In the CI run of commit 2df366c drift_low is worst at -2.51 % and drift_high
      at -5.92 %, both at ss_cold, 125 C and 1.32 V; at tt, 125 C and 1.32 V the high range reads
      -4.32 %, and at ss_cold, -40 C and 1.08 V the high range holds a 12 ns clock after start-up.
      The integ bench's offsets still move by several millivolts with temperature and supply
      (attempts on finding 17 above), which is the largest term left.
   3. The V-I converter's start from the slow side, the trim switches next to VSS, the range
      switches on a foot held at VDD, the integrator's second stage on I_R, 1 pF at TAP and the
      high-range unit at 17.12 um (this circuit). In the CI run of commit 4f36d71 drift_low is
      -0.98 % at its worst (ss_cold, 125 C, 1.32 V) and drift_high +1.51 % (ss_cold, -40 C,
      1.32 V); both rows are met at every corner and condition (verification notes).

Drawn core in the models configuration (locked rows on the extracted core)
   Function bench at code 64 on the netlist that signoff extract writes, against the schematic's
   8.02 MHz and 1.004 MHz at tt.

   1. Every spine at the right edge of the cell: 5.03 MHz and 0.942 MHz; the plates carried 271 fF
      of wiring and the transconductor gates about 120 fF each.
   2. Spines beside their own terminals, quiet nets with free tracks and VSS shields, the
      high-range units' top plates brought out towards their switches: the high range still
      runs at 4.07 MHz at tt, 3.85 MHz at ss_cold and 4.50 MHz at ff_hot (low range 0.970, 0.829
      and 1.130 MHz), with 174 fF on the floating bottom plates.
   3. The range switch moved between the plate and the seven units (w 20 um, l 0.5 um), their
      bottom plates at VSS, and a pull-down holding the units at VSS on the high range: the high
      bank's wiring fell to 35 fF and, with the units resized to 16.97 um and the high-range unit
      tuned, the extracted core ran at 8.10 MHz and 1.007 MHz at tt (ratio 8.04), but the capbank
      bench read 108 fF of high-range parasitic at ff_hot (30 fF at tt and ss_cold), the off
      switch's subthreshold leakage at ff and 125 C. The foot arrangement was restored.

   The core stays on its schematic in the models configuration, listed as pending. Any switch on
   the plate that must conduct I_C on the low range leaks at ff and 125 C once it is off with one
   channel end at VSS, and any network that floats on the plate adds its whole capacitance. The
   next drawing gives the seven units a plate of their own, charged from ICH through a stack of
   two NMOS (RANGEON next to ICH, the steering line next to the units) and reset with their bank,
   in parallel with the fixed unit's own switches, with the conductances in the ratio of the
   capacitances so that both plates ramp together. Each switch then stays small, no node floats
   on the high range, and the capbank counts 31 transistors against its 32.

In-loop offset of the chopped integrator at the two rates (design review finding 17)
   The integ block bench holds VTH at 0.38 V with a servo on TAP and reads the offset as the mean
   of SNA + SNB - TAP over two pairs of periods, at the 1 MHz and 8 MHz rates. The two must agree
   within 0.1 mV at every corner. Each attempt below was run with ``benches/run_block.sh
   benches/blocks/integ.sp`` on a scratch copy of the integ netlist at tt and 1.08 V unless
   named otherwise; figures are low rate, high rate and their difference in mV.

   1. First drawing (8 um pair, 4/2 um mirrors, replica second stage): -16.00, -20.76, -4.77;
      ss_cold -21.51, -33.92, -12.41; ff_hot -27.72, -40.17, -12.44.
   2. Second stage doubled (replica, limit and gain devices twice as wide): -20.51, -32.08,
      -11.57.
   3. Mirrors 2/1 um: -23.33, -34.60, -11.26.
   4. Pair 4 um: -16.46, -23.40, -6.94.
   5. Mirrors cascoded from an internal bias of 0.39 V (2/4 um bottom, 8/1 um cascode), replica
      second stage: -10.6, -25.8, with the sum node 42 mV below the diode. A weaker bias of
      0.27 V put the bottom devices in triode and broke the loop.
   6. As 5 with the replica rescaled to the new mirror: -2.40, -2.99.
   7. As 6 with each degeneration resistor in four segments: -2.53, -6.79 (dropped).
   8. Second stage load copied from a tail, gain device 2 um to 3.7 um, pair 8 um or 2 um: from
      +40.6 to -9.0 on the high rate; the difference follows the step between sum and diode at
      the toggle (about 0.27 mV per mV) and the low-rate offset follows their mean difference
      (about 0.2 mV per mV with the 2 um pair).
   9. Gain device 3.6 um, pair 2 um (kept): -3.15, -3.29, -0.15 at tt 1.08 V; -2.67, -1.64, +1.03
      at tt 1.32 V; ss_cold 1.08 V -3.84, -8.23, -4.38; ss_hot 1.32 V +4.78, +17.67, +12.90;
      ff_hot 1.08 V -1.83, -15.01, -13.18. The hot corners move the drop across MLIMIT under the
      gain device from 13 mV to 30 mV, which carries the sum node from 25 mV below the diode to
      10 mV above it.
   10. MLIMIT widened to 18 um (6 mV of drop), gain device 2.4 um to 3.3 um: tt +1.29 to -8.64 on
       the high rate, ff_hot -51.4, where the cascodes had left saturation.
   11. Cascode bias from two stacked diodes (24/1 um over a copy of a bottom device), so each
       cascode keeps 60 mV to 100 mV at every corner instead of 28 mV to 40 mV at 125 C: tt -3.29,
       -2.32, +0.97; ss_hot 1.08 V +1.80, +9.47, +7.67; ff_hot 1.08 V -6.64, -15.31, -8.67.
   12. Second-stage input as an exact copy of the mirror stack (gain device 2/4 um under its own
       cascode): the sum node sat 11 mV to 50 mV above the diode, tt +2.25, +12.97, +10.73.
   13. Load of two tail copies (+0.8 uA of supply): ss_hot 1.08 V +2.57, +10.17, +7.59 and ff_hot
       -1.83, -4.88, -3.06, with both cold corners worse.
   14. As 11 with the pair 2/1 um, bottom devices 2.8/4 um and a 5 um gain device (kept): tt -2.42,
       -0.59, +1.83; ss_cold -3.04, -2.33, +0.71; ss_hot 1.32 V +1.71, +10.39, +8.67; ff_cold
       -3.47, -4.77, -1.30; ff_hot 1.08 V -7.67, -13.19, -5.52 (``make blocks``, verification
       notes). At 125 C the window between the cascodes' and the pair's headroom is too small
       for ss_hot and ff_hot at once, and what is left at ss_hot follows the step between sum
       and diode at the toggle (23 mV to 27 mV), which falls at the top of the other bank's
       ramp. With that step at zero the two rates still differ by about -1.5 mV at tt and -8 mV
       at ff_hot, so a part of the difference has another cause, not yet found. The row stays
       pending after these attempts.
   15. to 36. The bench gained a pass at 27 C and 1.2 V on the corner's own process and prints
       offset_change_low_mv and offset_change_high_mv, the larger change of each rate's offset
       from there to the corner's temperature at 1.08 V or 1.32 V, which is what the drift rows
       see. Its first version ran that pass at the corner's temperature, because ``reset`` brings
       back the deck's ``.temp``; the option is now set after every reset. A shifted MGAIN gate
       (a source in a scratch netlist) moved the offset by 1.0 mV to 1.2 mV per mV at ff, 125 C,
       high rate, so the offset follows the summing node's distance from the idle mirror diode.
       That distance moves by 7 mV to 18 mV from 27 C to 125 C, because the summing node sits at
       MGAIN's VGS at a current of the bias cell's PBIAS line (which also rises about 6 % from
       1.08 V to 1.32 V at ff, 125 C) while the diode follows I_R. Tried (scratch copies, high
       rate, figures in the scratch sweep of tt 27 C, tt 125 C, ff 27 C, ff 125 C unless named):
       a PMOS-pair second stage referenced to a mirror diode or to the cascode bias (+6.3 mV at
       tt, -28.6 mV at ff_hot); narrower pairs of 0.5, 1 and 2 um at l 2 um (0.5 um: tail margin
       30 mV at ss_cold, below 50 mV); cascode bias devices of 48, 96 and 192 um; MGAIN of 1.7 to
       6 um; MLIMIT 16/2 um (-42.6 mV at ff 125 C); drain switches and MBALANCE at l 0.3 um;
       MLOAD 18/4 um; V_TAP 0.15 V in a copy of the bench, which gave the tails 190 mV of margin
       but no less drift (+6.8 mV at ss 125 C). Kept: the pair at 1.5/2 um and the cascode bias
       device at 48/1 um. The worst change of the high-rate offset from 27 C, 1.2 V went from
       8.57 mV (ss_hot) to 5.98 mV (ff_hot), the low rate's from 3.77 mV to 3.84 mV, the two
       rates differ by -4.8 mV to +6.2 mV, the least tail margin is 59 mV (ss_cold), and the
       sense-side share rose to 0.42 to 0.47 (``make blocks`` corners, integ bench). The row
       stays pending. The change that this points to is a second-stage load current taken from
       I_R rather than from the bias cell.
   37. to 46. Second-stage load from I_R, in a copy of the project, high rate at 1.2 V, sweep of
       tt 27 C and 125 C, ff -40, 27 and 125 C, ss -40, 27 and 125 C (each pair is offset and
       toggle step in mV). MLOAD 12/2 um on the gate of iref's I_R mirror (a new port, DRIVE,
       with no new transistor) with MGAIN 5/4 um brought the toggle step at 27 C within 2.3 mV
       over the three processes, but it then fell 11 mV to 26 mV from 27 C to 125 C, so the
       offset changed by up to -14.1 mV. MLIMIT at 80/2 um (no drop) was far worse (-66.5 mV
       at ff 27 C). MGAIN 4/4 um (kept) holds the summing node 15 mV to 30 mV above the idle
       diode, where the offset hardly depends on that distance: the change from 27 C to 125 C
       is -0.41 (tt), -0.11 (ff) and +0.45 mV (ss), at the price of a high-rate offset of
       +7 mV to +11 mV at 27 C. MGAIN 3.5/4 um and 4.5/4 um, MLIMIT following I_R through the
       cascode bias, the cascode bias on DRIVE alone, and MLOAD 18/2 um with MGAIN 6/4 um
       each drifted again by 1 mV to 7 mV. On the full integ bench at the seven block corners
       the worst change of the high-rate offset from 27 C, 1.2 V fell from 5.98 mV to 1.62 mV
       (ss_cold) and of the low rate from 3.84 mV to 2.83 mV (ff_hot, 125 C, 1.08 V); the two
       supply ends agree within 0.3 mV on the high rate except at ff_cold (1.2 mV). The two
       rates now differ by +5.4 mV to +10.2 mV at every point, which the high-range unit
       absorbs at its mean (below), and the row that asks for 0.1 mV stays pending. A
       whole-oscillator drift run at tt, code 64, in the same copy (benches/drift.py) moved the
       high range by -1.0 % to +0.9 % around its 27 C value, against -3.9 % to +1.6 % before.

Current drawn from TAP at 8 MHz (design review finding 18, spread within the chopper row)
   Integ bench with a scratch copy of the netlist, tt unless named; figures are the mean current
   from TAP as a fraction of I_R at 1.08 V and 1.32 V, before the bench had the string's 1 pF at
   TAP. A split of one period's charge at tt, 1.32 V gave 4.6 fC from TAP, of which about 3.2 fC
   flowed through the tap pull-down at the two switch-on edges and about 0.9 fC was gate charge.

   1. Tap pull-downs XMTA2 and XMTB2 at 0.15 um on PULLA and PULLB: 0.56 % and 0.79 % (0.87 % and
      1.20 % before).
   2. Tap pull-downs at 0.5 um on the other bank's sense line, so that each opens as its own TAP
      switch's sense line falls and no inverter delay overlaps them: 0.40 % and 0.65 %.
   3. Both: 0.27 % and 0.40 % at tt, and 0.16 % to 1.47 % over the seven block corners and both
      supply ends, so the spread stays about 1.3 points of I_R against the row's +-0.2 % on the
      high range. At ff_hot and 1.32 V 1.5 fC of overlap is left per edge, where the bench's
      complementary sense edges cross with both switches on. Every offset change stayed within
      0.13 mV of its figure before. The function bench at code 64 then read f_high over f_low of
      7.918 (tt), 8.124 (ss_cold) and 7.803 (ff_hot) against 7.980, 8.171 and 7.883, so the
      ratio's spread over the corners grew from 3.6 % to 4.0 % (runs of
      ``python3 -m benches.function`` on a copy of the project).

   The third change is not kept, because it leaves the row's spread as it was and widens the
   ratio's spread over the corners that freq_high_trimmed holds. A pull-down gated by the bank's
   reset line, which falls one dead time before the sense line rises, is the change left to try
   (a new integ port). The row stays on the pending list.

Sense-side share of the tail at 8 MHz (design review finding 3, within +-50 %)
   The sense-side input device's current during its own ramp, over its tail's current, falls to
   0.39 to 0.45 over the seven block corners (integ bench on commit dfc10b6). About 0.29 of the
   loss is the degeneration resistor's own current at the top of the ramp (the share is 0.70 at
   the 1 MHz rate) and about 0.27 is the current into the resistor's capacitance, roughly 38 fF on
   each source at 6.6 V/us. The resistor is at its least width and I_T R_DEG is near its floor of
   2.5 V_TAP, so the tail current is the lever left.

   1. Input pair narrowed to 1.5/2 um (integrator attempts 15 to 36): 0.42 to 0.47.
   2. Tails XMIT1 to XMIT4 at 9.75 um instead of 9 um: 0.462 (tt), 0.475 (ss_cold), 0.425
      (ff_cold), and the high rate's offset change at ff_cold grew from +1.64 mV to +2.45 mV.
   3. Tails at 11.25 um with the degeneration at 566 um instead of 708 um, keeping I_T R_DEG:
      0.550 (tt) and 0.552 (ss_cold), but the tails keep only 43.7 mV over VDSsat at ss_cold
      against 50 mV, and the supply rises by about 0.9 uA (from the widths, not simulated).

   With I_T R_DEG at least 2.5 V_TAP and the capacitive current under a third of the tail, as the
   plan asks, the share can fall to about 0.27 at code 127, so the plan's own limits conflict with
   +-50 % there. The bench runs code 64 only. The row stays on the pending list with 0.39.

Drift at fast transistors with wcs passives (drift rows at a crossing)
   At ff_wcs_hot the trim at 27 C and 1.2 V finds code 28, and at 125 C and 1.32 V the low range
   reads -2.85 % and the high range -3.87 % from the targets, -3.04 % and -2.86 % from their own
   27 C values. A split at that code, one group of blocks at a time raised to 125 C through trise
   while the rest stays at 27 C (scratch scripts in a copy of the project, each against a 27 C run
   at the same supply), in % of frequency, low and high range:

   .. list-table::
      :header-rows: 1

      * - Group raised to 125 C
        - 1.2 V
        - 1.32 V
      * - supply step alone (27 C, 1.32 V against 1.2 V)
        - -0.02, +0.19
        -
      * - integ, iref and bias
        - -2.82, -3.87
        - -2.86, -4.13
      * - rtrim
        - -0.34, -0.24
        - -0.50, -0.38
      * - capbank
        - -0.08, +0.25
        - -0.08, +0.30
      * - comp
        - +0.03, -0.01
        - +0.02, +0.03
      * - latch
        - +0.01, +0.04
        - +0.00, +0.05
      * - whole circuit
        - -2.87, -2.73
        - -3.02, -3.05

   The integrator's low-rate offset (mean of sense less TAP) rises from +3.18 mV at 27 C to
   +7.50 mV at 125 C and 1.2 V, about -2.5 % at V_TAP near 0.175 V. Its mirror diode falls from
   0.245 V to 0.189 V while the cascode foot rises from 0.115 V to 0.128 V, so the diode-side
   cascode keeps about 61 mV against 130 mV at 27 C. Attempts in scratch copies of the netlists,
   error from the targets in %, low and high range:

   1. Mirror devices MNA1, MNA2, MNB1 and MNB2 at 0.7/4 um and MGAIN at 1/4 um: -2.63, -3.73 at
      27 C and +2.49, +8.11 at 125 C, 1.32 V, an overshoot (offset +8.19 mV to -2.31 mV).
   2. Mirror devices at 1.9/4 um and MGAIN at 2.7/4 um: -0.81, -3.27 at 27 C and -2.55, -3.03 at
      125 C, 1.32 V (-1.75 % and +0.25 % from 27 C). The ratio of the ranges at 27 C falls by 0.7 %
      to 1.3 %, which takes ff_hot's high range towards the 1.5 % of freq_high_trimmed.
   3. As 2 with the high-range units at 17.04 um: the drift bench at ff_wcs_hot finds code 27 and
      reads -0.18, -1.99 at 27 C and within -1.97 % (low) and -2.65 % (high) over the conditions,
      and the drift rows hold at ss_cold (-1.21 %, +1.71 %, code 31) and ff_hot (code 108, within
      -1.20 %). The trim bench at tt finds code 65 with -0.22 % and -0.59 %. The high range at
      ff_wcs_hot, 27 C, is then -1.99 % against the 1.5 % of freq_high_trimmed (-1.03 % before),
      and at -40 C it swings by 3.9 % between 1.08 V and 1.32 V (2.7 % before).

   The third change moves the miss at this crossing from drift to the trimmed high range and
   narrows the margins at ss_cold, so it is not kept. The row stays on the pending list with
   -2.84 % and -3.86 %. What is left is the mirror diode's fall with temperature at fast
   transistors, against the cascode's headroom.

offset_mv over temperature and supply (within +-0.4 mV at each corner)
   The trim bench's offset_mv is each sense node's mean less TAP over its own half, averaged over
   pairs of periods on the low range, at every drift condition. Each attempt is one of the
   integrator circuits above.

   1. The first chopped integrator (commit ef6e5f0): -3.23 mV at tt, 27 C, 1.2 V in a trim run at
      tt before its CI run. Its spread over the conditions was not measured on that commit.
   2. Cascoded mirrors, C_INT switched by RANGE, V_TAP at 0.2 V (CI run of commit 2df366c):
      -5.39 mV to +1.48 mV over the corners and conditions.
   3. Second stage on I_R with MGAIN 4/4 um, trim switches next to VSS, 1 pF at TAP (CI run of
      commit 4f36d71, the circuit of today): offset_mv moves by 2.13 mV at tt (+0.19 mV at -40 C,
      1.08 V to +2.32 mV at 125 C, 1.08 V), 2.00 mV at ss_cold and 1.38 mV at ff_hot. The move is
      almost all temperature (the two supply ends agree within 0.5 mV) and follows the integ
      bench's offset change at the low rate. The drift rows are met with it.

   The row stays on the pending list with its best figure, 1.38 mV to 2.13 mV of movement.

Transistor budget of rtrim (10)
   rtrim has 21 transistors: seven NMOS shorting switches and an inverter for each. The port
   table asks that a higher code lower the frequency, so a set bit must insert its segment and
   open its switch, and the switches sit where the string is below 0.26 V, where only an NMOS
   conducts. Each switch's gate therefore needs the inverse of its bit.

   1. A CMOS inverter per bit (built): 21 transistors, no static current.
   2. The bits on the switches' gates directly, with the string's segments shorted by a set bit:
      10 transistors, but the trim law runs the wrong way, so it breaks the port table (not
      built).
   3. An NMOS with a resistor load per bit: 14 transistors, and each set bit draws VDD over its
      load for as long as it is set. At 1 Mohm of rppd that is up to 8.4 uA, which the low
      range's 20 uA row cannot carry beside its 15.0 uA, and a load of 0.1 uA (12 Mohm) is about
      47,000 squares of rppd (not built).

   The whole circuit stays at 228 transistors, within its 280, so the block's budget is left over
   and listed.

Period jitter estimate (stretch row, 0.05 % rms at 1 MHz)
   The jitter bench adds four terms in quadrature. At tt they are the noise on VTH (0.122 %, the
   sense A input referred through the closed loop, with the chopped first stage's density at
   500 kHz taken as its floor below it), the comparator's input noise at its trip (0.053 %), the
   noise of I_C over one period (0.046 %) and the plates' kT/C (0.006 %), 0.140 % in all. ngspice's
   per-device output splits the VTH term into the iref tails XMIT1 to XMIT4 (44 % of its power),
   the integrator's NMOS mirrors (33 %), its second stage (8 %), the degeneration rppd (5 %) and
   the bias cell (4 %). The idle transconductor still feeds the summing node and gives half of the
   first stage's part. At ff_hot the comparator term (0.110 %) is as large as the VTH term
   (0.112 %), because the comparator's first-stage gain falls from 16 to 6.5. Runs of
   ``signoff sim signoff/dilrelaxclock.toml jitter --schematic`` at tt, ss_cold and ff_hot, then
   the deck it wrote on scratch copies of the netlists; figures tt / ss_cold / ff_hot.

   1. Low-range C_INT doubled to about 4 pF (CINTLOW 35.30 um): 0.123 / 0.129 / 0.153 %, low-range
      start-up 21.17 us at tt (17.09 us), loop margin 81.8 deg.
   2. Tails XMIT1 to XMIT4 at 18/4 um and the integrator's mirrors at 5.6/8 um with 54 kohm in
      each source: 0.130 / 0.140 / 0.157 %, but the low range moves by +1.3 % and the mirror's
      margin over VDSsat falls from 141 mV to 98 mV at ss_cold.
   3. Comparator pair 3/0.6 um and mirror 2/1 um: 0.133 / 0.146 / 0.141 %, with the high-range
      comparator delay at 9.53 ns (tt) and 10.00 ns (ss_cold) against 7.59 ns and 7.97 ns.

   All three together read 0.105 / 0.113 / 0.122 %. Extra integrator current raises G_M and the
   loop's bandwidth together, so it does not lower the VTH term. A sweep of C_INT at 1, 2, 4, 8 and
   16 times gave 0.122, 0.101, 0.083, 0.069 and 0.058 % at tt, and start-up grows by about 2 us per
   us of loop time constant, so the 50 us row allows about 9 times C_INT (extrapolated). The
   current term's white floor is about 0.029 %, and halving it needs four times I_C, beyond the
   20 uA row. The row is out of reach within the supply and start-up rows and stays printed as
   unmet, with 0.140 % to 0.164 % in the CI run.

startup_high at ss_cold
   In the CI run of commit 778b890 the high-range start-up record at ss_cold ended with two 3 us
   windows 0.42 % apart (6.840 MHz in the last one), so the startup bench declared it unsettled
   and printed no figure, which also voided the low-range figure of that run. Its period record
   shows a plain exponential tail: the clock starts near 10.6 MHz 4 us after EN and falls to the
   final 6.84 MHz with a time constant of about 2.1 us, so it comes within 1 % near 22 us, 12 us
   after EN, and the 28 us record ended about 3 time constants after that. Fix: the records now
   run to 52 us (low) and 34 us (high) and end with two windows of 6 us and 4 us.

Stalls that the benches rerun still void the run
   In the CI run of commit 778b890 the trim bench at tt, -40 C, 1.08 V stalled on 'timestep too
   small' at the EN edge (0.2 us), reran with chgtol 1e-16 and finished, but signoff counted the
   run as failed from the stall note it printed. The stall itself is now removed (rshunt, above)
   and the rerun is gone.

CI far over its time
   The CI run of commit 778b890 spent 7568 s on the specification alone, and the next submission
   did not finish within 7200 s. Its own CPU reports add up to about 54,000 s, 43 % of it in the
   span bench (13 runs) and 35 % in the trim bench (15 runs). Almost all of it is the high range:
   with trtol 1 each clock edge costs about 2.6 s of CPU (some 400 time points, most of them
   within 5 ns of the edge, spread over the capbank switches, the latch gates and the transistors'
   internal gate nodes), and the high range has 16 edges a microsecond. A looser truncation
   control was up to 2.2 times faster but stopped on NaN (above) and moved the high-range
   frequency by 0.09 % to 0.17 %. Fix within the benches: high-range windows of 1.2 us (at least
   6 periods) in trim and span, and a 4 us low-range window in trim. A 4 us low-range window in
   span held a single whole period at code 127 at ss_cold and in one mismatch sample, and those
   runs failed in the second CI attempt of 2026-12-25, so span keeps 6 us there. The
   transients of one bench run one after the other while signoff keeps every core busy, and side
   by side once cores fall idle near the end of the run (in_parallel in dilrelax/oscillator.py),
   which shortens the last runs. A latch with fewer switching nodes per edge is the lever left
   for the 30-minute plan, and it is not built.

rtrim DNL and drift at ff_hot (DNL under 0.5 LSB, drift within +-0.5 %, met after the sixth attempt)
   Runs of a scratch copy of the rtrim bench on the rtrim netlist alone, at all seven block
   corners and at 1.08 V and 1.32 V; figures are the worst over -40, 27 and 125 C.

   1. First drawing: DNL 3.96 LSB (ff with 1.32 V), 0.55 LSB at tt; drift 1.32 % (ff, 1.32 V).
   2. Probe of the string at codes 63 and 64 and of one 80 um switch: the gate leakage above
      (Gate leakage of the trim switches).
   3. Reordered string, upper switches 60, 40 and 20 um, lower 40 and 60 um: DNL 0.125 LSB, but
      bit 3 at -48.5 ppm/K from the fixed part and drift 0.445 %.
   4. Bits 3 and 2 at 20 and 40 um: worst bit -31.3 ppm/K, switch sum 0.43 % at ss, 125 C.
   5. Segment length 1.25 to 1.45 um and rsil share 0.1 to 0.25 %: drift 0.387 % at 1.28 um,
      0.451 % at 1.35 um; the rppd curvature leaves about 0.37 %.
   6. Length 1.29 um: every limit met, switch sum 0.471 % (tt_rbcs, 1.08 V, 125 C).
   7. Wider switches 75/50/25 and 30/80/80/80 um: switch sum 0.382 %, but bit 2 at -52.7 ppm/K.
   8. Bits 3 and 2 at 25 and 40 um (kept): DNL 0.196 LSB, smallest step 0.80 LSB, bits within
      -37.0 ppm/K, switch sum 0.382 %, drift 0.395 %.

capbank injection (0.3 fC per change-over, met on the high range, low range listed)
   Scratch copies of the capbank bench (flattened netlist, the bench's drive), high range, five
   corners; charge at the 50 % point of the edge.

   1. First drawing: -0.23 to -0.21 fC, ff_hot -0.13 fC; low range +0.23 to +0.79 fC.
   2. Sense dummies 0.25 to 0.15 um: -0.07 to +0.02 fC, ff_hot +0.10 fC.
   3. Sense pull-downs 0.5 to 0.3 um (kept): -0.03 to +0.03 fC, ff_hot +0.12 fC.
   4. A faster pull-down inverter (0.6 um NMOS) to align the pull-down with the sense edge:
      -0.21 to -0.18 fC; alignment alone moves little.
   5. Reset dummies 0.25 to 0.3 um: -0.15 to -0.10 fC.
   6. Range switches of 5, 20 and 40 um, or longer, or on the top plates: the low range's
      resistive pedestal falls only as the switch widens (+2.0 fC at 5 um, +0.36 fC at 20 um,
      +0.16 fC at 40 um), and the high-range parasitic and its leakage grow with the width
      (+18 fF at 40 um).
   7. The foot held at VDD on the high range (Range switch leakage on the high range): every
      block corner and both supply ends read -0.04 to +0.01 fC on the high range. The low range
      reads +0.45 to +0.89 fC, of which +0.44 to +0.90 fC is the range switch's resistive
      pedestal (I_C of the seven units across its on-resistance for the whole ramp), so the
      switches themselves add -0.04 to +0.16 fC. The pedestal counts on the low range only,
      where 1 fC is 0.125 % of a half period and its spread over corners and supply is under
      0.07 %; it is listed against the 0.3 fC limit.

Start-up overspeed (no half period under 0.9 of the final one)
   1. Cascode gate held at VSS while EN is low (V-I converter overshoot at enable, above). Runs
      of 4 us after EN on the netlists of this change, code 64, EN at the end of a 10 us ramp:
      shortest half 0.995 of the final one at ss_cold and 0.997 at ff_hot on the high range,
      and the low range at tt starts at 1.26 times the final half period and approaches from
      above. In the CI run of commit 4f36d71 the startup bench reads 0.9947 or more at tt,
      ss_cold and ff_hot after power-up, after RANGE changes in both directions and after an EN
      toggle, so the limit of 0.9 is met (verification notes).

Start-up with EN tied to VDD
   With EN tied, the V-I converter, the bias and the integrator come up while VDD still ramps,
   and the preset cell released VTH at the first SENSEB edge near 0.5 V of supply, before VR
   had come up. At ss_cold on the high range, from VTH at 0 V, VTH then fell to the clamp as VR
   rose and the clock of unreset plates locked at 81.8 MHz (``make startup-extra CORNER=ss_cold``
   on commit 39afae5 with the netlists of this step's iref and rtrim).

   1. The release now also waits for VR: an NMOS on VR (w 1 um, l 0.5 um) against a pull-up of a
      tenth of a bias unit holds a third input of the release gate until VR is up (integ, 59
      transistors). At tt on the low range from VTH at 0 V the preset now holds until VR is up
      at 6.4 us and the clock approaches from the slow side (scratch run, EN tied, 24 us). At
      ss_cold on the high range from VTH at 0 V the detector lets go at VR near 0.37 V while
      VDD is 0.89 V and VR is still rising towards an overshoot of 0.86 V, and the clock locks
      again (scratch run, 14 us). At that supply the integrator cannot hold VTH, and the locked
      state is an equilibrium of the loop at full supply too, because the unreset plates put
      the sense nodes' mean on TAP.
   2. The integrator's second stage on I_R and 1 pF at TAP (commit 4f36d71, made for drift and
      for the V-I loop's margin). ``make startup-corners`` on that commit: every EN-tied start
      came up and none locked, the ss_cold high range from VTH at 0 V included (9.78 us, no
      half period under 0.996 of the final one after the ramp). Five records end less than
      0.1 % settled (ss_cold low range, and the high range from VTH at VDD), which stood on the
      pending list.
   3. The records of 32 us (low range) and 16 us (high range) ended before the slow starts had
      settled. They now run 52 us, past the 50 us limit, as the startup bench's do. On commit
      dfc10b6 with those records every start at tt, ss_cold and ff_hot ended settled, the
      slowest within 1 % at 23.41 us (ss_cold, high range, VTH at VDD), so the row is met
      (verification notes).

CI time with the longer start-up records
   The startup bench now records 52 us of the high range (about 1,300 s of CPU at 24.7 s per
   simulated microsecond) and restarts after RANGE changes and an EN toggle. Signoff starts it
   about 22 minutes into a run, and while every core is busy its low-range record waits for the
   high-range one (in_parallel starts the second transient only on an idle core), so the
   startup bench ends last. The CI run of commit 4f36d71 took 52 min 45 s, with outside runs
   sharing the machine at nice 19, and the run of commit 8f6b88d, with nothing beside it, took
   41 min 50 s, within the 45 minutes of the plan but over the 30-minute aim. Starting both
   records of the bench at once, whatever the load, is the change to try next.
