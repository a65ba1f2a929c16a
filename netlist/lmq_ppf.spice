.subckt lmq_ppf lo_p lo_n ip in qp qn vtune vss

* i branch: series r, shunt c to cm
* the shunt c is 44 ff above the q branch's series c. it cancels the lag
* that the floating gate bridges across each tuning resistor (about 4 degrees
* at balance), so the phase error at balance stays within a degree
xrip lo_p ip vss rppd w=2u l=3.4u
xmip ip gip lo_p vss sg13_lv_nmos w=78u l=0.13u ng=13 as=13.3p ad=13.3p ps=102u pd=102u
xrgip vtune gip vss rppd w=0.5u l=5.4u
xcip ip cm cap_cmim w=14u l=14u

xrin lo_n in vss rppd w=2u l=3.4u
xmin in gin lo_n vss sg13_lv_nmos w=78u l=0.13u ng=13 as=13.3p ad=13.3p ps=102u pd=102u
xrgin vtune gin vss rppd w=0.5u l=5.4u
xcin in cm cap_cmim w=14u l=14u

* q branch: series c, shunt r to cm
xcqp lo_p qp cap_cmim w=12.9u l=12.9u
xrqp qp cm vss rppd w=2u l=3.4u
xmqp qp gqp cm vss sg13_lv_nmos w=78u l=0.13u ng=13 as=13.3p ad=13.3p ps=102u pd=102u
xrgqp vtune gqp vss rppd w=0.5u l=5.4u

xcqn lo_n qn cap_cmim w=12.9u l=12.9u
xrqn qn cm vss rppd w=2u l=3.4u
xmqn qn gqn cm vss sg13_lv_nmos w=78u l=0.13u ng=13 as=13.3p ad=13.3p ps=102u pd=102u
xrgqn vtune gqn vss rppd w=0.5u l=5.4u

* cm from the lo common mode
xrcmp lo_p cm vss rppd w=0.5u l=19u
xrcmn lo_n cm vss rppd w=0.5u l=19u
xccm cm vss cap_cmim w=26u l=26u
.ends
