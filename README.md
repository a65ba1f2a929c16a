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
| done | out | CMOS | high once the lock check has passed |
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
| pre-check | 2 | cal cleared, one comparison at trim − 2 with vtune at 0 V, where Q must read larger |
| release | 1 | trim restored, park and rst cleared, vtune rises from 0 V |
| lock | LOCK_CYCLES (24) | loop closed |
| lock check | 4 | OTA parked, comparisons at trim + M and trim − M (M = 4), trim restored a cycle before the OTA is unparked |
| recover | 3 | loop closed again, done raised at the end |

The loop is released 133 ns after en rises and done rises 443 ns after it (bench ``sar_smoke``
and the lock bench). These times hold only when en has stayed low for the wait after power-up
that the datasheet gives under Integration notes. The three recovery cycles let the loop take
back the kick that unparking gives vtune before done is raised. The comparator's clock passes a kit clock gate
(sg13g2_lgcp_1) enabled by park, so it stops while the loop runs and its kickback never reaches
vtune. A failed pre-check, a final code outside 4 to 59, or RESTART_CYCLES (200)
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
(``ota_residual`` in the whole run). The replica's drain is held at its 5 uA by a level shift
and a PMOS follower that takes the parked OTA's current, because the diode-connected replica
alone moved by up to 0.49 V under that current during the search and the pre-check; the level
now moves by at most 9.3 mV (``cal_level_spread`` and ``cal_level_precheck``).

The filter's gate-bridge correction is a shunt NMOS on ip and on in whose gates follow vtune, a
device the specification's filter does not name. Its channel capacitance tracks the bridge that
the tuning NMOS forms across each I-branch resistor, which holds the open-loop phase split at
balance within −0.25 to +0.15 degrees at every corner (``ppf`` in the whole run). The bridge's lag changes by about
2 degrees over the lock range, which a fixed capacitor offset cannot follow.

## Results

The lock, cal, loop and no-LO benches simulate the drawn core, extracted by Magic for capacitance
with its fingers folded back into devices, inside the schematics of the OTA, DAC, comparator,
bias and the co-simulated SAR. The figures below come from one whole `.ci/run` in a fresh clone
of commit b0a6b38 with an empty HOME, in ngspice with the IHP SG13G2 models, and the whole run of
commit 964c99f gave the same lock figures. Every lock figure is
taken from the window of at least 100 ns after done has risen, and a run in which done never
rises prints done alone.

| figure (lock bench) | tt 2 | tt 4 | tt 6 | ss_cold 2 | ss_cold 4 | ss_cold 6 | ss_hot 2 | ss_hot 4 | ss_hot 6 | ff_cold 2 | ff_cold 4 | ff_cold 6 | limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| done after en (ns) | 443 | 443 | none | 443 | none | none | 443 | none | none | 443 | 443 | 443 | 450 |
| phase error (deg) | −1.60 | −2.03 |  | −1.74 |  |  | −1.35 |  |  | −1.72 | −2.15 | −3.62 | ±2.5 |
| imbalance (dB) | +0.15 | +0.83 |  | +0.15 |  |  | +0.22 |  |  | +0.19 | +0.38 | +2.05 | ±0.5 |
| swing (mVpp differential) | 474 | 354 |  | 582 |  |  | 462 |  |  | 481 | 370 | 253 | 300 |
| enable to within 0.1 dB (ns) | 430 | 461 |  | 426 |  |  | 438 |  |  | 426 | 429 | none | 500 at 4 GHz |

On the drawn core the loop is slower than on the schematic. At ss_cold and ss_hot (4 and 6 GHz)
and at tt, 6 GHz done never rises, because the pre-check fails and calibration restarts (at
ss_hot, 6 GHz, in a separate run of the same netlist, I sat 14.6 dB below Q); the cause is not found. At tt, 4 GHz and ff_cold,
6 GHz the loop is still settling in the window. The buffer outputs carry 27 to 31 fF of wiring
after the reroute, against about 124 fF in the first drawing, where the tt, 4 GHz run read
−9.69 degrees and 8.60 dB. The open items, each with its best figure and reason, are in
signoff/pending.

The same benches on the schematic, in the whole run of commit df698c0, gave:

