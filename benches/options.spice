* transient options for every whole-oscillator deck
* trtol=1 and chgtol=1e-15 keep the truncation-error control awake on the femtofarad nodes of
* the latch and comparators. With looser truncation control, or with the 10 ns maximum step that
* tstep gives, a Newton iterate at a large step now and then reaches a bias where a transistor
* model returns NaN, and the run stops on 'timestep too small'. rshunt=1e10 (0.1 nA/V from every
* node to ground) and the 2 ns maximum step that dilrelax/oscillator.py sets keep the iterates
* near; the design notes give the runs. reltol=1e-3 with trtol=1 gives the period of reltol=1e-4
* within 0.01 %.
.option method=gear reltol=1e-3 trtol=1 chgtol=1e-15 abstol=1e-11 vntol=5e-5 rshunt=1e10
