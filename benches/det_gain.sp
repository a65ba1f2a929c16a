lmq_det sensitivity, common mode, ripple and current
.param fin=4e9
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
.save v(det_p) v(det_n) i(vdet)

.control
set num_threads=1
let vd = vector(3)
let index = 0
foreach xval -0.5 0 0.5
  alterparam x = $xval
  reset
  tran 2p 70n 0 2p
  let diff = v(det_p) - v(det_n)
  let cm = (v(det_p) + v(det_n))/2
  let supply = -i(vdet)
  meas tran diff_avg avg diff from=62n to=70n
  meas tran cm_avg avg cm from=62n to=70n
  meas tran diff_max max diff from=62n to=70n
  meas tran diff_min min diff from=62n to=70n
  meas tran supply_avg avg supply from=62n to=70n
  let vd[index] = diff_avg
  if index = 1
    let ripple_mv = (diff_max - diff_min)*1e3
    let current_ma = supply_avg*1e3
    let balance_mv = diff_avg*1e3
    echo "det_cm_v = $&cm_avg"
    echo "ripple_mv = $&ripple_mv"
    echo "current_ma = $&current_ma"
    echo "balance_mv = $&balance_mv"
  end
  let index = index + 1
end
let s_mv_per_db = (vd[2] - vd[0])*1e3
let q_low_mv = vd[0]*1e3
let q_high_mv = vd[2]*1e3
echo "s_mv_per_db = $&s_mv_per_db"
echo "q_low_mv = $&q_low_mv"
echo "q_high_mv = $&q_high_mv"
.endc
.end
