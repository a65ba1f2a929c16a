lmq_cml gain against frequency and swing, fed from the filter at balance
.include $ROOT/netlist/lmq_ppf.spice
.param fin=6e9
.csparam supply={vdd}
.csparam lo_freq={fin}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 20u
xbias ibias nb_cml nb_det nb_dac nb_ota vddb 0 lmq_bias

* nominal lo, 200 mv peak differential emf, 50 ohm a side
vlop lo_p_src 0 dc 0.3 ac 0.5 sin(0.3 0.1 {fin})
vlon lo_n_src 0 dc 0.3 ac 0.5 180 sin(0.3 -0.1 {fin})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
vtu vtune_src 0 0
rtune vtune_src vtune 1k

xppf lo_p lo_n ip in qp qn vtune 0 lmq_ppf
xbufi ip in i_p i_n nb_cml vdd 0 lmq_cml
xbufq qp qn q_p q_n nb_cml vdd 0 lmq_cml

* mixer switches and the detector's inputs
.include $ROOT/benches/mixer_load.inc
cdip i_p 0 25f
cdin i_n 0 25f
cdqp q_p 0 25f
cdqn q_n 0 25f

.options method=trap reltol=1e-3
.control
set num_threads=1
save ip in qp qn i_p i_n q_p q_n vdd#branch

* balance points at 2, 4 and 6 ghz
setplot const
let balance0 = 0
let balance1 = 0
let balance2 = 0
let found0 = 0
let found1 = 0
let found2 = 0
let last0 = 0
let last1 = 0
let last2 = 0
let volts = 0.3
while volts le supply
  alter vtu dc=$&volts
  ac lin 3 2e9 6e9
  let now = db(v(qp)-v(qn)) - db(v(ip)-v(in))
  if found0 eq 0 and now[0] le 0 and volts gt 0.3
    let balance0 = volts - 0.005 * now[0] / (now[0] - last0)
    let found0 = 1
  end
  if found1 eq 0 and now[1] le 0 and volts gt 0.3
    let balance1 = volts - 0.005 * now[1] / (now[1] - last1)
    let found1 = 1
  end
  if found2 eq 0 and now[2] le 0 and volts gt 0.3
    let balance2 = volts - 0.005 * now[2] / (now[2] - last2)
    let found2 = 1
  end
  let last0 = now[0]
  let last1 = now[1]
  let last2 = now[2]
  let volts = volts + 0.005
end
setplot const
if found0 eq 0 or found1 eq 0 or found2 eq 0
  echo "cml_gain: the filter does not balance at every frequency below vdd"
  quit 1
end

* buffer gain at each balance point, the smaller of the i and q buffers
let gain_2g = 0
let gain_4g = 0
let gain_6g = 0
alter vtu dc=$&balance0
ac lin 3 2e9 6e9
let gain_i = abs(v(i_p)-v(i_n)) / abs(v(ip)-v(in))
let gain_q = abs(v(q_p)-v(q_n)) / abs(v(qp)-v(qn))
let const.gain_2g = min(gain_i[0], gain_q[0])
alter vtu dc=$&balance1
ac lin 3 2e9 6e9
let gain_i = abs(v(i_p)-v(i_n)) / abs(v(ip)-v(in))
let gain_q = abs(v(q_p)-v(q_n)) / abs(v(qp)-v(qn))
let const.gain_4g = min(gain_i[1], gain_q[1])
alter vtu dc=$&balance2
ac lin 3 2e9 6e9
let gain_i = abs(v(i_p)-v(i_n)) / abs(v(ip)-v(in))
let gain_q = abs(v(q_p)-v(q_n)) / abs(v(qp)-v(qn))
let const.gain_6g = min(gain_i[2], gain_q[2])
setplot const
let flatness = max(max(gain_2g, gain_4g), gain_6g) / min(min(gain_2g, gain_4g), gain_6g)
echo "gain_2g = $&gain_2g"
echo "gain_4g = $&gain_4g"
echo "gain_6g = $&gain_6g"
echo "flatness = $&flatness"
echo "vtune_2g_v = $&balance0"
echo "vtune_6g_v = $&balance2"

* swing at fin with vtune at its balance point
let v_fin = balance0
if lo_freq gt 3e9
  let v_fin = balance1
end
if lo_freq gt 5e9
  let v_fin = balance2
end
alter vtu dc=$&v_fin
tran 2p 12n 0 5p
let i_diff = v(i_p) - v(i_n)
let q_diff = v(q_p) - v(q_n)
meas tran i_max max i_diff from=8n to=12n
meas tran i_min min i_diff from=8n to=12n
meas tran q_max max q_diff from=8n to=12n
meas tran q_min min q_diff from=8n to=12n
meas tran supply_a avg i(vdd) from=8n to=12n
let swing_mvpp = min(i_max - i_min, q_max - q_min) * 1e3
let current_ma = -supply_a * 1e3 / 2
echo "swing_mvpp = $&swing_mvpp"
echo "current_ma = $&current_ma"
.endc
.end
