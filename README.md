# lewmark-quad

lewmark-quad is a self-calibrating quadrature LO generator for the 2 to 6 GHz I/Q Doppler
receiver of a motion-sensor chip, in IHP SG13G2, delivered as a hard macro. A differential LO
drives a single-stage RC polyphase filter whose low-pass branch gives I and whose high-pass branch
gives Q. The two are 90 degrees apart at any RC, but equal in amplitude only at the filter's centre
frequency, so a loop measures |Q|² − |I|² and tunes the filter resistors until the two match. Each
resistor is an rppd in parallel with an sg13_lv NMOS in triode whose gate follows Vtune. At enable a
SAR trims the detector's offset, releases the loop from Vtune = 0, and raises done once a lock check
passes.

```
            +---------+  ip,in  +-------+  i_p,i_n
 lo_p --50R-|         |-------->|  cml  |--------------+----> to mixer
 lo_n --50R-|   ppf   |  qp,qn  +-------+  q_p,q_n     |
            |         |-------->|  cml  |----------+---|----> to mixer
            +---------+         +-------+          |   |
                 ^ vtune                       +---v---v---+
                 |                             |    det    |<-- cal (both squarers on one node)
            +----+-----+   det_p,det_n         | Q*Q - I*I |<== dac (6 bit trim)
            | ota+Cint |<----------------------+-----------+
            +--+----+--+
   rst,park,az ^    | out, mirror
            +--+--+ |   +-------+
 en, clk -->| sar |<----|  cmp  |
 done    <--| SV  | +-->|       |
            +-----+     +-------+
```

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| lo_p, lo_n | in | sine, 0.3 V DC set by the source, 50 ohm a side | LO, 2 to 6 GHz, nominally 200 mV peak differential EMF |
| i_p, i_n, q_p, q_n | out | CML near VDD − 0.2 V | quadrature LO to the mixer switches |
| en | in | CMOS | high starts calibration and lock, low resets |
| clk | in | CMOS, 100 MHz | clock of the SAR and the comparator |
| done | out | CMOS | high once trimmed and locked |
| ibias | in | 20 uA into the pin | reference current |

Every bench loads each output with the mixer switches it drives, two sg13_lv_nmos gates of
10 um by 0.13 um and 10 fF of wire.

## Sequence

The SAR counts rising edges of clk from the first edge that samples en high. Every output is at
its reset value from the first time point of a simulation, because the outputs whose idle value
is 1 leave the logic inverted and cross into the analog through sg13g2_inv_1 cells.

| step | cycles | state |
|---|---|---|
| en low | any | trim at 100000, cal, park, az and rst set, vtune held at 0 V, done low |
| synchronise en | 2 | two flip-flops |
| settle | 2 | both squarers on the cal node, az held |
| search, MSB first | 6 | one bit a cycle: az in the first half, the parked OTA integrates the detector output in the second, the comparator decides at the edge |
| half step | 1 | half-step cell flipped to +½ with cal still set |
| pre-check | 2 | cal cleared, one comparison at trim − 4 with vtune at 0 V, where Q must read larger |
| release | 1 | trim restored, park and rst cleared, vtune rises from 0 V |
| lock | LOCK_CYCLES (24) | loop closed |
| lock check | 4 | OTA parked, comparisons at trim + M and trim − M (M = 4), trim restored a cycle before the OTA is unparked |

The loop is released 133 ns after en rises and done rises 413 ns after it (bench ``sar_smoke``
and the lock bench). A failed pre-check, a final code outside 4 to 59, or RESTART_CYCLES (200)
cycles without done restart the calibration. With no LO at enable done stays low and vtune stays
at 0 V (bench ``nolo``). The logic refuses at elaboration a LOCK_CYCLES, RESTART_CYCLES or M that
would break this sequence.

## Changes from the specification's circuits

