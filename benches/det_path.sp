lmq_det output stage into lmq_ota, small signal from the load nodes to the output current
.param vcm={vdd-0.2}
.param vlock=0.81

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias
vlow low 0 0
vhigh high 0 {vdd}

* inputs at the buffer level, trim at mid code with the half cell set
vip ip 0 {vcm}
vin in 0 {vcm}
vqp qp 0 {vcm}
vqn qn 0 {vcm}
xdet ip in qp qn low det_p det_n load_p load_n nb_det vdet 0 lmq_det
xdac high low low low low low high load_p load_n nb_dac vdd 0 lmq_dac

* differential current on the load nodes, as from the squarers
iacp 0 load_p dc 0 ac 0.5u
iacn 0 load_n dc 0 ac -0.5u

* ota closed onto vtune, held near its lock level, with the comparator on its nodes
xota det_p det_n ota_out ota_mirror vtune low low low nb_ota vdd 0 lmq_ota
vtune vtune 0 {vlock}
xcmp ota_out ota_mirror low low nb_ota cmp cmp_n vdd 0 lmq_cmp

.options method=trap reltol=1e-3

.control
set num_threads=1
op
ac dec 40 1e5 1e9
let load = v(load_p) - v(load_n)
let det = v(det_p) - v(det_n)
let path = i(vtune)/1u
let ota = i(vtune)/det
let load_mag = abs(load)
let det_mag = abs(det)
let ota_mag = abs(ota)
let path_lag = 180/pi*(cph(path[0]) - cph(path))
let det_lag = 180/pi*(cph(det[0]) - cph(det))
let ota_lag = 180/pi*(cph(ota[0]) - cph(ota))
let load_corner = load_mag[0]/sqrt(2)
let det_corner = det_mag[0]/sqrt(2)
let ota_corner = ota_mag[0]/sqrt(2)
meas ac load_pole when load_mag=load_corner fall=1
meas ac det_pole when det_mag=det_corner fall=1
meas ac ota_pole when ota_mag=ota_corner fall=1
meas ac path_lag_10 find path_lag at=10e6
meas ac path_lag_40 find path_lag at=40e6
meas ac det_lag_10 find det_lag at=10e6
meas ac ota_lag_10 find ota_lag at=10e6
meas ac ota_lag_40 find ota_lag at=40e6
let load_pole_mhz = load_pole/1e6
let det_pole_mhz = det_pole/1e6
let ota_pole_mhz = ota_pole/1e6
let path_lag_10m_deg = path_lag_10
let path_lag_40m_deg = path_lag_40
let det_lag_10m_deg = det_lag_10
let ota_lag_10m_deg = ota_lag_10
let ota_lag_40m_deg = ota_lag_40
echo "load_pole_mhz = $&load_pole_mhz"
echo "det_pole_mhz = $&det_pole_mhz"
echo "ota_pole_mhz = $&ota_pole_mhz"
echo "path_lag_10m_deg = $&path_lag_10m_deg"
echo "path_lag_40m_deg = $&path_lag_40m_deg"
echo "det_lag_10m_deg = $&det_lag_10m_deg"
echo "ota_lag_10m_deg = $&ota_lag_10m_deg"
echo "ota_lag_40m_deg = $&ota_lag_40m_deg"
.endc
.end
