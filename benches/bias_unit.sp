lmq_bias unit current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xbias ib nb_cml nb_det nb_dac nb_ota vdd 0 lmq_bias

* one unit on each line, drain held at 0.5 V
vdcml dcml 0 0.5
vddet ddet 0 0.5
vddac ddac 0 0.5
vdota dota 0 0.5
xucml dcml nb_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xudet ddet nb_det 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xudac ddac nb_dac 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xuota dota nb_ota 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one more on nb_ota with its drain at the gate voltage
edref dref 0 nb_ota 0 1
vdref dref dsame 0
xusame dsame nb_ota 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op
let unit_cml = -i(vdcml)*1e6
let unit_det = -i(vddet)*1e6
let unit_dac = -i(vddac)*1e6
let unit_ota = -i(vdota)*1e6
let headroom = v(vdd) - v(nb_ota) - (v(vdd) - v(xbias.pg))
let supply = -i(vdd)*1e6
echo "unit_cml_ua = $&unit_cml"
echo "unit_det_ua = $&unit_det"
echo "unit_dac_ua = $&unit_dac"
echo "unit_ota_ua = $&unit_ota"
let unit_same = i(vdref)*1e6
echo "unit_at_vgs_ua = $&unit_same"
echo "pmos_margin_v = $&headroom"
echo "nb_ota_v = $&v(nb_ota)"
echo "supply_ua = $&supply"
.endc
.end
