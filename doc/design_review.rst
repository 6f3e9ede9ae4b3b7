Design review
=============

The plan was reviewed before any circuit was drawn, in two rounds, and again after the first
circuit had been simulated at every corner (findings 17 to 20), by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case against the plan's own
numbers and the kit's model cards. The fixes of findings 1 to 16 are part of the first circuit and
those of findings 17 to 20 of the second. A second set of cases,
found by reading the plan and the specification without simulation, is listed after the first.

"Runs now" means that the covering test or run is part of CI or of a make target today. "Later"
means that the part it needs is not built yet, and the case stands on the pending list.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One RAMP node charged alone through the break-before-make gap: 128 mV/ns on 25 fF, carried
       into the next bank, so the 8 MHz range moves 3.4 % to 3.8 % per ns of a gap that itself
       spans 0.68 ns to 1.5 ns over corners.
     - high
     - Separate bank plates. Through the dead time I_C flows into a dummy leg while the tripped
       bank's sense node holds its peak, so the dead time is a flat top that the loop cancels.
     - freq_high_trimmed and drift_high at every corner (runs now); ``make deadtime`` halves and
       doubles the dead time (runs now, outside CI).
   * - 2
     - The comparator read RAMP behind the connect switch, so f followed 1/(R_T - R_ON), with
       0.9 % at tt and up to 2.5 % of ratio error from the switch's charge over corners.
     - high
     - A sense switch per plate carries no DC current, so the steering switches' resistance leaves
       the frequency law. Two comparators drive an SR latch. Steering switches are small, with
       half-size dummies.
     - capbank bench prints the injected charge per change-over (runs now); freq_high_trimmed.
   * - 3
     - A 1.9 Mohm degeneration resistor carries about 350 fF. At the 8 MHz slope its current
       exceeds the tail, so the input device cuts off and the half period stretches toward 84 ns.
     - high
     - Degeneration of 940 kohm in two long rppd halves with tails of I_R/2, so the resistor's
       own current stays a small part of each tail.
     - integ bench, 8 MHz transient with each input device's current (runs now, outside CI). The
       sense-side device falls to 0.39 to 0.45 of its share, beyond the 50 % asked, and stands on
       the pending list after three attempts (design notes).
   * - 4
     - A second stable state: VTH at its floor, a comparator output stuck high and its bank at the
       source's compliance. Nothing leaves that state.
     - high
     - VTH is preset while EN is low and clamped near 0.1 V above VSS.
     - startup_low and startup_high, from power-up, after RANGE changes and after an EN toggle
       (runs now); ``make startup-corners`` starts from VTH at 0 V and at VDD with EN tied to VDD
       and with comparator offsets of either sign at tt, ss_cold and ff_hot (runs now, outside
       CI): on commit dfc10b6 every EN-tied start at the three corners came up, none locked and
       every 52 us record ended settled (verification notes).
   * - 5
     - Windows inside the loop's settling read 0.4 to 0.9 of the initial error, so the trim picks
       the wrong neighbour.
     - high
     - A loop time constant near 2 us, at least 10 us of settling before every window, and the
       trim bench prints the change between its last two windows.
     - trim bench (runs now); loop_phase_margin (runs now).
   * - 6
     - The locked rows imply about 13,000 core-seconds of transients with 25 us of settling, over
       the 30-minute aim.
     - medium
     - The trim search runs as one continuous transient that stops, changes the code and resumes.
       Each bench's CPU time is recorded.
     - CI log, recorded in the verification notes (runs now).
   * - 7
     - A composite R_T nulled at typical drifts by +0.6 % at wcs and 125 C, because the rppd head
       does not follow the sheet corner.
     - medium
     - The rsil and rppd mix is chosen by minimax over bcs, typical and wcs.
     - rtrim bench at the three resistor corners, at -40 C and 125 C (runs now).
   * - 8
     - Planted faults that miss their rows: swapped integrator inputs leave a toggling clock, and a
       reversed TRIM bus is invisible to a trim law fitted from codes 0 and 127.
     - medium
     - The swap is aimed at error_loop. The function bench prints a high-time fraction of a fixed
       window. The trim law is measured bit by bit.
     - the swap fault (runs now); the reversed bus (later, with the model and search).
   * - 9
     - The model leaves out terms that the transistors carry, about 0.67 % at 27 C.
     - medium
     - Findings 1 and 2 remove most of them. The model takes each bank's parasitic, the injected
       charge and the integrator offset from block benches at the same corner.
     - model_agreement (later, with the model).
   * - 10
     - The 8 MHz budget did not close at 27 C (1.54 % against 1.5 %).
     - medium
     - With findings 1 and 2 the ratio terms fall, so the sum is about 1.3 %.
     - freq_high_trimmed (runs now).
   * - 11
     - Start-up assumed a 10 % initial error, but an uncharged C_INT starts VTH at a rail (42 us at
       ss_cold).
     - low
     - The VTH preset of finding 4.
     - startup_low and startup_high (runs now).
   * - 12
     - The tripped bank stayed in the average after I_C had moved, which adds 5 % on the 8 MHz
       range at tt and spans corners with the hold time.
     - high
     - On the edge that steers I_C into the other bank, the tripped sense node opens and is pulled
       to VSS. The steer and sense edges come from one internal edge through matched gates.
     - latch bench prints the skew (runs now); ``make reset-delay`` moves the plate reset by
       +-1 ns (runs now, outside CI).
   * - 13
     - PMOS steering switches took the charging cascode's headroom, so k fell 0.5 % to 1.1 % at low
       supply only.
     - high
     - NMOS steering switches with half-size dummies, and a compliance rule of
       VDD - (VPK + I_C R_ON) >= 0.58 V at ss_cold.
     - supply bench at both supply ends through the drift rows (runs now); pushing (stretch).
   * - 14
     - Transconductor tails from the beta multiplier, with a 300 kohm degeneration, cut off over
       the top of the ramp at -40 C.
     - high
     - Tails mirrored from I_R, so I_T R_DEG tracks V_TAP, and I_T R_DEG of 1.5 V against a
       0.38 V span.
     - integ bench over the sense span at ss_cold and ff_hot (runs now, outside CI). The
       degeneration is now 940 kohm for a G_M of 2 uS, and the tail sits inside triode by 5 mV at
       ss_cold with the sense node at 0.5 V, which is listed.
   * - 15
     - An AC bench cannot see the error loop, which has no DC operating point, and an ideal
       stand-in is not allowed.
     - high
     - error_loop is a transient: after settling, TRIM steps by 8 codes and VTH, averaged over
       pairs of periods, is fitted to a second-order response.
     - loop_phase_margin at every corner; the fit's own tests; the swap fault (runs now).
   * - 16
     - A separate model bench re-trims nine more times.
     - medium
     - The model's agreement is printed by the trim bench, which shares its runs.
     - model_agreement (later, with the model).
   * - 17
     - A chopper that toggles while its two gates sit at VSS and V_TAP demodulates the pair's own
       settling, whose sign stays the same at every toggle: about 4.5 ns a toggle, 3.6 % at 8 MHz.
     - high
     - Each transconductor sees its sense node against TAP in its own half only, both gates at VSS
       in its idle half, and toggles there, on the other bank's trip edge. V_TAP is 0.2 V, R_T
       62.5 kohm, R_TOP 125 kohm, and f = 1/(4 R_T C).
     - integ bench (``make blocks``, outside CI): in-loop offset at the 1 MHz and 8 MHz rates and
       their difference at every corner and both supply ends; not met, listed in signoff/pending.
       freq_high_trimmed at every corner (runs now).
   * - 18
     - The TAP gate of each transconductor is charged from TAP every period, a ratio error of
       C_G/(2 C) that spreads with the gate capacitance.
     - medium
     - Counted as a capacitance ratio and absorbed by the high-range unit; its spread is budgeted.
     - integ bench: mean current drawn from TAP as a fraction of I_R at 8 MHz at every corner
       (``make blocks``, outside CI). On the extracted core TAP also dips by 45 mV at each
       change-over, where the TAP switch and the tap pull-down overlap (design notes, runs outside
       CI); listed with the TAP current.
   * - 19
     - The transistor ceiling and the CPU lever of the plan could not both hold.
     - medium
     - A transistor budget per block, 280 in all; chopper toggles on existing edges; span's two
       codes in one transient; CI estimated per bench from its run lengths.
     - ``make count`` and tests/test_count.py (runs now, in CI); CPU time per bench beside its
       estimate from scripts/cpu_times.py (runs now, in CI, recorded in the verification notes).
   * - 20
     - Windows and averages that are not whole chopping cycles read the period alternation.
     - medium
     - Every window holds an even number of periods (6 low, 10 high), VTH is averaged over pairs of
       periods, and error_loop steps TRIM by 8 codes.
     - tests/test_stepfit.py, whose records carry a known alternation of +-1 mV at half the clock
       rate (runs now, in CI); loop_phase_margin; the function bench's alternation_pct.

