lmq_cmp offset, hysteresis and decision delay
vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vhigh high 0 {vdd}
vcm cm 0 0.6

* clock and az as in lmq_top, clock rising at 0, 10, 20 ns and so on
vpulse pulse 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rsource pulse pin 50
xclock clk pin vdd 0 sg13g2_buf_2
vazn azn_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
razn azn_src azn 50
xazinv az_early azn vdd 0 sg13g2_inv_1
xazdly az az_early vdd 0 sg13g2_dlygate4sd3_1

* input level from a parked ota held in az
xlevel cm cm ocm mirror vt_level high high high nb_ota vdd 0 lmq_ota
xld_level vt_level 0 cap_cmim w=11.5u l=11.5u

* each input steps once az has opened and returns after the decision
vgate gate 0 pulse(0 1 6n 0.5n 0.5n 5.5n 10n)

* a trial at one level, then the trial under test, ending at 10 and 20 ns
.param prior=0 level=0
vtest test 0 pwl(0 {prior} 12.9n {prior} 13n {level})
bslow slow_src 0 v = v(mirror) + v(test) * v(gate)
rslow slow_src slowin 2k
rslowref mirror slowref 2k
xslow slowin slowref clk az nb_ota slowp slown vdd 0 lmq_cmp

* integration gain of the ota into a comparator, +q or -q in every trial
.param qsign=1
vq q 0 dc {qsign * 0.25m}
eint_p int_p cm q 0 0.5
eint_n int_n cm q 0 -0.5
xint int_p int_n int_out int_mir vt_int high high az nb_ota vdd 0 lmq_ota
xld_int vt_int 0 cap_cmim w=11.5u l=11.5u
xcmp_int int_out int_mir clk az nb_ota int_dec int_decb vdd 0 lmq_cmp

* trials step at most 25 ps; the truncation-error control shortens the steps through each
* regeneration (against 10 ps fixed steps: the same offset in three runs of four and one step of
* the search off in the fourth, delays within 2.4 ps, in a third of the time; doc, Integration
* settings)
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(vdd) v(clk) v(slowp) v(slown) v(xslow.gatep) v(xslow.gaten) v(xcmp_int.gatep) v(xcmp_int.gaten)

* integration gain into the pair from the trial ending at 20 ns with +q and -q, and the coupling
* of a 4 mV step to the pair
set sum_int_text = "0"
set sum_pair_text = "0"
set sign_text = "1"
set step_text = "0.004"
repeat 2
  alterparam qsign=$sign_text
  alterparam level=$step_text
  reset
  tran 10p 20.5n 0 25p
  meas tran int_a find v(xcmp_int.gatep) at=19.95n
  meas tran int_b find v(xcmp_int.gaten) at=19.95n
  meas tran pair_a find v(xslow.gatep) at=19.95n
  meas tran pair_b find v(xslow.gaten) at=19.95n
  let sign = $sign_text
  let sum_int = $sum_int_text + sign * (int_a - int_b) * 1e3
  let sum_pair = $sum_pair_text + sign * (pair_a - pair_b) * 1e3
  set sum_int_text = "$&sum_int"
  set sum_pair_text = "$&sum_pair"
  set sign_text = "-1"
  set step_text = "-0.004"
end

* offset by bisection over -48 to +48 mV, ten runs, each after a trial 1 mV to the other side
* of zero; every run starts a new plot, so the
* search's state is kept in variables
set lower_text = "-0.048"
set upper_text = "0.048"
set pair_text = "0"
set level_text = "0"
repeat 10
  let level = ($lower_text + $upper_text) / 2
  let prior = level - 1e-3 * ((level gt 0) - (level lt 0))
  set level_text = "$&level"
  set prior_text = "$&prior"
  alterparam level=$level_text
  alterparam prior=$prior_text
  reset
  tran 10p 25n 0 25p
  meas tran slow_v find v(slowp) at=24.5n
  meas tran vdd_now find v(vdd) at=24.5n
  meas tran pair_a find v(xslow.gatep) at=20n
  meas tran pair_b find v(xslow.gaten) at=20n
  let pair_mv = (pair_a - pair_b) * 1e3
  let level = $level_text
  let lower = $lower_text
  let upper = $upper_text
  if slow_v gt vdd_now / 2
    let upper = level
  else
    let lower = level
  end
  set lower_text = "$&lower"
  set upper_text = "$&upper"
  set pair_text = "$&pair_mv"
end

let lower = $lower_text
let upper = $upper_text
let found = (upper lt 0.0479) and (lower gt -0.0479)
let offset = (lower + upper) / 2
set offset_text = "$&offset"
set found_text = "$&found"

* delay from the edge at 20 ns with 1 mV of overdrive about the offset, both ways
let up_prior = offset - 1e-3
let up_level = offset + 1e-3
set up_prior_text = "$&up_prior"
set up_level_text = "$&up_level"
alterparam prior=$up_prior_text
alterparam level=$up_level_text
reset
tran 10p 25n 0 25p
let t_out = 0
meas tran t_clk when v(clk)=v(vdd)/2 rise=3
meas tran t_out when v(slowp)=v(vdd)/2 rise=1 td=15n
let delay_rise = (t_out - t_clk) * 1e12
let rise_ok = (t_out gt t_clk) and (t_out lt t_clk + 5n)
set delay_rise_text = "$&delay_rise"
set rise_ok_text = "$&rise_ok"

alterparam prior=$up_level_text
alterparam level=$up_prior_text
reset
tran 10p 25n 0 25p
let t_out = 0
meas tran t_clk when v(clk)=v(vdd)/2 rise=3
meas tran t_out when v(slown)=v(vdd)/2 rise=1 td=15n
let delay_fall = (t_out - t_clk) * 1e12
let delay_ok = $rise_ok_text and (t_out gt t_clk) and (t_out lt t_clk + 5n)
let delay_rise = $delay_rise_text
let offset_mv = $offset_text * 1e3
let found = $found_text and delay_ok

* referred to the pair, then to the detector by the integration gain, and to imbalance
* at 20 mV/dB (1 mV a DAC step of 0.05 dB)
let gain_per_mv = $sum_int_text / 0.5
let coupling = $sum_pair_text / 8
let offset_pair_mv = offset_mv * coupling
let offset_uv = offset_pair_mv / gain_per_mv * 1e3
let offset_db = offset_uv * 1e-3 / 20
let offset_quarter_steps = offset_uv / 250
let quarter_step_decided = found and (abs(offset_uv) lt 250)

echo "quarter_step_decided = $&quarter_step_decided"
if delay_ok
  echo "delay_ps = $&delay_rise"
  echo "delay_fall_ps = $&delay_fall"
end
if found
  echo "offset_mv = $&offset_mv"
  echo "offset_pair_mv = $&offset_pair_mv"
  echo "coupling = $&coupling"
  echo "gain_per_mv = $&gain_per_mv"
  echo "offset_uv = $&offset_uv"
  echo "offset_db = $&offset_db"
  echo "offset_quarter_steps = $&offset_quarter_steps"
end
.endc
.end
