.subckt lmq_core lo_p lo_n i_p i_n q_p q_n vtune cal det_p det_n load_p load_n nb_cml nb_det vdd vss
xppf lo_p lo_n ip in qp qn vtune vss lmq_ppf
xbufi ip in i_p i_n nb_cml vdd vss lmq_cml
xbufq qp qn q_p q_n nb_cml vdd vss lmq_cml
xdet i_p i_n q_p q_n cal det_p det_n load_p load_n nb_det vdd vss lmq_det
.ends