| figure (lock bench) | tt 2 | tt 4 | tt 6 | ss_cold 2 | ss_cold 4 | ss_cold 6 | ss_hot 2 | ss_hot 4 | ss_hot 6 | ff_cold 2 | ff_cold 4 | ff_cold 6 | limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| done after en (ns) | 443 | 443 | 443 | 443 | 443 | 443 | 443 | 443 | 443 | 443 | 443 | 443 | 450 |
| phase error (deg) | −0.59 | −0.24 | −0.07 | −0.50 | −0.01 | −0.05 | −0.43 | −0.10 | −0.35 | −0.72 | −0.43 | −0.19 | ±2.5 |
| imbalance (dB) | +0.01 | +0.04 | +0.14 | +0.01 | +0.13 | +0.49 | +0.02 | +0.17 | +0.91 | +0.00 | +0.01 | +0.04 | ±0.5 |
| swing (mVpp differential) | 561 | 448 | 333 | 699 | 501 | 345 | 565 | 406 | 276 | 563 | 468 | 351 | 300 |
| enable to within 0.1 dB (ns) | | 420 | | | 421 | | | 229 | | | 434 | | 500 at 4 GHz |
| Vtune at release (mV) | −1.15 | −1.15 | −1.18 | −0.94 | −0.96 | −0.95 | −0.92 | −0.92 | −0.93 | −1.47 | −1.44 | −1.43 | |

Done rose at 443 ns in all 12 schematic runs, and the phase error lay within the 1 degree of
the stretch row. Over 30 fixed-seed mismatch samples at tt, 4 GHz the phase error's mean less
and plus 3 sigma were −2.40 and +1.74 degrees (specification 3.5). The model's locked Vtune lies
within 2.8 mV of the transistors' at every corner at 4 and 6 GHz (``model_vtune``, run of
df698c0, on the schematic blocks).

The cal bench reads the detector's residual (``residual_db``) and the residual that the loop
sees, the detector's plus the OTA's own offset from the parked OTA's integration slope
(``total_residual_db``). The loop bench prints a margin computed in the same run from the tuning
slope, S and its poles, a parked copy of the OTA held at vtune and the capacitance on vtune
beside the measured one (``loop_crosscheck``).

The runs at the crossings of the operating ranges are in the document "Crossings of the operating
ranges", and the integration settings with their comparison against a finer run in
"Integration settings", both under doc/.

The whole `.ci/run` of commit 60054d5 took 8,220 s of wall time alone on this 8-core machine,
and CI stopped it at its limit of 7,200 s. The lock, cal, loop and no-LO decks then took KLU as
their solver and the comparator offset deck a largest step of 25 ps, with the comparisons in
"Integration settings". The whole `.ci/run` of commit c0c88ee, in a fresh clone with an empty HOME
and nothing else running, ended SIGNOFF OPEN for both configurations with exit status 0 in
6,124 s (102 minutes), 5,560 s of it in the spec check of
signoff/lewmark_quad.toml. Its ngspice runs summed to 694 minutes by the times of their
run folders' files, eight at a time, 372 of them in the 42 lock runs. That is still
over the 45 minutes allowed on 8 cores and the 100 minutes allowed on 2: the lock deck's length is
set by done at 443 ns and the 100 ns window after it, and a longer step moved its figures. A lock
run at tt, 4 GHz on the folded extraction took 528 s in that run, on one ngspice thread
with eight runs on the eight cores, and 342 s alone on the idle machine; at that ratio the
run's ngspice work is about 450 CPU minutes, about 225 minutes on 2 cores.

## Layout

``make layout`` draws lmq_core with one KLayout script (layout/lmq_core.py, with the helper class
in layout/sheet.py), placing the kit's PCells one at a time. The core covers 221,558 um² (``core_area`` in the whole run of commit b0a6b38)
(669.5 um by 330.9 um). The filter's four branches are drawn as a cross-quad about the I/Q axis,
each tuning NMOS facing its mirror image. The two buffers are mirrored on the axis, with the
filter above them and the detector below, joined through a 14 um channel on the axis. Each
squarer's upper quad is in common centroid with dummies, and every MIM has its bottom plate on
the input or common-mode side. signoff/core.toml (kind analog) checks it: DRC clean, LVS matched
and extracted for capacitance, with one row on the core alone, the open-loop split of the
buffered outputs at 4 GHz where I and Q balance (``core_split``). In the whole run of commit b0a6b38
that row reads −1.01 degrees at tt and −1.61 at ff_cold on Magic's extraction against ±0.5
(schematic −0.17 to +0.14), because the tuning NMOS's drain-source coupling bridges the series
resistor in the I branch but loads the output in the Q branch, and the filter's I/Q capacitor
difference is not yet re-trimmed on the extraction. The buffer outputs and the filter outputs
run on Metal4 and Metal5, and the detector's input switches sit under the buffer outputs. ``make drc`` and ``make lvs`` run those checks. Magic writes every gate
finger as its own device (2,755 against about 150 in the schematic), and a lock run on that
netlist outlasted signoff's 30 minute time-out, so ``make folded`` writes the fingers that share
gate, bulk, length, finger width and diffusion nets back as one device (layout/fold.py, 180
devices). signoff/lewmark_quad.toml simulates that netlist as lmq_core's extraction in every
deck that holds the core, and keeps the schematics of its parts for their block benches.
``make pex`` extracts the core and reruns lock on it at one corner.

