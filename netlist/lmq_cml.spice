.subckt lmq_cml inp inn outp outn nbias vdd vss

* input coupling, 70 mhz high-pass with the 5k bias resistors
xccp inp gp cap_cmim w=18u l=18u
xccn inn gn cap_cmim w=18u l=18u
xrbp gp vbin vss rppd w=0.5u l=9.6u
xrbn gn vbin vss rppd w=0.5u l=9.6u

* input common mode at three quarters of vdd, about 20 ua
xrdt vdd vbin vss rppd w=0.5u l=29u
xrdb vbin vss vss rppd w=0.5u l=87u
xcdb vbin vss cap_cmim w=20u l=20u

* first stage, light load so its pole sits well above 6 ghz
xm1p an gp t1 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.7p ad=2.7p ps=22u pd=22u
xm1n ap gn t1 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.7p ad=2.7p ps=22u pd=22u
xr1p vdd ap vss rppd w=3u l=4.6u
xr1n vdd an vss rppd w=3u l=4.6u
xm1t t1 nbias vss vss sg13_lv_nmos w=600u l=1u ng=300 as=102p ad=102p ps=0.85m pd=0.85m

* output stage, dc coupled: the first stage's 0.3 v drop sets its input common mode
xm2p outn ap t2 vss sg13_lv_nmos w=30u l=0.13u ng=10 as=5.1p ad=5.1p ps=39u pd=39u
xm2n outp an t2 vss sg13_lv_nmos w=30u l=0.13u ng=10 as=5.1p ad=5.1p ps=39u pd=39u
xr2p vdd outp vss rppd w=4u l=4.3u
xr2n vdd outn vss rppd w=4u l=4.3u
xm2t t2 nbias vss vss sg13_lv_nmos w=1200u l=1u ng=600 as=204p ad=204p ps=1.7m pd=1.7m
.ends
