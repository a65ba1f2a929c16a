lmq_det common-mode loop step and load pole
.param vcm={vdd-0.2}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* inputs at the buffer level, no lo
vip sip 0 {vcm}
vin sin 0 {vcm}
vqp sqp 0 {vcm}
vqn sqn 0 {vcm}
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal 0 0
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

vb5 b5 0 {vdd}
vb0 b0 0 0
xdac b5 b0 b0 b0 b0 b0 b0 load_p load_n nb_dac vdd 0 lmq_dac

* common-mode step of about 2 ua out of each load at 20 ns, differential probe for the load pole
vstep step 0 pulse(0.6 0.4 20n 50p 50p 1 2) ac 0
vprobe probe_p 0 0.6 ac 1
vprobn probe_n 0 0.6 ac -1
rsp step load_p 100k
rsn step load_n 100k
rpp probe_p load_p 1meg
rpn probe_n load_n 1meg

.options method=trap reltol=1e-3
.save v(load_p) v(load_n) v(det_p) v(det_n)

.control
set num_threads=1
ac dec 40 1e6 10e9
let gain = db(v(load_p) - v(load_n))
let flat = gain[0]
let corner = flat - 3
meas ac load_pole_hz when gain=corner fall=1
let load_pole_mhz = load_pole_hz/1e6
echo "load_pole_mhz = $&load_pole_mhz"

tran 20p 120n 0 50p
let cm = (v(load_p) + v(load_n))/2
meas tran cm_before avg cm from=15n to=20n
meas tran cm_after avg cm from=110n to=120n
meas tran cm_low min cm from=20n to=120n
let swing = cm_before - cm_after
let cm_overshoot_pct = 100*(cm_after - cm_low)/swing
let cm_step_mv = swing*1e3
echo "cm_step_mv = $&cm_step_mv"
echo "cm_overshoot_pct = $&cm_overshoot_pct"
.endc
.end
