Verification
============

The oscillator is verified on the schematic netlists of its seven leaf cells, with junction areas
computed by the kit's device subcircuits and estimated wire loads on the nets between blocks. Every
locked row of the specification is simulated by ``signoff run`` in CI. Runs outside the rows are
make targets, and their results are recorded below with the commit and command that made them.

Simulator settings
------------------

Every whole-oscillator transient includes benches/options.spice. Gear integration with
``trtol=1`` and ``chgtol=1e-15`` keeps the truncation-error control on the femtofarad nodes of
the standard cells. The reasons and the runs that chose these values are in the design notes.

.. list-table:: Accuracy of the transient settings, high range, code 64, tt
   :header-rows: 1

   * - Settings
     - f_high over 9.9 us to 12.6 us
     - Time points in 12.7 us
   * - reltol 1e-3, trtol 1, chgtol 1e-16
     - 7.110786 MHz
     - 83,881
   * - reltol 1e-3, trtol 1, chgtol 1e-15
     - 7.111224 MHz
     - 49,924
   * - reltol 1e-3, trtol 1, default chgtol
     - stopped at 3.35 us on 'timestep too small'
     -

These three runs used the circuit before C_INT was halved, with the new high-range unit, and ran
as scratch decks outside the project tree.
