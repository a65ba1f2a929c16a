lmq_dac msb step on the detector in cal, settling to a quarter step
.param fin=4e9
.param swing=0.36
.param vcm={vdd-0.2}
.param tup=20n
.param tdown=60n
.csparam tmax={1/(25*fin)}
.csparam tup={tup}
.csparam tdown={tdown}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* buffer outputs behind 300 ohm, i and q equal as at the summing node
vip sip 0 sin({vcm} {swing/4} {fin} 0 0 0)
vin sin 0 sin({vcm} {-swing/4} {fin} 0 0 0)
vqp sqp 0 sin({vcm} {swing/4} {fin} 0 0 90)
vqn sqn 0 sin({vcm} {-swing/4} {fin} 0 0 90)
rip sip ip 300
rin sin in 300
rqp sqp qp 300
rqn sqn qn 300

vcal cal_src 0 {vdd}
xbcal cal cal_src vdd 0 sg13g2_buf_1
xdet ip in qp qn cal det_p det_n load_p load_n nb_det vdet 0 lmq_det

* msb from 16 to 48 at tup and back at tdown, both on a cycle's rising edge
vlow low_src 0 0
vhigh high_src 0 {vdd}
vb5 b5_src 0 pwl(0 0 {tup} 0 {tup+50p} {vdd} {tdown} {vdd} {tdown+50p} 0)
xbb5 b5 b5_src vdd 0 sg13g2_buf_1
xbb4 b4 high_src vdd 0 sg13g2_buf_1
xblow low low_src vdd 0 sg13g2_buf_1
xdac b5 b4 low low low low low load_p load_n nb_dac vdd 0 lmq_dac

* parked ota as the detector's load, az closed as in the half cycle after a trim edge
vaz az_src 0 {vdd}
xbaz az az_src vdd 0 sg13g2_buf_1
xbpark park high_src vdd 0 sg13g2_buf_1
xota det_p det_n ota_out ota_mirror vtune park park az nb_ota vdd 0 lmq_ota

.options method=trap reltol=1e-3
.save v(det_p) v(det_n) v(b5)

.control
set num_threads=1
tran $&tmax 100n 0 $&tmax
let diff = v(det_p) - v(det_n)
let half = supply/2
meas tran edge_up when v(b5)=half rise=1
meas tran edge_down when v(b5)=half fall=1
meas tran high_level avg diff from=50n to=60n
meas tran low_level avg diff from=90n to=100n
let quarter = abs(high_level - low_level)/32/4
let error_up = abs(diff - high_level)
let error_down = abs(diff - low_level)
meas tran last_up when error_up=quarter cross=last from=$&tup to=$&tdown
meas tran last_down when error_down=quarter cross=last from=$&tdown to=100n
let dac_settle_up_ns = (last_up - edge_up)*1e9
let dac_settle_down_ns = (last_down - edge_down)*1e9
let dac_settle_ns = max(dac_settle_up_ns, dac_settle_down_ns)
let dac_msb_mv = (high_level - low_level)*1e3
let quarter_mv = quarter*1e3
echo "dac_msb_mv = $&dac_msb_mv"
echo "quarter_mv = $&quarter_mv"
echo "dac_settle_up_ns = $&dac_settle_up_ns"
echo "dac_settle_down_ns = $&dac_settle_down_ns"
echo "dac_settle_ns = $&dac_settle_ns"
.endc
.end
