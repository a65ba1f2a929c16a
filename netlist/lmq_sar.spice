.subckt lmq_sar clk en cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal rst park az done vdd vss

* input buffers
xbuf_clk clk_buffered clk vdd vss sg13g2_buf_1
xbuf_en en_buffered en vdd vss sg13g2_buf_1
xbuf_cmp cmp_buffered cmp vdd vss sg13g2_buf_1

* analog to logic
abridge_in [%vd(clk_buffered vss) %vd(en_buffered vss) %vd(cmp_buffered vss)]
+ [clk_logic en_logic cmp_logic] sar_threshold
.model sar_threshold adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=10p fall_delay=10p

* verilated state machine
* The deck defines the d_cosim model lmq_sar_logic, because signoff copies a
* cell netlist without replacing $ROOT. The library keeps one copy of its
* state, so a deck holds one lmq_sar only.
asar [clk_logic en_logic cmp_logic]
+ [trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ half_logic cal_logic rst_logic park_logic az_logic done_logic] lmq_sar_logic

* logic to analog
* d_cosim drives 0 until the logic first runs, so trim5, cal, rst, park and az
* arrive inverted and leave through inverters, and idle high from t = 0
abridge_out [trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ half_logic cal_logic rst_logic park_logic az_logic done_logic]
+ [%vd(trim5_level vss) %vd(trim4_level vss) %vd(trim3_level vss) %vd(trim2_level vss)
+ %vd(trim1_level vss) %vd(trim0_level vss) %vd(half_level vss) %vd(cal_level vss)
+ %vd(rst_level vss) %vd(park_level vss) %vd(az_level vss) %vd(done_level vss)] sar_level
.model sar_level dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=30p t_fall=30p

* output cells, inverting where the logic leaves an idle-high line inverted
xinv_trim5 trim5 trim5_level vdd vss sg13g2_inv_1
xbuf_trim4 trim4 trim4_level vdd vss sg13g2_buf_1
xbuf_trim3 trim3 trim3_level vdd vss sg13g2_buf_1
xbuf_trim2 trim2 trim2_level vdd vss sg13g2_buf_1
xbuf_trim1 trim1 trim1_level vdd vss sg13g2_buf_1
xbuf_trim0 trim0 trim0_level vdd vss sg13g2_buf_1
xbuf_half half half_level vdd vss sg13g2_buf_1
xinv_cal cal cal_level vdd vss sg13g2_inv_1
xinv_rst rst rst_level vdd vss sg13g2_inv_1
xinv_park park park_level vdd vss sg13g2_inv_1
xinv_az az az_level vdd vss sg13g2_inv_1
xbuf_done done done_level vdd vss sg13g2_buf_1

.ends lmq_sar
