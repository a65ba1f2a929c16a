.subckt lmq_dac b5 b4 b3 b2 b1 b0 half load_p load_n nbias vdd vss

* complements
xi5 b5n b5 vdd vss sg13g2_inv_1
xi4 b4n b4 vdd vss sg13g2_inv_1
xi3 b3n b3 vdd vss sg13g2_inv_1
xi2 b2n b2 vdd vss sg13g2_inv_1
xi1 b1n b1 vdd vss sg13g2_inv_1
xi0 b0n b0 vdd vss sg13g2_inv_1
xih halfn half vdd vss sg13g2_inv_1

* reference, one bias unit divided by four
xmref pref nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ one unit, 5 ua
xmpref pref pref vdd vdd sg13_lv_pmos w=20u l=2u ng=5 as=3.4p ad=3.4p ps=24u pd=24u
xmpcopy nunit pref vdd vdd sg13_lv_pmos w=5u l=2u ng=2 as=0.85p ad=1.7p ps=6.7u pd=13.4u         $ 1.25 ua
xmunit nunit nunit vss vss sg13_lv_nmos w=4u l=16u ng=4 as=0.68p ad=0.68p ps=5.4u pd=5.4u        $ four weight units at 312 na each
xcunit nunit vss cap_cmim w=10u l=10u

* cascode gate, one unit into a long diode
xmpcas ncas pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 500 na
xmcasd ncas ncas vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ about 0.3 v of overdrive, so the msb weight keeps 0.2 v
xccas ncas vss cap_cmim w=5u l=5u

* weights in units of 1u/16u, 312 na each, an lsb step near 8 mv on the detector's 12.5k loads
xmw5 s5 nunit vss vss sg13_lv_nmos w=32u l=16u ng=32 as=5.4p ad=5.4p ps=43u pd=43u
xmw4 s4 nunit vss vss sg13_lv_nmos w=16u l=16u ng=16 as=2.72p ad=2.72p ps=21.5u pd=21.5u
xmw3 s3 nunit vss vss sg13_lv_nmos w=8u l=16u ng=8 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xmw2 s2 nunit vss vss sg13_lv_nmos w=4u l=16u ng=4 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xmw1 s1 nunit vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmw0 s0 nunit vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwh sh nunit vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ half a unit

* cascodes, so the loads see a small node behind each on switch rather than the weights' drains
xmc5 c5 ncas s5 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc4 c4 ncas s4 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc3 c3 ncas s3 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2 c2 ncas s2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc1 c1 ncas s1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc0 c0 ncas s0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmch ch ncas sh vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steering, a set bit pulls from load_n and so raises det_p - det_n
xs5p load_n b5 c5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5m load_p b5n c5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4p load_n b4 c4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4m load_p b4n c4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3p load_n b3 c3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3m load_p b3n c3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p load_n b2 c2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2m load_p b2n c2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p load_n b1 c1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1m load_p b1n c1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0p load_n b0 c0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0m load_p b0n c0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshp load_n half ch vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshm load_p halfn ch vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
