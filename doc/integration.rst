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

Solver and the comparator's largest step
----------------------------------------

The whole run of commit 60054d5 took 8,220 s of wall time alone on the 8-core machine, over
CI's limit of 120 minutes, so the decks were made cheaper without changing what they simulate.
The lock, cal, loop and no-LO decks now factor their matrix with KLU (``.options klu``) instead
of the default sparse solver; the extraction's capacitors made the factoring about a third of a
lock run. The comparator offset deck (``cmp_offset``) no longer steps at a fixed 10 ps: its
trials take steps of up to 25 ps, and the truncation-error control shortens them through each
regeneration. Each change was held against the same deck with the old setting, run by hand from
the run folders that signoff wrote in the whole run of 60054d5 (the drawn core's folded
extraction for the macro decks), one ngspice thread each, three to six runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Old setting
     - New setting
     - Printed figures
     - Wall time, old to new
   * - lock, tt, 4 GHz
     - sparse
     - KLU
     - every figure the same to the printed digits (−2.0341 deg, 0.826631 dB, done 443.133 ns)
     - 30.2 to 22.1 s over the first 30 ns (factoring 8.9 to 1.3 s)
   * - cal, tt, no mismatch
     - sparse
     - KLU
     - every figure the same to six significant digits (ota_offset_db 0.202116 against 0.202117)
     - 140 s with KLU
   * - loop, tt, 2 GHz
     - sparse
     - KLU
     - every figure the same to five significant digits (65.9157 deg in both)
     - 212 s with KLU
   * - no-LO, tt
     - sparse
     - KLU
     - every figure the same to the printed digits
     - 165 s with KLU
   * - cmp_offset, tt, sample 4
     - 10 ps fixed
     - up to 25 ps
     - offset −2.48438 mV in both (5 ps fixed: −2.48438); delay 595.62 and 594.58 ps (5 ps: 595.36)
     - 164 to 58 s
   * - cmp_offset, ss_cold, sample 1
     - 10 ps fixed
     - up to 25 ps
     - offset −4.07813 and −4.17188 mV, one step of the search (5 ps fixed: −4.07813), −1.358 and
       −1.388 quarter steps referred; delay 645.24 and 642.87 ps
     - 60 s with 25 ps
   * - cmp_offset, ss_hot, sample 1
     - 10 ps fixed
     - up to 25 ps
     - offset −3.98438 mV in both; delay 698.72 and 699.43 ps
     - 70 s with 25 ps
   * - cmp_offset, ff_cold, sample 1
     - 10 ps fixed
     - up to 25 ps
     - offset −3.04688 mV in both; delay 542.17 and 543.15 ps
     - 67 s with 25 ps

KLU made no difference to the comparator deck's time (161 against 164 s), whose matrix is small,
so that deck and the block benches keep the default solver.
A largest step of 50 ps in that deck ran in 52 s and moved the offset by one search step at tt,
sample 4, so 25 ps was kept. A largest step of a tenth of the LO period in the lock deck, with
``xtrtol=7`` so that the co-simulated SAR does not hold trtol at 1, ran in 260 s against 447 s
and moved the tt, 4 GHz figures by 0.24 degree and 0.29 dB (−2.2744 deg, 1.12148 dB, and no
settling time), so the lock, cal and loop decks keep a twentieth of the LO period (the no-LO
deck steps at most 20 ps);
``xtrtol=7`` alone at that step moved the imbalance by 0.00004 dB and saved no time.

In the whole ``.ci/run`` of commit c0c88ee, which carries both changes, every figure that signoff
wrote to its table of values equals the one of the whole run of 60054d5 except the ten that come
from ``cmp_offset``: ``cmp_delay`` at ss_cold 644.79 to 645.19 ps, the 3 sigma bands of
``cmp_offset_referred`` by at most 0.0005 dB (ss_hot 0.08400 to 0.08357 dB), and
``cmp_quarter_step_mismatch`` at tt from 0.4 to 0.5.
