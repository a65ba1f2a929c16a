lewmark-quad model check, tuning loop of the transistors released from 0 v
.include $ROOT/netlist/lmq_core.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* lo_amplitude is the peak differential emf, 50 ohm a side
vlop lo_p_src 0 sin(0.3 {lo_amplitude/2} {lo_freq})
vlon lo_n_src 0 sin(0.3 {-lo_amplitude/2} {lo_freq})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

xcore lo_p lo_n i_p i_n q_p q_n vtune cal det_p det_n load_p load_n nb_cml nb_det vdd 0 lmq_core
xdac trim5 trim4 trim3 trim2 trim1 trim0 half load_p load_n nb_dac vdd 0 lmq_dac
xota det_p det_n ota_out ota_mirror vtune rst park az nb_ota vdd 0 lmq_ota
.include $ROOT/benches/mixer_load.inc

* the comparator loads the ota's nodes; its clock stays low
xcmp ota_out ota_mirror clk_cmp az nb_ota cmp cmp_n vdd 0 lmq_cmp
xbclk clk_cmp low vdd 0 sg13g2_buf_1

* control lines through kit buffers, trim at code 32 with the half cell low
* rst, park and az fall together at the release, as the sar drives them
vhigh high_src 0 {vdd}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50
vrel release_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
rrel release_src release 50
xbrst rst release vdd 0 sg13g2_buf_1
xbpark park release vdd 0 sg13g2_buf_1
xbaz az release vdd 0 sg13g2_buf_1
xbcal cal low vdd 0 sg13g2_buf_1
xbhalf half low vdd 0 sg13g2_buf_1
xbt5 trim5 high vdd 0 sg13g2_buf_1
xbt4 trim4 low vdd 0 sg13g2_buf_1
xbt3 trim3 low vdd 0 sg13g2_buf_1
xbt2 trim2 low vdd 0 sg13g2_buf_1
xbt1 trim1 low vdd 0 sg13g2_buf_1
xbt0 trim0 low vdd 0 sg13g2_buf_1

.options method=trap reltol=1e-3
.csparam t_first={t_first}
.csparam t_check={t_check}
.csparam t_stop={t_stop}
.csparam settle_stop={settle_stop}
.tran {0.05/lo_freq} {t_stop} 0 {0.05/lo_freq}

* the run pauses at t_first and every t_check after it, and ends once the 2 ns means of
* vtune 20 ns apart differ by less than settle_stop; a slow corner runs on to t_stop
.control
set num_threads=1
set wr_singlescale
save vtune i_p i_n q_p q_n
let check = t_first
stop when time > $&check
run
while check lt t_stop
  let late = (time ge check - 2e-9) * (time le check)
  let early = (time ge check - 22e-9) * (time le check - 20e-9)
  let drift = abs(mean(v(vtune) * late) / mean(late) - mean(v(vtune) * early) / mean(early))
  echo "check $&check drift $&drift"
  if drift lt settle_stop
    break
  end
  let const.check = const.check + t_check
  delete all
  stop when time > $&const.check
  resume
end
let i_out = v(i_p) - v(i_n)
let q_out = v(q_p) - v(q_n)
wrdata model_loop.dat v(vtune) i_out q_out
.endc
.end
