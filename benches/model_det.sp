lmq_det model fit, square law against the amplitude on its pins, and the trim step
.param emf_i={amp_lock}
.param emf_q={amp_lock}
.csparam amp_lock={amp_lock}
.csparam lo_frequency={lo_freq}
.csparam supply={vdd}
.csparam sample_period={1/(25*lo_freq)}

vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* buffer outputs at their own common mode behind the 310 ohm loads, q leads by 90 degrees
* emf_i and emf_q are differential peak volts; the pins see less, because the squarer
* inputs load the source, and the model's amplitude is the one on the pins
vip sip 0 dc {out_cm} ac 0.5 sin({out_cm} {emf_i/2} {lo_freq} 0 0 0)
vin sin 0 dc {out_cm} ac 0.5 180 sin({out_cm} {-emf_i/2} {lo_freq} 0 0 0)
vqp sqp 0 sin({out_cm} {emf_q/2} {lo_freq} 0 0 90)
vqn sqn 0 sin({out_cm} {-emf_q/2} {lo_freq} 0 0 90)
rip sip ip 310
rin sin in 310
rqp sqp qp 310
rqn sqn qn 310

vcal cal 0 0
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdd 0 lmq_det

* trim bits from sources, code 32 and the half cell low unless altered
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
xdac b5 b4 b3 b2 b1 b0 half load_p load_n nb_dac vdd 0 lmq_dac

.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set appendwrite
save det_p det_n ip in qp qn

* pin amplitude per volt of emf at the lo
ac lin 1 $&lo_frequency $&lo_frequency
let pin_ratio = abs(v(ip) - v(in))
echo "pin_ratio $&pin_ratio"

* trim step from codes 4 and 59 at rest
alter vb5 dc=0
alter vb2 dc=$&supply
op
let out_low = v(det_p) - v(det_n)
echo "trim_code 4 $&out_low"
alter vb5 dc=$&supply
alter vb4 dc=$&supply
alter vb3 dc=$&supply
alter vb2 dc=0
alter vb1 dc=$&supply
alter vb0 dc=$&supply
op
let out_high = v(det_p) - v(det_n)
echo "trim_code 59 $&out_high"
alter vb4 dc=0
alter vb3 dc=0
alter vb1 dc=0
alter vb0 dc=0

* i and q pin amplitudes near these shares of amp_lock, the last pair at balance
setplot const
let share_i = vector(7)
let share_q = vector(7)
compose share_i values 0 1 0.7 1 1.3 1 1
compose share_q values 1 0 1 0.7 1 1.3 1
let point = 0
while point lt 7
  let emf_now = amp_lock * share_i[point] / ac1.pin_ratio
  alterparam emf_i = $&emf_now
  let emf_now = amp_lock * share_q[point] / ac1.pin_ratio
  alterparam emf_q = $&emf_now
  reset
  tran $&sample_period 24n 0 $&sample_period
  let out = v(det_p) - v(det_n)
  let common = (v(det_p) + v(det_n)) / 2
  let pin_i = v(ip) - v(in)
  let pin_q = v(qp) - v(qn)
  let index = const.point + 0 * out
  wrdata model_det.dat index out common pin_i pin_q
  setplot const
  let point = point + 1
end
.endc
.end
