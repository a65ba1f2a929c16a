lewmark-quad calibration and lock, ending about 100 ns after done
.include $ROOT/netlist/lmq_top.spice
.include $ROOT/benches/macro_harness.inc
.param fin=4e9
* nominal lo, 200 mv peak differential emf at a 0.3 v common mode
.param lo_cm=0.3 lo_peak=0.1
.param tstep={0.05/fin}

* KLU factors the extracted core's matrix about seven times faster than the default solver, with
* the same printed figures (doc, Integration settings)
.options method=trap reltol=1e-3 klu
.tran {tstep} 560n 0 {tstep}

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vtune) v(xdut.rst) v(en) v(done) i(vdd) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
run
wrdata lock.dat v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vtune) v(xdut.rst) v(en) v(done) i(vdd) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.endc
.end
