.subckt lmq_ppf lo_p lo_n ip in qp qn vtune vss

* i branch: series r, shunt c to cm
xrip lo_p ip vss rppd w=2u l=5.4u                                                                  $ sets the centre near 1.6 ghz at vtune = 0, ff_cold
xmip ip gip lo_p vss sg13_lv_nmos w=46u l=0.13u ng=10 as=7.8p ad=7.8p ps=61.4u pd=61.4u          $ 6 ghz locks at 0.94 v at ss_cold, bridge cp/c about 0.074 at 6.6 ghz
xrgip vtune gip vss rppd w=0.5u l=10.8u                                                          $ 5.6k, about 0.4 ns on the gate, so the gate follows the channel
xcip ip cm cap_cmim w=9.75u l=9.75u                                                              $ 143 ff, 7 ff below the q branch, which with the dummies nulls the split at balance

xrin lo_n in vss rppd w=2u l=5.4u
xmin in gin lo_n vss sg13_lv_nmos w=46u l=0.13u ng=10 as=7.8p ad=7.8p ps=61.4u pd=61.4u
xrgin vtune gin vss rppd w=0.5u l=10.8u
xcin in cm cap_cmim w=9.75u l=9.75u

* bridge correction
* the floating gates bridge each tuning resistor, a lag that grows as the channel inverts, so the
* i branch gets a shunt nmos whose channel turns on with vtune and adds the matching lead
* the two share one gate node, a virtual ground for the differential lo
xdip ip gdum ip vss sg13_lv_nmos w=23u l=0.13u ng=4 as=3.9p ad=3.9p ps=30.7u pd=30.7u            $ half the tuning width, its channel tracks the bridge with vtune and corner
xdin in gdum in vss sg13_lv_nmos w=23u l=0.13u ng=4 as=3.9p ad=3.9p ps=30.7u pd=30.7u
xrgdum vtune gdum vss rppd w=0.5u l=5.4u

* q branch: series c, shunt r to cm
xcqp qp lo_p cap_cmim w=10u l=10u                                                                $ 150 ff
xrqp qp cm vss rppd w=2u l=5.4u
xmqp qp gqp cm vss sg13_lv_nmos w=46u l=0.13u ng=10 as=7.8p ad=7.8p ps=61.4u pd=61.4u
xrgqp vtune gqp vss rppd w=0.5u l=10.8u

xcqn qn lo_n cap_cmim w=10u l=10u
xrqn qn cm vss rppd w=2u l=5.4u
xmqn qn gqn cm vss sg13_lv_nmos w=46u l=0.13u ng=10 as=7.8p ad=7.8p ps=61.4u pd=61.4u
xrgqn vtune gqn vss rppd w=0.5u l=10.8u

* cm from the lo common mode
xrcmp lo_p cm vss rppd w=0.5u l=19u
xrcmn lo_n cm vss rppd w=0.5u l=19u
xccm vss cm cap_cmim w=28u l=28u                                                                 $ 1.2 pf, above 1 pf at bcs
.ends
