Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the
specification and the plan as their only inputs. They worked concrete cases by hand and ran no
circuit. A second review later added three cases (S1 to S3). The plan was corrected for each
finding before the blocks were designed. The table keeps each failing case, its severity, the fix
and the run that covers it. A run named "pending" is not built yet, and the part that will cover
it is given.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Loop polarity. With I·I − Q·Q on the OTA's + input, the OTA sinks at release from
       Vtune = 0 (Q 9 dB above I at tt, 4 GHz) and vtune stays at 0.
     - det_p − det_n = k(\|Q\|² − \|I\|²) on the OTA's + input. The DAC (a set bit raises
       det_p − det_n) and the SAR (cmp = 1 reads "too high") follow the same sense.
     - Bench ``loop_sign``: detector and OTA at Vtune = 0, tt, 4 GHz, rows ``loop_sign_detector``
       and ``loop_sign_ota``. The lock bench's ``vtune_v`` shows vtune leaving 0 V.
   * - R2
     - serious
     - A calibration short of 20 ohm between buffer outputs of about 67 ohm leaves the squarers
       13 % of (I − Q) apart, so the trim nulls a false 0.9 to 1.0 dB.
     - In cal, both squarers leave their buffers and join one equal-capacitor sum node through
       identical series switches. In normal mode the sum node is held at AC ground.
     - Lock bench at tt, 4 and 6 GHz without mismatch, row ``calibration_node`` (imbalance
       within 0.1 dB). Cal bench reads the detector on the sum node.
   * - R3
     - serious
     - The tuning NMOS adds phase lag in the I branch only: 0.6 to 1.5 degrees at tt, 6 GHz, and
       up to 6 degrees at ss_cold.
     - Minimum-length NMOS with a gate resistor (R·Cgate about 0.4 ns). See the filter's entry
       in the failures log for the matched-capacitor correction that replaced the planned
       bridge.
     - Bench ``ppf``: phase error at the balance point at 2, 4 and 6 GHz, every corner, rows
       ``ppf_phase_error``. The ideal RC filter has exactly 0 there.
   * - R4
     - serious
     - Tuning range at the slow corners: at 6.6 GHz the NMOS must carry 82 % of the conductance
       near the top of the OTA's range.
     - NMOS sized from a DC bench at ss_cold (78 um). V_top is the top of the OTA's 40 dB range.
     - Bench ``ppf`` prints the centre frequency at Vtune = 0 (row ``ppf_fc_zero``) and at
       VDD − 0.15 V (row ``ppf_fc_top``). Bench ``ota_gain`` prints V_top (row ``ota_top``).
       The OTA reaches only VDD − 0.21 to VDD − 0.29 V; both rows are listed as unmet.
   * - R5
     - serious
     - Settling at the smallest loop gain takes 530 to 840 ns after release.
     - Unity-gain frequency of at least 10 MHz at 4 GHz at every corner; time budget of 420 ns.
     - Lock bench ``t_settle_ns`` at 4 GHz, every corner (locked row ``settling_time``).
   * - R6
     - serious
     - One detector pole cannot give both 5 mV of ripple at a 2 GHz LO and 45 degrees of margin.
     - Two rppd and cap_cmim sections, each at least six times the highest unity-gain frequency.
     - Bench ``det_ripple`` at ff_cold (row ``det_ripple``). Loop bench at every corner and LO
       (locked row ``loop_phase_margin``).
   * - R7
     - moderate
     - The cal node is 3 dB below the lock level, so a squarer gain mismatch of 3 to 4.5 % is
       trimmed only half.
     - Squarer gain mismatch at most 2 % (3 sigma).
     - Pending: the lock bench's mismatch samples against the trim residual (row of the lock
       bench's mismatch run, locked row ``phase_error_mismatch``).
   * - R8
     - moderate
     - A truncating SAR leaves a residual of one full step.
     - Half-step cell at −½ during the search, flipped to +½ after the last decision.
     - Cal bench ``residual_db`` at every corner with 10 mismatch samples (locked row
       ``detector_offset``). The SAR's own bench with swept offsets is pending with the model.
   * - R9
     - moderate
     - done rises by a fixed count without lock, with no LO or an LO outside the band.
     - Lock check after the lock count at trim ± 4, retry, and a restart after 2 us.
     - Bench ``sar_smoke`` runs the sequence through the co-simulated logic at every corner.
       The cases with no LO, an LO at 1.5 or 7 GHz and en pulsed low are pending with the SAR's
       self-checking bench.
   * - R10
     - moderate
     - The loop bench cannot be an .ac deck, and the CPU count left out the loop and cal runs.
     - Loop bench is the lock deck with a charge step onto Cint; margin from the recovery.
     - Bench ``loop``. CPU time of one lock run and of the whole sign-off run in the README.
   * - S1
     - serious
     - With no LO at enable, the lock check passes and done rises.
     - Before release, with cal cleared and vtune held at 0 V, the logic compares once at
       trim − 4 and releases only if Q still reads larger.
     - Built into the SAR (state ``PRECHECK``). Bench ``sar_smoke`` shows the check. The run
       with no LO is pending with the SAR's self-checking bench.
   * - S2
     - moderate
     - The lock check at trim ± 4 runs off the DAC's range for codes 60 to 63 and 0 to 3.
     - A final code outside 4 to 59 is a failed calibration and restarts it.
     - Built into the SAR. Both ends are pending with the SAR's self-checking bench.
   * - S3
     - moderate
     - residual_db reads the detector alone, not the sum of the detector's and the OTA's
       offsets that the trim nulls, and the deck ended before the half-step flip.
     - The logic keeps cal for one cycle after the flip, and the cal bench reads the detector
       there. Reading the OTA's current with az closed is not built.
     - Cal bench ``residual_db``. The OTA's share is still open and listed.
