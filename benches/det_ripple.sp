lmq_det ripple at a 2 ghz lo
.param fin=2e9
.param x=0
.param amp=0.15
.param vcm=0.85
.param aq={amp*pow(10, x/20)}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* i and q sources behind 300 ohm, q leads by 90 degrees
vip sip 0 sin({vcm} {amp/2} {fin} 0 0 0)
vin sin 0 sin({vcm} {-amp/2} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {aq/2} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-aq/2} {fin} 0 0 90)
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal 0 0
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

* trim dac at mid code
vb5 b5 0 {vdd}
vb0 b0 0 0
vhalf half 0 0
xdac b5 b0 b0 b0 b0 b0 half load_p load_n nb_dac vdd 0 lmq_dac

.options method=gear reltol=1e-4
.save v(det_p) v(det_n)

.control
set num_threads=1
tran 2p 70n 0 2p
let diff = v(det_p) - v(det_n)
meas tran diff_max max diff from=62n to=70n
meas tran diff_min min diff from=62n to=70n
let ripple_mv = (diff_max - diff_min)*1e3
echo "ripple_mv = $&ripple_mv"
.endc
.end
