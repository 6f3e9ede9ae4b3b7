* transient options for every whole-oscillator deck
* trtol=1 and chgtol=1e-15 keep the truncation-error control awake on the femtofarad nodes of
* the latch and comparators; with looser truncation control (trtol 2 to 7, or a plain maximum
* step) a Newton iterate at a large step now and then reaches a bias where a transistor model
* returns NaN, and the run stops on 'timestep too small' (ngspice with 'set ngdebug' shows every
* node NaN). rshunt=1e10 (0.1 nA/V from every node to ground) bounds the nodes that only off
* transistors hold; with 1e11, 8 of 12 starts at tt, -40 C, 1.08 V stopped at the EN edge, with
* 1e10 none did. reltol=1e-3 with trtol=1 gives the period of reltol=1e-4 within 0.01 %.
.option method=gear reltol=1e-3 trtol=1 chgtol=1e-15 abstol=1e-11 vntol=5e-5 rshunt=1e10
