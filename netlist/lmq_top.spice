.subckt lmq_top lo_p lo_n i_p i_n q_p q_n en clk done ibias vdd vss
xcore lo_p lo_n i_p i_n q_p q_n vtune cal det_p det_n load_p load_n nb_cml nb_det vdd vss lmq_core
xdac trim5 trim4 trim3 trim2 trim1 trim0 half load_p load_n nb_dac vdd vss lmq_dac
xota det_p det_n ota_out ota_mirror vtune rst park az nb_ota vdd vss lmq_ota
xbias ibias nb_cml nb_det nb_dac nb_ota vdd vss lmq_bias

* comparator fires on the rising clock edge that ends each integration
* its clock is gated off while the loop runs (park low), because each decision kicks ota_out and
* so vtune, which left a 100 mhz ripple of 0.17 db pp on the imbalance after lock
xclkgate clk_gated clk park vdd vss sg13g2_lgcp_1
xclkbuf clk_cmp clk_gated vdd vss sg13g2_buf_2
xcmp ota_out ota_mirror clk_cmp az nb_ota cmp cmp_n vdd vss lmq_cmp

* az rises on that same edge; the delay cell holds both inputs until the comparator has decided
xazdly az az_early vdd vss sg13g2_dlygate4sd3_1
xsar clk en cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal rst park az_early done vdd vss lmq_sar
.ends
