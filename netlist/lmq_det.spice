.subckt lmq_det ip in qp qn cal det_p det_n load_p load_n nbias vdd vss

* calibration control
xinv calb cal vdd vss sg13g2_inv_1

* input switches, pmos alone because the inputs sit near vdd - 0.2 v
xsnip ip cal xip vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=2.04p ad=2.55p ps=19.4u pd=22.1u        $ about 120 ohm, at 350 ohm the pole with the squarer inputs cut s by 1.8 at 6 ghz, ss_hot
xsnin in cal xin vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=2.04p ad=2.55p ps=19.4u pd=22.1u
xsnqp qp cal xqp vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=2.04p ad=2.55p ps=19.4u pd=22.1u
xsnqn qn cal xqn vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=2.04p ad=2.55p ps=19.4u pd=22.1u

* buffer common mode, the rest level of every node that the squarer inputs switch to
* with the sum nodes at vss the squarer inputs stepped by about 0.9 v at each change of cal,
* which collapsed the detector's common mode for some 30 ns
xrcip ip vcmb vss rppd w=0.5u l=48u b=3                                                         $ about 25k, a 1 % load on the buffer's 310 ohm
xrcin in vcmb vss rppd w=0.5u l=48u b=3
xrcqp qp vcmb vss rppd w=0.5u l=48u b=3
xrcqn qn vcmb vss rppd w=0.5u l=48u b=3
xccmb vcmb vss cap_cmim w=26u l=26u                                                             $ 1 pf, ac ground for the sum nodes

* summing caps, each behind a switch that is open in normal mode
* the floating plate then hangs on the switch junction alone, so the buffer sees only a few ff
xcsip nsip ip cap_cmim w=6.3u l=6.3u                                                             $ 60 ff, near the load of two squarer inputs
xcsqp nsqp qp cap_cmim w=6.3u l=6.3u
xcsin nsin in cap_cmim w=6.3u l=6.3u
xcsqn nsqn qn cap_cmim w=6.3u l=6.3u
xrbip nsip vcmb vss rppd w=0.5u l=24u b=3
xrbqp nsqp vcmb vss rppd w=0.5u l=24u b=3
xrbin nsin vcmb vss rppd w=0.5u l=24u b=3
xrbqn nsqn vcmb vss rppd w=0.5u l=24u b=3
xssip nsip calb sum_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ pmos, the nodes rest near vdd - 0.2 v
xssqp nsqp calb sum_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xssin nsin calb sum_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xssqn nsqn calb sum_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsp sum_p vcmb vss rppd w=0.5u l=24u b=3
xrsn sum_n vcmb vss rppd w=0.5u l=24u b=3

* sum nodes held at the common mode in normal mode, so i cannot reach q through them
xgsp sum_p cal vcmb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgsn sum_n cal vcmb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* calibration switches, identical for both squarers
xscip sum_p calb xip vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xscin sum_n calb xin vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xscqp sum_p calb xqp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xscqn sum_n calb xqn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias reference
xmref pref nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ one unit, 5 ua
xmpref pref pref vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u      $ wide, so the copies keep 0.2 v of headroom

* lower gate level, a lower finger over a scaled copy of the tail resistor
xmplo vb_lo pref vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=13.6p ad=13.6p ps=96u pd=96u          $ 25 ua
xmrlo vb_lo vb_lo vtrep vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ half a lower device at half its current
xrtrep vtrep vss vss rppd w=0.5u l=7.7u                                                         $ 4k at 25 ua, 0.1 v like the tail
xcblo vb_lo vss cap_cmim w=8u l=8u

* upper gate level
xmphi vb_hi pref vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=13.6p ad=13.6p ps=96u pd=96u          $ 25 ua
xmrhi vb_hi vb_hi vlrep vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u   $ one upper device at its current
xrlrep vlrep vss vss rppd w=0.5u l=19.2u                                                        $ 10k, 0.25 v, lower pair keeps 0.15 v
xcbhi vb_hi vss cap_cmim w=8u l=8u

* cascode gate level
xmpcs vcas pref vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=13.6p ad=13.6p ps=96u pd=96u           $ 25 ua
xmrcs vcas vcas vcrep vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ a quarter of a cascode
xrcrep vcrep vss vss rppd w=0.5u l=6.2u b=3                                                     $ 13k, upper quad keeps 0.15 v
xccas vcas vss cap_cmim w=8u l=8u

* i squarer coupling
xclip gl_ip xip cap_cmim w=4.8u l=4.8u                                                          $ 35 ff, 85 percent of the input on the gate
xclin gl_in xin cap_cmim w=4.8u l=4.8u
xcuip gu_ip xip cap_cmim w=11.2u l=11.2u                                                        $ 190 ff against two upper gates
xcuin gu_in xin cap_cmim w=11.2u l=11.2u
xrlip gl_ip vb_lo vss rppd w=0.5u l=12u b=3                                                     $ 25k, high-pass near 35 mhz
xrlin gl_in vb_lo vss rppd w=0.5u l=12u b=3
xruip gu_ip vb_hi vss rppd w=0.5u l=12u b=3
xruin gu_in vb_hi vss rppd w=0.5u l=12u b=3

