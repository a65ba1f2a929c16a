Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic runs of the named bench, through ``signoff sim`` at the corner given.

Filter phase split against the tuning NMOS's gate drive
-------------------------------------------------------

The first filter fed each NMOS gate through a 3.6 kohm rppd, as planned. In an .ac run of the
filter into equal 60 fF loads (W = 40 um, tt) the split was 82.6 degrees at Vtune = 0 and 6 GHz,
and 1 to 2.3 degrees short of 90 at the balance points. The cause is the gate's overlap and
channel capacitance, which with a floating gate forms a bridge Cp across each tuning resistor.
In the I branch that bridge is in the series element, in the Q branch in the shunt element, and
Q/I becomes sRC/(1 + sRCp), a lag of Cp/C at balance.

With the gates tied straight to vtune the small-signal split was within 1.1 degrees, and a
4 fF bridge capacitor from lo to ip (matched from qp to cm) brought it within 0.7 degrees at
every corner. A transient at the nominal LO then showed −3.7 degrees at tt, 4 GHz, against
−0.05 degrees at a tenth of the LO amplitude. At the lock point the NMOS is in weak inversion,
and in the I branch its source sits on the LO node, so the LO itself modulates the conductance.

The fix keeps the floating gates, which remove that modulation (−4.3 and −4.4 degrees at a
tenth and at the full LO), and cancels their bridge by making the I branch's shunt capacitor
44 fF larger than the Q branch's series capacitor. The ``ppf`` bench then gives −1.0 to +0.9
degrees at the balance points at every corner, and a transient at tt, 4 GHz gives −0.25
degrees at the full LO.

Buffer swing at 6 GHz
---------------------

A single CML stage of 3 mA with 280 ohm loads gave 255 mVpp at 6 GHz, ss_hot, into the mixer
load, against 300 mVpp. The filter delivers only about 140 mVpp there, and the stage's gain
is set by its output pole with about 100 fF of load. The buffer is now two stages, a lightly
loaded first stage of 1.5 mA and the 3 mA output stage, dc coupled. This costs 1.5 mA a buffer
more than the plan's budget of 3 mA, within the specification's power limit.

Top of the OTA's range
----------------------

The plan asks for 40 dB of OTA gain up to VDD − 0.1 V. A five-transistor OTA with long mirror
devices reached 43 dB, but only up to VDD − 0.21 to VDD − 0.29 V (``ota_gain`` on that first
cut, every corner).
Near the top the output PMOS has about 0.1 V across it and sits at the edge of saturation, where
an lv device's gain is about 35 at 27 C, so VDD − 0.1 V is out of reach for this output stage.
A telescopic OTA with a cascoded mirror was faster but its range ended at VDD − 0.35 to
VDD − 0.43 V. The OTA now has NMOS cascodes and a simple PMOS mirror. A copy of ``ota_gain`` that prints the
peak gain gave 64 at tt with a 0.55 V input common mode, and a gain of at least 30 up to 0.89 V. The loop locks at 6 GHz, ss_cold, only near 0.93 V, where the gain is lower, so the
finite-gain residual there is larger than budgeted. The rows ``ota_gain``, ``ota_top`` and
``ppf_fc_top`` stay listed.

Detector sensitivity and offset
-------------------------------

The first detector gave 2 to 15 mV/dB against 30. Only 30 to 45 % of the input swing reached
the squarer gates through small coupling capacitors and series switches, and 0.13 um upper
devices set the gain by their own output resistance. The second cut has larger coupling
capacitors, cascodes above the upper quads, resistive tails and common-mode feedback.
Its untrimmed offset is dominated by the upper quads' threshold mismatch, which unbalances their
current against a signal of about 2 uA per dB. At 160 kohm loads the offset's sigma was 280 mV,
far outside the trim's range, and the load pole (14 ns) sat inside the loop. The loads are now
25 kohm and the trim step 1 mV. This makes the nominal design lock, but the trim still covers
well under one sigma of the offset, so the mismatch rows fail.

Loop ringing
------------

With the 160 kohm detector loads the whole macro at tt, 4 GHz oscillated between 0.61 and 1.0 V
of vtune after release. The detector's load pole near 11 MHz sat under a crossover near 90 MHz.
With 50 kohm it still rang at about 25 MHz and decayed slowly. With 25 kohm and a 2 pF Cint the
loop locks at 2, 4 and 6 GHz at tt.