## Model

The real-number model (model/lmq_model.sv) describes the macro by its equations at the LO
frequency. The filter is an RC-CR pair whose resistors are an rppd in parallel with the tuning
NMOS, with EKV's zero-Vds channel conductance, continuous through weak inversion. The buffers
have a gain at the LO, the detector is two compressing square laws behind an input pole, the trim
DAC steps a fixed voltage a code, and the OTA integrates on Cint with finite gain, slew boost and
an output clamp. It runs in Icarus Verilog around the SAR's RTL itself. Every default is a tt
block-bench figure, named beside it.

The model bench (``model``, benches/model_vtune.py) characterises the filter, buffers, detector,
DAC and OTA through signoff at the corner, fits the model's parameters, runs the model and a short
closed loop of the same transistors, and prints the difference of their locked Vtune
(``model_vtune``). ``make model-test`` runs the model's 13 self-checking cases: the open-loop
imbalance's sign change at the centre, the closed-loop imbalance falling as the OTA's gain rises,
lock at 2, 4 and 6 GHz, no LO, an LO at 1.5 and 7 GHz, en pulsed low during calibration and during
lock, the trim ends, a trim sweep and a stopped clock. One case stays a listed miss: at 7 GHz done
rises with the imbalance still at 0.74 dB. The ``sar`` bench runs the SAR's self-checking bench
around the model (``sar_bench``) and a reset test that counts unknown outputs (``sar_reset``).
``make sweep`` steps the model across 2 to 6 GHz at each corner for the datasheet (doc/datasheet.md).

## SAR flow

``make flow`` takes lmq_sar through the kit's stock OpenROAD flow on sg13g2_stdcell with the slow
(1.08 V, 125 C) and fast (1.32 V, −40 C) libraries, a 5% derate and a 10 ns clock, and prints the
routing violations and the worst setup and hold slack (bench ``flow``, flow/run.py). The routed
SAR has a die of 28,686 um² and a core of 17,718 um² with 459 cells (a ``make flow`` run on the RTL
of commit 1d18dae). In the whole run of commit
df698c0 it had no violation, 0.60 ns of setup slack and 0.10 ns of hold slack; a separate
``make flow`` on the same RTL read 0.21 and 0.11 ns.

## Use

`make sim` calibrates and locks the whole macro at one corner and prints the phase error, the
amplitude imbalance and Vtune (`make sim CORNER=ss_cold FIN=6e9`; `TEMP=` overrides the corner's
temperature). `make cal CORNER=tt` prints the trim code and the residual offset in dB. `make layout`
draws the core into build/layout with `klayout -b`; `make drc lvs pex` checks it.
`make flow`, `make model-test` and `make sweep` are described above. `make test` runs the unit
tests of the measurement scripts and then `signoff run` on every configuration in signoff/, which
is what CI runs through `.ci/run`.

The project needs these tools, as installed on the chip machine: ngspice 45 with XSPICE and
Verilator support (`ngspice vlnggen`), Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, Netgen, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with NumPy and pytest (and matplotlib for `make sweep`), and `signoff`, the project's sign-off
command. signoff judges every row of the specification from the project's benches; only a run
whose last line is SIGNOFF PASS is signed off. signoff/pending lists every figure that is not met
yet and every part of the specification that is not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the hierarchy lmq_core and lmq_top |
| rtl/ | the SAR in SystemVerilog and its wrapper for ngspice's d_cosim |
| benches/ | ngspice decks and the scripts that turn their waveforms into figures |
| layout/ | the KLayout script that draws the core, and its plot |
| model/ | the real-number model, its self-checking bench and the SAR's bench |
| flow/ | the SAR's OpenROAD configuration and the script that reads its reports |
| sweep/ | the model sweep and the datasheet's plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the crossing runs, the integration settings and the log of design failures |
| tests/ | unit tests of the measurement scripts |
