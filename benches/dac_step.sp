lmq_dac step and span on the detector, in mv and in db of imbalance
.param fin=4e9
.param swing=0.36
.param x=0
.param code=32
.param vcm={vdd-0.2}
.param aq={swing*pow(10, x/20)}
.csparam tmax={1/(25*fin)}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

vip sip 0 sin({vcm} {swing/4} {fin} 0 0 0)
vin sin 0 sin({vcm} {-swing/4} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {aq/4} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-aq/4} {fin} 0 0 90)
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal 0 0
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

* code bits from their own sources, half cell low as during the search
vb5 b5 0 {vdd*floor(code/32)}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vhalf half 0 0
xdac b5 b4 b3 b2 b1 b0 half load_p load_n nb_dac vdd 0 lmq_dac

.options method=trap reltol=1e-3
.save v(det_p) v(det_n)

.control
set num_threads=1
alterparam code = 32
alterparam x = -0.5
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran out0 avg diff from=19n to=24n

alterparam code = 32
alterparam x = 0.5
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran out1 avg diff from=19n to=24n

alterparam code = 4
alterparam x = 0
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran out2 avg diff from=19n to=24n

alterparam code = 59
alterparam x = 0
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran out3 avg diff from=19n to=24n

alterparam code = 33
alterparam x = 0
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran out4 avg diff from=19n to=24n

* s at code 32, and the output there at balance
let s_mv_per_db = (tran2.out1 - tran1.out0)*1e3*0.2303/0.2308
let mid = (tran2.out1 + tran1.out0)/2 - (tran2.out1 - tran1.out0)*0.02886
let dac_span_mv = (tran4.out3 - tran3.out2)*1e3
let dac_step_mv = dac_span_mv/55
let dac_mid_step_mv = (tran5.out4 - mid)*1e3
let dac_step_db = dac_step_mv/s_mv_per_db
let dac_span_db = dac_span_mv/s_mv_per_db
echo "s_mv_per_db = $&s_mv_per_db"
echo "dac_step_mv = $&dac_step_mv"
echo "dac_mid_step_mv = $&dac_mid_step_mv"
echo "dac_step_db = $&dac_step_db"
echo "dac_span_mv = $&dac_span_mv"
echo "dac_span_db = $&dac_span_db"
.endc
.end