Common mode of the detector outputs
-----------------------------------

The detector's common-mode reference was 0.63 VDD, 0.76 V at tt, above the 0.65 to 0.75 V at
which the OTA's input pair leaves saturation. The reference is now half of VDD.

Cosimulation library path
-------------------------

signoff replaces $ROOT in a deck and the files that it includes, but not in a listed cell's own
netlist, so a d_cosim model line inside lmq_sar could not find the Verilator library. The model
line is now in the macro's bench harness.

Comparator kickback
-------------------

The first comparator, with 8u/0.26u PMOS inputs, kicked the parked OTA's output by 100 mV at the
clock edge and read 1 for both signs of the calibration input. Its inputs are now 1u/0.13u with
kickback dummies.

Run time of the lock deck
-------------------------

The first lock deck at 4 GHz took about 7 CPU minutes against a budget of 3. Doubling the
largest time step barely helped, because ngspice's own truncation-error control keeps the step
near 6 ps at 4 GHz. The decks were shortened to end soon after done rises, and the cal deck ends
just after release.

Calibration at ss_cold
----------------------

At ss_cold the comparator read 0 on every trial, so the search ran the code to 63, the range
check failed and calibration restarted without end. The lock and cal runs at ss_cold never
release the loop. The OTA and the detector move the right way there (``loop_sign`` at ss_cold:
+210 mV and a rising output). ``cmp_chain`` at ss_cold decides correctly with its inputs at a
0.556 V common mode and wrongly at 0.6 V, with the same 9 mV at the comparator's inputs, so the
StrongARM's regeneration at 1.08 V and −40 C is the suspect. This is open.

Gate-bridge correction against Vtune
------------------------------------

A fixed capacitor offset between the I branch's shunt capacitor and the Q branch's series
capacitor cannot hold the phase split within 0.5 degree over the lock range. In the filter with
half the first cut's capacitance, the bridge lag of the tuning NMOS grows from about
−1.7 degrees at 2 GHz to −3.7 degrees at 6.6 GHz as its channel inverts (``ppf`` at ss_cold,
ideal capacitors in place of cap_cmim). The correction is now a shunt NMOS on ip and on in, source
and drain tied to the node, whose gates share one node fed from vtune through an rppd. Its
channel capacitance follows Vtune, process and temperature as the bridge does, and ``ppf`` gives
−0.25 to +0.15 degrees at the balance points at every corner.

A probe of the filter with ideal capacitors missed the capacitor corners. With cap_cmim at bcs
the centre at Vtune = 0 rose from 1.63 to 1.78 GHz at ff_cold. The rppd was lengthened to 5.4 um.

Buffer swing at ss_hot, 6 GHz
-----------------------------

The buffers give 338 mVpp at ss_hot, 6 GHz against 360 (``cml_gain``). The filter delivers about
153 mVpp into each buffer there, so 360 needs a gain of 2.35 against 2.21. Three sizings were
run. The first-cut buffer behind the new filter gave a flatness of 1.83 to 1.90 and 308 mVpp. A
first stage of 2.4 mA with RC source degeneration (250 to 300 ohm, 130 to 200 fF) gave a flatness
of 1.42 to 1.53 and 318 to 337 mVpp. An output stage of 4 to 4.5 mA at 186 to 210 ohm gave 321 to
329 mVpp, because its larger pair loads the first stage. The limit is the gain-bandwidth into
about 105 fF a side within 6 mA.

OTA slew boost
--------------

A slew boost device whose source was the inn follower's 1 uA node could never carry more than
that current, and the output slewed at 0.48 mV/ns. A first replica version let its sense node
stay at the replica's tail voltage, so the boost device stayed partly on and gm at balance was
246 uS instead of 131. The boost now compares a copy of the replica's inp-side current with a
4 uA sink, which holds the sense node near vss at balance. A bleed of current into the cascode
sources raised the gain to about 200 but left only 19 uA to slew, about 80 ns to 0.95 V, and was
dropped.

