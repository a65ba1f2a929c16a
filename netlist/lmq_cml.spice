.subckt lmq_cml inp inn outp outn nbias vdd vss

* input coupling, 70 mhz high-pass with the 5k bias resistors
xccp gp inp cap_cmim w=18u l=18u
xccn gn inn cap_cmim w=18u l=18u
xrbp gp vbin vss rppd w=0.5u l=9.6u
xrbn gn vbin vss rppd w=0.5u l=9.6u

* input common mode at three quarters of vdd, about 20 ua
xrdt vdd vbin vss rppd w=0.5u l=29u
xrdb vbin vss vss rppd w=0.5u l=87u
xcdb vbin vss cap_cmim w=20u l=20u

* tail gates, each stage behind its own rc from the shared bias line
xrg1 nbias g1 vss rppd w=0.5u l=19u                                                                $ 10k
xcg1 g1 vss cap_cmim w=10u l=10u
xrg2 nbias g2 vss rppd w=0.5u l=19u
xcg2 g2 vss cap_cmim w=10u l=10u

* first stage, split tail with rc degeneration
* the source capacitor's zero near 3.3 ghz offsets the output stage's pole, so the gain is flat
* to within 1.5 from 2 to 6 ghz at no extra current
xm1p an gp s1p vss sg13_lv_nmos w=28u l=0.13u ng=14 as=4.76p ad=4.76p ps=38.5u pd=38.5u
xm1n ap gn s1n vss sg13_lv_nmos w=28u l=0.13u ng=14 as=4.76p ad=4.76p ps=38.5u pd=38.5u
xr1p vdd ap vss rppd w=3u l=2.9u                                                                   $ 250 ohm, 0.35 v drop sets the next stage's input level
xr1n vdd an vss rppd w=3u l=2.9u
xrs s1p s1n vss rppd w=2u l=2.1u                                                                   $ 270 ohm
xcs s1p s1n cap_cmim w=11u l=11u                                                                   $ 180 ff
xm1tp s1p g1 vss vss sg13_lv_nmos w=560u l=1u ng=280 as=95.2p ad=95.2p ps=795u pd=795u            $ 1.4 ma
xm1tn s1n g1 vss vss sg13_lv_nmos w=560u l=1u ng=280 as=95.2p ad=95.2p ps=795u pd=795u

* output stage, dc coupled
xm2p outn ap t2 vss sg13_lv_nmos w=30u l=0.13u ng=10 as=5.1p ad=5.1p ps=39u pd=39u
xm2n outp an t2 vss sg13_lv_nmos w=30u l=0.13u ng=10 as=5.1p ad=5.1p ps=39u pd=39u
xr2p vdd outp vss rppd w=4u l=4.8u                                                                 $ 310 ohm
xr2n vdd outn vss rppd w=4u l=4.8u
xm2t t2 g2 vss vss sg13_lv_nmos w=1200u l=1u ng=600 as=204p ad=204p ps=1.7m pd=1.7m                $ 3 ma
.ends
