loop sign at vtune held to 0 V, detector and parked OTA
.param fin=4e9

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vlop lo_p_src 0 sin(0.3 0.1 {fin})
vlon lo_n_src 0 sin(0.3 -0.1 {fin})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* trim at mid code, cal off, vtune held by rst, ota parked, az released at 29 ns
vhigh high 0 {vdd}
vlow low 0 0
vaz az 0 pwl(0 {vdd} 29n {vdd} 29.05n 0)
xcore lo_p lo_n i_p i_n q_p q_n vtune low det_p det_n load_p load_n nb_cml nb_det vdd 0 lmq_core
xdac high low low low low low low load_p load_n nb_dac vdd 0 lmq_dac
xota det_p det_n ota_out ota_mirror vtune high high az nb_ota vdd 0 lmq_ota
xbias ibias nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

.include $ROOT/benches/mixer_load.inc

.options method=trap reltol=1e-3
.tran 10p 31n 0 10p

.control
set num_threads=1
save det_p det_n ota_out vtune
run
let det = v(det_p) - v(det_n)
meas tran det_v avg det from=25n to=29n
meas tran out_start find v(ota_out) at=29.1n
meas tran out_end find v(ota_out) at=29.3n
meas tran vtune_v avg v(vtune) from=25n to=31n
let det_diff_mv = det_v*1e3
let ota_slope_mv_per_ns = (out_end - out_start)*1e3/0.2
let vtune_mv = vtune_v*1e3
echo "det_diff_mv = $&det_diff_mv"
echo "ota_slope_mv_per_ns = $&ota_slope_mv_per_ns"
echo "vtune_mv = $&vtune_mv"
.endc
.end