A long strong-inversion NMOS diode as the calibration level gave 0.74 V at both tt and ss_cold,
below the ss_cold lock range (a residual of 2.3 mV). The level is now a replica of the tuning
NMOS with its source lifted by an rppd. At ff_cold and a 0.65 V input common mode the input pair
had 45 mV across it and a gain of 68; the cascode gate is now lifted 80 mV by an rppd.

Detector offset against the trim step
-------------------------------------

The untrimmed offset's sigma over 30 samples at tt, 4 GHz, 360 mVpp stays near 1.2 dB against
0.44 (``det_gain``). Gate-offset runs put about 24 mV of the 29 mV in the upper quads, each
device moving the output 3.1 mV per mV of threshold offset. Three sizings were run: four times
the upper-quad area (33.3 mV, 1.35 dB), strong-inversion loads added (31.9 mV, 1.32 dB), and
twice the tail current at half the load (27.2 mV, 1.23 dB). With 55 codes spanning ten sigma
the step is 6.6 to 8.7 mV, 0.14 to 1.2 dB, against 0.05. Chopping the upper quads is the next
step and needs a chop clock and an integration over a whole chop period.

Source degeneration of the upper quad was tried and removed: a degenerated pair's differential
current is v/R whatever its tail current, so the product vanished (0.7 to 4.9 mV/dB).

Detector load pole and common-mode loop
---------------------------------------

The first cut's load pole sat at 34 to 46 MHz, inside the loop, because the DAC's 252 um of
weight drains hung on the load nodes through the steering switches and the 37 fF filter
capacitors loaded them. The DAC's unit weights are now cascoded and the filter capacitors are
5 fF behind 50 kohm, which puts the pole at 141 to 161 MHz (``det_cmfb``). The common-mode loop
overshot by 40 % with 1 pF on its sense node, a second low pole. Without that capacitor and with
half the feedback mirror it overshoots by at most 6.5 %. Its output common mode still falls by
about 50 mV at 600 mVpp and varies with mismatch (sigma 63 mV), because the loop's gain is held
low for margin.

Detector path pole and trim settling
------------------------------------

The loop bench at tt, 4 GHz gave 30 degrees of margin, with T already at −128.5 degrees at
10 MHz. The detector's two 50 kohm output sections sat in front of the OTA's input capacitance
(25 to 37 fF a side), which put the det_p and det_n pole at 19.9 MHz (``det_path``: 36 degrees of
path lag at 10 MHz). The same pole, with the OTA's tail and az steps coupling onto the detector
output, made a trim step settle in 20 to 40 ns, so a one-cycle trial read unsettled values. The
cascodes are now 16u/0.5u, the output filter is 150 fF across the cascode drains and two sections
of 15 kohm and 15 fF, and the OTA's input pair is 10u/0.26u. The loop bench then gave 61.5 degrees
at tt, 4 GHz and 40.3 degrees at ff_cold, 2 GHz, and ``dac_settle`` 9 to 22 ns against 4. A
single 10 kohm, 10 fF section settled in 7.7 ns but left 23 mV of ripple.

Detector common mode at a change of cal
---------------------------------------

The lock bench at tt, 4 GHz never released the loop: every pre-check read "Q not larger" and the
calibration restarted. In a run that saved the detector's outputs, their common mode fell from
0.63 V to 0.23 V when cal cleared and took about 30 ns to recover, and rose to 1.08 V when cal was
set again. The squarer inputs switched between the buffer outputs (about VDD − 0.2 V) and sum
nodes biased at vss, and the 0.9 V step reached the squarer gates through their coupling
capacitors. The sum nodes and the floating plates of the summing capacitors now rest at the
buffers' own common mode, taken through 25 kohm from the four outputs and decoupled by 1 pF, and
their switches are PMOS. After the change the common mode stays within 0.61 to 0.64 V through the
pre-check, det_p − det_n reaches +136 mV within 6 ns, and the loop is released.

Double-tail comparator
----------------------

A clocked tail kicked the inputs: the pair's channel charge, formed at the clock edge, moved the
high-impedance OTA output more than the mirror node. The tail now stays on through reset. The
latch then decided on its own mismatch, because its NMOS overpowered the pull-ups before the
input stage had built a difference, and the set-reset latch loaded the two latch nodes
differently after each decision, a hysteresis. The pull-ups are four times the latch NMOS and
inverters stand in front of the set-reset latch. The pair's gate-drain capacitance biased every
decision toward 1 by more than 4 mV, because the out side is high impedance and the mirror side
is not; grounded-gate PMOS cascodes on the pair's drains removed it. A lone NMOS reset switch at
the 0.46 V bias took about 20 ns to reset the gates at ss_cold; the switches are 2u
transmission gates.

