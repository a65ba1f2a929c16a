Integration settings
====================

The lock, cal, loop and no-LO decks integrate with the trapezoidal method at reltol=1e-3 and a
largest step of a twentieth of the LO period. Gear's damping biases the phase figure and
converges slowly, so the first cut's gear at reltol=1e-4 read the phase error 0.085 degree away
from its converged value. The settings were held against a reference run of the same decks with
the trapezoidal method at reltol=1e-4 and a fortieth of the LO period, at tt, 4 GHz, without
mismatch, on the schematic with the circuit of this release. Both ran through ``signoff sim`` on
one ngspice thread, four runs at once on the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - trap, 1e-3, 20 points a period
     - trap, 1e-4, 40 points a period
     - Difference
     - Bound
   * - lock ``phase_error_deg``
     - −0.3589
     - −0.3663
     - 0.0074 deg
     - 0.02 deg
   * - lock ``imbalance_db``
     - 0.05377
     - 0.05163
     - 0.0021 dB
     - 0.005 dB
   * - lock ``t_settle_ns``
     - 427
     - 427
     - 0 ns
     - 4 ns
   * - cal ``offset_before_db``
     - 0.0817
     - 0.0807
     - 0.0010 dB
     - 0.005 dB
   * - cal ``residual_db``
     - −0.0872
     - −0.0861
     - 0.0011 dB
     - 0.005 dB
   * - lock wall time
     - 250 s
     - 433 s
     -
     -
   * - cal wall time
     - 70 s
     - 130 s
     -
     -

These lock runs ended at 590 ns; the lock deck now ends at 530 ns, 105 ns after done. A run
finer than the reference was not made, so the reference's own distance from the converged value
is not measured; on the first cut the two settings of the reference and of the chosen method lay
0.001 degree apart. The chosen settings ran without stopping at tt, ss_cold, ss_hot and ff_cold at
4 GHz on this circuit. The other LOs and the mismatch samples ran in the whole sign-off run.
