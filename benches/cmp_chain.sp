lmq_ota and lmq_cmp calibration comparison
vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vhigh high 0 {vdd}
vcm cm 0 0.6

* az for the cycle from 10 to 20 ns, integrate to 25 ns, compare at 25 ns
vaz az 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vpulse pulse 0 pulse({vdd} 0 25n 50p 50p 4.95n 10n)
rsource pulse pin 50
xclock clk pin vdd 0 sg13g2_inv_1

* the opposite sign until 10 ns, so out starts from the far rail
vpos dpos 0 pwl(0 -0.5m 10n -0.5m 10.05n 0.5m)
vneg dneg 0 pwl(0 0.5m 10n 0.5m 10.05n -0.5m)
vzero dzero 0 pwl(0 0.5m 10n 0.5m 10.05n 0)

* one ota and comparator per case
epos_p pos_p cm dpos 0 0.5
epos_n pos_n cm dpos 0 -0.5
xota_pos pos_p pos_n out_pos mir_pos vt_pos high high az nb_ota vdd 0 lmq_ota
xcmp_pos out_pos mir_pos clk dec_pos decb_pos vdd 0 lmq_cmp
xld_pos vt_pos 0 cap_cmim w=11.5u l=11.5u

eneg_p neg_p cm dneg 0 0.5
eneg_n neg_n cm dneg 0 -0.5
xota_neg neg_p neg_n out_neg mir_neg vt_neg high high az nb_ota vdd 0 lmq_ota
xcmp_neg out_neg mir_neg clk dec_neg decb_neg vdd 0 lmq_cmp
xld_neg vt_neg 0 cap_cmim w=11.5u l=11.5u

ezero_p zero_p cm dzero 0 0.5
ezero_n zero_n cm dzero 0 -0.5
xota_zero zero_p zero_n out_zero mir_zero vt_zero high high az nb_ota vdd 0 lmq_ota
xcmp_zero out_zero mir_zero clk dec_zero decb_zero vdd 0 lmq_cmp
xld_zero vt_zero 0 cap_cmim w=11.5u l=11.5u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(out_pos) v(mir_pos) v(out_neg) v(mir_neg) v(out_zero) v(mir_zero) v(dec_pos) v(dec_neg) v(vt_pos)
tran 10p 32n

meas tran out_pos_v find v(out_pos) at=24.9n
meas tran mir_pos_v find v(mir_pos) at=24.9n
let pos_v = out_pos_v - mir_pos_v
meas tran out_neg_v find v(out_neg) at=24.9n
meas tran mir_neg_v find v(mir_neg) at=24.9n
let neg_v = out_neg_v - mir_neg_v
meas tran out_zero_v find v(out_zero) at=24.9n
meas tran mir_zero_v find v(mir_zero) at=24.9n
let zero_v = out_zero_v - mir_zero_v
meas tran dec_pos_v find v(dec_pos) at=31n
meas tran dec_neg_v find v(dec_neg) at=31n
meas tran vtune_v find v(vt_pos) at=31n
meas tran vdd_v find v(vdd) at=31n

let decision_pos = dec_pos_v gt vdd_v / 2
let decision_neg = dec_neg_v gt vdd_v / 2
let swing_pos_mv = pos_v * 1e3
let swing_neg_mv = neg_v * 1e3
let sensitivity = (pos_v - neg_v) / 1e-3
let referred_offset_uv = zero_v / sensitivity * 1e6
let vtune_mv = vtune_v * 1e3
echo "decision_pos = $&decision_pos"
echo "decision_neg = $&decision_neg"
echo "swing_pos_mv = $&swing_pos_mv"
echo "swing_neg_mv = $&swing_neg_mv"
echo "gain_per_mv = $&sensitivity"
echo "referred_offset_uv = $&referred_offset_uv"
echo "vtune_mv = $&vtune_mv"
.endc
.end
