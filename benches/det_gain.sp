lmq_det sensitivity, offset, common mode and current
.param fin=4e9
.param swing=0.36
.param x=0.5
.param vcm={vdd-0.2}
.param aq={swing*pow(10, x/20)}
.csparam tmax={1/(25*fin)}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* buffer outputs behind 300 ohm, q leads by 90 degrees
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

* trim dac where the search starts: code 32, half cell low
vb5 b5 0 {vdd}
vb0 b0 0 0
xdac b5 b0 b0 b0 b0 b0 b0 load_p load_n nb_dac vdd 0 lmq_dac

.options method=trap reltol=1e-3
.save v(det_p) v(det_n) i(vdet)

.control
set num_threads=1
let vd = vector(2)
let index = 0
foreach xval -0.5 0.5
  alterparam x = $xval
  reset
  tran $&tmax 24n 0 $&tmax
  let diff = v(det_p) - v(det_n)
  meas tran diff_avg avg diff from=19n to=24n
  let vd[index] = diff_avg
  if index = 1
    let cm = (v(det_p) + v(det_n))/2
    let supply = -i(vdet)
    meas tran cm_avg avg cm from=19n to=24n
    meas tran supply_avg avg supply from=19n to=24n
    let det_cm_v = cm_avg
    let current_ma = supply_avg*1e3
  end
  let index = index + 1
end

* q squared rises by 0.2308 of i squared over the 1 db step and its mean sits 0.00666 above balance
let s_mv_per_db = (vd[1] - vd[0])*1e3*0.2303/0.2308
let offset_mv = (vd[1] + vd[0])/2*1e3 - (vd[1] - vd[0])*1e3*0.02886
let offset_db = offset_mv/s_mv_per_db
echo "s_mv_per_db = $&s_mv_per_db"
echo "offset_mv = $&offset_mv"
echo "offset_db = $&offset_db"
echo "det_cm_v = $&det_cm_v"
echo "current_ma = $&current_ma"
.endc
.end