The offset referred to the detector output misses 0.02 dB by about four times (``cmp_offset``
with 10 samples a corner). Three latch sizings were run at ss_cold: latch NMOS 1u/0.13u (the
latch gave about 3 mV of the pair-referred sigma), 2u/0.52u with 8u/0.26u pull-ups (the latch
never decided, not analysed further, and reverted), and 2u/0.26u (kept, 0.078 dB at 3 sigma).
The 8u/0.26u pair now dominates with about 2.3 mV of sigma over a pair gain of 8.8. A larger pair
adds gate capacitance to the OTA's output, and the referred offset scales as
(C_out + C_gate)/√C_gate, so sizing alone gives at most about 1.5 times. Offset storage or more
integration gain is needed.

SAR outputs before the first clock edge
---------------------------------------

With the idle-high outputs crossing through inverters, the first 5 ns still read park and rst
low, because the flip-flops have no value before their first edge. The outputs are now forced to
their idle values whenever en or its synchroniser is low. The comparator fires on the rising
edge that ends an integration, the same edge on which az rises, so a kit delay cell
(sg13g2_dlygate4sd3_1, about 0.4 to 0.7 ns) delays az to hold both inputs until the decision. In
the cycle after a trial, the bit under decision follows the comparator while the clock is high,
so the next trial's trim settles during its own az half; this path from cmp to trim needs a
timing constraint in the flow.

Comparator kickback after lock
------------------------------

The comparator kept firing every clock after done, and each decision kicked ota_out and so vtune.
At ff_cold, 4 GHz, the imbalance read in 1 ns windows carried a 100 MHz ripple of about 0.17 dB
pp, and the settling time came out at the end of whatever record was taken (517 ns in a 530 ns
deck, 687 ns in a 700 ns one). The comparator's clock now passes a kit clock gate
(sg13g2_lgcp_1) enabled by park, so it runs only while the loop is parked. The same run then
settled at 428 ns.

Unparking kick
--------------

At the lock check's end the OTA's output, held at the calibration level by az, is joined to
vtune again. The charge on the output node (about 70 fF against Cint) moved vtune by 2.1 mV at
tt, 4 GHz and 4.1 mV at 2 GHz, where vtune lies furthest from the calibration level, and the
window after done drifted by 0.02 to 0.04 dB. The SAR now raises done three cycles after
unparking (state RECOVER), at 443 ns after en, and the lock deck ends at 560 ns. The window
drift then read within ±0.007 dB in 11 of 12 lock runs.

Slow corners at 6 GHz
---------------------

At ss_cold and ss_hot, 6 GHz, done never rose. The detector's full-scale output there is 15 to
32 mV, so the OTA's slew boost (threshold near 0.1 V) never engaged and vtune crept at 1.6 mV/ns.
At ss_hot, 6 GHz, the pre-check also failed, because Q led I at zero vtune by about two trim
steps and the check asked for four. Three changes were made and run together at every corner
and LO: the detector's series input switches went from 5u to 15u (their pole with the squarer
inputs had cut S by 1.8 times at ss_hot, 6 GHz: 4.5 to 8.0 mV/dB in ``det_gain``), the boost's
replica sink went from 4 to 3 uA with a 1u/1u replica pair (threshold near 30 mV), and the
pre-check margin went from four steps to two, which still refuses a missing LO (``nolo``). Done
then rose in all 12 runs. At ss_hot, 6 GHz the lock check passed with the imbalance still at
0.93 dB, because four trim steps are about 3 dB of imbalance where S is 8 mV/dB. The wider
switches load the buffers, and the swing there fell to 276 mVpp.

Extracted core
--------------

