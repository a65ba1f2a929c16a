lmq_cmp offset and decision delay
vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* common mode from a parked, auto-zeroed ota
vhigh high 0 {vdd}
vota ocm 0 0.6
xota ocm ocm out mirror vtune high high high nb_ota vdd 0 lmq_ota

* 100 MHz clock through a kit cell, clk rises at 2 ns, 12 ns, ...
vpulse pulse 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)
rsource pulse pin 50
xclock clk pin vdd 0 sg13g2_inv_1

* delay: -1 mV, then +1 mV, then -1 mV
vstep step 0 pwl(0 -1m 9n -1m 9.1n 1m 19n 1m 19.1n -1m)
estep stepp mirror step 0 1
xfast stepp mirror clk fastp fastn vdd 0 lmq_cmp

* offset: slow ramp up, then down, 0.05 mV per decision
vramp ramp 0 pwl(0 -4m 1.6u 4m 3.2u -4m)
eramp rampp mirror ramp 0 1
xslow rampp mirror clk slowp slown vdd 0 lmq_cmp

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(fastp) v(fastn) v(slowp) v(ramp) v(mirror)
tran 10p 3.2u

meas tran t_clk_up when v(clk)=v(vdd)/2 rise=2
meas tran t_out_up when v(fastp)=v(vdd)/2 rise=1 td=10n
meas tran t_clk_down when v(clk)=v(vdd)/2 rise=3
meas tran t_out_down when v(fastn)=v(vdd)/2 rise=1 td=20n
let delay_rise = (t_out_up - t_clk_up) * 1e12
let delay_fall = (t_out_down - t_clk_down) * 1e12

meas tran t_trip_up when v(slowp)=v(vdd)/2 rise=1 td=20n
meas tran t_trip_down when v(slowp)=v(vdd)/2 fall=1 td=1.6u
meas tran ramp_up find v(ramp) at=t_trip_up
meas tran ramp_down find v(ramp) at=t_trip_down
let offset = (ramp_up + ramp_down) / 2 * 1e3
let hysteresis = (ramp_up - ramp_down) * 1e3
meas tran common_mode avg v(mirror) from=100n to=200n

echo "delay_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
