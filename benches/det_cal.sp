lmq_det offset in calibration and trim dac step
.param fin=4e9
.param amp=0.15
.param vcm=0.85
.param bit0=0
.param halfbit=0

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

vip sip 0 sin({vcm} {amp/2} {fin} 0 0 0)
vin sin 0 sin({vcm} {-amp/2} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {amp/2} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-amp/2} {fin} 0 0 90)
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal 0 {vdd}
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

vb5 b5 0 {vdd}
vb0 b0 0 {bit0*vdd}
vzero zero 0 0
vhalf half 0 {halfbit*vdd}
xdac b5 zero zero zero zero b0 half load_p load_n nb_dac vdd 0 lmq_dac

.options method=gear reltol=1e-4
.save v(det_p) v(det_n)

.control
set num_threads=1
tran 2p 70n 0 2p
let diff = v(det_p) - v(det_n)
meas tran base avg diff from=62n to=70n
alterparam bit0 = 1
reset
tran 2p 70n 0 2p
let diff = v(det_p) - v(det_n)
meas tran up avg diff from=62n to=70n
alterparam bit0 = 0
alterparam halfbit = 1
reset
tran 2p 70n 0 2p
let diff = v(det_p) - v(det_n)
meas tran halfup avg diff from=62n to=70n
let offset_mv = tran1.base*1e3
let step_mv = (tran2.up - tran1.base)*1e3
let half_step_mv = (tran3.halfup - tran1.base)*1e3
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "half_step_mv = $&half_step_mv"
.endc
.end
