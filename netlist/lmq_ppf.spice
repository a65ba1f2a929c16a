.subckt lmq_ppf lo_p lo_n ip in qp qn vtune vss

* i branch: series r, shunt c to cm
xrip lo_p ip vss rppd w=2u l=3.4u
xmip ip vtune lo_p vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=81u pd=81u
xcip ip cm cap_cmim w=12.9u l=12.9u

xrin lo_n in vss rppd w=2u l=3.4u
xmin in vtune lo_n vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=81u pd=81u
xcin in cm cap_cmim w=12.9u l=12.9u

* q branch: series c, shunt r to cm
xcqp lo_p qp cap_cmim w=12.9u l=12.9u
xrqp qp cm vss rppd w=2u l=3.4u
xmqp qp vtune cm vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=81u pd=81u

xcqn lo_n qn cap_cmim w=12.9u l=12.9u
xrqn qn cm vss rppd w=2u l=3.4u
xmqn qn vtune cm vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=81u pd=81u

* cm from the lo common mode
xrcmp lo_p cm vss rppd w=0.5u l=19u
xrcmn lo_n cm vss rppd w=0.5u l=19u
xccm cm vss cap_cmim w=26u l=26u
.ends
