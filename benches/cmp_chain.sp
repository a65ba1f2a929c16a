lmq_ota and lmq_cmp decision of a quarter step
vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vhigh high 0 {vdd}
vcm cm 0 0.6

* clock through kit cells as in lmq_top, rising at 0, 10, 20, 30 and 40 ns
vpulse pulse 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rsource pulse pin 50
xclock clk pin vdd 0 sg13g2_buf_2

* az as the sar drives it: active low out of the logic, inverted, then delayed beside the sar
* high for the first half of each trial, low while the ota integrates
vazn azn_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
razn azn_src azn 50
xazinv az_early azn vdd 0 sg13g2_inv_1
xazdly az az_early vdd 0 sg13g2_dlygate4sd3_1

* a trial at balance, one a quarter step to the opposite side, then the quarter step under test
* from 20 ns, all about the chain's own balance, which the search finds and the trim would set
.param quarter=0.25m balance=0
vpos dpos 0 pwl(0 {balance} 10n {balance} 10.05n {balance-quarter} 20n {balance-quarter} 20.05n {balance+quarter})
vneg dneg 0 pwl(0 {balance} 10n {balance} 10.05n {balance+quarter} 20n {balance+quarter} 20.05n {balance-quarter})
vzero dzero 0 dc {balance}

* one ota and comparator per case
epos_p pos_p cm dpos 0 0.5
epos_n pos_n cm dpos 0 -0.5
xota_pos pos_p pos_n out_pos mir_pos vt_pos high high az nb_ota vdd 0 lmq_ota
xcmp_pos out_pos mir_pos clk az nb_ota dec_pos decb_pos vdd 0 lmq_cmp
xld_pos vt_pos 0 cap_cmim w=11.5u l=11.5u
xsar_pos dec_pos_in dec_pos vdd 0 sg13g2_buf_1

eneg_p neg_p cm dneg 0 0.5
eneg_n neg_n cm dneg 0 -0.5
xota_neg neg_p neg_n out_neg mir_neg vt_neg high high az nb_ota vdd 0 lmq_ota
xcmp_neg out_neg mir_neg clk az nb_ota dec_neg decb_neg vdd 0 lmq_cmp
xld_neg vt_neg 0 cap_cmim w=11.5u l=11.5u
xsar_neg dec_neg_in dec_neg vdd 0 sg13g2_buf_1

ezero_p zero_p cm dzero 0 0.5
ezero_n zero_n cm dzero 0 -0.5
xota_zero zero_p zero_n out_zero mir_zero vt_zero high high az nb_ota vdd 0 lmq_ota
xcmp_zero out_zero mir_zero clk az nb_ota dec_zero decb_zero vdd 0 lmq_cmp
xld_zero vt_zero 0 cap_cmim w=11.5u l=11.5u
xsar_zero dec_zero_in dec_zero vdd 0 sg13g2_buf_1

.options method=trap reltol=1e-3
.control
set num_threads=1
save v(vdd) v(clk) v(out_pos) v(mir_pos) v(out_neg) v(mir_neg) v(out_zero) v(mir_zero)
+ v(dec_pos) v(dec_neg) v(decb_pos) v(decb_neg) v(xcmp_pos.gatep) v(xcmp_pos.gaten)
+ v(xcmp_neg.gatep) v(xcmp_neg.gaten) v(xcmp_zero.gatep) v(xcmp_zero.gaten) v(xcmp_pos.vbias)
let quarter_mv = 0.25

* balance: what the trim would find, referred to the detector, by a secant search on the
* zero case's differential input at the pair, five runs at most
let balance = 0
let gain_per_mv = 0
let residue_mv = 1
let runs = 0
while runs lt 5 and abs(residue_mv) gt 0.05 * quarter_mv * abs(gain_per_mv)
  tran 10p 30.5n
  meas tran t_edge when v(clk)=v(vdd)/2 rise=4
  meas tran pos_a find v(xcmp_pos.gatep) at=t_edge
  meas tran pos_b find v(xcmp_pos.gaten) at=t_edge
  meas tran neg_a find v(xcmp_neg.gatep) at=t_edge
  meas tran neg_b find v(xcmp_neg.gaten) at=t_edge
  meas tran zero_a find v(xcmp_zero.gatep) at=t_edge
  meas tran zero_b find v(xcmp_zero.gaten) at=t_edge
  let gain_per_mv = ((pos_a - pos_b) - (neg_a - neg_b)) * 1e3 / (2 * quarter_mv)
  let residue_mv = (zero_a - zero_b) * 1e3
  let balance = balance - residue_mv / gain_per_mv * 1e-3
  alterparam balance=$&balance
  reset
  let runs = runs + 1
