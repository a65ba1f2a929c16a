lmq_det level on the calibration node and offset there
.param fin=4e9
.param swing=0.36
.param vcm={vdd-0.2}
.param calmode=0
.csparam tmax={1/(25*fin)}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* balanced i and q: their equal sum is 3 db below either, whatever the split
vip sip 0 sin({vcm} {swing/4} {fin} 0 0 0)
vin sin 0 sin({vcm} {-swing/4} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {swing/4} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-swing/4} {fin} 0 0 90)
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

* cal through a kit inverter with a real edge
vcals cal_src 0 {calmode*vdd}
xcalbuf cal_bar cal_src vdd 0 sg13g2_inv_1
xcalinv cal cal_bar vdd 0 sg13g2_inv_1
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

vb5 b5 0 {vdd}
vb0 b0 0 0
xdac b5 b0 b0 b0 b0 b0 b0 load_p load_n nb_dac vdd 0 lmq_dac

.options method=trap reltol=1e-3
.save v(xdet.xip) v(xdet.xin) v(xdet.xqp) v(xdet.xqn) v(det_p) v(det_n)

.control
set num_threads=1
tran $&tmax 24n 0 $&tmax
let gate_i = v(xdet.xip) - v(xdet.xin)
meas tran lock_pp pp gate_i from=19n to=24n
alterparam calmode = 1
reset
tran $&tmax 24n 0 $&tmax
let gate_i = v(xdet.xip) - v(xdet.xin)
let gate_q = v(xdet.xqp) - v(xdet.xqn)
let diff = v(det_p) - v(det_n)
meas tran cal_pp pp gate_i from=19n to=24n
meas tran cal_q_pp pp gate_q from=19n to=24n
meas tran cal_diff avg diff from=19n to=24n
let cal_level_db = 20*log10(cal_pp/tran1.lock_pp)
let cal_loss_db = cal_level_db + 3.0103
let cal_offset_mv = cal_diff*1e3
echo "cal_level_db = $&cal_level_db"
echo "cal_loss_db = $&cal_loss_db"
echo "cal_offset_mv = $&cal_offset_mv"
.endc
.end