The comparator is a double-tail latch (Schinkel et al., "A double-tail latch-type voltage sense
amplifier with 18ps setup+hold time", ISSCC 2007) in place of the specification's StrongARM. At
1.08 V and −40 C the StrongARM's four-high stack regenerated with a time constant of about
1.9 ns and decided nothing within its 5 ns evaluation phase, so every calibration trial at
ss_cold misread (``cmp_chain`` on the first cut read 0 for both signs there). The double-tail
latch has a PMOS input stage integrating onto two reset nodes and a latch whose NMOS start with
the full supply on their gates. Its inputs are coupled through cap_cmim capacitors that az resets
to a bias of its own, so the OTA's output level does not set its common mode. It decides a
quarter step through the OTA at every corner, in 644 and 527 ps at ss_cold (``cmp_chain`` in the
whole run under Results).

The OTA keeps the specification's five transistors (NMOS pair, NMOS tail, PMOS mirror) and adds
three parts, each for one figure. NMOS cascodes with their bias give the gain for the finite-gain
residual. A slew boost (a replica pair, a current comparison and a boost device on the tail, off
at balance) takes vtune from 0 V to the 6 GHz lock point in 21.9 to 51.5 ns, against 60
(``ota_slew`` in the whole run), where the bare pair on its 10 uA tail could not. A calibration level, a replica of
the tuning NMOS whose source is lifted by an rppd, holds the OTA's output during az near the middle
of the lock range, which brings the finite-gain residual to 0.023 to 0.037 dB at 30 mV/dB
(``ota_residual`` in the whole run).

The filter's gate-bridge correction is a shunt NMOS on ip and on in whose gates follow vtune, a
device the specification's filter does not name. Its channel capacitance tracks the bridge that
the tuning NMOS forms across each I-branch resistor, which holds the open-loop phase split at
balance within −0.25 to +0.15 degrees at every corner (``ppf`` in the whole run). The bridge's lag changes by about
2 degrees over the lock range, which a fixed capacitor offset cannot follow.

## Results

Every figure below comes from the schematic (the core is not drawn yet), simulated in ngspice
with the IHP SG13G2 models and estimated wire loads, in one whole `.ci/run` in a fresh clone of
commit e65054f with an empty HOME (`signoff run signoff/lewmark_quad.toml`). The present commit
differs from it only in the documents and the pending list. The lock bench calibrates and locks
the whole macro from enable, with the SAR's logic co-simulated through d_cosim, and takes every
figure from the 105 ns after done has risen. A run in which done never rises prints no lock
figure ("none" below).

| figure (lock bench) | tt 2 | tt 4 | tt 6 | ss_cold 2 | ss_cold 4 | ss_cold 6 | ss_hot 2 | ss_hot 4 | ss_hot 6 | ff_cold 2 | ff_cold 4 | ff_cold 6 | limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| done after en (ns) | 413 | 413 | 413 | 413 | 413 | none | 413 | none | none | 413 | 413 | 413 | |
| phase error (deg) | −0.70 | −0.35 | −0.42 | −0.58 | −0.19 | none | −0.52 | none | none | −0.84 | −0.55 | −0.31 | ±2.5 |
| imbalance (dB) | −0.02 | +0.05 | +0.45 | −0.01 | +0.26 | none | +0.01 | none | none | −0.01 | −0.00 | +0.04 | ±0.5 |
| image rejection (dB) | 44.2 | 47.7 | 31.6 | 45.8 | 36.6 | none | 46.9 | none | none | 42.6 | 46.4 | 49.1 | 28.8 at tt |
| swing (mVpp differential) | 561 | 477 | 363 | 701 | 529 | none | 568 | none | none | 561 | 480 | 376 | 300 |
| enable to within 0.1 dB (ns) | 434 | 441 | none | 420 | 422 | none | 428 | none | none | 432 | 517 | 511 | 500 at 4 GHz |
| power (mW) | 13.6 | 13.6 | 13.6 | 9.1 | 9.1 | none | 9.6 | none | none | 17.1 | 17.1 | 17.1 | 22 at tt, 6 GHz |
| locked Vtune (V) | 0.736 | 0.810 | 0.846 | 0.842 | 0.898 | none | 0.774 | none | none | 0.697 | 0.776 | 0.815 | |

The loop is released 133 ns after en and done rises at 413 ns in every run where the loop
reaches its lock point before the first lock check. At ss_cold, 6 GHz and ss_hot, 4 and 6 GHz the
detector's sensitivity (5 to 17 mV/dB) leaves its output under the OTA's slew-boost threshold,
vtune ramps at about 2 to 2.5 mV/ns and is still rising at the check, so done stays low. At tt,
6 GHz the loop's crossover lies below 10 MHz and the final window still drifts by −0.20 dB.

Over 30 fixed-seed mismatch samples at tt, 4 GHz every sample calibrates and locks. The phase
error's mean less and plus 3 sigma are −2.52 and +1.64 degrees, within the specification's 3.5
(row met). The imbalance lies within −0.32 to +0.50 dB in 29 samples and reaches 0.645 dB in one.
The cal bench finishes the search in all 40 mismatch samples (10 a corner). The residual offset
is within 0.1 dB in 15 of them and reaches −0.95 dB, because one trim step is 0.15 to 0.72 dB:
the untrimmed offset's sigma of 1.1 dB (``det_gain``, 30 samples) sets a step of about 6 mV, and
a trim step settles in 14 to 22 ns against a trial of 5 ns (``dac_settle``).

The loop bench releases lmq_core, the OTA, the DAC at mid code and the bias from Vtune = 0 without
the logic, and reads the loop gain from tones of current injected onto vtune, with the loop
closed and then with the OTA parked. It gives 48.8 to 68.5 degrees of margin at tt (2 and 4 GHz),
ss_cold (4 GHz) and ss_hot (2 GHz), and 33.6 to 40.6 degrees at ff_cold (2 and 4 GHz) and
ss_cold (2 GHz), against 45. It prints no margin where the loop has not settled in its window.

| block figure (block benches, every corner) | worst | limit |
|---|---|---|
| filter phase error at balance, open loop (`ppf`) | −0.25 deg (ff_cold, 4 GHz) | ±1.0 |
| filter centre at Vtune = 0 (`ppf`) | 1.62 GHz (ff_cold) | 1.75 |
| filter centre at VDD − 0.15 V (`ppf`) | 5.66 GHz (ss_cold) | 6.6 |
| buffer swing at 6 GHz (`cml_gain`) | 338 mVpp (ss_hot) | 360 |
| buffer gain flatness, 2 to 6 GHz (`cml_gain`) | 1.525 (ss_cold) | 1.5 |
| detector sensitivity (`det_gain`) | 4.5 to 81.8 mV/dB | 30 to 90 |
| detector untrimmed offset, sigma of 30 samples at tt (`det_gain`) | 1.10 dB | 0.44 |
| OTA slew to the 6 GHz lock point (`ota_gain`) | 51.5 ns (ss_cold) | 60 |
| OTA finite-gain residual at 30 mV/dB (`ota_gain`) | 0.037 dB (ff_cold) | 0.05 |
| comparator, quarter step through the OTA (`cmp_chain`) | decided at every corner, at most 702 ps | 4000 ps |
| comparator offset over the OTA's gain, 3 sigma of 10 samples (`cmp_offset`) | 0.114 dB (ss_hot) | 0.02 |
| enable with no LO (`nolo`, tt) | done never high, 2 restarts, vtune at most 2 uV | |

The open items, each with its best figure, are in signoff/pending. The runs at the crossings of
the operating ranges that the sign-off corners leave out are recorded in the document "Crossings
of the operating ranges", and the integration settings with their comparison against a finer run
in "Integration settings", both under doc/.

The layout script draws lmq_ppf (10,451 um²) and lmq_cml (29,349 um²), each clean in signoff's
DRC and LVS in a configuration of kind analog kept outside the repository. The detector and the
core are not drawn, so no figure comes from an extracted layout yet.

The whole `.ci/run` took 36.5 minutes of wall time on this 8-core machine (2,191 s, the run of
commit e65054f above), against 75 minutes for the first cut. In that run the lock run at ss_cold,
6 GHz took 335 s from its deck to its waveforms (the times of its run folder's files), on one
ngspice thread with eight runs on the eight cores, for 64,316 time points; the first cut's took
about 580 s. A second whole `.ci/run` in a fresh clone of commit 76e6d49, with this pending
list, ended SIGNOFF OPEN with exit status 0 in 1,956 s.

## Use

`make sim` calibrates and locks the whole macro at one corner and prints the phase error, the
amplitude imbalance and Vtune (`make sim CORNER=ss_cold FIN=6e9`; `TEMP=` overrides the corner's
temperature). `make cal CORNER=tt` prints the trim code and the residual offset in dB. `make layout`
draws the filter and buffer cells into build/layout with `klayout -b`. `make test` runs the unit
tests of the measurement scripts and then `signoff run` on every configuration in signoff/, which
is what CI runs through `.ci/run`.

The project needs these tools, as installed on the chip machine: ngspice 45 with XSPICE and
Verilator support (`ngspice vlnggen`), Verilator, Icarus Verilog, Yosys, KLayout, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off
command. signoff judges every row of the specification from the project's benches; only a run
whose last line is SIGNOFF PASS is signed off. signoff/pending lists every figure that is not met
yet and every part of the specification that is not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the hierarchy lmq_core and lmq_top |
| rtl/ | the SAR in SystemVerilog and its wrapper for ngspice's d_cosim |
| benches/ | ngspice decks and the scripts that turn their waveforms into figures |
| layout/ | the KLayout script that draws the core's cells |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the crossing runs, the integration settings and the log of design failures |
| tests/ | unit tests of the measurement scripts |