* i squarer, product current lands on load_p
xrti ti vss vss rppd w=1u l=3.85u                                                               $ 1k, 0.1 v at 100 ua, a resistive tail saves headroom for the cascode
xmlip sia gl_ip ti vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmlin sib gl_in ti vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmua1 casp gu_ip sia vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u      $ four times the first cut's gate area, for matching
xmua2 casn gu_in sia vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u
xmub1 casn gu_ip sib vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u
xmub2 casp gu_in sib vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u

* q squarer coupling
xclqp gl_qp xqp cap_cmim w=4.8u l=4.8u
xclqn gl_qn xqn cap_cmim w=4.8u l=4.8u
xcuqp gu_qp xqp cap_cmim w=11.2u l=11.2u
xcuqn gu_qn xqn cap_cmim w=11.2u l=11.2u
xrlqp gl_qp vb_lo vss rppd w=0.5u l=12u b=3
xrlqn gl_qn vb_lo vss rppd w=0.5u l=12u b=3
xruqp gu_qp vb_hi vss rppd w=0.5u l=12u b=3
xruqn gu_qn vb_hi vss rppd w=0.5u l=12u b=3

* q squarer, product current lands on load_n
xrtq tq vss vss rppd w=1u l=3.85u
xmlqp sqa gl_qp tq vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmlqn sqb gl_qn tq vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmqa1 casn gu_qp sqa vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u
xmqa2 casp gu_qn sqa vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u
xmqb1 casp gu_qp sqb vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u
xmqb2 casn gu_qn sqb vss sg13_lv_nmos w=8u l=0.26u ng=2 as=1.36p ad=2.72p ps=9.4u pd=18.7u

* cascodes, the upper quad alone would set the gain with its own output resistance
xmcp load_p vcas casp vss sg13_lv_nmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u    $ 100 ua, short, because its drain was half the load node's capacitance
xmcn load_n vcas casn vss sg13_lv_nmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u

* loads, a fixed share from the reference and a trim from common-mode feedback
xmlref plref nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ one unit, 5 ua
xmplref plref plref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ strong inversion, so the loads match better and carry less capacitance
xmsp load_p plref vdd vdd sg13_lv_pmos w=38u l=2u ng=19 as=5.44p ad=5.78p ps=45.4u pd=48u      $ nineteen references, 95 ua of the 110 that the squarers and the dac sink
xmsn load_n plref vdd vdd sg13_lv_pmos w=38u l=2u ng=19 as=5.44p ad=5.78p ps=45.4u pd=48u
xmfp load_p pcm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ half the sense diode: 0 to 30 ua, and half the loop gain for margin
xmfn load_n pcm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrlp load_p cm vss rppd w=1u l=12u b=3                                                          $ 12.5k, sets s and the load pole
xrln load_n cm vss rppd w=1u l=12u b=3

* common-mode reference, a quarter of vdd plus a current into the divider
* slow corners have low vdd and high rppd, fast corners the reverse, so the two terms cancel
xmpvr vref pref vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=5.4p ad=5.4p ps=37u pd=37u              $ 10 ua
xrvt vdd vref vss rppd w=0.5u l=48u b=3                                                           $ 100k
xrvb vref vss vss rppd w=0.5u l=35u b=1                                                           $ 36k
xcvr vref vss cap_cmim w=10u l=10u

* common-mode amplifier
* the load common mode is the dominant pole; a large cap on the sense node made a second low pole and rang
* the sense side has its own diode, so both drains sit at one level and the amplifier has no systematic offset
xccm cm vss cap_cmim w=2u l=2u                                                                  $ 6 ff
xmct tc nbias vss vss sg13_lv_nmos w=24u l=1u ng=12 as=4.08p ad=4.08p ps=32u pd=32u             $ twelve units, 60 ua
xmcs pcs cm tc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xmcr pcm vref tc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xmcd pcm pcm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xmcdd pcs pcs vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

* ripple filter
* part of the ripple is shunted at the cascode sources, where 1/gm is under 1k, so that capacitor
* costs little settling; the series resistors stay small because the ota's gates load det_p and det_n
xcdiff casp casn cap_cmim w=10u l=10u                                                           $ 150 ff, a differential pole near 600 mhz
xrf1p load_p fil_p vss rppd w=0.5u l=15.6u                                                      $ 15k
xcf1p fil_p vss cap_cmim w=3.2u l=3.2u                                                          $ 15 ff, near 600 mhz with the rppd
xrf2p fil_p det_p vss rppd w=0.5u l=15.6u
xcf2p det_p vss cap_cmim w=3.2u l=3.2u
xrf1n load_n fil_n vss rppd w=0.5u l=15.6u
xcf1n fil_n vss cap_cmim w=3.2u l=3.2u
xrf2n fil_n det_n vss rppd w=0.5u l=15.6u
xcf2n det_n vss cap_cmim w=3.2u l=3.2u
.ends
