.subckt lmq_dac b5 b4 b3 b2 b1 b0 half load_p load_n nbias vdd vss

* complements
xi5 b5n b5 vdd vss sg13g2_inv_1
xi4 b4n b4 vdd vss sg13g2_inv_1
xi3 b3n b3 vdd vss sg13g2_inv_1
xi2 b2n b2 vdd vss sg13g2_inv_1
xi1 b1n b1 vdd vss sg13g2_inv_1
xi0 b0n b0 vdd vss sg13g2_inv_1
xih halfn half vdd vss sg13g2_inv_1

* fine line, one unit divided by thirty-two and then by sixteen
xmref pref nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ one unit, 5 ua
xmpref pref pref vdd vdd sg13_lv_pmos w=128u l=2u ng=32 as=21.8p ad=21.8p ps=172u pd=172u
xmpcopy nfine pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ one finger of thirty-two, 156 na
xmfine nfine nfine vss vss sg13_lv_nmos w=32u l=1u ng=16 as=5.44p ad=5.44p ps=43u pd=43u          $ 9.8 na a finger, a 1 mv step on the 25k loads
xcfine nfine vss cap_cmim w=10u l=10u

* weights in 9.8 na fingers, lsb is two fingers
xmw5 s5 nfine vss vss sg13_lv_nmos w=128u l=1u ng=64 as=21.8p ad=21.8p ps=172u pd=172u
xmw4 s4 nfine vss vss sg13_lv_nmos w=64u l=1u ng=32 as=10.9p ad=10.9p ps=86u pd=86u
xmw3 s3 nfine vss vss sg13_lv_nmos w=32u l=1u ng=16 as=5.44p ad=5.44p ps=43u pd=43u
xmw2 s2 nfine vss vss sg13_lv_nmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=21.5u pd=21.5u
xmw1 s1 nfine vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xmw0 s0 nfine vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xmwh sh nfine vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering, a set bit pulls from load_n and so raises det_p - det_n
xs5p load_n b5 s5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5m load_p b5n s5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4p load_n b4 s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4m load_p b4n s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3p load_n b3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3m load_p b3n s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p load_n b2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2m load_p b2n s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p load_n b1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1m load_p b1n s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0p load_n b0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0m load_p b0n s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshp load_n half sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshm load_p halfn sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
