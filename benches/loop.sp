lewmark-quad tuning loop, tones of current injected onto vtune
.param fin=4e9
.param tstep={0.05/fin}

* the closed-loop window ends at tpark, the open-loop one starts 2 ns later
.param trelease=5n
.param tpark=402n

vdd vdd 0 {vdd}
ibias vdd ibias 20u

* lo, 200 mv peak differential emf, 50 ohm a side, 0.3 v common mode
vlop lo_p_src 0 sin(0.3 0.1 {fin})
vlon lo_n_src 0 sin(0.3 -0.1 {fin})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

xcore lo_p lo_n i_p i_n q_p q_n vtune cal det_p det_n load_p load_n nb_cml nb_det vdd 0 lmq_core
xdac trim5 trim4 trim3 trim2 trim1 trim0 half load_p load_n nb_dac vdd 0 lmq_dac
xota det_p det_n ota_out ota_mirror vtune rst park az nb_ota vdd 0 lmq_ota
xbias ibias nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* the comparator loads the ota's nodes; its clock stays low
xcmp ota_out ota_mirror clk_cmp az nb_ota cmp cmp_n vdd 0 lmq_cmp
xbclk clk_cmp low vdd 0 sg13g2_buf_1

* a parked copy of the ota and its comparator, fed the detector's outputs through ideal buffers
* with its output held at vtune, so its current gives the ota's gm and mirror pole at the lock point
edetp copy_p 0 det_p 0 1
edetn copy_n 0 det_n 0 1
eheld held 0 vtune 0 1
vcopy held copy_out 0
xotacopy copy_p copy_n copy_out copy_mirror copy_vtune high high low nb_ota vdd 0 lmq_ota
xcmpcopy copy_out copy_mirror clk_cmp low nb_ota copy_cmp copy_cmp_n vdd 0 lmq_cmp
.include $ROOT/benches/mixer_load.inc

* control lines from sources behind 50 ohm through kit buffers, trim at mid code
vhigh high_src 0 {vdd}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50
vrst rst_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
rrst rst_src rst_in 50
vpark park_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0 {tpark} 0 {tpark+50p} {vdd})
rpark park_src park_in 50
xbrst rst rst_in vdd 0 sg13g2_buf_1
xbpark park park_in vdd 0 sg13g2_buf_1
xbaz az low vdd 0 sg13g2_buf_1
xbcal cal low vdd 0 sg13g2_buf_1
xbhalf half high vdd 0 sg13g2_buf_1
xbt5 trim5 high vdd 0 sg13g2_buf_1
xbt4 trim4 low vdd 0 sg13g2_buf_1
xbt3 trim3 low vdd 0 sg13g2_buf_1
xbt2 trim2 low vdd 0 sg13g2_buf_1
xbt1 trim1 low vdd 0 sg13g2_buf_1
xbt0 trim0 low vdd 0 sg13g2_buf_1

* tones on a 10 mhz grid, each about 2 mv on the 2 pf of cint with the loop open
* the phases are spread to keep the peak of their sum low
iinj10 0 inject sin(0 0.25u 10meg 0 0 90)
iinj20 0 inject sin(0 0.5u 20meg 0 0 30)
iinj30 0 inject sin(0 0.75u 30meg 0 0 150)
iinj50 0 inject sin(0 1.25u 50meg 0 0 270)
iinj70 0 inject sin(0 1.75u 70meg 0 0 210)
vinject inject vtune 0

* KLU factors the extracted core's matrix about seven times faster than the default solver, with
* the same printed figures (doc, Integration settings)
.options method=trap reltol=1e-3 klu
.tran {tstep} {tpark+104n} 0 {tstep}

.control
set num_threads=1
save v(vtune) i(vinject) v(park) v(rst) v(det_p) v(det_n) i(vcopy) v(i_p) v(i_n) v(q_p) v(q_n)
run
wrdata loop.dat v(vtune) i(vinject) v(park) v(rst) v(det_p) v(det_n) i(vcopy) v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
