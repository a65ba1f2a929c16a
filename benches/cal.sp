lewmark-quad calibration, ending at the release of the loop
.include $ROOT/netlist/lmq_core.spice
.include $ROOT/netlist/lmq_top.spice
.include $ROOT/benches/macro_harness.inc
.param fin=4e9
.param tstep={0.05/fin}

.options method=gear reltol=1e-4
.tran {tstep} 245n 0 {tstep}

.control
set num_threads=1
save v(xdut.det_p) v(xdut.det_n) v(i_p) v(i_n) v(q_p) v(q_n) v(en) v(xdut.az) v(xdut.cal) v(xdut.half) v(xdut.rst) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
run
wrdata cal.dat v(xdut.det_p) v(xdut.det_n) v(i_p) v(i_n) v(q_p) v(q_n) v(en) v(xdut.az) v(xdut.cal) v(xdut.half) v(xdut.rst) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.endc
.end
