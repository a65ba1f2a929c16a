lmq_ota model fit, gm, output conductance and load on vtune at a held output
.include $ROOT/netlist/lmq_core.spice
.csparam vt_hold={vt_hold}

vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vlow low 0 0

* detector outputs at their common mode, vid between them
vcm cm 0 {det_cm}
vid id 0 0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

* out held at the lock level through the closed park gate, with the filter and
* comparator as loads; the lo rests at its common mode
vhold vtune 0 dc {vt_hold} ac 1
xota inp inn ota_out ota_mirror vtune low low low nb_ota vdd 0 lmq_ota
xcmp ota_out ota_mirror low low nb_ota cmp cmp_n vdd 0 lmq_cmp
vlo lo 0 0.3
rlop lo lo_p 50
rlon lo lo_n 50
xppf lo_p lo_n ip in qp qn vtune 0 lmq_ppf

.control
set num_threads=1
op
let cal_level = v(xota.cref)
echo "cal_level $&cal_level"

dc vid -0.2m 0.2m 0.1m
let slope = deriv(i(vhold))
let gm = slope[2]
echo "gm $&gm"

let low = vt_hold - 2m
let high = vt_hold + 2m
dc vhold $&low $&high 1m
let slope = deriv(i(vhold))
let output_conductance = -slope[2]
echo "output_conductance $&output_conductance"

ac lin 1 1meg 1meg
let load = -i(vhold)
let capacitance = imag(load) / (2 * pi * 1e6)
echo "capacitance $&capacitance"
.endc
.end
