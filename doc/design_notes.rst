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
   Whole-oscillator runs still stopped at random times, always naming the top-level VREF node. The
   time of the failure moved with every change of tolerance, step or circuit, and came sooner with
   a longer maximum step. With the default charge tolerance the truncation-error control ignores
   the femtofarad nodes of the standard cells, so the step grew across a gate's switching point and
   the Newton iteration diverged there. Once it has diverged, the kit's PSP and r3_cmc devices
   (OSDI) start the retried step from the diverged iterate, so no smaller step recovers. Every
   oscillator deck now includes benches/options.spice (gear, reltol 1e-3, trtol 1, chgtol 1e-16).
   On the low range this gives the same period as reltol 1e-4 within 5 ppm (890000.9 Hz against
   889997 Hz at tt, code 64) at half the CPU time.

Window bias in the duty cycle
   A fixed 5 us window on a 0.89 MHz clock holds 4.45 periods, so its high-time fraction read
   51.9 % on a clock whose halves were equal to 0.1 %. The function bench now takes the
   high-time fraction over the whole periods inside its fixed window, and over the whole window
   only when the clock has stopped (reading 0 or 100).

Threshold wobble from the cascode gate
   VR moved by 15 mV at each change-over, because the mirror cascode gate couples to the charging
   node through the steering switch. A 1 pF cap_cmim from the cascode gate to VDD (CCASCODE in iref)
   holds it.
