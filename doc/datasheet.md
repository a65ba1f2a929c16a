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
| done | out | CMOS | high once trimmed, locked and recovered from the lock check |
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
ngspice (``sar_smoke``) and of the lock bench at every corner.

## Specification rows

All figures below are from the schematic, from one whole `.ci/run` in a fresh clone of commit
df698c0 with an empty HOME, except the filter and buffer block rows, which come from
`signoff sim` runs of ppf and cml_gain at the four corners after their decks were mended (they had
still instantiated the removed wire-load cell in that run). On the drawn core, extracted and
folded (whole run of commit b0a6b38), done never rises at ss_cold and ss_hot (4 and 6 GHz) and at
tt, 6 GHz, and the imbalance reads 0.83 dB at tt, 4 GHz; the README gives those figures, and
signoff/pending every row that the drawn core misses. The macro is not yet usable at those
corners.

| row | limit | tt 2 / 4 / 6 GHz | ss_cold | ss_hot | ff_cold | met |
|---|---|---|---|---|---|---|
| phase error (deg) | ±2.5 | −0.59 / −0.24 / −0.07 | −0.50 / −0.01 / −0.05 | −0.43 / −0.10 / −0.35 | −0.72 / −0.43 / −0.19 | yes |
| imbalance (dB) | ±0.5 | +0.01 / +0.04 / +0.14 | +0.01 / +0.13 / +0.49 | +0.02 / +0.17 / +0.91 | +0.00 / +0.01 / +0.04 | no (ss_hot, 6 GHz) |
| swing (mVpp) | ≥ 300 | 561 / 448 / 333 | 699 / 501 / 345 | 565 / 406 / 276 | 563 / 468 / 351 | no (ss_hot, 6 GHz) |
| enable to within 0.1 dB, 4 GHz (ns) | ≤ 500 | 420 | 421 | 229 | 434 | yes |
| Vtune at release (mV) | clean start | −1.15 / −1.15 / −1.18 | −0.94 / −0.96 / −0.95 | −0.92 / −0.92 / −0.93 | −1.47 / −1.44 / −1.43 | yes |
| done after en (ns) | ≤ 450 | 443 in every run | 443 | 443 | 443 | yes |
| loop phase margin (deg) | ≥ 45 | 43.7 / 48.8 / 71.4 | 39.2 / 51.4 / none | 57.5 / 70.9 / none | 38.2 / 27.6 / 48.4 | no |
| model against transistors, locked Vtune, 4 / 6 GHz (mV) | ≤ 30 | 1.5 / 1.9 | 2.8 / 0.5 | 0.8 / 2.7 | 1.6 / 2.6 | yes |

| row at tt | limit | figure | met |
|---|---|---|---|
| power at 6 GHz | ≤ 22 mW | 13.6 mW | yes |
| image rejection at 4 GHz | ≥ 28.8 dB (35 stretch) | 49.9 dB | yes |
| phase error, 30 mismatch samples, mean ± 3 sigma | ±3.5 deg | −2.40 to +1.74 deg | yes |
| imbalance, 30 mismatch samples | ±0.5 dB | −0.47 to +0.50 dB | yes |
| detector offset after trim, 40 samples | ±0.1 dB | 5 samples print no figure | no |
| SAR bench failures, unknown outputs after reset | 0, 0 | 0, 0 | yes |
| SAR flow: violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 0.60 ns, 0.10 ns | yes |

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
extraction in signoff/core.toml (plot by layout/plot.py).

![Layout of lmq_core](lmq_core.png)

## Integration notes

Drive lo_p and lo_n from a 50 ohm source at 0.3 V common mode; the filter takes its common mode
from the LO. Feed 20 uA into ibias. Hold en low until vdd, ibias and clk are stable; en low
returns every output to its reset value at once, without a clock.

Done low means that the macro has not calibrated and locked. With no LO at enable the pre-check
fails, the calibration restarts, vtune stays at 0 V and done stays low (``nolo`` on the
transistors at tt; one restart every 120 ns in the model's no-LO case). An
LO outside 2 to 6 GHz is outside the specification: in the model, 1.5 GHz locks, and at 7 GHz done
rises with the imbalance still at 0.74 dB, because the lock check's four trim steps are several
dB of imbalance where the detector's sensitivity is low. The outputs are valid only while done is
high.

The receiver's noise from the LO path is not characterised: ngspice has no periodic noise
analysis, and no .noise estimate of the buffers has been run.
