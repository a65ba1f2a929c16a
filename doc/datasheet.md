# lewmark-quad datasheet

lewmark-quad generates quadrature LO signals from 2 to 6 GHz for an I/Q receiver, in IHP SG13G2,
as a hard macro. A differential LO drives a single-stage RC-CR polyphase filter. Its I and Q
outputs are 90 degrees apart at any RC value, and equal in amplitude only at the filter's centre,
so an amplitude detector (two Gilbert squarers, |Q|² − |I|²) and an integrating OTA tune the
filter's resistors until the amplitudes match. Each resistor is an rppd in parallel with an
sg13_lv NMOS in triode whose gate follows Vtune. After enable, a SAR trims the detector's offset
through a 6-bit current DAC, releases the loop from Vtune = 0 V, checks the lock and raises done.
CML buffers drive the mixer switches.

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| lo_p, lo_n | in | sine at 0.3 V DC, 50 ohm a side | LO, 2 to 6 GHz, 200 mV peak differential EMF nominal |
| i_p, i_n, q_p, q_n | out | CML near VDD − 0.2 V | quadrature LO, each loaded by two 10u/0.13u NMOS gates and 10 fF |
| en | in | CMOS | high starts calibration and lock, low resets every output |
| clk | in | CMOS, 100 MHz | clock of the SAR and the comparator |
| done | out | CMOS | high once the lock check has passed |
| ibias | in | 20 uA into the pin | reference current |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | −40 to 85 C |
| LO frequency | 2 to 6 GHz |
| LO common mode | 0.3 V, set by the source |
| clock | 100 MHz |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C, slow passives), ss_hot
(1.08 V, 85 C, slow passives) and ff_cold (1.32 V, −40 C, fast passives).

## Sequence

| step | time after en rises | what happens |
|---|---|---|
| synchronise and settle | 0 to 45 ns | detector inputs on the calibration node, OTA auto-zeroed, vtune held at 0 V |
| offset search | 45 to 105 ns | one trim bit a cycle, MSB first, with a half-cycle auto-zero and a half-cycle integration |
| half step and pre-check | 105 to 133 ns | half-step cell set, cal cleared, Q must read above I at trim − 2 |
| lock | 133 to 383 ns | loop closed from Vtune = 0 V |
| lock check | 383 to 413 ns | OTA parked, detector read at trim ± 4 |
| recover | 413 to 443 ns | loop closed again while it takes back the unparking kick |
| locked | from 443 ns | done high, the comparator's clock gated off |

A failed pre-check, a final trim code outside 4 to 59 or a lock check that fails until 200
cycles have passed restarts the calibration from en. The times are those of the SAR bench in
ngspice (``sar_smoke``) and of the lock bench wherever done rises. They hold only when en has
stayed low for the wait after power-up given under Integration notes.

## Specification rows

The sign-off judges the lock, cal, loop and no-LO rows on the drawn core, extracted by Magic for
capacitance and folded, with the other blocks as schematics. The figures below come from that
netlist in one whole `.ci/run` in a fresh clone of commit 964c99f with an empty HOME, and the
column "met" judges them. The whole `.ci/run` of commit 08b8359, whose layout adds a substrate
tie on each buffer's axis, printed the same figures to the digits shown. "none" marks a run in
which done never rose, so the run printed no lock figure, or a loop run that gave no margin. The
column "schematic" gives the verdict and the worst figure of the same row on the schematic core,
from the whole run of commit df698c0 (filter and buffer rows from `signoff sim` runs of ppf and
cml_gain after their decks were mended). The macro is not yet usable on the drawn core: done never rises at ss_cold and ss_hot (4 and 6 GHz)
and at tt, 6 GHz.

| row | limit | tt 2 / 4 / 6 GHz | ss_cold | ss_hot | ff_cold | met | schematic |
|---|---|---|---|---|---|---|---|
| phase error (deg) | ±2.5 | −1.60 / −2.03 / none | −1.74 / none / none | −1.35 / none / none | −1.72 / −2.15 / −3.62 | no | yes, −0.72 |
| imbalance (dB) | ±0.5 | +0.15 / +0.83 / none | +0.15 / none / none | +0.22 / none / none | +0.19 / +0.38 / +2.05 | no | no, +0.91 at ss_hot, 6 GHz |
| swing (mVpp) | ≥ 300 | 474 / 354 / none | 582 / none / none | 462 / none / none | 481 / 370 / 253 | no | no, 276 at ss_hot, 6 GHz |
| enable to within 0.1 dB, 4 GHz (ns) | ≤ 500 | 461 | none | none | 429 | no | yes, 434 |
| Vtune at release (mV) | ≤ 20 | −1.24 / −1.16 / none | −0.99 / none / none | −0.97 / none / none | −1.57 / −1.53 / −1.45 | no | yes, −1.47 |
| done after en (ns) | ≤ 450 | 443 / 443 / none | 443 / none / none | 443 / none / none | 443 / 443 / 443 | no | yes, 443 |
| loop phase margin (deg) | ≥ 45 | 65.9 / none / none | 62.4 / none / none | none / none / none | 57.2 / 68.2 / none | no | no, 27.6 at ff_cold, 4 GHz |
| model against transistors, locked Vtune, 4 / 6 GHz (mV) | ≤ 30 | 1.5 / 1.9 | 2.7 / 0.2 | 0.6 / 3.3 | 1.6 / 2.6 | yes (schematic blocks) | yes, 2.8 |

