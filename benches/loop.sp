lewmark-quad tuning loop, charge step onto cint once locked
.include $ROOT/netlist/lmq_core.spice
.include $ROOT/netlist/lmq_top.spice
.include $ROOT/benches/macro_harness.inc
.param fin=4e9
.param tstep={0.05/fin}

* 20 fc onto vtune at 540 ns, once done has risen
ikick 0 xdut.vtune pulse(0 20u 540n 20p 20p 1n 1)
vmark kick 0 pulse(0 1 540n 20p 20p 1n 1)

.options method=gear reltol=1e-4
.tran {tstep} 690n 0 {tstep}

.control
set num_threads=1
save v(xdut.vtune) v(kick) v(xdut.rst)
run
wrdata loop.dat v(xdut.vtune) v(kick) v(xdut.rst)
.endc
.end
