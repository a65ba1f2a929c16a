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

## Results

RESULTS_TABLE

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
