lmq_det input load and i to q coupling
.param vcm={vdd-0.2}
.param calmode=0

vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* only ip is driven, the other inputs sit behind their 300 ohm
vip sip 0 dc {vcm} ac 1
vin sin 0 {vcm}
vqp sqp 0 {vcm}
vqn sqn 0 {vcm}
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal 0 {calmode*vdd}
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdd 0 lmq_det

.control
set num_threads=1
ac lin 3 2e9 6e9
let yin = (v(sip) - v(ip))/300/v(ip)
let cin = imag(yin)/(2*pi*frequency)*1e15
let couple = db(v(qp)/v(ip))
let couple_n = db(v(qn)/v(ip))
let cin_ff_2g = cin[0]
let cin_ff_6g = cin[2]
let i_to_q_db_6g = couple[2]
let i_to_qn_db_6g = couple_n[2]
echo "cin_ff_2g = $&cin_ff_2g"
echo "cin_ff_6g = $&cin_ff_6g"
echo "i_to_q_db_6g = $&i_to_q_db_6g"
echo "i_to_qn_db_6g = $&i_to_qn_db_6g"
.endc
.end
