lewmark-quad model fit, filter and buffers with the lo at a held vtune
.include $ROOT/netlist/lmq_core.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vlow low 0 0
vhigh high 0 {vdd}

vlop lo_p_src 0 sin(0.3 {lo_amplitude/2} {lo_freq})
vlon lo_n_src 0 sin(0.3 {-lo_amplitude/2} {lo_freq})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
vtune vtune 0 {vt_hold}

xcore lo_p lo_n i_p i_n q_p q_n vtune low det_p det_n load_p load_n nb_cml nb_det vdd 0 lmq_core
xdac high low low low low low low load_p load_n nb_dac vdd 0 lmq_dac
.include $ROOT/benches/mixer_load.inc

.options method=trap reltol=1e-3
.tran {0.05/lo_freq} 10n 0 {0.05/lo_freq}

.control
set num_threads=1
set wr_singlescale
save xcore.ip xcore.in xcore.qp xcore.qn i_p i_n q_p q_n
run
let filter_i = v(xcore.ip) - v(xcore.in)
let filter_q = v(xcore.qp) - v(xcore.qn)
let i_out = v(i_p) - v(i_n)
let q_out = v(q_p) - v(q_n)
let out_cm = (v(i_p) + v(i_n) + v(q_p) + v(q_n)) / 4
wrdata model_buffer.dat filter_i filter_q i_out q_out out_cm
.endc
.end
