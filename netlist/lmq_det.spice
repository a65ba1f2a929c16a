.subckt lmq_det ip in qp qn cal det_p det_n load_p load_n nbias vdd vss

* calibration control
xinv calb cal vdd vss sg13g2_inv_1

* input switches, the pmos carries the 0.7 to 0.95 v input level
xsnip_p ip cal xip vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u       $ 350 ohm on 20 ff, its channel loads the input too
xsnip_n ip calb xip vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnin_p in cal xin vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xsnin_n in calb xin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnqp_p qp cal xqp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xsnqp_n qp calb xqp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnqn_p qn cal xqn vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xsnqn_n qn calb xqn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* calibration switches, nmos only because the sum nodes rest at vss
xscip sum_p cal xip vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscin sum_n cal xin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscqp sum_p cal xqp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscqn sum_n cal xqn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* equal-capacitor sum of i and q
xcsip ip sum_p cap_cmim w=1.2u l=1.2u
xcsqp qp sum_p cap_cmim w=1.2u l=1.2u
xcsin in sum_n cap_cmim w=1.2u l=1.2u
xcsqn qn sum_n cap_cmim w=1.2u l=1.2u
xrsp sum_p vss vss rppd w=0.5u l=24u b=3
xrsn sum_n vss vss rppd w=0.5u l=24u b=3

* the sum nodes are grounded in normal mode, so i cannot reach q through the sum caps
xgsp sum_p calb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u
xgsn sum_n calb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u

* bias reference
xmref pref nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ one unit, 5 ua
xmpref pref pref vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u      $ wide, so the copies keep 0.2 v of headroom

* lower gate level, a lower finger over a scaled copy of the tail resistor
xmplo vb_lo pref vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=13.6p ad=13.6p ps=96u pd=96u          $ 25 ua
xmrlo vb_lo vb_lo vtrep vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ one lower finger at the same density
xrtrep vtrep vss vss rppd w=0.5u l=7.7u                                                         $ 4k, 0.1 v like the tail
xcblo vb_lo vss cap_cmim w=8u l=8u

* upper gate level
xmphi vb_hi pref vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=13.6p ad=13.6p ps=96u pd=96u          $ 25 ua
xmrhi vb_hi vb_hi vlrep vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u   $ two upper devices
xrlrep vlrep vss vss rppd w=0.5u l=19.2u                                                        $ 10k, 0.25 v, lower pair keeps 0.15 v
xcbhi vb_hi vss cap_cmim w=8u l=8u

* cascode gate level
xmpcs vcas pref vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=13.6p ad=13.6p ps=96u pd=96u           $ 25 ua
xmrcs vcas vcas vcrep vss sg13_lv_nmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=24u pd=24u            $ half a cascode
xrcrep vcrep vss vss rppd w=0.5u l=6.2u b=3                                                     $ 0.4 v, upper quad keeps 0.15 v
xccas vcas vss cap_cmim w=8u l=8u

* i squarer coupling
xclip xip gl_ip cap_cmim w=3.65u l=3.65u                                                        $ 20 ff, three times the gate node
xclin xin gl_in cap_cmim w=3.65u l=3.65u
xcuip xip gu_ip cap_cmim w=5.2u l=5.2u                                                          $ 40 ff
xcuin xin gu_in cap_cmim w=5.2u l=5.2u
xrlip gl_ip vb_lo vss rppd w=0.5u l=12u b=3                                                     $ 25k, high-pass near 100 mhz
xrlin gl_in vb_lo vss rppd w=0.5u l=12u b=3
xruip gu_ip vb_hi vss rppd w=0.5u l=12u b=3
xruin gu_in vb_hi vss rppd w=0.5u l=12u b=3

* i squarer, product current lands on load_p
xrti ti vss vss rppd w=1u l=7.7u                                                                $ 2k, a resistive tail saves headroom for the cascode
xmlip sia gl_ip ti vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmlin sib gl_in ti vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmua1 casp gu_ip sia vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmua2 casn gu_in sia vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmub1 casn gu_ip sib vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmub2 casp gu_in sib vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* q squarer coupling
xclqp xqp gl_qp cap_cmim w=3.65u l=3.65u
xclqn xqn gl_qn cap_cmim w=3.65u l=3.65u
xcuqp xqp gu_qp cap_cmim w=5.2u l=5.2u
xcuqn xqn gu_qn cap_cmim w=5.2u l=5.2u
xrlqp gl_qp vb_lo vss rppd w=0.5u l=12u b=3
xrlqn gl_qn vb_lo vss rppd w=0.5u l=12u b=3
xruqp gu_qp vb_hi vss rppd w=0.5u l=12u b=3
xruqn gu_qn vb_hi vss rppd w=0.5u l=12u b=3

* q squarer, product current lands on load_n
xrtq tq vss vss rppd w=1u l=7.7u
xmlqp sqa gl_qp tq vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmlqn sqb gl_qn tq vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmqa1 casn gu_qp sqa vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqa2 casp gu_qn sqa vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqb1 casp gu_qp sqb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqb2 casn gu_qn sqb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascodes, the short upper quad alone would set the gain with its own output resistance
xmcp load_p vcas casp vss sg13_lv_nmos w=40u l=1u ng=8 as=6.1p ad=6.8p ps=46u pd=51u             $ 50 ua, long for output resistance, only dc passes
xmcn load_n vcas casn vss sg13_lv_nmos w=40u l=1u ng=8 as=6.1p ad=6.8p ps=46u pd=51u

* loads, a fixed share from the reference and a trim from common-mode feedback
xmsp load_p pref vdd vdd sg13_lv_pmos w=112u l=2u ng=14 as=19p ad=19p ps=134u pd=134u          $ seven references, about 40 ua, long for output resistance
xmsn load_n pref vdd vdd sg13_lv_pmos w=112u l=2u ng=14 as=19p ad=19p ps=134u pd=134u
xmfp load_p pcm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u           $ same as the sense diode, 0 to 18 ua
xmfn load_n pcm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xrlp load_p cm vss rppd w=1u l=24u b=3                                                          $ 25k, keeps the load pole near 40 mhz, well above the loop
xrln load_n cm vss rppd w=1u l=24u b=3

* common-mode reference at 0.53 vdd, inside the ota's input range at every corner
xrvt vdd vref vss rppd w=0.5u l=22.6u b=3                                                       $ 47k
xrvb vref vss vss rppd w=0.5u l=25.5u b=3                                                       $ 53k
xcvr vref vss cap_cmim w=10u l=10u

* common-mode amplifier
* the cap on the sense node makes the load common mode the dominant pole, and above its zero the loop gain
* falls to the amplifier transconductance times 80k
xccm cm vss cap_cmim w=26u l=26u                                                                $ 1 pf
xmct tc nbias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u            $ four units, 20 ua
xmcs vdd cm tc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xmcr pcm vref tc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xmcd pcm pcm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

* output filter, two sections near 400 mhz
xrf1p load_p fil_p vss rppd w=0.5u l=17u
xcf1p fil_p vss cap_cmim w=5u l=5u
xrf2p fil_p det_p vss rppd w=0.5u l=17u
xcf2p det_p vss cap_cmim w=5u l=5u
xrf1n load_n fil_n vss rppd w=0.5u l=17u
xcf1n fil_n vss cap_cmim w=5u l=5u
xrf2n fil_n det_n vss rppd w=0.5u l=17u
xcf2n det_n vss cap_cmim w=5u l=5u
.ends