The kit's pmos cell draws duplicate Metal1 strips at its ends, which paired source and drain
strips wrongly in the first LVS and shorted every PMOS; the strips are de-duplicated. The kit's
ntap1 cell draws its own nBuLay, which met the layer that the DRC deck derives from NWell in
slivers under 1 um (NBL.a); each PMOS now has its own n+ well tie along its width, which keeps
every PMOS within the latch-up distance. In each buffer the input pairs, innermost, had their
inner fingers up to 25 um from the nearest substrate tie, outside the drivers, past the 20 um of
LU.b. The kit's deck judges each active region whole, and since the same region reaches within
20 um of a tie at its outer end it did not flag them. A tie on the buffer's axis between the two
pairs, 3 um from their inner fingers, now brings every part of them within 20 um of a tie. The kit
draws a 1.26 um top plate on a 2u MIM, under the 1.64 um TopMetal1 minimum, so small MIMs get a
covering patch.

The extracted filter's split at 4 GHz reads -0.69 deg at tt and -1.54 deg at ff_cold against the
schematic's -0.17 to +0.14 (``core_split``). The tuning NMOS's drain-source coupling of about
7 fF bridges the series resistor in the I branch but loads the output in the Q branch, and both
push the split the same way, so mirrored drawing and common centroid cannot cancel it. Keeping
the output tracks clear of the lo and cm tracks moved tt from -0.71 to -0.46 deg; the wider
detector switches took it back to -0.69. The I/Q capacitor difference is still to be re-trimmed
on the extracted netlist.

The extracted lmq_core holds every finger as a device, 2,755 against about 150 in the
schematic, and one lock run at tt, 4 GHz on it did not finish within signoff's 30 minute
time-out. The lock rows are therefore still judged on the schematic.

SAR flow
--------

With the platform's own track file, routing took 202 of the flow's 210 s. That file swaps the
tech LEF's pitches, so ``flow/tracks.tcl`` sets 0.48 um across and 0.42 um up on Metal1 to
Metal5, and the global router's layer adjustment went from 0.05 to 0.3; the flow then takes
about 2 minutes. The stock reports give only the worst slack over both corners, and
``report_worst_slack -corner`` stops with STA-0562 in this OpenROAD, so a hook reads each
corner with ``report_checks -scenes``. With the minimum input delay of cmp at 0, the flow puts
a delay cell on cmp to fix hold into the trial registers, which costs the falling-edge decision
flop most of its setup margin (0.23 ns left at the slow corner); a measured minimum
clock-to-output of the comparator would allow a larger minimum delay.

Model bench
-----------

The model's detector first came out about half as strong as the transistors' in the core,
because its law was fitted against the det_gain bench's source voltage, of which only 0.66 to
0.77 reaches the detector pins. The bench now measures the pin amplitudes and fits against
them. The filter's tuning law is small-signal, and the transistors lock 1.5 to 3 mV above the
small-signal balance point, the whole of the model's remaining Vtune error (at most 2.8 mV).
At ss_hot, 6 GHz the transistor loop needed 360 ns to settle to 1 mV in 20 ns, so the bench
checks for settling every 40 ns up to 600 ns.

Wire-load cell left in two benches
----------------------------------

When the drawn core replaced lmq_wires, the filter and buffer benches (``ppf``, ``cml_gain``)
still instantiated it, and every run of them in the whole run of commit df698c0 stopped on the
unknown subcircuit. The two instances were removed and both benches were rerun at the four
corners.

Lock check at low sensitivity
-----------------------------

The lock check's margin of four trim steps is fixed in millivolts, so in dB it widens as the
detector's sensitivity falls. At ss_hot, 6 GHz (8 mV/dB) it passes with 0.91 dB of imbalance, and
in the model an LO of 7 GHz raises done with 0.74 dB. Not mended; listed in the pending rows.

The trial of the search misjudged one code at codes 11 and 52 in the model at tt poles, because
an MSB step leaves about half a step unsettled after the 4.5 ns auto-zero half. The SAR bench
uses fast poles so its code checks are exact; the model's trim sweep allows one code.

Icarus 13 returns 1 from ``$isunknown()`` of a concatenation whatever its bits, so the reset
test reads ``(^{...}) === 1'bx`` instead.

Chopping the upper quads
------------------------

