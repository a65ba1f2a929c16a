lmq_core open-loop phase split of the buffered outputs at 4 ghz, where i and q balance
.include $ROOT/netlist/lmq_bias.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 20u
xbias ibias nb_cml nb_det nb_dac nb_ota vddb 0 lmq_bias

vlop lo_p_src 0 dc 0.3 ac 0.5
vlon lo_n_src 0 dc 0.3 ac 0.5 180
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
vtune vtune 0 0
vcal cal 0 0

xcore lo_p lo_n i_p i_n q_p q_n vtune cal det_p det_n load_p load_n nb_cml nb_det vdd 0 lmq_core

* mixer switches and their wire on every output
.include $ROOT/benches/mixer_load.inc

.control
set num_threads=1
save i_p i_n q_p q_n

* coarse vtune steps, the crossing interpolated linearly in balance and phase
setplot const
let volts = 0.3
let step = 0.02
let first = 1
let found = 0
let last_balance = 0
let last_split = 0
let split_4g_deg = 0
let vtune_4g_v = 0
while volts le supply
  alter vtune dc=$&volts
  ac lin 1 4e9 4e9
  let balance = db(v(q_p)-v(q_n)) - db(v(i_p)-v(i_n))
  let split = (cph(v(q_p)-v(q_n)) - cph(v(i_p)-v(i_n)))*180/pi - 90
  if first eq 0 and found eq 0 and balance le 0
    let share = last_balance / (last_balance - balance)
    let split_4g_deg = last_split + share * (split - last_split)
    let vtune_4g_v = volts - step + share * step
    let found = 1
  end
  let last_balance = balance
  let last_split = split
  let first = 0
  let volts = volts + step
end
setplot const
if found eq 0
  echo "core_split: i and q do not balance at 4 ghz below vdd"
  quit 1
end
echo "split_4g_deg = $&split_4g_deg"
echo "vtune_4g_v = $&vtune_4g_v"
.endc
.end