Cases of the second reading
---------------------------

Cases 1 to 7 were found by reading the plan and the specification, without simulation, and case
8 by simulating the V-I converter on the extracted core. Each is kept here with what the project
did about it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 1 % tail or load mismatch in one transconductor is about 10 mV of integrator offset, a
       frequency error of several per cent that drifts with temperature, and mismatch is run only
       on the span at typical, where the margin hides it.
     - high
     - The tails of each transconductor are identical mirrors of the same drive, and the load is a
       replica-biased mirror with long channels. The systematic offset left is 3.4 mV (tt), 2.6 mV
       (ss_cold) and 6.2 mV (ff_hot) at the input, from the integrator bench, which is itself a
       drift larger than the budget. Both transconductors are now chopped, and mismatch runs on the
       trimmed drift and on the span at the bcs and wcs passive corners.
     - trim_span_mismatch (runs now, in CI); ``make mismatch-drift`` on ten fixed seeds, outside
       CI: every seed within -1.55 % (low) and -2.27 % (high) over temperature and supply, span
       5.27 % at least (verification notes, run on commit f4fa1f0).
   * - 2
     - The multi-bit count crosses from the oscillator clock into the reference clock bit by bit,
       and can be read torn while the counter still runs.
     - high
     - The trim logic is not built. Its description requires a 'counter stopped' flag that crosses
       through two flops, after which the frozen count is read.
     - logic_bench and trim_search (later, with the logic).
   * - 3
     - With EN tied to VDD the preset never acts and the clamp alone prevents the self-holding
       state, yet no bench starts that way.
     - high
     - The preset cell waits for VR as well as for the first change-over, so a preset released
       while the V-I converter is still starting no longer sends VTH to the clamp at tt. The
       locked startup rows still raise EN at the end of the ramp.
     - ``make startup-corners`` (runs now, outside CI): on commit dfc10b6 every EN-tied start came
       up, none locked and every 52 us record ended settled.
   * - 4
     - A start-up record of 35 us cannot show a miss of the 50 us limit, because its final value
       is taken from its own end.
     - medium
     - The startup bench records 52 us in both ranges and ends each record with two windows that
       must agree within 0.1 %, so a slow tail fails the run.
     - startup_low and startup_high (runs now).
   * - 5
     - Slow transistors with low R and C need a code near 113 and a VPK of 0.48 V, which leaves
       about 44 mV for the transconductor tail at -40 C and 1.08 V.
     - medium
     - ``make crossings`` runs every block bench at ss_cold, fast and hot at 1.08 V, slow
       transistors with bcs passives and fast transistors with wcs passives, and the drift
       conditions at the last two. Every block bench ran without a stall. Slow transistors with
       bcs passives stay within 1.22 % of drift, and fast transistors with wcs passives miss at
       125 C and 1.32 V.
     - ``make crossings`` (runs now, outside CI); the misses stand on the pending list.
   * - 6
     - Degeneration resistors built from 648 ohm segments would add about 1,500 resistor
       instances to every transient.
     - medium
     - Each 940 kohm degeneration is two long rppd segments, so the whole netlist holds 69
       resistor instances. The CPU time of each bench is recorded from the CI log. The cost is
       set by the clock edges instead (about 2.6 s of CPU each on the high range), so CI still
       runs far over its 30-minute plan.
     - verification notes (runs now).
   * - 7
     - The plan gives rtrim 10 transistors, but its port table asks that a higher code lower the
       frequency, so each NMOS shorting switch must open when its bit is set and needs the bit's
       inverse.
     - low
     - An inverter per bit, 21 transistors in rtrim. The whole circuit stays within its 280.
     - ``make count`` and tests/test_count.py (runs now, in CI); the block's budget stands on the
       pending list (design notes).
   * - 8
     - Loaded by the extracted core, the V-I loop kept 31 deg: 90 fF on VR, cascode unsaturated at
       125 C, 1.08 V.
     - high
     - Ready detector by the string, shorter cascode diode, degenerated OTA pair.
     - iref_phase_margin of core, in CI.
