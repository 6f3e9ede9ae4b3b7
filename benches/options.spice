* transient options for every whole-oscillator deck
* trtol=1 and chgtol=1e-15 keep the truncation-error control awake on the femtofarad nodes of
* the latch and comparators; with the defaults the steps grow across a gate's switching point,
* the Newton iteration diverges there and the run stops on 'timestep too small'. reltol=1e-3
* with trtol=1 gives the same period as reltol=1e-4 within 5 ppm, at half the CPU time.
.option method=gear reltol=1e-3 trtol=1 chgtol=1e-15 abstol=1e-11 vntol=5e-5 rshunt=1e11
