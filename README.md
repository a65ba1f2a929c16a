# lewmark-quad

lewmark-quad is a self-calibrating quadrature LO generator for the 2 to 6 GHz I/Q Doppler
receiver of a motion-sensor chip, in IHP SG13G2, delivered as a hard macro. A differential LO
drives a single-stage RC polyphase filter whose low-pass branch gives I and whose high-pass branch
gives Q. The two are 90 degrees apart at any RC, but equal in amplitude only at the filter's centre
frequency, so a loop measures |Q|² − |I|² and tunes the filter resistors until the two match. Each
resistor is an rppd in parallel with an sg13_lv NMOS in triode whose gate follows Vtune. At enable a
SAR trims the detector's offset, releases the loop from Vtune = 0, and raises done once a lock check
passes.

``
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
``

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice with
the IHP SG13G2 models, with estimated wire loads, by `signoff run signoff/lewmark_quad.toml`
(a whole `.ci/run` in a fresh clone of commit 00bfb9f, which differs from the present one only in
the pending list, the loop bench's check that the loop was released, and a unit setting of the
OTA bench). The lock bench calibrates
and locks the whole macro from enable, with the SAR's logic co-simulated through d_cosim.

| figure (lock bench) | tt 2 GHz | tt 4 GHz | tt 6 GHz | ff_cold 4 GHz | ss_hot 4 GHz | limit |
|---|---|---|---|---|---|---|
| phase error (deg) | −0.24 | −0.39 | −0.50 | −1.12 | +0.01 | ±2.5 |
| imbalance (dB) | 0.00 | +0.04 | +0.16 | +0.03 | +0.44 | ±0.5 |
| image rejection (dB) | 53.7 | 48.1 | 40.0 | 40.1 | 31.8 | 28.8 at tt |
| swing (mVpp differential) | 768 | 500 | 327 | 564 | 397 | 300 |
| enable to within 0.1 dB (ns) | 550 | 552 | 528 | 555 | 530 | 500 at 4 GHz |
| power (mW) | 10.8 | 10.7 | 10.7 | 13.5 | 7.9 | 22 at tt, 6 GHz |
| locked Vtune (V) | 0.736 | 0.803 | 0.841 | 0.770 | 0.835 | |

The loop locks at every frequency at tt and ff_cold. At ss_hot it locks at 2 and 4 GHz but at
6 GHz the OTA runs out of range (5.7 dB of imbalance). At ss_cold the calibration never hands over
to the loop, because the comparator misreads the trial decisions there (see the failures log).
Of 30 fixed-seed mismatch samples at tt, 4 GHz, 15 calibrate and lock, with phase errors from
−2.1 to +1.5 degrees. The other 15 have a detector offset beyond the trim's range, and the logic
keeps recalibrating.

The cal bench trims the detector on its calibration node and reads the result in dB by its own
sensitivity. Over 10 fixed-seed mismatch samples a corner, 6 of 10 finish the search at tt,
ss_hot and ff_cold, with residuals from −0.33 to +0.20 dB and untrimmed offsets from −0.76 to
+2.88 dB. The rest have offsets beyond the trim's range. The loop bench, a charge step onto Cint
once locked, gives 62.8 degrees of margin at ff_cold, 2 GHz and 28.9 degrees at ss_hot, 2 GHz.
At tt the recovery does not fit the one-pole loop model, so no margin is printed there.

| block figure (block benches, every corner) | worst | limit |
|---|---|---|
| filter phase error at balance, open loop (`ppf`) | −1.01 deg (ff_cold, 6 GHz) | ±1.0 |
| filter centre at Vtune = 0 (`ppf`) | 1.49 GHz (ff_cold) | 1.75 |
| filter centre at VDD − 0.15 V (`ppf`) | 6.17 GHz (ss_cold) | 6.6 |
| detector sensitivity (`det_gain`) | 7.7 mV/dB (ss_hot, 6 GHz); 21.99 at tt, 4 GHz | 30 |
| detector ripple at a 2 GHz LO (`det_ripple`, ff_cold) | 0.16 mV | 5 |
| I to Q coupling through the detector, 6 GHz (`det_input`) | −56.2 dB | −40 |

The open items, each with its best figure, are in signoff/pending.

One lock run at ss_cold, 6 GHz took about 580 s (the wall time of its run folder in the same run,
one ngspice thread on one of 8 busy cores, 124,038 time
points), against a budget of 180 s. The whole `.ci/run` on this 8-core machine took
75 minutes of wall time and 571 CPU minutes (the same run of commit 00bfb9f, `time bash .ci/run`),
against an aim of 30 minutes. On a 2-core machine it would not finish within CI's 120 minutes.


## Use

`make sim` calibrates and locks the whole macro at one corner and prints the phase error, the
amplitude imbalance and Vtune (`make sim CORNER=ss_cold FIN=6e9`; `TEMP=` overrides the corner's
temperature). `make cal CORNER=tt` prints the trim code and the residual offset in dB. `make test`
runs the unit tests of the measurement scripts and then `signoff run` on every configuration in
signoff/, which is what CI runs through `.ci/run`.

The project needs these tools, as installed on the chip machine: ngspice 45 with XSPICE and
Verilator support (`ngspice vlnggen`), Verilator, Icarus Verilog, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. signoff
judges every row of the specification from the project's benches; only a run whose last line is
SIGNOFF PASS is signed off. signoff/pending lists every figure that is not met yet and every part of
the specification that is not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the hierarchy lmq_core and lmq_top |
| rtl/ | the SAR in SystemVerilog and its wrapper for ngspice's d_cosim |
| benches/ | ngspice decks and the scripts that turn their waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the log of design failures |
| tests/ | unit tests of the measurement scripts |
