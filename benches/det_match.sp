lmq_det squarer gain match and offset without signal
.param fin=4e9
.param ai=0
.param aq=0
.param vcm=0.85

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

vip sip 0 sin({vcm} {ai/2} {fin} 0 0 0)
vin sin 0 sin({vcm} {-ai/2} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {aq/2} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-aq/2} {fin} 0 0 90)
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal 0 0
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

vb5 b5 0 {vdd}
vb0 b0 0 0
vhalf half 0 0
xdac b5 b0 b0 b0 b0 b0 half load_p load_n nb_dac vdd 0 lmq_dac

.options method=gear reltol=1e-4
.save v(det_p) v(det_n)

.control
set num_threads=1
tran 2p 40n 0 2p
let diff = v(det_p) - v(det_n)
meas tran quiet avg diff from=34n to=40n
alterparam ai = 0.075
reset
tran 2p 40n 0 2p
let diff = v(det_p) - v(det_n)
meas tran ionly avg diff from=34n to=40n
alterparam ai = 0
alterparam aq = 0.075
reset
tran 2p 40n 0 2p
let diff = v(det_p) - v(det_n)
meas tran qonly avg diff from=34n to=40n
let gain_i = tran1.quiet - tran2.ionly
let gain_q = tran3.qonly - tran1.quiet
let gain_mismatch_pct = 200*(gain_q - gain_i)/(gain_q + gain_i)
let quiet_offset_mv = tran1.quiet*1e3
let gain_i_mv = gain_i*1e3
let gain_q_mv = gain_q*1e3
echo "gain_i_mv = $&gain_i_mv"
echo "gain_q_mv = $&gain_q_mv"
echo "gain_mismatch_pct = $&gain_mismatch_pct"
echo "quiet_offset_mv = $&quiet_offset_mv"
.endc
.end
