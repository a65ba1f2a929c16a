lmq_det square law and gain match of the two squarers
.param fin=4e9
.param ai=0
.param aq=0
.param vcm={vdd-0.2}
.csparam tmax={1/(25*fin)}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

vip sip 0 sin({vcm} {ai/4} {fin} 0 0 0)
vin sin 0 sin({vcm} {-ai/4} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {aq/4} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-aq/4} {fin} 0 0 90)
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
meas tran quiet avg diff from=19n to=24n

* each squarer alone at a small swing and at the largest
alterparam ai = 0.2
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran i_small avg diff from=19n to=24n
alterparam ai = 0.6
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran i_large avg diff from=19n to=24n
alterparam ai = 0
alterparam aq = 0.2
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran q_small avg diff from=19n to=24n
alterparam aq = 0.6
reset
tran $&tmax 24n 0 $&tmax
let diff = v(det_p) - v(det_n)
meas tran q_large avg diff from=19n to=24n

* a square law gives nine times the small-swing output at three times the swing
let gi_small = tran1.quiet - tran2.i_small
let gi_large = tran1.quiet - tran3.i_large
let gq_small = tran4.q_small - tran1.quiet
let gq_large = tran5.q_large - tran1.quiet
let law_i_pct = 100*(gi_large/(9*gi_small) - 1)
let law_q_pct = 100*(gq_large/(9*gq_small) - 1)
let gain_mismatch_pct = 200*(gq_large - gi_large)/(gq_large + gi_large)
let quiet_offset_mv = tran1.quiet*1e3
echo "law_i_pct = $&law_i_pct"
echo "law_q_pct = $&law_q_pct"
echo "gain_mismatch_pct = $&gain_mismatch_pct"
echo "quiet_offset_mv = $&quiet_offset_mv"
.endc
.end
