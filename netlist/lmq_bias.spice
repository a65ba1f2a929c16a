.subckt lmq_bias ibias nb_cml nb_det nb_dac nb_ota vdd vss

* input diode and return to the pmos rail
xmin ibias ibias vss vss sg13_lv_nmos w=16u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u      $ long, so drain voltage barely moves the copy
xmret pg ibias vss vss sg13_lv_nmos w=16u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u        $ 1:1, 20 uA into the pmos diode
xmpd pg pg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u           $ strong inversion and long, so the copies ignore their vsd

* pmos copies, one per line
xmpcml nb_cml pg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xmpdet nb_det pg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xmpdac nb_dac pg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xmpota nb_ota pg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u

* output diodes, 20 uA in four unit fingers
xmcml nb_cml nb_cml vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u
xmdet nb_det nb_det vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u
xmdac nb_dac nb_dac vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u
xmota nb_ota nb_ota vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u

.ends
