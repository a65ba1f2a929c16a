lmq_det ripple at twice a 2 ghz lo
.param fin=2e9
.param swing=0.6
.param vcm={vdd-0.2}
.csparam tmax={1/(50*fin)}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* balanced i and q at the largest buffer swing, behind 300 ohm
vip sip 0 sin({vcm} {swing/4} {fin} 0 0 0)
vin sin 0 sin({vcm} {-swing/4} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {swing/4} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-swing/4} {fin} 0 0 90)
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal 0 0
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

vb5 b5 0 {vdd}
vb0 b0 0 0
xdac b5 b0 b0 b0 b0 b0 b0 load_p load_n nb_dac vdd 0 lmq_dac

.options method=trap reltol=1e-3
.save v(det_p) v(det_n)

.control
set num_threads=1
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran diff_max max diff from=19n to=24n
meas tran diff_min min diff from=19n to=24n
let ripple_mv = (diff_max - diff_min)*1e3
echo "ripple_mv = $&ripple_mv"
.endc
.end
