lmq_ota gain, bandwidth and slew
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vlow low 0 0
vhigh high 0 {vdd}

* differential drive around the detector common mode
vcm cm 0 0.55
vid id 0 0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

* open loop, tracking, vtune loaded by the filter gate stand-in
xota inp inn out mirror vtune low low low nb_ota vdda 0 lmq_ota
xload vtune 0 cap_cmim w=11.5u l=11.5u

* copy with out held at 0.6 V, for gm
vhold hold 0 0.6
xgm inp inn hold mirror_gm vtune_gm low low low nb_ota vdd 0 lmq_ota

* follower with the dc loop opened above 1 Hz, for the ac response
vac inp_ac cm dc 0 ac 1
rfb vtune_ac inn_ac 1g
cfb inn_ac 0 1
xac inp_ac inn_ac out_ac mirror_ac vtune_ac low low low nb_ota vdd 0 lmq_ota
xload_ac vtune_ac 0 cap_cmim w=11.5u l=11.5u


* slew, 0.5 V differential steps after reset
vstep step_p cm pwl(0 0.25 100n 0.25 100.1n -0.25)
estep step_n cm step_p cm -1
vrst rst_sl 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xsl step_p step_n out_sl mirror_sl vtune_sl rst_sl rst_sl low nb_ota vdd 0 lmq_ota
xload_sl vtune_sl 0 cap_cmim w=11.5u l=11.5u

* park injection, follower at 0.6 V, park opens at 200 ns and closes at 300 ns
vpark park_pk 0 pwl(0 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
vaz az_pk 0 pwl(0 0 200n 0 200.05n {vdd} 290n {vdd} 290.05n 0)
vcm_pk cm_pk 0 0.6
xpk cm_pk vtune_pk out_pk mirror_pk vtune_pk low park_pk az_pk nb_ota vdd 0 lmq_ota
xload_pk vtune_pk 0 cap_cmim w=11.5u l=11.5u

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
.control
set num_threads=1
let top_worst = 10
let bottom_worst = -10
let mid_worst = 1e6
let cm_max = 0

* open-loop sweep, gain as d(out)/d(vid), worst over 0.55 to 0.65 V common mode
foreach vcmval 0.55 0.6 0.65 0.7 0.75
  alter vcm dc = $vcmval
  dc vid -6m 6m 2u
  let gain = deriv(v(out))
  let ok = gain ge 100
  let top = vecmax(v(out) * ok)
  let bottom = vecmin(v(out) * ok + (1 - ok) * 10)
  let middle = (top + bottom) / 2
  let mid_gain = vecmax(gain * (abs(v(out) - middle) lt 0.02))
  let mid_db = 20 * log10(mid_gain + 1e-3)
  meas dc sys_offset find v(id) when v(out)=v(mirror)
  let offset_uv = sys_offset * 1e6
  echo "cm $vcmval: top $&top bottom $&bottom mid_db $&mid_db offset_uv $&offset_uv"
  if (mid_gain ge 100) & (bottom le 0.5)
    let const.cm_max = $vcmval
  end
  if $vcmval le 0.65
    if top < const.top_worst
      let const.top_worst = top
    end
    if bottom > const.bottom_worst
      let const.bottom_worst = bottom
    end
    if mid_gain < const.mid_worst
      let const.mid_worst = mid_gain
    end
  end
end

* gm at balance with out held
alter vcm dc = 0.6
dc vid -0.2m 0.2m 0.1m
let gmvec = deriv(i(vhold))
let gm_us = gmvec[2] * 1e6
set gm_text = "$&gm_us"
op
let current_ua = -i(vdda) * 1e6
let mirror_v = v(mirror)
let v_top_v = const.top_worst
let v_bottom_v = const.bottom_worst
let top_below_vdd_v = v(vdd) - const.top_worst
let gain_db = 20 * log10(const.mid_worst)
echo "v_top_v = $&v_top_v"
echo "top_below_vdd_v = $&top_below_vdd_v"
echo "v_bottom_v = $&v_bottom_v"
echo "gain_db = $&gain_db"
echo "gm_us = $gm_text"
echo "current_ua = $&current_ua"
echo "mirror_v = $&mirror_v"
echo "cm_max_v = $&const.cm_max"

* small signal, vtune against the input
* second_pole is where the phase lags an ideal integrator by 45 degrees
ac dec 40 1k 10g
let mag = abs(v(vtune_ac))
let excess = -180 / pi * cph(v(vtune_ac)) - 90
meas ac ugf when mag=1 fall=1
meas ac second_pole when excess=45 rise=1
meas ac excess_60 find excess at=60meg
let ugf_mhz = ugf / 1e6
let second_pole_mhz = second_pole / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "second_pole_mhz = $&second_pole_mhz"
echo "excess_phase_60mhz_deg = $&excess_60"

* large signal
tran 20p 400n
meas tran t_up_low when v(vtune_sl)=0.2 rise=1
meas tran t_up_high when v(vtune_sl)=0.6 rise=1
meas tran t_down_high when v(vtune_sl)=0.8 fall=1
meas tran t_down_low when v(vtune_sl)=0.6 fall=1
let slew_up = 400 / ((t_up_high - t_up_low) * 1e9)
let slew_down = 200 / ((t_down_low - t_down_high) * 1e9)
let slew_mv_per_ns = min(slew_up, slew_down)
meas tran reset_v find v(vtune_sl) at=9.9n
let reset_mv = reset_v * 1e3
echo "slew_mv_per_ns = $&slew_mv_per_ns"
echo "slew_up_mv_per_ns = $&slew_up"
echo "slew_down_mv_per_ns = $&slew_down"
echo "reset_mv = $&reset_mv"

meas tran pk_before find v(vtune_pk) at=199n
meas tran pk_parked find v(vtune_pk) at=280n
meas tran pk_close find v(vtune_pk) at=301n
meas tran pk_close_min min v(vtune_pk) from=300n to=400n
meas tran pk_close_max max v(vtune_pk) from=300n to=400n
let park_open_mv = (pk_parked - pk_before) * 1e3
let park_close_mv = (pk_close - pk_parked) * 1e3
let park_close_peak_mv = (max(abs(pk_close_max - pk_parked), abs(pk_close_min - pk_parked))) * 1e3
echo "park_open_mv = $&park_open_mv"
echo "park_close_mv = $&park_close_mv"
echo "park_close_peak_mv = $&park_close_peak_mv"
.endc
.end