end
let balance_uv = balance * 1e6
let balanced = abs(residue_mv) le 0.05 * quarter_mv * abs(gain_per_mv)

* each run starts a new plot, so the search's results pass on as variables
set balance_uv_text = "$&balance_uv"
set balanced_text = "$&balanced"
set runs_text = "$&runs"

* second run about the balance
tran 10p 35n
let quarter_mv = 0.25
let balance_uv = $balance_uv_text
let balanced = $balanced_text
let runs = $runs_text
meas tran vdd_v find v(vdd) at=34n
meas tran prior_pos find v(dec_pos) at=24.5n
meas tran prior_neg find v(dec_neg) at=24.5n
let prior_ok = (prior_pos lt vdd_v / 2) and (prior_neg gt vdd_v / 2)
meas tran t_edge when v(clk)=v(vdd)/2 rise=4
meas tran pos_v_a find v(out_pos) at=t_edge
meas tran pos_v_b find v(mir_pos) at=t_edge
let pos_v = pos_v_a - pos_v_b
meas tran neg_v_a find v(out_neg) at=t_edge
meas tran neg_v_b find v(mir_neg) at=t_edge
let neg_v = neg_v_a - neg_v_b
meas tran gp_pos_a find v(xcmp_pos.gatep) at=t_edge
meas tran gp_pos_b find v(xcmp_pos.gaten) at=t_edge
let gp_pos = gp_pos_a - gp_pos_b
meas tran gp_neg_a find v(xcmp_neg.gatep) at=t_edge
meas tran gp_neg_b find v(xcmp_neg.gaten) at=t_edge
let gp_neg = gp_neg_a - gp_neg_b
meas tran vbias_v find v(xcmp_pos.vbias) at=t_edge
meas tran mirror_level avg v(mir_pos) from=26n to=29n

* decisions read before the clock falls, each from a crossing after the edge
meas tran dec_pos_v find v(dec_pos) at=34.5n
meas tran dec_neg_v find v(dec_neg) at=34.5n
let t_pos = 0
let t_neg = 0
meas tran t_pos when v(dec_pos)=v(vdd)/2 rise=1 td=30n
meas tran t_neg when v(dec_neg)=v(vdd)/2 fall=1 td=30n

let decided = balanced and prior_ok and (t_pos gt t_edge) and (t_neg gt t_edge)
let decision_pos = decided and (dec_pos_v gt vdd_v / 2)
let decision_neg = 1 - (decided and (dec_neg_v lt vdd_v / 2))
let delay_pos_ps = (t_pos - t_edge) * 1e12
let delay_neg_ps = (t_neg - t_edge) * 1e12
let swing_pos_mv = pos_v * 1e3
let swing_neg_mv = neg_v * 1e3
let input_gain_per_mv = (gp_pos - gp_neg) * 1e3 / (2 * quarter_mv)
let out_gain_per_mv = (pos_v - neg_v) * 1e3 / (2 * quarter_mv)
echo "balance_runs = $&runs"
echo "decision_pos = $&decision_pos"
echo "decision_neg = $&decision_neg"
if decided
  echo "delay_pos_ps = $&delay_pos_ps"
  echo "delay_neg_ps = $&delay_neg_ps"
  echo "gain_per_mv = $&out_gain_per_mv"
  echo "input_gain_per_mv = $&input_gain_per_mv"
  echo "balance_uv = $&balance_uv"
  echo "swing_pos_mv = $&swing_pos_mv"
  echo "swing_neg_mv = $&swing_neg_mv"
  echo "mirror_level_v = $&mirror_level"
  echo "vbias_v = $&vbias_v"
end
.endc
.end