The untrimmed offset's sigma reads 0.851 dB at tt, 4 GHz, 360 mVpp (``det_gain``, 30 samples,
19.8 mV at the outputs), and the upper quads' threshold mismatch gives most of it. A chop of the
upper quads was built and run, and it was not kept. A ring of sg13g2_dlygate4sd3_1 and
sg13g2_inv_1, halved by an sg13g2_dfrbp_1 for an even duty cycle, drove chop and chopb through
sg13g2_inv_8 at 0.64 GHz at tt (0.42 to 0.96 GHz over the corners). Eight PMOS (8u/0.13u) crossed
over the upper coupling capacitors ahead of the caps, and four NMOS (8u/0.13u) crossed over the
upper-quad drains ahead of the cascodes, so the product kept its sign while the upper offset
alternated. The chop cut the sigma to 0.279 dB (4.2 mV) over 27 samples. The other three stopped
at the operating point, because a ring has no stable one.

Every chop edge leaves the product near zero for a few tens of ps while the upper drive and the
drains swap, so the squarers' output is multiplied by a pulse train at twice the chop rate. In
lock Q² − I² has no DC but a 2f term as large as the whole I² term, and whenever the LO lies near
a multiple of the chop frequency, which a 2 to 6 GHz band always holds, that term beats down
near DC. With a balanced 600 mVpp input at tt, 2 GHz the output carried a 137 MHz tone
(2·f_LO − 6·f_chop) of 132 mV pp, against 2.2 mV with the chop stopped. Ideal switches of 230 and
10 ohm that switch at once still gave 70 and 46 mV pp, so the coupling network and the drain
nodes set the dead time, not the switches. The error scales with the dead time times the chop
rate, and 0.05 dB at 0.64 GHz would need a dead time under about 4 ps. In cal both squarers see
one signal and their 2f terms cancel, so the trim cannot remove this error.

=====================================  ================  ===============
figure at tt                           unchopped         chopped
=====================================  ================  ===============
lock at 3.87 GHz, imbalance (dB)       0.037             0.227
lock at 3.87 GHz, window drift (dB)    0.0005            −0.242
lock at 3.87 GHz, settling (ns)        420               none
``det_ripple`` (mV)                    2.7               139
S at 2, 4 and 6 GHz, 360 mVpp (mV/dB)  44.8, 27.2, 14.1  37.0, 16.1, 9.1
=====================================  ================  ===============

The LO of 3.87 GHz lies near six times the chop rate. At 4 GHz the chopped lock read 0.066 dB
against 0.041. With the chop stopped in one phase, S at 4 GHz read 19.9 mV/dB, so the switches'
loading costs about a quarter of S and the edges another fifth. At ss_cold, 2 GHz, 360 mVpp
``det_gain`` with the chop gave −0.85 mV/dB, where the beat fell inside the 5 ns window.

A first version crossed over the lower pairs' drain currents instead of the upper drive and left
the RF path alone, but the switches' capacitance on the upper quads' source nodes cut S at 4 GHz
to 14.8 mV/dB with the chop stopped, and wider switches cut it further.

Over four samples at tt the cal bench read a smaller untrimmed offset with the chop
(−0.09 to +0.37 dB against −1.20 to +0.30), but a larger residual after the half-step flip
(−0.39 to 0.00 dB against −0.05 to +0.13), with S at 19 to 25 mV/dB against 31 to 42.

The detector stays unchopped, and its offset is left to the trim.

Calibration level under the parked OTA's current
------------------------------------------------

The calibration level was the diode-connected tuning-NMOS replica itself, on 5 uA with a 0.6 pF
cap_cmim. While az was closed the parked OTA's output current (up to about 8 uA in the search
and 18 uA with the slew boost in the pre-check) flowed into it through the switch, and with about
73 kohm and a time constant near 44 ns the node carried each trial into the next. In ``cal``
without mismatch the level at the last trial was 0.680, 0.721, 0.695 and 0.663 V at tt, ss_cold,
ss_hot and ff_cold against 0.858, 0.890, 0.839 and 0.868 V designed, with 191, 169, 139 and
236 mV of movement over the search. The replica's drain is now a node of its own, held on 5 uA
by a loop through a one-Vgs NMOS shift and a PMOS follower that takes the OTA's current, with a
30 uA pull-up, so cref keeps the replica's level at low impedance. Over the search the level now
moves by 2.8, 2.9, 4.5 and 6.2 mV at the four corners (1.1 to 5.5 mV over 40 mismatch samples),
and by 5 to 9 mV more in the pre-check. Because the replica's drain now sits at about its gate
voltage less the shift, the level is 5, 19, 15 and 3 mV above the old one, which costs 0.5 to
1 dB of ``ota_gain`` at the slow corners (36.2 dB at ss_hot) and raises ``ota_residual`` to 0.027
to 0.038 dB. The lock bench at tt, 4 GHz is unchanged (done at 443 ns, −0.244 degrees,
0.041 dB), and power rises by 45 uW.

