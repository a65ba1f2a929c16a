lewmark-quad calibration, ending at the release of the loop
.include $ROOT/netlist/lmq_top.spice
.include $ROOT/benches/macro_harness.inc
.param fin=4e9
* nominal lo, 200 mv peak differential emf at a 0.3 v common mode
.param lo_cm=0.3 lo_peak=0.1
.param tstep={0.05/fin}

* KLU factors the extracted core's matrix about seven times faster than the default solver, with
* the same printed figures (doc, Integration settings)
.options method=trap reltol=1e-3 klu
.tran {tstep} 150n 0 {tstep}

.control
set num_threads=1
save v(xdut.det_p) v(xdut.det_n) v(i_p) v(i_n) v(q_p) v(q_n) v(en) v(xdut.az) v(xdut.cal) v(xdut.half) v(xdut.rst) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(clk) v(xdut.ota_out) v(xdut.xota.cref)
run
wrdata cal.dat v(xdut.det_p) v(xdut.det_n) v(i_p) v(i_n) v(q_p) v(q_n) v(en) v(xdut.az) v(xdut.cal) v(xdut.half) v(xdut.rst) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(clk) v(xdut.ota_out) v(xdut.xota.cref)
.endc
.end
