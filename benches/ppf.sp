lmq_ppf tuning range and open-loop phase split into its buffers
.csparam supply={vdd}

vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

vlop lo_p_src 0 dc 0.3 ac 0.5
vlon lo_n_src 0 dc 0.3 ac 0.5 180
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
vtune vtune 0 0

xppf lo_p lo_n ip in qp qn vtune 0 lmq_ppf
xbufi ip in i_p i_n nb_cml vdd 0 lmq_cml
xbufq qp qn q_p q_n nb_cml vdd 0 lmq_cml

.control
set num_threads=1
save ip in qp qn

* centre frequency at vtune = 0 and at the top of the loop's range
alter vtune dc=0
ac dec 400 0.3e9 20e9
let balance = db(v(qp)-v(qn)) - db(v(ip)-v(in))
meas ac fc_zero when balance=0
let fc_zero_ghz = fc_zero/1e9
echo "fc_zero_ghz = $&fc_zero_ghz"
let vtop = supply - 0.15
alter vtune dc=$&vtop
ac dec 400 0.3e9 100e9
let balance = db(v(qp)-v(qn)) - db(v(ip)-v(in))
meas ac fc_top when balance=0
let fc_top_ghz = fc_top/1e9
echo "fc_top_ghz = $&fc_top_ghz"

* phase error where the filter balances at 2, 4 and 6 ghz
* the tracking values live in the const plot, because each ac run opens a new plot
setplot const
let volts = 0.3
let step = 0.005
let first = 1
let found0 = 0
let found1 = 0
let found2 = 0
let balance0 = 0
let error0 = 0
let phase_error_2g_deg = 0
let vtune_2g_v = 0
let balance1 = 0
let error1 = 0
let phase_error_4g_deg = 0
let vtune_4g_v = 0
let balance2 = 0
let error2 = 0
let phase_error_6g_deg = 0
let vtune_6g_v = 0
while volts le supply
  alter vtune dc=$&volts
  ac lin 3 2e9 6e9
  let now_balance = db(v(qp)-v(qn)) - db(v(ip)-v(in))
  let now_error = (cph(v(qp)-v(qn)) - cph(v(ip)-v(in)))*180/pi - 90
  if first eq 0 and found0 eq 0 and now_balance[0] le 0
    let share = balance0 / (balance0 - now_balance[0])
    let phase_error_2g_deg = error0 + share * (now_error[0] - error0)
    let vtune_2g_v = volts - step + share * step
    let found0 = 1
  end
  let balance0 = now_balance[0]
  let error0 = now_error[0]
  if first eq 0 and found1 eq 0 and now_balance[1] le 0
    let share = balance1 / (balance1 - now_balance[1])
    let phase_error_4g_deg = error1 + share * (now_error[1] - error1)
    let vtune_4g_v = volts - step + share * step
    let found1 = 1
  end
  let balance1 = now_balance[1]
  let error1 = now_error[1]
  if first eq 0 and found2 eq 0 and now_balance[2] le 0
    let share = balance2 / (balance2 - now_balance[2])
    let phase_error_6g_deg = error2 + share * (now_error[2] - error2)
    let vtune_6g_v = volts - step + share * step
    let found2 = 1
  end
  let balance2 = now_balance[2]
  let error2 = now_error[2]
  let first = 0
  let volts = volts + step
end
setplot const
if found0 eq 0 or found1 eq 0 or found2 eq 0
  echo "ppf: the filter does not balance at every frequency below vdd"
  quit 1
end
echo "phase_error_2g_deg = $&phase_error_2g_deg"
echo "phase_error_4g_deg = $&phase_error_4g_deg"
echo "phase_error_6g_deg = $&phase_error_6g_deg"
echo "vtune_2g_v = $&vtune_2g_v"
echo "vtune_4g_v = $&vtune_4g_v"
echo "vtune_6g_v = $&vtune_6g_v"
.endc
.end