Residual window of the cal bench
--------------------------------

In the whole run 5 of 40 ``cal`` samples printed no residual, because the trim code changed in
the read window. The window ended 0.2 ns before cal fell, but the SAR moves the trim to the
pre-check code on the same clock edge that clears cal. trim5 switches about 0.18 ns after that
edge and cal about 0.39 ns after it, so every sample whose final code was 32 or 33 could read
the pre-check code (ss_cold sample 2 had 33). The logic does what the sequence asks. The bench
now saves the clock and reads up to 0.2 ns before that edge, and all 40 samples print.

Extraction with one device a finger
-----------------------------------

Magic writes each gate finger of the drawn core as its own transistor, 2,755 devices against
about 150 in the schematic, nearly all from the buffers' 2 um tail fingers. A lock run at tt,
4 GHz on that netlist did not finish within signoff's 30 minute time-out. Longer fingers are no
cure, because the tails copy a bias diode of 2 um fingers at 0.364 V, where the current per width
depends on the finger width: with 70 um fingers the first stage drew 2.67 mA a side instead of
1.43, and the buffer swing at tt, 6 GHz fell from 430 to 290 mVpp. layout/fold.py writes the
fingers that share gate, bulk, length, finger width and diffusion nets back as one device (180
devices), and the lock run then takes about 6 minutes.

Wiring on the buffer outputs
----------------------------

On the first drawing each buffer output carried about 124 fF of wiring, 30.6 fF of it between
i_p and i_n, which with the 310 ohm loads put a pole near 2 to 3 GHz. The folded core at tt,
4 GHz read −9.69 degrees and 8.60 dB with vtune still climbing at 560 ns. The outputs now drop
on Metal5 over the tails to input switches placed under them, and the filter outputs run on
Metal5 from the axis, which leaves 27 to 31 fF on each buffer output. The lock at tt, 4 GHz then
read −1.66 degrees and −0.065 dB after the first reroute and −2.03 degrees and 0.83 dB after the
second, still settling in the window, and at ss_hot, 6 GHz the pre-check failed and calibration
restarted. The cause of the slower loop on the drawn core is not yet found.

Enable soon after power-up
--------------------------

Every bench starts from an operating point at the full supply, so none showed how long the macro
needs after power-up. In a start-up run of the whole macro on the folded extraction (vdd and ibias
ramped from zero in 10 ns, LO and clk running), the detector's output common mode rose to 1.07 to
1.31 V and then fell with a time constant of roughly 0.6 us, coming within 10 mV of its level at
3 us only 1.7 to 2.4 us after power-up. With en raised 100 ns after the ramp at tt, 4 GHz, the
searches ended outside codes 4 to 59 and restarted until the detector had settled enough, the
loop was released 405 ns and done rose 715 ns after en, and the imbalance then drifted from
−0.02 dB to −0.63 dB over the next 1.1 us. With en at 3 us, the sequence took the lock bench's
cycle counts at all four corners. The integration notes now ask for en to stay low for 3 us
after vdd and ibias reach their levels. The cause of the slow common mode was not looked into.

CI past its time limit
----------------------

The folded extraction put 1,107 capacitors into every macro deck, and with the default sparse
solver the matrix factoring took about a third of each lock run; the comparator offset deck
stepped at a fixed 10 ps through fourteen transients a run. The whole run of commit 60054d5
took 8,220 s alone on the 8-core machine, and CI stopped it at 7,200 s. The lock, cal, loop and
no-LO decks now factor with KLU, with the same figures, and the comparator offset deck steps at
most 25 ps. The whole run of commit c0c88ee then took 6,124 s, still over the 45 minutes
allowed on 8 cores. A largest step of a tenth of the LO period in the lock deck halved its time
but moved the imbalance at tt, 4 GHz by 0.29 dB and was not kept.