| row at tt | limit | figure | met | schematic |
|---|---|---|---|---|
| power at 6 GHz | ≤ 22 mW | none | no | yes, 13.6 mW |
| image rejection at 4 GHz | ≥ 28.8 dB (35 stretch) | 25.9 dB (−2.03 deg, +0.83 dB) | no | yes, 49.9 dB |
| phase error, 30 mismatch samples, mean ± 3 sigma | ±3.5 deg | none in 7 samples, −8.41 deg in sample 22 | no | yes, −2.40 to +1.74 deg |
| imbalance, 30 mismatch samples | ±0.5 dB | none in 7 samples, +6.84 dB in sample 22 | no | yes, −0.47 to +0.50 dB |
| detector offset after trim, 40 samples at four corners | ±0.1 dB | −11.86 dB worst (ff_cold sample 7, −0.41 dB before trim); none in 5 samples | no | no, 5 samples print no figure |
| SAR bench failures, unknown outputs after reset | 0, 0 | 0, 0 | yes | yes |
| SAR flow: violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 0.60 ns, 0.10 ns | yes | yes |

The model bench characterises the schematic blocks, not the drawn core, so its row is met on the
schematic alone. In the detector offset row the cal bench reads a sensitivity of 0.63 to
12.9 mV/dB on the drawn core at 4 GHz, so one trim step is 0.47 to 6.0 dB there, and one of the 35
samples that print lies within 0.1 dB (tt sample 6, +0.09 dB). The trim nulls the detector's and
the parked OTA's offsets together, so where the OTA's offset is large the detector alone reads
far from zero (ff_cold sample 7: −11.86 dB alone, −2.15 dB with the OTA's).

The open rows, with their analysis, are listed in signoff/pending of the same commit.

## Curves

The model sweep below steps the real-number model (model/lmq_model.sv) across 2 to 6 GHz at 41
points at each corner, with parameters fitted at that corner by the model bench (``make sweep``,
run on the working tree of commit df698c0; the model locks within −0.08 to −0.04 dB at every point). The model's filter is an ideal RC-CR pair, so it predicts no phase error; the phase
error is given only by the transistor runs in the table above. The dots on the Vtune plot are the
transistors' locked Vtune at 4 GHz from the same model bench runs.

![Locked imbalance against LO frequency, model](sweep_imbalance.png)

![Locked Vtune against LO frequency, model, with the transistor points](sweep_vtune.png)

A lock run from enable to done at tt, 4 GHz (lock bench on the schematic, `signoff sim` of commit
df698c0, plotted by sweep/plot_lock.py): vtune leaves 0 V at 133 ns, the lock check parks the
loop at 383 ns, and done rises at 443 ns.

![Lock transient at tt, 4 GHz](lock_tt_4g.png)

The drawn core, lmq_core, covers 221,558 um² (669.5 um by 330.9 um, run of commit b0a6b38). Its two buffers are mirrored
on the I/Q axis, with the filter above and the detector below. It passes signoff's DRC, LVS and
extraction in signoff/core.toml. Every part of its N+ Activ lies within LU.b's 20 um of a
substrate tie, by a KLayout region subtraction on the GDS of commit 08b8359 that is not part of
the sign-off; the kit's deck, which signoff runs, judges each active region whole (plot by
layout/plot.py).

![Layout of lmq_core](lmq_core.png)

## Integration notes

Drive lo_p and lo_n from a 50 ohm source at 0.3 V common mode; the filter takes its common mode
from the LO. Feed 20 uA into ibias. en low returns every output to its reset value at once,
without a clock.

Hold en low until clk is stable and for at least 3 us after vdd and ibias have reached their
levels. The bias lines come within 3 mV of their levels within 1.3 us, but the detector's output
common mode first rises to between 1.07 and 1.31 V and then falls slowly, and it comes within
10 mV of its level at 3 us only 1.7 to 2.4 us after power-up. After that wait the sequence takes
the times above. This was shown by start-up runs of the whole macro on the folded extraction of
the drawn core: the lock deck with vdd and ibias ramped from zero in 10 ns, the LO and clk
running from the start and en raised at 3 us, run through `signoff sim` on commit 964c99f (the
deck is not kept in the repository). At tt, 4 GHz and at ss_cold, ss_hot and ff_cold, 2 GHz the
loop was released 135 ns and done rose 445 ns after en, the lock bench's cycle counts with en
2 ns further from the next clock edge. At tt, 4 GHz the imbalance came within 0.1 dB of its
final value 461 ns after en, as in the lock bench.

An earlier en does not stop the macro, but it delays done and the trim is taken on a detector
that is still settling. Searches that end outside codes 4 to 59 restart the calibration until
the detector has settled enough. In a run of the same deck at tt, 4 GHz with en raised 100 ns
after the ramp, the loop was released 405 ns and done rose 715 ns after en, the trim code was 32
against 31 after the full wait, and the imbalance drifted from −0.02 dB 0.7 us after en to
−0.63 dB 1.8 us after en and was still falling.

done rises once the lock check has passed, that is once the parked detector reads opposite signs
at the trim code plus and minus four steps. Done high does not show that the balance rows are met,
because four trim steps are several dB of imbalance where the detector's sensitivity is low. On
the drawn core done rose 443 ns after en with the imbalance at +0.83 dB at tt, 4 GHz and at
+2.05 dB at ff_cold, 6 GHz, against the specification's 0.5 dB (lock bench, whole run of commit
964c99f). While done is low the lock check has not passed and the outputs are not valid. With no
LO at enable the pre-check fails, the calibration restarts, vtune stays at 0 V and done stays low
(``nolo`` on the transistors at tt; one restart every 120 ns in the model's no-LO case). An LO outside 2 to 6 GHz is outside the
specification. In the model 1.5 GHz locks, and at 7 GHz done rises with the imbalance still at
0.74 dB.

The receiver's noise from the LO path is not characterised: ngspice has no periodic noise
analysis, and no .noise estimate of the buffers has been run.
