lmq_ota gain, range, residual, slew and reset
.include $ROOT/netlist/lmq_ppf.spice
.include $ROOT/netlist/lmq_cml.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vlow low 0 0
vhigh high 0 {vdd}

* lo at rest, so the filter's gates load vtune
vlo lo 0 0.3
rlop lo lo_p 50
rlon lo lo_n 50

* detector stand-in, 10 kohm a side around the common mode
vcm cm 0 0.6
vid id 0 0
einp inp_src cm id 0 0.5
einn inn_src cm id 0 -0.5
rinp inp_src inp 10k
rinn inn_src inn 10k

* filter and buffers with vtune from a source, for the lock points at 2 and 6 ghz
vlof lof_p_src 0 dc 0.3 ac 0.5
vlofn lof_n_src 0 dc 0.3 ac 0.5 180
rlof lof_p_src lof_p 50
rlofn lof_n_src lof_n 50
vtf vtf 0 0
xppf_f lof_p lof_n ipf inf qpf qnf vtf 0 lmq_ppf
xbufi ipf inf ipo ino nb_cml vdd 0 lmq_cml
xbufq qpf qnf qpo qno nb_cml vdd 0 lmq_cml

* open loop, out through the park gate onto vtune and the filter
xota inp inn out mirror vtune low low low nb_ota vdd 0 lmq_ota
xppf lo_p lo_n ip in qp qn vtune 0 lmq_ppf

* out held at the calibration level, for gm
vhold hold 0 0.8
xgm inp inn hold mirror_gm vtune_gm low low low nb_ota vdd 0 lmq_ota

* follower with the dc loop opened above 1 hz, for the ac response
vac inp_ac cm dc 0 ac 1
rfb vtune_ac inn_ac 1g
cfb inn_ac 0 1
xac inp_ac inn_ac out_ac mirror_ac vtune_ac low low low nb_ota vdd 0 lmq_ota
xppf_ac lo_p lo_n ip_ac in_ac qp_ac qn_ac vtune_ac 0 lmq_ppf

* release from reset with inp 0.3 v above inn, about 10 db at 30 mv/db as at vtune = 0
vslp slp_src 0 0.75
vsln sln_src 0 0.45
rslp slp_src slp 10k
rsln sln_src sln 10k
vrst rst_sl 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xsl slp sln out_sl mirror_sl vtune_sl rst_sl rst_sl low nb_ota vdd 0 lmq_ota
xppf_sl lo_p lo_n ip_sl in_sl qp_sl qn_sl vtune_sl 0 lmq_ppf

.options method=trap reltol=1e-3
.control
set num_threads=1
save all

* calibration level and gm
op
let cal_level_v = v(xgm.cref)
set cal_level = "$&cal_level_v"
echo "cal_level_v = $cal_level"
dc vid -0.2m 0.2m 0.1m
let gmvec = deriv(i(vhold))
let gm_us = gmvec[2] * 1e6
echo "gm_us = $&gm_us"

* lock points, where the filter balances at 2 and 6 ghz
setplot const
let volts = 0.3
let found0 = 0
let found1 = 0
let lock_2g_v = 0
let lock_6g_v = 0
let last0 = 0
let last1 = 0
while volts le supply
  alter vtf dc=$&volts
  ac lin 3 2e9 6e9
  let now_balance = db(v(qpf)-v(qnf)) - db(v(ipf)-v(inf))
  if found0 eq 0 and now_balance[0] le 0 and volts gt 0.3
    let lock_2g_v = volts - 0.005 * now_balance[0] / (now_balance[0] - last0)
    let found0 = 1
  end
  if found1 eq 0 and now_balance[2] le 0 and volts gt 0.3
    let lock_6g_v = volts - 0.005 * now_balance[2] / (now_balance[2] - last1)
    let found1 = 1
  end
  let last0 = now_balance[0]
  let last1 = now_balance[2]
  let volts = volts + 0.005
end
setplot const
if found0 eq 0 or found1 eq 0
  echo "ota_gain: the filter does not balance at 2 and 6 ghz below vdd"
  quit 1
end
echo "lock_2g_v = $&lock_2g_v"
echo "lock_6g_v = $&lock_6g_v"
set lock_high = "$&lock_6g_v"
set lock_low = "$&lock_2g_v"

* open-loop sweeps over the input common mode
* residual: input shift from out at the calibration level to out at a lock point
setplot const
let gain_worst = 1e9
let top_worst = 10
let residual_high_worst = 0
let residual_low_worst = 0
let usable_worst = 10
foreach vcmval 0.55 0.6 0.65
  alter vcm dc=$vcmval
  dc vid -15m 15m 10u
  let gain = deriv(v(out))
  meas dc at_level find v(id) when v(out)=$cal_level
  meas dc at_high find v(id) when v(out)=$lock_high
  meas dc at_low find v(id) when v(out)=$lock_low
  meas dc gain_level find gain when v(out)=$cal_level
  let shift_limit = at_level + 1.5m
  meas dc usable find v(out) when v(id)=$&shift_limit
  let ok = gain ge 100
  let top = vecmax(v(out) * ok)
  let residual_high = (at_high - at_level) * 1e3
  let residual_low = (at_low - at_level) * 1e3
  echo "cm $vcmval: gain_at_level $&gain_level top_40db $&top residual_high_mv $&residual_high residual_low_mv $&residual_low"
  if gain_level lt const.gain_worst
    let const.gain_worst = gain_level
  end
  if usable lt const.usable_worst
    let const.usable_worst = usable
  end
  if top lt const.top_worst
    let const.top_worst = top
  end
  if abs(residual_high) gt abs(const.residual_high_worst)
    let const.residual_high_worst = residual_high
  end
  if abs(residual_low) gt abs(const.residual_low_worst)
    let const.residual_low_worst = residual_low
  end
end
setplot const
let gain_db = 20 * log10(gain_worst)
let top_below_vdd_v = supply - top_worst
let residual_high_mv = residual_high_worst
let residual_low_mv = residual_low_worst
echo "gain_db = $&gain_db"
echo "top_below_vdd_v = $&top_below_vdd_v"
echo "residual_high_mv = $&residual_high_mv"
echo "residual_low_mv = $&residual_low_mv"
let ota_residual_db = max(abs(residual_high_worst), abs(residual_low_worst)) / 30
let v_top_v = usable_worst
let top_margin_v = usable_worst - lock_6g_v
echo "ota_residual_db = $&ota_residual_db"
echo "v_top_v = $&v_top_v"
echo "top_margin_v = $&top_margin_v"

* follower response, second_pole is where the phase lags an integrator by 45 degrees
alter vcm dc=0.6
ac dec 40 1k 10g
let mag = abs(v(vtune_ac))
let excess = -180 / pi * cph(v(vtune_ac)) - 90
meas ac ugf when mag=1 fall=1
meas ac second_pole when excess=45 rise=1
let ugf_mhz = ugf / 1e6
let second_pole_mhz = second_pole / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "second_pole_mhz = $&second_pole_mhz"

* release and slew to the highest lock point
tran 20p 110n 0 50p
meas tran reset_v find v(vtune_sl) at=19n
meas tran t_high when v(vtune_sl)=$lock_high rise=1
let reset_mv = reset_v * 1e3
let ota_slew_ns = (t_high - 20.05n) * 1e9
echo "reset_mv = $&reset_mv"
echo "ota_slew_ns = $&ota_slew_ns"
.endc
.end
