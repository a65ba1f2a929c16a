lewmark-quad enable with no lo
.include $ROOT/netlist/lmq_top.spice
.include $ROOT/benches/macro_harness.inc
.param fin=4e9
* the lo driver is off: both sources at 0 v behind their 50 ohm
.param lo_cm=0 lo_peak=0

* KLU factors the extracted core's matrix about seven times faster than the default solver, with
* the same printed figures (doc, Integration settings)
.options method=trap reltol=1e-3 klu
.tran 20p 340n 0 20p

.control
set num_threads=1
save v(xdut.vtune) v(xdut.rst) v(xdut.cal) v(en) v(done)
run
wrdata nolo.dat v(xdut.vtune) v(xdut.rst) v(xdut.cal) v(en) v(done)
.endc
.end
