.subckt lmq_wires ip in qp qn i_p i_n q_p q_n vtune vss

* filter to buffer, about 40 um of metal 3
xcip ip vss cap_cmim w=1.83u l=1.83u
xcin in vss cap_cmim w=1.83u l=1.83u
xcqp qp vss cap_cmim w=1.83u l=1.83u
xcqn qn vss cap_cmim w=1.83u l=1.83u

* buffer to pins and detector, about 80 um
xcop i_p vss cap_cmim w=2.58u l=2.58u
xcon i_n vss cap_cmim w=2.58u l=2.58u
xcoq q_p vss cap_cmim w=2.58u l=2.58u
xcor q_n vss cap_cmim w=2.58u l=2.58u

* vtune across the filter
xcvt vtune vss cap_cmim w=3.65u l=3.65u
.ends
