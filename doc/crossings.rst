Crossings of the operating ranges
=================================

The sign-off corners are tt, ss_cold, ss_hot and ff_cold. The specification's ranges (1.08 to
1.32 V, −40 to 85 C, every process and passive corner) also allow crossings that no sign-off
corner covers. Each block's shortest bench was run once at four of them, outside CI, through
``signoff sim`` on the schematic with the configuration's benches and these corners:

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

The figures were held by hand to the project's rows of the same bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Rows
   * - ``ppf`` centre at Vtune = 0 (GHz)
     - 1.12
     - 1.60
     - 1.62
     - 1.10
     - met (at most 1.75)
   * - ``ppf`` centre at VDD − 0.15 V (GHz)
     - 27.3
     - 19.3
     - 7.04
     - 34.5
     - met (at least 6.6)
   * - ``ppf`` phase error at balance, 2/4/6 GHz (deg)
     - +0.12/+0.09/+0.14
     - −0.19/−0.27/−0.20
     - +0.01/−0.00/+0.07
     - −0.15/−0.16/−0.08
     - met (within 1)
   * - ``cml_gain`` flatness
     - 1.30
     - 1.19
     - 1.35
     - 1.27
     - met (at most 1.5)
   * - ``cml_gain`` swing at 6 GHz (mVpp)
     - 476
     - 334
     - 359.4
     - 424
     - missed at ff_hot_low and ss_bcs (at least 360)
   * - ``cml_gain`` current a buffer (mA)
     - 5.23
     - 5.40
     - 4.22
     - 6.19
     - the row holds at tt only; ff_wcs is above its 6 mA
   * - ``cmp_chain`` decisions of a quarter step
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - met
   * - ``cmp_chain`` delay, positive/negative (ps)
     - 548/488
     - 608/534
     - 638/522
     - 600/593
     - met (at most 4000)
   * - ``bias_unit`` unit current (uA)
     - 5.24
     - 5.16
     - 4.89
     - 5.42
     - met (4.5 to 5.5)

At ss_bcs the bias block's PMOS copies have 76 mV less drain-source voltage than gate overdrive
needs (``pmos_margin_v`` = −0.076 V); the unit current still lies within its row. The buffer swing
at ff_hot_low and ss_bcs joins the swing that ss_hot already misses, with the same cause (the
buffers' gain-bandwidth into their load at 6 GHz). The detector, DAC and OTA benches were being
changed when these runs were made and were not run at the crossings. Neither were the lock, cal
and loop benches.
