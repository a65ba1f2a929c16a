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
       Bench ``nolo`` enables the whole macro with the LO at 0 V at tt: done never rises, two
       calibrations restart and vtune stays within 2 uV of 0 V (rows ``nolo_done``,
       ``nolo_restarts``, ``nolo_vtune``, met). The LO at 1.5 or 7 GHz and en pulsed low are
       pending with the SAR's self-checking bench.
   * - R10
     - moderate
     - The loop bench cannot be an .ac deck, and the CPU count left out the loop and cal runs.
     - Loop bench without the logic, with tones of current injected onto Cint (see F7).
     - Bench ``loop``. CPU time of one lock run and of the whole sign-off run in the README.
   * - S1
     - serious
     - With no LO at enable, the lock check passes and done rises.
     - Before release, with cal cleared and vtune held at 0 V, the logic compares once at
       trim − 4 and releases only if Q still reads larger.
     - Built into the SAR (the pre-check). Bench ``sar_smoke`` shows the check, and bench
       ``nolo`` the run with no LO (see R9).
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
       there. The bench also reads the parked OTA's output slope in each trial's integration,
       interpolates the OTA's own offset at the null and adds it to the detector's residual.
     - Cal bench ``residual_db`` and ``total_residual_db`` (row ``total_residual``) at every
       corner with 10 mismatch samples. The OTA's share reads −0.40 to +0.37 dB.

Review of the first cut
-----------------------

