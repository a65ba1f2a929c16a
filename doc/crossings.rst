Crossings of the operating ranges
=================================

The sign-off corners are tt, ss_cold, ss_hot and ff_cold. The specification's ranges (1.08 to
1.32 V, −40 to 85 C, every process and passive corner) also allow crossings that no sign-off
corner covers. Each block's shortest bench was run once at four of them, outside CI, through
``signoff sim`` on the schematic, without mismatch samples. signoff/crossings/lewmark_quad.toml
holds these corners, the benches and the project's rows that each bench prints, with the same
limits, and ``make crossings`` runs it whole.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high
     - ss
     - 1.32
     - −40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - −40
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs

Results
-------

The figures below come from one ``signoff sim`` run of each bench at each crossing, on the
schematic as of the commit that added signoff/crossings/lewmark_quad.toml (the OTA with its held
calibration level, the unchopped detector). The lock runs are at 6 GHz and the loop runs at
4 GHz.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Unit and limit
   * - ``ppf_fc_zero``
     - 1.12
     - 1.60
     - 1.62
     - 1.10
     - GHz, at most 1.75
   * - ``ppf_fc_top``
     - 27.23
     - 19.24
     - 7.04
     - 34.44
     - GHz, at least 6.6
   * - ``ppf_phase_error_6g``
     - 0.253
     - -0.076
     - 0.198
     - 0.028
     - deg, at least -1, at most 1
   * - ``cml_flatness`` (6 GHz)
     - 1.25
     - 1.15
     - 1.31
     - 1.22
     - at most 1.5
   * - ``cml_swing`` (6 GHz)
     - 510.4
     - 351.8 (missed)
     - 379.8
     - 453.1
     - mV, at least 360
   * - ``bias_unit``
     - 5.24
     - 5.16
     - 4.89
     - 5.42
     - uA, at least 4.5, at most 5.5
   * - ``det_sensitivity`` (6 GHz, 360 mVpp)
     - 23.34 (missed)
     - 7.95 (missed)
     - 11.44 (missed)
     - 12.99 (missed)
     - mV/dB, at least 30
   * - ``det_sensitivity_max`` (2 GHz, 600 mVpp)
     - 88.21
     - 45.27
     - 57.82
     - 55.99
     - mV/dB, at most 90
   * - ``det_offset_mean`` (6 GHz, 360 mVpp)
     - 0.146 (missed)
     - 0.158 (missed)
     - 0.212 (missed)
     - 0.139 (missed)
     - dB, at least -0.1, at most 0.1
   * - ``det_common_mode`` (6 GHz, 360 mVpp)
     - 0.672 (missed)
     - 0.578
     - 0.554
     - 0.691 (missed)
     - V, at least 0.55, at most 0.65
   * - ``dac_step_detector`` (6 GHz)
     - 0.357 (missed)
     - 0.800 (missed)
     - 0.503 (missed)
     - 0.588 (missed)
     - dB, at most 0.05
   * - ``dac_span`` (6 GHz)
     - 458.8
     - 349.5
     - 316.1
     - 420.5
     - mV, at least 300
   * - ``dac_settle`` (4 GHz)
     - 9.86 (missed)
     - 8.37 (missed)
     - 7.79 (missed)
     - 11.27 (missed)
     - ns, at most 4
   * - ``ota_gain``
     - 42.18
     - 37.49 (missed)
     - 39.24 (missed)
     - 39.59 (missed)
     - dB, at least 40
   * - ``ota_slew``
     - 21.21
     - 15.41
     - 23.03
     - 15.84
     - ns, at most 60
   * - ``ota_residual``
     - 0.036
     - 0.073 (missed)
     - 0.026
     - 0.120 (missed)
     - dB, at most 0.05
   * - ``ota_reset``
     - 4.6e-05
     - 0.017
     - 1.8e-05
     - 0.020
     - mV, at most 5
   * - ``cal_decision_positive``
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - at least 1
   * - ``cal_decision_negative``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``cmp_decision_delay``
     - 550.3
     - 608.2
     - 641.5
     - 599.3
     - ps, at most 4000
   * - ``detector_offset``
     - -0.070
     - -0.075
     - -0.101 (missed)
     - -0.065
     - dB, at least -0.1, at most 0.1
   * - ``total_residual``
     - -0.064
     - -0.020
     - -0.115 (missed)
     - -0.019
     - dB, at least -0.1, at most 0.1
   * - ``cal_level_spread``
     - 2.62
     - 4.96
     - 3.20
     - 7.10
     - mV, at most 8
   * - ``loop_phase_margin`` (4 GHz)
     - 26.74 (missed)
     - 66.37
     - 60.17
     - 46.66
     - deg, at least 45
   * - ``loop_unity_gain`` (4 GHz)
     - 39.86
     - 15.09
     - 21.66
     - 26.26
     - MHz, at least 10, at most 40
   * - ``loop_crosscheck`` (4 GHz)
     - -1.52
     - -2.38
     - -0.360
     - -0.338
     - deg, at least -3, at most 3
   * - ``lock_done`` (6 GHz)
     - 443.1
     - 443.1
     - 443.2
     - 443.1
     - ns, at least 0, at most 450
   * - ``phase_error`` (6 GHz)
     - 0.208
     - -0.385
     - -0.225
     - -0.074
     - deg, at least -2.5, at most 2.5
   * - ``imbalance`` (6 GHz)
     - 0.114
     - 0.231
     - 0.551 (missed)
     - -0.001
     - dB, at least -0.5, at most 0.5
   * - ``swing`` (6 GHz)
     - 395.1
     - 269.7 (missed)
     - 300.9
     - 346.1
     - mV, at least 300
   * - ``clean_start`` (6 GHz)
     - -1.18
     - -1.21
     - -1.16
     - -1.22
     - mV, at most 20
   * - ``lock_window_drift`` (6 GHz)
     - 0.001
     - -0.016
     - -0.017
     - -0.004
     - dB, at least -0.02, at most 0.02

The rows that the sign-off corners already miss (detector sensitivity and offset mean, the DAC's
step and settling, the OTA's gain) miss here as well, with the same causes as in signoff/pending.
The crossings add five misses, each listed in signoff/pending under ``crossings:spec``:

* The buffer swing at 6 GHz reads 352 mVpp at ff_hot_low (``cml_swing``), and the locked swing
  270 mVpp there (``swing``). The buffers' gain-bandwidth into their load at 6 GHz sets both,
  as at ss_hot.
* The OTA's finite-gain residual reads 0.073 dB at ff_hot_low and 0.120 dB at ff_wcs
  (``ota_residual``), where the hot fast output PMOS gives the least gain.
* The loop's margin reads 26.7 degrees at ss_cold_high, 4 GHz (``loop_phase_margin``), with a
  crossover of 39.9 MHz, because S and the tuning slope are largest there, as at ff_cold. The
  computed margin agrees within 1.5 degrees.
* The detector's common mode reads 0.672 V at ss_cold_high and 0.691 V at ff_wcs
  (``det_common_mode``), the two crossings at 1.32 V. The cause was not looked into.
* At ss_bcs the locked imbalance at 6 GHz reads 0.551 dB (``imbalance``) and the cal residual
  −0.101 dB (``detector_offset``, ``total_residual`` −0.115 dB), where S is 11.4 mV/dB and one
  trim step is 0.50 dB.

At ss_bcs the bias block's PMOS copies have 76 mV less drain-source voltage than gate overdrive
needs, and the unit current still lies within its row. Every lock run reached done at 443 ns.
The crossings were run on the schematic, not on the extracted core.
