lewmark-quad model fit, filter balance and buffer gain against vtune
.include $ROOT/netlist/lmq_core.spice
.csparam supply={vdd}
.csparam vt_step={vt_step}
.csparam vt_top={vt_top}

vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vlow low 0 0
vhigh high 0 {vdd}

vlop lo_p_src 0 dc 0.3 ac 0.5
vlon lo_n_src 0 dc 0.3 ac 0.5 180
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
vtune vtune 0 0

* the core as in the loop, detector in normal mode, trim at code 32
xcore lo_p lo_n i_p i_n q_p q_n vtune low det_p det_n load_p load_n nb_cml nb_det vdd 0 lmq_core
xdac high low low low low low low load_p load_n nb_dac vdd 0 lmq_dac
.include $ROOT/benches/mixer_load.inc

.control
set num_threads=1
set wr_singlescale
set appendwrite
save xcore.ip xcore.in xcore.qp xcore.qn i_p i_n q_p q_n

* vtune 0, then a grid up to vt_top
let volts = 0
while volts le vt_top
  alter vtune dc=$&volts
  ac dec 60 0.3e9 100e9
  let filter_i = v(xcore.ip) - v(xcore.in)
  let filter_q = v(xcore.qp) - v(xcore.qn)
  let balance = db(filter_q) - db(filter_i)
  let gain_i = abs(v(i_p) - v(i_n)) / abs(filter_i)
  let gain_q = abs(v(q_p) - v(q_n)) / abs(filter_q)
  let vt_now = volts + 0 * balance
  wrdata model_ppf.dat vt_now balance gain_i gain_q
  if volts lt 0.4
    let volts = 0.4
  else
    let volts = volts + vt_step
  end
end
.endc
.end