The first transistor-level cut was read as a design review from its netlists, benches,
measurement scripts and the waveforms of its lock runs, with a few short block runs. Each
finding below has its fix in the blocks and benches, and the run that covers it. "Open" means
the row is run and printed and stands in the pending list with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - serious
     - At ss_cold the StrongARM decides nothing within 5 ns (regeneration time constant about
       1.9 ns), so every trial misreads and the loop is never released.
     - Double-tail latch with a PMOS input pair, inputs coupled through cap_cmim reset by az.
     - ``cmp_chain`` and ``cmp_offset`` at every corner (rows ``cal_decision_positive``,
       ``cal_decision_negative``, ``cmp_delay``, ``cmp_decision_delay``): met. Lock, cal and
       loop rows at ss_cold: see their own entries.
   * - F2
     - serious
     - Untrimmed detector offset beyond the trim: 15 of 30 mismatch samples never release.
     - Upper quads at four times the area, strong-inversion loads, a DAC whose codes 4 to 59
       span ten sigma plus twice the mean.
     - ``det_gain`` over 30 samples (row ``det_offset_sigma``: 1.10 dB), ``dac_step``
       (``dac_span``: met), cal with 10 samples a corner (``detector_offset``: 15 of 40 within
       0.1 dB, a step of 0.15 to 0.72 dB). All 30 lock samples now release. Open: a chop of the
       upper quads was built and rejected (see P3).
   * - F3
     - serious
     - Detector sensitivity falls 5.5 times across the band, 7.7 mV/dB at ss_hot, 6 GHz.
     - Filter capacitance halved and rppd doubled; buffers with RC source degeneration in the
       first stage.
     - ``cml_gain`` (``cml_flatness``, ``cml_swing``) and ``det_gain`` (``det_sensitivity``) at
       every corner and LO. Flatness 1.15 to 1.525; sensitivity 4.5 mV/dB at ss_hot, 6 GHz and
       below 30 in 12 of 24 points: open.
   * - F4
     - serious
     - Tuning range: 6.17 GHz at VDD − 0.15 V at ss_cold.
     - Tuning NMOS of 46 um with a shunt-NMOS bridge correction; C halved for the source's
       division.
     - ``ppf`` (``ppf_fc_top``): 5.66 GHz at ss_cold at VDD − 0.15 V, open; 6 GHz locks at about
       0.94 V there.
   * - F5
     - serious
     - OTA without a 40 dB window near VDD; finite-gain residual 0.16 to 0.7 dB.
     - Calibration level held by az near the middle of the lock range (a replica of the tuning
       NMOS), slew boost on the tail.
     - ``ota_gain`` (``ota_residual``: 0.023 to 0.037 dB at 30 mV/dB, met; ``ota_gain``,
       ``ota_top`` and ``ota_range``: open).
   * - F6
     - serious
     - Lock rows pass while done never rises.
     - The lock script prints done_ns alone when done never rises, and takes every figure from a
       window of at least 100 ns after done. The lock-check margin is a parameter of the logic.
     - Lock bench at every corner and LO (row ``lock_done``): done rises at 443 ns in all 12
       runs (whole run of commit df698c0, met). At ss_hot, 6 GHz the lock check passes with the
       imbalance still at 0.91 dB (row ``imbalance``, open). Unit tests of the lock script with
       a run in which done never rises and with a window shorter than 100 ns.
   * - F7
     - serious
     - The loop bench probes a loop still ringing from the lock check.
     - A loop deck without the logic, trim at mid code, released from Vtune = 0. Tones of
       current onto vtune give T = Z_open/Z_closed − 1 at each tone, with the OTA parked for
       Z_open. The script refuses a window that starts less than five loop time constants after
       lock or in which vtune drifts by more than 1 mV.
     - Loop bench at every corner and LO (``loop_phase_margin``: 33.6 to 68.5 degrees in 8 of 12
       runs, no value in 4, open; ``loop_unity_gain``); unit tests with three-pole loops of known
       margin, a step in the baseline and a window too soon after lock. In the same run the
       script computes the margin from the tuning slope, S with its poles, the gm and mirror
       pole of a parked copy of the OTA held at vtune, and the capacitance on vtune (row
       ``loop_crosscheck``, within 3 degrees, −1.7 to −0.9 degrees in the five runs tried).
   * - F8
     - serious
     - Settling 528 to 555 ns: release 213 ns after en, and the lock check's release kicks
       vtune.
     - One cycle a bit, release 133 ns after en, trim restored a cycle before unparking.
     - ``sar_smoke`` (``sar_release``: 133 ns, met); lock bench ``t_settle_ns`` at 4 GHz
       (``settling_time``: 229 to 434 ns, met, with the comparator's clock gated off while the
       loop runs and done raised three cycles after unparking).
   * - F9
     - moderate
     - The cal node sits about 15 dB below the lock level.
     - Summing capacitors of 60 fF behind switches that are open in normal mode.
     - ``det_cal`` (``det_cal_level``): 6.7 to 8.2 dB below the ideal equal sum, which itself
       lies 3.01 dB below the lock level, open. Lock bench over 30 samples
       (``imbalance_mismatch``: 29 of 30 within 0.5 dB, one at 0.645 dB, open).
   * - F10
     - moderate
     - Comparator kickback of −20 mV on the parked output; 3-sigma offset 0.08 dB.
     - Capacitive coupling reset by az, always-on tail, grounded-gate cascodes on the pair's
       drains, 8u/0.26u pair.
     - ``cmp_offset`` with 10 samples a corner (``cmp_offset_referred``): 3 sigma bands up to
       0.114 dB (ss_hot), open after three sizings.
   * - F11
     - moderate
     - The co-simulated outputs are 0 until the first clock edge, so vtune starts at 0.16 V.
     - Outputs whose idle value is 1 leave the logic inverted and cross through sg13g2_inv_1;
       the outputs are forced idle while en or its synchroniser is low.
     - ``sar_smoke`` checks the first time point; lock bench ``vtune_min_mv``
       (``vtune_excursion``) and ``nolo`` (``nolo_vtune``).
   * - F12
     - moderate
     - The whole sign-off run took 75 minutes on 8 cores.
     - Trapezoidal integration at reltol=1e-3, shorter loop, cal and lock decks; KLU in the macro
       decks, 25 ps largest step in ``cmp_offset``.
     - Whole ``.ci/run`` of c0c88ee: 102 minutes on 8 cores, still over 45; recorded in the
       README.
   * - F13
     - moderate
     - The detector's common-mode loop has no stability figure; det_cal has no row.
     - Common-mode loop without the sense-node capacitor, half the feedback mirror.
     - ``det_cmfb`` (``det_cm_loop``: at most 6.5 % overshoot, met; ``det_load_pole``); every bench
       has a row.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - serious
     - A lower lock point at half C needs about 270 um of tuning NMOS with a bridge Cp/C of 0.45.
     - The lock point stays high. Cp/C is about 0.074 at the 6.6 GHz point at ss_cold.
     - ``ppf`` phase split at balance (``ppf_phase_error_2g`` to ``_6g``): −0.25 to +0.15
       degrees at every corner, met.
   * - P2
     - serious
     - Release at 160 ns did not add up, and a weak-inversion OTA slews 0.8 V in 100 to 380 ns.
     - One cycle a bit (release 133 ns after en); a slew boost on the OTA's tail.
     - ``ota_gain`` (``ota_slew``: 21.9 to 51.5 ns, met); ``sar_release``. At the lowest
       sensitivities the detector output stayed under the boost's threshold of about 0.1 V; the
       threshold is now about 30 mV and the detector's input switches are three times wider, and
       every lock run reaches done (``lock_done``, met).
   * - P3
     - serious
     - Four times the upper-quad area leaves the offset sigma near 1.06 dB.
     - Sigma measured over 30 samples before the DAC was sized: 1.23 dB on the detector bench
       then, 0.851 dB in the whole run with wider input switches. A chop of the upper quads cut
       it to 0.279 dB but was not kept: each chop edge lets the squarers' 2f term beat down
       near DC wherever the LO lies near a multiple of the chop rate (a 132 mV pp tone at tt,
       2 GHz; 0.227 dB of lock imbalance at 3.87 GHz), which cal cannot see. The failure log
       holds the figures.
     - ``det_offset_sigma``, open at 0.851 dB after four recorded attempts.
   * - P4
     - moderate
     - The double-tail latch alone does not cure ss_cold: the input pair's overdrive fails too.
     - Inputs coupled through capacitors reset by az to a bias made for the pair.
     - ``cmp_chain`` at ss_cold with the inputs at the OTA's own levels: met.
   * - P5
     - moderate
     - A gain of 200 near the rail needs a weak-inversion mirror whose doublet costs margin.
     - The residual is met by calibrating at a level near the middle of the lock range.
     - ``ota_residual``, met; ``loop_phase_margin``.
   * - P6
     - moderate
     - A lock count of twice the settling makes the lock deck about 810 ns.
     - Lock count a parameter set from the measured settling; the deck ends 100 ns after the
       latest done.
     - The lock deck ends at 560 ns, 117 ns after done; whole ``.ci/run`` of c0c88ee 102 minutes
       on 8 cores (F12).

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - U1
     - serious
     - en 100 ns after power-up at tt, 4 GHz: done at 715 ns, imbalance still drifting.
     - Integration notes: en low 3 us after vdd and ibias.
     - Start-up runs at the four corners.
